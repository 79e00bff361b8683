"""The fractional mode's word, spread triangle and third-order MASH 1-1-1, from their equations."""

import math

import numpy as np

M = 1 << 24                 # one output cycle of the word
WIDTH = 30                  # bits of the word
LOWEST, HIGHEST = 20, 32    # range of N + F/2^24 that a setting may take
DEPTH_MAX = 163             # spread depth in steps of 2^-15 (4974 ppm)
DEPTH_SHIFT = 27
PERIOD = 8192               # fb cycles of the triangle
HALF = PERIOD // 2
SEARCH_PHASE = 2048         # triangle phase held during SETTLE and SEARCH
SEED = 0x0001               # PRBS15
N_RANGE = (16, 35)

# band of the phase error's spectrum that the slope is fitted over, in cycles per fb cycle
SLOPE_BAND = (0.002, 0.02)
SEGMENT = 4096
THIRD_ORDER_SLOPE = 40.0    # dB/decade of the phase error, (1 - z^-1)^2
SLOPE_TOLERANCE = 5.0
LEVEL_TOLERANCE = 3.0       # dB


class MashError(ValueError):
    pass


def _whole(value, name, low, high):
    if isinstance(value, (bool, np.bool_)):
        raise MashError(f"{name} {value!r} is not a whole number")
    try:
        whole = int(value)
    except (TypeError, ValueError, OverflowError):
        raise MashError(f"{name} {value!r} is not a whole number") from None
    if whole != value or not low <= whole <= high:
        raise MashError(f"{name} {value!r} must be a whole number from {low} to {high}")
    return whole


def _setting(word):
    return _whole(word, "word", LOWEST * M, HIGHEST * M)


# setting and triangle

def setting_word(p, s, fraction, fractional=True):
    """W_set = (3P + S) * 2^24 + F, with F only in fractional mode."""
    p = _whole(p, "P", 6, 10)
    s = _whole(s, "S", 0, 2)
    fraction = _whole(fraction, "F", 0, M - 1)
    word = (3 * p + s) * M + (fraction if fractional else 0)
    if not LOWEST * M <= word <= HIGHEST * M:
        raise MashError(f"P = {p}, S = {s}, F = {fraction} gives N = {word / M:.8f}, "
                        f"outside {LOWEST} to {HIGHEST}")
    return word


def spread_step(word, depth):
    """Triangle step, (W_set * D) >> 27."""
    word = _setting(word)
    depth = _whole(depth, "depth", 0, DEPTH_MAX)
    return (word * depth) >> DEPTH_SHIFT


def triangle(phases):
    """Offset in steps at each phase of the 13-bit counter, 1 to 4096."""
    phases = np.asarray(phases, dtype=np.int64)
    return np.where(phases < HALF, phases, PERIOD - 1 - phases) + 1


def words(word, cycles, step=None, search=False, phase=0):
    """W_k for cycles fb cycles, the triangle subtracted when a step is given.

    search holds the phase at 2048 from the next cycle on, as one flag or one
    flag a cycle. The phase counter starts at phase.
    """
    word = _setting(word)
    cycles = _whole(cycles, "cycles", 1, 1 << 26)
    phase = _whole(phase, "phase", 0, PERIOD - 1)
    if step is None:
        return np.full(cycles, word, dtype=np.int64)
    step = _whole(step, "step", 0, spread_step(word, DEPTH_MAX))

    if np.ndim(search) == 0:
        if not isinstance(search, (bool, np.bool_)):
            raise MashError(f"search {search!r} is not a flag")
        held = np.full(cycles, bool(search))
    else:
        held = np.asarray(search)
        if held.shape != (cycles,) or held.dtype != bool:
            raise MashError(f"search must be {cycles} flags, got {held.shape} of {held.dtype}")

    phases = np.empty(cycles, dtype=np.int64)
    current = phase
    for k in range(cycles):
        phases[k] = current
        current = SEARCH_PHASE if held[k] else (current + 1) % PERIOD
    return word - triangle(phases) * step


# modulator

def _prbs(state):
    return ((state << 1) & 0x7FFF) | (((state >> 14) ^ (state >> 13)) & 1)


def counts(sequence, dither=True):
    """N[k] for each word W_k, from a cleared modulator."""
    sequence = np.asarray(sequence)
    if sequence.ndim != 1 or sequence.size == 0:
        raise MashError("words must be a non-empty sequence")
    if not np.issubdtype(sequence.dtype, np.integer):
        raise MashError(f"words must be whole numbers, got {sequence.dtype}")
    if sequence.min() < 0 or sequence.max() > HIGHEST * M:
        raise MashError(f"a word lies outside 0 to {HIGHEST} * 2^24")
    if not isinstance(dither, (bool, np.bool_)):
        raise MashError(f"dither {dither!r} is not a flag")

    mask = M - 1
    a1 = a2 = a3 = 0
    c2_last = c3_last = c3_before = 0
    prbs = SEED
    result = np.empty(sequence.size, dtype=np.int64)
    for k, word in enumerate(sequence.tolist()):
        fraction = word & mask
        x = fraction + (1 if dither and fraction and prbs >> 14 & 1 else 0)

        s1 = a1 + x
        c1, a1 = s1 >> 24, s1 & mask
        s2 = a2 + a1
        c2, a2 = s2 >> 24, s2 & mask
        s3 = a3 + a2
        c3, a3 = s3 >> 24, s3 & mask

        result[k] = (word >> 24) + c1 + c2 - c2_last + c3 - 2 * c3_last + c3_before
        c3_before, c2_last, c3_last = c3_last, c2, c3
        prbs = _prbs(prbs)
    return result


def split(n):
    """P = N div 3 and S = N mod 3, for one N or an array."""
    values = np.asarray(n)
    if not np.issubdtype(values.dtype, np.integer) or values.dtype == bool:
        raise MashError(f"N must be whole, got {values.dtype}")
    if values.size == 0 or values.min() < N_RANGE[0] or values.max() > N_RANGE[1]:
        raise MashError(f"N must lie in {N_RANGE[0]} to {N_RANGE[1]}")
    p, s = np.divmod(values, 3)
    if values.ndim == 0:
        return int(p), int(s)
    return p, s


# quantization error and its spectrum

def phase_error(sequence, targets):
    """Accumulated N[k] - W_k / 2^24, output cycles, the fb edge's wander."""
    sequence = np.asarray(sequence)
    targets = np.asarray(targets)
    if sequence.shape != targets.shape or sequence.ndim != 1 or sequence.size == 0:
        raise MashError(f"counts {sequence.shape} and words {targets.shape} must be one "
                        "sequence each of the same length")
    if not (np.issubdtype(sequence.dtype, np.integer) and np.issubdtype(targets.dtype, np.integer)):
        raise MashError("counts and words must be whole numbers")
    whole = targets >> 24
    error = (sequence - whole).astype(float) - (targets - (whole << 24)) / M
    return np.cumsum(error)


def spectrum(values, segment=SEGMENT):
    """One-sided Welch estimate: Hann segments with half overlap, each detrended by a line.

    Frequencies are in cycles per sample.
    """
    values = np.asarray(values, dtype=float)
    segment = _whole(segment, "segment", 64, 1 << 22)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MashError("the sequence must be one row of finite numbers")
    hop = segment // 2
    pieces = (values.size - segment) // hop + 1 if values.size >= segment else 0
    if pieces < 4:
        raise MashError(f"{values.size} samples give {max(pieces, 0)} segments of {segment}, "
                        "at least 4 are needed")
    window = np.hanning(segment)
    scale = 1 / np.sum(window ** 2)
    axis = np.arange(segment) - (segment - 1) / 2
    total = np.zeros(segment // 2 + 1)
    for index in range(pieces):
        piece = values[index * hop:index * hop + segment]
        line = np.polyfit(axis, piece, 1)
        piece = piece - np.polyval(line, axis)
        total += np.abs(np.fft.rfft(piece * window)) ** 2
    psd = 2 * scale * total / pieces
    psd[0] /= 2
    psd[-1] /= 2
    return np.fft.rfftfreq(segment), psd


def slope(values, band=SLOPE_BAND, segment=SEGMENT):
    """Slope of the spectrum of values over band, dB/decade.

    The band is split at its geometric middle, and the slope is the one of a
    power law that gives the same ratio of the two halves' powers. Powers hold
    up where a line fitted to the bins in dB would follow the noise floor
    between the tones of a poorly shaped sequence.
    """
    low, high = band
    if not (0 < low < high < 0.5):
        raise MashError(f"band {band!r} must lie inside 0 to 0.5 cycles per sample")
    frequency, psd = spectrum(values, segment)
    middle = math.sqrt(low * high)
    lower = psd[(frequency >= low) & (frequency < middle)]
    upper = psd[(frequency >= middle) & (frequency < high)]
    if min(lower.size, upper.size) < 4:
        raise MashError(f"band {band!r} holds fewer than 4 bins of {segment} in a half")
    if lower.sum() <= 0 or upper.sum() <= 0:
        raise MashError("the spectrum is zero in a half of the band")
    return float(10 * math.log10(upper.sum() / lower.sum()) / math.log10(middle / low) - 10)


def level(values, band=SLOPE_BAND, segment=SEGMENT):
    """Power of a phase error over band against a third-order MASH's, dB.

    The last stage's error is uniform over one output cycle (variance 1/12), so
    the phase error's one-sided spectrum is (1/6) |2 sin(pi f)|^4.
    """
    low, high = band
    if not (0 < low < high < 0.5):
        raise MashError(f"band {band!r} must lie inside 0 to 0.5 cycles per sample")
    frequency, psd = spectrum(values, segment)
    inside = (frequency >= low) & (frequency < high)
    if np.count_nonzero(inside) < 8:
        raise MashError(f"band {band!r} holds fewer than 8 bins of {segment}")
    expected = np.sum((2 * np.sin(np.pi * frequency[inside])) ** 4) / 6
    measured = np.sum(psd[inside])
    if measured <= 0:
        raise MashError("the spectrum is zero inside the band")
    return float(10 * math.log10(measured / expected))


def third_order(measured, tolerance=SLOPE_TOLERANCE):
    """Whether a phase-error slope lies within tolerance of the third-order value."""
    if isinstance(measured, bool) or not isinstance(measured, (int, float, np.floating)) \
            or not math.isfinite(measured):
        raise MashError(f"slope {measured!r} is not a number")
    return abs(measured - THIRD_ORDER_SLOPE) <= tolerance
