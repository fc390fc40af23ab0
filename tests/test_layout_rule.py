"""The layout rule must fail, and leave no layout behind, when a Magic script fails."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def copy(tmp_path):
    if shutil.which("magic") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("Magic and PDK_ROOT are needed to draw the layouts")
    for name in ("Makefile", "mk", "layout"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name)
        else:
            shutil.copy(source, tmp_path / name)
    (tmp_path / "build/layout").mkdir(parents=True)
    old = tmp_path / "build/layout/latch.gds"
    old.write_text("an old layout\n")
    os.utime(old, (0, 0))
    return tmp_path


def make_latch(folder):
    return subprocess.run(["make", "-s", "build/layout/latch.gds"], cwd=folder, capture_output=True, text=True,
                          timeout=300)


@pytest.mark.parametrize("script, before, after", [
    ("layout/latch.tcl", "proc ", "no_such_command\nproc "),
    ("layout/common.tcl", "    load $cell -silent\n", "    load $cell -silent\n    no_such_command\n"),
])
def test_failed_script_leaves_no_layout(copy, script, before, after):
    path = copy / script
    text = path.read_text()
    assert before in text
    path.write_text(text.replace(before, after, 1))
    result = make_latch(copy)
    assert result.returncode != 0
    assert "Magic failed on latch" in result.stderr
    assert not (copy / "build/layout/latch.gds").exists()


def test_good_script_replaces_the_old_layout(copy):
    result = make_latch(copy)
    assert result.returncode == 0, result.stderr
    assert (copy / "build/layout/latch.gds").read_bytes()[:4] != b"an o"
