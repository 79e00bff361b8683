"""Loop model from block runs at the corner; with --loop, the two-run loop and the model's agreement."""

import argparse
import importlib
import json
import multiprocessing
import os
import pathlib
import queue
import resource
import sys
import time

import numpy as np

# the package model/ must come before this folder, which holds model.py
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402
from model import loop_filter  # noqa: E402

REFERENCE = 250e6
BANDS = 16
# The curves are taken inside the tuning window only, 0.2 V to vdd - 0.2 V, as in the
# ring bench: 16 bands at 11 points from 0 to vdd cost 580 s of CPU at tt, against 6
# minutes for the whole bench. Every lock point lies inside the window.
MARGIN = 0.2
POINTS = 5
# A band's frequency at vdd/2 in the search and on its curve may differ by this share. One
# search count is 0.78%. Two periods after a change of several band bits the ring still
# runs up to 0.3% fast (band 8 at ss), so the search can read a band that much high.
AGREE = 4e-3
LOCK_LIMIT = 10e-12         # the lock row, against which the detector's offset is read
STEP = 205e-12
LEAST_COMPARED = 10         # reference edges that step_error_pct must see


class MissingPiece(ngspice.SimulationError):
    pass


def piece(module, name):
    """A function of another part of the project, or MissingPiece naming what is absent."""
    try:
        found = importlib.import_module(module)
    except ModuleNotFoundError as error:
        raise MissingPiece(f"{module}.{name}() is needed and {module} is not there ({error})") from None
    function = getattr(found, name, None)
    if not callable(function):
        raise MissingPiece(f"{module} has no {name}()")
    return function


# CPU of this process and its finished ngspice runs

def cpu_now():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Ledger:
    def __init__(self):
        self.start = cpu_now()
        self.cpu = {}

    def run(self, name, function, *args, **keywords):
        begin = cpu_now()
        try:
            return function(*args, **keywords)
        finally:
            self.cpu[name] = self.cpu.get(name, 0.0) + cpu_now() - begin

    def total(self):
        return cpu_now() - self.start


def finish(where, ledger, failed, bench):
    """Print each part's CPU and the bench's total, then every part that failed, and exit 1 on any."""
    for name, value in ledger.cpu.items():
        ngspice.figure(f"cpu_s_{name}", value)
    ngspice.figure(f"{bench}_cpu_s", ledger.total())
    for error in failed:
        print(f"{bench} bench at {where.name}: {type(error).__name__}: {error}", file=sys.stderr)
    if failed:
        sys.exit(1)


def _child(queue, function, args):
    try:
        queue.put(("done", function(*args)))
    except Exception as error:  # noqa: BLE001
        queue.put(("error", f"{type(error).__name__}: {error}"))


class Background:
    """One measurement in a child process, so that its runs overlap the main process's.

    The child's CPU, with its ngspice runs, reaches this process's total only when
    the child is joined, so the ledger charges it then and the runs measured in the
    meantime keep their own figures.
    """

    def __init__(self, function, *args):
        context = multiprocessing.get_context("fork")
        self.queue = context.Queue()
        self.process = context.Process(target=_child, args=(self.queue, function, args))
        self.process.start()

    def result(self, ledger, name):
        begin = cpu_now()
        outcome = None
        try:
            while outcome is None:
                try:
                    outcome = self.queue.get(timeout=1)
                except queue.Empty:
                    if not self.process.is_alive() and self.queue.empty():
                        break
        finally:
            self.process.join()
            ledger.cpu[name] = ledger.cpu.get(name, 0.0) + cpu_now() - begin
        if outcome is None:
            raise ngspice.SimulationError(f"{name}: the child process ended with code "
                                          f"{self.process.exitcode} and no result")
        status, value = outcome
        if status != "done":
            raise ngspice.SimulationError(f"{name}: {value}")
        return value


# blocks dict

def finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ngspice.SimulationError(f"{name} is not finite")
    return value


def pump_entry(measured):
    """The pump's part of the blocks dict from pump_currents(), whose currents are by code and vctrl."""
    try:
        codes = [int(code) for code in measured["codes"]]
        voltages = [float(value) for value in measured["voltages"]]
        tables = {side: measured[side] for side in ("up", "dn")}
    except (KeyError, TypeError) as error:
        raise ngspice.SimulationError(f"pump_currents() gave no {error}") from None
    shape = (len(codes), len(voltages))
    entry = {"codes": codes, "voltages": voltages}
    for side, table in tables.items():
        try:
            currents = np.array([[table[code][value] for value in voltages] for code in codes],
                                dtype=float)
        except (KeyError, TypeError, IndexError) as error:
            raise ngspice.SimulationError(f"pump {side} current has no entry {error}") from None
        if currents.shape != shape or not np.all(np.isfinite(currents)):
            raise ngspice.SimulationError(f"pump {side} currents have shape {currents.shape}, "
                                          f"expected {shape} and finite")
        entry[side] = currents.tolist()
    return entry


def picked(measured, key, scale, function):
    """One figure of a block measurement's result, in SI units."""
    try:
        return finite(measured[key], key) * scale
    except (KeyError, TypeError, ValueError) as error:
        raise ngspice.SimulationError(f"{function}() gave no {key} ({error})") from None


def hold_entry(measured):
    return {"resistance": picked(measured, "thevenin_ohm", 1.0, "hold_settle"),
            "voltage": picked(measured, "thevenin_v", 1.0, "hold_settle"),
            "settle_s": picked(measured, "settle_ns", 1e-9, "hold_settle")}


def assemble(where, voltages, curves, table, pump, reset_delay, offsets, divider_delay, hold,
             bands=None):
    """The blocks dict that the model reads, from the measured pieces.

    With bands, it is a loop preset: curves has a row for each of those bands, the hold
    may be None, and the offsets come later from the lock voltage.
    """
    voltages = np.asarray(voltages, dtype=float)
    curves = np.asarray(curves, dtype=float)
    rows = BANDS if bands is None else len(bands)
    if curves.shape != (rows, len(voltages)) or not np.all(np.isfinite(curves)):
        raise ngspice.SimulationError(f"curves have shape {curves.shape}, "
                                      f"expected {(rows, len(voltages))} and finite")
    table = [int(code) for code in table]
    if len(table) != BANDS:
        raise ngspice.SimulationError(f"the pump table has {len(table)} codes, not {BANDS}")
    missing = sorted(set(table) - set(int(code) for code in offsets))
    if missing and bands is None:
        raise ngspice.SimulationError(f"no detector offset for codes {missing}")
    rscale, cscale = where.params["rscale"], where.params["cscale"]
    nominal = loop_filter.read()
    blocks = {
        "corner": where.name,
        "vdd": where.vdd,
        "rscale": rscale,
        "cscale": cscale,
        "voltages": voltages.tolist(),
        "curves": curves.tolist(),
        "pump": pump,
        "detector": {"reset_delay": finite(reset_delay, "reset delay"),
                     "offset": {str(code): finite(value, f"offset of code {code}")
                                for code, value in sorted(offsets.items())}},
        "divider_delay": finite(divider_delay, "divider delay"),
        "filter": {"r": nominal["r"] * rscale, "c1": nominal["c1"] * cscale,
                   "c2": nominal["c2"] * cscale},
        "hold": hold,
        "table": table,
    }
    if bands is not None:
        blocks["bands"] = [int(band) for band in bands]
        if hold is None:
            del blocks["hold"]
    return blocks


def checked(blocks):
    try:
        piece("model.blocks", "check")(blocks)
    except ValueError as error:
        raise ngspice.SimulationError(f"blocks: {error}") from None
    return blocks


def save_blocks(blocks, path):
    # written whole and then renamed, since the logic's runs may read it meanwhile
    path = pathlib.Path(path)
    staged = path.with_name(f"{path.name}.{os.getpid()}")
    staged.write_text(json.dumps(checked(blocks), indent=1) + "\n")
    os.replace(staged, path)


def read_blocks(path):
    """A saved blocks dict, checked, or an error naming what is wrong."""
    try:
        blocks = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError(f"{path}: {error}") from None
    return checked(blocks)


# measurements

def delays(where, ledger, runs=None):
    """The detector's reset delay and the divider's delay; runs gets the divider run itself."""
    reset = picked(ledger.run("reset", piece("benches.blocks", "reset_delay"), where),
                   "reset_ps", 1e-12, "reset_delay")
    divider_run = ledger.run("divider", piece("benches.blocks", "divider_delay"), where)
    if runs is not None:
        runs["divider"] = divider_run
    return reset, picked(divider_run, "delay_ps", 1e-12, "divider_delay")


def measure_blocks(where, ledger, voltages=None, runs=None, more_codes=()):
    """Every block the model reads, measured at the corner, the curves at voltages if given.

    runs, if given, gets the divider run's own result, for the loop's use. The pump and
    its offset are measured at the pump table's codes and at more_codes.
    """
    if voltages is None:
        voltages = np.linspace(MARGIN, where.vdd - MARGIN, POINTS)
    # The ring transients are the longest runs and need nothing from the others, so the
    # fast and the slow half of the bands each run beside them.
    curves_of = piece("benches.ring", "curves")
    halves = [Background(curves_of, where, voltages, f"ring_curves_{which}", bands)
              for which, bands in (("fast", range(BANDS // 2)), ("slow", range(BANDS // 2, BANDS)))]
    table = [int(code) for code in piece("model.pump_table", "codes")()]
    used = sorted(set(table) | {int(code) for code in more_codes})
    # pump currents inside the compliance window, the pump's own default
    pump = pump_entry(ledger.run("pump", piece("benches.blocks", "pump_currents"), where, used))
    if pump["codes"] != used:
        raise ngspice.SimulationError(f"pump currents came for codes {pump['codes']}, not {used}")
    reset, divider = delays(where, ledger, runs)
    hold = hold_entry(ledger.run("hold", piece("benches.blocks", "hold_settle"), where))

    # offsets at vdd/2, the middle of every band's lock range
    static_offset = piece("benches.spur", "static_offset")
    offsets, guess = {}, None
    for code in used:
        found = ledger.run("offset", static_offset, where, code, where.vdd / 2, ripple=False,
                           guess=guess)
        offsets[code], guess = found["offset_s"], found["state"]
    curves = np.vstack([np.asarray(half.result(ledger, "ring")) for half in halves])
    return assemble(where, voltages, curves, table, pump, reset, offsets, divider, hold)


def band_search(found, vdd):
    """The search's entry of a loop preset, from every band's frequency at vdd/2."""
    found = np.asarray(found, dtype=float)
    if found.shape != (BANDS, 1) or not np.all(np.isfinite(found)) or np.any(found <= 0):
        raise ngspice.SimulationError(f"band search gave frequencies of shape {found.shape}, "
                                      f"expected {(BANDS, 1)}, finite and positive")
    return {"vctrl": vdd / 2, "frequencies": found[:, 0].tolist()}


def measure_preset(where, ledger, n, runs=None):
    """The blocks that the loop at n reads, measured at the corner.

    Every band is run at vdd/2 for the search, then the chosen band alone across the
    window. The pump is measured at that band's code only, and the offset is left to
    loop_figures, which takes it at the lock voltage.
    """
    voltages = np.linspace(MARGIN, where.vdd - MARGIN, POINTS)
    curves_of = piece("benches.ring", "curves")
    searching = Background(curves_of, where, [where.vdd / 2], "ring_bands")
    table = [int(code) for code in piece("model.pump_table", "codes")()]
    reset, divider = delays(where, ledger, runs)

    # chosen band's curve beside its pump code
    search = band_search(searching.result(ledger, "ring"), where.vdd)
    band = int(piece("model.search", "choose_band")(search["frequencies"], n * REFERENCE))
    if not 0 <= band < len(table):
        raise ngspice.SimulationError(f"the search chose band {band}")
    tracing = Background(curves_of, where, voltages, f"ring_band{band:02d}", [band])
    code = table[band]
    pump = pump_entry(ledger.run("pump", piece("benches.blocks", "pump_currents"), where, [code]))
    if pump["codes"] != [code]:
        raise ngspice.SimulationError(f"pump currents came for codes {pump['codes']}, not {code}")
    curve = tracing.result(ledger, "ring")

    blocks = assemble(where, voltages, curve, table, pump, reset, {}, divider, None, bands=[band])
    blocks["search"] = search
    return blocks


def print_blocks(blocks):
    reset = blocks["detector"]["reset_delay"]
    ngspice.figure("reset_delay_ps", 1e12 * reset)
    if "bands" in blocks:
        ngspice.figure("divider_delay_ps", 1e12 * blocks["divider_delay"])
        return
    offsets = {int(code): value for code, value in blocks["detector"]["offset"].items()}
    for code, value in sorted(offsets.items()):
        bands = [band for band, entry in enumerate(blocks["table"]) if entry == code]
        print(f"# static offset of code {code} (bands {', '.join(map(str, bands))}) "
              f"at vctrl = vdd/2, spur bench's charge method, schematic", flush=True)
        ngspice.figure(f"offset_ps_code_{code}", 1e12 * value)
    worst_code = max(offsets, key=lambda code: abs(offsets[code]))
    over = [code for code, value in sorted(offsets.items()) if abs(value) > LOCK_LIMIT]
    print(f"# largest static offset at code {worst_code}; codes over the 10 ps lock limit: "
          f"{', '.join(map(str, over)) if over else 'none'}", flush=True)
    ngspice.figure("offset_ps_max", 1e12 * abs(offsets[worst_code]))
    ngspice.figure("divider_delay_ps", 1e12 * blocks["divider_delay"])
    hold = blocks["hold"]
    print(f"# hold at {hold['voltage']:.4f} V through {hold['resistance']:.0f} ohm; the logic's "
          f"bias wait is set from the worst corner's hold_settle_ns", flush=True)
    ngspice.figure("hold_settle_ns", 1e9 * hold["settle_s"])


# preset and agreement

def band_curve(blocks, band):
    """band's row of the curves, which a loop preset holds for its own bands only."""
    bands = blocks.get("bands", list(range(BANDS)))
    if band not in bands:
        raise ngspice.SimulationError(f"band {band} has no curve in the blocks (bands {bands})")
    return np.asarray(blocks["curves"][bands.index(band)], dtype=float)


def preset(blocks, n, choose_band):
    """Band, lock voltage, local Kvco and table code for lock at n times the reference.

    A loop preset chooses from its search, and its band's curve must then agree with the
    search at the search's vctrl.
    """
    target = n * REFERENCE
    voltages = np.asarray(blocks["voltages"], dtype=float)
    if "bands" in blocks:
        try:
            at = float(blocks["search"]["vctrl"])
            middle = [float(value) for value in blocks["search"]["frequencies"]]
        except (KeyError, TypeError, ValueError) as error:
            raise ngspice.SimulationError(f"the preset's band search is unreadable ({error})") from None
    else:
        at = blocks["vdd"] / 2
        middle = [float(np.interp(at, voltages, curve)) for curve in blocks["curves"]]
    band = int(choose_band(middle, target))
    curve = band_curve(blocks, band)
    traced = float(np.interp(at, voltages, curve))
    if not abs(traced - middle[band]) <= AGREE * middle[band]:
        raise ngspice.SimulationError(
            f"band {band} reads {middle[band] / 1e9:.4f} GHz in the search and "
            f"{traced / 1e9:.4f} GHz on its curve at {at:.3f} V")
    if np.any(np.diff(curve) <= 0):
        raise ngspice.SimulationError(f"band {band}'s curve does not rise with vctrl")
    if not curve[0] <= target <= curve[-1]:
        raise ngspice.SimulationError(
            f"band {band} spans {curve[0] / 1e9:.3f} to {curve[-1] / 1e9:.3f} GHz, "
            f"not {target / 1e9:.3f} GHz")
    vctrl = float(np.interp(target, curve, voltages))
    kvco = float(np.interp(vctrl, voltages, np.gradient(curve, voltages)))
    return dict(n=n, band=band, vctrl=vctrl, kvco=kvco, code=int(blocks["table"][band]),
                target=target, searched=middle[band], traced=traced)


def response(times, errors, name):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or len(times) < 2:
        raise ngspice.SimulationError(f"{name} response needs edge times and errors of one length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ngspice.SimulationError(f"{name} response holds non-finite values")
    if np.any(np.diff(times) <= 0):
        raise ngspice.SimulationError(f"{name} edge times must increase")
    return times - times[0], errors


def step_error_pct(model, settling, step):
    """Largest |model error - settling error| over the shared reference edges, in percent of step.

    model and settling are (reference-edge times, phase errors), each timed from
    its own first edge, which is the step's. Edges are paired within a quarter
    reference period. Returns the figure, the time of the worst edge and the
    number of edges compared.
    """
    model_time, model_error = response(*model, "model")
    settle_time, settle_error = response(*settling, "settling")
    step = float(step)
    if not np.isfinite(step) or step == 0:
        raise ngspice.SimulationError("the step must be finite and non-zero")
    index = np.clip(np.searchsorted(model_time, settle_time), 1, len(model_time) - 1)
    left, right = index - 1, index
    nearest = np.where(np.abs(model_time[left] - settle_time)
                       <= np.abs(model_time[right] - settle_time), left, right)
    paired = np.abs(model_time[nearest] - settle_time) <= 0.25 / REFERENCE
    if paired.sum() < LEAST_COMPARED:
        raise ngspice.SimulationError(f"only {paired.sum()} reference edges could be compared")
    difference = np.abs(model_error[nearest[paired]] - settle_error[paired])
    worst = int(np.argmax(difference))
    return 100 * difference[worst] / abs(step), settle_time[paired][worst], int(paired.sum())


# linear model and noise

def spread(scale):
    return f"{100 * (scale - 1):+.0f}%"


def case_note(figure, case):
    """The N, band, code and passive combination that gave a worst figure."""
    return (f"# {figure} from N = {case['n']}, band {case['band']}, code {case['code']}, "
            f"R {spread(case['r'])}, C {spread(case['c'])}")


def swept_runs(where, steps, rscales, codes):
    """The chosen bands' ring runs and the pump at their codes, at each of rscales in turn."""
    ring, pump = [], []
    for rscale in rscales:
        ring += piece("benches.ring", "swept")(where, rscale, steps)
        moved = piece("benches.ring", "at_rscale")(where, rscale)
        found = piece("benches.blocks", "pump_currents")(moved, codes)
        if list(found["codes"]) != list(codes):
            raise ngspice.SimulationError(f"pump at rscale {rscale:g} came for codes "
                                          f"{found['codes']}, not {codes}")
        pump.append(dict(pump_entry(found), rscale=float(rscale)))
    return {"ring": ring, "pump": pump}


def start_sweep(where, blocks):
    """Ring and pump runs at the other resistor scales of the passive sweep, in the background.

    Each channel's band is run at the ends of the curve's piece that holds its lock
    voltage, so that the sweep takes the ring's slope at the swept R, and the pump at the
    channels' codes, so that it takes the pump's current there rather than V/R.
    """
    steps = piece("model.linear", "swept_points")(blocks)
    rscales = piece("model.linear", "swept_rscales")(blocks)
    codes = sorted({int(blocks["table"][band]) for band in steps})
    print(f"# passive sweep: bands {', '.join(map(str, steps))} and pump codes "
          f"{', '.join(map(str, codes))} run again at rscale "
          f"{', '.join(f'{value:g}' for value in rscales)}", flush=True)
    return Background(swept_runs, where, steps, rscales, codes)


def linear_figures(where, ledger, blocks, sweeping):
    found = sweeping.result(ledger, "swept")
    blocks["swept"], blocks["swept_pump"] = found["ring"], found["pump"]
    save_blocks(blocks, where.folder / "blocks.json")
    worst = ledger.run("linear", piece("model.linear", "sweep"), blocks)
    for figure in ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg"):
        print(case_note(figure, worst[figure]), flush=True)
        ngspice.figure(figure, worst[figure]["value"])
    moved = worst["slope_spread"]
    print(f"# largest difference of the ring's slope at the swept R from the corner's own, at "
          f"N = {moved['n']}, band {moved['band']}, R {spread(moved['r'])}; schematic ring "
          f"runs, no row", flush=True)
    ngspice.figure("kvco_swept_diff_pct", 100 * moved["value"])


def lock_setting(blocks, n):
    """Preset at n with the pump current and the detector's on time, as the noise runs read them."""
    setting = preset(blocks, n, piece("model.search", "choose_band"))
    pump = blocks["pump"]
    row = pump["codes"].index(setting["code"])
    up = np.interp(setting["vctrl"], pump["voltages"], pump["up"][row])
    dn = np.interp(setting["vctrl"], pump["voltages"], pump["dn"][row])
    setting.update(icp=float(0.5 * (up + dn)), on_time=blocks["detector"]["reset_delay"])
    return setting


def jitter_figures(where, ledger, blocks):
    setting = lock_setting(blocks, 32)
    sources = ledger.run("noise", piece("benches.noise", "measure"), where, setting)
    estimate = piece("model.noise", "estimate")
    nominal_filter = loop_filter.read()
    nominal = ledger.run("noise", estimate, sources, n=32, filter=nominal_filter,
                         rscale=blocks["rscale"])
    print(f"# random jitter at 8 GHz (band {setting['band']}, code {setting['code']}), 10 kHz to "
          f"100 MHz, worst at R {spread(nominal['r'])}, C {spread(nominal['c'])}: an estimate "
          f"from .noise and the ring's ISF shaped by the loop model, not a transient", flush=True)
    sides = nominal["sides"]
    print(f"# ring flicker by device type: Gamma_rms {sides['gamma_rms']:.3f}, effective "
          f"Gamma_dc {sides['pmos']['gamma_dc']:.3f} on the PMOS side and "
          f"{sides['nmos']['gamma_dc']:.3f} on the NMOS side, against {nominal['gamma_dc']:.3f} "
          f"for the ISF alone", flush=True)
    ngspice.figure("rj_ps", nominal["rj_ps"])
    for name, value in nominal["figures"].items():
        if name != "rj_ps":
            ngspice.figure(name, value)

    # The ASAP7 cards carry no noise parameters, so the flicker of the ring, its bias chain
    # and the pump is also taken at ten times BSIM-CMG's default, in the model's own split.
    scale = importlib.import_module("model.noise").FLICKER_SENSITIVITY
    louder = ledger.run("noise", estimate, sources, n=32, filter=nominal_filter,
                        rscale=blocks["rscale"], flicker_scale=scale)
    shares = ", ".join(f"{name} {1e12 * value:.3f}" for name, value in louder["sources"].items())
    print(f"# with every flicker coefficient {scale:g} times the default, worst at "
          f"R {spread(louder['r'])}, C {spread(louder['c'])}, shares in ps: {shares}", flush=True)
    ngspice.figure("rj_flicker10_ps", louder["rj_ps"])


# logic around the model

COLD_N = (20, 26)           # the monitor run makes N = 32's cold start


def logic_runs(blocks_path, folder):
    """Cold starts and the monitor run of the real logic around the model, in Icarus."""
    cosim = importlib.import_module("tb.cosim")
    runner = cosim.build(folder)
    colds = {}
    for n in COLD_N:
        colds[n] = cosim.simulate(runner, folder, "tb.model_rows", f"cold_n{n}",
                                  dict(GISMON_BLOCKS=blocks_path, GISMON_N=n, TESTCASE="cold"),
                                  ["cold_lock", "band", "cpu"])
    monitor = cosim.simulate(runner, folder, "tb.model_rows", "monitor",
                             dict(GISMON_BLOCKS=blocks_path, TESTCASE="monitor"),
                             ["cold", "counts", "quiet", "flags", "flag_cases", "cpu"])
    colds[32] = monitor["cold"]
    return colds, monitor


def logic_figures(where, ledger, blocks, background=None):
    """Cold start and monitor rows, from the runs that background holds if it is given."""
    try:
        rows = importlib.import_module("tb.rows")
    except ModuleNotFoundError as error:
        raise MissingPiece(f"tb.rows is needed ({error})") from None
    if background is None:
        colds, monitor = ledger.run("logic", logic_runs, where.folder / "blocks.json",
                                    where.folder / "sim")
    else:
        colds, monitor = background.result(ledger, "logic")
    for n, case in sorted(colds.items()):
        locked = "never locked" if case["lock"] is None else f"{1e6 * case['cold_lock']:.2f} us"
        where_run = "the monitor run" if n == 32 else f"{case['cpu']:.1f} s of CPU"
        print(f"# cold start at N = {n}: band {case['band']}, {locked} from the release of "
              f"reset ({where_run})", flush=True)
    n, value = rows.cold_figure(colds)
    print(f"# cold_lock_us is the worst of N = {', '.join(map(str, sorted(colds)))}, at N = {n}; "
          f"the logic's settle wait is 768 ns against hold_settle_ns "
          f"{1e9 * blocks['hold']['settle_s']:.0f}; model with logic", flush=True)
    ngspice.figure("cold_lock_us", value)

    flagged = [count for count in monitor["counts"] if rows.flagged(count)]
    print(f"# monitor after the N = 32 cold start: {len(monitor['counts'])} windows read, counts "
          f"{min(monitor['counts'], default=0)} to {max(monitor['counts'], default=0)}, "
          f"{len(flagged)} off by 3 or more, {len(monitor['flags'])} rises of mon_flag; "
          f"model with logic, {monitor['cpu']:.1f} s of CPU", flush=True)
    if not monitor["counts"]:
        ngspice.figure("monitor_windows", 0)
        raise ngspice.SimulationError("the monitor run never locked, so no window was judged")
    judged = rows.monitor_figures(monitor)
    ngspice.figure("monitor_windows", judged["windows"])
    ngspice.figure("monitor_false_flags", judged["false_flags"])

    for case in monitor["flag_cases"]:
        if case["flag"] is None and "phase" not in case:
            print(f"# {100 * case['error']:+.1f}% case: {case['note']}", flush=True)
            continue
        lol = "no lol" if case["lol"] is None else f"lol {1e6 * (case['lol'] - case['injected']):.2f} us"
        flag = ("no flag" if case["flag"] is None
                else f"mon_flag {1e6 * case['flag_delay']:.2f} us after it")
        state = ("stayed in LOCKED" if not case["left_locked"]
                 else "left LOCKED, so the case counts the run's whole length")
        print(f"# {100 * case['error']:+.1f}% injected {case['phase']} cycles into a window "
              f"(fb {'leads' if case['leads'] else 'lags'} in lock): {lol}, {flag}, the "
              f"sequencer {state}", flush=True)
    error, value, _ = rows.flag_figure(monitor["flag_cases"])
    print(f"# monitor_flag_us is the worst of +0.5% and -0.5%, at {100 * error:+.1f}%; each "
          f"injected at the latest window phase that leaves its own window unflagged, and "
          f"each run checked to flag only at the end of the next window", flush=True)
    ngspice.figure("monitor_flag_us", value)


# two-run loop

def loop_figures(where, ledger, blocks, n, plot_path=None, divider_run=None):
    before = cpu_now()
    setting = preset(blocks, n, piece("model.search", "choose_band"))
    voltages = np.asarray(blocks["voltages"])
    near = (voltages >= 0.1) & (voltages <= blocks["vdd"] - 0.1)
    source = ("band search at vdd/2, the band's curve and the pump table" if "bands" in blocks
              else "model bench's ring curves and pump table")
    setting.update(voltages=voltages[near], curve=band_curve(blocks, setting["band"])[near],
                   source=source, cpu=cpu_now() - before)
    print(f"# preset at {where.name}, N = {n}: band {setting['band']}, vctrl "
          f"{setting['vctrl']:.4f} V, local Kvco {setting['kvco'] / 1e9:.2f} GHz/V, "
          f"code {setting['code']}", flush=True)
    if "bands" in blocks:
        print(f"# band {setting['band']} at vdd/2: {setting['searched'] / 1e9:.4f} GHz in the band "
              f"search, {setting['traced'] / 1e9:.4f} GHz on its curve", flush=True)

    # The offset moves with vctrl, so the preset code's offset is taken again at the lock
    # voltage for the model.
    found = ledger.run("offset", piece("benches.spur", "static_offset"), where, setting["code"],
                       setting["vctrl"], ripple=False)
    blocks["detector"]["offset"][str(setting["code"])] = finite(found["offset_s"], "offset")
    save_blocks(blocks, where.folder / "blocks.json")
    print(f"# static offset of code {setting['code']} at the lock voltage, spur bench's charge "
          f"method, schematic; the model reads it", flush=True)
    ngspice.figure("offset_ps_lock", 1e12 * found["offset_s"])

    # The model bench's divider run serves the settling run too when it was made at this N.
    divider = None
    if divider_run is not None and divider_run.get("n") == n:
        divider = (picked(divider_run, "delay_ps", 1e-12, "divider_delay"),
                   picked(divider_run, "rise_ps", 1e-12, "divider_delay"))
    result = ledger.run("two_run", piece("benches.loop", "two_run"), where, n, setting,
                        figures=False, divider=divider)
    runs = {"settling run (schematic detector, pump, filter and bias; behavioural oscillator "
            "and dividers)": ("phase_error_ps", "step_ps", "settling_cpu_s", "settling_points"),
            "transistor run (schematic, every block, ten cycles)":
            ("fout_ghz", "power_mw", "count_error", "sign_ok", "transistor_cpu_s"),
            "preset and divider runs": ("divider_cpu_s",)}
    for run, names in runs.items():
        print(f"# {run}", flush=True)
        for name in names:
            ngspice.figure(name, result[name])
    settling = (result["response"]["edges"], result["response"]["errors"])
    fractional = result["fractional"]

    # the model starts from the error that the settling run measured at its first edge
    step = float(np.asarray(settling[1], dtype=float)[0])
    cycles = len(settling[0])
    model = ledger.run("edge", piece("model.edge", "phase_step"), blocks, n, setting["band"],
                       setting["code"], setting["vctrl"], step, cycles)
    value, at, compared = step_error_pct(model, settling, step)
    print(f"# step_error_pct is the model (edge by edge) against the settling run, whose "
          f"oscillator is fitted to the ring curve that the model reads, not against the whole "
          f"transistor run (make model): {compared} reference edges, worst {1e9 * at:.1f} ns "
          f"after the step", flush=True)
    ngspice.figure("step_error_pct", value)

    saved = dict(corner=where.name, date=time.strftime("%Y-%m-%d", time.gmtime()), n=n, step=step,
                 model=[np.asarray(part, dtype=float).tolist() for part in model],
                 settling=[np.asarray(part, dtype=float).tolist() for part in settling])
    (where.folder / "step_response.json").write_text(json.dumps(saved) + "\n")
    if plot_path:
        plot(plot_path, saved)

    print("# fractional transistor run (schematic, every block, ten cycles, the fractional "
          "logic's RTL in d_cosim)", flush=True)
    piece("benches.loop", "fractional_figures")(fractional)


def plot(path, saved):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    model_time, model_error = response(*saved["model"], "model")
    settle_time, settle_error = response(*saved["settling"], "settling")
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(1e9 * settle_time, 1e12 * settle_error, ".-", ms=3, lw=0.8,
              label="settling run, schematic")
    axes.plot(1e9 * model_time, 1e12 * model_error, lw=1.0, label="model")
    axes.axhline(0, color="grey", lw=0.5)
    axes.set_xlabel("time after the step (ns)")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(f"loop bench, {saved['corner']}, {saved['date']}: model and settling run "
                   f"(schematic),\n{1e12 * abs(saved['step']):.0f} ps step at N = {saved['n']}",
                   fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def replot(folder, path):
    """Plot the step responses that a finished loop bench run saved in its folder."""
    source = pathlib.Path(folder) / "step_response.json"
    try:
        saved = json.loads(source.read_text())
        plot(path, saved)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ngspice.SimulationError(f"{source}: {error}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", action="store_true",
                        help="go on to the two-run loop and the model's step response")
    parser.add_argument("--plot", help="with --loop, write the step responses to this PNG")
    parser.add_argument("--replot", nargs=2, metavar=("RUN_FOLDER", "PNG"),
                        help="plot the step responses of a finished loop bench run")
    options = parser.parse_args()
    if options.replot:
        replot(*options.replot)
        return
    where = ngspice.corner()
    ledger = Ledger()
    failed = []
    try:
        if options.loop:
            # loop_figures saves the blocks once the lock offset is in
            runs = {}
            n = int(os.environ.get("LOOP_N", "32"))
            blocks = measure_preset(where, ledger, n, runs=runs)
            print_blocks(blocks)
            loop_figures(where, ledger, blocks, n, options.plot, runs.get("divider"))
        else:
            blocks = measure_blocks(where, ledger)
            save_blocks(blocks, where.folder / "blocks.json")
            print_blocks(blocks)
            # the logic's runs in Icarus and the swept ring runs overlap the noise runs
            logic = Background(logic_runs, where.folder / "blocks.json", where.folder / "sim")
            sweeping = start_sweep(where, blocks)
            for part in (lambda: jitter_figures(where, ledger, blocks),
                         lambda: linear_figures(where, ledger, blocks, sweeping),
                         lambda: logic_figures(where, ledger, blocks, logic)):
                try:
                    part()
                except Exception as error:  # noqa: BLE001
                    failed.append(error)
    except Exception as error:  # noqa: BLE001
        failed.append(error)

    finish(where, ledger, failed, "model")


if __name__ == "__main__":
    main()
