"""Band search of the control logic, on measured band frequencies."""

import math

BANDS = 16


class SearchError(ValueError):
    pass


def counts(frequency, reference=250e6, cycles=128):
    """Edges of a clock at frequency counted over cycles reference cycles."""
    if not (math.isfinite(frequency) and frequency >= 0):
        raise SearchError(f"frequency {frequency!r} is not a finite non-negative number")
    if not (math.isfinite(reference) and reference > 0) or cycles < 1:
        raise SearchError("reference and cycles must be positive")
    return math.floor(frequency * cycles / reference)


def _checked(frequencies, target):
    try:
        frequencies = [float(value) for value in frequencies]
        target = float(target)
    except (TypeError, ValueError) as error:
        raise SearchError(f"frequencies and target must be numbers: {error}") from None
    if len(frequencies) != BANDS:
        raise SearchError(f"need {BANDS} band frequencies, got {len(frequencies)}")
    for band, value in enumerate(frequencies):
        if not (math.isfinite(value) and value > 0):
            raise SearchError(f"band {band} frequency {value!r} is not finite and positive")
    if not (math.isfinite(target) and target > 0):
        raise SearchError(f"target {target!r} is not finite and positive")
    return frequencies, target


def choose_band(frequencies, target, reference=250e6, cycles=128):
    """Band the logic settles on for target (Hz), from the bands' frequencies at vdd/2.

    The logic compares whole counts of fb edges over 128 reference cycles, not
    frequencies, so two bands almost equally far from the target are told apart
    as the counts fall. Each count is taken as the floor of the edges that fit;
    the logic reads that or one more, depending on the divider's phase.
    """
    frequencies, target = _checked(frequencies, target)
    divided = [counts(value * reference / target, reference, cycles) for value in frequencies]

    # binary steps, a bit kept when the trial counts at least the target's count
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if divided[trial] >= cycles:
            band = trial

    # slower neighbour, saturating at band 15
    # A kept band is never slower than the target, so its neighbour on the
    # target's side is band + 1. When every bit was rejected band 0 has no count
    # yet, so it is counted now and set against band 1's count from bit 1.
    neighbour = min(band + 1, BANDS - 1)

    here = abs(divided[band] - cycles)
    there = abs(divided[neighbour] - cycles)
    return neighbour if there < here else band
