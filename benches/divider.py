"""Feedback divider bench: splitter, prescaler, converter and counters for N = 20 to 32."""

import pathlib
import resource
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
# The counting transient's longest step, with ngspice's truncation error control below it.
# At 2 ps every ratio and every period of the sequence counted as at 1 ps at ss (8.8 GHz)
# and ff (10 GHz), the pins' launch moved by under 1.5 ps, and the run took about a third
# less CPU (doc/design_notes.rst, CI time with the fractional mode). The held-clock
# headroom run keeps 1 ps.
COUNT_MAXSTEP = 2e-12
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
LAUNCH = LAUNCHES["tt"]
PIN_EDGE = 20e-12
# fb's fall through the sense bridge's threshold, that bridge and the inverter
SENSE_DELAY = 4e-12
# after the sequence, so that its last period has an end
TRAILING = 20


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


def chain(where, source, pins):
    """Splitter, prescaler, converter and counters from a clock behind 100 ohm, loaded as in gismon.

    pins are the nets on the counters' p0..p3, s0, s1.
    """
    vdd = where.vdd
    return f"""{ngspice.includes(where, "prescaler", "counters")}
vdd vdd 0 pwl(0 0 100p {vdd})

* input behind 100 ohm, as from the ring
vin source 0 {source}
rin source ring_out 100
xsplitter ring_out ck ckb vdd 0 splitter

* input stage of the clock buffer, the other load on ck
Nbuffer_p buffer_mid ck vdd vdd pmos_slvt l=20n nfin=4 $ as the buffer's first stage
Nbuffer_n buffer_mid ck 0 0 nmos_slvt l=20n nfin=4 $ as the buffer's first stage
Cbuffer buffer_mid 0 {{cwire}}

xbias iref vbn vdd 0 bias
Npump iref iref 0 0 nmos_rvt l=40n nfin=16 $ as the pump's reference diode
Cpump iref 0 {{0.2p*cscale}}

xprescaler ck ckb mc pre_p pre_n vbn vdd 0 prescaler
xconverter pre_p pre_n pre_ck vdd 0 cml2cmos
xcounters pre_ck {pins} mc fb vdd 0 counters

* the phase detector's fb input stage
Npfd_n pfd_in fb 0 0 nmos_lvt l=20n nfin=4 $ as the phase detector's fb input
Npfd_p pfd_in fb vdd vdd pmos_lvt l=20n nfin=6 $ as the phase detector's fb input
Cpfd pfd_in 0 {{cwire}}
"""


def deck(where, source, period, states, swap=None):
    """The bench deck, rewritten by swap when one is given.

    The pins are driven by XSPICE from fb itself, since its edges are known only as the run goes.
    """
    vdd = where.vdd
    events = " ".join(pin + "_event" for pin in PINS + [MARK])
    levels = " ".join(pin + "_level" for pin in PINS + [MARK])
    launch = LAUNCHES[where.name]
    # register outputs behind 1 kOhm
    drives = "\n".join(f"r{pin} {pin}_level {pin} 1k" for pin in PINS)
    text = chain(where, source, " ".join(PINS)) + f"""
* P and S step on fb falling, after the counters' second read of s1 and long before the next reload
vreset reset_level 0 pwl(0 {vdd} {BIAS_SETTLE:.6g} {vdd} {BIAS_SETTLE + 20e-12:.6g} 0)
asense [fb reset_level] [fb_event reset_event] sense
.model sense adc_bridge(in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} rise_delay=1e-12 fall_delay=1e-12)
afall fb_event fb_fall fall
.model fall d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aseq [reset_event] fb_fall reset_event [{events}] steps
.model steps d_state(clk_delay={launch - SENSE_DELAY - PIN_EDGE / 2:.6g} reset_delay=1e-12 state_file="{states}" reset_state=0)
adrive [{events}] [{levels}] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise={PIN_EDGE:.6g} t_fall={PIN_EDGE:.6g})
{drives}
"""
    return swap(text) if swap else text


def count(where, frequency, measured=MEASURED, swap=None):
    """How many N divide exactly right over the last measured feedback periods each."""
    return correct_ratios(divisions(where, frequency, measured, swap), measured)


def divisions(where, frequency, measured=MEASURED, swap=None):
    """The ratios of the last measured feedback periods of each N."""
    return integer_ratios(periods(where, frequency, measured, swap=swap)[0], measured)


def periods(where, frequency, measured=MEASURED, fractional=(), swap=None):
    """The integer ratios then the fractional sequence, in one transient.

    Returns judged() of the run and the launch delays of the pins.
    """
    period = 1 / frequency
    integer = sequence(measured)
    steps = integer + list(fractional)
    length = FIRST_LOAD + (sum(steps) + 8) * period
    source, (stop,) = clock(period, where.vdd, length)
    marks = [0] * len(integer) + [1] * len(fractional)
    if fractional:
        steps, marks = steps + [TRAILING], marks + [0]
    states = state_file(where.folder, "divider", steps, marks)
    vectors = ["v(source)", "v(fb)", f"v({MARK}_level)"] + [f"v({pin})" for pin in PINS]
    data = ngspice.transient(where.folder, "divider", deck(where, source, period, states, swap),
                             STEP, stop, vectors, maxstep=COUNT_MAXSTEP)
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


# current-steering devices of each latch: name, drain, source (None for a rail)
LATCH = [("nsp", "qn", "samp"), ("nsn", "qp", "samp"), ("nhp", "qn", "hold"),
         ("nhn", "qp", "hold"), ("ntail", "tail", None)]
LATCH_MC = [("nsp", "qn", "samp"), ("nsn", "qp", "samp"), ("nhp", "qn", "hold"),
            ("nhn", "qp", "hold"), ("nqp", "qp", "q2s"), ("nqn", None, "q2s"),
            ("ntails", "tails", None), ("ntailh", "tailh", None), ("ntailm", "tailm", None)]
# latch outputs are ports, so they are read on the prescaler's nets
LATCHES = {
    "xm1": (LATCH, {"qp": "xprescaler.m1p", "qn": "xprescaler.m1n"}),
    "xs1": (LATCH, {"qp": "pre_n", "qn": "pre_p"}),
    "xm2": (LATCH_MC, {"qp": "xprescaler.m2p", "qn": "xprescaler.m2n"}),
    "xs2": (LATCH, {"qp": "xprescaler.q2p", "qn": "xprescaler.q2n"}),
}


def steering_devices():
    """(device, drain voltage, source voltage or None) for every steering device."""
    devices = []
    for latch, (members, ports) in LATCHES.items():
        path = f"xprescaler.{latch}"
        for name, drain, node in members:
            drain = f"v({ports.get(drain, f'{path}.{drain}')})" if drain else "v(vdd)"
            node = f"v({ports.get(node, f'{path}.{node}')})" if node else None
            devices.append((f"@n.{path}.{name}", drain, node))
    return devices


def headroom(where, frequency, swap=None):
    """Least Vds - Vdsat in mV over the conducting steering devices with the clock held."""
    return least_headroom(where, frequency, swap)[0]


def least_headroom(where, frequency, swap=None):
    """headroom(), with the device that sets it and the held state (0 to 5, clock high first).

    With S = 0 the modulus branch always steers into the Q2 pair, and three slow clock cycles
    hold each state of the divide-by-3 cycle in both clock phases.
    """
    period = 1 / frequency
    hold = 300e-12
    settle = BIAS_SETTLE - 1e-9
    source, ends = clock(period, where.vdd, settle, [(where.vdd, hold), (0.0, hold)] * 3)
    running, stop = ends[0], ends[-1]
    states = state_file(where.folder, "headroom", [30])
    devices = steering_devices()
    vectors = []
    for device, drain, node in devices:
        vectors += [f"{device}[ids]", f"{device}[vdssat]", drain] + ([node] if node else [])
    vectors = list(dict.fromkeys(vectors))
    data = ngspice.transient(where.folder, "headroom", deck(where, source, period, states, swap),
                             STEP, stop, vectors, start=running - period, maxstep=STEP)
    margins = []
    for state, end in enumerate(ends[1:]):
        at = np.searchsorted(data["time"], end - 5e-12)
        for device, drain, node in devices:
            # a device that this clock phase or data state turns off steers nothing
            if data[f"{device}[ids]"][at] < 5e-6:
                continue
            vds = data[drain][at] - (data[node][at] if node else 0.0)
            margins.append((vds - data[f"{device}[vdssat]"][at], device[3:], state))
    if not margins:
        raise ngspice.SimulationError("no steering device conducts with the clock held")
    margin, device, state = min(margins)
    return 1e3 * margin, device, state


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
