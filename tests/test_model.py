"""Known answers for the column model against the closed-form quantizer."""

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kedshift.model import (MARGIN, Converter, ParameterError, Systematic, Unit, stamp,  # noqa: E402
                            worst_after_offset, worst_difference, write_params)
from kedshift.quantizer import COARSE_STEP, LSBM, ideal_code, ideal_thresholds  # noqa: E402

UNIT = 34.46e-15


def with_bridges(converter, farad):
    units = tuple(replace(unit, farad=farad) if unit.name.startswith("BRIDGE") else unit
                  for unit in converter.units)
    return replace(converter, units=units)


def with_x_load(converter, farad):
    parasitic = converter.parasitic.copy()
    index = converter.index()
    for net in ("XP", "XN"):
        parasitic[index[net], index[net]] += farad
    return replace(converter, parasitic=parasitic)


# ideal column
def test_ideal_model_equals_closed_form_quantizer():
    converter = Converter.ideal()
    x = np.linspace(-0.02, 0.42, 8001) + 1.234e-7
    for k in range(9):
        assert np.array_equal(converter.convert(x, k), ideal_code(x, k)), f"k = {k}"


def test_ideal_thresholds_are_n_steps_less_k_lsbm():
    table = Converter.ideal().thresholds()
    assert table.shape == (8, 9)
    assert np.max(np.abs(table - ideal_thresholds())) < 1e-12
    assert table[0, 0] == pytest.approx(0.05, abs=1e-12)
    assert table[7, 8] == pytest.approx(0.4 - 8 * 0.05 / 9, abs=1e-12)


def test_ideal_gain_from_x_to_p_minus_n():
    gain, weights = Converter.ideal().responses()
    # C_S over the plate's total, 16 + 8 + the bridge in series with 8 units
    assert gain == pytest.approx(16 / (16 + 8 + 8 / 9), rel=1e-12)
    assert weights["DP0"] == pytest.approx(-weights["DN0"], rel=1e-12)


def test_ideal_shift_levels_have_no_error():
    assert np.max(np.abs(Converter.ideal().shift_errors())) < 1e-12


# one known answer for each non-ideality
@pytest.mark.parametrize("bridge_units", [1.1, 0.9])
def test_unbalanced_bridge_gives_closed_form_shift_error(bridge_units):
    converter = with_bridges(Converter.ideal(), bridge_units * UNIT)
    # a shift unit weighs Cb / (Cb + 8 Cu) of an MSB unit
    expected = [9 * k * bridge_units / (bridge_units + 8) - k for k in range(1, 9)]
    assert converter.shift_errors() == pytest.approx(expected, abs=1e-9)
    assert np.sign(converter.shift_errors()[-1]) == np.sign(bridge_units - 1)


def test_x_load_is_absorbed_by_a_larger_bridge():
    load = 4e-15
    converter = with_bridges(with_x_load(Converter.ideal(), load), UNIT + load / 8)
    assert np.max(np.abs(converter.shift_errors())) < 1e-9
    unbalanced = with_x_load(Converter.ideal(), load)
    expected = 9 * 8 * UNIT / (UNIT + 8 * UNIT + load) - 8
    assert unbalanced.shift_errors()[-1] == pytest.approx(expected, abs=1e-9)


def with_coupling(converter, first, second, farad):
    parasitic = converter.parasitic.copy()
    stamp(parasitic, converter.index(), first, second, farad)
    return replace(converter, parasitic=parasitic)


def test_x_coupling_to_its_own_plate_acts_as_bridge():
    coupling = 1.5e-15
    coupled = with_coupling(with_coupling(Converter.ideal(), "XP", "P", coupling), "XN", "N", coupling)
    wider = with_bridges(Converter.ideal(), UNIT + coupling)
    assert coupled.shift_errors() == pytest.approx(wider.shift_errors(), abs=1e-9)
    assert coupled.shift_errors()[-1] == pytest.approx(72 * (UNIT + coupling) / (9 * UNIT + coupling) - 8, abs=1e-9)


def test_coupling_between_the_x_nodes_acts_as_twice_the_load():
    # XN moves opposite to XP, so a capacitor between them loads each X with twice its value
    coupling = 0.5e-15
    coupled = with_coupling(Converter.ideal(), "XP", "XN", coupling)
    loaded = with_x_load(Converter.ideal(), 2 * coupling)
    assert coupled.shift_errors() == pytest.approx(loaded.shift_errors(), abs=1e-9)
    assert coupled.shift_errors()[-1] == pytest.approx(72 * UNIT / (9 * UNIT + 2 * coupling) - 8, abs=1e-9)


def test_x_coupling_to_the_other_plate_lowers_the_shift():
    coupled = with_coupling(with_coupling(Converter.ideal(), "XP", "N", 0.5e-15), "XN", "P", 0.5e-15)
    assert np.all(coupled.shift_errors() < 0)
    assert np.all(np.diff(coupled.shift_errors()) < 0)


@pytest.mark.parametrize("offset", [1e-3, -2e-3])
def test_offset_moves_every_threshold_by_itself(offset):
    converter = Converter.ideal()
    gain, _ = converter.responses()
    moved = replace(converter, offset_pn=offset).thresholds() - converter.thresholds()
    assert np.allclose(moved, offset / gain, rtol=0, atol=1e-12)
    assert offset / gain == pytest.approx(offset * (16 + 8 + 8 / 9) / 16)


@pytest.mark.parametrize("kind", ["sampled_noise", "decision_noise"])
def test_noise_sigma_comes_back_from_many_draws(kind):
    sigma = 1e-3
    converter = replace(Converter.ideal(), **{kind: sigma})
    draws = 40000
    rng = np.random.default_rng(7)
    # only the last decision is near its threshold, so P(code 1) = Phi(d / sigma)
    distance = 0.5e-3
    codes = converter.convert(np.full(draws, COARSE_STEP + distance), 0, rng)
    assert set(np.unique(codes)) <= {0, 1}
    fraction = np.mean(codes == 1)
    expected = 0.5 * (1 + math.erf(distance / sigma / math.sqrt(2)))
    bound = 4 * math.sqrt(expected * (1 - expected) / draws)
    assert abs(fraction - expected) < bound
    recovered = distance / (math.sqrt(2) * inverse_erf(2 * fraction - 1))
    assert recovered == pytest.approx(sigma, rel=0.06)


def test_noise_needs_a_generator():
    converter = replace(Converter.ideal(), decision_noise=1e-3)
    x = np.full(1000, COARSE_STEP + 1e-4)
    assert np.all(converter.convert(x, 0) == 1)


def inverse_erf(value):
    low, high = -6.0, 6.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if math.erf(middle) < value else (low, middle)
    return (low + high) / 2


def test_termination_sets_only_the_full_scale_levels():
    converter = Converter.ideal()
    units = tuple(replace(unit, farad=1.09 * UNIT) if unit.name.startswith("TERM") else unit
                  for unit in converter.units)
    table = replace(converter, units=units).thresholds()
    reference = converter.thresholds()
    # a larger termination loads the plates alike, so it moves the full-scale levels alone
    assert np.allclose(table[:7], reference[:7], atol=1e-12)
    assert np.all(table[7] > reference[7] + 0.1 * LSBM)


# mismatch
def test_unit_sigma_is_the_kit_matching_over_root_area():
    assert Unit("u", "P", "BS", 4.0, 4.0, UNIT).sigma == pytest.approx(0.028 / 4)
    assert Unit("b", "P", "XP", 5.06, 5.0, UNIT).sigma == pytest.approx(0.028 / math.sqrt(25.3))
    assert Unit("s", "P", "BS", 3.0, 3.0, UNIT).sigma == pytest.approx(0.028 / 3)


def test_mismatch_draws_have_the_unit_sigma():
    converter = Converter.ideal()
    rng = np.random.default_rng(3)
    draws = np.array([converter.mismatch_draw(rng) for _ in range(400)]) / UNIT - 1
    assert np.std(draws) == pytest.approx(0.028 / 4, rel=0.05)
    assert abs(np.mean(draws)) < 0.0005


def test_threshold_errors_are_fixed_by_the_seed():
    converter = Converter.ideal()
    first = converter.threshold_errors(draws=5, seed=11)
    assert np.array_equal(first, converter.threshold_errors(draws=5, seed=11))
    assert not np.array_equal(first, converter.threshold_errors(draws=5, seed=12))
    assert np.all(first > 0) and np.all(first < 1.0)


def test_single_wide_shift_unit_gives_its_share_of_error():
    converter = Converter.ideal()
    farads = converter.nominal_farads()
    names = [unit.name for unit in converter.units]
    for side in "PN":
        farads[names.index(f"S{side}0")] = 2 * UNIT
    errors = (converter.thresholds(farads) - ideal_thresholds()) / LSBM
    # X now holds nine units' worth, so a unit weighs a tenth: level k is 9 (k + 1) / 10 LSBm
    assert np.all(np.abs(errors[:, 0]) < 1e-9)
    for k in range(1, 9):
        assert errors[:, k] == pytest.approx(np.full(8, k - 9 * (k + 1) / 10), abs=1e-9)


def test_drawn_threshold_errors_match_their_worst():
    converter = replace(Converter.ideal(), offset_pn=0.3e-3)
    drawn = converter.drawn_threshold_errors(draws=6, seed=1)
    assert drawn.shape == (6, 8, 9)
    assert np.allclose(drawn.mean(axis=(1, 2)), 0)
    assert np.abs(drawn).max(axis=(1, 2)) == pytest.approx(converter.threshold_errors(6, 1))

    # the same draws, taken one by one
    rng = np.random.default_rng(1)
    for draw in drawn:
        error = converter.thresholds(converter.mismatch_draw(rng)) - ideal_thresholds()
        assert np.abs(draw).max() == pytest.approx(worst_after_offset(error) / LSBM)


# worst picks
def test_worst_after_offset_in_both_orders_and_signs():
    assert worst_after_offset([0, 0, 0, 4]) == pytest.approx(3)
    assert worst_after_offset([4, 0, 0, 0]) == pytest.approx(3)
    assert worst_after_offset([0, 0, 0, -4]) == pytest.approx(3)
    assert worst_after_offset([1, 1, 1, 1]) == pytest.approx(0)


def test_worst_difference_in_both_orders():
    assert worst_difference([0.1, -0.2], [0.0, 0.1]) == pytest.approx(0.3)
    assert worst_difference([0.0, 0.1], [0.1, -0.2]) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        worst_difference([0.1], [0.1, 0.2])


# column yield
IDEAL_GAIN = 16 / (16 + 8 + 8 / 9)


def inside(margin, mean, sigma):
    """P(|mean + sigma z| <= margin) for a standard normal z."""
    cdf = lambda value: 0.5 * (1 + math.erf(value / math.sqrt(2)))
    return cdf((margin - mean) / sigma) - cdf((-margin - mean) / sigma)


def binomial_bound(share, draws):
    return 4 * 100 * math.sqrt(share * (1 - share) / draws)


def test_ideal_column_without_offset_always_yields():
    assert Converter.ideal().column_yield(draws=200, unit_mismatch=False) == 100.0


def with_unit_size(converter, side_um):
    units = tuple(replace(unit, width_um=side_um, length_um=side_um) for unit in converter.units)
    return replace(converter, units=units)


def test_msb_gain_error_at_350_mv_has_the_closed_form_sigma():
    # seven MSB units against sixteen on each side, both sides averaged
    converter = Converter.ideal()
    rng = np.random.default_rng(5)
    errors = [converter.thresholds(converter.mismatch_draw(rng))[6, 0] - 7 * COARSE_STEP for _ in range(2000)]
    expected = 7 * COARSE_STEP * 0.028 / 4 * math.sqrt(1 / 14 + 1 / 32)
    assert np.std(errors) == pytest.approx(expected, rel=0.08)


def test_card_mismatch_loses_a_few_columns_at_3_um_and_almost_none_at_4_um():
    # sigma near 1 mV at the 350 mV threshold with 3 x 3 um units, 0.79 mV with 4 x 4 um,
    # against a 2.78 mV margin
    small = with_unit_size(Converter.ideal(), 3.0)
    share = small.column_yield(draws=1000)
    assert 97 < share < 100
    assert share == small.column_yield(draws=1000)
    assert Converter.ideal().column_yield(draws=1000) > 99.8


@pytest.mark.parametrize("sigma_x, offset_x", [(MARGIN, 0.0), (MARGIN / 2, 0.0), (MARGIN, MARGIN / 2),
                                               (MARGIN, -MARGIN / 2), (2 * MARGIN, 0.0)])
def test_comparator_sigma_gives_the_closed_form_yield(sigma_x, offset_x):
    draws = 1000
    converter = replace(Converter.ideal(), offset_sigma_pn=sigma_x * IDEAL_GAIN, offset_pn=offset_x * IDEAL_GAIN)
    expected = inside(MARGIN, offset_x, sigma_x)
    share = converter.column_yield(draws=draws, seed=3, unit_mismatch=False)
    assert share == pytest.approx(100 * expected, abs=binomial_bound(expected, draws))


def test_fixed_offset_past_the_margin_fails_every_column():
    converter = replace(Converter.ideal(), offset_pn=1.01 * MARGIN * IDEAL_GAIN)
    assert converter.column_yield(draws=50, unit_mismatch=False) == 0.0
    converter = replace(Converter.ideal(), offset_pn=0.99 * MARGIN * IDEAL_GAIN)
    assert converter.column_yield(draws=50, unit_mismatch=False) == 100.0


def test_column_errors_take_the_worst_threshold_of_either_sign():
    for first, second in ((0.5e-3, -1.5e-3), (-0.5e-3, 1.5e-3)):
        gain = [first, second] + [0.0] * 5
        converter = replace(Converter.ideal(), systematic=Systematic(coarse_gain=tuple(gain)))
        worst = converter.column_errors(draws=3, unit_mismatch=False)
        assert worst == pytest.approx([1.5e-3] * 3, abs=1e-12)


def test_systematic_table_of_each_term():
    table = Systematic(coarse_gain=(0, 0, 1e-3, 0, 0, 0, 0), coarse_settling=(0, 0, 0, 0, 0, 0, 2e-4)).table()
    assert table.shape == (7, 9)
    assert table[2] == pytest.approx([1e-3] * 9)
    assert table[6] == pytest.approx([2e-4] * 9)
    assert np.count_nonzero(table) == 18

    # a shift level that moves too far lowers its thresholds
    shifts = (0, 0, 0, 0, 0.1, 0, 0, 0)
    table = Systematic(shift_levels_lsbm=shifts).table()
    assert table[:, 5] == pytest.approx([-0.1 * LSBM] * 7)
    assert np.count_nonzero(table) == 7

    # an input that samples high lowers every threshold, by its error at that threshold
    table = Systematic(sampling_levels=(0.0, 0.4), sampling_errors=(0.0, 1e-3)).table()
    assert table == pytest.approx(-1e-3 * ideal_thresholds()[:7] / 0.4)


# parameter files
def written(tmp_path, **changes):
    path = tmp_path / "params.json"
    write_params(path, Converter.ideal())
    params = json.loads(path.read_text())
    params.update(changes)
    path.write_text(json.dumps(params))
    return path


def test_parameter_file_round_trip(tmp_path):
    converter = Converter.from_params(written(tmp_path))
    assert np.max(np.abs(converter.thresholds() - ideal_thresholds())) < 1e-12


def test_parameter_file_keeps_the_yield_terms(tmp_path):
    systematic = Systematic(sampling_levels=(0.0, 0.2, 0.4), sampling_errors=(0.0, -1e-4, 3e-4),
                            coarse_gain=(1e-4,) * 7, coarse_settling=(2e-5,) * 7, shift_levels_lsbm=(0.01,) * 8)
    converter = replace(Converter.ideal(), offset_sigma_pn=4e-4, systematic=systematic)
    path = tmp_path / "params.json"
    write_params(path, converter)
    back = Converter.from_params(path)
    assert back.offset_sigma_pn == 4e-4
    assert back.systematic == systematic


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no such parameter file"):
        Converter.from_params(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"format": "kedshift-column-parameters 2", "nets": [')
    with pytest.raises(ParameterError, match="not a JSON parameter file"):
        Converter.from_params(path)


@pytest.mark.parametrize("changes, message", [
    ({"format": "other"}, "format"),
    ({"parasitic_farad": [[0.0]]}, "parasitic_farad"),
    ({"parasitic_farad": "none"}, "parasitic_farad"),
    ({"noise": {"sampled_v": -1e-3, "decision_v": 0.0}}, "negative"),
    ({"noise": {"sampled_v": "high", "decision_v": 0.0}}, "noise.sampled_v"),
    ({"comparator": {}}, "comparator.offset_pn_v"),
    ({"comparator": {"offset_pn_v": 0.0}}, "comparator.offset_sigma_pn_v"),
    ({"comparator": {"offset_pn_v": 0.0, "offset_sigma_pn_v": -1e-4}}, "negative"),
    ({"systematic": {}}, "systematic"),
    ({"systematic": {"sampling_levels": [0.0, 0.4], "sampling_errors": [0.0, 0.0], "coarse_gain": [0.0] * 6,
                     "coarse_settling": [0.0] * 7, "shift_levels_lsbm": [0.0] * 8}}, "coarse_gain"),
    ({"systematic": {"sampling_levels": [0.4, 0.0], "sampling_errors": [0.0, 0.0], "coarse_gain": [0.0] * 7,
                     "coarse_settling": [0.0] * 7, "shift_levels_lsbm": [0.0] * 8}}, "must rise"),
    ({"systematic": {"sampling_levels": [0.0, 0.4], "sampling_errors": [0.0, "x"], "coarse_gain": [0.0] * 7,
                     "coarse_settling": [0.0] * 7, "shift_levels_lsbm": [0.0] * 8}}, "sampling_errors"),
    ({"units": []}, "units"),
    ({"nets": ["P", "N"]}, "lacks"),
])
def test_bad_parameter_fields_fail(tmp_path, changes, message):
    with pytest.raises(ParameterError, match=message):
        Converter.from_params(written(tmp_path, **changes))


def test_parameter_without_a_key_fails(tmp_path):
    path = written(tmp_path)
    params = json.loads(path.read_text())
    del params["units"]
    path.write_text(json.dumps(params))
    with pytest.raises(ParameterError, match="no 'units'"):
        Converter.from_params(path)


def test_unit_on_unknown_net_fails(tmp_path):
    path = written(tmp_path)
    params = json.loads(path.read_text())
    params["units"][0]["bottom"] = "NOWHERE"
    path.write_text(json.dumps(params))
    with pytest.raises(ParameterError, match="not listed"):
        Converter.from_params(path)


def test_stamp_is_a_capacitor_between_two_nets():
    matrix = np.zeros((2, 2))
    stamp(matrix, {"A": 0, "B": 1}, "A", "B", 2.0)
    assert matrix.tolist() == [[2.0, -2.0], [-2.0, 2.0]]
