"""Known answers for the strobe trace, on a synthetic waveform of three conversions after a reset."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import strobe_trace  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "strobe_trace" / "column_wave.txt"
CLOCK = 10e-9
PERIOD = 32 * CLOCK
FIRST_JUDGED = 300e-9 + PERIOD

# The case holds, from conversion 1 on, (P - N, OUTP - OUTN, common mode) in mV and the
# COMP delay in ns for bits 2, 1, 0. The capture comes 5 ns - 1.25 ns after each strobe.
JUDGED = [
    (12.0, 150.0, 800.0, 1.0), (-6.0, -70.0, 850.0, None), (1.5, 18.0, 900.0, 3.0),
    (20.0, 240.0, 820.0, 0.8), (3.0, 9.0, 1100.0, 4.5), (-2.5, -30.0, 950.0, None),
]
KNOWN = {
    "strobes": 6,
    "strobe_min_pn_mv": 1.5,
    "strobe_min_out_mv": 9.0,
    "strobe_min_cm_mv": 800.0,
    "strobe_max_cm_mv": 1100.0,
    "strobe_to_comp_max_ns": 4.5,
    "comp_capture_margin_ns": 3.75 - 4.5 - 0.1,
    "late_comp_edges": 1,
    "decisions_against_preamp": 1,
}


def run(folder, capsys, vdd=1.8):
    code = strobe_trace.main(["--dir", str(folder), "--vdd", str(vdd)])
    out = capsys.readouterr()
    values = {name: float(value) for name, value in
              (line.split(" = ") for line in out.out.split("\n") if " = " in line)}
    lines = [line.split() for line in out.out.split("\n")[1:] if line and " = " not in line]
    return code, values, lines, out.err


def table(path=CASE):
    lines = path.read_text().split("\n")
    return lines[0], np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])


def write(folder, header, data):
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in data)
    (folder / "column_wave.txt").write_text(header + "\n" + rows + "\n")


def test_known_answers(tmp_path, capsys):
    shutil.copy(CASE, tmp_path / "column_wave.txt")
    code, values, lines, _ = run(tmp_path, capsys)
    assert code == 0
    for name, value in KNOWN.items():
        assert values[name] == pytest.approx(value, abs=1e-3), name

    # nine strobes after the reset, the preamble's left out, bits 2, 1, 0 in turn
    assert [(int(line[0]), int(line[1])) for line in lines] == [(c, b) for c in range(3) for b in (2, 1, 0)]
    for line, (pn, out, cm, delay) in zip(lines[3:], JUDGED):
        assert float(line[3]) == pytest.approx(pn, abs=1e-3)
        assert float(line[4]) == pytest.approx(out, abs=1e-2)
        assert float(line[5]) == pytest.approx(cm, abs=0.1)
        if delay is None:
            assert line[6] == "-"
        else:
            assert float(line[6]) == pytest.approx(delay, abs=1e-3)
            assert float(line[7]) == pytest.approx(3.75 - delay - 0.1, abs=1e-3)
    assert lines[7][-1] == "LATE" and lines[7][-2] == "0"
    assert [int(line[8]) for line in lines[3:]] == [1, 0, 1, 1, 0, 0]


def test_worst_is_found_in_either_order(tmp_path, capsys):
    # conversions 1 and 2 swap every comparator wave, so each worst moves to the other one
    header, data = table()
    swapped = data.copy()
    time = data[:, 0]
    for column in range(4, data.shape[1]):
        first = (time >= FIRST_JUDGED) & (time < FIRST_JUDGED + PERIOD)
        second = (time >= FIRST_JUDGED + PERIOD) & (time < FIRST_JUDGED + 2 * PERIOD)
        swapped[first, column] = np.interp(time[first] + PERIOD, time, data[:, column])
        swapped[second, column] = np.interp(time[second] - PERIOD, time, data[:, column])
    write(tmp_path, header, swapped)
    code, values, lines, _ = run(tmp_path, capsys)
    assert code == 0
    for name, value in KNOWN.items():
        assert values[name] == pytest.approx(value, abs=1e-3), name
    assert float(lines[3][3]) == pytest.approx(20.0, abs=1e-3)
    assert lines[4][-1] == "LATE"


def test_swapped_outputs_disagree_with_the_decisions(tmp_path, capsys):
    header, data = table()
    data[:, [7, 8]] = data[:, [8, 7]]
    write(tmp_path, header, data)
    _, values, lines, _ = run(tmp_path, capsys)
    assert values["decisions_against_preamp"] == 5
    assert values["strobe_min_cm_mv"] == pytest.approx(800.0, abs=1e-3)
    assert float(lines[3][4]) == pytest.approx(-150.0, abs=1e-2)


def test_missing_file_fails(tmp_path, capsys):
    code, _, _, err = run(tmp_path, capsys)
    assert code == 1 and "no waveform file" in err


def test_missing_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    shutil.copy(CASE, tmp_path / "column_wave.txt")
    assert strobe_trace.main(["--dir", str(tmp_path)]) == 1
    assert "supply voltage is unknown" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    header, data = table()
    write(tmp_path, header.replace("v(xcol.xcomp.outn)", "v(xcol.xcomp.outx)"), data)
    code, _, _, err = run(tmp_path, capsys)
    assert code == 1 and "xcol.xcomp.outn" in err


def test_garbled_row_fails(tmp_path, capsys):
    text = CASE.read_text().split("\n")
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "column_wave.txt").write_text("\n".join(text))
    code, _, _, err = run(tmp_path, capsys)
    assert code == 1 and "not a row of numbers" in err


def test_conversion_cut_short_fails(tmp_path, capsys):
    # the file ends after the second strobe of conversion 2
    header, data = table()
    write(tmp_path, header, data[data[:, 0] < FIRST_JUDGED + PERIOD + 29 * CLOCK])
    code, _, _, err = run(tmp_path, capsys)
    assert code == 1 and "conversion 2 holds 2 strobes" in err


def test_no_comp_edge_fails(tmp_path, capsys):
    header, data = table()
    data[:, 4] = 0.0
    write(tmp_path, header, data)
    code, _, _, err = run(tmp_path, capsys)
    assert code == 1 and "COMP never rose" in err
