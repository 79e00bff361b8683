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



# gate loads of left-out blocks

SUPPLIES = ("vdd", "vss")


def _rail(net):
    """vdd or vss for a supply net, None for any other."""
    if net.lower() in RAILS or net.lower() == "vss":
        return "vss"
    return "vdd" if net.lower() == "vdd" else None


def _saturating_rail(model):
    """The rail that keeps a device's drain in saturation: vdd for NMOS, vss for PMOS."""
    model = model.lower()
    if "nmos" in model:
        return "vdd"
    if "pmos" in model:
        return "vss"
    raise NetlistError(f"device model {model!r} is neither NMOS nor PMOS")


def _rest(line, count):
    """The fields of an element line after its name and count nodes."""
    return line.split()[1 + count:]


def _source_network(body, device, source, refused, prefix):
    """Elements behind a loaded device's source, renamed under prefix, down to the rails.

    Resistors, capacitors and FinFETs are followed, a FinFET's gate on a rail or on a net
    of the walk (a diode). Anything else on the way (an instance, a gate on a net that the
    copy would not drive, a path back to the loaded net or the drain) stops the walk with
    an error, so that a change in the block is seen rather than half copied.
    """
    lines, taken, frontier, seen, gates = [], {device}, [source], {source}, {}
    while frontier:
        net = frontier.pop()
        for line in body:
            if line.startswith("."):
                continue
            fields = _fields(line)
            element = fields[0]
            letter = element[0].lower()
            if element in taken:
                continue
            if letter == "x":
                if net in fields[1:-1]:
                    raise NetlistError(f"{prefix}: instance {element} sits on {net}")
                continue
            if letter not in NODE_COUNT:
                raise NetlistError(f"element kind {element[0]!r} is not read here: {line!r}")
            nodes = fields[1:1 + NODE_COUNT[letter]]
            if net not in nodes:
                continue
            if letter == "n":
                drain, gate, other, bulk = nodes
                if net not in (drain, other) or _rail(bulk) is None:
                    raise NetlistError(f"{prefix}: {element} behind the source needs its "
                                       f"bulk on a rail and its channel on {net}")
                if _rail(gate) is None:
                    gates[gate] = element
                channel = [drain, other]
            elif letter in "rc":
                channel = nodes
            else:
                raise NetlistError(f"{prefix}: {element} behind the source is not read here")
            for node in channel:
                if node in refused:
                    raise NetlistError(f"{prefix}: {element} connects the source to {node}")
                if _rail(node) is None and node not in seen:
                    seen.add(node)
                    frontier.append(node)
            taken.add(element)
            mapped = [_rail(node) or f"{prefix}_{node}" for node in nodes]
            lines.append(" ".join([f"{element[0]}{prefix}_{element}", *mapped,
                                   *_rest(line, len(nodes))]))
    undriven = [gate for gate in gates if gate not in seen]
    if undriven:
        raise NetlistError(f"{prefix}: {gates[undriven[0]]} behind the source has its gate on "
                           f"{undriven[0]}, which the copy does not drive")
    return lines


def _supplies_match(inner_ports, nets, where):
    for name, outer in zip(inner_ports, nets):
        if name.lower() in SUPPLIES and _rail(name) != _rail(outer):
            raise NetlistError(f"{where}: supply port {name} is on {outer}")


def _block_loads(kind, port, net, read, path):
    """Load lines for net as block kind sees it on port, with inner instances followed."""
    _, body = subcircuit(read(kind), kind)
    lines = []
    for line in body:
        if line.startswith("."):
            continue
        fields = _fields(line)
        element = fields[0]
        letter = element[0].lower()
        prefix = f"load_{path}_{element}"
        if letter == "x":
            nets, inner = fields[1:-1], fields[-1]
            if port not in nets:
                continue
            inner_ports, _ = subcircuit(read(inner), inner)
            if len(inner_ports) != len(nets):
                raise NetlistError(f"{path}.{element} has {len(nets)} nets, {inner} has "
                                   f"{len(inner_ports)} ports")
            _supplies_match(inner_ports, nets, f"{path}.{element}")
            for name, outer in zip(inner_ports, nets):
                if outer == port:
                    lines += _block_loads(inner, name, net, read, f"{path}_{element}")
            continue
        if letter not in NODE_COUNT:
            raise NetlistError(f"element kind {element[0]!r} is not read here: {line!r}")
        nodes = fields[1:1 + NODE_COUNT[letter]]
        if port not in nodes:
            continue
        if letter == "c":
            other = nodes[1] if nodes[0] == port else nodes[0]
            if _rail(other) is None:
                raise NetlistError(f"{path}: {element} couples {port} to {other}, not to a rail")
            lines.append(" ".join([f"C{prefix}", net, _rail(other), *_rest(line, 2)]))
            continue
        if letter != "n" or nodes[1] != port or port in (nodes[0], nodes[2], nodes[3]):
            raise NetlistError(f"{path}: {element} takes {port} other than on its gate")
        drain, _, source, bulk = nodes
        model = _rest(line, 4)
        if _rail(bulk) is None:
            raise NetlistError(f"{path}: {element} has its bulk on {bulk}, not on a rail")
        end = _rail(source)
        if end is None:
            end = f"{prefix}_{source}"
            lines += _source_network(body, element, source, {port, drain}, prefix)
        lines.append(" ".join([f"N{prefix}", _saturating_rail(model[0]), net, end,
                               _rail(bulk), *model]))
    return lines


def gate_loads(top_text, top, kept, read, leave=()):
    """Element lines by which the left-out instances of top load the kept ones' nets.

    Each FinFET with its gate on such a net is copied with its drain on the rail that
    keeps it saturated, its bulk where it was and its source network down to the rails,
    and each capacitor from the net to a rail is copied as it is. Returns the lines and,
    for each loaded net, the names of the elements found.
    """
    ports, body = subcircuit(top_text, top)
    placed = instances(body)
    names = {name.lower() for name, _, _ in placed}
    missing = [member for member in kept if member.lower() not in names]
    if missing:
        raise NetlistError(f"{top} has no instance {missing[0]}")
    kept = {member.lower() for member in kept}
    shared = set()
    for name, nets, _ in placed:
        if name.lower() in kept:
            shared.update(nets)
    shared = {net for net in shared
              if net not in ports and net not in leave and _rail(net) is None}

    lines, found = [], {}
    for name, nets, kind in placed:
        if name.lower() in kept:
            continue
        inner_ports, _ = subcircuit(read(kind), kind)
        if len(inner_ports) != len(nets):
            raise NetlistError(f"{name} has {len(nets)} nets, {kind} has {len(inner_ports)} ports")
        _supplies_match(inner_ports, nets, name)
        for port, net in zip(inner_ports, nets):
            if net in shared:
                added = _block_loads(kind, port, net, read, name)
                lines += added
                found.setdefault(net, []).extend(line.split()[0] for line in added)
    return lines, found

