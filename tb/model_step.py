"""make model: the model's phase step, with the real logic driving it, over the whole transistor run."""

import argparse
import json
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import cocotb  # noqa: E402

from model import measure  # noqa: E402
from model.blocks import BlocksError, check  # noqa: E402
from model.edge import ModelError, lock_error, phase_step  # noqa: E402
from tb import rows  # noqa: E402
from tb.rows import PERIOD, RowError  # noqa: E402

SETTLE_LENGTH = 5e-6        # longest wait for ACQUIRE with the forced band
# A start frequency this far off the target drifts about 5% of a 205 ps step within one
# loop time constant (21 ns at 7.5 MHz), which shows in the overlay.
FREQUENCY_MATTERS = 5e-4
RECORD_KEYS = ["corner", "n", "band", "code", "vctrl", "first_s", "edges_s", "errors_s",
               "figures"]


def read_record(path):
    """The whole run's record that make loop keeps, checked."""
    try:
        record = rows.read_result(path, RECORD_KEYS)
        edges = np.asarray(record["edges_s"], dtype=float)
        errors = np.asarray(record["errors_s"], dtype=float)
        n, band, code = int(record["n"]), int(record["band"]), int(record["code"])
        vctrl, first = float(record["vctrl"]), float(record["first_s"])
        lock_vctrl = float(record["figures"]["vctrl_v"])
        lock_frequency = 1e9 * float(record["figures"]["fout_ghz"])
    except (TypeError, ValueError, KeyError) as error:
        raise RowError(f"{path}: {error!r}") from None
    if edges.ndim != 1 or edges.shape != errors.shape or len(edges) < 2:
        raise RowError(f"{path}: edges and errors must be two lists of one length")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(errors))
            and np.isfinite(vctrl) and np.isfinite(first) and np.isfinite(lock_vctrl)
            and np.isfinite(lock_frequency) and lock_frequency > 0):
        raise RowError(f"{path} holds non-finite values")
    if abs(edges[0] - first) > 0.25 * PERIOD:
        raise RowError(f"{path}: the first edge is not the step's")
    return dict(record, n=n, band=band, code=code, vctrl=vctrl, edges=edges, errors=errors,
                lock_vctrl=lock_vctrl, lock_frequency=lock_frequency)


def ring_error(blocks, record):
    """Share by which the whole run's ring ran off the blocks' curve where it settled.

    The run's last ten cycles give the transistor ring's own lock point (mean vctrl and
    fout). The model's ring is run that share off its curve, so that it starts from the
    preset with the frequency step that the transistor loop saw as well as the phase step.
    """
    try:
        return lock_error(blocks, record["band"], record["lock_vctrl"], record["lock_frequency"])
    except ModelError as error:
        raise RowError(f"the whole run's lock point: {error}") from None


def compare_blocks(blocks, record):
    """How the test-input blocks differ from the whole run's at its preset; notes that matter."""
    target = record["n"] * rows.REFERENCE
    frequency = float(blocks.frequency(record["band"], record["vctrl"]))
    offset = frequency / target - 1
    lines = [f"# blocks: band {record['band']} at the record's vctrl {record['vctrl']:.4f} V "
             f"runs {frequency / 1e9:.4f} GHz on the test inputs, {100 * offset:+.3f}% off "
             f"{target / 1e9:.3f} GHz"]
    matters = []
    if abs(offset) > FREQUENCY_MATTERS:
        matters.append(f"the test inputs' curve starts {100 * offset:+.3f}% off the target at "
                       f"the record's vctrl, so the model also sees a frequency step")
    table = blocks.table[record["band"]]
    if table != record["code"]:
        matters.append(f"the test inputs' table gives code {table} for band {record['band']}, "
                       f"the whole run used code {record['code']}")
    return lines, matters


@cocotb.test()
async def model_step(dut):
    from tb.closed_loop import ClosedLoop
    began = time.process_time()
    record = read_record(os.environ["GISMON_RECORD"])
    blocks = check(json.loads(pathlib.Path(os.environ["GISMON_BLOCKS"]).read_text()))
    n = record["n"]
    harness = ClosedLoop(dut, blocks, n=n, vctrl=record["vctrl"])
    result = dict(acquire=None, cpu=0.0)

    # forced band, then ACQUIRE with the pump running
    await harness.reset()
    await rows.set_divider(harness, n)
    await harness.write(rows.BAND_REGISTER, record["band"])
    await harness.write(rows.CONTROL, rows.START | rows.FORCE_BAND | rows.MONITOR_ENABLE)
    restart = harness.time
    await harness.run(until=restart + SETTLE_LENGTH,
                      stop=lambda loop: (loop.first("seq_state", rows.ACQUIRE, restart) is not None
                                         and not loop.outputs["hold"]
                                         and not loop.outputs["clear"]))
    acquire = harness.first("seq_state", rows.ACQUIRE, restart)
    outputs = dict(harness.outputs)
    result.update(acquire=acquire, band=int(outputs["band"]), code=int(outputs["code"]),
                  hold=int(outputs["hold"]), clear=int(outputs["clear"]))
    if acquire is not None and not outputs["hold"] and not outputs["clear"]:
        # the step, from the logic's own band and code
        step = float(record["errors"][0])
        loop = rows.stepped_loop(blocks, n, outputs["band"], outputs["code"], record["vctrl"],
                                 step, error=ring_error(blocks, record))
        references, feedbacks = [], []

        def keep(_, kind, at):
            (references if kind == "ref" else feedbacks).append(at)

        harness.replace_model(loop)
        replaced = harness.time
        harness.on_edge.append(keep)
        await harness.run(cycles=len(record["edges"]) + 1)
        edges, errors = measure.phase_errors(references, feedbacks)
        result.update(replaced=replaced, step=step, edges=np.asarray(edges).tolist(),
                      errors=np.asarray(errors).tolist(),
                      left=rows.left_state(harness.events, rows.ACQUIRE, replaced, harness.time))
    result.update(cpu=time.process_time() - began, simulated=harness.time)
    with open(os.environ["GISMON_RESULT"], "w") as file:
        json.dump(result, file, indent=1)


def plot(path, model, whole, record, when):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(1e9 * (whole[0] - whole[0][0]), 1e12 * whole[1], ".-", ms=3, lw=0.8,
              label=f"whole transistor run (schematic), {record.get('date', 'date not kept')}")
    axes.plot(1e9 * (model[0] - model[0][0]), 1e12 * model[1], lw=1.0,
              label="model with the logic (cocotb, Icarus)")
    axes.axhline(0, color="grey", lw=0.5)
    axes.set_xlabel("time after the step (ns)")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(f"make model, {record['corner']}, N = {record['n']}, {when}: "
                   f"{1e12 * abs(record['errors'][0]):.0f} ps phase step, band {record['band']}",
                   fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--step", default="phase")
    options = parser.parse_args()
    if options.step != "phase":
        print(f"make model: STEP={options.step} is not known; STEP=phase is the only step",
              file=sys.stderr)
        return 2
    corner, n = options.corner, options.n
    record_path = ROOT / "doc" / "runs" / f"whole_{corner}_n{n}.json"
    if not record_path.exists():
        print(f"make model: there is no whole run at {corner}, N = {n} "
              f"({record_path.relative_to(ROOT)}); run make loop CORNER={corner} N={n} first",
              file=sys.stderr)
        return 1
    blocks_path = ROOT / "tests" / "cases" / f"blocks_{corner}.json"
    from tb import cosim
    try:
        record = read_record(record_path)
        if record["n"] != n or record["corner"] != corner:
            raise RowError(f"{record_path.name} holds a run at {record['corner']}, "
                           f"N = {record['n']}")
        blocks = check(json.loads(blocks_path.read_text()))
        folder = ROOT / "build" / f"model_{corner}_n{n}"
        runner = cosim.build(folder)
        result = cosim.simulate(runner, folder, "tb.model_step", "model_step",
                                dict(GISMON_RECORD=record_path, GISMON_BLOCKS=blocks_path),
                                ["acquire", "band", "code", "cpu", "simulated"])
        if result["acquire"] is None or "edges" not in result:
            raise RowError(f"the logic did not reach ACQUIRE with band {record['band']} forced "
                           f"and the pump running (hold {result.get('hold')}, clear "
                           f"{result.get('clear')})")
        model = (np.asarray(result["edges"]), np.asarray(result["errors"]))
        whole = (record["edges"], record["errors"])
        found = rows.overlay(model, whole, result["step"])
        share = ring_error(blocks, record)
        # the model alone on the curve as measured, for the record of what the error gives
        plain = rows.overlay(phase_step(blocks, n, result["band"], result["code"], record["vctrl"],
                                        result["step"], len(record["edges"]) + 1), whole,
                             result["step"])
    except (OSError, ValueError, KeyError, TypeError, RowError, BlocksError, ModelError,
            cosim.CosimError) as error:
        print(f"make model: {error}", file=sys.stderr)
        return 1

    lines, matters = compare_blocks(blocks, record)
    when = time.strftime("%Y-%m-%d", time.gmtime())
    plot_path = ROOT / "doc" / "plots" / f"model_step_{corner}_n{n}.png"
    plot(plot_path, model, whole, record, when)
    print(f"# make model at {corner}, N = {n}, {when}: the model on "
          f"{blocks_path.relative_to(ROOT)} with the logic (Icarus) in ACQUIRE on forced band "
          f"{result['band']} and code {result['code']}, against the whole transistor run "
          f"(schematic) of {record.get('date', 'an unknown date')}")
    print("\n".join(lines))
    print(f"# ring in the whole run: settled at {record['lock_vctrl']:.5f} V with fout "
          f"{record['lock_frequency'] / 1e9:.5f} GHz, {100 * share:+.4f}% off the test inputs' "
          f"curve there; the model's ring runs that share off its curve")
    for line in matters:
        print(f"# the blocks differ in a way that matters: {line}")
    if result.get("left"):
        print("# the sequencer left ACQUIRE during the step")
    print(f"step_ps = {1e12 * result['step']:.3f}")
    print(f"largest_difference_ps = {1e12 * found['difference']:.3f}")
    print(f"largest_difference_pct = {100 * found['share']:.2f}")
    print(f"edges_compared = {found['compared']}")
    print(f"# on the curve as measured (the model alone, no ring error): largest difference "
          f"{1e12 * plain['difference']:.3f} ps, {100 * plain['share']:.2f}% of the step")
    print(f"# worst edge {1e9 * found['at']:.1f} ns after the step; "
          f"{result['cpu']:.1f} s of CPU in the simulator; plot in "
          f"{plot_path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
