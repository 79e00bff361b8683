import math

import pytest

from model.search import SearchError, choose_band, counts

# 10.0 GHz at band 0 down by 0.4 GHz a band, to 4.0 GHz at band 15
LADDER = [10.0e9 - 0.4e9 * band for band in range(16)]


@pytest.mark.parametrize("target, band", [
    (8.0e9, 5),     # exactly band 5
    (7.9e9, 5),     # 0.1 GHz from band 5, 0.3 GHz from band 6
    (7.7e9, 6),     # 0.3 GHz from band 5, 0.1 GHz from band 6
    (5.05e9, 12),   # bits 8 and 4 kept, then band 12 is nearer than band 13
    (6.15e9, 10),   # 0.05 GHz from band 10, 0.35 GHz from band 9
])
def test_ladder_targets(target, band):
    assert choose_band(LADDER, target) == band


def test_tie_keeps_the_counted_band():
    assert choose_band(LADDER, 7.8e9) == 5


def test_every_bit_rejected_compares_band_0_with_band_1():
    # band 0 faster and nearer than band 1
    assert choose_band(LADDER, 9.9e9) == 0
    # band 0 slower than the target is still kept over band 1
    assert choose_band(LADDER, 12e9) == 0
    # band 1 nearer than band 0
    assert choose_band(LADDER, 9.65e9) == 1


def test_band_0_kept_at_ss_n_32():
    # band 0 near 7.6 GHz, so every trial is rejected for 8 GHz
    slow = [7.6e9 * 0.96 ** band for band in range(16)]
    assert choose_band(slow, 8.0e9) == 0


def test_saturates_at_band_15():
    assert choose_band(LADDER, 4.0e9) == 15
    assert choose_band(LADDER, 1.0e9) == 15


def test_uneven_steps_pick_by_distance_not_index():
    frequencies = [10e9 - 0.2e9 * band for band in range(16)]
    frequencies[6] = 8.6e9   # big step after band 5 (9.0 GHz)
    frequencies[7:] = [frequencies[6] - 0.2e9 * k for k in range(1, 10)]
    # counts 132 and 126, then 129 and 123
    assert choose_band(frequencies, 8.7e9) == 6
    assert choose_band(frequencies, 8.9e9) == 5


def test_near_tie_follows_the_counts():
    # band 5 counts 128.86 and reads 128, band 6 counts 127.43 and reads 127, so band 5
    # stays, although band 6 is nearer in frequency (0.04 GHz against 0.06 GHz)
    frequencies = [10e9 - 0.2e9 * band for band in range(16)]
    frequencies[6] = 8.9e9
    frequencies[7:] = [frequencies[6] - 0.2e9 * k for k in range(1, 10)]
    assert choose_band(frequencies, 8.94e9) == 5
    # the tt case of the logic bench: 133.7 against 122.5 counts at N = 32
    ladder = [9.5e9, 9.1e9, 8.7e9, 133.7 / 128 * 8e9, 122.5 / 128 * 8e9] + \
        [7.5e9 - 0.3e9 * k for k in range(11)]
    assert choose_band(ladder, 8e9) == 3


@pytest.mark.parametrize("frequencies, target", [
    (LADDER[:15], 8e9),
    (LADDER + [3e9], 8e9),
    (LADDER[:3] + [math.nan] + LADDER[4:], 8e9),
    (LADDER[:3] + [-1e9] + LADDER[4:], 8e9),
    (LADDER, math.nan),
    (LADDER, 0.0),
    (LADDER[:3] + ["fast"] + LADDER[4:], 8e9),
])
def test_garbled_input_fails(frequencies, target):
    with pytest.raises(SearchError):
        choose_band(frequencies, target)


def test_counts():
    assert counts(250e6) == 128
    assert counts(250e6 * 0.995) == 127
    assert counts(8e9 / 32) == 128
    assert counts(7.9e9 / 32) == 126
    assert counts(300e6, reference=300e6, cycles=1024) == 1024
    with pytest.raises(SearchError):
        counts(math.nan)
