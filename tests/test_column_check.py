"""Known answers for the column bench's code checker, on synthetic waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import column_check  # noqa: E402

PERIOD = 1e-6
CYCLE = PERIOD / 32
HIGH = 1.8
LSBM = 0.05 / 9
A, B = 16.5 * LSBM, 40.5 * LSBM


def synthetic(inputs, codes, shifts, phases, valid_first=False, col_before=None, kick=0.0):
    """Waves for len(inputs) conversions: x[i] on COL, code[i] and shift[i] shown from cycle 31."""
    time = np.arange(0, (len(inputs) + 0.2) * PERIOD, CYCLE / 8)
    waves = {name: np.zeros_like(time) for name in column_check.WAVES}
    waves["time"] = time
    waves["col"][:] = 1.0
    waves["rstn"][2:] = HIGH
    for index, x in enumerate(inputs):
        start = index * PERIOD + CYCLE / 2
        cycle = (time - start) / CYCLE
        inside = (cycle >= 0) & (cycle < 32)
        waves["shs"][inside & (cycle < 8)] = HIGH
        waves["shr"][inside & (cycle >= 12) & (cycle < 20)] = HIGH
        # Vs level up to the SHS release, reset level from then on; col_before while the line settles
        waves["col"][inside & (cycle < 9)] = 1.0 - x
        waves["col"][inside & (cycle >= 20)] += kick
        if col_before is not None:
            waves["col"][(cycle >= -1) & (cycle < 2)] = col_before
        shown = (cycle >= 31) & (cycle < 63)
        bits = {"valid": int(index > 0 or valid_first)} | {f"code{b}": codes[index] >> b & 1 for b in range(3)} \
            | {f"shift{b}": shifts[index] >> b & 1 for b in range(4)}
        for name, bit in bits.items():
            waves[name][shown] = HIGH * bit
        near = (cycle >= -16) & (cycle < 16)
        waves["cp0"][near] = HIGH * (phases[index] & 1)
        waves["cp1"][near] = HIGH * (phases[index] >> 1 & 1)
    return waves


def write(folder, waves, currents=(-1e-5, -2e-6, 1e-6), inputs_mv=(1e3 * A, 1e3 * B)):
    header = " ".join(f"v({name}_a)" if name in column_check.LOGIC else ("time" if name == "time" else f"v({name})")
                      for name in column_check.WAVES)
    rows = np.column_stack([waves[name] for name in column_check.WAVES])
    (folder / "column_wave.txt").write_text(header + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    (folder / "run.log").write_text("".join(f"{name} = {value:e} from= 1e-6 to= 2e-6\n"
                                            for name, value in zip(column_check.SUPPLIES, currents))
                                    + "".join(f"{name} = {value:.10e}\n" for name, value in zip(column_check.INPUTS, inputs_mv)))


def run(folder, capsys, vdd=1.8):
    code = column_check.main(["--dir", str(folder), "--vdd", str(vdd)])
    out = capsys.readouterr()
    values = dict(line.split(" = ") for line in out.out.split("\n") if " = " in line)
    return code, {name: float(value) for name, value in values.items()}, out.err


def test_ideal_code_known_answers():
    # x = 91.67 mV (16.5 LSBm) crosses 100 mV at k = 2 and not before
    assert column_check.ideal_code(0.09167, 1) == 1
    assert column_check.ideal_code(0.09167, 2) == 2
    assert column_check.ideal_code(0.225, 4) == 4
    assert column_check.ideal_code(0.225, 5) == 5
    assert column_check.ideal_code(0.39, 8) == 7
    assert column_check.ideal_code(-0.01, 0) == -1


def test_margin_of_fine_cell_centre():
    assert column_check.margin_lsbm(0.225) == pytest.approx(0.5, abs=1e-9)
    assert column_check.margin_lsbm(0.09167) == pytest.approx(0.5, abs=0.01)
    assert column_check.margin_lsbm(0.1) == pytest.approx(0.0, abs=1e-9)


def test_whole_record_counts_correct_codes(tmp_path, capsys):
    # discarded, then x = 91.67 mV at row 0 phase 1 (k = 7) and 225 mV at row 1 phase 1 (k = 5)
    write(tmp_path, synthetic([0.0, 0.09167, 0.225], [0, 2, 5], [0, 7, 5], [0, 1, 1]))
    code, values, _ = run(tmp_path, capsys)
    assert code == 0
    assert values["correct_codes"] == 2
    assert values["kept_conversions"] == 2
    assert values["shifts_converted"] == 2
    assert values["min_margin_lsbm"] == pytest.approx(0.5, abs=0.01)
    assert values["analog_power_uw"] == pytest.approx(1.8 * 13e-6 * 1e6, rel=1e-6)


def test_wrong_code_and_wrong_shift_are_counted(tmp_path, capsys):
    # the second kept code is one low, and the first shows k = 0 where row 0 phase 1 gives 7
    write(tmp_path, synthetic([0.0, 0.09167, 0.225], [0, 2, 4], [0, 0, 5], [0, 1, 1]))
    _, values, _ = run(tmp_path, capsys)
    assert values["correct_codes"] == 0


def test_x_is_read_at_the_release_not_the_start(tmp_path, capsys):
    # COL still settles from 0.4 V when SHS rises; reading there would give x = 0.6 V and code 7
    write(tmp_path, synthetic([0.0, 0.225], [0, 5], [0, 0], [0, 0], col_before=0.4), inputs_mv=(225, 1e3 * A))
    _, values, _ = run(tmp_path, capsys)
    assert values["correct_codes"] == 0  # k = 0 at row 0 phase 0 gives code 4 for 225 mV
    write(tmp_path, synthetic([0.0, 0.225], [0, 4], [0, 0], [0, 0], col_before=0.4), inputs_mv=(225, 1e3 * A))
    _, values, _ = run(tmp_path, capsys)
    assert values["correct_codes"] == 1


def test_smallest_margin_is_found_in_either_order(tmp_path, capsys):
    for inputs in ([0.0, 0.0917, 0.2236], [0.0, 0.2236, 0.0917]):
        write(tmp_path, synthetic(inputs, [0, 0, 0], [0, 0, 0], [0, 0, 0]))
        _, values, _ = run(tmp_path, capsys)
        assert values["min_margin_lsbm"] == pytest.approx(abs(0.2236 - 0.2222222) / column_check.LSBM, abs=0.01)


def test_power_takes_magnitudes_and_vdd(tmp_path, capsys):
    write(tmp_path, synthetic([0.0, 0.1], [0, 2], [0, 0], [0, 0]), currents=(-1e-5, 2e-6, -1e-6))
    _, values, _ = run(tmp_path, capsys, vdd=1.7)
    assert values["analog_power_uw"] == pytest.approx(1.7 * 13e-6 * 1e6, rel=1e-6)


def test_valid_during_discarded_conversion_fails(tmp_path, capsys):
    write(tmp_path, synthetic([0.0, 0.1], [0, 2], [0, 0], [0, 0], valid_first=True))
    code, _, err = run(tmp_path, capsys)
    assert code == 1 and "discarded" in err


def test_missing_inputs_fail(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys)
    assert code == 1 and "no waveform file" in err
    write(tmp_path, synthetic([0.0, 0.1], [0, 2], [0, 0], [0, 0]))
    (tmp_path / "run.log").write_text("ivdd_avg = 1e-5\n")
    code, _, err = run(tmp_path, capsys)
    assert code == 1 and "ivrefp_avg" in err


def test_garbled_waveform_fails(tmp_path, capsys):
    write(tmp_path, synthetic([0.0, 0.1], [0, 2], [0, 0], [0, 0]))
    path = tmp_path / "column_wave.txt"
    lines = path.read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    code, _, err = run(tmp_path, capsys)
    assert code == 1 and "not a row of numbers" in err
    path.write_text("time v(col)\n1 2\n")
    code, _, err = run(tmp_path, capsys)
    assert code == 1 and "no column" in err


def test_conversions_before_the_last_reset_are_left_out(tmp_path, capsys):
    # a wrong calibration conversion, then reset, then the discarded one and a right one at 19.5 LSBm
    waves = synthetic([0.0, 0.10833, 0.0, 0.10833], [0, 0, 0, 2], [0, 0, 0, 0], [0, 0, 0, 0])
    waves["rstn"][(waves["time"] > 1.9e-6) & (waves["time"] < 2.0e-6)] = 0
    waves["valid"][(waves["time"] > 2e-6 + 31 * CYCLE) & (waves["time"] < 2e-6 + 63 * CYCLE)] = 0
    write(tmp_path, waves, inputs_mv=(1e3 * 19.5 * LSBM, 1e3 * B))
    _, values, _ = run(tmp_path, capsys)
    assert values["kept_conversions"] == 1 and values["correct_codes"] == 1


def test_unknown_supply_fails(tmp_path, capsys):
    write(tmp_path, synthetic([0.0, 0.1], [0, 2], [0, 0], [0, 0]))
    code = column_check.main(["--dir", str(tmp_path), "--vdd", "nan"])
    assert code == 1


def test_wanted_inputs_known_answers():
    low, high = column_check.wanted_inputs({"input_a_mv": 2.7777778, "input_b_mv": 347.2222222})
    assert low == pytest.approx(0.5 * LSBM, abs=1e-12)
    assert high == pytest.approx(62.5 * LSBM, abs=1e-12)


@pytest.mark.parametrize("value_mv", [100.0, 91.0, 352.7777778, -2.7777778, float("nan")])
def test_wanted_input_off_centre_or_out_of_range_fails(value_mv):
    # 18 LSBm is a threshold, 91 mV is 0.12 LSBm off a centre, 63.5 and -0.5 LSBm are out of range
    with pytest.raises(column_check.CheckError, match="input_b_mv"):
        column_check.wanted_inputs({"input_a_mv": 1e3 * A, "input_b_mv": value_mv})


def test_judged_inputs_alternate_from_a(tmp_path, capsys):
    # A = 91.67 mV and B = 225 mV exactly; swapping them would misplace both by 24 LSBm
    write(tmp_path, synthetic([0.0, A, B, A], [0, 2, 5, 1], [0, 7, 5, 1], [0, 1, 1, 1]))
    code, values, _ = run(tmp_path, capsys)
    assert code == 0
    assert values["misplaced_inputs"] == 0 and values["correct_codes"] == 3
    assert values["placement_error_lsbm"] == pytest.approx(0.0, abs=1e-4)


def test_misplaced_input_is_reported_and_not_counted(tmp_path, capsys):
    # B lands 0.15 LSBm high; its code is still the ideal one for that x
    write(tmp_path, synthetic([0.0, A, B + 0.15 * LSBM, A], [0, 2, 5, 1], [0, 7, 5, 1], [0, 1, 1, 1]))
    assert column_check.main(["--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert [line.split()[-1] for line in out.split("\n") if line[:10].strip().isdigit()] == ["ok", "MISPLACED", "ok"]
    assert "misplaced_inputs = 1\n" in out
    assert "correct_codes = 2\n" in out
    assert "placement_error_lsbm = 0.1500\n" in out


def test_misplaced_row_is_marked_in_the_table(tmp_path):
    write(tmp_path, synthetic([0.0, A - 0.12 * LSBM, B], [0, 2, 5], [0, 7, 5], [0, 1, 1]))
    records = column_check.judge(column_check.conversions(column_check.read_waves(tmp_path / "column_wave.txt")), [A, B])
    assert [record["misplaced"] for record in records] == [True, False]
    assert records[0]["placement"] == pytest.approx(-0.12, abs=1e-3)
    assert not records[0]["correct"] and records[1]["correct"]


@pytest.mark.parametrize("error_mv", [0.5, -0.5])
def test_known_placement_error(tmp_path, capsys, error_mv):
    # 0.5 mV is 0.09 LSBm, inside the 0.1 LSBm bound
    write(tmp_path, synthetic([0.0, A + error_mv * 1e-3, B], [0, 2, 5], [0, 7, 5], [0, 1, 1]))
    _, values, _ = run(tmp_path, capsys)
    assert values["placement_error_lsbm"] == pytest.approx(0.09, abs=2e-3)
    assert values["misplaced_inputs"] == 0 and values["correct_codes"] == 2
    records = column_check.judge(column_check.conversions(column_check.read_waves(tmp_path / "column_wave.txt")), [A, B])
    assert records[0]["placement"] == pytest.approx(0.09 if error_mv > 0 else -0.09, abs=2e-3)


def test_worst_placement_is_found_in_either_order(tmp_path, capsys):
    for errors in ((0.03, -0.07), (-0.07, 0.03)):
        inputs = [0.0, A + errors[0] * LSBM, B + errors[1] * LSBM, A, B]
        write(tmp_path, synthetic(inputs, [0, 2, 5, 1, 4], [0, 7, 5, 1, 0], [0, 1, 1, 1, 0]))
        _, values, _ = run(tmp_path, capsys)
        assert values["placement_error_lsbm"] == pytest.approx(0.07, abs=1e-3)


def test_missing_or_garbled_wanted_inputs_fail(tmp_path, capsys):
    write(tmp_path, synthetic([0.0, A, B], [0, 2, 5], [0, 7, 5], [0, 1, 1]))
    log = tmp_path / "run.log"
    full = log.read_text()
    log.write_text("\n".join(line for line in full.split("\n") if not line.startswith("input_b_mv")))
    code, _, err = run(tmp_path, capsys)
    assert code == 1 and "input_b_mv" in err
    log.write_text(full.replace("input_a_mv = 9", "input_a_mv = x9"))
    code, _, err = run(tmp_path, capsys)
    assert code == 1 and "input_a_mv is not a number" in err
    log.write_text(full.replace("input_a_mv = 9.1666666667e+01", "input_a_mv = 9.4444444444e+01"))
    code, _, err = run(tmp_path, capsys)
    assert code == 1 and "not a fine-cell centre" in err


def test_x_is_read_before_the_release_kick(tmp_path, capsys):
    # a 1 mV kick on COL from the first point after the SHR release; reading across the edge would take half of it
    write(tmp_path, synthetic([0.0, A, B], [0, 2, 5], [0, 7, 5], [0, 1, 1], kick=1e-3))
    _, values, _ = run(tmp_path, capsys)
    assert values["placement_error_lsbm"] == pytest.approx(0.0, abs=1e-4)
