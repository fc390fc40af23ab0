#!/usr/bin/env python3
"""Datasheet plots from the logs of a sign-off run. Writes doc/*.png, which are committed with this script."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kedshift.image import psnr_db, reconstruct  # noqa: E402
from kedshift.model import Converter, ParameterError  # noqa: E402
from kedshift.quantizer import FULL_SCALE, LSBM, ideal_thresholds, shift_map  # noqa: E402
from kedshift.scenes import full_range_sinusoid  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLORS = ("C0", "C1", "C2", "C3")
COARSE_MV = 50.0
FINE_TOP_MV = 350.0

OFFSET_LIMIT_MV = 2.0
THRESHOLD_LIMIT_LSBM = 0.5
DRAWS = 100
SEED = 1

RESULTS = ("ok", "WRONG", "MISPLACED")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_datasheet: no file {path}")
    return path.read_text()


def number(text, path):
    try:
        return float(text)
    except ValueError:
        raise SystemExit(f"plot_datasheet: {path}: {text!r} is not a number") from None


def table(post_log):
    """Rows of the column checker's table: conversion, x, placement, k, code, ideal, margin, result."""
    rows = []
    for line in read(post_log).split("\n"):
        words = line.split()
        if words and words[0].isdigit() and words[-1] in RESULTS:
            if len(words) != 8:
                raise SystemExit(f"plot_datasheet: {post_log}: a table row of {len(words)} words: {line.strip()}")
            rows.append({"x": number(words[1], post_log), "k": int(words[3]), "code": int(words[4]),
                         "result": words[7]})
    if not rows:
        raise SystemExit(f"plot_datasheet: no conversion table in {post_log}")
    return rows


def shift_errors(run_log):
    found = {int(k): number(e, run_log) for k, e in re.findall(r"^level (\d) error (\S+) LSBm", read(run_log), re.M)}
    if sorted(found) != list(range(1, 9)):
        raise SystemExit(f"plot_datasheet: {run_log} has shift levels {sorted(found)}, not 1 to 8")
    return [found[k] for k in range(1, 9)]


def noise_parts(post_log):
    parts = {name: number(value, post_log) for name, value in re.findall(r"^noise_(\w+)_mv = (\S+)", read(post_log), re.M)}
    if not parts:
        raise SystemExit(f"plot_datasheet: no noise parts in {post_log}")
    return parts


def sample_logs(bench_folder, corner, name="run.log"):
    """Logs of the mismatch samples at a corner, in order of sample number."""
    found = {}
    for folder in Path(bench_folder).glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if match:
            found[int(match.group(1))] = folder / name
    if not found:
        raise SystemExit(f"plot_datasheet: no mismatch samples of the {Path(bench_folder).name} bench at {corner}")
    return [found[sample] for sample in sorted(found)]


def signed_offset(run_log):
    values = re.findall(r"^offset_signed_mv\s*=\s*(\S+)", read(run_log), re.M)
    if len(values) != 1:
        raise SystemExit(f"plot_datasheet: {run_log} has {len(values)} offset_signed_mv lines, not one")
    return number(values[0], run_log)


def offsets(run, corner):
    return [signed_offset(log) for log in sample_logs(Path(run) / "comparator", corner)]


def converter(params):
    read(params)
    try:
        return Converter.from_params(params)
    except ParameterError as error:
        raise SystemExit(f"plot_datasheet: {error}") from None


def transfer(model, x_volts):
    """Noiseless codes of every x (columns) at every shift k (rows); the offset stays in."""
    return np.array([model.convert(x_volts, k) for k in range(9)])


def threshold_errors(model):
    """t(n, k) - (n step - k LSBm) in LSBm, as an 8 x 9 array."""
    return (model.thresholds() - ideal_thresholds()) / LSBM


def reconstruction(model, seed=SEED):
    scene = full_range_sinusoid()
    codes = model.convert(scene, shift_map(*scene.shape), np.random.default_rng(seed))
    estimate = reconstruct(codes)
    return scene, estimate, psnr_db(scene, estimate)


def offset_span(values):
    """Half-width of the offset axis: the limit with room, or the widest sample."""
    return max(1.5 * OFFSET_LIMIT_MV, 1.1 * max(abs(value) for value in values))


def per_corner(counts):
    return str(counts[0]) if len(set(counts)) == 1 else "/".join(map(str, counts))


def save(figure, path, tight=True):
    if tight:
        figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/column/spec", help="spec folder of a signoff run")
    parser.add_argument("--netlist", required=True, choices=("extracted", "schematic"),
                        help="netlists the run simulated")
    parser.add_argument("--label", required=True, help="the run that made the figures, printed on each")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    source = f"{args.netlist}, {args.label}"
    model_source = f"model of the {args.netlist} netlists, {args.label}"

    # codes of the column bench against the ideal quantizer
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, marker in zip(CORNERS, "os^v"):
        rows = table(run / "column" / corner / "post.log")
        axes.plot([r["x"] + r["k"] * COARSE_MV / 9 for r in rows], [r["code"] for r in rows], marker, fillstyle="none", label=corner)
    axes.step([0, 50, 100, 150, 200, 250, 300, 350, 400], [0, 1, 2, 3, 4, 5, 6, 7, 7], where="post", color="grey", label="ideal")
    axes.set_xlim(0, 400)
    axes.set_xlabel("x + k·Δ/9 (mV)")
    axes.set_ylabel("code")
    axes.set_title(f"Column codes\n{source}", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, out / "column_codes.png")

    # shift levels
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    counts = []
    for corner, color in zip(CORNERS, COLORS):
        logs = sample_logs(run / "dac", corner)
        counts.append(len(logs))
        for index, log in enumerate(logs):
            axes.plot(range(1, 9), shift_errors(log), "-", color=color, linewidth=0.6, label=corner if index == 0 else None)
    axes.axhspan(-0.25, 0.25, color="green", alpha=0.08, label="limit ±0.25")
    axes.set_xlabel("k")
    axes.set_ylabel("shift error (LSBm)")
    axes.set_title(f"Shift levels, {per_corner(counts)} mismatch samples a corner\n{source}", fontsize=9)
    axes.legend(fontsize=8, ncol=3)
    save(figure, out / "shift_levels.png")

    # noise estimate
    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    for offset, corner in enumerate(("tt", "ss_hot")):
        parts = noise_parts(run / "noise" / corner / "post.log")
        names = list(parts)
        axes.barh([index + 0.4 * offset for index in range(len(names))], [parts[name] for name in names], height=0.4, label=corner)
    axes.set_yticks([index + 0.2 for index in range(len(names))], [name.replace("_", " ") for name in names])
    axes.set_xlabel("rms at x (mV)")
    axes.set_title(f"Noise estimate from .noise\n{source}", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, out / "noise_estimate.png")

    # comparator offset, one strip a corner
    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    counts, widest = [], 0.0
    for row, (corner, color) in enumerate(zip(CORNERS, COLORS)):
        values = offsets(run, corner)
        counts.append(len(values))
        widest = max(widest, offset_span(values))
        spread = np.linspace(-0.15, 0.15, len(values)) if len(values) > 1 else np.zeros(1)
        axes.plot(values, row + spread, "o", color=color, fillstyle="none", markersize=5)
    axes.axvspan(-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV, color="green", alpha=0.08, label=f"limit ±{OFFSET_LIMIT_MV:g} mV")
    for edge in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axes.axvline(edge, color="green", linewidth=0.8)
    axes.set_yticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(len(CORNERS) - 0.5, -0.5)
    axes.set_xlim(-widest, widest)
    axes.set_xlabel("signed comparator offset (mV)")
    axes.set_title(f"Comparator offset after cancellation, {per_corner(counts)} mismatch samples a corner\n{source}",
                   fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    save(figure, out / "offset_histogram.png")

    # models of every corner
    models = {corner: converter(run / "model" / corner / "params.json") for corner in CORNERS}

    # code transfer at tt, noiseless
    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    x_volts = np.linspace(0.0, FULL_SCALE, 4001)
    codes = transfer(models["tt"], x_volts)
    colors = plt.cm.viridis(np.linspace(0.0, 0.9, 9))
    for k in range(9):
        axes.step(x_volts * 1e3, codes[k] + 0.08 * k, where="post", color=colors[k], linewidth=0.9, label=f"{k}")
    axes.axvline(FINE_TOP_MV, color="black", linestyle=":", linewidth=0.8)
    axes.text(FINE_TOP_MV - 4, 0.3, "fine levels end\n(350 mV)", fontsize=7, ha="right")
    axes.set_xlim(0, 1e3 * FULL_SCALE)
    axes.set_yticks(range(8))
    axes.set_xlabel("x (mV)")
    axes.set_ylabel("code (+0.08 k)")
    axes.set_title(f"Code transfer at each shift k, tt, noiseless\n{model_source}", fontsize=9)
    axes.legend(title="k", fontsize=7, title_fontsize=7, ncol=1, loc="center left", bbox_to_anchor=(1.0, 0.5))
    save(figure, out / "code_transfer.png")

    # effective thresholds
    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    level = (9 * np.arange(1, 9)[:, None] - np.arange(9)[None, :]).ravel()
    order = np.argsort(level)
    drawn = models["tt"].drawn_threshold_errors(DRAWS, SEED).reshape(DRAWS, -1)
    axes.fill_between(level[order], drawn.min(axis=0)[order], drawn.max(axis=0)[order], color="grey", alpha=0.3,
                      step="mid", label=f"tt, {DRAWS} mismatch draws,\noffset removed")
    for corner, color, marker in zip(CORNERS, COLORS, "os^v"):
        errors = threshold_errors(models[corner]).ravel()
        axes.plot(level[order], errors[order], marker, color=color, markersize=3, fillstyle="none", label=f"{corner}, nominal")
    for edge in (-THRESHOLD_LIMIT_LSBM, THRESHOLD_LIMIT_LSBM):
        axes.axhline(edge, color="green", linewidth=0.8)
    axes.set_xlim(0, 73)
    axes.set_xlabel("fine level 9n − k of the threshold")
    axes.set_ylabel("t − (nΔ − kΔ/9) (LSBm)")
    axes.set_title(f"Effective thresholds against ideal, limit ±{THRESHOLD_LIMIT_LSBM:g} LSBm\n{model_source}", fontsize=9)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    save(figure, out / "thresholds.png")

    # reconstruction of the full-range sinusoid
    scene, estimate, psnr = reconstruction(models["tt"])
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    for axes, picture, name in ((left, scene, "scene"), (right, estimate, "reconstruction")):
        shown = axes.imshow(picture, cmap="gray", vmin=0.0, vmax=FULL_SCALE)
        axes.set_title(name, fontsize=8)
        axes.set_xticks([])
        axes.set_yticks([])
    figure.colorbar(shown, ax=(left, right), label="x (V)", shrink=0.8)
    figure.suptitle(f"Full-range sinusoid, PSNR {psnr:.2f} dB, tt with noise (seed {SEED})\n{model_source}", fontsize=9)
    save(figure, out / "reconstruction.png", tight=False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
