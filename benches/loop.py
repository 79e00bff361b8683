"""Loop bench: settling run and ten transistor cycles, or the whole synthesizer on transistors."""

import argparse
import datetime
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import netlist  # noqa: E402
import ngspice  # noqa: E402
from benches.spur import OPTIONS as SPUR_OPTIONS  # noqa: E402
from model import measure, pump_table, search  # noqa: E402

REFERENCE = 250e6
STEP = 205e-12          # phase step asked for at the first reference edge
SETTLE = 360e-9         # run length after the step, about three R*C1 tails
CLEAR = 1e-9            # fb edges before this come from the counters' initial state
CLEARING = 300e-12      # width of the pulse that clears the detector
WINDOW = 10             # reference cycles judged at the end
CURVE_POINTS = 7        # vctrl points of the preset band's curve, vdd/2 among them

# settling run
QUIET = 20e-9           # bias and pump trim settle before the first fb edge
KICK = 100e-12          # vctrl's jump as the devices take their charge is over by then
KICK_LIMIT = 20e-3      # a larger jump means a broken start, not a load
# At 10 ps the detector's first edge fails to converge (timestep too small) at tt, and at
# 5 ps a later one at ff, so a run that fails so is repeated at half the step.
SETTLING_MAXSTEP = 5e-12
# The spur bench's tolerances. At ngspice's default chgtol of 10 fC the step stays at its
# maximum through the pump's 2 fC packets, which moved the settled offset by about 1.5 ps.
SETTLING_OPTIONS = SPUR_OPTIONS
LOOP_BLOCKS = ("xbias", "xpfd", "xpump", "xsampler", "xfilter")
DIVIDED = {"fb"}        # the counters drive it, so the transistor run does not take it from the state

# transistor run
DELTA = 25e-12          # fb placed this much later against the reference than the settled offset
JUDGED = 0.25           # least mean error, as a share of DELTA, whose sign the zero node is judged on
RING_START = 2.5e-9     # the ring and its bias start from rest in the transistor run
CYCLES = 10
TRANSISTOR_MAXSTEP = 2.5e-12   # 50 steps an 8 GHz cycle
OPENING = 9e-9          # the counters load from rest by 6.4 ns at tt

# fractional transistor run
FRACTION = 2**23 + 2**15        # N = 31 + 0.5 + 2^-9, started from the integer run's settled state
FRACTION_WHOLE = 31
# The falling-edge launch's delay from the logic's fb pin to its p and s ports, set as
# d_cosim's output delay: 344 to 353 ps at the flow's slow corner and 175 to 178 ps at its
# fast corner on the routed design (doc/logic.rst), rounded up; tt takes the slow figure.
# The counters read P and S about half an fb period after the launch.
LAUNCH_DELAYS = {"tt": 355e-12, "ss": 355e-12, "ff": 180e-12}
LAUNCH_DELAY = LAUNCH_DELAYS["tt"]
PIN_EDGE = 15e-12       # rise and fall of the P and S pins, as from the logic's x2 cells
BRIDGE_DELAY = 1e-12    # the bridge from fb into the logic, the launch delay being d_cosim's
# The logic sees each fb crossing through the bridge at the next time point, so its record
# of the edge comes up to a maximum step plus the bridge's delay after the crossing.
SEEN = 20e-12
COSIM = pathlib.Path(__file__).resolve().parent.parent / "tb" / "cosim_modulator.sv"
RECORD = "cosim_modulator.txt"
PINS = ("s1", "s0", "p3", "p2", "p1", "p0")    # the wrapper's pins[5:0], most significant first


def split(n):
    """P and S for N = 3P + S, S from 0 to 2."""
    for swallow in range(3):
        program = (n - swallow) / 3
        if program == int(program) and 6 <= program <= 10:
            return int(program), swallow
    raise ValueError(f"N = {n} is outside 20 to 32")


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def curve_window(where):
    return np.linspace(0.2, where.vdd - 0.2, CURVE_POINTS)


def preset(where, n):
    """Band, lock vctrl, pump code and the band's tuning curve for lock at n times the reference.

    The band is chosen as the logic does, from one ring transient through every band at the
    curve's points, and the code is the pump table's for that band.
    """
    import ring
    target = n * REFERENCE
    voltages = curve_window(where)
    before = children_cpu()
    table = np.asarray(ring.curves(where, voltages))
    if table.shape != (search.BANDS, len(voltages)):
        raise ngspice.SimulationError(f"ring curves have shape {table.shape}")
    band = search.choose_band(table[:, CURVE_POINTS // 2], target)
    curve = table[band]
    if not (curve.min() <= target <= curve.max()):
        raise ngspice.SimulationError(
            f"band {band} spans {curve.min()/1e9:.3f} to {curve.max()/1e9:.3f} GHz, "
            f"not {target/1e9:.3f} GHz")
    order = np.argsort(curve)
    vctrl = float(np.interp(target, curve[order], voltages[order]))
    slope = np.gradient(curve, voltages)
    kvco = float(np.interp(vctrl, voltages, slope))
    return dict(band=band, vctrl=vctrl, kvco=kvco, code=pump_table.codes()[band], target=target,
                voltages=voltages, curve=curve, cpu=children_cpu() - before, table="integer")


def fractional_setting(setting):
    """The preset with the fractional table's code for its band, as the logic drives it
    while the modulating flag is high."""
    return dict(setting, code=pump_table.fractional_codes()[setting["band"]], table="fractional")


def describe(where, setting):
    return (f"band {setting['band']}, vctrl {setting['vctrl']:.4f} V, local Kvco "
            f"{setting['kvco']/1e9:.2f} GHz/V, pump code {setting['code']} from the "
            f"{setting.get('table', 'integer')} table ({setting['cpu']:.0f} s of CPU)")


def reference(where, clear, first, stop):
    """A 250 MHz PWL with 50 ps edges from first, and a lone clearing pulse at clear."""
    period = 1 / REFERENCE
    edge = 50e-12
    points = [(0.0, 0.0)]
    if clear is not None:
        points += [(clear, 0.0), (clear + edge, where.vdd),
                   (clear + CLEARING, where.vdd), (clear + CLEARING + edge, 0.0)]
        if first is not None and first < clear + CLEARING + 2 * edge:
            raise ngspice.SimulationError("the first feedback edge overlaps the clearing pulse")
    for rise in (np.arange(first, stop, period) if first is not None else []):
        points += [(rise, 0.0), (rise + edge, where.vdd),
                   (rise + period / 2, where.vdd), (rise + period / 2 + edge, 0.0)]
    points.append((stop + period, 0.0))
    return "vref ref_source 0 pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"


def gismon_ports():
    ports, _ = netlist.subcircuit((ngspice.ROOT / "blocks" / "gismon.spice").read_text(), "gismon")
    return ports


def pins(n, setting, ports):
    """Nets on gismon's ports: band, code, P and S on the rails, hold and clear low."""
    program, swallow = split(n)
    rail = {0: "0", 1: "vdd"}
    nets = {"ref": "ref", "clkout": "clkout", "hold": "0", "clear": "0", "frac": "0", "vdd": "vdd",
            "vss": "0"}
    for prefix, value, width in (("b", setting["band"], 4), ("c", setting["code"], 4),
                                 ("p", program, 4), ("s", swallow, 2)):
        for index, bit in enumerate(bits(value, width)):
            nets[f"{prefix}{index}"] = rail[bit]
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise ngspice.SimulationError(f"the loop bench has no net for gismon port {unknown[0]}")
    return " ".join(nets[port] for port in ports)


def deck(where, n, setting, source, state=None, core=None):
    """The whole synthesizer. With a state, the loop blocks start from it and fb starts high.

    From rest the counters' output rises within a few ps of time zero, which would set DN in
    a detector that starts idle. The state is taken with ref and fb high, so fb starts high
    and both clocks of the detector only fall as the run begins. core is the ports, name and
    text of a subcircuit that takes gismon's place.
    """
    ports, cell, text = (gismon_ports(), "gismon", "") if core is None else core
    v0 = setting["vctrl"]
    start = ([f".ic v(xdut.fb)={where.vdd}"] + netlist.ic_lines(state) if state is not None
             else [f".ic v(xdut.vctrl)={v0} v(xdut.pump_out)={v0} v(xdut.xfilter.zero)={v0}"])
    return f"""{ngspice.includes(where, "prescaler", "counters", "gismon")}
vdd vdd 0 {where.vdd}
vserial serial_vdd 0 {where.vdd}

* reference behind its source impedance
{source}
rref ref_source ref 100

{text}
xdut {pins(n, setting, ports)} {cell}

* serializer input
Nload_n serial_in clkout 0 0 nmos_rvt l=20n nfin=16
Nload_p serial_in clkout serial_vdd serial_vdd pmos_rvt l=20n nfin=16
Cload_wire clkout 0 10f
Cload_out serial_in 0 1f

""" + "\n".join(start) + "\n"


VECTORS = ["v(ref)", "v(xdut.fb)", "v(clkout)", "v(xdut.vctrl)", "i(vdd)"]


def opening(where, n, setting, name, clear, stop, core=None, control=(), maxstep=None):
    source = reference(where, clear, None, stop)
    vectors = ["v(xdut.fb)", "v(xdut.up)", "v(xdut.dn)"]
    return ngspice.transient(where.folder, name, deck(where, n, setting, source, core=core),
                             1e-12, stop, vectors, maxstep=maxstep, control=control)


def high(data, net, time, level):
    return np.interp(time, data["time"], data[f"v(xdut.{net})"]) > level


def start(where, n, setting, core=None, control=(), maxstep=None):
    """Clearing pulse and time of the first reference edge of the step.

    The counters and the detector start from an arbitrary state, and fb can rise
    right after time zero and leave DN set. A lone reference pulse at CLEAR then
    resets the detector. With the reference otherwise low, nothing before the
    first counted fb edge depends on the reference, so that edge, found in a
    short run, places the step exactly.
    """
    half = where.vdd / 2
    early = opening(where, n, setting, "loop_clear", None, CLEAR, core, control, maxstep)
    if high(early, "up", CLEAR, half):
        raise ngspice.SimulationError("the detector starts with UP set")
    clear = CLEAR if high(early, "dn", CLEAR, half) else None

    data = opening(where, n, setting, "loop_start", clear, 16e-9, core, control, maxstep)
    edges = measure.crossings(data["time"], data["v(xdut.fb)"], half, "rise")
    edges = edges[edges > CLEAR + CLEARING + 100e-12]
    if len(edges) == 0:
        raise ngspice.SimulationError("no feedback edge within 16 ns of start")
    before = edges[0] - 20e-12
    if high(data, "up", before, half) or high(data, "dn", before, half):
        raise ngspice.SimulationError("the detector is not idle before the first feedback edge")
    # the ramp crosses half swing 25 ps after it begins
    return clear, edges[0] + STEP - 25e-12


def settle(where, n, setting, length=SETTLE, core=None, control=(), vectors=VECTORS,
           maxstep=None):
    clear, first = start(where, n, setting, core, control, maxstep)
    stop = first + length
    source = reference(where, clear, first, stop)
    data = ngspice.transient(where.folder, "loop", deck(where, n, setting, source, core=core),
                             1e-12, stop, vectors, maxstep=maxstep, timeout=WHOLE_TIMEOUT,
                             control=control)
    return data, first, ngspice.cpu_seconds(where.folder, "loop")


def judge(where, data, first):
    time = data["time"]
    half = where.vdd / 2
    reference = measure.crossings(time, data["v(ref)"], half, "rise")
    reference = reference[reference > first - 0.5 / REFERENCE]
    feedback = measure.crossings(time, data["v(xdut.fb)"], half, "rise")
    clock = measure.crossings(time, data["v(clkout)"], half, "rise")
    edges, errors = measure.phase_errors(reference, feedback)
    if len(errors) < WINDOW + 2:
        raise ngspice.SimulationError(f"only {len(errors)} reference edges were compared")
    last = edges[-WINDOW - 1]
    end = edges[-1]
    inside = clock[(clock >= last) & (clock <= end)]
    fit = np.polyfit(np.arange(len(inside)), inside, 1)
    wander = inside - np.polyval(fit, np.arange(len(inside)))
    return dict(
        phase_error_ps=1e12 * np.max(np.abs(errors[-WINDOW:])),
        fout_ghz=1e-9 * measure.frequency(inside),
        step_ps=1e12 * abs(errors[0]),
        power_mw=1e3 * measure.average_power(time, -data["i(vdd)"], where.vdd, last, end),
        dj_pp_ps=1e12 * measure.peak_to_peak(wander),
        vctrl_v=float(np.mean(data["v(xdut.vctrl)"][(time >= last) & (time <= end)])),
    ), (edges, errors)


def plot(path, corner, data, errors, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    edges, values = errors
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(1e9 * data["time"], data["v(xdut.vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(1e9 * edges, 1e12 * values, ".-", ms=3, lw=0.8)
    bottom.axhline(0, color="grey", lw=0.5)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def replot_kind(folder):
    """Vector count and title words of a whole run, integer or fractional, from its whole.json.

    A folder from before the record was kept is taken as an integer run at N = 32.
    """
    saved_path = pathlib.Path(folder) / "whole.json"
    if not saved_path.exists():
        return len(VECTORS), "whole transistor run (make loop), schematic", "N = 32"
    try:
        saved = json.loads(saved_path.read_text())
        n = saved["n"]
        fraction = saved.get("fraction")
    except (ValueError, KeyError, TypeError) as error:
        raise ngspice.SimulationError(f"{saved_path} is garbled: {error}") from None
    if not isinstance(n, int) or not (fraction is None or isinstance(fraction, int)):
        raise ngspice.SimulationError(f"{saved_path}: N {n!r} or fraction {fraction!r} is garbled")
    if fraction is None:
        return len(VECTORS), "whole transistor run (make loop), schematic", f"N = {n}"
    return (len(VECTORS) + len(PINS), "whole fractional run (make loop MODE=frac), schematic",
            f"N = {n} + {fraction}/2^24")


def replot(folder, path):
    """Plot the lock transient of a finished whole run from its folder."""
    folder = pathlib.Path(folder)
    header = (folder / "header.spice").read_text()
    found = [line.split("=")[1] for line in header.splitlines() if line.startswith(".param vdd=")]
    if len(found) != 1:
        raise ngspice.SimulationError(f"no supply in {folder / 'header.spice'}")
    corner = ngspice.Corner(name=folder.name, process="", vdd=float(found[0]), temp=0.0,
                            header=folder / "header.spice", netlist=folder / "cells.spice",
                            folder=folder, seed=None)
    count, run, ratio = replot_kind(folder)
    data = ngspice.read_wrdata(folder / "loop.dat", count)
    date = datetime.datetime.fromtimestamp((folder / "loop.dat").stat().st_mtime,
                                           datetime.timezone.utc).strftime("%Y-%m-%d")
    rises = measure.crossings(data["time"], data["v(ref)"], corner.vdd / 2, "rise")
    # the step's train starts after the clearing pulse, if there was one
    step = rises[rises > CLEAR + CLEARING][0]
    _, errors = judge(corner, data, step)
    plot(path, corner, data, errors,
         f"{run}, {corner.name}, {ratio},\n{date}: vctrl and phase error after a 205 ps step")


# divider delay

def divider_delay(where, n):
    """Delay from the ring's clock to fb and fb's rise time at n times the reference, in s."""
    from benches import blocks
    found = blocks.divider_delay(where, n)
    return 1e-12 * found["delay_ps"], 1e-12 * found["rise_ps"], found["cpu_s"]


# settling run

def fit_curve(voltages, frequencies, centre, degree=3):
    """Polynomial in vctrl - centre, highest power first, and its largest residual."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(voltages) != len(frequencies) or len(voltages) <= degree:
        raise ngspice.SimulationError(f"{len(voltages)} curve points cannot fit degree {degree}")
    coefficients = np.polyfit(voltages - centre, frequencies, degree)
    residual = frequencies - np.polyval(coefficients, voltages - centre)
    return coefficients, float(np.max(np.abs(residual)))


def window_points(where, voltages, curve, least=5):
    """Curve points inside the tuning window, or the least points nearest its middle.

    A cubic over a wider span fits the lock region worse, and the transistor run then
    starts from a control voltage at which the real ring is further off.
    """
    voltages = np.asarray(voltages, dtype=float)
    curve = np.asarray(curve, dtype=float)
    inside = (voltages >= 0.2 - 1e-9) & (voltages <= where.vdd - 0.2 + 1e-9)
    if np.count_nonzero(inside) < least:
        inside = np.zeros(len(voltages), dtype=bool)
        inside[np.argsort(np.abs(voltages - where.vdd / 2))[:least]] = True
    return voltages[inside], curve[inside]


def lock_voltage(coefficients, centre, target):
    """vctrl where the fitted curve meets target, nearest centre.

    The source starts there, so its fb phase holds still until the first edge.
    """
    shifted = np.array(coefficients, dtype=float)
    shifted[-1] -= target
    roots = np.roots(shifted)
    real = roots[np.abs(roots.imag) <= 1e-9 * max(1.0, float(np.max(np.abs(roots))))].real
    if len(real) == 0:
        raise ngspice.SimulationError("the fitted curve never meets the target")
    return float(centre + real[np.argmin(np.abs(real))])


def start_voltage(n, setting, timing):
    return timing.get("start") or lock_voltage(timing["fit"], setting["vctrl"], n * REFERENCE)


def polynomial(coefficients, variable):
    text = f"{coefficients[0]:.12g}"
    for value in coefficients[1:]:
        text = f"({text})*{variable}+{value:.12g}"
    return text


def settling_circuit(where, n, setting, timing):
    """gismon's ports and loop blocks, with one source for the oscillator and dividers.

    lead integrates the fb time gained on the reference, in ns, from the fitted curve.
    fb is a tanh of the sine of the divided phase, whose edges have the counters' rise time,
    delayed by the divider's delay and held low until the first fb edge.
    """
    ports, body = netlist.subcircuit((ngspice.ROOT / "blocks" / "gismon.spice").read_text(),
                                     "gismon")
    kept = [line for line in body if line.split()[0].lower() in LOOP_BLOCKS]
    if len(kept) != len(LOOP_BLOCKS):
        raise ngspice.SimulationError("gismon does not hold every loop block once")
    frequency = polynomial(timing["fit"], f"(v(vctrl)-{setting['vctrl']:.9g})")
    sharpness = np.arctanh(0.8) / (np.pi * REFERENCE * timing["rise"])
    start = REFERENCE * (timing["delay"] - timing["first"])
    phase = (f"{REFERENCE:.9g}*time+{REFERENCE * 1e-9:.9g}*v(lead)"
             f"-{timing['delay'] / n:.9g}*({frequency})+{start:.12g}")
    gate = f"(1+tanh((time-{timing['first'] - 0.25 / REFERENCE:.9g})/50p))"
    loads = "".join(f"{line}\n" for line in load_lines(timing))
    return f""".subckt gismon_settling {" ".join(ports)}
{chr(10).join(kept)}

* behavioural oscillator and dividers
Blead vss lead i=({frequency})/{n * REFERENCE:.9g}-1
Clead lead vss 1n
Bfb fb_drive vss v={0.25 * where.vdd:.6g}*(1+tanh({sharpness:.6g}*sin(6.283185307179586*({phase}))))*{gate}
Rfb fb_drive fb 100
Cw_fb fb vss {{cwire}}
{loads}.ends gismon_settling
"""


def load_lines(timing):
    """Ring and prescaler gates from their netlists, unless the run brings its own loads."""
    loads = timing.get("loads")
    return settling_loads()[0] if loads is None else loads


def settling_deck(where, n, setting, timing, source, kick=0.0):
    """The settling run's deck, with vctrl started kick below the source's start voltage."""
    v0 = start_voltage(n, setting, timing)
    return f"""{ngspice.includes(where)}
{settling_circuit(where, n, setting, timing)}
vdd vdd 0 {where.vdd}

* reference behind its source impedance
{source}
rref ref_source ref 100

xdut {pins(n, setting, gismon_ports())} gismon_settling
rclkout clkout 0 1meg

.ic v(xdut.vctrl)={v0 - kick:.12g} v(xdut.pump_out)={v0 - kick:.12g} v(xdut.xfilter.zero)={v0} v(xdut.lead)=0
"""


def settling_loads():
    """Lines and names of the left-out blocks' devices on the loop blocks' nets (vctrl, vbn)."""
    read = netlist.block_reader(ngspice.ROOT / "blocks")
    return netlist.gate_loads(read("gismon"), "gismon", LOOP_BLOCKS, read, DIVIDED)


def describe_loads(found):
    return "; ".join(f"{net}: " + " ".join(name.split("_", 1)[1] for name in names)
                     for net, names in found.items()) or "none"


def state_names():
    read = netlist.block_reader(ngspice.ROOT / "blocks")
    return netlist.state_nodes(read("gismon"), "gismon", LOOP_BLOCKS, read, "xdut", DIVIDED)


def transient_state(folder, name, body, stop, vectors, names, maxstep,
                    options=SETTLING_OPTIONS):
    """A transient as ngspice.transient runs it, which also prints the final value of names."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    saves = [f"save {' '.join(vectors)}"]
    saves += [f"save {' '.join(f'v({node})' for node in names[index:index + 8])}"
              for index in range(0, len(names), 8)]
    deck = "\n".join([
        f"* {name}", body, f".options {options}",
        f".tran 1p {stop:.9g} 0 {maxstep:.6g} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", *saves, "run",
        f"wrdata {data.name} " + " ".join(vectors),
        *netlist.final_print(names),
        "rusage totiter trantime", f"echo {ngspice.DONE}", ".endc", ".end", ""])
    (folder / f"{name}.sp").write_text(deck)
    result = ngspice.run(folder, name, data, len(vectors), 3600)
    state = netlist.final_state((folder / f"{name}.log").read_text(), names)
    return result, state


def first_edge(where, data, after=0.0):
    """First fb rise after a time, with the detector idle from then until just before it."""
    half = where.vdd / 2
    time = data["time"]
    edges = measure.crossings(time, data["v(xdut.fb)"], half, "rise")
    edges = edges[edges > after]
    if len(edges) == 0:
        raise ngspice.SimulationError("no feedback edge in the opening run")
    quiet = (time >= after) & (time <= edges[0] - 20e-12)
    for net in ("up", "dn"):
        if np.any(data[f"v(xdut.{net})"][quiet] > half):
            raise ngspice.SimulationError(f"{net.upper()} is set before the first feedback edge")
    return float(edges[0])


def settling_run(where, n, setting, timing):
    """Loop blocks on transistors from the preset with the 205 ps step, until settled.

    The source's first fb edge comes at QUIET exactly while vctrl holds its start, so the
    reference is placed from it with no opening run. The run checks that the detector was
    idle before that edge and measures the step it saw.
    """
    names = state_names()
    # the ramp crosses half swing 25 ps after it begins
    first = timing["first"] + STEP - 25e-12
    cycles = int(round(SETTLE * REFERENCE))
    # The run ends with ref and fb high and the detector idle, the state in which the
    # transistor run starts, so that both clocks only fall as it begins.
    stop = first + (cycles - 1 + 0.375) / REFERENCE
    source = reference(where, None, first, stop)
    vectors = ["v(ref)", "v(xdut.fb)", "v(xdut.up)", "v(xdut.dn)", "v(xdut.vctrl)",
               "v(xdut.xfilter.zero)"]
    # Every device starts from no charge, so vctrl jumps within the first 100 ps (3.5 mV at
    # ss with the ring's V-to-I gate on it) and the fb source would integrate the jump
    # through the quiet start. A short run measures the jump and the main run starts vctrl
    # that much lower.
    options = timing.get("options", SETTLING_OPTIONS)
    kicked = ngspice.transient(where.folder, "settling_kick",
                               settling_deck(where, n, setting, timing, source), 1e-12, KICK,
                               ["v(xdut.vctrl)"], maxstep=SETTLING_MAXSTEP, options=options)
    kick = float(kicked["v(xdut.vctrl)"][-1]) - start_voltage(n, setting, timing)
    if not abs(kick) < KICK_LIMIT:
        raise ngspice.SimulationError(f"settling run: vctrl jumps {kick * 1e3:+.2f} mV at the start")
    cpu = ngspice.cpu_seconds(where.folder, "settling_kick")
    body = settling_deck(where, n, setting, timing, source, kick)
    steps = (SETTLING_MAXSTEP, SETTLING_MAXSTEP / 2)
    for attempt, maxstep in enumerate(steps):
        name = "settling" if attempt == 0 else f"settling_{maxstep * 1e12:.1f}ps"
        try:
            data, state = transient_state(where.folder, name, body, stop, vectors, names, maxstep,
                                          options)
            cpu += ngspice.cpu_seconds(where.folder, name)
            break
        except ngspice.SimulationError:
            log = where.folder / f"{name}.log"
            text = log.read_text() if log.exists() else ""
            if "timestep too small" not in text.lower() or attempt == len(steps) - 1:
                raise
            found = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", text)
            cpu += float(found[-1]) if found else 0.0
            print(f"# settling run at {where.name}: timestep too small at a {maxstep * 1e12:.1f} ps "
                  f"step, run again at {steps[attempt + 1] * 1e12:.1f} ps", flush=True)
    time = data["time"]
    half = where.vdd / 2
    edge = first_edge(where, data, timing["first"] - 1e-9)
    if abs(edge - timing["first"]) > 20e-12:
        raise ngspice.SimulationError(f"settling run: first fb edge at {edge * 1e9:.4f} ns, "
                                      f"not {timing['first'] * 1e9:.4f} ns")
    references = measure.crossings(time, data["v(ref)"], half, "rise")
    feedback = measure.crossings(time, data["v(xdut.fb)"], half, "rise")
    edges, errors = measure.phase_errors(references, feedback)
    if len(errors) < cycles - 1 or abs(edges[0] - (first + 25e-12)) > 5e-12:
        raise ngspice.SimulationError(f"settling run: {len(errors)} reference edges compared")
    return dict(
        phase_error_ps=1e12 * float(np.max(np.abs(errors[-WINDOW:]))),
        step_ps=1e12 * abs(float(errors[0])),
        offset=float(np.mean(errors[-WINDOW:])),
        edges=edges, errors=errors, state=state,
        vctrl=float(data["v(xdut.vctrl)"][-1]), kick=kick,
        cpu=cpu, points=len(time), maxstep=maxstep,
    )


# transistor run

def counting_window(references, feedback, clock, cycles):
    """The window of cycles reference cycles from half a period before the first reference
    edge: the clock edges as an array, its bounds, the fb edges inside it and half a clock
    period."""
    references = np.asarray(references, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if len(references) < 2 or len(clock) < 2:
        raise ngspice.SimulationError("too few reference or clock edges to count")
    period = float(np.median(np.diff(references)))
    begin = references[0] - period / 2
    end = begin + cycles * period
    counted = feedback[(feedback >= begin) & (feedback < end)]
    half = float(np.median(np.diff(clock))) / 2
    return clock, begin, end, counted, half


def count_error(references, feedback, clock, n, cycles=CYCLES):
    """|clkout edges - cycles n| + |fb edges - cycles| over cycles reference cycles.

    The reference cycles start half a period before the first reference edge. Clock edges
    are counted over the fb periods that start at the fb edge nearest that reference edge,
    from half a clock period before each fb edge, so that a steady delay between them never
    moves an edge across a bound.
    """
    clock, begin, end, counted, half = counting_window(references, feedback, clock, cycles)
    if len(counted) == 0:
        return n * cycles + cycles, 0, 0
    start = counted[0] - half
    later = feedback[feedback > counted[0]]
    stop = (later[cycles - 1] if len(later) >= cycles else end + (counted[0] - begin)) - half
    edges = int(np.count_nonzero((clock >= start) & (clock < stop)))
    return abs(edges - cycles * n) + abs(len(counted) - cycles), edges, len(counted)


def sign_check(time, zero, start, stop, errors, offset, delta):
    """1 when the zero node moves from start to stop with the sign that cancels the errors seen.

    errors are the phase errors (fb less reference) at the reference edges in between and
    offset the settled static offset. A lagging fb asks for UP, which raises the control
    voltage and the zero node with it. The transistor ring drifts against the fitted curve
    that the settling run locked, so the errors are delta plus that drift, and the charge
    follows them. The sign is therefore judged against the mean error seen. A mean under
    JUDGED of delta is too small to judge and gives 0. Returns the verdict, the zero node's
    change and the mean error.
    """
    if delta == 0:
        raise ngspice.SimulationError("the sign of no offset cannot be judged")
    time = np.asarray(time, dtype=float)
    zero = np.asarray(zero, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if time.ndim != 1 or time.shape != zero.shape or len(time) < 2 \
            or not (np.all(np.isfinite(time)) and np.all(np.isfinite(zero))):
        raise ngspice.SimulationError("the zero node needs finite samples of one length")
    if not time[0] <= start < stop <= time[-1]:
        raise ngspice.SimulationError(f"the sign is judged from {start:.4g} to {stop:.4g} s, "
                                      f"outside the run")
    if errors.ndim != 1 or len(errors) == 0 or not np.all(np.isfinite(errors)) \
            or not np.isfinite(offset):
        raise ngspice.SimulationError("the sign needs finite phase errors and offset")
    seen = float(np.mean(errors - offset))
    change = float(np.interp(stop, time, zero) - np.interp(start, time, zero))
    if abs(seen) < JUDGED * abs(delta):
        return 0, change, seen
    return int(change * seen > 0), change, seen


def ring_drift(where, data, before, n):
    """fb's gain on the reference a cycle, in s, from clkout with the pump idle before an edge."""
    edges = measure.crossings(data["time"], data["v(clkout)"], where.vdd / 2, "rise")
    edges = edges[(edges > RING_START) & (edges < before)]
    if len(edges) < 8:
        raise ngspice.SimulationError(f"only {len(edges)} clkout edges before the first fb edge")
    return (measure.frequency(edges) / (n * REFERENCE) - 1) / REFERENCE


def start_jump(where, n, setting, settled):
    """vctrl's jump in the first 100 ps of a transistor run from the settled state, and its CPU.

    The ring's devices start with no charge and take their gate charge out of vctrl, as
    the loads do in the settling run, so the transistor runs start vctrl lower by this jump.
    """
    state = dict(settled["state"])
    source = reference(where, None, None, OPENING)
    kicked = ngspice.transient(where.folder, "transistor_kick", deck(where, n, setting, source, state),
                               1e-12, KICK, ["v(xdut.vctrl)"], maxstep=TRANSISTOR_MAXSTEP)
    jump = float(kicked["v(xdut.vctrl)"][-1]) - state["xdut.vctrl"]
    if not abs(jump) < KICK_LIMIT:
        raise ngspice.SimulationError(f"transistor run: vctrl jumps {jump * 1e3:+.2f} mV at the start")
    return jump, ngspice.cpu_seconds(where.folder, "transistor_kick")


def transistor_run(where, n, setting, settled, jump, kick_cpu=0.0):
    """Every block on transistors for ten reference cycles, started in lock with vctrl less jump."""
    period = 1 / REFERENCE
    state = dict(settled["state"])
    source = reference(where, None, None, OPENING)
    state["xdut.vctrl"] -= jump

    vectors = ["v(xdut.fb)", "v(xdut.up)", "v(xdut.dn)", "v(clkout)"]
    opening_data = ngspice.transient(where.folder, "transistor_open",
                                     deck(where, n, setting, source, state),
                                     1e-12, OPENING, vectors, maxstep=TRANSISTOR_MAXSTEP)
    edge = first_edge(where, opening_data)
    opening_cpu = ngspice.cpu_seconds(where.folder, "transistor_open") + kick_cpu
    drift = ring_drift(where, opening_data, edge - 20e-12, n)

    # fb lags the reference by the settled offset plus DELTA at the first compared edge
    crossing = edge - settled["offset"] - DELTA
    if crossing < 200e-12:
        raise ngspice.SimulationError(f"first feedback edge at {edge * 1e12:.0f} ps is too early")
    stop = crossing + CYCLES * period + 0.5e-9
    source = reference(where, None, crossing - 25e-12, stop)
    vectors = ["v(ref)", "v(xdut.fb)", "v(clkout)", "v(xdut.xfilter.zero)", "i(vdd)"]
    data = ngspice.transient(where.folder, "transistor", deck(where, n, setting, source, state),
                             1e-12, stop, vectors, maxstep=TRANSISTOR_MAXSTEP)
    time = data["time"]
    half = where.vdd / 2
    references = measure.crossings(time, data["v(ref)"], half, "rise")
    feedback = measure.crossings(time, data["v(xdut.fb)"], half, "rise")
    clock = measure.crossings(time, data["v(clkout)"], half, "rise")
    references = references[references < crossing + (CYCLES - 0.5) * period]
    error, clock_edges, fb_edges = count_error(references, feedback, clock, n)
    begin, end = references[0], references[0] + CYCLES * period
    inside = clock[(clock >= begin) & (clock <= end)]
    _, errors = measure.phase_errors(references, feedback)
    sign, change, seen = sign_check(time, data["v(xdut.xfilter.zero)"], begin - 30e-12,
                                    end - 30e-12, errors[:CYCLES], settled["offset"], DELTA)
    return dict(
        count_error=error, clock_edges=clock_edges, fb_edges=fb_edges,
        sign_ok=sign, zero_change_mv=1e3 * change, seen_ps=1e12 * seen, drift_ps=1e12 * drift,
        jump=jump, jump_mv=1e3 * jump, errors=errors,
        fout_ghz=1e-9 * measure.frequency(inside),
        power_mw=1e3 * measure.average_power(time, -data["i(vdd)"], where.vdd, begin, end),
        cpu=ngspice.cpu_seconds(where.folder, "transistor") + opening_cpu,
    )


# fractional transistor run

def modulator_image(folder, word):
    """The d_cosim wrapper around rtl/fractional.sv, compiled by Icarus for the word."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "cosim_modulator.vvp"
    if image.exists():
        image.unlink()
    sources = [COSIM] + [ngspice.ROOT / "rtl" / f"{name}.sv"
                         for name in ("fractional", "spread", "modulator", "sync_bits")]
    command = ["iverilog", "-g2012", "-Wall", "-s", "cosim_modulator",
               f"-Pcosim_modulator.WORD={int(word)}", "-o", str(image), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ngspice.SimulationError(f"iverilog did not run: {error}") from error
    if result.returncode != 0 or not image.exists():
        raise ngspice.SimulationError(f"iverilog failed on the modulator: {result.stderr.strip()}")
    return image


def fractional_core(where, image):
    """gismon with P and S from the fractional logic's RTL in d_cosim, clocked by the transistor fb."""
    ports, body = netlist.subcircuit((ngspice.ROOT / "blocks" / "gismon.spice").read_text(),
                                     "gismon")
    missing = [pin for pin in PINS + ("frac",) if pin not in ports]
    if missing:
        raise ngspice.SimulationError(f"gismon has no port {missing[0]} for the modulator")
    kept = [port for port in ports if port not in PINS + ("frac",)]
    text = f""".subckt gismon_fractional {" ".join(kept)}
{chr(10).join(body)}

* fractional logic RTL (Icarus) between fb and the counters' P and S
{logic_lines(where.vdd, image, delay=LAUNCH_DELAYS[where.name])}

* the logic's modulating flag, high while the modulator runs: DN stretch and sampler on
vfrac frac vss {where.vdd:g}
.ends gismon_fractional
"""
    return kept, "gismon_fractional", text


def logic_lines(vdd, image, fb="fb", delay=LAUNCH_DELAY):
    """The d_cosim instance on fb with its bridges, driving nets named as PINS."""
    logic = " ".join(f"{pin}_logic" for pin in PINS)
    half = vdd / 2
    return f"""afb_logic [{fb}] [fb_logic] fb_bridge
alogic [fb_logic] [{logic}] modulator_rtl
apins [{logic}] [{" ".join(PINS)}] pin_bridge
.model fb_bridge adc_bridge in_low={half:.6g} in_high={half:.6g} rise_delay={BRIDGE_DELAY:.6g} fall_delay={BRIDGE_DELAY:.6g}
.model modulator_rtl d_cosim simulation="ivlng" sim_args=["{image}"] delay={delay:.6g}
.model pin_bridge dac_bridge out_low=0 out_high={vdd:.6g} t_rise={PIN_EDGE:.6g} t_fall={PIN_EDGE:.6g}"""


def read_launches(path):
    """fb rise times (s) that the logic saw, with the N on the pins at each, from its record."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ngspice.SimulationError(f"the modulator left no record {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# fb rise"):
        raise ngspice.SimulationError(f"{path} does not begin with the modulator's header")
    times, counts = [], []
    for line in lines[1:]:
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            time, program, swallow = float(fields[0]), int(fields[1]), int(fields[2])
        except ValueError:
            raise ngspice.SimulationError(f"{path}: unreadable line {line!r}") from None
        if not (np.isfinite(time) and 0 <= program <= 15 and 0 <= swallow <= 2):
            raise ngspice.SimulationError(f"{path}: line {line!r} is out of range")
        times.append(1e-12 * time)
        counts.append(3 * program + swallow)
    if len(times) == 0 or np.any(np.diff(times) <= 0):
        raise ngspice.SimulationError(f"{path} holds no fb edges in time order")
    return np.array(times), np.array(counts)


def fractional_count(references, feedback, clock, launches, cycles=CYCLES, seen=SEEN):
    """|clkout edges - sum of N[k]| + |fb edges - cycles| over cycles reference cycles.

    The window and the fb periods are those of count_error. N[k] is the count on the pins
    that the logic recorded at the fb edge that starts period k. Returns the error, the
    clock edges, the fb edges, the N[k] and the periods whose own count is off.
    """
    clock, begin, end, counted, half = counting_window(references, feedback, clock, cycles)
    if len(counted) == 0:
        edges = int(np.count_nonzero((clock >= begin) & (clock < end)))
        return edges + cycles, edges, 0, [], cycles

    # fb periods, each from half a clock period before its edge
    later = feedback[feedback > counted[0]]
    if len(later) >= cycles:
        starts, stop = np.concatenate(([counted[0]], later[:cycles - 1])), later[cycles - 1]
    else:
        stop = end + (counted[0] - begin)
        starts = np.concatenate(([counted[0]], later[later < stop]))
    bounds = np.concatenate((starts, [stop])) - half
    periods = np.array([np.count_nonzero((clock >= low) & (clock < high))
                        for low, high in zip(bounds[:-1], bounds[1:])])

    driven = driven_counts(starts, launches, seen)
    edges = int(periods.sum())
    error = abs(edges - sum(driven)) + abs(len(counted) - cycles)
    return error, edges, len(counted), driven, int(np.count_nonzero(periods != driven))


def driven_counts(feedback, launches, seen=SEEN):
    """The N that the logic drove for the fb period starting at each of the feedback edges.

    Each edge must have exactly one record of the logic within seen after it.
    """
    times, counts = (np.asarray(part) for part in launches)
    driven = []
    for start in np.asarray(feedback, dtype=float):
        match = np.flatnonzero((times >= start) & (times <= start + seen))
        if len(match) != 1:
            raise ngspice.SimulationError(f"the logic recorded {len(match)} fb edges within "
                                          f"{seen * 1e12:.0f} ps of the one at {start * 1e9:.4f} ns")
        driven.append(int(counts[match[0]]))
    return driven


def pins_match(data, launches, half, prefix=""):
    """Stop unless the P and S nets held the recorded N at every recorded fb edge."""
    for time, count in zip(*launches):
        if not 2 * PIN_EDGE < time < data["time"][-1]:
            continue
        levels = [int(np.interp(time, data["time"], data[f"v({prefix}{pin})"]) > half)
                  for pin in PINS]
        seen = 3 * int("".join(map(str, levels[2:])), 2) + int("".join(map(str, levels[:2])), 2)
        if seen != count:
            raise ngspice.SimulationError(f"the pins held N = {seen} at {time * 1e9:.4f} ns, "
                                          f"the logic's record {count}")


def fractional_run(where, n, setting, settled, jump, fraction=FRACTION):
    """The transistor run in fractional mode, with the modulator's RTL driving P and S.

    It starts from the integer settled state, as transistor_run does, with vctrl lowered by
    the jump that start_jump measured. Its own opening run finds the first fb edge, since
    the counters start from rest on the modulator's P and S.
    """
    period = 1 / REFERENCE
    image = modulator_image(where.folder, (FRACTION_WHOLE << 24) + fraction)
    core = fractional_core(where, image)
    # with the modulating flag high the logic drives the fractional table's code
    setting = fractional_setting(setting)
    state = dict(settled["state"])
    state["xdut.vctrl"] -= jump
    # An XSPICE instance would lower trtol from 7 to 1 for the whole run, so the run keeps
    # the integer transistor run's time-step control.
    control = ["set xtrtol=7"]

    source = reference(where, None, None, OPENING)
    vectors = ["v(xdut.fb)", "v(xdut.up)", "v(xdut.dn)"]
    opening_data = ngspice.transient(where.folder, "frac_open",
                                     deck(where, n, setting, source, state, core), 1e-12, OPENING,
                                     vectors, maxstep=TRANSISTOR_MAXSTEP, control=control)
    edge = first_edge(where, opening_data)
    cpu = ngspice.cpu_seconds(where.folder, "frac_open")

    crossing = edge - settled["offset"] - DELTA
    if crossing < 200e-12:
        raise ngspice.SimulationError(f"fractional run: first feedback edge at "
                                      f"{edge * 1e12:.0f} ps is too early")
    stop = crossing + CYCLES * period + 0.5e-9
    source = reference(where, None, crossing - 25e-12, stop)
    record = where.folder / RECORD
    if record.exists():
        record.unlink()
    vectors = ["v(ref)", "v(xdut.fb)", "v(clkout)"] + [f"v(xdut.{pin})" for pin in PINS]
    data = ngspice.transient(where.folder, "frac", deck(where, n, setting, source, state, core),
                             1e-12, stop, vectors, maxstep=TRANSISTOR_MAXSTEP, control=control)
    cpu += ngspice.cpu_seconds(where.folder, "frac")
    half = where.vdd / 2
    references = measure.crossings(data["time"], data["v(ref)"], half, "rise")
    feedback = measure.crossings(data["time"], data["v(xdut.fb)"], half, "rise")
    clock = measure.crossings(data["time"], data["v(clkout)"], half, "rise")
    references = references[references < crossing + (CYCLES - 0.5) * period]
    launches = read_launches(record)
    error, clock_edges, fb_edges, driven, off = fractional_count(references, feedback, clock,
                                                                 launches)
    if len(set(driven)) < 2:
        raise ngspice.SimulationError(f"fractional run: the modulator drove N = {driven} "
                                      f"over the window, so it did not run")

    pins_match(data, launches, half, "xdut.")
    return dict(frac_count_error=error, clock_edges=clock_edges, fb_edges=fb_edges,
                driven=driven, periods_off=off, cpu=cpu)


# both runs

def two_run(where, n=32, setting=None, figures=True, divider=None):
    """Settling run and transistor run at one corner; figures and the settling response.

    divider is (delay, rise) in s from a divider run at n that the caller has made already.
    """
    if setting is None:
        setting = preset(where, n)
        print(f"# preset at {where.name}, N = {n}: {describe(where, setting)}", flush=True)
    if divider is None:
        delay, rise, divider_cpu = divider_delay(where, n)
        source = f"{divider_cpu:.1f} s of CPU"
    else:
        (delay, rise), divider_cpu = divider, 0.0
        source = "from the model bench's divider run"
    voltages, curve = window_points(where, setting["voltages"], setting["curve"])
    fit, residual = fit_curve(voltages, curve, setting["vctrl"])
    print(f"# divider run at {where.name}: delay {delay * 1e12:.1f} ps, fb rise {rise * 1e12:.1f} ps, "
          f"{source}; curve fit residual {residual / 1e6:.2f} MHz", flush=True)
    timing = dict(fit=fit, delay=delay, rise=rise, first=QUIET)
    print(f"# settling run loads, from the block netlists: {describe_loads(settling_loads()[1])}",
          flush=True)

    settled = settling_run(where, n, setting, timing)
    print(f"# settling run at {where.name} (schematic detector, pump, filter and bias; behavioural "
          f"oscillator and dividers): phase_error_ps {settled['phase_error_ps']:.3f}, step_ps "
          f"{settled['step_ps']:.1f}, static offset {settled['offset'] * 1e12:.2f} ps, "
          f"vctrl {settled['vctrl']:.4f} V (started {settled['kick'] * 1e3:.2f} mV low for the "
          f"devices' start), {settled['cpu']:.1f} s of CPU, "
          f"{settled['points']} points at a {settled['maxstep'] * 1e12:.1f} ps step", flush=True)

    # The fractional run needs only the settled state and the jump, so it runs in a child
    # process beside the integer transistor run.
    from benches import ngspice as child_errors
    from benches.model import Background, Ledger
    jump, kick_cpu = start_jump(where, n, setting, settled)
    beside = Background(fractional_run, where, n, setting, settled, jump)
    try:
        checked = transistor_run(where, n, setting, settled, jump, kick_cpu)
    except BaseException:
        beside.process.terminate()
        beside.process.join()
        raise
    print(f"# transistor run at {where.name} (schematic, every block): fout_ghz "
          f"{checked['fout_ghz']:.5f}, power_mw {checked['power_mw']:.3f}, clkout edges "
          f"{checked['clock_edges']} of {CYCLES * n}, fb edges {checked['fb_edges']} of {CYCLES}, "
          f"zero node {checked['zero_change_mv']:+.3f} mV for fb {DELTA * 1e12:+.0f} ps late "
          f"({checked['seen_ps']:+.1f} ps seen on average against the settled offset), "
          f"errors " + " ".join(f"{value * 1e12:.1f}" for value in checked["errors"][:CYCLES])
          + f" ps, {checked['cpu']:.1f} s of CPU", flush=True)
    print(f"# transistor ring at the settled vctrl (started {checked['jump_mv']:.2f} mV low for "
          f"its devices' start), pump idle: fb gains {checked['drift_ps']:+.2f} ps a reference "
          f"cycle on the fitted curve's lock ({checked['drift_ps'] * 1e-12 * REFERENCE * 100:+.4f}%)",
          flush=True)

    # A failed fractional run is raised by the caller after the integer figures are out.
    try:
        fractional = beside.result(Ledger(), "fractional run")
        print(f"# fractional transistor run at {where.name} (schematic, every block, "
              f"N = {FRACTION_WHOLE} + {FRACTION}/2^24 from the N = {n} settled state, the "
              f"fractional logic's RTL in Icarus through d_cosim): clkout edges "
              f"{fractional['clock_edges']} against the sum {sum(fractional['driven'])} of the "
              f"N[k] driven (" + " ".join(map(str, fractional["driven"])) + f"), fb edges "
              f"{fractional['fb_edges']} of {CYCLES}, {fractional['periods_off']} periods off "
              f"their own N[k], launch delay {LAUNCH_DELAYS[where.name] * 1e12:.0f} ps, "
              f"{fractional['cpu']:.1f} s of CPU", flush=True)
    except (ngspice.SimulationError, child_errors.SimulationError) as error:
        fractional = dict(error=error)
        print(f"# fractional transistor run at {where.name} failed: {error}", flush=True)

    result = dict(
        phase_error_ps=settled["phase_error_ps"], step_ps=settled["step_ps"],
        fout_ghz=checked["fout_ghz"], power_mw=checked["power_mw"],
        count_error=checked["count_error"], sign_ok=checked["sign_ok"],
        preset_cpu_s=setting["cpu"], divider_cpu_s=divider_cpu,
        settling_cpu_s=settled["cpu"], transistor_cpu_s=checked["cpu"],
        settling_points=settled["points"],
        response=dict(edges=settled["edges"], errors=settled["errors"],
                      offset=settled["offset"], preset=setting),
        fractional=fractional,
    )
    if figures:
        for name in ("phase_error_ps", "step_ps", "fout_ghz", "power_mw", "count_error",
                     "sign_ok", "preset_cpu_s", "divider_cpu_s", "settling_cpu_s",
                     "transistor_cpu_s", "settling_points"):
            ngspice.figure(name, result[name])
        fractional_figures(fractional)
    return result


def fractional_figures(fractional):
    """The fractional run's figures, or its error."""
    if "error" in fractional:
        raise fractional["error"]
    ngspice.figure("frac_count_error", fractional["frac_count_error"])
    ngspice.figure("frac_periods_off", fractional["periods_off"])
    ngspice.figure("frac_cpu_s", fractional["cpu"])


# whole run

LOCKED_PS = 50          # largest error over the last ten cycles that still counts as locked
# The whole run takes about 90 CPU-minutes on one core (5441 to 5501 s at tt, ss and ff on
# 2026-12-23). Its ngspice run may take up to seven hours of wall time, inside the
# loop_whole bench's 480 minutes, so that a loaded machine slows it rather than stops it.
WHOLE_TIMEOUT = 7 * 3600


def whole(where, n):
    """The whole synthesizer on transistors from the preset with the step, 360 ns after it."""
    setting = preset(where, n)
    print(f"# preset at {where.name}, N = {n}: {describe(where, setting)}", flush=True)
    data, first, cpu = settle(where, n, setting)
    figures, (edges, errors) = judge(where, data, first)
    half = where.vdd / 2
    feedback = measure.crossings(data["time"], data["v(xdut.fb)"], half, "rise")
    clock = measure.crossings(data["time"], data["v(clkout)"], half, "rise")
    error, clock_edges, fb_edges = count_error(edges[-WINDOW:], feedback, clock, n, WINDOW)
    print(f"# whole run at {where.name} (schematic, every block): last ten cycles hold "
          f"{clock_edges} clkout edges of {WINDOW * n} and {fb_edges} fb edges, "
          f"{cpu:.0f} s of CPU", flush=True)
    for name in ("phase_error_ps", "dj_pp_ps", "fout_ghz", "power_mw", "step_ps", "vctrl_v"):
        ngspice.figure(name, figures[name])
    ngspice.figure("supply_current_ma", figures["power_mw"] / where.vdd)
    ngspice.figure("whole_cpu_s", cpu)
    locked = error == 0 and figures["phase_error_ps"] < LOCKED_PS
    record(where, n, setting, first, edges, errors, locked)
    print(f"# whole run: {'locked' if locked else 'not locked'} at N = {n}", flush=True)
    return locked


def record(where, n, setting, first, edges, errors, locked, fraction=None, launches=None,
           residual=None):
    """The whole run's phase error at each reference edge, for make model's overlay.

    A fractional run adds its fraction, the N[k] that the logic drove at each fb edge and
    its lock test's window: the N[k], the predicted wander, the residual and the offset.
    """
    saved = dict(
        generated_by="benches/loop.py --whole (make loop)",
        source="whole transistor run, schematic, every block",
        corner=where.name, n=n, date=datetime.date.today().isoformat(), locked=bool(locked),
        band=int(setting["band"]), code=int(setting["code"]), vctrl=float(setting["vctrl"]),
        first_s=float(first), edges_s=[float(value) for value in edges],
        errors_s=[float(value) for value in errors])
    if fraction is not None:
        saved.update(generated_by="benches/loop.py --whole with LOOP_MODE=frac (make loop MODE=frac)",
                     source="whole transistor run in fractional mode, schematic, every block, "
                            "the fractional logic's RTL in Icarus",
                     fraction=int(fraction),
                     fb_edges_s=[float(value) for value in launches[0]],
                     counts=[int(value) for value in launches[1]],
                     window=residual)
    (where.folder / "whole.json").write_text(json.dumps(saved, indent=1) + "\n")


# whole fractional run

FRACTION_N = FRACTION_WHOLE + FRACTION / 2**24
FRACTION_LABEL = f"{FRACTION_WHOLE} + {FRACTION}/2^24"
# The edge model on tests/cases/blocks_tt.json, driven by the MASH sequence for this word,
# brings the 205 ps step to within 5 ps of an unstepped run by cycle 80 with the ring on its
# curve and by cycle 96 with it 0.2% slow, so the run goes 100 reference cycles past the step.
FRACTIONAL_CYCLES = 100
FRACTIONAL_WINDOW = 20
# The MASH 1-1-1 moves fb by its second-order shaped error, a few output periods either way,
# and the DN stretch holds fb about three output periods behind the reference. Both are known:
# the wander from the N[k] that the logic drove, up to a constant that goes with the offset.
# What is left, the residual, is the loop's own error, judged against the integer run's
# LOCKED_PS. The wander is the MASH's phase error, the second difference of a value in 0 to 1
# output periods, so its mean over K edges is within 2/K periods of zero and the mean phase
# error over the window gives the offset within 0.1 period.
STRETCH_RANGE = (2.77, 3.14)    # the stretch in output periods over corners and bands (doc/design_notes.rst, DN stretch)
# The offset, the window's mean, is within 2/20 of a period of the stretch, so an offset
# outside the range widened by that much means the stretch did not run as designed.
OFFSET_SLACK = 2 / FRACTIONAL_WINDOW


def fractional_lock(errors, counts, n=FRACTION_N):
    """The phase error over a window less the wander that counts predict and less the offset.

    errors are fb less ref at each of the window's reference edges, in s; counts[k] is the N
    that the logic drove for the fb period starting at edge k, so there is one count fewer
    than errors; n is the mean division ratio. Returns the figures in ps (the offset also in
    output periods), the residual in s, whether the largest residual is within LOCKED_PS, and
    whether the offset, the mean phase error over the window, is the stretch's.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise ngspice.SimulationError("the fractional lock needs finite phase errors")
    if len(counts) != len(errors) - 1:
        raise ngspice.SimulationError(f"the fractional lock needs {len(errors) - 1} counts "
                                      f"for {len(errors)} phase errors, not {len(counts)}")
    if not (np.isfinite(n) and n > 0):
        raise ngspice.SimulationError(f"division ratio {n!r} is not positive")
    try:
        predicted = measure.wander(counts, n, REFERENCE)
        left, _ = measure.residual(errors, predicted)
    except measure.MeasureError as error:
        raise ngspice.SimulationError(f"the fractional lock: {error}") from None
    period = 1 / (n * REFERENCE)
    offset = float(np.mean(errors))
    largest = float(np.max(np.abs(left)))
    return dict(phase_error_ps=1e12 * float(np.max(np.abs(errors))),
                residual_ps=1e12 * largest,
                residual_rms_ps=1e12 * float(np.sqrt(np.mean(left**2))),
                offset_ps=1e12 * offset, offset_periods=offset / period,
                wander_pp_ps=1e12 * measure.peak_to_peak(predicted),
                residual=left, predicted=predicted,
                offset_inside=(STRETCH_RANGE[0] - OFFSET_SLACK <= offset / period
                               <= STRETCH_RANGE[1] + OFFSET_SLACK),
                inside=largest <= LOCKED_PS * 1e-12)


def whole_fractional(where):
    """The whole synthesizer on transistors at N = FRACTION_N, with the modulator's RTL in the loop.

    The start is the integer whole run's, from the preset for the fractional channel, with
    the logic clocked by fb from time zero. P and S come from the logic throughout, and the
    pump code from the fractional table, as the logic drives it with the modulating flag high.
    """
    setting = fractional_setting(preset(where, FRACTION_N))
    print(f"# preset at {where.name}, N = {FRACTION_LABEL}: {describe(where, setting)}", flush=True)
    image = modulator_image(where.folder, (FRACTION_WHOLE << 24) + FRACTION)
    core = fractional_core(where, image)
    # An XSPICE instance would lower trtol from 7 to 1 for the whole run, so the run keeps
    # the integer whole run's time-step control. At the integer run's 1 ps maximum step the
    # opening run stopped on a too small time step at tt, so it takes the fractional
    # transistor run's step.
    control = ["set xtrtol=7"]
    record_path = where.folder / RECORD
    vectors = VECTORS + [f"v(xdut.{pin})" for pin in PINS]
    data, first, cpu = settle(where, FRACTION_WHOLE, setting, FRACTIONAL_CYCLES / REFERENCE,
                              core, control, vectors, TRANSISTOR_MAXSTEP)
    launches = read_launches(record_path)
    half = where.vdd / 2
    pins_match(data, launches, half, "xdut.")

    # The last compared edge is left out, so the window's last fb period ends in the run.
    time = data["time"]
    references = measure.crossings(time, data["v(ref)"], half, "rise")
    references = references[references > first - 0.5 / REFERENCE]
    feedback = measure.crossings(time, data["v(xdut.fb)"], half, "rise")
    clock = measure.crossings(time, data["v(clkout)"], half, "rise")
    edges, errors = measure.phase_errors(references, feedback)
    edges, errors = edges[:-1], errors[:-1]
    if len(errors) < FRACTIONAL_WINDOW + 2:
        raise ngspice.SimulationError(f"only {len(errors)} reference edges were compared")
    error, clock_edges, fb_edges, driven, off = fractional_count(
        edges[-FRACTIONAL_WINDOW:], feedback, clock, launches, FRACTIONAL_WINDOW)
    # the N[k] for each compared fb edge of the window but the last
    compared = (edges + errors)[-FRACTIONAL_WINDOW:]
    counts = driven_counts(compared[:-1], launches)
    lock = fractional_lock(errors[-FRACTIONAL_WINDOW:], counts, FRACTION_N)

    begin, end = edges[-FRACTIONAL_WINDOW], edges[-1]
    inside = clock[(clock >= begin) & (clock <= end)]
    fit = np.polyfit(np.arange(len(inside)), inside, 1)
    wander = inside - np.polyval(fit, np.arange(len(inside)))
    fout = measure.frequency(inside)
    figures = dict(
        phase_error_ps=lock["phase_error_ps"], residual_ps=lock["residual_ps"],
        residual_rms_ps=lock["residual_rms_ps"], offset_ps=lock["offset_ps"],
        offset_periods=lock["offset_periods"], wander_pp_ps=lock["wander_pp_ps"],
        dj_pp_ps=1e12 * measure.peak_to_peak(wander),
        fout_ghz=1e-9 * fout, fout_error_ppm=1e6 * (fout / (FRACTION_N * REFERENCE) - 1),
        power_mw=1e3 * measure.average_power(time, -data["i(vdd)"], where.vdd, begin, end),
        step_ps=1e12 * abs(errors[0]),
        vctrl_v=float(np.mean(data["v(xdut.vctrl)"][(time >= begin) & (time <= end)])),
        frac_count_error=error)
    print(f"# whole fractional run at {where.name} (schematic, every block, the fractional "
          f"logic's RTL in Icarus through d_cosim): last {FRACTIONAL_WINDOW} cycles hold "
          f"{clock_edges} clkout edges against the sum {sum(driven)} of the N[k] driven and "
          f"{fb_edges} fb edges, {off} periods off their own N[k]; phase error less the "
          f"wander that the N[k] predict ({lock['wander_pp_ps']:.0f} ps peak to peak) and less "
          f"the offset {lock['offset_ps']:.1f} ps ({lock['offset_periods']:.3f} output periods, "
          f"the stretch being {STRETCH_RANGE[0]} to {STRETCH_RANGE[1]} over corners and bands, "
          f"{'inside' if lock['offset_inside'] else 'outside'} that range widened by {OFFSET_SLACK:.1f}) "
          f"within {lock['residual_ps']:.1f} ps, {LOCKED_PS} ps asked; {cpu:.0f} s of CPU",
          flush=True)
    print("# N[k] over the window: " + " ".join(map(str, driven)), flush=True)
    print("# residual over the window (ps): "
          + " ".join(f"{1e12 * value:.1f}" for value in lock["residual"]), flush=True)
    for name, value in figures.items():
        ngspice.figure(name, value)
    ngspice.figure("supply_current_ma", figures["power_mw"] / where.vdd)
    ngspice.figure("whole_cpu_s", cpu)
    locked = error == 0 and lock["inside"] and lock["offset_inside"]
    record(where, FRACTION_WHOLE, setting, first, edges, errors, locked,
           fraction=FRACTION, launches=launches,
           residual=dict(window_edges_s=[float(value) for value in edges[-FRACTIONAL_WINDOW:]],
                         counts=[int(value) for value in counts],
                         predicted_s=[float(value) for value in lock["predicted"]],
                         residual_s=[float(value) for value in lock["residual"]],
                         offset_s=1e-12 * lock["offset_ps"],
                         offset_periods=lock["offset_periods"]))
    print(f"# whole run: {'locked' if locked else 'not locked'} at N = {FRACTION_LABEL}", flush=True)
    return locked


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", action="store_true",
                        help="the whole synthesizer on transistors, 360 ns after the step")
    parser.add_argument("--replot", nargs=2, metavar=("RUN_FOLDER", "PNG"),
                        help="plot the lock transient of a finished whole run instead of simulating")
    options = parser.parse_args()
    if options.replot:
        replot(*options.replot)
        return 0
    where = ngspice.corner()
    mode = os.environ.get("LOOP_MODE", "int")
    if mode not in ("int", "frac"):
        parser.error(f"LOOP_MODE is int or frac, not {mode!r}")
    if mode == "frac":
        if not options.whole:
            parser.error("LOOP_MODE=frac is for the whole run only")
        return 0 if whole_fractional(where) else 1
    n = int(os.environ.get("LOOP_N", "32"))
    split(n)
    if options.whole:
        return 0 if whole(where, n) else 1
    two_run(where, n)
    return 0


if __name__ == "__main__":
    sys.exit(main())
