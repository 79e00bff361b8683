import math

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError


def ramp(start, stop, low=0.0, high=1.0, points=11):
    return np.linspace(start, stop, points), np.linspace(low, high, points)


# crossings

def test_rising_ramp_crosses_at_its_level():
    time, value = ramp(0.0, 1e-9)
    assert measure.crossings(time, value, 0.3) == pytest.approx([0.3e-9], rel=1e-9)


def test_falling_ramp_crosses_late_for_a_low_level():
    time, value = ramp(0.0, 1e-9, low=1.0, high=0.0)
    assert measure.crossings(time, value, 0.3, "fall") == pytest.approx([0.7e-9], rel=1e-9)
    assert len(measure.crossings(time, value, 0.3, "rise")) == 0


def test_crossing_is_interpolated_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([1.25])


def test_triangle_gives_rise_then_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([1.5, 3.5])
    assert measure.crossings(time, value, 0.5, "both") == pytest.approx([0.5, 1.5, 2.5, 3.5])


def test_crossings_of_a_sampled_sine():
    time = np.linspace(0.0, 4e-9, 4001)
    value = 0.35 - 0.35 * np.cos(2 * np.pi * 1e9 * time)
    assert measure.crossings(time, value, 0.35, "rise") == pytest.approx(
        [0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], abs=1e-15)
    assert measure.crossings(time, value, 0.35, "fall") == pytest.approx(
        [0.75e-9, 1.75e-9, 2.75e-9, 3.75e-9], abs=1e-15)


def test_repeated_time_point_is_accepted():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.crossings(time, value, 0.5) == pytest.approx([1.0])


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, math.inf, 2.0], [0.0, 0.5, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
])
def test_crossings_refuse_a_broken_waveform(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5)


def test_crossings_refuse_an_unknown_edge():
    time, value = ramp(0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5, "up")


# frequency and periods

def test_frequency_of_a_250_mhz_train():
    edges = 1e-9 + 4e-9 * np.arange(11)
    assert measure.frequency(edges) == pytest.approx(250e6, rel=1e-12)


def test_frequency_uses_the_whole_span():
    assert measure.frequency([0.0, 1.0, 3.0]) == pytest.approx(2 / 3)


def test_periods_keep_their_order():
    assert measure.periods([0.0, 1.0, 3.0, 3.5]) == pytest.approx([1.0, 2.0, 0.5])


@pytest.mark.parametrize("edges", [[], [1.0], [0.0, math.nan, 2.0], [0.0, 2.0, 1.0], [0.0, 1.0, 1.0]])
def test_frequency_and_periods_refuse_broken_edges(edges):
    with pytest.raises(MeasureError):
        measure.frequency(edges)
    with pytest.raises(MeasureError):
        measure.periods(edges)


# phase errors

REFERENCE = 4e-9 * np.arange(6)


def test_lagging_feedback_gives_positive_errors():
    times, errors = measure.phase_errors(REFERENCE, REFERENCE + 30e-12)
    assert times == pytest.approx(REFERENCE)
    assert errors == pytest.approx(np.full(6, 30e-12), abs=1e-18)


def test_leading_feedback_gives_negative_errors():
    times, errors = measure.phase_errors(REFERENCE, REFERENCE - 30e-12)
    assert times == pytest.approx(REFERENCE)
    assert errors == pytest.approx(np.full(6, -30e-12), abs=1e-18)


@pytest.mark.parametrize("shift", [[10e-12, -250e-12], [-250e-12, 10e-12]])
def test_each_edge_keeps_its_own_error(shift):
    reference = REFERENCE[:2]
    _, errors = measure.phase_errors(reference, reference + np.array(shift))
    assert errors == pytest.approx(shift, abs=1e-18)
    assert measure.worst(errors) == pytest.approx(-250e-12)


def test_reference_edges_beyond_the_feedback_train_are_left_out():
    feedback = 20e-9 + 4e-9 * np.arange(3) + 50e-12
    times, errors = measure.phase_errors(4e-9 * np.arange(12), feedback)
    assert times == pytest.approx([20e-9, 24e-9, 28e-9])
    assert errors == pytest.approx(np.full(3, 50e-12), abs=1e-18)


def test_phase_errors_refuse_disjoint_trains():
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0, 1.0, 2.0], [10.0, 11.0, 12.0])


@pytest.mark.parametrize("reference, feedback", [
    ([], [0.0, 1.0]),
    ([0.0, 1.0], []),
    ([0.0, math.nan], [0.0, 1.0]),
    ([0.0, 1.0], [1.0, 0.0]),
])
def test_phase_errors_refuse_broken_edges(reference, feedback):
    with pytest.raises(MeasureError):
        measure.phase_errors(reference, feedback)


# division ratios

def test_division_ratios_count_clock_edges_in_each_period():
    clock = 0.1e-9 * np.arange(400)
    divided = 1.05e-9 + 3.2e-9 * np.arange(10)
    assert measure.division_ratios(clock, divided).tolist() == [32] * 9


def test_division_ratios_follow_a_changing_ratio():
    clock = np.arange(100.0)
    divided = np.array([0.5, 20.5, 41.5, 73.5])
    assert measure.division_ratios(clock, divided).tolist() == [20, 21, 32]


def test_division_ratios_refuse_swapped_trains():
    clock = np.arange(100.0)
    divided = np.array([0.5, 20.5, 41.5])
    with pytest.raises(MeasureError):
        measure.division_ratios(divided, clock)


@pytest.mark.parametrize("clock, divided", [
    ([0.0, 1.0, 2.0], []),
    ([], [0.5, 1.5]),
    ([0.0, 1.0, math.nan, 3.0], [0.5, 1.5]),
    ([0.0, 2.0, 1.0, 3.0], [0.5, 1.5]),
    ([1.0, 2.0, 3.0], [0.5, 2.5]),
    ([1.0, 2.0, 3.0], [1.5, 3.5]),
])
def test_division_ratios_refuse_broken_edges(clock, divided):
    with pytest.raises(MeasureError):
        measure.division_ratios(clock, divided)


# average power

def test_constant_current_gives_vdd_times_current():
    time = np.linspace(0.0, 1e-9, 5)
    assert measure.average_power(time, np.full(5, 1e-3), 0.7) == pytest.approx(0.7e-3)


def test_power_over_a_window_of_a_trapezoid():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.average_power(time, current, 1.0, 0.5, 2.5) == pytest.approx(1.75)
    assert measure.average_power(time, current, 1.0) == pytest.approx(4.0 / 3.0)


def test_power_window_inside_one_sample_interval():
    time = np.array([0.0, 1.0])
    current = np.array([0.0, 1.0])
    assert measure.average_power(time, current, 0.7, 0.2, 0.4) == pytest.approx(0.7 * 0.3)


def test_power_keeps_the_sign_of_the_current():
    time = np.linspace(0.0, 1.0, 3)
    assert measure.average_power(time, np.full(3, -2e-3), 0.7) == pytest.approx(-1.4e-3)


def test_power_across_a_step_at_a_repeated_time_point():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    current = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.average_power(time, current, 1.0) == pytest.approx(0.5)


@pytest.mark.parametrize("start, stop", [(-0.1, 0.5), (0.5, 1.1), (0.6, 0.4), (0.5, 0.5)])
def test_power_refuses_a_window_outside_the_waveform(start, stop):
    time = np.linspace(0.0, 1.0, 5)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(5), 0.7, start, stop)


@pytest.mark.parametrize("time, current", [
    ([], []),
    ([0.0, 1.0, 2.0], [1.0, math.nan, 1.0]),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
    ([0.0, 1.0], [1.0, 1.0, 1.0]),
])
def test_power_refuses_a_broken_waveform(time, current):
    with pytest.raises(MeasureError):
        measure.average_power(time, current, 0.7)


# peak to peak and worst

@pytest.mark.parametrize("values", [[1.0, 5.0], [5.0, 1.0], [-3.0, 1.0, 1.0]])
def test_peak_to_peak_in_either_order(values):
    assert measure.peak_to_peak(values) == pytest.approx(4.0)


def test_peak_to_peak_spans_zero():
    assert measure.peak_to_peak([-2e-12, 3e-12, 0.0]) == pytest.approx(5e-12)


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf, 1.0]])
def test_peak_to_peak_refuses_broken_values(values):
    with pytest.raises(MeasureError):
        measure.peak_to_peak(values)


@pytest.mark.parametrize("values", [[3.0, -5.0], [-5.0, 3.0], [-5.0, 1.0, 3.0]])
def test_worst_keeps_the_sign_of_the_largest(values):
    assert measure.worst(values) == -5.0


@pytest.mark.parametrize("values", [[2.0, 7.0], [7.0, 2.0]])
def test_worst_positive_in_either_order(values):
    assert measure.worst(values) == 7.0


def test_worst_with_a_signed_key():
    assert measure.worst([-5.0, 3.0], key=lambda value: value) == 3.0
    assert measure.worst([3.0, -5.0], key=lambda value: -value) == -5.0


def test_worst_refuses_no_values():
    with pytest.raises(MeasureError):
        measure.worst([])


@pytest.mark.parametrize("values", [[1.0, math.nan], [math.nan, 1.0]])
def test_worst_refuses_nan(values):
    with pytest.raises(MeasureError):
        measure.worst(values)


# fractional wander and residual

def test_wander_follows_the_counts_against_the_mean_ratio():
    period = 1 / (31 * 250e6)
    found = measure.wander([32, 31, 30, 30], 31, 250e6)
    assert found == pytest.approx(period * np.array([0, 1, 1, 0, -1]), abs=1e-18)


def test_wander_of_a_half_ratio_alternates():
    found = measure.wander([32, 31] * 3, 31.5, 250e6)
    assert found[1] == pytest.approx(0.5 / (31.5 * 250e6))
    assert found[-1] == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("counts, n, reference", [
    ([], 31, 250e6), ([31, np.nan], 31, 250e6), ([[31, 32]], 31, 250e6),
    ([31, 32], 0, 250e6), ([31, 32], 31, -250e6), ([31, 32], np.inf, 250e6)])
def test_wander_refuses_garbled_input(counts, n, reference):
    with pytest.raises(MeasureError):
        measure.wander(counts, n, reference)


def test_residual_takes_off_the_wander_and_the_mean():
    predicted = np.array([0.0, 100e-12, -50e-12, 20e-12])
    loop = np.array([5e-12, -5e-12, 5e-12, -5e-12])
    left, constant = measure.residual(400e-12 + predicted + loop, predicted)
    assert constant == pytest.approx(400e-12)
    assert left == pytest.approx(loop, abs=1e-18)
    left, constant = measure.residual(predicted + loop, -predicted)
    assert np.max(np.abs(left)) > 100e-12


@pytest.mark.parametrize("errors, predicted", [
    ([1e-12, 2e-12], [0.0]), ([1e-12], [0.0]), ([1e-12, np.nan], [0.0, 0.0]),
    ([[1e-12, 2e-12]], [[0.0, 0.0]])])
def test_residual_refuses_garbled_input(errors, predicted):
    with pytest.raises(MeasureError):
        measure.residual(errors, predicted)
