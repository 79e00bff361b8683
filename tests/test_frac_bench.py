"""The frac bench's own steps: seeds, words, the fractional codes and the sweep over fractional N."""

import math
import multiprocessing
import pathlib

import numpy as np
import pytest

from benches import frac, ngspice
from model import linear
from tests.cases import loop_blocks


def screen(seed, up, down):
    offsets = [1e-12 * value for value in frac.SCREEN]
    charges = [(up if offset > 0 else down) * offset for offset in offsets]
    return dict(seed=seed, offsets=offsets, charges=charges)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_is_the_largest_kink_in_both_orders(order):
    screens = [screen(3, 57e-6, 56e-6), screen(8, 54e-6, 58e-6), screen(12, 58e-6, 56e-6)][::order]
    seed, kinks = frac.worst_seed(screens)
    # seed 8 has the largest kink in size, with the DN side steeper
    assert seed == 8
    assert kinks[8] == pytest.approx(-4 / 56, rel=1e-9)
    assert kinks[3] == pytest.approx(1 / 56.5, rel=1e-9)


def test_no_screened_seed_fails():
    with pytest.raises(ngspice.SimulationError):
        frac.worst_seed([])


def test_words_of_the_fractional_rows():
    assert frac.fraction_n(frac.JITTER_FRACTION) == 31.5 + 2 ** -9
    word, mean = frac.fraction_word(2 ** -10)
    assert word == 31 * 2 ** 24 + 2 ** 14 and mean == 31 + 2 ** -10
    counts = frac.sequence(frac.fraction_word(frac.JITTER_FRACTION)[0], 1 << 14)
    assert counts.mean() == pytest.approx(31.5 + 2 ** -9, abs=1e-3)
    assert counts.min() >= 28 and counts.max() <= 35


def test_combined_spur_adds_amplitudes_only_near_its_frequency():
    modulator = {"tones": [{"frequency": 1e6, "dbc": -60.0}, {"frequency": 5e6, "dbc": -50.0}]}
    folding = {"frequency": 1e6 + 5e3, "dbc": -60.0}
    assert frac.combined(folding, modulator, 7.6e3) == pytest.approx(-60 + 20 * math.log10(2))
    assert frac.combined({"frequency": 3e6, "dbc": -60.0}, modulator, 7.6e3) == -60.0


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
    assert np.all(np.diff(sorted(frac.OFFSETS)) > 0) and len(frac.OFFSETS) == 13


class Stub:
    def __init__(self, failures):
        self.failures = failures
        self.steps = []

    def simulate(self, where, name, code, names, extra, state, cycles, maxstep=None):
        self.steps.append(maxstep)
        if len(self.steps) <= self.failures:
            raise ngspice.SimulationError(f"{name}: ngspice exit code 1")
        return {"cycles": cycles}


def stubbed(monkeypatch, failures):
    stub = Stub(failures)
    monkeypatch.setattr(frac.spur, "netlists", lambda where, seed, folder: ({}, ""))
    monkeypatch.setattr(frac.spur, "simulate", stub.simulate)
    monkeypatch.setattr(frac.spur, "charges",
                        lambda where, data, cycles: [1e-15 * data["cycles"][k] / 1e-12 for k in cycles])

    class Where:
        folder = pathlib.Path("/nonexistent")
    return stub, Where()


def test_charge_run_keeps_the_second_cycle_of_each_pair(monkeypatch):
    stub, where = stubbed(monkeypatch, 0)
    found = frac.charge_run(where, 6, 0.3, [10e-12, -20e-12], state={})
    assert found["charges"] == pytest.approx([10e-15, -20e-15])
    assert stub.steps == [None]


def test_failed_charge_run_runs_once_more_at_a_finer_step(monkeypatch):
    stub, where = stubbed(monkeypatch, 1)
    frac.charge_run(where, 6, 0.3, [10e-12], state={})
    assert stub.steps == [None, frac.RETRY_MAXSTEP]
    stub, where = stubbed(monkeypatch, 2)
    with pytest.raises(ngspice.SimulationError):
        frac.charge_run(where, 6, 0.3, [10e-12], state={})


# the spur row's figure

def spur_case(monkeypatch, capsys, modulator, foldings):
    """frac_spur_dbc from stubbed modulator tones and curve foldings, one per fraction."""
    monkeypatch.setattr(frac, "modulator_tones", lambda blocks, fraction, slope: dict(modulator))
    sequence = iter(foldings * len(frac.SPUR_FRACTIONS))
    monkeypatch.setattr(frac.fractional, "largest_spur", lambda phase, reference: next(sequence))
    run = dict(phase=np.zeros(4), band=3, code=6, n_range=(28, 35), offset_range=(-2e-10, 2e-10),
               outside=0, cpu=0.1)
    runs = {}
    for label in frac.SPUR_FRACTIONS:
        runs[("nominal", label)] = runs[("nominal", label, "line")] = run
    frac.spur_figures({}, runs, {"nominal": {"figures": {"slope": 48e-6}}})
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def folding(dbc, floor, detected=True):
    return dict(detected=detected, dbc=dbc, floor_dbc=floor, frequency=245.6e3, tones=[],
                lowest=10e3)


QUIET = dict(detected=True, dbc=-111.4, floor_dbc=-150.0, frequency=1e6, tones=[])


def test_spur_row_takes_a_tone_above_the_floor(monkeypatch, capsys):
    found = spur_case(monkeypatch, capsys, QUIET, [folding(-33.9, -38.1)])
    assert found["frac_spur_dbc"] == pytest.approx(-33.9)
    assert found["frac_spur_floor_dbc"] == pytest.approx(-38.1)


def test_spur_row_never_reads_under_the_floor(monkeypatch, capsys):
    found = spur_case(monkeypatch, capsys, QUIET, [folding(-60.0, -54.8, detected=False)])
    assert found["frac_spur_dbc"] == pytest.approx(-54.8)


def test_spur_row_takes_the_floor_over_a_lower_tone(monkeypatch, capsys):
    found = spur_case(monkeypatch, capsys, QUIET, [folding(-70.0, -56.0), folding(-80.0, -48.0, False)])
    assert found["frac_spur_dbc"] == pytest.approx(-48.0)


def test_edge_parts_share_every_case_once(monkeypatch):
    monkeypatch.setattr(frac, "edge_case", lambda blocks, found, fraction, line=False:
                        (fraction, line))
    whole = frac.edge_runs({}, "nominal", {})
    parts = [frac.edge_runs({}, "nominal", {}, part, 2) for part in range(2)]
    assert len(whole) == 12
    assert not set(parts[0]) & set(parts[1])
    assert {**parts[0], **parts[1]} == whole
    assert whole[("nominal", "jitter")] == (frac.JITTER_FRACTION, False)
    assert whole[("nominal", "2^-6", "line")] == (2 ** -6, True)


def test_screen_worker_takes_every_seed_once_in_turn(monkeypatch):
    monkeypatch.setattr(frac, "charge_run", lambda where, code, vctrl, offsets, seed=None,
                        state=None, guess=None: dict(seed=seed, offsets=offsets, guess=guess))
    taken = multiprocessing.get_context("fork").Value("i", 0)
    found = frac.screen_worker(None, 6, 0.3, taken, {"a": 1.0})
    assert [run["seed"] for run in found] == list(frac.SEEDS)
    assert all(run["offsets"] == frac.SCREEN and run["guess"] == {"a": 1.0} for run in found)
    # a second worker on the same count finds nothing left
    assert frac.screen_worker(None, 6, 0.3, taken, {}) == []


def test_screen_worker_starts_where_another_left_off(monkeypatch):
    monkeypatch.setattr(frac, "charge_run", lambda where, code, vctrl, offsets, seed=None,
                        state=None, guess=None: dict(seed=seed))
    taken = multiprocessing.get_context("fork").Value("i", len(frac.SEEDS) - 2)
    assert [run["seed"] for run in frac.screen_worker(None, 6, 0.3, taken, {})] == \
        list(frac.SEEDS)[-2:]
