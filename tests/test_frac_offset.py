"""The offset-leg study: the leg in the pump's copy, the curve about a shifted lock, noise and spur sums."""

import json
import pathlib
import re

import numpy as np
import pytest

from benches import frac_offset as study
from benches import ngspice, noise
from model import fractional
from model.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PUMP = (ROOT / "blocks" / "pump.spice").read_text()


def leg_fins(text):
    return {int(bit): int(fins) for bit, fins
            in re.findall(r"^Nleg(\d) leg sink\d_gate vss vss nmos_rvt l=40n nfin=(\d+)(?: \$ .*)?$", text,
                          re.MULTILINE)}


# the leg in the pump's copy

@pytest.mark.parametrize("fraction, fins", [(1 / 8, {0: 2, 1: 4, 2: 8, 3: 16}),
                                            (1 / 4, {0: 4, 1: 8, 2: 16, 3: 32})])
def test_leg_mirrors_each_bit_at_its_fraction(fraction, fins):
    assert leg_fins(study.with_leg(PUMP, fraction)) == fins


def test_leg_goes_inside_the_pump_and_nowhere_else():
    other = ".subckt other a b\nR1 a b 1k\n.ends other\n"
    text = study.with_leg(other + PUMP + other.replace("other", "more"), 1 / 8)
    pump = text[text.index(".subckt pump"):]
    assert pump.index("Nleg_out out vdd leg_stack") < pump.index(".ends pump")
    assert text.count("Nleg0 ") == 1
    assert "Nleg" not in text[:text.index(".subckt pump")]
    assert "Nleg" not in text[text.index(".ends pump"):]


def test_leg_of_part_of_a_fin_or_a_second_leg_or_no_pump_fails():
    with pytest.raises(ngspice.SimulationError, match="whole number"):
        study.with_leg(PUMP, 1 / 32)
    with pytest.raises(ngspice.SimulationError, match="already"):
        study.with_leg(study.with_leg(PUMP, 1 / 8), 1 / 8)
    with pytest.raises(ngspice.SimulationError, match="no pump"):
        study.with_leg(".subckt other a b\n.ends other\n", 1 / 8)
    with pytest.raises(ngspice.SimulationError, match="bits"):
        study.with_leg(PUMP.replace("Nsink3 sink", "Nsink3x sink"), 1 / 8)


# the curve about its own lock

def test_curve_about_a_shifted_lock_gives_its_inner_slope():
    curve = json.loads((CASES / "frac_offset_curve.json").read_text())
    found = fractional.figures(curve["offsets"], curve["charges"], reach=study.WANDER)
    assert found["zero_s"] == pytest.approx(500e-12, rel=1e-6)
    assert found["slope"] == pytest.approx(48e-6, rel=1e-4)
    assert found["departure_c"] == pytest.approx(0, abs=1e-19)
    # every point, the outer ones too, gives a lower slope and a departure
    whole = fractional.figures(curve["offsets"], curve["charges"])
    assert whole["slope"] < 47e-6
    assert whole["departure_c"] > 1e-16


def test_residual_holds_the_curve_zero():
    curve = json.loads((CASES / "frac_offset_curve.json").read_text())
    residual = fractional.Residual(curve["offsets"], curve["charges"], 48e-6)
    assert residual.zero == pytest.approx(500e-12, rel=1e-6)
    assert residual(residual.zero) == pytest.approx(-48e-6 * 500e-12, rel=1e-6)


def test_reach_must_be_positive():
    curve = json.loads((CASES / "frac_offset_curve.json").read_text())
    with pytest.raises(fractional.FractionalError):
        fractional.figures(curve["offsets"], curve["charges"], reach=-1e-12)


# pump noise weighted by the states of a cycle

def state(level, frequency=(1e4, 1e5, 1e6, 1e7, 1e8)):
    frequency = np.asarray(frequency)
    return dict(frequency=frequency.tolist(), current_psd=(level * np.ones(5)).tolist(),
                flicker_psd=(0.1 * level * np.ones(5)).tolist(), dc_current=0.0)


def test_gated_entry_weights_each_state_by_its_time_over_the_pulse():
    parts = {"both": state(4e-24), "up": state(2e-24), "idle": state(1e-25)}
    durations = {"both": 100e-12, "up": 500e-12, "idle": 3.4e-9}
    entry = noise.gated_entry(parts, durations, 100e-12)
    expected = 4e-24 + 5 * 2e-24 + 34 * 1e-25
    assert entry["current_psd"] == pytest.approx([expected] * 5, rel=1e-9)
    assert entry["flicker_psd"] == pytest.approx([0.1 * expected] * 5, rel=1e-9)
    # the pulse alone gives the plain entry back
    alone = noise.gated_entry(parts, {"both": 100e-12}, 100e-12)
    assert alone["current_psd"] == pytest.approx(parts["both"]["current_psd"])


def test_gated_entry_with_states_past_a_cycle_or_apart_in_frequency_fails():
    parts = {"both": state(4e-24), "up": state(2e-24, (1e4, 1e5, 1e6, 1e7, 2e8))}
    with pytest.raises(noise.ngspice.SimulationError, match="cycle"):
        noise.gated_entry(parts, {"both": 100e-12, "up": 4e-9}, 100e-12)
    with pytest.raises(noise.ngspice.SimulationError, match="other frequencies"):
        noise.gated_entry(parts, {"both": 100e-12, "up": 500e-12}, 100e-12)
    with pytest.raises(noise.ngspice.SimulationError, match="fit states"):
        noise.gated_entry(parts, {"idle": 100e-12}, 100e-12)
    with pytest.raises(noise.ngspice.SimulationError, match="fit states"):
        noise.gated_entry(parts, {"both": 100e-12}, 0.0)


def test_noise_ratio_of_a_scaled_entry_in_both_orders():
    plain, entry = state(1e-24), state(6.5e-24)
    assert study.noise_ratio(plain, entry)["integrated"] == pytest.approx(6.5, rel=1e-9)
    assert study.noise_ratio(entry, plain)["integrated"] == pytest.approx(1 / 6.5, rel=1e-9)
    assert study.noise_ratio(plain, entry)["spot"]["1000 kHz"] == pytest.approx(6.5, rel=1e-9)
    with pytest.raises(ngspice.SimulationError):
        study.noise_ratio(plain, state(1e-24, (1e4, 1e5, 1e6, 1e7, 2e8)))
    with pytest.raises(ngspice.SimulationError, match="band"):
        study.noise_ratio(plain, entry, band=(2e8, 3e8))


# the pulsed leg

def test_pulsed_leg_is_the_whole_sink_steered_by_leg_on():
    text = study.with_leg(PUMP, 1.0, pulsed=True)
    assert leg_fins(text) == {0: 16, 1: 32, 2: 64, 3: 128}
    assert "Nleg_out out leg_on leg vss" in text
    assert "Nleg_dump vdd leg_onb leg vss" in text
    assert "leg_stack" not in text


def test_window_crosses_half_swing_at_its_delay_and_width():
    lines = study.window_sources((20e-12, 500e-12))
    assert lines[0] == ".global leg_on leg_onb"
    timing = [float(value) for value in lines[1].split("pulse(0 {vdd} ")[1].rstrip(")").split()]
    start, rise, fall, high, period = timing
    assert start + rise / 2 == pytest.approx(study.spur.LEAD + 20e-12, rel=1e-6)
    assert rise / 2 + high + fall / 2 == pytest.approx(500e-12, rel=1e-6)
    assert period == pytest.approx(4e-9)
    # the complement falls as leg_on rises
    assert lines[2].startswith("vleg_onb leg_onb 0 pulse({vdd} 0 ")
    assert study.window_sources((20e-12, 500e-12), steady=True)[1:] == [
        "vleg_on leg_on 0 {vdd}", "vleg_onb leg_onb 0 0"]


def test_expected_lock_of_each_attempt():
    assert study.expected_lock(study.ATTEMPTS["eighth"]) == pytest.approx(500e-12)
    assert study.expected_lock(study.ATTEMPTS["pulse"]) == pytest.approx(500e-12)
    assert study.expected_lock(study.ATTEMPTS["pulse_wide"]) == pytest.approx(500e-12)
    assert study.expected_lock(dict(fraction=0.5, pulse=(0.0, 600e-12))) == pytest.approx(300e-12)
    assert study.expected_lock(dict(fraction=0.25, pulse=None)) == pytest.approx(1e-9)


# warm pairs and the offsets of a curve

def test_warm_pairs_are_split_off_the_front():
    found = dict(seed=3, offsets=[5e-10] * 3 + [5e-10, 4.6e-10], charges=[9e-16, 2e-16, 1e-16, 0.0, -2e-15])
    split = study.split_warm(found)
    assert split["offsets"] == [5e-10, 4.6e-10]
    assert split["charges"] == [0.0, -2e-15]
    assert split["warm"] == [9e-16, 2e-16, 1e-16]
    assert split["seed"] == 3


def test_run_with_no_pair_past_the_warm_ones_or_garbled_fails():
    with pytest.raises(ngspice.SimulationError, match="no pair"):
        study.split_warm(dict(offsets=[5e-10] * 3, charges=[0.0] * 3))
    with pytest.raises(ngspice.SimulationError, match="no pair"):
        study.split_warm(dict(offsets=[5e-10] * 5, charges=[0.0] * 4))


def test_far_points_too_near_the_lock_ones_are_left_out():
    lock = study.points(500e-12)
    assert lock[0] == pytest.approx(500e-12)
    assert len(lock) == len(study.AROUND) + len(study.FAR)
    # at a 410 ps lock, 410 - 450 ps lands on the far point at -40 ps
    near = study.points(410e-12)
    assert len(near) == len(study.AROUND) + len(study.FAR) - 1
    assert sum(abs(value + 40e-12) < 1e-15 for value in near) == 1
    assert len(set(round(value * 1e15) for value in near)) == len(near)


# the reference spur of a ripple run

class Corner:
    params = dict(rscale=1.0, cscale=1.0, cwire=0.0)


def test_ripple_spur_of_a_known_current():
    impedance = abs(study.spur.impedance(Corner()))
    found = study.ripple_spur(Corner(), 5e9, dict(current=1e-6 + 0j, charge=-2e-17, offset=5e-10))
    assert found["a1_v"] == pytest.approx(1e-6 * impedance, rel=1e-9)
    assert found["dbc"] == pytest.approx(20 * np.log10(5e9 * 1e-6 * impedance / 5e8), rel=1e-9)
    # the current's phase does not matter, and twice the current is 6 dB more
    turned = study.ripple_spur(Corner(), 5e9, dict(current=-1e-6j, charge=0.0, offset=5e-10))
    assert turned["dbc"] == pytest.approx(found["dbc"], rel=1e-9)
    double = study.ripple_spur(Corner(), 5e9, dict(current=2e-6, charge=0.0, offset=5e-10))
    assert double["dbc"] - found["dbc"] == pytest.approx(20 * np.log10(2), rel=1e-6)
    assert found["residual_c"] == -2e-17 and found["offset_s"] == 5e-10


def test_ripple_spur_of_no_current_fails():
    with pytest.raises(MeasureError, match="amplitude"):
        study.ripple_spur(Corner(), 5e9, dict(current=0.0, charge=0.0, offset=5e-10))


def test_switch_state_other_than_on_or_off_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "blocks" / "bias.spice").read_text() + PUMP)

    class Where:
        pass

    where = Where()
    where.netlist, where.folder = netlist, tmp_path
    with pytest.raises(noise.ngspice.SimulationError, match="not 0 or 1"):
        noise.switch_noise(where, 6, 0.3, {"both": (2, 1)}, "noise_leg")
