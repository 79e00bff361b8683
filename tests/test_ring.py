import dataclasses
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from benches import ring


VDD = 0.7
SimulationError = ring.ngspice.SimulationError
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def waveforms(windows, frequencies, between=None, rate=400e9):
    """Sine clocks at one frequency a window, phase continuous, with constant supply currents."""
    time = np.arange(0.0, windows[-1][1] + 50e-12, 1 / rate)
    instant = np.full_like(time, between or frequencies[0])
    for (first, end), frequency in zip(windows, frequencies):
        if between:
            instant[(time >= first) & (time < end)] = frequency
        else:
            instant[time >= first] = frequency
    phase = np.concatenate(([0.0], np.cumsum(instant[:-1] / rate)))
    clock = VDD / 2 - VDD / 2 * np.cos(2 * np.pi * phase)
    return {"time": time, "v(clkout)": clock, "v(clkp)": clock, "v(clkn)": VDD - clock,
            "i(vring)": np.full_like(time, -1e-3), "i(vbuffer)": np.full_like(time, -2e-3)}


WINDOWS = [(1.0e-9, 2.0e-9), (2.5e-9, 3.5e-9), (4.0e-9, 5.0e-9)]


@pytest.mark.parametrize("frequencies", [[8e9, 5e9, 11e9], [11e9, 5e9, 8e9]])
def test_judge_gives_each_step_its_frequency(frequencies):
    data = waveforms(WINDOWS, frequencies)
    result = ring.judge(data, WINDOWS, VDD)
    assert result["frequency"] == pytest.approx(frequencies, rel=1e-4)
    assert result["ring_power"] == pytest.approx([0.7e-3] * 3, rel=1e-6)
    assert result["buffer_power"] == pytest.approx([1.4e-3] * 3, rel=1e-6)
    assert np.all(np.abs(result["skew"]) < 1e-13)


def test_judge_sees_a_late_complement_as_skew():
    data = waveforms(WINDOWS, [8e9, 8e9, 8e9])
    shift = 4
    data["v(clkn)"] = np.roll(data["v(clkn)"], shift)
    result = ring.judge(data, WINDOWS, VDD)
    assert result["skew"] == pytest.approx([10e-12] * 3, abs=0.2e-12)


def test_a_step_with_too_few_cycles_fails():
    data = waveforms(WINDOWS, [8e9, 3e9, 8e9])
    with pytest.raises(SimulationError, match="step 1"):
        ring.judge(data, WINDOWS, VDD)


def test_a_missing_step_fails():
    data = waveforms(WINDOWS, [8e9, 8e9, 8e9])
    quiet = (data["time"] > 2.4e-9) & (data["time"] < 3.6e-9)
    data["v(clkout)"][quiet] = 0.0
    with pytest.raises(SimulationError, match="step 1"):
        ring.judge(data, WINDOWS, VDD)


def test_a_ring_that_does_not_start_fails():
    data = waveforms(WINDOWS, [8e9, 8e9, 8e9])
    data["v(clkout)"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError, match="did not start"):
        ring.judge(data, WINDOWS, VDD)


def test_edges_before_a_window_are_not_counted():
    # the ring runs at 20 GHz outside the windows, so any edge counted there would show
    data = waveforms(WINDOWS, [6e9, 9e9, 7e9], between=20e9)
    result = ring.judge(data, WINDOWS, VDD)
    assert result["frequency"] == pytest.approx([6e9, 9e9, 7e9], rel=1e-4)


# plan and schedule

def test_order_sweeps_up_and_down_in_turn():
    plan = ring.order([0, 1, 2], [0.1, 0.3])
    assert plan == [(0, 0.1), (0, 0.3), (1, 0.3), (1, 0.1), (2, 0.1), (2, 0.3)]


def test_schedule_is_contiguous_and_longer_for_slow_bands():
    plan = [(0, 0.35), (15, 0.35), (15, 0.0)]
    steps = ring.schedule(plan, VDD)
    assert steps[0][0] == ring.START
    for before, after in zip(steps, steps[1:]):
        assert after[0] == before[2]
    lengths = [end - first for _, first, end in steps]
    assert lengths[1] > 3 * lengths[0]
    assert lengths[2] > lengths[1]
    for (band, vctrl), (begin, first, end) in zip(plan, steps):
        period = ring.planned_period(band, vctrl)
        assert first - begin == pytest.approx(max(ring.SETTLE * period, ring.SETTLE_TIME))
        assert end - first == pytest.approx(ring.CYCLES * period)


def test_a_step_of_vctrl_alone_waits_less_when_asked():
    # band 15 plans 442 ps a period, band 0 130 ps
    plan = [(15, 0.2), (15, 0.35), (0, 0.35), (0, 0.5), (15, 0.5)]
    waits = {}
    for settle in (None, 300e-12, 100e-12):
        steps = ring.schedule(plan, VDD, settle)
        waits[settle] = [first - begin for begin, first, _ in steps]
        for (band, vctrl), (_, first, end) in zip(plan, steps):
            assert end - first == pytest.approx(ring.CYCLES * ring.planned_period(band, vctrl))
    two = [max(ring.SETTLE * ring.planned_period(*step), ring.SETTLE_TIME) for step in plan]
    assert waits[None] == pytest.approx(two)
    # band changes keep their two periods; band 0's two periods are already under 300 ps
    assert waits[300e-12] == pytest.approx([two[0], 300e-12, two[2], two[3], two[4]])
    assert waits[100e-12] == pytest.approx([two[0], ring.SETTLE_TIME, two[2], ring.SETTLE_TIME,
                                            two[4]])


def flat(points):
    return [value for point in points for value in point]


def test_sources_change_at_each_step_start():
    plan = [(0, 0.2), (0, 0.5), (5, 0.5)]
    steps = ring.schedule(plan, VDD)
    points = ring.sources(plan, steps, VDD)
    assert sorted(points) == ["vband0", "vband1", "vband2", "vband3", "vcontrol"]
    vctrl = flat(points["vcontrol"])
    assert vctrl[:2] == [0.0, 0.2]
    assert vctrl[2] == pytest.approx(steps[1][0]) and vctrl[3] == 0.2
    assert vctrl[5] == 0.5
    b0 = flat(points["vband0"])
    assert b0[1] == 0.0 and b0[-1] == VDD and b0[-2] == pytest.approx(steps[2][0] + ring.EDGE)
    assert flat(points["vband1"]) == [0.0, 0.0]


# the schedule script and the deck's run

def test_script_gives_the_deck_the_schedule():
    plan = [(3, 0.3), (3, 0.4), (4, 0.4)]
    steps = [(2.2e-9, 2.8e-9, 3.6e-9), (3.6e-9, 3.9e-9, 4.7e-9), (4.7e-9, 5.3e-9, 6.1e-9)]
    lines = ring.script("short", plan, steps, VDD, 2e-12).splitlines()
    assert lines[0] == "*ng_script"
    assert lines[2:7] == [".control", "alterparam maxstep = 2e-12", "alterparam stop = 6.1e-09",
                          "alterparam first = 5.3e-09", "reset"]
    assert lines[7:11] == [f"alter {source} dc = 0.7" for source in ring.SUPPLIES]
    assert "alter @vcontrol[pwl] = [ 0 0.3 3.6e-09 0.3 3.62e-09 0.4 ]" in lines
    assert "alter @vband0[pwl] = [ 0 0.7 4.7e-09 0.7 4.72e-09 0 ]" in lines
    assert "alter @vband2[pwl] = [ 0 0 4.7e-09 0 4.72e-09 0.7 ]" in lines
    assert "alter @vband3[pwl] = [ 0 0 ]" in lines
    assert lines[-2:] == ["set data = short.dat", ".endc"]


def test_levels_hold_one_point_without_a_schedule():
    assert ring.levels(VDD, [(5, 0.27499999999999997)]) == [
        "alter vring dc = 0.7", "alter vbuffer dc = 0.7", "alter vdivider dc = 0.7",
        "alter vserial dc = 0.7", "alter @vcontrol[pwl] = [ 0 0.275 ]",
        "alter @vband0[pwl] = [ 0 0.7 ]", "alter @vband1[pwl] = [ 0 0 ]",
        "alter @vband2[pwl] = [ 0 0.7 ]", "alter @vband3[pwl] = [ 0 0 ]"]


def test_the_deck_writes_the_vectors_that_are_read():
    text = ring.DECK.read_text()
    assert text.splitlines()[0].startswith("Gismon ring bench")
    line = next(line for line in text.splitlines() if line.startswith("wrdata "))
    assert line.split()[2:] == ring.VECTORS
    assert "save " + " ".join(ring.VECTORS) in text.splitlines()
    for name in ring.sources([(0, 0.3)], [(0.0, 1e-9, 2e-9)], VDD):
        assert any(line.startswith(f"{name} ") and " pwl(" in line for line in text.splitlines())
    for name in ring.SUPPLIES:
        assert any(line.split()[:1] == [name] for line in text.splitlines())


def fake_ngspice(monkeypatch, data="ring_run.dat", log=CASES / "clean.log"):
    seen = {}

    def run(command, cwd, **options):
        seen.update(command=command, cwd=pathlib.Path(cwd), env=options["env"])
        if data:
            shutil.copy(CASES / data, pathlib.Path(cwd) / "short.dat")
        return subprocess.CompletedProcess(command, 0, stdout=log.read_text(), stderr="")
    monkeypatch.setattr(ring.ngspice.subprocess, "run", run)
    monkeypatch.setattr(ring.ngspice, "spiceinit", lambda folder: None)
    return seen


def test_run_puts_the_corner_and_script_beside_the_deck(tmp_path, monkeypatch):
    seen = fake_ngspice(monkeypatch)
    cells = tmp_path / "netlist_seed3.spice"
    cells.write_text(".subckt ring vctrl b0 b1 b2 b3 out vdd vss\n.ends\n")
    where = dataclasses.replace(header_corner(tmp_path), netlist=cells)
    data, folder = ring.run(where, "short", "*ng_script\n")
    assert folder == tmp_path / "short" and seen["cwd"] == folder
    assert seen["command"] == ["ngspice", "-b", "-D", "schedule=short.schedule", str(ring.DECK)]
    assert seen["env"]["SPICE_USERINIT_DIR"] == str(folder)
    assert (folder / "header.spice").read_text() == HEADER.read_text()
    assert (folder / "cells.spice").read_text() == cells.read_text()
    assert (folder / "short.schedule").read_text() == "*ng_script\n"
    assert data["v(clkout)"] == pytest.approx([0.0, 0.35, 0.7])
    assert data["i(vbuffer)"] == pytest.approx([-2e-5, -2e-5, -2e-5])
    assert ring.ngspice.cpu_seconds(folder, "short") == pytest.approx(42.7066)


def with_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt ring vctrl b0 b1 b2 b3 out vdd vss\n.ends\n")
    return header_corner(tmp_path)


# a garbled row raises numpy's own ValueError
@pytest.mark.parametrize("data", [None, "ring_run_short_row.dat", "ramp.dat"])
def test_run_without_its_data_fails(tmp_path, monkeypatch, data):
    fake_ngspice(monkeypatch, data)
    with pytest.raises((SimulationError, ValueError)):
        ring.run(with_cells(tmp_path), "short", "*ng_script\n")


def test_run_whose_log_shows_an_error_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, log=CASES / "ring_run_error.log")
    with pytest.raises(SimulationError, match="short"):
        ring.run(with_cells(tmp_path), "short", "*ng_script\n")


def test_run_without_the_corner_cells_fails(tmp_path, monkeypatch):
    seen = fake_ngspice(monkeypatch)
    with pytest.raises(SimulationError, match="cells.spice is missing"):
        ring.run(header_corner(tmp_path), "short", "*ng_script\n")
    assert "command" not in seen


# curves

def test_curves_fill_band_rows_and_voltage_columns(monkeypatch):
    seen = {}

    def simulate(where, plan, name, vctrl_settle=None):
        seen.update(plan=plan, vctrl_settle=vctrl_settle)
        frequency = [1e9 * (20 - band) + 1e8 * vctrl for band, vctrl in plan]
        return dict(frequency=np.array(frequency), cpu=1.0, points=10)

    monkeypatch.setattr(ring, "simulate", simulate)
    voltages = [0.0, 0.35, 0.7]
    table = ring.curves(None, voltages)
    assert table.shape == (16, 3)
    assert table[0] == pytest.approx([20e9, 20.035e9, 20.07e9])
    assert table[15, 2] == pytest.approx(5.07e9)
    assert len(seen["plan"]) == 48
    assert seen["vctrl_settle"] == ring.VCTRL_SETTLE


@pytest.mark.parametrize("voltages", [[], [0.1, 0.1]])
def test_curves_refuse_empty_or_repeated_points(voltages):
    with pytest.raises(SimulationError):
        ring.curves(None, voltages)


def test_single_band_deck_holds_its_band_and_vctrl(tmp_path):
    where = ring.ngspice.Corner(name="tt", process="tt", vdd=VDD, temp=25.0,
                                header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                                folder=tmp_path, seed=None)
    lines = ring.deck(where, 5, 0.27499999999999997).splitlines()
    assert "xring vctrl b0 b1 b2 b3 ring_out vdd 0 ring" in lines
    assert ".param band=5" in lines and ".param vctrl=0.275" in lines
    assert ".param band=7" not in lines and ".param vctrl=0.35" not in lines
    assert f".include {tmp_path / 'header.spice'}" in lines
    assert f".include {tmp_path / 'cells.spice'}" in lines
    assert f".include {ring.DECK.parent.parent / 'blocks' / 'prescaler.spice'}" in lines
    assert "vcontrol control 0 pwl(0 {vctrl})" in lines
    assert any(line.startswith("xprescaler clkp clkn mc") for line in lines)
    words = {line.split()[0].lower() for line in lines if line.strip()}
    assert not words & {".control", ".endc", ".tran", ".options", ".csparam", ".end", "run",
                        "wrdata"}


@pytest.mark.parametrize("band", [-1, 16])
def test_deck_refuses_a_band_out_of_range(tmp_path, band):
    with pytest.raises(SimulationError, match="band"):
        ring.deck(header_corner(tmp_path), band, 0.35)


def test_deck_without_its_vctrl_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "DECK", CASES / "ring_no_vctrl.cir")
    with pytest.raises(SimulationError, match="vctrl"):
        ring.deck(header_corner(tmp_path), 5, 0.35)


@pytest.mark.parametrize("bands", [[], [3, 3], [16], [-1]])
def test_curves_refuse_a_garbled_band_list(bands):
    from benches import ring
    with pytest.raises(ring.ngspice.SimulationError, match="bands"):
        ring.curves(None, [0.2, 0.35], bands=bands)


# kvco_ratio

WINDOW = np.array([0.2, 0.275, 0.35, 0.425, 0.5])


def test_straight_curve_is_even():
    curve = 4e9 + 5e9 * (WINDOW - 0.2)
    assert ring.evenness(WINDOW, curve) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("steps", [[1, 1, 1, 2], [2, 1, 1, 1]])
def test_one_steep_segment_either_end(steps):
    # slopes 1, 1, 1, 2 (times k): mean 5/4, so steepest over mean is 1.6 and mean over least 1.25
    curve = 4e9 + np.concatenate(([0.0], np.cumsum(steps))) * 0.075 * 4e9
    assert ring.evenness(WINDOW, curve) == pytest.approx(1.6, rel=1e-9)


@pytest.mark.parametrize("steps", [[2, 2, 2, 1], [1, 2, 2, 2]])
def test_one_flat_segment_either_end(steps):
    # slopes 2, 2, 2, 1: mean 7/4, so steepest over mean 8/7 and mean over least 1.75
    curve = 4e9 + np.concatenate(([0.0], np.cumsum(steps))) * 0.075 * 4e9
    assert ring.evenness(WINDOW, curve) == pytest.approx(1.75, rel=1e-9)


def test_flattening_curve_fails_the_row_that_the_steepest_slope_passed():
    curve = 4e9 + np.concatenate(([0.0], np.cumsum([1.15, 1.15, 1.15, 0.55]))) * 0.3e9
    local, mean = ring.slopes(WINDOW, curve)
    assert local.max() / mean < 1.2
    assert ring.evenness(WINDOW, curve) > 1.2


@pytest.mark.parametrize("curve", [
    4e9 + 5e9 * (WINDOW - 0.2) * np.array([1, 1, 1, 1, 0.5]),    # falls at the top
    np.array([4e9, 4.5e9, 4.5e9, 5e9, 5.5e9]),                     # flat segment
    np.array([4e9, 4.5e9, np.nan, 5e9, 5.5e9]),
    np.array([4e9, 4.5e9, 5e9, 5.5e9]),                            # one point short
    np.array([4e9]),
])
def test_garbled_or_falling_curve_fails(curve):
    with pytest.raises(SimulationError):
        ring.evenness(WINDOW, curve)


def test_voltages_out_of_order_fail():
    with pytest.raises(SimulationError):
        ring.evenness(WINDOW[::-1], 4e9 + 5e9 * (WINDOW - 0.2))


def test_figures_take_the_worst_band():
    even = 4e9 + 5e9 * (WINDOW - 0.2)
    flat = 4e9 + np.concatenate(([0.0], np.cumsum([2, 2, 2, 1]))) * 0.075 * 4e9
    for curves in ([even, flat], [flat, even]):
        tables = dict(frequency=np.array(curves), floor=2e9,
                      ring_power=np.ones((2, 5)), buffer_power=np.ones((2, 5)),
                      skew=np.zeros((2, 5)))
        values, _ = ring.figures(WINDOW, tables)
        assert values["kvco_ratio"] == pytest.approx(1.75, rel=1e-9)


# runs at another resistor scale

HEADER = CASES / "ring_header.spice"


def header_corner(tmp_path, header=HEADER):
    return ring.ngspice.Corner(name="tt", process="tt", vdd=VDD, temp=25.0, header=header,
                                netlist=tmp_path / "cells.spice", folder=tmp_path, seed=None,
                                params=dict(rscale=1.0, cscale=1.0, rload=1.0, cwire=1.5e-16,
                                            vt_sigma=0.02))


@pytest.mark.parametrize("rscale", [0.8, 1.2])
def test_rscale_is_changed_in_a_copy_of_the_header(tmp_path, rscale):
    moved = ring.at_rscale(header_corner(tmp_path), rscale)
    lines = moved.header.read_text().splitlines()
    assert f".param rscale={rscale:g}" in lines
    assert ".param rscale=1.0" not in lines
    assert ".param cscale=1.0" in lines and ".param vdd=0.7" in lines
    assert moved.params["rscale"] == rscale and moved.params["cscale"] == 1.0
    assert moved.folder != tmp_path and moved.header.parent == moved.folder
    assert ".param rscale=1.0" in HEADER.read_text().splitlines()


@pytest.mark.parametrize("text", [".param vdd=0.7\n",
                                  ".param rscale=1.0\n.param rscale=1.2\n"])
def test_a_header_without_one_rscale_fails(tmp_path, text):
    header = tmp_path / "odd_header.spice"
    header.write_text(text)
    with pytest.raises(SimulationError, match="rscale"):
        ring.at_rscale(header_corner(tmp_path, header), 0.8)


def test_swept_runs_each_band_at_its_points(tmp_path, monkeypatch):
    seen = {}

    def simulate(where, plan, name, vctrl_settle=None):
        seen.update(plan=plan, rscale=where.params["rscale"], header=where.header,
                    vctrl_settle=vctrl_settle)
        frequency = [1e9 * (20 - band) + 1e10 * vctrl for band, vctrl in plan]
        return dict(frequency=np.array(frequency), cpu=1.0, points=10)

    monkeypatch.setattr(ring, "simulate", simulate)
    runs = ring.swept(header_corner(tmp_path), 0.8, {7: [0.35, 0.275], 2: [0.2, 0.275, 0.35]})
    assert seen["rscale"] == 0.8 and ".param rscale=0.8" in seen["header"].read_text()
    # up for the first band, down for the next
    assert seen["plan"] == [(2, 0.2), (2, 0.275), (2, 0.35), (7, 0.35), (7, 0.275)]
    assert seen["vctrl_settle"] == ring.VCTRL_SETTLE
    assert [run["band"] for run in runs] == [2, 7]
    assert runs[1] == {"rscale": 0.8, "band": 7, "voltages": [0.275, 0.35],
                       "frequencies": pytest.approx([15.75e9, 16.5e9])}


@pytest.mark.parametrize("steps", [{}, {3: [0.3]}, {3: [0.3, 0.3]}, {16: [0.2, 0.3]}])
def test_swept_refuses_a_garbled_plan(tmp_path, steps):
    with pytest.raises(SimulationError):
        ring.swept(header_corner(tmp_path), 0.8, steps)
