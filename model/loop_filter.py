"""Nominal R, C1 and C2 of the loop filter and the sampler's Cs, read from their netlists."""

import pathlib
import re

BLOCKS = pathlib.Path(__file__).resolve().parent.parent / "blocks"
NETLIST = BLOCKS / "loop_filter.spice"
SAMPLER = BLOCKS / "sampler.spice"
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


def defaults(path, block, names):
    """The positive defaults of names on the .subckt line of block in path."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FilterError(f"{path}: {error}") from None

    # the .subckt line with its continuation lines
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines)
             if re.match(rf"\s*\.subckt\s+{block}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise FilterError(f"{path}: {len(start)} {block} subcircuits, expected one")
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
    for name in names:
        if name not in found:
            raise FilterError(f"{path}: the {block} line has no default for {name}")
        values[name] = spice_number(found[name])
        if not values[name] > 0:
            raise FilterError(f"{path}: {name} = {found[name]} is not positive")
    return values


def read(path=NETLIST, sampler=SAMPLER):
    """dict(r=..., c1=..., c2=..., cs=...) from the filter's and the sampler's defaults.

    c2 is the filter's C2 plus the sampler's hold capacitor Cs, the capacitance that the
    loop sees while the switch is closed; cs is the hold capacitor alone.
    """
    values = defaults(path, "loop_filter", NAMES)
    cs = defaults(sampler, "sampler", ("cs",))["cs"]
    return dict(values, c2=values["c2"] + cs, cs=cs)
