"""Feedback divider bench: splitter, prescaler, converter and counters for N = 20 to 32."""

import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import ngspice  # noqa: E402
from model import measure  # noqa: E402
from tb import frac_sequence  # noqa: E402

FAST = {"ff": 10e9}
INPUT = 8.8e9
EDGE = 0.3
STEP = 1e-12
BIAS_SETTLE = 5e-9
# the counters' first load from power-up comes within 16 cycles of four input periods
FIRST_LOAD = 7.5e-9
MEASURED = 2
PINS = ["p0", "p1", "p2", "p3", "s0", "s1"]
# the last bit marks the fractional sequence's states and drives no pin
MARK = "frac"
# P and S at vdd/2 this long after fb falls through vdd/2, as the logic's falling-edge flops
# launch them: the routed design's fb pin to p and s ports, 344 to 353 ps at the slow corner
# and 175 to 178 ps at the fast (doc/logic.rst), rounded up. tt takes the slow figure.
LAUNCHES = {"tt": 355e-12, "ss": 355e-12, "ff": 180e-12}
# after the sequence, so that its last period has an end
TRAILING = 20

# decks and the files they read and write in the run folder
CHAIN = ngspice.ROOT / "benches" / "divider_chain.spice"
COUNT = ngspice.ROOT / "benches" / "divider_count.cir"
HEADROOM = ngspice.ROOT / "benches" / "divider_headroom.cir"
COUNT_VECTORS = ["v(source)", "v(fb)", f"v({MARK}_level)"] + [f"v({pin})" for pin in PINS]
HELD_STATE = 30
# blocks that a mismatch seed's cells.spice replaces
SEEDED = ["prescaler", "cml2cmos"]
TIMEOUT = 3600
DEVICE = re.compile(r"^headroom device (x[a-z0-9]+_[a-z0-9]+)\s*$", re.MULTILINE)


def word(n):
    """p0..p3 and s0, s1 for N = 3P + S."""
    program, swallow = divmod(n, 3)
    return [(program >> bit) & 1 for bit in range(4)] + [(swallow >> bit) & 1 for bit in range(2)]


def sequence(measured=MEASURED):
    """One word for each feedback period; the first N gets a spare period after start-up."""
    return [20] * (measured + 1) + [n for n in range(21, 33) for _ in range(measured)]


def state_file(folder, name, steps, marks=None):
    # each fb fall steps to the next word; the last word holds
    marks = marks or [0] * len(steps)
    lines = ["* divider bench sequence, one state a feedback period"]
    for index, (n, mark) in enumerate(zip(steps, marks, strict=True)):
        outputs = " ".join(f"{bit}s" for bit in word(n) + [mark])
        following = min(index + 1, len(steps) - 1)
        for level in (0, 1):
            lines.append(f"{index} {outputs} {level} -> {following}")
    path = folder / f"{name}_sequence.txt"
    path.write_text("\n".join(lines) + "\n")
    return path.name


def clock(period, vdd, stop, held=()):
    """Trapezoid with 30% edges until stop, then each (level, length) of held.

    Returns the PWL text and the end time of each part.
    """
    rise = EDGE * period
    flat = (0.5 - EDGE) * period
    points = [(0.0, 0.0)]
    time = 0.0
    while time + period <= stop:
        points += [(time + rise, vdd), (time + rise + flat, vdd),
                   (time + 2 * rise + flat, 0.0), (time + period, 0.0)]
        time += period
    ends = [time]
    for level, length in held:
        points += [(time + rise, level), (time + length, level)]
        time += length
        ends.append(time)
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")", ends


def whole_cycles(period, stop):
    """Whole input periods from 0 to stop, summed as clock() sums them."""
    count, time = 0, 0.0
    while time + period <= stop:
        time += period
        count += 1
    return count


def chain(where, source, pins):
    """divider_chain.spice and the counters fed from source, for a bench that writes its own deck.

    pins are the nets on the counters' p0..p3, s0, s1.
    """
    if len(pins.split()) != len(PINS):
        raise ngspice.SimulationError(f"{len(pins.split())} nets for the {len(PINS)} ratio pins")
    return "\n".join([f".include {where.header}", f".include {where.netlist}",
                      f"vin source 0 {source}", f".include {CHAIN}",
                      f"xcounters pre_ck {pins} mc fb vdd 0 counters", ""])


def run_deck(where, deck, parameters, seeded=False):
    """Run one deck from benches/ in the run folder and return its log.

    parameters are given as -D name=value, and the command line heads the log. A seeded run
    must show that ngspice kept the seed's prescaler and cml2cmos, which its cells.spice
    defines ahead of the blocks' own.
    """
    folder = pathlib.Path(where.folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    for source, name in [(where.header, "header.spice"), (where.netlist, "cells.spice")]:
        target = folder / name
        if not (target.exists() and target.samefile(source)):
            shutil.copyfile(source, target)
    command = ["ngspice", "-b"]
    for name, value in parameters.items():
        command += ["-D", f"{name}={value!r}"]
    command.append(str(deck))
    log = folder / (deck.stem + ".log")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise ngspice.SimulationError(f"{deck.name}: ngspice ran past {TIMEOUT} s") from error
    text = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0:
        raise ngspice.SimulationError(f"{deck.name}: ngspice exit code {result.returncode}, see {log}")
    bad = ngspice.FATAL.search(text)
    if bad:
        raise ngspice.SimulationError(f"{deck.name}: '{bad.group(0).strip()}' in {log}")
    if seeded:
        kept = [block for block in SEEDED if f"redefinition of .subckt {block}, ignored" not in text]
        if kept:
            raise ngspice.SimulationError(f"{deck.name}: the run took its own {', '.join(kept)}, "
                                          f"not the seed's, see {log}")
    return text


def count(where, frequency, measured=MEASURED, seeded=False):
    """How many N divide exactly right over the last measured feedback periods each."""
    return correct_ratios(divisions(where, frequency, measured, seeded), measured)


def divisions(where, frequency, measured=MEASURED, seeded=False):
    """The ratios of the last measured feedback periods of each N."""
    return integer_ratios(periods(where, frequency, measured, seeded=seeded)[0], measured)


def periods(where, frequency, measured=MEASURED, fractional=(), seeded=False):
    """The integer ratios then the fractional sequence, in one run of divider_count.cir.

    Returns judged() of the run and the launch delays of the pins.
    """
    period = 1 / frequency
    integer = sequence(measured)
    steps = integer + list(fractional)
    cycles = whole_cycles(period, FIRST_LOAD + (sum(steps) + 8) * period)
    marks = [0] * len(integer) + [1] * len(fractional)
    if fractional:
        steps, marks = steps + [TRAILING], marks + [0]
    state_file(where.folder, COUNT.stem, steps, marks)
    data = where.folder / (COUNT.stem + ".dat")
    if data.exists():
        data.unlink()
    run_deck(where, COUNT, dict(frequency=frequency, launch=LAUNCHES[where.name], cycles=cycles),
             seeded)
    data = ngspice.read_wrdata(data, len(COUNT_VECTORS))
    return judged(data, where.vdd), launch_delays(data, where.vdd)


def judged(data, vdd):
    """(ratio, N on the pins, marked) for each fb period after start-up.

    A period is counted in input cycles between fb's rising edges and judged against the pins
    at its first edge, which the fall before it launched.
    """
    missing = [name for name in ["time", "v(source)", "v(fb)", f"v({MARK}_level)"]
               + [f"v({pin})" for pin in PINS] if name not in data]
    if missing:
        raise ngspice.SimulationError(f"the run has no {', '.join(missing)}")
    time = data["time"]
    inputs = measure.crossings(time, data["v(source)"], vdd / 2, "rise")
    feedback = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    if len(inputs) < 2:
        raise ngspice.SimulationError(f"the input has {len(inputs)} rising edges")
    feedback = feedback[(feedback > BIAS_SETTLE) & (feedback < inputs[-1])]
    if len(feedback) < 2:
        return []
    found = []
    for edge, ratio in zip(feedback[:-1], measure.division_ratios(inputs, feedback)):
        bits = [np.interp(edge, time, data[f"v({pin})"]) > vdd / 2 for pin in PINS]
        program = sum(int(bit) << index for index, bit in enumerate(bits[:4]))
        n = 3 * program + int(bits[4]) + 2 * int(bits[5])
        marked = bool(np.interp(edge, time, data[f"v({MARK}_level)"]) > vdd / 2)
        found.append((int(ratio), n, marked))
    return found


def integer_ratios(found, measured):
    """The last measured ratios of each N from 20 to 32, outside the fractional sequence."""
    ratios = {n: [] for n in range(20, 33)}
    for ratio, n, marked in found:
        if not marked and n in ratios:
            ratios[n].append(ratio)
    return {n: kept[-measured:] for n, kept in ratios.items()}


def periods_wrong(found, expected):
    """Periods of the marked sequence that do not divide by their own N[k].

    The k-th marked period must divide by expected[k] with expected[k] on the pins. A period that
    never came counts as wrong, as does every marked period past the sequence.
    """
    if not expected:
        raise ngspice.SimulationError("no fractional sequence to judge")
    marked = [(ratio, n) for ratio, n, mark in found if mark]
    wrong = max(0, len(marked) - len(expected))
    for index, want in enumerate(expected):
        if index >= len(marked):
            wrong += 1
            continue
        ratio, n = marked[index]
        wrong += int(ratio != want or n != want)
    return wrong, [ratio for ratio, _ in marked]


def launch_delays(data, vdd):
    """Time from each fb fall to every pin edge that follows it before the next fb rise."""
    time = data["time"]
    falls = measure.crossings(time, data["v(fb)"], vdd / 2, "fall")
    rises = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    delays = []
    for pin in PINS:
        for edge in measure.crossings(time, data[f"v({pin})"], vdd / 2, "both"):
            before = falls[falls < edge]
            if len(before) and not np.any((rises > before[-1]) & (rises < edge)):
                delays.append(edge - before[-1])
    return np.array(delays)


def correct_ratios(found, measured):
    """Prints each N's ratios and counts the N whose measured periods all divide by N."""
    correct = 0
    for n, kept in found.items():
        print(f"N {n}: {' '.join(str(r) for r in kept) or 'no feedback period'}", flush=True)
        correct += int(len(kept) == measured and all(r == n for r in kept))
    return correct


def headroom(where, frequency, seeded=False):
    """Least Vds - Vdsat in mV over the conducting steering devices with the clock held."""
    return least_headroom(where, frequency, seeded)[0]


def least_headroom(where, frequency, seeded=False):
    """headroom(), with the device that sets it and the held state, from divider_headroom.cir."""
    cycles = whole_cycles(1 / frequency, BIAS_SETTLE - 1e-9)
    state_file(where.folder, HEADROOM.stem, [HELD_STATE])
    text = run_deck(where, HEADROOM,
                    dict(frequency=frequency, launch=LAUNCHES[where.name], cycles=cycles), seeded)
    return held_figures(text)


def held_figures(text):
    """(headroom in mV, device, held state) from the log of divider_headroom.cir."""
    found = {}
    for name in ["headroom_mv", "headroom_state"]:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ngspice.SimulationError(f"the headroom run printed {name} {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ngspice.SimulationError(f"{name} = {values[0]} is not a number") from None
    device = DEVICE.findall(text)
    if len(device) != 1:
        raise ngspice.SimulationError(f"the headroom run named {len(device)} devices")
    margin, state = found["headroom_mv"], found["headroom_state"]
    if not np.isfinite(margin) or state not in range(6):
        raise ngspice.SimulationError(f"headroom {margin} mV in held state {state}")
    return margin, "xprescaler." + device[0].replace("_", ".", 1), int(state)


def main(arguments):
    where = ngspice.corner()
    frequency = FAST.get(where.name, INPUT)
    # --input GHz sets another input frequency, for the crossings
    if arguments[:1] == ["--input"] and len(arguments) == 2:
        frequency = 1e9 * float(arguments[1])
    elif arguments:
        raise SystemExit("usage: divider.py [--input GHZ]")
    fast = "_fast" if frequency > INPUT else ""

    fractional, chosen = frac_sequence.sequence(where.folder / "frac_sequence")
    print(f"# fractional sequence from rtl/modulator.sv in Icarus: {frac_sequence.describe(chosen)}",
          flush=True)
    found, delays = periods(where, frequency, fractional=fractional)
    correct = correct_ratios(integer_ratios(found, MEASURED), MEASURED)
    wrong, ratios = periods_wrong(found, fractional)
    print(f"# N[k]:   {' '.join(str(n) for n in fractional)}", flush=True)
    print(f"# ratios: {' '.join(str(r) for r in ratios) or 'no period of the sequence'}", flush=True)
    if len(delays):
        print(f"# P and S at the pins {1e12 * delays.min():.1f} to {1e12 * delays.max():.1f} ps "
              f"after fb falls ({len(delays)} edges)", flush=True)
    ngspice.figure("ratios_correct" + fast, correct)
    ngspice.figure("frac_periods_wrong" + fast, wrong)
    ngspice.figure("headroom_mv", headroom(where, frequency))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.figure("divider_cpu_s", used.ru_utime + used.ru_stime)


if __name__ == "__main__":
    main(sys.argv[1:])
