import json
import pathlib

import numpy as np
import pytest

from benches import loop, netlist, ngspice

SimulationError = loop.ngspice.SimulationError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9


# subcircuits and state nodes

def test_subcircuit_reads_ports_and_joins_continuations():
    ports, body = netlist.subcircuit((CASES / "state_rc.spice").read_text(), "rc")
    assert ports == ["in", "vss"]
    assert body[-1].split() == ["Czero", "zero", "vss", "{c}"]


@pytest.mark.parametrize("text", [
    ".subckt rc in vss\nR1 in vss 1k\n",
    ".subckt other a\nR1 a 0 1k\n.ends\n",
    ".subckt rc a\n.ends\n.subckt rc b\n.ends\n",
])
def test_subcircuit_refuses_a_missing_end_name_or_a_double(text):
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuit(text, "rc")


def test_nodes_refuse_an_element_they_do_not_read():
    with pytest.raises(netlist.NetlistError):
        netlist.nodes(["Kcouple l1 l2 0.9"])


def state(leave=()):
    read = netlist.block_reader(CASES.parent / "cases")
    return netlist.state_nodes(read("state_top"), "top", ["xkeep", "xfilter"],
                               lambda kind: read(f"state_{kind}"), "x1", leave)


def test_state_nodes_of_the_kept_blocks_only():
    assert state() == ["x1.mid", "x1.bias_net", "x1.xkeep.inner", "x1.xfilter.zero"]


def test_state_nodes_leave_out_a_named_net():
    assert "x1.mid" not in state(leave={"mid"})


def test_state_nodes_refuse_a_missing_instance_or_block():
    read = netlist.block_reader(CASES)
    with pytest.raises(netlist.NetlistError):
        netlist.state_nodes(read("state_top"), "top", ["xmissing"], read, "x1")
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.state_nodes(read("state_top"), "top", ["xkeep"], read, "x1")


def test_loop_state_reaches_every_loop_block_and_no_supply():
    names = loop.state_names()
    assert "xdut.vctrl" in names and "xdut.xfilter.zero" in names
    assert "xdut.xpump.trim" in names and "xdut.xpfd.up_arm" in names
    assert "xdut.xbias.pg" in names
    assert not any(name.endswith((".vdd", ".vss", ".fb", ".ref")) for name in names)
    assert not any(".xring." in name or ".xcounters." in name for name in names)


# final state and .ic lines

def test_final_state_read_from_a_log_gives_ic_lines():
    names = state()
    values = netlist.final_state((CASES / "state_final.log").read_text(), names)
    assert values["x1.xkeep.inner"] == pytest.approx(0.6999)
    assert values["x1.bias_net"] == pytest.approx(0.12)
    lines = netlist.ic_lines(values, per_line=3)
    assert lines == [".ic v(x1.mid)=0.35 v(x1.bias_net)=0.12 v(x1.xkeep.inner)=0.6999",
                     ".ic v(x1.xfilter.zero)=0.3498"]


def test_final_print_matches_what_final_state_reads():
    lines = netlist.final_print(["x1.a", "x1.b"])
    assert lines[-1] == "print v(x1.a)[last] v(x1.b)[last]"


@pytest.mark.parametrize("case", ["state_garbled.log", "state_text.log"])
def test_final_state_refuses_a_garbled_value(case):
    with pytest.raises(netlist.NetlistError):
        netlist.final_state((CASES / case).read_text(), state())


def test_final_state_refuses_a_missing_node():
    with pytest.raises(netlist.NetlistError, match="no final value"):
        netlist.final_state((CASES / "state_final.log").read_text(), state() + ["x1.lost"])


def test_ic_lines_refuse_an_empty_state():
    with pytest.raises(netlist.NetlistError):
        netlist.ic_lines({})


# edge counts

def train(n, offset=5e-12, cycles=12, extra_fb=(), drop_clock=0):
    references = 1e-9 + PERIOD * np.arange(cycles)
    feedback = np.sort(np.concatenate((references + offset, extra_fb)))
    clock = references[0] - 2e-9 + PERIOD / n * np.arange(n * (cycles + 1)) + 40e-12
    if drop_clock:
        clock = np.delete(clock, drop_clock)
    return references[:10], feedback, clock


def test_count_is_exact_in_lock():
    assert loop.count_error(*train(32), 32) == (0, 320, 10)


@pytest.mark.parametrize("n", [20, 32])
def test_count_catches_a_lost_clock_edge(n):
    references, feedback, clock = train(n, drop_clock=3 * n + 5)
    assert loop.count_error(references, feedback, clock, n) == (1, 10 * n - 1, 10)


def test_count_catches_an_extra_fb_edge():
    references, feedback, clock = train(32, extra_fb=[1e-9 + 2.5 * PERIOD])
    assert loop.count_error(references, feedback, clock, 32)[0] >= 1


def test_count_catches_a_wrong_ratio():
    references, feedback, clock = train(32)
    clock = references[0] - 2e-9 + PERIOD / 33 * np.arange(33 * 13)
    assert loop.count_error(references, feedback, clock, 32)[0] == 10


def test_count_with_no_fb_edge_fails_by_the_whole_count():
    references, _, clock = train(32)
    assert loop.count_error(references, np.array([]), clock, 32)[0] == 330


def test_count_refuses_too_few_edges():
    with pytest.raises(SimulationError):
        loop.count_error([1e-9], [1e-9], [1e-9, 2e-9], 32)


# correction sign

TIME = np.linspace(0, 40e-9, 401)
OFFSET = 3e-12


def drifting(delta, drift, correction=0.15, cycles=10):
    """Errors of a loop that corrects a share of its error each cycle while fb drifts."""
    errors, error = [], OFFSET + delta
    for _ in range(cycles):
        errors.append(error)
        error = OFFSET + (error - OFFSET) * (1 - correction) - drift
    return np.array(errors)


def zero_node(errors, gain=2e7):
    """Zero node that steps by gain times each cycle's error against the offset."""
    steps = np.concatenate(([0.0], np.cumsum(gain * (errors - OFFSET))))
    return 0.4 + steps[np.minimum((TIME / PERIOD).astype(int), len(errors))]


@pytest.mark.parametrize("delta", [25e-12, -25e-12])
def test_sign_follows_the_error_without_drift(delta):
    errors = drifting(delta, 0.0)
    ok, change, seen = loop.sign_check(TIME, zero_node(errors), 0.0, 39e-9, errors, OFFSET, delta)
    assert ok == 1
    assert seen == pytest.approx(np.mean(errors) - OFFSET)
    assert np.sign(change) == np.sign(delta)


@pytest.mark.parametrize("delta, drift", [(25e-12, 10e-12), (-25e-12, -10e-12)])
def test_sign_holds_when_the_drift_takes_fb_past_the_offset(delta, drift):
    # The drift outruns the correction, so fb crosses the offset and the zero node ends
    # opposite to delta. A check against delta alone would fail a right pump here.
    errors = drifting(delta, drift)
    zero = zero_node(errors)
    change = zero[-1] - zero[0]
    assert np.sign(change) == -np.sign(delta)
    ok, _, seen = loop.sign_check(TIME, zero, 0.0, 39e-9, errors, OFFSET, delta)
    assert ok == 1 and np.sign(seen) == -np.sign(delta)


@pytest.mark.parametrize("delta, drift", [(25e-12, 1.5e-12), (25e-12, -1.5e-12),
                                          (-25e-12, 1.5e-12), (25e-12, 6e-12)])
def test_sign_catches_a_swapped_pump_with_drift(delta, drift):
    errors = drifting(delta, drift, correction=-0.3)
    zero = zero_node(errors, gain=-2e7)
    assert loop.sign_check(TIME, zero, 0.0, 39e-9, errors, OFFSET, delta)[0] == 0


def test_sign_of_no_change_is_a_failure():
    errors = drifting(25e-12, 0.0)
    assert loop.sign_check(TIME, np.full_like(TIME, 0.4), 0.0, 39e-9, errors, OFFSET,
                           25e-12)[0] == 0


def test_sign_too_small_to_judge_is_a_failure():
    # 4 ps of mean error against a 25 ps delta: the zero node is right but not judged
    errors = np.full(10, OFFSET + 4e-12)
    ok, change, seen = loop.sign_check(TIME, zero_node(errors), 0.0, 39e-9, errors, OFFSET,
                                       25e-12)
    assert (ok, change > 0, seen) == (0, True, pytest.approx(4e-12))


def test_sign_without_an_offset_cannot_be_judged():
    with pytest.raises(SimulationError):
        loop.sign_check(TIME, TIME, 0.0, 40e-9, drifting(0.0, 0.0), OFFSET, 0.0)


@pytest.mark.parametrize("case", ["nan error", "no errors", "short zero", "nan zero",
                                  "outside", "nan offset"])
def test_sign_refuses_garbled_input(case):
    errors = drifting(25e-12, 0.0)
    zero = zero_node(errors)
    time, start, stop, offset = TIME, 0.0, 39e-9, OFFSET
    if case == "nan error":
        errors[3] = np.nan
    elif case == "no errors":
        errors = errors[:0]
    elif case == "short zero":
        zero = zero[:-1]
    elif case == "nan zero":
        zero[5] = np.nan
    elif case == "outside":
        stop = 41e-9
    else:
        offset = float("nan")
    with pytest.raises(SimulationError):
        loop.sign_check(time, zero, start, stop, errors, offset, 25e-12)


# ring drift

def test_ring_drift_from_clkout_before_the_first_fb_edge():
    where = type("Where", (), {"vdd": 0.7})()
    period = 1 / (32 * 250e6 * (1 + 4e-4))
    time = np.arange(0, 7e-9, period / 40)
    data = {"time": time, "v(clkout)": 0.35 + 0.35 * np.sin(2 * np.pi * time / period)}
    assert loop.ring_drift(where, data, 6.5e-9, 32) == pytest.approx(4e-4 * 4e-9, rel=1e-3)
    with pytest.raises(SimulationError):
        loop.ring_drift(where, data, 3e-9, 32)


# curve fit

def test_fit_recovers_a_cubic_and_writes_it_for_a_source():
    voltages = np.linspace(0.2, 0.5, 7)
    frequencies = 8e9 + 5e9 * (voltages - 0.4) - 3e9 * (voltages - 0.4) ** 2 + 1e9 * (voltages - 0.4) ** 3
    coefficients, residual = loop.fit_curve(voltages, frequencies, 0.4)
    assert residual < 1.0
    text = loop.polynomial(coefficients, "x")
    assert eval(text, {"x": 0.05}) == pytest.approx(8e9 + 2.5e8 - 7.5e6 + 1.25e5, rel=1e-9)


def test_fit_refuses_too_few_points():
    with pytest.raises(SimulationError):
        loop.fit_curve([0.3, 0.4], [7e9, 8e9], 0.35)


# deck pins

def test_pins_follow_gismon_ports_with_clear_low():
    setting = dict(band=5, code=6)
    nets = loop.pins(32, setting, ["ref", "clkout", "b0", "b1", "b2", "b3", "c0", "c1", "c2",
                                   "c3", "p0", "p1", "p2", "p3", "s0", "s1", "hold", "clear",
                                   "vdd", "vss"]).split()
    assert nets == ["ref", "clkout", "vdd", "0", "vdd", "0", "0", "vdd", "vdd", "0",
                    "0", "vdd", "0", "vdd", "0", "vdd", "0", "0", "vdd", "0"]


def test_pins_refuse_an_unknown_port():
    with pytest.raises(SimulationError):
        loop.pins(32, dict(band=0, code=1), ["ref", "enable"])


def test_lock_voltage_is_where_the_fit_meets_the_target():
    voltages = np.linspace(0.2, 0.5, 7)
    frequencies = 7e9 + 5e9 * (voltages - 0.2) + 2e9 * (voltages - 0.2) ** 2
    coefficients, _ = loop.fit_curve(voltages, frequencies, 0.35)
    # 7 + 5 x + 2 x^2 = 8 at x = 0.186141
    assert loop.lock_voltage(coefficients, 0.35, 8e9) == pytest.approx(0.2 + 0.186141, abs=1e-6)


def test_lock_voltage_refuses_a_curve_that_never_meets_the_target():
    with pytest.raises(SimulationError):
        loop.lock_voltage(np.array([1e9, 0.0, 8e9]), 0.35, 7e9)


class Supply:
    vdd = 0.7


def test_window_points_keep_the_tuning_window():
    voltages = np.linspace(0.1, 0.6, 11)
    kept, curve = loop.window_points(Supply, voltages, 2 * voltages)
    assert kept == pytest.approx([0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5])
    assert curve == pytest.approx(2 * kept)


def test_window_points_fall_back_to_the_nearest_points():
    voltages = np.array([0.0, 0.12, 0.3, 0.58, 0.69, 0.05])
    kept, _ = loop.window_points(Supply, voltages, voltages)
    assert sorted(kept) == pytest.approx([0.05, 0.12, 0.3, 0.58, 0.69])


# settling circuit

def settling_text(**extra):
    where = type("Where", (), {"vdd": 0.7})()
    timing = dict(fit=[0.0, 0.0, 5e9, 8e9], delay=150e-12, rise=9e-12, first=20e-9, **extra)
    return loop.settling_circuit(where, 32, dict(vctrl=0.3), timing)


def body_of(text):
    lines = text.splitlines()
    return lines[1:lines.index(".ends gismon_settling")]


def test_settling_circuit_takes_its_gate_loads_from_the_blocks():
    devices = [line.split() for line in body_of(settling_text()) if line.startswith("Nload_")]
    vctrl = [fields for fields in devices if fields[2] == "vctrl"]
    vbn = [fields for fields in devices if fields[2] == "vbn"]
    assert vctrl and all(fields[0].startswith("Nload_xring_") for fields in vctrl)
    assert len(vbn) == 6 and all(fields[1] == "vdd" for fields in vbn)
    loaded = body_of(settling_text(loads=["Cring vctrl vss 2e-14", "Ctails vbn vss 1e-14"]))
    assert loaded[-2:] == ["Cring vctrl vss 2e-14", "Ctails vbn vss 1e-14"]
    assert not any(line.startswith("Nload_") for line in loaded)


# gate loads

def loads(replace=None):
    read = netlist.block_reader(CASES)

    def block(kind):
        text = read("state_rc" if kind == "rc" else kind)
        for old, new in (replace or {}).items():
            text = text.replace(old, new)
        return text
    return netlist.gate_loads(block("load_top"), "load_top", ["xkeep", "xfilter"], block)


def test_gate_loads_copy_the_devices_on_each_kept_net():
    lines, found = loads()
    assert set(found) == {"ctl", "bias"}
    assert lines[:5] == [
        "Nload_xosc_Nvi_Ndeg load_xosc_Nvi_vi vdd load_xosc_Nvi_deg vss nmos_lvt l=40n nfin=8",
        "Cload_xosc_Nvi_Cvi load_xosc_Nvi_vi vss {cwire}",
        "Rload_xosc_Nvi_Rdeg load_xosc_Nvi_deg vss 1k",
        "Nload_xosc_Nvi vdd ctl load_xosc_Nvi_vi vss nmos_slvt l=40n nfin=64",
        "Cload_xosc_Cctl ctl vss 2f"]


def test_gate_loads_follow_instances_and_saturate_both_kinds():
    lines, found = loads()
    assert found["bias"] == ["Nload_xdiv_xa_Ntail", "Nload_xdiv_xa_Nptail",
                             "Nload_xdiv_xb_Ntail", "Nload_xdiv_xb_Nptail"]
    assert "Nload_xdiv_xa_Ntail vdd bias vss vss nmos_lvt l=20n nfin=16" in lines
    assert "Nload_xdiv_xb_Nptail vss bias vdd vdd pmos_lvt l=20n nfin=4" in lines
    assert not any("Nsw" in line or "Rq" in line or "Npd" in line for line in lines)


def test_gate_loads_take_a_diode_behind_the_source():
    lines, _ = loads({"Rdeg deg vss 1k": "Ndio deg deg vss vss nmos_slvt l=100n nfin=9"})
    assert ("Nload_xosc_Nvi_Ndio load_xosc_Nvi_deg load_xosc_Nvi_deg vss vss nmos_slvt "
            "l=100n nfin=9") in lines


def test_gate_loads_pick_up_a_resistor_in_place_of_the_fet():
    lines, _ = loads({"Ndeg vi vdd deg vss nmos_lvt l=40n nfin=8": "Rvi vi deg 2k"})
    assert "Rload_xosc_Nvi_Rvi load_xosc_Nvi_vi load_xosc_Nvi_deg 2k" in lines
    assert not any("Ndeg" in line for line in lines)


@pytest.mark.parametrize("old, new, reason", [
    ("Ndeg vi vdd deg", "Ndeg vi pb deg", "gate on pb, which the copy does not drive"),
    ("Ndeg vi vdd deg vss", "Ndeg vi vdd deg pb", "bulk on a rail"),
    ("Rdeg deg vss 1k", "Rdeg deg pb 1k", "connects the source to pb"),
    ("Cctl ctl vss 2f", "Cctl ctl out 2f", "not to a rail"),
    ("Cctl ctl vss 2f", "Rctl ctl vss 1meg", "other than on its gate"),
    ("Npd pb pb vdd vdd", "Npd ctl pb vdd vdd", "other than on its gate"),
    ("Nvi pb ctl vi vss", "Nvi pb ctl vi pb", "bulk on pb"),
    ("Nvi pb ctl vi vss nmos_slvt", "Nvi pb ctl vi vss resistor", "neither NMOS nor PMOS"),
])
def test_gate_loads_refuse_what_they_cannot_copy_whole(old, new, reason):
    with pytest.raises(netlist.NetlistError, match=reason):
        loads({old: new})


def test_gate_loads_refuse_a_supply_on_another_net():
    with pytest.raises(netlist.NetlistError, match="supply port"):
        loads({"xdiv out bias vdd vss": "xdiv out bias vdd bias"})


def test_gate_loads_refuse_a_missing_block():
    with pytest.raises(netlist.NetlistError, match="missing"):
        loads({"load_div": "load_absent"})



# fractional count

SEQUENCE = [31, 33, 30, 32, 31, 33, 30, 32, 32, 34, 29, 31]


def fractional_train(counts=SEQUENCE, divided=None, offset=5e-12, seen=3e-12):
    """Reference and fb edges, clock edges with divided[k] in fb period k, and the logic's record."""
    divided = counts if divided is None else divided
    references = 1e-9 + PERIOD * np.arange(len(counts))
    feedback = references + offset
    clock = np.concatenate([start - 20e-12 + PERIOD / count * np.arange(count)
                            for start, count in zip(feedback, divided)])
    launches = (feedback + seen, np.array(counts))
    return references[:10], feedback, clock, launches


def test_fractional_count_is_exact_on_the_driven_sequence():
    error, edges, fb_edges, driven, off = loop.fractional_count(*fractional_train())
    assert (error, edges, fb_edges, off) == (0, sum(SEQUENCE[:10]), 10, 0)
    assert driven == SEQUENCE[:10]


def test_fractional_count_catches_a_lost_clock_edge():
    references, feedback, clock, launches = fractional_train()
    clock = np.delete(clock, 3 * 32 + 5)
    error, edges, _, _, off = loop.fractional_count(references, feedback, clock, launches)
    assert (error, edges, off) == (1, sum(SEQUENCE[:10]) - 1, 1)


def test_fractional_count_catches_counters_a_period_behind():
    # the counters divide by the N of the period before, as with P and S launched at the reload
    behind = [SEQUENCE[0]] + SEQUENCE[:-1]
    error, _, _, _, off = loop.fractional_count(*fractional_train(divided=behind))
    assert error == abs(sum(behind[:10]) - sum(SEQUENCE[:10])) == 3
    assert off == 8


def test_fractional_count_catches_the_integer_count():
    error, _, _, _, off = loop.fractional_count(*fractional_train(divided=[31] * 12))
    assert error == abs(310 - sum(SEQUENCE[:10])) == 8 and off == 8


def test_fractional_count_catches_an_extra_fb_edge():
    references, feedback, clock, (times, counts) = fractional_train()
    extra = feedback[2] + PERIOD / 2
    feedback = np.sort(np.append(feedback, extra))
    order = np.argsort(np.append(times, extra + 3e-12))
    launches = (np.append(times, extra + 3e-12)[order], np.append(counts, 31)[order])
    assert loop.fractional_count(references, feedback, clock, launches)[0] >= 1


def test_fractional_count_with_no_fb_edge_fails_by_the_whole_count():
    references, _, clock, launches = fractional_train()
    error, edges, fb_edges, _, _ = loop.fractional_count(references, np.array([]), clock, launches)
    assert fb_edges == 0 and error == edges + 10 and edges > 300


def test_fractional_count_refuses_a_record_on_the_falling_edge():
    references, feedback, clock, (times, counts) = fractional_train()
    with pytest.raises(SimulationError, match="recorded 0 fb edges"):
        loop.fractional_count(references, feedback, clock, (times + PERIOD / 2, counts))


def test_fractional_count_refuses_a_missing_record():
    references, feedback, clock, (times, counts) = fractional_train()
    with pytest.raises(SimulationError, match="recorded 0 fb edges"):
        loop.fractional_count(references, feedback, clock,
                              (np.delete(times, 4), np.delete(counts, 4)))


def test_fractional_count_refuses_too_few_edges():
    with pytest.raises(SimulationError):
        loop.fractional_count([1e-9], [1e-9], [1e-9, 2e-9], ([1e-9], [31]))


def test_launch_record_reads_times_and_counts():
    times, counts = loop.read_launches(CASES / "cosim_record_good.txt")
    assert times == pytest.approx([1.003e-9, 5.003e-9, 9.003e-9])
    assert counts.tolist() == [31, 33, 30]


@pytest.mark.parametrize("case", ["short_line", "garbled", "no_header", "out_of_order",
                                  "swallow_3", "empty", "missing"])
def test_launch_record_refuses_a_bad_or_missing_file(case):
    with pytest.raises(SimulationError):
        loop.read_launches(CASES / f"cosim_record_{case}.txt")


# the fractional logic through d_cosim

@pytest.mark.ngspice
def test_fractional_logic_drives_the_word_on_the_falling_edge(tmp_path):
    vdd, cycles = 0.7, 64
    image = loop.modulator_image(tmp_path, (loop.FRACTION_WHOLE << 24) + loop.FRACTION)
    loads = "\n".join(f"r{pin} {pin} 0 1meg" for pin in loop.PINS)
    body = (f"vfb fb 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)\n{loop.logic_lines(vdd, image)}\n"
            f"{loads}")
    vectors = ["v(fb)"] + [f"v({pin})" for pin in loop.PINS]
    data = ngspice.transient(tmp_path, "logic", body, 1e-12, cycles * PERIOD, vectors,
                             maxstep=loop.TRANSISTOR_MAXSTEP, control=["set xtrtol=7"])
    times, counts = loop.read_launches(tmp_path / loop.RECORD)
    loop.pins_match(data, (times, counts), vdd / 2)

    rises = loop.measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    assert len(times) == len(rises) == cycles
    assert np.all((times - rises >= 0) & (times - rises <= loop.SEEN))
    word = loop.FRACTION_WHOLE + loop.FRACTION / 2**24
    assert set(counts) <= set(range(28, 36)) and len(set(counts)) >= 4
    assert abs(np.sum(counts) - len(counts) * word) <= 4

    # every change of a pin follows a falling fb edge by the launch delay
    falls = loop.measure.crossings(data["time"], data["v(fb)"], vdd / 2, "fall")
    changes = np.sort(np.concatenate(
        [loop.measure.crossings(data["time"], data[f"v({pin})"], vdd / 2, direction)
         for pin in loop.PINS for direction in ("rise", "fall")]))
    changes = changes[changes > falls[0]]
    assert len(changes) > cycles
    after = changes - falls[np.searchsorted(falls, changes) - 1]
    assert np.all(np.abs(after - loop.LAUNCH_DELAY - loop.PIN_EDGE / 2) < 5e-12)


# fractional lock

# a MASH-like sequence about 31.5, its wander and a known loop error of the window
COUNTS = np.array([33, 30, 33, 30, 32, 32, 32, 29, 35, 28, 34, 31, 31, 31, 33, 31, 30, 34, 29])
OUTPUT = 1 / (loop.FRACTION_N * loop.REFERENCE)
PREDICTED = OUTPUT * np.concatenate(([0.0], np.cumsum(COUNTS - loop.FRACTION_N)))
LOOP_ERROR = 20e-12 * np.sin(2 * np.pi * np.arange(20) / 20)


def test_fractional_lock_takes_off_the_wander_and_the_offset():
    errors = 3 * OUTPUT + PREDICTED - PREDICTED.mean() + LOOP_ERROR
    found = loop.fractional_lock(errors, COUNTS)
    assert found["inside"]
    assert found["residual_ps"] == pytest.approx(20 * np.sin(2 * np.pi * 5 / 20), abs=0.01)
    assert found["offset_periods"] == pytest.approx(3, abs=1e-6)
    assert found["offset_ps"] == pytest.approx(3e12 * OUTPUT, abs=1e-3)
    assert found["phase_error_ps"] > 300
    assert np.allclose(found["residual"], LOOP_ERROR, atol=1e-15)


@pytest.mark.parametrize("peak, inside", [(45e-12, True), (90e-12, False)])
def test_fractional_lock_holds_50_ps_on_the_residual(peak, inside):
    errors = PREDICTED + peak * np.tile([1, -1], 10)
    found = loop.fractional_lock(errors, COUNTS)
    assert found["inside"] == inside and found["residual_ps"] == pytest.approx(1e12 * peak)


@pytest.mark.parametrize("sign", [1, -1])
def test_fractional_lock_takes_a_lone_error_either_way(sign):
    step = np.zeros(20)
    step[7] = sign * 60e-12
    found = loop.fractional_lock(PREDICTED + step, COUNTS)
    assert not found["inside"]
    assert found["residual_ps"] == pytest.approx(60 * 19 / 20, abs=0.01)


@pytest.mark.parametrize("periods, inside", [(3.0, True), (2.7, True), (3.2, True), (0.0, False),
                                             (2.5, False), (3.4, False), (-3.0, False)])
def test_fractional_lock_takes_the_offset_of_the_stretch(periods, inside):
    errors = periods * OUTPUT + PREDICTED - PREDICTED.mean()
    found = loop.fractional_lock(errors, COUNTS)
    assert found["inside"] and found["offset_inside"] == inside
    assert found["offset_periods"] == pytest.approx(periods, abs=1e-6)


def test_fractional_lock_fails_the_wander_of_the_other_sign():
    assert not loop.fractional_lock(-PREDICTED, COUNTS)["inside"]


def test_fractional_lock_fails_counts_a_period_off():
    shifted = np.concatenate(([COUNTS[-1]], COUNTS[:-1]))
    assert not loop.fractional_lock(PREDICTED, shifted)["inside"]


@pytest.mark.parametrize("errors, counts, match", [
    (PREDICTED, COUNTS[:-1], "18"),
    (np.append(PREDICTED[:-1], np.nan), COUNTS, "finite"),
    (np.stack((PREDICTED, PREDICTED)), COUNTS, "finite"),
    (PREDICTED, np.append(COUNTS[:-1], np.inf), "finite"),
])
def test_fractional_lock_refuses_a_garbled_window(errors, counts, match):
    with pytest.raises(SimulationError, match=match):
        loop.fractional_lock(errors, counts)


def test_driven_counts_pairs_each_edge_with_the_logic_s_record():
    times = np.array([1.0, 5.0, 9.0]) * 1e-9
    launches = (times + 10e-12, np.array([32, 31, 33]))
    assert loop.driven_counts(times[[2, 0]], launches) == [33, 32]
    with pytest.raises(SimulationError, match="recorded 0 fb edges"):
        loop.driven_counts(times + 50e-12, launches)


# replot of a whole run

@pytest.mark.parametrize("saved, count, ratio", [
    (dict(n=31, fraction=8421376), 11, "N = 31 + 8421376/2^24"),
    (dict(n=20), 5, "N = 20"),
])
def test_replot_reads_the_run_s_kind_from_its_record(tmp_path, saved, count, ratio):
    (tmp_path / "whole.json").write_text(json.dumps(saved))
    found, run, label = loop.replot_kind(tmp_path)
    assert (found, label) == (count, ratio)
    assert ("MODE=frac" in run) == ("fraction" in saved)


@pytest.mark.parametrize("text", ["{", '{"fraction": 8421376}', '{"n": 31, "fraction": "half"}'])
def test_replot_refuses_a_garbled_record(tmp_path, text):
    (tmp_path / "whole.json").write_text(text)
    with pytest.raises(SimulationError, match="garbled"):
        loop.replot_kind(tmp_path)


def test_fractional_setting_takes_the_fractional_table_s_code():
    from model import pump_table
    setting = dict(band=3, code=pump_table.codes()[3], vctrl=0.3, table="integer")
    found = loop.fractional_setting(setting)
    assert found["code"] == pump_table.codes()[3] - 1 and found["table"] == "fractional"
    assert found["band"] == 3 and setting["code"] == pump_table.codes()[3]
