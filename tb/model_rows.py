"""Cold start and monitor runs of the logic around the model, for the model bench's rows."""

import collections
import json
import os
import time

import cocotb

from tb import rows
from tb.closed_loop import ClosedLoop
from tb.rows import PERIOD, WINDOW

COLD_LENGTH = 20e-6
FLAG_LENGTH = 20e-6
WINDOWS = 64
READ_AFTER = 8 * PERIOD     # a window's count is read this long after its end
ERROR = 0.005


class EdgeLog:
    """The latest reference and fb edge times, for the phase that fb holds in lock."""

    def __init__(self, depth=32):
        self.references = collections.deque(maxlen=depth)
        self.feedbacks = collections.deque(maxlen=depth)

    def __call__(self, harness, kind, at):
        if kind == "ref":
            self.references.append(at)
        elif kind == "fb":
            self.feedbacks.append(at)

    def leads(self):
        return rows.fb_leads(list(self.references), list(self.feedbacks))


def save(result):
    with open(os.environ["GISMON_RESULT"], "w") as file:
        json.dump(result, file, indent=1)


def locked(harness):
    return harness.outputs["lock"] == 1


async def enter_locked(harness):
    """The sequencer enters LOCKED on the reference edge after lock is declared."""
    if locked(harness):
        await harness.run(until=harness.time + 4 * PERIOD,
                          stop=lambda loop: loop.outputs["seq_state"] == rows.LOCKED)


async def cold_start(harness, n):
    """Reset, N set, and a run up to lock; times are from the release of reset."""
    await harness.reset()
    released = harness.released
    await rows.set_divider(harness, n)
    await harness.run(until=released + COLD_LENGTH, stop=locked)
    await enter_locked(harness)
    lock = harness.first("lock", 1, after=released)
    search = harness.first("seq_state", rows.ACQUIRE, after=released)
    return dict(n=n, released=released, lock=lock, search=search,
                cold_lock=rows.delay(released, lock, COLD_LENGTH),
                band=harness.outputs["band"], cal_fail=harness.outputs["cal_fail"])


async def monitor_windows(harness, entered):
    """Every window's count read after its end, and each window's lock held throughout."""
    counts, quiet = [], []
    for end in rows.window_ends(entered, WINDOWS):
        await harness.run(until=end + READ_AFTER)
        counts.append(await rows.read_count(harness))
        start = end - WINDOW * PERIOD
        quiet.append(not rows.event_times(harness.events, "lock", 0, start, end)
                     and not rows.left_state(harness.events, rows.LOCKED, start, end))
    return counts, quiet


async def flag_case(harness, edges, error, entered):
    """A steady error injected at the worst window phase, and the time to mon_flag."""
    if entered is None or not locked(harness):
        return missed(error)
    # the next window start that leaves a few cycles to judge the phase
    windows = int((harness.time - entered) / (WINDOW * PERIOD)) + 1
    start = entered + windows * WINDOW * PERIOD
    if start - harness.time < 8 * PERIOD:
        start += WINDOW * PERIOD
    await harness.run(until=start - 4 * PERIOD)
    leads = edges.leads()
    phase = rows.injection_phase(error, leads)
    await harness.run(until=start + phase * PERIOD)
    harness.inject(error)
    injected = harness.time
    await harness.run(until=injected + FLAG_LENGTH,
                      stop=lambda loop: loop.outputs["mon_flag"] == 1)
    flag = harness.first("mon_flag", 1, after=injected)
    ended = harness.time
    harness.remove_injection()
    # loss of lock must leave the sequencer in LOCKED, so a flag after it left counts as none
    left = rows.left_state(harness.events, rows.LOCKED, injected, ended)
    return dict(error=error, leads=leads, phase=phase, injected=injected, flag=flag,
                flag_delay=rows.delay(injected, None if left else flag, FLAG_LENGTH),
                lol=harness.first("lol", 1, after=injected), left_locked=left,
                window_start=start)


def missed(error):
    return dict(error=error, flag=None, flag_delay=FLAG_LENGTH, note="not locked, so not injected")


def harness_for(dut, n):
    blocks = os.environ["GISMON_BLOCKS"]
    return ClosedLoop(dut, blocks, n=n, vctrl=0.0)


@cocotb.test()
async def cold(dut):
    began = time.process_time()
    n = int(os.environ["GISMON_N"])
    harness = harness_for(dut, n)
    result = await cold_start(harness, n)
    result.update(cpu=time.process_time() - began, simulated=harness.time)
    save(result)


@cocotb.test()
async def monitor(dut):
    began = time.process_time()
    harness = harness_for(dut, 32)
    edges = EdgeLog()
    harness.on_edge.append(edges)
    result = dict(cold=await cold_start(harness, 32), counts=[], quiet=[], flags=[],
                  flag_cases=[])

    entered = harness.first("seq_state", rows.LOCKED, after=result["cold"]["released"])
    if entered is not None and locked(harness):
        counts, quiet = await monitor_windows(harness, entered)
        last = rows.window_ends(entered, WINDOWS)[-1]
        result.update(entered=entered, counts=counts, quiet=quiet,
                      flags=rows.event_times(harness.events, "mon_flag", 1, entered,
                                             last + READ_AFTER))

        # each sign from lock, the second after a restart
        for error in (ERROR, -ERROR):
            if error < 0:
                restart = harness.time
                await harness.write(rows.CONTROL, rows.START | rows.MONITOR_ENABLE)
                await harness.run(until=restart + COLD_LENGTH, stop=locked)
                await enter_locked(harness)
                entered = harness.first("seq_state", rows.LOCKED, after=restart)
            result["flag_cases"].append(await flag_case(harness, edges, error, entered))
    else:
        result["flag_cases"] = [missed(ERROR), missed(-ERROR)]

    result.update(cpu=time.process_time() - began, simulated=harness.time)
    save(result)
