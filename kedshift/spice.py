"""ngspice runs for the model: decks built on signoff's header and netlist, and their printed figures."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][\w().]*)\s*=\s*(\S+)\s*$")
MIM = "sky130_fd_pr__cap_mim_m3_1"

# ngspice's own words for a failed run; bench echoes such as "level 1 error 0.02" are not among them
ERRORS = re.compile(r"^.*(^\s*error\b|error:|timestep too small|simulation\(s\) aborted|"
                    r"could not find|no such vector|measure.*failed).*$",
                    re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


def resolve(name, including):
    for base in (including.parent, ROOT):
        candidate = (base / name).resolve()
        if candidate.is_file():
            return candidate
    raise SimulationError(f"{including}: cannot find the included file {name}")


def inline(path, cells, seen=()):
    """Text of a deck or include file with every include inlined, except the schematics
    of the cells that the netlist already holds (spice/CELL.spice)."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    dropped = {(ROOT / "spice" / f"{cell}.spice").resolve() for cell in cells}
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        included = resolve(match[1].strip("'\""), path)
        if included not in dropped:
            lines.append(inline(included, cells, seen + (path,)))
    return "\n".join(lines)


def bench_deck(bench, header, netlist, cells):
    """A bench deck as signoff would run it: its title, the corner's header and the cells."""
    body = inline(ROOT / bench, cells).split("\n")
    title, rest = body[0], body[1:]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + rest) + "\n"


def run(deck_text, folder, name, timeout=900):
    """Runs one deck in its own folder and returns its log. Any ngspice error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran past {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    text = log.read_text()
    failed = ERRORS.search(text)
    if result.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit status {result.returncode}"
        raise SimulationError(f"{deck}: {reason} (see {log})")
    return text


def figures(text, names, source):
    """{name: value} of each wanted 'name = number' line, the last one printed."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise SimulationError(f"{source}: {match[1]} is not a number: {match[2]}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return found


def mismatch_header(header, seed, path):
    """signoff's corner header with the kit's mismatch switched on and the given seed,
    written to path, as signoff writes it for a mismatch sample."""
    text = Path(header).read_text()
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.IGNORECASE | re.MULTILINE)
    seeds = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.IGNORECASE | re.MULTILINE)
    if len(switch.findall(text)) != 1 or len(seeds.findall(text)) != 1:
        raise SimulationError(f"{header}: no single MC_MM_SWITCH=0 and seed line to turn into a mismatch sample")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    text = seeds.sub(f".option seed={int(seed)}", text)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def subcircuit(netlist, name):
    """Lines of one .subckt of a netlist file, with continuation lines joined."""
    return subcircuit_lines(Path(netlist).read_text(), name, netlist)


def subcircuit_lines(text, name, source="netlist"):
    """Lines of one .subckt of a netlist's text, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", joined, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"{source}: no subcircuit {name}")
    return match[0].split("\n")


def mims(lines):
    """(name, top, bottom, w, l) of each MIM instance, dummies with both plates on one net left out."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("X") or words[3].lower() != MIM:
            continue
        sizes = dict(re.findall(r"\b(w|l)\s*=\s*([0-9.eE+-]+)", line, re.IGNORECASE))
        sizes = {key.lower(): value for key, value in sizes.items()}
        if set(sizes) != {"w", "l"}:
            raise SimulationError(f"MIM {words[0]} has no w and l: {line.strip()}")
        if words[1] == words[2]:
            continue
        found.append((words[0], words[1], words[2], float(sizes["w"]), float(sizes["l"])))
    return found
