import json
import math

import numpy as np
import pytest

from benches import noise as bench
from model import noise
from model.noise import NoiseError

# the bench imports its runner as a top-level module, so its error class is taken from there
ngspice = bench.ngspice

CASES = bench.ngspice.ROOT / "tests" / "cases"


class FirstOrderLoop:
    """Stand-in loop whose closed-loop transfer is a single pole at bandwidth."""

    def __init__(self, bandwidth):
        self.bandwidth_hz = bandwidth

    def closed_loop(self, f):
        return 1 / (1 + 1j * np.asarray(f) / self.bandwidth_hz)

    def error_transfer(self, f):
        ratio = 1j * np.asarray(f) / self.bandwidth_hz
        return ratio / (1 + ratio)


def uniform(count):
    return np.arange(count) / count


# ISF moments

def test_sine_isf_has_rms_of_one_over_root_two_and_no_dc():
    phase = uniform(40)
    rms, dc = noise.isf_moments(phase, np.sin(2 * np.pi * phase))
    assert rms == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert dc == pytest.approx(0.0, abs=1e-12)


def test_cosine_with_offset_gives_its_offset_as_dc():
    phase = uniform(36)
    rms, dc = noise.isf_moments(phase, 0.3 + np.cos(2 * np.pi * phase))
    assert dc == pytest.approx(0.3, rel=1e-9)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=1e-9)


def test_moments_do_not_depend_on_sample_order():
    phase = uniform(30)
    gamma = 0.2 + np.sin(2 * np.pi * phase)
    order = np.random.default_rng(1).permutation(30)
    assert noise.isf_moments(phase[order], gamma[order]) == pytest.approx(
        noise.isf_moments(phase, gamma))


def test_repeated_or_out_of_range_phases_fail():
    with pytest.raises(NoiseError):
        noise.cycle_mean([0.1, 0.1, 0.5], [1, 2, 3])
    with pytest.raises(NoiseError):
        noise.cycle_mean([0.1, 0.5, 1.2], [1, 2, 3])
    with pytest.raises(NoiseError):
        noise.cycle_mean([0.1, 0.5, 0.7], [1, float("nan"), 3])
    with pytest.raises(NoiseError):
        noise.cycle_mean([0.1, 0.5, 0.7], ["a", 2, 3])


# phase noise of one node

def test_hajimiri_on_typed_figures():
    # 0.5^2 * 1e-22 / (8 pi^2 * (50 fC)^2 * (1 MHz)^2)
    assert noise.hajimiri(1e6, 0.5, 1e-22, 50e-15) == pytest.approx(1.26651e-10, rel=1e-5)


def test_hajimiri_falls_20_db_a_decade():
    near, far = noise.hajimiri([1e6, 1e7], 0.5, 1e-22, 50e-15)
    assert near / far == pytest.approx(100)


def test_white_and_flicker_parts_are_recovered():
    frequency = np.logspace(4, 8, 41)
    white, flicker = noise.white_flicker(frequency, 3e-22 + 2e-16 / frequency)
    assert white == pytest.approx(3e-22, rel=1e-6)
    assert flicker == pytest.approx(2e-16, rel=1e-6)


def test_white_spectrum_has_no_flicker():
    frequency = np.logspace(4, 8, 41)
    white, flicker = noise.white_flicker(frequency, np.full(41, 5e-22))
    assert (white, flicker) == pytest.approx((5e-22, 0.0), rel=1e-9, abs=1e-30)


def test_negative_or_short_spectra_fail():
    with pytest.raises(NoiseError):
        noise.white_flicker([1e4, 1e5, 1e6], [1e-22, -1e-22, 1e-22])
    with pytest.raises(NoiseError):
        noise.white_flicker([1e4, 1e5], [1e-22, 1e-22])


def stage(points, white, flicker, frequency=np.logspace(4, 8, 21)):
    """A stage whose flicker is split evenly between a PMOS and an NMOS group."""
    half = [(0.5 * flicker / frequency).tolist()] * points
    return dict(phase=uniform(points).tolist(), frequency=frequency.tolist(),
                current_psd=[(white + flicker / frequency).tolist()] * points,
                flicker={"pmos side": dict(type="pmos", psd=half),
                         "nmos side": dict(type="nmos", psd=half)})


def test_ring_noise_of_steady_white_noise_is_three_stages_of_hajimiri():
    phase = uniform(40)
    isf = dict(phase=phase, gamma=np.sin(2 * np.pi * phase), q_max=50e-15)
    level = noise.ring_noise([1e6], isf, stage(12, 1e-22, 0.0))
    assert level[0] == pytest.approx(3 * noise.hajimiri(1e6, 1 / math.sqrt(2), 1e-22, 50e-15),
                                     rel=1e-3)


def test_flicker_reaches_the_ring_only_through_gamma_dc():
    phase = uniform(40)
    frequency = np.logspace(4, 8, 21)
    sine = dict(phase=phase, gamma=np.sin(2 * np.pi * phase), q_max=50e-15)
    offset = dict(phase=phase, gamma=0.3 + np.sin(2 * np.pi * phase), q_max=50e-15)
    quiet = stage(12, 1e-22, 0.0, frequency)
    loud = stage(12, 1e-22, 1e-15, frequency)
    assert noise.ring_noise([1e5], sine, loud)[0] == pytest.approx(
        noise.ring_noise([1e5], sine, quiet)[0], rel=1e-3)
    extra = noise.ring_noise([1e5], offset, loud)[0] - noise.ring_noise([1e5], offset, quiet)[0]
    assert extra == pytest.approx(3 * noise.hajimiri(1e5, 0.3, 1e-15 / 1e5, 50e-15), rel=1e-3)


def test_white_level_is_read_at_the_fundamental_when_the_spectrum_reaches_it():
    phase = uniform(40)
    isf = dict(phase=phase, gamma=np.sin(2 * np.pi * phase), q_max=50e-15, period=125e-12)
    frequency = np.logspace(4, 10.5, 66)
    rising = 1e-22 * (1 + (frequency / 8e9) ** 2)
    quiet = dict(type="pmos", psd=[[0.0] * len(frequency)] * 2)
    wide = dict(phase=[0.0, 0.5], frequency=frequency.tolist(), current_psd=[rising.tolist()] * 2,
                flicker={"p": quiet, "n": dict(quiet, type="nmos")})
    level = noise.ring_noise([1e6], isf, wide)[0]
    assert level == pytest.approx(3 * noise.hajimiri(1e6, 1 / math.sqrt(2), 2e-22, 50e-15),
                                  rel=0.02)
    quiet = dict(type="pmos", psd=[[0.0] * 41] * 2)
    narrow = dict(wide, frequency=frequency[:41].tolist(), current_psd=[rising[:41].tolist()] * 2,
                  flicker={"p": quiet, "n": dict(quiet, type="nmos")})
    assert noise.ring_noise([1e6], isf, narrow)[0] == pytest.approx(level / 2, rel=0.02)


def test_noise_only_at_the_isf_zero_is_not_seen():
    # a sine ISF is zero at phases 0 and 0.5; noise only near them gives far less
    phase = uniform(40)
    isf = dict(phase=phase, gamma=np.sin(2 * np.pi * phase), q_max=50e-15)
    frequency = np.logspace(4, 8, 21)
    points = uniform(4)
    quiet = {"p": dict(type="pmos", psd=np.zeros((4, 21)).tolist()),
             "n": dict(type="nmos", psd=np.zeros((4, 21)).tolist())}
    rows = [(1e-22 if point in (0.0, 0.5) else 1e-30) * np.ones(21) for point in points]
    at_zeros = dict(phase=points.tolist(), frequency=frequency.tolist(), current_psd=rows,
                    flicker=quiet)
    rows = [(1e-30 if point in (0.0, 0.5) else 1e-22) * np.ones(21) for point in points]
    at_peaks = dict(phase=points.tolist(), frequency=frequency.tolist(), current_psd=rows,
                    flicker=quiet)
    quiet = noise.ring_noise([1e6], isf, at_zeros)[0]
    assert quiet < 0.5 * noise.ring_noise([1e6], isf, at_peaks)[0]


# flicker by device group

TOY_WHITE, TOY_FLICKER, TOY_Q = 1e-22, 1e-16, 50e-15


def halves(first, second, points=400, frequency=np.logspace(4, 8, 21)):
    """Gamma = sin 2 pi x with flicker first on the first half of the cycle for the PMOS
    group and second on the second half for the NMOS group, over a white floor."""
    phase = uniform(points)
    isf = dict(phase=phase, gamma=np.sin(2 * np.pi * phase), q_max=TOY_Q)
    early = (phase < 0.5)[:, None] / frequency[None, :]
    late = (phase >= 0.5)[:, None] / frequency[None, :]
    groups = {"pmos": dict(type="pmos", psd=(first * early).tolist()),
              "nmos": dict(type="nmos", psd=(second * late).tolist())}
    total = TOY_WHITE + first * early + second * late
    return isf, dict(phase=phase.tolist(), frequency=frequency.tolist(),
                     current_psd=total.tolist(), flicker=groups)


def toy_level(offset, flicker_power):
    """3 stages of Hajimiri with the white floor (mean of sin^2 is 1/2) and the flicker
    power that reaches phase."""
    return 3 * (0.5 * TOY_WHITE + flicker_power / offset) / (
        8 * math.pi ** 2 * TOY_Q ** 2 * offset ** 2)


def test_groups_on_opposite_halves_add_instead_of_cancelling():
    # each half of sin 2 pi x has a mean of +-1/pi, so each group brings F / pi^2
    isf, toy = halves(TOY_FLICKER, TOY_FLICKER)
    level = noise.ring_noise([1e4], isf, toy)[0]
    assert level == pytest.approx(toy_level(1e4, 2 * TOY_FLICKER / math.pi ** 2), rel=0.02)
    floor = toy_level(1e4, 0.0)
    assert 10 * math.log10(level / floor) > 15


def test_the_result_is_the_sum_of_the_groups_alone():
    isf, both = halves(TOY_FLICKER, 3 * TOY_FLICKER)
    _, early = halves(TOY_FLICKER, 0.0)
    _, late = halves(0.0, 3 * TOY_FLICKER)
    floor = toy_level(1e4, 0.0)
    parts = [noise.ring_noise([1e4], isf, case)[0] - floor for case in (both, early, late)]
    assert parts[0] == pytest.approx(parts[1] + parts[2], rel=0.01)
    assert parts[2] == pytest.approx(3 * parts[1], rel=0.02)


def test_unequal_groups_give_one_result_in_both_orders():
    isf, toy = halves(TOY_FLICKER, 4 * TOY_FLICKER)
    swapped = dict(toy, flicker=dict(reversed(list(toy["flicker"].items()))))
    assert list(swapped["flicker"]) == ["nmos", "pmos"]
    level = noise.ring_noise([1e4], isf, toy)[0]
    assert noise.ring_noise([1e4], isf, swapped)[0] == pytest.approx(level, rel=1e-12)
    assert level == pytest.approx(toy_level(1e4, 5 * TOY_FLICKER / math.pi ** 2), rel=0.02)

    # the same groups on the other halves of the cycle
    _, mirrored = halves(4 * TOY_FLICKER, TOY_FLICKER)
    assert noise.ring_noise([1e4], isf, mirrored)[0] == pytest.approx(level, rel=0.01)


def test_flicker_scale_multiplies_only_the_flicker_part():
    isf, toy = halves(TOY_FLICKER, TOY_FLICKER)
    level = noise.ring_noise([1e4], isf, toy, flicker_scale=10)[0]
    assert level == pytest.approx(toy_level(1e4, 20 * TOY_FLICKER / math.pi ** 2), rel=0.02)
    assert noise.ring_noise([1e4], isf, toy, flicker_scale=0)[0] == pytest.approx(
        toy_level(1e4, 0.0), rel=0.01)
    with pytest.raises(NoiseError):
        noise.ring_noise([1e4], isf, toy, flicker_scale=-1)
    with pytest.raises(NoiseError):
        noise.ring_noise([1e4], isf, toy, flicker_scale="ten")


def test_sides_report_their_own_gamma_dc():
    # F / pi^2 of each side over its mean square flicker F / 2: Gamma_dc = +-sqrt(2) / pi
    isf, toy = halves(TOY_FLICKER, TOY_FLICKER)
    sides = noise.side_summary(noise.flicker_weights(isf, toy), isf)
    for kind, sign in (("pmos", 1), ("nmos", -1)):
        assert sides[kind]["power"] == pytest.approx(TOY_FLICKER / math.pi ** 2, rel=0.02)
        assert sides[kind]["gamma_dc"] == pytest.approx(sign * math.sqrt(2) / math.pi, rel=0.02)


def test_a_missing_group_fails():
    isf, toy = halves(TOY_FLICKER, TOY_FLICKER)
    for kind in ("pmos", "nmos"):
        broken = dict(toy, flicker={name: group for name, group in toy["flicker"].items()
                                    if name != kind})
        with pytest.raises(NoiseError, match=kind):
            noise.ring_noise([1e4], isf, broken)
    for groups in (None, {}, [1, 2]):
        broken = dict(toy, flicker=groups)
        with pytest.raises(NoiseError):
            noise.ring_noise([1e4], isf, broken)
    broken = dict(toy)
    del broken["flicker"]
    with pytest.raises(NoiseError):
        noise.ring_noise([1e4], isf, broken)


@pytest.mark.parametrize("change", [
    lambda group: group.update(type="finfet"),
    lambda group: group.pop("type"),
    lambda group: group.pop("psd"),
    lambda group: group.update(psd=group["psd"][:10]),
    lambda group: group.update(psd=[["a"] * 21] * 400),
    lambda group: group.update(psd=(-np.asarray(group["psd"])).tolist()),
    lambda group: group.update(psd=(np.asarray(group["psd"]) * float("nan")).tolist()),
    lambda group: group.update(psd=(100 * np.asarray(group["psd"])).tolist()),
])
def test_a_garbled_group_fails(change):
    isf, toy = halves(TOY_FLICKER, TOY_FLICKER)
    change(toy["flicker"]["nmos"])
    with pytest.raises(NoiseError):
        noise.ring_noise([1e4], isf, toy)


def test_flicker_coefficient_of_a_pure_flicker_spectrum():
    frequency = np.logspace(3, 10, 71)
    assert noise.flicker_coefficient(frequency, 3e-15 / frequency) == pytest.approx(3e-15)
    with pytest.raises(NoiseError):
        noise.flicker_coefficient([1e9, 1e10], [1e-24, 1e-25])


def test_bias_and_pump_flicker_scale_by_their_own_flicker_part():
    frequency = np.logspace(4, 8, 21)
    bias = dict(bias_frequency=frequency.tolist(), bias_psd=(2e-16 + 2e-12 / frequency).tolist(),
                bias_flicker_psd=(2e-12 / frequency).tolist())
    offset = np.array([1e4, 1e6])
    ten = noise.bias_noise(offset, bias, 5e9, flicker_scale=10)
    assert ten == pytest.approx(5e9 ** 2 * (2e-16 + 2e-11 / offset) / (2 * offset ** 2),
                                rel=1e-6)
    pump = dict(frequency=frequency.tolist(), current_psd=(1e-22 + 1e-18 / frequency).tolist(),
                flicker_psd=(1e-18 / frequency).tolist())
    one = noise.pump_noise(offset, pump, 40e-6, 40e-12, 250e6)
    ten = noise.pump_noise(offset, pump, 40e-6, 40e-12, 250e6, flicker_scale=10)
    assert ten / one == pytest.approx((1e-22 + 1e-17 / offset) / (1e-22 + 1e-18 / offset),
                                      rel=1e-6)


def test_a_missing_or_oversized_flicker_spectrum_fails():
    frequency = np.logspace(4, 8, 21)
    bias = dict(bias_frequency=frequency.tolist(), bias_psd=(2e-16 + 2e-12 / frequency).tolist())
    with pytest.raises(NoiseError, match="no flicker"):
        noise.bias_noise([1e4], bias, 5e9)
    bias["bias_flicker_psd"] = (8e-12 / frequency).tolist()
    with pytest.raises(NoiseError):
        noise.bias_noise([1e4], bias, 5e9)
    pump = dict(frequency=frequency.tolist(), current_psd=[1e-22] * 21,
                flicker_psd=[1e-23] * 20)
    with pytest.raises(NoiseError):
        noise.pump_noise([1e4], pump, 40e-6, 40e-12, 250e6)


# integration and loop shaping

def test_flat_phase_noise_gives_its_closed_form_jitter():
    offset = np.linspace(1e4, 1e8, 101)
    level = np.full(101, 1e-12)
    expected = math.sqrt(2 * 1e-12 * (1e8 - 1e4)) / (2 * math.pi * 8e9)
    assert noise.rms_jitter(offset, level, 8e9) == pytest.approx(expected, rel=1e-12)
    assert noise.rms_jitter(offset, 2 * level, 8e9) == pytest.approx(math.sqrt(2) * expected,
                                                                      rel=1e-12)


def test_jitter_integration_fails_on_bad_input():
    with pytest.raises(NoiseError):
        noise.rms_jitter([1e4, 1e3], [1e-12, 1e-12], 8e9)
    with pytest.raises(NoiseError):
        noise.rms_jitter([1e4, 1e5], [1e-12, -1e-12], 8e9)
    with pytest.raises(NoiseError):
        noise.rms_jitter([1e4, 1e5, 1e6], [1e-12, 1e-12], 8e9)


def test_white_reference_floor_through_a_one_pole_loop():
    # N^2 L0 integrated against 1 / (1 + (f / fb)^2) is N^2 L0 fb (atan(f2/fb) - atan(f1/fb))
    n, floor, bandwidth, reference = 32, 1e-15, 7.5e6, 250e6
    offset = noise.offsets(count=20001)
    free = {name: np.zeros_like(offset) for name in noise.SOURCES}
    free["reference"] = np.full_like(offset, floor)
    curves = noise.shaped(offset, FirstOrderLoop(bandwidth), n, free)
    area = n ** 2 * floor * bandwidth * (math.atan(1e8 / bandwidth) - math.atan(1e4 / bandwidth))
    expected = math.sqrt(2 * area) / (2 * math.pi * n * reference)
    assert noise.rms_jitter(offset, curves["reference"], n * reference) == pytest.approx(
        expected, rel=1e-4)
    assert np.all(curves["ring"] == 0)


def test_oscillator_noise_is_high_passed_and_inputs_low_passed():
    offset = np.array([1e4, 1e8])
    free = {name: np.ones(2) for name in noise.SOURCES}
    curves = noise.shaped(offset, FirstOrderLoop(7.5e6), 32, free)
    assert curves["ring"][0] < 1e-5 and curves["ring"][1] == pytest.approx(1, rel=0.01)
    assert curves["pump"][0] == pytest.approx(1024, rel=1e-5) and curves["pump"][1] < 10


def test_edge_jitter_of_one_ps_at_250_mhz():
    # (2 pi 250 MHz)^2 (1 ps)^2 / 250 MHz = 9.87e-15, -140.1 dBc/Hz
    assert noise.edge_noise(1e-12, 250e6) == pytest.approx(9.8696e-15, rel=1e-4)


def test_filter_noise_at_low_offset():
    r, c1, c2, kvco = 4.5e3, 30e-12, 1.2e-12, 5e9
    expected = 0.5 * 4 * noise.BOLTZMANN * 298.15 * r * (c1 / (c1 + c2)) ** 2 * kvco ** 2 / 1e8
    assert noise.filter_noise(np.array([1e4]), r, c1, c2, kvco, 25.0)[0] == pytest.approx(
        expected, rel=1e-6)


def test_pump_noise_scales_with_its_on_time():
    pump = dict(frequency=[1e4, 1e8], current_psd=[1e-22, 1e-22], flicker_psd=[0.0, 0.0])
    short = noise.pump_noise(np.array([1e6]), pump, 40e-6, 40e-12, 250e6)[0]
    long = noise.pump_noise(np.array([1e6]), pump, 40e-6, 80e-12, 250e6)[0]
    assert long == pytest.approx(2 * short)
    assert short == pytest.approx(0.5 * 0.01 * 1e-22 * (2 * math.pi / 40e-6) ** 2)
    with pytest.raises(NoiseError):
        noise.pump_noise(np.array([1e6]), pump, 40e-6, 5e-9, 250e6)


# worst picks

def test_largest_source_in_both_orders():
    assert noise.largest({"ring": 0.9, "bias": 1.1}) == ("bias", 1.1)
    assert noise.largest({"bias": 1.1, "ring": 0.9}) == ("bias", 1.1)
    assert noise.largest({"bias": 0.9, "ring": 1.1}) == ("ring", 1.1)


def test_largest_fails_on_nothing_or_nan():
    with pytest.raises(NoiseError):
        noise.largest({})
    with pytest.raises(NoiseError):
        noise.largest({"ring": float("nan")})


def sources():
    phase = uniform(30)
    frequency = np.logspace(4, 8, 21)
    return dict(
        temp=25.0,
        setting=dict(kvco=5e9, icp=40e-6, on_time=40e-12),
        isf=dict(phase=phase.tolist(), gamma=(0.2 + np.sin(2 * np.pi * phase)).tolist(),
                 q_max=80e-15),
        ring=dict(stage(12, 3e-22, 1e-16, frequency), bias_frequency=frequency.tolist(),
                  bias_psd=(2e-16 + 2e-12 / frequency).tolist(),
                  bias_flicker_psd=(2e-12 / frequency).tolist()),
        pump=dict(frequency=frequency.tolist(), current_psd=(2e-22 + 1e-18 / frequency).tolist(),
                  flicker_psd=(1e-18 / frequency).tolist()),
        edges=dict(detector=dict(jitter=0.1e-12), divider=dict(jitter=0.07e-12)),
    )


class LoopForEstimate:
    def __init__(self, n, kvco, icp, r, c1, c2, reference=250e6):
        self.bandwidth_hz = 7.5e6 * (icp * r) / (40e-6 * 4.5e3)

    closed_loop = FirstOrderLoop.closed_loop
    error_transfer = FirstOrderLoop.error_transfer

    def bandwidth(self):
        return self.bandwidth_hz


def test_estimate_takes_the_worst_passive_case_and_sums_the_shares():
    result = noise.estimate(sources(), loop_class=LoopForEstimate)
    assert result["rj_ps"] == pytest.approx(max(case["rj_ps"] for case in result["all"]))
    assert result["rj"] == pytest.approx(math.sqrt(sum(v ** 2 for v in result["sources"].values())))
    assert set(result["sources"]) == set(noise.SOURCES)
    assert result["figures"]["rj_ring_ps"] == pytest.approx(1e12 * result["sources"]["ring"])


def test_estimate_fails_without_a_setting_or_with_a_garbled_one():
    broken = sources()
    del broken["setting"]
    with pytest.raises(NoiseError):
        noise.estimate(broken, loop_class=LoopForEstimate)
    broken = sources()
    broken["setting"]["kvco"] = "fast"
    with pytest.raises(NoiseError):
        noise.estimate(broken, loop_class=LoopForEstimate)
    broken = sources()
    del broken["edges"]["divider"]
    with pytest.raises(NoiseError):
        noise.estimate(broken, loop_class=LoopForEstimate)
    broken = sources()
    del broken["isf"]
    with pytest.raises(NoiseError):
        noise.estimate(broken, loop_class=LoopForEstimate)
    broken = sources()
    broken["ring"]["current_psd"] = broken["ring"]["current_psd"][:5]
    with pytest.raises(NoiseError):
        noise.estimate(broken, loop_class=LoopForEstimate)


@pytest.mark.parametrize("order", [1, -1])
def test_each_passive_case_gives_its_own_estimate_in_both_orders(monkeypatch, order):
    monkeypatch.setattr(noise, "SPREAD", noise.SPREAD[::order])
    found = noise.case_jitter(noise.estimate(sources(), loop_class=LoopForEstimate))
    assert sorted(found) == sorted(noise.SPREAD)
    assert len(set(found.values())) == 4
    # each case alone gives the same figure, so r and c are not swapped in the keys
    for case in noise.SPREAD:
        monkeypatch.setattr(noise, "SPREAD", [case])
        alone = noise.estimate(sources(), loop_class=LoopForEstimate)
        assert found[case] == pytest.approx(alone["rj"], rel=1e-12)


def test_per_case_jitter_leaves_the_worst_as_it_was():
    result = noise.estimate(sources(), loop_class=LoopForEstimate)
    found = noise.case_jitter(result)
    assert result["rj"] == max(found.values())
    worst = max(found, key=found.get)
    assert (result["r"], result["c"]) == worst


@pytest.mark.parametrize("change", ["missing", "twice", "nan", "no rj", "no cases"])
def test_a_missing_or_garbled_passive_case_fails(change):
    result = noise.estimate(sources(), loop_class=LoopForEstimate)
    cases = result["all"]
    if change == "missing":
        del cases[2]
    elif change == "twice":
        cases[1] = dict(cases[0])
    elif change == "nan":
        cases[3]["rj"] = math.nan
    elif change == "no rj":
        del cases[0]["rj"]
    else:
        del result["all"]
    with pytest.raises(NoiseError):
        noise.case_jitter(result)


# ISF extraction from a kicked edge train

def kicked_run(gamma, kicks=30, period=125e-12, charge=2e-15, supply=3e-3, vdd=0.7):
    """s1 as a sine whose phase jumps at each kick by gamma(x) charge / q_max."""
    q_max = supply * period / 3
    head = bench.ring.START + bench.LEAD_PERIODS * period
    centres = head + bench.SPACING * period * np.arange(kicks)
    time = np.arange(0, centres[-1] + 3 * period, 0.05e-12)
    cycles = time / period
    for centre in centres:
        before = np.interp(centre, time, cycles) % 1.0
        jump = gamma(before) * charge / q_max / (2 * np.pi)
        cycles = cycles + jump * (time > centre)
    wave = vdd / 2 + 0.3 * np.sin(2 * np.pi * cycles)
    data = {"time": time, "v(ring_s1)": wave, "v(ring_s0)": -wave, "v(ring_pbias)": 0 * wave + 0.4,
            "v(ring_nbias)": 0 * wave + 0.3, "i(vring)": -supply + 0 * wave}
    return data, centres, charge, q_max


def test_kicks_give_back_a_known_isf_with_its_sign():
    def shape(x):
        return 0.2 + np.cos(2 * np.pi * x)
    data, centres, charge, q_max = kicked_run(shape)
    result = bench.kick_response(data, centres, charge, 0.7)
    assert result["q_max"] == pytest.approx(q_max, rel=1e-3)
    assert result["period"] == pytest.approx(125e-12, rel=1e-6)
    assert np.array(result["gamma"]) == pytest.approx(shape(np.array(result["phase"])), abs=0.01)
    assert len(result["gamma"]) == 30


def test_a_lost_crossing_fails():
    data, centres, charge, _ = kicked_run(lambda x: 0 * x)
    late = (data["time"] > centres[5]) & (data["time"] < centres[5] + 150e-12)
    data["v(ring_s1)"][late] = 0.0
    with pytest.raises(ngspice.SimulationError):
        bench.kick_response(data, centres, charge, 0.7)


# netlist handling and result files

RING = """* a ring
.subckt ring vctrl out vdd vss
Na s0 out vdd vdd pmos l=40n nfin=2 $ a
Nb s0 out vss vss nmos l=40n nfin=2 $ b
Nc x s0 vdd vdd pmos l=40n nfin=2
Nd out s0 vss vss nmos l=40n nfin=2
Cs0 s0 vss {cwire}
.ends ring
"""


def test_internal_nets_become_ports():
    text = bench.exposed(RING, "ring", "ring_open", ("s0",))
    assert text.splitlines()[0] == ".subckt ring_open vctrl out vdd vss s0"
    assert text.splitlines()[-1] == ".ends ring_open"


def test_ports_go_before_default_parameters():
    text = bench.exposed(RING.replace("vdd vss\n", "vdd vss rl=6k\n", 1), "ring", "ring_open",
                         ("s0",))
    assert text.splitlines()[0] == ".subckt ring_open vctrl out vdd vss s0 rl=6k"


def test_a_missing_net_or_cell_fails():
    with pytest.raises(ngspice.SimulationError):
        bench.exposed(RING, "ring", "ring_open", ("s9",))
    with pytest.raises(ngspice.SimulationError):
        bench.exposed(RING, "pump", "pump_open", ("s0",))


def test_fragment_keeps_the_devices_on_a_net_and_ties_loose_loads():
    text = bench.fragment(RING, "ring", "s0", "piece", ("out", "vdd", "vss"))
    lines = text.splitlines()
    assert lines[1:3] == ["Na s0 out vdd vdd pmos l=40n nfin=2",
                          "Nb s0 out vss vss nmos l=40n nfin=2"]
    assert "Nc vdd s0 vdd vdd pmos l=40n nfin=2" in lines
    assert "Nd out s0 vss vss nmos l=40n nfin=2" in lines
    assert "Cs0 s0 vss {cwire}" in lines


def test_finfets_are_typed_by_their_model():
    assert bench.finfets(RING, "ring") == {"na": "pmos", "nb": "nmos", "nc": "pmos", "nd": "nmos"}
    # a resistor beside them is left out
    text = RING.replace("Cs0 s0 vss {cwire}", "Rvi s0 vss 1k\nNvi s0 out vss vss nmos_slvt l=40n")
    assert bench.finfets(text, "ring")["nvi"] == "nmos"


@pytest.mark.parametrize("line", [
    "Ne s0 out vdd vdd",
    "Ne s0 out vdd vdd resistor_model l=40n",
    "xinner s0 out vdd vss inverter",
])
def test_a_finfet_without_a_known_model_or_a_nested_cell_fails(line):
    with pytest.raises(ngspice.SimulationError):
        bench.finfets(RING.replace("Cs0 s0 vss {cwire}", line), "ring")


def test_a_cell_without_finfets_or_absent_fails():
    with pytest.raises(ngspice.SimulationError):
        bench.finfets(".subckt filter in vss\nR1 in x 4.5k\nC1 x vss 30p\n.ends filter\n",
                      "filter")
    with pytest.raises(ngspice.SimulationError):
        bench.finfets(RING, "pump")


def test_flicker_columns_are_read_by_their_device_names():
    types = {"npinv1": "pmos", "nninv1": "nmos"}
    found = bench.flicker_columns(CASES / "noise_flicker.dat", "xstage", types)
    assert found["npinv1"] == pytest.approx([4e-22, 4e-23, 4e-24])
    assert found["nninv1"] == pytest.approx([9e-22, 9e-23, 9e-24])


def test_flicker_columns_in_another_order_or_missing_fail():
    types = {"npinv1": "pmos", "nninv1": "nmos"}
    with pytest.raises(ngspice.SimulationError):
        bench.flicker_columns(CASES / "noise_flicker_swapped.dat", "xstage", types)
    with pytest.raises(ngspice.SimulationError):
        bench.flicker_columns(CASES / "noise_flicker.dat", "xbias", types)
    with pytest.raises(ngspice.SimulationError):
        bench.flicker_columns(CASES / "noise_flicker.dat", "xstage", {"npinv1": "pmos"})
    with pytest.raises(ngspice.SimulationError):
        bench.flicker_columns(CASES / "absent.dat", "xstage", types)


def test_a_noise_table_with_text_or_too_few_columns_fails():
    with pytest.raises(ngspice.SimulationError):
        bench.read_table(CASES / "noise_text.dat", 1)
    with pytest.raises(ngspice.SimulationError):
        bench.read_table(CASES / "noise_spectrum.dat", 2)
    with pytest.raises(ngspice.SimulationError):
        bench.read_table(CASES / "absent.dat", 1)
    table = bench.read_table(CASES / "noise_spectrum.dat", 1)
    assert table[0, 1] == pytest.approx(9.69969875e-11)


def test_replot_of_a_folder_without_sources_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        bench.replot(tmp_path, tmp_path / "plot.png")
    (tmp_path / "noise_sources.json").write_text("{\"corner\": \"tt\", \"isf\": ")
    with pytest.raises(ngspice.SimulationError):
        bench.replot(tmp_path, tmp_path / "plot.png")


# the held decks' log checks

def fake_run(monkeypatch, log, code=0):
    def run(command, cwd, capture_output, text, timeout):
        return type("Result", (), {"returncode": code, "stdout": log, "stderr": ""})()
    monkeypatch.setattr(bench.subprocess, "run", run)
    monkeypatch.setattr(bench.ngspice, "spiceinit", lambda folder: None)


@pytest.mark.parametrize("log, failed", [
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
     "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
     "Note: Source stepping completed\n", False),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
     "Note: True gmin stepping completed\n", False),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
     "Warning: True gmin stepping failed\nNote: Starting source stepping\n", True),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting dynamic gmin stepping\n"
     "Note: Dynamic gmin stepping completed\n", True),
    ("Note: Dynamic gmin stepping completed\n", False)])
def test_gmin_stepping_counts_as_failed_only_when_nothing_recovers_it(log, failed):
    assert (bench.unrecovered_stepping(log) is not None) == failed


def test_a_stepping_recovered_by_source_stepping_passes(tmp_path, monkeypatch):
    fake_run(monkeypatch, "Warning: Dynamic gmin stepping failed\n"
                          "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
                          "Note: Source stepping completed\n" + bench.ngspice.DONE + "\n")
    text, _ = bench._simulate(tmp_path, "deck", "r1 a 0 1", "op")
    assert "Source stepping completed" in text


def test_a_recovered_singular_matrix_passes(tmp_path, monkeypatch):
    fake_run(monkeypatch, "Warning: singular matrix:  check nodes a and b\n"
                          "Note: Dynamic gmin stepping completed\n" + bench.ngspice.DONE + "\n")
    text, _ = bench._simulate(tmp_path, "deck", "r1 a 0 1", "op")
    assert "singular" in text
    assert ".options rshunt=1e+12" in (tmp_path / "deck.sp").read_text()


@pytest.mark.parametrize("line", [
    "Warning: gmin stepping failed",
    "Internal Error: incomplete CKTunsetup(), this will cause serious problems",
    "Warning: Noise input source vin has no AC value",
    "Warning from checkvalid: vector noise6.onoise_total is not available or has zero length.",
    "noise simulation(s) aborted",
])
def test_a_failed_noise_run_raises(tmp_path, monkeypatch, line):
    fake_run(monkeypatch, line + "\n" + bench.ngspice.DONE + "\n")
    with pytest.raises(ngspice.SimulationError):
        bench._simulate(tmp_path, "deck", "r1 a 0 1", "op")


def test_an_unfinished_or_failed_run_raises(tmp_path, monkeypatch):
    fake_run(monkeypatch, "Note: all fine\n")
    with pytest.raises(ngspice.SimulationError):
        bench._simulate(tmp_path, "deck", "r1 a 0 1", "op")
    fake_run(monkeypatch, bench.ngspice.DONE + "\n", code=1)
    with pytest.raises(ngspice.SimulationError):
        bench._simulate(tmp_path, "deck", "r1 a 0 1", "op")


def louder(base, scale):
    """The sources as a deck with every flicker coefficient scaled would give them."""
    result = json.loads(json.dumps(base))
    ring, pump = result["ring"], result["pump"]
    extra = sum(np.asarray(group["psd"]) for group in ring["flicker"].values())
    ring["current_psd"] = (np.asarray(ring["current_psd"]) + (scale - 1) * extra).tolist()
    for group in ring["flicker"].values():
        group["psd"] = (scale * np.asarray(group["psd"])).tolist()
    for spectrum, part in ((ring, "bias_"), (pump, "")):
        flicker = np.asarray(spectrum[f"{part}flicker_psd"])
        total = f"{part}psd" if part else "current_psd"
        spectrum[total] = (np.asarray(spectrum[total]) + (scale - 1) * flicker).tolist()
        spectrum[f"{part}flicker_psd"] = (scale * flicker).tolist()
    return result


def test_flicker_scale_matches_sources_with_ten_times_the_flicker():
    base = sources()
    nominal = noise.estimate(base, loop_class=LoopForEstimate)
    scaled = noise.estimate(base, loop_class=LoopForEstimate, flicker_scale=10)
    direct = noise.estimate(louder(base, 10), loop_class=LoopForEstimate)
    assert scaled["rj_ps"] == pytest.approx(direct["rj_ps"], rel=1e-3)
    for name in ("ring", "bias", "pump"):
        assert scaled["sources"][name] == pytest.approx(direct["sources"][name], rel=1e-3)
        assert scaled["sources"][name] > nominal["sources"][name]
    for name in ("filter", "divider", "detector", "reference"):
        assert scaled["sources"][name] == pytest.approx(nominal["sources"][name], rel=1e-9)
