"""Known answers for the model bench's readers and deck builders."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kedshift import bench, spice  # noqa: E402
from kedshift.model import array_nets, ideal_units, stamp  # noqa: E402

OMEGA = 2 * math.pi * bench.FREQUENCY


def capacitance_log(matrix, lone):
    nets = bench.measured_nets()
    lines = ["Circuit: capacitance"]
    for drive, net in enumerate(nets):
        lines.append(f"drive {net.lower()}")
        for sense, other in enumerate(nets):
            lines.append(f"imag(i(vport_{other.lower()})) = {-matrix[sense, drive] * OMEGA:.12e}")
    lines += [f"imag(i(vlone{position})) = {-farad * OMEGA:.12e}" for position, farad in enumerate(lone)]
    return "\n".join(lines) + "\n"


def array_netlist(term_p="VREFP", extra=""):
    """A cap_array subcircuit in the extracted form: one MIM a line, dummies on VREFN."""
    lines = [".subckt cap_array " + " ".join(bench.ARRAY_PORTS) + " AZ VDD VSS"]
    for position, unit in enumerate(ideal_units()):
        bottom = unit.bottom
        if bottom == "TERMP":
            bottom = term_p
        elif bottom == "TERMN":
            bottom = "VREFN"
        width = "3.06" if unit.name.startswith("BRIDGE") else "3"
        top = unit.top.lower() if unit.top.startswith("X") else unit.top
        lines.append(f"X{position} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=3\n+ w={width}")
    lines.append("X900 VREFN VREFN sky130_fd_pr__cap_mim_m3_1 l=3 w=3")
    lines.append("C0 P VSS 2.5e-14")
    lines.append(extra)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# capacitance run
def test_capacitance_log_reads_back_the_matrix():
    nets = bench.measured_nets()
    rng = np.random.default_rng(5)
    matrix = rng.uniform(-5e-15, 30e-15, (len(nets), len(nets)))
    text = capacitance_log(matrix, [19.8e-15, 20.2e-15])
    found, lone = bench.read_capacitances(text, [(3.0, 3.0), (3.06, 3.0)])
    assert np.allclose(found, matrix, rtol=1e-9, atol=0)
    assert lone == {(3.0, 3.0): pytest.approx(19.8e-15), (3.06, 3.0): pytest.approx(20.2e-15)}


def test_capacitance_log_with_a_missing_current_fails():
    nets = bench.measured_nets()
    text = capacitance_log(np.ones((len(nets), len(nets))) * 1e-15, [20e-15])
    text = text.replace("imag(i(vport_xp)) = ", "garbled ", 1)
    with pytest.raises(bench.BenchError, match="unprinted"):
        bench.read_capacitances(text, [(3.0, 3.0)])


def test_capacitance_log_without_the_lone_unit_fails():
    nets = bench.measured_nets()
    text = capacitance_log(np.ones((len(nets), len(nets))) * 1e-15, [])
    with pytest.raises(bench.BenchError, match="lone MIM"):
        bench.read_capacitances(text, [(3.0, 3.0)])


def test_capacitance_deck_drives_every_net_and_reaches_x_inside_the_array():
    deck = bench.capacitance_deck("/h.spice", "/n.spice", [(3.0, 3.0)])
    for net in bench.measured_nets():
        assert f"vport_{net.lower()} " in deck
    assert "vport_xp xarray.xp 0 dc 0.85 ac 0" in deck
    assert "vport_tp0 tp0 0 dc 0.7 ac 0" in deck
    assert "vport_tn0 tn0 0 dc 1.1 ac 0" in deck
    assert "vport_dp2 dp2 0 dc 1.1 ac 0" in deck
    assert "cwp p 0 20f" in deck
    assert deck.index(".include /h.spice") < deck.index(".include /n.spice")


# the array's units
def test_array_units_in_extracted_form(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(array_netlist())
    units = bench.array_units(netlist)
    assert len(units) == 66
    pairs = [unit[1:3] for unit in units]
    assert pairs.count(("P", "BS")) == 16 and pairs.count(("XN", "TN3")) == 1
    assert [unit[3] for unit in units if unit[2] == "XP"] == [3.06]


def test_array_without_its_termination_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(array_netlist(term_p="DP0"))
    with pytest.raises(bench.BenchError, match="not one termination unit"):
        bench.array_units(netlist)


def test_mim_on_an_unknown_net_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(array_netlist(extra="X901 P azb sky130_fd_pr__cap_mim_m3_1 l=3 w=3"))
    with pytest.raises(bench.BenchError, match="does not know"):
        bench.array_units(netlist)


def test_mim_without_its_size_fails():
    with pytest.raises(spice.SimulationError, match="no w and l"):
        spice.mims(["X1 P BS sky130_fd_pr__cap_mim_m3_1 l=3"])


def test_missing_array_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt preamp A B\n.ends\n")
    with pytest.raises(spice.SimulationError, match="no subcircuit cap_array"):
        bench.array_units(netlist)


def test_converter_takes_out_the_units_and_moves_the_termination_fringe(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(array_netlist())
    unit, bridge, fringe = 20e-15, 20.4e-15, 0.9e-15
    nets = bench.measured_nets()
    index = {net: position for position, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for _, top, bottom, width, _ in bench.array_units(netlist):
        stamp(matrix, index, top, bottom, bridge if width == 3.06 else unit)
        if top in ("P", "N") and bottom not in ("XP", "XN"):
            stamp(matrix, index, top, bottom, fringe)
    stamp(matrix, index, "P", "VREFN", 25e-15)
    converter = bench.build_converter(bench.array_units(netlist), matrix, {(3.0, 3.0): unit, (3.06, 3.0): bridge}, "tt")

    assert bench.coupling(converter, "P", "BS") == pytest.approx(16 * fringe)
    assert bench.coupling(converter, "P", "TERMP") == pytest.approx(fringe)
    assert bench.coupling(converter, "P", "VREFP") == pytest.approx(0, abs=1e-24)
    assert bench.coupling(converter, "P", "VREFN") == pytest.approx(25e-15)
    assert bench.coupling(converter, "XP", "TP0") == pytest.approx(0, abs=1e-24)
    assert list(converter.nets) == array_nets()
    # every unit carries the same fringe, so the ratios and thresholds stay ideal
    assert np.max(np.abs(converter.thresholds()[:7] - converter.thresholds()[:7].round(6))) < 1e-3


# transistor levels
def test_transistor_levels_in_order():
    text = "\n".join(f"level {k} error {k / 100:.4f} LSBm" for k in (3, 1, 2, 4, 5, 6, 7, 8))
    assert bench.transistor_levels(text) == pytest.approx([k / 100 for k in range(1, 9)])


def test_transistor_levels_with_one_missing_fail():
    text = "\n".join(f"level {k} error 0.01 LSBm" for k in range(1, 8))
    with pytest.raises(bench.BenchError, match="levels 1 to 8"):
        bench.transistor_levels(text)


# decks and runs
def test_inline_drops_the_netlist_cells(tmp_path):
    deck = spice.inline(ROOT / "benches/noise.sp", bench.CELLS)
    assert ".subckt column " in deck
    assert ".subckt comparator " in deck
    assert ".subckt preamp " not in deck and ".subckt cap_array " not in deck
    assert ".include" not in deck


def test_inline_of_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.spice\n.end\n")
    with pytest.raises(spice.SimulationError, match="nowhere.spice"):
        spice.inline(deck, ())


def test_run_gives_a_known_answer(tmp_path):
    text = spice.run("divider\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.control\nop\n"
                     "let half = v(b)\necho \"half = $&half\"\n.endc\n.end\n", tmp_path, "divider")
    assert spice.figures(text, ("half",), "divider")["half"] == pytest.approx(0.25)


def test_run_of_a_broken_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path, "broken")


def test_bench_echoes_are_not_errors():
    assert spice.ERRORS.search("level 1 error 0.0215 LSBm") is None
    assert spice.ERRORS.search("release_error_mv = 0.004") is None
    assert spice.ERRORS.search("Error: measure pn (FIND) out of interval") is not None


def test_figures_garbled_or_missing_fail():
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.figures("alpha = high\n", ("alpha",), "log")
    with pytest.raises(spice.SimulationError, match="no value for alpha"):
        spice.figures("beta = 1\n", ("alpha",), "log")


def test_bench_outside_signoff_fails():
    result = subprocess.run([sys.executable, "-m", "kedshift.bench"], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "signoff runs this bench" in result.stderr


# comparator spread
HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /somewhere/models.spice
.option seed=1 
.temp 27
"""


def test_mismatch_header_switches_mismatch_on_with_its_seed(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER)
    written = spice.mismatch_header(source, 7, tmp_path / "sample" / "header.spice").read_text()
    assert ".param MC_MM_SWITCH=1\n" in written
    assert ".param MC_PR_SWITCH=0\n" in written
    assert ".option seed=7\n" in written
    assert "seed=1" not in written
    assert written.count("\n") == HEADER.count("\n")


@pytest.mark.parametrize("text", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                  HEADER.replace(".option seed=1 \n", ""),
                                  HEADER + ".param MC_MM_SWITCH=0\n"])
def test_header_without_a_single_switch_or_seed_fails(tmp_path, text):
    source = tmp_path / "header.spice"
    source.write_text(text)
    with pytest.raises(spice.SimulationError, match="mismatch sample"):
        spice.mismatch_header(source, 2, tmp_path / "out.spice")


def test_sample_sigma_and_its_upper_bound():
    # chi-square tables: 5 % points 3.325 for 9 and 10.117 for 19 degrees of freedom
    values = [1.0, -1.0] * 5
    sigma, high = bench.sample_sigma(values)
    assert sigma == pytest.approx(math.sqrt(10 / 9))
    assert high == pytest.approx(sigma * math.sqrt(9 / 3.325), rel=5e-3)
    sigma, high = bench.sample_sigma(np.linspace(-2, 2, 20))
    assert high == pytest.approx(sigma * math.sqrt(19 / 10.117), rel=5e-3)


def test_sample_sigma_is_about_the_mean_in_either_order():
    first = bench.sample_sigma([3.0, 3.2, 2.8, 3.1])
    second = bench.sample_sigma([3.1, 2.8, 3.2, 3.0])
    assert first == pytest.approx(second)
    assert first[0] == pytest.approx(np.std([3.0, 3.2, 2.8, 3.1], ddof=1))


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, float("nan"), 2.0, 3.0]])
def test_sample_sigma_of_too_few_or_broken_samples_fails(values):
    with pytest.raises(bench.BenchError, match="sigma"):
        bench.sample_sigma(values)


def test_measured_systematic_from_the_recorded_logs_at_tt():
    cases = ROOT / "tests/cases/systematic"
    shifts = [0.01 * k for k in range(1, 9)]
    systematic = bench.measured_systematic((cases / "sampling_tt.log").read_text(),
                                           (cases / "coarse_tt.log").read_text(), shifts)
    assert systematic.coarse_gain[0] == pytest.approx(-0.206695e-3)
    assert systematic.coarse_settling[6] == pytest.approx(-0.0107183e-3)
    assert systematic.sampling_levels[-1] == pytest.approx(0.4)
    assert systematic.sampling_errors[-1] == pytest.approx(-0.029192e-3)
    assert systematic.shift_levels_lsbm == pytest.approx(tuple(shifts))


def test_measured_systematic_without_a_code_fails():
    cases = ROOT / "tests/cases/systematic"
    coarse = "\n".join(line for line in (cases / "coarse_tt.log").read_text().split("\n")
                       if not line.startswith("coarse n 4 "))
    with pytest.raises(ValueError, match="missing: 4"):
        bench.measured_systematic((cases / "sampling_tt.log").read_text(), coarse, [0.0] * 8)
