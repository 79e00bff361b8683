import pathlib

import pytest

from model import loop_filter
from model.loop_filter import FilterError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_design_filter():
    found = loop_filter.read()
    assert found == pytest.approx(dict(r=4.5e3, c1=30e-12, c2=1.2e-12, cs=0.6e-12), rel=1e-12)


def test_values_and_continuation_line():
    found = loop_filter.read(CASES / "loop_filter_good.spice", CASES / "sampler_good.spice")
    assert found == pytest.approx(dict(r=3.3e3, c1=22e-12, c2=1.2e-12, cs=0.3e-12), rel=1e-12)


def test_c2_adds_the_hold_capacitor(tmp_path):
    sampler = tmp_path / "sampler.spice"
    sampler.write_text(".subckt sampler in out ref frac hold clear vdd vss cs=0.1p\n.ends sampler\n")
    found = loop_filter.read(CASES / "loop_filter_good.spice", sampler)
    assert found["c2"] == pytest.approx(1.0e-12, rel=1e-12)
    assert found["cs"] == pytest.approx(0.1e-12, rel=1e-12)


@pytest.mark.parametrize("text, value", [("4.5k", 4.5e3), ("30p", 30e-12), ("1.2P", 1.2e-12),
                                         ("2meg", 2e6), ("5m", 5e-3), ("1e3", 1e3), (".5u", 0.5e-6)])
def test_spice_numbers(text, value):
    assert loop_filter.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["4.5kohm", "k", "", "30 p", "1.2.3p"])
def test_garbled_number_fails(text):
    with pytest.raises(FilterError):
        loop_filter.spice_number(text)


@pytest.mark.parametrize("name", ["loop_filter_no_c2.spice", "loop_filter_garbled.spice",
                                  "no_such_filter.spice"])
def test_missing_or_garbled_filter_fails(name):
    with pytest.raises(FilterError):
        loop_filter.read(CASES / name, CASES / "sampler_good.spice")


@pytest.mark.parametrize("name", ["sampler_no_cs.spice", "sampler_garbled.spice",
                                  "no_such_sampler.spice"])
def test_missing_or_garbled_sampler_fails(name):
    with pytest.raises(FilterError):
        loop_filter.read(CASES / "loop_filter_good.spice", CASES / name)


def test_other_subcircuit_fails(tmp_path):
    path = tmp_path / "pump.spice"
    path.write_text(".subckt pump in vss r=4.5k c1=30p c2=1.2p\n.ends pump\n")
    with pytest.raises(FilterError):
        loop_filter.read(path)


def test_sampler_twice_fails(tmp_path):
    path = tmp_path / "sampler.spice"
    path.write_text(".subckt sampler in out cs=0.6p\n.ends sampler\n"
                    ".subckt sampler in out cs=0.3p\n.ends sampler\n")
    with pytest.raises(FilterError):
        loop_filter.read(CASES / "loop_filter_good.spice", path)


def test_zero_hold_capacitor_fails(tmp_path):
    path = tmp_path / "sampler.spice"
    path.write_text(".subckt sampler in out cs=0\n.ends sampler\n")
    with pytest.raises(FilterError):
        loop_filter.read(CASES / "loop_filter_good.spice", path)
