"""One mismatch seed settled in the loop bench's settling run, against the spur bench's open loop."""

import argparse
import dataclasses
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import loop, ngspice, spur  # noqa: E402
from model import measure, mismatch  # noqa: E402
from model import spur as spurs  # noqa: E402

N = spur.N
AGREEMENT_DB = 1.0
BLOCKS = {"xbias": "bias", "xpfd": "pfd", "xpump": "pump"}


def mismatched(where, seed):
    """The corner with pfd, pump and bias carrying the seed's offsets under their own names.

    The draws are keyed by the same instance names as in the spur bench, so
    both benches see the same devices.
    """
    folder = where.folder / f"settle_seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells_mismatch.spice"
    text = mismatch.replace(where.netlist.read_text(), BLOCKS, seed, where.params["vt_sigma"])
    path.write_text(f"* the cells with threshold mismatch of seed {seed}, written by "
                    f"model/mismatch.py\n{text}")
    return dataclasses.replace(where, netlist=path, folder=folder)


def ripple(where, data):
    """A1 over the last whole reference cycle, read straight and from the filter current."""
    time = data["time"]
    half = where.vdd / 2
    references = measure.crossings(time, data["v(ref)"], half, "rise")
    feedback = measure.crossings(time, data["v(xdut.fb)"], half, "rise")
    edges, errors = measure.phase_errors(references, feedback)
    start = edges[-2] - spur.PERIOD / 4
    zero, control = data["v(xdut.xfilter.zero)"], data["v(xdut.vctrl)"]
    c1, c2 = spur.capacitors(where)
    current = spurs.current_fourier(time, zero, control, c1, c2, start, spur.PERIOD)
    return dict(
        a1_v=spurs.fundamental(time, control, start, spur.PERIOD),
        a1_current_v=abs(current * spur.impedance(where)),
        charge_c=spurs.charge(time, zero, control, c1, c2, start, start + spur.PERIOD),
        offset_s=float(np.mean(errors[-4:])), errors=errors)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SPUR_SEED", "1")))
    parser.add_argument("--settle", type=float, default=loop.SETTLE, help="run length (s)")
    parser.add_argument("--maxstep", type=float, default=loop.SETTLING_MAXSTEP,
                        help="the settling run's maximum time step (s)")
    parser.add_argument("--loop-tolerances", action="store_true",
                        help="the loop bench's own tolerances in place of the spur bench's")
    parser.add_argument("--no-loads", action="store_true",
                        help="leave out the ring and prescaler gate loads, as the loop bench does")
    options = parser.parse_args()
    where = ngspice.corner()

    setting = spur.lock_point(where)
    print(f"# lock point at {where.name}: {loop.describe(where, setting)}", flush=True)
    open_loop = spur.static_offset(where, setting["code"], setting["vctrl"], options.seed)
    open_spur = spurs.spur_dbc(setting["kvco"], open_loop["a1_v"], spur.REFERENCE)
    print(f"# open loop, seed {options.seed}: offset {1e12 * open_loop['offset_s']:+.2f} ps, "
          f"A1 {1e6 * open_loop['a1_v']:.3f} uV, {open_spur:.2f} dBc, "
          f"{open_loop['cpu_s']:.1f} s of CPU", flush=True)

    delay, rise, _ = loop.divider_delay(where, N)
    fit, _ = loop.fit_curve(setting["voltages"], setting["curve"], setting["vctrl"])
    timing = dict(fit=fit, delay=delay, rise=rise, first=loop.QUIET)

    # Run at the spur bench's tolerances. At ngspice's default charge tolerance (10 fC)
    # the step stays at its 5 ps maximum through the pump's 2 fC packets, and the
    # settled offset came out 1.8 ps late.
    if not options.loop_tolerances:
        timing["options"] = spur.OPTIONS

    # ring and prescaler gates, as in the spur bench
    if not options.no_loads:
        timing["loads"] = [f"Cring vctrl vss {spur.RING_GATE:g}",
                           f"Ctails vbn vss {spur.TAIL_GATES:g}"]

    # The settling run starts fb at the open-loop offset instead of the loop
    # bench's 205 ps step, because the net charge of a loop still on its slow
    # tail shows in A1 far above this ripple.
    loop.STEP = -open_loop["offset_s"]
    loop.SETTLE = options.settle
    loop.SETTLING_MAXSTEP = options.maxstep
    settled = loop.settling_run(mismatched(where, options.seed), N, setting, timing)
    # the settling run writes ref, fb, up, dn, vctrl and the zero node
    data = ngspice.read_wrdata(where.folder / f"settle_seed{options.seed:02d}" / "settling.dat", 6)
    closed = ripple(where, data)
    closed_spur = spurs.spur_dbc(setting["kvco"], closed["a1_v"], spur.REFERENCE)
    trace = " ".join(f"{1e12 * value:+.2f}" for value in closed["errors"][::10])
    print(f"# settling run, every tenth offset: {trace} ps", flush=True)
    print(f"# settling run, seed {options.seed}, {1e9 * options.settle:.0f} ns: offset "
          f"{1e12 * closed['offset_s']:+.2f} ps, A1 {1e6 * closed['a1_v']:.3f} uV "
          f"(from the filter current {1e6 * closed['a1_current_v']:.3f}), {closed_spur:.2f} dBc, "
          f"last cycle's charge {1e18 * closed['charge_c']:+.1f} aC, "
          f"{settled['cpu']:.0f} s of CPU", flush=True)
    ngspice.figure("open_spur_dbc", open_spur)
    ngspice.figure("closed_spur_dbc", closed_spur)
    verdict = "met" if abs(closed_spur - open_spur) <= AGREEMENT_DB else "not met"
    print(f"# agreement within {AGREEMENT_DB:g} dB: {verdict}", flush=True)
    ngspice.figure("difference_db", closed_spur - open_spur)


if __name__ == "__main__":
    main()
