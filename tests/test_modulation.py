import numpy as np
import pytest

from model import mash
from model.mash import M
from tb import modulation
from tb.modulation import ModulationError

WORD = (31 << 24) + (1 << 23) + (1 << 15)
STEP = mash.spread_step(WORD, 157)


def record(capture, delay, cycles, searches, step=STEP):
    """A launched record as the logic would give it: the model's counts from capture + delay."""
    first = capture + delay - modulation.LATENCY
    phase = modulation.phases_after(capture, searches[:first + 1])[-1]
    sequence = mash.words(WORD, cycles, step, search=searches[first:first + cycles], phase=phase)
    return [31] * (capture + delay) + mash.counts(sequence).tolist()


def test_captures_are_the_acknowledge_toggles():
    assert modulation.captures([0, 0, 1, 1, 1, 0, 0]) == [2, 5]
    assert modulation.captures([1, 1, 1]) == []
    for garbled in ([0, 2, 0], [[0, 1]], [0, None]):
        with pytest.raises(ModulationError):
            modulation.captures(garbled)


def test_the_triangle_restarts_after_the_capture_or_holds_for_the_search():
    running = np.zeros(10, dtype=bool)
    assert modulation.phases_after(2, running) == [0, 1, 2, 3, 4, 5, 6]
    searching = np.array([0, 0, 1, 1, 1, 0, 0, 0], dtype=bool)
    assert modulation.phases_after(2, searching) == [2048, 2048, 2048, 2049, 2050]
    late = np.array([0, 0, 0, 0, 1, 0, 0], dtype=bool)
    assert modulation.phases_after(1, late) == [0, 1, 2, 2048, 2049]


def test_a_record_of_the_model_matches_at_its_own_delay():
    searches = np.zeros(3000, dtype=bool)
    searches[:900] = True
    launched = record(7, 4, 3000 - 11, searches)
    assert modulation.match(launched, WORD, STEP, True, searches, 7) == 4
    # one edge later the triangle's phase no longer fits the search levels
    assert modulation.match([31] + launched[:-1], WORD, STEP, True, searches, 7) is None


def test_one_wrong_count_or_a_wrong_setting_matches_nowhere():
    searches = np.zeros(2000, dtype=bool)
    launched = record(3, 4, 2000 - 7, searches)
    wrong = list(launched)
    wrong[1500] += 1
    assert modulation.match(wrong, WORD, STEP, True, searches, 3) is None
    assert modulation.match(launched, WORD, STEP, False, searches, 3) is None
    assert modulation.match(launched, WORD, STEP + 1, True, searches, 3) is None
    assert modulation.match(launched, WORD, None, True, searches, 3) is None
    expected, _ = modulation.replay(WORD, STEP, True, searches, 3, 4, 2000 - 7)
    assert modulation.first_difference(wrong, expected, 7) == (1500, launched[1500] + 1,
                                                                launched[1500])
    assert modulation.first_difference(launched, expected, 7) is None


def test_without_spread_the_word_is_constant():
    searches = np.ones(500, dtype=bool)
    launched = [31] * 9 + mash.counts(mash.words(WORD, 491)).tolist()
    assert modulation.match(launched, WORD, None, True, searches, 5) == 4
    assert modulation.match([31] + launched[:-1], WORD, None, True, searches, 5) == 5


def test_a_short_record_or_delay_fails():
    searches = np.zeros(100, dtype=bool)
    with pytest.raises(ModulationError):
        modulation.replay(WORD, STEP, True, searches, 5, 2, 10)
    with pytest.raises(ModulationError):
        modulation.replay(WORD, STEP, True, searches, 5, 4, 200)
    with pytest.raises(ModulationError):
        modulation.match([31] * 100, WORD, STEP, True, searches, 5, end=150)
    with pytest.raises(mash.MashError):
        modulation.replay(33 * M, STEP, True, searches, 5, 4, 10)
