"""Datasheet plots drawn from a small sign-off tree in tests/cases."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
PLOTS = ("column_codes.png", "shift_levels.png", "noise_estimate.png")


def test_plots_are_written(tmp_path):
    assert plot_datasheet.main(["--run", str(CASES), "--label", "test run", "--out", str(tmp_path)]) == 0
    for name in PLOTS:
        png = (tmp_path / name).read_bytes()
        assert png[:8] == b"\x89PNG\r\n\x1a\n" and len(png) > 5000, name


def test_table_known_answer():
    rows = plot_datasheet.table(CASES / "column" / "ss_hot" / "post.log")
    assert [row["x"] for row in rows] == [91.69, 224.40]
    assert [row["k"] for row in rows] == [0, 6]
    assert [row["code"] for row in rows] == [1, 4]
    assert [row["result"] for row in rows] == ["ok", "MISPLACED"]


def test_shift_errors_in_order_of_k():
    # the case file lists level 8 first; sample 2 doubles sample 1
    first = plot_datasheet.shift_errors(CASES / "dac" / "ss_hot_sample_1" / "run.log")
    second = plot_datasheet.shift_errors(CASES / "dac" / "ss_hot_sample_2" / "run.log")
    assert first == pytest.approx([-0.03 * k for k in range(1, 9)])
    assert second == pytest.approx([2 * value for value in first])


def test_noise_parts_known_answer():
    parts = plot_datasheet.noise_parts(CASES / "noise" / "ss_hot" / "post.log")
    assert parts == pytest.approx({"follower_sampler": 0.264, "az_release": 0.3, "preamp": 0.444, "latch": 0.072})


def test_missing_level_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"level {k} error 0.01 LSBm\n" for k in range(1, 8)))
    with pytest.raises(SystemExit, match="not 1 to 8"):
        plot_datasheet.shift_errors(log)


def test_garbled_values_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"level {k} error {'0.01' if k != 3 else 'nan?'} LSBm\n" for k in range(1, 9)))
    with pytest.raises(SystemExit, match="not a number"):
        plot_datasheet.shift_errors(log)
    post = tmp_path / "post.log"
    post.write_text("         1    91.69  0     1      1           0.50  ok\n")
    with pytest.raises(SystemExit, match="7 words"):
        plot_datasheet.table(post)


def test_missing_run_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "noise" / "ss_hot")
    with pytest.raises(SystemExit, match="no file"):
        plot_datasheet.main(["--run", str(tmp_path / "run"), "--label", "test", "--out", str(tmp_path)])
    with pytest.raises(SystemExit, match="no file"):
        plot_datasheet.table(tmp_path / "nothing.log")
