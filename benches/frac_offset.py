"""Fractional spur with an offset leg added to a copy of the pump: charge curves, reference spur, pump noise."""

import dataclasses
import json
import math
import multiprocessing
import os
import pathlib
import re
import sys

import numpy as np

# the package model/ must come before this folder, which holds model.py
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import frac, ngspice, noise, spur  # noqa: E402
from benches import model as bench  # noqa: E402
from model import fractional  # noqa: E402
from model import spur as spurs  # noqa: E402

# The bleed leg draws its share of the code's current all the time. A pulsed leg draws its share
# for a fixed window from each reference edge and is steered to vdd otherwise, so that its
# charge leaves the filter while the UP pulse brings it in. The wide window ends past the
# latest fb edge and reset, so that neither of its edges meets the detector's.
# "none" is the pump as it is, measured the same way, to compare with the frac bench's curve.
ATTEMPTS = {"none": dict(fraction=0.0, pulse=None),
            "eighth": dict(fraction=1 / 8, pulse=None),
            "pulse": dict(fraction=1.0, pulse=(20e-12, 500e-12)),
            "pulse_wide": dict(fraction=0.5, pulse=(20e-12, 1e-9))}
PULSE_EDGE = 20e-12         # the window's ramps, as the detector's outputs
WANDER = 400e-12            # the modulator's reach at 31.5 + 2^-9, either side of the lock

# around the lock first, alternating so vctrl stays near it, then the far side of zero
AROUND = [0, -40, 40, -100, 100, -170, 170, -250, 250, -350, 350, -450, 450]
FAR = [-40, -150, -400]
SCREEN = [-250, -80, 80, 250]
NEAREST = 30e-12            # a far point this near one about the lock is left out
# Every charge and ripple run first takes this many pairs of cycles at the expected lock. The
# first pair after the operating point came out 60 to 70 aC high at ss with the bleed leg.
WARM = 3

SINK = re.compile(r"^\s*nsink(\d)\s+sink\s+sink\1_gate\s+vss\s+vss\s+(\S+)\s+l=(\S+)\s+nfin=(\d+)",
                  re.IGNORECASE)


# the pump with the leg

def sinks(text):
    found = {}
    for line in text.splitlines():
        match = SINK.match(line)
        if match:
            found[int(match.group(1))] = match.groups()[1:]
    if sorted(found) != [0, 1, 2, 3]:
        raise ngspice.SimulationError(f"the pump's sinks are bits {sorted(found)}, not 0 to 3")
    return found


def leg_lines(text, fraction, pulsed=False):
    """The offset leg's devices for the pump in text, mirrored from each bit's sink."""
    kind = "pulsed by leg_on" if pulsed else "always on"
    lines = ["", f"* offset leg at {fraction:g} of each bit's sink, {kind}"]
    for bit, (model, length, fins) in sorted(sinks(text).items()):
        scaled = int(fins) * fraction
        if scaled < 1 or abs(scaled - round(scaled)) > 1e-9:
            raise ngspice.SimulationError(f"bit {bit}'s {fins} fins at {fraction:g} are not "
                                          "a whole number of fins")
        lines.append(f"Nleg{bit} leg sink{bit}_gate vss vss {model} l={length} "
                     f"nfin={int(round(scaled))} $ bit {bit}'s sink at {fraction:g} of its fins")
    if pulsed:
        lines += ["Nleg_out out leg_on leg vss nmos_lvt l=20n nfin=45 $ as the pump's out switch, "
                  "so its charge injection matches",
                  "Nleg_dump vdd leg_onb leg vss nmos_lvt l=20n nfin=45 $ equal to Nleg_out, so the "
                  "sink sees the same drop either way"]
    else:
        lines += ["Nleg_out out vdd leg_stack vss nmos_lvt l=20n nfin=4 $ held on; the stack "
                  "stands for the frac-mode switch and its off leakage",
                  "Nleg_stack leg_stack vdd leg vss nmos_lvt l=20n nfin=4 $ lvt, so 15 uA at code "
                  "15 still passes with out near the top of the window",
                  "Cw_leg_stack leg_stack vss {cwire}"]
    lines.append("Cw_leg leg vss {cwire}")
    return lines


def with_leg(text, fraction, pulsed=False):
    """The netlist text with the leg placed in the pump subcircuit."""
    lines = text.splitlines()
    inside, body, placed = False, [], None
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "pump"
        elif keyword == ".ends" and inside:
            placed = index
            break
        elif inside:
            body.append(line)
    if placed is None:
        raise ngspice.SimulationError("the netlist holds no pump subcircuit")
    if any(line.split()[:1] and line.split()[0].lower().startswith("nleg") for line in body):
        raise ngspice.SimulationError("the pump already holds a leg")
    patched = lines[:placed] + leg_lines("\n".join(body), fraction, pulsed) + lines[placed:]
    return "\n".join(patched) + "\n"


def window_sources(pulse, steady=False):
    """Sources of leg_on and leg_onb: a window from each reference edge of the spur decks,
    or with steady the leg held on, for the noise runs."""
    delay, width = pulse
    if steady:
        on, onb = "{vdd}", "0"
    else:
        # spur.deck puts the reference's half swing at LEAD plus whole periods
        start = spur.LEAD + delay - PULSE_EDGE / 2
        timing = f"{start:.6g} {PULSE_EDGE:g} {PULSE_EDGE:g} {width - PULSE_EDGE:.6g} {spur.PERIOD:g}"
        on, onb = f"pulse(0 {{vdd}} {timing})", f"pulse({{vdd}} 0 {timing})"
    return [".global leg_on leg_onb", f"vleg_on leg_on 0 {on}", f"vleg_onb leg_onb 0 {onb}"]


def variant(where, attempt, steady=False):
    setting = ATTEMPTS.get(attempt)
    if setting is None:
        raise ngspice.SimulationError(f"no attempt {attempt!r}; known: {', '.join(ATTEMPTS)}")
    if setting["fraction"] == 0:
        return where
    pulse = setting["pulse"]
    text = with_leg(where.netlist.read_text(), setting["fraction"], pulse is not None)
    if pulse is not None:
        text += "\n".join(window_sources(pulse, steady)) + "\n"
    name = f"netlist_{attempt}{'_steady' if steady else ''}.spice"
    path = where.folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* pump with the {attempt} offset leg, written by benches/frac_offset.py\n"
                    + text)
    return dataclasses.replace(where, netlist=path)


def expected_lock(setting):
    """The lock offset at which the leg's charge a cycle equals the UP pulse's."""
    if setting["pulse"] is None:
        return setting["fraction"] / spur.REFERENCE
    return setting["fraction"] * setting["pulse"][1]


# charge curves

def study_blocks(where):
    """The blocks of tests/cases at this corner, with the search a loop preset holds."""
    return json.loads((ROOT / "tests" / "cases" / f"blocks_{where.name}.json").read_text())


def points(lock):
    """Offsets about the lock, then the far ones not too near them."""
    near = [lock + 1e-12 * step for step in AROUND]
    far = [1e-12 * value for value in FAR]
    return near + [value for value in far
                   if min(abs(value - other) for other in near) >= NEAREST]


def split_warm(found, count=WARM):
    """A charge run less its first count pairs, which are kept apart as warm."""
    if len(found["offsets"]) <= count or len(found["charges"]) != len(found["offsets"]):
        raise ngspice.SimulationError(f"a run of {len(found['offsets'])} offsets and "
                                      f"{len(found['charges'])} charges has no pair past "
                                      f"{count} warm pairs")
    return dict(found, offsets=list(found["offsets"][count:]),
                charges=list(found["charges"][count:]), warm=list(found["charges"][:count]))


def warmed_run(where, code, vctrl, offsets, warm_at, seed=None, state=None, guess=None):
    found = frac.charge_run(where, code, vctrl, [warm_at] * WARM + list(offsets), seed, state,
                            guess)
    return split_warm(found)


def point_run(arguments):
    """One offset's charge after the warm pairs at the lock, from the operating point."""
    where, code, names, extra, state, tag, index, offset, lock = arguments
    cycles = [lock] * (2 * WARM) + [offset] * 2
    charges = frac.cycle_charges(where, f"{tag}_point{index:02d}", code, names, extra, state,
                                 cycles)
    return charges[:WARM], charges[-1]


def separate_curve(where, code, vctrl, offsets, lock, jobs, seed=None, state=None):
    """A charge curve whose every point starts from the operating point.

    In one run of every offset in turn, vctrl wanders by a few mV with the charge of the
    cycles before, and with a leg the pump's net charge follows it, so a point came out
    up to 70 aC apart with another order of offsets at ss.
    """
    tag = "frac_nominal" if seed is None else f"frac_seed{seed:02d}"
    folder = where.folder / "spur"
    names, extra = spur.netlists(where, seed, folder)
    if state is None:
        state = frac.operating_point(where, code, vctrl, names, extra, folder, tag)
    tasks = [(where, code, names, extra, state, tag, index, offset, lock)
             for index, offset in enumerate(offsets)]
    with multiprocessing.get_context("fork").Pool(jobs) as pool:
        found = pool.map(point_run, tasks)
    return dict(seed=seed, offsets=list(offsets), charges=[charge for _, charge in found],
                warm=[list(warm) for warm, _ in found], state=state)


def seed_run(arguments):
    where, code, vctrl, lock, seed, guess = arguments
    return warmed_run(where, code, vctrl, [lock + 1e-12 * step for step in SCREEN], lock, seed,
                      guess=guess)


def curves(where, point, jobs, expected):
    code, vctrl = point["code"], point["vctrl"]
    nominal = separate_curve(where, code, vctrl, points(expected), expected, jobs)
    nominal["figures"] = fractional.figures(nominal["offsets"], nominal["charges"], reach=WANDER)
    lock = nominal["figures"]["zero_s"]
    tasks = [(where, code, vctrl, lock, seed, nominal["state"]) for seed in frac.SEEDS]
    with multiprocessing.get_context("fork").Pool(jobs) as pool:
        screens = pool.map(seed_run, tasks)
    seed, bends = frac.worst_seed(screens)
    print(f"# bend by seed, slope from {SCREEN[0]:+d} to {SCREEN[1]:+d} ps against {SCREEN[2]:+d} "
          f"to {SCREEN[3]:+d} ps about the lock: " + ", ".join(
              f"{key} {100 * value:+.2f}%" for key, value in sorted(bends.items())), flush=True)
    screened = next(screen for screen in screens if screen["seed"] == seed)
    guess = fractional.zero_crossing(screened["offsets"], screened["charges"])
    worst = separate_curve(where, code, vctrl, points(guess), guess, jobs, seed,
                           screened["state"])
    worst["figures"] = fractional.figures(worst["offsets"], worst["charges"], reach=WANDER)
    print(f"# worst seed {seed}: the largest bend in size", flush=True)
    ngspice.figure("worst_seed", seed)
    found = {"nominal": nominal, f"seed {seed}": worst}
    for name, value in found.items():
        spread = np.ptp([warm[-1] for warm in value["warm"]])
        print(f"# {name}: every point from the operating point after {WARM} pairs at "
              f"{1e12 * value['offsets'][0]:+.0f} ps, whose last charge spans {1e18 * spread:.0f} "
              f"aC over the points", flush=True)
        show(name, value)
    saved = {name: dict(seed=value["seed"], offsets=value["offsets"], charges=value["charges"],
                        warm=value["warm"])
             for name, value in found.items()}
    (where.folder / "charge_curves.json").write_text(json.dumps(saved, indent=1) + "\n")
    return found, screens


def show(name, found):
    figures = found["figures"]
    ordered, charges = fractional.curve(found["offsets"], found["charges"])
    print(f"# charge curve, {name} (ps fC): " + ", ".join(
        f"{1e12 * offset:+.0f} {1e15 * charge:+.3f}" for offset, charge in zip(ordered, charges)),
        flush=True)
    print(f"# {name}: zero at {1e12 * figures['zero_s']:+.2f} ps, slope within "
          f"{1e12 * WANDER:.0f} ps of it {1e6 * figures['slope']:.2f} uA, largest departure "
          f"there {1e18 * figures['departure_c']:.0f} aC", flush=True)
    key = "nominal" if found["seed"] is None else "worst"
    ngspice.figure(f"charge_zero_ps_{key}", 1e12 * figures["zero_s"])
    ngspice.figure(f"charge_slope_ua_{key}", 1e6 * figures["slope"])
    ngspice.figure(f"charge_departure_ac_{key}", 1e18 * figures["departure_c"])


# reference spur and pump noise in lock

def ripple_spur(where, kvco, run):
    """The reference spur of one ripple run at its offset."""
    amplitude = abs(run["current"] * spur.impedance(where))
    return dict(a1_v=amplitude, dbc=spurs.spur_dbc(kvco, amplitude, spur.REFERENCE),
                residual_c=run["charge"], offset_s=run["offset"])


def settled_ripple(where, name, code, names, extra, state, offset, cycles=2 * WARM + 2):
    """spur.ripple_run() on the last of cycles at offset."""
    data = spur.simulate(where, name, code, names, extra, state, [offset] * cycles)
    last = cycles - 1
    c1, c2 = spur.capacitors(where)
    return dict(offset=offset, charge=spur.charges(where, data, (last,))[0],
                current=spurs.current_fourier(data["time"], data["v(xfilter.zero)"],
                                              data["v(vctrl)"], c1, c2, spur.window(last)[0],
                                              spur.PERIOD))


def reference_spur(where, point, seed, state, offset):
    names, extra = spur.netlists(where, seed, where.folder / "spur")
    tag = "nominal" if seed is None else f"seed{seed:02d}"
    run = settled_ripple(where, f"ripple_{tag}", point["code"], names, extra, state, offset)
    return ripple_spur(where, point["kvco"], run)


def seed_ripple(arguments):
    where, point, screen = arguments
    zero = fractional.zero_crossing(screen["offsets"], screen["charges"])
    found = reference_spur(where, point, screen["seed"], screen["state"], zero)
    found["seed"] = screen["seed"]
    return found


def integer_spur(where, point, offset):
    """The same ripple run on the pump as it is, at its static offset."""
    folder = where.folder / "spur"
    names, extra = spur.netlists(where, None, folder)
    state = spur.settled(where, point["code"], point["vctrl"], names, extra, folder, "plain")
    run = settled_ripple(where, "ripple_plain", point["code"], names, extra, state, offset)
    return ripple_spur(where, point["kvco"], run)


def noise_ratio(plain, entry, band=fractional.BAND):
    """The leg's pump entry over the plain one, integrated over band, and at 100 kHz and 1 MHz."""
    frequency = np.asarray(plain["frequency"], dtype=float)
    if not np.allclose(entry["frequency"], frequency):
        raise ngspice.SimulationError("the two pump entries are at other frequencies")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2:
        raise ngspice.SimulationError("fewer than two noise points lie in the band")
    ratio = np.asarray(entry["current_psd"], dtype=float) / np.asarray(plain["current_psd"],
                                                                       dtype=float)
    weights = np.asarray(plain["current_psd"], dtype=float)[inside]
    integrated = (np.trapezoid(ratio[inside] * weights, frequency[inside])
                  / np.trapezoid(weights, frequency[inside]))
    spot = {f"{value / 1e3:g} kHz": float(np.interp(np.log(value), np.log(frequency), ratio))
            for value in (1e5, 1e6)}
    return dict(integrated=float(integrated), spot=spot)


def pump_noise(plain, attempt, point, lock):
    """The pump entry with the leg in lock against the pump as it is.

    Each state of a locked cycle is run with the switches held, the leg held on where the
    cycle has it on, and weighted by its time in the cycle.
    """
    setting = ATTEMPTS[attempt]
    code, vctrl, on_time = point["code"], point["vctrl"], point["on_time"]
    base = noise.pump_noise(plain, code, vctrl)
    cpu = base["cpu"]
    if setting["pulse"] is None:
        parts = noise.switch_noise(variant(plain, attempt), code, vctrl,
                                   {"both": (1, 1), "up": (1, 0), "leg": (0, 0)}, "noise_leg")
        durations = {"both": on_time, "up": lock, "leg": 1 / spur.REFERENCE - on_time - lock}
    else:
        width = setting["pulse"][1]
        parts = noise.switch_noise(variant(plain, attempt, steady=True), code, vctrl,
                                   {"up_leg": (1, 0), "leg": (0, 0)}, "noise_leg")
        alone = noise.switch_noise(plain, code, vctrl, {"up": (1, 0)}, "noise_plain")
        cpu += alone.pop("cpu")
        parts.update(alone, both=base)
        durations = {"both": on_time, "up_leg": min(lock, width), "up": max(lock - width, 0.0),
                     "leg": max(width - lock, 0.0)}
    cpu += parts.pop("cpu")
    entry = noise.gated_entry(parts, durations, on_time, spur.REFERENCE)
    found = noise_ratio(base, entry)
    leg = -parts["leg"]["dc_current"]
    if leg <= 0:
        raise ngspice.SimulationError(f"the leg alone gives {leg:.3g} A out of the filter")
    found.update(leg_current=leg, cpu=cpu, durations=durations)
    return found


def edge_job(arguments):
    blocks, name, found = arguments
    return frac.edge_runs(blocks, name, found)


def main():
    plain = ngspice.corner()
    attempt = os.environ.get("FRAC_OFFSET_ATTEMPT", "eighth")
    jobs = int(os.environ.get("FRAC_OFFSET_JOBS", "2"))
    where = variant(plain, attempt)
    setting = ATTEMPTS[attempt]
    begin = bench.cpu_now()
    blocks = study_blocks(plain)
    point = frac.setting(blocks, frac.fraction_n(frac.JITTER_FRACTION))
    expected = expected_lock(setting)
    window = ("all the time" if setting["pulse"] is None else
              f"for {1e12 * setting['pulse'][1]:.0f} ps from {1e12 * setting['pulse'][0]:.0f} ps "
              "after each reference edge (an ideal source on the steering gates)")
    print(f"# offset leg '{attempt}' at {plain.name}: {setting['fraction']:g} of the code's "
          f"current {window}, lock "
          f"expected near {1e12 * expected:+.0f} ps; code {point['code']}, filter at "
          f"{point['vctrl']:.4f} V, band {point['band']}, Kvco {point['kvco'] / 1e9:.2f} GHz/V, "
          f"N = {point['n']:.6f}; blocks from tests/cases/blocks_{plain.name}.json; detector, "
          f"pump, bias and filter as transistors, open loop, seeds {frac.SEEDS[0]} to "
          f"{frac.SEEDS[-1]} at vt_sigma {1e3 * plain.params['vt_sigma']:g} mV", flush=True)

    found, screens = curves(where, point, jobs, expected)
    offset = blocks["detector"]["offset"][str(point["code"])]
    plain_spur = integer_spur(plain, point, offset)
    print(f"# pump as it is at its static offset {1e12 * offset:+.2f} ps: reference spur "
          f"{plain_spur['dbc']:.1f} dBc, vctrl {1e6 * plain_spur['a1_v']:.1f} uV at 250 MHz",
          flush=True)
    ngspice.figure("reference_spur_dbc_plain", plain_spur["dbc"])
    if setting["fraction"] == 0:
        print("# no leg: the reference spur and the pump entry are the pump's own", flush=True)
    else:
        leg_figures(where, plain, attempt, point, found, screens, jobs)
    curve_cpu = bench.cpu_now() - begin
    spur_runs(blocks, found, jobs)
    ngspice.figure("transistor_cpu_s", curve_cpu)
    ngspice.figure("study_cpu_s", bench.cpu_now() - begin)


def leg_figures(where, plain, attempt, point, found, screens, jobs):
    nominal = found["nominal"]
    ripples = [reference_spur(where, point, None, nominal["state"], nominal["figures"]["zero_s"])]
    ripples[0]["seed"] = None
    with multiprocessing.get_context("fork").Pool(jobs) as pool:
        ripples += pool.map(seed_ripple, [(where, point, screen) for screen in screens])
    for ripple in ripples:
        name = "nominal" if ripple["seed"] is None else f"seed {ripple['seed']}"
        print(f"# {name}: reference spur with the leg {ripple['dbc']:.1f} dBc, vctrl "
              f"{1e6 * ripple['a1_v']:.1f} uV at 250 MHz, {1e18 * ripple['residual_c']:+.0f} aC "
              f"left in the cycle at {1e12 * ripple['offset_s']:+.1f} ps", flush=True)
    worst = max(ripples, key=lambda ripple: ripple["dbc"])
    ngspice.figure("reference_spur_dbc_nominal", ripples[0]["dbc"])
    ngspice.figure("reference_spur_dbc", worst["dbc"])
    ngspice.figure("reference_spur_seed", 0 if worst["seed"] is None else worst["seed"])

    lock = found["nominal"]["figures"]["zero_s"]
    pump = pump_noise(plain, attempt, point, lock)
    print(f"# pump entry with the leg over the pump as it is: {pump['integrated']:.2f} over "
          f"{fractional.BAND[0] / 1e3:g} kHz to {fractional.BAND[1] / 1e6:g} MHz weighted by "
          f"the plain PSD, " + ", ".join(f"{value:.2f} at {key}" for key, value
                                         in pump["spot"].items())
          + f"; leg {1e6 * pump['leg_current']:.2f} uA; states weighted by time in a cycle "
          f"locked at {1e12 * lock:+.0f} ps", flush=True)
    ngspice.figure("pump_noise_ratio", pump["integrated"])
    ngspice.figure("pump_noise_ratio_db", 10 * math.log10(pump["integrated"]))
    ngspice.figure("leg_ua", 1e6 * pump["leg_current"])


def spur_runs(blocks, found, jobs):
    names = list(found)
    with multiprocessing.get_context("fork").Pool(min(jobs, len(names))) as pool:
        parts = pool.map(edge_job, [(blocks, name, found[name]) for name in names])
    runs = {}
    for part in parts:
        runs.update(part)
    for name in names:
        low, high = runs[(name, "jitter")]["offset_range"]
        print(f"# {name}, jitter run: offsets {1e12 * low:+.0f} to {1e12 * high:+.0f} ps",
              flush=True)
    frac.spur_figures(blocks, runs)


if __name__ == "__main__":
    main()
