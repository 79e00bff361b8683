import numpy as np
import pytest

from benches import spur
from benches.ngspice import SimulationError
from model import measure
from model.measure import MeasureError

CELLS = """.subckt pfd ref fb clear up upb dn dnb vdd vss
.ends pfd
.subckt loop_filter in vss r=4.5k c1=30p c2=1.2p
.ends loop_filter
"""


def points(text, vdd=0.7):
    values = [float(word) if word != "vdd" else vdd for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("edge", [50e-12, 12e-12])
def test_clock_crosses_half_swing_at_the_asked_times(edge):
    asked = [0.5e-9, 4.5e-9 + 17e-12]
    time, value = points(spur.edges(asked, 9e-9, edge))
    assert measure.crossings(time, value, 0.35, "rise") == pytest.approx(asked, abs=1e-15)
    falls = measure.crossings(time, value, 0.35, "fall")
    assert falls - np.array(asked) == pytest.approx([spur.PERIOD / 2] * 2, abs=1e-15)


def test_ports_are_read_in_order_without_parameters():
    assert spur.ports(CELLS, "pfd") == ["ref", "fb", "clear", "up", "upb", "dn", "dnb", "vdd", "vss"]
    assert spur.ports(CELLS, "loop_filter") == ["in", "vss"]


def test_port_without_a_net_fails():
    with pytest.raises(SimulationError, match="clear"):
        spur.connect(CELLS, "pfd", {"ref": "ref", "fb": "fb", "up": "up", "upb": "upb",
                                    "dn": "dn", "dnb": "dnb", "vdd": "vdd", "vss": "0"})


def test_missing_block_fails():
    with pytest.raises(SimulationError):
        spur.ports(CELLS, "pump")


def test_initial_conditions_cover_every_node():
    text = spur.initial({f"node{index}": index / 10 for index in range(11)})
    assert text.count("v(node") == 11
    assert all(line.startswith(".ic ") for line in text.strip().splitlines())


def test_nodeset_cards_carry_the_rough_point():
    text = spur.nodeset({"vbn": 0.3125, "xbias.vsr": 0.4726})
    assert text.startswith(".nodeset ")
    assert ".ic" not in text
    assert "v(vbn)=0.3125" in text and "v(xbias.vsr)=0.4726" in text


# the periodic check

class Corner:
    params = {"cscale": 1.1, "cwire": 1.5e-16}


def staircase(charges, points=40):
    """A filter that takes charges[k] in cycle k, 1 ns after that cycle's reference edge."""
    where = Corner()
    held = sum(spur.capacitors(where))
    stop = spur.LEAD + len(charges) * spur.PERIOD
    time = np.linspace(0.0, stop, points * len(charges) + 1)
    steps = [spur.LEAD + cycle * spur.PERIOD + 1e-9 for cycle in range(len(charges))]
    voltage = 0.3 + sum(np.where(time >= step, charge / held, 0.0)
                        for step, charge in zip(steps, charges))
    return where, {"time": time, "v(xfilter.zero)": voltage, "v(vctrl)": voltage,
                   "v(pump_out)": voltage}


def test_drift_is_the_change_over_ten_cycles():
    where, data = staircase([70e-18 + cycle * 2e-18 for cycle in range(12)])
    found = spur.drift(where, data)
    assert found["periodic_charges_c"] == pytest.approx((72e-18, 92e-18), rel=1e-6)
    assert found["drift_c"] == pytest.approx(20e-18, rel=1e-6)


def test_falling_charge_drifts_by_as_much():
    where, data = staircase([70e-18 - cycle * 2e-18 for cycle in range(12)])
    assert spur.drift(where, data)["drift_c"] == pytest.approx(20e-18, rel=1e-6)


def test_steady_charge_does_not_drift():
    where, data = staircase([-40e-18] * 12)
    assert spur.drift(where, data)["drift_c"] == pytest.approx(0.0, abs=1e-24)


def test_run_short_of_the_later_cycle_fails():
    where, data = staircase([70e-18] * 11)
    with pytest.raises(MeasureError):
        spur.drift(where, data)


def test_garbled_run_fails():
    where, data = staircase([70e-18] * 12)
    data["v(vctrl)"][100] = np.nan
    with pytest.raises(MeasureError):
        spur.drift(where, data)


# the runs' start

BLOCKS = """.subckt pfd ref fb clear frac vctrl b0 b1 b2 b3 up upb dn dnb vdd vss
Nup_arm_reset up_arm reset vss vss nmos_lvt l=20n nfin=2
Nup_armb_n up_armb up_arm vss vss nmos_lvt l=20n nfin=2
.ends pfd
.subckt pump up upb dn dnb c0 c1 c2 c3 hold iref out vdd vss
.ends pump
.subckt bias iref vbn vdd vss rl=6k
.ends bias
.subckt sampler in out ref frac hold clear vdd vss cs=0.6p
.ends sampler
.subckt loop_filter in vss r=4.5k c1=30p c2=0.6p
.ends loop_filter
"""


class Deck:
    def __init__(self, folder):
        self.vdd = 0.7
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(BLOCKS)
        self.params = {"cscale": 1.0, "cwire": 1.5e-16}


def start(tmp_path, monkeypatch, guess=None):
    asked = {}

    def operating_point(folder, name, body, options, transient=False):
        asked.update(name=name, body=body, options=options, transient=transient)
        return {"vctrl": 0.41}
    monkeypatch.setattr(spur.ngspice, "operating_point", operating_point)
    nodes = {"vctrl": 0.41, "xpump.hold_top_stack": 0.64, "xpfd.up_arm": 0.2, "xpfd.up_inb": 0.3}
    found = spur.periodic_start(Deck(tmp_path), 5, nodes, dict(spur.BLOCKS), "", tmp_path,
                                "case", guess=guess)
    assert found == {"vctrl": 0.41}
    return asked


def test_start_holds_the_nodes_and_sets_the_detector_idle(tmp_path, monkeypatch):
    asked = start(tmp_path, monkeypatch)
    held = " ".join(line for line in asked["body"].splitlines() if line.startswith(".ic "))
    assert asked["transient"] and asked["name"] == "case_start"
    assert asked["options"] == spur.ROUGH_OPTIONS
    assert "v(vctrl)=0.41" in held and "v(xpump.hold_top_stack)=0.64" in held
    assert "v(xpfd.up_arm)=0.7" in held and "v(xpfd.up_armb)=0" in held
    assert "v(up)=0" in held and "v(upb)=0.7" in held and "v(ref)=0" in held
    # the detector's own nodes from the point are not held, nor idle nodes it does not have
    assert "xpfd.up_inb" not in held and "xpfd.dn_arm" not in held
    lines = asked["body"].splitlines()
    assert any(line.startswith("xpfd ") for line in lines)
    assert not any(line.startswith(("vhold", "vidle_")) for line in lines)
    assert ".nodeset" not in asked["body"]


def test_start_takes_only_the_detector_from_a_guess(tmp_path, monkeypatch):
    asked = start(tmp_path, monkeypatch, guess={"xpfd.up_inb": 0.69, "vctrl": 0.2})
    sets = [line for line in asked["body"].splitlines() if line.startswith(".nodeset")]
    assert sets == [".nodeset v(xpfd.up_inb)=0.69"]
