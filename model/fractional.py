"""Fractional mode in the edge model: the pump's charge curve, the output phase, its jitter and spurs."""

import math

import numpy as np

from model import checks, edge
from model.blocks import check

BAND = (10e3, 100e6)
WORD = 1 << 24              # the fraction register's full scale
KINK_SPAN = 25e-12          # points nearer zero offset than this are left out of the side slopes
PLOT_SEGMENT = 4096

# tones of a phase whose word changes every cycle
TONE_RISE = 15.0            # dB a tone's peak stands above the median of the bins around it
TONE_SPAN = 32              # bins either side of the lobe whose median is taken
LOBE = 2                    # bins either side of a Hann window's peak that hold its tone


class FractionalError(ValueError):
    pass


def _series(values, name, least=2):
    return checks.series(values, name, least, FractionalError)


def _positive(value, name):
    return checks.positive(value, name, FractionalError)


# charge curve

def curve(offsets, charges):
    """Offsets (fb edge less ref edge, s) and charges a cycle (C), checked and sorted."""
    offsets = _series(offsets, "offsets", 4)
    charges = _series(charges, "charges", 4)
    if offsets.shape != charges.shape:
        raise FractionalError(f"{len(offsets)} offsets and {len(charges)} charges")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise FractionalError("offsets repeat")
    return offsets, charges


def zero_crossing(offsets, charges):
    """Offset at which the charge a cycle crosses zero, on the straight piece that holds it.

    A curve that crosses more than once, or never, fails.
    """
    offsets, charges = curve(offsets, charges)
    sign = np.sign(charges)
    exact = np.flatnonzero(sign == 0)
    changes = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    found = [float(offsets[index]) for index in exact]
    found += [float(offsets[k] - charges[k] * (offsets[k + 1] - offsets[k])
                    / (charges[k + 1] - charges[k])) for k in changes]
    if len(found) != 1:
        raise FractionalError(f"the charge crosses zero {len(found)} times, not once")
    return found[0]


def _fit(offsets, charges):
    if len(offsets) < 2:
        raise FractionalError("a side of the curve needs two points")
    slope, intercept = np.polyfit(offsets, charges, 1)
    return float(slope), float(intercept)


def figures(offsets, charges, span=KINK_SPAN, reach=None, about=0.0):
    """Zero crossing, slopes and the departure from a straight line of one charge curve.

    slope is the least-squares line through every point, or with reach through the
    points within reach of the zero crossing, where the loop works. up_slope and
    down_slope are the lines through the points at least span either side of about,
    zero offset by default, where the fb edge lags (UP leads) and leads (DN leads), and
    kink is their difference over their mean. With about None the sides are taken
    about the zero crossing, as for a curve locked off zero by the DN stretch, where
    both sides are UP pulses and the kink measures the curve's bend at lock.
    departure is the largest distance from that line of a point it was fitted to.
    """
    offsets, charges = curve(offsets, charges)
    zero = zero_crossing(offsets, charges)
    centre = zero if about is None else float(about)
    used = np.ones(len(offsets), dtype=bool)
    if reach is not None:
        used = np.abs(offsets - zero) <= _positive(reach, "reach")
    slope, intercept = _fit(offsets[used], charges[used])
    if slope <= 0:
        raise FractionalError("the charge does not rise with the offset")
    late, early = offsets >= centre + span, offsets <= centre - span
    up, _ = _fit(offsets[late], charges[late])
    down, _ = _fit(offsets[early], charges[early])
    departure = np.abs(charges - slope * offsets - intercept)[used]
    return dict(zero_s=zero, slope=slope, up_slope=up, down_slope=down,
                kink=(up - down) / (0.5 * (up + down)), departure_c=float(np.max(departure)))


class Residual:
    """The curve less slope times the offset, straight between the points.

    Past the measured ends it is held, so the charge goes on at slope.
    """

    def __init__(self, offsets, charges, slope):
        self.offsets, charges = curve(offsets, charges)
        self.slope = _positive(slope, "slope")
        self.values = charges - self.slope * self.offsets
        self.zero = zero_crossing(self.offsets, charges)
        self.outside = 0

    def __call__(self, offset):
        if not self.offsets[0] <= offset <= self.offsets[-1]:
            self.outside += 1
        return float(np.interp(offset, self.offsets, self.values))


def line(slope, offset):
    """Residual of a straight curve of slope that crosses zero at offset."""
    slope = _positive(slope, "slope")
    ends = np.array([-1.0, -0.5, 0.5, 1.0])
    return Residual(ends, slope * (ends - offset), slope)


# edge model on the curve

class CurveLoop(edge.Loop):
    """The edge model with the pump's measured charge a cycle.

    The blocks' pump carries the curve's slope on both sides and no static offset.
    What the curve holds beyond that straight line goes onto the pump's output node
    (C2) when the detector clears, taken at that cycle's offset, fb edge less ref edge.
    With the sampler in, it joins the pulses' charge on Cs until the reference falls.
    """

    def __init__(self, blocks, n, band, code, vctrl, residual, **keywords):
        self.residual = residual
        self.edges = {}
        self.offsets = []
        super().__init__(blocks, n, band, code, vctrl, **keywords)

    def _set(self, which):
        if not self.detector_reset and not getattr(self, which):
            self.edges[which] = self.time
        super()._set(which)

    def _pump(self, sample=False):
        if not (self.up or self.down) and len(self.edges) == 2:
            offset = self.edges["down"] - self.edges["up"]
            self.edges = {}
            self.offsets.append(offset)
            self._deliver(self.residual(offset))
        super()._pump(sample)

    def total_cycles(self, counted):
        """Output cycles since the start, given the counts that fb edges have closed."""
        return counted + (self.n if self._fb_pending else 0) + self.cycles


def curve_blocks(blocks, code, slope):
    """A copy of the blocks whose pump gives slope (A) at code on both sides and no offset."""
    blocks = dict(blocks)
    pump = dict(blocks["pump"])
    voltages = list(pump["voltages"])
    pump.update(codes=[int(code)], up=[[float(slope)] * len(voltages)],
                dn=[[float(slope)] * len(voltages)])
    blocks["pump"] = pump
    blocks["detector"] = dict(blocks["detector"], offset={str(int(code)): 0.0})
    blocks["table"] = [int(code)] * 16
    return check(blocks)


def phase_run(blocks, band, code, vctrl, counts, mean_n, residual, settle, cycles,
              reference=250e6, sampling=False, duty=0.5):
    """Excess phase of the oscillator, in output cycles, at each of cycles reference edges.

    blocks come from curve_blocks(). counts gives N[k] a fb cycle from the first on,
    mean_n the mean of N that the phase is taken against, and the first settle
    reference edges are dropped. sampling puts the sampler in at the reference duty
    cycle duty (edge.Loop). Returns the phase and the offsets the detector saw.
    """
    counts = np.asarray(counts)
    if counts.ndim != 1 or not np.issubdtype(counts.dtype, np.integer):
        raise FractionalError("the counts must be one row of whole numbers")
    mean_n = _positive(mean_n, "mean N")
    if len(counts) < settle + cycles + 8:
        raise FractionalError(f"{len(counts)} counts are too few for {settle + cycles} cycles")
    period = 1 / reference
    first_fb = int(counts[0]) / float(check(blocks).frequency(band, vctrl))
    # the first reference edge sits where the curve's own zero puts it
    start = first_fb + check(blocks).divider_delay - residual.zero
    while start < 0:
        start += period
    loop = CurveLoop(blocks, int(counts[0]), band, code, vctrl, residual, cycles=0.0,
                     reference=reference, first_reference=start, sampling=sampling, duty=duty)
    counted, index, phase = 0, 0, []
    while len(phase) < settle + cycles:
        time, kind = loop.next_edge()
        if kind == "fb":
            counted += loop.n
            index += 1
            loop.set_n(int(counts[index]))
        elif kind == "ref":
            phase.append(loop.total_cycles(counted) - mean_n * reference * time)
    offsets = np.asarray(loop.offsets[settle:], dtype=float)
    return np.asarray(phase[settle:], dtype=float), offsets


# spectra

def detrended(values):
    values = _series(values, "phase", 16)
    axis = np.arange(len(values)) - (len(values) - 1) / 2
    return values - np.polyval(np.polyfit(axis, values, 1), axis)


def spectrum(phase, reference=250e6, segment=None):
    """One-sided spectrum of phase samples at the reference rate (units squared a Hz).

    Hann segments with half overlap, each detrended by a line; one segment of the whole
    record unless segment is given.
    """
    phase = _series(phase, "phase", 16)
    reference = _positive(reference, "reference")
    segment = len(phase) if segment is None else int(segment)
    if not 16 <= segment <= len(phase):
        raise FractionalError(f"a segment of {segment} does not fit {len(phase)} samples")
    hop = segment // 2
    pieces = 1 + (len(phase) - segment) // hop
    window = np.hanning(segment)
    total = np.zeros(segment // 2 + 1)
    for index in range(pieces):
        piece = detrended(phase[index * hop:index * hop + segment])
        total += np.abs(np.fft.rfft(piece * window)) ** 2
    psd = 2 * total / pieces / (reference * np.sum(window ** 2))
    psd[0] /= 2
    if segment % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(segment, 1 / reference), psd


def band_power(frequency, psd, band=BAND):
    """The spectrum's power over band, bins of width equal to their spacing."""
    frequency = _series(frequency, "frequency", 2)
    psd = _series(psd, "spectrum", 2)
    if frequency.shape != psd.shape or np.any(psd < 0):
        raise FractionalError("the spectrum needs one level of zero or more a frequency")
    low, high = band
    if frequency[-1] < high or frequency[1] - frequency[0] > low * 4:
        raise FractionalError(f"bins of {frequency[1] - frequency[0]:.3g} Hz up to "
                              f"{frequency[-1]:.3g} Hz do not resolve {low:g} to {high:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    return float(np.sum(psd[inside]) * (frequency[1] - frequency[0]))


def jitter(phase, carrier, reference=250e6, band=BAND):
    """rms jitter (s) over band of a phase in output cycles sampled at the reference rate."""
    frequency, psd = spectrum(2 * math.pi * np.asarray(phase, dtype=float), reference)
    return math.sqrt(band_power(frequency, psd, band)) / (2 * math.pi * _positive(carrier, "carrier"))


def quantization_psd(frequency, loop, reference=250e6):
    """Two-sided S_phi of a third-order MASH at the output, through the loop's H (rad^2/Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    shaping = np.abs(2 * np.sin(np.pi * frequency / reference)) ** 4
    return (2 * math.pi) ** 2 / (12 * reference) * shaping * np.abs(loop.closed_loop(frequency)) ** 2


def quantization_jitter(loop, carrier, reference=250e6, band=BAND, points=4001):
    """rms jitter (s) of quantization_psd over band, both sides."""
    frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    level = quantization_psd(frequency, loop, reference)
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(frequency))
    return math.sqrt(2 * area) / (2 * math.pi * _positive(carrier, "carrier"))


# spurs

def tone_period(word):
    """Reference cycles in one period of the tones of a 24-bit fraction word F.

    The tones sit at k fref gcd(F, 2^24) / 2^24, so their period is 2^24 / gcd(F, 2^24).
    """
    if isinstance(word, bool) or not isinstance(word, (int, np.integer)):
        raise FractionalError(f"the fraction word must be a whole number, got {word!r}")
    if not 0 < word < WORD:
        raise FractionalError(f"the fraction word {word} is not between 0 and 2^24")
    return WORD // math.gcd(int(word), WORD)


def fraction_tones(phase, word, reference=250e6, band=BAND, gain=None):
    """Tones of a phase (rad) sampled at the reference rate, each at its own frequency.

    The record must hold two or more whole periods of the fraction word's tones. Its mean
    and its drift, from the mean of its first period to that of its last, are taken off,
    which leaves every tone of that period as it was. Each tone from band[0] to band[1] is
    then the plain sum over the record at its own frequency, counted in full with whatever
    noise shares that bin, so a tone never reads low for leakage or a missed bin. gain, if
    given, is the power gain at each frequency (Hz) that the phase is taken through. The
    other bins in the band, which hold no tone of the word, give other_dbc, the highest of
    them, where a tone at any other frequency would show.
    """
    phase = _series(phase, "phase", 16)
    reference = _positive(reference, "reference")
    period = tone_period(word)
    count = len(phase)
    if count % period or count < 2 * period:
        raise FractionalError(f"{count} samples are not two or more whole tone periods of "
                              f"{period} cycles")
    spacing = reference / count
    low, high = band
    if not (spacing <= low < high <= reference / 2):
        raise FractionalError(f"{count} samples do not resolve {low:g} to {high:g} Hz")

    index = np.arange(count)
    drift = (phase[-period:].mean() - phase[:period].mean()) / (count - period)
    steady = phase - phase.mean() - drift * (index - (count - 1) / 2)
    level = np.abs(np.fft.rfft(steady) / count) ** 2
    frequency = spacing * np.arange(len(level))
    if gain is not None:
        level = level * np.asarray(gain(frequency), dtype=float)
        if not np.all(np.isfinite(level)) or np.any(level < 0):
            raise FractionalError("the gain must be finite and not negative")

    inside = np.flatnonzero((frequency >= low) & (frequency <= high))
    step = count // period
    harmonic = inside[inside % step == 0]
    if not len(harmonic):
        raise FractionalError(f"no tone of the word {word} lies from {low:g} to {high:g} Hz")
    other = inside[inside % step != 0]
    decibels = 10 * np.log10(np.maximum(level, 1e-300))
    worst = harmonic[np.argmax(level[harmonic])]
    found = dict(tones=[dict(frequency=float(frequency[k]), dbc=float(decibels[k]))
                        for k in harmonic],
                 dbc=float(decibels[worst]), frequency=float(frequency[worst]),
                 lowest=float(frequency[harmonic[0]]), period=period,
                 other_dbc=None, other_frequency=None)
    if len(other):
        loudest = other[np.argmax(level[other])]
        found.update(other_dbc=float(decibels[loudest]), other_frequency=float(frequency[loudest]))
    return found


# spread spectrum

def _words(words, least):
    words = np.asarray(words)
    if words.ndim != 1 or not np.issubdtype(words.dtype, np.integer) or words.dtype == bool:
        raise FractionalError("the words must be one row of whole numbers")
    if len(words) < least:
        raise FractionalError(f"{len(words)} words do not cover {least} cycles")
    return words.astype(np.int64)


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
        raise FractionalError(f"{name} {value!r} is not a count")
    return int(value)


def modulated_phase(phase, words, mean, settle, lead, reference=250e6):
    """phase_run()'s phase taken against the words' own phase in place of a fixed mean N.

    phase_run() gives the output's cycles at each reference edge less mean times the
    reference cycles gone by. In lock, reference edge j comes lead (s) before the divider
    crossing that ends count j, so the words' phase there is the sum of W_k / 2^24 up to
    k = j less lead times count j's own frequency. words are the W_k the counts were made
    from, from the first count on, and the first settle edges are the ones phase_run()
    dropped. The result is in output cycles and keeps an arbitrary constant.
    """
    phase = _series(phase, "phase", 16)
    settle = _count(settle, "settle")
    words = _words(words, settle + len(phase))
    mean = _positive(mean, "mean N")
    reference = _positive(reference, "reference")
    lead = float(lead)
    if not math.isfinite(lead):
        raise FractionalError(f"lead {lead!r} is not finite")
    index = settle + np.arange(len(phase))
    base = int(round(mean * WORD))
    # whole-number sums keep the phase exact over a long record
    excess = np.cumsum(words[:index[-1] + 1] - base)[index] / WORD
    drift = (base / WORD - mean) * index
    return phase - excess - drift + words[index] / WORD * reference * lead


def tracking_error(words, settle, count, loop, period, reference=250e6):
    """The output's phase less the words' own, (H - 1) on the words' phase, in output cycles.

    This is what a linear loop leaves when it follows the modulation, with the sign that
    modulated_phase() gives it: a type-II loop follows a frequency step with no error but
    a frequency ramp with a steady phase error, so a triangle leaves a square wave.

    The count reference edges from settle on must hold whole periods of the words'
    modulation, period cycles long, so the phase less its mean slope repeats and its
    spectrum lies on the record's bins. The words are checked to repeat.
    """
    settle = _count(settle, "settle")
    count = _count(count, "count")
    period = _count(period, "period")
    words = _words(words, settle + count)
    if not period or count % period or count < period:
        raise FractionalError(f"{count} cycles are not whole periods of {period}")
    record = words[settle:settle + count]
    if np.any(record[period:] != record[:-period]):
        raise FractionalError(f"the words do not repeat every {period} cycles")
    reference = _positive(reference, "reference")
    index = np.arange(count)
    excess = np.cumsum(words[:settle + count] - record[0])[settle:] / WORD
    steady = excess - (record - record[0]).mean() / WORD * index
    frequency = np.fft.rfftfreq(count, 1 / reference)
    gain = loop.error_transfer(np.maximum(frequency, reference / count))
    gain[0] = 0.0
    return -np.fft.irfft(np.fft.rfft(steady - steady.mean()) * gain, count)


def tones(phase, reference=250e6, band=BAND, rise=TONE_RISE, span=TONE_SPAN):
    """Discrete tones of a phase (rad) at the reference rate, for a word that changes.

    The whole record is detrended by a line and taken through one Hann window. A tone is
    a bin that is the highest of its lobe (LOBE bins either side) and stands rise dB above
    the median of span bins either side beyond the lobe. Its level is the lobe's power,
    counted in full with the noise in it, as dBc of a phase modulation. The highest bin in
    band outside every tone's lobe gives other_dbc. Tones are listed loudest first.
    """
    phase = _series(phase, "phase", 64)
    reference = _positive(reference, "reference")
    rise = _positive(rise, "rise")
    span = _count(span, "span")
    if span < 4:
        raise FractionalError(f"a span of {span} bins gives no median")
    low, high = band
    spacing = reference / len(phase)
    if not (spacing <= low < high <= reference / 2):
        raise FractionalError(f"{len(phase)} samples do not resolve {low:g} to {high:g} Hz")
    frequency, psd = spectrum(phase, reference)
    # the detrended record leaves nothing at zero frequency
    psd = psd.copy()
    psd[0] = 0.0
    last = len(psd) - 1
    inside = (frequency >= low) & (frequency <= high)
    if not np.any(psd[inside] > 0):
        raise FractionalError(f"the phase holds nothing from {low:g} to {high:g} Hz")

    found, taken = [], np.zeros(len(psd), dtype=bool)
    for k in np.flatnonzero(inside):
        lobe = slice(max(k - LOBE, 1), min(k + LOBE, last) + 1)
        if psd[k] <= 0 or psd[k] < psd[lobe].max():
            continue
        around = np.r_[psd[max(k - LOBE - span, 1):lobe.start], psd[lobe.stop:k + LOBE + span + 1]]
        if len(around) < span or psd[k] < np.median(around) * 10 ** (rise / 10):
            continue
        power = np.sum(psd[lobe]) * spacing
        found.append(dict(frequency=float(frequency[k]), dbc=float(10 * np.log10(power / 2))))
        taken[lobe] = True
    found.sort(key=lambda tone: -tone["dbc"])

    result = dict(tones=found, dbc=None, frequency=None, other_dbc=None, other_frequency=None)
    if found:
        result.update(dbc=found[0]["dbc"], frequency=found[0]["frequency"])
    other = np.flatnonzero(inside & ~taken & (psd > 0))
    if len(other):
        loudest = other[np.argmax(psd[other])]
        result.update(other_dbc=float(10 * np.log10(psd[loudest] * spacing / 2)),
                      other_frequency=float(frequency[loudest]))
    return result
