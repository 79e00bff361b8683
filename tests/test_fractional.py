"""Fractional mode in the model: charge curve figures, the edge model on a curve, jitter and spurs."""

import json
import math
import pathlib

import numpy as np
import pytest

from model import fractional, linear, mash
from model.edge import ModelError
from model.fractional import FractionalError
from tests.cases import loop_blocks

CASES = pathlib.Path(__file__).resolve().parent / "cases"
REFERENCE = 250e6


def case(name):
    return json.loads((CASES / name).read_text())


# charge curve

def test_kinked_curve_gives_its_zero_and_both_slopes():
    curve = case("frac_charge_kink.json")
    found = fractional.figures(curve["offsets"], curve["charges"])
    assert found["zero_s"] == pytest.approx(8e-12, rel=1e-9)
    assert found["up_slope"] == pytest.approx(60e-6, rel=1e-9)
    assert found["down_slope"] == pytest.approx(54e-6, rel=1e-9)
    assert found["kink"] == pytest.approx(6 / 57, rel=1e-9)
    assert 54e-6 < found["slope"] < 60e-6
    assert found["departure_c"] > 0


def test_curve_with_the_sides_swapped_gives_the_opposite_kink():
    curve = case("frac_charge_kink.json")
    offsets = np.asarray(curve["offsets"])
    swapped = np.where(offsets >= 0, 54e-6, 60e-6) * offsets - 54e-6 * 8e-12
    found = fractional.figures(offsets, swapped)
    assert found["kink"] == pytest.approx(-6 / 57, rel=1e-9)
    assert found["zero_s"] == pytest.approx(8e-12, rel=1e-9)


def test_sides_about_the_crossing_of_a_curve_past_the_stretch():
    # locked 375 ps late: 50 uA below the crossing, 55 uA above it
    offsets = 1e-12 * np.array([100, 200, 300, 360, 390, 450, 550, 650])
    charges = np.where(offsets < 375e-12, 50e-6, 55e-6) * (offsets - 375e-12)
    found = fractional.figures(offsets, charges, about=None)
    assert found["zero_s"] == pytest.approx(375e-12, rel=1e-9)
    assert found["down_slope"] == pytest.approx(50e-6, rel=1e-9)
    assert found["up_slope"] == pytest.approx(55e-6, rel=1e-9)
    assert found["kink"] == pytest.approx(5 / 52.5, rel=1e-9)
    # about zero offset every point is on the late side, so the early side has none
    with pytest.raises(FractionalError):
        fractional.figures(offsets, charges)


def test_zero_crossing_on_a_leading_offset():
    offsets = 1e-12 * np.array([-100, -30, 10, 60])
    charges = 50e-6 * (offsets + 20e-12)
    assert fractional.zero_crossing(offsets, charges) == pytest.approx(-20e-12, rel=1e-9)
    # in any order
    assert fractional.zero_crossing(offsets[::-1], charges[::-1]) == pytest.approx(-20e-12, rel=1e-9)


def test_straight_curve_has_no_kink_or_departure():
    offsets = 1e-12 * np.array([-200, -100, -50, 50, 100, 200])
    found = fractional.figures(offsets, 40e-6 * offsets)
    assert found["kink"] == pytest.approx(0, abs=1e-9)
    assert found["departure_c"] == pytest.approx(0, abs=1e-24)
    assert found["slope"] == pytest.approx(40e-6, rel=1e-9)


@pytest.mark.parametrize("name", ["frac_charge_garbled.json", "frac_charge_short.json"])
def test_garbled_or_short_curve_fails(name):
    curve = case(name)
    with pytest.raises(FractionalError):
        fractional.figures(curve["offsets"], curve["charges"])


def test_curve_that_never_or_twice_crosses_fails():
    offsets = 1e-12 * np.array([-100, -50, 50, 100])
    with pytest.raises(FractionalError, match="0 times"):
        fractional.zero_crossing(offsets, 1e-15 + 0 * offsets)
    with pytest.raises(FractionalError, match="2 times"):
        fractional.zero_crossing(offsets, np.array([1, -1, -1, 1]) * 1e-15)


def test_falling_curve_or_repeated_offsets_fail():
    offsets = 1e-12 * np.array([-100, -50, 50, 100])
    with pytest.raises(FractionalError, match="rise"):
        fractional.figures(offsets, -40e-6 * offsets)
    with pytest.raises(FractionalError, match="repeat"):
        fractional.figures(1e-12 * np.array([-100, -50, -50, 100]), 40e-6 * offsets)


def test_residual_is_the_curve_less_its_line_and_counts_the_cycles_past_its_ends():
    curve = case("frac_charge_kink.json")
    residual = fractional.Residual(curve["offsets"], curve["charges"], 57e-6)
    assert residual(100e-12) == pytest.approx(3e-6 * 100e-12 - 60e-6 * 8e-12, rel=1e-9)
    assert residual(-100e-12) == pytest.approx(-3e-6 * -100e-12 - 60e-6 * 8e-12, rel=1e-9)
    assert residual.outside == 0
    residual(500e-12)
    assert residual.outside == 1
    line = fractional.line(57e-6, 8e-12)
    assert line(0.0) == pytest.approx(-57e-6 * 8e-12, rel=1e-9)
    assert line(300e-12) == pytest.approx(line(-300e-12), rel=1e-9)


# edge model on a curve

def run_on(residual, counts, mean, cycles=300, settle=200, **keywords):
    blocks = loop_blocks.make()
    blocks = fractional.curve_blocks(blocks, 7, residual.slope)
    vctrl = 0.35 + (mean * REFERENCE - loop_blocks.centre(5)) / loop_blocks.KVCO
    return fractional.phase_run(blocks, 5, 7, vctrl, counts, mean, residual, settle, cycles,
                                **keywords)


@pytest.mark.parametrize("offset", [20e-12, -20e-12])
def test_loop_on_a_straight_curve_settles_at_its_zero(offset):
    counts = np.full(600, 32, dtype=np.int64)
    phase, offsets = run_on(fractional.line(56e-6, offset), counts, 32.0)
    assert np.mean(offsets[-50:]) == pytest.approx(offset, abs=0.2e-12)
    # locked at the integer ratio, so the excess phase stands still
    assert np.ptp(phase[-50:]) < 1e-3


def test_curve_blocks_carry_the_slope_and_no_offset():
    blocks = fractional.curve_blocks(loop_blocks.make(), 7, 55e-6)
    assert blocks.currents(7, 0.3) == pytest.approx((55e-6, 55e-6))
    assert blocks.offset == {7: 0.0}


def test_phase_run_with_too_few_counts_fails():
    with pytest.raises(FractionalError, match="too few"):
        run_on(fractional.line(56e-6, 0.0), np.full(100, 32, dtype=np.int64), 32.0)


def test_phase_run_with_counts_that_are_not_whole_fails():
    with pytest.raises(FractionalError, match="whole"):
        run_on(fractional.line(56e-6, 0.0), np.full(600, 32.5), 32.0)


# the sampler on a curve

def test_held_charge_is_the_curve_at_the_offset():
    # the pulses carry the slope and the residual the rest, so together they give the
    # curve's own charge at that cycle's offset: 60 uA times 22 ps here
    curve = case("frac_charge_kink.json")
    residual = fractional.Residual(curve["offsets"], curve["charges"], 57e-6)
    blocks = fractional.curve_blocks(loop_blocks.make(), 7, 57e-6)
    vctrl = 0.35 - 0.05e9 / loop_blocks.KVCO
    counted = 32 - 8e9 * (4.03e-9 - 100e-12)
    loop = fractional.CurveLoop(blocks, 32, 1, 7, vctrl, residual, cycles=counted,
                                first_reference=4e-9, sampling=True, duty=0.55)
    fall = 4e-9 + 0.55 / REFERENCE
    loop.run(fall - 1e-12)
    assert loop.offsets == [pytest.approx(30e-12, abs=1e-16)]
    assert loop.held == pytest.approx(60e-6 * 22e-12, rel=1e-6)
    assert loop.control == vctrl
    loop.run(fall)
    assert loop.control - vctrl == pytest.approx(60e-6 * 22e-12 / 1.2e-12, rel=1e-6)


def spectra(duty, cycles=4096, segment=512, settle=300):
    """Phase spectra of a locked run at N = 31.5 + 2^-9, with and without the sampler.

    The loop runs on a straight curve crossing zero at 375 ps, three output periods, as
    the detector's offset puts it, so every pulse starts after the reference rises.
    """
    word = mash.setting_word(10, 1, (1 << 23) + (1 << 15))
    mean = word / fractional.WORD
    counts = np.asarray(mash.counts(mash.words(word, settle + cycles + 64)), dtype=np.int64)
    residual = fractional.line(56e-6, 375e-12)
    found = {}
    for sampling in (False, True):
        phase, offsets = run_on(residual, counts, mean, cycles, settle, sampling=sampling,
                                duty=duty)
        assert offsets.min() > 0
        found[sampling] = fractional.spectrum(2 * math.pi * phase, REFERENCE, segment)
    return mean, found


def test_sampler_keeps_the_in_band_level_and_raises_the_peaking():
    mean, found = spectra(0.55)
    frequency = found[False][0]

    def change(low, high):
        inside = (frequency >= low) & (frequency <= high)
        return 10 * math.log10(np.sum(found[True][1][inside]) / np.sum(found[False][1][inside]))

    # Below about 2 MHz both runs sit on a folding floor well above the shaped
    # quantization, so the in-band level is taken from 2 MHz up to the crossover.
    assert abs(change(2e6, 5e6)) < 1.0
    # the linear loop expects 0.67 dB more at 6 to 10 MHz with a 2.2 ns hold
    plain = linear.Loop(mean, loop_blocks.KVCO, 56e-6, 4.5e3, 30e-12, 1.2e-12)
    held = linear.Loop(mean, loop_blocks.KVCO, 56e-6, 4.5e3, 30e-12, 1.2e-12, hold=2.2e-9)
    peak = np.abs(held.closed_loop(8e6)) ** 2 / np.abs(plain.closed_loop(8e6)) ** 2
    assert 0.5 < 10 * math.log10(peak) < 0.8
    assert 0.2 < change(6e6, 10e6) < 1.2


@pytest.mark.parametrize("duty", [0, 1, -0.2, math.nan, "half", None])
def test_phase_run_with_a_bad_duty_fails(duty):
    counts = np.full(600, 32, dtype=np.int64)
    with pytest.raises(ModelError, match="duty"):
        run_on(fractional.line(56e-6, 0.0), counts, 32.0, sampling=True, duty=duty)


def test_phase_run_without_the_sampler_is_unchanged():
    counts = np.full(600, 32, dtype=np.int64)
    plain = run_on(fractional.line(56e-6, 20e-12), counts, 32.0)
    off = run_on(fractional.line(56e-6, 20e-12), counts, 32.0, sampling=False, duty=0.3)
    assert np.array_equal(plain[0], off[0]) and np.array_equal(plain[1], off[1])


# spectra and jitter

def test_white_phase_spectrum_level():
    rng = np.random.default_rng(5)
    phase = 1e-3 * rng.standard_normal(1 << 14)
    frequency, psd = fractional.spectrum(phase, REFERENCE, 1024)
    assert np.median(psd[10:-10]) == pytest.approx(2e-6 / REFERENCE * math.log(2), rel=0.1)


def test_jitter_of_a_tone_in_the_band_and_out_of_it():
    count, carrier, amplitude = 1 << 15, 8e9, 0.01
    k = np.arange(count)
    inside = amplitude * np.sin(2 * np.pi * 1.1e6 * k / REFERENCE)
    expected = amplitude / math.sqrt(2) / carrier
    assert fractional.jitter(inside, carrier) == pytest.approx(expected, rel=0.02)
    below = amplitude * np.sin(2 * np.pi * 120 * k / REFERENCE)
    assert fractional.jitter(below, carrier) < 0.05 * expected


def test_jitter_of_a_record_too_short_for_10_khz_fails():
    with pytest.raises(FractionalError, match="resolve"):
        fractional.jitter(np.zeros(1024), 8e9)


class Flat:
    def closed_loop(self, frequency):
        return np.ones_like(np.asarray(frequency, dtype=float))


def test_quantization_jitter_against_its_integral():
    # 16 sin^4 x = 6 - 8 cos 2x + 2 cos 4x, x = pi f / fref
    low, high = fractional.BAND
    def primitive(f):
        x = math.pi * f / REFERENCE
        return REFERENCE / math.pi * (6 * x - 4 * math.sin(2 * x) + 0.5 * math.sin(4 * x))
    area = (2 * math.pi) ** 2 / (12 * REFERENCE) * (primitive(high) - primitive(low))
    expected = math.sqrt(2 * area) / (2 * math.pi * 8e9)
    assert fractional.quantization_jitter(Flat(), 8e9) == pytest.approx(expected, rel=1e-4)


# spurs at the fraction's own frequencies

WORD = 1 << 14                      # N = 31 + 2^-10, tones every fref / 1024


def tones(parts, count=1 << 15, noise=1e-4, seed=1, drift=0.3):
    """Sines of (amplitude, frequency) on white noise and a straight drift over the record."""
    k = np.arange(count)
    rng = np.random.default_rng(seed)
    phase = noise * rng.standard_normal(count) + drift * k / count
    for amplitude, frequency in parts:
        phase = phase + amplitude * np.sin(2 * np.pi * frequency * k / REFERENCE + 0.4)
    return phase


@pytest.mark.parametrize("harmonic, amplitude", [(3, 0.02), (1, 0.004), (90000 // 1024 * 4, 0.01)])
def test_tone_at_its_own_frequency_and_level(harmonic, amplitude):
    frequency = harmonic * REFERENCE / 1024
    found = fractional.fraction_tones(tones([(amplitude, frequency)]), WORD)
    assert found["period"] == 1024
    assert found["frequency"] == frequency
    # single sideband of a phase tone of peak amplitude A is (A/2)^2
    assert found["dbc"] == pytest.approx(20 * math.log10(amplitude / 2), abs=0.05)
    assert found["other_dbc"] < found["dbc"] - 20


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_two_tones_in_both_orders(order):
    frequencies = [2 * REFERENCE / 1024, 37 * REFERENCE / 1024][::order]
    found = fractional.fraction_tones(tones([(0.01, frequencies[0]), (0.004, frequencies[1])]),
                                      WORD)
    assert found["frequency"] == frequencies[0]
    assert found["dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.05)
    levels = {tone["frequency"]: tone["dbc"] for tone in found["tones"]}
    assert levels[frequencies[1]] == pytest.approx(20 * math.log10(0.002), abs=0.1)


def test_search_starts_at_10_khz():
    # 2^-15: tones every 7.6 kHz, so the first one searched is the second harmonic
    found = fractional.fraction_tones(tones([], count=1 << 16), 1 << 9)
    assert found["lowest"] == 2 * REFERENCE / (1 << 15)
    # 2^-14: the fundamental at 15.3 kHz, and the record holds exactly two of its periods
    found = fractional.fraction_tones(tones([(0.01, REFERENCE / (1 << 14))]), 1 << 10)
    assert found["lowest"] == found["frequency"] == REFERENCE / (1 << 14)
    assert found["dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_tone_off_the_word_shows_only_as_the_other_level():
    frequency = 2.5 * REFERENCE / 1024
    found = fractional.fraction_tones(tones([(0.01, frequency)]), WORD)
    assert found["other_frequency"] == frequency
    assert found["other_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.05)
    assert found["dbc"] < found["other_dbc"] - 20


def test_tone_through_a_gain():
    found = fractional.fraction_tones(tones([(0.02, 3 * REFERENCE / 1024)]), WORD,
                                      gain=lambda f: np.full_like(f, 0.01))
    assert found["dbc"] == pytest.approx(20 * math.log10(0.01) - 20, abs=0.05)


def test_tone_outside_the_band_is_not_counted():
    frequency = 420 * REFERENCE / 1024          # 102.5 MHz
    found = fractional.fraction_tones(tones([(0.02, frequency)]), WORD)
    assert found["dbc"] < -60 and max(tone["frequency"] for tone in found["tones"]) <= 100e6


@pytest.mark.parametrize("phase, word", [
    (np.zeros(1 << 15), 0),
    (np.zeros(1 << 15), 1 << 24),
    (np.zeros(1 << 15), 2.5),
    (np.zeros(1 << 15), True),
    (np.zeros((1 << 15) - 1), WORD),            # not whole periods
    (np.zeros(1 << 15), 1 << 9),                # one period of 2^15 cycles only
    (np.zeros(1000), 1 << 16),                  # too short for 10 kHz
    (np.array([0.0, math.nan] * (1 << 14)), WORD),
    (np.array(["a"] * 64), 1 << 20),
])
def test_garbled_or_short_input_fails_the_tone_sum(phase, word):
    with pytest.raises(FractionalError):
        fractional.fraction_tones(phase, word)


def test_negative_gain_fails():
    with pytest.raises(FractionalError, match="gain"):
        fractional.fraction_tones(tones([]), WORD, gain=lambda f: -np.ones_like(f))


# spread spectrum on an integer channel

SPREAD_WORD = 32 << 24
SPREAD_STEP = mash.spread_step(SPREAD_WORD, 157)


def spread_words(count):
    return np.asarray(mash.words(SPREAD_WORD, count, step=SPREAD_STEP), dtype=np.int64)


def followed(words, mean, lead, start=0.25):
    """What phase_run() reads at every reference edge when the output follows the words
    exactly, with reference edge j lead before the crossing that ends count j."""
    j = np.arange(len(words))
    total = np.cumsum(words) / fractional.WORD - words / fractional.WORD * REFERENCE * lead
    return total - mean * (start + j)


@pytest.mark.parametrize("lead, settle", [(275e-12, 0), (-40e-12, 300)])
def test_pure_triangle_is_removed_exactly(lead, settle):
    words = spread_words(settle + 4 * mash.PERIOD)
    phase = followed(words, 32.0, lead)[settle:]
    left = fractional.modulated_phase(phase, words, 32.0, settle, lead)
    assert np.ptp(left) < 1e-9
    # against a fixed N the triangle is 157 output cycles deep
    assert np.ptp(fractional.detrended(phase)) > 100
    # without the phase advance the triangle's 0.48% of 2.2 cycles is left
    assert np.ptp(fractional.modulated_phase(phase, words, 32.0, settle, 0.0)) > 5e-4
    noise = 1e-6 * np.random.default_rng(2).standard_normal(len(left))
    found = fractional.tones(2 * math.pi * (left + noise))
    assert found["tones"] == []


def test_words_one_count_off_leave_the_triangle():
    words = spread_words(2 * mash.PERIOD + 1)
    phase = followed(words, 32.0, 275e-12)[1:]
    left = fractional.modulated_phase(phase, words[:-1], 32.0, 0, 275e-12)
    assert np.ptp(left) > 0.1


@pytest.mark.parametrize("change", ["nan", "short words", "float words", "negative settle",
                                    "mean", "lead"])
def test_garbled_input_fails_the_modulated_phase(change):
    words = spread_words(600)
    arguments = dict(phase=np.zeros(500), words=words, mean=32.0, settle=100, lead=3e-10)
    if change == "nan":
        arguments["phase"] = np.r_[np.zeros(499), math.nan]
    elif change == "short words":
        arguments["words"] = words[:599]
    elif change == "float words":
        arguments["words"] = words.astype(float)
    elif change == "negative settle":
        arguments["settle"] = -1
    elif change == "mean":
        arguments["mean"] = 0
    else:
        arguments["lead"] = math.inf
    with pytest.raises(FractionalError):
        fractional.modulated_phase(**arguments)


def spread_loop():
    return linear.Loop(32.0, loop_blocks.KVCO, 56e-6, 4.5e3, 30e-12, 1.2e-12,
                       hold=linear.hold_delay(0.5))


def test_triangle_through_a_type_ii_loop_leaves_a_square_wave():
    loop = spread_loop()
    error = fractional.tracking_error(spread_words(2 * mash.PERIOD), 0, mash.PERIOD, loop,
                                      mash.PERIOD)
    # the steady error of a frequency ramp is the ramp over s^2 G(s) at low frequency
    acceleration = (-(2 * math.pi) ** 2 * loop.open_loop(1.0)).real
    ramp = SPREAD_STEP / fractional.WORD * REFERENCE ** 2
    plateau = ramp / acceleration
    half = mash.PERIOD // 2
    # the word falls over the first half, so the output runs ahead of it there
    assert np.median(error[half // 4:3 * half // 4]) == pytest.approx(plateau, rel=0.02)
    assert np.median(error[5 * half // 4:7 * half // 4]) == pytest.approx(-plateau, rel=0.02)


def test_tracking_error_needs_whole_periods_of_repeating_words():
    loop = spread_loop()
    with pytest.raises(FractionalError, match="whole periods"):
        fractional.tracking_error(spread_words(9000), 0, 8000, loop, mash.PERIOD)
    with pytest.raises(FractionalError, match="repeat"):
        fractional.tracking_error(spread_words(2 * mash.PERIOD), 0, mash.PERIOD, loop,
                                  mash.PERIOD // 2)


def test_edge_run_follows_the_triangle_as_the_linear_loop():
    settle, cycles = 1024, mash.PERIOD
    words = spread_words(settle + cycles + 64)
    counts = np.asarray(mash.counts(words), dtype=np.int64)
    zero = 375e-12
    phase, offsets = run_on(fractional.line(56e-6, zero), counts, 32.0, cycles, settle,
                            sampling=True, duty=0.5)
    lead = zero - loop_blocks.make()["divider_delay"]
    left = fractional.modulated_phase(phase, words, 32.0, settle, lead)
    expected = fractional.tracking_error(words, settle, cycles, spread_loop(), mash.PERIOD)
    # the fundamental at 30.5 kHz, the record being one triangle period
    run, model = np.fft.rfft(left)[1], np.fft.rfft(expected)[1]
    assert abs(run - model) < 0.05 * abs(model)
    assert 1e-3 < np.ptp(expected) < 0.1


def sines(parts, count=1 << 15, noise=1e-5, seed=3):
    k = np.arange(count)
    phase = noise * np.random.default_rng(seed).standard_normal(count) + 0.2 * k / count
    for amplitude, frequency in parts:
        phase = phase + amplitude * np.cos(2 * np.pi * frequency * k / REFERENCE + 1.1)
    return phase


@pytest.mark.parametrize("bins", [40.0, 40.5, 1311.25, 4.0])
def test_tone_of_a_changing_word_at_its_level(bins):
    frequency = bins * REFERENCE / (1 << 15)
    found = fractional.tones(sines([(0.0063, frequency)]))
    assert len(found["tones"]) == 1
    assert found["dbc"] == pytest.approx(20 * math.log10(0.0063 / 2), abs=0.5)
    assert abs(found["frequency"] - frequency) <= 0.501 * REFERENCE / (1 << 15)
    assert found["other_dbc"] < found["dbc"] - 30


@pytest.mark.parametrize("order", [1, -1])
def test_changing_word_tones_loudest_first_in_both_orders(order):
    parts = [(0.01, 1e6), (0.002, 7.3e6)][::order]
    found = fractional.tones(sines(parts))
    assert [round(tone["frequency"] / 1e5) for tone in found["tones"]] == [10, 73]
    assert found["dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.5)
    assert found["tones"][1]["dbc"] == pytest.approx(20 * math.log10(0.001), abs=0.5)


def test_bin_under_the_rise_is_no_tone():
    # white phase of 1e-3 rad: every bin lies near its neighbours
    found = fractional.tones(sines([], noise=1e-3))
    assert found["tones"] == [] and found["dbc"] is None
    assert found["other_dbc"] is not None


@pytest.mark.parametrize("phase", [np.zeros(1 << 15), np.r_[np.zeros((1 << 15) - 1), math.nan],
                                   np.zeros((2, 1 << 14)), np.zeros(1000),
                                   np.array(["a"] * 64)])
def test_garbled_or_short_phase_fails_the_tone_search(phase):
    # a record of zeros holds nothing, which is never a quiet spectrum
    with pytest.raises(FractionalError):
        fractional.tones(phase)
