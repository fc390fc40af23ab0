#!/usr/bin/env python3
"""Code checker of the column bench: reads the bench's waveforms and log, prints figures."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from bench_log import BenchLogError, read_figures

COARSE_STEP = 0.050
LSBM = COARSE_STEP / 9
SHIFT_ORDER = ((0, 7, 3), (6, 5, 2), (4, 1, 8))
LOGIC = ("shs", "shr", "valid", "code2", "code1", "code0", "shift3", "shift2", "shift1", "shift0", "cp1", "cp0", "rstn")
WAVES = ("time", "col") + LOGIC
SUPPLIES = ("ivdd_avg", "ivrefp_avg", "ivrefn_avg")
INPUTS = ("input_a_mv", "input_b_mv")
PLACEMENT_LSBM = 0.1
CENTRES = (0.5, 62.5)


class CheckError(Exception):
    pass


def ideal_code(x, k):
    return min(7, math.floor((x + k * LSBM) / COARSE_STEP))


def thresholds():
    """The 63 code transitions t(n, k) = n*Delta - k*Delta/9, n = 1 to 7."""
    return np.array([n * COARSE_STEP - k * LSBM for n in range(1, 8) for k in range(9)])


def margin_lsbm(x):
    return float(np.min(np.abs(thresholds() - x)) / LSBM)


def wanted_inputs(figures):
    """Inputs A and B in volts, each a fine-cell centre (n + 0.5) LSBm within CENTRES."""
    inputs = []
    for name in INPUTS:
        value = figures[name]
        cells = value / 1e3 / LSBM
        if not math.isfinite(cells) or abs(cells - 0.5 - round(cells - 0.5)) > 1e-3 \
                or not CENTRES[0] - 1e-3 <= cells <= CENTRES[1] + 1e-3:
            raise CheckError(f"{name} = {value} mV is not a fine-cell centre from "
                             f"{CENTRES[0]} to {CENTRES[1]} LSBm")
        inputs.append((round(cells - 0.5) + 0.5) * LSBM)
    return inputs


def read_waves(path, wanted=WAVES):
    """{name: array} of the wanted columns of a waveform file that wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = [re.sub(r"^v\((.*)\)$", r"\1", word).lower() for word in lines[0].split()]
    names = [re.sub(r"_a$", "", name) for name in names]
    if missing := [name for name in wanted if name not in names]:
        raise CheckError(f"{path}: no column {', '.join(missing)} in its header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise CheckError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(names):
            raise CheckError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        rows.append(values)
    if len(rows) < 10:
        raise CheckError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CheckError(f"{path}: a value is not finite")
    waves = {name: data[:, names.index(name)] for name in wanted}
    if np.any(np.diff(waves["time"]) < 0):
        raise CheckError(f"{path}: time runs backwards")
    return waves


def edges(time, wave, level, rising):
    """Times where the wave crosses level in the given direction, interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def at(waves, name, when):
    return float(np.interp(when, waves["time"], waves[name]))


def before(waves, name, when):
    """The last point of the wave at or before the given time."""
    return float(waves[name][max(0, np.searchsorted(waves["time"], when, side="right") - 1)])


def conversions(waves):
    """One record for each conversion that sampled both levels and showed its result."""
    logic_high = max(float(np.max(waves[name])) for name in ("shs", "shr"))
    if logic_high < 0.5:
        raise CheckError("SHS and SHR never went high")
    level = logic_high / 2
    # Conversions before the last reset calibrate the bench and are not judged.
    resets = edges(waves["time"], waves["rstn"], level, True)
    starts = edges(waves["time"], waves["shs"], level, True)
    starts = starts[starts > resets[-1]] if len(resets) else starts
    releases_s = edges(waves["time"], waves["shs"], level, False)
    releases_r = edges(waves["time"], waves["shr"], level, False)
    if len(starts) < 2:
        raise CheckError(f"only {len(starts)} conversions started")
    period = float(np.median(np.diff(starts)))
    records = []
    for start in starts:
        vs_at = [t for t in releases_s if start < t < start + period / 2]
        vr_at = [t for t in releases_r if start < t < start + period * 0.75]
        shown = start + period * 31.5 / 32
        if not vs_at or not vr_at or shown > waves["time"][-1]:
            continue
        bit = lambda name, when=shown: at(waves, name, when) > level
        # The sampler's charge injection kicks COL just after each release, and the
        # waves come on a 1 ns grid, so COL is read at the last point before the edge.
        x = before(waves, "col", vr_at[0]) - before(waves, "col", vs_at[0])
        records.append({
            "start": start, "x": x,
            "valid": bit("valid"),
            "code": 4 * bit("code2") + 2 * bit("code1") + bit("code0"),
            "shift": 8 * bit("shift3") + 4 * bit("shift2") + 2 * bit("shift1") + bit("shift0"),
            "col_phase": 2 * bit("cp1", start) + bit("cp0", start),
        })
    return records


def judge(records, inputs):
    """Mark each kept conversion against the ideal quantizer and its wanted input. The first one after reset is discarded."""
    if not records:
        raise CheckError("no complete conversion")
    if records[0]["valid"]:
        raise CheckError("VALID was high after the first conversion, which must be discarded")
    kept = records[1:]
    for row, record in enumerate(kept):
        phase = record["col_phase"]
        record["k"] = SHIFT_ORDER[row % 3][phase] if phase < 3 else None
        record["ideal"] = ideal_code(record["x"], record["k"]) if record["k"] is not None else None
        record["margin"] = margin_lsbm(record["x"])
        record["placement"] = (record["x"] - inputs[row % 2]) / LSBM
        record["misplaced"] = abs(record["placement"]) > PLACEMENT_LSBM
        record["correct"] = record["valid"] and record["shift"] == record["k"] and record["code"] == record["ideal"] \
            and not record["misplaced"]
    return kept


def power_uw(currents, vdd):
    """Analog power, with both references taken as drawn from VDD by their buffers."""
    return 1e6 * vdd * sum(abs(currents[name]) for name in SUPPLIES)


def run_arguments(argv, description):
    """The run's folder and supply of a post script, from its options or signoff's environment."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run's folder")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    return parser.parse_args(argv)


def supply(vdd):
    if not math.isfinite(vdd) or vdd <= 0:
        raise CheckError("the supply voltage is unknown: give --vdd or SIGNOFF_VDD")
    return vdd


def main(argv=None):
    args = run_arguments(argv, __doc__)
    try:
        supply(args.vdd)
        folder = Path(args.dir)
        records = conversions(read_waves(folder / "column_wave.txt"))
        figures = read_figures(folder / "run.log", SUPPLIES + INPUTS)
        kept = judge(records, wanted_inputs(figures))
    except (CheckError, BenchLogError) as error:
        print(f"column_check: {error}", file=sys.stderr)
        return 1
    print("conversion   x (mV)  placement (LSBm)  k  code  ideal  margin (LSBm)  result")
    for index, record in enumerate(kept, 1):
        result = "MISPLACED" if record["misplaced"] else "ok" if record["correct"] else "WRONG"
        print(f"{index:10d}  {record['x'] * 1e3:7.2f}  {record['placement']:+16.3f}  {record['shift']}  {record['code']:4d}"
              f"  {record['ideal']!s:>5}  {record['margin']:13.2f}  {result}")
    print(f"correct_codes = {sum(record['correct'] for record in kept)}")
    print(f"misplaced_inputs = {sum(record['misplaced'] for record in kept)}")
    print(f"placement_error_lsbm = {max(abs(record['placement']) for record in kept):.4f}")
    print(f"kept_conversions = {len(kept)}")
    counts = [sum(record["shift"] == k for record in kept) for k in range(9)]
    print(f"shifts_converted = {sum(count > 0 for count in counts)}")
    print(f"shifts_twice = {sum(count >= 2 for count in counts)}")
    print(f"min_margin_lsbm = {min(record['margin'] for record in kept):.4f}")
    print(f"analog_power_uw = {power_uw(figures, args.vdd):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
