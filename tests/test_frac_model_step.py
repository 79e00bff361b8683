import json
import pathlib

import numpy as np
import pytest

from benches import loop as bench
from model.blocks import check
from model.edge import ModelError, phase_step
from tb import frac_model_step as frac
from tb.frac_model_step import RecordError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BLOCKS = check(json.loads((CASES / "blocks_tt.json").read_text()))
PERIOD = 4e-9
STEP = -205e-12
N = 32              # band 3 runs 7.88 GHz at VCTRL, so 32 periods span the first reference period
BAND, CODE, VCTRL = 3, 6, 0.2975
FIGURES = dict(fout_ghz=7.87591, vctrl_v=0.298729)


def saved(counts, fraction=0, window=False):
    """A record with one compared edge more than counts, fb seen 5 ps after each compared edge."""
    cycles = len(counts) + 1
    edges = 7.91e-9 + PERIOD * np.arange(cycles)
    errors = 10e-12 * np.cos(np.arange(cycles))
    errors[0] = STEP
    compared = edges + errors
    record = dict(corner="tt", n=N, fraction=fraction, band=BAND, code=CODE, vctrl=VCTRL,
                  first_s=edges[0] - 20e-12, edges_s=edges.tolist(), errors_s=errors.tolist(),
                  fb_edges_s=(compared + 5e-12).tolist(), counts=list(counts) + [N],
                  figures=FIGURES)
    if window:
        last = list(counts[-(frac.WINDOW - 1):])
        lock = bench.fractional_lock(errors[-frac.WINDOW:], last, N + fraction / 2**24)
        record["window"] = dict(window_edges_s=edges[-frac.WINDOW:].tolist(), counts=last,
                                predicted_s=lock["predicted"].tolist(),
                                residual_s=lock["residual"].tolist(),
                                offset_s=1e-12 * lock["offset_ps"],
                                offset_periods=lock["offset_periods"])
    return record


def written(tmp_path, record):
    path = tmp_path / "frac_whole_tt.json"
    path.write_text(json.dumps(record))
    return frac.read_record(path)


def modelled(tmp_path, counts, record_counts=None):
    record = written(tmp_path, saved(counts if record_counts is None else record_counts))
    model = frac.run_model(BLOCKS, record, list(counts), sampling=False, stretch=0)
    return record, model


# reading the record

def test_a_missing_record_names_the_command_that_writes_it(tmp_path):
    with pytest.raises(RecordError, match="make loop MODE=frac"):
        frac.read_record(tmp_path / "frac_whole_tt.json")


def test_a_cut_off_record_fails():
    with pytest.raises(RecordError, match="frac_record_garbled.json"):
        frac.read_record(CASES / "frac_record_garbled.json")


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("counts"), "has no counts"),
    (lambda record: record["errors_s"].__setitem__(3, float("nan")), "finite"),
    (lambda record: record["counts"].__setitem__(2, 31.5), "whole numbers"),
    (lambda record: record.update(fraction=2**24), "fraction"),
    (lambda record: record["figures"].pop("fout_ghz"), "fout_ghz"),
    (lambda record: record.update(edges_s=record["edges_s"][:-1]), "one length"),
    (lambda record: record.update(window={"counts": [31]}), "window has no"),
])
def test_a_garbled_record_fails(tmp_path, change, message):
    record = saved([N] * 23)
    record["figures"] = dict(FIGURES)
    change(record)
    with pytest.raises(RecordError, match=message):
        written(tmp_path, record)


def test_a_compared_edge_the_logic_did_not_see_fails(tmp_path):
    record = saved([N] * 23)
    record["fb_edges_s"][4] += 30e-12
    with pytest.raises(RecordError, match="recorded 0 fb edges"):
        frac.driven(written(tmp_path, record))


def test_the_design_follows_the_window(tmp_path):
    assert frac.design(written(tmp_path, saved([N] * 23))) == dict(sampling=False, stretch=0)
    assert frac.design(written(tmp_path, saved([N] * 23, window=True))) == dict(
        sampling=True, stretch=frac.STRETCH_PERIODS)


# N[k] alignment

def test_constant_counts_come_back_and_give_the_integer_step(tmp_path):
    record, model = modelled(tmp_path, [N] * 23)
    assert frac.driven(record) == [N] * 23
    assert frac.check_counts(model, [N] * 23) < 0.1
    _, errors = frac.model_errors(model, record)

    share = frac.lock_error(BLOCKS, BAND, FIGURES["vctrl_v"], 1e9 * FIGURES["fout_ghz"])
    _, expected = phase_step(BLOCKS, N, BAND, CODE, VCTRL, STEP, 24, error=share)
    assert np.max(np.abs(errors - expected)) < 1e-15


@pytest.mark.parametrize("extra", [1, -1])
def test_one_longer_or_shorter_period_moves_only_the_fb_edge_that_ends_it(tmp_path, extra):
    counts = [N] * 23
    counts[6] += extra
    record, model = modelled(tmp_path, counts)
    assert frac.check_counts(model, counts) < 0.1
    _, errors = frac.model_errors(model, record)
    _, plain = frac.model_errors(modelled(tmp_path, [N] * 23)[1], record)

    # period 6 runs from fb edge 6 to fb edge 7, so edge 7 moves by one output period
    output = 1 / float((1 + model["share"]) * BLOCKS.frequency(BAND, VCTRL))
    assert np.array_equal(errors[:7], plain[:7])
    assert errors[7] - plain[7] == pytest.approx(extra * output, rel=0.03)


def test_counts_one_period_off_are_caught(tmp_path):
    counts = [N] * 23
    counts[6] += 1
    _, model = modelled(tmp_path, counts[1:] + [N], record_counts=counts)
    with pytest.raises(ModelError, match="fb period 5 counted to 33"):
        frac.check_counts(model, counts)


# residual against the record

def test_a_constant_shift_moves_only_the_offset(tmp_path):
    counts = [N, N + 1, N - 1] * 7 + [N, N]
    record = written(tmp_path, saved(counts, fraction=2**23, window=True))
    shifted = record["errors"] + 3e-12
    found = frac.compare(record, shifted, counts)
    assert found["difference_rms_ps"] < 1e-9
    assert found["model"]["offset_ps"] - found["whole"]["offset_ps"] == pytest.approx(3.0)
    assert found["model"]["offset_periods"] - found["whole"]["offset_periods"] == pytest.approx(
        3e-12 * (N + 0.5) * frac.REFERENCE)


def test_one_edge_off_gives_its_share_of_the_difference(tmp_path):
    counts = [N, N + 1, N - 1] * 7 + [N, N]
    record = written(tmp_path, saved(counts, fraction=2**23))
    moved = record["errors"].copy()
    moved[-5] += 4e-12
    found = frac.compare(record, moved, counts)

    # 4 ps at one of 20 edges less the 0.2 ps it adds to the mean
    left = np.full(frac.WINDOW, -0.2)
    left[-5] = 3.8
    assert found["difference_rms_ps"] == pytest.approx(np.sqrt(np.mean(left**2)), rel=1e-6)
    assert found["model"]["offset_ps"] - found["whole"]["offset_ps"] == pytest.approx(0.2)


def test_a_window_of_other_counts_fails(tmp_path):
    counts = [N] * 23
    record = saved(counts, window=True)
    record["window"]["counts"][0] = N + 1
    with pytest.raises(RecordError, match="window"):
        frac.compare(written(tmp_path, record), np.zeros(24), counts)
