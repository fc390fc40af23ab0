"""Figures that an ngspice deck printed as 'name = number' lines in its log."""

import re
from pathlib import Path


class BenchLogError(Exception):
    pass


def printed(path):
    """(name as printed, text) of each 'name = value' line of a log, in order."""
    for line in Path(path).read_text(errors="replace").split("\n"):
        if match := re.match(r"\s*(\w+)\s*=\s*(\S+)", line):
            yield match[1], match[2]


def read_figures(path, names):
    """{name: value} for each of names, the last value printed under it. Names match without case."""
    path = Path(path)
    if not path.is_file():
        raise BenchLogError(f"no log {path}")
    wanted = {name.lower() for name in names}
    found = {}
    for name, text in printed(path):
        if name.lower() in wanted:
            try:
                found[name.lower()] = float(text)
            except ValueError:
                raise BenchLogError(f"{path}: {name} is not a number: {text}") from None
    if missing := [name for name in names if name.lower() not in found]:
        raise BenchLogError(f"{path}: no value for {', '.join(missing)}")
    return found
