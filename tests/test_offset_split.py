"""Known answers for the comparator's offset split."""

import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import offset_split as split  # noqa: E402
from kedshift.spice import bench_deck, subcircuit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "offset_split"
NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"


def amp_groups():
    schematic = split.parse_devices(subcircuit(CASES / "amp_schematic.spice", "amp"))
    extracted = split.parse_devices(split.subcircuit_lines((CASES / "amp_extracted.spice").read_text(), "amp"))
    return split.group_fingers("amp", schematic, extracted)


def case_log(values):
    lines = []
    for position, (offset, u_trip) in enumerate(values):
        lines += [f"case {position}", "Warning: singular matrix:  check node bs",
                  f"u_trip              =  {u_trip:e}", "alpha = 0.55", f"offset_signed_mv = {offset}"]
    return "\n".join(lines) + "\n"


# known answer: a pair without offset storage
@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    text = (CASES / "pair.spice").read_text()
    schematic = [split.Device("XMP", "OUTN", "INP", "TAIL", "VSS", NFET, 4, 0.5),
                 split.Device("XMN", "OUTP", "INN", "TAIL", "VSS", NFET, 4, 0.5)]
    groups = split.group_fingers("pair", schematic, split.parse_devices(split.subcircuit_lines(text, "pair")))
    (folder / "shifted.spice").write_text(split.rewrite(text, groups))
    deck = bench_deck("tests/cases/offset_split/pair_bench.sp", CASES / "pair_models.spice",
                      folder / "shifted.spice", ("pair",))
    netlist_part, measures = split.split_control(deck)
    targets = {"gate": {}, "threshold": {}, "capacitance": {}}
    for group in groups:
        source, transistors = split.instance_names(group, split.instance_path(deck, "pair"))
        targets["gate"][group.key] = source
        targets["threshold"][group.key] = transistors
    nominal = split.nominal_thresholds(netlist_part, [name for names in targets["threshold"].values() for name in names],
                                       folder)
    sigmas = {group.key: 0.005 for group in groups}
    cases = [case for case in split.plan(groups, sigmas) if case.kind != "capacitance"]
    results = split.measure(netlist_part, measures, cases, targets, nominal, folder)
    return groups, sigmas, results


def test_a_gate_source_moves_the_trip_point_by_its_own_value(pair):
    groups, sigmas, results = pair
    rows = {row["device"]: row for row in split.device_rows(groups, sigmas, results, quantum=1e-4)}
    assert rows["XMP"]["gate_plus_mv"] == pytest.approx(2.0, abs=2e-4)
    assert rows["XMP"]["gate_minus_mv"] == pytest.approx(2.0, abs=2e-4)
    assert rows["XMP"]["offset_per_mv"] == pytest.approx(1.0, abs=1e-4)
    assert rows["XMN"]["offset_per_mv"] == pytest.approx(-1.0, abs=1e-4)
    assert rows["XMP"]["gate_linear"] == rows["XMN"]["gate_linear"] == "linear"


def test_a_threshold_shift_moves_the_trip_point_by_about_its_value(pair):
    groups, sigmas, results = pair
    rows = {row["device"]: row for row in split.device_rows(groups, sigmas, results, quantum=1e-4)}
    assert rows["XMP"]["contribution_mv"] == pytest.approx(5.0, rel=0.05)
    assert rows["XMN"]["contribution_mv"] == pytest.approx(-5.0, rel=0.05)
    assert rows["XMP"]["share"] == pytest.approx(0.5, abs=1e-3)


def test_the_pair_measures_its_own_cases_only(pair):
    _, _, results = pair
    assert {case.kind for case in results} == {"nominal", "gate", "threshold"}
    assert results[split.Case("nominal", "", 0.0)]["offset_signed_mv"] == pytest.approx(0.0, abs=1e-6)


# sums
def test_sum_of_squares_and_shares_on_unequal_values():
    assert split.sum_of_squares([0.3, -0.4]) == pytest.approx(0.5)
    assert split.sum_of_squares([-0.4, 0.3]) == pytest.approx(0.5)
    assert split.sum_of_squares([0.4, 0.3, 1.2]) == pytest.approx(1.3)
    assert split.shares([0.3, -0.4]) == pytest.approx([0.36, 0.64])
    assert split.shares([-0.4, 0.3]) == pytest.approx([0.64, 0.36])


def test_shares_of_nothing_fail():
    with pytest.raises(split.SplitError):
        split.shares([0.0, 0.0])


def test_linearity_verdicts():
    assert split.linearity(0.20, 0.19, quantum=0.0085) == "linear"
    assert split.linearity(0.19, 0.20, quantum=0.0085) == "linear"
    assert split.linearity(0.30, 0.10, quantum=0.0085) == "nonlinear"
    assert split.linearity(0.10, 0.30, quantum=0.0085) == "nonlinear"
    assert split.linearity(0.012, -0.008, quantum=0.0085) == "below resolution"


# kit mismatch
def test_sigma_follows_the_kit_formula():
    assert split.sigma_vth(LVT, 1.5, 0.5) == pytest.approx(5.456e-3 / math.sqrt(0.75))
    assert split.sigma_vth("sky130_fd_pr__pfet_01v8_lvt", 3.3, 4) == pytest.approx(10.89e-3 / math.sqrt(13.2))
    # the nfet_01v8 geometry factor is 4.15 at minimum size
    assert split.sigma_vth(NFET, 0.42, 0.15) == pytest.approx(55.45e-3, rel=1e-3)
    assert split.sigma_vth(NFET, 2, 4) == pytest.approx(1.308e-3, rel=1e-3)


def test_parallel_fingers_draw_apart():
    finger = split.Device("X0", "D", "G", "S", "B", LVT, 1.5, 0.5)
    one = split.sigma_vth(LVT, 1.5, 0.5)
    assert split.group_sigma([finger]) == pytest.approx(one)
    assert split.group_sigma([finger] * 4) == pytest.approx(one / 2)
    wide = split.Device("X1", "D", "G", "S", "B", LVT, 4.5, 0.5)
    expected = math.hypot(1.5 * one, 4.5 * split.sigma_vth(LVT, 4.5, 0.5)) / 6
    assert split.group_sigma([finger, wide]) == pytest.approx(expected)
    assert split.group_sigma([wide, finger]) == pytest.approx(expected)


def test_unknown_model_or_size_fails():
    with pytest.raises(split.SplitError):
        split.sigma_vth("sky130_fd_pr__pfet_01v8_hvt", 1, 1)
    with pytest.raises(split.SplitError):
        split.sigma_vth(NFET, 0, 1)


def fake_kit(folder, constant="3.356e-03", geometry=split.NFET_GEOMETRY):
    constants = {model: value for model, value in split.MISMATCH.items()}
    lines = [".param"] + [f"+ sw_mm_vth0_{model} = {constant if model == NFET else value} ; VT"
                          for model, value in constants.items()]
    (folder / "models_global.spice").write_text("\n".join(lines) + "\n")
    cards = [f"+ delvto = {{x*{geometry}+" + split.MISMATCH_TERM.format(constant=f"sw_mm_vth0_{model}") + "}"
             for model in constants]
    (folder / "models_fet.spice").write_text("\n".join(cards) + "\n")
    header = folder / "header.spice"
    header.write_text(f"* tt\n.param MC_MM_SWITCH=0\n.include {folder / 'models_global.spice'}\n")
    return header


def test_kit_with_the_same_mismatch_passes(tmp_path):
    split.check_kit(fake_kit(tmp_path))


def test_kit_with_another_constant_or_factor_fails(tmp_path):
    with pytest.raises(split.SplitError, match="sw_mm_vth0"):
        split.check_kit(fake_kit(tmp_path, constant="4.0e-03"))
    with pytest.raises(split.SplitError, match="geometry"):
        split.check_kit(fake_kit(tmp_path, geometry="(1)"))


def test_header_without_the_kit_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(split.SplitError):
        split.check_kit(header)


def test_installed_kit_has_the_constants_of_the_split(tmp_path):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    header = tmp_path / "header.spice"
    header.write_text(f".include {root}/sky130A/libs.tech/combined/continuous/models_global.spice\n")
    split.check_kit(header)


def test_monte_carlo_summary_gives_the_gate_shift_per_threshold_shift():
    shifts = [-0.004, -0.001, 0.0, 0.002, 0.003]
    gates = [0.5 + 0.85 * shift for shift in shifts]
    row = split.monte_carlo_summary(LVT, 1.5, 0.5, gates, shifts)
    assert row["gate_per_threshold"] == pytest.approx(0.85)
    assert row["sigma_drawn_mv"] == pytest.approx(math.sqrt(7.5))
    assert row["ratio"] == pytest.approx(row["sigma_drawn_mv"] / (1e3 * split.sigma_vth(LVT, 1.5, 0.5)))


def test_monte_carlo_deck_switches_mismatch_on():
    deck = split.monte_carlo_deck("* tt\n.param MC_MM_SWITCH=0\n.param vdd=1.8\n", LVT, 1.5, 0.5, 3, 1.8)
    assert ".param MC_MM_SWITCH=1" in deck and "MC_MM_SWITCH=0" not in deck
    assert sum(line.startswith("x") and line.endswith(f"{LVT} w=1.5 l=0.5") for line in deck.split("\n")) == 3
    with pytest.raises(split.SplitError):
        split.monte_carlo_deck("* tt\n.param vdd=1.8\n", LVT, 1.5, 0.5, 3, 1.8)


def test_monte_carlo_log_with_an_instance_missing_fails():
    text = "v(g0) = 0.5\n@m.x0.msky130_fd_pr__nfet_01v8_lvt[delvto] = 1e-3\nv(g1) = 0.5\n"
    with pytest.raises(split.SplitError):
        split.read_monte_carlo(text, LVT, 2)


# netlists
def test_fingers_are_grouped_by_terminals():
    groups = {group.name: group for group in amp_groups()}
    assert sorted(groups) == ["XMINN", "XMINP", "XMLN", "XMLP", "XMTAIL"]
    assert [finger.name for finger in groups["XMINP"].fingers] == ["X0", "X1"]
    assert [finger.name for finger in groups["XMINN"].fingers] == ["X2", "X3"]
    assert [finger.name for finger in groups["XMTAIL"].fingers] == ["X4"]
    assert groups["XMINP"].w == 3 and groups["XMINP"].role == "input pair"
    assert groups["XMTAIL"].role == "tail" and groups["XMLP"].role == "loads"


def test_rewrite_puts_one_source_in_series_with_every_finger_of_a_group():
    groups = [group for group in amp_groups() if group.name in ("XMINP", "XMLP")]
    text = split.rewrite((CASES / "amp_extracted.spice").read_text(), groups, (("amp", "cos_outp", "OUTP", "VSS"),))
    lines = split.subcircuit_lines(text, "amp")
    devices = {device.name: device for device in split.parse_devices(lines)}
    assert devices["X0"].gate == devices["X1"].gate == "INP__os_xminp"
    assert devices["X2"].gate == "INN" and devices["X4"].gate == "BIAS"
    assert devices["X5"].gate == "OUTP__os_xmlp" and devices["X5"].drain == "VDD"
    assert "vos_xminp INP__os_xminp INP dc 0" in lines
    assert "vos_xmlp OUTP__os_xmlp OUTP dc 0" in lines
    assert "cos_outp OUTP VSS 0" in lines
    assert lines[-1].startswith(".ends")
    assert text.count("vos_") == 2


def test_threshold_shift_is_a_negative_gate_source():
    group = amp_groups()[0]
    source, transistors = split.instance_names(group, ["xdut", "xamp"])
    assert source == "v.xdut.xamp.vos_xminp"
    assert transistors == [f"m.xdut.xamp.x0.m{LVT}", f"m.xdut.xamp.x1.m{LVT}"]
    targets = {"gate": {group.key: source}, "threshold": {group.key: transistors}}
    nominal = {transistors[0]: 0.01, transistors[1]: 0.0}
    assert split.case_lines(split.Case("gate", group.key, 0.002), targets, nominal) == \
        ([f"alter {source} dc = -0.002"], [f"alter {source} dc = 0"])
    set_lines, restore = split.case_lines(split.Case("threshold", group.key, 0.002), targets, nominal)
    assert set_lines == [f"alter @{transistors[0]}[delvto] = 0.012", f"alter @{transistors[1]}[delvto] = 0.002"]
    assert restore == [f"alter @{transistors[0]}[delvto] = 0.01", f"alter @{transistors[1]}[delvto] = 0"]
    with pytest.raises(split.SplitError):
        split.case_lines(split.Case("gate", "amp.XMNONE", 0.002), targets, nominal)


def test_extracted_device_of_no_schematic_device_fails():
    schematic = split.parse_devices(subcircuit(CASES / "amp_schematic.spice", "amp"))
    extracted = split.parse_devices(split.subcircuit_lines((CASES / "amp_extracted.spice").read_text(), "amp"))
    stray = split.Device("X9", "OUTP", "BIAS", "VSS", "VSS", NFET, 1, 1)
    with pytest.raises(split.SplitError, match="X9"):
        split.group_fingers("amp", schematic, extracted + [stray])
    with pytest.raises(split.SplitError, match="XMINN"):
        split.group_fingers("amp", schematic, [device for device in extracted if device.name != "X3"] +
                            [split.Device("X3", "tail", "INN", "OUTP", "VSS", LVT, 1.0, 0.5)])
    with pytest.raises(split.SplitError, match="no extracted"):
        split.group_fingers("amp", schematic, [device for device in extracted if device.name != "X4"])


def test_schematic_devices_with_the_same_terminals_fail():
    twin = split.Device("XMTWIN", "OUTN", "INP", "TAIL", "VSS", LVT, 3, 0.5)
    schematic = split.parse_devices(subcircuit(CASES / "amp_schematic.spice", "amp")) + [twin]
    with pytest.raises(split.SplitError, match="XMTWIN"):
        split.group_fingers("amp", schematic, [])


def test_garbled_device_lines_fail():
    with pytest.raises(split.SplitError):
        split.parse_devices(["X0 D G S B sky130_fd_pr__nfet_01v8 w=abc l=0.5"])
    with pytest.raises(split.SplitError):
        split.parse_devices(["X0 D G S sky130_fd_pr__nfet_01v8 w=1 l=0.5"])
    with pytest.raises(split.SplitError):
        split.parse_devices(["X0 D G S B sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5"])


def test_extra_capacitor_on_a_missing_net_fails():
    with pytest.raises(split.SplitError, match="OUTX"):
        split.rewrite((CASES / "amp_extracted.spice").read_text(), [], (("amp", "cos_outx", "OUTX", "VSS"),))
    with pytest.raises(split.SplitError):
        split.rewrite((CASES / "amp_extracted.spice").read_text(), [], (("latch", "cos_outp", "OUTP", "VSS"),))


def test_capacitances_of_a_small_extraction():
    found = split.capacitances(split.subcircuit_lines((CASES / "amp_extracted.spice").read_text(), "amp"))
    assert split.net_capacitance(found, "OUTP") == pytest.approx(2.0e-15)
    assert split.net_capacitance(found, "outn") == pytest.approx(2.0e-15)
    assert found[("inp", "bias")] - found[("inn", "bias")] == pytest.approx(0.05e-15)
    for garbled in ("C0 A B abc", "C0 A B"):
        with pytest.raises(split.SplitError):
            split.capacitances([garbled])


def test_node_capacitance_follows_the_node_into_each_cell():
    deck = ".subckt top VDD VSS P N A B\nXONE VDD VSS P N A B BIAS amp\nXTWO VDD VSS N P B A BIAS amp\n.ends top\n"
    netlist = (CASES / "amp_extracted.spice").read_text()
    assert split.node_capacitance(deck, netlist, "top", "A") == pytest.approx(4.0e-15)
    assert split.node_capacitance(deck, netlist, "top", "P") == pytest.approx(0.75e-15 + 0.2e-15)
    with pytest.raises(split.SplitError):
        split.node_capacitance(deck, netlist, "top", "NOWHERE")


# the comparator bench
def comparator_deck():
    return bench_deck(split.BENCH, "header.spice", "cells.spice", split.CELLS)


def test_comparator_bench_search_and_hierarchy():
    deck = comparator_deck()
    assert split.search_limits(deck) == pytest.approx((7.984375e-3, 15.625e-6))
    assert split.instance_path(deck, "preamp") == ["xdut", "xpreamp"]
    assert split.instance_path(deck, "latch") == ["xdut", "xlatch"]
    _, measures = split.split_control(deck)
    assert measures[0] == "let dpn = v(p) - v(n)"
    assert any("offset_signed_mv" in line for line in measures)


def test_deck_without_its_search_or_with_two_runs_fails():
    with pytest.raises(split.SplitError):
        split.search_limits("title\nvstep step 0 dc 0\n.end\n")
    with pytest.raises(split.SplitError):
        split.split_control("title\n.control\nrun\nrun\n.endc\n.end\n")
    with pytest.raises(split.SplitError):
        split.split_control("title\n.control\nalter r1 = 1\nrun\n.endc\n.end\n")
    with pytest.raises(split.SplitError):
        split.instance_path("title\nx1 a b cell\nx2 c d cell\n.end\n", "cell")


def test_cases_deck_sets_runs_measures_and_restores():
    group = amp_groups()[0]
    targets = {"gate": {group.key: "v.x.vos"}, "threshold": {}, "capacitance": {}}
    deck = split.cases_deck("title\nr1 a 0 1\n", ["meas tran a find v(a) at=1n"],
                            [split.Case("nominal", "", 0.0), split.Case("gate", group.key, 0.002)], targets, {})
    body = deck.split(".control\n")[1].split("\n")
    assert body[:5] == ["echo case 0", "run", "meas tran a find v(a) at=1n", "destroy all", "echo case 1"]
    assert body[5:10] == ["alter v.x.vos dc = -0.002", "run", "meas tran a find v(a) at=1n", "destroy all",
                          "alter v.x.vos dc = 0"]


def test_case_logs_are_read_in_order():
    found = split.read_cases(case_log([(-0.0768, -1.4e-4), (0.128, 2.3e-4)]), 2, "log")
    assert [values["offset_signed_mv"] for values in found] == [-0.0768, 0.128]
    assert found[1]["u_trip"] == pytest.approx(2.3e-4)


def test_case_log_missing_a_case_or_a_figure_fails():
    with pytest.raises(split.SplitError):
        split.read_cases(case_log([(-0.0768, -1.4e-4)]), 2, "log")
    with pytest.raises(split.SplitError):
        split.read_cases(case_log([(-0.0768, -1.4e-4)]).replace("offset_signed_mv", "offset_mv"), 1, "log")
    with pytest.raises(split.SplitError):
        split.read_cases(case_log([("nan(ind)x", -1.4e-4)]), 1, "log")


# samples
def test_prediction_from_draws_weights_fingers_by_width():
    devices = [{"cell": "amp", "device": "XMINP", "contribution_mv": "0.2", "sigma_vth_mv": "2.0"},
               {"cell": "amp", "device": "XMINN", "contribution_mv": "-0.1", "sigma_vth_mv": "1.0"}]
    fingers = [{"cell": "amp", "device": "XMINP", "instance": "a", "w_um": "1.5", "nominal_delvto": "0.001"},
               {"cell": "amp", "device": "XMINP", "instance": "b", "w_um": "4.5", "nominal_delvto": "0.001"},
               {"cell": "amp", "device": "XMINN", "instance": "c", "w_um": "3", "nominal_delvto": "0"}]
    draws = {"a": 0.005, "b": 0.001, "c": -0.002}
    # XMINP moves by 1.5/6 of 4 mV, XMINN by -2 mV
    assert split.predict(devices, fingers, -0.05, draws) == pytest.approx(-0.05 + 0.1 * 1.0 - 0.1 * -2.0)
    with pytest.raises(split.SplitError):
        split.predict(devices, fingers, -0.05, {"a": 0.005, "b": 0.001})
    with pytest.raises(split.SplitError):
        split.predict(devices, fingers[:2], -0.05, draws)


def test_draws_deck_keeps_the_sample_netlist_and_prints_thresholds(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.option seed=7\n.include cells.spice\nr1 a 0 1\n"
                                     ".control\nrun\necho done\n.endc\n.end\n")
    deck = split.draws_deck(tmp_path, ["m.xdut.x0.mfet"])
    assert f".include {tmp_path / 'cells.spice'}" in deck and ".option seed=7" in deck
    assert "run\n" not in deck and "print @m.xdut.x0.mfet[delvto]" in deck
    with pytest.raises(split.SplitError):
        split.draws_deck(tmp_path / "missing", ["m.x"])


def test_draws_deck_of_a_relative_folder_includes_by_absolute_path(tmp_path, monkeypatch):
    (tmp_path / "sample").mkdir()
    (tmp_path / "sample" / "run.sp").write_text("* run\n.include cells.spice\n.control\nrun\n.endc\n.end\n")
    monkeypatch.chdir(tmp_path)
    deck = split.draws_deck("sample", ["m.x"])
    assert f".include {tmp_path / 'sample' / 'cells.spice'}" in deck


def test_sample_runs_are_found_by_corner(tmp_path):
    for name in ("tt_sample_1", "tt_sample_2", "ff_hot_sample_1", "tt_sample_x"):
        folder = tmp_path / "spec" / "comparator" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("alpha = 0.55\noffset_signed_mv = -0.5\n")
    assert list(split.sample_runs(tmp_path, "tt")) == [1, 2]
    with pytest.raises(split.SplitError):
        split.sample_runs(tmp_path, "ff_hot")
    (tmp_path / "spec" / "comparator" / "tt_sample_2" / "run.log").write_text("alpha = 0.55\n")
    with pytest.raises(split.SplitError):
        split.sample_figures(split.sample_runs(tmp_path, "tt"))


def test_correlation_of_unequal_series():
    assert split.correlation([1.0, 2.0, 3.0], [2.0, 4.1, 5.9]) == pytest.approx(3.9 / math.sqrt(2 * 7.62))
    assert split.correlation([1.0, 2.0, 3.0], [3.0, 2.0, 1.0]) == pytest.approx(-1.0)
    with pytest.raises(split.SplitError):
        split.correlation([1.0, 1.0], [1.0, 2.0])


def test_report_of_a_missing_or_garbled_split_fails(tmp_path):
    folder = tmp_path / "split" / "spec" / "offset_split" / "tt"
    folder.mkdir(parents=True)
    out = tmp_path / "report.md"
    arguments = ["report", "--corner", "tt", "--split", str(tmp_path / "split"), "--samples", str(tmp_path),
                 "--source", "commit 0000000", "--out", str(out)]
    assert split.main(arguments) == 1
    (folder / "devices.csv").write_text("cell,device\npreamp,XMINP\n")
    assert split.main(arguments) == 1
    assert not out.exists()


def test_report_needs_a_split_and_samples_for_every_corner(tmp_path):
    arguments = ["report", "--corner", "tt", "--corner", "ff_hot", "--split", str(tmp_path), "--samples", str(tmp_path),
                 "--source", "commit 0000000", "--out", str(tmp_path / "report.md")]
    assert split.main(arguments) == 1


def test_measure_outside_signoff_fails(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert split.main(["measure"]) == 1
