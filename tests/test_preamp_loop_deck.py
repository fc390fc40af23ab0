"""The preamp loop deck's control block, run on linear stand-ins whose loop gains are known."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/preamp_loop.sp"

# stand-in values
G1, R1, C1 = 1e-4, 1e5, 0.2e-12
G2, R2 = 1e-5, 1e6
C_LATCH = 5e-15
R_TIE = 1.0
UNIT = 2e-15 * 4 * 4
C_WIRE, R_BS, C_BS, R_REST = 20e-15, 2e3, 15e-15, 200.0


def stand_ins(gcm, tail1, tail2, with_tail2=True):
    tail2_line = f"VT2 TAIL2 0 {tail2}\n" if with_tail2 else ""
    return f"""
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 {{2e-15*w*l}}
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 d s {2 * R_TIE}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
R1 d s {2 * R_TIE}
.ends
.subckt bias VDD VSS IBIAS VBP
VB VBP 0 1.0
RI IBIAS 0 1k
.ends
.subckt latch VDD VSS INP INN COMPCLK OUT
CP INP 0 {C_LATCH}
CN INN 0 {C_LATCH}
.ends
.subckt preamp VDD VSS INP INN OUTP OUTN AZ PEQ IBIAS VBP
VT1 TAIL1 0 {tail1}
{tail2_line}BMD 0 md I = {G1}*(v(inp) - v(inn))
RMD md 0 {R1}
CMD md 0 {C1}
BOP 0 outp I = {G2 / 2}*v(md) - {gcm}*(v(inp) + v(inn) - 1.8)/2
BON 0 outn I = {-G2 / 2}*v(md) - {gcm}*(v(inp) + v(inn) - 1.8)/2
ROP outp vcm {R2}
RON outn vcm {R2}
VCM vcm 0 0.9
.ends
"""


def run_deck(tmp_path, gcm=1e-9, tail1=0.3, tail2=0.2, with_tail2=True):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed to run the loop deck")
    text = DECK.read_text()
    assert text.count(".include") == 3
    text = re.sub(r"^\.include .*$", "", text, flags=re.M)
    title, rest = text.split("\n", 1)
    deck = f"{title}\n.param vdd=1.8\n{stand_ins(gcm, tail1, tail2, with_tail2)}{rest}"
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in (done.stdout + done.stderr).splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    return figures, done.stdout + done.stderr


def plate(s, rest_share):
    """Impedance from a top plate to ground, with the rest node shared by rest_share plates."""
    to_bs = 1 / (16 * UNIT * s) + 1 / (1 / R_BS + s * C_BS)
    to_rest = 1 / (9 * UNIT * s) + rest_share * R_REST
    return 1 / (s * C_WIRE + 1 / to_bs + 1 / to_rest)


def output_node(s, rest_share):
    tie = R_TIE + plate(s, rest_share)
    return 1 / (1 / R2 + s * C_LATCH + 1 / tie)


def margin(loop, low=1e3, high=1e10):
    frequency = np.logspace(math.log10(low), math.log10(high), 200001)
    gain = loop(2j * np.pi * frequency)
    crossing = np.nonzero(np.abs(gain) < 1)[0][0]
    return 180 + math.degrees(np.angle(gain[crossing]))


def dm_loop(s):
    return G1 / (1 / R1 + s * C1) * G2 * output_node(s, 0) * plate(s, 0) / (R_TIE + plate(s, 0))


def cm_loop(gcm):
    return lambda s: gcm * output_node(s, 2) * plate(s, 2) / (R_TIE + plate(s, 2))


def test_differential_margin_alone_without_a_common_mode_crossing(tmp_path):
    figures, log = run_deck(tmp_path)
    expected = margin(dm_loop)
    assert 30 < expected < 80
    assert figures["dm_phase_margin_deg"] == pytest.approx(expected, abs=1.5), log
    assert figures["phase_margin_deg"] == figures["dm_phase_margin_deg"]
    assert figures["cm_loop_peak_db"] < -20
    assert "cm_phase_margin_deg" not in figures
    assert figures["gain"] == pytest.approx(G1 * R1 * G2 * R2, rel=0.02)


def test_common_mode_margin_printed_and_worse_loop_taken(tmp_path):
    gcm = 3e-5
    figures, log = run_deck(tmp_path, gcm=gcm)
    expected = margin(cm_loop(gcm))
    assert figures["cm_loop_peak_db"] == pytest.approx(20 * math.log10(gcm * R2), abs=0.5), log
    assert figures["cm_phase_margin_deg"] == pytest.approx(expected, abs=1.5)
    assert figures["phase_margin_deg"] == pytest.approx(min(figures["cm_phase_margin_deg"],
                                                            figures["dm_phase_margin_deg"]))


@pytest.mark.parametrize("tail1, tail2, expected", [(0.3, 0.2, 200), (0.15, 0.4, 150)])
def test_tail_headroom_is_the_lower_tail(tmp_path, tail1, tail2, expected):
    figures, log = run_deck(tmp_path, tail1=tail1, tail2=tail2)
    assert figures["tail_vds_mv"] == pytest.approx(expected, abs=0.01), log


def test_missing_second_tail_prints_no_headroom(tmp_path):
    figures, log = run_deck(tmp_path, with_tail2=False)
    assert "tail_vds_mv" not in figures
    assert "Error: &vtail: no such variable" in log
