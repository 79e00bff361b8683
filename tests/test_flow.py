import os
import pathlib
import subprocess
import sys

import pytest

from flow.flow import (FlowError, check_total, parse_area, parse_checks, parse_slacks,
                       parse_violations, run, worst)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
AREA = pathlib.Path(__file__).resolve().parent.parent / "flow" / "area.py"


def read(name):
    return (CASES / name).read_text()


# slacks

def test_slacks_are_read_in_ns():
    slacks = parse_slacks(read("flow_timing_slow.log"))
    assert slacks == {("setup", "slow"): pytest.approx(0.26604), ("hold", "slow"): pytest.approx(0.03279)}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_the_worse_corner_in_either_order(order):
    text = "".join(read(f"flow_timing_{corner}.log") for corner in order)
    slacks = parse_slacks(text)
    assert worst(slacks, "setup") == pytest.approx(0.26604)
    assert worst(slacks, "hold") == pytest.approx(0.01225)


def test_negative_slack_stays_negative():
    text = read("flow_timing_negative.log") + read("flow_timing_fast.log")
    assert worst(parse_slacks(text), "setup") == pytest.approx(-0.0417)


def test_ns_and_ps_give_one_figure():
    in_ns = parse_slacks(read("flow_timing_ns.log"))
    in_ps = parse_slacks(read("flow_timing_slow.log"))
    assert in_ns[("setup", "slow")] == pytest.approx(in_ps[("setup", "slow")], abs=1e-4)


@pytest.mark.parametrize("name", ["flow_timing_no_unit.log", "flow_timing_us.log", "flow_timing_garbled.log"])
def test_slack_without_a_known_unit_or_number_fails(name):
    with pytest.raises(FlowError):
        parse_slacks(read(name))


def test_a_missing_corner_fails():
    with pytest.raises(FlowError):
        worst(parse_slacks(read("flow_timing_slow.log")), "setup")


def test_a_repeated_corner_fails():
    with pytest.raises(FlowError):
        parse_slacks(read("flow_timing_slow.log") * 2)


# router count

def test_clean_route_counts_zero():
    assert parse_violations(read("flow_route_clean.json")) == 0


def test_dirty_route_counts_the_last_iteration():
    assert parse_violations(read("flow_route_dirty.json")) == 7


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_truncated.json"])
def test_route_metrics_without_a_count_fail(name):
    with pytest.raises(FlowError):
        parse_violations(read(name))


# slew and capacitance counts

def test_checks_are_read_by_kind_and_corner():
    counts = parse_checks(read("flow_checks_slow.log"))
    assert counts == {("slew", "slow"): 0, ("capacitance", "slow"): 3}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_check_totals_add_both_corners_in_either_order(order):
    counts = parse_checks("".join(read(f"flow_checks_{corner}.log") for corner in order))
    assert check_total(counts, "slew") == 2
    assert check_total(counts, "capacitance") == 3


@pytest.mark.parametrize("name", ["flow_checks_garbled.log", "flow_checks_no_count.log"])
def test_a_garbled_count_fails(name):
    with pytest.raises(FlowError):
        parse_checks(read(name))


def test_a_missing_kind_or_corner_fails():
    counts = parse_checks(read("flow_checks_no_capacitance.log"))
    with pytest.raises(FlowError):
        check_total(counts, "capacitance")
    with pytest.raises(FlowError):
        check_total(parse_checks(read("flow_checks_slow.log")), "slew")


def test_a_repeated_count_fails():
    with pytest.raises(FlowError):
        parse_checks(read("flow_checks_slow.log") * 2)


def test_a_slack_log_without_counts_gives_none():
    assert parse_checks(read("flow_timing_slow.log")) == {}


# die area

def test_area_line_is_read():
    assert parse_area("# gismon_logic: die box on layer 235/0\ndie_area_um2 = 950.3656\n") == pytest.approx(950.3656)


@pytest.mark.parametrize("text", ["", "die_area_um2 = 0.0000\n", "die_area_um2 = 12\ndie_area_um2 = 13\n"])
def test_area_missing_zero_or_twice_fails(text):
    with pytest.raises(FlowError):
        parse_area(text)


def klayout_python():
    """The test's own python if it has klayout.db, else $PYTHON_EXE if that has it."""
    for python in (sys.executable, os.environ.get("PYTHON_EXE", "")):
        if python and subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return python
    pytest.skip("neither this python nor $PYTHON_EXE imports klayout.db, so area.py is not run")


# The die is 10 um by 4 um, with a metal wire that runs 2 um past it to catch a plain bounding box.
MAKE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tiny")
if sys.argv[2] in ("boundary", "two_tops"):
    top.shapes(layout.layer(235, 0)).insert(db.DBox(0, 0, 10, 4))
top.shapes(layout.layer(20, 0)).insert(db.DBox(1, 1, 12, 1.2))
if sys.argv[2] == "two_tops":
    layout.create_cell("other").shapes(layout.layer(235, 0)).insert(db.DBox(0, 0, 1, 1))
layout.write(sys.argv[1])
"""


def area_of(tmp_path, kind):
    python = klayout_python()
    gds = tmp_path / f"{kind}.gds"
    subprocess.run([python, "-c", MAKE_GDS, str(gds), kind], check=True)
    return subprocess.run([python, str(AREA), str(gds)], capture_output=True, text=True)


def test_area_is_the_boundary_box(tmp_path):
    result = area_of(tmp_path, "boundary")
    assert result.returncode == 0, result.stderr
    assert parse_area(result.stdout) == pytest.approx(40.0)


@pytest.mark.parametrize("kind", ["no_boundary", "two_tops"])
def test_area_of_a_layout_without_one_die_fails(tmp_path, kind):
    result = area_of(tmp_path, kind)
    assert result.returncode != 0
    with pytest.raises(FlowError):
        parse_area(result.stdout)


# tools and runs

FLOW = pathlib.Path(__file__).resolve().parent.parent / "flow" / "flow.py"


def flow_in(tmp_path, env):
    return subprocess.run([sys.executable, str(FLOW), "--out", str(tmp_path / "run")], env=env,
                          capture_output=True, text=True, timeout=60)


def test_flow_home_unset_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = flow_in(tmp_path, env)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr


def test_flow_home_without_orfs_fails(tmp_path):
    result = flow_in(tmp_path, dict(os.environ, FLOW_HOME=str(tmp_path)))
    assert result.returncode != 0
    assert "holds no ORFS Makefile" in result.stderr


def test_openroad_missing_from_path_fails(tmp_path):
    (tmp_path / "Makefile").write_text("all:\n")
    result = flow_in(tmp_path, dict(os.environ, FLOW_HOME=str(tmp_path), PATH=str(tmp_path)))
    assert result.returncode != 0
    assert "openroad is not on PATH" in result.stderr


def test_a_failing_step_and_a_time_out_fail(tmp_path):
    with pytest.raises(FlowError, match="exited with 1"):
        run(["false"], tmp_path / "false.log", timeout=10)
    with pytest.raises(FlowError, match="timed out"):
        run(["sleep", "10"], tmp_path / "sleep.log", timeout=0.2)
