"""The N[k] that the logic launches, against model/mash.py from the capture of the word on."""

import numpy as np

from model import mash

# fb edges from the word's register to its launch: the modulator's output and the P and S split
# are registered on the rising edges after it
LATENCY = 3
# fb edges from the capture to the modulator's first count, tried in turn
DELAYS = range(LATENCY + 1, LATENCY + 7)


class ModulationError(ValueError):
    pass


def captures(acknowledges):
    """fb edges at which the word's acknowledge toggled, that is, where a bundle was taken."""
    levels = np.asarray(acknowledges)
    if levels.ndim != 1 or not np.isin(levels, (0, 1)).all():
        raise ModulationError("acknowledges must be one row of 0 and 1")
    return (np.flatnonzero(np.diff(levels)) + 1).tolist()


def phases_after(capture, searches):
    """Triangle phase after each fb edge from capture + 1 on.

    The edge after the capture restarts the triangle at 0, or holds it at
    2048 if search was high, and each edge after that steps it or holds it.
    """
    searches = np.asarray(searches, dtype=bool)
    phases = []
    phase = mash.SEARCH_PHASE if searches[capture] else 0
    for edge in range(capture + 1, searches.size):
        if edge > capture + 1:
            phase = mash.SEARCH_PHASE if searches[edge - 1] else (phase + 1) % mash.PERIOD
        phases.append(phase)
    return phases


def replay(word, step, dither, searches, capture, delay, cycles):
    """Model N for the counts launched after fb edges capture + delay on.

    The first modulated count takes the word registered LATENCY - 1 edges
    earlier, which holds the triangle's offset of the edge before that.
    """
    searches = np.asarray(searches, dtype=bool)
    if delay <= LATENCY:
        raise ModulationError(f"delay {delay} leaves no whole word for the first count")
    if capture + delay + cycles > searches.size:
        raise ModulationError(f"{cycles} counts from edge {capture + delay} run past the record "
                              f"of {searches.size} edges")
    if step is None:
        sequence = mash.words(word, cycles)
    else:
        first = capture + delay - LATENCY
        phase = phases_after(capture, searches[:first + 1])[-1]
        sequence = mash.words(word, cycles, step, search=searches[first:first + cycles],
                              phase=phase)
    return mash.counts(sequence, dither=dither), sequence


def match(launched, word, step, dither, searches, capture, end=None, delays=DELAYS):
    """The delay at which the launched N agree with the model to the end, or None.

    launched[e] is the N launched on the falling edge after fb edge e, and
    searches[e] the search level the fb domain held after edge e.
    """
    launched = np.asarray(launched)
    end = launched.size if end is None else end
    if end > launched.size or end > len(searches):
        raise ModulationError(f"end {end} lies past the record")
    found = []
    for delay in delays:
        cycles = end - capture - delay
        if cycles < 1:
            continue
        expected, _ = replay(word, step, dither, searches, capture, delay, cycles)
        if np.array_equal(launched[capture + delay:end], expected):
            found.append(delay)
    if len(found) > 1:
        raise ModulationError(f"the launched N agree with the model at delays {found}")
    return found[0] if found else None


def first_difference(launched, expected, start):
    """Index and values of the first launched N that differs from the model, or None."""
    launched = np.asarray(launched)[start:start + len(expected)]
    differs = np.flatnonzero(launched != np.asarray(expected)[:launched.size])
    if differs.size == 0:
        return None
    index = int(differs[0])
    return start + index, int(launched[index]), int(expected[index])
