import pytest

from model.search import choose_band
from tb.test_logic import search_outcomes

TARGET = 8e9        # N = 32
COUNT = TARGET / 128


class Bands:
    """Band frequencies as counts over 128 reference cycles, the same at every vctrl."""

    vdd = 0.7
    hold_voltage = 0.35

    def __init__(self, counts):
        self.counts = counts

    def frequency(self, band, vctrl):
        return self.counts[band] * COUNT


def falling(**given):
    counts = [170.0 - 10 * band for band in range(16)]
    for band, count in given.items():
        counts[int(band[1:])] = count
    return Bands(counts)


def test_clear_case_agrees_with_choose_band():
    bands = falling(b2=128.6, b3=118.2, b4=109.0)
    assert search_outcomes(bands, 32) == {2}
    assert choose_band([count * COUNT for count in bands.counts], TARGET) == 2


def test_near_tie_allows_both_bands():
    # band 3 reads 133 or 134 and band 4 reads 122 or 123
    bands = falling(b3=133.7, b4=122.5, b5=112.0)
    assert search_outcomes(bands, 32) == {3, 4}


@pytest.mark.parametrize("band0, band1, expected", [(129.2, 117.0, {0}), (140.5, 127.4, {1})])
def test_every_bit_rejected_sets_band_0_against_band_1(band0, band1, expected):
    counts = [band0, band1] + [100.0 - band for band in range(14)]
    assert search_outcomes(Bands(counts), 32) == expected


def test_band_15_kept_has_no_fifth_count():
    assert search_outcomes(Bands([300.0 - band for band in range(16)]), 32) == {15}
