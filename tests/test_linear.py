"""Linear loop model; the detector's sampling is a zero-order hold, exp(-s T/2)."""

import math

import numpy as np
import pytest

from cases import loop_blocks
from model import linear
from model.blocks import BlocksError
from model.linear import Loop, LoopError

N, KVCO, ICP, R, C1 = 32, 4e9, 56e-6, 4.5e3, 30e-12
PERIOD = 4e-9


def second_order(icp=ICP, r=R):
    """Natural frequency, damping, crossover and -3 dB point of the loop without C2 or delay."""
    wn = math.sqrt(icp * KVCO / (N * C1))
    zeta = r * C1 * wn / 2
    tau = r * C1
    wc = math.sqrt((wn ** 4 * tau ** 2 + math.sqrt(wn ** 8 * tau ** 4 + 4 * wn ** 4)) / 2)
    a = 1 + 2 * zeta ** 2
    w3 = wn * math.sqrt(a + math.sqrt(a ** 2 + 1))
    return wn, zeta, wc, w3


def test_second_order_loop_matches_closed_form():
    loop = Loop(N, KVCO, ICP, R, C1, 0.0, sampling=False)
    wn, zeta, wc, w3 = second_order()
    assert zeta == pytest.approx(1.031, abs=1e-3)
    assert loop.crossover() == pytest.approx(wc / (2 * math.pi), rel=1e-9)
    assert loop.bandwidth() == pytest.approx(w3 / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin() == pytest.approx(math.degrees(math.atan(wc * R * C1)), rel=1e-9)


def test_second_order_loop_at_low_damping():
    loop = Loop(N, KVCO, ICP, R / 4, C1, 0.0, sampling=False)
    wn, zeta, wc, w3 = second_order(r=R / 4)
    assert zeta < 0.3
    assert loop.bandwidth() == pytest.approx(w3 / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin() == pytest.approx(math.degrees(math.atan(wc * R / 4 * C1)), rel=1e-9)


def test_closed_loop_and_error_transfer_add_to_one():
    loop = Loop(N, KVCO, ICP, R, C1, 1.2e-12)
    f = np.logspace(4, 9, 11)
    assert np.allclose(loop.closed_loop(f) + loop.error_transfer(f), 1.0)
    assert abs(loop.closed_loop(1e3)) == pytest.approx(1.0, abs=1e-6)
    assert abs(loop.error_transfer(1e3)) < 1e-3


def test_delay_lowers_phase_margin_by_half_a_period():
    plain = Loop(N, KVCO, ICP, R, C1, 1.2e-12, sampling=False)
    sampled = Loop(N, KVCO, ICP, R, C1, 1.2e-12, sampling=True)
    fc = plain.crossover()
    assert sampled.crossover() == pytest.approx(fc, rel=1e-12)
    lost = math.degrees(2 * math.pi * fc * PERIOD / 2)
    assert plain.phase_margin() - sampled.phase_margin() == pytest.approx(lost, rel=1e-9)
    assert 2.5 < lost < 4.0


def test_doubled_pump_current_moves_crossover():
    one = Loop(N, KVCO, ICP, R, C1, 0.0, sampling=False)
    two = Loop(N, KVCO, 2 * ICP, R, C1, 0.0, sampling=False)
    assert one.crossover() == pytest.approx(second_order()[2] / (2 * math.pi), rel=1e-9)
    assert two.crossover() == pytest.approx(second_order(icp=2 * ICP)[2] / (2 * math.pi), rel=1e-9)
    # well damped, so nearly proportional to the current
    assert 1.9 < two.crossover() / one.crossover() < 2.0


def test_design_point():
    loop = Loop(N, KVCO, ICP, R, C1, 1.2e-12)
    assert loop.bandwidth() / 1e6 == pytest.approx(7.47, abs=0.01)
    assert loop.phase_margin() == pytest.approx(63.9, abs=0.1)


def test_step_response_against_closed_form():
    # C2 a ten-thousandth of C1, no delay, low damping
    loop = Loop(N, KVCO, ICP, R / 4, C1, C1 / 1e4, sampling=False)
    wn, zeta, _, _ = second_order(r=R / 4)
    wd = wn * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 400e-9, 101)
    step = -205e-12
    expected = step * np.exp(-zeta * wn * times) * (
        np.cos(wd * times) - zeta * wn / wd * np.sin(wd * times))
    assert np.max(np.abs(loop.step_response(times, step) - expected)) < 0.01 * abs(step)


def test_step_response_delay_slows_the_first_correction():
    plain = Loop(N, KVCO, ICP, R, C1, 1.2e-12, sampling=False)
    sampled = Loop(N, KVCO, ICP, R, C1, 1.2e-12)
    times = np.array([0.0, 2e-9, 400e-9])
    assert sampled.step_response(times, 1e-10)[1] == pytest.approx(1e-10, rel=1e-9)
    assert plain.step_response(times, 1e-10)[1] < 0.99e-10
    assert abs(sampled.step_response(times, 1e-10)[2]) < 2e-12
    assert abs(plain.step_response(times, 1e-10)[2]) < 2e-12


@pytest.mark.parametrize("argument", ["n", "kvco", "icp", "r", "c1"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_bad_loop_values_fail(argument, value):
    values = dict(n=N, kvco=KVCO, icp=ICP, r=R, c1=C1, c2=1.2e-12)
    values[argument] = value
    with pytest.raises(LoopError):
        Loop(**values)


# sweep over channels and passive spread

def test_lock_point_on_a_straight_curve():
    blocks = loop_blocks.make()
    vctrl, kvco = linear.lock_point(blocks, 1, 8.0e9, 32)
    assert vctrl == pytest.approx(0.35 - 0.05e9 / loop_blocks.KVCO, rel=1e-12)
    assert kvco == pytest.approx(loop_blocks.KVCO, rel=1e-9)


def test_lock_point_uses_the_measured_piece():
    blocks = loop_blocks.make()
    voltages = np.array(blocks["voltages"])
    # steeper above 0.4 V: twice the gain
    blocks["curves"][1] = (8.05e9 + 4e9 * (voltages - 0.35)
                           + 4e9 * np.clip(voltages - 0.4, 0, None)).tolist()
    vctrl, kvco = linear.lock_point(blocks, 1, 8.45e9)
    assert vctrl == pytest.approx(0.425, rel=1e-9)
    assert kvco == pytest.approx(8e9, rel=1e-9)


def test_sweep_of_the_made_up_corner():
    result = linear.sweep(loop_blocks.make())
    table = result["cases"]
    assert len(table) == 13 * 4
    assert [case["band"] for case in table[::4]] == [13, 12, 11, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1]
    assert all(case["code"] == 7 for case in table)
    # the mean of up and dn is code times the unit at every voltage
    assert table[0]["icp"] == pytest.approx(7 * 8e-6 / 0.8, rel=1e-9)
    assert table[-1]["icp"] == pytest.approx(7 * 8e-6 / 1.2, rel=1e-9)

    # N = 20 is the widest and N = 32 the narrowest, with kvco and icp R alike
    low, high, margin = (result[key] for key in
                         ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg"))
    assert low["n"] == 32 and high["n"] == 20
    loop = Loop(32, 4e9, 56e-6 / low["r"], 4.5e3 * low["r"], 30e-12 * low["c"],
                1.2e-12 * low["c"])
    assert low["value"] == pytest.approx(loop.bandwidth() / 1e6, rel=1e-9)
    assert low["value"] < high["value"]
    assert margin["value"] == min(case["phase_margin_deg"] for case in table)
    assert low["kvco"] == pytest.approx(4e9, rel=1e-9)


def test_resistor_spread_keeps_icp_r():
    result = linear.sweep(loop_blocks.make())
    for case in result["cases"]:
        assert case["icp"] * case["r"] == pytest.approx(7 * 8e-6, rel=1e-12)


def test_rscale_of_the_corner_scales_the_pump():
    blocks = loop_blocks.changed(("rscale",), 1.2)
    case = linear.sweep(blocks)["cases"][0]
    assert case["icp"] == pytest.approx(7 * 8e-6 * 1.2 / case["r"], rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_both_orders(order):
    table = [dict(n=20, band=13, code=7, kvco=4e9, r=0.8, c=0.9, bandwidth_mhz=6.0),
             dict(n=32, band=1, code=5, kvco=5e9, r=1.2, c=1.1, bandwidth_mhz=9.0)][::order]
    assert linear.worst(table, "bandwidth_mhz", min)["n"] == 20
    assert linear.worst(table, "bandwidth_mhz", max)["n"] == 32
    assert linear.worst(table, "bandwidth_mhz", max)["value"] == 9.0
    assert linear.worst(table, "bandwidth_mhz", min)["code"] == 7


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(LoopError):
        linear.worst([], "bandwidth_mhz", min)
    with pytest.raises(LoopError):
        linear.worst([dict(n=20, band=0, code=1, kvco=1, r=1, c=1, bandwidth_mhz=math.nan)],
                     "bandwidth_mhz", min)


@pytest.mark.parametrize("path, value", [
    (("curves",), None),
    (("pump", "up"), None),
    (("detector", "offset"), None),
    (("table",), None),
    (("filter", "c2"), None),
    (("vdd",), math.nan),
    (("table",), [7] * 15),
    (("table",), [0] * 16),
    (("pump", "dn"), [[math.nan] * 8] * 15),
    (("voltages",), list(np.linspace(0.7, 0.0, 15))),
    (("detector", "offset"), {"1": 1e-12}),
])
def test_garbled_blocks_fail(path, value):
    with pytest.raises(BlocksError):
        linear.sweep(loop_blocks.changed(path, value))


def test_nan_in_one_curve_fails():
    blocks = loop_blocks.make()
    blocks["curves"][5][3] = math.nan
    with pytest.raises(BlocksError):
        linear.sweep(blocks)


def test_target_outside_every_band_fails_naming_n_and_band():
    blocks = loop_blocks.make()
    # every band 0.95 GHz slower: N = 32 wants 8 GHz, band 0 reaches 7.95 GHz
    blocks["curves"] = [[value - 0.95e9 for value in curve] for curve in blocks["curves"]]
    with pytest.raises(LoopError, match=r"N = 32, band 0"):
        linear.sweep(blocks)
