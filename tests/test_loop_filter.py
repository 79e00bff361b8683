import pathlib

import pytest

from model import loop_filter
from model.loop_filter import FilterError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_design_filter():
    assert loop_filter.read() == pytest.approx(dict(r=4.5e3, c1=30e-12, c2=1.2e-12), rel=1e-12)


def test_values_and_continuation_line():
    found = loop_filter.read(CASES / "loop_filter_good.spice")
    assert found == pytest.approx(dict(r=3.3e3, c1=22e-12, c2=0.9e-12), rel=1e-12)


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
        loop_filter.read(CASES / name)


def test_other_subcircuit_fails(tmp_path):
    path = tmp_path / "pump.spice"
    path.write_text(".subckt pump in vss r=4.5k c1=30p c2=1.2p\n.ends pump\n")
    with pytest.raises(FilterError):
        loop_filter.read(path)
