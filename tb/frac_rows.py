"""Spread-spectrum measurements and the fractional cold start of the logic around the model."""

import json
import math
import pathlib
import resource

import numpy as np

from model import checks, pump_table
from model.blocks import BlocksError, check
from model.edge import Loop
from tb.rows import PERIOD, RowError, delay

# N = 31 + 0.5 + 2^-9
P, S, FRACTION = 10, 1, (1 << 23) + (1 << 15)
WORD = (3 * P + S) * (1 << 24) + FRACTION
NOMINAL = WORD / (1 << 24) / PERIOD     # output frequency with no spread, Hz

# registers and bits of the fractional mode
FRACTION_REGISTERS = (0x0F, 0x10, 0x11)
MODE_REGISTER, DEPTH_REGISTER = 0x12, 0x13
FRACTIONAL, SPREAD, DITHER = 0x01, 0x02, 0x04
STICKY_LOL, STICKY_LOR, STICKY_MON, WRITE_ERROR = 0x02, 0x04, 0x08, 0x20

SPREAD_PERIOD = 8192        # reference cycles of the triangle in lock
SPAN = 64                   # reference cycles an averaged point
SPREAD_PERIODS = 2
COLD_LENGTH = 20e-6

# The top of a down-spread sits at the set frequency, within the averaging of the fold.
TOP_TOLERANCE = 100e-6
# A crossing of the mean is taken only after the points have been this share of their
# peak-to-peak beyond it, so loop noise on a slow slope gives no extra crossings.
HYSTERESIS = 0.1


class CountedLoop(Loop):
    """The edge model with a running count of output cycles, for frequency averages.

    The model's own count is zeroed at every divider crossing, or cut back to a smaller n,
    and the count thrown away there is added to the total, so total() is the output phase
    in cycles at any time.
    """

    def __init__(self, *args, **keywords):
        self.counted = 0.0
        self._count = 0.0
        super().__init__(*args, **keywords)

    @property
    def cycles(self):
        return self._count

    @cycles.setter
    def cycles(self, value):
        if value < self._count:
            self.counted += self._count - value
        self._count = value

    def total(self):
        return self.counted + self._count


# measurements

def _numbers(values, name, least):
    return checks.series(values, name, least, RowError)


def averages(phases, span=SPAN, period=PERIOD):
    """Output frequency averaged over each run of span reference cycles.

    phases are the output's cycle counts at consecutive reference edges. The points
    do not overlap, and a remainder shorter than span is left out.
    """
    if not isinstance(span, int) or span < 1:
        raise RowError(f"averaging span {span!r} is not a count of cycles")
    phases = _numbers(phases, "output phases", span + 1)
    if np.any(np.diff(phases) <= 0):
        raise RowError("output phases must increase from one reference edge to the next")
    points = (len(phases) - 1) // span
    gates = phases[: points * span + 1 : span]
    return np.diff(gates) / (span * period)


def depth_ppm(frequencies, nominal, points):
    """Down-spread (max - min) / max in ppm, over at least points averaged points.

    The top of the spread must sit at the nominal frequency, so that a spread
    that goes up, or one about a shifted centre, is refused.
    """
    frequencies = _numbers(frequencies, "averaged frequencies", 2)
    if not isinstance(points, int) or points < 2:
        raise RowError(f"a spread period of {points!r} points is not a count")
    if len(frequencies) < points:
        raise RowError(f"{len(frequencies)} averaged points do not cover a spread period of "
                       f"{points}")
    if not (isinstance(nominal, (int, float)) and math.isfinite(nominal) and nominal > 0):
        raise RowError(f"nominal frequency {nominal!r} is not a positive frequency")
    top, bottom = float(np.max(frequencies)), float(np.min(frequencies))
    off = top / nominal - 1
    if abs(off) > TOP_TOLERANCE:
        raise RowError(f"the spread's top is {1e6 * off:+.0f} ppm off the set frequency, "
                       f"so it is not a down-spread")
    return 1e6 * (top - bottom) / top


def _crossings(values, direction):
    """Fractional indices at which values cross their mean in one direction, with hysteresis."""
    middle = float(np.mean(values))
    band = HYSTERESIS * float(np.ptp(values))
    if band <= 0:
        raise RowError("the averaged frequency does not move, so it has no period")
    sign = 1 if direction == "rise" else -1
    shifted = sign * (values - middle)
    found, armed = [], False
    for index, value in enumerate(shifted):
        if value < -band:
            armed = True
        elif armed and value >= 0 and index > 0:
            before = shifted[index - 1]
            found.append(index - 1 + (-before) / (value - before))
            armed = False
    return found


def rate_khz(frequencies, span=SPAN, period=PERIOD):
    """Modulation frequency of the averaged points, from crossings of their mean.

    Rising and falling crossings are each timed one period apart, so a level off the
    true centre or an uneven triangle does not move the figure.
    """
    frequencies = _numbers(frequencies, "averaged frequencies", 4)
    spacings = []
    for direction in ("rise", "fall"):
        found = _crossings(frequencies, direction)
        spacings += list(np.diff(found))
    if not spacings:
        raise RowError("the averaged points hold no whole spread period")
    return 1e-3 / (float(np.mean(spacings)) * span * period)


def status_bits(status):
    """Sticky loss-of-lock and monitor bits of the status register."""
    if isinstance(status, bool) or not isinstance(status, int) or not 0 <= status <= 0xFF:
        raise RowError(f"status {status!r} is not a register byte")
    return int(bool(status & STICKY_LOL)) + int(bool(status & STICKY_MON))


def _checked(events):
    checked = []
    for event in events:
        try:
            at, name, value = event
            at = float(at)
        except (TypeError, ValueError):
            raise RowError(f"event {event!r} is not (time, name, value)") from None
        if not math.isfinite(at) or not isinstance(name, str):
            raise RowError(f"event {event!r} has no finite time or no name")
        checked.append((at, name, value))
    if any(later[0] < earlier[0] for earlier, later in zip(checked, checked[1:])):
        raise RowError("event times must not decrease")
    return checked


def event_count(events, start, end, pins, status):
    """Loss-of-lock and monitor flags from start to end.

    Every rise of lol or mon_flag and every fall of lock counts, as does lol or
    mon_flag already high at start (pins, the levels then) and each sticky bit set
    in status, read at end after being cleared at start.
    """
    if not (isinstance(start, (int, float)) and isinstance(end, (int, float))
            and math.isfinite(start) and math.isfinite(end) and start < end):
        raise RowError(f"window {start!r} to {end!r} is not a span of time")
    for name in ("lol", "mon_flag"):
        if pins.get(name) not in (0, 1):
            raise RowError(f"{name} at the start reads {pins.get(name)!r}")
    counted = pins["lol"] + pins["mon_flag"] + status_bits(status)
    for at, name, value in _checked(events):
        if not start <= at <= end:
            continue
        if name in ("lol", "mon_flag") and value == 1:
            counted += 1
        elif name == "lock" and value == 0:
            counted += 1
        elif name in ("lol", "mon_flag", "lock") and value not in (0, 1):
            raise RowError(f"{name} went to {value!r} at {at!r} s")
    return counted


# row figures

def spread_figures(result):
    """The four rows from a run of tb.frac_cases: (figures, notes, problems).

    A run that never locks gives frac_cold_lock_us as the run's whole length and
    leaves the spread rows out, so that they fail as unmeasured.
    """
    figures, notes, problems = {}, [], []
    lock = result["lock"]
    cold = delay(result["released"], lock, result.get("length", COLD_LENGTH))
    state = "never locked" if lock is None else f"band {result['band']}"
    notes.append(f"fractional cold start at N = {WORD / (1 << 24):.9f} with spread on: {state}, "
                 f"{1e6 * cold:.2f} us from the release of reset")
    figures["frac_cold_lock_us"] = 1e6 * cold
    if result["error_bit"]:
        problems.append("the fractional setting was refused (write-error bit set)")
    if lock is None or not result["phases"]:
        problems.append("the run never locked, so the spread was not measured")
        return figures, notes, problems

    modulated, edges = result["modulated"], len(result["phases"])
    if isinstance(modulated, bool) or not isinstance(modulated, int) or not 0 <= modulated <= edges:
        problems.append(f"modulated edge count {modulated!r} is not a count of the {edges} edges")
    elif modulated < edges:
        problems.append(f"the DN stretch or the sampler was off at {edges - modulated} of {edges} "
                        f"reference edges in lock")

    try:
        frequencies = averages(result["phases"])
        figures["ssc_depth_ppm"] = depth_ppm(frequencies, NOMINAL, SPREAD_PERIOD // SPAN)
        figures["ssc_rate_khz"] = rate_khz(frequencies)
    except RowError as error:
        problems.append(f"spread: {error}")
    else:
        top, bottom = float(np.max(frequencies)), float(np.min(frequencies))
        notes.append(f"spread over {len(result['phases']) - 1} reference cycles in lock: "
                     f"{len(frequencies)} points of {SPAN} cycles from {bottom / 1e9:.6f} to "
                     f"{top / 1e9:.6f} GHz, the top {1e6 * (top / NOMINAL - 1):+.1f} ppm off "
                     f"the set frequency")
    try:
        figures["ssc_events"] = event_count(result["signals"], result["start"], result["end"],
                                            result["pins"], result["status"])
    except RowError as error:
        problems.append(f"events: {error}")
    return figures, notes, problems


def cpu_now():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def check_blocks(path):
    """A blocks file that the closed loop can start cold on: every band, the hold, the table.

    A loop preset (a dict with its own list of bands) is refused, because the band
    search visits bands outside it and holds vctrl through the hold.
    """
    path = pathlib.Path(path)
    try:
        blocks = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RowError(f"{path}: {error}") from None
    if not isinstance(blocks, dict):
        raise RowError(f"{path} does not hold a blocks dict")
    if "bands" in blocks:
        raise RowError(f"{path} is a loop preset for bands {blocks['bands']}, and the cold start "
                       f"needs every band and the hold")
    try:
        measured = check(blocks)
    except BlocksError as error:
        raise RowError(f"{path}: {error}") from None

    # While the modulator runs the logic drives the fractional table's codes, which the
    # blocks' own table does not list.
    driven = set(pump_table.codes()) | set(pump_table.fractional_codes())
    missing = sorted(driven - set(measured.codes) | driven - set(measured.offset))
    if missing:
        raise RowError(f"{path} has no pump currents or offset for codes {missing}, which the "
                       f"logic drives")
    return measured


def figures(blocks_path, folder):
    """Build the RTL and run the fractional start with spread in Icarus on blocks_path.

    Returns (figures, notes, problems, cpu seconds with the build). Nothing in
    problems means every row was measured.
    """
    from tb import cosim
    began = cpu_now()
    check_blocks(blocks_path)
    runner = cosim.build(folder)
    result = cosim.simulate(runner, folder, "tb.frac_cases", "spread",
                            dict(GISMON_BLOCKS=blocks_path, TESTCASE="spread"), RESULT_KEYS)
    found, notes, problems = spread_figures(result)
    cpu = cpu_now() - began
    notes.append(f"{1e6 * result['simulated']:.1f} us simulated, {result['cpu']:.1f} s of CPU in "
                 f"the simulator, {cpu:.1f} s with the build")
    return found, notes, problems, cpu


RESULT_KEYS = ["released", "lock", "band", "error_bit", "phases", "modulated", "signals", "start",
               "end", "pins", "status", "cpu", "simulated"]
