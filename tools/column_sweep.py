#!/usr/bin/env python3
"""Sweeps of the column bench outside CI: gathers their runs into one table, and writes a page from it."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from bench_log import BenchLogError, read_figures

LSBM_MV = 50.0 / 9
FIGURES = ("correct_codes", "misplaced_inputs", "placement_error_lsbm", "min_margin_lsbm")
COLUMNS = ("xa_lsbm", "xb_lsbm", "corner", "sample", "status") + FIGURES
CORRECT_CODES = 18

# title, make target and opening paragraph of each kind of page
PAGES = {
    "placement": (
        "Column input placement sweep", "make column-sweep",
        "The column bench places its two inputs A and B at fine-cell centres, (n + 0.5) LSBm, and counts an input\n"
        "that lands more than 0.1 LSBm from its centre as misplaced. This sweep runs the bench for pairs of\n"
        "centres across the whole range, nominal and with fixed-seed mismatch."),
    "tail": (
        "Column runs with mismatch at the extreme corners", "make column-tail",
        "The sign-off runs the column bench with two mismatch samples a corner, which do not reach the tail of\n"
        "the comparator's spread and the MIM card's unit mismatch. These runs take ten fixed-seed samples at\n"
        "ff_hot, where the comparator spreads most, and at ss_cold. Every mismatch sample of the column bench\n"
        "adds the rest of the MIM card's unit mismatch beside each group of units, as the dac_card deck does.\n"
        "Each run tests 18 of the 63 decided thresholds, so a run that passes does not show that its column\n"
        "converts every input right. The model's column yield covers all 63."),
}


class SweepError(Exception):
    pass


def parse_pairs(text):
    """[(xa, xb), ...] in LSBm from 'xa:xb xa:xb ...'."""
    pairs = []
    for word in text.split():
        match = re.fullmatch(r"(\d+(?:\.\d*)?):(\d+(?:\.\d*)?)", word)
        if not match:
            raise SweepError(f"pair {word!r} is not xa:xb in LSBm")
        pairs.append((match[1], match[2]))
    if not pairs:
        raise SweepError("no pairs given")
    return pairs


def run_name(corner, xa, xb, sample):
    """signoff's folder of one run of the sweep."""
    return f"{corner}_xa_{xa}_xb_{xb}" + (f"_sample_{sample}" if sample else "")


def read_run(folder, xa, xb):
    """(status, figures) of one run folder. A run that left no figures or judged other inputs has failed."""
    post = folder / "post.log"
    if not post.is_file():
        return "missing", {}
    try:
        wanted = read_figures(folder / "run.log", ("input_a_mv", "input_b_mv"))
        figures = read_figures(post, FIGURES)
    except BenchLogError as error:
        return f"failed: {error}".replace(str(folder) + "/", ""), {}
    for name, value in (("input_a_mv", xa), ("input_b_mv", xb)):
        if not math.isclose(wanted[name], float(value) * LSBM_MV, abs_tol=1e-3):
            return f"failed: {name} = {wanted[name]} mV, not {value} LSBm", {}
    return "ok", figures


def collect(sweep, pairs, corners, samples):
    rows = []
    for xa, xb in pairs:
        for corner in corners:
            for sample in range(samples + 1):
                folder = sweep / f"xa_{xa}_xb_{xb}" / "spec" / "column" / run_name(corner, xa, xb, sample)
                status, figures = read_run(folder, xa, xb)
                rows.append({"xa_lsbm": xa, "xb_lsbm": xb, "corner": corner, "sample": sample or "nominal",
                             "status": status} | {name: figures.get(name, "") for name in FIGURES})
    return rows


def write_table(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no table {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise SweepError(f"{path}: the header is not {','.join(COLUMNS)}")
        rows = list(reader)
    if not rows:
        raise SweepError(f"{path}: no runs")
    for number, row in enumerate(rows, 2):
        if row["status"] != "ok":
            continue
        try:
            values = [float(row[name]) for name in FIGURES]
        except (TypeError, ValueError):
            raise SweepError(f"{path}:{number}: a figure of a finished run is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: a figure is not finite")
        for name, value in zip(FIGURES, values):
            row[name] = value
    return rows


def summary(rows):
    finished = [row for row in rows if row["status"] == "ok"]
    worst = max(finished, key=lambda row: row["placement_error_lsbm"], default=None)
    return {
        "runs": len(rows),
        "failed": len(rows) - len(finished),
        "all_correct": sum(row["correct_codes"] == CORRECT_CODES for row in finished),
        "misplaced": sum(int(row["misplaced_inputs"]) for row in finished),
        "worst": worst,
        "smallest_margin": min((row["min_margin_lsbm"] for row in finished), default=None),
    }


def page(rows, command, source, kind="placement"):
    facts = summary(rows)
    title, target, intro = PAGES[kind]
    lines = [
        f"# {title}",
        "",
        f"Generated by `tools/column_sweep.py` from the table of `{target}`. Do not edit.",
        "",
        intro,
        "",
        f"The table was made by `{command}` on {source}.",
        "",
        "| result | value |",
        "|---|---|",
        f"| runs | {facts['runs']} |",
        f"| runs that failed or left no result | {facts['failed']} |",
    ]
    if facts["worst"] is not None:
        worst = facts["worst"]
        lines += [
            f"| runs with all {CORRECT_CODES} codes correct | {facts['all_correct']} |",
            f"| misplaced inputs | {facts['misplaced']} |",
            f"| worst placement | {worst['placement_error_lsbm']:.3f} LSBm (pair {worst['xa_lsbm']}, {worst['xb_lsbm']}, "
            f"{worst['corner']}, sample {worst['sample']}) |",
            f"| smallest margin to a threshold | {facts['smallest_margin']:.3f} LSBm |",
        ]
    lines += [
        "",
        "| xa (LSBm) | xb (LSBm) | corner | sample | correct codes | misplaced inputs | worst placement (LSBm) | smallest margin (LSBm) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row["status"] == "ok":
            figures = f"{row['correct_codes']:.0f} | {row['misplaced_inputs']:.0f} | " \
                      f"{row['placement_error_lsbm']:.3f} | {row['min_margin_lsbm']:.3f}"
        else:
            figures = f"{row['status']} | | |"
        lines.append(f"| {row['xa_lsbm']} | {row['xb_lsbm']} | {row['corner']} | {row['sample']} | {figures} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)
    gather = steps.add_parser("collect", help="read every run of the sweep into one table")
    gather.add_argument("--sweep", required=True, help="folder that holds one signoff output folder for each pair")
    gather.add_argument("--pairs", required=True, help="'xa:xb xa:xb ...' in LSBm")
    gather.add_argument("--corners", required=True, help="corners with commas between them")
    gather.add_argument("--samples", type=int, required=True, help="mismatch samples of each corner")
    gather.add_argument("--table", required=True)
    report = steps.add_parser("report", help="write the sweep's page from its table")
    report.add_argument("--table", required=True)
    report.add_argument("--command", required=True, help="the command that made the table")
    report.add_argument("--source", required=True, help="the sources that were simulated, such as a commit")
    report.add_argument("--out", required=True)
    report.add_argument("--kind", choices=sorted(PAGES), default="placement", help="which page to write")
    args = parser.parse_args(argv)
    try:
        if args.step == "collect":
            corners = [corner for corner in args.corners.split(",") if corner]
            if not corners or args.samples < 0:
                raise SweepError("give at least one corner and a sample count of 0 or more")
            rows = collect(Path(args.sweep), parse_pairs(args.pairs), corners, args.samples)
            write_table(rows, args.table)
        else:
            rows = read_table(args.table)
            Path(args.out).write_text(page(rows, args.command, args.source, args.kind))
    except SweepError as error:
        print(f"column_sweep: {error}", file=sys.stderr)
        return 1
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"column_sweep: pair {row['xa_lsbm']}, {row['xb_lsbm']} at {row['corner']}, sample {row['sample']}: "
              f"{row['status']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
