import json

import numpy as np
import pytest

from tests.cases import loop_blocks
from model.blocks import check
from tb import bist, model_step
from tb.rows import RowError

# a make bist run as the cocotb module saves it, every event in order
TIMES = dict(zip(bist.EVENTS, [0.016, 3.672, 4.700, 4.704, 8.800, 12.896, 12.928, 14.536,
                               16.992, 16.992, 17.160, 21.256, 21.336, 22.256, 22.266,
                               26.950, 26.974, 30.622, 31.650, 31.654, 38.698, 97.198]))


def bist_result(drop=None, swap=None, problems=()):
    times = dict(TIMES)
    if swap:
        first, second = swap
        times[first], times[second] = times[second], times[first]
    events = [dict(name=name, time=1e-6 * value, detail="")
              for name, value in times.items() if name != drop]
    return dict(events=events, problems=list(problems), cpu=4.7, simulated=26.9e-6)


def test_bist_passes_when_every_event_comes_in_order():
    lines, passed = bist.report(bist_result(), "tt")
    assert passed
    assert lines[-1] == "make bist: every event came"
    assert any(line.endswith("us  lor") and "21.336" in line for line in lines)


@pytest.mark.parametrize("drop", ["lol", "mon_flag", "lor released", "relock after the outage",
                                  "fractional lock", "two spread periods"])
def test_bist_fails_when_an_event_is_missing(drop):
    lines, passed = bist.report(bist_result(drop=drop), "tt")
    assert not passed
    assert f"make bist: {drop}: did not come" in lines


@pytest.mark.parametrize("swap", [("lol", "mon_flag"), ("fractional search done", "fractional lock")])
def test_bist_fails_when_events_come_out_of_order(swap):
    _, passed = bist.report(bist_result(swap=swap), "tt")
    assert not passed


def test_bist_fails_on_a_problem_from_the_simulator():
    lines, passed = bist.report(bist_result(problems=["window 1 flagged while locked"]), "tt")
    assert not passed
    assert "make bist: window 1 flagged while locked" in lines


def test_bist_fails_on_a_garbled_result():
    with pytest.raises((KeyError, TypeError)):
        bist.report(dict(events=[dict(name="lock")], problems=[], cpu=1.0, simulated=1e-6), "tt")


# whole-run records for make model

def record(**changes):
    edges = 4e-9 * np.arange(1, 21) + 10e-9
    saved = dict(corner="tt", n=32, band=1, code=7, vctrl=0.3375, first_s=float(edges[0]),
                 edges_s=edges.tolist(), errors_s=np.linspace(-205e-12, 0, 20).tolist(),
                 figures=dict(vctrl_v=0.3365, fout_ghz=8.0))
    saved.update(changes)
    return saved


def write(tmp_path, saved):
    path = tmp_path / "whole_tt_n32.json"
    path.write_text(json.dumps(saved))
    return path


def test_a_whole_record_is_read(tmp_path):
    found = model_step.read_record(write(tmp_path, record()))
    assert found["n"] == 32 and found["band"] == 1
    assert found["errors"][0] == pytest.approx(-205e-12)
    assert len(found["edges"]) == 20


@pytest.mark.parametrize("changes", [
    dict(errors_s=[0.0] * 19),
    dict(edges_s=[1e-8]),
    dict(first_s=2e-8),
    dict(vctrl=float("nan")),
    dict(band="four"),
    dict(errors_s=None),
    dict(figures=dict(fout_ghz=8.0)),
    dict(figures=dict(vctrl_v=0.3365, fout_ghz="eight")),
    dict(figures=dict(vctrl_v=0.3365, fout_ghz=-8.0)),
    dict(figures=dict(vctrl_v=float("nan"), fout_ghz=8.0)),
])
def test_a_garbled_whole_record_fails(tmp_path, changes):
    with pytest.raises(RowError):
        model_step.read_record(write(tmp_path, record(**changes)))


def test_a_whole_record_with_a_key_missing_fails(tmp_path):
    saved = record()
    del saved["vctrl"]
    with pytest.raises(RowError):
        model_step.read_record(write(tmp_path, saved))
    path = tmp_path / "truncated.json"
    path.write_text(json.dumps(record())[:200])
    with pytest.raises(RowError):
        model_step.read_record(path)


@pytest.mark.parametrize("settled, share", [(0.3365, 4e6 / 7.996e9), (0.3385, -4e6 / 8.004e9),
                                             (0.3375, 0.0)])
def test_ring_error_from_where_the_whole_run_settled(tmp_path, settled, share):
    # 1 mV at 4 GHz/V is 4 MHz: a ring that makes 8 GHz 1 mV low runs fast of its curve
    blocks = check(loop_blocks.make())
    found = model_step.read_record(write(tmp_path, record(figures=dict(vctrl_v=settled,
                                                                       fout_ghz=8.0))))
    assert model_step.ring_error(blocks, found) == pytest.approx(share, rel=1e-6, abs=1e-12)


def test_ring_error_refuses_a_lock_point_off_the_curve(tmp_path):
    blocks = check(loop_blocks.make())
    found = model_step.read_record(write(tmp_path, record(figures=dict(vctrl_v=0.9,
                                                                       fout_ghz=8.0))))
    with pytest.raises(RowError):
        model_step.ring_error(blocks, found)


def test_blocks_that_match_the_record_raise_no_note(tmp_path):
    blocks = check(loop_blocks.make())
    found = model_step.read_record(write(tmp_path, record()))
    lines, matters = model_step.compare_blocks(blocks, found)
    assert matters == []
    assert "+0.000% off 8.000 GHz" in lines[0]


@pytest.mark.parametrize("shift, noted", [(0.01, True), (-0.01, True), (0.0005, False)])
def test_a_start_frequency_off_target_is_noted(tmp_path, shift, noted):
    # 10 mV at 4 GHz/V is 40 MHz, 0.5% of 8 GHz; 0.5 mV is 0.025%, under the bound
    blocks = check(loop_blocks.make())
    found = model_step.read_record(write(tmp_path, record(vctrl=0.3375 + shift)))
    _, matters = model_step.compare_blocks(blocks, found)
    assert bool(matters) is noted


def test_another_pump_code_is_noted(tmp_path):
    blocks = check(loop_blocks.make())
    found = model_step.read_record(write(tmp_path, record(code=6)))
    _, matters = model_step.compare_blocks(blocks, found)
    assert len(matters) == 1 and "code 7" in matters[0]


# RTL file list

def test_sources_follow_the_file_list(tmp_path, monkeypatch):
    from tb import cosim
    (tmp_path / "rtl").mkdir()
    for name in ("table_pkg.sv", "gismon_logic.sv", "counter.sv"):
        (tmp_path / "rtl" / name).write_text("")
    monkeypatch.setattr(cosim, "ROOT", tmp_path)
    assert [path.name for path in cosim.sources()] == ["table_pkg.sv", "counter.sv",
                                                        "gismon_logic.sv"]
    (tmp_path / "rtl" / "gismon_logic.f").write_text("rtl/counter.sv\nrtl/gismon_logic.sv\n")
    assert [path.name for path in cosim.sources()] == ["counter.sv", "gismon_logic.sv"]
    (tmp_path / "rtl" / "gismon_logic.f").write_text("rtl/absent.sv\nrtl/gismon_logic.sv\n")
    with pytest.raises(cosim.CosimError):
        cosim.sources()


def test_no_top_is_an_error(tmp_path, monkeypatch):
    from tb import cosim
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "counter.sv").write_text("")
    monkeypatch.setattr(cosim, "ROOT", tmp_path)
    with pytest.raises(cosim.CosimError):
        cosim.sources()


# model bench figures from the logic runs

def logic_runs(monitor_counts=(1024, 1025, 1024), flagged_window=False):
    colds = {n: dict(n=n, lock=value, cold_lock=value, band=band, cpu=1.0)
             for n, value, band in ((20, 4.70e-6, 10), (26, 4.77e-6, 6))}
    cases = [dict(error=0.005, leads=True, phase=435, injected=30e-6, flag=36.45e-6,
                  flag_delay=6.45e-6, lol=31.6e-6, left_locked=[]),
             dict(error=-0.005, leads=True, phase=635, injected=60e-6, flag=65.65e-6,
                  flag_delay=5.65e-6, lol=60.8e-6, left_locked=[])]
    monitor = dict(cold=dict(n=32, lock=4.7e-6, cold_lock=4.68e-6, band=4),
                   counts=list(monitor_counts), quiet=[True] * len(monitor_counts),
                   flags=[40e-6] if flagged_window else [], flag_cases=cases, cpu=50.0)
    colds[32] = monitor["cold"]
    return lambda blocks_path, folder: (colds, monitor)


def bench_figures(tmp_path, monkeypatch, capsys, runs):
    from benches import model as bench
    from benches.ngspice import Corner
    monkeypatch.setattr(bench, "logic_runs", runs)
    where = Corner(name="tt", process="tt", vdd=0.7, temp=25.0, header=tmp_path / "h.spice",
                   netlist=tmp_path / "n.spice", folder=tmp_path, seed=None)
    bench.logic_figures(where, bench.Ledger(), dict(hold=dict(settle_s=492e-9)))
    printed = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed
            if " = " in line and not line.startswith("#")}


def test_bench_prints_the_logic_rows(tmp_path, monkeypatch, capsys):
    figures = bench_figures(tmp_path, monkeypatch, capsys, logic_runs())
    assert figures["cold_lock_us"] == pytest.approx(4.77)
    assert figures["monitor_windows"] == 3
    assert figures["monitor_false_flags"] == 0
    assert figures["monitor_flag_us"] == pytest.approx(6.45)


def test_bench_counts_false_flags(tmp_path, monkeypatch, capsys):
    runs = logic_runs(monitor_counts=(1024, 1027, 1024), flagged_window=True)
    figures = bench_figures(tmp_path, monkeypatch, capsys, runs)
    assert figures["monitor_false_flags"] == 2


def test_bench_fails_when_no_window_was_judged(tmp_path, monkeypatch, capsys):
    from benches.ngspice import SimulationError
    with pytest.raises(SimulationError):
        bench_figures(tmp_path, monkeypatch, capsys, logic_runs(monitor_counts=()))
    assert "monitor_windows = 0" in capsys.readouterr().out
