"""Threshold mismatch written into SPICE subcircuits, one draw for every FinFET."""

import hashlib
import math
import re

import numpy as np


class MismatchError(ValueError):
    pass


NFIN = re.compile(r"^nfin\s*=\s*(\S+)$", re.IGNORECASE)
COMMENT = re.compile(r"\s[$;]")


def sigma(vt_sigma, nfin):
    """One-sigma threshold offset of a device with nfin fins."""
    if not (vt_sigma >= 0 and math.isfinite(vt_sigma)):
        raise MismatchError(f"vt_sigma must be finite and not negative, got {vt_sigma}")
    if nfin < 1:
        raise MismatchError(f"nfin must be at least 1, got {nfin}")
    return vt_sigma / math.sqrt(nfin)


def draw(seed, path, vt_sigma, nfin):
    """The threshold offset of the device at path for this seed.

    Each device gets its own generator, keyed by the seed and a hash of its
    hierarchical name, so a draw does not depend on the order of the netlist
    or on which other blocks are in the deck.
    """
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MismatchError(f"seed must be a whole number, got {seed!r}")
    digest = hashlib.sha256(path.lower().encode()).digest()
    words = [int.from_bytes(digest[index:index + 4], "little") for index in range(0, 16, 4)]
    generator = np.random.default_rng([int(seed)] + words)
    return float(generator.normal(0.0, sigma(vt_sigma, nfin)))


def logical_lines(text):
    """Netlist lines with '+' continuations joined to the line they continue."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise MismatchError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subcircuits(text):
    """Each subcircuit's name with its .subckt line and body lines."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"subcircuit {words[1]} is defined inside {current}")
            if len(words) < 2:
                raise MismatchError("a .subckt line has no name")
            current = words[1].lower()
            if current in found:
                raise MismatchError(f"subcircuit {current} is defined twice")
            found[current] = (line, [])
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current} has no .ends")
    return found


def _split_comment(line):
    found = COMMENT.search(line)
    if found is None:
        return line, ""
    return line[:found.start()], line[found.start():]


def fins(line):
    """Fin count of one FinFET instance line; anything unreadable raises."""
    body, _ = _split_comment(line)
    words = body.split()
    if len(words) < 6:
        raise MismatchError(f"not a FinFET instance line: {line.strip()!r}")
    params = words[6:]
    if any(word.lower().startswith("delvtrand") for word in params):
        raise MismatchError(f"{words[0]} already carries delvtrand")
    if any(re.match(r"^m\s*=", word, re.IGNORECASE) for word in params):
        raise MismatchError(f"{words[0]} has m=, so one draw would stand for several devices")
    counts = [NFIN.match(word) for word in params]
    counts = [match.group(1) for match in counts if match]
    if len(counts) != 1:
        raise MismatchError(f"{words[0]}: expected one nfin=, found {len(counts)}")
    try:
        nfin = int(counts[0])
    except ValueError as error:
        raise MismatchError(f"{words[0]}: nfin={counts[0]} is not a whole number") from error
    if nfin < 1:
        raise MismatchError(f"{words[0]}: nfin={nfin}")
    return nfin


def _called(line):
    body, _ = _split_comment(line)
    words = [word for word in body.split()[1:] if "=" not in word]
    if not words:
        raise MismatchError(f"subcircuit instance without a subcircuit: {line.strip()!r}")
    return words[-1].lower()


def apply(text, instances, seed, vt_sigma):
    """Copies of the instanced subcircuits with a threshold offset on every FinFET.

    instances maps the deck's instance names to their subcircuits, for example
    {"xpump": "pump"}. Every instance, and every subcircuit instance inside it,
    gets a copy of its own, so every physical FinFET gets its own draw. Returns
    the copies as netlist text and the subcircuit name each deck instance must use.
    """
    copies, names, _ = drawn(text, instances, seed, vt_sigma, passive_ok=True)
    return copies, names


def drawn(text, instances, seed, vt_sigma, passive_ok=False):
    """apply(), with the fin count and offset of every FinFET by its hierarchical path.

    Paths read as xprescaler.xm2.nsp. Unless passive_ok, an instance that holds no
    FinFET raises, since its copy would carry no mismatch at all. The spur bench
    copies the loop filter with the rest, so apply() lets it through.
    """
    library = subcircuits(text)
    written = []
    names = {}
    devices = {}
    for instance, block in instances.items():
        before = len(devices)
        names[instance] = _copy(library, block.lower(), instance.lower(), seed, vt_sigma,
                                written, 0, devices)
        if len(devices) == before and not passive_ok:
            raise MismatchError(f"{instance} ({block}) holds no FinFET")
    return "\n".join(written) + "\n", names, devices


def pair_offsets(devices, pairs):
    """Threshold offset of each pair, first device less second, keyed by the pair's path.

    pairs lists (path, first, second), for example ("xprescaler.xm1", "nsp", "nsn").
    """
    found = {}
    for path, first, second in pairs:
        names = [f"{path}.{device}".lower() for device in (first, second)]
        missing = [name for name in names if name not in devices]
        if missing:
            raise MismatchError(f"no draw for {', '.join(missing)}")
        found[f"{path}.{first}/{second}".lower()] = devices[names[0]][1] - devices[names[1]][1]
    return found


def _copy(library, block, path, seed, vt_sigma, written, depth, devices):
    if block not in library:
        raise MismatchError(f"subcircuit {block} is not in the netlist")
    if depth > 20:
        raise MismatchError(f"subcircuit {block} nests too deeply")
    header, body = library[block]
    name = f"{block}__{re.sub(r'[^a-z0-9_]', '_', path)}__seed{seed}"
    words = header.split()
    lines = [" ".join([words[0], name] + words[2:])]
    for line in body:
        first = line.lstrip()[:1].lower()
        if first == "n":
            nfin = fins(line)
            device = line.split()[0].lower()
            offset = draw(seed, f"{path}.{device}", vt_sigma, nfin)
            devices[f"{path}.{device}"] = (nfin, offset)
            code, comment = _split_comment(line)
            lines.append(f"{code.rstrip()} delvtrand={offset:.6e}{comment}")
        elif first == "x":
            code, comment = _split_comment(line)
            words = code.split()
            child = _called(line)
            inner = _copy(library, child, f"{path}.{words[0].lower()}", seed, vt_sigma,
                          written, depth + 1, devices)
            position = max(index for index, word in enumerate(words) if word.lower() == child)
            words[position] = inner
            lines.append(" ".join(words) + comment)
        else:
            lines.append(line)
    lines.append(f".ends {name}")
    written.append("\n".join(lines))
    return name


def offsets(text):
    """Device name and delvtrand of every FinFET line that carries one."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
        match = re.search(r"\bdelvtrand=(\S+)", line, re.IGNORECASE)
        if match and words and words[0][:1].lower() == "n":
            found[f"{current}.{words[0].lower()}"] = float(match.group(1))
    return found


def replace(text, instances, seed, vt_sigma):
    """The netlist with each named block swapped for its mismatched copy, under its own name.

    Only for a design in which each of these blocks is instanced once, such as
    a deck that includes the cells and instances them by their own names.
    """
    copies, names = apply(text, instances, seed, vt_sigma)
    for block in instances.values():
        pattern = rf"^\s*\.subckt\s+{re.escape(block)}\s.*?^\s*\.ends\b[^\n]*\n?"
        text, count = re.subn(pattern, "", text, flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if count != 1:
            raise MismatchError(f"subcircuit {block} is defined {count} times")
    for instance, block in instances.items():
        copies = re.sub(rf"^(\s*\.(subckt|ends)\s+){re.escape(names[instance])}\b",
                        rf"\g<1>{block}", copies, flags=re.IGNORECASE | re.MULTILINE)
    return text.rstrip("\n") + "\n\n" + copies
