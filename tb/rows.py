"""Window counts, event times and the step overlay for the runs of the logic around the model."""

import json
import math
import pathlib

import numpy as np

from model import measure
from model.edge import Loop, start_count
from model.blocks import check

REFERENCE = 250e6
PERIOD = 1 / REFERENCE
WINDOW = 1024           # reference cycles a monitor window
FLAG_COUNTS = 3         # a window count this far from WINDOW is flagged

# sequencer state codes
SETTLE, SEARCH, ACQUIRE, LOCKED, FAIL = range(5)

# registers
CONTROL, P_REGISTER, S_REGISTER, BAND_REGISTER = 0x00, 0x01, 0x02, 0x03
STATUS, COUNT_LOW, COUNT_HIGH, STATE_REGISTER = 0x0C, 0x0D, 0x0E, 0x14
START, FORCE_BAND, MONITOR_ENABLE, CAPTURE = 0x01, 0x02, 0x04, 0x08


class RowError(ValueError):
    pass


def divider_setting(n):
    """P and S for N = 3P + S."""
    if not isinstance(n, int) or not 20 <= n <= 32:
        raise RowError(f"N must be a whole number from 20 to 32, got {n!r}")
    return n // 3, n % 3


async def set_divider(harness, n):
    """Write P and S for n and read them back; a write that changes one restarts the sequencer."""
    p, s = divider_setting(n)
    await harness.write(P_REGISTER, p)
    await harness.write(S_REGISTER, s)
    found = (await harness.read(P_REGISTER), await harness.read(S_REGISTER))
    if found != (p, s):
        raise RowError(f"P and S read {found} after writing {(p, s)} for N = {n}")


# monitor windows

async def read_count(harness):
    """The last window's count: a capture into the shadow, then its two bytes."""
    await harness.write(CONTROL, MONITOR_ENABLE | CAPTURE)
    return window_count(await harness.read(COUNT_LOW), await harness.read(COUNT_HIGH))


def window_count(low, high):
    """The 11-bit window count from the monitor count registers' two bytes."""
    for name, value, top in (("low", low, 0xFF), ("high", high, 0x07)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise RowError(f"monitor count {name} byte {value!r} is outside 0 to {top}")
    return high << 8 | low


def window_ends(locked, windows, period=PERIOD):
    """End times of the first monitor windows after entering LOCKED at time locked."""
    if not (isinstance(locked, (int, float)) and math.isfinite(locked)):
        raise RowError(f"entry to LOCKED at {locked!r} is not a time")
    if not isinstance(windows, int) or windows < 0:
        raise RowError(f"window number {windows!r} is not a count")
    return [locked + index * WINDOW * period for index in range(1, windows + 1)]


def flagged(count):
    return abs(int(count) - WINDOW) >= FLAG_COUNTS


def false_flags(counts, flag_rises):
    """Every window count off by FLAG_COUNTS or more, plus every rise of mon_flag."""
    return sum(flagged(count) for count in counts) + len(flag_rises)


# events

def _checked_events(events):
    checked = []
    for event in events:
        try:
            time, name, value = event
            time = float(time)
        except (TypeError, ValueError):
            raise RowError(f"event {event!r} is not (time, name, value)") from None
        if not math.isfinite(time) or not isinstance(name, str):
            raise RowError(f"event {event!r} has no finite time or no name")
        checked.append((time, name, value))
    if any(later[0] < earlier[0] for earlier, later in zip(checked, checked[1:])):
        raise RowError("event times must not decrease")
    return checked


def event_times(events, name, value, after=0.0, before=math.inf):
    """Times of the events that set name to value, from after and before before."""
    return [time for time, named, set_to in _checked_events(events)
            if named == name and set_to == value and after <= time < before]


def first_event(events, name, value, after=0.0):
    found = event_times(events, name, value, after)
    return found[0] if found else None


def left_state(events, state, after, before):
    """Times in (after, before) at which the sequencer went to a state other than state."""
    return [time for time, named, value in _checked_events(events)
            if named == "seq_state" and value != state and after < time < before]


def delay(start, event, length):
    """Time from start to an event, or the run's whole length when the event never came."""
    if event is None:
        return length
    if event < start:
        raise RowError(f"the event at {event!r} s comes before its start at {start!r} s")
    return event - start


def worst(cases):
    """The largest value of a dict of cases, with its key; the first key wins a tie."""
    if not cases:
        raise RowError("no case to pick the worst from")
    key = max(cases, key=lambda name: cases[name])
    value = cases[key]
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise RowError(f"case {key!r} has no finite value")
    return key, value


# injection phase

def fb_leads(references, feedbacks):
    """True when the fb edges lead the reference edges on average, from recent edge times."""
    try:
        _, errors = measure.phase_errors(references, feedbacks)
    except measure.MeasureError as error:
        raise RowError(f"no phase error to judge: {error}") from None
    mean = float(np.mean(errors))
    if mean == 0:
        raise RowError("fb neither leads nor lags")
    return mean < 0


def injection_phase(error, leads, margin=10):
    """Reference cycles into a window at which an error delays the monitor flag most.

    In lock the fb edge that meets a reference edge is already counted when the ref
    domain samples if fb leads, and not yet if it lags. The count of the rest of the
    window then gains floor(s + error r) over r cycles, with s near 0 or near 1. The
    flag waits for the next window as long as that stays within FLAG_COUNTS - 1, and
    the latest such window phase is kept back by margin cycles.
    """
    if not (isinstance(error, float) and math.isfinite(error) and error != 0):
        raise RowError(f"frequency error {error!r} is not a finite non-zero fraction")
    share = 0.0 if leads else 1.0
    if error > 0:
        rest = (FLAG_COUNTS - share) / error
    else:
        rest = (FLAG_COUNTS - 1 + share) / -error
    # the floor is taken just short of the bound, where the count would reach it
    rest = math.floor(rest - 1e-9) - margin
    if not 0 < rest < WINDOW:
        raise RowError(f"an error of {error:+.4f} is flagged within any window phase")
    return WINDOW - rest


# step overlay

def stepped_loop(blocks, n, band, code, vctrl, step, reference=REFERENCE, error=0.0):
    """A fresh model that gives a phase step of step at its first reference edge.

    It starts as model.edge.phase_step() starts: at vctrl, the first fb edge one period in
    and the first reference edge step before it, with the oscillator error off its curve.
    """
    blocks = check(blocks)
    period = 1 / reference
    if not (math.isfinite(step) and abs(step) < period / 2):
        raise RowError(f"step {step!r} must be within half a reference period")
    counted = start_count(blocks, n, band, code, vctrl, step, reference, error)
    return Loop(blocks, n, band, code, vctrl, cycles=counted, reference=reference,
                first_reference=period - step, error=error)


def overlay(model, whole, step):
    """Largest difference of two step responses over their shared reference edges.

    model and whole are (reference edge times, phase errors), each timed from its own
    first edge. Returns the difference in seconds, as a share of the step, the time of
    the worst edge after the first and the number of edges compared.
    """
    from benches.model import step_error_pct
    from benches.ngspice import SimulationError
    try:
        percent, at, compared = step_error_pct(model, whole, step)
    except SimulationError as error:
        raise RowError(str(error)) from None
    share = percent / 100
    return dict(difference=share * abs(step), share=share, at=at, compared=compared)


# results

def read_result(path, keys):
    """A JSON result that a cocotb run wrote, with every key in keys present."""
    path = pathlib.Path(path)
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RowError(f"{path}: {error}") from None
    if not isinstance(result, dict):
        raise RowError(f"{path} does not hold a JSON object")
    missing = [key for key in keys if key not in result]
    if missing:
        raise RowError(f"{path} has no {', '.join(missing)}")
    return result


# row figures

def cold_figure(colds):
    """The worst cold start of the cases by N: (N, microseconds)."""
    if not isinstance(colds, dict) or not colds:
        raise RowError("no cold start case")
    n, value = worst({int(n): float(case["cold_lock"]) for n, case in colds.items()})
    return n, 1e6 * value


def monitor_figures(monitor):
    """Locked windows seen and false flags raised over the monitor run."""
    counts, quiet, flags = monitor["counts"], monitor["quiet"], monitor["flags"]
    if len(counts) != len(quiet):
        raise RowError(f"{len(counts)} window counts for {len(quiet)} windows")
    if not counts:
        raise RowError("the monitor run saw no window, so there is nothing to judge")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= 2047:
            raise RowError(f"window count {count!r} is not an 11-bit count")
    return dict(windows=sum(bool(value) for value in quiet),
                false_flags=false_flags(counts, flags))


def flag_figure(cases):
    """The longest time to mon_flag of the injected cases: (error, microseconds, its case)."""
    if not cases:
        raise RowError("no injected case")
    delays = {}
    for case in cases:
        if "flag_delay" not in case:
            raise RowError(f"the {case.get('error')} case was not injected: {case.get('note')}")
        # The phase is worked out from the counts, so the run must show that the
        # injection's own window ended unflagged, or the delay is not the worst.
        if case.get("flag") is not None and "window_start" in case:
            own_end = float(case["window_start"]) + WINDOW * PERIOD
            if float(case["flag"]) < own_end + WINDOW * PERIOD / 2:
                raise RowError(f"the {case['error']:+} case flagged at the end of its own window, "
                               f"so its injection phase was not the worst")
        delays[float(case["error"])] = float(case["flag_delay"])
    error, value = worst(delays)
    found = [case for case in cases if float(case["error"]) == error][0]
    return error, 1e6 * value, found
