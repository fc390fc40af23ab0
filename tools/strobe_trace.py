#!/usr/bin/env python3
"""Comparator inputs and COMP timing at every strobe of the column bench."""

import math
import sys
from pathlib import Path

import numpy as np

from column_check import CheckError as TraceError, before, edges, read_waves, run_arguments, supply

PREAMP = ("xcol.p", "xcol.n", "xcol.xcomp.outp", "xcol.xcomp.outn")
WAVES = ("time", "shs", "rstn", "compclk", "comp") + PREAMP
BITS_PER_CONVERSION = 3

# The bench's controller outputs lag its clock by the d_cosim output delay (1 ns)
# and half the 0.5 ns ramp of their bridge, and COMP reaches the controller
# through an adc_bridge of 0.1 ns. The clock itself is not in the waveforms, so
# the capture edge is placed from COMPCLK, which is high for exactly one cycle.
LAUNCH_LAG = 1.25e-9
COMP_BRIDGE_DELAY = 0.1e-9


def strobes(waves, vdd):
    """One record a strobe after the last reset, numbered by conversion as the code checker does."""
    time = waves["time"]
    logic_high = float(np.max(waves["compclk"]))
    if logic_high < 0.5:
        raise TraceError("COMPCLK never went high")
    level = logic_high / 2

    # Conversions before the last reset place the inputs and are left out.
    resets = edges(time, waves["rstn"], level, True)
    after = resets[-1] if len(resets) else -math.inf
    starts = edges(time, waves["shs"], level, True)
    starts = starts[starts > after]
    rises = edges(time, waves["compclk"], level, True)
    rises = rises[rises > after]
    falls = edges(time, waves["compclk"], level, False)
    if not len(starts):
        raise TraceError("no conversion started after the last reset")
    if not len(rises):
        raise TraceError("no strobe after the last reset")
    if rises[0] < starts[0]:
        raise TraceError(f"a strobe at {rises[0] * 1e9:.2f} ns comes before the first conversion")

    comp_rises = edges(time, waves["comp"], vdd / 2, True)
    records = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            raise TraceError(f"the strobe at {rise * 1e9:.2f} ns never ends")
        fall = later[0]
        capture = (rise + fall) / 2 - LAUNCH_LAG
        answers = comp_rises[(comp_rises > rise) & (comp_rises < fall)]
        edge = float(answers[0]) if len(answers) else None
        p, n, outp, outn = (before(waves, name, rise) for name in PREAMP)
        records.append({
            "conversion": int(np.searchsorted(starts, rise)) - 1,
            "strobe": rise,
            "capture": capture,
            "pn": p - n,
            "out": outp - outn,
            "cm": (outp + outn) / 2,
            "edge": edge,
            "delay": None if edge is None else edge - rise,
            "margin": None if edge is None else capture - (edge + COMP_BRIDGE_DELAY),
            "read": int(float(np.interp(capture - COMP_BRIDGE_DELAY, time, waves["comp"])) > vdd / 2),
        })

    # bits 2, 1 and 0 of each conversion
    for conversion in range(records[-1]["conversion"] + 1):
        own = [record for record in records if record["conversion"] == conversion]
        if len(own) != BITS_PER_CONVERSION:
            raise TraceError(f"conversion {conversion} holds {len(own)} strobes, not {BITS_PER_CONVERSION}")
        for bit, record in zip(range(BITS_PER_CONVERSION - 1, -1, -1), own):
            record["bit"] = bit
    return records


def figures(records):
    """Worst values over the judged conversions. The first one after reset is discarded."""
    judged = [record for record in records if record["conversion"] > 0]
    if not judged:
        raise TraceError("no strobe of a judged conversion")
    timed = [record for record in judged if record["edge"] is not None]
    if not timed:
        raise TraceError("COMP never rose after a strobe of a judged conversion")
    return {
        "strobes": len(judged),
        "strobe_min_pn_mv": 1e3 * min(abs(record["pn"]) for record in judged),
        "strobe_min_out_mv": 1e3 * min(abs(record["out"]) for record in judged),
        "strobe_min_cm_mv": 1e3 * min(record["cm"] for record in judged),
        "strobe_max_cm_mv": 1e3 * max(record["cm"] for record in judged),
        "strobe_to_comp_max_ns": 1e9 * max(record["delay"] for record in timed),
        # signed: a COMP edge after its capture edge gives a negative margin
        "comp_capture_margin_ns": 1e9 * min(record["margin"] for record in timed),
        "late_comp_edges": int(sum(record["margin"] < 0 for record in timed)),
        "decisions_against_preamp": int(sum(record["read"] != (record["out"] > 0) for record in judged)),
    }


def line(record):
    timing = "          -            -" if record["edge"] is None \
        else f"  {record['delay'] * 1e9:9.3f}  {record['margin'] * 1e9:+11.3f}"
    late = "  LATE" if record["margin"] is not None and record["margin"] < 0 else ""
    return (f"{record['conversion']:10d}  {record['bit']:3d}  {record['strobe'] * 1e9:11.2f}  {record['pn'] * 1e3:+8.3f}"
            f"  {record['out'] * 1e3:+8.2f}  {record['cm'] * 1e3:8.1f}{timing}  {record['read']:4d}{late}")


def main(argv=None):
    args = run_arguments(argv, __doc__)
    try:
        records = strobes(read_waves(Path(args.dir) / "column_wave.txt", WAVES), supply(args.vdd))
        worst = figures(records)
    except TraceError as error:
        print(f"strobe_trace: {error}", file=sys.stderr)
        return 1

    print("conversion  bit  strobe (ns)  P-N (mV)  OUT (mV)   CM (mV)  COMP (ns)  margin (ns)  read")
    for record in records:
        print(line(record))
    for name, value in worst.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
