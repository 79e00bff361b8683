import json
import math
import pathlib

import numpy as np
import pytest

from tests.cases import loop_blocks
from model.edge import phase_step
from tb import rows
from tb.rows import RowError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9


# window counts

@pytest.mark.parametrize("low, high, count", [(0x00, 4, 1024), (0x07, 4, 1031),
                                              (0xFD, 3, 1021), (0xFF, 7, 2047), (0, 0, 0)])
def test_window_count_joins_the_two_bytes(low, high, count):
    assert rows.window_count(low, high) == count


@pytest.mark.parametrize("low, high", [(256, 4), (-1, 4), (0, 8), (0, 0x84), (None, 4),
                                       (0, "4"), (1.5, 4), (True, 4)])
def test_a_garbled_byte_fails(low, high):
    with pytest.raises(RowError):
        rows.window_count(low, high)


def test_window_ends_follow_the_entry_to_locked():
    ends = rows.window_ends(2e-6, 3)
    assert ends == pytest.approx([2e-6 + 4.096e-6, 2e-6 + 8.192e-6, 2e-6 + 12.288e-6])
    assert rows.window_ends(2e-6, 0) == []
    for locked, windows in ((float("nan"), 3), (None, 3), (2e-6, -1), (2e-6, 2.5)):
        with pytest.raises(RowError):
            rows.window_ends(locked, windows)


@pytest.mark.parametrize("count, off", [(1024, False), (1026, False), (1022, False),
                                        (1027, True), (1021, True), (2047, True)])
def test_a_count_off_by_three_is_flagged(count, off):
    assert rows.flagged(count) is off


def test_false_flags_add_counts_and_rises():
    assert rows.false_flags([1024, 1025, 1023], []) == 0
    assert rows.false_flags([1024, 1027, 1021], [5e-6]) == 3


def test_monitor_figures_count_quiet_windows():
    monitor = dict(counts=[1024, 1023, 1029, 1024], quiet=[True, True, True, False],
                   flags=[9.1e-6])
    assert rows.monitor_figures(monitor) == dict(windows=3, false_flags=2)


@pytest.mark.parametrize("monitor", [
    dict(counts=[], quiet=[], flags=[]),
    dict(counts=[1024, 1024], quiet=[True], flags=[]),
    dict(counts=[1024, 2048], quiet=[True, True], flags=[]),
    dict(counts=[1024, "1024"], quiet=[True, True], flags=[]),
])
def test_an_unjudged_or_garbled_monitor_run_fails(monitor):
    with pytest.raises(RowError):
        rows.monitor_figures(monitor)


# events

EVENTS = [(0.0, "seq_state", 0), (0.77e-6, "seq_state", 1), (3.65e-6, "seq_state", 2),
          (3.65e-6, "band", 4), (4.7e-6, "lock", 1), (4.7e-6, "seq_state", 3),
          (9.0e-6, "mon_flag", 1), (13.1e-6, "mon_flag", 0), (17.2e-6, "mon_flag", 1)]


def test_event_times_pick_name_value_and_span():
    assert rows.event_times(EVENTS, "mon_flag", 1) == [9.0e-6, 17.2e-6]
    assert rows.event_times(EVENTS, "mon_flag", 1, after=10e-6) == [17.2e-6]
    assert rows.event_times(EVENTS, "mon_flag", 1, before=17.2e-6) == [9.0e-6]
    assert rows.event_times(EVENTS, "mon_flag", 0) == [13.1e-6]
    assert rows.first_event(EVENTS, "seq_state", 2) == 3.65e-6
    assert rows.first_event(EVENTS, "lol", 1) is None


def test_left_state_sees_only_other_states_inside_the_span():
    assert rows.left_state(EVENTS, 3, 4.7e-6, 20e-6) == []
    events = EVENTS + [(21e-6, "seq_state", 0)]
    assert rows.left_state(events, 3, 4.7e-6, 25e-6) == [21e-6]
    assert rows.left_state(events, 3, 4.7e-6, 21e-6) == []


@pytest.mark.parametrize("events", [
    [(1e-6, "lock")],
    [("soon", "lock", 1)],
    [(float("nan"), "lock", 1)],
    [(1e-6, 7, 1)],
    [(2e-6, "lock", 1), (1e-6, "lock", 0)],
])
def test_garbled_events_fail(events):
    with pytest.raises(RowError):
        rows.event_times(events, "lock", 1)


def test_delay_is_the_run_length_when_the_event_never_came():
    assert rows.delay(1e-6, 4.5e-6, 20e-6) == pytest.approx(3.5e-6)
    assert rows.delay(1e-6, None, 20e-6) == 20e-6
    with pytest.raises(RowError):
        rows.delay(5e-6, 4e-6, 20e-6)


# worst cases, in both orders

def test_worst_picks_the_largest_in_either_order():
    assert rows.worst({20: 4.1e-6, 26: 4.9e-6, 32: 4.5e-6}) == (26, 4.9e-6)
    assert rows.worst({32: 4.5e-6, 26: 4.9e-6, 20: 4.1e-6}) == (26, 4.9e-6)
    with pytest.raises(RowError):
        rows.worst({})
    with pytest.raises(RowError):
        rows.worst({20: float("nan")})


def test_cold_figure_in_microseconds_with_its_n():
    colds = {20: dict(cold_lock=4.1e-6), 26: dict(cold_lock=20e-6), 32: dict(cold_lock=4.5e-6)}
    assert rows.cold_figure(colds) == (26, pytest.approx(20.0))
    colds = {32: dict(cold_lock=4.5e-6), 20: dict(cold_lock=4.9e-6)}
    assert rows.cold_figure(colds) == (20, pytest.approx(4.9))
    with pytest.raises(RowError):
        rows.cold_figure({})
    with pytest.raises((RowError, KeyError)):
        rows.cold_figure({20: dict(lock=None)})


def test_flag_figure_takes_the_slower_sign_in_either_order():
    plus = dict(error=0.005, flag_delay=6.5e-6)
    minus = dict(error=-0.005, flag_delay=5.7e-6)
    error, value, case = rows.flag_figure([plus, minus])
    assert (error, value, case) == (0.005, pytest.approx(6.5), plus)
    minus["flag_delay"] = 7.0e-6
    error, value, case = rows.flag_figure([plus, minus])
    assert (error, value, case) == (-0.005, pytest.approx(7.0), minus)
    with pytest.raises(RowError):
        rows.flag_figure([])
    with pytest.raises(RowError):
        rows.flag_figure([dict(error=0.005, note="not injected")])


def test_flag_figure_refuses_a_flag_in_the_injection_window():
    start = 10e-6
    late = dict(error=0.005, window_start=start, flag=start + 2 * 1024 * 4e-9 + 8e-9,
                flag_delay=6.5e-6)
    early = dict(error=-0.005, window_start=start, flag=start + 1024 * 4e-9 + 8e-9,
                 flag_delay=2.4e-6)
    assert rows.flag_figure([late])[1] == pytest.approx(6.5)
    with pytest.raises(RowError, match="own window"):
        rows.flag_figure([late, early])
    with pytest.raises(RowError, match="own window"):
        rows.flag_figure([early, late])


# injection phase

@pytest.mark.parametrize("error, leads, phase", [
    (0.005, True, 435),     # rest of window 589 cycles: 2.9 counts gained, floor 2
    (0.005, False, 635),    # the lagging edge adds one count, so 389 cycles
    (-0.005, False, 435),
    (-0.005, True, 635),
    (0.01, True, 735),      # twice the error, half the rest
])
def test_injection_phase_leaves_the_window_unflagged(error, leads, phase):
    found = rows.injection_phase(error, leads)
    assert found == phase
    rest = rows.WINDOW - found
    share = 0.0 if leads else 0.999
    assert abs(math.floor(share + error * rest)) < rows.FLAG_COUNTS
    # and it is within a dozen cycles of the latest such phase
    assert abs(math.floor(share + error * (rest + 12))) >= rows.FLAG_COUNTS


@pytest.mark.parametrize("error", [0.0, float("nan"), "0.005", 1])
def test_a_garbled_error_has_no_phase(error):
    with pytest.raises(RowError):
        rows.injection_phase(error, True)


def test_an_error_that_flags_any_window_has_no_phase():
    with pytest.raises(RowError):
        rows.injection_phase(0.5, True)


def test_fb_leads_by_the_sign_of_the_phase_error():
    references = PERIOD * np.arange(1, 9)
    assert rows.fb_leads(references, references - 1e-12) is True
    assert rows.fb_leads(references, references + 1e-12) is False
    with pytest.raises(RowError):
        rows.fb_leads(references, [])


# step overlay

def test_overlay_gives_the_largest_difference_in_either_order():
    times = PERIOD * np.arange(20)
    whole = np.full(20, 1e-12)
    whole[0] = -200e-12
    model = whole.copy()
    model[3] += 12e-12
    model[11] -= 30e-12
    found = rows.overlay((times, model), (times, whole), -200e-12)
    assert found["difference"] == pytest.approx(30e-12)
    assert found["share"] == pytest.approx(0.15)
    assert found["at"] == pytest.approx(11 * PERIOD)
    assert found["compared"] == 20
    found = rows.overlay((times, whole), (times, model), -200e-12)
    assert found["difference"] == pytest.approx(30e-12)
    model[3] += 40e-12
    found = rows.overlay((times, model), (times, whole), -200e-12)
    assert found["difference"] == pytest.approx(52e-12)
    assert found["at"] == pytest.approx(3 * PERIOD)


def test_overlay_pairs_edges_from_each_first_edge():
    times = PERIOD * np.arange(20)
    errors = np.linspace(-200e-12, 0, 20)
    found = rows.overlay((times + 7e-9, errors), (times + 2e-9, errors), -200e-12)
    assert found["difference"] == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("model", [
    (PERIOD * np.arange(5), np.zeros(5)),                       # too few edges to compare
    (PERIOD * np.arange(20), np.zeros(19)),                     # lengths differ
    (PERIOD * np.arange(20), np.full(20, float("nan"))),
])
def test_an_overlay_of_a_garbled_response_fails(model):
    whole = (PERIOD * np.arange(20), np.zeros(20))
    with pytest.raises(RowError):
        rows.overlay(model, whole, -200e-12)


# band 1 of the made-up corner reaches 8 GHz here
LOCK = 0.35 - 0.05e9 / loop_blocks.KVCO


@pytest.mark.parametrize("step", [-205e-12, 150e-12])
def test_stepped_loop_matches_phase_step(step):
    blocks = loop_blocks.make()
    expected = phase_step(blocks, 32, 1, loop_blocks.TABLE_CODE, LOCK, step, 6)
    loop = rows.stepped_loop(blocks, 32, 1, loop_blocks.TABLE_CODE, LOCK, step)
    assert loop.time == 0.0
    edges = loop.run(PERIOD - step + (6 - 0.5) * PERIOD)
    references = [at for at, kind in edges if kind == "ref"]
    feedbacks = [at for at, kind in edges if kind == "fb"]
    times, errors = rows.measure.phase_errors(references, feedbacks)
    assert errors[0] == pytest.approx(step, abs=1e-15)
    assert times == pytest.approx(expected[0], abs=1e-15)
    assert errors == pytest.approx(expected[1], abs=1e-15)


def test_a_step_of_half_a_period_fails():
    with pytest.raises(RowError):
        rows.stepped_loop(loop_blocks.make(), 32, 1, loop_blocks.TABLE_CODE, LOCK, 2.1e-9)


# results

def test_read_result_needs_every_key(tmp_path):
    path = tmp_path / "cold_n20.json"
    path.write_text(json.dumps(dict(cold_lock=4.2e-6, band=9, cpu=3.0)))
    assert rows.read_result(path, ["cold_lock", "band"])["band"] == 9
    with pytest.raises(RowError):
        rows.read_result(path, ["cold_lock", "lock"])


@pytest.mark.parametrize("name", ["rows_truncated.json", "rows_list.json", "rows_absent.json"])
def test_a_missing_or_garbled_result_fails(name):
    with pytest.raises(RowError):
        rows.read_result(CASES / name, ["cold_lock"])


def test_divider_setting():
    assert rows.divider_setting(20) == (6, 2)
    assert rows.divider_setting(26) == (8, 2)
    assert rows.divider_setting(30) == (10, 0)
    for n in (19, 33, 26.0):
        with pytest.raises(RowError):
            rows.divider_setting(n)
