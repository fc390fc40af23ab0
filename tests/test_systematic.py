"""Known answers for the readers of the sampling and coarse decks."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kedshift.systematic import coarse_errors, sampling_errors  # noqa: E402

CASES = ROOT / "tests/cases/systematic"

SAMPLING = {0: 0.0, 50: -1.99236, 100: -5.16965, 150: -6.43449, 200: -6.6959, 210: -6.6959,
            250: -6.61021, 300: -6.30371, 350: -5.84462, 400: 0.138256}
COARSE = {1: (-0.41, 0.062), 2: (1.3, -0.0071), 3: (-2.25, 0.11), 4: (3.5e-3, 0.02),
          5: (-4.4, -0.093), 6: (0.8, 0.0), 7: (-6.02, 0.25)}


def sampling_log(levels, extra=""):
    lines = ["alpha = 0.524249"]
    lines += [f"sampling x {level} error {SAMPLING[level]}" for level in levels]
    lines.append("sampling_error_mv = 6.6959")
    return "\n".join(lines) + "\n" + extra


def coarse_log(codes, extra=""):
    lines = ["alpha = 0.5243"]
    lines += [f"coarse n {code} gain {COARSE[code][0]} settling {COARSE[code][1]}" for code in codes]
    lines.append("coarse_gain_error_mv = 6.02")
    return "\n".join(lines) + "\n" + extra


# sampling deck
@pytest.mark.parametrize("order", [sorted(SAMPLING), sorted(SAMPLING, reverse=True)])
def test_sampling_levels_in_volts_sorted_by_level(order):
    levels, errors = sampling_errors(sampling_log(order))
    assert levels.tolist() == pytest.approx([0, 0.05, 0.1, 0.15, 0.2, 0.21, 0.25, 0.3, 0.35, 0.4])
    assert errors[1] == pytest.approx(-1.99236e-3)
    assert errors[-1] == pytest.approx(0.138256e-3)
    assert np.all(np.diff(levels) > 0)


def test_sampling_missing_level_fails():
    with pytest.raises(ValueError, match="350 mV"):
        sampling_errors(sampling_log([level for level in SAMPLING if level != 350]))


def test_sampling_duplicate_level_fails():
    with pytest.raises(ValueError, match="twice"):
        sampling_errors(sampling_log(list(SAMPLING) + [200]))


@pytest.mark.parametrize("line", ["sampling x 100 error -5.1.6", "sampling x 100 error nan",
                                  "sampling x 100 eror -5.17", "sampling x 75 error 0.1",
                                  "sampling x error 0.1"])
def test_sampling_garbled_line_fails(line):
    text = sampling_log([level for level in SAMPLING if level != 100], line + "\n")
    with pytest.raises(ValueError):
        sampling_errors(text)


def test_sampling_empty_log_fails():
    with pytest.raises(ValueError, match="missing"):
        sampling_errors("ngspice-45 done\n")


def test_sampling_log_of_the_deck_at_tt():
    levels, errors = sampling_errors((CASES / "sampling_held_tt.log").read_text())
    assert len(levels) == 10
    assert levels[0] == 0 and errors[0] == 0
    assert errors[list(levels).index(0.05)] == pytest.approx(-0.007e-3)
    assert errors[list(levels).index(0.4)] == pytest.approx(-0.1795e-3)
    assert np.max(np.abs(errors)) == pytest.approx(0.1795e-3)


def test_sampling_window_lines_are_not_levels():
    text = "window x 400 bs 0.004 br -0.001\n" + sampling_log(sorted(SAMPLING))
    levels, errors = sampling_errors(text)
    assert errors[-1] == pytest.approx(0.138256e-3)


def test_sampling_log_of_the_earlier_deck_at_tt():
    levels, errors = sampling_errors((CASES / "sampling_tt.log").read_text())
    assert errors[list(levels).index(0.4)] == pytest.approx(-0.029192e-3)
    assert np.max(np.abs(errors)) == pytest.approx(0.397533e-3)


# coarse deck
@pytest.mark.parametrize("order", [[1, 2, 3, 4, 5, 6, 7], [7, 6, 5, 4, 3, 2, 1]])
def test_coarse_errors_in_volts_for_each_code(order):
    found = coarse_errors(coarse_log(order))
    assert list(found) == [1, 2, 3, 4, 5, 6, 7]
    assert found[1] == pytest.approx((-0.41e-3, 0.062e-3))
    assert found[4] == pytest.approx((3.5e-6, 0.02e-3))
    assert found[7] == pytest.approx((-6.02e-3, 0.25e-3))


def test_coarse_missing_code_fails():
    with pytest.raises(ValueError, match="missing: 5"):
        coarse_errors(coarse_log([1, 2, 3, 4, 6, 7]))


def test_coarse_duplicate_code_fails():
    with pytest.raises(ValueError, match="twice"):
        coarse_errors(coarse_log([1, 2, 3, 4, 5, 6, 7, 3]))


@pytest.mark.parametrize("line", ["coarse n 3 gain -2.25 settling", "coarse n 3 gain x settling 0.11",
                                  "coarse n 3 gain -2.25 settling inf", "coarse n 8 gain 0 settling 0",
                                  "coarse n 2.5 gain 0 settling 0"])
def test_coarse_garbled_line_fails(line):
    text = coarse_log([1, 2, 4, 5, 6, 7], line + "\n")
    with pytest.raises(ValueError):
        coarse_errors(text)


def test_coarse_log_of_the_deck_at_tt():
    found = coarse_errors((CASES / "coarse_balanced_tt.log").read_text())
    assert found[1] == pytest.approx((0.010031e-3, -5.68082e-8))
    assert found[4] == pytest.approx((-0.190395e-3, -0.0342065e-3))
    assert found[7] == pytest.approx((-0.146378e-3, -0.00113966e-3))
    assert max(abs(gain) for gain, _ in found.values()) == pytest.approx(0.190395e-3)
    assert max(abs(settling) for _, settling in found.values()) == pytest.approx(0.0342065e-3)


def test_coarse_log_of_the_earlier_deck_at_tt():
    found = coarse_errors((CASES / "coarse_tt.log").read_text())
    assert found[1] == pytest.approx((-0.206695e-3, -0.00212931e-3))
    assert max(abs(gain) for gain, _ in found.values()) == pytest.approx(0.790285e-3)


def test_coarse_exponent_in_upper_case():
    found = coarse_errors(coarse_log([1, 2, 3, 5, 6, 7], "coarse n 4 gain -1.9E-01 settling 5E-05\n"))
    assert found[4] == pytest.approx((-0.19e-3, 0.05e-6))


def test_threshold_error_of_both_logs_at_tt():
    levels, errors = sampling_errors((CASES / "sampling_held_tt.log").read_text())
    found = coarse_errors((CASES / "coarse_balanced_tt.log").read_text())
    combined = [found[n][0] - np.interp(n * 0.05, levels, errors) for n in range(1, 8)]
    assert combined[0] == pytest.approx(0.017031e-3)
    assert combined[3] == pytest.approx(-0.176395e-3)
    assert max(combined, key=abs) == pytest.approx(-0.176395e-3)
