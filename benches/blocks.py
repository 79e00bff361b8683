"""Block measurements for the loop model, run at the corner that signoff sets."""

import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import divider, ngspice  # noqa: E402
from model import measure  # noqa: E402

SimulationError = ngspice.SimulationError

EDGE = 50e-12
SOURCE_OHMS = 100
PFD_CODE = 8


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def code_pins(code):
    if not 0 <= code <= 15:
        raise ValueError(f"pump code {code} is outside 0 to 15")
    return ["vdd" if (code >> bit) & 1 else "0" for bit in range(4)]


def pwl(name, node, points):
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def pulses(vdd, rises, width, stop):
    """Rising edges at each time, each held high for width, 50 ps edges."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + width, vdd),
                   (rise + width + EDGE, 0.0)]
    points.append((stop, 0.0))
    return points


def level(vdd, changes, stop):
    """A static control stepping to each (time, high) with 50 ps edges."""
    points = [(0.0, 0.0)]
    now = 0.0
    for time, high in changes:
        points += [(time, now), (time + EDGE, vdd * high)]
        now = vdd * high
    points.append((stop, now))
    return points


# detector reset

# First edges from a uic start. The pump behind the detector is not left to settle, since its
# trim loop barely reaches the reset: against a 30 ns wait the reset delay moved by 0.02 ps at
# ss and by under 0.001 ps at tt and ff.
PUMP_SETTLE = 10e-9
# (later input edge, ref lead in s); a positive lead is ref before fb
RESET_EVENTS = [(PUMP_SETTLE + 4e-9, 100e-12), (PUMP_SETTLE + 8e-9, -100e-12),
                (PUMP_SETTLE + 12e-9, 0.0)]
CLEAR_RISE = PUMP_SETTLE + 14e-9
CLEAR_FALL = PUMP_SETTLE + 20e-9
# edges while clear is high, and the rising ref it falls during
CLEAR_EDGES_REF = [PUMP_SETTLE + 15e-9, PUMP_SETTLE + 19.5e-9]
CLEAR_EDGES_FB = [PUMP_SETTLE + 16e-9]
AFTER_CLEAR = (PUMP_SETTLE + 24e-9, 100e-12)
RESET_STOP = PUMP_SETTLE + 26e-9
PULSE_WIDTH = 1e-9


def reset_deck(where):
    first = PUMP_SETTLE
    ref_rises, fb_rises = [first], [first]
    for later, lead in RESET_EVENTS + [AFTER_CLEAR]:
        ref_rises.append(later - max(lead, 0.0))
        fb_rises.append(later - max(-lead, 0.0))
    ref_rises = sorted(ref_rises + CLEAR_EDGES_REF)
    fb_rises = sorted(fb_rises + CLEAR_EDGES_FB)
    vdd = where.vdd
    return f"""{ngspice.includes(where)}
vdd vdd 0 {vdd}
vout out 0 {vdd / 2}

* inputs behind their source impedance
{pwl("vref", "ref_source", pulses(vdd, ref_rises, PULSE_WIDTH, RESET_STOP))}
{pwl("vfb", "fb_source", pulses(vdd, fb_rises, PULSE_WIDTH, RESET_STOP))}
{pwl("vclear", "clear_source", level(vdd, [(CLEAR_RISE, 1), (CLEAR_FALL, 0)], RESET_STOP))}
rref ref_source ref {SOURCE_OHMS}
rfb fb_source fb {SOURCE_OHMS}
rclear clear_source clear {SOURCE_OHMS}

xbias iref vbn vdd 0 bias
xpfd ref fb clear 0 out 0 0 0 0 up upb dn dnb vdd 0 pfd
xpump up upb dn dnb {" ".join(code_pins(PFD_CODE))} 0 iref out vdd 0 pump
"""


RESET_VECTORS = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(xpfd.up_state)", "v(xpfd.dn_state)"]


def pulse_list(time, value, half):
    """(rise, fall) of each high pulse that starts inside the record."""
    rises = measure.crossings(time, value, half, "rise")
    falls = measure.crossings(time, value, half, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            raise SimulationError(f"a pulse rising at {rise:.4g} s never falls")
        pairs.append((rise, later[0]))
    return pairs


def pulse_in(pairs, start, stop):
    inside = [pair for pair in pairs if start <= pair[0] < stop]
    if len(inside) > 1:
        raise SimulationError(f"{len(inside)} pulses between {start:.4g} and {stop:.4g} s")
    return inside[0] if inside else None


def judge_reset(data, vdd, events=RESET_EVENTS, clear=(CLEAR_RISE, CLEAR_FALL),
                after=AFTER_CLEAR):
    """Reset delay and UP/DN widths for each event, and the clear check.

    For every event the later input's rising crossing must be followed by an
    UP and a DN pulse, UP the longer for a ref lead and DN for a lag.
    """
    for key in ["time"] + RESET_VECTORS:
        if key not in data:
            raise SimulationError(f"reset run has no {key}")
    time = data["time"]
    half = vdd / 2
    up = pulse_list(time, data["v(up)"], half)
    dn = pulse_list(time, data["v(dn)"], half)
    up_state = pulse_list(time, data["v(xpfd.up_state)"], half)
    dn_state = pulse_list(time, data["v(xpfd.dn_state)"], half)
    ref = measure.crossings(time, data["v(ref)"], half, "rise")
    fb = measure.crossings(time, data["v(fb)"], half, "rise")

    def nearest(edges, target):
        if len(edges) == 0 or np.min(np.abs(edges - target)) > 4 * EDGE:
            raise SimulationError(f"no input edge near {target:.4g} s")
        return edges[np.argmin(np.abs(edges - target))]

    results = []
    for later, lead in list(events) + [after]:
        ref_edge = nearest(ref, later - max(lead, 0.0))
        fb_edge = nearest(fb, later - max(-lead, 0.0))
        start = min(ref_edge, fb_edge) - 2 * EDGE
        stop = start + 1e-9
        up_pulse = pulse_in(up, start, stop)
        dn_pulse = pulse_in(dn, start, stop)
        up_held = pulse_in(up_state, start, stop)
        dn_held = pulse_in(dn_state, start, stop)
        if None in (up_pulse, dn_pulse, up_held, dn_held):
            raise SimulationError(f"no UP or DN pulse after the edges near {later:.4g} s")
        up_width = up_pulse[1] - up_pulse[0]
        dn_width = dn_pulse[1] - dn_pulse[0]
        if lead > 0 and not up_width > dn_width:
            raise SimulationError(f"ref leads at {later:.4g} s but UP is not the longer pulse")
        if lead < 0 and not dn_width > up_width:
            raise SimulationError(f"ref lags at {later:.4g} s but DN is not the longer pulse")
        results.append(dict(
            lead=lead,
            reset=max(up_pulse[1], dn_pulse[1]) - max(ref_edge, fb_edge),
            state_reset=max(up_held[1], dn_held[1]) - max(up_held[0], dn_held[0]),
            up_width=up_width,
            dn_width=dn_width,
            overlap=min(up_pulse[1], dn_pulse[1]) - max(up_pulse[0], dn_pulse[0]),
        ))
    normal, released = results[:-1], results[-1]

    # nothing while clear is high, and clear leaves both states cleared
    quiet = [pair for pair in up + dn if clear[0] - EDGE < pair[1] and pair[0] < after[0] - 4 * EDGE]
    return dict(events=normal, released=released, clear_ok=not quiet)


def reset_delay(where):
    """Detector reset pulse and UP/DN widths in operation, and the clear input.

    Returns reset_ps (worst over a lead, a lag and aligned edges), the overlap
    of UP and DN for aligned edges, each event's figures, clear_ok and cpu_s.
    """
    before = child_cpu()
    data = ngspice.transient(where.folder, "blocks_reset", reset_deck(where), 1e-12,
                             RESET_STOP, RESET_VECTORS, maxstep=2e-12)
    found = judge_reset(data, where.vdd)
    events = found["events"]
    aligned = [event for event in events if event["lead"] == 0]
    return dict(
        reset_ps=1e12 * max(event["reset"] for event in events),
        overlap_ps=1e12 * aligned[0]["overlap"] if aligned else float("nan"),
        events=events,
        released=found["released"],
        clear_ok=found["clear_ok"],
        cpu_s=child_cpu() - before,
    )


# pump currents

# static switch inputs: up, upb, dn, dnb
DIRECTIONS = {"up": ["vdd", "0", "0", "vdd"], "dn": ["0", "vdd", "vdd", "0"]}


def judge_pumps(data, codes, voltages):
    """UP and DN current at each code and voltage, each positive and rising with the code."""
    if "sweep" not in data:
        raise SimulationError("pump sweep has no sweep column")
    sweep = data["sweep"]
    if len(sweep) < 2 or np.any(np.diff(sweep) <= 0):
        raise SimulationError("pump sweep is not increasing")
    if min(voltages) < sweep[0] - 1e-9 or max(voltages) > sweep[-1] + 1e-9:
        raise SimulationError("a requested voltage is outside the sweep")
    found = {"up": {}, "dn": {}}
    for code in codes:
        for direction in found:
            key = f"i(vm_{direction}{code})"
            if key not in data:
                raise SimulationError(f"pump sweep has no {key}")
            # the source reads current into the pump's out, so UP is its negative
            current = data[key] * (-1 if direction == "up" else 1)
            values = np.interp(voltages, sweep, current)
            if np.any(values <= 0):
                raise SimulationError(f"{direction} current at code {code} is not positive")
            found[direction][code] = dict(zip(voltages, values))
    for direction, table in found.items():
        for low, high in zip(codes, codes[1:]):
            if high > low and any(table[high][v] <= table[low][v] for v in voltages):
                raise SimulationError(f"{direction} current does not rise from code {low} to {high}")
    return found


PUMP_SETTLE_START = 40e-9
PUMP_STEP = 1e-9
PUMP_HOLD = 12e-9
# a sample within this share of the one 2 ns before it has settled
PUMP_STILL = 2e-3


def pump_steps(voltages):
    """Output voltage levels and the time at which each is sampled, just before the next step."""
    points, samples = [(0.0, voltages[0])], []
    now = PUMP_SETTLE_START
    for voltage in voltages[1:]:
        samples.append(now - PUMP_STEP / 5)
        points += [(now, points[-1][1]), (now + PUMP_STEP, voltage)]
        now += PUMP_STEP + PUMP_HOLD
    samples.append(now - PUMP_STEP / 5)
    points.append((now, voltages[-1]))
    return points, samples


def pump_bank(where, codes, voltages):
    """A bias and pump for each code and direction, outputs on one stepped node."""
    points, samples = pump_steps(voltages)
    lines = [ngspice.includes(where), f"vdd vdd 0 {where.vdd}", pwl("vdrive", "drive", points)]
    for code in codes:
        for direction, switches in DIRECTIONS.items():
            tag = f"{direction}{code}"
            lines += [
                f"xbias_{tag} iref_{tag} vbn_{tag} vdd 0 bias",
                f"xpump_{tag} {' '.join(switches)} {' '.join(code_pins(code))} 0 iref_{tag} "
                f"out_{tag} vdd 0 pump",
                f"vm_{tag} drive out_{tag} 0",
            ]
    return "\n".join(lines) + "\n", samples


def sample_steps(data, samples, keys):
    """Each key's value at each sample time, checked for settling."""
    time = data["time"]
    if time[-1] < samples[-1] * 0.999:
        raise SimulationError("pump run ends before its last sample")
    table = {}
    for key in keys:
        if key not in data:
            raise SimulationError(f"pump run has no {key}")
        now = np.interp(samples, time, data[key])
        earlier = np.interp(np.asarray(samples) - 2e-9, time, data[key])
        if np.any(np.abs(now - earlier) > PUMP_STILL * np.abs(now)):
            raise SimulationError(f"{key} has not settled at its samples")
        table[key] = now
    return table


def pump_currents(where, codes=range(1, 16), voltages=None):
    """UP current into out and DN current out of out, in A, at each code and voltage.

    Every code and direction has its own bias and pump, all on one output node held
    at each voltage in turn until the trim amplifier has settled. This is a transient
    from uic: the DC operating point fails at -40 C, where the model returns NaN on
    the way even with gmin and source stepping.
    """
    before = child_cpu()
    codes = sorted(codes)
    if voltages is None:
        voltages = [round(v, 4) for v in np.linspace(0.2, where.vdd - 0.2, 7)]
    voltages = [float(v) for v in voltages]
    body, samples = pump_bank(where, codes, voltages)
    keys = [f"i(vm_{direction}{code})" for code in codes for direction in DIRECTIONS]
    data = ngspice.transient(where.folder, "blocks_pump", body, 1e-11, samples[-1] + 1e-10,
                             keys, maxstep=50e-12)
    table = sample_steps(data, samples, keys)
    table["sweep"] = np.asarray(voltages)
    found = judge_pumps(table, codes, voltages)
    cpu = child_cpu() - before
    middle = voltages[len(voltages) // 2]
    print(f"# pump currents at {where.name}: {len(codes)} codes, {len(voltages)} voltages, "
          f"code {codes[-1]} at {middle:.3f} V up {1e6 * found['up'][codes[-1]][middle]:.2f} uA "
          f"dn {1e6 * found['dn'][codes[-1]][middle]:.2f} uA, {cpu:.1f} s", flush=True)
    return dict(codes=codes, voltages=voltages, up=found["up"], dn=found["dn"], cpu_s=cpu)


# hold

HOLD_BAND = 5e-3
HOLD_STOP = 2e-6
HOLD_MAXSTEPS = (2e-9, 2e-10)
# the stepped source: (end time, offset from vdd/2) of each level
HOLD_LEVELS = [(0.6e-6, -0.02), (1.2e-6, 0.0), (HOLD_STOP, 0.02)]
HOLD_PROBE = [offset for _, offset in HOLD_LEVELS]


def hold_deck(where):
    """Two pumps on hold with their filters, from 0 V and from vdd, and one on a stepped source.

    hold is high from the start: the hold divider needs no bias to act.
    """
    vdd = where.vdd
    points = [(0.0, vdd / 2 + HOLD_PROBE[0])]
    for (switch, _), (_, offset) in zip(HOLD_LEVELS[:-1], HOLD_LEVELS[1:]):
        points += [(switch, points[-1][1]), (switch + 1e-9, vdd / 2 + offset)]
    points.append((HOLD_STOP, points[-1][1]))
    lines = [ngspice.includes(where), f"vdd vdd 0 pwl(0 0 1n {vdd})", f"vhold hold 0 {vdd}",
             "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]
    code = " ".join(code_pins(PFD_CODE))
    for start, node in [(0.0, "low"), (vdd, "high")]:
        lines += [
            f"xbias_{node} iref_{node} vbn_{node} vdd 0 bias",
            f"xpump_{node} up upb dn dnb {code} hold iref_{node} pump_{node} vdd 0 pump",
            f"xsampler_{node} pump_{node} vctrl_{node} 0 0 hold 0 vdd 0 sampler",
            f"xfilter_{node} vctrl_{node} 0 loop_filter",
            f".ic v(pump_{node})={start} v(vctrl_{node})={start} v(xfilter_{node}.zero)={start}",
        ]
    lines += ["xbias_probe iref_probe vbn_probe vdd 0 bias",
              f"xpump_probe up upb dn dnb {code} hold iref_probe probe vdd 0 pump",
              pwl("vprobe", "probe", points)]
    return "\n".join(lines) + "\n"


def settling(time, value, target, band, start):
    """Time after start at which value enters target +- band for good."""
    time, value = np.asarray(time), np.asarray(value)
    keep = time >= start
    time, value = time[keep], value[keep]
    if len(time) < 2:
        raise SimulationError("no samples after the start")
    outside = np.abs(value - target) > band
    if outside[-1]:
        raise SimulationError(f"ends {1e3 * (value[-1] - target):.1f} mV from the target")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the entry into the band
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    edge = target + band * np.sign(v0 - target)
    return t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start


def thevenin(sweep, current):
    """Open-circuit voltage and resistance from a line fit of current out of a node."""
    sweep, current = np.asarray(sweep, float), np.asarray(current, float)
    if len(sweep) < 3 or sweep.shape != current.shape:
        raise SimulationError("a Thevenin fit needs three points or more")
    slope, offset = np.polyfit(sweep, current, 1)
    if not slope < 0:
        raise SimulationError("current out of the node does not fall as its voltage rises")
    return -offset / slope, -1 / slope


def hold_settle(where):
    """Settling of vctrl to vdd/2 on hold, from 0 V and from vdd, and the hold's source.

    One transient serves both: DC operating points of the pump fail at -40 C.
    Gear integration, since trap rings on the bias's fast resistor nodes at this
    run's long steps.
    """
    before = child_cpu()
    vdd = where.vdd
    vectors = ["v(vctrl_low)", "v(vctrl_high)", "v(probe)", "i(vprobe)"]
    # the trim amplifier's start-up can stall the long steps; one retry at a tenth of the step
    for maxstep in HOLD_MAXSTEPS:
        try:
            data = ngspice.transient(where.folder, "blocks_hold", hold_deck(where), 1e-10,
                                     HOLD_STOP, vectors, maxstep=maxstep,
                                     options="method=gear reltol=1e-4")
            break
        except SimulationError:
            if maxstep == HOLD_MAXSTEPS[-1]:
                raise
    time = data["time"]
    for node, start in [("low", 0.0), ("high", vdd)]:
        if abs(data[f"v(vctrl_{node})"][0] - start) > 0.01:
            raise SimulationError(f"vctrl_{node} does not start at {start} V")
    rise = settling(time, data["v(vctrl_low)"], vdd / 2, HOLD_BAND, 0.0)
    fall = settling(time, data["v(vctrl_high)"], vdd / 2, HOLD_BAND, 0.0)

    # the stepped source reads current out of the pump
    ends = [end - 10e-9 for end, _ in HOLD_LEVELS]
    voltage, resistance = thevenin(np.interp(ends, time, data["v(probe)"]),
                                   np.interp(ends, time, data["i(vprobe)"]))
    return dict(settle_ns=1e9 * max(rise, fall), from_low_ns=1e9 * rise, from_high_ns=1e9 * fall,
                thevenin_ohm=resistance, thevenin_v=voltage, cpu_s=child_cpu() - before)


# divider

REFERENCE = 250e6
DIVIDER_N = 32
# Every fb edge from the counters' first load on reads the same delay within 0.001 ps at tt,
# ss and ff, so two are judged from FIRST_LOAD on. At ss the first of them is that load.
DIVIDER_EDGES = 2


def divider_deck(where, source, n=DIVIDER_N):
    rails = {0: "0", 1: "vdd"}
    return divider.chain(where, source, " ".join(rails[bit] for bit in divider.word(n)))


def last_before(edges, time):
    earlier = edges[edges < time]
    if len(earlier) == 0:
        raise SimulationError(f"no edge before {time:.4g} s")
    return earlier[-1]


def rise_time(time, value, low, high, near):
    """10 to 90% rise time of the rising edge that crosses mid-swing at near."""
    starts = measure.crossings(time, value, low + 0.1 * (high - low), "rise")
    ends = measure.crossings(time, value, low + 0.9 * (high - low), "rise")
    begin = last_before(starts, near)
    after = ends[ends > near]
    if len(after) == 0:
        raise SimulationError("no end to the rising edge")
    return float(after[0] - begin)


def judge_divider(data, vdd, start, period, n=DIVIDER_N):
    """Delay of each fb rising edge from the ck edge that started it, and fb's rise time.

    The edge is traced back stage by stage: the converter's clock edge before
    fb, the prescaler's output crossing before that, and ck's edge before that.
    """
    for key in ["time", "v(ck)", "v(pre_p)", "v(pre_n)", "v(pre_ck)", "v(fb)"]:
        if key not in data:
            raise SimulationError(f"divider run has no {key}")
    time = data["time"]
    ck = measure.crossings(time, data["v(ck)"], vdd / 2, "rise")
    prescaler = measure.crossings(time, data["v(pre_p)"] - data["v(pre_n)"], 0.0, "rise")
    converter = measure.crossings(time, data["v(pre_ck)"], vdd / 2, "rise")
    feedback = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    feedback = feedback[feedback > start]
    if len(feedback) < 2:
        raise SimulationError(f"{len(feedback)} fb edges after {start:.4g} s")
    stages = []
    for edge in feedback:
        clocked = last_before(converter, edge)
        crossed = last_before(prescaler, clocked)
        launched = last_before(ck, crossed)
        stages.append((crossed - launched, clocked - crossed, edge - clocked))
    stages = np.array(stages)
    ratios = np.round(np.diff(feedback) / period)
    if np.any(ratios != n):
        raise SimulationError(f"fb periods of {ratios} input periods, not {n}")
    total = stages.sum(axis=1)
    rises = [rise_time(time, data["v(fb)"], 0.0, vdd, edge) for edge in feedback]
    return dict(delay=float(np.mean(total)), spread=float(np.ptp(total)),
                prescaler=float(np.mean(stages[:, 0])), converter=float(np.mean(stages[:, 1])),
                counters=float(np.mean(stages[:, 2])), rise=float(np.mean(rises)),
                edges=len(total))


def divider_delay(where, n=DIVIDER_N):
    """ck rising to fb rising through prescaler, converter and counters at n times the reference."""
    before = child_cpu()
    period = 1 / (n * REFERENCE)
    start = divider.FIRST_LOAD
    stop = start + (DIVIDER_EDGES + 0.1) * n * period
    source, _ = divider.clock(period, where.vdd, stop)
    data = ngspice.transient(where.folder, "blocks_divider", divider_deck(where, source, n),
                             divider.STEP, stop,
                             ["v(ck)", "v(pre_p)", "v(pre_n)", "v(pre_ck)", "v(fb)"],
                             maxstep=divider.STEP)
    found = judge_divider(data, where.vdd, start, period, n)
    return dict(delay_ps=1e12 * found["delay"], spread_ps=1e12 * found["spread"],
                prescaler_ps=1e12 * found["prescaler"], converter_ps=1e12 * found["converter"],
                counters_ps=1e12 * found["counters"], rise_ps=1e12 * found["rise"],
                edges=found["edges"], n=n, cpu_s=child_cpu() - before)


# bias

BIAS_STOP = 40e-9
BIAS_BAND = 0.02


def judge_bias(data, stop):
    """Settled iref and vbn over the last 5 ns, and the start-up time to 2% of iref."""
    for key in ["time", "i(vm_iref)", "v(vbn)"]:
        if key not in data:
            raise SimulationError(f"bias run has no {key}")
    time = data["time"]
    if time[-1] < stop * 0.999:
        raise SimulationError("bias run ends early")
    tail = time >= stop - 5e-9
    if tail.sum() < 3:
        raise SimulationError("too few samples in the last 5 ns")
    iref = float(np.mean(data["i(vm_iref)"][tail]))
    vbn = float(np.mean(data["v(vbn)"][tail]))
    if not iref > 0:
        raise SimulationError(f"iref {iref:.3g} A does not flow into the pump")
    drift = np.ptp(data["i(vm_iref)"][time >= stop - 10e-9]) / iref
    if drift > 0.005:
        raise SimulationError(f"iref still moves by {100 * drift:.2f}% in the last 10 ns")
    start = settling(time, data["i(vm_iref)"], iref, BIAS_BAND * iref, 0.0)
    return dict(iref=iref, vbn=vbn, start=start)


def bias_point(where):
    """iref into the pump and vbn, after start-up from a 100 ps supply ramp."""
    before = child_cpu()
    body = f"""{ngspice.includes(where)}
vdd vdd 0 pwl(0 0 100p {where.vdd})
xbias bias_out vbn vdd 0 bias
vm_iref bias_out iref 0
xpump 0 vdd 0 vdd {" ".join(code_pins(PFD_CODE))} 0 iref out vdd 0 pump
vout out 0 {where.vdd / 2}
"""
    data = ngspice.transient(where.folder, "blocks_bias", body, 1e-11, BIAS_STOP,
                             ["i(vm_iref)", "v(vbn)"], maxstep=20e-12)
    found = judge_bias(data, BIAS_STOP)
    return dict(iref_ua=1e6 * found["iref"], vbn_v=found["vbn"], start_ns=1e9 * found["start"],
                cpu_s=child_cpu() - before)


# figures

def pump_figures(found):
    codes, voltages = found["codes"], found["voltages"]
    top = codes[-1]
    up = [found["up"][top][v] for v in voltages]
    dn = [found["dn"][top][v] for v in voltages]
    # the trim holds UP to DN at every code and voltage
    mismatch = max(abs(found["up"][c][v] - found["dn"][c][v]) / (found["up"][c][v] + found["dn"][c][v]) * 2
                   for c in codes for v in voltages)
    return {
        "pump_unit_ua": 1e6 * found["up"][codes[0]][voltages[len(voltages) // 2]] / codes[0],
        "pump_up_min_ua": 1e6 * min(up), "pump_up_max_ua": 1e6 * max(up),
        "pump_dn_min_ua": 1e6 * min(dn), "pump_dn_max_ua": 1e6 * max(dn),
        "pump_mismatch_pct": 100 * mismatch,
        "pump_cpu_s": found["cpu_s"],
    }


def reset_figures(found):
    lead, lag, _ = found["events"]
    return {
        "reset_ps": found["reset_ps"],
        "reset_state_ps": 1e12 * max(event["state_reset"] for event in found["events"]),
        "reset_overlap_ps": found["overlap_ps"],
        "reset_lead_up_ps": 1e12 * lead["up_width"], "reset_lead_dn_ps": 1e12 * lead["dn_width"],
        "reset_lag_up_ps": 1e12 * lag["up_width"], "reset_lag_dn_ps": 1e12 * lag["dn_width"],
        "reset_clear_ok": int(found["clear_ok"]),
        "reset_cpu_s": found["cpu_s"],
    }


def prefixed(prefix, found):
    return {f"{prefix}_{key}": value for key, value in found.items()}


FIGURES = {
    "bias": lambda where: prefixed("bias", bias_point(where)),
    "pump": lambda where: pump_figures(pump_currents(where)),
    "reset": lambda where: reset_figures(reset_delay(where)),
    "hold": lambda where: prefixed("hold", hold_settle(where)),
    "divider": lambda where: prefixed("divider", divider_delay(where)),
}


def main(names):
    where = ngspice.corner()
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        raise SystemExit(f"unknown measurement {', '.join(unknown)}; choose from {', '.join(FIGURES)}")
    for name in names or FIGURES:
        for figure, value in FIGURES[name](where).items():
            ngspice.figure(figure, value)


if __name__ == "__main__":
    main(sys.argv[1:])
