#!/usr/bin/env python3
"""Offset split of the comparator: each device's part of the residual offset at P - N, from its threshold mismatch."""

import argparse
import csv
import math
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kedshift.spice import ROOT, SimulationError, bench_deck, figures, run, subcircuit, subcircuit_lines  # noqa: E402

BENCH = "benches/comparator.sp"
CELLS = ("bias", "preamp", "latch")
SPLIT_CELLS = ("preamp", "latch")
GATE_STEP = 2e-3
EXTRA_FARAD = 1e-15
WORKERS = 2
CASES_PER_DECK = 12
CASE_SECONDS = 300
MONTE_CARLO_COUNT = 200
MONTE_CARLO_TOLERANCE = 0.2

# extra capacitors: (cell, name, first net, second net)
WIRING = (("preamp", "cos_outp", "OUTP", "VSS"), ("preamp", "cos_outn", "OUTN", "VSS"))
TIE_NETS = ("AZ", "AZ_B", "AZ_BUF")
TIE_INPUTS = ("INP", "INN")

# threshold mismatch in the kit's combined models (models_global.spice, V um)
MISMATCH = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 1.089e-2,
}

# The nfet_01v8 card puts its mismatch term inside swx_vth, which delvto then scales by
# this geometry factor, so narrow short devices draw up to four times A/sqrt(WL).
NFET_GEOMETRY = "(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)"
MISMATCH_TERM = "{constant}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"

FIGURES = ("offset_signed_mv", "alpha", "u_trip")
DEVICE_COLUMNS = ("cell", "device", "role", "model", "w_um", "l_um", "fingers", "sigma_vth_mv",
                  "gate_plus_mv", "gate_minus_mv", "offset_per_mv", "gate_linear",
                  "sigma_plus_mv", "sigma_minus_mv", "sigma_linear", "contribution_mv", "share")
LINE_COLUMNS = ("line", "sensitivity", "unit", "imbalance", "offset_mv")
FINGER_COLUMNS = ("cell", "device", "instance", "w_um", "nominal_delvto")
MONTE_CARLO_COLUMNS = ("model", "w_um", "l_um", "count", "sigma_formula_mv", "sigma_drawn_mv", "ratio",
                       "gate_per_threshold", "sigma_gate_mv")


class SplitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    mult: int = 1
    role: str = ""


@dataclass(frozen=True)
class Group:
    cell: str
    name: str
    role: str
    model: str
    w: float
    l: float
    fingers: tuple

    @property
    def key(self):
        return f"{self.cell}.{self.name}"


@dataclass(frozen=True)
class Case:
    kind: str
    subject: str
    value: float

    @property
    def label(self):
        return f"{self.kind} {self.subject} {self.value:+.6g}"


# kit mismatch
def geometry(model, w, l):
    if model != "sky130_fd_pr__nfet_01v8":
        return 1.0
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def sigma_vth(model, w, l, mult=1):
    """One instance's threshold sigma in volts, as the kit's combined models draw it."""
    if model not in MISMATCH:
        raise SplitError(f"no threshold mismatch known for {model}")
    if w <= 0 or l <= 0 or mult < 1:
        raise SplitError(f"{model}: no sigma for w = {w}, l = {l}, mult = {mult}")
    return MISMATCH[model] / math.sqrt(w * l * mult) * geometry(model, w, l)


def group_sigma(fingers):
    """Sigma of the width-weighted mean threshold of parallel fingers, each with its own draw."""
    total = sum(finger.w * finger.mult for finger in fingers)
    spread = math.sqrt(sum((finger.w * finger.mult * sigma_vth(finger.model, finger.w, finger.l, finger.mult)) ** 2
                           for finger in fingers))
    return spread / total


def check_kit(header):
    """Fails unless the kit that the header loads has the mismatch constants and terms written above."""
    text = Path(header).read_text()
    folder = None
    for match in re.finditer(r"^\.include\s+(\S+)", text, re.MULTILINE):
        if match[1].endswith("models_global.spice"):
            folder = Path(match[1].strip("'\"")).parent
    if folder is None:
        raise SplitError(f"{header} loads no models_global.spice")
    try:
        constants = (folder / "models_global.spice").read_text()
        cards = re.sub(r"\s+", "", (folder / "models_fet.spice").read_text())
    except OSError as error:
        raise SplitError(f"cannot read the kit's models: {error}") from None
    for model, constant in MISMATCH.items():
        name = f"sw_mm_vth0_{model}"
        match = re.search(rf"^\+?\s*{name}\s*=\s*(\S+)", constants, re.MULTILINE)
        if not match or not math.isclose(float(match[1]), constant, rel_tol=1e-9):
            raise SplitError(f"the kit's {name} is {match[1] if match else 'missing'}, not {constant}")
        if MISMATCH_TERM.format(constant=name) not in cards:
            raise SplitError(f"the kit draws the threshold of {model} with another term")
    if NFET_GEOMETRY not in cards:
        raise SplitError("the kit scales the nfet_01v8 threshold with another geometry factor")


# netlists
def parse_devices(lines, source="netlist"):
    """Devices of the four kit fets in subcircuit lines, each with the first comment of its block as role."""
    found = []
    role = ""
    for line in lines:
        stripped = line.strip()
        if not stripped:
            role = ""
            continue
        if stripped.startswith("*"):
            role = role or stripped.lstrip("* ").strip()
            continue
        words = stripped.split()
        if not words[0].upper().startswith("X"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower() if positional else ""
        if not re.fullmatch(r"sky130_fd_pr__[np]fet\w*", model):
            continue
        if model not in MISMATCH:
            raise SplitError(f"{source}: {words[0]} is a {model}, whose mismatch is not known here")
        if len(positional) != 5:
            raise SplitError(f"{source}: {words[0]} has {len(positional) - 1} terminals, not 4")
        values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", stripped)}
        try:
            w, l = float(values["w"]), float(values["l"])
            mult = int(float(values.get("mult", values.get("m", 1))))
        except (KeyError, ValueError):
            raise SplitError(f"{source}: {words[0]} has no readable w and l: {stripped}") from None
        drain, gate, source_net, bulk = positional[:4]
        found.append(Device(words[0], drain, gate, source_net, bulk, model, w, l, mult, role))
    return found


def terminals(device):
    return (device.model, device.gate.lower(), device.bulk.lower(),
            frozenset((device.drain.lower(), device.source.lower())), round(device.l, 4))


def is_dummy(device):
    return len({device.drain.lower(), device.gate.lower(), device.source.lower()}) == 1


def group_fingers(cell, schematic, extracted):
    """Groups of extracted fingers, one for each schematic device, found by terminals, model and length."""
    by_terminals = {}
    for device in schematic:
        key = terminals(device)
        if key in by_terminals:
            raise SplitError(f"{cell}: {by_terminals[key].name} and {device.name} have the same terminals, "
                             "so their fingers cannot be told apart")
        by_terminals[key] = device
    fingers = {device.name: [] for device in schematic}
    for device in extracted:
        owner = by_terminals.get(terminals(device))
        if owner:
            fingers[owner.name].append(device)
        elif not is_dummy(device):
            raise SplitError(f"{cell}: extracted {device.name} ({device.drain} {device.gate} {device.source} "
                             f"{device.bulk} {device.model} l={device.l}) matches no schematic device")
    groups = []
    for device in schematic:
        found = fingers[device.name]
        if not found:
            raise SplitError(f"{cell}: no extracted device matches {device.name}")
        width = sum(finger.w * finger.mult for finger in found)
        if not math.isclose(width, device.w * device.mult, rel_tol=0.01):
            raise SplitError(f"{cell}: the fingers of {device.name} add up to w = {width:g}, not {device.w * device.mult:g}")
        groups.append(Group(cell, device.name, device.role, device.model, device.w * device.mult, device.l, tuple(found)))
    return groups


def subcircuit_block(text, cell):
    """(start, end) of a .subckt block in text, continuation lines joined beforehand."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SplitError(f"the netlist holds no subcircuit {cell}")
    return match.start(), match.end()


def source_name(group):
    return f"vos_{group.name.lower()}"


def rewrite(text, groups, extras=()):
    """The netlist with one source in series with the gates of each group's fingers, and the extra
    capacitors (cell, name, net, net), every value zero."""
    text = re.sub(r"\n\+", " ", text)
    for cell in sorted({group.cell for group in groups} | {extra[0] for extra in extras}):
        start, end = subcircuit_block(text, cell)
        lines = text[start:end].split("\n")
        nets = {word.lower() for line in lines if not line.lstrip().startswith("*")
                for word in line.split()[1:] if "=" not in word}
        gates = {}
        added = []
        for group in (group for group in groups if group.cell == cell):
            node = f"{group.fingers[0].gate}__os_{group.name.lower()}"
            for finger in group.fingers:
                gates[finger.name] = node
            added.append(f"{source_name(group)} {node} {group.fingers[0].gate} dc 0")
        for _, name, first, second in (extra for extra in extras if extra[0] == cell):
            for net in (first, second):
                if net.lower() not in nets:
                    raise SplitError(f"{cell} has no net {net} for {name}")
            added.append(f"{name} {first} {second} 0")
        done = set()
        for position, line in enumerate(lines):
            words = line.split()
            if words and words[0] in gates:
                words[2] = gates[words[0]]
                lines[position] = " ".join(words)
                done.add(words[0])
        if missing := sorted(set(gates) - done):
            raise SplitError(f"{cell} holds no device {', '.join(missing)}")
        lines[-1:-1] = added
        text = text[:start] + "\n".join(lines) + text[end:]
    return text


def subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt, and the top-level instance lines."""
    text = re.sub(r"\n\+", " ", text)
    blocks = {}
    top = []
    current = None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            blocks[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            (blocks[current][1] if current else top).append(words)
    return blocks, top


def instance_path(deck, cell):
    """Instance names from the top of a deck down to its one instance of cell, e.g. ['xdut', 'xpreamp']."""
    blocks, top = subcircuits(deck)
    paths = []

    def walk(instances, path):
        for words in instances:
            positional = [word for word in words if "=" not in word]
            name = positional[-1].lower()
            if name == cell:
                paths.append(path + [words[0].lower()])
            elif name in blocks and len(path) < 8:
                walk(blocks[name][1], path + [words[0].lower()])

    walk(top, [])
    if len(paths) != 1:
        raise SplitError(f"the deck holds {len(paths)} instances of {cell}, not one")
    return paths[0]


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise SplitError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def capacitances(lines):
    """{(net, net): farads} of the capacitors in subcircuit lines, both orders, nets in lower case."""
    found = {}
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise SplitError(f"capacitor {words[0]} has no value: {line.strip()}")
        first, second, value = words[1].lower(), words[2].lower(), spice_number(words[3])
        if first == second:
            continue
        for pair in ((first, second), (second, first)):
            found[pair] = found.get(pair, 0.0) + value
    return found


def net_capacitance(found, net):
    return sum(value for (first, _), value in found.items() if first == net.lower())


def node_capacitance(deck, netlist, parent, node):
    """Wiring capacitance of a node of the parent subcircuit, summed over the extracted cells on it."""
    blocks, _ = subcircuits(deck)
    cells, _ = subcircuits(netlist)
    if parent not in blocks:
        raise SplitError(f"the deck holds no subcircuit {parent}")
    total = 0.0
    reached = False
    for words in blocks[parent][1]:
        positional = [word for word in words[1:] if "=" not in word]
        cell, nets = positional[-1].lower(), positional[:-1]
        if cell not in cells:
            continue
        ports = cells[cell][0]
        found = capacitances(subcircuit_lines(netlist, cell))
        for port, net in zip(ports, nets):
            if net.lower() == node.lower():
                total += net_capacitance(found, port)
                reached = True
    if not reached:
        raise SplitError(f"no extracted cell of {parent} reaches {node}")
    return total


# bench
def search_limits(deck):
    """(range, last step) of the bench's search input at x in volts, from its VSTEP source."""
    joined = re.sub(r"\n\+", " ", deck)
    match = re.search(r"^vstep\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", joined, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SplitError("the bench has no VSTEP source for its search")
    values = [spice_number(word) for word in match[1].split()][1::2]
    steps = sorted({value for value in values if value > 0}, reverse=True)
    if len(steps) < 2:
        raise SplitError("the bench's VSTEP source holds no halving steps")
    return sum(steps), steps[-1]


def split_control(deck):
    """(netlist part, measuring lines) of a deck whose .control block runs once and then measures."""
    match = re.search(r"^\.control[ \t]*\n(.*?)^\.endc\b", deck, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SplitError("the bench has no .control block")
    lines = match[1].split("\n")
    runs = [position for position, line in enumerate(lines) if line.strip().lower() == "run"]
    if len(runs) != 1:
        raise SplitError(f"the bench's .control block runs {len(runs)} times, not once")
    if any(line.strip() and not line.strip().startswith("*") for line in lines[:runs[0]]):
        raise SplitError("the bench's .control block does more than run before it measures")
    return deck[:match.start()], lines[runs[0] + 1:]


def instance_names(group, path):
    """ngspice names of the series source and of each finger's transistor."""
    prefix = ".".join(path)
    source = f"v.{prefix}.{source_name(group)}"
    transistors = [f"m.{prefix}.{finger.name.lower()}.m{finger.model}" for finger in group.fingers]
    return source, transistors


def case_lines(case, targets, nominal):
    """(set, restore) control lines of one case. A threshold shift of +v is a source of -v in series
    with the gate, for nfets and pfets alike."""
    if case.kind == "nominal":
        return [], []
    try:
        target = targets[case.kind][case.subject]
    except KeyError:
        raise SplitError(f"no instance for {case.label}") from None
    if case.kind == "gate":
        return [f"alter {target} dc = {-case.value:.9g}"], [f"alter {target} dc = 0"]
    if case.kind == "threshold":
        return ([f"alter @{name}[delvto] = {nominal[name] + case.value:.12g}" for name in target],
                [f"alter @{name}[delvto] = {nominal[name]:.12g}" for name in target])
    if case.kind == "capacitance":
        return [f"alter {target} = {case.value:.9g}"], [f"alter {target} = 0"]
    raise SplitError(f"unknown case kind {case.kind}")


def cases_deck(netlist_part, measures, cases, targets, nominal):
    lines = [netlist_part.rstrip("\n"), ".control"]
    for position, case in enumerate(cases):
        set_lines, restore = case_lines(case, targets, nominal)
        lines += [f"echo case {position}"] + set_lines + ["run"] + measures + ["destroy all"] + restore
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_cases(text, count, source):
    """[{figure: value}] of each case of a log, in order."""
    parts = re.split(r"^case (\d+)\s*$", text, flags=re.MULTILINE)
    found = {}
    for number, segment in zip(parts[1::2], parts[2::2]):
        try:
            found[int(number)] = figures(segment, FIGURES, f"{source}, case {number}")
        except SimulationError as error:
            raise SplitError(str(error)) from None
    if sorted(found) != list(range(count)):
        raise SplitError(f"{source}: {len(found)} of {count} cases printed their figures")
    return [found[position] for position in range(count)]


def nominal_thresholds(netlist_part, names, folder):
    """{transistor: delvto} at the corner with no shift applied."""
    lines = [netlist_part.rstrip("\n"), ".control"] + [f"print @{name}[delvto]" for name in names]
    lines += ["quit", ".endc", ".end"]
    return read_thresholds(run("\n".join(lines) + "\n", folder, "thresholds", timeout=CASE_SECONDS), names)


def read_thresholds(text, names):
    found = {match[1].lower(): float(match[2])
             for match in re.finditer(r"^@(\S+)\[delvto\]\s*=\s*(\S+)", text, re.MULTILINE)}
    if missing := [name for name in names if name.lower() not in found]:
        raise SplitError(f"no threshold printed for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def measure(netlist_part, measures, cases, targets, nominal, folder, workers=WORKERS):
    """{case: figures} of every case, in decks of CASES_PER_DECK cases, workers at a time."""
    chunks = [cases[start:start + CASES_PER_DECK] for start in range(0, len(cases), CASES_PER_DECK)]

    def simulate(position):
        chunk = chunks[position]
        deck = cases_deck(netlist_part, measures, chunk, targets, nominal)
        text = run(deck, folder, f"cases_{position}", timeout=CASE_SECONDS * len(chunk))
        return read_cases(text, len(chunk), f"{folder}/cases_{position}.log")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        printed = list(pool.map(simulate, range(len(chunks))))
    return {case: values for chunk, chunk_values in zip(chunks, printed) for case, values in zip(chunk, chunk_values)}


# device alone
def monte_carlo_deck(header_text, model, w, l, count, vdd):
    """count instances of one size with mismatch on, each held at a fixed drain voltage and current by
    a gate servo, so the gate moves by the threshold shift as the device sees it."""
    text, done = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", header_text,
                         flags=re.MULTILINE)
    if done != 1:
        raise SplitError("the header does not switch the kit's mismatch off with .param MC_MM_SWITCH=0")
    current = 0.5e-6 * w / l
    middle = vdd / 2
    lines = [f"Threshold mismatch of {model} w={w} l={l}", text, f"vdd vdd 0 {vdd}"]
    for index in range(count):
        if model.startswith("sky130_fd_pr__nfet"):
            lines += [f"i{index} vdd d{index} {current:.6g}",
                      f"x{index} d{index} g{index} 0 0 {model} w={w} l={l}",
                      f"e{index} g{index} 0 vol = '{middle} + {middle}*tanh(20*(v(d{index}) - {middle}))'"]
        else:
            lines += [f"i{index} d{index} 0 {current:.6g}",
                      f"x{index} d{index} g{index} vdd vdd {model} w={w} l={l}",
                      f"e{index} g{index} 0 vol = '{middle} - {middle}*tanh(20*({middle} - v(d{index})))'"]
    lines += [".control", "op"]
    lines += [f"print v(g{index}) @m.x{index}.m{model}[delvto]" for index in range(count)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_monte_carlo(text, model, count):
    """(gate voltages, delvto) of each instance."""
    gates = {int(match[1]): float(match[2]) for match in re.finditer(r"^v\(g(\d+)\)\s*=\s*(\S+)", text, re.MULTILINE)}
    shifts = {int(match[1]): float(match[2])
              for match in re.finditer(rf"^@m\.x(\d+)\.m{model}\[delvto\]\s*=\s*(\S+)", text, re.MULTILINE)}
    if sorted(gates) != list(range(count)) or sorted(shifts) != list(range(count)):
        raise SplitError(f"the Monte Carlo run of {model} printed {len(gates)} gates and {len(shifts)} thresholds of {count}")
    return [gates[index] for index in range(count)], [shifts[index] for index in range(count)]


def monte_carlo_summary(model, w, l, gates, shifts):
    """Drawn sigma against the formula, and the gate shift per threshold shift (regression slope)."""
    drawn = statistics.stdev(shifts)
    formula = sigma_vth(model, w, l)
    mean = statistics.fmean(shifts)
    slope = (sum((shift - mean) * gate for shift, gate in zip(shifts, gates))
             / sum((shift - mean) ** 2 for shift in shifts))
    return {"model": model, "w_um": w, "l_um": l, "count": len(shifts), "sigma_formula_mv": formula * 1e3,
            "sigma_drawn_mv": drawn * 1e3, "ratio": drawn / formula, "gate_per_threshold": slope,
            "sigma_gate_mv": statistics.stdev(gates) * 1e3}


def monte_carlo(header, groups, folder, vdd, count=MONTE_CARLO_COUNT, workers=WORKERS):
    sizes = sorted({(finger.model, finger.w, finger.l) for group in groups for finger in group.fingers})
    header_text = Path(header).read_text()

    def simulate(size):
        model, w, l = size
        name = f"mc_{model.removeprefix('sky130_fd_pr__')}_w{w:g}_l{l:g}"
        text = run(monte_carlo_deck(header_text, model, w, l, count, vdd), folder, name, timeout=CASE_SECONDS)
        return monte_carlo_summary(model, w, l, *read_monte_carlo(text, model, count))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows = list(pool.map(simulate, sizes))
    for row in rows:
        if abs(row["ratio"] - 1) > MONTE_CARLO_TOLERANCE:
            raise SplitError(f"{row['model']} w={row['w_um']:g} l={row['l_um']:g} drew sigma "
                             f"{row['sigma_drawn_mv']:.3f} mV over {count} instances, against "
                             f"{row['sigma_formula_mv']:.3f} mV from the formula")
    return rows


# split
def sum_of_squares(values):
    return math.sqrt(sum(value * value for value in values))


def shares(values):
    total = sum(value * value for value in values)
    if total <= 0:
        raise SplitError("every contribution is zero")
    return [value * value / total for value in values]


def linearity(plus, minus, quantum):
    """Verdict on the responses to +v and -v, each as offset(+v) - offset(0) and offset(0) - offset(-v)."""
    if max(abs(plus), abs(minus)) <= 2 * quantum:
        return "below resolution"
    if abs(plus - minus) <= 2 * quantum + 0.1 * max(abs(plus), abs(minus)):
        return "linear"
    return "nonlinear"


def plan(groups, sigmas):
    cases = [Case("nominal", "", 0.0)]
    for group in groups:
        cases += [Case("gate", group.key, GATE_STEP), Case("gate", group.key, -GATE_STEP),
                  Case("threshold", group.key, sigmas[group.key]), Case("threshold", group.key, -sigmas[group.key])]
    extras = [name for _, name, _, _ in WIRING] + [tie_name(net, side) for net in TIE_NETS for side in TIE_INPUTS]
    cases += [Case("capacitance", name, EXTRA_FARAD) for name in extras]
    return cases


def tie_name(net, side):
    return f"cos_{net.lower()}_{side.lower()}"


def tie_extras():
    return tuple(("preamp", tie_name(net, side), net, side) for net in TIE_NETS for side in TIE_INPUTS)


def device_rows(groups, sigmas, results, quantum):
    nominal = results[Case("nominal", "", 0.0)]["offset_signed_mv"]
    rows = []
    for group in groups:
        sigma = sigmas[group.key]

        def offset(kind, value):
            return results[Case(kind, group.key, value)]["offset_signed_mv"]

        gate_plus = offset("gate", GATE_STEP) - nominal
        gate_minus = nominal - offset("gate", -GATE_STEP)
        sigma_plus = offset("threshold", sigma) - nominal
        sigma_minus = nominal - offset("threshold", -sigma)
        rows.append({"cell": group.cell, "device": group.name, "role": group.role,
                     "model": group.model.removeprefix("sky130_fd_pr__"), "w_um": group.w, "l_um": group.l,
                     "fingers": len(group.fingers), "sigma_vth_mv": sigma * 1e3,
                     "gate_plus_mv": gate_plus, "gate_minus_mv": gate_minus,
                     "offset_per_mv": (gate_plus + gate_minus) / (2 * GATE_STEP * 1e3),
                     "gate_linear": linearity(gate_plus, gate_minus, quantum),
                     "sigma_plus_mv": sigma_plus, "sigma_minus_mv": sigma_minus,
                     "sigma_linear": linearity(sigma_plus, sigma_minus, quantum),
                     "contribution_mv": (sigma_plus + sigma_minus) / 2})
    for row, share in zip(rows, shares([row["contribution_mv"] for row in rows])):
        row["share"] = share
    return rows


def capacitance_sensitivity(results, first, second):
    """Offset per fF of extra capacitance on the first extra against the second (mV/fF)."""
    first_offset = results[Case("capacitance", first, EXTRA_FARAD)]["offset_signed_mv"]
    second_offset = results[Case("capacitance", second, EXTRA_FARAD)]["offset_signed_mv"]
    return (first_offset - second_offset) / 2 / (EXTRA_FARAD * 1e15)


def line_rows(results, deck, netlist):
    nominal = results[Case("nominal", "", 0.0)]["offset_signed_mv"]
    preamp = capacitances(subcircuit_lines(netlist, "preamp"))
    rows = []

    (_, outp, outp_net, _), (_, outn, outn_net, _) = WIRING
    imbalance = (node_capacitance(deck, netlist, "comparator", outp_net)
                 - node_capacitance(deck, netlist, "comparator", outn_net)) * 1e15
    sensitivity = capacitance_sensitivity(results, outp, outn)
    rows.append({"line": f"output wiring, {outp_net} against {outn_net}", "sensitivity": sensitivity,
                 "unit": "mV/fF", "imbalance": imbalance, "offset_mv": sensitivity * imbalance})

    ties = 0.0
    for net in TIE_NETS:
        sensitivity = capacitance_sensitivity(results, tie_name(net, "INP"), tie_name(net, "INN"))
        imbalance = (preamp.get((net.lower(), "inp"), 0.0) - preamp.get((net.lower(), "inn"), 0.0)) * 1e15
        ties += sensitivity * imbalance
        rows.append({"line": f"tie control {net} into INP against INN", "sensitivity": sensitivity,
                     "unit": "mV/fF", "imbalance": imbalance, "offset_mv": sensitivity * imbalance})
    rows.append({"line": "offset ties' injected charge, coupling imbalance", "sensitivity": "", "unit": "",
                 "imbalance": "", "offset_mv": ties})
    rows.append({"line": "nominal systematic offset", "sensitivity": "", "unit": "", "imbalance": "",
                 "offset_mv": nominal})
    return rows


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"no table {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or list(reader.fieldnames) != list(columns):
            raise SplitError(f"{path} does not have the columns {', '.join(columns)}")
        rows = list(reader)
    if not rows:
        raise SplitError(f"{path} holds no rows")
    return rows


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise SplitError(f"{missing.args[0]} is not set; signoff runs this bench") from None


def measure_command(_):
    settings = environment()
    folder = Path(settings["dir"])
    header, netlist = settings["header"], settings["netlist"]
    check_kit(header)

    # devices and their fingers
    netlist_text = Path(netlist).read_text()
    groups = []
    for cell in SPLIT_CELLS:
        schematic = parse_devices(subcircuit(ROOT / "spice" / f"{cell}.spice", cell), f"spice/{cell}.spice")
        extracted = parse_devices(subcircuit_lines(netlist_text, cell), f"extracted {cell}")
        groups += group_fingers(cell, schematic, extracted)
    sigmas = {group.key: group_sigma(group.fingers) for group in groups}
    if len(sigmas) != len(groups):
        raise SplitError("a cell holds two devices of one name")

    # deck with the sources in place
    extras = WIRING + tie_extras()
    shifted = folder / "shifted.spice"
    shifted.write_text(rewrite(netlist_text, groups, extras))
    deck = bench_deck(BENCH, header, shifted, CELLS)
    netlist_part, measures = split_control(deck)
    search_range, last_step = search_limits(deck)
    targets = {"gate": {}, "threshold": {}, "capacitance": {}}
    for group in groups:
        source, transistors = instance_names(group, instance_path(deck, group.cell))
        targets["gate"][group.key] = source
        targets["threshold"][group.key] = transistors
    for cell, name, _, _ in extras:
        targets["capacitance"][name] = f"c.{'.'.join(instance_path(deck, cell))}.{name}"
    nominal = nominal_thresholds(netlist_part, [name for names in targets["threshold"].values() for name in names],
                                 folder)

    resolved = measure(netlist_part, measures, plan(groups, sigmas), targets, nominal, folder)
    monte = monte_carlo(header, groups, folder / "monte_carlo", float(settings["vdd"]))

    # results
    for case, values in resolved.items():
        if abs(values["u_trip"]) >= search_range - last_step:
            raise SplitError(f"{case.label}: the search ended at {values['u_trip'] * 1e3:.3f} mV, the edge of its range")
    alpha = resolved[Case("nominal", "", 0.0)]["alpha"]
    quantum = last_step * alpha * 1e3
    devices = device_rows(groups, sigmas, resolved, quantum)
    lines = line_rows(resolved, deck, netlist_text)
    write_csv(folder / "cases.csv", ("kind", "subject", "value", "offset_signed_mv", "alpha", "u_trip"),
              [{"kind": case.kind, "subject": case.subject, "value": case.value, **values} for case, values in resolved.items()])
    write_csv(folder / "devices.csv", DEVICE_COLUMNS, devices)
    write_csv(folder / "lines.csv", LINE_COLUMNS, lines)
    write_csv(folder / "monte_carlo.csv", MONTE_CARLO_COLUMNS, monte)
    write_csv(folder / "fingers.csv", FINGER_COLUMNS,
              [{"cell": group.cell, "device": group.name, "instance": name, "w_um": finger.w * finger.mult,
                "nominal_delvto": nominal[name]}
               for group in groups
               for finger, name in zip(group.fingers, targets["threshold"][group.key])])

    print(f"Offset split at {settings['corner']}, {len(groups)} devices, resolution {quantum * 1e3:.1f} uV at P - N")
    for row in sorted(devices, key=lambda row: -row["share"]):
        print(f"{row['cell']:7s} {row['device']:8s} sigma {row['sigma_vth_mv']:7.3f} mV  "
              f"{row['offset_per_mv']:+.4f} mV/mV ({row['gate_linear']})  "
              f"contribution {row['contribution_mv']:+.4f} mV ({row['sigma_linear']})  share {row['share']:.3f}")
    for row in lines:
        print(f"{row['line']}: {row['offset_mv']:+.4f} mV")
    for row in monte:
        print(f"Monte Carlo {row['model']} w={row['w_um']:g} l={row['l_um']:g}: sigma {row['sigma_drawn_mv']:.3f} mV "
              f"against {row['sigma_formula_mv']:.3f} mV, gate shift per threshold shift {row['gate_per_threshold']:.3f}")
    figures_out = {
        "offset_nominal_mv": resolved[Case("nominal", "", 0.0)]["offset_signed_mv"],
        "alpha": alpha,
        "offset_split_sigma_mv": sum_of_squares([row["contribution_mv"] for row in devices]),
        "output_wiring_mv": lines[0]["offset_mv"],
        "tie_charge_mv": lines[-2]["offset_mv"],
        "largest_share": max(row["share"] for row in devices),
        "monte_carlo_worst_deviation": max(abs(row["ratio"] - 1) for row in monte),
    }
    for name, value in figures_out.items():
        print(f"{name} = {value:.6g}")
    return 0


# report
def sample_runs(folder, corner):
    """{sample number: run folder} of a comparator run with mismatch samples at one corner."""
    runs = {}
    for log in Path(folder).glob("spec/comparator/*/run.log"):
        if match := re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", log.parent.name):
            runs[int(match[1])] = log.parent
    if len(runs) < 2:
        raise SplitError(f"{folder} holds {len(runs)} comparator samples at {corner}, fewer than two")
    return dict(sorted(runs.items()))


def sample_figures(runs):
    """{sample: {offset_signed_mv, alpha}} from each run's log."""
    found = {}
    for sample, folder in runs.items():
        log = folder / "run.log"
        try:
            found[sample] = figures(log.read_text(errors="replace"), ("offset_signed_mv", "alpha"), str(log))
        except SimulationError as error:
            raise SplitError(str(error)) from None
    return found


def draws_deck(folder, instances):
    """A sample's own deck, which draws the same mismatch, printing its thresholds instead of running."""
    folder = Path(folder).resolve()
    try:
        deck = (folder / "run.sp").read_text()
    except OSError as error:
        raise SplitError(f"cannot read the sample's deck: {error}") from None

    def absolute(match):
        path = match[2].strip("'\"")
        return match[1] + (path if os.path.isabs(path) else str(folder / path))

    deck = re.sub(r"^(\.include\s+)(\S+)", absolute, deck, flags=re.IGNORECASE | re.MULTILINE)
    start = re.search(r"^\.control\b", deck, re.IGNORECASE | re.MULTILINE)
    if not start:
        raise SplitError(f"{folder / 'run.sp'} has no .control block")
    lines = [deck[:start.start()].rstrip("\n"), ".control"] + [f"print @{name}[delvto]" for name in instances]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def predict(devices, fingers, nominal_offset, draws):
    """Offset at P - N that the split predicts for one sample's threshold draws (mV)."""
    slopes = {(row["cell"], row["device"]): number(row, "contribution_mv") / number(row, "sigma_vth_mv")
              for row in devices}
    shifted, widths = {}, {}
    for finger in fingers:
        key = (finger["cell"], finger["device"])
        if key not in slopes:
            raise SplitError(f"finger {finger['instance']} belongs to no device of the split")
        if finger["instance"] not in draws:
            raise SplitError(f"no draw for {finger['instance']}")
        width = number(finger, "w_um")
        shift = (draws[finger["instance"]] - number(finger, "nominal_delvto")) * 1e3
        shifted[key] = shifted.get(key, 0.0) + width * shift
        widths[key] = widths.get(key, 0.0) + width
    if missing := sorted(set(slopes) - set(widths)):
        raise SplitError(f"no fingers for {', '.join('.'.join(key) for key in missing)}")
    return nominal_offset + sum(slopes[key] * shifted[key] / widths[key] for key in slopes)


def sample_predictions(runs, devices, fingers, nominal_offset, workdir, workers=WORKERS):
    instances = [finger["instance"] for finger in fingers]

    def simulate(item):
        sample, folder = item
        text = run(draws_deck(folder, instances), workdir, f"draws_{sample}", timeout=CASE_SECONDS)
        return sample, predict(devices, fingers, nominal_offset, read_thresholds(text, instances))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(simulate, runs.items()))


def correlation(first, second):
    first_mean, second_mean = statistics.fmean(first), statistics.fmean(second)
    covariance = sum((a - first_mean) * (b - second_mean) for a, b in zip(first, second))
    spread = math.sqrt(sum((a - first_mean) ** 2 for a in first) * sum((b - second_mean) ** 2 for b in second))
    if spread == 0:
        raise SplitError("no spread to correlate")
    return covariance / spread


def number(row, key):
    try:
        return float(row[key])
    except (KeyError, ValueError):
        raise SplitError(f"{key} of {row.get('device') or row.get('line') or row} is not a number: {row.get(key)!r}") from None


def corner_report(corner, split, samples, workdir):
    """Markdown of one corner, and its sigmas: split, samples as simulated, samples as predicted."""
    folder = Path(split) / "spec" / "offset_split" / corner
    devices = read_csv(folder / "devices.csv", DEVICE_COLUMNS)
    lines = read_csv(folder / "lines.csv", LINE_COLUMNS)
    monte = read_csv(folder / "monte_carlo.csv", MONTE_CARLO_COLUMNS)
    fingers = read_csv(folder / "fingers.csv", FINGER_COLUMNS)
    nominal = [row for row in lines if row["line"] == "nominal systematic offset"]
    if len(nominal) != 1:
        raise SplitError(f"{folder / 'lines.csv'} has no nominal offset")
    nominal_offset = number(nominal[0], "offset_mv")
    runs = sample_runs(samples, corner)
    simulated = sample_figures(runs)
    predicted = sample_predictions(runs, devices, fingers, nominal_offset, Path(workdir) / corner)

    offsets = [simulated[sample]["offset_signed_mv"] for sample in runs]
    guesses = [predicted[sample] for sample in runs]
    sigmas = {"split": sum_of_squares([number(row, "contribution_mv") for row in devices]),
              "samples": statistics.stdev(offsets), "predicted": statistics.stdev(guesses)}
    residual = math.sqrt(statistics.fmean([(a - b) ** 2 for a, b in zip(offsets, guesses)]))

    text = [f"## {corner}", "",
            "| device | role | model | W (µm) | L (µm) | fingers | σ(Vth) (mV) | offset per mV (±2 mV) "
            "| contribution at P − N (mV, ±σ) | share |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for row in sorted(devices, key=lambda row: -number(row, "share")):
        text.append(f"| {row['cell']} {row['device']} | {row['role']} | {row['model']} | {number(row, 'w_um'):g} "
                    f"| {number(row, 'l_um'):g} | {row['fingers']} | {number(row, 'sigma_vth_mv'):.2f} "
                    f"| {number(row, 'offset_per_mv'):+.4f} ({row['gate_linear']}) "
                    f"| {number(row, 'contribution_mv'):+.4f} ({row['sigma_linear']}) | {100 * number(row, 'share'):.1f} % |")
    text += ["", "| line | sensitivity | imbalance (fF) | offset at P − N (mV) |", "|---|---|---|---|"]
    for row in lines:
        sensitivity = f"{number(row, 'sensitivity'):+.4f} {row['unit']}" if row["sensitivity"] else ""
        imbalance = f"{number(row, 'imbalance'):+.4f}" if row["imbalance"] else ""
        text.append(f"| {row['line']} | {sensitivity} | {imbalance} | {number(row, 'offset_mv'):+.4f} |")
    text += ["", "| one size alone | σ from the formula (mV) | σ drawn (mV) | gate shift per threshold shift |",
             "|---|---|---|---|"]
    for row in monte:
        text.append(f"| {row['model']} {number(row, 'w_um'):g}/{number(row, 'l_um'):g} ({row['count']} instances) "
                    f"| {number(row, 'sigma_formula_mv'):.3f} | {number(row, 'sigma_drawn_mv'):.3f} "
                    f"| {number(row, 'gate_per_threshold'):.3f} |")
    text += ["", "| sample | simulated offset (mV) | predicted from the split (mV) |", "|---|---|---|"]
    text += [f"| {sample} | {simulated[sample]['offset_signed_mv']:+.4f} | {predicted[sample]:+.4f} |" for sample in runs]
    text += ["", "| σ of the residual offset at P − N | mV |", "|---|---|",
             f"| sum in squares of the devices | {sigmas['split']:.3f} |",
             f"| {len(offsets)} mismatch samples, simulated (mean {statistics.fmean(offsets):+.3f} mV, alpha "
             f"{statistics.fmean(simulated[sample]['alpha'] for sample in runs):.3f}) | {sigmas['samples']:.3f} |",
             f"| the same samples predicted from their draws (correlation {correlation(offsets, guesses):.3f}, "
             f"rms difference {residual:.3f} mV) | {sigmas['predicted']:.3f} |", ""]
    return "\n".join(text), sigmas


def report_command(args):
    if not (len(args.corner) == len(args.split) == len(args.samples)):
        raise SplitError("give one --split and one --samples for each --corner")
    parts = [f"# Offset split of the comparator", "",
             f"From the extracted preamp and latch, `{args.command}` on {args.source}.", ""]
    for corner, split, samples in zip(args.corner, args.split, args.samples):
        text, sigmas = corner_report(corner, split, samples, Path(args.out).parent / "draws")
        parts.append(text)
        print(f"{corner}: sum in squares {sigmas['split']:.3f} mV, samples {sigmas['samples']:.3f} mV, "
              f"the same samples predicted {sigmas['predicted']:.3f} mV")
    Path(args.out).write_text("\n".join(parts))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset split of the comparator")
    commands = parser.add_subparsers(dest="action", required=True)
    commands.add_parser("measure", help="the split at signoff's corner, run by signoff as a command bench"
                        ).set_defaults(handler=measure_command)
    report = commands.add_parser("report", help="tables of the split beside the mismatch samples")
    report.add_argument("--corner", action="append", required=True)
    report.add_argument("--split", action="append", required=True, help="signoff --out folder of the split")
    report.add_argument("--samples", action="append", required=True, help="signoff --out folder of the samples")
    report.add_argument("--source", required=True, help="the commit that made the runs")
    report.add_argument("--command", default="make offset-split")
    report.add_argument("--out", required=True)
    report.set_defaults(handler=report_command)
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (SplitError, SimulationError) as error:
        print(f"offset split: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
