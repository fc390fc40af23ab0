"""Behavioural model of the microshift-guided column SAR and its 3x3 reconstruction."""
