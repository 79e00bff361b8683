import pathlib

import pytest

from benches import pfd_stretch

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_figures_of_a_run():
    found = pfd_stretch.figures(case("pfd_stretch_tt.log"), pfd_stretch.TOFF_FIGURES)
    assert found["t_off_ps"] == pytest.approx(527.024)
    assert found["period_ps"] == pytest.approx(170.5444)
    assert found["t_off_periods"] == pytest.approx(3.090245)
    assert found["stretch_off_na"] == pytest.approx(40.68779)
    # a measurement line with from= and to= is not a figure
    assert "stretch_on_a" not in pfd_stretch.figures(case("pfd_stretch_tt.log"), [])


@pytest.mark.parametrize("name", ["pfd_stretch_failed.log", "pfd_stretch_garbled.log",
                                  "pfd_stretch_nan.log"])
def test_a_failed_or_garbled_run_raises(name):
    with pytest.raises(pfd_stretch.BenchError):
        pfd_stretch.figures(case(name), pfd_stretch.TOFF_FIGURES)


def test_ceiling_figures_are_required_when_asked():
    with pytest.raises(pfd_stretch.BenchError, match="dn_end_ns"):
        pfd_stretch.figures(case("pfd_stretch_tt.log"),
                            pfd_stretch.TOFF_FIGURES + pfd_stretch.CEILING_FIGURES)


def test_header_gives_corner_and_supply():
    assert pfd_stretch.read_header(case("pfd_stretch_header_ss.spice")) == ("ss", 0.665)


@pytest.mark.parametrize("text", ["", case("pfd_stretch_header_no_vdd.spice"),
                                  case("pfd_stretch_tt.log")])
def test_a_file_that_is_no_header_raises(text):
    with pytest.raises(pfd_stretch.BenchError):
        pfd_stretch.read_header(text)


def test_window_spans_the_tuning_range():
    assert pfd_stretch.window(0.7, 3) == [0.2, 0.35, 0.5]
    assert pfd_stretch.window(0.665, 2) == [0.2, 0.465]
    with pytest.raises(pfd_stretch.BenchError):
        pfd_stretch.window(0.7, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(order):
    rows = [dict(band=0, t_off_periods=2.6), dict(band=15, t_off_periods=3.3)][::order]
    least, most = pfd_stretch.extremes(rows, "t_off_periods")
    assert (least["band"], most["band"]) == (0, 15)


def test_extremes_of_nothing_raise():
    with pytest.raises(pfd_stretch.BenchError):
        pfd_stretch.extremes([], "t_off_periods")
