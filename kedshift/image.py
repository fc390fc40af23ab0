"""3x3 reconstruction of an image from its microshift codes."""

import argparse
import sys
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from kedshift import scenes
from kedshift.model import Converter
from kedshift.quantizer import FULL_SCALE, LSBM, TOP_CODE, ideal_code, shift_map

WINDOW = 3
TOP_SUM = 9 * TOP_CODE

# The window sum saturates at 63 anywhere from 350 mV to full scale, so we place
# such windows at the middle of that bin (fine level 67, 375 mV) and not at its
# lower edge.
TOP_BIN_LEVEL = 67

# A wrong phase is reported when another phase has at most this share of the
# given phase's order violations and at least MINIMUM_EXCESS fewer.
PHASE_RATIO = 0.5
MINIMUM_EXCESS = 5


class PhaseError(ValueError):
    pass


def checked_codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 2:
        raise ValueError(f"codes must be a 2-D array, not {codes.ndim}-D")
    if codes.shape[0] < WINDOW or codes.shape[1] < WINDOW:
        raise ValueError(f"image of {codes.shape[0]} x {codes.shape[1]} is smaller than 3 x 3")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError(f"codes must be integers, not {codes.dtype}")
    if codes.min() < 0 or codes.max() > TOP_CODE:
        raise ValueError(f"codes must lie in 0 to {TOP_CODE}")
    return codes.astype(int)


def window_sums(codes):
    """Sum of the nine codes of every 3x3 window lying inside the image."""
    return sliding_window_view(codes, (WINDOW, WINDOW)).sum(axis=(-2, -1))


def pixel_window(length):
    """First row (or column) of the window each pixel takes: centred, or the nearest inside."""
    return np.clip(np.arange(length) - 1, 0, length - WINDOW)


def fine_levels(codes):
    """Fine level floor(x / LSBm) of every pixel from its window, by Hermite's identity."""
    sums = window_sums(codes)
    rows, columns = codes.shape
    levels = sums[pixel_window(rows)[:, None], pixel_window(columns)[None, :]]
    return np.where(levels == TOP_SUM, TOP_BIN_LEVEL, levels)


def code_interval(codes, shifts):
    """Lowest and highest fine level that gives each pixel its own code."""
    lowest = np.maximum(9 * codes - shifts, 0)
    highest = np.where(codes == TOP_CODE, 9 * (TOP_CODE + 1) - 1, 9 * codes + 8 - shifts)
    return lowest, highest


def reconstruct(codes, row_phase=0, col_phase=0):
    codes = checked_codes(codes)
    shifts = shift_map(*codes.shape, row_phase, col_phase)
    lowest, highest = code_interval(codes, shifts)
    levels = np.clip(fine_levels(codes), lowest, highest)
    return (levels + 0.5) * LSBM


def psnr_db(scene, estimate):
    scene = np.asarray(scene, dtype=float)
    estimate = np.asarray(estimate, dtype=float)
    if scene.shape != estimate.shape:
        raise ValueError(f"scene {scene.shape} and estimate {estimate.shape} differ in shape")
    rms = np.sqrt(np.mean((estimate - scene) ** 2))
    if rms == 0:
        return float("inf")
    return float(20 * np.log10(FULL_SCALE / rms))


# Phase check

def local_slopes(codes):
    """Fine levels a smooth scene can rise per row and per column, at every window."""
    sums = window_sums(codes).astype(float)
    slopes = []
    for axis in (0, 1):
        if sums.shape[axis] < 2:
            slopes.append(np.zeros_like(sums))
        else:
            slopes.append(np.abs(np.gradient(sums, axis=axis)))
    return slopes


def order_violations(codes, row_phase, col_phase, slopes=None):
    """Pairs in a window whose higher k holds the lower code by more than the gradient explains.

    A pair p, q with k_p > k_q and c_p < c_q needs x_q - x_p > (k_p - k_q) LSBm, so
    a pair counts only when k_p - k_q exceeds the local rise over its distance plus
    one fine level for the rounding of the window sums.
    """
    codes = checked_codes(codes)
    if slopes is None:
        slopes = local_slopes(codes)
    shifts = shift_map(*codes.shape, row_phase, col_phase)
    code_windows = sliding_window_view(codes, (WINDOW, WINDOW)).reshape(*slopes[0].shape, 9)
    shift_windows = sliding_window_view(shifts, (WINDOW, WINDOW)).reshape(*slopes[0].shape, 9)
    row_of, column_of = np.divmod(np.arange(9), WINDOW)

    count = 0
    for first in range(9):
        for second in range(9):
            shift_step = shift_windows[..., first] - shift_windows[..., second]
            rise = (slopes[0] * abs(row_of[first] - row_of[second])
                    + slopes[1] * abs(column_of[first] - column_of[second]))
            wrong = code_windows[..., first] < code_windows[..., second]
            count += int(np.sum(wrong & (shift_step > rise + 1)))
    return count


def phase_violations(codes):
    """Order violations for every row phase (rows) and column phase (columns)."""
    codes = checked_codes(codes)
    slopes = local_slopes(codes)
    return np.array([[order_violations(codes, row, column, slopes) for column in range(3)]
                     for row in range(3)])


def check_phase(codes, row_phase, col_phase):
    """Raise PhaseError when another phase explains a smooth image's codes clearly better."""
    violations = phase_violations(codes)
    given = violations[row_phase % 3, col_phase % 3]
    others = violations.copy()
    others[row_phase % 3, col_phase % 3] = np.iinfo(int).max
    best_row, best_column = np.unravel_index(np.argmin(others), others.shape)
    best = others[best_row, best_column]
    if best <= PHASE_RATIO * given and given - best >= MINIMUM_EXCESS:
        raise PhaseError(
            f"the codes fit row phase {best_row}, column phase {best_column} "
            f"({best} order violations) better than the given row phase {row_phase}, "
            f"column phase {col_phase} ({given})")
    return violations


# Command

def load_scene(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"scene file {path} does not exist")
    try:
        scene = np.load(path, allow_pickle=False)
    except Exception as error:
        raise ValueError(f"scene file {path} is not a NumPy array file ({error})") from None
    if not isinstance(scene, np.ndarray):
        raise ValueError(f"scene file {path} holds several arrays, not one")
    return checked_scene(scene, str(path))


def checked_scene(scene, name):
    if scene.ndim != 2:
        raise ValueError(f"scene {name} must be a 2-D array, not {scene.ndim}-D")
    if not (np.issubdtype(scene.dtype, np.floating) or np.issubdtype(scene.dtype, np.integer)):
        raise ValueError(f"scene {name} must be real numbers, not {scene.dtype}")
    if scene.shape[0] < WINDOW or scene.shape[1] < WINDOW:
        raise ValueError(f"scene {name} of {scene.shape[0]} x {scene.shape[1]} is smaller than 3 x 3")
    scene = scene.astype(float)
    if not np.all(np.isfinite(scene)):
        raise ValueError(f"scene {name} holds values that are not finite")
    if scene.min() < 0 or scene.max() > FULL_SCALE:
        raise ValueError(f"scene {name} lies outside 0 to {FULL_SCALE} V "
                         f"({scene.min():.4g} V to {scene.max():.4g} V)")
    return scene


def convert(scene, shifts, params, seed):
    if params is None:
        return ideal_code(scene, shifts)

    converter = Converter.from_params(params)
    codes = np.asarray(converter.convert(scene, shifts, np.random.default_rng(seed)))
    if codes.shape != scene.shape:
        raise ValueError(f"the model returned codes of shape {codes.shape} for a scene of {scene.shape}")
    return codes


def save_pictures(directory, scene, estimate):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import image

    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name, picture in (("scene.png", scene), ("reconstructed.png", estimate)):
        image.imsave(directory / name, picture, cmap="gray", vmin=0.0, vmax=FULL_SCALE)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kedshift.image",
                                     description="Reconstruct an image from its microshift codes.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--scene", metavar="FILE.npy", help="2-D array of x in volts")
    source.add_argument("--synthetic", metavar="NAME", choices=sorted(scenes.SCENES),
                        help="built-in scene: " + ", ".join(scenes.SCENES))
    parser.add_argument("--params", metavar="FILE", help="model parameter file (ideal quantizer without)")
    parser.add_argument("--row-phase", type=int, choices=range(3), default=0,
                        help="row phase the reconstruction assumes for the first row")
    parser.add_argument("--col-phase", type=int, choices=range(3), default=0,
                        help="column phase the reconstruction assumes for the first column")
    parser.add_argument("--seed", type=int, default=1, help="seed of the model's noise")
    parser.add_argument("--check-phase", action="store_true",
                        help="fail when another phase fits a smooth scene's codes clearly better")
    parser.add_argument("--out", metavar="DIR", help="write scene.png and reconstructed.png here")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        if options.scene is not None:
            scene = load_scene(options.scene)
        else:
            scene = checked_scene(scenes.scene(options.synthetic), options.synthetic)

        # The sensor starts every frame at row 0 and strap 0, whatever the options say.
        shifts = shift_map(*scene.shape)
        codes = convert(scene, shifts, options.params, options.seed)
        if options.check_phase:
            check_phase(codes, options.row_phase, options.col_phase)
        estimate = reconstruct(codes, options.row_phase, options.col_phase)

        if options.out is not None:
            save_pictures(options.out, scene, estimate)
    except Exception as error:
        print(f"kedshift.image: {error}".replace("\n", " "), file=sys.stderr)
        return 1

    print(f"psnr_db = {psnr_db(scene, estimate):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
