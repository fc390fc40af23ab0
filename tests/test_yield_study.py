import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from yield_study import converter, markdown, table  # noqa: E402


def test_large_units_and_no_spread_all_yield():
    assert converter(100, 0.0, 0.0).column_yield(200, 1) == 100.0


def test_systematic_error_beyond_the_margin_yields_nothing():
    assert converter(100, 0.0, 2.9e-3).column_yield(200, 1) == 0.0
    assert converter(100, 0.0, -2.9e-3).column_yield(200, 1) == 0.0


def test_yield_falls_with_spread_and_rises_with_unit_size():
    small, large = converter(3, 0.5e-3, 0.5e-3), converter(6, 0.5e-3, 0.5e-3)
    assert small.column_yield(400, 1) < large.column_yield(400, 1)
    assert converter(5, 1.0e-3, 0.5e-3).column_yield(400, 1) < converter(5, 0.3e-3, 0.5e-3).column_yield(400, 1)


def test_a_comparator_alone_matches_the_normal_tail():
    # sigma 1.39 mV against a 2.78 mV margin is 2 sigma: 95.4 % of columns
    value = converter(1e4, 1.39e-3, 0.0).column_yield(4000, 3)
    assert value == pytest.approx(95.45, abs=1.5)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        converter(0, 0.5e-3, 0.0)
    with pytest.raises(ValueError):
        converter(5, -1e-3, 0.0)


def test_table_lists_every_case():
    rows = table([3, 5], [0.5e-3], [0.5e-3], 50, 1)
    text = markdown(rows, [0.5e-3])
    assert "| 3 x 3 um | 0.50 mV |" in text and "| 5 x 5 um | 0.50 mV |" in text
