import pathlib
import re
import subprocess

import pytest

from benches import divider, divider_mismatch, ngspice
from benches.ngspice import SimulationError
from model.mismatch import MismatchError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
HELD = (CASES / "divider_headroom.log").read_text()


# headroom log

def test_held_figures_read_the_headroom_device_and_state():
    margin, device, state = divider.held_figures(HELD)
    assert margin == pytest.approx(57.22831878871, abs=1e-9)
    assert device == "xprescaler.xm1.nhn"
    assert state == 0


def test_held_figures_name_a_device_with_a_longer_name():
    text = (HELD.replace("xm1_nhn", "xm2_ntails")
            .replace("headroom_state = 0.000000000000e+00", "headroom_state = 3.000000000000e+00")
            .replace("5.722831878871e+01", "-1.250000000000e+00"))
    assert divider.held_figures(text) == (pytest.approx(-1.25), "xprescaler.xm2.ntails", 3)


@pytest.mark.parametrize("old, new", [
    ("headroom_mv = 5.722831878871e+01\n", ""),
    ("headroom_state = 0.000000000000e+00\n", ""),
    ("headroom device xm1_nhn\n", ""),
    ("5.722831878871e+01", "nan"),
    ("5.722831878871e+01", "five"),
    ("headroom_state = 0.000000000000e+00", "headroom_state = 6.000000000000e+00"),
    ("headroom_state = 0.000000000000e+00", "headroom_state = 1.500000000000e+00"),
    ("headroom device xm1_nhn\n", "headroom device xm1_nhn\nheadroom device xs1_nsp\n"),
    ("headroom_mv = 5.722831878871e+01\n", "headroom_mv = 1\nheadroom_mv = 2\n"),
])
def test_garbled_headroom_log_fails(old, new):
    assert old in HELD
    with pytest.raises(SimulationError):
        divider.held_figures(HELD.replace(old, new))


def test_empty_headroom_log_fails():
    with pytest.raises(SimulationError):
        divider.held_figures("")


# input cycles

def test_whole_cycles_count_the_clock_periods():
    assert divider.whole_cycles(1.0, 3.5) == 3
    assert divider.whole_cycles(1.0, 0.5) == 0
    for frequency, stop in [(8.8e9, 4e-9), (10e9, 4e-9), (8.8e9, 1.8e-7), (10e9, 1.6e-7)]:
        period = 1 / frequency
        text, _ = divider.clock(period, 0.7, stop)
        points = len(text.split()) // 2
        assert divider.whole_cycles(period, stop) == (points - 1) // 4


# decks and the files that Python writes beside them

def test_count_deck_reads_the_sequence_and_writes_the_vectors_read():
    text = divider.COUNT.read_text()
    assert 'state_file="divider_count_sequence.txt"' in text
    assert ("wrdata divider_count.dat " + " ".join(divider.COUNT_VECTORS)) in text.splitlines()


def test_headroom_deck_reads_its_sequence():
    assert 'state_file="divider_headroom_sequence.txt"' in divider.HEADROOM.read_text()


def test_decks_take_every_parameter_that_python_gives():
    for deck in [divider.COUNT, divider.HEADROOM]:
        text = deck.read_text()
        for name in ["frequency", "launch", "cycles"]:
            assert re.search(rf"^\.param {name}=", text, re.MULTILINE), (deck.name, name)
            assert f"alterparam {name} = ${name}" in text, (deck.name, name)


def test_chain_puts_the_counters_on_the_nets_given():
    where = corner(pathlib.Path("/run"))
    text = divider.chain(where, "pwl(0 0 1n 0.7)", "vdd 0 0 vdd 0 0")
    assert text.splitlines() == [".include /run/header.spice", ".include /run/cells.spice",
                                 "vin source 0 pwl(0 0 1n 0.7)", f".include {divider.CHAIN}",
                                 "xcounters pre_ck vdd 0 0 vdd 0 0 mc fb vdd 0 counters"]


def test_decks_place_the_counters_on_the_pins_after_the_chain():
    line = "xcounters pre_ck p0 p1 p2 p3 s0 s1 mc fb vdd 0 counters"
    assert not re.search(r"^xcounters", divider.CHAIN.read_text(), re.MULTILINE | re.IGNORECASE)
    for deck in [divider.COUNT, divider.HEADROOM]:
        lines = deck.read_text().splitlines()
        assert lines[lines.index(".include divider_chain.spice") + 1] == line


def test_chain_with_the_wrong_number_of_pins_fails():
    with pytest.raises(SimulationError):
        divider.chain(corner(pathlib.Path("/run")), "pwl(0 0)", "0 vdd 0")


# deck runs

def corner(folder):
    return ngspice.Corner(name="ss", process="ss", vdd=0.665, temp=125.0,
                          header=folder / "header.spice", netlist=folder / "cells.spice",
                          folder=folder, seed=None)


def fake_ngspice(monkeypatch, log, code=0):
    commands = []

    def run(command, cwd, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, code, stdout=log, stderr="")
    monkeypatch.setattr(divider.subprocess, "run", run)
    monkeypatch.setattr(divider.ngspice, "spiceinit", lambda folder: None)
    return commands


@pytest.fixture
def where(tmp_path):
    source = tmp_path / "corner"
    source.mkdir()
    (source / "header.spice").write_text("* ss\n.param vdd=0.665\n")
    (source / "cells.spice").write_text("* cells\n")
    (tmp_path / "run").mkdir()
    return ngspice.Corner(name="ss", process="ss", vdd=0.665, temp=125.0,
                          header=source / "header.spice", netlist=source / "cells.spice",
                          folder=tmp_path / "run", seed=None)


def test_deck_run_passes_the_parameters_and_copies_the_corner(where, monkeypatch):
    commands = fake_ngspice(monkeypatch, HELD)
    assert divider.least_headroom(where, 8.8e9)[1] == "xprescaler.xm1.nhn"
    command = commands[0]
    assert command[:2] == ["ngspice", "-b"] and command[-1] == str(divider.HEADROOM)
    assert "frequency=8800000000.0" in command and "launch=3.55e-10" in command
    assert "cycles=35" in command
    assert (where.folder / "header.spice").read_text() == where.header.read_text()
    assert (where.folder / "cells.spice").read_text() == "* cells\n"
    assert (where.folder / "divider_headroom_sequence.txt").exists()
    assert (where.folder / "divider_headroom.log").read_text().startswith("ngspice -b -D")


@pytest.mark.parametrize("line", ["Error: unknown subckt: xprescaler ck ckb prescaler",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09"])
def test_deck_run_with_an_error_in_its_log_fails(where, monkeypatch, line):
    fake_ngspice(monkeypatch, line + "\n" + HELD)
    with pytest.raises(SimulationError):
        divider.least_headroom(where, 8.8e9)


def test_deck_run_with_a_nonzero_exit_fails(where, monkeypatch):
    fake_ngspice(monkeypatch, HELD, code=1)
    with pytest.raises(SimulationError, match="exit code 1"):
        divider.least_headroom(where, 8.8e9)


def test_count_run_that_writes_no_data_fails(where, monkeypatch):
    fake_ngspice(monkeypatch, "No. of Data Rows : 10\n")
    (where.folder / "divider_count.dat").write_text("left from a run before\n")
    with pytest.raises(SimulationError, match="not written"):
        divider.periods(where, 8.8e9)


SEEDED_LOG = ("Warning: redefinition of .subckt prescaler, ignored\n"
              "Warning: redefinition of .subckt cml2cmos, ignored\n")


def test_seeded_run_that_kept_the_seeds_copies_passes(where, monkeypatch):
    fake_ngspice(monkeypatch, SEEDED_LOG + HELD)
    assert divider.least_headroom(where, 8.8e9, seeded=True)[0] == pytest.approx(57.2283, abs=1e-4)


@pytest.mark.parametrize("block", ["prescaler", "cml2cmos"])
def test_seeded_run_that_took_a_block_of_its_own_fails(where, monkeypatch, block):
    log = SEEDED_LOG.replace(f"redefinition of .subckt {block}, ignored", "")
    fake_ngspice(monkeypatch, log + HELD)
    with pytest.raises(SimulationError, match=block):
        divider.least_headroom(where, 8.8e9, seeded=True)


# mismatch seed's cells

COPIES = """.subckt cml_latch__xprescaler_xm1__seed3 ckp ckn dp dn qp qn vbn vdd vss
Nsp qn dp samp vss nmos_lvt l=20n nfin=20 delvtrand=1.0e-03
.ends cml_latch__xprescaler_xm1__seed3
.subckt prescaler__xprescaler__seed3 ckp ckn mc outp outn vbn vdd vss
xm1 ckp ckn d1p d1n m1p m1n vbn vdd vss cml_latch__xprescaler_xm1__seed3
.ends prescaler__xprescaler__seed3
.subckt cml2cmos__xconverter__seed3 inp inn out vdd vss
Nip a inp vss vss nmos_lvt l=20n nfin=8 delvtrand=-2.0e-03
.ends cml2cmos__xconverter__seed3
"""
NAMES = {"xprescaler": "prescaler__xprescaler__seed3", "xconverter": "cml2cmos__xconverter__seed3"}


def test_seed_cells_put_the_copies_first_under_the_blocks_names():
    text = divider_mismatch.seeded_cells(".subckt cml2cmos inp inn out vdd vss\n.ends\n", COPIES, NAMES)
    assert ".subckt prescaler ckp ckn mc outp outn vbn vdd vss\n" in text
    assert ".ends prescaler\n" in text
    assert ".subckt cml2cmos inp inn out vdd vss\nNip" in text
    assert "cml_latch__xprescaler_xm1__seed3\n.ends prescaler" in text
    assert text.index(".subckt cml2cmos inp inn out vdd vss\nNip") < text.index(
        ".subckt cml2cmos inp inn out vdd vss\n.ends\n")


def test_seed_cells_without_a_copy_fail():
    with pytest.raises(MismatchError, match="xconverter"):
        divider_mismatch.seeded_cells("", COPIES, {"xprescaler": NAMES["xprescaler"]})


def test_seed_cells_with_a_copy_named_once_fail():
    with pytest.raises(MismatchError):
        divider_mismatch.seeded_cells("", COPIES.replace(".ends prescaler__xprescaler__seed3",
                                                          ".ends"), NAMES)
