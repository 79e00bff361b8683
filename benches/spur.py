"""Reference spur at 8 GHz from open-loop detector and pump runs, with threshold mismatch."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

# the package model/ must come before this folder, which holds model.py
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import ngspice  # noqa: E402
from model import loop_filter, measure, mismatch  # noqa: E402
from model import spur as spurs  # noqa: E402

REFERENCE = 250e6
PERIOD = 1 / REFERENCE
EDGE = 50e-12           # the reference's edges
FB_EDGE = 12e-12        # the counters' output, 9 ps from 10 to 90% at tt in the loop bench's divider run
SOURCE_OHMS = 100
LEAD = 0.5e-9           # first reference edge, at half swing, after the start
N = 32
SEEDS = range(1, 21)
TRIAL = 40e-12          # trial offsets sit this far either side of the expected offset
WIDE = 120e-12          # and this far on the one retry
TOLERANCE = 0.2e-12     # a ripple run this close to zero charge needs no further run
REFINES = 3             # ripple runs at most
MAXSTEP = 20e-12
TRIAL_MAXSTEP = 50e-12   # the trials only bracket the offset, which the ripple runs refine
MEASURED = 1            # the cycle that every run measures
LATER = MEASURED + 10   # and the cycle that the periodic check holds it against

FILTER = loop_filter.read()

# loads of the next stages
RING_GATE = 20e-15      # the ring's V-to-I gate, 256 fins at 40 nm, with wire
TAIL_GATES = 20e-15     # the prescaler's tail gates on vbn, 176 fins at 20 nm, with wire;
                        # an estimate beside the bias block's own 100 fF on vbn

BLOCKS = {"xbias": "bias", "xpfd": "pfd", "xpump": "pump", "xsampler": "sampler",
          "xfilter": "loop_filter"}
VECTORS = ["v(vctrl)", "v(xfilter.zero)", "v(pump_out)", "v(ref)", "v(fb)"]


def ports(text, block):
    found = re.search(rf"^\s*\.subckt\s+{block}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise ngspice.SimulationError(f"subcircuit {block} is not in the netlist")
    return [word.lower() for word in found.group(1).split() if "=" not in word]


def connect(text, block, nets):
    names = ports(text, block)
    missing = [name for name in names if name not in nets]
    if missing:
        raise ngspice.SimulationError(f"{block}: no net for ports {', '.join(missing)}")
    return " ".join(nets[name] for name in names)


def edges(first_edges, stop, edge=EDGE, duty=0.5):
    """PWL of a 250 MHz clock whose ramps cross half swing at first_edges."""
    points = [(0.0, 0.0)]
    for middle in first_edges:
        rise = middle - edge / 2
        points += [(rise, 0.0), (rise + edge, "vdd"), (rise + duty * PERIOD, "vdd"),
                   (rise + duty * PERIOD + edge, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{time:.12g} {value if value == 'vdd' else f'{value:g}'}"
                    for time, value in points)


def pwl(where, first_edges, stop, edge=EDGE, duty=0.5):
    return "pwl(" + edges(first_edges, stop, edge, duty).replace("vdd", f"{where.vdd:g}") + ")"


# detector outputs and state while idle, with ref and fb low
IDLE = {"up": 0, "upb": 1, "dn": 0, "dnb": 1,
        "xpfd.up_arm": 1, "xpfd.up_armb": 0, "xpfd.up_stateb": 1, "xpfd.up_state": 0,
        "xpfd.dn_arm": 1, "xpfd.dn_armb": 0, "xpfd.dn_stateb": 1, "xpfd.dn_state": 0,
        "xpfd.reset": 0}
OPTIONS = "method=trap reltol=1e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-16"
ROUGH_OPTIONS = "method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-16"


def deck(where, code, offsets, names, extra, detector=True, sources=None, band=None,
         duty=0.5):
    """Detector, pump, sampler, filter and bias with ref and fb edges, fb offset per cycle.

    Without detector, its outputs are held at their idle levels for the
    operating point. sources, when given, drives ref_source and fb_source
    in place of the edges. With a band, the run is in fractional mode: frac is
    high, so the detector stretches DN by its band's three output periods and
    the sampler holds the pump's charge while ref is high. duty is ref's.
    """
    text = where.netlist.read_text()
    cycles = len(offsets)
    stop = LEAD + cycles * PERIOD
    rises = [LEAD + cycle * PERIOD for cycle in range(cycles)]
    late = [rise + offset for rise, offset in zip(rises, offsets)]
    bits = {f"c{index}": "vdd" if (code >> index) & 1 else "0" for index in range(4)}
    mode = {f"b{index}": "vdd" if band is not None and (band >> index) & 1 else "0"
            for index in range(4)}
    mode["frac"] = "0" if band is None else "vdd"
    common = {"vdd": "vdd", "vss": "0"}
    pump = connect(text, "pump", dict(common, **bits, up="up", upb="upb", dn="dn", dnb="dnb",
                                      hold="0", iref="iref", out="pump_out"))
    bias = connect(text, "bias", dict(common, iref="iref", vbn="vbn"))
    sampler = connect(text, "sampler", dict(common, **mode, ref="ref", hold="0", clear="0",
                                            **{"in": "pump_out", "out": "vctrl"}))
    filter_ = connect(text, "loop_filter", dict(common, **{"in": "vctrl"}))
    if detector:
        pfd = connect(text, "pfd", dict(common, **mode, ref="ref", fb="fb", clear="0", up="up",
                                        upb="upb", dn="dn", dnb="dnb", vctrl="vctrl"))
        stage = f"xpfd {pfd} {names['xpfd']}"
    else:
        stage = "\n".join(f"vidle_{net} {net} 0 {IDLE[net] * where.vdd:g}"
                          for net in ("up", "upb", "dn", "dnb"))
    body = f"""{ngspice.includes(where)}
{extra}
vdd vdd 0 {where.vdd}

* reference and feedback behind their source impedance
{sources or f"vref ref_source 0 {pwl(where, rises, stop, duty=duty)}"}
{"" if sources else f"vfb fb_source 0 {pwl(where, late, stop, FB_EDGE)}"}
rref ref_source ref {SOURCE_OHMS}
rfb fb_source fb {SOURCE_OHMS}
cw_ref ref 0 {{cwire}}
cw_fb fb 0 {{cwire}}

xbias {bias} {names['xbias']}
{stage}
xpump {pump} {names['xpump']}
xsampler {sampler} {names['xsampler']}
xfilter {filter_} {names['xfilter']}

* next stages
cring vctrl 0 {RING_GATE}
ctails vbn 0 {TAIL_GATES}
"""
    return body, stop


def settled(where, code, vctrl, names, extra, folder, tag, band=None, duty=0.5, guess=None):
    """Every node of the deck at its operating point, with the filter at vctrl.

    ngspice finds no operating point for the detector's latches with both inputs
    low, so bias, pump and filter are solved first with the detector's outputs
    held idle, and periodic_start() then adds the detector, from guess where
    given. The filter is held by a source for this first point alone, since an
    .ic on the pump's high-impedance output loses to its leakage.
    """
    body, _ = deck(where, code, [0.0], names, extra, detector=False, band=band, duty=duty)
    body += f"vhold vctrl 0 {vctrl}\n"
    try:
        nodes = ngspice.operating_point(folder, f"{tag}_op", body, OPTIONS)
    except ngspice.SimulationError:
        # Some mismatch draws leave Newton stuck on the bias loop at reltol 1e-4 (seed 11 at
        # ff). A rough op finds the point and the full-tolerance op refines it from there.
        rough = ngspice.operating_point(folder, f"{tag}_op_rough", body, ROUGH_OPTIONS)
        nodes = ngspice.operating_point(folder, f"{tag}_op_refined", body + nodeset(rough), OPTIONS)
        print(f"# {tag}: operating point refined from a rough one at reltol 1e-3", flush=True)
    return periodic_start(where, code, nodes, names, extra, folder, tag, band, duty, guess)


def periodic_start(where, code, nodes, names, extra, folder, tag, band=None, duty=0.5,
                   guess=None):
    """nodes with the detector's, from the first point of the deck's own transient.

    That point holds every node of nodes at its value and the detector's state
    idle, and solves the rest. The runs start from it without uic, so that the
    devices' internal nodes start where the circuit holds them. From uic they
    would start at zero, and a node that only leakage restores, such as the
    pump's hold switch stack, would take about ten cycles to come back. guess,
    another start's nodes, sets the detector's as a nodeset, which saves the
    gmin stepping that a start from zero needs.
    """
    _, lines = mismatch.subcircuits(where.netlist.read_text())["pfd"]
    inside = {word.lower() for line in lines for word in line.split()[1:]}
    held = {net: value for net, value in nodes.items() if not net.startswith("xpfd.")}
    held.update({net: level * where.vdd for net, level in IDLE.items()
                 if not net.startswith("xpfd.") or net[5:] in inside})
    held.update({"ref": 0.0, "fb": 0.0})
    body, _ = deck(where, code, [0.0], names, extra, band=band, duty=duty)
    body += initial(held)
    if guess:
        body += nodeset({net: value for net, value in guess.items() if net.startswith("xpfd.")})
    # Rough tolerances, since at ff (-40 C) many seeds meet NaN in the models on the way at
    # reltol 1e-4. Only the detector's nodes come from this point, and every run solves its
    # own first point again at full tolerance with all of them held.
    return ngspice.operating_point(folder, f"{tag}_start", body, ROUGH_OPTIONS, transient=True)


def initial(nodes, card=".ic"):
    names = sorted(nodes)
    lines = []
    for start in range(0, len(names), 8):
        lines.append(card + " " + " ".join(f"v({name})={nodes[name]:.9g}" for name in names[start:start + 8]))
    return "\n".join(lines) + "\n"


def nodeset(nodes):
    return initial(nodes, ".nodeset")


def capacitors(where):
    """Filter capacitors with wire and the ring's gate, as the charge sees them.

    C2 is the filter's and the sampler's hold capacitor together, as the pump sees
    them with the switch closed.
    """
    cscale, cwire = where.params["cscale"], where.params["cwire"]
    return (FILTER["c1"] * cscale + cwire,
            FILTER["c2"] * cscale + 2 * cwire + RING_GATE)


def split(where):
    """C2 on the filter's side of the sampler, and the hold capacitor on the pump's."""
    c1, c2 = capacitors(where)
    cs = FILTER["cs"] * where.params["cscale"]
    return c1, c2 - cs, cs


def window(cycle):
    """A cycle from a quarter period before its reference edge, when the pump is quiet."""
    start = LEAD + cycle * PERIOD - PERIOD / 4
    return start, start + PERIOD


def netlists(where, seed, folder):
    if seed is None:
        return dict(BLOCKS), ""
    text, names = mismatch.apply(where.netlist.read_text(), BLOCKS, seed, where.params["vt_sigma"])
    path = folder / f"mismatch_seed{seed:02d}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* threshold mismatch, seed {seed}, written by model/mismatch.py\n" + text)
    return names, f".include {path}"


def simulate(where, name, code, names, extra, state, offsets, maxstep=MAXSTEP, band=None,
             duty=0.5):
    body, stop = deck(where, code, offsets, names, extra, band=band, duty=duty)
    body += initial(state)
    return ngspice.transient(where.folder / "spur", name, body, 1e-12, stop, VECTORS,
                             maxstep=maxstep, options=OPTIONS, uic=False)


def ripple_run(where, name, code, names, extra, state, offset):
    """Charge, and fundamentals of the filter current and of vctrl, in the second
    of two cycles at offset."""
    data = simulate(where, name, code, names, extra, state, [offset] * (MEASURED + 1))
    start = window(MEASURED)[0]
    c1, c2, cs = split(where)
    return dict(
        offset=offset,
        charge=charges(where, data, (MEASURED,))[0],
        current=spurs.current_fourier(data["time"], data["v(xfilter.zero)"], data["v(vctrl)"],
                                      c1, c2, start, PERIOD, hold=(cs, data["v(pump_out)"])),
        direct=spurs.fourier(data["time"], data["v(vctrl)"], start, PERIOD))


def drift(where, data, first=MEASURED, later=LATER):
    """Charge a cycle in first and in later of one run, and how far it moved between them."""
    early, late = charges(where, data, (first, later))
    return dict(periodic_charges_c=(early, late), drift_c=abs(late - early))


def periodic_run(where, name, code, names, extra, state, offset):
    """drift() of a run at offset that lasts to the end of the later cycle."""
    data = simulate(where, name, code, names, extra, state, [offset] * (LATER + 1))
    return drift(where, data)


def impedance(where):
    c1, c2 = capacitors(where)
    return spurs.impedance(REFERENCE, FILTER["r"] * where.params["rscale"], c1, c2)


def filter_currents(where, data, cycles):
    """Complex 250 MHz current into the filter, behind the sampler, in each of cycles."""
    c1, c2, _ = split(where)
    return [spurs.current_fourier(data["time"], data["v(xfilter.zero)"], data["v(vctrl)"], c1, c2,
                                  window(cycle)[0], PERIOD) for cycle in cycles]


def filter_impedance(where):
    """The filter alone, C2 without the hold capacitor, as the sampler's current sees it."""
    c1, c2, _ = split(where)
    return spurs.impedance(REFERENCE, FILTER["r"] * where.params["rscale"], c1, c2)


def charges(where, data, cycles):
    c1, c2, cs = split(where)
    return [spurs.charge(data["time"], data["v(xfilter.zero)"], data["v(vctrl)"], c1, c2,
                         *window(cycle), hold=(cs, data["v(pump_out)"])) for cycle in cycles]


def child_cpu():
    times = os.times()
    return times.children_user + times.children_system


def static_offset(where, code, vctrl, seed=None, expected=0.0, span=None, ripple=True,
                  periodic=False, guess=None):
    """Static offset of the detector and pump at one code, from the loop open.

    The filter starts from the operating point at vctrl. Two cycles at each of two
    trial offsets (fb edge less ref edge) give the charge into the filter in the
    second cycle of each, and the offset where it is zero is taken on the line
    between them. Two more cycles at that offset (and, with ripple, where they
    still move some charge, at one or two offsets nearer zero) give the offset and,
    with ripple, the amplitude a1_v of the reference-rate component of vctrl. With
    periodic, one more run at the offset found gives drift(). seed None is the
    circuit with no mismatch. The result keeps the start's nodes (state), which
    serve another call as its guess.
    """
    begin = child_cpu()
    tag = "nominal" if seed is None else f"seed{seed:02d}"
    tag = f"spur_{tag}_code{code:02d}"
    span = span or TRIAL
    result = dict(code=code, vctrl=vctrl, seed=seed, retried=0)
    folder = where.folder / "spur"
    names, extra = netlists(where, seed, folder)
    state = settled(where, code, vctrl, names, extra, folder, tag, guess=guess)
    result["state"] = state
    for attempt, half in enumerate((span, max(WIDE, 2 * span))):
        trial = (expected - half, expected + half)
        data = simulate(where, f"{tag}_trial{attempt}", code, names, extra, state,
                        [trial[0]] * 2 + [trial[1]] * 2, TRIAL_MAXSTEP)
        charge = charges(where, data, (1, 3))
        offset = spurs.zero_charge(trial, charge)
        result.update(trial_offsets_s=trial, charge_per_cycle_c=charge, retried=attempt)
        if offset is not None:
            break
    else:
        raise ngspice.SimulationError(
            f"{tag}: the charge a cycle does not cross zero between {1e12 * trial[0]:.0f} "
            f"and {1e12 * trial[1]:.0f} ps ({charge[0]:.3g} and {charge[1]:.3g} C)")
    result.update(offset_s=offset, slope_c_per_s=(charge[1] - charge[0]) / (trial[1] - trial[0]))

    # The charge is not quite linear over the trial span, so the offset is taken
    # on the line through the last two runs near zero charge, and so are the
    # fundamentals.
    slope = result["slope_c_per_s"]
    runs = [ripple_run(where, f"{tag}_ripple0", code, names, extra, state, offset)]
    while (abs(runs[-1]["charge"]) > TOLERANCE * abs(slope)
           and len(runs) < (REFINES if ripple else 1)):
        if len(runs) > 1 and runs[-1]["charge"] != runs[-2]["charge"]:
            slope = ((runs[-1]["charge"] - runs[-2]["charge"])
                     / (runs[-1]["offset"] - runs[-2]["offset"]))
        closer = runs[-1]["offset"] - runs[-1]["charge"] / slope
        runs.append(ripple_run(where, f"{tag}_ripple{len(runs)}", code, names, extra, state,
                               closer))
    if len(runs) > 1 and runs[-1]["charge"] != runs[-2]["charge"]:
        pair = [runs[-2]["charge"], runs[-1]["charge"]]
        final = {key: spurs.at_zero_charge(pair, [runs[-2][key], runs[-1][key]])
                 for key in ("offset", "current", "direct")}
    else:
        final = dict(runs[-1])
        # the last run's offset moves along the slope to zero charge, as a further run would
        final["offset"] -= final["charge"] / slope
    result.update(offset_s=final["offset"], residual_c=runs[-1]["charge"], ripple_runs=len(runs))
    if ripple:
        # The ripple is the filter's response to the pump current's fundamental.
        # vctrl itself, read straight, also carries the filter's own settling from
        # the start, which no linear drift removes (a1_direct_v).
        result.update(a1_v=abs(final["current"] * impedance(where)),
                      a1_direct_v=abs(final["direct"]),
                      current_a=abs(final["current"]))
    if periodic:
        result.update(periodic_run(where, f"{tag}_periodic", code, names, extra, state,
                                   final["offset"]))
    result["cpu_s"] = child_cpu() - begin
    return result


def lock_point(where):
    """Band, lock voltage, local Kvco and pump code for 8 GHz at this corner.

    The band is chosen as the logic does from every band at vdd/2, in one ring
    transient, and only that band's curve is then taken across the window, as
    the loop bench's preset does.
    """
    from benches import loop, ring
    from model import pump_table, search

    before = child_cpu()
    target = N * REFERENCE
    middle = ring.curves(where, [where.vdd / 2], name="spur_bands")[:, 0]
    band = search.choose_band(middle, target)
    voltages = loop.curve_window(where)
    curve = np.asarray(ring.tuning_curve(where, band, voltages))
    if not (curve.min() <= target <= curve.max()):
        raise ngspice.SimulationError(f"band {band} spans {curve.min() / 1e9:.3f} to "
                                      f"{curve.max() / 1e9:.3f} GHz, not {target / 1e9:.3f} GHz")
    order = np.argsort(curve)
    vctrl = float(np.interp(target, curve[order], voltages[order]))
    kvco = float(np.interp(vctrl, voltages, np.gradient(curve, voltages)))
    return dict(band=band, vctrl=vctrl, kvco=kvco, code=int(pump_table.codes()[band]),
                target=target, voltages=voltages, curve=curve, cpu=child_cpu() - before,
                source="bands at vdd/2 in one ring transient, the band's curve, pump table")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help="measure only the first few seeds (development runs)")
    options = parser.parse_args()
    start = child_cpu() + sum(os.times()[:2])
    where = ngspice.corner()
    before = child_cpu()

    setting = lock_point(where)
    kvco, code, vctrl = setting["kvco"], setting["code"], setting["vctrl"]
    kvco_cpu = child_cpu() - before
    print(f"# lock point at {where.name} for 8 GHz: band {setting['band']}, vctrl {vctrl:.4f} V, "
          f"local Kvco {kvco / 1e9:.3f} GHz/V, pump code {code} ({setting['source']})", flush=True)

    nominal = static_offset(where, code, vctrl, periodic=True)
    early, late = nominal["periodic_charges_c"]
    print(f"# nominal: offset {1e12 * nominal['offset_s']:+.2f} ps, "
          f"A1 {1e6 * nominal['a1_v']:.2f} uV (read straight {1e6 * nominal['a1_direct_v']:.2f}), "
          f"{spurs.spur_dbc(kvco, nominal['a1_v'], REFERENCE):.1f} dBc, "
          f"charge slope {1e6 * nominal['slope_c_per_s']:.2f} uA, {nominal['cpu_s']:.1f} s", flush=True)
    print(f"# nominal at its offset: {1e18 * early:+.1f} aC in cycle {MEASURED}, "
          f"{1e18 * late:+.1f} aC in cycle {LATER}", flush=True)

    results = []
    for seed in list(SEEDS)[:options.seeds]:
        result = static_offset(where, code, vctrl, seed, expected=nominal["offset_s"],
                               guess=nominal["state"])
        result["spur_dbc"] = spurs.spur_dbc(kvco, result["a1_v"], REFERENCE)
        results.append(result)
        print(f"# seed {seed:2d}: offset {1e12 * result['offset_s']:+.2f} ps, "
              f"A1 {1e6 * result['a1_v']:.2f} uV (read straight {1e6 * result['a1_direct_v']:.2f}), "
              f"{result['spur_dbc']:.1f} dBc, "
              f"residual {1e18 * result['residual_c']:+.1f} aC, "
              f"{'retried, ' if result['retried'] else ''}{result['cpu_s']:.1f} s", flush=True)

    offsets = np.array([result["offset_s"] for result in results])
    worst = measure.worst([result["spur_dbc"] for result in results], key=lambda value: value)
    worst_seed = next(result["seed"] for result in results if result["spur_dbc"] == worst)
    print(f"# worst seed {worst_seed}", flush=True)
    ngspice.figure("spur_dbc", worst)
    ngspice.figure("samples", len(results))
    ngspice.figure("worst_seed", worst_seed)
    ngspice.figure("offset_mean_ps", 1e12 * offsets.mean())
    ngspice.figure("offset_sigma_ps", 1e12 * offsets.std(ddof=1) if len(offsets) > 1 else 0.0)
    ngspice.figure("offset_spread_ps", 1e12 * np.ptp(offsets))
    ngspice.figure("nominal_offset_ps", 1e12 * nominal["offset_s"])
    ngspice.figure("nominal_spur_dbc", spurs.spur_dbc(kvco, nominal["a1_v"], REFERENCE))
    ngspice.figure("charge_drift_ac", 1e18 * nominal["drift_c"])
    ngspice.figure("kvco_ghz_per_v", kvco / 1e9)
    ngspice.figure("band", setting["band"])
    ngspice.figure("code", code)
    ngspice.figure("vctrl_v", vctrl)
    ngspice.figure("kvco_cpu_s", kvco_cpu)
    ngspice.figure("seed_cpu_s", sum(result["cpu_s"] for result in results))
    ngspice.figure("spur_cpu_s", child_cpu() + sum(os.times()[:2]) - start)


if __name__ == "__main__":
    main()
