"""Closed-loop settle of one mismatch seed through a behavioural oscillator, against the spur bench."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import ngspice, spur  # noqa: E402
from model import measure  # noqa: E402
from model import spur as spurs  # noqa: E402

SHARPNESS = 30          # tanh of 30 sin gives fb edges of about 45 ps, 10 to 90%
SCALE = 1e-9            # phase capacitor, so the phase current stays near microamps


def sources(where, kvco, vlock, offset, n):
    """Reference pulses, and fb from the oscillator phase integrated from vctrl.

    The phase node holds the oscillator's deviation from n times the reference,
    in fb cycles, from a straight line through the lock point with the local
    Kvco. fb rises where the reference phase plus that deviation is whole.
    """
    width = spur.PERIOD / 2 - spur.EDGE
    return f"""vref ref_source 0 pulse(0 {where.vdd} {spur.LEAD} {spur.EDGE} {spur.EDGE} {width} {spur.PERIOD})
cphase phase 0 {SCALE}
bphase 0 phase i={SCALE * kvco / n:.9g}*(v(vctrl)-{vlock:.9g})
bfb fb_source 0 v={where.vdd}*(0.5+0.5*tanh({SHARPNESS}*sin(2*pi*({spur.REFERENCE}*(time-{spur.LEAD + spur.EDGE / 2})+v(phase)))))
"""


def settle(where, seed, code, vlock, kvco, offset, length, n=32):
    folder = where.folder / "spur"
    names, extra = spur.netlists(where, seed, folder)
    tag = f"settle_seed{seed:02d}" if seed is not None else "settle_nominal"
    state = spur.settled(where, code, vlock, names, extra, folder, tag)
    state["phase"] = -offset * spur.REFERENCE
    body, _ = spur.deck(where, code, [0.0], names, extra,
                        sources=sources(where, kvco, vlock, offset, n))
    body += spur.initial(state)
    vectors = ["v(vctrl)", "v(xfilter.zero)", "v(ref)", "v(fb)", "v(phase)"]
    data = ngspice.transient(folder, tag, body, 1e-12, length, vectors, maxstep=spur.MAXSTEP,
                             options=spur.OPTIONS, uic=True)
    return data, ngspice.cpu_seconds(folder, tag)


def judge(where, data, cycles=4):
    """A1 and charge over the last whole cycle, and the offset over the last few."""
    time = data["time"]
    half = where.vdd / 2
    reference = measure.crossings(time, data["v(ref)"], half, "rise")
    feedback = measure.crossings(time, data["v(fb)"], half, "rise")
    edges, errors = measure.phase_errors(reference, feedback)
    start = edges[-2] - spur.PERIOD / 4
    capacitors = spur.capacitors(where)
    charge = spurs.charge(time, data["v(xfilter.zero)"], data["v(vctrl)"], *capacitors,
                          start, start + spur.PERIOD)
    current = spurs.current_fourier(time, data["v(xfilter.zero)"], data["v(vctrl)"], *capacitors,
                                    start, spur.PERIOD)
    return dict(a1_v=spurs.fundamental(time, data["v(vctrl)"], start, spur.PERIOD),
                a1_current_v=abs(current * spur.impedance(where)),
                offset_s=float(np.mean(errors[-cycles:])), charge_c=charge,
                offsets=errors, edges=edges)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True, help="lock voltage (V)")
    parser.add_argument("--kvco", type=float, required=True, help="local Kvco at lock (Hz/V)")
    parser.add_argument("--length", type=float, default=300e-9, help="settling run (s)")
    parser.add_argument("--start", type=float, default=None,
                        help="offset the loop starts from (s); the open-loop offset if left out")
    options = parser.parse_args()
    where = ngspice.corner()

    open_loop = spur.static_offset(where, options.code, options.vctrl, options.seed)
    open_spur = spurs.spur_dbc(options.kvco, open_loop["a1_v"], spur.REFERENCE)
    print(f"# open loop, seed {options.seed}: offset {1e12 * open_loop['offset_s']:+.2f} ps, "
          f"A1 {1e6 * open_loop['a1_v']:.3f} uV (read straight {1e6 * open_loop['a1_direct_v']:.3f}), "
          f"{open_spur:.2f} dBc, {open_loop['cpu_s']:.1f} s",
          flush=True)

    start = open_loop["offset_s"] if options.start is None else options.start
    data, cpu = settle(where, options.seed, options.code, options.vctrl, options.kvco, start,
                       options.length)
    closed = judge(where, data)
    closed_spur = spurs.spur_dbc(options.kvco, closed["a1_v"], spur.REFERENCE)
    trace = " ".join(f"{1e12 * value:+.2f}" for value in closed["offsets"][::8])
    print(f"# closed loop: offset every 8 cycles {trace} ps", flush=True)
    print(f"# closed loop, seed {options.seed}, {1e9 * options.length:.0f} ns from "
          f"{1e12 * start:+.2f} ps: offset {1e12 * closed['offset_s']:+.2f} ps, "
          f"A1 {1e6 * closed['a1_v']:.3f} uV (from the current {1e6 * closed['a1_current_v']:.3f}), "
          f"{closed_spur:.2f} dBc, "
          f"last cycle's charge {1e18 * closed['charge_c']:+.1f} aC, {cpu:.0f} s", flush=True)
    ngspice.figure("open_spur_dbc", open_spur)
    ngspice.figure("closed_spur_dbc", closed_spur)
    ngspice.figure("difference_db", closed_spur - open_spur)


if __name__ == "__main__":
    main()
