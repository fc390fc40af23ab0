#!/usr/bin/env python3
"""Crossing-corner report: the short benches' figures against the locked rows and the benches' own bounds."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

from bench_log import printed

CLOCK_CYCLE_NS = 31.25


class ReportError(Exception):
    pass


class Figure(NamedTuple):
    name: str
    unit: str
    row: str | None = None
    min: float | None = None
    max: float | None = None


# A figure with a row takes that row's limits from the locked file. The own bounds are
# the benches' sanity checks: the array settles within the cycle that PEQ holds the
# preamp outputs, the preamp output settles in a third of the cycle before the strobe,
# the tail keeps the margin its input pair was sized for, the loop copy of the preamp
# sits at the cell's own operating point, and the column bench runs its whole sequence.
BENCHES = {
    "dac": (
        Figure("shift_error_lsbm", "LSBm", row="shift_levels"),
        Figure("settle_ns", "ns", max=CLOCK_CYCLE_NS),
        Figure("hold_drift_mv", "mV"),
        Figure("x_drift_mv", "mV"),
        Figure("coarse_mv", "mV"),
    ),
    "comparator": (
        Figure("offset_mv", "mV", row="comparator_offset"),
        Figure("release_error_mv", "mV"),
        Figure("alpha", ""),
    ),
    "preamp_loop": (
        Figure("phase_margin_deg", "deg", row="az_loop_phase_margin"),
        Figure("cm_loop_peak_db", "dB", max=-20),
        Figure("output_tau_ns", "ns", max=10),
        Figure("tail_vds_mv", "mV", min=150),
        Figure("copy_cm_error_mv", "mV", max=10),
        Figure("output_cm_v", "V"),
    ),
    "noise": (
        Figure("input_noise_mv", "mV", row="input_noise"),
        Figure("noise_follower_sampler_mv", "mV"),
        Figure("noise_az_release_mv", "mV"),
        Figure("noise_preamp_mv", "mV"),
        Figure("noise_latch_mv", "mV"),
        Figure("preamp_gain", ""),
    ),
    "column": (
        Figure("correct_codes", "codes", row="column_corners"),
        Figure("kept_conversions", "", min=18, max=18),
        Figure("shifts_twice", "", min=9),
        Figure("min_margin_lsbm", "LSBm"),
        Figure("sampler_ron_max_kohm", "kohm"),
        Figure("analog_power_uw", "uW"),
    ),
}

DERIVED = {
    "copy_cm_error_mv": (("loop_copy_cm_v", "output_cm_v"), lambda copy, cell: 1000 * abs(copy - cell)),
}

# signoff sim exits 1 when a row it judges is missed, and says so on a line of its own
MISSED_ROW = re.compile(r"^row (\w+), missed", re.M)
VOIDED = re.compile(r"not measured|: ngspice:|Traceback|SIGNOFF ERROR")


def crossing_corners(config):
    """The corners that the crossing configuration adds, in its own order."""
    path = Path(config)
    if not path.is_file():
        raise ReportError(f"no configuration {path}")
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not corners:
        raise ReportError(f"{path} adds no corner")
    return corners


def row_limits(limits_file, rows):
    path = Path(limits_file)
    if not path.is_file():
        raise ReportError(f"no limits file {path}")
    found = {spec["name"]: spec for spec in tomllib.loads(path.read_text()).get("spec", [])}
    limits = {}
    for row in rows:
        if row not in found:
            raise ReportError(f"{path} has no row {row}")
        limits[row] = (found[row].get("min"), found[row].get("max"))
    return limits


def bounds(figure, limits):
    return limits[figure.row] if figure.row else (figure.min, figure.max)


def read_logs(folder):
    """The last text printed under each name in run.log and, after it, post.log."""
    texts = {}
    logs = [Path(folder) / "run.log", Path(folder) / "post.log"]
    if not logs[0].is_file():
        raise ReportError(f"no log {logs[0]}")
    for log in logs:
        if log.is_file():
            texts.update((name.lower(), text) for name, text in printed(log))
    return texts


def figures(bench, folder):
    texts = read_logs(folder)
    wanted = [figure.name for figure in BENCHES[bench] if figure.name not in DERIVED]
    wanted += [name for figure in BENCHES[bench] if figure.name in DERIVED for name in DERIVED[figure.name][0]]
    values = {}
    for name in wanted:
        if name not in texts:
            raise ReportError(f"{folder}: no value for {name}")
        try:
            values[name] = float(texts[name])
        except ValueError:
            raise ReportError(f"{folder}: {name} is not a number: {texts[name]}") from None
        if not math.isfinite(values[name]):
            raise ReportError(f"{folder}: {name} is {texts[name]}")
    for figure in BENCHES[bench]:
        if figure.name in DERIVED:
            sources, formula = DERIVED[figure.name]
            values[figure.name] = formula(*(values[name] for name in sources))
    return values


def misses(bench, values, limits):
    """One phrase for each figure outside its bounds."""
    found = []
    for figure in BENCHES[bench]:
        low, high = bounds(figure, limits)
        value = values[figure.name]
        shown = f"{figure.name} = {value:.4g}" + (f" {figure.unit}" if figure.unit else "")
        if low is not None and value < low:
            found.append(f"{shown} (min {low:g})")
        if high is not None and value > high:
            found.append(f"{shown} (max {high:g})")
    return found


def judge_run(runs, bench, corner, limits):
    """{values, verdict, failed} of one run. A run that did not finish or left no figures fails."""
    base = Path(runs) / corner
    stdout_file, rc_file = base / f"{bench}.stdout", base / f"{bench}.rc"
    if not stdout_file.is_file() or not rc_file.is_file():
        return {"values": {}, "verdict": "failed: the run is missing", "failed": True}
    rc_text = rc_file.read_text().strip()
    if not re.fullmatch(r"\d+", rc_text):
        return {"values": {}, "verdict": f"failed: exit status '{rc_text}' is not a number", "failed": True}
    stdout = stdout_file.read_text(errors="replace")
    try:
        values = figures(bench, base / bench / "spec" / bench / corner)
    except ReportError as error:
        return {"values": {}, "verdict": f"failed: {error}", "failed": True}
    if int(rc_text) != 0 and (VOIDED.search(stdout) or not MISSED_ROW.search(stdout)):
        lines = [line for line in stdout.split("\n") if VOIDED.search(line)] or stdout.strip().split("\n")[-1:]
        return {"values": values, "verdict": f"failed: signoff sim exited {rc_text} ({lines[0].strip()[:160]})", "failed": True}
    found = misses(bench, values, limits)
    verdict = "missed " + ", ".join(found) if found else "held"
    # --corner moves rows stated at tt alone (analog power) to the crossing too
    others = [row for row in MISSED_ROW.findall(stdout) if row not in limits]
    if others:
        verdict += f" (signoff also reports {', '.join(others)} missed, a row not stated at this corner)"
    return {"values": values, "verdict": verdict, "failed": bool(found)}


def worst(results, corners, figure, limits):
    """(value, corner) of the figure farthest towards its bound, over the runs that gave it."""
    low, high = bounds(figure, limits)
    seen = [(result["values"][figure.name], corner) for corner, result in zip(corners, results) if result["values"]]
    if not seen or (low is None and high is None):
        return None
    beyond = lambda value: max(-math.inf if low is None else low - value, -math.inf if high is None else value - high)
    return max(seen, key=lambda pair: beyond(pair[0]))


def bound_text(figure, limits):
    low, high = bounds(figure, limits)
    words = ([] if low is None else [f"min {low:g}"]) + ([] if high is None else [f"max {high:g}"])
    return ", ".join(words)


def corner_row(corner):
    passives = f"{corner['res']} R, {corner['cap']} C" if "res" in corner else "nominal"
    logic = corner.get("params", {}).get("vddd", "")
    return f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {logic} V | {corner['temp']:g} C | {passives} |"


def report(corners, results, limits, command, source):
    names = [corner["name"] for corner in corners]
    lines = [
        "# Crossing corners",
        "",
        "The short bench of each block runs once at the crossings of the supply range (1.7 V to 1.9 V) "
        "and the temperature range (−20 C to 85 C) that the four sign-off corners leave out. "
        "Every run is on the schematic, with no mismatch, and none of them is part of CI.",
        "",
        f"This file is generated by `tools/crossings_report.py` from the runs of `{command}` on the sources of {source}. "
        "Each run is `signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 0`.",
        "",
        "## Corners",
        "",
        "| corner | process | supply | logic supply | temperature | passives |",
        "|---|---|---|---|---|---|",
        *(corner_row(corner) for corner in corners),
        "",
        "## Verdicts",
        "",
        "A run has held when every figure with a bound is within it. The bounds are the locked rows "
        "and the benches' own sanity bounds, listed under each bench below.",
        "",
        "| bench | corner | verdict |",
        "|---|---|---|",
    ]
    for bench in BENCHES:
        for name in names:
            lines.append(f"| {bench} | {name} | {results[bench][name]['verdict']} |")
    lines += ["", "## Figures"]
    for bench, bench_figures in BENCHES.items():
        header = [f"{figure.name} ({figure.unit})" if figure.unit else figure.name for figure in bench_figures]
        lines += ["", f"### {bench}", "", "| corner | " + " | ".join(header) + " |", "|---|" + "---|" * len(header)]
        for name in names:
            values = results[bench][name]["values"]
            cells = [f"{values[figure.name]:.4g}" if values else "failed" for figure in bench_figures]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("| bound | " + " | ".join(bound_text(figure, limits) or "none" for figure in bench_figures) + " |")
        worst_cells = []
        for figure in bench_figures:
            found = worst([results[bench][name] for name in names], names, figure, limits)
            worst_cells.append(f"{found[0]:.4g} at {found[1]}" if found else "")
        lines.append("| worst | " + " | ".join(worst_cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="sweeps/crossings.toml")
    parser.add_argument("--limits", default="signoff/column.limits.toml")
    parser.add_argument("--runs", default="build/crossings", help="folder that holds CORNER/BENCH runs")
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--command", default="make crossings")
    parser.add_argument("--source", default="the working tree", help="the sources that were run, such as a commit")
    parser.add_argument("--list", action="store_true", help="print the runs as 'bench corner' lines and stop")
    args = parser.parse_args(argv)
    try:
        corners = crossing_corners(args.config)
        if args.list:
            # the whole column first, since it takes minutes where the others take seconds
            for bench in sorted(BENCHES, key=lambda bench: bench != "column"):
                for corner in corners:
                    print(bench, corner["name"])
            return 0
        limits = row_limits(args.limits, {figure.row for group in BENCHES.values() for figure in group if figure.row})
    except ReportError as error:
        print(f"crossings_report: {error}", file=sys.stderr)
        return 1
    results = {bench: {corner["name"]: judge_run(args.runs, bench, corner["name"], limits) for corner in corners}
               for bench in BENCHES}
    Path(args.out).write_text(report(corners, results, limits, args.command, args.source))
    failed = [f"{bench} at {name}: {result['verdict']}" for bench in results for name, result in results[bench].items()
              if result["failed"]]
    for line in failed:
        print(f"crossings_report: {line}", file=sys.stderr)
    print(f"crossings_report: {len(failed)} of {sum(map(len, results.values()))} runs failed or missed, see {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
