"""Linear loop model; the detector's sampling is a zero-order hold, exp(-s T/2)."""

import math

import numpy as np
import pytest

from tests.cases import loop_blocks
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


def test_corner_r_takes_its_own_pump_and_a_swept_r_its_run():
    blocks = loop_blocks.changed(("rscale",), 1.2)
    cases = linear.sweep(blocks)["cases"]
    own = [case for case in cases if case["r"] == 1.2]
    swept = [case for case in cases if case["r"] == 0.8]
    assert own and swept
    # the up and down tilts cancel in the mean: 7 units at the corner, 7 / 0.8 in the run
    assert own[0]["icp"] == pytest.approx(7 * 8e-6, rel=1e-9)
    assert swept[0]["icp"] == pytest.approx(7 * 8e-6 / 0.8, rel=1e-9)


@pytest.mark.parametrize("follow", [0.5, 1.5])
def test_pump_that_does_not_follow_v_over_r_moves_the_bandwidth(follow):
    blocks = loop_blocks.make()
    blocks["swept_pump"] = loop_blocks.swept_pump(follow)
    table = linear.sweep(blocks)["cases"]
    for r in (0.8, 1.2):
        case = n32(table, r, 0.9)
        assert case["icp"] == pytest.approx(7 * 8e-6 * r ** -follow, rel=1e-9)
        loop = Loop(32, case["kvco"], case["icp"], 4.5e3 * r, 30e-12 * 0.9, 1.2e-12 * 0.9)
        assert case["bandwidth_mhz"] == pytest.approx(loop.bandwidth() / 1e6, rel=1e-9)
    # a pump that falls short of V/R narrows the loop at low R, one that overshoots widens it
    low, high = n32(table, 0.8, 0.9), n32(table, 1.2, 0.9)
    ratio = low["bandwidth_mhz"] / high["bandwidth_mhz"]
    assert (ratio < 0.98) if follow < 1 else (ratio > 1.02)


def test_missing_swept_pump_run_fails_naming_rscale():
    blocks = loop_blocks.make()
    blocks["swept_pump"] = [run for run in blocks["swept_pump"] if run["rscale"] != 1.2]
    with pytest.raises(LoopError, match=r"no pump run at rscale 1.2"):
        linear.sweep(blocks)
    del blocks["swept_pump"]
    with pytest.raises(LoopError, match=r"no pump run at rscale 0.8"):
        linear.sweep(blocks)


def test_swept_pump_run_without_the_code_fails():
    blocks = loop_blocks.make()
    run = blocks["swept_pump"][0]
    keep = [index for index, code in enumerate(run["codes"]) if code != 7]
    for key in ("up", "dn"):
        run[key] = [run[key][index] for index in keep]
    run["codes"] = [run["codes"][index] for index in keep]
    with pytest.raises(LoopError, match=r"no current for code 7"):
        linear.sweep(blocks)


@pytest.mark.parametrize("field, value", [
    ("up", "short"),
    ("dn", "nan"),
    ("voltages", "reversed"),
    ("codes", [0]),
    ("rscale", -1.0),
])
def test_garbled_swept_pump_run_fails(field, value):
    blocks = loop_blocks.make()
    run = blocks["swept_pump"][0]
    if value == "short":
        run[field] = run[field][:-1]
    elif value == "nan":
        run[field][0][0] = math.nan
    elif value == "reversed":
        run[field] = run[field][::-1]
    else:
        run[field] = value
    with pytest.raises(BlocksError):
        linear.sweep(blocks)


def test_repeated_swept_pump_run_fails():
    blocks = loop_blocks.make()
    blocks["swept_pump"].append(dict(blocks["swept_pump"][0]))
    with pytest.raises(BlocksError, match="repeats rscale"):
        linear.sweep(blocks)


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


# every resistor swept together

def n32(table, r, c):
    return next(case for case in table if case["n"] == 32 and case["r"] == r and case["c"] == c)


def test_ring_that_does_not_follow_r_keeps_the_bandwidth():
    result = linear.sweep(loop_blocks.make())
    assert result["slope_spread"]["value"] == pytest.approx(0.0, abs=1e-12)
    low, high = n32(result["cases"], 0.8, 0.9), n32(result["cases"], 1.2, 0.9)
    assert low["kvco"] == high["kvco"] == pytest.approx(4e9, rel=1e-9)
    assert low["bandwidth_mhz"] / high["bandwidth_mhz"] == pytest.approx(1.0, abs=0.05)


def test_ring_whose_slope_follows_r_shows_the_1_over_r_bandwidth():
    blocks = loop_blocks.make()
    blocks["swept"] = loop_blocks.swept(follow=True)
    result = linear.sweep(blocks)
    low, high = n32(result["cases"], 0.8, 0.9), n32(result["cases"], 1.2, 0.9)
    assert low["kvco"] == pytest.approx(4e9 / 0.8, rel=1e-9)
    assert high["kvco"] == pytest.approx(4e9 / 1.2, rel=1e-9)
    assert low["bandwidth_mhz"] / high["bandwidth_mhz"] == pytest.approx(1.5, abs=0.08)
    assert result["slope_spread"]["value"] == pytest.approx(0.25, rel=1e-9)
    assert result["slope_spread"]["r"] == 0.8

    # each case is the loop at its own slope and lock voltage
    vctrl = 0.35 + (8e9 - loop_blocks.centre(low["band"])) / (4e9 / 0.8)
    assert low["vctrl"] == pytest.approx(vctrl, rel=1e-9)
    icp = 0.5 * sum(blocks_currents(blocks, low["code"], vctrl)) / 0.8
    loop = Loop(32, 4e9 / 0.8, icp, 4.5e3 * 0.8, 30e-12 * 0.9, 1.2e-12 * 0.9)
    assert low["bandwidth_mhz"] == pytest.approx(loop.bandwidth() / 1e6, rel=1e-9)


def blocks_currents(blocks, code, vctrl):
    from model.blocks import check
    return check(blocks).currents(code, vctrl)


@pytest.mark.parametrize("order", [1, -1])
def test_swept_runs_in_either_order(order):
    blocks = loop_blocks.make()
    blocks["swept"] = loop_blocks.swept(follow=True)[::order]
    result = linear.sweep(blocks)
    assert result["bandwidth_max_mhz"]["r"] == 0.8
    assert result["bandwidth_min_mhz"]["r"] == 1.2


def test_corner_rscale_needs_no_run_of_its_own():
    blocks = loop_blocks.changed(("rscale",), 1.2)
    blocks["swept"] = [run for run in blocks["swept"] if run["rscale"] == 0.8]
    assert len(linear.sweep(blocks)["cases"]) == 13 * 4
    assert linear.swept_rscales(blocks) == [0.8]
    assert linear.swept_rscales(loop_blocks.make()) == [0.8, 1.2]


def test_missing_swept_run_fails_naming_band_and_rscale():
    blocks = loop_blocks.make()
    blocks["swept"] = [run for run in blocks["swept"]
                       if not (run["rscale"] == 1.2 and run["band"] == 1)]
    with pytest.raises(LoopError, match=r"band 1 at rscale 1.2"):
        linear.sweep(blocks)
    del blocks["swept"]
    with pytest.raises(LoopError, match=r"no ring run"):
        linear.sweep(blocks)


def test_swept_run_that_misses_the_target_fails():
    blocks = loop_blocks.make()
    # every band 2 GHz faster at rscale 0.8: no band reaches its channel in the run
    for run in blocks["swept"]:
        if run["rscale"] == 0.8:
            run["frequencies"] = [value + 2e9 for value in run["frequencies"]]
    with pytest.raises(LoopError, match=r"at rscale"):
        linear.sweep(blocks)


@pytest.mark.parametrize("field, value", [
    ("frequencies", [8e9, -1.0]),
    ("frequencies", [8e9, math.nan]),
    ("frequencies", [8e9]),
    ("voltages", [0.4, 0.3]),
    ("rscale", 0.0),
    ("band", 16),
    ("band", 1.5),
])
def test_garbled_swept_run_fails(field, value):
    blocks = loop_blocks.make()
    blocks["swept"] = [{"rscale": 0.8, "band": 1, "voltages": [0.3, 0.4],
                        "frequencies": [7.9e9, 8.3e9]}]
    blocks["swept"][0][field] = value
    with pytest.raises(BlocksError):
        linear.sweep(blocks)


def test_repeated_swept_run_fails():
    blocks = loop_blocks.make()
    blocks["swept"].append(dict(blocks["swept"][0]))
    with pytest.raises(BlocksError, match="repeats"):
        linear.sweep(blocks)


def test_swept_points_are_the_ends_of_each_lock_piece():
    steps = linear.swept_points(loop_blocks.make())
    # N = 32 locks band 1 at 0.3375 V, inside the piece from 0.3 to 0.35 V
    assert steps[1] == pytest.approx([0.3, 0.35], rel=1e-9)
    assert sorted(steps) == list(range(1, 14))
    assert all(len(voltages) == 2 for voltages in steps.values())


def test_nominal_filter_comes_from_the_netlist():
    blocks = loop_blocks.make()
    default = linear.sweep(blocks)["cases"]
    typed = linear.sweep(blocks, nominal=dict(r=4.5e3, c1=30e-12, c2=1.2e-12))["cases"]
    halved = linear.sweep(blocks, nominal=dict(r=2.25e3, c1=30e-12, c2=1.2e-12))["cases"]
    assert [case["bandwidth_mhz"] for case in default] == [case["bandwidth_mhz"] for case in typed]
    assert halved[0]["bandwidth_mhz"] < 0.7 * default[0]["bandwidth_mhz"]


# fractional sampler's hold

HOLD = 2.2e-9


@pytest.mark.parametrize("hold", [1.8e-9, HOLD])
def test_hold_costs_its_own_phase_at_the_crossover(hold):
    plain = Loop(N, KVCO, ICP, R, C1, 1.2e-12)
    held = Loop(N, KVCO, ICP, R, C1, 1.2e-12, hold=hold)
    fc = plain.crossover()
    assert held.crossover() == pytest.approx(fc, rel=1e-9)
    lost = 360 * fc * hold
    assert plain.phase_margin() - held.phase_margin() == pytest.approx(lost, abs=1e-6)
    assert 3.0 < lost < 4.0
    # more delay, more peaking
    assert held.bandwidth() > plain.bandwidth()


def test_zero_hold_gives_exactly_todays_figures():
    f = np.logspace(3, 9, 61)
    for sampling in (True, False):
        plain = Loop(N, KVCO, ICP, R, C1, 1.2e-12, sampling=sampling)
        held = Loop(N, KVCO, ICP, R, C1, 1.2e-12, sampling=sampling, hold=0.0)
        assert np.array_equal(plain.open_loop(f), held.open_loop(f))
        assert plain.bandwidth() == held.bandwidth()
        assert plain.phase_margin() == held.phase_margin()
        times = np.linspace(0, 200e-9, 41)
        assert np.array_equal(plain.step_response(times, 1e-10), held.step_response(times, 1e-10))
    blocks = loop_blocks.make()
    assert linear.sweep(blocks)["cases"] == linear.sweep(blocks, hold=0.0)["cases"]


@pytest.mark.parametrize("hold", [-1e-9, -1e-15, math.nan, math.inf, "long", None])
def test_bad_hold_fails(hold):
    with pytest.raises(LoopError):
        Loop(N, KVCO, ICP, R, C1, 1.2e-12, hold=hold)


def test_step_response_waits_for_the_hold():
    plain = Loop(N, KVCO, ICP, R, C1, 1.2e-12)
    held = Loop(N, KVCO, ICP, R, C1, 1.2e-12, hold=HOLD)
    # half a period and 2.2 ns: no current until 4.2 ns
    times = np.array([0.0, 4.15e-9, 4.4e-9, 600e-9])
    response = held.step_response(times, 1e-10)
    assert response[1] == 1e-10
    assert response[2] < 1e-10
    assert plain.step_response(times, 1e-10)[1] < 0.99e-10
    assert abs(response[3]) < 2e-12


@pytest.mark.parametrize("duty, hold", [(0.55, 2.2e-9), (0.45, 1.8e-9), (0.5, 2e-9)])
def test_hold_is_the_time_the_reference_is_high(duty, hold):
    assert linear.hold_delay(duty) == pytest.approx(hold, rel=1e-12)
    assert linear.hold_delay(duty, 125e6) == pytest.approx(2 * hold, rel=1e-12)


@pytest.mark.parametrize("duty", [0, 1, 1.5, -0.5, math.nan, math.inf, "0.55", True, None])
def test_bad_duty_fails(duty):
    with pytest.raises(LoopError):
        linear.hold_delay(duty)


def test_held_sweep_over_both_duty_ends():
    blocks = loop_blocks.make()
    result = linear.held_sweep(blocks)
    table = result["cases"]
    plain = linear.sweep(blocks)["cases"]
    assert len(table) == 2 * len(plain) == 2 * 13 * 4
    assert [case["duty"] for case in table] == [0.45] * 52 + [0.55] * 52

    # each case is the plain case's loop with the hold
    for case, before in zip(table, plain + plain):
        assert (case["n"], case["r"], case["c"]) == (before["n"], before["r"], before["c"])
        loop = Loop(case["n"], case["kvco"], case["icp"], 4.5e3 * case["r"], 30e-12 * case["c"],
                    1.2e-12 * case["c"], hold=case["hold_s"])
        assert case["phase_margin_deg"] == loop.phase_margin()
        assert case["bandwidth_mhz"] == loop.bandwidth() / 1e6
        assert case["phase_margin_deg"] < before["phase_margin_deg"] - 2.5
        assert case["bandwidth_mhz"] > before["bandwidth_mhz"]

    # the longest hold gives the least margin and widest loop, the shortest the narrowest
    assert result["phase_margin_deg"]["duty"] == 0.55
    assert result["bandwidth_max_mhz"]["duty"] == 0.55
    assert result["bandwidth_min_mhz"]["duty"] == 0.45
    assert result["phase_margin_deg"]["value"] == min(case["phase_margin_deg"] for case in table)
    assert result["bandwidth_min_mhz"]["value"] == min(case["bandwidth_mhz"] for case in table)
    assert result["bandwidth_max_mhz"]["value"] == max(case["bandwidth_mhz"] for case in table)


def test_held_sweep_in_either_duty_order():
    blocks = loop_blocks.make()
    one = linear.held_sweep(blocks, duties=(0.45, 0.55))
    other = linear.held_sweep(blocks, duties=(0.55, 0.45))
    for figure in ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg"):
        assert one[figure] == other[figure]
    assert one["bandwidth_min_mhz"]["duty"] == 0.45
    assert one["phase_margin_deg"]["duty"] == 0.55


@pytest.mark.parametrize("duties", [(), "0.55", 0.55, (0.55, 1.0), (0.55, math.nan), None])
def test_held_sweep_with_bad_duties_fails(duties):
    with pytest.raises(LoopError):
        linear.held_sweep(loop_blocks.make(), duties=duties)
