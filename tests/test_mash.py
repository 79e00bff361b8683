import numpy as np
import pytest

from model import mash
from model.mash import M, MashError

TARGET = (31 << 24) + (1 << 23) + (1 << 15)    # N = 31 + 0.5 + 2^-9


def first_order(sequence, dither=True):
    """One accumulator with the modulator's dither: N[k] = floor(W_k) + c1."""
    accumulator, prbs, result = 0, mash.SEED, []
    for word in sequence.tolist():
        fraction = word % M
        total = accumulator + fraction + (1 if dither and fraction and prbs >> 14 & 1 else 0)
        result.append(word // M + total // M)
        accumulator = total % M
        prbs = mash._prbs(prbs)
    return np.array(result)


def late_carry(sequence, dither=True):
    """MASH 1-1-1 with the second stage's carry taken one cycle late, a second-order slip."""
    a1 = a2 = a3 = 0
    c2_last = c2_before = c3_last = c3_before = 0
    prbs, result = mash.SEED, []
    for word in sequence.tolist():
        fraction = word % M
        s1 = a1 + fraction + (1 if dither and fraction and prbs >> 14 & 1 else 0)
        a1 = s1 % M
        s2 = a2 + a1
        a2 = s2 % M
        s3 = a3 + a2
        a3 = s3 % M
        c2, c3 = s2 // M, s3 // M
        result.append(word // M + s1 // M + c2_last - c2_before + c3 - 2 * c3_last + c3_before)
        c2_before, c2_last = c2_last, c2
        c3_before, c3_last = c3_last, c3
        prbs = mash._prbs(prbs)
    return np.array(result)


# setting, step and split

def test_setting_word_adds_the_fraction_only_in_fractional_mode():
    assert mash.setting_word(10, 1, 0x800000) == 31 * M + M // 2
    assert mash.setting_word(10, 1, 0x800000, fractional=False) == 31 * M
    assert mash.setting_word(6, 2, 0) == 20 * M
    assert mash.setting_word(10, 2, 0) == 32 * M


@pytest.mark.parametrize("p, s, fraction", [
    (10, 2, 1),             # 32 + 2^-24
    (6, 1, M - 1),          # just under 20
    (5, 2, 0), (11, 0, 0), (8, 3, 0), (8, -1, 0),
    (8, 1, M), (8, 1, -1), (8.5, 1, 0), ("8", 1, 0), (8, 1, None), (True, 1, 0),
])
def test_a_garbled_or_refused_setting_raises(p, s, fraction):
    with pytest.raises(MashError):
        mash.setting_word(p, s, fraction)


def test_spread_step_is_the_truncated_product():
    assert mash.spread_step(32 * M, 163) == 652
    assert mash.spread_step(20 * M, 163) == 407         # 407.5 truncated
    assert mash.spread_step(TARGET, 157) == (TARGET * 157) >> 27
    assert mash.spread_step(TARGET, 0) == 0


@pytest.mark.parametrize("word, depth", [
    (-1, 100), (32 * M + 1, 100), (19 * M, 100), (20 * M, 164), (20 * M, -1), (20 * M, 1.5),
])
def test_a_garbled_word_or_depth_raises(word, depth):
    with pytest.raises(MashError):
        mash.spread_step(word, depth)


def test_split_gives_p_and_s():
    assert mash.split(16) == (5, 1)
    assert mash.split(35) == (11, 2)
    p, s = mash.split(np.array([20, 31, 33]))
    assert p.tolist() == [6, 10, 11] and s.tolist() == [2, 1, 0]
    for garbled in (15, 36, np.array([20, 36]), 20.0, np.array([])):
        with pytest.raises(MashError):
            mash.split(garbled)


# triangle

def test_triangle_period_peak_and_shape():
    step = mash.spread_step(TARGET, 157)
    offsets = TARGET - mash.words(TARGET, 3 * 8192, step)
    assert offsets.min() == step and offsets.max() == 4096 * step
    assert offsets[:4].tolist() == [step, 2 * step, 3 * step, 4 * step]
    assert offsets[4095] == offsets[4096] == 4096 * step
    assert offsets[8191] == step and offsets[8192] == step
    assert np.array_equal(offsets[:8192], offsets[8192:16384])
    assert not np.array_equal(offsets[:4096], offsets[1:4097])


def test_peak_offset_is_the_depth_of_the_word():
    step = mash.spread_step(32 * M, 157)
    peak = (32 * M - mash.words(32 * M, 8192, step).min()) / (32 * M)
    assert peak == pytest.approx(157 * 2 ** -15, rel=1e-3)       # 4791 ppm


def test_search_holds_the_phase_at_2048_and_runs_on_from_there():
    step = 100
    held = mash.words(26 * M, 6, step, search=True, phase=17)
    assert (26 * M - held).tolist() == [18 * step] + [2049 * step] * 5
    flags = np.array([True, True, False, False, False])
    runs = mash.words(26 * M, 5, step, search=flags, phase=7000)
    assert (26 * M - runs).tolist() == [1192 * step, 2049 * step, 2049 * step,
                                        2050 * step, 2051 * step]


def test_no_step_gives_the_word_itself():
    assert np.all(mash.words(TARGET, 100) == TARGET)


@pytest.mark.parametrize("changes", [
    dict(word=-5), dict(word=33 * M), dict(cycles=0), dict(phase=8192), dict(step=-1),
    dict(step=653), dict(search="yes"), dict(search=np.ones(3, dtype=bool)),
])
def test_garbled_triangle_inputs_raise(changes):
    arguments = dict(word=32 * M, cycles=10, step=100, search=False, phase=0)
    arguments.update(changes)
    with pytest.raises(MashError):
        mash.words(**arguments)


# modulator

def test_half_without_dither_is_its_periodic_sequence():
    n = mash.counts(mash.words(20 * M + M // 2, 12), dither=False)
    assert (n - 20).tolist() == [0, 2, -1, 1] * 3


def test_quarter_without_dither_is_its_periodic_sequence():
    n = mash.counts(mash.words(20 * M + M // 4, 16), dither=False)
    assert (n - 20).tolist() == [0, 1, -1, 2, -2, 3, -2, 1] * 2


def test_dither_moves_a_fraction_but_leaves_an_integer_word():
    half = mash.words(20 * M + M // 2, 4096)
    assert not np.array_equal(mash.counts(half), mash.counts(half, dither=False))
    assert np.all(mash.counts(mash.words(26 * M, 1000)) == 26)


@pytest.mark.parametrize("bits", [1, 3, 7, 12])
def test_mean_over_a_whole_period_is_the_word(bits):
    word = 25 * M + (5 << (24 - bits)) % M
    cycles = 1 << (bits + 2)
    n = mash.counts(mash.words(word, 2 * cycles), dither=False)
    assert n[:cycles].sum() * M == cycles * word
    assert np.array_equal(n[:cycles], n[cycles:])


def test_mean_with_dither_follows_the_word_within_the_last_carries():
    n = mash.counts(mash.words(TARGET, 65536))
    assert abs(n.sum() - 65536 * TARGET / M) < 4


def test_range_at_the_low_end_with_full_spread():
    sequence = mash.words(20 * M, 12 * 8192, mash.spread_step(20 * M, 163))
    n = mash.counts(sequence)
    assert n.min() == 16 and n.max() <= 23
    assert (sequence >> 24).min() == 19


def test_range_at_the_high_end():
    n = mash.counts(mash.words(32 * M - 1, 200000))
    assert n.max() == 35 and n.min() >= 28
    n = mash.counts(mash.words(TARGET, 10000))
    assert n.min() == 28 and n.max() == 35


@pytest.mark.parametrize("n", [20, 32])
def test_spread_on_an_integer_channel_borrows_down(n):
    sequence = mash.words(n * M, 8192, mash.spread_step(n * M, 163))
    assert (sequence >> 24).max() == n - 1 and sequence.max() < n * M
    counts = mash.counts(sequence)
    assert counts.mean() == pytest.approx(sequence.mean() / M, abs=1e-3)
    assert counts.mean() < n


@pytest.mark.parametrize("garbled", [
    np.array([20 * M, -1]), np.array([33 * M]), np.array([], dtype=np.int64),
    np.array([20.5 * M]), np.array([[20 * M]]),
])
def test_garbled_words_raise(garbled):
    with pytest.raises(MashError):
        mash.counts(garbled)


def test_dither_must_be_a_flag():
    with pytest.raises(MashError):
        mash.counts(mash.words(TARGET, 10), dither="on")


# spectrum

def test_white_noise_has_a_flat_spectrum_of_its_variance():
    noise = np.random.default_rng(1).normal(0, 0.5, 1 << 17)
    frequency, psd = mash.spectrum(noise)
    assert np.mean(psd[10:-10]) == pytest.approx(2 * 0.25, rel=0.02)
    assert abs(mash.slope(noise)) < 1.5


def test_slope_of_a_known_power_law():
    # white noise through (1 - z^-1) twice rises at 40 dB/decade, once at 20
    noise = np.random.default_rng(2).normal(0, 1, 1 << 17)
    once = np.diff(noise)
    assert mash.slope(once) == pytest.approx(20, abs=1.5)
    assert mash.slope(np.diff(once)) == pytest.approx(40, abs=1.5)
    assert mash.slope(np.cumsum(noise)) == pytest.approx(-20, abs=1.5)


@pytest.mark.parametrize("word", [TARGET, 20 * M + 1, 32 * M - 1, 26 * M + 12345])
def test_third_order_phase_error_rises_at_40_db_a_decade_at_its_level(word):
    sequence = mash.words(word, 100000)
    error = mash.phase_error(mash.counts(sequence), sequence)
    assert mash.third_order(mash.slope(error))
    assert abs(mash.slope(error) - 40) < 1.5
    assert abs(mash.level(error)) < 1


def test_first_order_and_a_late_carry_are_told_apart():
    sequence = mash.words(TARGET, 100000)
    first = mash.phase_error(first_order(sequence), sequence)
    late = mash.phase_error(late_carry(sequence), sequence)
    assert mash.slope(first) < 10 and not mash.third_order(mash.slope(first))
    assert not mash.third_order(mash.slope(late))
    assert mash.level(late) > 10


def test_phase_error_is_the_sum_of_the_count_errors():
    sequence = np.array([20 * M + M // 2] * 4)
    error = mash.phase_error(np.array([20, 22, 19, 21]), sequence)
    assert error.tolist() == [-0.5, 1.0, -0.5, 0.0]


@pytest.mark.parametrize("values", [np.ones(1000), np.array([1.0, np.nan] * 10000), np.ones((2, 9000))])
def test_a_short_or_garbled_sequence_fails(values):
    with pytest.raises(MashError):
        mash.slope(values)


def test_a_zero_spectrum_or_a_band_outside_fails():
    with pytest.raises(MashError):
        mash.slope(np.zeros(20000))
    with pytest.raises(MashError):
        mash.slope(np.random.default_rng(3).normal(size=20000), band=(0.1, 0.6))
    with pytest.raises(MashError):
        mash.phase_error(np.array([20, 21]), np.array([20 * M]))
    with pytest.raises(MashError):
        mash.third_order(float("nan"))


def test_prbs15_is_maximal_and_first_dithers_on_cycle_14():
    state, seen = mash.SEED, []
    for _ in range(32767):
        seen.append(state >> 14 & 1)
        state = mash._prbs(state)
        if state == mash.SEED:
            break
    assert len(seen) == 32767 and state == mash.SEED
    assert seen.index(1) == 14
