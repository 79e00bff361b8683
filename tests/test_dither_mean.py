import pytest

from model import mash
from tb import dither_mean

M = dither_mean.FRACTION


def prbs_ones(cycles):
    """Ones of the dither bit over the first cycles, from the modulator's seed."""
    state, ones = mash.SEED, 0
    for _ in range(cycles):
        ones += state >> 14 & 1
        state = mash._prbs(state)
    return ones


def test_integer_word_leaves_no_dither():
    assert dither_mean.dither_total(20 * M, 1000, 20 * 1000, [0, 0, 0, 0]) == 0


def test_half_word_without_dither_is_exact():
    # F = 2^23, so the first stage carries every other cycle
    assert dither_mean.dither_total(20 * M + M // 2, 1000, 20 * 1000 + 500, [0, 0, 0, 0]) == 0
    assert dither_mean.dither_total(20 * M + M // 2, 1001, 20 * 1001 + 500, [M // 2, 0, 0, 0]) == 0


def test_the_last_carries_count():
    # one more count than the carries explain, held in c2 last, is no offset
    assert dither_mean.dither_total(20 * M, 10, 201, [0, 1, 0, 0]) == 0
    assert dither_mean.dither_total(20 * M, 10, 201, [0, 0, 0, 0]) == M
    assert dither_mean.dither_total(20 * M, 10, 200, [0, 0, 0, 1]) == M


def test_one_lsb_in_two_cycles_is_half_an_lsb():
    assert dither_mean.mean_offset(20 * M, 4, 80, [2, 0, 0, 0]) == pytest.approx(2 ** -25)
    assert dither_mean.mean_offset(20 * M, 4, 80, [4, 0, 0, 0]) == pytest.approx(2 ** -24)


def test_rtl_dither_adds_exactly_its_prbs_ones(tmp_path):
    word = (31 << 24) + (1 << 23) + (1 << 15)
    offset = dither_mean.run(tmp_path, word, cycles=4096)
    assert offset * M * 4096 == prbs_ones(4096)


@pytest.mark.parametrize("text", [
    "sum 5\nstate 1 0 0 0\n",                   # no end
    "sum 5\ndone\n",                            # no state
    "sum 5\nstate 1 0 0\ndone\n",               # state short
    "sum 5\nstate 1 0 2 0\ndone\n",             # a carry of 2
    f"sum 5\nstate {1 << 24} 0 0 0\ndone\n",    # acc1 past 24 bits
    "sum 5\nsum 6\nstate 1 0 0 0\ndone\n",      # twice
    "sum x\nstate 1 0 0 0\ndone\n",
    "sum 5\nstate 1 0 0 0\ndone\nsum 6\n",      # after the end
    "",
])
def test_garbled_output_fails(text):
    with pytest.raises(dither_mean.MeanError):
        dither_mean.parse(text)


def test_output_is_read():
    assert dither_mean.parse("sum 5\nstate 7 1 0 1\ndone\n") == (5, [7, 1, 0, 1])
