#!/usr/bin/env python3
"""Datasheet plots from the logs of a sign-off run. Writes doc/*.png, which are committed with this script."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COARSE_MV = 50.0


def table(post_log):
    rows = []
    for line in Path(post_log).read_text().split("\n"):
        words = line.split()
        if len(words) == 8 and words[0].isdigit() and words[7] in ("ok", "WRONG", "MISPLACED"):
            rows.append({"x": float(words[1]), "k": int(words[3]), "code": int(words[4]), "ideal": int(words[5]), "ok": words[7] == "ok"})
    if not rows:
        raise SystemExit(f"plot_datasheet: no conversion table in {post_log}")
    return rows


def shift_errors(run_log):
    found = {int(k): float(e) for k, e in re.findall(r"^level (\d) error (\S+) LSBm", Path(run_log).read_text(), re.M)}
    if len(found) != 8:
        raise SystemExit(f"plot_datasheet: {run_log} has {len(found)} shift levels, not 8")
    return [found[k] for k in range(1, 9)]


def noise_parts(post_log):
    return {name: float(value) for name, value in re.findall(r"^noise_(\w+)_mv = (\S+)", Path(post_log).read_text(), re.M)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/column/spec", help="spec folder of a signoff run")
    parser.add_argument("--label", required=True, help="the run that made the figures, printed on each")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)

    # codes of the column bench against the ideal quantizer
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, marker in zip(CORNERS, "os^v"):
        rows = table(run / "column" / corner / "post.log")
        axes.plot([r["x"] + r["k"] * COARSE_MV / 9 for r in rows], [r["code"] for r in rows], marker, fillstyle="none", label=corner)
    axes.step([0, 50, 100, 150, 200, 250, 300, 350, 400], [0, 1, 2, 3, 4, 5, 6, 7, 7], where="post", color="grey", label="ideal")
    axes.set_xlim(0, 400)
    axes.set_xlabel("x + k·Δ/9 (mV)")
    axes.set_ylabel("code")
    axes.set_title(f"Column codes, schematic, {args.label}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "column_codes.png", dpi=90)

    # shift levels
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    for corner, color in zip(CORNERS, ("C0", "C1", "C2", "C3")):
        logs = sorted((run / "dac").glob(f"{corner}_sample_*/run.log"))
        if not logs:
            raise SystemExit(f"plot_datasheet: no mismatch samples of the dac bench at {corner}")
        for index, log in enumerate(logs):
            axes.plot(range(1, 9), shift_errors(log), "-", color=color, linewidth=0.6, label=corner if index == 0 else None)
    axes.axhspan(-0.25, 0.25, color="green", alpha=0.08, label="limit ±0.25")
    axes.set_xlabel("k")
    axes.set_ylabel("shift error (LSBm)")
    axes.set_title(f"Shift levels, 20 mismatch samples a corner, schematic, {args.label}", fontsize=9)
    axes.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(out / "shift_levels.png", dpi=90)

    # noise estimate
    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    for offset, corner in enumerate(("tt", "ss_hot")):
        parts = noise_parts(run / "noise" / corner / "post.log")
        names = list(parts)
        axes.barh([index + 0.4 * offset for index in range(len(names))], [parts[name] for name in names], height=0.4, label=corner)
    axes.set_yticks([index + 0.2 for index in range(len(names))], [name.replace("_", " ") for name in names])
    axes.set_xlabel("rms at x (mV)")
    axes.set_title(f"Noise estimate from .noise, schematic, {args.label}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "noise_estimate.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
