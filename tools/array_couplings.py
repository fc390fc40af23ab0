#!/usr/bin/env python3
"""Parasitic capacitance on the bridge nodes XP and XN of an extracted cap_array."""

import argparse
import sys
from pathlib import Path

DEFAULT_NETLIST = "build/extracted/cap_array.spice"
GROUNDS = ("VSS", "VSUBS", "0", "GND")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class CouplingError(Exception):
    pass


def parse_value(text):
    """A SPICE number in farad (1.5e-15, 1.5f, 1.5fF)."""
    lowered = text.lower()
    if lowered.endswith("ff"):
        lowered = lowered[:-1]
    try:
        return float(lowered)
    except ValueError:
        pass
    scale = SUFFIXES.get(lowered[-1:])
    if scale is None:
        raise ValueError(text)
    return float(lowered[:-1]) * scale


def read_capacitors(path):
    """{frozenset of two upper-case nets: farad}, summed over parallel elements."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no extracted netlist {path}")
    couplings = {}
    seen_subckt = False
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            seen_subckt = True
        if fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise CouplingError(f"{path}:{number}: capacitor line has no value: {line.strip()}")
        try:
            value = parse_value(fields[3])
        except ValueError:
            raise CouplingError(f"{path}:{number}: cannot read capacitance {fields[3]!r}") from None
        nets = frozenset((fields[1].upper(), fields[2].upper()))
        couplings[nets] = couplings.get(nets, 0.0) + value
    if not seen_subckt:
        raise CouplingError(f"{path} holds no .subckt, so it is no extracted netlist")
    return couplings


def coupling(couplings, first, second):
    return couplings.get(frozenset((first, second)), 0.0)


def bridge_figures(couplings):
    """Figures in fF, in print order."""
    nets = set()
    for pair in couplings:
        nets |= pair
    for net in ("XP", "XN", "BS", "BR"):
        if net not in nets:
            raise CouplingError(f"net {net} has no parasitic capacitance in the netlist")

    figures = {}
    for x_net, own, other, other_x in (("XP", "P", "N", "XN"), ("XN", "N", "P", "XP")):
        name = x_net.lower()
        figures[f"{name}_ground_ff"] = sum(coupling(couplings, x_net, ground) for ground in GROUNDS) * 1e15
        figures[f"{name}_own_top_ff"] = coupling(couplings, x_net, own) * 1e15
        figures[f"{name}_other_top_ff"] = coupling(couplings, x_net, other) * 1e15
        figures[f"{name}_other_x_ff"] = coupling(couplings, x_net, other_x) * 1e15
        figures[f"{name}_guard_ff"] = coupling(couplings, x_net, "VREFN") * 1e15
    figures["c_bs_br_ff"] = coupling(couplings, "BS", "BR") * 1e15
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=DEFAULT_NETLIST)
    args = parser.parse_args(argv)
    try:
        figures = bridge_figures(read_capacitors(args.netlist))
    except CouplingError as error:
        print(f"array_couplings: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
