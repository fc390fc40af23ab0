"""Readers for the systematic error terms at x that the sampling and coarse decks print."""

import math
import re

import numpy as np

SAMPLING_LEVELS_MV = (0, 50, 100, 150, 200, 210, 250, 300, 350, 400)
COARSE_CODES = range(1, 8)

NUMBER = r"(\S+)"
SAMPLING_LINE = re.compile(rf"^sampling x {NUMBER} error {NUMBER}$")
COARSE_LINE = re.compile(rf"^coarse n {NUMBER} gain {NUMBER} settling {NUMBER}$")


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"unparsed number {text!r} in: {line}") from None
    if not math.isfinite(value):
        raise ValueError(f"unparsed number {text!r} in: {line}")
    return value


def _lines(text, prefix):
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith(prefix):
            yield line


def sampling_errors(text):
    """Levels and level-dependent sampling errors at x, both in volts, sorted by level."""
    found = {}
    for line in _lines(text, "sampling x "):
        match = SAMPLING_LINE.match(line)
        if not match:
            raise ValueError(f"unparsed sampling line: {line}")
        level = _number(match[1], line)
        error = _number(match[2], line)
        nearest = min(SAMPLING_LEVELS_MV, key=lambda known: abs(known - level))
        if abs(nearest - level) > 1e-6:
            raise ValueError(f"sampling level {match[1]} mV is not one of the deck's: {line}")
        if nearest in found:
            raise ValueError(f"sampling level {nearest} mV is printed twice")
        found[nearest] = error

    missing = [level for level in SAMPLING_LEVELS_MV if level not in found]
    if missing:
        raise ValueError(f"sampling levels missing: {', '.join(f'{level} mV' for level in missing)}")

    levels = np.array(SAMPLING_LEVELS_MV, dtype=float)
    errors = np.array([found[level] for level in SAMPLING_LEVELS_MV])
    return levels / 1000, errors / 1000


def coarse_errors(text):
    """Gain and settling errors at x in volts for each trial code n = 1 to 7."""
    found = {}
    for line in _lines(text, "coarse n "):
        match = COARSE_LINE.match(line)
        if not match:
            raise ValueError(f"unparsed coarse line: {line}")
        code = _number(match[1], line)
        if code not in COARSE_CODES:
            raise ValueError(f"coarse code {match[1]} is not a trial code 1 to 7: {line}")
        code = int(code)
        if code in found:
            raise ValueError(f"coarse code {code} is printed twice")
        found[code] = (_number(match[2], line) / 1000, _number(match[3], line) / 1000)

    missing = [code for code in COARSE_CODES if code not in found]
    if missing:
        raise ValueError(f"coarse codes missing: {', '.join(str(code) for code in missing)}")
    return {code: found[code] for code in COARSE_CODES}
