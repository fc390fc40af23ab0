"""The model's shift order against the column controller RTL in Icarus."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kedshift.quantizer import shift_of  # noqa: E402

BUILD = ROOT / "build" / "logic"
BENCH = "shift_order_tb"
KEPT = 9

SHIFT_LINE = re.compile(r"^col_phase (\d) conversion (\d+) shift (\d+)$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not on PATH"
    return path


def run_bench():
    BUILD.mkdir(parents=True, exist_ok=True)
    program = BUILD / f"{BENCH}.vvp"
    compile_run = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), "-s", BENCH,
         "rtl/column_controller.sv", f"tests/logic/{BENCH}.sv"],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert compile_run.returncode == 0, f"{BENCH} did not compile:\n{compile_run.stderr}"

    simulation = subprocess.run([tool("vvp"), "-n", str(program)], cwd=ROOT,
                                capture_output=True, text=True, timeout=120)
    (BUILD / f"{BENCH}.log").write_text(simulation.stdout + simulation.stderr)
    assert simulation.returncode == 0, f"{BENCH} did not run:\n{simulation.stderr}"
    return simulation.stdout


def shifts_by_phase(output):
    shifts = {}
    for line in output.splitlines():
        if FINISH_LINE.match(line):
            continue
        match = SHIFT_LINE.match(line)
        assert match, f"unexpected line from {BENCH}: {line!r}"
        phase, conversion, shift = map(int, match.groups())
        shifts.setdefault(phase, []).append((conversion, shift))
    return shifts


def test_controller_shift_order_matches_the_model():
    shifts = shifts_by_phase(run_bench())
    assert sorted(shifts) == [0, 1, 2], f"phases seen: {sorted(shifts)}"

    for phase, seen in shifts.items():
        assert [conversion for conversion, _ in seen] == list(range(KEPT)), seen
        expected = [int(shift_of(conversion % 3, phase)) for conversion in range(KEPT)]
        assert [shift for _, shift in seen] == expected, f"col_phase {phase}"
