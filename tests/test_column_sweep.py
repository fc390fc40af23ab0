"""Known answers for the column placement sweep's table and page."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import column_sweep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "column_sweep"


def place_run(sweep, corner, sample, post="post.log", xa="0.5", xb="62.5"):
    folder = sweep / f"xa_{xa}_xb_{xb}" / "spec" / "column" / column_sweep.run_name(corner, xa, xb, sample)
    folder.mkdir(parents=True)
    shutil.copy(CASES / post, folder / "post.log")
    shutil.copy(CASES / "run.log", folder / "run.log")
    return folder


def collect(sweep, tmp_path, corners="tt", samples=1):
    table = tmp_path / "table.csv"
    code = column_sweep.main(["collect", "--sweep", str(sweep), "--pairs", "0.5:62.5", "--corners", corners,
                              "--samples", str(samples), "--table", str(table)])
    return code, column_sweep.read_table(table)


def test_run_folder_names_follow_signoff():
    assert column_sweep.run_name("tt", "0.5", "62.5", 0) == "tt_xa_0.5_xb_62.5"
    assert column_sweep.run_name("ss_cold", "61.5", "62.5", 2) == "ss_cold_xa_61.5_xb_62.5_sample_2"


def test_pairs_are_read_and_garbled_pairs_fail():
    assert column_sweep.parse_pairs("0.5:62.5 16.5:40.5") == [("0.5", "62.5"), ("16.5", "40.5")]
    for text in ("0.5-62.5", "0.5:", "a:1", ""):
        with pytest.raises(column_sweep.SweepError):
            column_sweep.parse_pairs(text)


def test_finished_runs_give_their_figures(tmp_path):
    sweep = tmp_path / "sweep"
    place_run(sweep, "tt", 0)
    place_run(sweep, "tt", 1)
    code, rows = collect(sweep, tmp_path)
    assert code == 0
    assert [row["sample"] for row in rows] == ["nominal", "1"]
    assert rows[1]["status"] == "ok"
    assert rows[1]["correct_codes"] == 17 and rows[1]["misplaced_inputs"] == 1
    assert rows[1]["placement_error_lsbm"] == pytest.approx(0.113)
    assert rows[1]["min_margin_lsbm"] == pytest.approx(0.387)


def test_missing_and_crashed_runs_fail_and_stay_in_the_table(tmp_path, capsys):
    sweep = tmp_path / "sweep"
    place_run(sweep, "tt", 0)
    place_run(sweep, "ss_cold", 0, post="post_failed.log")
    code, rows = collect(sweep, tmp_path, corners="tt,ss_cold")
    assert code == 1
    assert [row["status"].split(":")[0] for row in rows] == ["ok", "missing", "failed", "missing"]
    assert "correct_codes" in rows[2]["status"]
    assert "ss_cold, sample 1: missing" in capsys.readouterr().err


def test_run_of_other_inputs_fails(tmp_path):
    sweep = tmp_path / "sweep"
    folder = place_run(sweep, "tt", 0)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("2.777777778e+00", "9.166666667e+01"))
    code, rows = collect(sweep, tmp_path, samples=0)
    assert code == 1 and rows[0]["status"].startswith("failed: input_a_mv")


def test_garbled_figure_fails_the_run(tmp_path):
    sweep = tmp_path / "sweep"
    folder = place_run(sweep, "tt", 0)
    post = folder / "post.log"
    post.write_text(post.read_text().replace("placement_error_lsbm = 0.1130", "placement_error_lsbm = 0.11x"))
    code, rows = collect(sweep, tmp_path, samples=0)
    assert code == 1 and "placement_error_lsbm is not a number" in rows[0]["status"]


def test_page_summarises_the_table(tmp_path):
    out = tmp_path / "column_sweep.md"
    code = column_sweep.main(["report", "--table", str(CASES / "table.csv"), "--command", "make column-sweep",
                              "--source", "commit 0123abc", "--out", str(out)])
    text = out.read_text()
    assert code == 1
    assert "`make column-sweep` on commit 0123abc" in text
    assert "| runs | 4 |" in text
    assert "| runs that failed or left no result | 1 |" in text
    assert "| runs with all 18 codes correct | 2 |" in text
    assert "| misplaced inputs | 1 |" in text
    assert "| worst placement | 0.113 LSBm (pair 0.5, 62.5, tt, sample 1) |" in text
    assert "| smallest margin to a threshold | 0.387 LSBm |" in text
    assert "| 0.5 | 62.5 | ss_cold | 1 | missing | | | |" in text
    assert "| 0.5 | 62.5 | tt | nominal | 18 | 0 | 0.031 | 0.469 |" in text


def test_tail_page_has_its_own_title_and_the_same_table(tmp_path):
    out = tmp_path / "column_tail.md"
    code = column_sweep.main(["report", "--table", str(CASES / "table.csv"), "--command", "make column-tail",
                              "--source", "commit 0123abc", "--kind", "tail", "--out", str(out)])
    text = out.read_text()
    assert code == 1
    assert text.startswith("# Column runs with mismatch at the extreme corners\n")
    assert "`make column-tail`" in text
    assert "| runs with all 18 codes correct | 2 |" in text
    assert "| 0.5 | 62.5 | ss_cold | 1 | missing | | | |" in text


def test_unknown_page_kind_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        column_sweep.main(["report", "--table", str(CASES / "table.csv"), "--command", "make column-tail",
                           "--source", "commit 0123abc", "--kind", "other", "--out", str(tmp_path / "x.md")])


def test_worst_placement_is_found_in_either_order(tmp_path):
    lines = (CASES / "table.csv").read_text().split("\n")
    rows = [line for line in lines[1:] if line]
    for order in (rows[:3], rows[2::-1]):
        table = tmp_path / "table.csv"
        table.write_text("\n".join([lines[0]] + order) + "\n")
        facts = column_sweep.summary(column_sweep.read_table(table))
        assert facts["worst"]["placement_error_lsbm"] == pytest.approx(0.113)
        assert facts["smallest_margin"] == pytest.approx(0.387)
        assert facts["failed"] == 0


def test_missing_or_garbled_table_fails(tmp_path, capsys):
    def report(table):
        return column_sweep.main(["report", "--table", str(table), "--command", "make column-sweep",
                                  "--source", "commit 0123abc", "--out", str(tmp_path / "page.md")])

    assert report(tmp_path / "none.csv") == 1
    assert "no table" in capsys.readouterr().err
    table = tmp_path / "table.csv"
    table.write_text((CASES / "table.csv").read_text().replace("ok,18,0,0.031", "ok,18,0,0.0x1"))
    assert report(table) == 1
    assert "not a number" in capsys.readouterr().err
    table.write_text("xa,xb\n0.5,62.5\n")
    assert report(table) == 1
    assert "header" in capsys.readouterr().err
    assert not (tmp_path / "page.md").exists()
