import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from benches import ngspice
from benches.ngspice import SimulationError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# read_wrdata

def test_wrdata_columns_by_name():
    columns = ngspice.read_wrdata(CASES / "ramp.dat", 3)
    assert sorted(columns) == ["i(vdd)", "time", "v(in)", "v(xdut.out)"]
    assert columns["time"] == pytest.approx(1e-9 * np.arange(5))
    assert columns["v(in)"] == pytest.approx(0.1 * np.arange(5))
    assert columns["v(xdut.out)"] == pytest.approx(0.05 * np.arange(5))
    assert columns["i(vdd)"] == pytest.approx(-1e-4 * np.arange(5))


@pytest.mark.parametrize("count", [2, 4])
def test_wrdata_refuses_the_wrong_vector_count(count):
    with pytest.raises(SimulationError):
        ngspice.read_wrdata(CASES / "ramp.dat", count)


@pytest.mark.parametrize("name", ["missing_column.dat", "nan.dat", "one_row.dat", "absent.dat"])
def test_wrdata_refuses_a_broken_file(name):
    with pytest.raises(SimulationError):
        ngspice.read_wrdata(CASES / name, 3)


@pytest.mark.filterwarnings("ignore::UserWarning")
def test_wrdata_refuses_a_file_without_rows():
    with pytest.raises(SimulationError):
        ngspice.read_wrdata(CASES / "names_only.dat", 3)


# numpy's own ValueError is what these raise
@pytest.mark.parametrize("name", ["missing_value.dat", "text_line.dat"])
def test_wrdata_refuses_a_garbled_row(name):
    with pytest.raises((SimulationError, ValueError)):
        ngspice.read_wrdata(CASES / name, 3)


def test_wrdata_refuses_a_file_without_names():
    with pytest.raises(SimulationError):
        ngspice.read_wrdata(CASES / "no_names.dat", 3)


# log check in run()

CLEAN = (CASES / "clean.log").read_text()


def fake_ngspice(monkeypatch, log, code=0, data="ramp.dat"):
    def run(command, cwd, **options):
        if data:
            shutil.copy(CASES / data, pathlib.Path(cwd) / "deck.dat")
        return subprocess.CompletedProcess(command, code, stdout=log, stderr="")
    monkeypatch.setattr(ngspice.subprocess, "run", run)


def run_deck(folder):
    return ngspice.run(folder, "deck", folder / "deck.dat", 3, timeout=10)


def test_clean_log_returns_the_columns(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, CLEAN)
    columns = run_deck(tmp_path)
    assert columns["v(xdut.out)"] == pytest.approx(0.05 * np.arange(5))
    assert (tmp_path / "deck.log").read_text() == CLEAN


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut ck p0 p1 p2 p3 s0 s1 mc fb vdd vss counters",
    "Error on line 12 : ndut out in vss vss nmos_lvt l=20n nfin=2",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
    "run simulation(s) aborted",
    "Warning: singular matrix:  check node xdut.b",
    "Error: no such vector v(xdut.q)",
    "gmin stepping failed",
    "Fatal error: out of memory",
])
def test_log_with_an_error_raises(tmp_path, monkeypatch, line):
    log = CLEAN.replace("No. of Data Rows", line + "\nNo. of Data Rows")
    fake_ngspice(monkeypatch, log)
    with pytest.raises(SimulationError, match="deck"):
        run_deck(tmp_path)


def test_log_with_a_dropped_instance_raises(tmp_path, monkeypatch):
    line = "Warning: 'r4 out' is not a valid resistor instance line, ignored!"
    fake_ngspice(monkeypatch, line + "\n" + CLEAN)
    with pytest.raises(SimulationError):
        run_deck(tmp_path)


# ngspice exits 0 and finishes its control block after this error, so only the log shows it
@pytest.mark.ngspice
def test_real_run_with_a_missing_vector_raises(tmp_path):
    body = "V1 in 0 pwl(0 0 1n 1)\nR1 in out 1k\nR2 out 0 1k"
    with pytest.raises(SimulationError, match="divider: '.+' in"):
        ngspice.transient(tmp_path, "divider", body, 1e-10, 1e-9, ["v(out)", "v(nosuch)"])
    log = (tmp_path / "divider.log").read_text()
    assert "no such vector" in log
    assert ngspice.DONE in log


def test_log_without_the_completion_line_raises(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, CLEAN.replace(ngspice.DONE, ""))
    with pytest.raises(SimulationError, match="did not finish"):
        run_deck(tmp_path)


def test_nonzero_exit_raises(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, CLEAN, code=1)
    with pytest.raises(SimulationError, match="exit code 1"):
        run_deck(tmp_path)


def test_clean_log_without_data_raises(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, CLEAN, data=None)
    with pytest.raises(SimulationError, match="not written"):
        run_deck(tmp_path)


def test_timeout_raises(tmp_path, monkeypatch):
    def run(command, cwd, timeout, **options):
        raise subprocess.TimeoutExpired(command, timeout)
    monkeypatch.setattr(ngspice.subprocess, "run", run)
    with pytest.raises(SimulationError, match="ran past"):
        run_deck(tmp_path)


# corner()

ENVIRONMENT = {
    "SIGNOFF_CORNER": "ss",
    "SIGNOFF_PROCESS": "ss",
    "SIGNOFF_VDD": "0.665",
    "SIGNOFF_TEMP": "125",
    "SIGNOFF_HEADER": "/run/header.sp",
    "SIGNOFF_NETLIST": "/run/netlist.sp",
    "SIGNOFF_DIR": "/run/divider",
    "SIGNOFF_RSCALE": "1.2",
    "SIGNOFF_CSCALE": "1.1",
    "SIGNOFF_RLOAD": "1.3",
    "SIGNOFF_CWIRE": "1.5e-16",
    "SIGNOFF_VT_SIGMA": "0.02",
    "SIGNOFF_SEED": "7",
}


@pytest.fixture
def environment(monkeypatch):
    for key in list(ngspice.os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)
    for key, value in ENVIRONMENT.items():
        monkeypatch.setenv(key, value)
    return monkeypatch


def test_corner_reads_the_environment(environment):
    where = ngspice.corner()
    assert (where.name, where.process) == ("ss", "ss")
    assert where.vdd == 0.665
    assert where.temp == 125.0
    assert where.header == pathlib.Path("/run/header.sp")
    assert where.netlist == pathlib.Path("/run/netlist.sp")
    assert where.folder == pathlib.Path("/run/divider")
    assert where.seed == 7
    assert where.params == {"rscale": 1.2, "cscale": 1.1, "rload": 1.3, "cwire": 1.5e-16,
                            "vt_sigma": 0.02}


def test_corner_cold_temperature_keeps_its_sign(environment):
    environment.setenv("SIGNOFF_TEMP", "-40")
    assert ngspice.corner().temp == -40.0


def test_corner_without_a_seed(environment):
    environment.delenv("SIGNOFF_SEED")
    assert ngspice.corner().seed is None


@pytest.mark.parametrize("key", [key for key in ENVIRONMENT if key != "SIGNOFF_SEED"])
def test_corner_refuses_a_missing_variable(environment, key):
    environment.delenv(key)
    with pytest.raises(SimulationError):
        ngspice.corner()


def test_corner_refuses_an_empty_variable(environment):
    environment.setenv("SIGNOFF_HEADER", "")
    with pytest.raises(SimulationError):
        ngspice.corner()


@pytest.mark.parametrize("key", ["SIGNOFF_VDD", "SIGNOFF_CWIRE", "SIGNOFF_SEED"])
def test_corner_refuses_a_garbled_number(environment, key):
    environment.setenv(key, "0.7 V")
    with pytest.raises((SimulationError, ValueError)):
        ngspice.corner()


# figure()

@pytest.mark.parametrize("value, text", [
    (8.25, "fmax_ghz = 8.25\n"),
    (-12.5, "fmax_ghz = -12.5\n"),
    (1.234567891e-12, "fmax_ghz = 1.23457e-12\n"),
    (np.int64(13), "fmax_ghz = 13\n"),
    (0.0, "fmax_ghz = 0\n"),
])
def test_figure_line(capsys, value, text):
    ngspice.figure("fmax_ghz", value)
    assert capsys.readouterr().out == text


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), -float("inf")])
def test_figure_refuses_a_value_that_is_not_finite(capsys, value):
    with pytest.raises(SimulationError):
        ngspice.figure("fmax_ghz", value)
    assert capsys.readouterr().out == ""


# operating point

OPERATING_POINT = """Title: * operating point case
Date: written by hand
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(vctrl)\tvoltage
\t2\tv(n.xpump.nref#di)\tvoltage
\t3\tv(xpump.trim)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t7.000000000000001e-01
\t4.118000000000000e-01
\t3.000000000000000e-01
\t3.743543536001932e-01
\t-1.250000000000000e-04
"""

# each garbled case is the good file with one change
GARBLED = {
    "nan": ("3.743543536001932e-01", "nan"),
    "short": ("\t-1.250000000000000e-04\n", ""),
    "no_values": ("Values:", "Value list"),
}


def test_operating_point_keeps_circuit_nodes(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(OPERATING_POINT)
    nodes = ngspice.read_operating_point(path)
    assert nodes == {"vdd": pytest.approx(0.7), "vctrl": pytest.approx(0.4118),
                     "xpump.trim": pytest.approx(0.3743543536)}


@pytest.mark.parametrize("name", list(GARBLED) + ["missing"])
def test_garbled_operating_point_fails(tmp_path, name):
    path = tmp_path / "op.raw"
    if name in GARBLED:
        good, bad = GARBLED[name]
        assert good in OPERATING_POINT
        path.write_text(OPERATING_POINT.replace(good, bad))
    with pytest.raises(SimulationError):
        ngspice.read_operating_point(path)


# a transient's first point, two points of which the second has moved on
TRANSIENT = """Title: * first point case
Date: written by hand
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vctrl)\tvoltage
\t2\tv(n.xpump.nref#di)\tvoltage
\t3\tv(xpump.hold_top_stack)\tvoltage
Values:
 0\t0.000000000000000e+00
\t2.813504000000000e-01
\t3.000000000000000e-01
\t6.399881110000000e-01

 1\t1.000000000000000e-13
\t2.813510000000000e-01
\t3.000000000000000e-01
\t6.399000000000000e-01
"""


def test_first_point_of_a_transient_is_read(tmp_path):
    path = tmp_path / "start.raw"
    path.write_text(TRANSIENT)
    assert ngspice.read_operating_point(path) == {
        "vctrl": pytest.approx(0.2813504, abs=1e-12),
        "xpump.hold_top_stack": pytest.approx(0.639988111, abs=1e-12)}


@pytest.mark.parametrize("good, bad", [("\t6.399000000000000e-01\n", ""),
                                       ("No. Points: 2", "No. Points: 3"),
                                       (" 0\t0.000", " 1\t0.000")])
def test_garbled_transient_point_fails(tmp_path, good, bad):
    assert good in TRANSIENT
    path = tmp_path / "start.raw"
    path.write_text(TRANSIENT.replace(good, bad, 1))
    with pytest.raises(SimulationError):
        ngspice.read_operating_point(path)


# An .ic line holds its node in a transient's own operating point, and .op ignores it.
@pytest.mark.ngspice
def test_real_first_point_holds_the_initial_condition(tmp_path):
    body = "V1 in 0 1\nR1 in out 1k\nR2 out 0 1k\nC1 out 0 1p\n.ic v(out)=0.2"
    held = ngspice.operating_point(tmp_path, "held", body, transient=True)
    free = ngspice.operating_point(tmp_path, "free", body)
    assert held["out"] == pytest.approx(0.2, abs=1e-9)
    assert free["out"] == pytest.approx(0.5, abs=1e-9)
    assert held["in"] == free["in"] == pytest.approx(1.0)


# stepping in an operating point's log

SOURCE_STEPPED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xsampler.ndummy_p#di
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""
NOT_STEPPED = SOURCE_STEPPED.replace("Note: Source stepping completed", "Warning: source stepping failed")


def fake_operating_point(monkeypatch, log):
    def run(command, cwd, **options):
        (pathlib.Path(cwd) / "op.raw").write_text(OPERATING_POINT)
        return subprocess.CompletedProcess(command, 0, stdout=log + ngspice.DONE + "\n", stderr="")
    monkeypatch.setattr(ngspice.subprocess, "run", run)


def test_operating_point_found_by_source_stepping_passes(tmp_path, monkeypatch):
    fake_operating_point(monkeypatch, SOURCE_STEPPED)
    assert ngspice.operating_point(tmp_path, "op", "* deck")["vdd"] == pytest.approx(0.7)


@pytest.mark.parametrize("log", [NOT_STEPPED, "Warning: Dynamic gmin stepping failed\n",
                                 SOURCE_STEPPED + "Error: Transient op failed, timestep too small\n"])
def test_operating_point_with_unrecovered_stepping_fails(tmp_path, monkeypatch, log):
    fake_operating_point(monkeypatch, log)
    with pytest.raises(SimulationError, match="operating point failed"):
        ngspice.operating_point(tmp_path, "op", "* deck")


def test_singular_matrix_without_stepping_fails(tmp_path, monkeypatch):
    fake_operating_point(monkeypatch, "Warning: singular matrix:  check node vctrl\n")
    with pytest.raises(SimulationError, match="operating point failed"):
        ngspice.operating_point(tmp_path, "op", "* deck")
