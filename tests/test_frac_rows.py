import json
import math

import numpy as np
import pytest

from tests.cases import loop_blocks
from model.edge import Loop
from tb import frac_rows
from tb.frac_rows import CountedLoop, RowError

PERIOD = 4e-9
NOMINAL = frac_rows.NOMINAL
CASES = frac_rows.pathlib.Path(__file__).parent / "cases"


def triangle_phases(depth, cycles_per_period, periods=2, sign=-1, noise=0.0, seed=1):
    """Output phases at reference edges for a triangle spread of depth below (or above) NOMINAL."""
    count = int(periods * cycles_per_period)
    middle = (np.arange(count) + 0.5) / cycles_per_period % 1.0
    shape = 1 - np.abs(2 * middle - 1)          # 0 at the ends, 1 in the middle
    frequency = NOMINAL * (1 + sign * depth * shape)
    frequency *= 1 + noise * np.random.default_rng(seed).standard_normal(count)
    return np.concatenate([[0.0], np.cumsum(frequency * PERIOD)])


# averages

def test_averages_give_a_steady_frequency_back():
    phases = np.arange(129) * NOMINAL * PERIOD
    found = frac_rows.averages(phases)
    assert len(found) == 2
    assert found == pytest.approx(NOMINAL, rel=1e-12)


def test_averages_leave_out_a_short_remainder():
    phases = np.arange(64 * 3 + 10) * 31.5
    assert len(frac_rows.averages(phases)) == 3


@pytest.mark.parametrize("phases", [[0.0, 1.0], np.arange(100)[::-1], [0.0] * 70,
                                    list(np.arange(69.0)) + [math.nan], ["a"] * 70, None])
def test_averages_refuse_short_falling_or_garbled_phases(phases):
    with pytest.raises(RowError):
        frac_rows.averages(phases)


# depth and rate

@pytest.mark.parametrize("depth", [4800e-6, 2400e-6])
def test_depth_of_a_known_triangle_comes_back(depth):
    found = frac_rows.depth_ppm(frac_rows.averages(triangle_phases(depth, 8192)), NOMINAL, 128)
    # averaging 64 of 4096 cycles on a slope takes at most 64 / 4096 off each end together
    assert 1e6 * depth * (1 - 64 / 4096) <= found <= 1e6 * depth * 1.0001


def test_an_up_spread_is_not_a_down_spread():
    frequencies = frac_rows.averages(triangle_phases(4800e-6, 8192, sign=+1))
    with pytest.raises(RowError, match="not a down-spread"):
        frac_rows.depth_ppm(frequencies, NOMINAL, 128)


def test_depth_needs_a_whole_period_and_a_nominal():
    frequencies = frac_rows.averages(triangle_phases(4800e-6, 8192, periods=0.9))
    with pytest.raises(RowError, match="spread period"):
        frac_rows.depth_ppm(frequencies, NOMINAL, 128)
    whole = frac_rows.averages(triangle_phases(4800e-6, 8192))
    for nominal in (0.0, math.nan, None):
        with pytest.raises(RowError):
            frac_rows.depth_ppm(whole, nominal, 128)


@pytest.mark.parametrize("cycles, kilohertz", [(8192, 30.5176), (4096, 61.0352)])
def test_rate_of_a_known_triangle_comes_back(cycles, kilohertz):
    frequencies = frac_rows.averages(triangle_phases(4800e-6, cycles, periods=16384 / cycles))
    assert frac_rows.rate_khz(frequencies) == pytest.approx(kilohertz, rel=2e-3)


def test_rate_holds_with_noise_on_the_points():
    # 64 cycles of 30 ppm noise each leaves about 4 ppm on a point, near the top of a real run
    frequencies = frac_rows.averages(triangle_phases(4800e-6, 8192, noise=30e-6))
    assert frac_rows.rate_khz(frequencies) == pytest.approx(30.5176, rel=2e-3)


def test_rate_needs_a_whole_period():
    frequencies = frac_rows.averages(triangle_phases(4800e-6, 8192, periods=0.9))
    with pytest.raises(RowError, match="no whole spread period"):
        frac_rows.rate_khz(frequencies)
    with pytest.raises(RowError, match="does not move"):
        frac_rows.rate_khz(np.full(256, NOMINAL))


# events

QUIET = dict(lol=0, mon_flag=0)


def test_a_quiet_window_counts_nothing():
    events = [(1e-6, "lock", 1), (2e-6, "seq_state", 3), (80e-6, "lol", 1)]
    assert frac_rows.event_count(events, 5e-6, 70e-6, QUIET, 0x01) == 0


@pytest.mark.parametrize("events, counted", [
    ([(10e-6, "lol", 1)], 1),
    ([(10e-6, "mon_flag", 1), (11e-6, "mon_flag", 0), (30e-6, "mon_flag", 1)], 2),
    ([(10e-6, "lock", 0), (10e-6, "lol", 1)], 2),
    ([(4e-6, "lol", 1)], 0),
])
def test_flags_in_the_window_count(events, counted):
    assert frac_rows.event_count(events, 5e-6, 70e-6, QUIET, 0x00) == counted


@pytest.mark.parametrize("pins, status, counted", [
    (dict(lol=1, mon_flag=0), 0x00, 1), (QUIET, 0x02, 1), (QUIET, 0x0A, 2), (QUIET, 0x04, 0),
    (dict(lol=1, mon_flag=1), 0x0B, 4),
])
def test_pins_already_high_and_sticky_bits_count(pins, status, counted):
    assert frac_rows.event_count([], 5e-6, 70e-6, pins, status) == counted


@pytest.mark.parametrize("events, pins, status, start, end", [
    ([], QUIET, 256, 0.0, 1.0), ([], QUIET, None, 0.0, 1.0), ([], QUIET, True, 0.0, 1.0),
    ([], dict(lol=None, mon_flag=0), 0, 0.0, 1.0), ([], dict(lol=0), 0, 0.0, 1.0),
    ([(0.5, "lol")], QUIET, 0, 0.0, 1.0), ([(0.6, "lol", 1), (0.5, "lol", 0)], QUIET, 0, 0.0, 1.0),
    ([(0.5, "lol", None)], QUIET, 0, 0.0, 1.0), ([], QUIET, 0, 1.0, 1.0), ([], QUIET, 0, None, 1.0),
])
def test_garbled_event_input_fails(events, pins, status, start, end):
    with pytest.raises(RowError):
        frac_rows.event_count(events, start, end, pins, status)


# running count of the model

def test_counted_loop_gives_the_output_phase_across_crossings():
    blocks = loop_blocks.make()
    loop = CountedLoop(blocks, 32, 1, 7, 0.35, first_reference=PERIOD)
    loop.set_open(True)
    frequency = loop.frequency()
    loop.run(until=100 * PERIOD)
    assert loop.total() == pytest.approx(frequency * 100 * PERIOD, rel=1e-6)

    # a count cut short by a smaller n fires at once, and the output phase goes on
    loop.run(until=loop.time + 2e-9)
    before = loop.total()
    loop.set_n(8)
    assert loop.total() == pytest.approx(before, abs=1e-9)
    loop.run(until=200 * PERIOD)
    assert loop.total() == pytest.approx(frequency * 200 * PERIOD, rel=1e-6)


def test_counted_loop_runs_as_the_plain_model():
    blocks = loop_blocks.make()
    plain = Loop(blocks, 32, 1, 7, 0.30, first_reference=PERIOD)
    counted = CountedLoop(blocks, 32, 1, 7, 0.30, first_reference=PERIOD)
    assert counted.run(until=2e-6) == plain.run(until=2e-6)
    assert counted.vctrl == plain.vctrl


# blocks and the row figures

def test_blocks_for_a_cold_start(tmp_path):
    assert frac_rows.check_blocks(CASES / "blocks_tt.json").bands == tuple(range(16))
    preset = json.loads((CASES / "blocks_tt.json").read_text())
    preset["bands"] = list(range(16))
    (tmp_path / "preset.json").write_text(json.dumps(preset))
    for path in (tmp_path / "preset.json", tmp_path / "missing.json", CASES / "blocks_truncated.json"):
        with pytest.raises(RowError):
            frac_rows.check_blocks(path)


def test_blocks_without_a_fractional_code_fail(tmp_path):
    blocks = json.loads((CASES / "blocks_tt.json").read_text())
    row = blocks["pump"]["codes"].index(5)
    for side in ("up", "dn"):
        del blocks["pump"][side][row]
    del blocks["pump"]["codes"][row]
    del blocks["detector"]["offset"]["5"]
    (tmp_path / "blocks.json").write_text(json.dumps(blocks))
    with pytest.raises(RowError, match=r"codes \[5\]"):
        frac_rows.check_blocks(tmp_path / "blocks.json")


def run_result(**changes):
    phases = triangle_phases(4790e-6, 8192).tolist()
    result = dict(released=16e-9, lock=4.716e-6, band=3, error_bit=False, phases=phases,
                  modulated=len(phases), signals=[(1e-6, "lock", 1)], start=5e-6, end=70e-6,
                  pins=dict(QUIET), status=0x01, length=20e-6)
    result.update(changes)
    return result


def test_row_figures_from_a_run():
    figures, notes, problems = frac_rows.spread_figures(run_result())
    assert not problems
    assert figures["frac_cold_lock_us"] == pytest.approx(4.700)
    assert 4700 < figures["ssc_depth_ppm"] < 4791
    assert figures["ssc_rate_khz"] == pytest.approx(30.5176, rel=2e-3)
    assert figures["ssc_events"] == 0


def test_a_run_that_never_locks_fails_with_its_whole_length():
    figures, notes, problems = frac_rows.spread_figures(run_result(lock=None, phases=[]))
    assert figures == dict(frac_cold_lock_us=pytest.approx(20.0))
    assert any("never locked" in problem for problem in problems)


def test_a_refused_setting_is_a_problem():
    _, _, problems = frac_rows.spread_figures(run_result(error_bit=True))
    assert any("refused" in problem for problem in problems)


@pytest.mark.parametrize("modulated", [0, 16384])
def test_a_spread_run_without_the_stretch_and_sampler_is_a_problem(modulated):
    figures, _, problems = frac_rows.spread_figures(run_result(modulated=modulated))
    assert any("stretch or the sampler was off at" in problem for problem in problems)
    assert f"off at {16385 - modulated} of 16385" in " ".join(problems)


@pytest.mark.parametrize("modulated", [-1, 16386, 2.5, None, True, "16385"])
def test_a_garbled_modulated_count_is_a_problem(modulated):
    _, _, problems = frac_rows.spread_figures(run_result(modulated=modulated))
    assert any("modulated edge count" in problem for problem in problems)


def test_a_result_without_the_modulated_count_fails(tmp_path):
    from tb.rows import read_result
    result = run_result()
    del result["modulated"]
    path = tmp_path / "spread.json"
    path.write_text(json.dumps(dict(result, cpu=1.0, simulated=70e-6)))
    with pytest.raises(RowError, match="modulated"):
        read_result(path, frac_rows.RESULT_KEYS)
