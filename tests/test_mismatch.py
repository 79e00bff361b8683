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


# records of the draws

FINS = (pathlib.Path(__file__).parent / "cases" / "mismatch_fins.spice").read_text()
PASSIVES = (pathlib.Path(__file__).parent / "cases" / "mismatch_no_finfet.spice").read_text()
BLOCKS = pathlib.Path(__file__).parent.parent / "blocks"


def test_drawn_records_every_finfet_by_its_path():
    text, names, devices = mismatch.drawn(FINS, {"xdut": "latch"}, 2, 0.02)
    assert set(devices) == {"xdut.ntail", "xdut.xhalf.nwide", "xdut.xhalf.nnarrow"}
    assert devices["xdut.xhalf.nwide"][0] == 4
    assert devices["xdut.xhalf.nnarrow"][0] == 1
    written = mismatch.offsets(text)
    assert written[f"{names['xdut']}.ntail"] == pytest.approx(devices["xdut.ntail"][1], rel=1e-5)


def test_drawn_writes_what_apply_writes():
    text, names, _ = mismatch.drawn(FINS, {"xdut": "latch"}, 2, 0.02)
    assert (text, names) == mismatch.apply(FINS, {"xdut": "latch"}, 2, 0.02)


def test_drawn_sigma_is_halved_by_four_fins():
    wide, narrow = [], []
    for seed in range(1, 601):
        _, _, devices = mismatch.drawn(FINS, {"xdut": "latch"}, seed, 0.02)
        wide.append(devices["xdut.xhalf.nwide"][1])
        narrow.append(devices["xdut.xhalf.nnarrow"][1])
    # 600 seeds give each sample sigma within about 3% (one sigma)
    assert np.std(narrow) == pytest.approx(0.020, rel=0.12)
    assert np.std(wide) == pytest.approx(0.010, rel=0.12)


def test_drawn_repeats_for_a_fixed_seed():
    first = mismatch.drawn(FINS, {"xdut": "latch"}, 9, 0.02)
    assert mismatch.drawn(FINS, {"xdut": "latch"}, 9, 0.02) == first
    other = mismatch.drawn(FINS, {"xdut": "latch"}, 10, 0.02)
    assert other[2]["xdut.ntail"] != first[2]["xdut.ntail"]


def test_drawn_prescaler_and_converter_carry_every_device():
    text = "\n".join((BLOCKS / f"{name}.spice").read_text()
                     for name in ["cml_latch", "cml_latch_mc", "prescaler", "cml2cmos"])
    instances = {"xprescaler": "prescaler", "xconverter": "cml2cmos"}
    copies, names, devices = mismatch.drawn(text, instances, 1, 0.02)
    # 4 modulus inverters, 3 latches of 9 and the modulus latch of 19; 10 in the converter
    assert len([path for path in devices if path.startswith("xprescaler.")]) == 50
    assert len([path for path in devices if path.startswith("xconverter.")]) == 10
    assert devices["xprescaler.xm2.nqp"][0] == 20
    assert devices["xprescaler.xs1.ntail"][0] == 32
    assert devices["xconverter.nip"][0] == 8
    assert copies.count("delvtrand=") == 60


def test_drawn_without_a_finfet_fails():
    with pytest.raises(MismatchError, match="no FinFET"):
        mismatch.drawn(PASSIVES, {"xdut": "top"}, 1, 0.02)


@pytest.mark.parametrize("params", ["nfin=four", "nfin=", "l=20n", "nfin=-2"])
def test_drawn_with_a_garbled_fin_count_fails(params):
    with pytest.raises(MismatchError):
        mismatch.drawn(FINS.replace("nfin=4", params), {"xdut": "latch"}, 1, 0.02)


def test_pair_offset_is_first_less_second_in_either_order():
    devices = {"x.nsp": (5, 0.004), "x.nsn": (5, -0.011)}
    assert mismatch.pair_offsets(devices, [("x", "nsp", "nsn")]) == {"x.nsp/nsn": pytest.approx(0.015)}
    assert mismatch.pair_offsets(devices, [("x", "nsn", "nsp")]) == {"x.nsn/nsp": pytest.approx(-0.015)}


def test_pair_offset_of_a_missing_device_fails():
    with pytest.raises(MismatchError, match="x.nhn"):
        mismatch.pair_offsets({"x.nhp": (5, 0.001)}, [("x", "nhp", "nhn")])


def test_apply_copies_a_passive_instance_as_it_is():
    copies, names = mismatch.apply(PASSIVES, {"xtop": "top"}, 1, 0.02)
    assert "delvtrand" not in copies
    assert names["xtop"] != "top"
