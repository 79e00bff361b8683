import pytest

from tb import frac_sequence

FRACTION = frac_sequence.FRACTION


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return frac_sequence.build(tmp_path_factory.mktemp("frac_sequence"))


# the RTL in Icarus

def test_divider_sequence_from_the_rtl(tmp_path):
    joined, chosen = frac_sequence.sequence(tmp_path)
    assert len(joined) == 32
    assert min(joined) == 16 and max(joined) == 35
    assert {n // 3 for n in joined} == set(range(5, 12))
    assert all(a != b for a, b in zip(joined, joined[1:]))
    assert [name for name, _, _ in chosen] == [name for name, _, _, _ in frac_sequence.SEGMENTS]


def test_whole_word_gives_its_integer_every_cycle(image):
    assert frac_sequence.run(image, 20 * FRACTION, cycles=64) == [20] * 64


def test_half_fraction_averages_to_its_word(image):
    values = frac_sequence.run(image, 20 * FRACTION + FRACTION // 2, cycles=4096, dither=False)
    assert values[0] == 20
    assert sum(values) / len(values) == pytest.approx(20.5, abs=2e-3)
    assert min(values) >= 17 and max(values) <= 24


def test_spread_bottom_of_n20():
    # step = 20 * 2^24 * 157 >> 27 = 392, and 4096 steps below 20
    assert frac_sequence.spread_bottom(20, 157) == 20 * FRACTION - 4096 * 392
    assert 19.90 < frac_sequence.spread_bottom(20, 163) / FRACTION < 19.901


# reading the testbench's output

def test_output_is_read_in_order():
    assert frac_sequence.parse("N 19\nN 23\ndone\n", 2) == [19, 23]


@pytest.mark.parametrize("text", [
    "N 19\nN 23\n",             # no end
    "N 19\nN x\ndone\n",        # unknown value
    "N 19\nN 23 24\ndone\n",    # unparsed line
    "N 19\ndone\n",             # one value short
    "N 19\nN 23\ndone\nN 20\n",  # after the end
    "",
])
def test_garbled_output_fails(text):
    with pytest.raises(frac_sequence.SequenceError):
        frac_sequence.parse(text, 2)


# picking the windows

def test_window_is_the_first_without_repeats_that_holds():
    values = [20, 16, 16, 21, 19, 22, 16, 23]
    assert frac_sequence.window(values, 3, lambda window: 16 in window) == 2
    assert frac_sequence.window(values, 3, lambda window: 16 in window, before=16) == 4


def test_window_that_cannot_fit_gives_none():
    assert frac_sequence.window([20, 20, 20], 2, lambda window: 20 in window) is None


def test_pick_joins_windows_where_n_changes():
    segments = [("low", 1, 2, lambda window: 16 in window), ("high", 2, 2, lambda window: 35 in window)]
    joined, chosen = frac_sequence.pick([[19, 16, 20], [16, 35, 33, 35]], segments)
    assert joined == [19, 16, 35, 33]
    assert chosen == [("low", 1, 0), ("high", 2, 1)]


def test_pick_with_no_fit_fails():
    segments = [("low", 1, 2, lambda window: 16 in window)]
    with pytest.raises(frac_sequence.SequenceError):
        frac_sequence.pick([[16, 16, 16]], segments)


# the properties the bench needs

GOOD = [19, 23, 16, 23, 19, 20, 21, 17, 23, 18, 21, 19, 20, 21, 19, 20,
        19, 22, 18, 21, 25, 27, 24, 26, 33, 32, 31, 33, 31, 34, 29, 35]


def test_good_sequence_passes():
    assert frac_sequence.check(GOOD) == GOOD


@pytest.mark.parametrize("sequence", [
    GOOD[:-1],                                  # 31 cycles
    [17 if n == 16 else n for n in GOOD],       # never 16
    [34 if n == 35 else n for n in GOOD],       # never 35
    GOOD[:20] + [27, 28, 27, 28] + GOOD[24:],   # no P = 8
    GOOD[:5] + [19] + GOOD[6:],                 # 19 twice in a row
])
def test_sequence_missing_a_property_fails(sequence):
    with pytest.raises(frac_sequence.SequenceError):
        frac_sequence.check(sequence)
