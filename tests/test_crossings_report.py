"""Known answers for the crossing-corner report, on hand-written bench logs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings_report  # noqa: E402

CONFIG = ROOT / "tests/cases/crossings/two_corners.toml"
LIMITS = ROOT / "signoff/column.limits.toml"

# figures that hold every bound, as the benches print them
GOOD = {
    "dac": {"run": {"shift_error_lsbm": 0.02, "settle_ns": 4.3, "hold_drift_mv": 0.2, "x_drift_mv": 0.01, "coarse_mv": 28.1}},
    "comparator": {"run": {"offset_mv": 0.3, "release_error_mv": 0.05, "alpha": 0.55}},
    "preamp_loop": {"run": {"output_cm_v": 0.978, "tail_vds_mv": 424.6, "loop_copy_cm_v": 0.978, "output_tau_ns": 5.8,
                            "phase_margin_deg": 94.6, "cm_loop_peak_db": -39.4}},
    "noise": {"run": {"alpha": 0.55, "preamp_gain": 13.1},
              "post": {"noise_follower_sampler_mv": 0.2, "noise_az_release_mv": 0.24, "noise_preamp_mv": 0.47,
                       "noise_latch_mv": 0.1, "input_noise_mv": 0.58}},
    "column": {"run": {"sampler_ron_max_kohm": 20.1},
               "post": {"correct_codes": 18, "kept_conversions": 18, "shifts_twice": 9, "min_margin_lsbm": 0.41,
                        "analog_power_uw": 28.3}},
}


def write_run(runs, bench, corner, changes=None, rc=0, stdout="Not a sign-off.\n"):
    folder = runs / corner / bench / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    for log, values in GOOD[bench].items():
        values = values | {name: value for name, value in (changes or {}).items() if name in values}
        # a stale value first, as a failed meas leaves in the log, then the final one
        text = "".join(f"{name} = 999\n{name} = {value}\n" for name, value in values.items())
        (folder / f"{log}.log").write_text(text)
    (runs / corner / f"{bench}.stdout").write_text(stdout)
    (runs / corner / f"{bench}.rc").write_text(f"{rc}\n")


def write_all(runs):
    for bench in crossings_report.BENCHES:
        for corner in ("cold", "hot"):
            write_run(runs, bench, corner)


def run(tmp_path, capsys):
    out = tmp_path / "crossings.md"
    code = crossings_report.main(["--config", str(CONFIG), "--limits", str(LIMITS), "--runs", str(tmp_path / "runs"),
                                  "--out", str(out), "--source", "commit abc1234"])
    return code, out.read_text() if out.is_file() else "", capsys.readouterr()


def verdict(text, bench, corner):
    rows = [line for line in text.split("\n") if line.startswith(f"| {bench} | {corner} |")]
    assert len(rows) == 1, text
    return rows[0].split(" | ")[2].rstrip(" |")


def figure_cells(text, bench, corner):
    section = text.split(f"### {bench}\n")[1]
    row = next(line for line in section.split("\n") if line.startswith(f"| {corner} |"))
    return row.strip("| ").split(" | ")[1:]


def test_limits_come_from_the_locked_rows():
    limits = crossings_report.row_limits(LIMITS, {"shift_levels", "comparator_offset", "az_loop_phase_margin",
                                                  "column_corners", "input_noise"})
    assert limits == {"shift_levels": (None, 0.25), "comparator_offset": (None, 2.0), "az_loop_phase_margin": (60, None),
                      "column_corners": (18, None), "input_noise": (None, 1.5)}


def test_every_run_held(tmp_path, capsys):
    write_all(tmp_path / "runs")
    code, text, out = run(tmp_path, capsys)
    assert code == 0, out.err
    for bench in crossings_report.BENCHES:
        for corner in ("cold", "hot"):
            assert verdict(text, bench, corner) == "held"
    # the last value printed under a name counts, and the copy error is derived in mV
    assert figure_cells(text, "dac", "cold")[0] == "0.02"
    assert figure_cells(text, "preamp_loop", "hot")[4] == "0"
    assert "| hot | ff | 1.7 V | 1.6 V | 85 C | low R, low C |" in text
    assert "| cold | ss | 1.7 V | 1.6 V | -20 C | nominal |" in text
    assert "commit abc1234" in text


def test_each_kind_of_miss_is_named(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_all(runs)
    write_run(runs, "dac", "hot", {"shift_error_lsbm": 0.26, "settle_ns": 40.0})
    write_run(runs, "comparator", "cold", {"offset_mv": 2.1})
    write_run(runs, "preamp_loop", "cold", {"cm_loop_peak_db": -19.0, "tail_vds_mv": 140.0, "loop_copy_cm_v": 0.99})
    write_run(runs, "noise", "hot", {"input_noise_mv": 1.6})
    write_run(runs, "column", "cold", {"correct_codes": 17}, rc=1, stdout="row column_corners, missed on the schematic\n")
    code, text, out = run(tmp_path, capsys)
    assert code == 1
    assert verdict(text, "dac", "hot") == "missed shift_error_lsbm = 0.26 LSBm (max 0.25), settle_ns = 40 ns (max 31.25)"
    assert verdict(text, "dac", "cold") == "held"
    assert verdict(text, "comparator", "cold") == "missed offset_mv = 2.1 mV (max 2)"
    assert verdict(text, "preamp_loop", "cold") == ("missed cm_loop_peak_db = -19 dB (max -20), tail_vds_mv = 140 mV "
                                                    "(min 150), copy_cm_error_mv = 12 mV (max 10)")
    assert verdict(text, "noise", "hot") == "missed input_noise_mv = 1.6 mV (max 1.5)"
    assert verdict(text, "column", "cold") == "missed correct_codes = 17 codes (min 18)"
    assert "5 of 10 runs failed or missed" in out.out


def test_a_miss_just_inside_the_bound_holds(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_all(runs)
    write_run(runs, "comparator", "hot", {"offset_mv": 2.0})
    write_run(runs, "column", "hot", {"kept_conversions": 19})
    code, text, _ = run(tmp_path, capsys)
    assert verdict(text, "comparator", "hot") == "held"
    assert verdict(text, "column", "hot") == "missed kept_conversions = 19 (max 18)"
    assert code == 1


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_worst_is_found_in_both_orders(tmp_path, capsys, order):
    runs = tmp_path / "runs"
    write_all(runs)
    higher, lower = order
    write_run(runs, "dac", higher, {"shift_error_lsbm": 0.09})
    write_run(runs, "dac", lower, {"shift_error_lsbm": 0.03})
    write_run(runs, "preamp_loop", higher, {"phase_margin_deg": 95.0})
    write_run(runs, "preamp_loop", lower, {"phase_margin_deg": 71.0})
    # two bounds: the worst is the one farther outside
    write_run(runs, "column", higher, {"kept_conversions": 18})
    write_run(runs, "column", lower, {"kept_conversions": 16})
    _, text, _ = run(tmp_path, capsys)
    assert figure_cells(text, "dac", "worst")[0] == f"0.09 at {higher}"
    assert figure_cells(text, "preamp_loop", "worst")[0] == f"71 at {lower}"
    assert figure_cells(text, "column", "worst")[1] == f"16 at {lower}"


def test_missing_run_fails(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_all(runs)
    (runs / "hot" / "column.rc").unlink()
    code, text, out = run(tmp_path, capsys)
    assert code == 1
    assert verdict(text, "column", "hot") == "failed: the run is missing"
    assert "failed" in figure_cells(text, "column", "hot")


def test_missing_figure_fails(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_all(runs)
    post = runs / "cold/noise/spec/noise/cold/post.log"
    post.unlink()
    code, text, _ = run(tmp_path, capsys)
    assert code == 1
    assert verdict(text, "noise", "cold").startswith("failed: ") and "no value for input_noise_mv" in text


@pytest.mark.parametrize("garbled", ["abc", "nan"])
def test_garbled_figure_fails(tmp_path, capsys, garbled):
    runs = tmp_path / "runs"
    write_all(runs)
    log = runs / "hot/comparator/spec/comparator/hot/run.log"
    log.write_text(log.read_text() + f"offset_mv = {garbled}\n")
    code, text, _ = run(tmp_path, capsys)
    assert code == 1
    assert verdict(text, "comparator", "hot").startswith("failed: ")


def test_garbled_exit_status_fails(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_all(runs)
    (runs / "cold" / "dac.rc").write_text("")
    code, text, _ = run(tmp_path, capsys)
    assert code == 1
    assert verdict(text, "dac", "cold") == "failed: exit status '' is not a number"


def test_voided_run_fails_although_its_figures_hold(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_all(runs)
    write_run(runs, "dac", "cold", rc=1, stdout="dac cold: ngspice: Error: timestep too small; see run.log\n")
    write_run(runs, "noise", "hot", rc=1, stdout="Not a sign-off.\n")
    code, text, _ = run(tmp_path, capsys)
    assert code == 1
    assert verdict(text, "dac", "cold").startswith("failed: signoff sim exited 1 (dac cold: ngspice: Error")
    assert verdict(text, "noise", "hot").startswith("failed: signoff sim exited 1")


def test_row_stated_elsewhere_is_reported_and_does_not_fail(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_all(runs)
    write_run(runs, "column", "hot", {"analog_power_uw": 31.0}, rc=1, stdout="row analog_power, missed on the schematic\n")
    code, text, _ = run(tmp_path, capsys)
    assert code == 0
    assert verdict(text, "column", "hot") == ("held (signoff also reports analog_power missed, "
                                              "a row not stated at this corner)")


def test_missing_or_garbled_configuration_fails(tmp_path, capsys):
    assert crossings_report.main(["--config", str(tmp_path / "none.toml"), "--list"]) == 1
    (tmp_path / "bad.toml").write_text("[[corner]\nname = \n")
    assert crossings_report.main(["--config", str(tmp_path / "bad.toml"), "--list"]) == 1
    assert "bad.toml" in capsys.readouterr().err


def test_plan_puts_the_column_first_and_covers_every_pair(capsys):
    assert crossings_report.main(["--config", str(CONFIG), "--list"]) == 0
    plan = [tuple(line.split()) for line in capsys.readouterr().out.strip().split("\n")]
    assert plan[:2] == [("column", "cold"), ("column", "hot")]
    assert sorted(plan) == sorted((bench, corner) for bench in crossings_report.BENCHES for corner in ("cold", "hot"))
