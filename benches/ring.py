"""Ring oscillator tuning curves for every band, measured at the buffer output."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
from model import measure  # noqa: E402

BANDS = 16
POINTS = 5              # vctrl points a band inside the window
MARGIN = 0.2            # the window runs from 0.2 V to vdd - 0.2 V
CYCLES = 20             # cycles counted in each vctrl step
LEAST = 20              # a step that shows fewer is run again, longer
START = 0.3e-9          # start-up from rest at the head of each run
WAKE = 5                # periods of the first step left out while the ring starts
SETTLE = 0.1e-9         # after each vctrl step, plus one period
TARGET = 8e9            # where the power is taken
ATTEMPTS = 3


def window(where, points=POINTS):
    return np.linspace(MARGIN, where.vdd - MARGIN, points)


def guess(band):
    """A period no shorter than the band's at the slow corner."""
    return 140e-12 * (1 + 0.17 * band)


def deck(where, band, vctrl_points, head, hold):
    bits = ["vdd" if (band >> index) & 1 else "0" for index in range(4)]
    ramp = 10e-12
    points = [(0.0, vctrl_points[0])]
    for index, value in enumerate(vctrl_points[1:], start=1):
        edge = head + index * hold
        points += [(edge, vctrl_points[index - 1]), (edge + ramp, value)]
    pwl = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"""{ngspice.includes(where)}
vring vdd 0 {where.vdd}
vbuffer buffer_vdd 0 {where.vdd}
vserial serial_vdd 0 {where.vdd}

* vctrl through a source resistance onto the loop filter's high-frequency capacitor
vcontrol control 0 pwl({pwl})
rcontrol control vctrl 25
cfilter vctrl 0 {{1.2p*cscale}}

xring vctrl {" ".join(bits)} ring_out vdd 0 ring
xsplitter ring_out clkp clkn vdd 0 splitter
xbuffer clkp clkout buffer_vdd 0 buffer

* Each prescaler clock input is estimated as four CML clock-pair gates plus wire, 3 fF,
* until the prescaler exists.
cprescaler_ckp clkp 0 3f
cprescaler_ckn clkn 0 3f

* serializer input on its own supply
Nserial_n serial_in clkout 0 0 nmos_rvt l=20n nfin=16
Nserial_p serial_in clkout serial_vdd serial_vdd pmos_rvt l=20n nfin=16
cserial_wire clkout 0 10f
cserial_out serial_in 0 1f
"""


VECTORS = ["v(clkout)", "v(clkp)", "v(clkn)", "i(vring)", "i(vbuffer)"]


def steps(where, band, vctrl_points, period):
    """One transient with vctrl stepped, and the frequency, powers and skew of each step."""
    vctrl_points = [float(value) for value in vctrl_points]
    if not vctrl_points:
        raise ngspice.SimulationError("no vctrl points")
    name = f"ring_band{band:02d}"
    for attempt in range(ATTEMPTS):
        head = START + WAKE * period
        hold = SETTLE + (CYCLES + 2) * period
        stop = head + len(vctrl_points) * hold
        data = ngspice.transient(where.folder, name, deck(where, band, vctrl_points, head, hold),
                                 1e-12, stop, VECTORS, options="method=trap reltol=1e-4 klu")
        result = judge(where, data, len(vctrl_points), head, hold, period)
        if result is not None:
            result["cpu"] = ngspice.cpu_seconds(where.folder, name)
            return result
        rise = measure.crossings(data["time"], data["v(clkout)"], where.vdd / 2, "rise")
        if len(rise) < 3:
            raise ngspice.SimulationError(f"band {band}: the ring did not start")
        period = 1.2 * np.max(measure.periods(rise[1:]))
    raise ngspice.SimulationError(f"band {band}: under {LEAST} cycles a step after {ATTEMPTS} runs")


def judge(where, data, count, head, hold, period):
    time = data["time"]
    half = where.vdd / 2
    rise = measure.crossings(time, data["v(clkout)"], half, "rise")
    true_edges = [measure.crossings(time, data["v(clkp)"], half, edge) for edge in ("rise", "fall")]
    complement_edges = [measure.crossings(time, data["v(clkn)"], half, edge) for edge in ("fall", "rise")]
    result = dict(frequency=[], ring_power=[], buffer_power=[], skew=[])
    for index in range(count):
        begin = head + index * hold
        first = begin + SETTLE + period if index else begin
        last = begin + hold
        edges = rise[(rise > first) & (rise < last)]
        if len(edges) < LEAST + 1:
            return None
        result["frequency"].append(measure.frequency(edges))
        result["ring_power"].append(
            measure.average_power(time, -data["i(vring)"], where.vdd, edges[0], edges[-1]))
        result["buffer_power"].append(
            measure.average_power(time, -data["i(vbuffer)"], where.vdd, edges[0], edges[-1]))
        skews = []
        for true, complement in zip(true_edges, complement_edges):
            _, skew = measure.phase_errors(true[(true > first) & (true < last)], complement)
            skews.append(measure.worst(skew))
        result["skew"].append(measure.worst(skews))
    return {key: np.array(value) for key, value in result.items()}


def expected(band, slowest):
    """Longest period to plan for in this band, from the bands measured before it.

    The bank makes the period nearly linear in the band, so two bands give the next.
    The floor step in the last band runs up to a tenth slower than the window.
    """
    if band == 0:
        return guess(0)
    if band == 1:
        return 1.12 * slowest[0]
    period = 1.03 * max(2 * slowest[-1] - slowest[-2], slowest[-1])
    return period * 1.12 if band == BANDS - 1 else period


def tuning_curve(where, band, vctrl_points, period=None):
    """Output frequencies in Hz of one band at the given control voltages."""
    return steps(where, band, vctrl_points, period or guess(band))["frequency"]


def overlaps(curves):
    """(top of band k + 1 - bottom of band k) / bottom of band k, in percent."""
    return [100 * (curves[band + 1].max() - curves[band].min()) / curves[band].min()
            for band in range(len(curves) - 1)]


def slopes(voltages, curve):
    local = np.diff(curve) / np.diff(voltages)
    mean = (curve[-1] - curve[0]) / (voltages[-1] - voltages[0])
    return local, mean


def sweep(where):
    voltages = window(where)
    results = []
    slowest = []
    for band in range(BANDS):
        points = voltages if band < BANDS - 1 else np.concatenate(([0.0], voltages))
        result = steps(where, band, points, expected(band, slowest))
        if band == BANDS - 1:
            result["floor"] = result["frequency"][0]
            for key in ("frequency", "ring_power", "buffer_power", "skew"):
                result[key] = result[key][1:]
        results.append(result)
        slowest.append(1 / result["frequency"].min())
        print(f"# band {band:2d}: " + " ".join(f"{value / 1e9:.3f}" for value in result["frequency"])
              + f" GHz, {result['cpu']:.0f} s", flush=True)
    return voltages, results


def figures(where, voltages, results):
    curves = [result["frequency"] for result in results]
    pairs = overlaps(curves)
    local_max, ratio = 0.0, 0.0
    for curve in curves:
        local, mean = slopes(voltages, curve)
        if mean <= 0:
            raise ngspice.SimulationError("a band's frequency does not rise with vctrl")
        local_max = max(local_max, local.max())
        ratio = max(ratio, local.max() / mean)
    flat = np.concatenate(curves)
    nearest = int(np.argmin(np.abs(flat - TARGET)))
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
        floor_ghz=results[-1]["floor"] / 1e9,
        power_mw_8ghz=1e3 * results[band]["ring_power"][point],
        buffer_power_mw_8ghz=1e3 * results[band]["buffer_power"][point],
        skew_ps_8ghz=1e12 * abs(results[band]["skew"][point]),
    )
    note = (f"# 8 GHz point: band {band}, vctrl {voltages[point]:.3f} V, "
            f"{flat[nearest] / 1e9:.3f} GHz, bench CPU {sum(r['cpu'] for r in results):.0f} s")
    return out, note


def plot(path, where, voltages, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4))
    colours = plt.cm.viridis(np.linspace(0, 1, len(results)))
    for band, (result, colour) in enumerate(zip(results, colours)):
        axes.plot(voltages, result["frequency"] / 1e9, ".-", color=colour, lw=0.8, ms=3,
                  label=str(band) if band % 3 == 0 or band == len(results) - 1 else None)
    axes.axhspan(5.0, 8.0, color="grey", alpha=0.15, lw=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("output frequency (GHz)")
    axes.set_title(f"ring bench, schematic, {where.name}: 16 bands, output range shaded",
                   fontsize=9)
    axes.legend(title="band", fontsize=7, title_fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="also write the tuning curves to this PNG")
    options = parser.parse_args()
    where = ngspice.corner()
    voltages, results = sweep(where)
    values, note = figures(where, voltages, results)
    print(note, flush=True)
    for name, value in values.items():
        ngspice.figure(name, value)
    if options.plot:
        plot(options.plot, where, voltages, results)


if __name__ == "__main__":
    main()
