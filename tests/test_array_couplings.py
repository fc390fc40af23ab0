"""Known answers for the bridge-node coupling report of the extracted array."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import array_couplings  # noqa: E402

SMALL = Path(__file__).resolve().parent / "cases" / "array_couplings" / "small.spice"


def figures(path=SMALL):
    return array_couplings.bridge_figures(array_couplings.read_capacitors(path))


def test_known_answer():
    result = figures()
    assert result["xp_ground_ff"] == pytest.approx(2.0)
    assert result["xp_own_top_ff"] == pytest.approx(1.25)
    assert result["xp_other_top_ff"] == pytest.approx(0.2)
    assert result["xp_other_x_ff"] == pytest.approx(0.05)
    assert result["xp_guard_ff"] == pytest.approx(4.4)
    assert result["xn_ground_ff"] == pytest.approx(3.0)
    assert result["xn_own_top_ff"] == pytest.approx(1.75)
    assert result["xn_other_top_ff"] == pytest.approx(0.1)
    assert result["xn_other_x_ff"] == pytest.approx(0.05)
    assert result["xn_guard_ff"] == pytest.approx(4.5)
    assert result["c_bs_br_ff"] == pytest.approx(0.3)


def test_shift_unit_coupling_is_not_counted_as_ground():
    # TP0 to XP is a driven plate, neither ground nor a top plate
    assert figures()["xp_ground_ff"] == pytest.approx(2.0)


def test_printed_lines(capsys):
    assert array_couplings.main([str(SMALL)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "xn_other_top_ff = 0.1000" in lines
    assert "c_bs_br_ff = 0.3000" in lines
    assert len(lines) == 11


def test_missing_file_fails_clearly(tmp_path, capsys):
    assert array_couplings.main([str(tmp_path / "none.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(SMALL.read_text().replace("1.25e-15", "1.2x5e-15"))
    with pytest.raises(array_couplings.CouplingError, match="cannot read capacitance"):
        figures(garbled)


def test_truncated_file_fails(tmp_path):
    truncated = tmp_path / "truncated.spice"
    truncated.write_text("C0 xp VSS\n")
    with pytest.raises(array_couplings.CouplingError):
        figures(truncated)


def test_netlist_without_bridge_nets_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt latch A B\nC0 A B 1e-15\n.ends latch\n")
    with pytest.raises(array_couplings.CouplingError, match="net XP"):
        figures(other)
