import math

import numpy as np
import pytest

from model import spur
from model.measure import MeasureError

PERIOD = 4e-9


# charge

def test_charge_is_held_charge_change():
    time = np.linspace(0, 8e-9, 801)
    zero = 0.4 + 1e-3 * time / 8e-9          # C1 gains 1 mV
    control = 0.4 - 2e-3 * time / 8e-9       # C2 loses 2 mV
    charge = spur.charge(time, zero, control, 30e-12, 1.2e-12, 2e-9, 6e-9)
    assert charge == pytest.approx(0.5 * (30e-15 - 2.4e-15), rel=1e-9)


def test_charge_of_a_falling_filter_is_negative():
    time = np.linspace(0, 4e-9, 11)
    falling = np.linspace(0.5, 0.4, 11)
    assert spur.charge(time, falling, falling, 30e-12, 1e-12, 0, 4e-9) == pytest.approx(-3.1e-12)


def test_charge_window_outside_fails():
    time = np.linspace(0, 4e-9, 11)
    with pytest.raises(MeasureError):
        spur.charge(time, time, time, 30e-12, 1e-12, 1e-9, 5e-9)


def test_charge_of_garbled_waveform_fails():
    time = np.linspace(0, 4e-9, 11)
    value = np.full(11, 0.4)
    value[3] = np.nan
    with pytest.raises(MeasureError):
        spur.charge(time, value, np.full(11, 0.4), 30e-12, 1e-12, 0, 4e-9)


# zero crossing of the charge

def test_zero_charge_is_interpolated():
    assert spur.zero_charge((-20e-12, 20e-12), (-1e-15, 3e-15)) == pytest.approx(-10e-12)


def test_zero_charge_does_not_depend_on_the_order():
    forward = spur.zero_charge((-20e-12, 20e-12), (-1e-15, 3e-15))
    backward = spur.zero_charge((20e-12, -20e-12), (3e-15, -1e-15))
    assert forward == pytest.approx(backward)


def test_negative_slope_crosses_too():
    assert spur.zero_charge((0.0, 40e-12), (2e-15, -2e-15)) == pytest.approx(20e-12)


def test_charge_of_one_sign_has_no_zero():
    assert spur.zero_charge((-20e-12, 20e-12), (1e-15, 3e-15)) is None
    assert spur.zero_charge((-20e-12, 20e-12), (-1e-15, -3e-15)) is None


@pytest.mark.parametrize("offsets, charges", [((1e-12, 1e-12), (-1e-15, 1e-15)),
                                              ((0.0, 1e-12), (1e-15, 1e-15)),
                                              ((0.0, math.nan), (-1e-15, 1e-15))])
def test_degenerate_trials_fail(offsets, charges):
    with pytest.raises(MeasureError):
        spur.zero_charge(offsets, charges)


# fundamental

def sine(amplitude, phase=0.3, offset=0.41, drift=0.0, points=2001, harmonic=0.0):
    time = np.linspace(0, 2 * PERIOD, points)
    value = (offset + amplitude * np.sin(2 * np.pi * time / PERIOD + phase)
             + harmonic * np.sin(4 * np.pi * time / PERIOD) + drift * time / PERIOD)
    return time, value


def test_fundamental_of_a_sine():
    assert spur.fundamental(*sine(1e-3), PERIOD / 2, PERIOD) == pytest.approx(1e-3, rel=1e-4)


def test_fundamental_halves_with_the_sine():
    full = spur.fundamental(*sine(2e-3), 0.0, PERIOD)
    half = spur.fundamental(*sine(1e-3), 0.0, PERIOD)
    assert full / half == pytest.approx(2.0, rel=1e-4)


def test_drift_and_harmonic_are_taken_off():
    time, value = sine(1e-4, drift=5e-3, harmonic=3e-4)
    assert spur.fundamental(time, value, 0.7e-9, PERIOD) == pytest.approx(1e-4, rel=1e-3)


def test_fundamental_of_a_short_spike():
    # a pulse of area S has a fundamental of 2 S / T
    time = np.linspace(0, PERIOD, 40001)
    value = np.where((time > 1e-9) & (time < 1.02e-9), 1e-3, 0.0)
    assert spur.fundamental(time, value, 0.0, PERIOD) == pytest.approx(2 * 20e-15 / PERIOD, rel=0.01)


def test_fundamental_window_outside_fails():
    with pytest.raises(MeasureError):
        spur.fundamental(*sine(1e-3), 1.5 * PERIOD, PERIOD)


def test_fundamental_of_a_short_waveform_fails():
    with pytest.raises(MeasureError):
        spur.fundamental([0.0], [0.4], 0.0, PERIOD)


# spur

def test_spur_of_narrowband_fm():
    # 5 GHz/V and 0.1 mV give 500 kHz deviation, beta 2e-3, sidebands at 1e-3
    assert spur.spur_dbc(5e9, 1e-4, 250e6) == pytest.approx(-60.0)


def test_spur_rises_six_db_for_twice_the_ripple():
    assert spur.spur_dbc(5e9, 2e-4, 250e6) - spur.spur_dbc(5e9, 1e-4, 250e6) == pytest.approx(
        20 * math.log10(2))


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-4), (5e9, -1e-4), (math.nan, 1e-4)])
def test_spur_of_bad_input_fails(kvco, amplitude):
    with pytest.raises(MeasureError):
        spur.spur_dbc(kvco, amplitude, 250e6)


# values carried to zero charge

def test_complex_value_is_carried_to_zero_charge():
    found = spur.at_zero_charge((-2e-17, 6e-17), (1e-6 + 2e-6j, 5e-6 - 2e-6j))
    assert found == pytest.approx(2e-6 + 1e-6j)


def test_carrying_does_not_depend_on_the_order():
    forward = spur.at_zero_charge((-2e-17, 6e-17), (10e-12, 12e-12))
    backward = spur.at_zero_charge((6e-17, -2e-17), (12e-12, 10e-12))
    assert forward == pytest.approx(backward) == pytest.approx(10.5e-12)


def test_carrying_with_equal_charges_fails():
    with pytest.raises(MeasureError):
        spur.at_zero_charge((1e-17, 1e-17), (1.0, 2.0))


def test_fourier_keeps_the_phase():
    time, value = sine(1e-3, phase=0.0)
    # sin is -j/2 e^{jwt} + c.c., so its coefficient is -j times the amplitude
    assert spur.fourier(time, value, 0.0, PERIOD) == pytest.approx(-1e-3j, abs=1e-7)


# current into the filter

def test_current_of_a_sine_charge():
    # q = Q sin(wt) on C1 alone gives a current of amplitude w Q
    time = np.linspace(0, 2 * PERIOD, 4001)
    charge = 1e-15 * np.sin(2 * np.pi * time / PERIOD + 0.4)
    zero = 0.4 + charge / 30e-12
    control = np.full_like(time, 0.4)
    found = spur.current_fourier(time, zero, control, 30e-12, 1.2e-12, 0.3e-9, PERIOD)
    assert abs(found) == pytest.approx(2 * np.pi / PERIOD * 1e-15, rel=1e-4)


def test_charge_moving_between_the_capacitors_is_no_current():
    time = np.linspace(0, 2 * PERIOD, 4001)
    # C2 gives to C1 through the resistor, so the held charge stays
    control = 0.4 + 1e-3 * np.exp(-time / 5.2e-9)
    zero = 0.4 - 1.2e-12 / 30e-12 * 1e-3 * np.exp(-time / 5.2e-9)
    found = spur.current_fourier(time, zero, control, 30e-12, 1.2e-12, 0.0, PERIOD)
    assert abs(found) < 1e-12 * 2 * np.pi / PERIOD * 1e-15


def test_packet_current_and_filter_give_the_ripple():
    # a 1 fC packet each cycle has a fundamental of 2 fC / T; with the filter's
    # 527 ohm at 250 MHz (C2 with R in parallel) that is 0.26 mV on vctrl
    time = np.linspace(0, PERIOD, 40001)
    held = np.clip((time - 1e-9) / 20e-12, 0, 1) * 1e-15
    zero = np.full_like(time, 0.4)
    control = 0.4 + held / 1.2e-12
    current = spur.current_fourier(time, zero, control, 30e-12, 1.2e-12, 0.0, PERIOD)
    assert abs(current) == pytest.approx(2e-15 / PERIOD, rel=1e-3)
    ripple = abs(current * spur.impedance(250e6, 4.5e3, 30e-12, 1.2e-12))
    assert ripple == pytest.approx(527 * 2e-15 / PERIOD, rel=0.01)


def test_impedance_tends_to_its_limits():
    assert abs(spur.impedance(1e12, 4.5e3, 30e-12, 1.2e-12)) == pytest.approx(
        1 / (2 * np.pi * 1e12 * 1.2e-12), rel=1e-3)
    assert abs(spur.impedance(1e3, 4.5e3, 30e-12, 1.2e-12)) == pytest.approx(
        1 / (2 * np.pi * 1e3 * 31.2e-12), rel=1e-3)


@pytest.mark.parametrize("values", [(0, 4.5e3, 30e-12, 1.2e-12), (250e6, -1, 30e-12, 1.2e-12)])
def test_impedance_of_bad_values_fails(values):
    with pytest.raises(MeasureError):
        spur.impedance(*values)


def test_current_window_outside_fails():
    time = np.linspace(0, PERIOD, 11)
    with pytest.raises(MeasureError):
        spur.current_fourier(time, time, time, 30e-12, 1.2e-12, 0.5 * PERIOD, PERIOD)


# the sampler's hold capacitor on the pump's output

def test_charge_counts_the_hold_capacitor():
    time = np.linspace(0, 8e-9, 801)
    zero = np.full_like(time, 0.4)
    control = np.full_like(time, 0.4)
    pump_out = 0.4 + 10e-3 * time / 8e-9     # Cs gains 10 mV over the whole run
    charge = spur.charge(time, zero, control, 30e-12, 0.6e-12, 2e-9, 6e-9,
                         hold=(0.6e-12, pump_out))
    assert charge == pytest.approx(0.6e-12 * 5e-3, rel=1e-9)


def test_charge_moving_from_the_hold_to_the_filter_is_no_charge():
    time = np.linspace(0, 8e-9, 801)
    share = 1 - np.exp(-time / 0.1e-9)
    pump_out = 0.42 - 0.01 * share            # Cs gives 6 fC to C2
    control = 0.40 + 0.01 * share
    zero = np.full_like(time, 0.4)
    charge = spur.charge(time, zero, control, 30e-12, 0.6e-12, 0.0, 8e-9,
                         hold=(0.6e-12, pump_out))
    assert abs(charge) < 1e-21


def test_current_counts_the_hold_capacitor():
    time = np.linspace(0, 2 * PERIOD, 4001)
    charge = 1e-15 * np.sin(2 * np.pi * time / PERIOD)
    flat = np.full_like(time, 0.4)
    found = spur.current_fourier(time, flat, flat, 30e-12, 0.6e-12, 0.3e-9, PERIOD,
                                 hold=(0.6e-12, 0.4 + charge / 0.6e-12))
    assert abs(found) == pytest.approx(2 * np.pi / PERIOD * 1e-15, rel=1e-4)
    alone = spur.current_fourier(time, flat, flat, 30e-12, 0.6e-12, 0.3e-9, PERIOD)
    assert abs(alone) < 1e-25


@pytest.mark.parametrize("hold", [(0.0, None), (-1e-12, None), (0.6e-12, "short")])
def test_bad_hold_fails(hold):
    time = np.linspace(0, 8e-9, 801)
    flat = np.full_like(time, 0.4)
    voltage = flat[:10] if hold[1] == "short" else flat
    with pytest.raises(MeasureError):
        spur.charge(time, flat, flat, 30e-12, 0.6e-12, 2e-9, 6e-9, hold=(hold[0], voltage))
