import numpy as np
import pytest

from benches import ring


VDD = 0.7
SimulationError = ring.ngspice.SimulationError


def waveforms(windows, frequencies, between=None, rate=400e9):
    """Sine clocks at one frequency a window, phase continuous, with constant supply currents."""
    time = np.arange(0.0, windows[-1][1] + 50e-12, 1 / rate)
    instant = np.full_like(time, between or frequencies[0])
    for (first, end), frequency in zip(windows, frequencies):
        if between:
            instant[(time >= first) & (time < end)] = frequency
        else:
            instant[time >= first] = frequency
    phase = np.concatenate(([0.0], np.cumsum(instant[:-1] / rate)))
    clock = VDD / 2 - VDD / 2 * np.cos(2 * np.pi * phase)
    return {"time": time, "v(clkout)": clock, "v(clkp)": clock, "v(clkn)": VDD - clock,
            "i(vring)": np.full_like(time, -1e-3), "i(vbuffer)": np.full_like(time, -2e-3)}


WINDOWS = [(1.0e-9, 2.0e-9), (2.5e-9, 3.5e-9), (4.0e-9, 5.0e-9)]


@pytest.mark.parametrize("frequencies", [[8e9, 5e9, 11e9], [11e9, 5e9, 8e9]])
def test_judge_gives_each_step_its_frequency(frequencies):
    data = waveforms(WINDOWS, frequencies)
    result = ring.judge(data, WINDOWS, VDD)
    assert result["frequency"] == pytest.approx(frequencies, rel=1e-4)
    assert result["ring_power"] == pytest.approx([0.7e-3] * 3, rel=1e-6)
    assert result["buffer_power"] == pytest.approx([1.4e-3] * 3, rel=1e-6)
    assert np.all(np.abs(result["skew"]) < 1e-13)


def test_judge_sees_a_late_complement_as_skew():
    data = waveforms(WINDOWS, [8e9, 8e9, 8e9])
    shift = 4
    data["v(clkn)"] = np.roll(data["v(clkn)"], shift)
    result = ring.judge(data, WINDOWS, VDD)
    assert result["skew"] == pytest.approx([10e-12] * 3, abs=0.2e-12)


def test_a_step_with_too_few_cycles_fails():
    data = waveforms(WINDOWS, [8e9, 3e9, 8e9])
    with pytest.raises(SimulationError, match="step 1"):
        ring.judge(data, WINDOWS, VDD)


def test_a_missing_step_fails():
    data = waveforms(WINDOWS, [8e9, 8e9, 8e9])
    quiet = (data["time"] > 2.4e-9) & (data["time"] < 3.6e-9)
    data["v(clkout)"][quiet] = 0.0
    with pytest.raises(SimulationError, match="step 1"):
        ring.judge(data, WINDOWS, VDD)


def test_a_ring_that_does_not_start_fails():
    data = waveforms(WINDOWS, [8e9, 8e9, 8e9])
    data["v(clkout)"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError, match="did not start"):
        ring.judge(data, WINDOWS, VDD)


def test_edges_before_a_window_are_not_counted():
    # the ring runs at 20 GHz outside the windows, so any edge counted there would show
    data = waveforms(WINDOWS, [6e9, 9e9, 7e9], between=20e9)
    result = ring.judge(data, WINDOWS, VDD)
    assert result["frequency"] == pytest.approx([6e9, 9e9, 7e9], rel=1e-4)


# plan and schedule

def test_order_sweeps_up_and_down_in_turn():
    plan = ring.order([0, 1, 2], [0.1, 0.3])
    assert plan == [(0, 0.1), (0, 0.3), (1, 0.3), (1, 0.1), (2, 0.1), (2, 0.3)]


def test_schedule_is_contiguous_and_longer_for_slow_bands():
    plan = [(0, 0.35), (15, 0.35), (15, 0.0)]
    steps = ring.schedule(plan, VDD)
    assert steps[0][0] == ring.START
    for before, after in zip(steps, steps[1:]):
        assert after[0] == before[2]
    lengths = [end - first for _, first, end in steps]
    assert lengths[1] > 3 * lengths[0]
    assert lengths[2] > lengths[1]
    for (band, vctrl), (begin, first, end) in zip(plan, steps):
        period = ring.planned_period(band, vctrl)
        assert first - begin == pytest.approx(max(ring.SETTLE * period, ring.SETTLE_TIME))
        assert end - first == pytest.approx(ring.CYCLES * period)


def test_sources_change_at_each_step_start():
    plan = [(0, 0.2), (0, 0.5), (5, 0.5)]
    steps = ring.schedule(plan, VDD)
    text = ring.sources(plan, steps, VDD)
    vctrl = [float(x) for x in text["vctrl"][4:-1].split()]
    assert vctrl[:2] == [0.0, 0.2]
    assert vctrl[2] == pytest.approx(steps[1][0]) and vctrl[3] == 0.2
    assert vctrl[5] == 0.5
    b0 = [float(x) for x in text["b0"][4:-1].split()]
    assert b0[1] == 0.0 and b0[-1] == VDD and b0[-2] == pytest.approx(steps[2][0] + ring.EDGE)
    b1 = [float(x) for x in text["b1"][4:-1].split()]
    assert b1 == [0.0, 0.0]


# curves

def test_curves_fill_band_rows_and_voltage_columns(monkeypatch):
    seen = {}

    def simulate(where, plan, name):
        seen["plan"] = plan
        frequency = [1e9 * (20 - band) + 1e8 * vctrl for band, vctrl in plan]
        return dict(frequency=np.array(frequency), cpu=1.0, points=10)

    monkeypatch.setattr(ring, "simulate", simulate)
    voltages = [0.0, 0.35, 0.7]
    table = ring.curves(None, voltages)
    assert table.shape == (16, 3)
    assert table[0] == pytest.approx([20e9, 20.035e9, 20.07e9])
    assert table[15, 2] == pytest.approx(5.07e9)
    assert len(seen["plan"]) == 48


@pytest.mark.parametrize("voltages", [[], [0.1, 0.1]])
def test_curves_refuse_empty_or_repeated_points(voltages):
    with pytest.raises(SimulationError):
        ring.curves(None, voltages)


def test_single_band_deck_holds_its_band_and_vctrl(tmp_path):
    where = ring.ngspice.Corner(name="tt", process="tt", vdd=VDD, temp=25.0,
                                header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                                folder=tmp_path, seed=None)
    text = ring.deck(where, 5, [0.35], 1e-9, 1e-9)
    assert "xring vctrl b0 b1 b2 b3 ring_out vdd 0 ring" in text
    assert "vcontrol control 0 pwl(0 0.35)" in text
    assert "vband0 band0 0 pwl(0 0.7)" in text
    assert "vband1 band1 0 pwl(0 0)" in text
    assert "vband2 band2 0 pwl(0 0.7)" in text
    assert "xprescaler clkp clkn mc" in text


@pytest.mark.parametrize("bands", [[], [3, 3], [16], [-1]])
def test_curves_refuse_a_garbled_band_list(bands):
    from benches import ring
    with pytest.raises(ring.ngspice.SimulationError, match="bands"):
        ring.curves(None, [0.2, 0.35], bands=bands)
