import json
import pathlib

import numpy as np
import pytest

from benches import loop
from benches import model as bench
from benches import ngspice
from benches.ngspice import SimulationError
from model import search

CASES = pathlib.Path(__file__).resolve().parent / "cases"

FRACTIONAL = dict(frac_count_error=0, periods_off=0, cpu=1.0)


def corner(tmp_path, name="ss", rscale=1.2, cscale=1.1):
    return ngspice.Corner(name=name, process=name, vdd=0.665, temp=125.0,
                          header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                          folder=tmp_path, seed=None,
                          params=dict(rscale=rscale, cscale=cscale, rload=1.3, cwire=1.5e-16,
                                      vt_sigma=0.02))


VOLTAGES = np.linspace(0.2, 0.465, 5)
TABLE = [7] * 4 + [6] * 4 + [5] * 4 + [4] * 4


def curves():
    # bands 1.5% apart, each 4 GHz/V
    base = 4.0e9 * 1.015 ** np.arange(16)
    return base[:, None] + 4e9 * VOLTAGES[None, :]


PUMP_VOLTAGES = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45]


def pump(codes):
    """Currents by code and vctrl, as pump_currents() gives them."""
    up = {code: {v: 8e-6 * code * (1 + 0.01 * v) for v in PUMP_VOLTAGES} for code in codes}
    dn = {code: {v: 0.99 * value for v, value in row.items()} for code, row in up.items()}
    return {"codes": list(codes), "voltages": PUMP_VOLTAGES, "up": up, "dn": dn}


def pieces(missing=None):
    """Stand-ins for every measurement, each returning a known value."""
    functions = {
        ("benches.ring", "curves"): lambda where, voltages, name="ring_curves", bands=range(16):
            curves()[list(bands)],
        ("model.pump_table", "codes"): lambda: TABLE,
        ("benches.blocks", "pump_currents"): lambda where, codes: pump(codes),
        ("benches.blocks", "reset_delay"): lambda where: {"reset_ps": 31.0},
        ("benches.blocks", "divider_delay"): lambda where: {"delay_ps": 95.0, "cpu_s": 1.0},
        ("benches.blocks", "hold_settle"):
            lambda where: {"thevenin_ohm": 2.1e3, "thevenin_v": 0.3325, "settle_ns": 180.0},
        ("benches.spur", "static_offset"):
            lambda where, code, vctrl, seed=None, ripple=True, guess=None:
                {"offset_s": -1e-12 * (20 - 2 * code), "cpu_s": 1.0,
                 "state": {"xpfd.reset": 0.01 * code}},
        ("benches.loop", "fractional_figures"): loop.fractional_figures,
    }

    def piece(module, name):
        if (module, name) == missing or (module, name) not in functions:
            raise bench.MissingPiece(f"{module} has no {name}()")
        return functions[module, name]
    return piece


# blocks dict

def test_blocks_are_assembled_from_the_measured_pieces(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "piece", pieces())
    ledger = bench.Ledger()
    blocks = bench.measure_blocks(corner(tmp_path), ledger)

    assert blocks["corner"] == "ss"
    assert blocks["voltages"] == pytest.approx(VOLTAGES.tolist())
    assert np.shape(blocks["curves"]) == (16, 5)
    assert blocks["curves"][3][0] == pytest.approx(4.0e9 * 1.015 ** 3 + 0.8e9)
    assert blocks["pump"]["codes"] == [4, 5, 6, 7]
    assert blocks["pump"]["voltages"] == PUMP_VOLTAGES
    assert blocks["pump"]["up"][0][0] == pytest.approx(32e-6 * 1.002)
    assert blocks["pump"]["up"][0][-1] == pytest.approx(32e-6 * 1.0045)
    assert blocks["pump"]["dn"][3][0] == pytest.approx(0.99 * 56e-6 * 1.002)
    assert blocks["detector"]["reset_delay"] == pytest.approx(31e-12)
    assert blocks["detector"]["offset"] == pytest.approx(
        {"4": -12e-12, "5": -10e-12, "6": -8e-12, "7": -6e-12})
    assert blocks["divider_delay"] == pytest.approx(95e-12)
    assert blocks["filter"] == pytest.approx({"r": 5.4e3, "c1": 33e-12, "c2": 1.32e-12})
    assert blocks["hold"]["settle_s"] == pytest.approx(180e-9)
    assert blocks["table"] == TABLE
    assert set(ledger.cpu) == {"ring", "pump", "reset", "divider", "hold", "offset"}


def test_each_code_starts_from_the_one_before(tmp_path, monkeypatch):
    guesses = []
    functions = pieces()

    def piece(module, name):
        found = functions(module, name)
        if (module, name) != ("benches.spur", "static_offset"):
            return found

        def static_offset(where, code, vctrl, ripple=True, guess=None):
            guesses.append(guess)
            return found(where, code, vctrl, ripple=ripple)
        return static_offset

    monkeypatch.setattr(bench, "piece", piece)
    bench.measure_blocks(corner(tmp_path), bench.Ledger())
    assert guesses == [None, {"xpfd.reset": 0.04}, {"xpfd.reset": 0.05}, {"xpfd.reset": 0.06}]


@pytest.mark.parametrize("missing", [("benches.ring", "curves"),
                                     ("benches.blocks", "pump_currents"),
                                     ("benches.spur", "static_offset"),
                                     ("model.pump_table", "codes")])
def test_a_missing_piece_stops_the_bench(tmp_path, monkeypatch, missing):
    monkeypatch.setattr(bench, "piece", pieces(missing))
    with pytest.raises(bench.MissingPiece):
        bench.measure_blocks(corner(tmp_path), bench.Ledger())


def test_an_absent_module_or_function_is_a_missing_piece():
    with pytest.raises(bench.MissingPiece):
        bench.piece("benches.nothing_here", "curves")
    with pytest.raises(bench.MissingPiece):
        bench.piece("benches.ngspice", "no_such_function")
    assert bench.piece("benches.ngspice", "figure") is ngspice.figure


def test_a_table_code_without_an_offset_is_refused(tmp_path):
    with pytest.raises(SimulationError):
        bench.assemble(corner(tmp_path), VOLTAGES, curves(), TABLE, {}, 30e-12,
                       {4: 1e-12, 5: 1e-12, 6: 1e-12}, 90e-12, {})


@pytest.mark.parametrize("broken", ["code", "voltage", "side", "nan"])
def test_pump_currents_with_a_gap_are_refused(broken):
    measured = pump([4, 5, 6, 7])
    if broken == "code":
        del measured["up"][6]
    elif broken == "voltage":
        del measured["dn"][4][0.3]
    elif broken == "side":
        del measured["dn"]
    else:
        measured["up"][5][0.25] = float("nan")
    with pytest.raises(SimulationError):
        bench.pump_entry(measured)


def test_curves_of_the_wrong_shape_are_refused(tmp_path):
    with pytest.raises(SimulationError):
        bench.assemble(corner(tmp_path), VOLTAGES, curves()[:15], TABLE, {}, 30e-12,
                       {4: 0, 5: 0, 6: 0, 7: 0}, 90e-12, {})


def test_hold_without_its_settling_is_refused():
    with pytest.raises(SimulationError):
        bench.hold_entry({"thevenin_ohm": 2e3, "thevenin_v": 0.35})


@pytest.mark.parametrize("name", ["blocks_truncated.json", "blocks_absent.json"])
def test_a_garbled_blocks_file_fails(name):
    with pytest.raises(SimulationError):
        bench.read_blocks(CASES / name)


# preset

def test_preset_takes_the_band_and_lock_voltage_from_the_curves(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "piece", pieces())
    blocks = bench.measure_blocks(corner(tmp_path), bench.Ledger())
    chosen = bench.preset(blocks, 24, lambda middle, target: 9)
    # band 9 at 6 GHz: 4e9 * 1.015**9 + 4e9 * v = 6e9
    assert chosen["band"] == 9
    assert chosen["vctrl"] == pytest.approx((6e9 - 4e9 * 1.015 ** 9) / 4e9, rel=1e-9)
    assert chosen["kvco"] == pytest.approx(4e9)
    assert chosen["code"] == 5


def test_preset_refuses_a_band_that_misses_the_target(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "piece", pieces())
    blocks = bench.measure_blocks(corner(tmp_path), bench.Ledger())
    with pytest.raises(SimulationError):
        bench.preset(blocks, 32, lambda middle, target: 0)


# step_error_pct

PERIOD = 4e-9


def settling(count=40, start=1.2e-6, step=-205e-12):
    times = start + PERIOD * np.arange(count)
    return times, step * np.exp(-np.arange(count) / 8.0)


@pytest.mark.parametrize("where", [3, 30])
def test_step_error_is_the_largest_difference_as_a_share_of_the_step(where):
    times, errors = settling()
    model = errors.copy()
    model[where] += 20.5e-12
    model[(where + 5) % 40] -= 10.25e-12
    value, at, compared = bench.step_error_pct((times - times[0], model), (times, errors), -205e-12)
    assert value == pytest.approx(10.0)
    assert at == pytest.approx(where * PERIOD)
    assert compared == 40


def test_step_error_is_the_same_with_the_responses_swapped():
    times, errors = settling()
    model = errors * 1.1
    forward = bench.step_error_pct((times, model), (times, errors), -205e-12)[0]
    backward = bench.step_error_pct((times, errors), (times, model), -205e-12)[0]
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(10.0)


def test_a_response_of_the_wrong_sign_shows_twice_the_step():
    times, errors = settling()
    value = bench.step_error_pct((times, -errors), (times, errors), -205e-12)[0]
    assert value == pytest.approx(200.0)


def test_a_longer_model_is_compared_on_the_settling_edges_only():
    times, errors = settling(count=20)
    long_times, long_errors = settling(count=60)
    long_errors = long_errors.copy()
    long_errors[40:] += 100e-12
    value, _, compared = bench.step_error_pct((long_times, long_errors), (times, errors), 205e-12)
    assert compared == 20
    assert value == pytest.approx(0.0, abs=1e-9)


def test_responses_half_a_period_apart_cannot_be_compared():
    times, errors = settling()
    shifted = times.copy()
    shifted[1:] += PERIOD / 2
    with pytest.raises(SimulationError):
        bench.step_error_pct((shifted, errors), (times, errors), 205e-12)


@pytest.mark.parametrize("broken", ["nan", "short", "backwards", "zero_step"])
def test_a_broken_response_fails(broken):
    times, errors = settling()
    model = (times.copy(), errors.copy())
    step = -205e-12
    if broken == "nan":
        model[1][4] = np.nan
    elif broken == "short":
        model = (times[:5], errors)
    elif broken == "backwards":
        model = (times[::-1], errors)
    else:
        step = 0.0
    with pytest.raises(SimulationError):
        bench.step_error_pct(model, (times, errors), step)


# printed figures

def test_offsets_print_each_code_and_the_largest(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "piece", pieces())
    blocks = bench.measure_blocks(corner(tmp_path), bench.Ledger())
    bench.print_blocks(blocks)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                 if not line.startswith("#"))
    assert float(lines["offset_ps_code_4"]) == pytest.approx(-12.0)
    assert float(lines["offset_ps_code_7"]) == pytest.approx(-6.0)
    assert float(lines["offset_ps_max"]) == pytest.approx(12.0)
    assert float(lines["reset_delay_ps"]) == pytest.approx(31.0)
    assert float(lines["hold_settle_ns"]) == pytest.approx(180.0)


def test_the_worst_case_note_names_its_passives():
    note = bench.case_note("bandwidth_min_mhz", dict(n=20, band=11, code=4, r=1.2,
                                                     c=0.9))
    assert note == "# bandwidth_min_mhz from N = 20, band 11, code 4, R +20%, C -10%"


def test_the_saved_blocks_read_back(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "piece", pieces())
    blocks = bench.measure_blocks(corner(tmp_path), bench.Ledger())
    monkeypatch.undo()
    path = tmp_path / "blocks.json"
    bench.save_blocks(blocks, path)
    assert bench.read_blocks(path) == json.loads(json.dumps(blocks))


@pytest.mark.parametrize("garble", ["short_curve", "no_table", "text_delay", "nan_current"])
def test_a_saved_blocks_file_with_a_bad_entry_fails(tmp_path, monkeypatch, garble):
    monkeypatch.setattr(bench, "piece", pieces())
    blocks = bench.measure_blocks(corner(tmp_path), bench.Ledger())
    monkeypatch.undo()
    if garble == "short_curve":
        blocks["curves"][7] = blocks["curves"][7][:-1]
    elif garble == "no_table":
        del blocks["table"]
    elif garble == "text_delay":
        blocks["divider_delay"] = "95 ps"
    else:
        blocks["pump"]["up"][2][1] = float("nan")
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(blocks))
    with pytest.raises(SimulationError):
        bench.read_blocks(path)


def test_the_step_plot_is_drawn_from_a_saved_run(tmp_path):
    times, errors = settling()
    saved = dict(corner="tt", date="2026-12-22", n=32, step=-205e-12,
                 model=[(times - times[0]).tolist(), (0.9 * errors).tolist()],
                 settling=[times.tolist(), errors.tolist()])
    (tmp_path / "step_response.json").write_text(json.dumps(saved))
    bench.replot(tmp_path, tmp_path / "step.png")
    assert (tmp_path / "step.png").stat().st_size > 1000


def test_a_run_folder_without_responses_cannot_be_plotted(tmp_path):
    with pytest.raises(SimulationError):
        bench.replot(tmp_path, tmp_path / "step.png")


def test_the_loop_compares_the_model_started_from_the_settling_runs_first_error(
        tmp_path, monkeypatch, capsys):
    stand_ins = pieces()
    monkeypatch.setattr(bench, "piece", stand_ins)
    where = corner(tmp_path)
    blocks = bench.measure_blocks(where, bench.Ledger())
    times, errors = settling(count=30, step=-209e-12)
    asked = {}

    def two_run(where, n, setting, figures=True, divider=None):
        asked.update(setting=setting, divider=divider)
        figures = dict(phase_error_ps=4.9, step_ps=209.0, settling_cpu_s=1.0, settling_points=10,
                       fout_ghz=8.001, power_mw=3.4, count_error=0, sign_ok=1,
                       transistor_cpu_s=1.0, divider_cpu_s=1.0)
        return dict(figures, response=dict(edges=times, errors=errors), fractional=FRACTIONAL)

    def phase_step(blocks, n, band, code, vctrl, step, cycles):
        asked.update(step=step, cycles=cycles, offset=blocks["detector"]["offset"][str(code)])
        model = errors.copy()
        model[-1] += 4.18e-12
        return times - times[0], model

    def static_offset(where, code, vctrl, seed=None, ripple=True):
        asked["offset_vctrl"] = vctrl
        return {"offset_s": 4.25e-12}

    extra = {("benches.loop", "two_run"): two_run, ("model.edge", "phase_step"): phase_step,
             ("model.search", "choose_band"): lambda middle, target: 4,
             ("benches.spur", "static_offset"): static_offset}
    monkeypatch.setattr(bench, "piece",
                        lambda module, name: extra.get((module, name)) or stand_ins(module, name))
    monkeypatch.setattr(bench, "save_blocks", lambda blocks, path: None)
    bench.loop_figures(where, bench.Ledger(), blocks, 24)

    assert asked["divider"] is None
    assert asked["step"] == pytest.approx(-209e-12)
    assert asked["cycles"] == 30
    assert asked["offset"] == pytest.approx(4.25e-12)
    assert asked["offset_vctrl"] == pytest.approx(asked["setting"]["vctrl"])
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert float(figures["step_error_pct"]) == pytest.approx(2.0)
    assert float(figures["offset_ps_lock"]) == pytest.approx(4.25)
    assert lines.index("# transistor run (schematic, every block, ten cycles)") \
        < lines.index("fout_ghz = 8.001")
    assert figures["frac_count_error"] == "0"
    assert (tmp_path / "step_response.json").exists()


def test_a_failed_fractional_run_stops_the_loop_after_the_integer_figures(
        tmp_path, monkeypatch, capsys):
    stand_ins = pieces()
    where = corner(tmp_path)
    monkeypatch.setattr(bench, "piece", stand_ins)
    blocks = bench.measure_blocks(where, bench.Ledger())
    times, errors = settling(count=30, step=-209e-12)

    def two_run(where, n, setting, figures=True, divider=None):
        figures = dict(phase_error_ps=4.9, step_ps=209.0, settling_cpu_s=1.0, settling_points=10,
                       fout_ghz=8.001, power_mw=3.4, count_error=0, sign_ok=1,
                       transistor_cpu_s=1.0, divider_cpu_s=1.0)
        failed = SimulationError("the modulator left no record")
        return dict(figures, response=dict(edges=times, errors=errors),
                    fractional=dict(error=failed))

    extra = {("benches.loop", "two_run"): two_run,
             ("model.edge", "phase_step"): lambda *args: (times - times[0], errors),
             ("model.search", "choose_band"): lambda middle, target: 4}
    monkeypatch.setattr(bench, "piece",
                        lambda module, name: extra.get((module, name)) or stand_ins(module, name))
    monkeypatch.setattr(bench, "save_blocks", lambda blocks, path: None)
    with pytest.raises(SimulationError, match="no record"):
        bench.loop_figures(where, bench.Ledger(), blocks, 24)
    out = capsys.readouterr().out
    assert "count_error = 0" in out and "step_error_pct = " in out
    assert "frac_count_error" not in out


def divider_loop(monkeypatch, run, asked):
    """Stand-ins for a loop at N = 30 or 32 on band 0, with run as the divider measurement."""
    stand_ins = pieces()
    times, errors = settling(count=30, step=-209e-12)

    def two_run(where, n, setting, figures=True, divider=None):
        asked["divider"] = divider
        figures = dict(phase_error_ps=4.9, step_ps=209.0, settling_cpu_s=1.0, settling_points=10,
                       fout_ghz=8.001, power_mw=3.4, count_error=0, sign_ok=1,
                       transistor_cpu_s=1.0, divider_cpu_s=0.0)
        return dict(figures, response=dict(edges=times, errors=errors), fractional=FRACTIONAL)

    # band 0 spans 7.2 to 8.8 GHz
    extra = {("benches.loop", "two_run"): two_run,
             ("benches.ring", "curves"): lambda where, voltages, name="ring_curves", bands=range(16):
                 1.5 * curves()[list(bands)],
             ("benches.blocks", "divider_delay"): lambda where: run,
             ("model.edge", "phase_step"):
                 lambda blocks, n, band, code, vctrl, step, cycles: (times - times[0], errors),
             ("model.search", "choose_band"): lambda middle, target: 0}
    monkeypatch.setattr(bench, "piece",
                        lambda module, name: extra.get((module, name)) or stand_ins(module, name))
    monkeypatch.setattr(bench, "save_blocks", lambda blocks, path: None)


@pytest.mark.parametrize("n, passed", [(32, True), (30, False)])
def test_the_divider_run_serves_the_loop_only_at_its_own_n(tmp_path, monkeypatch, n, passed):
    run = {"delay_ps": 50.4, "rise_ps": 9.1, "n": 32, "cpu_s": 90.0}
    asked = {}
    divider_loop(monkeypatch, run, asked)
    where = corner(tmp_path)
    runs = {}
    blocks = bench.measure_blocks(where, bench.Ledger(), runs=runs)
    assert runs["divider"] is run
    assert blocks["divider_delay"] == pytest.approx(50.4e-12)
    bench.loop_figures(where, bench.Ledger(), blocks, n, divider_run=runs["divider"])

    if passed:
        assert asked["divider"] == pytest.approx((50.4e-12, 9.1e-12))
    else:
        assert asked["divider"] is None


def test_a_divider_run_without_a_rise_time_stops_the_loop(tmp_path, monkeypatch):
    run = {"delay_ps": 50.4, "n": 32, "cpu_s": 90.0}
    asked = {}
    divider_loop(monkeypatch, run, asked)
    where = corner(tmp_path)
    blocks = bench.measure_blocks(where, bench.Ledger())
    with pytest.raises(SimulationError, match="rise_ps"):
        bench.loop_figures(where, bench.Ledger(), blocks, 32, divider_run=run)
    assert "divider" not in asked


# measurements in a child process

def _square(value):
    return value * value


def _fails(value):
    raise ValueError(f"no square of {value}")


def _dies(value):
    import os
    os._exit(3)


def test_background_returns_the_child_result_and_charges_its_cpu():
    ledger = bench.Ledger()
    assert bench.Background(_square, 7).result(ledger, "square") == 49
    assert "square" in ledger.cpu and ledger.cpu["square"] >= 0


def test_background_raises_the_child_error():
    with pytest.raises(SimulationError, match="no square of 3"):
        bench.Background(_fails, 3).result(bench.Ledger(), "square")


def test_background_fails_when_the_child_dies_without_a_result():
    with pytest.raises(SimulationError, match="code 3"):
        bench.Background(_dies, 3).result(bench.Ledger(), "square")


# loop preset

def centre(band):
    """Band frequency at vdd/2 of the preset cases: 9.1 GHz at band 0, 0.25 GHz slower a band."""
    return 9.1e9 - 0.25e9 * band


def traced(where, voltages, name="ring_curves", bands=None):
    """Stand-in for ring.curves: straight 4 GHz/V curves through centre(band) at vdd/2."""
    bands = range(16) if bands is None else bands
    return np.array([[centre(band) + 4e9 * (vctrl - 0.3325) for vctrl in voltages]
                     for band in bands])


def preset_pieces(monkeypatch, ring=traced):
    """The preset's stand-ins around the real band search."""
    stand_ins = pieces()
    asked = {}

    def pump_currents(where, codes):
        asked["pump"] = list(codes)
        return pump(codes)

    extra = {("benches.ring", "curves"): ring,
             ("benches.blocks", "pump_currents"): pump_currents,
             ("model.search", "choose_band"): search.choose_band}
    monkeypatch.setattr(bench, "piece",
                        lambda module, name: extra.get((module, name)) or stand_ins(module, name))
    return asked


def test_the_preset_searches_every_band_at_vdd_2_and_traces_the_chosen_band(tmp_path, monkeypatch):
    asked = preset_pieces(monkeypatch)
    ledger = bench.Ledger()
    blocks = bench.measure_preset(corner(tmp_path), ledger, 32)

    # counts of 8 GHz over 128 cycles: band 4 reads 129, band 5 reads 125
    assert blocks["bands"] == [4]
    assert blocks["search"]["vctrl"] == pytest.approx(0.3325)
    assert blocks["search"]["frequencies"] == pytest.approx([centre(band) for band in range(16)])
    assert blocks["curves"] == [pytest.approx((centre(4) + 4e9 * (VOLTAGES - 0.3325)).tolist())]
    assert blocks["voltages"] == pytest.approx(VOLTAGES.tolist())
    assert asked["pump"] == [6]
    assert blocks["pump"]["codes"] == [6]
    assert blocks["detector"]["offset"] == {}
    assert "hold" not in blocks
    assert blocks["table"] == TABLE
    assert set(ledger.cpu) == {"ring", "pump", "reset", "divider"}

    chosen = bench.preset(blocks, 32, search.choose_band)
    assert chosen["band"] == 4
    assert chosen["code"] == 6
    assert chosen["vctrl"] == pytest.approx(0.3325 - 0.1e9 / 4e9, rel=1e-9)
    assert chosen["kvco"] == pytest.approx(4e9)


def test_the_preset_band_follows_the_target(tmp_path, monkeypatch):
    preset_pieces(monkeypatch)
    blocks = bench.measure_preset(corner(tmp_path), bench.Ledger(), 28)
    # counts of 7 GHz over 128 cycles: band 8 reads 129, band 9 reads 125
    assert blocks["bands"] == [8]
    assert bench.preset(blocks, 28, search.choose_band)["code"] == 5


def test_a_search_with_a_band_missing_fails(tmp_path, monkeypatch):
    def fifteen(where, voltages, name="ring_curves", bands=None):
        return traced(where, voltages, name, bands)[:15] if bands is None else \
            traced(where, voltages, name, bands)
    preset_pieces(monkeypatch, ring=fifteen)
    with pytest.raises(SimulationError, match="band search"):
        bench.measure_preset(corner(tmp_path), bench.Ledger(), 32)


def test_a_curve_run_of_the_wrong_bands_fails(tmp_path, monkeypatch):
    def two(where, voltages, name="ring_curves", bands=None):
        return traced(where, voltages, name, bands if bands is None else [4, 5])
    preset_pieces(monkeypatch, ring=two)
    with pytest.raises(SimulationError, match="curves have shape"):
        bench.measure_preset(corner(tmp_path), bench.Ledger(), 32)


def preset_blocks(tmp_path, monkeypatch):
    preset_pieces(monkeypatch)
    return bench.measure_preset(corner(tmp_path), bench.Ledger(), 32)


@pytest.mark.parametrize("shift", [1.005, 0.995])
def test_a_curve_that_disagrees_with_the_search_fails(tmp_path, monkeypatch, shift):
    blocks = preset_blocks(tmp_path, monkeypatch)
    blocks["curves"] = [[shift * value for value in blocks["curves"][0]]]
    with pytest.raises(SimulationError, match="in the search"):
        bench.preset(blocks, 32, search.choose_band)


def test_a_curve_within_the_agreement_is_taken(tmp_path, monkeypatch):
    blocks = preset_blocks(tmp_path, monkeypatch)
    blocks["curves"] = [[1.001 * value for value in blocks["curves"][0]]]
    assert bench.preset(blocks, 32, search.choose_band)["band"] == 4


def test_a_curve_that_does_not_rise_fails(tmp_path, monkeypatch):
    blocks = preset_blocks(tmp_path, monkeypatch)
    curve = blocks["curves"][0]
    # the middle point stays, so the search still agrees with the curve
    blocks["curves"] = [curve[::-1]]
    with pytest.raises(SimulationError, match="does not rise"):
        bench.preset(blocks, 32, search.choose_band)


def test_a_band_outside_the_preset_fails(tmp_path, monkeypatch):
    blocks = preset_blocks(tmp_path, monkeypatch)
    with pytest.raises(SimulationError, match="no curve"):
        bench.preset(blocks, 32, lambda middle, target: 5)


@pytest.mark.parametrize("garble", ["no_search", "short_search"])
def test_a_preset_without_its_search_fails(tmp_path, monkeypatch, garble):
    blocks = preset_blocks(tmp_path, monkeypatch)
    if garble == "no_search":
        del blocks["search"]
    else:
        blocks["search"]["frequencies"] = blocks["search"]["frequencies"][:15]
    with pytest.raises((SimulationError, ValueError)):
        bench.preset(blocks, 32, search.choose_band)


def test_the_preset_prints_only_what_it_measured(tmp_path, monkeypatch, capsys):
    blocks = preset_blocks(tmp_path, monkeypatch)
    bench.print_blocks(blocks)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                 if not line.startswith("#"))
    assert set(lines) == {"reset_delay_ps", "divider_delay_ps"}
    assert float(lines["divider_delay_ps"]) == pytest.approx(95.0)


def test_the_preset_is_saved_once_its_lock_offset_is_in(tmp_path, monkeypatch):
    blocks = preset_blocks(tmp_path, monkeypatch)
    monkeypatch.undo()
    path = tmp_path / "blocks.json"
    with pytest.raises(SimulationError, match="offset"):
        bench.save_blocks(blocks, path)
    blocks["detector"]["offset"]["6"] = -1.5e-12
    bench.save_blocks(blocks, path)
    assert bench.read_blocks(path) == json.loads(json.dumps(blocks))


def test_the_loop_runs_from_the_preset(tmp_path, monkeypatch, capsys):
    blocks = preset_blocks(tmp_path, monkeypatch)
    monkeypatch.undo()
    real = bench.piece
    times, errors = settling(count=30, step=-209e-12)
    asked = {}

    def two_run(where, n, setting, figures=True, divider=None):
        asked["setting"] = setting
        figures = dict(phase_error_ps=4.9, step_ps=209.0, settling_cpu_s=1.0, settling_points=10,
                       fout_ghz=8.001, power_mw=3.4, count_error=0, sign_ok=1,
                       transistor_cpu_s=1.0, divider_cpu_s=1.0)
        return dict(figures, response=dict(edges=times, errors=errors), fractional=FRACTIONAL)

    def phase_step(blocks, n, band, code, vctrl, step, cycles):
        from model import edge
        asked["model"] = edge.check(blocks)
        return times - times[0], errors

    extra = {("benches.loop", "two_run"): two_run, ("model.edge", "phase_step"): phase_step,
             ("benches.spur", "static_offset"): pieces()("benches.spur", "static_offset")}
    monkeypatch.setattr(bench, "piece",
                        lambda module, name: extra.get((module, name)) or real(module, name))
    bench.loop_figures(corner(tmp_path), bench.Ledger(), blocks, 32)

    setting = asked["setting"]
    assert setting["band"] == 4
    assert setting["curve"] == pytest.approx(blocks["curves"][0])
    assert asked["model"].bands == (4,)
    assert asked["model"].hold_resistance is None
    saved = bench.read_blocks(tmp_path / "blocks.json")
    assert saved["detector"]["offset"] == {"6": pytest.approx(-8e-12)}
    out = capsys.readouterr().out
    assert "# band 4 at vdd/2: 8.1000 GHz in the band search, 8.1000 GHz on its curve" in out


# passive sweep with the ring at the swept R

def sweep_with(tmp_path, monkeypatch, swept):
    """The model bench's pieces for the sweep, with swept in place of the ring's runs."""
    from tests.cases import loop_blocks
    from model import linear

    functions = {("model.linear", name): getattr(linear, name)
                 for name in ("swept_points", "swept_rscales", "sweep")}
    functions["benches.ring", "swept"] = swept
    functions["benches.ring", "at_rscale"] = lambda where, rscale: rscale
    functions["benches.blocks", "pump_currents"] = swept_pump
    functions["model.blocks", "check"] = bench.piece("model.blocks", "check")
    monkeypatch.setattr(bench, "piece", lambda module, name: functions[module, name])
    blocks = loop_blocks.make()
    del blocks["swept"], blocks["swept_pump"]
    return blocks, corner(tmp_path, "tt", 1.0, 1.0)


def swept_pump(rscale, codes):
    """pump_currents() as the bench gets it, from the made-up pump at rscale (V/R)."""
    from tests.cases import loop_blocks

    made = loop_blocks.pump(1 / rscale)
    rows = {code: index for index, code in enumerate(made["codes"])}
    return {"codes": list(codes), "voltages": made["voltages"],
            **{side: {code: dict(zip(made["voltages"], made[side][rows[code]])) for code in codes}
               for side in ("up", "dn")}}


@pytest.mark.parametrize("follow, moved", [(False, 0.0), (True, 25.0)])
def test_the_sweep_takes_the_ring_slope_at_the_swept_r(tmp_path, monkeypatch, capsys, follow,
                                                       moved):
    from tests.cases import loop_blocks
    from model import linear

    def swept(where, rscale, steps):
        return [run for run in loop_blocks.swept(follow)
                if run["rscale"] == rscale and run["band"] in steps]

    blocks, where = sweep_with(tmp_path, monkeypatch, swept)
    bench.linear_figures(where, bench.Ledger(), blocks, bench.start_sweep(where, blocks))

    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                 if not line.startswith("#"))
    assert float(lines["kvco_swept_diff_pct"]) == pytest.approx(moved, abs=1e-9)
    saved = json.loads((tmp_path / "blocks.json").read_text())
    assert {run["rscale"] for run in saved["swept"]} == {0.8, 1.2}
    assert sorted({run["band"] for run in saved["swept"]}) == list(range(1, 14))
    assert {run["rscale"] for run in saved["swept_pump"]} == {0.8, 1.2}
    assert all(run["codes"] == [7] for run in saved["swept_pump"])
    reference = linear.sweep(dict(blocks, swept=loop_blocks.swept(follow),
                                  swept_pump=loop_blocks.swept_pump()))
    assert float(lines["bandwidth_max_mhz"]) == pytest.approx(
        reference["bandwidth_max_mhz"]["value"], rel=1e-5)


def test_a_failed_swept_run_stops_the_linear_figures(tmp_path, monkeypatch):
    def swept(where, rscale, steps):
        raise SimulationError("ring_swept: timestep too small")

    blocks, where = sweep_with(tmp_path, monkeypatch, swept)
    with pytest.raises(SimulationError, match="timestep too small"):
        bench.linear_figures(where, bench.Ledger(), blocks, bench.start_sweep(where, blocks))


def test_a_pump_run_for_other_codes_stops_the_linear_figures(tmp_path, monkeypatch):
    from tests.cases import loop_blocks

    def swept(where, rscale, steps):
        return [run for run in loop_blocks.swept() if run["rscale"] == rscale and run["band"] in steps]

    blocks, where = sweep_with(tmp_path, monkeypatch, swept)
    functions = {("benches.blocks", "pump_currents"): lambda rscale, codes: swept_pump(rscale, [5])}
    piece = bench.piece
    monkeypatch.setattr(bench, "piece",
                        lambda module, name: functions.get((module, name)) or piece(module, name))
    with pytest.raises(SimulationError, match=r"came for codes \[5\], not \[7\]"):
        bench.linear_figures(where, bench.Ledger(), blocks, bench.start_sweep(where, blocks))
