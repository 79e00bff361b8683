"""Ring oscillator tuning curves at the buffer output, from the deck benches/ring.cir."""

import argparse
import dataclasses
import datetime
import os
import pathlib
import re
import resource
import shutil
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
from model import measure  # noqa: E402

BANDS = 16
POINTS = 5              # vctrl points a band inside the window
MARGIN = 0.2            # the window runs from 0.2 V to vdd - 0.2 V
CYCLES = 4              # cycles counted in each step at the planned period
LEAST = 3               # a step that shows fewer fails
SETTLE = 2              # periods left out after a change of band
SETTLE_TIME = 250e-12   # and at least this after a change of vctrl, for the tail mirrors
# The model's curves wait only this long after a step of vctrl alone. On the tt model bench's
# transients of 2026-12-23 every point read within 0.011% of its value after two periods.
VCTRL_SETTLE = 300e-12
START = 2.2e-9          # bias start-up and the ring starting from rest
EDGE = 20e-12           # band bits and vctrl
STEPS_A_CYCLE = 50
LONGEST_STEP = 2e-12    # see the deck's options
TARGET = 8e9            # where the power and skew are taken
DECK = pathlib.Path(__file__).resolve().parent / "ring.cir"
SUPPLIES = ("vring", "vbuffer", "vdivider", "vserial")
TIMEOUT = 3600


def window(where, points=POINTS):
    return np.linspace(MARGIN, where.vdd - MARGIN, points)


def planned_period(band, vctrl):
    """A period no shorter than the band's at the slow corner, longer below the window."""
    period = 130e-12 * (1 + 0.16 * band)
    return period * 1.12 if vctrl < MARGIN else period


def order(bands, voltages):
    """(band, vctrl) steps, the voltages up and down in turn, so a band changes at a fixed vctrl."""
    plan = []
    for index, band in enumerate(bands):
        sweep = list(voltages) if index % 2 == 0 else list(voltages)[::-1]
        plan += [(band, float(vctrl)) for vctrl in sweep]
    return plan


def schedule(plan, vdd, vctrl_settle=None):
    """Start, first counted time and end of every step.

    With vctrl_settle, a step that keeps the band of the one before waits no longer than that.
    """
    steps = []
    begin = START
    for index, (band, vctrl) in enumerate(plan):
        period = planned_period(band, vctrl)
        wait = max(SETTLE_TIME, SETTLE * period)
        if vctrl_settle is not None and index > 0 and plan[index - 1][0] == band:
            wait = min(wait, max(SETTLE_TIME, vctrl_settle))
        first = begin + wait
        end = first + CYCLES * period
        steps.append((begin, first, end))
        begin = end
    return steps


def sources(plan, steps, vdd):
    """PWL points (time, level) of the deck's vctrl and band bit sources."""
    levels = {"vcontrol": [vctrl for _, vctrl in plan]}
    for bit in range(4):
        levels[f"vband{bit}"] = [vdd if (band >> bit) & 1 else 0.0 for band, _ in plan]
    points = {}
    for name, values in levels.items():
        points[name] = [(0.0, values[0])]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                edge = steps[index][0]
                points[name] += [(edge, values[index - 1]), (edge + EDGE, values[index])]
    return points


def levels(vdd, plan, steps=None):
    """alter lines that give the deck's supplies vdd and its stepped sources their points."""
    # The supplies get vdd as a number, as the band bits do. ngspice reads 0.7 one ulp above
    # numparam's {vdd}, and that alone moves the time steps and the frequencies by up to 7e-5.
    steps = steps or schedule(plan, vdd)
    lines = [f"alter {source} dc = {vdd:.6g}" for source in SUPPLIES]
    for source, points in sources(plan, steps, vdd).items():
        numbers = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
        lines.append(f"alter @{source}[pwl] = [ {numbers} ]")
    return lines


def script(name, plan, steps, vdd, maxstep):
    """The ngspice script that gives the deck one run's schedule and names its data file."""
    lines = ["*ng_script", f"* {name}: {len(plan)} steps in one transient", ".control",
             f"alterparam maxstep = {maxstep:.6g}",
             f"alterparam stop = {steps[-1][2]:.6g}",
             f"alterparam first = {steps[-1][1]:.6g}",
             "reset"]
    lines += levels(vdd, plan, steps)
    lines += [f"set data = {name}.dat", ".endc", ""]
    return "\n".join(lines)


def deck(where, band, vctrl):
    """The deck's netlist at one band and vctrl, without its analysis, for other benches' runs.

    levels() gives the alter lines that set its sources as the bench's own runs do.
    """
    if not 0 <= int(band) < BANDS:
        raise ngspice.SimulationError(f"band {band} is outside 0 to {BANDS - 1}")
    lines = DECK.read_text().splitlines()[1:]
    body, control, found = [], False, set()
    for line in lines:
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".control":
            control = True
        if control or word in (".options", ".tran", ".csparam", ".end"):
            control = control and word != ".endc"
            continue
        if word == ".include" and len(words) == 2:
            path = {"header.spice": where.header, "cells.spice": where.netlist}.get(
                words[1], (DECK.parent / words[1]).resolve())
            line = f".include {path}"
            found.add(words[1])
        elif re.fullmatch(r"\.param band=\S+", line):
            line = f".param band={int(band)}"
            found.add("band")
        elif re.fullmatch(r"\.param vctrl=\S+", line):
            line = f".param vctrl={float(vctrl):.6g}"
            found.add("vctrl")
        body.append(line)
    missing = {"header.spice", "cells.spice", "band", "vctrl"} - found
    if missing:
        raise ngspice.SimulationError(f"{DECK} has no {', '.join(sorted(missing))} line")
    return "\n".join(body) + "\n"


VECTORS = ["v(clkout)", "v(clkp)", "v(clkn)", "i(vring)", "i(vbuffer)"]


def maximum_step(plan):
    fastest = min(planned_period(band, vctrl) for band, vctrl in plan)
    return min(fastest / STEPS_A_CYCLE, LONGEST_STEP)


def run(where, name, text):
    """The deck in a folder of its own, with the corner's header and cells and the script text."""
    folder = where.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    for source, copy in ((where.header, "header.spice"), (where.netlist, "cells.spice")):
        if not pathlib.Path(source).is_file():
            raise ngspice.SimulationError(f"{name}: {source} is missing")
        shutil.copyfile(source, folder / copy)
    (folder / f"{name}.schedule").write_text(text)
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    command = ["ngspice", "-b", "-D", f"schedule={name}.schedule", str(DECK)]
    # With the deck outside the working folder, ngspice reads .spiceinit from
    # SPICE_USERINIT_DIR, which signoff points at its own (fewer digits in wrdata).
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    return ngspice.run(folder, name, data, len(VECTORS), TIMEOUT, command=command,
                       env=env), folder


def simulate(where, plan, name, vctrl_settle=None):
    """One transient through every (band, vctrl) step of plan, judged step by step."""
    if not plan:
        raise ngspice.SimulationError("no steps to run")
    steps = schedule(plan, where.vdd, vctrl_settle)
    text = script(name, plan, steps, where.vdd, maximum_step(plan))
    data, folder = run(where, name, text)
    result = judge(data, [(first, end) for _, first, end in steps], where.vdd)
    result["cpu"] = ngspice.cpu_seconds(folder, name)
    result["points"] = len(data["time"])
    return result


def split(time, edges, windows):
    """Rising edges inside each (first, end) window, failing on a step with too few."""
    edges = np.asarray(edges, dtype=float)
    found = []
    for index, (first, end) in enumerate(windows):
        inside = edges[(edges > first) & (edges <= end)]
        if len(inside) < LEAST + 1:
            raise ngspice.SimulationError(
                f"step {index} ({first * 1e9:.3f} to {end * 1e9:.3f} ns): "
                f"{max(len(inside) - 1, 0)} cycles, at least {LEAST} needed")
        found.append(inside)
    return found


def judge(data, windows, vdd):
    time = data["time"]
    half = vdd / 2
    rise = measure.crossings(time, data["v(clkout)"], half, "rise")
    if len(rise) < 3:
        raise ngspice.SimulationError("the ring did not start")
    true_edges = [measure.crossings(time, data["v(clkp)"], half, edge) for edge in ("rise", "fall")]
    complement_edges = [measure.crossings(time, data["v(clkn)"], half, edge)
                        for edge in ("fall", "rise")]
    result = dict(frequency=[], ring_power=[], buffer_power=[], skew=[], resolution=[])
    for edges, (first, end) in zip(split(time, rise, windows), windows):
        result["frequency"].append(measure.frequency(edges))
        inside = np.count_nonzero((time >= edges[0]) & (time < edges[-1]))
        result["resolution"].append(inside / (len(edges) - 1))
        result["ring_power"].append(
            measure.average_power(time, -data["i(vring)"], vdd, edges[0], edges[-1]))
        result["buffer_power"].append(
            measure.average_power(time, -data["i(vbuffer)"], vdd, edges[0], edges[-1]))
        skews = []
        for true, complement in zip(true_edges, complement_edges):
            _, skew = measure.phase_errors(true[(true > first) & (true < end)], complement)
            skews.append(measure.worst(skew))
        result["skew"].append(measure.worst(skews))
    return {key: np.array(value) for key, value in result.items()}


def cpu_now():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def curves(where, voltages, name="ring_curves", bands=None):
    """Output frequency in Hz of each band (every band by default) at every vctrl, one transient.

    The table has a row for each band asked for, in order, and a column for each voltage.
    """
    voltages = [float(value) for value in voltages]
    if not voltages or len(set(voltages)) < len(voltages):
        raise ngspice.SimulationError(f"vctrl points {voltages} are empty or repeated")
    bands = list(range(BANDS)) if bands is None else [int(band) for band in bands]
    if not bands or len(set(bands)) < len(bands) or not all(0 <= band < BANDS for band in bands):
        raise ngspice.SimulationError(f"bands {bands} are empty, repeated or out of range")
    plan = order(bands, voltages)
    before = cpu_now()
    result = simulate(where, plan, name, vctrl_settle=VCTRL_SETTLE)
    table = np.zeros((len(bands), len(voltages)))
    for (band, vctrl), frequency in zip(plan, result["frequency"]):
        table[bands.index(band), voltages.index(vctrl)] = frequency
    print(f"# ring curves: {len(plan)} steps in one transient, {result['points']} time points, "
          f"{cpu_now() - before:.1f} s of CPU", flush=True)
    return table


def tuning_curve(where, band, vctrl_points):
    """Output frequencies in Hz of one band at the given control voltages, in one transient."""
    plan = [(band, float(vctrl)) for vctrl in vctrl_points]
    return simulate(where, plan, f"ring_band{band:02d}")["frequency"]


def at_rscale(where, rscale):
    """The corner with its resistors at rscale, through a copy of its header in a folder of its own."""
    text = where.header.read_text()
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines)
             if re.fullmatch(r"\.param\s+rscale\s*=\s*\S+\s*", line)]
    if len(found) != 1:
        raise ngspice.SimulationError(f"{where.header} sets rscale {len(found)} times, not once")
    lines[found[0]] = f".param rscale={rscale:g}"
    folder = where.folder / f"ring_rscale_{rscale:g}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return dataclasses.replace(where, header=header, folder=folder,
                               params=dict(where.params, rscale=float(rscale)))


def swept(where, rscale, steps):
    """Frequencies of some bands at their own vctrl points, with every resistor at rscale.

    steps maps a band to its voltages. One transient, the voltages up and down in turn.
    Returns a list of dicts (rscale, band, voltages, frequencies in Hz).
    """
    plan = []
    for index, (band, voltages) in enumerate(sorted(steps.items())):
        voltages = sorted(float(value) for value in voltages)
        if len(voltages) < 2 or len(set(voltages)) < len(voltages) or not 0 <= band < BANDS:
            raise ngspice.SimulationError(f"band {band} needs two distinct vctrl points or "
                                          f"more, got {voltages}")
        plan += [(band, vctrl) for vctrl in (voltages if index % 2 == 0 else voltages[::-1])]
    if not plan:
        raise ngspice.SimulationError("no bands to run")
    moved = at_rscale(where, rscale)
    before = cpu_now()
    result = simulate(moved, plan, "ring_swept", vctrl_settle=VCTRL_SETTLE)
    runs = {}
    for (band, vctrl), frequency in zip(plan, result["frequency"]):
        runs.setdefault(band, {})[vctrl] = float(frequency)
    print(f"# ring at rscale {rscale:g}: {len(runs)} bands, {len(plan)} steps in one transient, "
          f"{cpu_now() - before:.1f} s of CPU", flush=True)
    return [{"rscale": float(rscale), "band": int(band), "voltages": sorted(found),
             "frequencies": [found[vctrl] for vctrl in sorted(found)]}
            for band, found in sorted(runs.items())]


def overlaps(curves):
    """(top of band k + 1 - bottom of band k) / bottom of band k, in percent."""
    return [100 * (curves[band + 1].max() - curves[band].min()) / curves[band].min()
            for band in range(len(curves) - 1)]


def slopes(voltages, curve):
    local = np.diff(curve) / np.diff(voltages)
    mean = (curve[-1] - curve[0]) / (voltages[-1] - voltages[0])
    return local, mean


def evenness(voltages, curve):
    """The larger of the steepest slope over the band's mean and the mean over the flattest."""
    voltages = np.asarray(voltages, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if voltages.ndim != 1 or voltages.shape != curve.shape or len(voltages) < 2:
        raise ngspice.SimulationError("a curve needs two points or more, one a voltage")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(curve))):
        raise ngspice.SimulationError("a curve holds non-finite values")
    if np.any(np.diff(voltages) <= 0):
        raise ngspice.SimulationError("a curve's voltages must increase")
    local, mean = slopes(voltages, curve)
    if local.min() <= 0:
        raise ngspice.SimulationError("a band's frequency does not rise with vctrl")
    return max(local.max() / mean, mean / local.min())


def sweep(where):
    """Every band across the window and the slowest band at vctrl = 0, in one transient."""
    voltages = window(where)
    plan = order(range(BANDS), voltages) + [(BANDS - 1, 0.0)]
    result = simulate(where, plan, "ring")
    tables = {key: np.zeros((BANDS, len(voltages)))
              for key in ("frequency", "ring_power", "buffer_power", "skew")}
    for index, (band, vctrl) in enumerate(plan[:-1]):
        point = int(np.argmin(np.abs(voltages - vctrl)))
        for key, table in tables.items():
            table[band, point] = result[key][index]
    tables["floor"] = result["frequency"][-1]
    tables["cpu"] = result["cpu"]
    print(f"# corner {where.name}, vdd {where.vdd} V", flush=True)
    print("# window: " + " ".join(f"{value:.4f}" for value in voltages) + " V", flush=True)
    for band in range(BANDS):
        print(f"# band {band:2d}: " + " ".join(f"{value / 1e9:.4f}" for value in
                                                tables["frequency"][band]) + " GHz", flush=True)
    print(f"# {len(plan)} steps, {result['points']} time points, steps a cycle "
          f"{result['resolution'].min():.0f} to {result['resolution'].max():.0f}, "
          f"ngspice's analysis time {result['cpu']:.1f} s", flush=True)
    return voltages, tables


def figures(voltages, tables):
    curves = tables["frequency"]
    pairs = overlaps(curves)
    local_max, ratio = 0.0, 0.0
    for curve in curves:
        ratio = max(ratio, evenness(voltages, curve))
        local_max = max(local_max, slopes(voltages, curve)[0].max())
    nearest = int(np.argmin(np.abs(curves - TARGET)))
    band, point = divmod(nearest, len(voltages))
    out = dict(
        fmin_ghz=curves[-1].min() / 1e9,
        fmax_ghz=curves[0].max() / 1e9,
        overlap_pct=min(pairs),
    )
    out.update({f"overlap_pct_{index}": value for index, value in enumerate(pairs)})
    out.update(
        kvco_max_ghz_per_v=local_max / 1e9,
        kvco_ratio=ratio,
        floor_ghz=tables["floor"] / 1e9,
        power_mw_8ghz=1e3 * tables["ring_power"][band, point],
        buffer_power_mw_8ghz=1e3 * tables["buffer_power"][band, point],
        skew_ps_8ghz=1e12 * abs(tables["skew"][band, point]),
    )
    note = (f"# 8 GHz point: band {band}, vctrl {voltages[point]:.3f} V, "
            f"{curves[band, point] / 1e9:.3f} GHz")
    return out, note


def plot(path, title, voltages, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4))
    colours = plt.cm.viridis(np.linspace(0, 1, len(curves)))
    for band, (curve, colour) in enumerate(zip(curves, colours)):
        axes.plot(voltages, curve / 1e9, ".-", color=colour, lw=0.8, ms=3,
                  label=str(band) if band % 3 == 0 or band == len(curves) - 1 else None)
    axes.axhspan(5.0, 8.0, color="grey", alpha=0.15, lw=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("output frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(title="band", fontsize=7, title_fontsize=7, loc="upper left",
                bbox_to_anchor=(1.01, 1))
    axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def title(corner, date):
    return f"ring bench, schematic, {corner}, run of {date}: 16 bands, output range shaded"


def replot(log, path):
    """The tuning curves of a finished ring bench run, from its output."""
    from model import pump_table
    corner, _, voltages, curves = pump_table.read_ring_log(log)
    date = datetime.date.fromtimestamp(pathlib.Path(log).stat().st_mtime).isoformat()
    plot(path, title(corner, date), voltages, curves)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="also write the tuning curves to this PNG")
    parser.add_argument("--replot", nargs=2, metavar=("LOG", "PNG"),
                        help="plot the curves of a finished run from its output, and run nothing")
    options = parser.parse_args()
    if options.replot:
        replot(*options.replot)
        return
    where = ngspice.corner()
    before = cpu_now()
    voltages, tables = sweep(where)
    values, note = figures(voltages, tables)
    print(note, flush=True)
    for name, value in values.items():
        ngspice.figure(name, value)
    ngspice.figure("ring_cpu_s", cpu_now() - before)
    if options.plot:
        plot(options.plot, title(where.name, datetime.date.today().isoformat()), voltages,
             tables["frequency"])


if __name__ == "__main__":
    main()
