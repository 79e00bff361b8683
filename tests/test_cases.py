import json
import pathlib
import re

import numpy as np
import pytest

from benches import cases
from benches.ngspice import SimulationError
from model import blocks as model_blocks
from model import search

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "ss", "ff")
def read(corner):
    path = CASES / f"blocks_{corner}.json"
    return json.loads(path.read_text())


# committed blocks files

@pytest.mark.parametrize("corner", CORNERS)
def test_blocks_file_is_generated_and_checked(corner):
    raw = read(corner)
    # the fractional table's codes come from tools/pump_codes.py
    assert re.fullmatch(rf"benches/cases\.py \(make cases CORNER={corner}\), corner {corner}, "
                        r"\d{4}-\d{2}-\d{2}, schematic"
                        rf"(; codes [\d, ]+ added by tools/pump_codes\.py, corner {corner}, "
                        r"\d{4}-\d{2}-\d{2}, schematic)?", raw["generated_by"])
    assert raw["corner"] == corner
    checked = model_blocks.check(raw)
    assert checked.corner == corner


@pytest.mark.parametrize("corner", CORNERS)
def test_curves_cover_the_supply(corner):
    checked = model_blocks.check(read(corner))
    assert len(checked.voltages) == cases.POINTS
    assert checked.voltages[0] == 0.0
    assert checked.voltages[-1] == pytest.approx(checked.vdd, abs=1e-12)


# At ff band 8 once read lower at 73.5 mV than at 0 V (doc/failures/cases-flat-floor.rst).
# The test inputs of the FinFET V-to-I ring rise by at least 0.40 MHz a step in every band.
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_curves_rise_in_every_band(corner):
    checked = model_blocks.check(read(corner))
    rising = np.diff(checked.curves, axis=1) > 0
    assert rising.all(), f"bands {sorted(set(np.nonzero(~rising)[0]))} fall with vctrl"


def test_band_at_32_is_the_nearest_at_half_supply():
    # The loop bench picks the band from the curves at vdd/2 with choose_band(), which counts
    # as the logic does. On curves that fall band by band, that is the band whose count over
    # 128 reference cycles is nearest 128 (the faster on a tie), and its own curve must reach
    # the target inside the tuning window.
    checked = model_blocks.check(read("tt"))
    target = 32 * 250e6
    middle = [float(np.interp(checked.vdd / 2, checked.voltages, curve))
              for curve in checked.curves]
    assert np.all(np.diff(middle) < 0)
    chosen = search.choose_band(middle, target)
    counted = np.floor(128 * np.asarray(middle) / target)
    assert chosen == int(np.argmin(np.abs(counted - 128)))
    window = checked.frequency(chosen, np.array([0.2, checked.vdd - 0.2]))
    assert window[0] < target < window[1]


# the check on such files

def test_check_accepts_a_generated_by_entry():
    raw = read("tt")
    raw["generated_by"] = "another generator"
    assert model_blocks.check(raw).corner == "tt"


@pytest.mark.parametrize("garble", ["truncated", "reversed", "flat"])
def test_a_garbled_curve_table_is_refused_or_caught(garble):
    raw = read("tt")
    curves = np.asarray(raw["curves"])
    if garble == "truncated":
        raw["curves"] = curves[:, :-1].tolist()
        with pytest.raises(model_blocks.BlocksError):
            model_blocks.check(raw)
        return
    if garble == "reversed":
        raw["curves"] = curves[:, ::-1].tolist()
    else:
        raw["curves"] = np.repeat(curves[:, :1], curves.shape[1], axis=1).tolist()
    checked = model_blocks.check(raw)
    assert not (np.diff(checked.curves, axis=1) > 0).all()


def test_voltages_run_from_zero_to_the_supply():
    points = cases.voltages(0.665)
    assert points[0] == 0.0 and points[-1] == pytest.approx(0.665)
    assert len(points) == 11 and np.all(np.diff(points) > 0)


def test_written_file_names_its_generator_on_the_first_line(tmp_path):
    raw = read("ss")
    cases.write(raw, tmp_path / "blocks.json")
    text = (tmp_path / "blocks.json").read_text()
    assert text.splitlines()[0].startswith('{"generated_by": "benches/cases.py')
    assert json.loads(text) == raw


def test_a_file_the_check_refuses_is_not_written(tmp_path):
    raw = read("ss")
    del raw["hold"]
    with pytest.raises(SimulationError, match="hold"):
        cases.write(raw, tmp_path / "blocks.json")
    assert not (tmp_path / "blocks.json").exists()


def test_measure_blocks_takes_the_curves_at_the_given_voltages(tmp_path, monkeypatch):
    from benches import model
    from tests.test_model_bench import corner, pieces

    stand_ins = pieces()

    # The ring runs in a child process, so the voltages it was asked for are read back
    # from the curves it returns.
    def ring_curves(where, voltages, name="ring_curves", bands=range(16)):
        return 4e9 * 1.015 ** np.asarray(list(bands))[:, None] + 4e9 * np.asarray(voltages)[None, :]

    monkeypatch.setattr(model, "piece", lambda module, name: ring_curves
                        if (module, name) == ("benches.ring", "curves") else stand_ins(module, name))
    points = cases.voltages(0.665)
    blocks = model.measure_blocks(corner(tmp_path), model.Ledger(), points)
    assert blocks["voltages"] == pytest.approx(points.tolist())
    assert np.shape(blocks["curves"]) == (16, 11)
    assert blocks["curves"][2] == pytest.approx((4e9 * 1.015 ** 2 + 4e9 * points).tolist())
    assert blocks["curves"][2][0] == pytest.approx(4e9 * 1.015 ** 2)
