"""make bist: the logic closed around the model, with the monitor exercised and a fractional start."""

import argparse
import json
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import cocotb  # noqa: E402

from tb import rows  # noqa: E402
from tb.rows import PERIOD  # noqa: E402

N = 32
ERROR = 0.005
OUTAGE = 1e-6
LENGTH = 20e-6              # longest wait for any one event

# events in the order they must come
EVENTS = ["reset released", "search done", "lock", "LOCKED", "window 1 end", "window 2 end",
          "error injected", "lol", "mon_flag", "error removed", "relock after the error",
          "reference stopped", "lor", "reference back", "lor released",
          "relock after the outage", "fractional set", "fractional search done",
          "fractional lock", "fractional LOCKED", "spread bottom", "two spread periods"]


class Record:
    def __init__(self, harness):
        self.harness = harness
        self.events = []
        self.problems = []

    def add(self, name, at, detail=""):
        self.events.append(dict(name=name, time=at, detail=detail))

    def now(self, name, detail=""):
        self.add(name, self.harness.time, detail)

    async def wait(self, name, signal, value, detail=lambda harness: ""):
        """Run until signal takes value, and record when it did."""
        harness = self.harness
        after = harness.time
        await harness.run(until=after + LENGTH,
                          stop=lambda loop: loop.first(signal, value, after) is not None)
        found = harness.first(signal, value, after)
        if found is None:
            self.problems.append(f"{name}: {signal} never went to {value} within "
                                 f"{1e6 * LENGTH:.0f} us")
            return False
        self.add(name, found, detail(harness))
        return True


async def held_lock(record, name):
    """Wait for a lock that then holds for a whole window.

    With a steady error the slip detector can declare lock between two slips, so a rise
    of lock alone does not show that the loop has settled.
    """
    harness = record.harness
    began = harness.time
    while harness.time < began + LENGTH:
        if not harness.outputs["lock"]:
            await harness.run(until=began + LENGTH, stop=lambda loop: loop.outputs["lock"] == 1)
            if not harness.outputs["lock"]:
                break
        rise = max(rows.event_times(harness.events, "lock", 1)[-1], began)
        ended = await harness.run(cycles=rows.WINDOW, stop=lambda loop: loop.outputs["lock"] == 0)
        if ended == "cycles":
            record.add(name, rise, "held a whole window")
            return True
    record.problems.append(f"{name}: lock did not hold a whole window within "
                           f"{1e6 * LENGTH:.0f} us")
    return False


def band_detail(harness):
    return f"band {harness.outputs['band']}"


async def sequence(record):
    harness = record.harness
    await harness.reset()
    record.add("reset released", harness.released)
    started = harness.time
    if not await record.wait("search done", "seq_state", rows.ACQUIRE, band_detail):
        return
    if not await record.wait("lock", "lock", 1):
        return
    if not await record.wait("LOCKED", "seq_state", rows.LOCKED):
        return

    # two quiet windows
    entered = harness.first("seq_state", rows.LOCKED, started)
    for index, end in enumerate(rows.window_ends(entered, 2), start=1):
        await harness.run(until=end + 8 * PERIOD)
        count = await rows.read_count(harness)
        record.add(f"window {index} end", end, f"count {count}")
        if rows.flagged(count) or harness.outputs["mon_flag"]:
            record.problems.append(f"window {index} flagged while locked (count {count})")

    # steady error, flagged, then removed
    harness.inject(ERROR)
    injected = harness.time
    record.now("error injected", f"{100 * ERROR:+.1f}%, loop opened")
    if not await record.wait("lol", "lol", 1):
        return
    if not await record.wait("mon_flag", "mon_flag", 1):
        return
    if rows.left_state(harness.events, rows.LOCKED, injected, harness.time):
        record.problems.append("the sequencer left LOCKED on loss of lock")
    harness.remove_injection()
    record.now("error removed")
    if not await held_lock(record, "relock after the error"):
        return

    # loss of reference
    harness.stop_reference()
    stopped = harness.time
    record.now("reference stopped", f"for {1e6 * OUTAGE:.1f} us")
    await harness.run(until=stopped + OUTAGE)
    lor = harness.first("lor", 1, stopped)
    if lor is None:
        record.problems.append("lor: never rose while the reference was stopped")
        return
    record.add("lor", lor)
    if harness.outputs["lock"]:
        record.problems.append("lock stayed high with the reference stopped")
    harness.resume_reference(PERIOD / 2)
    record.now("reference back")
    if not await record.wait("lor released", "lor", 0):
        return
    if not await record.wait("relock after the outage", "lock", 1, band_detail):
        return
    await fractional_start(record)


async def fractional_start(record):
    """N = 31 + 0.5 + 2^-9 with spread, from a search to two spread periods in lock."""
    from tb import frac_cases, frac_rows
    harness = record.harness
    if not await frac_cases.set_fractional(harness):
        record.problems.append("fractional set: a write was refused or read back wrong")
        return
    record.now("fractional set", f"N = {frac_rows.WORD / (1 << 24):.9f}, spread and dither on, "
                                 f"depth 157")
    if not await record.wait("fractional search done", "seq_state", rows.ACQUIRE, band_detail):
        return
    if not await record.wait("fractional lock", "lock", 1):
        return
    if not await record.wait("fractional LOCKED", "seq_state", rows.LOCKED):
        return

    # two periods of the triangle, watched for flags
    status = frac_rows.STICKY_LOL | frac_rows.STICKY_LOR | frac_rows.STICKY_MON
    await harness.write(rows.STATUS, status | frac_rows.WRITE_ERROR)
    start = harness.time
    pins = {name: harness.outputs[name] for name in ("lol", "mon_flag")}
    log = frac_cases.PhaseLog()
    harness.on_edge.append(log)
    log.on = True
    await harness.run(cycles=frac_rows.SPREAD_PERIODS * frac_rows.SPREAD_PERIOD + 1)
    log.on = False
    harness.on_edge.remove(log)
    end = harness.time
    flags = frac_rows.event_count(harness.events, start, end, pins,
                                  await harness.read(rows.STATUS))

    frequencies = frac_rows.averages(log.phases)
    lowest = int(frequencies.argmin())
    bottom = frequencies[lowest] / frac_rows.NOMINAL - 1
    record.add("spread bottom", start + (lowest + 0.5) * frac_rows.SPAN * PERIOD,
               f"{frequencies[lowest] / 1e9:.5f} GHz, {1e6 * bottom:+.0f} ppm")
    depth = frac_rows.depth_ppm(frequencies, frac_rows.NOMINAL,
                                frac_rows.SPREAD_PERIOD // frac_rows.SPAN)
    rate = frac_rows.rate_khz(frequencies)
    record.add("two spread periods", end, f"down-spread {depth:.0f} ppm at {rate:.2f} kHz, "
                                         f"{flags} flags")
    if flags:
        record.problems.append(f"{flags} loss-of-lock or monitor flags while the spread ran")


@cocotb.test()
async def bist(dut):
    from tb.frac_cases import counted_harness
    began = time.process_time()
    harness = counted_harness(dut, os.environ["GISMON_BLOCKS"], n=N)
    record = Record(harness)
    try:
        await sequence(record)
    except Exception as error:  # noqa: BLE001
        record.problems.append(f"{type(error).__name__}: {error}")
    finally:
        result = dict(events=record.events, problems=record.problems, signals=harness.events,
                      cpu=time.process_time() - began, simulated=harness.time)
        with open(os.environ["GISMON_RESULT"], "w") as file:
            json.dump(result, file, indent=1)


def report(result, corner):
    """The printout of make bist, and whether every event came in order."""
    lines = [f"# make bist at {corner}, N = {N} and then fractional with spread: the logic "
             f"(Icarus) around the model on tests/cases/blocks_{corner}.json"]
    seen = {event["name"]: event for event in result["events"]}
    for event in result["events"]:
        detail = f"  ({event['detail']})" if event["detail"] else ""
        lines.append(f"{1e6 * event['time']:10.3f} us  {event['name']}{detail}")
    problems = list(result["problems"])
    problems += [f"{name}: did not come" for name in EVENTS if name not in seen]
    order = [seen[name]["time"] for name in EVENTS if name in seen]
    if order != sorted(order):
        problems.append("the events came out of order")
    lines += [f"make bist: {problem}" for problem in problems]
    lines.append(f"# {1e6 * result['simulated']:.1f} us simulated, {result['cpu']:.1f} s of CPU "
                 f"in the simulator")
    lines.append("make bist: " + ("every event came" if not problems else
                                  f"{len(problems)} problems"))
    return lines, not problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None, help="run folder, build/bist_CORNER by default")
    options = parser.parse_args()
    from tb import cosim
    blocks = ROOT / "tests" / "cases" / f"blocks_{options.corner}.json"
    if not blocks.exists():
        print(f"make bist: {blocks.relative_to(ROOT)} is missing", file=sys.stderr)
        return 1
    folder = pathlib.Path(options.folder or ROOT / "build" / f"bist_{options.corner}")
    try:
        runner = cosim.build(folder)
        result = cosim.simulate(runner, folder, "tb.bist", "bist", dict(GISMON_BLOCKS=blocks),
                                ["events", "problems", "cpu", "simulated"])
        lines, passed = report(result, options.corner)
    except (cosim.CosimError, rows.RowError, KeyError, TypeError) as error:
        print(f"make bist: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
