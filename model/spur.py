"""Charge, static offset and reference spur from open-loop detector and pump runs."""

import math

import numpy as np

from model.measure import MeasureError, _series


def charge(time, zero, control, c1, c2, start, stop, hold=None):
    """Charge delivered into the loop filter between start and stop.

    zero is the voltage on C1 (behind the filter resistor) and control the
    voltage on C2. The charge held by the filter is c1 v(zero) + c2 v(control),
    so its change is what the pump delivered. hold, as (cs, voltage), adds the
    sampler's hold capacitor on the pump's output node.
    """
    time, zero = _series(time, zero)
    _, control = _series(time, control)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("charge window lies outside the waveform")
    if c1 <= 0 or c2 <= 0:
        raise MeasureError("filter capacitors must be positive")
    held_node = _hold(time, hold)

    def held(at):
        total = c1 * np.interp(at, time, zero) + c2 * np.interp(at, time, control)
        if held_node is not None:
            total += held_node[0] * np.interp(at, time, held_node[1])
        return total

    return float(held(stop) - held(start))


def _hold(time, hold):
    """(cs, voltage series) checked against time, or None."""
    if hold is None:
        return None
    cs, voltage = hold
    if not cs > 0:
        raise MeasureError("the hold capacitor must be positive")
    _, voltage = _series(time, voltage)
    return cs, voltage


def zero_charge(offsets, charges):
    """Offset at which the charge a cycle is zero, linear between two trials.

    Returns None when the two charges have the same sign, so the zero is not
    between the trial offsets.
    """
    (first, second), (q_first, q_second) = offsets, charges
    values = np.array([first, second, q_first, q_second], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("offsets and charges must be finite")
    if first == second:
        raise MeasureError("the two trial offsets must differ")
    if q_first == q_second:
        raise MeasureError("equal charges at both offsets give no slope")
    if q_first * q_second > 0:
        return None
    return float(first - q_first * (second - first) / (q_second - q_first))


def fundamental(time, value, start, period):
    """Amplitude of the component at 1/period over [start, start + period]."""
    return float(abs(fourier(time, value, start, period)))


def fourier(time, value, start, period):
    """Complex amplitude of the component at 1/period over [start, start + period].

    The straight line through the window's two ends is taken off first, so a
    steady drift of the filter does not leak into the fundamental. The integral
    runs on the simulator's own time points, so a spike a few points wide keeps
    its area.
    """
    time, value = _series(time, value)
    if not period > 0:
        raise MeasureError("period must be positive")
    stop = start + period
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasureError("Fourier window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside],
                              [np.interp(stop, time, value)]))
    samples = samples - (samples[0] + (samples[-1] - samples[0]) * (grid - start) / period)
    product = samples * np.exp(-2j * np.pi * (grid - start) / period)
    return complex(2 / period * np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(grid)))


def at_zero_charge(charges, values):
    """A quantity taken on the line through two runs, where their charge is zero.

    charges are the two runs' charges a cycle and values what each run gave
    (an offset, or a complex Fourier coefficient).
    """
    (q_first, q_second), (first, second) = charges, values
    if not (np.isfinite(q_first) and np.isfinite(q_second)):
        raise MeasureError("charges must be finite")
    if q_first == q_second:
        raise MeasureError("equal charges give no line")
    if not (np.isfinite(first) and np.isfinite(second)):
        raise MeasureError("values must be finite")
    return first + (second - first) * (0 - q_first) / (q_second - q_first)


def spur_dbc(kvco, amplitude, reference):
    """Reference sideband of narrowband FM: 20 log10(Kvco A1 / (2 fref)).

    kvco in Hz/V, amplitude in V at the reference frequency.
    """
    for name, number in (("kvco", kvco), ("amplitude", amplitude), ("reference", reference)):
        if not (math.isfinite(number) and number > 0):
            raise MeasureError(f"{name} must be finite and positive, got {number}")
    return 20 * math.log10(kvco * amplitude / (2 * reference))


def current_fourier(time, zero, control, c1, c2, start, period, hold=None):
    """Complex amplitude at 1/period of the current into the loop filter.

    The current is taken as the change of the charge the filter holds,
    c1 v(zero) + c2 v(control), so charge moving between C2 and C1 through the
    resistor, as after a start from rest, does not count, and a net charge in
    the window goes to the mean, not to the fundamental. hold, as (cs, voltage),
    adds the sampler's hold capacitor, for the current the pump gives.
    """
    time, zero = _series(time, zero)
    _, control = _series(time, control)
    if not period > 0:
        raise MeasureError("period must be positive")
    stop = start + period
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasureError("Fourier window lies outside the waveform")
    if c1 <= 0 or c2 <= 0:
        raise MeasureError("filter capacitors must be positive")
    held_node = _hold(time, hold)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    held = c1 * np.interp(grid, time, zero) + c2 * np.interp(grid, time, control)
    if held_node is not None:
        held = held + held_node[0] * np.interp(grid, time, held_node[1])
    middle = 0.5 * (grid[1:] + grid[:-1]) - start
    return complex(2 / period * np.sum(np.diff(held) * np.exp(-2j * np.pi * middle / period)))


def impedance(frequency, r, c1, c2):
    """Loop filter impedance: r in series with c1, c2 across both."""
    if not (frequency > 0 and r > 0 and c1 > 0 and c2 > 0):
        raise MeasureError("frequency, r, c1 and c2 must be positive")
    omega = 2j * np.pi * frequency
    return 1 / (omega * c2 + 1 / (r + 1 / (omega * c1)))
