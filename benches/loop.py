"""Whole synthesizer on transistors, from a preset band and control voltage with a phase step."""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
from model import measure  # noqa: E402

REFERENCE = 250e6
STEP = 205e-12          # phase step asked for at the first reference edge
SETTLE = 360e-9         # run length after the step, about three R*C1 tails
CLEAR = 1e-9            # fb edges before this come from the counters' initial state
CLEARING = 300e-12      # width of the pulse that clears the detector
WINDOW = 10             # reference cycles judged at the end
UNIT_CURRENT = 8e-6
NOMINAL = dict(current=56e-6, kvco=4e9, n=32)   # 7.5 MHz with the loop filter's defaults


def split(n):
    """P and S for N = 3P + S, S from 0 to 2."""
    for swallow in range(3):
        program = (n - swallow) / 3
        if program == int(program) and 6 <= program <= 10:
            return int(program), swallow
    raise ValueError(f"N = {n} is outside 20 to 32")


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def choose_band(where, target, tuning_curve):
    """Binary band search at vdd/2, as the logic does, then the nearer neighbour."""
    middle = where.vdd / 2
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if tuning_curve(where, trial, [middle])[0] >= target:
            band = trial
    neighbour = min(band + 1, 15)
    here = tuning_curve(where, band, [middle])[0]
    there = tuning_curve(where, neighbour, [middle])[0]
    return neighbour if abs(there - target) < abs(here - target) else band


def preset(where, n, tuning_curve):
    """Band, control voltage and pump code for lock at n times the reference."""
    target = n * REFERENCE
    band = choose_band(where, target, tuning_curve)
    window = np.linspace(0.2, where.vdd - 0.2, 7)
    curve = np.asarray(tuning_curve(where, band, window))
    if not (curve.min() <= target <= curve.max()):
        raise ngspice.SimulationError(
            f"band {band} spans {curve.min()/1e9:.3f} to {curve.max()/1e9:.3f} GHz, "
            f"not {target/1e9:.3f} GHz")
    order = np.argsort(curve)
    vctrl = float(np.interp(target, curve[order], window[order]))
    slope = np.gradient(curve, window)
    kvco = float(np.interp(vctrl, window, slope))
    current = NOMINAL["current"] * NOMINAL["kvco"] / kvco * n / NOMINAL["n"]
    code = int(np.clip(round(current / UNIT_CURRENT), 1, 15))
    return dict(band=band, vctrl=vctrl, kvco=kvco, code=code, target=target)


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


def deck(where, n, setting, source):
    program, swallow = split(n)
    rail = {0: "0", 1: "vdd"}
    pins = [rail[b] for b in bits(setting["band"], 4)]
    pins += [rail[b] for b in bits(setting["code"], 4)]
    pins += [rail[b] for b in bits(program, 4)]
    pins += [rail[b] for b in bits(swallow, 2)]
    v0 = setting["vctrl"]
    return f"""{ngspice.includes(where, "prescaler", "counters", "gismon")}
vdd vdd 0 {where.vdd}
vserial serial_vdd 0 {where.vdd}

* reference behind its source impedance
{source}
rref ref_source ref 100

xdut ref clkout {" ".join(pins)} 0 vdd 0 gismon

* serializer input
Nload_n serial_in clkout 0 0 nmos_rvt l=20n nfin=16
Nload_p serial_in clkout serial_vdd serial_vdd pmos_rvt l=20n nfin=16
Cload_wire clkout 0 10f
Cload_out serial_in 0 1f

.ic v(xdut.vctrl)={v0} v(xdut.xfilter.zero)={v0}
"""


VECTORS = ["v(ref)", "v(xdut.fb)", "v(clkout)", "v(xdut.vctrl)", "i(vdd)"]


def opening(where, n, setting, name, clear, stop):
    source = reference(where, clear, None, stop)
    vectors = ["v(xdut.fb)", "v(xdut.up)", "v(xdut.dn)"]
    return ngspice.transient(where.folder, name, deck(where, n, setting, source),
                             1e-12, stop, vectors)


def high(data, net, time, level):
    return np.interp(time, data["time"], data[f"v(xdut.{net})"]) > level


def start(where, n, setting):
    """Clearing pulse and time of the first reference edge of the step.

    The counters and the detector start from an arbitrary state, and fb can rise
    right after time zero and leave DN set. A lone reference pulse at CLEAR then
    resets the detector. With the reference otherwise low, nothing before the
    first counted fb edge depends on the reference, so that edge, found in a
    short run, places the step exactly.
    """
    half = where.vdd / 2
    early = opening(where, n, setting, "loop_clear", None, CLEAR)
    if high(early, "up", CLEAR, half):
        raise ngspice.SimulationError("the detector starts with UP set")
    clear = CLEAR if high(early, "dn", CLEAR, half) else None

    data = opening(where, n, setting, "loop_start", clear, 16e-9)
    edges = measure.crossings(data["time"], data["v(xdut.fb)"], half, "rise")
    edges = edges[edges > CLEAR + CLEARING + 100e-12]
    if len(edges) == 0:
        raise ngspice.SimulationError("no feedback edge within 16 ns of start")
    before = edges[0] - 20e-12
    if high(data, "up", before, half) or high(data, "dn", before, half):
        raise ngspice.SimulationError("the detector is not idle before the first feedback edge")
    # the ramp crosses half swing 25 ps after it begins
    return clear, edges[0] + STEP - 25e-12


def settle(where, n, setting):
    clear, first = start(where, n, setting)
    stop = first + SETTLE
    source = reference(where, clear, first, stop)
    data = ngspice.transient(where.folder, "loop", deck(where, n, setting, source),
                             1e-12, stop, VECTORS)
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


def replot(folder, path):
    """Plot the lock transient of a finished loop run from its folder."""
    folder = pathlib.Path(folder)
    header = (folder / "header.spice").read_text()
    found = [line.split("=")[1] for line in header.splitlines() if line.startswith(".param vdd=")]
    if len(found) != 1:
        raise ngspice.SimulationError(f"no supply in {folder / 'header.spice'}")
    corner = ngspice.Corner(name=folder.name, process="", vdd=float(found[0]), temp=0.0,
                            header=folder / "header.spice", netlist=folder / "cells.spice",
                            folder=folder, seed=None)
    data = ngspice.read_wrdata(folder / "loop.dat", len(VECTORS))
    rises = measure.crossings(data["time"], data["v(ref)"], corner.vdd / 2, "rise")
    # the step's train starts after the clearing pulse, if there was one
    step = rises[rises > CLEAR + CLEARING][0]
    _, errors = judge(corner, data, step)
    plot(path, corner, data, errors,
         f"loop bench, schematic, {corner.name}, N = 32: vctrl and phase error after a 205 ps step")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--replot", nargs=2, metavar=("RUN_FOLDER", "PNG"),
                        help="plot the lock transient of a finished run instead of simulating")
    options = parser.parse_args()
    if options.replot:
        replot(*options.replot)
        return
    import ring

    where = ngspice.corner()
    n = int(os.environ.get("LOOP_N", "32"))
    setting = preset(where, n, ring.tuning_curve)
    print(f"# preset at {where.name}: band {setting['band']}, vctrl {setting['vctrl']:.4f} V, "
          f"local Kvco {setting['kvco']/1e9:.2f} GHz/V, pump code {setting['code']}", flush=True)
    data, first, cpu = settle(where, n, setting)
    figures, errors = judge(where, data, first)
    for name, value in figures.items():
        ngspice.figure(name, value)
    ngspice.figure("supply_current_ma", figures["power_mw"] / where.vdd)
    ngspice.figure("loop_cpu_s", cpu)


if __name__ == "__main__":
    main()
