import numpy as np
import pytest

from benches import blocks, ngspice
from benches.ngspice import SimulationError

VDD = 0.7
PS = 1e-12
NS = 1e-9


def wave(pulses, stop, edge=10 * PS):
    """Corner points of pulses given by their half-swing (rise, fall) crossings."""
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    points.append((stop, 0.0))
    return points


def sample(waves, stop):
    grid = np.unique(np.concatenate([[t for t, _ in points] for points in waves.values()]))
    grid = grid[grid <= stop]
    data = {"time": grid}
    for name, points in waves.items():
        times, values = zip(*points)
        data[name] = np.interp(grid, times, values)
    return data


# reset delay

def reset_case(reset=90 * PS, up_set=50 * PS, dn_set=50 * PS, clear_pulse=False, swap=False):
    """Inputs as the bench drives them, and outputs with a known reset delay."""
    stop = blocks.RESET_STOP
    ref, fb = [(blocks.PUMP_SETTLE, blocks.PUMP_SETTLE + NS)], [(blocks.PUMP_SETTLE, blocks.PUMP_SETTLE + NS)]
    up, dn = [], []
    for later, lead in blocks.RESET_EVENTS + [blocks.AFTER_CLEAR]:
        ref_edge = later - max(lead, 0.0)
        fb_edge = later - max(-lead, 0.0)
        ref.append((ref_edge, ref_edge + NS))
        fb.append((fb_edge, fb_edge + NS))
        end = later + reset
        up.append((ref_edge + up_set, end))
        dn.append((fb_edge + dn_set, end - 8 * PS))
    for rise in blocks.CLEAR_EDGES_REF:
        ref.append((rise, rise + NS))
    for rise in blocks.CLEAR_EDGES_FB:
        fb.append((rise, rise + NS))
    if clear_pulse:
        up.append((blocks.CLEAR_RISE + 1.1 * NS, blocks.CLEAR_RISE + 1.2 * NS))
    if swap:
        up, dn = dn, up
    waves = {"v(ref)": wave(sorted(ref), stop, 50 * PS), "v(fb)": wave(sorted(fb), stop, 50 * PS),
             "v(up)": wave(sorted(up), stop), "v(dn)": wave(sorted(dn), stop)}
    # states set 20 ps after the inputs and clear 40 ps before the outputs
    waves["v(xpfd.up_state)"] = wave([(a - 20 * PS, b - 40 * PS) for a, b in sorted(up)], stop)
    waves["v(xpfd.dn_state)"] = wave([(a - 20 * PS, b - 40 * PS) for a, b in sorted(dn)], stop)
    return sample(waves, stop)


def test_reset_delay_from_the_later_edge():
    found = blocks.judge_reset(reset_case(reset=90 * PS), VDD)
    assert found["clear_ok"]
    for event in found["events"]:
        assert event["reset"] == pytest.approx(90 * PS, abs=0.1 * PS)
        # both states set, 50 - 20 ps after the later edge, to both cleared, 90 - 40 ps after it
        assert event["state_reset"] == pytest.approx(20 * PS, abs=0.1 * PS)
    lead, lag, aligned = found["events"]
    assert lead["up_width"] == pytest.approx(140 * PS, abs=0.1 * PS)
    assert lead["dn_width"] == pytest.approx(40 * PS - 8 * PS, abs=0.1 * PS)
    assert lag["dn_width"] == pytest.approx(140 * PS - 8 * PS, abs=0.1 * PS)
    assert aligned["overlap"] == pytest.approx(32 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("reset", [60 * PS, 120 * PS])
def test_reset_delay_follows_the_outputs(reset):
    found = blocks.judge_reset(reset_case(reset=reset, up_set=20 * PS, dn_set=20 * PS), VDD)
    assert max(event["reset"] for event in found["events"]) == pytest.approx(reset, abs=0.1 * PS)


def test_swapped_up_and_dn_fail():
    with pytest.raises(SimulationError):
        blocks.judge_reset(reset_case(swap=True), VDD)


def test_a_pulse_while_clear_is_high_is_caught():
    found = blocks.judge_reset(reset_case(clear_pulse=True), VDD)
    assert not found["clear_ok"]


def test_reset_needs_every_vector():
    data = reset_case()
    del data["v(dn)"]
    with pytest.raises(SimulationError):
        blocks.judge_reset(data, VDD)


def test_reset_needs_a_pulse_at_every_event():
    data = reset_case()
    data["v(up)"] = np.where(data["time"] > blocks.RESET_EVENTS[-1][0] - NS, 0.0, data["v(up)"])
    with pytest.raises(SimulationError):
        blocks.judge_reset(data, VDD)


# pump currents

def pump_case(codes, sweep, unit=8e-6, slope=1e-5):
    data = {"sweep": np.asarray(sweep)}
    for code in codes:
        # current into out: negative for UP, positive for DN
        data[f"i(vm_up{code})"] = -(code * unit + slope * (0.5 - data["sweep"]))
        data[f"i(vm_dn{code})"] = code * 1.1 * unit + slope * data["sweep"]
    return data


def test_pump_currents_at_each_code_and_voltage():
    sweep = np.arange(0.2, 0.501, 0.01)
    found = blocks.judge_pumps(pump_case([1, 2, 15], sweep), [1, 2, 15], [0.2, 0.35])
    assert found["up"][15][0.2] == pytest.approx(120e-6 + 3e-6)
    assert found["up"][1][0.35] == pytest.approx(8e-6 + 1.5e-6)
    assert found["dn"][2][0.35] == pytest.approx(17.6e-6 + 3.5e-6)
    assert found["dn"][15][0.2] == pytest.approx(132e-6 + 2e-6)


def test_pump_current_of_the_wrong_sign_fails():
    sweep = np.arange(0.2, 0.501, 0.01)
    data = pump_case([1, 2], sweep)
    data["i(vm_up2)"] = -data["i(vm_up2)"]
    with pytest.raises(SimulationError):
        blocks.judge_pumps(data, [1, 2], [0.3])


def test_pump_codes_out_of_order_fail():
    sweep = np.arange(0.2, 0.501, 0.01)
    data = pump_case([1, 2], sweep)
    data["i(vm_dn1)"], data["i(vm_dn2)"] = data["i(vm_dn2)"], data["i(vm_dn1)"]
    with pytest.raises(SimulationError):
        blocks.judge_pumps(data, [1, 2], [0.3])


def test_pump_voltage_outside_the_sweep_fails():
    sweep = np.arange(0.2, 0.501, 0.01)
    with pytest.raises(SimulationError):
        blocks.judge_pumps(pump_case([1], sweep), [1], [0.6])


def test_pump_missing_code_fails():
    sweep = np.arange(0.2, 0.501, 0.01)
    with pytest.raises(SimulationError):
        blocks.judge_pumps(pump_case([1], sweep), [1, 2], [0.3])


def test_pump_samples_come_before_each_step():
    points, samples = blocks.pump_steps([0.2, 0.3, 0.4])
    assert len(samples) == 3
    assert samples[0] < blocks.PUMP_SETTLE_START
    times, values = zip(*points)
    assert np.interp(samples, times, values) == pytest.approx([0.2, 0.3, 0.4])
    assert np.all(np.diff(times) >= 0)


def settled_bank(tau):
    points, samples = blocks.pump_steps([0.2, 0.3])
    time = np.linspace(0, samples[-1] + 1 * NS, 20001)
    after = np.clip(time - blocks.PUMP_SETTLE_START, 0, None)
    current = -8e-6 - 1e-6 * (time > blocks.PUMP_SETTLE_START) * (1 - np.exp(-after / tau))
    return {"time": time, "i(vm_up1)": current}, samples


def test_pump_samples_of_a_settled_step():
    data, samples = settled_bank(1 * NS)
    table = blocks.sample_steps(data, samples, ["i(vm_up1)"])
    assert table["i(vm_up1)"] == pytest.approx([-8e-6, -9e-6], rel=1e-4)


def test_pump_step_still_moving_fails():
    data, samples = settled_bank(10 * NS)
    with pytest.raises(SimulationError):
        blocks.sample_steps(data, samples, ["i(vm_up1)"])


def test_pump_run_without_a_current_fails():
    data, samples = settled_bank(1 * NS)
    with pytest.raises(SimulationError):
        blocks.sample_steps(data, samples, ["i(vm_dn1)"])


# hold

def test_settling_of_an_exponential():
    tau = 100 * NS
    time = np.linspace(0, 2000 * NS, 20001)
    value = 0.35 * (1 - np.exp(-time / tau))
    # |0.35 exp(-t / tau)| = 5 mV at t = tau ln(70)
    assert blocks.settling(time, value, 0.35, 5e-3, 0.0) == pytest.approx(tau * np.log(70), rel=1e-3)
    falling = 0.35 + 0.35 * np.exp(-time / (2 * tau))
    assert blocks.settling(time, falling, 0.35, 5e-3, 0.0) == pytest.approx(2 * tau * np.log(70), rel=1e-3)


def test_settling_that_never_ends_fails():
    time = np.linspace(0, 100 * NS, 101)
    with pytest.raises(SimulationError):
        blocks.settling(time, 0.3 + 0 * time, 0.35, 5e-3, 0.0)


def test_thevenin_of_a_line():
    sweep = np.linspace(0.33, 0.37, 9)
    voltage, resistance = blocks.thevenin(sweep, (0.351 - sweep) / 1100)
    assert voltage == pytest.approx(0.351)
    assert resistance == pytest.approx(1100)


def test_thevenin_of_the_wrong_sign_fails():
    sweep = np.linspace(0.33, 0.37, 9)
    with pytest.raises(SimulationError):
        blocks.thevenin(sweep, (sweep - 0.351) / 1100)


# divider

def divider_case(delays=(10 * PS, 20 * PS, 30 * PS), n=32, period=125 * PS, edges=4):
    start = 5 * NS
    ck = [(start + k * period, start + (k + 0.5) * period) for k in range(edges * n + 4)]
    fires = [start + (1 + k * n) * period for k in range(edges)]
    crossed = [t + delays[0] for t in fires]
    clocked = [t + delays[1] for t in crossed]
    fed = [t + delays[2] for t in clocked]
    stop = start + (edges * n + 5) * period
    waves = {
        "v(ck)": wave(ck, stop),
        "v(pre_p)": wave([(t, t + 200 * PS) for t in crossed], stop),
        "v(pre_ck)": wave([(t, t + 200 * PS) for t in clocked], stop),
        "v(fb)": wave([(t, t + 2 * NS) for t in fed], stop),
    }
    data = sample(waves, stop)
    data["v(pre_n)"] = VDD - data["v(pre_p)"]
    return data, start


def test_divider_delay_by_stage():
    data, start = divider_case()
    found = blocks.judge_divider(data, VDD, start, 125 * PS)
    assert found["delay"] == pytest.approx(60 * PS, abs=0.1 * PS)
    assert found["prescaler"] == pytest.approx(10 * PS, abs=0.1 * PS)
    assert found["converter"] == pytest.approx(20 * PS, abs=0.1 * PS)
    assert found["counters"] == pytest.approx(30 * PS, abs=0.1 * PS)
    assert found["rise"] == pytest.approx(8 * PS, abs=0.1 * PS)
    assert found["edges"] == 4


def test_rise_time_of_a_ramp():
    time = np.array([0.0, 1e-9, 1.05e-9, 2e-9])
    value = np.array([0.0, 0.0, 0.7, 0.7])
    assert blocks.rise_time(time, value, 0.0, 0.7, 1.025e-9) == pytest.approx(40e-12)


def test_rise_time_without_an_end_fails():
    time = np.array([0.0, 1e-9, 1.05e-9])
    value = np.array([0.0, 0.0, 0.5])
    with pytest.raises(SimulationError):
        blocks.rise_time(time, value, 0.0, 0.7, 1.04e-9)


def test_divider_at_another_ratio():
    data, start = divider_case(n=24, period=1 / (24 * 250e6))
    found = blocks.judge_divider(data, VDD, start, 1 / (24 * 250e6), 24)
    assert found["delay"] == pytest.approx(60 * PS, abs=0.1 * PS)
    with pytest.raises(SimulationError):
        blocks.judge_divider(data, VDD, start, 1 / (24 * 250e6))


def test_divider_with_the_wrong_ratio_fails():
    data, start = divider_case(n=31)
    with pytest.raises(SimulationError):
        blocks.judge_divider(data, VDD, start, 125 * PS)


def test_divider_missing_vector_fails():
    data, start = divider_case()
    del data["v(pre_ck)"]
    with pytest.raises(SimulationError):
        blocks.judge_divider(data, VDD, start, 125 * PS)


# bias

def bias_case(tau=1 * NS, iref=8e-6, stop=40 * NS):
    time = np.linspace(0, stop, 4001)
    return {"time": time, "i(vm_iref)": iref * (1 - np.exp(-time / tau)),
            "v(vbn)": 0.3 * (1 - np.exp(-time / tau))}


def test_bias_point_and_start():
    found = blocks.judge_bias(bias_case(), 40 * NS)
    assert found["iref"] == pytest.approx(8e-6, rel=1e-6)
    assert found["vbn"] == pytest.approx(0.3, rel=1e-6)
    assert found["start"] == pytest.approx(NS * np.log(50), rel=1e-2)


def test_bias_still_moving_fails():
    with pytest.raises(SimulationError):
        blocks.judge_bias(bias_case(tau=10 * NS), 40 * NS)


def test_bias_that_never_starts_fails():
    data = bias_case()
    data["i(vm_iref)"] = 0 * data["time"]
    with pytest.raises(SimulationError):
        blocks.judge_bias(data, 40 * NS)


def test_bias_run_cut_short_fails():
    with pytest.raises(SimulationError):
        blocks.judge_bias(bias_case(stop=20 * NS), 40 * NS)
