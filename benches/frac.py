"""Fractional mode from block runs at the corner: bandwidth, the pump's charge curve, jitter and spurs."""

import argparse
import json
import math
import multiprocessing
import pathlib
import sys
import time

import numpy as np

# the package model/ must come before this folder, which holds model.py
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model as bench  # noqa: E402
from benches import ngspice, spur  # noqa: E402
from model import fractional, loop_filter, mash  # noqa: E402
from model import spur as spurs  # noqa: E402

REFERENCE = 250e6
M = 1 << 24
CHANNELS = [20 + 0.5 * step for step in range(25)]      # 20, 20.5, ... 32
P, S = 10, 1                                            # N = 31
JITTER_FRACTION = 0.5 + 2 ** -9
SPUR_FRACTIONS = {"2^-6": 2 ** -6, "2^-8": 2 ** -8, "2^-10": 2 ** -10, "2^-12": 2 ** -12,
                  "2^-14": 2 ** -14, "0.5 + 2^-8": 0.5 + 2 ** -8, "1 - 2^-8": 1 - 2 ** -8,
                  "1 - 2^-12": 1 - 2 ** -12}
SEEDS = range(1, 21)
EIGHT_GHZ = "1 - 2^-12"

# Spread spectrum on the integer channel N = 32 (mode 0x06, F = 0), at the depth register's
# value out of reset (157, 4791 ppm). The label reads N = 31 + 1 where channels are listed.
SPREAD_ONLY = "1 with spread"
SPREAD_P, SPREAD_S = 10, 2
SPREAD_DEPTH = 157

# Channels on one band and code whose lock voltages lie this close share one point's curves.
SHARE_VOLTS = 5e-3

# The detector stretches DN by three output periods while the modulator runs, so the loop
# locks with fb that much late. The curve's offsets, fb edge less ref edge, are taken in
# output periods from there, alternating so vctrl stays near lock, and reach past the
# modulator's wander of two periods either way.
STRETCH = 3.0
OFFSETS = [0.0, -0.15, 0.15, -0.5, 0.5, -1.5, 1.5, -2.8, 2.8]
# Every seed is first run at these three offsets only, at the point with the most spur
# channels, and its reference spur is taken from the same runs. The seed whose middle point
# stands furthest from the chord of the outer two is the worst and gets the whole curve at
# every point.
SCREEN = [-1.2, 0.0, 1.2]
# The reference's duty at each corner; the pulses must end before ref falls and the sampler
# closes, and ss takes the specification's 45%.
DUTY = {"ss": 0.45}
WORKERS = 4                # processes that share the charge runs and then the edge runs

RETRY_MAXSTEP = 5e-12      # a charge run that fails at the spur bench's 20 ps is run once more

SETTLE = 2048               # reference cycles dropped at the start of each edge run
CYCLES = 1 << 15            # 131 us, 7.6 kHz bins


def piece(name):
    return bench.piece("model.mash", name)


def fraction_n(fraction):
    """N = 31 + fraction as the 24-bit fraction register can hold it."""
    return 3 * P + S + int(round(fraction * M)) / M


def fraction_word(fraction):
    """The modulator's word for N = 31 + fraction, and that N."""
    word = piece("setting_word")(P, S, int(round(fraction * M)), fractional=True)
    if word != round(fraction_n(fraction) * M):
        raise ngspice.SimulationError(f"setting_word gave {word} for N = {fraction_n(fraction)}")
    return word, word / M


def sequence(word, count, dither=True):
    return np.asarray(piece("counts")(piece("words")(word, count), dither=dither))


def spread_word():
    """The modulator's word at N = 32, F = 0, and the triangle's step at SPREAD_DEPTH."""
    word = piece("setting_word")(SPREAD_P, SPREAD_S, 0, fractional=True)
    return word, piece("spread_step")(word, SPREAD_DEPTH)


# blocks

def measure_blocks(where, ledger):
    """Band search, the chosen bands' curves, the pump, delays and offsets, as a loop preset.

    Every band is run at vdd/2 for the search in one transient, and then the bands
    that the channels of CHANNELS choose across the window in another, each beside
    the detector, pump and divider runs.
    """
    voltages = np.linspace(bench.MARGIN, where.vdd - bench.MARGIN, bench.POINTS)
    curves_of = bench.piece("benches.ring", "curves")
    searching = bench.Background(curves_of, where, [where.vdd / 2], "frac_bands")
    # The fractional rows run on the fractional table, which the logic drives while the
    # modulator runs; the cold start also passes through the integer table's codes.
    table = [int(code) for code in bench.piece("model.pump_table", "fractional_codes")()]
    integer = [int(code) for code in bench.piece("model.pump_table", "codes")()]
    used = sorted(set(table) | set(integer))
    pump = bench.pump_entry(ledger.run("pump", bench.piece("benches.blocks", "pump_currents"),
                                       where, used))
    if pump["codes"] != used:
        raise ngspice.SimulationError(f"pump currents came for codes {pump['codes']}, not {used}")
    reset = bench.picked(ledger.run("reset", bench.piece("benches.blocks", "reset_delay"), where),
                         "reset_ps", 1e-12, "reset_delay")

    # chosen bands across the window, beside the divider
    search = bench.band_search(searching.result(ledger, "ring"), where.vdd)
    choose = bench.piece("model.search", "choose_band")
    bands = sorted({int(choose(search["frequencies"], n * REFERENCE)) for n in CHANNELS})
    # In two transients at once, split after an even count of bands, so that every band
    # sweeps vctrl in the same direction as it would in one transient.
    split = 2 * ((len(bands) + 2) // 4)
    tracing = [bench.Background(curves_of, where, voltages, f"frac_curves_{which}", part)
               for which, part in (("fast", bands[:split]), ("slow", bands[split:])) if part]
    divider = bench.picked(ledger.run("divider", bench.piece("benches.blocks", "divider_delay"),
                                      where), "delay_ps", 1e-12, "divider_delay")
    static_offset = bench.piece("benches.spur", "static_offset")
    offsets, guess = {}, None
    for code in used:
        found = ledger.run("offset", static_offset, where, code, where.vdd / 2, ripple=False,
                           guess=guess)
        offsets[code], guess = found["offset_s"], found["state"]
    curves = np.vstack([np.asarray(half.result(ledger, "ring")) for half in tracing])

    blocks = bench.assemble(where, voltages, curves, table, pump, reset, offsets, divider, None,
                            bands=bands)
    blocks["search"] = search
    return blocks


def setting(blocks, n):
    """Band, lock voltage, local Kvco and the fractional code at n, with the pump current."""
    found = bench.preset(blocks, n, bench.piece("model.search", "choose_band"))
    pump = blocks["pump"]
    row = pump["codes"].index(found["code"])
    up = np.interp(found["vctrl"], pump["voltages"], pump["up"][row])
    dn = np.interp(found["vctrl"], pump["voltages"], pump["dn"][row])
    # Both sources conduct for the stretch as well as the reset pulse, and the pump's noise
    # is weighted by that time a cycle.
    stretch = STRETCH / (found["n"] * REFERENCE)
    found.update(icp=float(0.5 * (up + dn)),
                 on_time=blocks["detector"]["reset_delay"] + stretch)
    return found


def print_blocks(blocks):
    print(f"# bands {', '.join(map(str, blocks['bands']))} for N = 20 to 32 in steps of 0.5; "
          f"fractional pump codes {', '.join(map(str, blocks['table']))} (model/pump_table.py, "
          f"the table that the logic drives while the modulator runs)", flush=True)
    ngspice.figure("reset_delay_ps", 1e12 * blocks["detector"]["reset_delay"])
    ngspice.figure("divider_delay_ps", 1e12 * blocks["divider_delay"])
    for code, value in sorted(blocks["detector"]["offset"].items(), key=lambda item: int(item[0])):
        ngspice.figure(f"offset_ps_code_{code}", 1e12 * value)


# bandwidth over the fractional channels

def sweep_steps(where, blocks):
    linear = bench.piece("model.linear", "swept_points")
    steps = linear(blocks, REFERENCE, CHANNELS, blocks["search"]["frequencies"])
    rscales = bench.piece("model.linear", "swept_rscales")(blocks)
    codes = sorted({int(blocks["table"][band]) for band in steps})
    print(f"# passive sweep: bands {', '.join(map(str, steps))} and pump codes "
          f"{', '.join(map(str, codes))} run again at rscale "
          f"{', '.join(f'{value:g}' for value in rscales)}", flush=True)
    return bench.Background(bench.swept_runs, where, steps, rscales, codes)


def linear_figures(where, ledger, blocks, sweeping):
    found = sweeping.result(ledger, "swept")
    blocks["swept"], blocks["swept_pump"] = found["ring"], found["pump"]
    bench.save_blocks(blocks, where.folder / "blocks.json")
    for n in CHANNELS:
        setting(blocks, n)          # the search and the band's curve must agree at every N
    sweep = bench.piece("model.linear", "held_sweep")
    worst = ledger.run("linear", sweep, blocks, REFERENCE, None, CHANNELS,
                       blocks["search"]["frequencies"], blocks["table"])
    duties = sorted({case["duty"] for case in worst["cases"]})
    print(f"# fractional mode at N = 20 to 32 in steps of 0.5, {len(worst['cases'])} cases, "
          f"each at its own band and local Kvco, with the pump table's codes and the "
          f"sampler's hold at ref duty {' and '.join(f'{100 * duty:.0f}%' for duty in duties)}",
          flush=True)
    for figure in ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg"):
        case = worst[figure]
        print(bench.case_note(figure, case) + f", duty {100 * case['duty']:.0f}% "
              f"({1e9 * case['duty'] / REFERENCE:.2f} ns hold)", flush=True)
        ngspice.figure(figure, case["value"])


# the pump's charge curve

def duty(where):
    return DUTY.get(where.name, 0.5)


def offsets_at(point, periods):
    """Offsets in seconds of periods output periods past the stretch, at point's N."""
    period = 1 / (point["n"] * REFERENCE)
    return [(STRETCH + value) * period for value in periods]


def operating_point(where, point, names, extra, folder, tag, guess=None):
    """spur.settled() from guess (the nominal circuit's nodes), and once more with its bias,
    pump and filter nodes as a nodeset if it fails."""
    code, vctrl, band = point["code"], point["vctrl"], point["band"]
    try:
        return spur.settled(where, code, vctrl, names, extra, folder, tag, band, duty(where),
                            guess)
    except ngspice.SimulationError as error:
        if guess is None:
            raise
        # At ff seed 4 left gmin stepping on the bias loop even from the rough point.
        print(f"# {tag}: {error}; operating point again from the nominal circuit's nodes",
              flush=True)
    body, _ = spur.deck(where, code, [0.0], names, extra, detector=False, band=band,
                        duty=duty(where))
    body += f"vhold vctrl 0 {vctrl}\n"
    held = {net: value for net, value in guess.items() if not net.startswith("xpfd.")}
    try:
        nodes = ngspice.operating_point(folder, f"{tag}_op_nominal", body + spur.nodeset(held),
                                        spur.OPTIONS)
    except ngspice.SimulationError as error:
        # At ff seed 16 the full-tolerance op fails on the bias loop from every start. The
        # transient starts from the rough point instead, an operating point at reltol 1e-3.
        print(f"# {tag}: {error}; the transient starts from the rough operating point",
              flush=True)
        nodes = ngspice.operating_point(folder, f"{tag}_op_nominal_rough",
                                        body + spur.nodeset(held), spur.ROUGH_OPTIONS)
    return spur.periodic_start(where, code, nodes, names, extra, folder, tag, band, duty(where),
                               guess)


def place(point):
    return f"_{1e3 * point['vctrl']:.0f}mv"


def charge_run(where, point, offsets, seed=None, state=None, guess=None):
    """Charge into the filter a cycle at each offset, two cycles each, the second measured,
    with the 250 MHz current behind the sampler in the same cycles."""
    tag = ("frac_nominal" if seed is None else f"frac_seed{seed:02d}") + place(point)
    folder = where.folder / "spur"
    names, extra = spur.netlists(where, seed, folder)
    if state is None:
        state = operating_point(where, point, names, extra, folder, tag, guess)
    cycles = [offset for offset in offsets for _ in range(2)]
    name = f"{tag}_charge{len(offsets)}"
    charges, currents = cycle_charges(where, name, point, names, extra, state, cycles)
    return dict(seed=seed, offsets=list(offsets), charges=charges, currents=currents,
                state=state)


def cycle_charges(where, name, point, names, extra, state, cycles):
    """Charge and filter current of every second cycle of a spur-deck run in fractional mode,
    once more at a finer step if it stops."""
    mode = dict(band=point["band"], duty=duty(where))
    try:
        data = spur.simulate(where, name, point["code"], names, extra, state, cycles, **mode)
    except ngspice.SimulationError as error:
        # At ff the nominal curve stopped on a time step too small at the ref input
        # (100 ohm into cwire) near the -250 ps pair; a finer maximum step passes it.
        print(f"# {name}: {error}; run again at a {1e12 * RETRY_MAXSTEP:g} ps maximum step",
              flush=True)
        data = spur.simulate(where, f"{name}_fine", point["code"], names, extra, state, cycles,
                             RETRY_MAXSTEP, **mode)
    measured = range(1, len(cycles), 2)
    return spur.charges(where, data, measured), spur.filter_currents(where, data, measured)


def turns(taken, count):
    """Indices below count, each handed once to whichever process sharing taken asks first.

    taken is a multiprocessing Value shared by every process of one stage.
    """
    while True:
        with taken.get_lock():
            index = taken.value
            taken.value += 1
        if index >= count:
            return
        yield index


def charge_worker(where, tasks, taken):
    """charge_run() on the tasks this process takes in turn, by their index in tasks."""
    found = {}
    for index in turns(taken, len(tasks)):
        point, seed, offsets, state, guess = tasks[index]
        found[index] = charge_run(where, point, offsets, seed, state, guess)
    return found


def shared(ledger, name, function, head, tasks):
    """function(*head, tasks, taken) in WORKERS processes at once, results in task order."""
    taken = multiprocessing.get_context("fork").Value("i", 0)
    workers = [bench.Background(function, *head, tasks, taken)
               for _ in range(min(WORKERS, len(tasks)) - 1)]
    found = ledger.run(name, function, *head, tasks, taken)
    for worker in workers:
        found.update(worker.result(ledger, name))
    missing = sorted(set(range(len(tasks))) - set(found))
    if missing:
        raise ngspice.SimulationError(f"{name}: no result for tasks {missing}")
    return [found[index] for index in range(len(tasks))]


def worst_seed(screens):
    """The screened seed whose kink is largest in size, with every seed's figures."""
    kinks = {}
    for screen in screens:
        offsets, charges = fractional.curve(screen["offsets"], screen["charges"])
        early = np.polyfit(offsets[:2], charges[:2], 1)[0]
        late = np.polyfit(offsets[2:], charges[2:], 1)[0]
        kinks[screen["seed"]] = (late - early) / (0.5 * (late + early))
    if not kinks:
        raise ngspice.SimulationError("no seed was screened")
    seed = max(kinks, key=lambda key: abs(kinks[key]))
    return seed, kinks


def rank_seeds(screens):
    """The screened seed whose points stand furthest from their own straight line.

    Returns that seed, each seed's departure (the largest distance of a point from the
    least-squares line through its points, over the line's slope, in s) and its kink,
    the slope through its last two points against that through its first two.
    """
    departures, kinks = {}, {}
    for screen in screens:
        offsets, charges = (np.asarray(screen[key], dtype=float) for key in ("offsets", "charges"))
        order = np.argsort(offsets)
        offsets, charges = offsets[order], charges[order]
        if (offsets.shape != charges.shape or len(offsets) < 3 or np.any(np.diff(offsets) <= 0)
                or not np.all(np.isfinite(charges))):
            raise ngspice.SimulationError(f"seed {screen['seed']}'s screen is not three or more "
                                          f"finite charges at distinct offsets")
        slope, intercept = np.polyfit(offsets, charges, 1)
        early = np.polyfit(offsets[:2], charges[:2], 1)[0]
        late = np.polyfit(offsets[-2:], charges[-2:], 1)[0]
        if not (slope > 0 and early > 0 and late > 0):
            raise ngspice.SimulationError(f"seed {screen['seed']}'s screen does not rise "
                                          f"with the offset")
        departures[screen["seed"]] = float(np.max(np.abs(charges - slope * offsets - intercept))
                                           / slope)
        kinks[screen["seed"]] = (late - early) / (0.5 * (late + early))
    if not departures:
        raise ngspice.SimulationError("no seed was screened")
    seed = max(departures, key=departures.get)
    return seed, departures, kinks


def print_curve(name, found, key=None):
    figures = fractional.figures(found["offsets"], found["charges"], about=None)
    offsets, charges = fractional.curve(found["offsets"], found["charges"])
    points = ", ".join(f"{1e12 * offset:+.0f} {1e15 * charge:+.3f}"
                       for offset, charge in zip(offsets, charges))
    print(f"# charge curve, {name} (ps fC): {points}", flush=True)
    print(f"# {name}: zero at {1e12 * figures['zero_s']:+.2f} ps, slope "
          f"{1e6 * figures['slope']:.2f} uA, UP side {1e6 * figures['up_slope']:.2f} uA, DN side "
          f"{1e6 * figures['down_slope']:.2f} uA, kink {100 * figures['kink']:+.2f}%, largest "
          f"departure from the line {1e18 * figures['departure_c']:.0f} aC", flush=True)
    if key:
        ngspice.figure(f"charge_zero_ps_{key}", 1e12 * figures["zero_s"])
        ngspice.figure(f"charge_slope_ua_{key}", 1e6 * figures["slope"])
        ngspice.figure(f"charge_kink_pct_{key}", 100 * figures["kink"])
    return figures


# the points that the curves are measured at

def channel_points(blocks):
    """The jitter point and the spur channels, grouped by the band, code and lock voltage.

    A channel joins the first point on its band and code whose voltage lies within
    SHARE_VOLTS of its own, so the jitter point comes first and the curves of a point
    are measured at its first channel's lock. The spread-only channel is placed by the
    top of its triangle, N = 32.
    """
    points = [dict(setting(blocks, fraction_n(JITTER_FRACTION)), labels=["jitter"])]
    channels = {label: fraction_word(fraction)[1] for label, fraction in SPUR_FRACTIONS.items()}
    channels[SPREAD_ONLY] = spread_word()[0] / M
    for label, n in channels.items():
        here = setting(blocks, n)
        for point in points:
            if ((point["band"], point["code"]) == (here["band"], here["code"])
                    and abs(point["vctrl"] - here["vctrl"]) <= SHARE_VOLTS):
                point["labels"].append(label)
                break
        else:
            points.append(dict(here, labels=[label]))
    return points


def screen_point(points):
    """Index of the point that holds the channel nearest 8 GHz, where the seeds are screened
    and the reference spur is taken."""
    found = [index for index, point in enumerate(points) if EIGHT_GHZ in point["labels"]]
    if len(found) != 1:
        raise ngspice.SimulationError(f"{len(found)} points hold N = 31 + {EIGHT_GHZ}")
    return found[0]


def curve_name(point, seed=None):
    who = "nominal" if seed is None else f"seed {seed}"
    return f"{who}, band {point['band']} at {point['vctrl']:.3f} V"


def charge_curves(where, ledger, points):
    """Each point's nominal curve, the seeds' screens at one point, and the worst seed's
    curve at every point. Returns the curves by name and, for the reference spur, the
    screened point with its nominal run and the screens. Each point gets its names."""
    screened = screen_point(points)
    print(f"# charge curves at {where.name}: code and filter voltage of each point below, open "
          f"loop, schematic detector, pump, bias and filter; seeds {SEEDS[0]} to {SEEDS[-1]} at "
          f"vt_sigma {1e3 * where.params['vt_sigma']:g} mV for one fin, screened at the point "
          f"of N = 31 + {', '.join(points[screened]['labels'])}", flush=True)
    for point in points:
        print(f"# point: band {point['band']}, code {point['code']}, filter at "
              f"{point['vctrl']:.4f} V (N = {point['n']:.6f}) for "
              + ", ".join("the jitter run" if label == "jitter" else f"N = 31 + {label}"
                          for label in point["labels"]), flush=True)

    # The nominal operating points come first, so that a screen whose own fails can start
    # again from the nominal circuit's. The nominal curves then run beside the screens.
    folder = where.folder / "spur"
    names, extra = spur.netlists(where, None, folder)
    guesses = [ledger.run("charge", operating_point, where, point, names, extra, folder,
                          "frac_nominal" + place(point)) for point in points]
    tasks = [(point, None, offsets_at(point, OFFSETS), guess, None)
             for point, guess in zip(points, guesses)]
    tasks += [(points[screened], seed, offsets_at(points[screened], SCREEN), None,
               guesses[screened]) for seed in SEEDS]
    found = shared(ledger, "charge", charge_worker, (where,), tasks)
    nominal, screens = found[:len(points)], found[len(points):]
    if [screen["seed"] for screen in screens] != list(SEEDS):
        raise ngspice.SimulationError(f"screens came back for seeds "
                                      f"{[screen['seed'] for screen in screens]}, not {list(SEEDS)}")
    seed, departures, kinks = rank_seeds(screens)
    print(f"# departure from the line by seed at {', '.join(f'{value:+g}' for value in SCREEN)} "
          f"output periods from the stretch (ps): "
          + ", ".join(f"{key} {1e12 * value:.2f}" for key, value in sorted(departures.items())),
          flush=True)
    print("# kink by seed, the first two screen points against the last two: "
          + ", ".join(f"{key} {100 * value:+.2f}%" for key, value in sorted(kinks.items())),
          flush=True)
    print(f"# worst seed {seed}: the largest departure", flush=True)
    ngspice.figure("worst_seed", seed)

    state = next(screen["state"] for screen in screens if screen["seed"] == seed)
    tasks = [(point, seed, offsets_at(point, OFFSETS), state if index == screened else None,
              guess)
             for index, (point, guess) in enumerate(zip(points, guesses))]
    worst = shared(ledger, "charge", charge_worker, (where,), tasks)

    curves = {}
    for index, point in enumerate(points):
        point["curves"] = [curve_name(point), curve_name(point, seed)]
        for name, value, key in zip(point["curves"], (nominal[index], worst[index]),
                                    ("nominal", "worst")):
            value["figures"] = print_curve(name, value, key if index == 0 else None)
            curves[name] = value
    saved = {name: dict(seed=value["seed"], offsets=value["offsets"], charges=value["charges"])
             for name, value in curves.items()}
    (where.folder / "charge_curves.json").write_text(json.dumps(saved, indent=1) + "\n")
    return curves, (points[screened], nominal[screened], screens)


# the reference spur at the fractional lock point

def zero_charge_current(run):
    """The 250 MHz filter current where the run's charge a cycle is zero.

    It is taken on the line through the two adjacent offsets whose charges bracket zero,
    as the spur bench carries its runs' currents to zero charge.
    """
    offsets = np.asarray(run["offsets"], dtype=float)
    charges = np.asarray(run["charges"], dtype=float)
    currents = np.asarray(run["currents"], dtype=complex)
    if not (offsets.shape == charges.shape == currents.shape and len(offsets) >= 2):
        raise ngspice.SimulationError("a run needs a charge and a current at two or more offsets")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(currents))):
        raise ngspice.SimulationError("a run's charges or currents are not finite")
    order = np.argsort(offsets)
    offsets, charges, currents = offsets[order], charges[order], currents[order]
    for index in range(len(offsets) - 1):
        pair = charges[index:index + 2]
        if pair[0] <= 0 <= pair[1] or pair[1] <= 0 <= pair[0]:
            if pair[0] == pair[1]:
                return complex(currents[index])
            return complex(spurs.at_zero_charge(list(pair), list(currents[index:index + 2])))
    raise ngspice.SimulationError(f"the charge a cycle does not cross zero between "
                                  f"{1e12 * offsets[0]:.0f} and {1e12 * offsets[-1]:.0f} ps")


def reference_spurs(where, point, nominal, screens):
    """ref_spur_dbc, the worst of the nominal pump and the seeds at the screened point."""
    impedance = abs(spur.filter_impedance(where))
    found = {}
    for run in [nominal, *screens]:
        amplitude = abs(zero_charge_current(run)) * impedance
        found[run["seed"]] = (spurs.spur_dbc(point["kvco"], amplitude, REFERENCE), amplitude)
    print(f"# reference spur at N = {point['n']:.6f} (band {point['band']}, code "
          f"{point['code']}, local Kvco {point['kvco'] / 1e9:.3f} GHz/V), ref at "
          f"{100 * duty(where):.0f}% duty, from the 250 MHz current behind the sampler at zero "
          f"charge a cycle through the filter alone: "
          + ", ".join(f"{'nominal' if seed is None else seed} {value[0]:.1f} dBc"
                      for seed, value in found.items()), flush=True)
    worst = max(found, key=lambda seed: found[seed][0])
    ngspice.figure("ref_spur_nominal_dbc", found[None][0])
    ngspice.figure("ref_spur_samples", len(found) - 1)
    ngspice.figure("ref_spur_worst_seed", 0 if worst is None else worst)
    ngspice.figure("ref_spur_dbc", found[worst][0])


# edge runs

def edge_case(blocks, found, fraction, duty, line=False, cycles=CYCLES):
    """One edge run at N = 31 + fraction on a charge curve, or on its straight line, with
    the sampler at ref duty duty."""
    word, mean = fraction_word(fraction)
    figures = found["figures"]
    slope = figures["slope"]
    residual = (fractional.line(slope, figures["zero_s"]) if line
                else fractional.Residual(found["offsets"], found["charges"], slope))
    here = setting(blocks, mean)
    preset = dict(blocks, bands=[here["band"]],
                  curves=[bench.band_curve(blocks, here["band"]).tolist()])
    model_blocks = fractional.curve_blocks(preset, here["code"], slope)
    counts = sequence(word, SETTLE + cycles + 64)
    begin = time.process_time()
    phase, offsets = fractional.phase_run(model_blocks, here["band"], here["code"], here["vctrl"],
                                          counts, mean, residual, SETTLE, cycles, REFERENCE,
                                          sampling=True, duty=duty)
    return dict(phase=phase, mean=mean, band=here["band"], code=here["code"],
                kvco=here["kvco"], slope=slope, outside=residual.outside,
                offset_range=(float(offsets.min()), float(offsets.max())),
                n_range=(int(counts.min()), int(counts.max())),
                cpu=time.process_time() - begin)


def edge_cases(points):
    """(curve, label) of every edge run: each point's channels on each of its curves.

    A spur is taken on the whole output phase, so only the jitter run is repeated on a
    straight line, and only on the worse curve (jitter_figures()).
    """
    return [(name, label) for point in points for name in point["curves"]
            for label in point["labels"]]


def edge_run(blocks, curves, case, duty):
    name, label = case
    if label == SPREAD_ONLY:
        return case, spread_only_case(blocks, curves[name], duty)
    fraction = JITTER_FRACTION if label == "jitter" else SPUR_FRACTIONS[label]
    return case, edge_case(blocks, curves[name], fraction, duty)


def edge_worker(blocks, curves, cases, duty, taken):
    return dict(pool_run(blocks, curves, cases[index], duty)
                for index in turns(taken, len(cases)))


def edge_runs(blocks, name, found, duty=0.5):
    """Every edge run on one curve, each channel and the jitter run."""
    point = dict(curves=[name], labels=["jitter", *SPUR_FRACTIONS])
    return dict(edge_run(blocks, {name: found}, case, duty) for case in edge_cases([point]))


def describe(run):
    low, high = run["offset_range"]
    past = f", {run['outside']} cycles past the curve's ends" if run["outside"] else ""
    return (f"band {run['band']}, code {run['code']}, N[k] {run['n_range'][0]} to "
            f"{run['n_range'][1]}, offsets {1e12 * low:+.0f} to {1e12 * high:+.0f} ps{past}, "
            f"{run['cpu']:.1f} s")


# spread spectrum alone at N = 32

def spread_only_case(blocks, found, duty, cycles=CYCLES):
    """The edge run at N = 32 with spread on and F = 0, on a charge curve, with the sampler
    at ref duty duty.

    The run starts at the triangle's top, and its phase is taken against the words' own
    phase, so the triangle itself is no error. What the loop leaves in following it stays
    in. tracking is the linear loop's share of that at the same point, for comparison.
    """
    word, step = spread_word()
    if cycles % mash.PERIOD:
        raise ngspice.SimulationError(f"{cycles} cycles are not whole triangle periods")
    words = np.asarray(piece("words")(word, SETTLE + cycles + 64, step=step))
    counts = np.asarray(piece("counts")(words, dither=True))
    slope = found["figures"]["slope"]
    residual = fractional.Residual(found["offsets"], found["charges"], slope)
    top = word / M
    here = setting(blocks, top)
    preset = dict(blocks, bands=[here["band"]],
                  curves=[bench.band_curve(blocks, here["band"]).tolist()])
    model_blocks = fractional.curve_blocks(preset, here["code"], slope)
    begin = time.process_time()
    phase, offsets = fractional.phase_run(model_blocks, here["band"], here["code"], here["vctrl"],
                                          counts, top, residual, SETTLE, cycles, REFERENCE,
                                          sampling=True, duty=duty)
    # reference edges lead the divider's crossings by the curve's zero less the divider
    lead = residual.zero - model_blocks.divider_delay
    phase = fractional.modulated_phase(phase, words, top, SETTLE, lead, REFERENCE)
    passive = blocks["filter"]
    hold = bench.piece("model.linear", "hold_delay")(duty, REFERENCE)
    loop = bench.piece("model.linear", "Loop")(top, here["kvco"], slope, passive["r"],
                                               passive["c1"], passive["c2"], REFERENCE, hold=hold)
    tracking = fractional.tracking_error(words, SETTLE, cycles, loop, mash.PERIOD, REFERENCE)
    mean = float(words[SETTLE:SETTLE + cycles].mean() / M)
    return dict(phase=phase, tracking=tracking, mean=mean, top=top, band=here["band"],
                code=here["code"], kvco=here["kvco"], slope=slope, lead=lead,
                outside=residual.outside,
                offset_range=(float(offsets.min()), float(offsets.max())),
                n_range=(int(counts.min()), int(counts.max())),
                cpu=time.process_time() - begin)


def spread_only_runs(runs):
    names = [key[0] for key in runs if len(key) == 2 and key[1] == SPREAD_ONLY]
    if not names:
        raise ngspice.SimulationError("no edge run at N = 32 with spread")
    return {name: runs[(name, SPREAD_ONLY)] for name in names}


def on_harmonic(frequency, count):
    """Whether frequency is a bin of the triangle's harmonics in a record of count cycles."""
    harmonic = REFERENCE / mash.PERIOD
    return abs(frequency - round(frequency / harmonic) * harmonic) < 0.5 * REFERENCE / count


def spread_only_spurs(runs):
    """The tones of the spread-only runs, against the words' own phase.

    Returns the largest tone, the largest off the triangle's harmonics and the highest
    other bin over the curves, each (dbc, frequency, curve) or None.
    """
    print(f"# N = 32 with spread (mode 0x06, depth {SPREAD_DEPTH}, "
          f"{1e6 * SPREAD_DEPTH / 2 ** 15:.0f} ppm): the phase is taken against the words' own "
          f"phase at the reference edges, so the triangle is no error; a type-II loop follows "
          f"its frequency ramps with a steady phase error that turns over at each corner, a "
          f"square wave at {REFERENCE / mash.PERIOD / 1e3:.2f} kHz; its harmonics are the "
          f"profile the loop delivers and are printed in frac_spur_ssc_dbc, and frac_spur_dbc "
          f"takes the tones off them", flush=True)
    best = dict(tone=None, off=None, floor=None)
    for name, run in spread_only_runs(runs).items():
        found = fractional.tones(2 * math.pi * run["phase"], REFERENCE)
        count = len(run["phase"])
        apart = [item for item in found["tones"] if not on_harmonic(item["frequency"], count)]
        fundamental = np.fft.rfft(run["tracking"])[count // mash.PERIOD]
        model = 20 * math.log10(2 * math.pi * abs(fundamental) / count)
        text = "no tone" if found["dbc"] is None else (
            f"{found['dbc']:.1f} dBc at {found['frequency'] / 1e3:.1f} kHz "
            + ("on" if on_harmonic(found["frequency"], count) else "off")
            + " the triangle's harmonics")
        print(f"# spur at N = 32 with spread, {name} curve: {text}; {len(found['tones'])} tones, "
              f"{len(apart)} off the harmonics"
              + (f" up to {apart[0]['dbc']:.1f} dBc at {apart[0]['frequency'] / 1e3:.1f} kHz"
                 if apart else "")
              + ("" if found["other_dbc"] is None else
                 f"; other bins up to {found['other_dbc']:.1f} dBc")
              + f"; the linear loop's tracking alone gives {model:.1f} dBc at "
              f"{REFERENCE / mash.PERIOD / 1e3:.2f} kHz; {describe(run)}", flush=True)
        first = apart[0] if apart else dict(dbc=None, frequency=None)
        for which, dbc, frequency in (("tone", found["dbc"], found["frequency"]),
                                      ("off", first["dbc"], first["frequency"]),
                                      ("floor", found["other_dbc"], found["other_frequency"])):
            if dbc is not None and (best[which] is None or dbc > best[which][0]):
                best[which] = (dbc, frequency, name)
    return best["tone"], best["off"], best["floor"]


def spread_only_figures(runs):
    """frac_spur_ssc_dbc and frac_spur_ssc_off_dbc; returns spread_only_spurs()'s three."""
    tone, off, floor = spread_only_spurs(runs)
    if tone is None and floor is None:
        raise ngspice.SimulationError("the spread-only runs hold no bin from 10 kHz to 100 MHz")
    levels = [item for item in (tone, floor) if item is not None]
    row = max(levels, key=lambda item: item[0])
    print(f"# frac_spur_ssc_dbc is the largest tone of the spread-only runs from 10 kHz to "
          f"100 MHz, the triangle's harmonics included, or the highest other bin where that "
          f"stands higher: {row[0]:.1f} dBc at {row[1] / 1e3:.1f} kHz on the {row[2]} curve",
          flush=True)
    ngspice.figure("frac_spur_ssc_dbc", row[0])
    beside = off if off is not None else floor
    if beside is not None:
        ngspice.figure("frac_spur_ssc_off_dbc", beside[0])
    return tone, off, floor


def spread_only_jitter(runs):
    """The worse of the spread-only runs' edge jitter, 10 kHz to 100 MHz, against the words'
    own phase: (s, curve)."""
    worst = None
    for name, run in spread_only_runs(runs).items():
        carrier = run["mean"] * REFERENCE
        edge = fractional.jitter(run["phase"], carrier, REFERENCE)
        tracking = fractional.jitter(run["tracking"], carrier, REFERENCE)
        print(f"# edge run at N = 32 with spread, {name} curve: {1e12 * edge:.3f} ps against "
              f"the words' own phase, the linear loop's tracking of the triangle alone "
              f"{1e12 * tracking:.3f} ps; {describe(run)}", flush=True)
        if worst is None or edge > worst[0]:
            worst = (edge, name)
    return worst


# the jitter point over the passive spread

def spread_cases(point):
    """(curve, "jitter", r, c) of the jitter point on each of its curves at every passive
    combination of the noise estimate's spread."""
    from model import noise
    return [(name, "jitter", r, c) for name in point["curves"] for r, c in noise.SPREAD]


def swept_curve(blocks, band, r):
    """band's tuning curve at resistor scale r, on the blocks' voltages.

    At the corner's own scale it is the band's own curve. Otherwise it comes from the
    ring run at r, which holds only the pieces around the channels' lock voltages, so
    it is carried on straight past that run's ends.
    """
    voltages = np.asarray(blocks["voltages"], dtype=float)
    model = bench.piece("model.blocks", "check")(blocks)
    if math.isclose(r, model.rscale, rel_tol=1e-9):
        return bench.band_curve(blocks, band)
    run = model.swept.get((round(float(r), 9), int(band)))
    if run is None:
        raise ngspice.SimulationError(f"no ring run of band {band} at rscale {r:g}")
    run_voltages, frequencies = (np.asarray(values, dtype=float) for values in run)
    if len(run_voltages) < 2:
        raise ngspice.SimulationError(f"the ring run of band {band} at rscale {r:g} has one point")
    curve = np.interp(voltages, run_voltages, frequencies)
    for below, ends in ((voltages < run_voltages[0], slice(0, 2)),
                        (voltages > run_voltages[-1], slice(-2, None))):
        (v0, v1), (f0, f1) = run_voltages[ends], frequencies[ends]
        curve[below] = f0 + (f1 - f0) / (v1 - v0) * (voltages[below] - v0)
    if np.any(np.diff(curve) <= 0):
        raise ngspice.SimulationError(f"band {band}'s curve at rscale {r:g} does not rise "
                                      f"with vctrl")
    return curve


def passive_case(blocks, found, r, c, duty, cycles=CYCLES):
    """The jitter point's edge run on a charge curve with every resistor at r and every
    capacitor at c times its nominal value, with the sampler at ref duty duty.

    The filter's R, C1 and C2 move with r and c, and the ring runs on its curve at r. The
    pump's reference current follows R, so the whole charge curve, its slope and what it
    holds beyond its line, scales with the pump's current at r and the lock voltage there
    over its current at the corner's own R.
    """
    word, mean = fraction_word(JITTER_FRACTION)
    own = setting(blocks, mean)
    band, code = own["band"], own["code"]
    curve = swept_curve(blocks, band, r)
    vctrl, kvco = bench.piece("model.linear", "crossing")(
        blocks["voltages"], curve, own["target"], f"N = {mean:.6f}, band {band} at rscale {r:g}")
    up, dn = bench.piece("model.blocks", "check")(blocks).currents(code, vctrl, r)
    scale = 0.5 * (up + dn) / own["icp"]
    slope = found["figures"]["slope"] * scale
    residual = fractional.Residual(found["offsets"],
                                   scale * np.asarray(found["charges"], dtype=float), slope)
    nominal = loop_filter.read()
    passive = dict(r=nominal["r"] * r, c1=nominal["c1"] * c, c2=nominal["c2"] * c)
    preset = dict(blocks, bands=[band], curves=[curve.tolist()], filter=passive)
    model_blocks = fractional.curve_blocks(preset, code, slope)
    hold = bench.piece("model.linear", "hold_delay")(duty, REFERENCE)
    loop = bench.piece("model.linear", "Loop")(mean, kvco, slope, passive["r"], passive["c1"],
                                               passive["c2"], REFERENCE, hold=hold)
    counts = sequence(word, SETTLE + cycles + 64)
    begin = time.process_time()
    phase, offsets = fractional.phase_run(model_blocks, band, code, vctrl, counts, mean, residual,
                                          SETTLE, cycles, REFERENCE, sampling=True, duty=duty)
    return dict(phase=phase, mean=mean, band=band, code=code, kvco=kvco, vctrl=vctrl,
                slope=slope, scale=scale, r=r, c=c, filter=passive,
                bandwidth=loop.bandwidth(), outside=residual.outside,
                offset_range=(float(offsets.min()), float(offsets.max())),
                n_range=(int(counts.min()), int(counts.max())),
                cpu=time.process_time() - begin)


def pool_run(blocks, curves, case, duty):
    """edge_run() for a channel's case, passive_case() for a case of spread_cases(), as
    edge_worker() takes them.

    A passive case that fails gives its error as its result, so that it fails only the
    jitter row and leaves the spur channels' runs in the pool.
    """
    if len(case) == 2:
        return edge_run(blocks, curves, case, duty)
    name, label, r, c = case
    try:
        if label != "jitter":
            raise ngspice.SimulationError(f"a passive case at {label}, not the jitter point")
        return case, passive_case(blocks, curves[name], r, c, duty)
    except Exception as error:  # noqa: BLE001
        return case, dict(error=f"{type(error).__name__}: {error}")


def spread_worst(random, edges):
    """Each passive case's random jitter and its worse curve's edge jitter in power, and the
    worst case, as (worst, every case).

    random maps (r, c) to the random jitter and edges maps (r, c) to each curve's edge
    jitter, all in s. Every case of the spread must be in both.
    """
    from model import noise
    found = []
    for key in noise.SPREAD:
        r, c = key
        if key not in random or not edges.get(key):
            raise ngspice.SimulationError(f"no random or edge jitter at R {bench.spread(r)}, "
                                          f"C {bench.spread(c)}")
        values = [random[key], *edges[key].values()]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ngspice.SimulationError(f"the jitter at R {bench.spread(r)}, C {bench.spread(c)} "
                                          f"is not finite and positive")
        curve = max(edges[key], key=edges[key].get)
        found.append(dict(r=r, c=c, random=random[key], edge=edges[key][curve], curve=curve,
                          total=math.hypot(random[key], edges[key][curve])))
    worst = max(found, key=lambda case: case["total"])
    return worst, found


def spread_figures(random, runs, curves, carrier, spread_only):
    """frac_jitter_ps, the worst over the passive spread and the spread-only run, from the
    estimate and the runs. spread_only is that run's edge jitter and curve, which is added
    in power to the worst passive case's random jitter."""
    random = bench.piece("model.noise", "case_jitter")(random)
    edges, cpu = {}, 0.0
    for name, _, r, c in spread_cases(dict(curves=list(curves))):
        run = runs.get((name, "jitter", r, c))
        if run is None or "error" in run:
            raise ngspice.SimulationError(f"edge run of the {name} curve at R {bench.spread(r)}, "
                                          f"C {bench.spread(c)}: "
                                          + ("missing" if run is None else run["error"]))
        edges.setdefault((r, c), {})[name] = fractional.jitter(run["phase"], carrier, REFERENCE)
        cpu += run["cpu"]
        print(f"# edge run at R {bench.spread(r)}, C {bench.spread(c)}, {name} curve: "
              f"{1e12 * edges[(r, c)][name]:.3f} ps; ring {run['kvco'] / 1e9:.3f} GHz/V at "
              f"{run['vctrl']:.4f} V, curve slope {1e6 * run['slope']:.2f} uA (pump "
              f"{100 * (run['scale'] - 1):+.1f}%), {run['bandwidth'] / 1e6:.2f} MHz by the "
              f"linear model with the hold; {describe(run)}", flush=True)
    worst, found = spread_worst(random, edges)
    for case in found:
        print(f"# R {bench.spread(case['r'])}, C {bench.spread(case['c'])}: random "
              f"{1e12 * case['random']:.3f} ps and the {case['curve']} curve's edge run "
              f"{1e12 * case['edge']:.3f} ps, {1e12 * case['total']:.3f} ps in power", flush=True)
    print(f"# the worst of the {len(found)} passive cases is R {bench.spread(worst['r'])}, C "
          f"{bench.spread(worst['c'])}: its random sources and its {worst['curve']} curve's edge "
          f"run in power; the {len(found) * len(curves)} edge runs of the spread took "
          f"{cpu:.1f} s of CPU in the edge pool", flush=True)
    ngspice.figure("frac_jitter_random_ps", 1e12 * worst["random"])
    ngspice.figure("frac_jitter_edge_ps", 1e12 * worst["edge"])

    edge, name = spread_only
    if not (math.isfinite(edge) and edge > 0):
        raise ngspice.SimulationError(f"the spread-only edge jitter {edge!r} is not finite "
                                      f"and positive")
    highest = max(random.values())
    alone = math.hypot(highest, edge)
    print(f"# N = 32 with spread: the {name} curve's edge run {1e12 * edge:.3f} ps and the "
          f"highest random jitter of the passive cases {1e12 * highest:.3f} ps, "
          f"{1e12 * alone:.3f} ps in power", flush=True)
    ngspice.figure("frac_jitter_ssc_edge_ps", 1e12 * edge)
    ngspice.figure("frac_jitter_ssc_ps", 1e12 * alone)
    which = ("the spread-only run" if alone > worst["total"] else
             f"the passive case R {bench.spread(worst['r'])}, C {bench.spread(worst['c'])}")
    print(f"# frac_jitter_ps is the worst of the passive cases and the spread-only run: "
          f"{which}", flush=True)
    ngspice.figure("frac_jitter_ps", 1e12 * max(alone, worst["total"]))


def spur_figures(blocks, runs):
    """frac_spur_dbc: the largest tone of every spur channel's runs, each at its own frequencies.

    The highest other bin of any run is printed as frac_spur_floor_dbc, and the row takes
    it when it stands above every tone, since a tone there could not be told from it.
    """
    worst, floor, summary = None, None, []
    for label, fraction in SPUR_FRACTIONS.items():
        word = fraction_word(fraction)[0] % M
        names = [key[0] for key in runs if len(key) == 2 and key[1] == label]
        if not names:
            raise ngspice.SimulationError(f"no edge run at N = 31 + {label}")
        channel = None
        for name in names:
            run = runs[(name, label)]
            found = fractional.fraction_tones(2 * math.pi * run["phase"], word, REFERENCE)
            other = ("no other bin" if found["other_dbc"] is None else
                     f"other bins up to {found['other_dbc']:.1f} dBc at "
                     f"{found['other_frequency'] / 1e3:.1f} kHz")
            print(f"# spur at N = 31 + {label}, {name} curve: {found['dbc']:.1f} dBc at "
                  f"{found['frequency'] / 1e3:.1f} kHz, {len(found['tones'])} tones every "
                  f"{REFERENCE / found['period'] / 1e3:.2f} kHz from {found['lowest'] / 1e3:.1f} "
                  f"kHz to 100 MHz, {other}; {describe(run)}", flush=True)
            if channel is None or found["dbc"] > channel[0]:
                channel = (found["dbc"], found["frequency"], name)
            if found["other_dbc"] is not None and (floor is None or found["other_dbc"] > floor):
                floor = found["other_dbc"]
        summary.append(f"{label} {channel[0]:.1f} dBc at {channel[1] / 1e3:.1f} kHz "
                       f"({channel[2].split(',')[0]})")
        if worst is None or channel[0] > worst[0]:
            worst = (channel[0], label, channel[2])
    # The triangle's harmonics are the spread's own profile as the loop delivers it, which
    # the ssc rows hold, so the spread-only channel enters the row with its tones off them.
    _, off, highest = spread_only_figures(runs)
    if off is not None:
        summary.append(f"{SPREAD_ONLY} {off[0]:.1f} dBc at {off[1] / 1e3:.1f} kHz off the "
                       f"triangle's harmonics ({off[2].split(',')[0]})")
        if worst is None or off[0] > worst[0]:
            worst = (off[0], SPREAD_ONLY, off[2])
    if highest is not None and (floor is None or highest[0] > floor):
        floor = highest[0]
    print("# worst tone by channel: " + "; ".join(summary), flush=True)
    if floor is not None:
        ngspice.figure("frac_spur_floor_dbc", floor)
    level, label, name = worst
    if floor is not None and level < floor:
        print(f"# the largest tone, {level:.1f} dBc at N = 31 + {label} on the {name} curve, is "
              f"under the highest other bin, so frac_spur_dbc is that bin", flush=True)
        ngspice.figure("frac_spur_dbc", floor)
        return
    print(f"# frac_spur_dbc is the largest tone, at N = 31 + {label} on the {name} curve",
          flush=True)
    ngspice.figure("frac_spur_dbc", level)


def noise_sources(where, blocks, point):
    return bench.piece("benches.noise", "measure")(where, point)


def jitter_figures(where, blocks, point, runs, curves, sources, ledger):
    nominal_filter = loop_filter.read()
    estimate = bench.piece("model.noise", "estimate")
    random = ledger.run("noise", estimate, sources, n=point["n"], filter=nominal_filter,
                        rscale=blocks["rscale"])
    carrier = point["n"] * REFERENCE
    print(f"# random sources at N = {point['n']:.6f} ({carrier / 1e9:.4f} GHz, band "
          f"{point['band']}, code {point['code']}), 10 kHz to 100 MHz, worst at R "
          f"{bench.spread(random['r'])}, C {bench.spread(random['c'])}: the model bench's "
          f"estimate from .noise and the ring's ISF", flush=True)
    ngspice.figure("rj_ps", random["rj_ps"])

    edges = {}
    for name in curves:
        run = runs[(name, "jitter")]
        edges[name] = fractional.jitter(run["phase"], carrier, REFERENCE)
        print(f"# edge run, {name} curve: quantization and folding {1e12 * edges[name]:.3f} ps; "
              f"{describe(run)}", flush=True)
    worse = max(edges, key=edges.get)
    line_run = ledger.run("edge", edge_case, blocks, curves[worse], JITTER_FRACTION,
                          duty(where), True)
    line = fractional.jitter(line_run["phase"], carrier, REFERENCE)
    folding = math.sqrt(max(edges[worse] ** 2 - line ** 2, 0.0))
    passive = blocks["filter"]
    loop = bench.piece("model.linear", "Loop")(point["n"], point["kvco"],
                                               line_run["slope"], passive["r"],
                                               passive["c1"], passive["c2"], REFERENCE)
    formula = fractional.quantization_jitter(loop, carrier, REFERENCE)
    own = math.sqrt(random["rj"] ** 2 + edges[worse] ** 2)
    print(f"# frac_edge_ps, frac_quantization_ps, frac_quantization_linear_ps and "
          f"frac_folding_ps are taken at the corner's own passives (R "
          f"{bench.spread(blocks['rscale'])}, C {bench.spread(blocks['cscale'])}) on the {worse} "
          f"curve: on the curve's straight line the edge run gives {1e12 * line:.3f} ps of "
          f"quantization against {1e12 * formula:.3f} ps from (2 pi)^2/(12 fref) "
          f"|2 sin(pi f/fref)|^4 |H|^2 at those passives and the curve's slope, so folding adds "
          f"{1e12 * folding:.3f} ps; with the worst random part they give {1e12 * own:.3f} ps",
          flush=True)
    ngspice.figure("frac_edge_ps", 1e12 * edges[worse])
    ngspice.figure("frac_quantization_ps", 1e12 * line)
    ngspice.figure("frac_quantization_linear_ps", 1e12 * formula)
    ngspice.figure("frac_folding_ps", 1e12 * folding)
    spread_figures(random, runs, curves, carrier, spread_only_jitter(runs))
    save_spectra(where, point, random, runs[(worse, "jitter")], line_run, worse, loop)


# phase noise plot

def save_spectra(where, point, random, run, line_run, worse, loop):
    frequency, curve = fractional.spectrum(2 * math.pi * run["phase"], REFERENCE,
                                           fractional.PLOT_SEGMENT)
    _, line = fractional.spectrum(2 * math.pi * line_run["phase"], REFERENCE,
                                  fractional.PLOT_SEGMENT)
    _, folding = fractional.spectrum(2 * math.pi * (run["phase"] - line_run["phase"]),
                                     REFERENCE, fractional.PLOT_SEGMENT)
    saved = dict(corner=where.name, date=time.strftime("%Y-%m-%d", time.gmtime()),
                 commit=bench.piece("benches.noise", "commit")(), n=point["n"], curve=worse,
                 offset=np.asarray(random["offset"]).tolist(),
                 random={name: np.asarray(value).tolist() for name, value in random["curves"].items()},
                 shares={name: float(value) for name, value in random["sources"].items()},
                 rj_ps=random["rj_ps"], frequency=frequency.tolist(), curve_psd=curve.tolist(),
                 line_psd=line.tolist(), folding_psd=folding.tolist(),
                 formula=(2 * fractional.quantization_psd(np.maximum(frequency, 1.0), loop,
                                                           REFERENCE)).tolist())
    path = where.folder / "frac_spectra.json"
    path.write_text(json.dumps(saved) + "\n")
    plot(where.folder / "phase_noise_frac.png", saved)


def plot(path, saved):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from benches import noise as sources

    offset = np.asarray(saved["offset"])
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    random = np.zeros_like(offset)
    for name, level in saved["random"].items():
        level = np.asarray(level)
        random = random + level
        axes.semilogx(offset, 10 * np.log10(level), lw=0.6, alpha=0.7,
                      label=f"{sources.LABELS.get(name, name)}, {1e12 * saved['shares'][name]:.2f} ps")
    axes.semilogx(offset, 10 * np.log10(random), "k", lw=1.2,
                  label=f"random sources, {saved['rj_ps']:.2f} ps")

    # L is half the one-sided spectrum of the phase
    frequency = np.asarray(saved["frequency"])
    inside = (frequency >= offset[0]) & (frequency <= offset[-1])
    level = {key: 0.5 * np.asarray(saved[key])[inside]
             for key in ("curve_psd", "line_psd", "folding_psd", "formula")}
    frequency = frequency[inside]
    axes.semilogx(frequency, 10 * np.log10(level["line_psd"]), "b", lw=1.0,
                  label="quantization, edge model on the curve's line")
    axes.semilogx(frequency, 10 * np.log10(level["formula"]), "b:", lw=1.0,
                  label="quantization, linear formula")
    axes.semilogx(frequency, 10 * np.log10(level["folding_psd"]), "m", lw=1.0,
                  label=f"folding, {saved['curve']} curve less its line")
    total = np.interp(frequency, offset, random) + level["curve_psd"]
    axes.semilogx(frequency, 10 * np.log10(total), "r", lw=1.6, label="total")
    axes.set_xlim(offset[0], offset[-1])
    axes.set_ylim(-180, 10 * np.log10(total.max()) + 5)
    axes.set_xlabel(f"offset from {saved['n'] * REFERENCE / 1e9:.4f} GHz (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    run = f"commit {saved['commit']}" if saved.get("commit") else "commit not recorded"
    axes.set_title(f"frac bench at {saved['corner']}, {saved['date']}, {run}: phase noise at "
                   f"N = {saved['n']:.6f} by source\nrandom sources estimated from .noise and "
                   f"the ISF, quantization and folding from the edge model", fontsize=7.5)
    axes.legend(fontsize=6, loc="lower left")
    axes.grid(lw=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def replot(folder, path):
    source = pathlib.Path(folder) / "frac_spectra.json"
    try:
        plot(path, json.loads(source.read_text()))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ngspice.SimulationError(f"{source}: {error}") from None


# the logic around the model: fractional cold start and spread

def full_curves(preset_bands, preset_curves, other_bands, other_curves):
    """Every band's curve in band order, from the preset's bands and the others' run."""
    rows = dict(zip([int(band) for band in preset_bands], np.asarray(preset_curves, dtype=float)))
    more = np.asarray(other_curves, dtype=float).reshape(len(other_bands), -1)
    for band, row in zip(other_bands, more):
        if int(band) in rows:
            raise ngspice.SimulationError(f"band {band} was run twice")
        rows[int(band)] = row
    if sorted(rows) != list(range(bench.BANDS)):
        raise ngspice.SimulationError(f"curves for bands {sorted(rows)}, not 0 to {bench.BANDS - 1}")
    widths = {len(row) for row in rows.values()}
    if len(widths) != 1:
        raise ngspice.SimulationError(f"band curves of {sorted(widths)} points")
    return np.array([rows[band] for band in range(bench.BANDS)])


def logic_blocks(where, blocks):
    """The preset completed for a cold start of the logic: every band and the hold.

    The preset's pump and offset runs hold every code of both tables, which the logic
    drives at every band, the fractional one while the modulator runs; tb/frac_rows.py
    refuses the file if any is missing.
    """
    others = [band for band in range(bench.BANDS) if band not in blocks["bands"]]
    curves = blocks["curves"]
    if others:
        found = bench.piece("benches.ring", "curves")(where, blocks["voltages"],
                                                      "frac_logic_curves", others)
        curves = full_curves(blocks["bands"], blocks["curves"], others, found)
    table = [int(code) for code in blocks["table"]]
    pump, offsets = blocks["pump"], {int(code): value for code, value
                                     in blocks["detector"]["offset"].items()}
    missing = sorted(set(table) - set(pump["codes"]) | set(table) - set(offsets))
    if missing:
        raise ngspice.SimulationError(f"the preset has no pump or offset run for codes {missing}")
    hold = bench.hold_entry(bench.piece("benches.blocks", "hold_settle")(where))
    full = bench.assemble(where, blocks["voltages"], curves, table, pump,
                          blocks["detector"]["reset_delay"], offsets, blocks["divider_delay"], hold)
    path = where.folder / "logic_blocks.json"
    bench.save_blocks(full, path)
    return path


def logic_runs(where, blocks):
    began = bench.cpu_now()
    path = logic_blocks(where, blocks)
    measured = bench.cpu_now() - began
    others = bench.BANDS - len(blocks["bands"])
    figures, notes, problems, cpu = bench.piece("tb.frac_rows", "figures")(path,
                                                                          where.folder / "logic")
    notes.insert(0, f"logic blocks: the preset with {others} more bands' curves and the hold, "
                    f"{measured:.1f} s of CPU")
    return figures, notes, problems, measured + cpu


def logic_figures(background, ledger):
    """The fractional cold start and spread rows, from the child that background holds."""
    figures, notes, problems, cpu = background.result(ledger, "logic")
    for note in notes:
        print(f"# {note}; model with logic", flush=True)
    for name in ("frac_cold_lock_us", "ssc_depth_ppm", "ssc_rate_khz", "ssc_events"):
        if name in figures:
            ngspice.figure(name, figures[name])
    # The child may be reaped while another entry of the ledger is running, so its own
    # count is printed beside the ledger's.
    ngspice.figure("cpu_s_logic_runs", cpu)
    if problems:
        raise ngspice.SimulationError("; ".join(problems))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--replot", nargs=2, metavar=("RUN_FOLDER", "PNG"),
                        help="plot the phase noise that a finished frac bench run saved")
    options = parser.parse_args()
    if options.replot:
        replot(*options.replot)
        return
    where = ngspice.corner()
    ledger = bench.Ledger()
    failed = []
    try:
        blocks = measure_blocks(where, ledger)
        print_blocks(blocks)
        # the logic's runs need nothing more from this process, so they overlap every other run
        logic = bench.Background(logic_runs, where, blocks)
        sweeping = sweep_steps(where, blocks)
        point = setting(blocks, fraction_n(JITTER_FRACTION))
        points = channel_points(blocks)
        curves, screened = charge_curves(where, ledger, points)
        try:
            linear_figures(where, ledger, blocks, sweeping)
        except Exception as error:  # noqa: BLE001
            failed.append(error)

        # The edge runs go to WORKERS - 1 processes, which overlap the noise runs, and this
        # process joins them when its noise runs are done.
        # The jitter point's runs over the passive spread, on both its curves, share the
        # pool with the channels' runs, so that none waits for the worse curve to be known.
        cases = edge_cases(points) + spread_cases(points[0])
        taken = multiprocessing.get_context("fork").Value("i", 0)
        edging = [bench.Background(edge_worker, blocks, curves, cases, duty(where), taken)
                  for _ in range(WORKERS - 1)]
        sources = ledger.run("noise", noise_sources, where, blocks, point)
        runs = ledger.run("edge", edge_worker, blocks, curves, cases, duty(where), taken)
        for child in edging:
            runs.update(child.result(ledger, "edge"))
        missing = [case for case in cases if case not in runs]
        if missing:
            raise ngspice.SimulationError(f"edge runs missing: {missing}")
        jitter_curves = {name: curves[name] for name in points[0]["curves"]}
        for part in (lambda: jitter_figures(where, blocks, point, runs, jitter_curves, sources,
                                            ledger),
                     lambda: spur_figures(blocks, runs),
                     lambda: reference_spurs(where, *screened),
                     lambda: logic_figures(logic, ledger)):
            try:
                part()
            except Exception as error:  # noqa: BLE001
                failed.append(error)
    except Exception as error:  # noqa: BLE001
        failed.append(error)

    bench.finish(where, ledger, failed, "frac")


if __name__ == "__main__":
    main()
