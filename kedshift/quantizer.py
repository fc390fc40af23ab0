"""The ideal microshift quantizer and the sequencer's 3x3 shift order."""

import numpy as np

COARSE_STEP = 0.05
LSBM = COARSE_STEP / 9
FULL_SCALE = 8 * COARSE_STEP
BITS = 3
TOP_CODE = 2 ** BITS - 1
SHIFTS = range(9)

# k of each pixel by row counter (rows) and column strap (columns), as in the controller
SHIFT_ORDER = np.array([
    [0, 7, 3],
    [6, 5, 2],
    [4, 1, 8],
])


def shift_of(row_phase, col_phase):
    row_phase, col_phase = np.asarray(row_phase), np.asarray(col_phase)
    if np.any((row_phase < 0) | (row_phase > 2) | (col_phase < 0) | (col_phase > 2)):
        raise ValueError("row and column phases lie in 0 to 2")
    return SHIFT_ORDER[row_phase, col_phase]


def shift_map(rows, columns, row_phase=0, col_phase=0):
    """k of every pixel of a frame whose first row and column have the given phases."""
    row = (np.arange(rows)[:, None] + row_phase) % 3
    column = (np.arange(columns)[None, :] + col_phase) % 3
    return SHIFT_ORDER[row, column]


def ideal_code(x, k):
    """c = min(7, floor((x + k LSBm) / coarse step)), and 0 below the first threshold."""
    x = np.asarray(x, dtype=float)
    code = np.floor((x + np.asarray(k) * LSBM) / COARSE_STEP)
    return np.clip(code, 0, TOP_CODE).astype(int)


def ideal_thresholds():
    """t(n, k) = n step - k LSBm for n = 1 to 8 (rows) and k = 0 to 8 (columns)."""
    n = np.arange(1, 9)[:, None]
    k = np.arange(9)[None, :]
    return n * COARSE_STEP - k * LSBM
