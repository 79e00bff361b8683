import numpy as np
import pytest

from benches import frac, ngspice
from tests.cases import loop_blocks


def test_full_curves_put_every_band_in_order():
    voltages = [0.2, 0.35, 0.5]
    preset = [3, 7]
    others = [band for band in range(16) if band not in preset]
    rows = lambda bands: [loop_blocks.curve(band, voltages) for band in bands]
    found = frac.full_curves(preset, rows(preset), others, rows(others))
    assert found.shape == (16, 3)
    assert np.allclose(found, rows(range(16)))


@pytest.mark.parametrize("preset, others", [([3, 7], [0, 1, 2]), ([3, 7], list(range(16)))])
def test_full_curves_refuse_missing_or_repeated_bands(preset, others):
    voltages = [0.2, 0.35, 0.5]
    with pytest.raises(ngspice.SimulationError):
        frac.full_curves(preset, [loop_blocks.curve(band, voltages) for band in preset], others,
                         [loop_blocks.curve(band, voltages) for band in others])


class Finished:
    def __init__(self, value):
        self.value = value

    def result(self, ledger, name):
        return self.value


def test_logic_figures_print_what_came_and_fail_on_a_problem(capsys):
    figures = dict(frac_cold_lock_us=20.0)
    with pytest.raises(ngspice.SimulationError, match="never locked"):
        frac.logic_figures(Finished((figures, ["a note"], ["the run never locked"], 9.0)), None)
    printed = capsys.readouterr().out
    assert "frac_cold_lock_us" in printed and "ssc_depth_ppm" not in printed
    assert "# a note; model with logic" in printed
    assert "cpu_s_logic_runs = 9" in printed


def preset_and_pieces(tmp_path, monkeypatch, offsets, codes=(7,)):
    """A preset of bands 2 to 4 on the test blocks, table code 7 throughout, with stand-in runs."""
    from types import SimpleNamespace

    full = loop_blocks.make()
    bands = [2, 3, 4]
    preset = dict(full, bands=bands, curves=[full["curves"][band] for band in bands],
                  table=[7] * 16)
    preset["pump"] = dict(full["pump"], codes=list(codes),
                          up=[full["pump"]["up"][code - 1] for code in codes],
                          dn=[full["pump"]["dn"][code - 1] for code in codes])
    preset["detector"] = dict(full["detector"], offset=offsets)
    del preset["hold"]
    asked = {}

    def curves(where, voltages, name, others):
        asked["bands"] = list(others)
        return [loop_blocks.curve(band, voltages) for band in others]

    pieces = {("benches.ring", "curves"): curves,
              ("benches.blocks", "hold_settle"): lambda where: {"thevenin_ohm": 1e4,
                                                                "thevenin_v": 0.35,
                                                                "settle_ns": 50.0}}
    real = frac.bench.piece
    monkeypatch.setattr(frac.bench, "piece",
                        lambda module, name: pieces.get((module, name)) or real(module, name))
    monkeypatch.setattr(frac.bench, "loop_filter", SimpleNamespace(read=lambda: full["filter"]))
    where = SimpleNamespace(name="tt", vdd=0.7, folder=tmp_path,
                            params={"rscale": 1.0, "cscale": 1.0})
    return full, preset, where, asked


def test_logic_blocks_without_the_fractional_codes_are_refused(tmp_path, monkeypatch):
    from tb import frac_rows

    _, preset, where, _ = preset_and_pieces(tmp_path, monkeypatch, {"7": 2e-12})
    path = frac.logic_blocks(where, preset)
    with pytest.raises(frac_rows.RowError, match="codes \\[5, 6\\]"):
        frac_rows.check_blocks(path)


def test_logic_blocks_complete_a_preset_for_a_cold_start(tmp_path, monkeypatch):
    from tb import frac_rows

    # the pump and offsets of both tables' codes, which the logic drives
    offsets = {"5": 2e-12, "6": 2e-12, "7": 2e-12}
    full, preset, where, asked = preset_and_pieces(tmp_path, monkeypatch, offsets, (5, 6, 7))
    path = frac.logic_blocks(where, preset)
    assert asked == {"bands": [0, 1] + list(range(5, 16))}
    blocks = frac_rows.check_blocks(path)
    assert blocks.bands == tuple(range(16)) and blocks.table == (7,) * 16
    assert np.allclose(blocks.curves, full["curves"])
    assert blocks.hold_resistance == 1e4


@pytest.mark.parametrize("offsets", [{"6": 2e-12}, {}])
def test_logic_blocks_refuse_a_table_code_the_preset_did_not_run(tmp_path, monkeypatch, offsets):
    _, preset, where, _ = preset_and_pieces(tmp_path, monkeypatch, offsets)
    with pytest.raises(ngspice.SimulationError, match="codes \\[7\\]"):
        frac.logic_blocks(where, preset)
    # and a table code with no pump run
    _, preset, where, _ = preset_and_pieces(tmp_path, monkeypatch, {"7": 2e-12})
    preset["table"] = [6] + [7] * 15
    with pytest.raises(ngspice.SimulationError, match="codes \\[6\\]"):
        frac.logic_blocks(where, preset)
