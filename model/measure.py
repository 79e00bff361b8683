"""Edge, frequency, phase and power measurements on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be vectors of one length")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds non-finite values")
    # ngspice repeats a time point at event breakpoints, so equal times pass
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated.

    edge is 'rise', 'fall' or 'both'.
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    time, value = _series(time, value)
    above = value >= level
    before, after = above[:-1], above[1:]
    if edge == "rise":
        index = np.nonzero(~before & after)[0]
    elif edge == "fall":
        index = np.nonzero(before & ~after)[0]
    else:
        index = np.nonzero(before != after)[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _edges(edges, least=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < least:
        raise MeasureError(f"need at least {least} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and increasing")
    return edges


def frequency(edges):
    """Mean frequency of an edge train, from its first to its last edge."""
    edges = _edges(edges)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def periods(edges):
    return np.diff(_edges(edges))


def phase_errors(reference, feedback):
    """Feedback edge time less reference edge time, for each reference edge.

    Each reference edge is paired with the nearest feedback edge, so a positive
    error means the feedback lags. Reference edges more than half a feedback
    period outside the feedback train are left out.
    """
    reference = _edges(reference, 1)
    feedback = _edges(feedback, 1)
    half = 0.5 * _span(feedback)
    inside = (reference >= feedback[0] - half) & (reference <= feedback[-1] + half)
    reference = reference[inside]
    if len(reference) == 0:
        raise MeasureError("no reference edge lies among the feedback edges")
    index = np.searchsorted(feedback, reference)
    left = feedback[np.clip(index - 1, 0, len(feedback) - 1)]
    right = feedback[np.clip(index, 0, len(feedback) - 1)]
    nearest = np.where(np.abs(reference - left) <= np.abs(right - reference), left, right)
    return reference, nearest - reference


def _span(edges):
    return np.median(np.diff(edges)) if len(edges) > 1 else np.inf


def division_ratios(clock, divided):
    """Clock edges in each period of the divided train."""
    clock = _edges(clock)
    divided = _edges(divided)
    if divided[0] < clock[0] or divided[-1] > clock[-1]:
        raise MeasureError("divided edges must lie inside the clock's")
    counts = np.searchsorted(clock, divided)
    return np.diff(counts)


def average_power(time, current, vdd, start=None, stop=None):
    """Mean power drawn from a supply over [start, stop].

    current is the supply's current into the circuit, positive when it draws.
    """
    time, current = _series(time, current)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("window lies outside the waveform")
    # interior samples are used as they are, so a step at a repeated time point stays put
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, current)], current[inside],
                              [np.interp(stop, time, current)]))
    charge = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return vdd * charge / (stop - start)


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(values.max() - values.min())


def worst(values, key=abs):
    """The value whose key is largest, with its sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    if not np.all(np.isfinite(np.asarray(values, dtype=float))):
        raise MeasureError("values must be finite")
    return max(values, key=key)


def wander(counts, n, reference):
    """Phase error that a divider's own counts predict at each feedback edge, s.

    counts[k] is the output periods of the feedback period that starts at edge k. With the
    output at n times the reference, each period moves the feedback edge against the
    reference edge by counts[k] - n output periods, so edge m is moved by the sum of the
    first m such moves. Edge 0 is moved by nothing, so there is one more value than counts.
    """
    counts = np.asarray(counts, dtype=float)
    if counts.ndim != 1 or len(counts) == 0 or not np.all(np.isfinite(counts)):
        raise MeasureError("counts must be a vector of finite numbers")
    if not (np.isfinite(n) and n > 0 and np.isfinite(reference) and reference > 0):
        raise MeasureError("n and the reference must be positive")
    period = 1 / (n * reference)
    return period * np.concatenate(([0.0], np.cumsum(counts - n)))


def residual(errors, predicted):
    """Phase errors less the predicted wander and less their mean, with that mean, s.

    The predicted wander is known only up to a constant, and the loop's static offset is a
    constant too, so both go with the mean, and what is left is the phase error that the
    loop itself adds to the wander.
    """
    errors = np.asarray(errors, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if errors.ndim != 1 or errors.shape != predicted.shape or len(errors) < 2:
        raise MeasureError("errors and the predicted wander must be two vectors of one length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(predicted))):
        raise MeasureError("errors and the predicted wander must be finite")
    left = errors - predicted
    offset = float(np.mean(left))
    return left - offset, offset
