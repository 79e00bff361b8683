import math
import pathlib

import numpy as np
import pytest

from model import mismatch
from model.mismatch import MismatchError

CELLS = (pathlib.Path(__file__).parent / "cases" / "mismatch_cells.spice").read_text()
DEVICE = ".subckt one a vss\nNone a a vss vss nmos_lvt l=20n {} $ note\n.ends one\n"


# draws

def test_same_seed_gives_same_draw():
    assert mismatch.draw(7, "xpump.nsink0", 0.02, 16) == mismatch.draw(7, "xpump.nsink0", 0.02, 16)


def test_draw_follows_the_seed_and_the_device():
    first = mismatch.draw(7, "xpump.nsink0", 0.02, 16)
    assert mismatch.draw(8, "xpump.nsink0", 0.02, 16) != first
    assert mismatch.draw(7, "xpump.nsink1", 0.02, 16) != first


def test_whole_netlist_repeats_for_a_seed_and_differs_between_seeds():
    one, _ = mismatch.apply(CELLS, {"xdut": "pair"}, 3, 0.02)
    again, _ = mismatch.apply(CELLS, {"xdut": "pair"}, 3, 0.02)
    other, _ = mismatch.apply(CELLS, {"xdut": "pair"}, 4, 0.02)
    assert one == again
    first, second = mismatch.offsets(one), mismatch.offsets(other)
    assert first.keys() == {key.replace("seed4", "seed3") for key in second}
    assert all(first[key] != second[key.replace("seed3", "seed4")] for key in first)


@pytest.mark.parametrize("nfin", [1, 4, 16])
def test_sample_sigma_scales_as_one_over_root_fins(nfin):
    values = np.array([mismatch.draw(11, f"x.n{index}", 0.02, nfin) for index in range(4000)])
    expected = 0.02 / math.sqrt(nfin)
    # 4000 draws give the sample sigma within about 1.1% (one sigma)
    assert np.std(values) == pytest.approx(expected, rel=0.04)
    assert abs(np.mean(values)) < 4 * expected / math.sqrt(len(values))


def test_sigma_of_a_sixteen_fin_device_is_a_quarter():
    assert mismatch.sigma(0.02, 16) == pytest.approx(0.005)
    assert mismatch.sigma(0.02, 1) == pytest.approx(0.02)


# writing the netlist

def test_every_physical_finfet_gets_its_own_draw():
    text, names = mismatch.apply(CELLS, {"xa": "pair", "xb": "pair"}, 5, 0.02)
    found = mismatch.offsets(text)
    # two pairs, each with two inverters of two devices and one load
    assert len(found) == 10
    assert len(set(found.values())) == 10
    assert names["xa"] != names["xb"]
    assert text.count(".subckt") == 6


def test_written_offsets_are_the_draws_of_their_paths():
    text, names = mismatch.apply(CELLS, {"xdut": "pair"}, 5, 0.02)
    found = mismatch.offsets(text)
    inner = [key for key in found if key.startswith("inverter__xdut_xfirst") and key.endswith(".np")]
    assert len(inner) == 1
    assert found[inner[0]] == pytest.approx(mismatch.draw(5, "xdut.xfirst.np", 0.02, 16), rel=1e-5)
    assert found[f"{names['xdut']}.nload"] == pytest.approx(
        mismatch.draw(5, "xdut.nload", 0.02, 1), rel=1e-5)


def test_instances_call_their_own_copies():
    text, names = mismatch.apply(CELLS, {"xdut": "pair"}, 5, 0.02)
    body = text.split(f".subckt {names['xdut']}")[1]
    assert "inverter__xdut_xfirst__seed5" in body
    assert "inverter__xdut_xsecond__seed5" in body


def test_comments_stay_after_the_offset():
    text, _ = mismatch.apply(DEVICE.format("nfin=2"), {"x1": "one"}, 1, 0.02)
    line = [line for line in text.splitlines() if line.startswith("None")][0]
    assert line.index("delvtrand=") < line.index("$ note")


# garbled input

@pytest.mark.parametrize("params", ["", "nfin=", "nfin=two", "nfin={fins}", "nfin=0", "nfin=2 nfin=2"])
def test_device_without_a_readable_fin_count_fails(params):
    with pytest.raises(MismatchError):
        mismatch.apply(DEVICE.format(params), {"x1": "one"}, 1, 0.02)


def test_short_device_line_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(".subckt one a vss\nNone a a nfin=2\n.ends\n", {"x1": "one"}, 1, 0.02)


def test_existing_offset_is_not_doubled():
    with pytest.raises(MismatchError, match="already"):
        mismatch.apply(DEVICE.format("nfin=2 delvtrand=0.01"), {"x1": "one"}, 1, 0.02)


def test_device_with_m_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(DEVICE.format("nfin=2 m=2"), {"x1": "one"}, 1, 0.02)


def test_missing_subcircuit_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(CELLS, {"xdut": "nokit_cell"}, 1, 0.02)


def test_unclosed_subcircuit_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(".subckt one a vss\nNone a a vss vss nmos_lvt nfin=2\n", {"x1": "one"}, 1, 0.02)


@pytest.mark.parametrize("seed", [-1, 1.5, None])
def test_bad_seed_fails(seed):
    with pytest.raises(MismatchError):
        mismatch.draw(seed, "x.n1", 0.02, 1)


# blocks swapped in place

def test_replaced_block_keeps_its_name_and_gets_offsets():
    text = mismatch.replace(CELLS, {"xdut": "pair"}, 5, 0.02)
    assert len(mismatch.subcircuits(text)) == 4
    found = mismatch.offsets(text)
    assert found["pair.nload"] == pytest.approx(mismatch.draw(5, "xdut.nload", 0.02, 1), rel=1e-5)
    # the shared inverter stays as it was for any other user
    inverter = mismatch.subcircuits(text)["inverter"][1]
    assert not any("delvtrand" in line for line in inverter)


def test_replacing_a_missing_block_fails():
    with pytest.raises(MismatchError):
        mismatch.replace(CELLS, {"xdut": "nokit_cell"}, 5, 0.02)
