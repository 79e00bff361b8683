import math

import numpy as np
import pytest

from tests.cases import loop_blocks
from model import edge, linear, measure
from model.blocks import BlocksError
from model.edge import Loop, ModelError, Segment

PERIOD = 4e-9
R, C1, C2 = 4.5e3, 30e-12, 1.2e-12
LOCK = 0.35 - 0.05e9 / loop_blocks.KVCO     # band 1 at 8 GHz


def no_offset():
    blocks = loop_blocks.make()
    blocks["detector"]["offset"] = {str(code): 0.0 for code in range(1, 16)}
    return blocks


def integrate(zero, control, current, time, hold=None, steps=4000):
    """The filter by fourth-order Runge-Kutta, for checking the closed form."""
    def slope(state):
        zero, control = state
        through = (control - zero) / R
        into = current(control) if callable(current) else current
        if hold is not None:
            into = (hold[1] - control) / hold[0]
        return np.array([through / C1, (into - through) / C2])
    state = np.array([zero, control], dtype=float)
    dt = time / steps
    for _ in range(steps):
        k1 = slope(state)
        k2 = slope(state + dt / 2 * k1)
        k3 = slope(state + dt / 2 * k2)
        k4 = slope(state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return state


# oscillator and divider

@pytest.mark.parametrize("band, vctrl", [(1, LOCK), (6, 0.4321), (15, 0.05)])
def test_constant_vctrl_gives_the_curve_frequency(band, vctrl):
    frequency = loop_blocks.centre(band) + loop_blocks.KVCO * (vctrl - 0.35)
    # with no reference the first feedback edge would leave DN on, so the detector is held
    loop = Loop(loop_blocks.make(), 32, band, 7, vctrl)
    loop.set_detector_reset(True)
    edges = loop.run(100e-9)
    times = np.array([time for time, kind in edges])
    assert {kind for _, kind in edges} == {"fb"}
    assert times[0] == pytest.approx(32 / frequency + 100e-12, abs=1e-16)
    assert np.diff(times) == pytest.approx(32 / frequency, abs=1e-16)
    assert loop.frequency() == pytest.approx(frequency, rel=1e-12)


def test_curve_is_clamped_outside_its_voltages():
    loop = Loop(loop_blocks.make(), 20, 4, 7, 0.9)
    assert loop.frequency() == pytest.approx(loop_blocks.centre(4) + loop_blocks.KVCO * 0.35)


def test_initial_count_moves_the_first_feedback_edge():
    loop = Loop(loop_blocks.make(), 32, 1, 7, LOCK, cycles=8.0)
    assert loop.next_edge() == pytest.approx((24 / 8e9 + 100e-12, "fb"), abs=1e-16)


def test_new_n_and_band_take_effect():
    loop = Loop(loop_blocks.make(), 32, 1, 7, LOCK)
    loop.set_detector_reset(True)
    first = loop.next_edge()[0]
    loop.set_n(20)
    second = loop.next_edge()[0]
    assert second - first == pytest.approx(20 / 8e9, abs=1e-16)
    loop.set_band(5)
    third = loop.next_edge()[0]
    # the count runs on at 8 GHz for the divider delay before the band changes
    counted = 8e9 * 100e-12
    slower = loop_blocks.centre(5) - 0.05e9
    assert third - second == pytest.approx(100e-12 + (20 - counted) / slower, abs=1e-16)


def test_each_count_takes_the_n_set_before_its_reload():
    loop = Loop(loop_blocks.make(), 32, 1, 7, LOCK)
    loop.set_detector_reset(True)
    first = loop.next_edge()[0]
    sequence = [16, 35, 20, 28, 17, 33, 31]
    edges = []
    for n in sequence:
        # each fb edge comes after its count's reload, so the n set here is the next count's
        loop.set_next_n(n)
        edges.append(loop.next_edge()[0])
    assert edges[0] - first == pytest.approx(32 / 8e9, abs=1e-16)
    assert np.diff(edges) == pytest.approx(np.array(sequence[:-1]) / 8e9, abs=1e-16)
    assert loop.n == 31


def test_a_next_n_below_the_count_waits_for_the_reload():
    loop = Loop(loop_blocks.make(), 32, 1, 7, LOCK, cycles=25.0)
    loop.set_detector_reset(True)
    loop.set_next_n(20)
    assert loop.next_edge()[0] == pytest.approx(7 / 8e9 + 100e-12, abs=1e-16)
    second = loop.next_edge()[0]
    third = loop.next_edge()[0]
    assert third - second == pytest.approx(20 / 8e9, abs=1e-16)


def test_set_n_drops_a_pending_next_n():
    loop = Loop(loop_blocks.make(), 32, 1, 7, LOCK)
    loop.set_detector_reset(True)
    first = loop.next_edge()[0]
    loop.set_next_n(16)
    loop.set_n(24)
    second = loop.next_edge()[0]
    third = loop.next_edge()[0]
    assert third - second == pytest.approx(24 / 8e9, abs=1e-16)
    assert second - first == pytest.approx(24 / 8e9, abs=1e-16)


@pytest.mark.parametrize("garbled", [0, 2.5, "20", None])
def test_a_garbled_next_n_fails(garbled):
    loop = Loop(loop_blocks.make(), 32, 1, 7, LOCK)
    with pytest.raises(ModelError):
        loop.set_next_n(garbled)


# filter

def test_filter_under_constant_current_against_integration():
    segment = Segment(R, C1, C2, 0.30, 0.34, 56e-6)
    for elapsed in (0.2e-9, 3e-9, 40e-9):
        control, zero = segment.voltages(elapsed)
        assert [zero, control] == pytest.approx(integrate(0.30, 0.34, 56e-6, elapsed), abs=1e-9)
        # charge grows at the pump current
        assert C1 * zero + C2 * control == pytest.approx(
            C1 * 0.30 + C2 * 0.34 + 56e-6 * elapsed, rel=1e-12)
    control, zero = segment.voltages(1e-6)
    assert control - zero == pytest.approx(56e-6 * R * C1 / (C1 + C2), rel=1e-9)


def test_filter_with_no_current_settles_at_the_shared_charge():
    segment = Segment(R, C1, C2, 0.30, 0.40, 0.0)
    control, zero = segment.voltages(np.array([0.0, 1e-6]))
    assert control[0] == pytest.approx(0.40) and zero[0] == pytest.approx(0.30)
    shared = (C1 * 0.30 + C2 * 0.40) / (C1 + C2)
    assert control[1] == pytest.approx(shared, rel=1e-12)
    assert zero[1] == pytest.approx(shared, rel=1e-12)


def test_filter_in_hold_against_integration():
    hold = (10e3, 0.35)
    segment = Segment(R, C1, C2, 0.20, 0.50, 0.0, hold)
    for elapsed in (1e-9, 30e-9, 300e-9):
        control, zero = segment.voltages(elapsed)
        assert [zero, control] == pytest.approx(
            integrate(0.20, 0.50, 0.0, elapsed, hold), abs=1e-9)


@pytest.mark.parametrize("hold", [None, (10e3, 0.35)])
def test_filter_one_time_an_array_and_vctrl_alone_agree(hold):
    segment = Segment(R, C1, C2, 0.20, 0.50, 56e-6 if hold is None else 0.0, hold)
    times = np.array([0.0, 0.7e-9, 13e-9, 2e-7])
    control, zero = segment.voltages(times)
    assert np.array_equal(segment.control(times), control)
    for at, value, other in zip(times, control, zero):
        assert segment.voltages(float(at)) == (pytest.approx(value, rel=1e-14),
                                               pytest.approx(other, rel=1e-14))
    # vctrl moves at all, so an array taken at one time only would be caught
    assert len(set(control)) == len(times)


def test_hold_pulls_vctrl_to_the_hold_voltage():
    loop = Loop(loop_blocks.make(), 32, 1, 7, 0.55, zero=0.50)
    loop.set_hold(True)
    for until in (50e-9, 1e-6):
        loop.run(until)
        zero, control = integrate(0.50, 0.55, 0.0, until, (10e3, 0.35))
        assert loop.control == pytest.approx(control, abs=1e-9)
        assert loop.zero == pytest.approx(zero, abs=1e-9)
    assert abs(loop.control - 0.35) < 0.015
    assert loop.down and loop.pulses == []


# detector

def edges_at(blocks, feedback, reference):
    """A locked loop whose first feedback and reference edges come at the given times."""
    counted = 32 - 8e9 * (feedback - 100e-12)
    return Loop(blocks, 32, 1, 7, LOCK, cycles=counted, first_reference=reference)


def test_lead_gives_a_down_pulse_as_wide_as_the_lead():
    loop = edges_at(no_offset(), 4e-9, 4.05e-9)
    assert loop.run(4.2e-9) == [(pytest.approx(4e-9, abs=1e-16), "fb"), (4.05e-9, "ref")]
    start, stop, sign = loop.pulses[0]
    assert sign == -1
    assert start == pytest.approx(4e-9, abs=1e-16)
    assert stop - start == pytest.approx(50e-12, abs=1e-16)
    assert loop.control < LOCK


def test_lag_gives_an_up_pulse_as_wide_as_the_lag():
    loop = edges_at(no_offset(), 4.03e-9, 4e-9)
    loop.run(4.2e-9)
    start, stop, sign = loop.pulses[0]
    assert sign == 1
    assert start == pytest.approx(4e-9, abs=1e-16)
    assert stop - start == pytest.approx(30e-12, abs=1e-16)
    assert loop.control > LOCK


def test_pulse_charge_is_the_table_current_at_its_start():
    loop = edges_at(no_offset(), 4.03e-9, 4e-9)
    loop.run(4.2e-9)
    charge = (C1 + C2) * (loop.control - LOCK) + C1 * (loop.zero - loop.control)
    up = 7 * 8e-6 * (1 - 0.1 * (LOCK - 0.35))
    assert charge == pytest.approx(up * 30e-12, rel=1e-9)


def test_both_on_clears_after_the_reset_delay():
    loop = edges_at(no_offset(), 4e-9, 4.05e-9)
    loop.run(4.05e-9 + 29e-12)
    assert loop.up and loop.down
    loop.run(4.05e-9 + 31e-12)
    assert not loop.up and not loop.down


def test_static_offset_widens_a_down_pulse():
    loop = edges_at(loop_blocks.make(), 4e-9, 4.05e-9)
    loop.run(4.2e-9)
    start, stop, sign = loop.pulses[0]
    assert sign == -1 and stop - start == pytest.approx(52e-12, abs=1e-16)


def test_feedback_lagging_by_the_offset_moves_no_charge():
    loop = edges_at(loop_blocks.make(), 4.002e-9, 4e-9)
    loop.run(4.2e-9)
    # the two detector edges meet to within rounding of the edge times
    assert all(stop - start < 1e-20 for start, stop, _ in loop.pulses)
    assert loop.control == pytest.approx(LOCK, abs=1e-12)


def test_detector_reset_holds_both_states_cleared():
    loop = edges_at(no_offset(), 4.03e-9, 4e-9)
    loop.set_detector_reset(True)
    loop.run(40e-9)
    assert loop.pulses == [] and loop.control == pytest.approx(LOCK, abs=1e-15)
    loop.set_detector_reset(False)
    loop.run(43e-9)
    assert len(loop.pulses) == 1 and loop.pulses[0][2] == 1


def test_loss_and_return_of_reference():
    loop = edges_at(no_offset(), 4e-9, 4e-9)
    loop.run(10e-9)
    loop.set_reference(False)
    edges = loop.run(30e-9)
    assert {kind for _, kind in edges} == {"fb"}
    loop.set_reference(True, phase=1e-9)
    edges = loop.run(40e-9)
    references = [time for time, kind in edges if kind == "ref"]
    assert references == pytest.approx([31e-9, 35e-9, 39e-9], abs=1e-18)


# driving

def test_a_run_in_pieces_matches_one_run():
    whole = edges_at(loop_blocks.make(), 4e-9, 4.1e-9)
    pieces = edges_at(loop_blocks.make(), 4e-9, 4.1e-9)
    expected = whole.run(200e-9)
    found = []
    for until in np.arange(7.3e-9, 200e-9, 3.3e-9).tolist() + [200e-9]:
        found += pieces.run(until)
    assert [kind for _, kind in found] == [kind for _, kind in expected]
    assert [time for time, _ in found] == pytest.approx([time for time, _ in expected], abs=1e-15)


def test_peek_leaves_the_model_alone():
    loop = edges_at(loop_blocks.make(), 4e-9, 4.1e-9)
    loop.run(20e-9)
    state = loop.state()
    ahead = loop.peek()
    assert loop.state() == state
    assert loop.next_edge() == ahead


def test_reference_lost_leaves_down_on_and_follows_the_table():
    blocks = no_offset()
    voltages = np.array(blocks["pump"]["voltages"])
    # down current falling toward nothing at 0 V, as a pump's does
    blocks["pump"]["dn"] = [(code * 8e-6 * (voltages + 1e-6) / 0.35).tolist()
                            for code in range(1, 16)]
    loop = edges_at(blocks, 4e-9, 4e-9)
    loop.run(10e-9)
    loop.set_reference(False)
    loop.run(14.5e-9)
    assert loop.down and not loop.up
    zero, control = loop.zero, loop.control
    loop.run(514.5e-9)
    expected = integrate(zero, control, lambda v: -7 * 8e-6 * (v + 1e-6) / 0.35, 500e-9)
    assert [loop.zero, loop.control] == pytest.approx(expected, rel=0.02)
    loop.run(2e-6)
    assert 0 < loop.control < 1e-3


# injections

def feedback_period(loop, until):
    times = [time for time, kind in loop.run(until) if kind == "fb"]
    return (times[-1] - times[1]) / (len(times) - 2)


@pytest.mark.parametrize("fraction", [0.01, -0.01])
def test_error_with_the_loop_open_moves_the_feedback_rate(fraction):
    plain = edges_at(loop_blocks.make(), 4e-9, 4e-9)
    plain.set_open(True)
    injected = edges_at(loop_blocks.make(), 4e-9, 4e-9)
    injected.set_open(True)
    injected.set_error(fraction)
    ratio = feedback_period(plain, 400e-9) / feedback_period(injected, 400e-9)
    assert ratio == pytest.approx(1 + fraction, abs=1e-4)
    assert injected.frequency() == pytest.approx((1 + fraction) * 8e9, rel=1e-9)
    assert injected.pulses == [] and injected.control == pytest.approx(LOCK, abs=1e-12)


def test_error_removed_restores_the_curve():
    loop = edges_at(loop_blocks.make(), 4e-9, 4e-9)
    loop.set_open(True)
    loop.set_error(0.02)
    loop.run(100e-9)
    loop.set_error(0.0)
    assert feedback_period(loop, 300e-9) == pytest.approx(32 / 8e9, rel=1e-6)


def test_open_loop_holds_vctrl_but_for_charge_sharing():
    loop = Loop(no_offset(), 32, 1, 7, 0.40, zero=0.30, first_reference=4e-9)
    loop.set_open(True)
    loop.set_hold(True)
    loop.run(300e-9)
    expected = Segment(R, C1, C2, 0.30, 0.40, 0.0).voltages(300e-9)
    assert loop.pulses == []
    assert (loop.control, loop.zero) == pytest.approx(expected, abs=1e-12)


def test_closing_the_loop_again_drives_the_pump():
    loop = edges_at(no_offset(), 4e-9, 4e-9)
    loop.set_open(True)
    loop.set_error(0.01)
    loop.run(200e-9)
    assert loop.pulses == []
    loop.set_open(False)
    loop.run(240e-9)
    # feedback now leads, so the pump pulls vctrl down
    assert loop.pulses and {sign for _, _, sign in loop.pulses} == {-1}
    assert loop.control < LOCK


@pytest.mark.parametrize("fraction", [math.nan, math.inf, -1.0, "0.01", None])
def test_garbled_error_fails(fraction):
    loop = edges_at(loop_blocks.make(), 4e-9, 4e-9)
    with pytest.raises(ModelError):
        loop.set_error(fraction)


# ring off its curve at the lock point

@pytest.mark.parametrize("frequency, share", [(8.004e9, 5e-4), (7.996e9, -5e-4), (8e9, 0.0)])
def test_lock_error_is_the_share_off_the_curve(frequency, share):
    assert edge.lock_error(loop_blocks.make(), 1, LOCK, frequency) == pytest.approx(share,
                                                                                    abs=1e-12)


@pytest.mark.parametrize("band, vctrl, frequency", [
    (1, math.nan, 8e9), (1, 0.8, 8e9), (1, LOCK, 0.0), (1, LOCK, math.inf), (1, "x", 8e9),
    (16, LOCK, 8e9)])
def test_lock_error_refuses_a_garbled_lock_point(band, vctrl, frequency):
    with pytest.raises(ModelError):
        edge.lock_error(loop_blocks.make(), band, vctrl, frequency)


def test_no_error_gives_the_plain_step():
    plain = edge.phase_step(loop_blocks.make(), 32, 1, 7, LOCK, -50e-12, 30)
    same = edge.phase_step(loop_blocks.make(), 32, 1, 7, LOCK, -50e-12, 30, error=0.0)
    assert np.array_equal(plain[1], same[1])


@pytest.mark.parametrize("share", [1e-3, -1e-3])
def test_error_adds_a_frequency_step_to_the_phase_step(share):
    plain = edge.phase_step(loop_blocks.make(), 32, 1, 7, LOCK, -50e-12, 30)[1]
    shifted = edge.phase_step(loop_blocks.make(), 32, 1, 7, LOCK, -50e-12, 30, error=share)[1]
    assert shifted[0] == pytest.approx(plain[0], abs=1e-16)
    # a ring that share fast brings fb share of a period earlier in the next cycle
    assert shifted[1] - plain[1] == pytest.approx(-share * PERIOD, rel=0.02)


def test_error_settles_the_loop_where_the_ring_meets_the_target():
    share = 1e-3
    counted = edge.start_count(loop_blocks.make(), 32, 1, 7, LOCK, -50e-12, error=share)
    loop = Loop(loop_blocks.make(), 32, 1, 7, LOCK, cycles=counted,
                first_reference=PERIOD + 50e-12, error=share)
    references = [time for time, kind in loop.run(3e-6) if kind == "ref"]
    assert len(references) > 700
    assert loop.control == pytest.approx(LOCK - share / (1 + share) * 8e9 / loop_blocks.KVCO,
                                         abs=2e-6)
    assert loop.frequency() == pytest.approx(8e9, rel=1e-6)


@pytest.mark.parametrize("share", [math.nan, -1.0, "0.001"])
def test_garbled_error_at_the_start_fails(share):
    with pytest.raises(ModelError):
        edge.phase_step(loop_blocks.make(), 32, 1, 7, LOCK, -50e-12, 10, error=share)


# loop

def test_small_step_settles_to_the_static_offset():
    references, errors = edge.phase_step(loop_blocks.make(), 32, 1, 7, LOCK, -20e-12, 400)
    assert errors[0] == pytest.approx(-20e-12, abs=1e-16)
    assert np.all(np.abs(errors[-10:] - 2e-12) < 0.01e-12)
    assert np.diff(references) == pytest.approx(PERIOD, abs=1e-18)


def test_new_code_settles_to_its_own_offset():
    blocks = loop_blocks.make()
    blocks["detector"]["offset"]["8"] = 5e-12
    loop = edges_at(blocks, 4.002e-9, 4e-9)
    loop.run(102e-9)
    loop.set_code(8)
    edges = loop.run(1602e-9)
    references = [time for time, kind in edges if kind == "ref"]
    feedback = [time for time, kind in edges if kind == "fb"]
    _, errors = measure.phase_errors(references, feedback)
    assert np.all(np.abs(errors[-10:] - 5e-12) < 0.01e-12)


def test_negative_offset_is_reached_too():
    blocks = loop_blocks.make()
    blocks["detector"]["offset"]["7"] = -3e-12
    references, errors = edge.phase_step(blocks, 20, 13, 7, 0.35, 20e-12, 400)
    assert np.all(np.abs(errors[-10:] + 3e-12) < 0.01e-12)


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_edge_and_linear_models_agree_on_a_small_step(step):
    # The detector's sample at an edge stands for the half period around it,
    # so the linear step is placed half a period before the first compared edge.
    references, errors = edge.phase_step(no_offset(), 32, 1, 7, LOCK, step, 200)
    loop = linear.Loop(32, loop_blocks.KVCO, 56e-6, R, C1, C2)
    expected = loop.step_response(references - references[0] + PERIOD / 2, step)
    assert np.max(np.abs(errors - expected)) < 0.05 * abs(step)


def test_large_step_keeps_the_right_sign_of_correction():
    # feedback leading, as in the loop bench's settling run
    references, errors = edge.phase_step(no_offset(), 32, 1, 7, LOCK, -205e-12, 20)
    assert references[0] == pytest.approx(PERIOD + 205e-12, abs=1e-18)
    assert errors[0] == pytest.approx(-205e-12, abs=1e-16)
    assert np.all(np.diff(errors[:5]) > 0)
    references, errors = edge.phase_step(no_offset(), 32, 1, 7, LOCK, 205e-12, 20)
    assert errors[0] == pytest.approx(205e-12, abs=1e-16)
    assert np.all(np.diff(errors[:5]) < 0)


def test_four_hundred_nanoseconds_at_n_32():
    references, errors = edge.phase_step(loop_blocks.make(), 32, 1, 7, LOCK, -205e-12, 100)
    assert len(references) == len(errors) == 100
    assert references[-1] - references[0] == pytest.approx(99 * PERIOD, abs=1e-15)


# garbled input

@pytest.mark.parametrize("path, value", [
    (("detector", "reset_delay"), None),
    (("divider_delay",), math.nan),
    (("hold",), None),
    (("filter", "r"), -4.5e3),
    (("curves",), [[8e9] * 14] * 16),
])
def test_garbled_blocks_fail(path, value):
    with pytest.raises(BlocksError):
        Loop(loop_blocks.changed(path, value), 32, 1, 7, LOCK)


@pytest.mark.parametrize("arguments", [
    dict(n=0), dict(n=32.5), dict(n=math.nan), dict(band=16), dict(band=-1),
    dict(code=0), dict(code=16), dict(cycles=32.0), dict(vctrl=math.nan),
])
def test_bad_settings_fail(arguments):
    values = dict(n=32, band=1, code=7, vctrl=LOCK)
    values.update(arguments)
    with pytest.raises(ModelError):
        Loop(loop_blocks.make(), **values)


def test_code_without_an_offset_fails():
    blocks = loop_blocks.make()
    del blocks["detector"]["offset"]["9"]
    loop = Loop(blocks, 32, 1, 7, LOCK)
    with pytest.raises(ModelError):
        loop.set_code(9)


def test_bad_step_fails():
    with pytest.raises(ModelError):
        edge.phase_step(loop_blocks.make(), 32, 1, 7, LOCK, 2.5e-9, 10)
    with pytest.raises(ModelError):
        edge.phase_step(loop_blocks.make(), 32, 1, 7, LOCK, math.nan, 10)


# loop preset: one band's curve and no hold

def preset(band=1, keep_hold=False):
    blocks = loop_blocks.make()
    blocks["bands"] = [band]
    blocks["curves"] = [blocks["curves"][band]]
    if not keep_hold:
        del blocks["hold"]
    return blocks


def test_a_preset_steps_as_the_whole_blocks_do():
    whole = edge.phase_step(loop_blocks.make(), 32, 1, 7, LOCK, -205e-12, 40)
    alone = edge.phase_step(preset(), 32, 1, 7, LOCK, -205e-12, 40)
    assert alone[1] == pytest.approx(whole[1], abs=1e-16)
    assert Loop(preset(6), 32, 6, 7, 0.4321).frequency() == pytest.approx(
        loop_blocks.centre(6) + loop_blocks.KVCO * (0.4321 - 0.35), rel=1e-12)


def test_a_band_outside_the_preset_fails():
    with pytest.raises(ModelError):
        Loop(preset(), 32, 2, 7, LOCK)
    with pytest.raises(ModelError):
        edge.phase_step(preset(), 32, 0, 7, LOCK, -205e-12, 10)
    loop = Loop(preset(), 32, 1, 7, LOCK)
    with pytest.raises(ModelError):
        loop.set_band(2)


def test_a_preset_without_the_hold_cannot_hold():
    loop = Loop(preset(), 32, 1, 7, LOCK)
    with pytest.raises(ModelError):
        loop.set_hold(True)
    assert Loop(preset(keep_hold=True), 32, 1, 7, LOCK).set_hold(True) is None


@pytest.mark.parametrize("bands, rows", [
    ([1, 2], 1), ([2, 1], 2), ([1, 1], 2), ([16], 1), ([-1], 1), ([], 0), ([1.5], 1),
    ("1", 1),
])
def test_garbled_preset_bands_fail(bands, rows):
    blocks = loop_blocks.make()
    blocks["bands"] = bands
    blocks["curves"] = blocks["curves"][:rows]
    with pytest.raises(BlocksError):
        Loop(blocks, 32, 1, 7, LOCK)


def test_a_preset_band_without_an_offset_fails():
    blocks = preset(3)
    blocks["table"][3] = 9
    del blocks["detector"]["offset"]["9"]
    with pytest.raises(BlocksError):
        Loop(blocks, 32, 3, 9, LOCK)
    # a band left out of the preset needs no offset
    blocks = preset(3)
    blocks["table"][5] = 9
    del blocks["detector"]["offset"]["9"]
    assert Loop(blocks, 32, 3, 7, LOCK).band == 3


# fractional sampler

def sampled_at(blocks, feedback, reference, duty=0.5):
    """edges_at() with the sampler in."""
    counted = 32 - 8e9 * (feedback - 100e-12)
    return Loop(blocks, 32, 1, 7, LOCK, cycles=counted, first_reference=reference,
                sampling=True, duty=duty)


def detector_late(offset):
    blocks = loop_blocks.make()
    blocks["detector"]["offset"] = {str(code): offset for code in range(1, 16)}
    return blocks


UP = 7 * 8e-6 * (1 - 0.1 * (LOCK - 0.35))
DOWN = 7 * 8e-6 * (1 + 0.1 * (LOCK - 0.35))


# an up pulse from a lagging fb edge, and a down pulse after the reference rises when the
# detector sees the reference 50 ps late
@pytest.mark.parametrize("blocks, feedback, charge", [
    (no_offset(), 4.03e-9, UP * 30e-12),
    (detector_late(50e-12), 4.02e-9, -DOWN * 30e-12),
])
@pytest.mark.parametrize("duty", [0.5, 0.55])
def test_held_pulse_reaches_c2_when_the_reference_falls(blocks, feedback, charge, duty):
    loop = sampled_at(blocks, feedback, 4e-9, duty)
    fall = 4e-9 + duty * PERIOD
    loop.run(fall - 1e-12)
    assert len(loop.pulses) == 1
    assert loop.held == pytest.approx(charge, rel=1e-9)
    assert loop.control == LOCK and loop.zero == LOCK

    loop.run(fall)
    assert loop.held == 0.0
    assert loop.control - LOCK == pytest.approx(charge / C2, rel=1e-9)
    assert loop.zero == pytest.approx(LOCK, abs=1e-15)

    # then R and C1 share it as before, with the detector held off the next edges
    loop.set_detector_reset(True)
    loop.run(fall + 40e-9)
    assert C1 * loop.zero + C2 * loop.control == pytest.approx((C1 + C2) * LOCK + charge,
                                                               rel=1e-12)
    assert abs(loop.control - loop.zero) < 1e-3 * abs(charge) / C2


def test_pulse_before_the_reference_rises_goes_straight_to_the_filter():
    # fb leads, so its down pulse runs while the reference is low and the switch closed
    loop = sampled_at(no_offset(), 4e-9, 4.05e-9)
    loop.run(4.04e-9)
    assert loop.held == 0.0 and loop.control < LOCK
    loop.run(4.05e-9 + 1.9e-9)
    assert loop.held == 0.0


@pytest.mark.parametrize("action", ["hold", "detector reset", "reference lost", "sampling off"])
def test_closing_the_switch_early_delivers_the_held_charge_at_once(action):
    loop = sampled_at(no_offset(), 4.03e-9, 4e-9)
    loop.run(5e-9)
    charge = loop.held
    assert charge == pytest.approx(UP * 30e-12, rel=1e-9)
    control, zero = loop.control, loop.zero
    if action == "hold":
        loop.set_hold(True)
    elif action == "detector reset":
        loop.set_detector_reset(True)
    elif action == "reference lost":
        loop.set_reference(False)
    else:
        loop.set_sampling(False)
    assert loop.held == 0.0
    assert loop.control - control == pytest.approx(charge / C2, rel=1e-9)
    assert loop.zero == zero


def test_sampling_off_again_leaves_the_plain_loop():
    plain = edges_at(loop_blocks.make(), 4e-9, 4.1e-9)
    switched = Loop(loop_blocks.make(), 32, 1, 7, LOCK, cycles=32 - 8e9 * (4e-9 - 100e-12),
                    first_reference=4.1e-9, sampling=True)
    switched.set_sampling(False)
    assert switched.run(200e-9) == plain.run(200e-9)
    assert switched.control == plain.control


@pytest.mark.parametrize("duty", [0, 1, 1.2, -0.5, math.nan, math.inf, "0.5", True, None])
def test_bad_duty_fails(duty):
    with pytest.raises(ModelError):
        Loop(loop_blocks.make(), 32, 1, 7, LOCK, sampling=True, duty=duty)
    with pytest.raises(ModelError):
        Loop(loop_blocks.make(), 32, 1, 7, LOCK, duty=duty)


# DN stretch

EIGHT_GHZ_PERIOD = 1 / 8e9


def equal_pump():
    """loop_blocks with the down current made equal to the up current at every vctrl."""
    blocks = loop_blocks.make()
    blocks["pump"]["dn"] = [list(row) for row in blocks["pump"]["up"]]
    return blocks


def stretched_at(blocks, feedback, reference, periods, sampling=False):
    counted = 32 - 8e9 * (feedback - 100e-12)
    return Loop(blocks, 32, 1, 7, LOCK, cycles=counted, first_reference=reference,
                sampling=sampling, stretch=periods)


def settled_error(periods, start):
    """fb edge less ref edge after 4 us from start, with the sampler in and equal pump sides."""
    loop = stretched_at(equal_pump(), 4e-9, 4e-9 - start, periods, sampling=True)
    edges = loop.run(4e-6)
    _, errors = measure.phase_errors([time for time, kind in edges if kind == "ref"],
                                     [time for time, kind in edges if kind == "fb"])
    assert np.ptp(errors[-20:]) < 1e-15
    return errors[-1]


@pytest.mark.parametrize("periods, start", [(3, 0.0), (3, 0.3e-9), (3, 0.45e-9), (1.5, 0.0)])
def test_locked_fb_settles_late_by_the_stretch(periods, start):
    # The sampler keeps vctrl still through the pulses, so the stretch is periods of 8 GHz exactly.
    late = settled_error(periods, start) - settled_error(0, 0.0)
    assert late == pytest.approx(periods * EIGHT_GHZ_PERIOD, abs=0.05e-12)


def test_stretch_runs_at_the_frequency_at_the_clear():
    # fb leads the reference by 50 ps; both are on from the reference edge until the clear
    clear = 4.05e-9 + 30e-12
    loop = stretched_at(no_offset(), 4e-9, 4.05e-9, 3)
    twin = stretched_at(no_offset(), 4e-9, 4.05e-9, 3)
    twin.run(clear - 1e-15)
    frequency = twin.frequency()
    # the first DN pulse has pulled vctrl down by a few mV, which the stretch must see
    assert 3 / frequency - 3 * EIGHT_GHZ_PERIOD > 0.2e-12

    loop.run(clear + 1e-12)
    assert loop.down and not loop.up and loop.stretching
    loop.run(5e-9)
    assert loop.pulses[0] == (pytest.approx(4e-9, abs=1e-16), 4.05e-9, -1)
    start, stop, sign = loop.pulses[1]
    assert sign == -1 and len(loop.pulses) == 2
    assert start == pytest.approx(clear, abs=1e-16)
    assert stop - start == pytest.approx(3 / frequency, abs=1e-17)
    assert not loop.down and not loop.stretching


def long_stretch():
    """A stretch of 12 periods (about 1.5 ns) from a clear at 4.08 ns, and its end."""
    loop = stretched_at(no_offset(), 4e-9, 4.05e-9, 12)
    twin = stretched_at(no_offset(), 4e-9, 4.05e-9, 12)
    twin.run(7e-9)
    return loop, twin.pulses[-1][1]


def test_a_reference_edge_in_the_stretch_leaves_its_end_alone():
    loop, end = long_stretch()
    loop.run(4.5e-9)
    loop.set_reference(True, 0.5e-9)
    loop.run(5.02e-9)
    assert loop.up and loop.down
    loop.run(5.04e-9)
    assert not loop.up and loop.down
    loop.run(7e-9)
    assert [sign for _, _, sign in loop.pulses] == [-1, -1, -1]
    assert loop.pulses[1][1] == pytest.approx(5e-9, abs=1e-16)
    assert loop.pulses[2][0] == pytest.approx(5.03e-9, abs=1e-16)
    assert loop.pulses[2][1] == end


def test_a_fb_edge_in_the_stretch_is_lost():
    loop, end = long_stretch()
    loop.run(4.5e-9)
    loop.set_n(8)
    edges = loop.run(5.2e-9)
    assert [kind for _, kind in edges] == ["fb"] and edges[0][0] < end
    loop.set_n(32)
    loop.run(7e-9)
    assert loop.pulses[-1] == (pytest.approx(4.08e-9, abs=1e-16), end, -1)

    # the next reference edge finds DN low, so UP runs on to the fb edge after
    (reference, _), (feedback, _) = loop.run(10e-9)
    assert reference == pytest.approx(8.05e-9, abs=1e-16)
    assert loop.pulses[-1] == (reference, feedback, 1)
    assert loop.down and loop.stretching


def test_a_stretch_that_ends_inside_the_reset_delay_leaves_up_on():
    loop, end = long_stretch()
    loop.run(5e-9)
    loop.set_reference(True, end - 10e-12 - loop.time)
    loop.run(end + 25e-12)
    assert loop.up and not loop.down
    assert loop.pulses[-1] == (pytest.approx(4.08e-9, abs=1e-16), end - 10e-12, -1)

    # UP alone from the stretch's end to the next fb edge, then a new stretch after its clear
    (feedback, kind), = loop.run(8.5e-9)
    assert kind == "fb"
    assert loop.pulses[-1] == (end, feedback, 1)
    assert loop.down and loop.stretching and not loop.up


def test_detector_reset_ends_the_stretch_at_once():
    loop, end = long_stretch()
    loop.run(4.5e-9)
    loop.set_detector_reset(True)
    assert not loop.down and not loop.stretching
    assert loop.pulses[-1][1] == 4.5e-9
    loop.set_detector_reset(False)
    loop.run(7e-9)
    assert loop.pulses[-1][1] == 4.5e-9


def test_a_stretch_set_to_zero_runs_to_its_end_and_starts_no_more():
    loop, end = long_stretch()
    loop.run(4.5e-9)
    loop.set_stretch(0)
    loop.run(7e-9)
    assert loop.pulses[-1] == (pytest.approx(4.08e-9, abs=1e-16), end, -1)
    # the next cycle's clear, 30 ps after the later edge, clears DN with UP
    (reference, _), (feedback, _) = loop.run(9e-9)
    assert loop.pulses[-1] == (reference, feedback, 1)
    assert not loop.up and not loop.down and not loop.stretching


def test_stretch_off_again_leaves_the_plain_loop():
    plain = edges_at(loop_blocks.make(), 4e-9, 4.1e-9)
    switched = stretched_at(loop_blocks.make(), 4e-9, 4.1e-9, 3)
    assert plain.stretch == 0
    switched.set_stretch(0)
    assert switched.run(200e-9) == plain.run(200e-9)
    assert switched.pulses == plain.pulses and switched.control == plain.control


@pytest.mark.parametrize("periods", [-1, -1e-9, 17, math.nan, math.inf, "3", True, None])
def test_bad_stretch_fails(periods):
    with pytest.raises(ModelError):
        Loop(loop_blocks.make(), 32, 1, 7, LOCK, stretch=periods)
    loop = Loop(loop_blocks.make(), 32, 1, 7, LOCK)
    with pytest.raises(ModelError):
        loop.set_stretch(periods)
    assert loop.stretch == 0
