#!/usr/bin/env python3
"""The modulator's N[k] from its RTL in Icarus, and the divider bench's 32 cycles picked from it."""

import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODULATOR = ROOT / "rtl" / "modulator.sv"
TESTBENCH = ROOT / "tb" / "frac_sequence_tb.sv"
TOP = "frac_sequence_tb"
TIMEOUT = 120
FRACTION = 1 << 24
CYCLES = 1 << 15
DEPTH = 157


class SequenceError(RuntimeError):
    pass


def spread_bottom(n, depth=DEPTH):
    """The word at the triangle's deepest point on the integer channel n."""
    word = n * FRACTION
    step = (word * depth) >> 27
    return word - 4096 * step


# Four windows of three runs, joined where N changes. N = 20 at the deepest accepted spread
# reaches 16 only between repeats (19 19 23 16 23 19 19), so its window is five cycles long.
BOTTOM = spread_bottom(20, 163)
SEGMENTS = [
    ("N = 20 at full down-spread", BOTTOM, 5, lambda window: 16 in window),
    ("N = 20 at full down-spread", BOTTOM, 11, lambda window: 17 in window),
    ("25.5 + 2^-8", 25 * FRACTION + FRACTION // 2 + FRACTION // 256, 4,
     lambda window: any(n // 3 == 8 for n in window)),
    ("32 - 2^-8", 32 * FRACTION - FRACTION // 256, 12, lambda window: 35 in window),
]
LENGTH = sum(length for _, _, length, _ in SEGMENTS)


def build(folder, testbench=TESTBENCH, top=TOP, error=SequenceError):
    """Compile the modulator and a testbench of it; returns the vvp image."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise error(f"{tool} is not on PATH")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top.removesuffix('_tb')}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), str(MODULATOR), str(testbench)]
    call(command, folder / f"{top.removesuffix('_tb')}_compile.log", error)
    return image


def run(image, word, cycles=CYCLES, dither=True):
    """N after each of cycles fb edges on a fixed word, the first being the clearing edge."""
    image = pathlib.Path(image)
    log = image.parent / f"frac_sequence_{word:08x}.log"
    command = ["vvp", "-n", str(image), f"+word={word:x}", f"+cycles={cycles}",
               f"+dither={int(dither)}"]
    return parse(call(command, log), cycles)


def call(command, log, error=SequenceError):
    """Run one Icarus step with its output kept in log; any failure raises error."""
    try:
        done = subprocess.run(command, cwd=log.parent, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired as expired:
        raise error(f"{command[0]} ran over {TIMEOUT} s") from expired
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise error(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def records(text, error=SequenceError):
    """The numbered lines of a testbench's output up to its closing 'done', which must come last."""
    found = []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("VCD info"):
            continue
        if finished:
            raise error(f"line {number}: {line!r} after the end")
        if line == "done":
            finished = True
            continue
        found.append((number, line))
    if not finished:
        raise error("the testbench did not finish")
    return found


def parse(text, cycles):
    """The N values of a testbench's output, which must hold exactly cycles of them and end."""
    values = []
    for number, line in records(text):
        match = re.fullmatch(r"N (\d+)", line)
        if not match:
            raise SequenceError(f"line {number}: unreadable {line!r}")
        values.append(int(match.group(1)))
    if len(values) != cycles:
        raise SequenceError(f"{len(values)} values of N, expected {cycles}")
    return values


def window(values, length, holds, before=None):
    """Start of the first window of length values that changes N every cycle and holds what it must.

    before is the N just ahead of the window, which its first value must differ from.
    """
    for start in range(len(values) - length + 1):
        candidate = values[start:start + length]
        if before is not None and candidate[0] == before:
            continue
        if any(a == b for a, b in zip(candidate, candidate[1:])):
            continue
        if holds(candidate):
            return start
    return None


def pick(runs, segments=SEGMENTS):
    """The joined sequence and, for each segment, its name, word and start in its own run."""
    sequence = []
    chosen = []
    for (name, word, length, holds), values in zip(segments, runs, strict=True):
        start = window(values, length, holds, sequence[-1] if sequence else None)
        if start is None:
            raise SequenceError(f"{name}: no {length} cycles of the run fit")
        sequence += values[start:start + length]
        chosen.append((name, word, start))
    return sequence, chosen


def check(sequence):
    """The properties the divider bench relies on, or SequenceError naming the first one missed."""
    if len(sequence) != LENGTH:
        raise SequenceError(f"{len(sequence)} cycles, expected {LENGTH}")
    if min(sequence) != 16 or max(sequence) != 35:
        raise SequenceError(f"N runs {min(sequence)} to {max(sequence)}, not 16 to 35")
    programs = {n // 3 for n in sequence}
    if programs != set(range(5, 12)):
        raise SequenceError(f"P takes {sorted(programs)}, not 5 to 11")
    repeats = [index for index in range(1, len(sequence)) if sequence[index] == sequence[index - 1]]
    if repeats:
        raise SequenceError(f"N repeats at cycle {repeats[0]}")
    return sequence


def sequence(folder):
    """The 32 cycles from a fresh Icarus run in folder, checked, with the segments chosen."""
    image = build(folder)
    runs = {}
    for _, word, _, _ in SEGMENTS:
        if word not in runs:
            runs[word] = run(image, word)
    joined, chosen = pick([runs[word] for _, word, _, _ in SEGMENTS])
    return check(joined), chosen


def describe(chosen):
    return "; ".join(f"{name} (word {word / FRACTION:.6f}) from cycle {start}"
                     for name, word, start in chosen)


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 tb/frac_sequence.py FOLDER")
    joined, chosen = sequence(arguments[0])
    print(f"# {describe(chosen)}")
    print(" ".join(str(n) for n in joined))


if __name__ == "__main__":
    main(sys.argv[1:])
