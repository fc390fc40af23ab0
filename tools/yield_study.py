#!/usr/bin/env python3
"""Column yield of the ideal array against unit size, comparator spread and a systematic error."""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kedshift.model import DECIDED, Converter, Systematic  # noqa: E402


def converter(side_um, sigma_x, systematic_x):
    """Ideal array of side_um units, a comparator spread sigma_x at x and one common error at x (volts).

    The systematic error moves every decided threshold the same way, the worst
    case of a given size, because a common error spends the margin on one side.
    """
    if side_um <= 0 or sigma_x < 0:
        raise ValueError("unit side must be positive and sigma not negative")
    base = Converter.ideal()
    gain, _ = base.responses()
    units = tuple(replace(unit, width_um=side_um, length_um=side_um) for unit in base.units)
    return replace(base, units=units, offset_sigma_pn=sigma_x * gain,
                   systematic=Systematic(coarse_gain=(systematic_x,) * DECIDED))


def table(sides, sigmas, systematics, draws, seed):
    rows = []
    for side in sides:
        for systematic in systematics:
            yields = [converter(side, sigma, systematic).column_yield(draws, seed) for sigma in sigmas]
            rows.append((side, systematic, yields))
    return rows


def markdown(rows, sigmas):
    head = "| unit | systematic at x | " + " | ".join(f"sigma {1e3 * s:.2f} mV" for s in sigmas) + " |"
    rule = "|---|---|" + "---|" * len(sigmas)
    lines = [head, rule]
    for side, systematic, yields in rows:
        cells = " | ".join(f"{value:.1f} %" for value in yields)
        lines.append(f"| {side:g} x {side:g} um | {1e3 * systematic:.2f} mV | {cells} |")
    return "\n".join(lines)


def numbers(text):
    return [float(value) for value in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sides", type=numbers, default=[3, 4, 5, 6], help="unit sides in um")
    parser.add_argument("--sigmas-mv", type=numbers, default=[0.3, 0.4, 0.5, 0.6, 0.7, 0.95])
    parser.add_argument("--systematic-mv", type=numbers, default=[0.3, 0.5, 1.0, 1.3])
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    sigmas = [value / 1e3 for value in args.sigmas_mv]
    rows = table(args.sides, sigmas, [value / 1e3 for value in args.systematic_mv], args.draws, args.seed)
    print(markdown(rows, sigmas))
    return 0


if __name__ == "__main__":
    sys.exit(main())
