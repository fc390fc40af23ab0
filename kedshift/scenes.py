"""Smooth synthetic scenes in volts, for the reconstruction and its tests."""

import numpy as np

from kedshift.quantizer import FULL_SCALE

ROWS = 48
COLUMNS = 48


def grid(rows, columns):
    """Row and column coordinates running from 0 to 1 across the frame."""
    row = np.linspace(0.0, 1.0, rows)[:, None]
    column = np.linspace(0.0, 1.0, columns)[None, :]
    return row, column


def horizontal_gradient(rows=ROWS, columns=COLUMNS):
    row, column = grid(rows, columns)
    return 0.345 * np.broadcast_to(column, (rows, columns)).copy()


def diagonal_gradient(rows=ROWS, columns=COLUMNS):
    row, column = grid(rows, columns)
    return 0.02 + 0.32 * (row + column) / 2


def gaussian_blob(rows=ROWS, columns=COLUMNS):
    row, column = grid(rows, columns)
    radius_squared = (row - 0.5) ** 2 + (column - 0.5) ** 2
    return 0.04 + 0.28 * np.exp(-radius_squared / (2 * 0.2 ** 2))


def slow_sinusoid(rows=ROWS, columns=COLUMNS):
    row, column = grid(rows, columns)
    return 0.17 + 0.08 * np.sin(np.pi * column) * np.cos(np.pi * row)


def full_range_sinusoid(rows=ROWS, columns=COLUMNS):
    row, column = grid(rows, columns)
    wave = 0.5 + 0.5 * np.sin(2 * np.pi * column)
    return FULL_SCALE * np.broadcast_to(wave, (rows, columns)).copy()


def flat_patches(rows=ROWS, columns=COLUMNS):
    """Four quadrants at fixed levels, each between fine thresholds."""
    levels = np.array([[0.0612, 0.1423], [0.2291, 0.3104]])
    top = np.arange(rows) >= rows // 2
    right = np.arange(columns) >= columns // 2
    return levels[top.astype(int)[:, None], right.astype(int)[None, :]]


SCENES = {
    "horizontal_gradient": horizontal_gradient,
    "diagonal_gradient": diagonal_gradient,
    "gaussian_blob": gaussian_blob,
    "slow_sinusoid": slow_sinusoid,
    "full_range_sinusoid": full_range_sinusoid,
    "flat_patches": flat_patches,
}


def scene(name, rows=ROWS, columns=COLUMNS):
    if name not in SCENES:
        raise ValueError(f"unknown scene {name!r}, choose one of {', '.join(SCENES)}")
    return SCENES[name](rows, columns)
