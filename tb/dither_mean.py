#!/usr/bin/env python3
"""The mean of the modulator's N[k] on a fixed word, from its RTL in Icarus."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import frac_sequence  # noqa: E402

TESTBENCH = ROOT / "tb" / "dither_mean_tb.sv"
TOP = "dither_mean_tb"
FRACTION = 1 << 24
CYCLES = 1 << 18


class MeanError(RuntimeError):
    pass


def parse(text):
    """Sum of N and the state left (acc1, c2 last, c3 last, c3 before) from the testbench."""
    found = {}
    for number, line in frac_sequence.records(text, MeanError):
        match = re.fullmatch(r"(sum|state)((?: \d+)+)", line)
        if not match or match.group(1) in found:
            raise MeanError(f"line {number}: unreadable {line!r}")
        found[match.group(1)] = [int(value) for value in match.group(2).split()]
    if len(found.get("sum", ())) != 1 or len(found.get("state", ())) != 4:
        raise MeanError(f"expected a sum and four state values, got {found}")
    acc1, carry2_last, carry3_last, carry3_before = found["state"]
    if acc1 >= FRACTION or max(carry2_last, carry3_last, carry3_before) > 1:
        raise MeanError(f"state {found['state']} is out of range")
    return found["sum"][0], found["state"]


def dither_total(word, cycles, total, state):
    """The dither's sum over the run in LSBs.

    The first accumulator's input over the run is 2^24 times the first stage's carries plus
    what it holds at the end, and the later stages' carries add up to the last one or two.
    """
    acc1, carry2_last, carry3_last, carry3_before = state
    carries = total - cycles * (word >> 24) - carry2_last - carry3_last + carry3_before
    return FRACTION * carries + acc1 - cycles * (word % FRACTION)


def mean_offset(word, cycles, total, state):
    """Mean of N[k] less the word, in output cycles."""
    return dither_total(word, cycles, total, state) / (FRACTION * cycles)


def run(folder, word, cycles=CYCLES):
    """Mean offset of N[k] over cycles fb edges after the clear, with the dither on."""
    image = frac_sequence.build(folder, TESTBENCH, TOP, MeanError)
    run_command = ["vvp", "-n", str(image), f"+word={word:x}", f"+cycles={cycles}"]
    text = frac_sequence.call(run_command, image.parent / f"dither_mean_{word:08x}.log", MeanError)
    total, state = parse(text)
    return mean_offset(word, cycles, total, state)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 tb/dither_mean.py FOLDER WORD_HEX")
    offset = run(sys.argv[1], int(sys.argv[2], 16))
    print(f"mean of N less the word: {offset:.3e} cycles ({offset * 250e6:.3e} Hz at 250 MHz)")
