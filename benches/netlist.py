"""Subcircuit ports and nodes of our own SPICE files, and .ic lines from a run's final state."""

import pathlib
import re

# element letter and how many node fields follow the name
NODE_COUNT = {"n": 4, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4}
RAILS = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _fields(line):
    return [field for field in line.split() if "=" not in field]


def subcircuit(text, name):
    """Ports and body lines of subcircuit name in text."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            if ports is not None:
                raise NetlistError(f"subcircuit {name} is defined twice")
            ports, inside = _fields(line)[2:], True
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return ports, body


def instances(body):
    """(name, nets, subcircuit) of each X line."""
    found = []
    for line in body:
        if line[0].lower() != "x":
            continue
        fields = _fields(line)
        if len(fields) < 3:
            raise NetlistError(f"instance with no nets: {line!r}")
        found.append((fields[0], fields[1:-1], fields[-1]))
    return found


def nodes(body):
    """Every node named in the element lines of a subcircuit body."""
    found = []
    for line in body:
        if line.startswith("."):
            continue
        letter = line[0].lower()
        fields = _fields(line)
        if letter == "x":
            names = fields[1:-1]
        elif letter in NODE_COUNT:
            names = fields[1:1 + NODE_COUNT[letter]]
            if len(names) < NODE_COUNT[letter]:
                raise NetlistError(f"too few nodes: {line!r}")
        else:
            raise NetlistError(f"element kind {line[0]!r} is not read here: {line!r}")
        found += [name for name in names if name not in found]
    return found


def state_nodes(top_text, top, members, block_text, path, leave=()):
    """Node names, as ngspice spells them under path, of the named instances of top.

    Internal nodes come as path.instance.node and nets of top as path.net. Ports of
    top (supplies and pins driven from outside) and the nets in leave are left out.
    """
    ports, body = subcircuit(top_text, top)
    placed = {name.lower(): (nets, kind) for name, nets, kind in instances(body)}
    names = []
    for member in members:
        if member.lower() not in placed:
            raise NetlistError(f"{top} has no instance {member}")
        nets, kind = placed[member.lower()]
        inner_ports, inner_body = subcircuit(block_text(kind), kind)
        if len(inner_ports) != len(nets):
            raise NetlistError(f"{member} has {len(nets)} nets, {kind} has {len(inner_ports)} ports")
        outside = dict(zip(inner_ports, nets))
        for node in inner_ports + nodes(inner_body):
            if node in outside:
                net = outside[node]
                if net in ports or net in leave or net.lower() in RAILS:
                    continue
                name = f"{path}.{net}"
            elif node.lower() in RAILS:
                continue
            else:
                name = f"{path}.{member}.{node}"
            if name not in names:
                names.append(name)
    return names


def block_reader(folder):
    """Text of blocks/NAME.spice, for state_nodes."""
    folder = pathlib.Path(folder)

    def read(kind):
        path = folder / f"{kind}.spice"
        if not path.exists():
            raise NetlistError(f"{path} is missing")
        return path.read_text()
    return read


FINAL = re.compile(r"^v\(([^)\s]+)\)\[last\]\s*=\s*(\S+)\s*$", re.MULTILINE)


def final_print(names, per_line=8):
    """Control lines that print each node's value at the last time point."""
    lines = ["let last = length(time) - 1"]
    for index in range(0, len(names), per_line):
        lines.append("print " + " ".join(f"v({name})[last]" for name in names[index:index + per_line]))
    return lines


def final_state(log_text, names):
    """Values printed by final_print, read back from the run's log."""
    found = {}
    for name, value in FINAL.findall(log_text):
        try:
            found[name.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"unreadable final value of {name}: {value!r}") from error
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise NetlistError(f"no final value for {len(missing)} nodes, first {missing[0]}")
    state = {name: found[name.lower()] for name in names}
    bad = [name for name, value in state.items() if value != value or abs(value) > 10]
    if bad:
        raise NetlistError(f"final value of {bad[0]} is {state[bad[0]]}")
    return state


def ic_lines(state, per_line=6):
    if not state:
        raise NetlistError("no state to start from")
    items = [f"v({name})={value:.9g}" for name, value in state.items()]
    return [".ic " + " ".join(items[index:index + per_line])
            for index in range(0, len(items), per_line)]
