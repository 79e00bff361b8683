"""Nominal R, C1 and C2 of the loop filter, read from its netlist."""

import pathlib
import re

NETLIST = pathlib.Path(__file__).resolve().parent.parent / "blocks" / "loop_filter.spice"
NAMES = ("r", "c1", "c2")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class FilterError(ValueError):
    pass


def spice_number(text):
    """A SPICE value such as 4.5k or 30p, in SI units."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?",
                         text.strip().lower())
    if not match:
        raise FilterError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read(path=NETLIST):
    """dict(r=..., c1=..., c2=...) from the defaults on the loop_filter subcircuit's line."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FilterError(f"{path}: {error}") from None

    # the .subckt line with its continuation lines
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines)
             if re.match(r"\s*\.subckt\s+loop_filter\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise FilterError(f"{path}: {len(start)} loop_filter subcircuits, expected one")
    header = lines[start[0]]
    for line in lines[start[0] + 1:]:
        if not line.startswith("+"):
            break
        header += " " + line[1:]

    found = {}
    for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", header):
        if name.lower() in found:
            raise FilterError(f"{path}: parameter {name} is given twice")
        found[name.lower()] = value
    values = {}
    for name in NAMES:
        if name not in found:
            raise FilterError(f"{path}: the loop_filter line has no default for {name}")
        values[name] = spice_number(found[name])
        if not values[name] > 0:
            raise FilterError(f"{path}: {name} = {found[name]} is not positive")
    return values
