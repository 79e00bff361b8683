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


def test_merged_pump_keeps_each_code_with_its_currents():
    pump = loop_blocks.pump()
    first = dict(pump, codes=pump["codes"][5:], up=pump["up"][5:], dn=pump["dn"][5:])
    second = dict(pump, codes=pump["codes"][:5], up=pump["up"][:5], dn=pump["dn"][:5])
    for one, other in ((first, second), (second, first)):
        merged = frac.merged_pump(one, other)
        assert merged["codes"] == pump["codes"]
        assert np.allclose(merged["up"], pump["up"]) and np.allclose(merged["dn"], pump["dn"])


def test_merged_pump_refuses_shared_codes_or_other_voltages():
    pump = loop_blocks.pump()
    with pytest.raises(ngspice.SimulationError):
        frac.merged_pump(pump, pump)
    other = dict(pump, codes=[16], up=pump["up"][:1], dn=pump["dn"][:1],
                 voltages=pump["voltages"][::-1])
    with pytest.raises(ngspice.SimulationError):
        frac.merged_pump(pump, other)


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


def test_logic_blocks_complete_a_preset_for_a_cold_start(tmp_path, monkeypatch):
    from types import SimpleNamespace
    from tb import frac_rows

    full = loop_blocks.make()
    bands = [2, 3, 4]
    preset = dict(full, bands=bands, curves=[full["curves"][band] for band in bands],
                  integer_table=[6] * 16, table=[7] * 16)
    preset["pump"] = dict(full["pump"], codes=[7], up=[full["pump"]["up"][6]],
                          dn=[full["pump"]["dn"][6]])
    preset["detector"] = dict(full["detector"], offset={"7": 2e-12})
    del preset["hold"]
    asked = {}

    def curves(where, voltages, name, others):
        asked["bands"] = list(others)
        return [loop_blocks.curve(band, voltages) for band in others]

    def pump_currents(where, codes):
        asked["codes"] = list(codes)
        voltages = full["pump"]["voltages"]
        return {"codes": codes, "voltages": voltages,
                "up": {code: dict(zip(voltages, full["pump"]["up"][code - 1])) for code in codes},
                "dn": {code: dict(zip(voltages, full["pump"]["dn"][code - 1])) for code in codes}}

    pieces = {("benches.ring", "curves"): curves,
              ("benches.blocks", "pump_currents"): pump_currents,
              ("benches.spur", "static_offset"): lambda where, code, vctrl, ripple: {"offset_s": 3e-12},
              ("benches.blocks", "hold_settle"): lambda where: {"thevenin_ohm": 1e4,
                                                                "thevenin_v": 0.35,
                                                                "settle_ns": 50.0}}
    real = frac.bench.piece
    monkeypatch.setattr(frac.bench, "piece",
                        lambda module, name: pieces.get((module, name)) or real(module, name))
    monkeypatch.setattr(frac.bench, "loop_filter", SimpleNamespace(read=lambda: full["filter"]))
    where = SimpleNamespace(name="tt", vdd=0.7, folder=tmp_path,
                            params={"rscale": 1.0, "cscale": 1.0})

    path = frac.logic_blocks(where, preset)
    assert asked == {"bands": [band for band in range(16) if band not in bands], "codes": [6]}
    blocks = frac_rows.check_blocks(path)
    assert blocks.bands == tuple(range(16)) and blocks.table == (6,) * 16
    assert np.allclose(blocks.curves, full["curves"])
    assert blocks.hold_resistance == 1e4
