"""Known answers for the 3x3 reconstruction, its phase check and its command."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kedshift import image, scenes  # noqa: E402
from kedshift.model import Converter, write_params  # noqa: E402
from kedshift.quantizer import COARSE_STEP, FULL_SCALE, LSBM, ideal_code, shift_map, shift_of  # noqa: E402

PYTHON = "/usr/bin/python3"
FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eEinfa]+\s*$")


def codes_of(scene, row_phase=0, col_phase=0):
    return ideal_code(scene, shift_map(*scene.shape, row_phase, col_phase))


def flat(level, rows=10, columns=11):
    return np.full((rows, columns), float(level))


def round_trip(scene, row_phase=0, col_phase=0):
    return image.reconstruct(codes_of(scene, row_phase, col_phase), row_phase, col_phase)


def run_command(*arguments):
    return subprocess.run([PYTHON, "-m", "kedshift.image", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# Flat images

@pytest.mark.parametrize("fine_level", [0.3, 4.7, 17.5, 30.2, 44.9, 58.6, 62.4])
def test_flat_image_within_half_a_fine_step(fine_level):
    scene = flat(fine_level * LSBM)
    error = round_trip(scene) - scene
    assert np.max(np.abs(error)) <= LSBM / 2


def test_flat_image_known_psnr():
    # 18.25 LSBm sums to 18 and comes back at 18.5 LSBm, a quarter step high
    # everywhere, so PSNR = 20 log10(0.4 V / (LSBm / 4)) = 20 log10(288).
    scene = flat(18.25 * LSBM)
    estimate = round_trip(scene)
    assert np.allclose(estimate, 18.5 * LSBM)
    assert image.psnr_db(scene, estimate) == pytest.approx(49.1878, abs=0.01)


def test_top_bin_placed_at_its_middle():
    for level in (0.351, 0.38, 0.3999, FULL_SCALE):
        estimate = round_trip(flat(level))
        assert np.allclose(estimate, 0.375)

    scene = flat(0.38)
    assert np.max(np.abs(round_trip(scene) - scene)) <= 0.025
    assert image.psnr_db(scene, round_trip(scene)) == pytest.approx(20 * np.log10(80), abs=0.01)


def test_top_code_with_largest_shift_stays_high():
    scene = flat(0.38)
    codes = codes_of(scene)
    estimate = image.reconstruct(codes)
    shifts = shift_map(*scene.shape)
    corner = (shifts == 8) & (codes == 7)
    assert corner.any()
    assert np.all(estimate[corner] > FULL_SCALE - 8 * LSBM)


def test_just_below_top_bin_is_not_pulled_up():
    scene = flat(62.5 * LSBM)
    assert np.allclose(round_trip(scene), 62.5 * LSBM)


# Edges and code intervals

def test_edges_take_nearest_window_inside():
    # Sums are 18 (columns 0 to 2) and 21 (columns 1 to 3). The two left columns
    # take the first window and the two right ones the second, and then every
    # level is clamped into its own pixel's interval [9c - k, 9c + 8 - k].
    codes = np.array([[2, 2, 2, 3], [2, 2, 2, 3], [2, 2, 2, 3]])
    expected_levels = np.array([
        [18, 18, 21, 27],
        [18, 18, 21, 21],
        [18, 18, 18, 23],
    ])
    assert np.allclose(image.reconstruct(codes), (expected_levels + 0.5) * LSBM)


@pytest.mark.parametrize("name", sorted(scenes.SCENES))
@pytest.mark.parametrize("shape", [(48, 48), (17, 10), (3, 3)])
def test_no_estimate_contradicts_its_own_code(name, shape):
    scene = scenes.scene(name, *shape)
    codes = codes_of(scene, 2, 1)
    estimate = image.reconstruct(codes, 2, 1)
    assert estimate.shape == scene.shape
    assert np.all(estimate >= 0) and np.all(estimate <= FULL_SCALE)
    assert np.array_equal(ideal_code(estimate, shift_map(*shape, 2, 1)), codes)


def test_flat_image_edges_with_odd_size():
    scene = flat(33.6 * LSBM, rows=7, columns=5)
    assert np.max(np.abs(round_trip(scene, 1, 2) - scene)) <= LSBM / 2


@pytest.mark.parametrize("codes", [
    np.zeros((2, 5), dtype=int),
    np.zeros((5, 2), dtype=int),
    np.zeros(9, dtype=int),
    np.full((4, 4), 8),
    np.full((4, 4), -1),
    np.full((4, 4), 1.5),
])
def test_bad_codes_are_refused(codes):
    with pytest.raises(ValueError):
        image.reconstruct(codes)


# PSNR

def test_psnr_known_answers():
    scene = flat(0.1)
    assert image.psnr_db(scene, scene + 0.004) == pytest.approx(40.0, abs=1e-9)
    assert image.psnr_db(scene + 0.004, scene) == pytest.approx(40.0, abs=1e-9)
    assert image.psnr_db(scene, scene) == float("inf")

    # One pixel of two off by 2 mV, so the rms error is 2 mV / sqrt(2)
    scene = np.array([[0.0, 0.4]])
    estimate = np.array([[0.002, 0.4]])
    expected = 20 * np.log10(0.4 / (0.002 / np.sqrt(2)))
    assert image.psnr_db(scene, estimate) == pytest.approx(expected, abs=1e-9)
    assert image.psnr_db(estimate, scene) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(49.03, abs=0.01)


def test_psnr_refuses_unequal_shapes():
    with pytest.raises(ValueError):
        image.psnr_db(np.zeros((3, 4)), np.zeros((4, 3)))
    with pytest.raises(ValueError):
        image.psnr_db(np.zeros((4, 3)), np.zeros((3, 4)))


def test_full_range_sinusoid_psnr():
    scene = scenes.full_range_sinusoid()
    assert scene.min() < 0.001 and scene.max() > FULL_SCALE - 0.001
    assert image.psnr_db(scene, round_trip(scene)) >= 30.0


@pytest.mark.parametrize("name", ["horizontal_gradient", "diagonal_gradient", "gaussian_blob",
                                  "slow_sinusoid"])
def test_smooth_scenes_psnr(name):
    scene = scenes.scene(name)
    assert scene.max() < 7 * COARSE_STEP
    assert image.psnr_db(scene, round_trip(scene)) >= 40.0


# Phase

@pytest.mark.parametrize("name", ["horizontal_gradient", "diagonal_gradient", "gaussian_blob",
                                  "slow_sinusoid", "full_range_sinusoid", "flat_patches"])
def test_wrong_phase_is_caught(name):
    codes = codes_of(scenes.scene(name, 48, 47))
    image.check_phase(codes, 0, 0)
    for row_phase, col_phase in [(1, 0), (0, 1), (2, 2)]:
        with pytest.raises(image.PhaseError, match=r"row phase 0, column phase 0"):
            image.check_phase(codes, row_phase, col_phase)


# Phases (1, 2) and (2, 1) order the nine shifts almost as the right one does,
# swapping only shifts one or two LSBm apart, so a steep scene such as the
# full-range sinusoid cannot tell them from it (and they cost it under 1 dB).
@pytest.mark.parametrize("name", ["horizontal_gradient", "diagonal_gradient", "gaussian_blob",
                                  "slow_sinusoid", "flat_patches"])
def test_near_phases_are_caught_on_gentle_scenes(name):
    codes = codes_of(scenes.scene(name, 48, 47))
    for row_phase, col_phase in [(1, 2), (2, 1)]:
        with pytest.raises(image.PhaseError, match=r"row phase 0, column phase 0"):
            image.check_phase(codes, row_phase, col_phase)


@pytest.mark.parametrize("name", sorted(scenes.SCENES) + ["steep_ramp"])
def test_right_phase_has_no_order_violations(name):
    if name == "steep_ramp":
        scene = np.broadcast_to(np.linspace(0.0, 0.34, 12), (12, 12))
    else:
        scene = scenes.scene(name, 48, 47)
    assert image.phase_violations(codes_of(scene))[0, 0] == 0


def test_shifted_frame_passes_its_own_phase():
    codes = codes_of(scenes.slow_sinusoid(), 2, 1)
    image.check_phase(codes, 2, 1)
    with pytest.raises(image.PhaseError):
        image.check_phase(codes, 0, 0)


def test_uninformative_image_raises_nothing():
    codes = codes_of(flat(4 * COARSE_STEP + 0.3 * LSBM))
    assert np.all(codes == 4)
    assert not image.phase_violations(codes).any()
    image.check_phase(codes, 1, 0)


def test_wrong_phase_costs_psnr():
    scene = scenes.slow_sinusoid()
    codes = codes_of(scene)
    right = image.psnr_db(scene, image.reconstruct(codes, 0, 0))
    for row_phase, col_phase in [(1, 0), (0, 1)]:
        wrong = image.psnr_db(scene, image.reconstruct(codes, row_phase, col_phase))
        assert wrong < right - 6.0


# Command

def psnr_lines(stdout):
    return [line for line in stdout.splitlines() if FIGURE.match(line)]


def test_command_writes_pictures_and_one_figure(tmp_path):
    result = run_command("--synthetic", "slow_sinusoid", "--out", tmp_path / "pictures")
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(r"psnr_db = \d+\.\d+\n", result.stdout), result.stdout
    assert psnr_lines(result.stdout) == result.stdout.splitlines()

    scene = scenes.slow_sinusoid()
    assert float(result.stdout.split("=")[1]) == pytest.approx(
        image.psnr_db(scene, round_trip(scene)), abs=0.006)
    for name in ("scene.png", "reconstructed.png"):
        picture = tmp_path / "pictures" / name
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        from matplotlib import image as pictures
        assert pictures.imread(picture).shape[:2] == scene.shape


def test_command_reads_a_scene_file(tmp_path):
    scene = scenes.gaussian_blob(20, 31)
    path = tmp_path / "blob.npy"
    np.save(path, scene)
    result = run_command("--scene", path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(
        image.psnr_db(scene, round_trip(scene)), abs=0.006)


def test_command_wrong_phase(tmp_path):
    right = run_command("--synthetic", "diagonal_gradient")
    wrong = run_command("--synthetic", "diagonal_gradient", "--row-phase", "1")
    assert right.returncode == 0 and wrong.returncode == 0
    assert float(wrong.stdout.split("=")[1]) < float(right.stdout.split("=")[1]) - 6.0

    checked = run_command("--synthetic", "diagonal_gradient", "--row-phase", "1", "--check-phase")
    assert checked.returncode != 0
    assert "row phase 0, column phase 0" in checked.stderr
    assert checked.stdout == ""


def write_bad_scenes(directory):
    (directory / "garbled.npy").write_bytes(b"\x93NUMPY this is not an array\n" * 3)
    (directory / "text.npy").write_text("0.1 0.2 0.3\n")
    np.save(directory / "cube.npy", np.full((4, 4, 4), 0.1))
    np.save(directory / "line.npy", np.full(16, 0.1))
    np.save(directory / "small.npy", np.full((2, 8), 0.1))
    np.save(directory / "words.npy", np.array([["a", "b", "c"]] * 3))
    np.savez(directory / "several.npz", first=np.full((4, 4), 0.1), second=np.full((4, 4), 0.2))
    for name, value in (("nan", np.nan), ("infinite", np.inf), ("negative", -0.01), ("high", 0.41)):
        scene = np.full((5, 5), 0.1)
        scene[2, 3] = value
        np.save(directory / f"{name}.npy", scene)


@pytest.mark.parametrize("name", ["missing.npy", "garbled.npy", "text.npy", "cube.npy", "line.npy",
                                  "small.npy", "words.npy", "several.npz", "nan.npy",
                                  "infinite.npy", "negative.npy", "high.npy"])
def test_command_refuses_bad_scene(name, tmp_path):
    write_bad_scenes(tmp_path)
    result = run_command("--scene", tmp_path / name)
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    assert message.startswith("kedshift.image: ") and "Traceback" not in message


def test_command_refuses_missing_params(tmp_path):
    result = run_command("--synthetic", "flat_patches", "--params", tmp_path / "absent.toml")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("arguments", [
    [],
    ["--synthetic", "checkerboard"],
    ["--synthetic", "flat_patches", "--row-phase", "3"],
    ["--synthetic", "flat_patches", "--scene", "x.npy"],
])
def test_command_refuses_bad_options(arguments):
    result = run_command(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""


def test_shift_of_refuses_a_phase_outside_the_tile():
    assert shift_of(2, 2) == 8
    with pytest.raises(ValueError):
        shift_of(0, 3)


def test_command_with_ideal_parameters_matches_the_ideal_quantizer(tmp_path):
    params = tmp_path / "params.json"
    write_params(params, Converter.ideal())
    ideal = run_command("--synthetic", "slow_sinusoid")
    modelled = run_command("--synthetic", "slow_sinusoid", "--params", params)
    assert modelled.returncode == 0, modelled.stderr
    assert modelled.stdout == ideal.stdout


def test_command_with_garbled_parameters_fails(tmp_path):
    params = tmp_path / "params.json"
    params.write_text("{ not json")
    result = run_command("--synthetic", "slow_sinusoid", "--params", params)
    assert result.returncode != 0
    assert "not a JSON parameter file" in result.stderr
