"""Self-checking cases of gismon_logic closed around the loop model."""

import functools
import json
import math
import os
import pathlib
import time

import cocotb
import numpy as np
from cocotb.triggers import Timer

from model import mash, pump_table
from model.blocks import check
from model.edge import Loop
from model.search import choose_band
from tb import dither_mean as mean_of_n, modulation
from tb.closed_loop import ClosedLoop
from tb.free_clocks import FreeClocks

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = pathlib.Path(os.environ.get("GISMON_BLOCKS", ROOT / "tests" / "cases"))
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
WINDOW = 1024
QUALIFY = 1024              # locked cycles in which a loss of lock is still a missed attempt
LOCK_LIMIT = 10e-6          # cold start, from the release of reset
DETECT_LIMIT = 16 + 4       # fb edges after the last reference edge: 16 cycles and the synchronisers

# sequencer states
SETTLE, SEARCH, ACQUIRE, LOCKED, FAIL = range(5)

# registers
CONTROL, P, S, BAND, TABLE, STATUS, COUNT_LOW, COUNT_HIGH, SEQUENCER = (
    0x00, 0x01, 0x02, 0x03, 0x04, 0x0C, 0x0D, 0x0E, 0x14)
LOCK, LOL, LOR, MON_FLAG, CAL_FAIL, WRITE_ERROR = (1 << bit for bit in range(6))
START, FORCE_BAND, MONITOR_ENABLE, CAPTURE = 0x01, 0x02, 0x04, 0x08
FRACTION, MODE, DEPTH, FRACTIONAL_TABLE = 0x0F, 0x12, 0x13, 0x15
FRACTIONAL, SPREAD, DITHER = 0x01, 0x02, 0x04
DEPTH_RESET = 157

# Scale factors of the curves for two search corner cases. At 0.92 the ss band 1
# sits below 8 GHz at vdd/2, and band 0 is nearer 8 GHz and reaches it inside the
# window. At 0.5 no tt band reaches 8 GHz anywhere on its curve. SHORT sets the
# fastest band's highest point that far below 8 GHz, little enough to pass a
# 256-cycle lock.
SS_ALL_REJECTED = 0.92
TT_TOO_SLOW = 0.5
SHORT = 0.005


def case(function):
    """A cocotb test that also notes its own CPU time for the logic bench."""
    @functools.wraps(function)
    async def timed(dut):
        began = time.process_time()
        try:
            await function(dut)
        finally:
            path = os.environ.get("LOGIC_CPU_FILE")
            if path:
                with open(path, "a") as record:
                    record.write(json.dumps({"case": function.__name__,
                                             "cpu_s": time.process_time() - began}) + "\n")
    return cocotb.test()(timed)


# blocks and expected bands

def blocks(corner, scale=1.0):
    data = json.loads((BLOCKS / f"blocks_{corner}.json").read_text())
    data["curves"] = (scale * np.asarray(data["curves"], dtype=float)).tolist()
    return check(data)


def frequencies(measured, vctrl):
    return [float(measured.frequency(band, vctrl)) for band in range(16)]


def search_outcomes(measured, n):
    """Every band the count-based search can end on at vdd/2 or at the hold voltage.

    A count over 128 reference cycles is the floor of the edges that fit, or
    one more, depending on the divider's phase, so each band has two possible
    counts. choose_band() works on frequencies and can differ from the counts
    when two bands sit almost equally far from the target.
    """
    outcomes = set()
    for vctrl in (measured.vdd / 2, measured.hold_voltage):
        exact = [f * 128 / (n * REFERENCE) for f in frequencies(measured, vctrl)]

        def options(band):
            return (math.floor(exact[band]), math.floor(exact[band]) + 1)

        def finish(kept, counts):
            if kept == 15:
                outcomes.add(kept)
                return
            if kept == 0:
                # every bit rejected: band 0 is counted now and set against band 1's count
                pairs = [(counts[1], here) for here in options(0)]
            else:
                pairs = [(there, counts[kept]) for there in options(kept + 1)]
            for there, here in pairs:
                outcomes.add(kept + 1 if abs(there - 128) < abs(here - 128) else kept)

        def step(kept, bits, counts):
            if not bits:
                finish(kept, counts)
                return
            trial = kept | bits[0]
            for count in options(trial):
                step(trial if count >= 128 else kept, bits[1:], {**counts, trial: count})

        step(0, (8, 4, 2, 1), {})
    return outcomes


def reaches(measured, band, target):
    """Whether band reaches target inside the tuning window."""
    window = np.linspace(0.2, measured.vdd - 0.2, 41)
    reach = [float(measured.frequency(band, vctrl)) for vctrl in window]
    return min(reach) <= target <= max(reach)


# watching the logic

class Watch:
    """Bands searched and tried, and the sequencer's entries to LOCKED, seen at reference edges."""

    def __init__(self):
        self.searched = []
        self.tried = []
        self.locked = []            # (time, reference edge count) of each entry to LOCKED
        self.edges = 0
        self.state = None

    def __call__(self, harness, kind, now):
        if kind != "ref":
            return
        self.edges += 1
        state, band = harness.outputs["seq_state"], harness.outputs["band"]
        if state == SEARCH and (self.state != SEARCH or self.searched[-1] != band):
            self.searched.append(band)
        if state == ACQUIRE and (self.state != ACQUIRE or self.tried[-1] != band):
            self.tried.append(band)
        if state == LOCKED and self.state != LOCKED:
            self.locked.append((now, self.edges))
        self.state = state


class Never:
    """Notes the first rising edge at which an output takes a value it must not."""

    def __init__(self, **forbidden):
        self.forbidden = forbidden
        self.problems = []

    def __call__(self, harness, kind, now):
        for name, value in self.forbidden.items():
            if harness.outputs[name] == value and not self.problems:
                self.problems.append(f"{name} = {value} at {now * 1e6:.4f} us ({kind} edge)")


class Together(Never):
    """Notes the first rising edge at which every output named takes its value at once."""

    def __call__(self, harness, kind, now):
        if self.problems or any(harness.outputs[name] != value
                                for name, value in self.forbidden.items()):
            return
        levels = ", ".join(f"{name} = {value}" for name, value in self.forbidden.items())
        self.problems.append(f"{levels} at {now * 1e6:.4f} us ({kind} edge)")


async def start(dut, measured, n, phase=0.0, record=False):
    harness = ClosedLoop(dut, measured, n, vctrl=0.0, phase=phase, record=record)
    watch = Watch()
    harness.on_edge.append(watch)
    await harness.reset()
    released = harness.released
    p, s = divmod(n, 3)
    if p != 10:
        await harness.write(P, p)
    if s != 2:
        await harness.write(S, s)
    return harness, watch, released


async def lock(harness, released, limit=LOCK_LIMIT):
    await harness.run(until=released + limit, stop=lambda h: h.outputs["lock"] == 1)
    return harness.outputs["lock"] == 1


async def cycles_after(harness, watch, edges):
    """Run until edges reference edges have passed since the last entry to LOCKED."""
    if harness.outputs["seq_state"] != LOCKED:
        # lock and the sequencer's state are registered apart, so LOCKED can follow a cycle later
        await harness.run(cycles=4, stop=lambda h: h.outputs["seq_state"] == LOCKED)
    assert harness.outputs["seq_state"] == LOCKED, (
        f"the sequencer is in state {harness.outputs['seq_state']}, not LOCKED, with lock "
        f"{harness.outputs['lock']}")
    target = watch.locked[-1][1] + edges
    if watch.edges < target:
        await harness.run(cycles=target - watch.edges)


async def monitor_count(harness):
    """The count shadow's two bytes, after a capture of the last window's count."""
    await harness.write(CONTROL, MONITOR_ENABLE | CAPTURE)
    return await harness.read(COUNT_LOW) | (await harness.read(COUNT_HIGH) & 0x7) << 8


async def pause():
    """Space between harnesses in one case, so that the next starts writable with clocks low."""
    await Timer(10, units="ns")


def check_band(dut, measured, n, watch):
    target = n * REFERENCE
    outcomes = search_outcomes(measured, n)
    chosen = choose_band(frequencies(measured, measured.vdd / 2), target)
    assert watch.tried, "the sequencer never reached ACQUIRE"
    found = watch.tried[0]
    assert found in outcomes, (
        f"N = {n}: the search ended on band {found}, the count rule allows {sorted(outcomes)}")
    if found != chosen:
        dut._log.info("N = %d: search found band %d, choose_band() gives %d (a near tie on counts)",
                      n, found, chosen)
    if len(watch.tried) > 1:
        dut._log.info("N = %d: acquisition stepped from band %d through %s", n, found,
                      watch.tried[1:])
        assert abs(watch.tried[-1] - found) == 1, (
            f"N = {n}: locked on band {watch.tried[-1]}, not a neighbour of {found}")
    assert reaches(measured, watch.tried[-1], target), (
        f"N = {n}: band {watch.tried[-1]} does not reach {target / 1e9:.2f} GHz in the window")


# cold start

async def cold_start(dut, n, corner="tt"):
    measured = blocks(corner)
    harness, watch, released = await start(dut, measured, n, record=True)
    assert await lock(harness, released), (
        f"{corner}, N = {n}: no lock within {LOCK_LIMIT * 1e6:.0f} us of reset (state "
        f"{harness.outputs['seq_state']}, bands tried {watch.tried})")
    locked = harness.time
    dut._log.info("%s, N = %d: locked %.3f us after reset on band %d", corner, n,
                  (locked - released) * 1e6, harness.outputs["band"])
    check_band(dut, measured, n, watch)

    # fb rate and the first monitor window
    await cycles_after(harness, watch, WINDOW + 8)
    references, errors = harness.phase_errors()
    after = references > locked
    span = references[after][-1] - references[after][0]
    rate = 1 - (errors[after][-1] - errors[after][0]) / span
    assert abs(rate - 1) < 1e-3, (
        f"{corner}, N = {n}: fb runs {100 * (rate - 1):+.3f}% off the reference")
    assert len(watch.locked) == 1, (
        f"{corner}, N = {n}: lock was lost in its first {QUALIFY} cycles and the band stepped")
    assert harness.first("cal_fail", 1) is None, f"{corner}, N = {n}: cal_fail rose"
    assert harness.first("mon_flag", 1) is None, (
        f"{corner}, N = {n}: mon_flag rose after a cold start")
    count = await monitor_count(harness)
    assert abs(count - WINDOW) < 3, f"{corner}, N = {n}: the first monitor window counted {count}"
    status = await harness.read(STATUS)
    assert status & (MON_FLAG | CAL_FAIL | LOL) == 0, f"{corner}, N = {n}: status 0x{status:02X}"


@case
async def cold_start_n32(dut):
    await cold_start(dut, 32)


@case
async def cold_start_n20(dut):
    await cold_start(dut, 20)


@case
async def cold_start_n26(dut):
    await cold_start(dut, 26)


@case
async def cold_start_ff(dut):
    for n in (20, 26, 32):
        await cold_start(dut, n, "ff")
        await pause()


# band search (findings 2 and 11)

@case
async def search_n31_phases(dut):
    measured = blocks("tt")
    for index in range(8):
        phase = index / 8
        harness, watch, released = await start(dut, measured, 31, phase=phase)
        assert await lock(harness, released), (
            f"N = 31, divider phase {phase}: no lock within {LOCK_LIMIT * 1e6:.0f} us "
            f"(bands searched {watch.searched}, tried {watch.tried})")
        check_band(dut, measured, 31, watch)
        dut._log.info("N = 31, divider phase %.3f: band %d, locked %.3f us after reset",
                      phase, watch.tried[-1], (harness.time - released) * 1e6)
        await pause()


@case
async def search_ss_n26_n29(dut):
    measured = blocks("ss")
    for n in (26, 29):
        harness, watch, released = await start(dut, measured, n)
        assert await lock(harness, released), (
            f"ss, N = {n}: no lock within {LOCK_LIMIT * 1e6:.0f} us (tried {watch.tried})")
        check_band(dut, measured, n, watch)
        dut._log.info("ss, N = %d: band %d, locked %.3f us after reset", n, watch.tried[-1],
                      (harness.time - released) * 1e6)
        await pause()


@case
async def search_every_bit_rejected(dut):
    measured = blocks("ss", SS_ALL_REJECTED)
    middle = frequencies(measured, measured.vdd / 2)
    assert middle[1] < 8e9 and reaches(measured, 0, 8e9), (
        f"ss curves times {SS_ALL_REJECTED} do not set up the case: band 1 at "
        f"{middle[1] / 1e9:.3f} GHz, band 0 at {middle[0] / 1e9:.3f} GHz at vdd/2")
    assert search_outcomes(measured, 32) == {0}
    harness, watch, released = await start(dut, measured, 32)
    assert await lock(harness, released), f"no lock on band 0 (tried {watch.tried})"
    assert watch.searched[:4] == [8, 4, 2, 1], f"trial bands {watch.searched}"
    assert watch.searched[-1] == 0, f"band 0 was not counted in the fifth step: {watch.searched}"
    assert watch.tried == [0], f"acquisition tried {watch.tried}, not band 0 alone"


@case
async def calibration_impossible(dut):
    measured = blocks("tt", TT_TOO_SLOW)
    assert measured.curves.max() < 8e9, "the scaled tt curves still reach 8 GHz"
    never = Never(lock=1)
    harness, watch, released = await start(dut, measured, 32)
    harness.on_edge.append(never)
    await harness.run(until=released + 30e-6, stop=lambda h: h.outputs["seq_state"] == FAIL)
    assert not never.problems, f"lock rose: {never.problems[0]}"
    assert harness.outputs["seq_state"] == FAIL, (
        f"no FAIL within 30 us (state {harness.outputs['seq_state']}, tried {watch.tried})")
    await harness.run(cycles=4)
    outputs = harness.outputs
    assert outputs["cal_fail"] == 1 and outputs["hold"] == 1 and outputs["clear"] == 1, (
        f"in FAIL: cal_fail {outputs['cal_fail']}, hold {outputs['hold']}, "
        f"clear {outputs['clear']}")
    assert await harness.read(STATUS) & CAL_FAIL, "status cal_fail bit is low in FAIL"
    assert await harness.read(SEQUENCER) & 0x7 == FAIL
    dut._log.info("calibration failed %.3f us after reset, bands tried %s",
                  (harness.first("cal_fail", 1) - released) * 1e6, watch.tried)

    # a start leaves FAIL
    await harness.write(CONTROL, MONITOR_ENABLE | START)
    await harness.run(cycles=2)
    assert harness.outputs["seq_state"] == SETTLE and harness.outputs["cal_fail"] == 0, (
        f"after a start: state {harness.outputs['seq_state']}, "
        f"cal_fail {harness.outputs['cal_fail']}")


# steady frequency offsets (finding 3)

async def offset_after_lock(dut, fraction):
    """A steady error from just after the first window, once lock has held QUALIFY cycles."""
    measured = blocks("tt")
    harness, watch, released = await start(dut, measured, 32)
    assert await lock(harness, released), "no lock before the offset"
    await cycles_after(harness, watch, QUALIFY + 8)
    injected = harness.time
    harness.inject(fraction)
    await cycles_after(harness, watch, 3 * WINDOW + 8)
    lost = harness.first("lol", 1, after=injected)
    assert lost is not None, f"{100 * fraction:+.1f}%: lol never rose in two windows"
    assert harness.first("lock", 0, after=injected) is not None, (
        f"{100 * fraction:+.1f}%: lock stayed high")
    assert len(watch.locked) == 1 and harness.outputs["seq_state"] == LOCKED, (
        f"{100 * fraction:+.1f}%: the sequencer left LOCKED after loss of lock")
    assert await harness.read(STATUS) & LOL, "status lol bit is low"
    count = await monitor_count(harness)
    flagged = harness.first("mon_flag", 1, after=injected)
    dut._log.info("%+.1f%%: lol %.3f us after the offset, window count %d, mon_flag %s",
                  100 * fraction, (lost - injected) * 1e6, count,
                  "never" if flagged is None else f"{(flagged - injected) * 1e6:.3f} us")
    return harness, watch, count, flagged


@case
async def offset_one_percent_after_lock(dut):
    harness, watch, count, flagged = await offset_after_lock(dut, 0.01)
    assert flagged is not None, "+1%: mon_flag never rose"
    window_ends = [watch.locked[0][0] + k * WINDOW * PERIOD for k in (2, 3)]
    assert min(abs(flagged - end) for end in window_ends) < 4 * PERIOD, (
        f"+1%: mon_flag rose at {flagged * 1e6:.4f} us, not at a window's end")
    assert abs(count - 1034) <= 2, f"+1%: the window counted {count}, not about 1034"
    assert await harness.read(STATUS) & MON_FLAG, "status mon_flag bit is low"

    # twice the target overflows the 11-bit count
    harness.inject(1.0)
    await harness.run(cycles=2 * WINDOW + 8)
    count = await monitor_count(harness)
    assert count == 2047, f"at twice the rate the window count reads {count}, not 2047"


@case
async def offset_small_after_lock(dut):
    harness, watch, count, flagged = await offset_after_lock(dut, -0.003)

    # At 0.3% the slip count moves once in 333 cycles, so a 256-cycle qualification
    # can pass between two losses and lock comes and goes while the offset stands.
    removed = harness.time
    rises = [time for time, name, value in harness.events if name == "lock" and value == 1]
    dut._log.info("-0.3%%: lock rose %d times after the first lock while the offset stood",
                  len(rises) - 1)

    # a fresh lock clears the lol pin, while the status bit stays until cleared
    harness.remove_injection()
    await harness.run(cycles=2000, stop=lambda h: h.outputs["lock"] == 1 and h.outputs["lol"] == 0)
    assert harness.outputs["lock"] == 1 and harness.outputs["lol"] == 0, (
        f"no fresh lock with lol low within 2000 cycles of removing the offset "
        f"(lock {harness.outputs['lock']}, lol {harness.outputs['lol']})")
    assert await harness.read(STATUS) & LOL, "status lol bit did not stay set"
    await harness.write(STATUS, LOL)
    assert not await harness.read(STATUS) & LOL, "writing 1 did not clear status lol"


@case
async def offset_one_percent_from_acquire(dut):
    measured = blocks("tt")
    never = Never(lock=1)
    harness, watch, released = await start(dut, measured, 32)
    await harness.run(until=released + LOCK_LIMIT,
                      stop=lambda h: h.outputs["seq_state"] == ACQUIRE)
    assert harness.outputs["seq_state"] == ACQUIRE, "ACQUIRE was never reached"
    harness.on_edge.append(never)

    # the oscillator set 1% slow against the target on the band found
    fraction = 0.99 * 32 * REFERENCE / harness.loop.frequency() - 1
    harness.inject(fraction)
    await harness.run(cycles=4 * 500, stop=lambda h: h.outputs["seq_state"] == FAIL)
    assert not never.problems, f"lock rose with a 1% error: {never.problems[0]}"
    found = watch.tried[0]
    expected = [band for band in (found, found - 1, found + 1) if 0 <= band <= 15]
    assert watch.tried == expected, (
        f"bands tried {watch.tried}, expected {expected} (fb slow, so a faster band first)")
    assert harness.outputs["seq_state"] == FAIL and harness.outputs["cal_fail"] == 1, (
        f"no FAIL after the neighbours missed (state {harness.outputs['seq_state']})")


@case
async def top_band_short(dut):
    tt = blocks("tt")
    scale = (1 - SHORT) * 8e9 / float(tt.curves[0].max())
    measured = blocks("tt", scale)
    assert measured.curves.max() < 8e9 and measured.curves[0].max() > 0.99 * 8e9, (
        f"tt curves times {scale:.4f} do not set up the case")

    # lock may rise and fall, but never with the monitor's flag
    both = Together(lock=1, mon_flag=1)
    harness, watch, released = await start(dut, measured, 32)
    harness.on_edge.append(both)
    await harness.run(until=released + 30e-6, stop=lambda h: h.outputs["seq_state"] == FAIL)
    assert harness.outputs["seq_state"] == FAIL and harness.outputs["cal_fail"] == 1, (
        f"no FAIL within 30 us (state {harness.outputs['seq_state']}, tried {watch.tried}, "
        f"entries to LOCKED {len(watch.locked)})")
    assert not both.problems, f"lock high with mon_flag: {both.problems[0]}"
    assert watch.tried == [0, 1], f"bands tried {watch.tried}, expected band 0, then band 1"
    await harness.run(cycles=64)
    assert harness.outputs["lock"] == 0 and harness.outputs["cal_fail"] == 1, (
        f"after FAIL: lock {harness.outputs['lock']}, cal_fail {harness.outputs['cal_fail']}")
    rises = sum(1 for _, name, value in harness.events if name == "lock" and value == 1)
    dut._log.info("band 0 %.2f%% short: lock rose %d times, FAIL %.3f us after reset",
                  100 * SHORT, rises, (harness.first("cal_fail", 1) - released) * 1e6)


# loss of reference (findings 4, 10 and 17)

class Outage:
    """Checks every rising edge from the last reference edge before an outage to the relock."""

    def __init__(self, stopped):
        self.stopped = stopped
        self.returned = None
        self.feedback = 0
        self.detected = self.released = self.relocked = None
        self.acquired = None        # reference edges since entering ACQUIRE after the release
        self.settled = False
        self.problems = []

    def fail(self, text, now):
        if not self.problems:
            self.problems.append(f"{text} at {now * 1e6:.4f} us")

    def __call__(self, harness, kind, now):
        outputs = harness.outputs
        if self.detected is not None and outputs["seq_state"] == SETTLE:
            self.settled = True
        if self.detected is None:
            if kind == "fb":
                self.feedback += 1
            if outputs["lor"] == 1:
                self.detected = now
            elif self.feedback >= DETECT_LIMIT:
                self.fail(f"lor still low {self.feedback} fb edges after the reference stopped",
                          now)
            return

        if self.released is None:
            if outputs["lor"] == 0:
                self.released = now
                if self.returned is None or now < self.returned:
                    self.fail("lor fell before the reference returned", now)
            elif outputs["lock"] != 0 or outputs["hold"] != 1 or outputs["clear"] != 1:
                self.fail(f"with lor high: lock {outputs['lock']}, hold {outputs['hold']}, "
                          f"clear {outputs['clear']}", now)
                return
            else:
                return

        if outputs["lor"] != 0:
            self.fail("lor rose again after the release", now)
        if self.relocked is not None:
            return
        state = outputs["seq_state"]
        if kind == "ref":
            if state in (ACQUIRE, LOCKED) and self.acquired is not None:
                self.acquired += 1
            elif state == ACQUIRE and self.settled:
                self.acquired = 0
        if outputs["lock"] == 1:
            if self.acquired is None or self.acquired < 256:
                self.fail(f"lock rose {self.acquired} reference cycles into the new ACQUIRE", now)
            self.relocked = now


async def outage(dut, harness, watch, length, phase, window=False):
    """One outage from lock: the reference stops after an edge and returns length + phase later."""
    before = await monitor_count(harness)
    flags = harness.first("mon_flag", 1)
    if window:
        # the return falls three cycles before the window in progress would end
        done = (watch.edges - watch.locked[-1][1]) % WINDOW
        remaining = (WINDOW - 3 - done) % WINDOW
        if remaining:
            await harness.run(cycles=remaining)
    stopped = harness.time
    check = Outage(stopped)
    harness.on_edge.append(check)
    harness.stop_reference()
    await harness.run(until=stopped + length)
    harness.resume_reference(phase)
    check.returned = harness.time + phase
    await harness.run(until=check.returned + 15e-6, stop=lambda h: check.relocked is not None)
    harness.on_edge.remove(check)

    where = f"{length * 1e9:.0f} ns outage, return at +{phase * 1e9:.2f} ns"
    assert not check.problems, f"{where}: {check.problems[0]}"
    assert check.detected is not None, f"{where}: lor never rose"
    assert check.released is not None, f"{where}: lor never fell after the reference returned"
    assert check.settled, f"{where}: the sequencer did not restart at SETTLE"
    assert check.relocked is not None, f"{where}: no relock within 15 us of the return"
    assert await monitor_count(harness) == before, (
        f"{where}: the monitor count changed from {before} before the new window ended")
    assert harness.first("mon_flag", 1) == flags, f"{where}: mon_flag rose"
    status = await harness.read(STATUS)
    assert status & LOR, f"{where}: status lor bit is low (0x{status:02X})"
    assert not status & MON_FLAG, f"{where}: status mon_flag bit is set"
    await harness.write(STATUS, LOR)
    assert not await harness.read(STATUS) & LOR, f"{where}: writing 1 did not clear status lor"
    dut._log.info("%s: lor %.1f ns after the stop, released %.1f ns after the return, "
                  "relocked %.3f us after it", where, (check.detected - stopped) * 1e9,
                  (check.released - check.returned) * 1e9,
                  (check.relocked - check.returned) * 1e6)


async def locked_with_a_window(dut):
    harness, watch, released = await start(dut, blocks("tt"), 32)
    assert await lock(harness, released), "no lock before the outage"
    await cycles_after(harness, watch, WINDOW + 8)
    return harness, watch


async def outage_sweep(dut, length):
    harness, watch = await locked_with_a_window(dut)
    for quarter in range(4):
        # a window is under way when the reference stops
        await cycles_after(harness, watch, 300)
        await outage(dut, harness, watch, length, (quarter + 0.37) * PERIOD / 4)


@case
async def reference_loss_100ns(dut):
    await outage_sweep(dut, 100e-9)


@case
async def reference_loss_1us(dut):
    await outage_sweep(dut, 1e-6)


@case
async def reference_loss_at_window_end(dut):
    harness, watch = await locked_with_a_window(dut)
    await outage(dut, harness, watch, 100e-9, 0.37 * PERIOD, window=True)
    await cycles_after(harness, watch, WINDOW + 8)
    count = await monitor_count(harness)
    assert abs(count - WINDOW) < 3, f"the first window after the relock counted {count}"
    assert harness.first("mon_flag", 1) is None, "mon_flag rose after the relock"


# restart and refused writes (finding 12)

@case
async def restart_mid_window(dut):
    harness, watch = await locked_with_a_window(dut)
    before = await monitor_count(harness)
    await cycles_after(harness, watch, WINDOW + 500)
    written = harness.time
    await harness.write(P, 9)
    await harness.run(cycles=4)
    assert harness.outputs["lock"] == 0, "lock stayed high after the restart"
    assert harness.first("seq_state", SETTLE, after=written) is not None, (
        "an accepted write of P did not restart the sequencer")
    assert harness.outputs["p"] == 9, f"p pin is {harness.outputs['p']} after writing 9"
    assert await monitor_count(harness) == before, "the aborted window's count was reported"

    assert await lock(harness, written, 15e-6), "no relock at N = 29"
    assert await monitor_count(harness) == before, (
        "the monitor count changed between the restart and the new LOCKED")
    await cycles_after(harness, watch, WINDOW - 4)
    assert await monitor_count(harness) == before, "a window ended early after the new LOCKED"
    await cycles_after(harness, watch, 2 * WINDOW + 8)
    count = await monitor_count(harness)
    assert abs(count - WINDOW) < 3, f"a window after the restart counted {count}"
    assert harness.first("mon_flag", 1) is None, "mon_flag rose after the restart"
    assert not await harness.read(STATUS) & MON_FLAG, "status mon_flag bit is set"


@case
async def refused_writes(dut):
    harness, watch, released = await start(dut, blocks("tt"), 32)
    assert await lock(harness, released), "no lock before the writes"
    never = Never(lock=0)
    harness.on_edge.append(never)
    writes = ((P, 5, "p", 10), (P, 11, "p", 10), (S, 3, "s", 2), (S, 0x06, "s", 2))
    for address, value, pin, kept in writes:
        name = f"write of 0x{value:02X} to {'P' if address == P else 'S'}"
        await harness.write(address, value)
        await harness.run(cycles=64)
        assert harness.outputs[pin] == kept, f"{name}: {pin} pin is {harness.outputs[pin]}"
        assert await harness.read(address) == kept, f"{name}: the register changed"
        assert await harness.read(STATUS) & WRITE_ERROR, f"{name}: write error bit is low"
        assert harness.outputs["seq_state"] == LOCKED and len(watch.locked) == 1, (
            f"{name}: the sequencer restarted")
        await harness.write(STATUS, WRITE_ERROR)
        assert not await harness.read(STATUS) & WRITE_ERROR, f"{name}: write error not cleared"
    assert not never.problems, f"lock fell: {never.problems[0]}"


@case
async def refused_whole_setting(dut):
    harness, watch, released = await start(dut, blocks("tt"), 30)
    assert (harness.outputs["p"], harness.outputs["s"]) == (10, 0), "N = 30 is not P = 10, S = 0"
    assert await lock(harness, released), "no lock at N = 30 before the write"
    await cycles_after(harness, watch, 16)
    never = Never(lock=0)
    harness.on_edge.append(never)

    # P = 6 with S = 0 would give N = 18
    await harness.write(P, 6)
    await harness.run(cycles=64)
    assert (harness.outputs["p"], harness.outputs["s"]) == (10, 0), (
        f"pins P = {harness.outputs['p']}, S = {harness.outputs['s']} after the write of P = 6")
    assert await harness.read(P) == 10, "the P register changed"
    assert await harness.read(STATUS) & WRITE_ERROR, "write error bit is low"
    assert harness.outputs["seq_state"] == LOCKED and len(watch.locked) == 1, (
        "the refused write restarted the sequencer")
    assert not never.problems, f"lock fell: {never.problems[0]}"


async def locked_and_qualified(dut):
    harness, watch = await locked_with_a_window(dut)
    assert len(watch.locked) == 1, f"{len(watch.locked)} entries to LOCKED before the reads"
    return harness, watch


@case
async def count_reads_across_window_end(dut):
    harness, watch = await locked_and_qualified(dut)
    last = dut.frequency_monitor.last_count

    # A jump of 30% from the next window's start makes that window's count differ from the last
    # one in its high byte, so a read torn across its end cannot go unseen.
    await cycles_after(harness, watch, 2 * WINDOW + 4)
    harness.inject(0.3)
    end = watch.locked[-1][1] + 3 * WINDOW
    await harness.run(cycles=end - 2 - watch.edges)
    await harness.write(CONTROL, MONITOR_ENABLE | CAPTURE)
    before = int(last.value)
    low = await harness.read(COUNT_LOW)
    await harness.run(cycles=1)
    after = int(last.value)
    high = await harness.read(COUNT_HIGH)
    assert before >> 8 != after >> 8, (
        f"the two reads do not straddle a window end with a new high byte ({before}, {after})")
    count = high << 8 | low
    assert count == before, (
        f"reads across the window's end give {count} (0x{count:03X}), the window counted {before}")
    assert await monitor_count(harness) == after, "a fresh capture misses the new window's count"
    dut._log.info("window counts %d and %d, read %d across the end", before, after, count)


@case
async def count_read_in_lock(dut):
    harness, watch = await locked_and_qualified(dut)
    never = Never(lock=0, lol=1)
    harness.on_edge.append(never)
    await cycles_after(harness, watch, 2 * WINDOW - 100)
    read = harness.time
    count = await monitor_count(harness)
    assert abs(count - WINDOW) < 3, f"the count read in lock is {count}"
    assert await harness.read(CONTROL) == MONITOR_ENABLE, "control.capture does not read 0"
    await cycles_after(harness, watch, 3 * WINDOW + 8)
    later = await monitor_count(harness)
    assert abs(later - WINDOW) < 3, f"the window after the read counted {later}"
    assert not never.problems, f"after the capture: {never.problems[0]}"
    assert harness.first("seq_state", SETTLE, after=read) is None and len(watch.locked) == 1, (
        "the capture restarted the sequencer")
    assert harness.first("mon_flag", 1) is None, "mon_flag rose"
    assert not await harness.read(STATUS) & (LOL | MON_FLAG), "status lol or mon_flag is set"


@case
async def register_resets(dut):
    harness = ClosedLoop(dut, blocks("tt"), 32, vctrl=0.35)
    await harness.reset()
    expected = {CONTROL: MONITOR_ENABLE, P: 10, S: 2, STATUS: 0, COUNT_LOW: 0, COUNT_HIGH: 0,
                SEQUENCER: SETTLE}
    for address, value in expected.items():
        found = await harness.read(address)
        assert found == value, f"register 0x{address:02X} reads 0x{found:02X} after reset"
    await harness.write(CONTROL, MONITOR_ENABLE | CAPTURE | START)
    assert await harness.read(CONTROL) == MONITOR_ENABLE, "control.start or capture does not read 0"


@case
async def pump_table_registers(dut):
    harness = ClosedLoop(dut, blocks("tt"), 32, vctrl=0.35)
    await harness.reset()
    codes = pump_table.codes()
    for index in range(8):
        value = await harness.read(TABLE + index)
        expected = codes[2 * index] | codes[2 * index + 1] << 4
        assert value == expected, (
            f"pump table register 0x{TABLE + index:02X} reads 0x{value:02X}, "
            f"model/pump_table.csv gives 0x{expected:02X}")


@case
async def forced_band_and_new_model(dut):
    measured = blocks("tt")
    harness = ClosedLoop(dut, measured, 32, vctrl=0.35, record=True)
    watch = Watch()
    harness.on_edge.append(watch)
    await harness.reset()
    await harness.write(BAND, 3)
    restarted = harness.time
    await harness.write(CONTROL, MONITOR_ENABLE | FORCE_BAND | START)
    await harness.run(until=restarted + 2e-6, stop=lambda h: h.outputs["seq_state"] == ACQUIRE)
    assert harness.outputs["seq_state"] == ACQUIRE, "a forced band did not reach ACQUIRE"
    assert harness.outputs["band"] == 3, f"ACQUIRE on band {harness.outputs['band']}, not 3"
    assert not watch.searched, f"the search ran with a forced band: {watch.searched}"
    entered = harness.first("seq_state", ACQUIRE, after=restarted)

    # a fresh model at the lock voltage, its divider due with the next reference edge
    vctrl = float(np.interp(8e9, measured.curves[3], measured.voltages))
    counted = 32 - 8e9 * (PERIOD - measured.divider_delay)
    loop = Loop(measured, 32, 3, measured.table[3], vctrl, cycles=counted, first_reference=PERIOD)
    swapped = harness.time
    harness.replace_model(loop)
    assert harness.time == 0.0, f"the harness reads {harness.time} s on the new model"
    moved = harness.first("seq_state", ACQUIRE, after=-1.0)
    assert moved is not None and abs(moved - (entered - swapped)) < 2e-15, (
        f"ACQUIRE entry at {moved} s on the new time base, expected {entered - swapped} s")
    assert await lock(harness, 0.0, 2e-6), "no lock on the new model within 2 us"
    await harness.run(cycles=200)
    references, errors = harness.phase_errors()
    assert references[0] == PERIOD, f"the first recorded reference edge is at {references[0]} s"
    assert np.all(np.abs(errors[-20:]) < 5e-12), (
        f"phase error {1e12 * np.max(np.abs(errors[-20:])):.2f} ps after lock")


# fractional mode

TARGET_FRACTION = (1 << 23) + (1 << 15)     # N = 31 + 0.5 + 2^-9
SEQUENCE_CYCLES = 100000


async def write_fraction(bus, fraction):
    for index in range(3):
        await bus.write(FRACTION + index, fraction >> 8 * index & 0xFF)


def compare(dut, record, word, step, dither, start, label):
    """The launched N from the last capture after start against the model; the counts compared."""
    taken = [edge for edge in modulation.captures(record.acknowledges) if edge >= start]
    assert taken, f"{label}: no word was captured after fb edge {start}"
    capture = taken[-1]
    delay = modulation.match(record.launched, word, step, dither, record.searches, capture)
    if delay is None:
        shortest = modulation.DELAYS[0]
        expected, _ = modulation.replay(word, step, dither, record.searches, capture, shortest,
                                        len(record.launched) - capture - shortest)
        where = modulation.first_difference(record.launched, expected, capture + shortest)
        raise AssertionError(
            f"{label}: the launched N differ from model/mash.py at every delay after the capture "
            f"at fb edge {capture} (first at edge {where[0]} with delay {shortest}: {where[1]} "
            f"against {where[2]})")
    first = capture + delay
    launched = np.asarray(record.launched[first:])
    _, sequence = modulation.replay(word, step, dither, record.searches, capture, delay,
                                    launched.size)
    dut._log.info("%s: capture at fb edge %d, first count %d edges later, %d counts agree",
                  label, capture, delay, launched.size)
    return launched, sequence


@case
async def modulator_sequence(dut):
    clocks = FreeClocks(dut)
    await clocks.reset()
    await clocks.write(S, 1)
    await write_fraction(clocks, TARGET_FRACTION)
    await clocks.write(MODE, FRACTIONAL | DITHER)
    start = len(clocks.launched)
    await clocks.run(SEQUENCE_CYCLES + 64)

    # The spectrum is judged ahead of the exact match, so that a slip in the modulator
    # shows in both figures.
    word = mash.setting_word(10, 1, TARGET_FRACTION)
    taken = [edge for edge in modulation.captures(clocks.acknowledges) if edge >= start]
    assert taken, "no word was captured after the writes"
    launched = np.asarray(clocks.launched[taken[-1] + 4:])
    assert launched.size >= SEQUENCE_CYCLES, f"only {launched.size} counts after the capture"
    error = mash.phase_error(launched, mash.words(word, launched.size))
    slope, level = mash.slope(error), mash.level(error)
    dut._log.info("N = 31.5 + 2^-9: N[k] %d to %d, phase error %.1f dB/decade, %+.2f dB against "
                  "the third-order level", launched.min(), launched.max(), slope, level)
    assert mash.third_order(slope), (
        f"the phase error rises at {slope:.1f} dB/decade, not within "
        f"{mash.SLOPE_TOLERANCE} of {mash.THIRD_ORDER_SLOPE}")
    assert abs(level) <= mash.LEVEL_TOLERANCE, (
        f"the phase error lies {level:+.1f} dB from the third-order level")

    compared, _ = compare(dut, clocks, word, None, True, start, "N = 31.5 + 2^-9")
    assert compared.size >= SEQUENCE_CYCLES, f"only {compared.size} counts compared"


# fb cycles at N = 20 waiting for N[k] = 17. N[k] = 16 comes about once in 10^5 counts near the
# bottom of the deepest spread, too seldom for this run, and tb/frac_sequence.py takes it from the
# modulator's own RTL on a word of that triangle.
FULL_RANGE_CAP = 4 * mash.PERIOD


@case
async def modulator_full_range(dut):
    clocks = FreeClocks(dut)
    await clocks.reset()

    # N = 20 with the deepest spread, N[k] down to 17 and P = 5
    await clocks.write(P, 6)
    await clocks.write(DEPTH, mash.DEPTH_MAX)
    await clocks.write(MODE, SPREAD | DITHER)
    start = len(clocks.launched)
    while 17 not in clocks.launched[start:] and len(clocks.launched) - start < FULL_RANGE_CAP:
        await clocks.run(mash.PERIOD // 4)
    word = mash.setting_word(6, 2, 0)
    step = mash.spread_step(word, mash.DEPTH_MAX)
    low, expected = compare(dut, clocks, word, step, True, start, "N = 20, full spread")
    assert (expected >> 24).max() == 19 and expected.max() < word, (
        "the spread did not borrow into the integer part at N = 20")

    # N = 32 with the deepest spread, N[k] up to 35 and P = 11
    await clocks.write(P, 10)
    start = len(clocks.launched)
    await clocks.run(mash.PERIOD // 2)
    word = mash.setting_word(10, 2, 0)
    step = mash.spread_step(word, mash.DEPTH_MAX)
    high, expected = compare(dut, clocks, word, step, True, start, "N = 32, full spread")
    assert expected.max() < word and (expected >> 24).max() == 31, (
        "the spread wrapped up at N = 32 instead of borrowing")

    seen = np.concatenate([low, high])
    p, _ = mash.split(seen)
    dut._log.info("full spread: N[k] %d to %d at N = 20 (17 after %d counts), %d to %d at N = 32, "
                  "P %d to %d", low.min(), low.max(), int(np.argmax(low == 17)), high.min(),
                  high.max(), p.min(), p.max())
    assert seen.min() in (16, 17) and seen.max() == mash.N_RANGE[1], (
        f"N[k] ran {seen.min()} to {seen.max()}, not 17 or lower to {mash.N_RANGE[1]}")
    assert (p.min(), p.max()) == (5, 11), f"P ran {p.min()} to {p.max()}"


# fractional mode in the closed loop

class Launches:
    """The harness's record of launched N and probes, as modulation.match() reads it."""

    def __init__(self, harness):
        self.launched = harness.launched
        self.acknowledges = harness.probes["acknowledge"]
        self.searches = harness.probes["search"]


def probes(dut):
    return {"acknowledge": dut.modulation.acknowledge, "search": dut.modulation.search_seen}


async def set_mode(harness, fraction=0, mode=FRACTIONAL | DITHER, depth=None):
    await write_fraction(harness, fraction)
    if depth is not None:
        await harness.write(DEPTH, depth)
    await harness.write(MODE, mode)


async def start_modulated(dut, measured, n, fraction=0, mode=FRACTIONAL | DITHER, depth=None,
                          record=False):
    harness = ClosedLoop(dut, measured, n, vctrl=0.0, record=record, launch=True,
                         probes=probes(dut))
    watch = Watch()
    harness.on_edge.append(watch)
    await harness.reset()
    p, s = divmod(n, 3)
    if s != 2:
        await harness.write(S, s)
    if p != 10:
        await harness.write(P, p)
    await set_mode(harness, fraction, mode, depth)
    return harness, watch, harness.time


def word_of(n, fraction, mode, depth=DEPTH_RESET):
    p, s = divmod(n, 3)
    word = mash.setting_word(p, s, fraction, fractional=bool(mode & FRACTIONAL))
    step = mash.spread_step(word, depth) if mode & SPREAD else None
    return word, step, bool(mode & DITHER)


async def locked_modulated(dut, n, fraction=0, mode=FRACTIONAL | DITHER, depth=None, label=""):
    harness, watch, written = await start_modulated(dut, blocks("tt"), n, fraction, mode, depth)
    assert await lock(harness, written), (
        f"{label}: no lock within {LOCK_LIMIT * 1e6:.0f} us of the writes (state "
        f"{harness.outputs['seq_state']}, bands tried {watch.tried})")
    dut._log.info("%s: locked %.3f us after the writes on band %d", label,
                  (harness.time - written) * 1e6, harness.outputs["band"])
    return harness, watch


def check_counts(dut, harness, n, fraction, mode, depth, start, label):
    word, step, dither = word_of(n, fraction, mode, depth)
    return compare(dut, Launches(harness), word, step, dither, start, label)


async def restarted_and_relocked(harness, watch, written, label):
    await harness.run(cycles=4)
    assert harness.first("seq_state", SETTLE, after=written) is not None, (
        f"{label}: the write did not restart the sequencer")
    assert await lock(harness, written, 15e-6), (
        f"{label}: no relock within 15 us (state {harness.outputs['seq_state']})")
    await cycles_after(harness, watch, 8)


@case
async def fraction_written_in_lock(dut):
    harness, watch = await locked_modulated(dut, 31, mode=DITHER, label="N = 31")
    assert (harness.outputs["p"], harness.outputs["s"]) == (10, 1)

    # F, then the fractional bit, each a restart
    start = len(harness.launched)
    written = harness.time
    await set_mode(harness, TARGET_FRACTION, FRACTIONAL | DITHER)
    await restarted_and_relocked(harness, watch, written, "N = 31.5 + 2^-9")
    await cycles_after(harness, watch, 1500)
    launched, sequence = check_counts(dut, harness, 31, TARGET_FRACTION, FRACTIONAL | DITHER,
                                      DEPTH_RESET, start, "N = 31.5 + 2^-9 after the writes")
    assert launched.min() < 31 and launched.max() > 32, (
        f"N[k] ran only {launched.min()} to {launched.max()}")

    # the same mode again restarts nothing
    entries = len(watch.locked)
    again = harness.time
    await harness.write(MODE, FRACTIONAL | DITHER)
    await harness.run(cycles=64)
    assert harness.first("seq_state", SETTLE, after=again) is None and len(watch.locked) == entries, (
        "rewriting the mode register with its own value restarted the sequencer")
    assert harness.outputs["lock"] == 1 and harness.first("lol", 1) is None, "lock was lost"


@case
async def integer_fractional_integer(dut):
    harness, watch = await locked_modulated(dut, 26, mode=DITHER, label="N = 26")
    for value in harness.launched[-200:]:
        assert value == 26, f"integer mode launched N = {value}"

    # fractional
    fraction = 0x555555
    start = len(harness.launched)
    written = harness.time
    await set_mode(harness, fraction, FRACTIONAL | DITHER)
    await restarted_and_relocked(harness, watch, written, "N = 26 + 1/3")
    await cycles_after(harness, watch, 600)
    launched, _ = check_counts(dut, harness, 26, fraction, FRACTIONAL | DITHER, DEPTH_RESET, start,
                               "N = 26 + 1/3")
    assert launched.max() > 26, "the fraction never raised N[k]"

    # integer again: p and s are the registers' own
    written = harness.time
    await harness.write(MODE, DITHER)
    await restarted_and_relocked(harness, watch, written, "back to N = 26")
    await cycles_after(harness, watch, 200)
    assert harness.launched[-400:] == [26] * 400, "integer mode did not return N = 26 on every count"
    assert (harness.outputs["p"], harness.outputs["s"]) == (8, 2), (
        f"pins P = {harness.outputs['p']}, S = {harness.outputs['s']} in integer mode")
    assert (await harness.read(P), await harness.read(S)) == (8, 2)
    assert await harness.read(MODE) == DITHER


@case
async def spread_switched_in_lock(dut):
    harness, watch = await locked_modulated(dut, 31, TARGET_FRACTION, label="N = 31.5 + 2^-9")

    # spread on: a restart, the search at half depth, the triangle's offset in N[k]
    mode = FRACTIONAL | SPREAD | DITHER
    start = len(harness.launched)
    written = harness.time
    await harness.write(MODE, mode)
    await restarted_and_relocked(harness, watch, written, "spread on")
    await cycles_after(harness, watch, 1500)
    launched, sequence = check_counts(dut, harness, 31, TARGET_FRACTION, mode, DEPTH_RESET, start,
                                      "spread on")
    word = mash.setting_word(10, 1, TARGET_FRACTION)
    offset = word / mash.M - launched.mean()
    dut._log.info("spread on: N[k] averages %.5f below the word, the model's words %.5f", offset,
                  word / mash.M - sequence.mean() / mash.M)
    assert abs(launched.mean() - sequence.mean() / mash.M) < 5 / launched.size + 1e-9
    assert offset > 0.5 * 2049 * mash.spread_step(word, DEPTH_RESET) / mash.M, (
        f"N[k] averages only {offset:.5f} below the word with spread on")

    # A depth write reaches the loop through the handshake alone and clears nothing. Where the
    # triangle takes the new step is checked on free clocks in depth_written_in_lock.
    entries = len(watch.locked)
    never = Never(lock=0)
    cleared = Cleared(dut)
    harness.on_edge += [never, cleared]
    acknowledges = len(harness.probes["acknowledge"])
    written = harness.time
    await harness.write(DEPTH, 100)
    await harness.run(cycles=1000)
    harness.on_edge.remove(never)
    harness.on_edge.remove(cleared)
    assert harness.first("seq_state", SETTLE, after=written) is None and len(watch.locked) == entries, (
        "a depth write restarted the sequencer")
    assert not never.problems, f"lock fell after the depth write: {never.problems[0]}"
    assert len(modulation.captures(harness.probes["acknowledge"][acknowledges - 1:])) == 1, (
        "the depth write did not send exactly one bundle")
    assert not cleared.edges, f"the depth write cleared the modulator at {cleared.edges[0]}"

    # spread off: a restart and no offset
    start = len(harness.launched)
    written = harness.time
    await harness.write(MODE, FRACTIONAL | DITHER)
    await restarted_and_relocked(harness, watch, written, "spread off")
    await cycles_after(harness, watch, 1000)
    launched, sequence = check_counts(dut, harness, 31, TARGET_FRACTION, FRACTIONAL | DITHER,
                                      DEPTH_RESET, start, "spread off")
    assert np.all(sequence == word)
    assert abs(launched.mean() - word / mash.M) < 5 / launched.size


class Cleared:
    """Reference edges at which the fb domain holds the modulator clear for a new bundle."""

    def __init__(self, dut):
        self.restarting = dut.modulation.restarting._handle
        self.edges = []

    def __call__(self, harness, kind, now):
        if kind == "ref" and self.restarting.get_signal_val_binstr() == "1":
            self.edges.append(now)


async def full_range_at(dut, n, fraction, label):
    mode = FRACTIONAL | SPREAD | DITHER
    harness, watch = await locked_modulated(dut, n, fraction, mode, mash.DEPTH_MAX, label)
    await cycles_after(harness, watch, 2000)
    assert len(watch.locked) == 1 and harness.first("lol", 1) is None, f"{label}: lock was lost"
    launched, sequence = check_counts(dut, harness, n, fraction, mode, mash.DEPTH_MAX, 0, label)
    after = np.asarray(harness.launched[-2000:])
    dut._log.info("%s: N[k] %d to %d in lock", label, after.min(), after.max())
    return after


@case
async def full_range_near_20_and_32(dut):
    low = await full_range_at(dut, 20, 0x000100, "N = 20 + 2^-16, full spread")
    await pause()
    high = await full_range_at(dut, 31, 0xFFFFFF, "N = 32 - 2^-24, full spread")
    p, _ = mash.split(np.concatenate([low, high]))
    assert low.min() <= 17 and high.max() == 35, (
        f"N[k] ran {low.min()} to {low.max()} and {high.min()} to {high.max()}")
    assert (p.min(), p.max()) == (5, 11), f"P ran {p.min()} to {p.max()} in lock"


async def integer_channel_spread(dut, n):
    label = f"N = {n}, spread on"
    harness, watch = await locked_modulated(dut, n, 0, SPREAD | DITHER, label=label)
    await cycles_after(harness, watch, 2000)
    assert len(watch.locked) == 1 and harness.first("lol", 1) is None, f"{label}: lock was lost"
    launched, sequence = check_counts(dut, harness, n, 0, SPREAD | DITHER, DEPTH_RESET, 0, label)
    assert sequence.max() < n * mash.M and (sequence >> 24).min() == n - 1, (
        f"{label}: the words do not borrow into the integer part")
    mean, expected = launched.mean(), sequence.mean() / mash.M
    dut._log.info("%s: N[k] %d to %d, mean %.5f, the words' %.5f", label, launched.min(),
                  launched.max(), mean, expected)
    assert abs(mean - expected) < 5 / launched.size, (
        f"{label}: N[k] averages {mean:.5f}, the words {expected:.5f}")
    assert n * (1 - DEPTH_RESET * 2 ** -15) < mean < n, (
        f"{label}: N[k] averages {mean:.5f}, not inside the down-spread under {n}")
    assert launched.min() >= n - 4 and launched.max() <= n + 3, (
        f"{label}: N[k] ran {launched.min()} to {launched.max()}")


@case
async def spread_on_integer_channels(dut):
    await integer_channel_spread(dut, 20)
    await pause()
    await integer_channel_spread(dut, 32)


@case
async def reference_loss_while_modulating(dut):
    mode = FRACTIONAL | SPREAD | DITHER
    harness, watch = await locked_modulated(dut, 31, TARGET_FRACTION, mode, label="N = 31.5 + 2^-9")
    await cycles_after(harness, watch, WINDOW + 8)
    await outage(dut, harness, watch, 1e-6, 0.37 * PERIOD)
    await cycles_after(harness, watch, 300)
    check_counts(dut, harness, 31, TARGET_FRACTION, mode, DEPTH_RESET, 0,
                 "through the loss of reference")


async def refused(harness, watch, address, value, label):
    pins = (harness.outputs["p"], harness.outputs["s"])
    registers = [await harness.read(register) for register in (P, S, FRACTION, FRACTION + 1,
                                                               FRACTION + 2, MODE, DEPTH)]
    acknowledges = harness.probes["acknowledge"]
    level = acknowledges[-1]
    entries = len(watch.locked)
    written = harness.time
    await harness.write(address, value)
    await harness.run(cycles=64)
    after = [await harness.read(register) for register in (P, S, FRACTION, FRACTION + 1,
                                                           FRACTION + 2, MODE, DEPTH)]
    assert after == registers, f"{label}: registers {registers} became {after}"
    assert await harness.read(STATUS) & WRITE_ERROR, f"{label}: the write error bit is low"
    assert harness.first("seq_state", SETTLE, after=written) is None and len(watch.locked) == entries, (
        f"{label}: the sequencer restarted")
    assert acknowledges[-1] == level and all(value == level for value in acknowledges[-64:]), (
        f"{label}: a new word was sent to the fb domain")
    if harness.outputs["seq_state"] == LOCKED:
        assert harness.outputs["lock"] == 1, f"{label}: lock fell"
    await harness.write(STATUS, WRITE_ERROR)
    assert not await harness.read(STATUS) & WRITE_ERROR, f"{label}: the write error stayed"
    return pins


@case
async def refused_fractional_settings(dut):
    harness, watch = await locked_modulated(dut, 32, 0, label="N = 32 in fractional mode")
    await cycles_after(harness, watch, 16)
    assert harness.launched[-100:] == [32] * 100, "N = 32 with F = 0 did not launch 32 every count"
    for address, value, label in ((FRACTION, 0x01, "F = 2^-24 at N = 32"),
                                  (FRACTION + 2, 0x80, "F = 0.5 at N = 32"),
                                  (DEPTH, 164, "depth 164"), (DEPTH, 0xFF, "depth 255")):
        await refused(harness, watch, address, value, label)
        assert harness.launched[-60:] == [32] * 60, f"{label}: N[k] moved off 32"

    # N = 21.5, then P = 6 would leave 18.5
    written = harness.time
    await harness.write(P, 7)
    await harness.write(S, 0)
    await write_fraction(harness, 0x800000)
    await restarted_and_relocked(harness, watch, written, "N = 21.5")
    await refused(harness, watch, P, 6, "P = 6 at N = 21.5")
    await refused(harness, watch, S, 3, "S = 3 at N = 21.5")


# register rules, dither, depth and the modulating flag

async def free_locked(clocks, cap=4096):
    """Run free clocks until the sequencer enters LOCKED, at most cap cycles."""
    for _ in range(cap // 64):
        if int(clocks.dut.seq_state.value) == LOCKED:
            return True
        await clocks.run(64)
    return int(clocks.dut.seq_state.value) == LOCKED


@case
async def integer_n32_after_fractional(dut):
    clocks = FreeClocks(dut, {"restart": dut.bus.restart})
    await clocks.reset()
    await clocks.write(S, 1)
    await write_fraction(clocks, 0x800000)
    await clocks.write(MODE, FRACTIONAL | DITHER)
    assert not await clocks.read(STATUS) & WRITE_ERROR, "N = 31.5 was refused"

    # integer mode leaves F = 0.5 in its register, and N = 32 must still be taken
    await clocks.write(MODE, DITHER)
    await clocks.run(16)
    assert clocks.launched[-4:] == [31] * 4, f"integer N = 31 launched {clocks.launched[-4:]}"
    await clocks.write(S, 2)
    await clocks.run(8)
    status = await clocks.read(STATUS)
    assert not status & WRITE_ERROR, "S = 2 was refused in integer mode with F = 0.5 left"
    assert await clocks.read(S) == 2 and clocks.launched[-4:] == [32] * 4, (
        f"N = 32 not reached: S reads {await clocks.read(S)}, launched {clocks.launched[-4:]}")

    # the fractional bit set at 3P + S = 32 with F = 0.5 is refused whole
    written = len(clocks.launched)
    await clocks.write(MODE, FRACTIONAL | DITHER)
    await clocks.run(64)
    assert await clocks.read(STATUS) & WRITE_ERROR, "fractional mode at N = 32.5 was taken"
    assert await clocks.read(MODE) == DITHER, "the refused mode write changed the mode"
    assert clocks.launched[written:] == [32] * (len(clocks.launched) - written), (
        "N moved off 32 after the refused mode write")
    assert not any(clocks.probes["restart"][written:]), "the refused mode write restarted"
    assert int(dut.frac.value) == 0, "frac is high in integer mode"


@case
async def frac_flag_per_mode(dut):
    clocks = FreeClocks(dut)
    await clocks.reset()
    assert int(dut.frac.value) == 0, "frac is high after reset"
    await clocks.write(S, 1)
    await write_fraction(clocks, 0x800000)
    for mode, expected, label in ((DITHER, 0, "integer"), (FRACTIONAL | DITHER, 1, "fractional"),
                                  (SPREAD | DITHER, 1, "spread on an integer channel"),
                                  (FRACTIONAL | SPREAD | DITHER, 1, "fractional with spread"),
                                  (DITHER, 0, "integer again")):
        await clocks.write(MODE, mode)
        await clocks.run(2)
        assert int(dut.frac.value) == expected, f"{label}: frac is {int(dut.frac.value)}"
        assert await clocks.read(MODE) == mode, f"{label}: the mode write was not taken"


@case
async def fractional_table_follows_the_mode(dut):
    clocks = FreeClocks(dut, {"code": dut.code, "frac": dut.frac, "band": dut.band})
    await clocks.reset()
    integer, fractional = pump_table.codes(), pump_table.fractional_codes()
    for index in range(8):
        value = await clocks.read(FRACTIONAL_TABLE + index)
        expected = fractional[2 * index] | fractional[2 * index + 1] << 4
        assert value == expected, (
            f"fractional table register 0x{FRACTIONAL_TABLE + index:02X} reads 0x{value:02X}, "
            f"model/pump_table.py gives 0x{expected:02X}")

    # bands 6 and 7 to 0xA and 0x9, away from both tables' reset codes
    written = FRACTIONAL_TABLE + 3
    await clocks.write(written, 0x9A)
    assert await clocks.read(written) == 0x9A, "the fractional table entry did not read back"
    fractional[6:8] = [0xA, 0x9]
    for index in range(8):
        value = await clocks.read(TABLE + index)
        assert value == integer[2 * index] | integer[2 * index + 1] << 4, (
            f"the fractional write changed integer table register 0x{TABLE + index:02X}")
        value = await clocks.read(FRACTIONAL_TABLE + index)
        assert value == fractional[2 * index] | fractional[2 * index + 1] << 4, (
            f"fractional table register 0x{FRACTIONAL_TABLE + index:02X} reads 0x{value:02X}")

    # band 7 held through every restart
    await clocks.write(BAND, 7)
    await clocks.write(CONTROL, MONITOR_ENABLE | FORCE_BAND | START)
    await clocks.write(S, 1)
    await write_fraction(clocks, 0x800000)
    assert await free_locked(clocks), "the sequencer did not lock on the forced band"
    for mode, table, label in ((DITHER, integer, "integer"),
                               (FRACTIONAL | DITHER, fractional, "fractional"),
                               (SPREAD | DITHER, fractional, "spread on an integer channel"),
                               (DITHER, integer, "integer again")):
        start = len(clocks.launched)
        await clocks.write(MODE, mode)
        await clocks.run(4)
        assert await clocks.read(MODE) == mode, f"{label}: the mode write was not taken"
        assert int(dut.band.value) == 7, f"{label}: band {int(dut.band.value)}, not the forced 7"
        assert int(dut.code.value) == table[7], (
            f"{label}: code {int(dut.code.value)} on band 7, the table gives {table[7]}")

        # code never runs ahead of or behind frac
        for edge in range(start, len(clocks.launched)):
            frac, band = clocks.probes["frac"][edge], clocks.probes["band"][edge]
            expected = (fractional if frac else integer)[band]
            assert clocks.probes["code"][edge] == expected, (
                f"{label}: code {clocks.probes['code'][edge]} with frac {frac} on band {band} "
                f"at edge {edge - start} after the mode write, expected {expected}")


@case
async def dither_mean_offset(dut):
    word = mash.setting_word(10, 1, TARGET_FRACTION)
    offset = mean_of_n.run(pathlib.Path("dither_mean"), word)
    dut._log.info("N = 31.5 + 2^-9: mean of N[k] over %d counts less the word is %.6g LSB "
                  "(%.3g Hz at 250 MHz)", mean_of_n.CYCLES, offset * 2 ** 24, offset * REFERENCE)

    # the dither adds one LSB on each PRBS one, so the mean sits half an LSB (7.45 Hz) high
    state, ones = mash.SEED, 0
    for _ in range(mean_of_n.CYCLES):
        ones += state >> 14 & 1
        state = mash._prbs(state)
    expected = ones / (mean_of_n.CYCLES * 2 ** 24)
    assert offset == expected, (
        f"the mean of N[k] is {offset:.6g} cycles off the word, not {expected:.6g}")
    assert abs(offset * 2 ** 25 - 1) < 1e-3, f"the offset {offset * 2 ** 24:.6g} LSB is not half an LSB"


@case
async def depth_written_in_lock(dut):
    clocks = FreeClocks(dut, {"phase": dut.modulation.phase, "offset": dut.modulation.offset,
                              "restarting": dut.modulation.restarting,
                              "state": dut.seq_state, "restart": dut.bus.restart})
    await clocks.reset()
    await clocks.write(S, 1)
    await write_fraction(clocks, TARGET_FRACTION)
    await clocks.write(MODE, FRACTIONAL | SPREAD | DITHER)
    assert await free_locked(clocks), "the sequencer did not lock on free clocks"
    word = mash.setting_word(10, 1, TARGET_FRACTION)
    old, new = mash.spread_step(word, DEPTH_RESET), mash.spread_step(word, 100)

    # spread on: the triangle runs on and takes the new step at its bottom
    written = len(clocks.launched)
    await clocks.write(DEPTH, 100)
    await clocks.run(mash.PERIOD + 64)
    probes = {name: np.asarray(values[written:]) for name, values in clocks.probes.items()}
    assert not probes["restarting"].any() and not probes["restart"].any(), (
        "the depth write cleared the modulator or restarted the sequencer")
    assert np.all(probes["state"] == LOCKED), "the sequencer left LOCKED"
    steps = np.diff(probes["phase"]) % mash.PERIOD
    assert np.all(steps == 1), f"the triangle's phase jumped at edge {np.argmax(steps != 1)}"
    bottoms = np.flatnonzero(probes["phase"] == 0)
    assert bottoms.size == 1, f"{bottoms.size} bottoms in one period"
    bottom = int(bottoms[0])
    expected = mash.triangle(probes["phase"]) * np.where(np.arange(steps.size + 1) < bottom, old, new)
    wrong = np.flatnonzero(probes["offset"] != expected)
    assert wrong.size == 0, (
        f"offset {probes['offset'][wrong[0]]} at phase {probes['phase'][wrong[0]]}, expected "
        f"{expected[wrong[0]]} (step {old} to {new} at the bottom, edge {bottom})")
    dut._log.info("depth 157 to 100 in lock: step %d to %d at the bottom, %d edges after the write",
                  old, new, bottom)

    # spread off: a depth write sends nothing
    await clocks.write(MODE, FRACTIONAL | DITHER)
    await clocks.run(64)
    start = len(clocks.launched)
    await clocks.write(DEPTH, 60)
    await clocks.run(256)
    assert await clocks.read(DEPTH) == 60, "the depth write was not taken with spread off"
    assert len(set(clocks.acknowledges[start:])) == 1, "a depth write with spread off sent a bundle"
    assert not any(clocks.probes["restart"][start:]), "a depth write with spread off restarted"
    compare(dut, clocks, word, None, True, start - 64, "spread off, depth written")

