"""The frac bench's own steps: seeds, words, the fractional codes and the sweep over fractional N."""

import math
import multiprocessing
import pathlib

import json

import numpy as np
import pytest

from benches import frac, ngspice
from model import fractional, linear
from tests.cases import loop_blocks

CASES = pathlib.Path(__file__).resolve().parent / "cases"


SCREEN_S = [-150e-12, 0.0, 150e-12]


def screen(seed, up, down, offsets=SCREEN_S):
    charges = [(up if offset > 0 else down) * offset for offset in offsets]
    return dict(seed=seed, offsets=list(offsets), charges=charges)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_is_the_largest_kink_in_both_orders(order):
    # the offset study's screen of four points
    four = [-250e-12, -80e-12, 80e-12, 250e-12]
    screens = [screen(3, 57e-6, 56e-6, four), screen(8, 54e-6, 58e-6, four),
               screen(12, 58e-6, 56e-6, four)][::order]
    seed, kinks = frac.worst_seed(screens)
    # seed 8 has the largest kink in size, with the DN side steeper
    assert seed == 8
    assert kinks[8] == pytest.approx(-4 / 56, rel=1e-9)
    assert kinks[3] == pytest.approx(1 / 56.5, rel=1e-9)


def test_no_screened_seed_fails():
    with pytest.raises(ngspice.SimulationError):
        frac.worst_seed([])
    with pytest.raises(ngspice.SimulationError):
        frac.rank_seeds([])


@pytest.mark.parametrize("order", [1, -1])
def test_rank_takes_the_largest_departure_in_both_orders(order):
    screens = [screen(3, 57e-6, 56e-6), screen(8, 54e-6, 58e-6), screen(12, 58e-6, 56e-6)][::order]
    seed, departures, kinks = frac.rank_seeds(screens)
    assert seed == 8
    # the middle point stands 0.2 fC off a line of 56 uA through -8.7, 0 and +8.1 fC
    assert departures[8] == pytest.approx(0.2e-15 / 56e-6, rel=1e-9)
    assert departures[3] == pytest.approx(departures[8] / 4, rel=1e-9)
    assert kinks[8] == pytest.approx(-4 / 56, rel=1e-9)


def test_screen_holds_a_point_in_the_middle():
    # in output periods from the stretch: 150 ps is 1.2 periods at 8 GHz
    assert min(abs(offset) for offset in frac.SCREEN) < 0.12
    assert min(frac.SCREEN) <= -1.2 and max(frac.SCREEN) >= 1.2


def test_offsets_sit_past_the_stretch_in_output_periods():
    point = dict(n=32.0)
    found = frac.offsets_at(point, [-1.0, 0.0, 2.0])
    # 125 ps periods at 8 GHz: two, three and five periods late
    assert found == pytest.approx([250e-12, 375e-12, 625e-12], rel=1e-12)
    assert frac.offsets_at(dict(n=20.0), [0.0]) == pytest.approx([600e-12], rel=1e-12)
    # the curve stays on the UP side and reaches past the wander of two periods
    assert frac.STRETCH + min(frac.OFFSETS) > 0
    assert max(frac.OFFSETS) > 2 and min(frac.OFFSETS) < -2


def test_screen_that_falls_fails_the_rank():
    with pytest.raises(ngspice.SimulationError, match="seed 4"):
        frac.rank_seeds([screen(4, -50e-6, -50e-6)])


@pytest.mark.parametrize("offsets, charges", [([-150e-12, 150e-12], [-7e-15, 7e-15]),
                                              ([-150e-12, 0, 0], [-7e-15, 0, 1e-15]),
                                              (SCREEN_S, [-7e-15, math.nan, 7e-15])])
def test_short_or_garbled_screen_fails_the_rank(offsets, charges):
    with pytest.raises(ngspice.SimulationError, match="seed 2"):
        frac.rank_seeds([dict(seed=2, offsets=offsets, charges=charges)])


def test_words_of_the_fractional_rows():
    assert frac.fraction_n(frac.JITTER_FRACTION) == 31.5 + 2 ** -9
    word, mean = frac.fraction_word(2 ** -10)
    assert word == 31 * 2 ** 24 + 2 ** 14 and mean == 31 + 2 ** -10
    counts = frac.sequence(frac.fraction_word(frac.JITTER_FRACTION)[0], 1 << 14)
    assert counts.mean() == pytest.approx(31.5 + 2 ** -9, abs=1e-3)
    assert counts.min() >= 28 and counts.max() <= 35


def test_every_spur_channel_has_whole_tone_periods_in_a_run():
    words = {label: frac.fraction_word(fraction)[0] % frac.M
             for label, fraction in frac.SPUR_FRACTIONS.items()}
    assert words["2^-14"] == 1 << 10 and words["1 - 2^-12"] == (1 << 24) - (1 << 12)
    for word in words.values():
        period = fractional.tone_period(word)
        assert frac.CYCLES % period == 0 and frac.CYCLES // period >= 2
    # the lowest tone of 2^-14, 15.3 kHz, lies inside the row's band from 10 kHz
    assert frac.REFERENCE / fractional.tone_period(words["2^-14"]) > fractional.BAND[0]


def test_channels_share_a_point_only_on_one_band_and_voltage():
    blocks = json.loads((CASES / "blocks_tt.json").read_text())
    points = frac.channel_points(blocks)
    assert [point["labels"] for point in points] == [
        ["jitter", "0.5 + 2^-8"], ["2^-6", "2^-8", "2^-10", "2^-12", "2^-14"],
        ["1 - 2^-8", "1 - 2^-12", frac.SPREAD_ONLY]]
    assert [point["band"] for point in points] == [3, 4, 3]
    assert points[1]["vctrl"] - points[0]["vctrl"] > 0.1
    assert points[2]["vctrl"] - points[0]["vctrl"] > frac.SHARE_VOLTS
    # the seeds are screened where the channel nearest 8 GHz is
    assert frac.screen_point(points) == 2
    with pytest.raises(ngspice.SimulationError):
        frac.screen_point(points[:2])


def test_sweep_over_fractional_n():
    blocks = loop_blocks.make()
    values = [20, 20.5, 31.5, 32]
    result = linear.sweep(blocks, values=values)
    assert sorted({case["n"] for case in result["cases"]}) == values
    assert len(result["cases"]) == 4 * len(values)


def test_lower_codes_lower_the_bandwidth():
    blocks = loop_blocks.make()
    table = linear.sweep(blocks, values=[31.5])["bandwidth_min_mhz"]["value"]
    lower = linear.sweep(blocks, values=[31.5], codes=[6] * 16)["bandwidth_min_mhz"]
    assert lower["value"] < table and lower["code"] == 6


def test_sweep_of_a_preset_takes_the_search():
    blocks = loop_blocks.make()
    middle = [loop_blocks.centre(band) for band in range(16)]
    preset = dict(blocks, bands=[3, 4, 5], curves=[blocks["curves"][band] for band in (3, 4, 5)])
    del preset["hold"]
    found = linear.sweep(preset, values=[28.5, 29, 29.5], middle=middle)
    assert {case["band"] for case in found["cases"]} <= {3, 4, 5}
    with pytest.raises(Exception, match="band"):
        linear.sweep(preset, values=[28.5, 29, 29.5])


def test_sweep_with_a_short_code_list_fails():
    with pytest.raises(linear.LoopError, match="16"):
        linear.sweep(loop_blocks.make(), values=[31.5], codes=[6] * 15)


def test_replot_of_a_missing_run_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        frac.replot(tmp_path, tmp_path / "plot.png")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(ngspice.SimulationError, match="signoff"):
        ngspice.corner()
    offsets = np.array(sorted(frac.OFFSETS))
    assert np.all(np.diff(offsets) > 0) and -offsets[0] == offsets[-1] >= 2.4



class Stub:
    def __init__(self, failures):
        self.failures = failures
        self.steps = []

    def simulate(self, where, name, code, names, extra, state, cycles, maxstep=None, band=None,
                 duty=None):
        assert band == 3 and duty == 0.5
        self.steps.append(maxstep)
        if len(self.steps) <= self.failures:
            raise ngspice.SimulationError(f"{name}: ngspice exit code 1")
        return {"cycles": cycles}


POINT = dict(code=6, vctrl=0.3, band=3, n=31.5)


def stubbed(monkeypatch, failures):
    stub = Stub(failures)
    monkeypatch.setattr(frac.spur, "netlists", lambda where, seed, folder: ({}, ""))
    monkeypatch.setattr(frac.spur, "simulate", stub.simulate)
    monkeypatch.setattr(frac.spur, "charges",
                        lambda where, data, cycles: [1e-15 * data["cycles"][k] / 1e-12 for k in cycles])
    monkeypatch.setattr(frac.spur, "filter_currents",
                        lambda where, data, cycles: [1j * data["cycles"][k] for k in cycles])

    class Where:
        folder = pathlib.Path("/nonexistent")
        name = "tt"
    return stub, Where()


def test_charge_run_keeps_the_second_cycle_of_each_pair(monkeypatch):
    stub, where = stubbed(monkeypatch, 0)
    found = frac.charge_run(where, POINT, [10e-12, -20e-12], state={})
    assert found["charges"] == pytest.approx([10e-15, -20e-15])
    assert found["currents"] == pytest.approx([10e-12j, -20e-12j])
    assert stub.steps == [None]


def test_failed_charge_run_runs_once_more_at_a_finer_step(monkeypatch):
    stub, where = stubbed(monkeypatch, 1)
    frac.charge_run(where, POINT, [10e-12], state={})
    assert stub.steps == [None, frac.RETRY_MAXSTEP]
    stub, where = stubbed(monkeypatch, 2)
    with pytest.raises(ngspice.SimulationError):
        frac.charge_run(where, POINT, [10e-12], state={})


# the spur row's figure

def spur_case(monkeypatch, capsys, levels):
    """frac_spur_dbc from stubbed tone sums, levels[(curve, label)] = (dbc, other_dbc)."""
    def tones(phase, word, reference):
        dbc, other = levels[word]
        return dict(dbc=dbc, frequency=244.1e3, tones=[{}], period=1024, lowest=15.3e3,
                    other_dbc=other, other_frequency=None if other is None else 2.4e6)
    monkeypatch.setattr(frac.fractional, "fraction_tones", tones)
    run = dict(band=4, code=6, n_range=(28, 35), offset_range=(-2.6e-10, 2.6e-10),
               outside=0, cpu=0.1)
    runs, table = {}, {}
    for index, label in enumerate(frac.SPUR_FRACTIONS):
        for name in ("nominal, band 4", "seed 12, band 4"):
            key = (frac.fraction_word(frac.SPUR_FRACTIONS[label])[0] % frac.M, name)
            runs[(name, label)] = dict(run, phase=np.full(4, float(len(table))))
            table[key] = levels.get((name, label), (-60.0, -55.0))
    monkeypatch.setattr(frac.fractional, "fraction_tones",
                        lambda phase, word, reference: tones_of(table, phase, word))
    spread = {}
    tracking = 1e-3 * np.cos(2 * math.pi * 4 * np.arange(1 << 15) / (1 << 15))
    for index, name in enumerate(("nominal, band 4", "seed 12, band 4")):
        spread[float(index)] = levels.get((name, frac.SPREAD_ONLY), (-70.0, -80.0, -75.0))
        runs[(name, frac.SPREAD_ONLY)] = dict(run, phase=np.full(1 << 15, float(index)),
                                              tracking=tracking)
    monkeypatch.setattr(frac.fractional, "tones",
                        lambda phase, reference: spread_tones(*spread[phase[0] / (2 * math.pi)]))
    frac.spur_figures({}, runs)
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def spread_tones(harmonic, off, other):
    """tones() of a spread-only run: one tone on the triangle's third harmonic, one off it."""
    found = [dict(frequency=3 * frac.REFERENCE / 8192, dbc=harmonic),
             dict(frequency=1.114e6, dbc=off)]
    found.sort(key=lambda tone: -tone["dbc"])
    return dict(tones=found, dbc=found[0]["dbc"], frequency=found[0]["frequency"],
                other_dbc=other, other_frequency=2.4e6)


def tones_of(table, phase, word):
    names = [name for key, name in table if key == word]
    dbc, other = table[(word, names[int(phase[0] / (2 * math.pi)) % len(names)])]
    return dict(dbc=dbc, frequency=244.1e3, tones=[{}], period=1024, lowest=15.3e3,
                other_dbc=other, other_frequency=None if other is None else 2.4e6)


@pytest.mark.parametrize("order", [1, -1])
def test_spur_row_takes_the_worst_tone_of_every_channel_and_curve(monkeypatch, capsys, order):
    pair = [(("seed 12, band 4", "2^-14"), (-33.9, -50.0)),
            (("nominal, band 4", "1 - 2^-12"), (-38.2, -51.0))][::order]
    found = spur_case(monkeypatch, capsys, dict(pair))
    assert found["frac_spur_dbc"] == pytest.approx(-33.9)
    assert found["frac_spur_floor_dbc"] == pytest.approx(-50.0)


@pytest.mark.parametrize("order", [1, -1])
def test_spur_row_takes_the_spread_only_run_where_it_is_worst(monkeypatch, capsys, order):
    pair = [(("seed 12, band 4", "2^-14"), (-33.9, -50.0)),
            (("nominal, band 4", frac.SPREAD_ONLY), (-27.6, -31.0, -53.0))][::order]
    found = spur_case(monkeypatch, capsys, dict(pair))
    # the row takes the spread-only channel's tone off the triangle's harmonics
    assert found["frac_spur_dbc"] == pytest.approx(-31.0)
    assert found["frac_spur_ssc_dbc"] == pytest.approx(-27.6)
    assert found["frac_spur_ssc_off_dbc"] == pytest.approx(-31.0)
    assert found["frac_spur_floor_dbc"] == pytest.approx(-50.0)


def test_triangle_harmonics_leave_the_spur_row(monkeypatch, capsys):
    found = spur_case(monkeypatch, capsys, {("seed 12, band 4", "2^-14"): (-33.9, -50.0),
                                            ("nominal, band 4", frac.SPREAD_ONLY):
                                                (-27.6, -44.0, -53.0)})
    assert found["frac_spur_dbc"] == pytest.approx(-33.9)
    assert found["frac_spur_ssc_dbc"] == pytest.approx(-27.6)


def test_spread_only_tone_under_the_others_leaves_the_row(monkeypatch, capsys):
    found = spur_case(monkeypatch, capsys, {("seed 12, band 4", "2^-14"): (-33.9, -50.0),
                                            ("seed 12, band 4", frac.SPREAD_ONLY):
                                                (-45.0, -38.0, -49.0)})
    assert found["frac_spur_dbc"] == pytest.approx(-33.9)
    assert found["frac_spur_ssc_dbc"] == pytest.approx(-38.0)
    assert found["frac_spur_ssc_off_dbc"] == pytest.approx(-38.0)
    assert found["frac_spur_floor_dbc"] == pytest.approx(-49.0)


def test_spur_row_never_reads_under_the_highest_other_bin(monkeypatch, capsys):
    found = spur_case(monkeypatch, capsys, {("nominal, band 4", "2^-8"): (-58.0, -47.5)})
    assert found["frac_spur_dbc"] == pytest.approx(-47.5)


def test_spur_channel_with_no_run_fails(monkeypatch):
    monkeypatch.setattr(frac.fractional, "fraction_tones", lambda *args: None)
    with pytest.raises(ngspice.SimulationError, match="2"):
        frac.spur_figures({}, {})


def test_spread_only_channel_with_no_run_fails():
    with pytest.raises(ngspice.SimulationError, match="spread"):
        frac.spread_only_spurs({("nominal, band 4", "2^-14"): {}})
    with pytest.raises(ngspice.SimulationError, match="spread"):
        frac.spread_only_jitter({})


def test_edge_cases_take_each_point_s_channels_on_its_own_curves():
    points = [dict(curves=["nominal, band 3", "seed 7, band 3"], labels=["jitter", "0.5 + 2^-8"]),
              dict(curves=["nominal, band 4", "seed 7, band 4"], labels=["2^-10", "2^-14"])]
    cases = frac.edge_cases(points)
    assert len(cases) == 8 == len(set(cases))
    assert ("seed 7, band 4", "2^-14") in cases
    assert ("seed 7, band 3", "2^-14") not in cases


def test_edge_workers_share_every_case_once(monkeypatch):
    monkeypatch.setattr(frac, "edge_case", lambda blocks, found, fraction, duty, line=False:
                        (found, fraction, duty, line))
    cases = frac.edge_cases([dict(curves=["a", "b"], labels=["jitter", "2^-12"])])
    taken = multiprocessing.get_context("fork").Value("i", 1)
    found = frac.edge_worker({}, {"a": "A", "b": "B"}, cases, 0.45, taken)
    assert list(found) == cases[1:]
    assert frac.edge_worker({}, {"a": "A", "b": "B"}, cases, 0.45, taken) == {}
    assert found[("a", "2^-12")] == ("A", 2 ** -12, 0.45, False)
    assert found[("b", "jitter")] == ("B", frac.JITTER_FRACTION, 0.45, False)
    assert len(frac.edge_runs({}, "a", "A")) == 1 + len(frac.SPUR_FRACTIONS)


def test_charge_worker_takes_every_task_once_in_turn(monkeypatch):
    monkeypatch.setattr(frac, "charge_run", lambda where, point, offsets, seed=None,
                        state=None, guess=None: dict(seed=seed, vctrl=point["vctrl"],
                                                     guess=guess, suffix=frac.place(point)))
    point = dict(code=6, vctrl=0.4188)
    tasks = [(point, seed, frac.SCREEN, None, {"a": 1.0}) for seed in frac.SEEDS]
    taken = multiprocessing.get_context("fork").Value("i", 0)
    found = frac.charge_worker(None, tasks, taken)
    assert [found[index]["seed"] for index in sorted(found)] == list(frac.SEEDS)
    assert all(run["suffix"] == "_419mv" and run["guess"] == {"a": 1.0} for run in found.values())
    # a second worker on the same count finds nothing left
    assert frac.charge_worker(None, tasks, taken) == {}


def test_charge_worker_starts_where_another_left_off(monkeypatch):
    monkeypatch.setattr(frac, "charge_run", lambda where, point, offsets, seed=None,
                        state=None, guess=None: dict(seed=seed))
    tasks = [(dict(code=6, vctrl=0.3), seed, frac.SCREEN, None, None) for seed in frac.SEEDS]
    taken = multiprocessing.get_context("fork").Value("i", len(frac.SEEDS) - 2)
    assert sorted(frac.charge_worker(None, tasks, taken)) == [len(frac.SEEDS) - 2,
                                                              len(frac.SEEDS) - 1]


# the reference spur at zero charge

def test_current_at_zero_charge_is_carried_on_the_bracketing_pair():
    run = dict(offsets=[300e-12, 375e-12, 450e-12], charges=[-3e-15, 1e-15, 5e-15],
               currents=[1e-6 + 0j, 2e-6 + 1e-6j, 9e-6 + 0j])
    # zero lies three quarters of the way from 300 to 375 ps
    assert frac.zero_charge_current(run) == pytest.approx(1.75e-6 + 0.75e-6j, rel=1e-12)
    backward = {key: value[::-1] for key, value in run.items()}
    assert frac.zero_charge_current(backward) == pytest.approx(1.75e-6 + 0.75e-6j, rel=1e-12)


@pytest.mark.parametrize("run", [
    dict(offsets=[1e-12, 2e-12], charges=[1e-15, 2e-15], currents=[1j, 2j]),
    dict(offsets=[1e-12], charges=[0.0], currents=[1j]),
    dict(offsets=[1e-12, 2e-12], charges=[-1e-15, math.nan], currents=[1j, 2j]),
    dict(offsets=[1e-12, 2e-12], charges=[-1e-15, 1e-15], currents=[1j])])
def test_current_without_a_zero_or_garbled_fails(run):
    with pytest.raises(ngspice.SimulationError):
        frac.zero_charge_current(run)


def test_reference_spur_is_the_worst_run(monkeypatch, capsys):
    monkeypatch.setattr(frac.spur, "filter_impedance", lambda where: 1000.0)

    class Where:
        name = "ss"

    def run(seed, current):
        return dict(seed=seed, offsets=[0.0, 1e-12], charges=[-1e-15, 1e-15],
                    currents=[current, current])

    point = dict(n=31.99, band=4, code=6, kvco=2e9)
    frac.reference_spurs(Where(), point, run(None, 1e-9), [run(1, 1e-8), run(2, 4e-9)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line and not line.startswith("#"))
    # 10 nA through 1 kOhm is 10 uV: 20 log10(2e9 * 1e-5 / 5e8) = -88.0 dBc
    assert float(printed["ref_spur_dbc"]) == pytest.approx(-87.96, abs=0.01)
    assert int(float(printed["ref_spur_worst_seed"])) == 1
    assert float(printed["ref_spur_nominal_dbc"]) == pytest.approx(-107.96, abs=0.01)
    assert int(float(printed["ref_spur_samples"])) == 2


# frac_jitter over the passive spread

def straight_found(blocks, bend=2e-18):
    """A charge curve at the jitter point: 50 uA from the stretch, with a small bow."""
    point = frac.setting(blocks, frac.fraction_n(frac.JITTER_FRACTION))
    offsets = frac.offsets_at(point, frac.OFFSETS)
    zero = offsets[0]
    charges = [50e-6 * (offset - zero) + bend * ((offset - zero) / 1e-10) ** 2
               for offset in offsets]
    return dict(offsets=offsets, charges=charges, figures=dict(slope=50e-6, zero_s=zero))


def two_point_swept(follow=True):
    """Ring runs of every band at rscale 0.8 and 1.2 at 0.35 and 0.40 V only, above the
    jitter point's lock."""
    runs = loop_blocks.swept(follow)
    for run in runs:
        run["voltages"], run["frequencies"] = ([run[key][k] for k in (7, 8)]
                                               for key in ("voltages", "frequencies"))
    return runs


def test_passive_case_at_the_corner_s_own_passives_is_the_edge_run(monkeypatch):
    monkeypatch.setattr(frac, "SETTLE", 64)
    blocks = loop_blocks.make()
    found = straight_found(blocks)
    own = frac.edge_case(blocks, found, frac.JITTER_FRACTION, 0.5, cycles=64)
    same = frac.passive_case(blocks, found, 1.0, 1.0, 0.5, cycles=64)
    assert np.array_equal(own["phase"], same["phase"])
    assert same["scale"] == pytest.approx(1.0, rel=1e-12)


class Captured(Exception):
    pass


def captured_run(monkeypatch, blocks, r, c):
    """passive_case() up to the edge model, with what it hands phase_run()."""
    def stop(model_blocks, band, code, vctrl, counts, mean, residual, *args, **keywords):
        raise Captured(dict(blocks=model_blocks, band=band, vctrl=vctrl, residual=residual,
                            keywords=keywords))
    monkeypatch.setattr(frac.fractional, "phase_run", stop)
    with pytest.raises(Captured) as caught:
        frac.passive_case(blocks, straight_found(blocks), r, c, 0.45)
    return caught.value.args[0]


@pytest.mark.parametrize("r, c", [(0.8, 1.1), (1.2, 0.9)])
def test_passive_case_moves_the_filter_pump_and_ring_with_r_and_c(monkeypatch, r, c):
    blocks = loop_blocks.make()
    blocks["swept"] = two_point_swept()
    nominal = frac.loop_filter.read()
    found = captured_run(monkeypatch, blocks, r, c)
    model = found["blocks"]
    assert (model.r, model.c1, model.c2) == pytest.approx(
        (nominal["r"] * r, nominal["c1"] * c, nominal["c2"] * c), rel=1e-12)
    # the pump follows 1/R exactly in the made-up runs, and the curve's bow with it
    residual, own = found["residual"], straight_found(blocks)
    assert residual.slope == pytest.approx(50e-6 / r, rel=1e-9)
    offset = own["offsets"][-1]
    assert residual(offset) == pytest.approx(2e-18 / r * ((offset - own["offsets"][0]) / 1e-10)
                                             ** 2, rel=1e-6)
    # the ring's slope follows 1/R, and the lock lies outside the run's two points
    target = frac.fraction_n(frac.JITTER_FRACTION) * frac.REFERENCE
    gain = loop_blocks.KVCO / r
    assert found["vctrl"] == pytest.approx(
        loop_blocks.VDD / 2 + (target - loop_blocks.centre(found["band"])) / gain, abs=1e-9)
    assert model.frequency(found["band"], found["vctrl"]) == pytest.approx(target, rel=1e-12)
    assert found["keywords"] == dict(sampling=True, duty=0.45)


def test_passive_case_without_its_ring_or_pump_run_fails(monkeypatch):
    blocks = loop_blocks.make()
    del blocks["swept"]
    with pytest.raises(ngspice.SimulationError, match="no ring run"):
        captured_run(monkeypatch, blocks, 0.8, 0.9)
    blocks = loop_blocks.make()
    del blocks["swept_pump"]
    with pytest.raises(ValueError, match="no pump run"):
        captured_run(monkeypatch, blocks, 1.2, 1.1)


def test_spread_cases_are_both_curves_at_every_passive_combination():
    cases = frac.spread_cases(dict(curves=["nominal", "seed 12"], labels=["jitter"]))
    assert len(cases) == 8 == len(set(cases))
    assert ("seed 12", "jitter", 0.8, 1.1) in cases and ("nominal", "jitter", 1.2, 0.9) in cases


def test_pool_shares_channel_and_passive_cases_and_keeps_a_failed_one(monkeypatch):
    monkeypatch.setattr(frac, "edge_case", lambda blocks, found, fraction, duty, line=False:
                        (found, fraction))

    def passive(blocks, found, r, c, duty):
        if r > 1:
            raise ngspice.SimulationError("no ring run")
        return (found, r, c, duty)
    monkeypatch.setattr(frac, "passive_case", passive)
    point = dict(curves=["a", "b"], labels=["jitter", "2^-12"])
    cases = frac.edge_cases([point]) + frac.spread_cases(point)
    taken = multiprocessing.get_context("fork").Value("i", 0)
    found = frac.edge_worker({}, {"a": "A", "b": "B"}, cases, 0.55, taken)
    assert list(found) == cases
    assert found[("b", "2^-12")] == ("B", 2 ** -12)
    assert found[("b", "jitter", 0.8, 0.9)] == ("B", 0.8, 0.9, 0.55)
    assert "no ring run" in found[("a", "jitter", 1.2, 1.1)]["error"]


SPREAD = [(0.8, 0.9), (0.8, 1.1), (1.2, 0.9), (1.2, 1.1)]

# the largest random part, the largest edge part and the largest sum each lie in another case
RANDOM = {(0.8, 0.9): 1.0e-12, (0.8, 1.1): 2.9e-12, (1.2, 0.9): 2.5e-12, (1.2, 1.1): 0.5e-12}
EDGES = {(0.8, 0.9): {"a": 3.0e-12, "b": 2.0e-12}, (0.8, 1.1): {"a": 1.0e-12, "b": 0.5e-12},
         (1.2, 0.9): {"a": 2.0e-12, "b": 2.2e-12}, (1.2, 1.1): {"a": 3.1e-12, "b": 0.1e-12}}


def reordered(mapping, order):
    return {key: (reordered(value, order) if isinstance(value, dict) else value)
            for key, value in list(mapping.items())[::order]}


@pytest.mark.parametrize("order", [1, -1])
def test_spread_worst_adds_each_case_in_power_and_takes_the_worst(order):
    worst, found = frac.spread_worst(reordered(RANDOM, order), reordered(EDGES, order))
    assert (worst["r"], worst["c"], worst["curve"]) == (1.2, 0.9, "b")
    assert worst["total"] == pytest.approx(math.sqrt(2.5 ** 2 + 2.2 ** 2) * 1e-12, rel=1e-12)
    assert [(case["r"], case["c"]) for case in found] == SPREAD
    assert found[0]["total"] == pytest.approx(math.sqrt(10) * 1e-12, rel=1e-12)
    assert found[0]["curve"] == "a"


@pytest.mark.parametrize("change", ["random", "edges", "curves", "nan"])
def test_spread_worst_with_a_missing_or_garbled_case_fails(change):
    random, edges = dict(RANDOM), {key: dict(value) for key, value in EDGES.items()}
    if change == "random":
        del random[(0.8, 1.1)]
    elif change == "edges":
        del edges[(1.2, 1.1)]
    elif change == "curves":
        edges[(0.8, 0.9)] = {}
    else:
        edges[(1.2, 0.9)]["b"] = math.nan
    with pytest.raises(ngspice.SimulationError):
        frac.spread_worst(random, edges)


def spread_runs(skip=None, error=None):
    runs = {}
    for key, curves in EDGES.items():
        for name, value in curves.items():
            if (name, *key) == skip:
                continue
            runs[(name, "jitter", *key)] = dict(
                phase=np.full(4, value), kvco=4e9, vctrl=0.3, slope=50e-6, scale=1.0,
                bandwidth=8e6, band=3, code=6, n_range=(28, 35),
                offset_range=(1e-10, 6e-10), outside=0, cpu=4.0)
            if (name, *key) == error:
                runs[(name, "jitter", *key)] = dict(error="LoopError: band 3 at rscale 0.8")
    return runs


def test_spread_figures_print_the_worst_case(monkeypatch, capsys):
    monkeypatch.setattr(frac.fractional, "jitter", lambda phase, carrier, reference: phase[0])
    random = dict(all=[dict(r=r, c=c, rj=value) for (r, c), value in RANDOM.items()])
    frac.spread_figures(random, spread_runs(), ["a", "b"], 7.9e9, (1.0e-12, "a"))
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines()
                   if " = " in line and not line.startswith("#"))
    assert float(printed["frac_jitter_ps"]) == pytest.approx(math.hypot(2.5, 2.2), rel=1e-5)
    assert float(printed["frac_jitter_random_ps"]) == pytest.approx(2.5, rel=1e-5)
    assert float(printed["frac_jitter_edge_ps"]) == pytest.approx(2.2, rel=1e-5)
    assert "R +20%, C -10%" in out and "32.0 s of CPU" in out


@pytest.mark.parametrize("skip, error", [(("a", 0.8, 1.1), None), (None, ("b", 1.2, 1.1))])
def test_spread_figures_with_a_missing_or_failed_run_fail(monkeypatch, skip, error):
    monkeypatch.setattr(frac.fractional, "jitter", lambda phase, carrier, reference: phase[0])
    random = dict(all=[dict(r=r, c=c, rj=value) for (r, c), value in RANDOM.items()])
    with pytest.raises(ngspice.SimulationError, match="R [+-]20%"):
        frac.spread_figures(random, spread_runs(skip, error), ["a", "b"], 7.9e9,
                               (1.0e-12, "a"))


def printed_figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines()
                                                   if " = " in line and not line.startswith("#"))}


@pytest.mark.parametrize("edge, row", [(2.0, math.hypot(2.9, 2.0)), (1.0, math.hypot(2.5, 2.2))])
def test_jitter_row_takes_the_spread_only_run_where_it_is_worst(monkeypatch, capsys, edge, row):
    monkeypatch.setattr(frac.fractional, "jitter", lambda phase, carrier, reference: phase[0])
    random = dict(all=[dict(r=r, c=c, rj=value) for (r, c), value in RANDOM.items()])
    frac.spread_figures(random, spread_runs(), ["a", "b"], 7.9e9, (edge * 1e-12, "b"))
    found = printed_figures(capsys.readouterr().out)
    # the spread-only run takes the highest random part, 2.9 ps at R -20%, C +10%
    assert found["frac_jitter_ssc_edge_ps"] == pytest.approx(edge, rel=1e-5)
    assert found["frac_jitter_ssc_ps"] == pytest.approx(math.hypot(2.9, edge), rel=1e-5)
    assert found["frac_jitter_ps"] == pytest.approx(row, rel=1e-5)
    assert found["frac_jitter_random_ps"] == pytest.approx(2.5, rel=1e-5)


@pytest.mark.parametrize("edge", [0.0, math.nan, -1e-12])
def test_jitter_row_with_a_garbled_spread_only_run_fails(monkeypatch, edge):
    monkeypatch.setattr(frac.fractional, "jitter", lambda phase, carrier, reference: phase[0])
    random = dict(all=[dict(r=r, c=c, rj=value) for (r, c), value in RANDOM.items()])
    with pytest.raises(ngspice.SimulationError, match="spread-only"):
        frac.spread_figures(random, spread_runs(), ["a", "b"], 7.9e9, (edge, "b"))


# spread spectrum alone at N = 32

def test_spread_only_word_and_depth():
    word, step = frac.spread_word()
    assert word == 32 << 24 and step == (word * 157) >> 27 == 628
    # the depth is the register's value out of reset
    registers = (pathlib.Path(frac.ROOT) / "rtl" / "registers.sv").read_text()
    assert f"depth <= 8'd{frac.SPREAD_DEPTH};" in registers
    # the record holds whole periods of the triangle
    assert frac.CYCLES % frac.mash.PERIOD == 0


def test_edge_cases_take_the_spread_only_channel_on_both_curves(monkeypatch):
    points = [dict(curves=["nominal, band 3", "seed 7, band 3"],
                   labels=["1 - 2^-12", frac.SPREAD_ONLY])]
    cases = frac.edge_cases(points)
    assert ("seed 7, band 3", frac.SPREAD_ONLY) in cases and len(cases) == 4
    monkeypatch.setattr(frac, "spread_only_case",
                        lambda blocks, found, duty: ("spread", found, duty))
    assert frac.edge_run({}, {"seed 7, band 3": "B"}, ("seed 7, band 3", frac.SPREAD_ONLY),
                         0.45) == (("seed 7, band 3", frac.SPREAD_ONLY), ("spread", "B", 0.45))


def spread_curve(blocks, bend=0.0):
    """A charge curve at N = 32: 56 uA from the stretch, bent by bend on the late side."""
    point = frac.setting(blocks, 32.0)
    offsets = frac.offsets_at(point, frac.OFFSETS)
    zero = offsets[0]
    charges = [56e-6 * (offset - zero) * (1 + (bend if offset > zero else 0.0))
               for offset in offsets]
    figures = fractional.figures(offsets, charges, about=None)
    return dict(offsets=offsets, charges=charges, figures=figures)


def test_spread_only_run_follows_the_triangle(monkeypatch):
    monkeypatch.setattr(frac, "SETTLE", 1024)
    blocks = loop_blocks.make()
    run = frac.spread_only_case(blocks, spread_curve(blocks), 0.5, cycles=frac.mash.PERIOD)
    assert run["n_range"][0] <= 30 and run["n_range"][1] >= 34
    assert run["top"] == 32.0 and 31.9 < run["mean"] < 31.95
    # against N = 32 the triangle would be 157 cycles deep; against the words only the
    # MASH's wander through the loop and the loop's square wave are left
    assert np.ptp(run["phase"]) < 0.2
    fundamental = [abs(np.fft.rfft(run[key])[1]) for key in ("phase", "tracking")]
    assert fundamental[0] == pytest.approx(fundamental[1], rel=0.05)
    assert run["lead"] == pytest.approx(375e-12 - 100e-12, abs=1e-15)


def test_spread_only_run_with_a_part_period_fails():
    blocks = loop_blocks.make()
    with pytest.raises(ngspice.SimulationError, match="whole triangle periods"):
        frac.spread_only_case(blocks, spread_curve(blocks), 0.5, cycles=5000)


def test_triangle_harmonics_are_bins_of_30_5_khz():
    harmonic = frac.REFERENCE / frac.mash.PERIOD
    assert frac.on_harmonic(3 * harmonic, 1 << 15)
    assert not frac.on_harmonic(3 * harmonic + frac.REFERENCE / (1 << 15), 1 << 15)
    assert not frac.on_harmonic(36.5 * harmonic, 1 << 15)
