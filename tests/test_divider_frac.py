import numpy as np
import pytest

from benches import divider, ngspice
from model import measure

VDD = 0.7
PERIOD = 100e-12
START = 6e-9
RETIMED = 30e-12
LAUNCH = 80e-12

INTEGER = [20, 20, 21]
SEQUENCE = [19, 23, 16, 23, 19, 35, 33, 30]


def high_cycles(n):
    # fb stays high for the first prescaler cycle, which is 4 input cycles when S is 1 or 2
    return 4 if n % 3 else 3


def waveforms(pins, counts=None, marks=None, launch=LAUNCH):
    """Input, fb, mark and pins for fb periods of counts input cycles, pins launched on fb's fall.

    One more period of 20 follows so that the last one has its end.
    """
    counts = list(pins if counts is None else counts) + [20]
    pins = list(pins) + [20]
    marks = list(marks or [0] * len(pins)) + [0]
    time = np.arange(0.0, START + (sum(counts) + 30) * PERIOD, 1e-12) + 0.5e-12
    phase = np.mod(time, PERIOD)
    source = np.where(phase < PERIOD / 2, VDD, 0.0)
    rises = START + RETIMED + PERIOD * np.concatenate(([0], np.cumsum(counts)))
    falls = rises[:-1] + PERIOD * np.array([high_cycles(n) for n in pins])
    fb = np.zeros_like(time)
    for rise, fall in zip(rises[:-1], falls):
        fb[(time >= rise) & (time < fall)] = VDD
    fb[time >= rises[-1]] = VDD

    # pins of period k come from the fall of period k - 1
    changes = np.concatenate(([0.0], falls[:-1] + launch))
    index = np.searchsorted(changes, time, side="right") - 1
    data = {"time": time, "v(source)": source, "v(fb)": fb,
            f"v({divider.MARK}_level)": VDD * np.array(marks, dtype=float)[index]}
    words = np.array([divider.word(n) for n in pins], dtype=float)
    for bit, pin in enumerate(divider.PINS):
        data[f"v({pin})"] = VDD * words[index, bit]
    return data


def run(pins, counts=None, marks=None, expected=SEQUENCE):
    marks = marks or [0] * len(INTEGER) + [1] * len(SEQUENCE)
    found = divider.judged(waveforms(pins, counts, marks), VDD)
    return found, divider.periods_wrong(found, expected)


def test_sequence_divides_right():
    found, (wrong, ratios) = run(INTEGER + SEQUENCE)
    assert wrong == 0
    assert ratios == SEQUENCE
    assert found[:3] == [(20, 20, False), (20, 20, False), (21, 21, False)]
    kept = divider.integer_ratios(found, 2)
    assert kept[20] == [20, 20] and kept[21] == [21] and kept[22] == []


@pytest.mark.parametrize("index, change", [(0, 1), (2, -1), (7, 4)])
def test_one_period_off_by_a_cycle_is_counted(index, change):
    counts = INTEGER + SEQUENCE
    counts[len(INTEGER) + index] += change
    _, (wrong, ratios) = run(INTEGER + SEQUENCE, counts)
    assert wrong == 1
    assert ratios[index] == SEQUENCE[index] + change


def test_integer_periods_stay_out_of_the_count():
    counts = [21] + INTEGER[1:] + SEQUENCE
    _, (wrong, _) = run(INTEGER + SEQUENCE, counts)
    assert wrong == 0


def test_falling_edges_would_give_other_counts():
    # the high time follows S, so fb's falls are spaced otherwise than its rises
    data = waveforms(INTEGER + SEQUENCE, marks=[0] * 3 + [1] * 8)
    data["v(fb)"] = VDD - data["v(fb)"]
    wrong, _ = divider.periods_wrong(divider.judged(data, VDD), SEQUENCE)
    assert wrong > 0


def test_pins_other_than_the_sequence_are_wrong():
    expected = SEQUENCE[:4] + [20] + SEQUENCE[5:]
    _, (wrong, _) = run(INTEGER + SEQUENCE, expected=expected)
    assert wrong == 1


def test_periods_that_never_came_are_wrong():
    data = waveforms(INTEGER + SEQUENCE, marks=[0] * 3 + [1] * 8)
    end = START + RETIMED + PERIOD * (sum(INTEGER + SEQUENCE[:3]) + 5)
    short = {name: values[data["time"] < end] for name, values in data.items()}
    found = divider.judged(short, VDD)
    assert divider.periods_wrong(found, SEQUENCE)[0] == len(SEQUENCE) - 3


def test_a_run_with_no_period_of_the_sequence_gives_its_length():
    _, (wrong, ratios) = run(INTEGER + SEQUENCE, marks=[0] * 11)
    assert wrong == len(SEQUENCE) and ratios == []


def test_a_marked_period_past_the_sequence_is_wrong():
    _, (wrong, _) = run(INTEGER + SEQUENCE, expected=SEQUENCE[:-1])
    assert wrong == 1


def test_launch_delay_is_measured_from_fb_falling():
    delays = divider.launch_delays(waveforms(INTEGER + SEQUENCE), VDD)
    assert len(delays) > 10
    assert np.all(np.abs(delays - LAUNCH) < 1.5e-12)
    late = divider.launch_delays(waveforms(INTEGER + SEQUENCE, launch=2 * LAUNCH), VDD)
    assert np.all(np.abs(late - 2 * LAUNCH) < 1.5e-12)


def test_missing_vector_fails():
    data = waveforms(INTEGER + SEQUENCE)
    del data[f"v({divider.MARK}_level)"]
    with pytest.raises(ngspice.SimulationError):
        divider.judged(data, VDD)


@pytest.mark.parametrize("garble", ["nan", "reversed"])
def test_garbled_waveform_fails(garble):
    data = waveforms(INTEGER + SEQUENCE)
    if garble == "nan":
        data["v(fb)"][1000] = np.nan
    else:
        data["time"] = data["time"][::-1].copy()
    with pytest.raises(measure.MeasureError):
        divider.judged(data, VDD)


def test_no_sequence_to_judge_fails():
    with pytest.raises(ngspice.SimulationError):
        divider.periods_wrong([(20, 20, True)], [])


def test_state_file_marks_the_sequence(tmp_path):
    name = divider.state_file(tmp_path, "case", [20, 16, 35], [0, 1, 1])
    lines = (tmp_path / name).read_text().splitlines()[1:]
    assert lines[0] == "0 0s 1s 1s 0s 0s 1s 0s 0 -> 1"
    assert lines[2] == "1 1s 0s 1s 0s 1s 0s 1s 0 -> 2"
    assert lines[5] == "2 1s 1s 0s 1s 0s 1s 1s 1 -> 2"
