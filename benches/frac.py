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
from model import fractional, loop_filter  # noqa: E402

REFERENCE = 250e6
M = 1 << 24
CHANNELS = [20 + 0.5 * step for step in range(25)]      # 20, 20.5, ... 32
P, S = 10, 1                                            # N = 31
JITTER_FRACTION = 0.5 + 2 ** -9
SPUR_FRACTIONS = {"2^-6": 2 ** -6, "2^-8": 2 ** -8, "2^-10": 2 ** -10,
                  "0.5 + 2^-8": 0.5 + 2 ** -8, "1 - 2^-8": 1 - 2 ** -8}
SEEDS = range(1, 21)

# offsets of the charge curve, fb edge less ref edge, alternating so vctrl stays near lock
OFFSETS = [1e-12 * value for value in (0, -15, 15, -40, 40, -80, 80, -150, 150, -250, 250,
                                       -400, 400)]
# Every seed is first run at these four offsets only. Its kink, the step in slope between
# the UP side and the DN side, is what folds the modulator's noise, so the seed with the
# largest kink is the worst and gets the whole curve.
SCREEN = [1e-12 * value for value in (-50, 50, -150, 150)]
SCREEN_WORKERS = 4         # processes that screen the seeds at once
EDGE_PARTS = 3             # processes that share one curve's edge runs

RETRY_MAXSTEP = 5e-12      # a charge run that fails at the spur bench's 20 ps is run once more

SETTLE = 2048               # reference cycles dropped at the start of each edge run
CYCLES = 1 << 15            # 131 us, 7.6 kHz bins
MODULATOR_CYCLES = 1 << 20  # the modulator's own sequence, linear through H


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
    # The logic drives the same table's code at every band in both modes.
    table = [int(code) for code in bench.piece("model.pump_table", "codes")()]
    used = sorted(set(table))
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
    offsets = {}
    for code in used:
        found = ledger.run("offset", static_offset, where, code, where.vdd / 2, ripple=False)
        offsets[code] = found["offset_s"]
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
    found.update(icp=float(0.5 * (up + dn)), on_time=blocks["detector"]["reset_delay"])
    return found


def print_blocks(blocks):
    print(f"# bands {', '.join(map(str, blocks['bands']))} for N = 20 to 32 in steps of 0.5; "
          f"pump codes {', '.join(map(str, blocks['table']))} (model/pump_table.py, the table "
          f"that the logic drives in both modes)", flush=True)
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
    sweep = bench.piece("model.linear", "sweep")
    worst = ledger.run("linear", sweep, blocks, REFERENCE, None, CHANNELS,
                       blocks["search"]["frequencies"], blocks["table"])
    print(f"# fractional mode at N = 20 to 32 in steps of 0.5, {len(worst['cases'])} cases, "
          f"each at its own band and local Kvco, with the pump table's codes", flush=True)
    for figure in ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg"):
        print(bench.case_note(figure, worst[figure]), flush=True)
        ngspice.figure(figure, worst[figure]["value"])


# the pump's charge curve

def operating_point(where, code, vctrl, names, extra, folder, tag, guess=None):
    """spur.settled(), and once more from guess (the nominal circuit's nodes) if it fails."""
    try:
        return spur.settled(where, code, vctrl, names, extra, folder, tag)
    except ngspice.SimulationError as error:
        if guess is None:
            raise
        # At ff seed 4 left gmin stepping on the bias loop even from the rough point.
        print(f"# {tag}: {error}; operating point again from the nominal circuit's nodes",
              flush=True)
    body, _ = spur.deck(where, code, [0.0], names, extra, detector=False)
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
    nodes.update({net: value for net, value in guess.items()
                  if net.startswith("xpfd.") or net in spur.IDLE or net in ("ref", "fb")})
    return nodes


def charge_run(where, code, vctrl, offsets, seed=None, state=None, guess=None):
    """Charge into the filter a cycle at each offset, two cycles each, the second measured."""
    tag = "frac_nominal" if seed is None else f"frac_seed{seed:02d}"
    folder = where.folder / "spur"
    names, extra = spur.netlists(where, seed, folder)
    if state is None:
        state = operating_point(where, code, vctrl, names, extra, folder, tag, guess)
    cycles = [offset for offset in offsets for _ in range(2)]
    name = f"{tag}_charge{len(offsets)}"
    charges = cycle_charges(where, name, code, names, extra, state, cycles)
    return dict(seed=seed, offsets=list(offsets), charges=charges, state=state)


def cycle_charges(where, name, code, names, extra, state, cycles):
    """Charge of every second cycle of a spur-deck run, once more at a finer step if it stops."""
    try:
        data = spur.simulate(where, name, code, names, extra, state, cycles)
    except ngspice.SimulationError as error:
        # At ff the nominal curve stopped on a time step too small at the ref input
        # (100 ohm into cwire) near the -250 ps pair; a finer maximum step passes it.
        print(f"# {name}: {error}; run again at a {1e12 * RETRY_MAXSTEP:g} ps maximum step",
              flush=True)
        data = spur.simulate(where, f"{name}_fine", code, names, extra, state, cycles,
                             RETRY_MAXSTEP)
    return spur.charges(where, data, range(1, len(cycles), 2))


def screen_worker(where, code, vctrl, taken, guess):
    """Screens of the seeds that this process takes, one at a time, from the shared count.

    taken is a multiprocessing Value shared by every worker: the index in SEEDS of the
    next seed to screen.
    """
    found = []
    while True:
        with taken.get_lock():
            index = taken.value
            taken.value += 1
        if index >= len(SEEDS):
            return found
        found.append(charge_run(where, code, vctrl, SCREEN, SEEDS[index], guess=guess))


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


def print_curve(name, found):
    figures = fractional.figures(found["offsets"], found["charges"])
    offsets, charges = fractional.curve(found["offsets"], found["charges"])
    points = ", ".join(f"{1e12 * offset:+.0f} {1e15 * charge:+.3f}"
                       for offset, charge in zip(offsets, charges))
    print(f"# charge curve, {name} (ps fC): {points}", flush=True)
    print(f"# {name}: zero at {1e12 * figures['zero_s']:+.2f} ps, slope "
          f"{1e6 * figures['slope']:.2f} uA, UP side {1e6 * figures['up_slope']:.2f} uA, DN side "
          f"{1e6 * figures['down_slope']:.2f} uA, kink {100 * figures['kink']:+.2f}%, largest "
          f"departure from the line {1e18 * figures['departure_c']:.0f} aC", flush=True)
    key = "nominal" if found["seed"] is None else "worst"
    ngspice.figure(f"charge_zero_ps_{key}", 1e12 * figures["zero_s"])
    ngspice.figure(f"charge_slope_ua_{key}", 1e6 * figures["slope"])
    ngspice.figure(f"charge_kink_pct_{key}", 100 * figures["kink"])
    return figures


def charge_curves(where, ledger, point):
    """The nominal curve, every seed at the screen offsets, and the worst seed's curve."""
    code, vctrl = point["code"], point["vctrl"]
    print(f"# charge curves at {where.name}: code {code}, filter at {vctrl:.4f} V (N = "
          f"{point['n']:.6f}), open loop, schematic detector, pump, bias and filter; seeds "
          f"{SEEDS[0]} to {SEEDS[-1]} at vt_sigma {1e3 * where.params['vt_sigma']:g} mV for "
          f"one fin", flush=True)
    # The nominal curve runs beside the seeds' screens, which SCREEN_WORKERS processes take
    # one seed at a time from a shared count and hand back in seed order. A screen whose
    # operating point fails starts again from the nominal circuit's, taken first.
    folder = where.folder / "spur"
    names, extra = spur.netlists(where, None, folder)
    guess = ledger.run("charge", operating_point, where, code, vctrl, names, extra, folder,
                       "frac_nominal")
    nominal_run = bench.Background(charge_run, where, code, vctrl, OFFSETS, None, guess)
    taken = multiprocessing.get_context("fork").Value("i", 0)
    workers = [bench.Background(screen_worker, where, code, vctrl, taken, guess)
               for _ in range(SCREEN_WORKERS - 1)]
    screens = ledger.run("charge", screen_worker, where, code, vctrl, taken, guess)
    for worker in workers:
        screens += worker.result(ledger, "charge")
    nominal = nominal_run.result(ledger, "charge")
    screens.sort(key=lambda screen: screen["seed"])
    if [screen["seed"] for screen in screens] != list(SEEDS):
        raise ngspice.SimulationError(f"screens came back for seeds "
                                      f"{[screen['seed'] for screen in screens]}, not {list(SEEDS)}")
    seed, kinks = worst_seed(screens)
    print("# kink by seed at -150, -50, +50 and +150 ps: "
          + ", ".join(f"{key} {100 * value:+.2f}%" for key, value in sorted(kinks.items())),
          flush=True)
    state = next(screen["state"] for screen in screens if screen["seed"] == seed)
    worst = ledger.run("charge", charge_run, where, code, vctrl, OFFSETS, seed, state)
    print(f"# worst seed {seed}: the largest kink in size", flush=True)
    ngspice.figure("worst_seed", seed)
    found = {"nominal": nominal, f"seed {seed}": worst}
    for name, value in found.items():
        value["figures"] = print_curve(name, value)
    saved = {name: dict(seed=value["seed"], offsets=value["offsets"], charges=value["charges"])
             for name, value in found.items()}
    (where.folder / "charge_curves.json").write_text(json.dumps(saved, indent=1) + "\n")
    return found


# edge runs

def edge_case(blocks, found, fraction, line=False, cycles=CYCLES):
    """One edge run at N = 31 + fraction on a charge curve, or on its straight line."""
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
                                          counts, mean, residual, SETTLE, cycles, REFERENCE)
    return dict(phase=phase, mean=mean, band=here["band"], code=here["code"],
                kvco=here["kvco"], slope=slope, outside=residual.outside,
                offset_range=(float(offsets.min()), float(offsets.max())),
                n_range=(int(counts.min()), int(counts.max())),
                cpu=time.process_time() - begin)


def edge_runs(blocks, name, found, part=0, parts=1):
    """The edge runs on one charge curve and on its straight line, part of parts of them.

    The jitter run is at N = 31.5 + 2^-9 and the spur runs at each of SPUR_FRACTIONS.
    The line runs take the same sequence, so that a run less its line leaves what the
    curve's departure from the line adds.
    """
    runs = {}
    cases = [("jitter", JITTER_FRACTION)] + list(SPUR_FRACTIONS.items())
    for label, fraction in cases[part::parts]:
        runs[(name, label)] = edge_case(blocks, found, fraction)
        runs[(name, label, "line")] = edge_case(blocks, found, fraction, line=True)
    return runs


def describe(run):
    low, high = run["offset_range"]
    past = f", {run['outside']} cycles past the curve's ends" if run["outside"] else ""
    return (f"band {run['band']}, code {run['code']}, N[k] {run['n_range'][0]} to "
            f"{run['n_range'][1]}, offsets {1e12 * low:+.0f} to {1e12 * high:+.0f} ps{past}, "
            f"{run['cpu']:.1f} s")


def modulator_tones(blocks, fraction, slope):
    """Tones of the modulator's own phase error over 2^20 cycles, through the loop's H."""
    word, mean = fraction_word(fraction)
    targets = np.asarray(piece("words")(word, MODULATOR_CYCLES))
    counts = np.asarray(piece("counts")(targets, dither=True))
    error = np.asarray(piece("phase_error")(counts, targets), dtype=float)
    here = setting(blocks, mean)
    passive = blocks["filter"]
    loop = bench.piece("model.linear", "Loop")(mean, here["kvco"], slope, passive["r"],
                                               passive["c1"], passive["c2"], REFERENCE)
    found = fractional.largest_spur(
        2 * math.pi * error, REFERENCE,
        gain=lambda frequency: np.abs(loop.closed_loop(np.maximum(frequency, 1.0))) ** 2)
    return found


def combined(folding, modulator, spacing):
    """A folding tone with the modulator's tone near its frequency, amplitudes added."""
    near = [tone for tone in modulator["tones"]
            if abs(tone["frequency"] - folding["frequency"]) <= 2 * spacing]
    if not near:
        return folding["dbc"]
    other = max(tone["dbc"] for tone in near)
    return 20 * math.log10(10 ** (folding["dbc"] / 20) + 10 ** (other / 20))


def spur_figures(blocks, runs, curves):
    spacing = REFERENCE / CYCLES
    slope = curves["nominal"]["figures"]["slope"]
    worst, floors = None, []
    for label, fraction in SPUR_FRACTIONS.items():
        modulator = modulator_tones(blocks, fraction, slope)
        floors.append(modulator["floor_dbc"])
        place = (f"{modulator['dbc']:.1f} dBc at {modulator['frequency'] / 1e3:.1f} kHz"
                 if modulator["detected"] else "no tone above the noise")
        print(f"# spur at N = 31 + {label}, the modulator's own phase error over "
              f"{MODULATOR_CYCLES} cycles through H: {place}, tones found {len(modulator['tones'])}, "
              f"floor up to {modulator['floor_dbc']:.1f} dBc", flush=True)
        if modulator["detected"] and (worst is None or modulator["dbc"] > worst[0]):
            worst = (modulator["dbc"], label, "the modulator's own phase error")
        for name in curves:
            run, line = runs[(name, label)], runs[(name, label, "line")]
            folding = fractional.largest_spur(2 * math.pi * (run["phase"] - line["phase"]),
                                              REFERENCE)
            floors.append(folding["floor_dbc"])
            if folding["detected"]:
                level = combined(folding, modulator, spacing)
                place = (f"{folding['dbc']:.1f} dBc at {folding['frequency'] / 1e3:.1f} kHz, "
                         f"{level:.1f} dBc with the modulator's own tone there")
                if worst is None or level > worst[0]:
                    worst = (level, label, f"the {name} curve")
            else:
                place = "no tone above the noise"
            print(f"# spur at N = 31 + {label}, {name} curve less its line: {place}, "
                  f"tones found {len(folding['tones'])} from {folding['lowest'] / 1e3:.0f} kHz to "
                  f"100 MHz, floor up to {folding['floor_dbc']:.1f} dBc; {describe(run)}",
                  flush=True)
    ngspice.figure("frac_spur_floor_dbc", max(floors))
    if worst is None:
        print("# no tone stood above the noise in any run, so frac_spur_dbc is the highest "
              "detection floor", flush=True)
        ngspice.figure("frac_spur_dbc", max(floors))
        return
    level, label, source = worst
    # A tone under a run's floor cannot be told from its noise, so the row never reads below it.
    if level < max(floors):
        print(f"# the largest tone, {level:.1f} dBc at N = 31 + {label} from {source}, is under "
              f"the highest detection floor, so frac_spur_dbc is that floor", flush=True)
        ngspice.figure("frac_spur_dbc", max(floors))
        return
    print(f"# frac_spur_dbc is the largest tone, at N = 31 + {label} from {source}", flush=True)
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
    line_run = runs[(worse, "jitter", "line")]
    line = fractional.jitter(line_run["phase"], carrier, REFERENCE)
    folding = math.sqrt(max(edges[worse] ** 2 - line ** 2, 0.0))
    passive = blocks["filter"]
    loop = bench.piece("model.linear", "Loop")(point["n"], point["kvco"],
                                               line_run["slope"], passive["r"],
                                               passive["c1"], passive["c2"], REFERENCE)
    formula = fractional.quantization_jitter(loop, carrier, REFERENCE)
    total = math.sqrt(random["rj"] ** 2 + edges[worse] ** 2)
    print(f"# frac_jitter_ps is the random sources and the {worse} curve's edge run in power; "
          f"on the curve's straight line the edge run gives {1e12 * line:.3f} ps of quantization "
          f"against {1e12 * formula:.3f} ps from (2 pi)^2/(12 fref) |2 sin(pi f/fref)|^4 |H|^2 at "
          f"the corner's passives and the curve's slope, so folding adds "
          f"{1e12 * folding:.3f} ps", flush=True)
    ngspice.figure("frac_edge_ps", 1e12 * edges[worse])
    ngspice.figure("frac_quantization_ps", 1e12 * line)
    ngspice.figure("frac_quantization_linear_ps", 1e12 * formula)
    ngspice.figure("frac_folding_ps", 1e12 * folding)
    ngspice.figure("frac_jitter_ps", 1e12 * total)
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

    The preset's pump and offset runs already hold every code of the table, which the
    logic drives at every band in both modes.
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
        curves = charge_curves(where, ledger, point)
        try:
            linear_figures(where, ledger, blocks, sweeping)
        except Exception as error:  # noqa: BLE001
            failed.append(error)

        # The edge runs go in EDGE_PARTS processes a curve, which overlap the noise runs.
        edging = [bench.Background(edge_runs, blocks, name, curves[name], part, EDGE_PARTS)
                  for name in curves for part in range(EDGE_PARTS)]
        sources = ledger.run("noise", noise_sources, where, blocks, point)
        runs = {}
        for child in edging:
            runs.update(child.result(ledger, "edge"))
        for part in (lambda: jitter_figures(where, blocks, point, runs, curves, sources, ledger),
                     lambda: spur_figures(blocks, runs, curves),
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
