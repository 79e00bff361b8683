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

from model import pump_table
from model.blocks import check
from model.edge import Loop
from model.search import choose_band
from tb.closed_loop import ClosedLoop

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
    0x00, 0x01, 0x02, 0x03, 0x04, 0x0C, 0x0D, 0x0E, 0x0F)
LOCK, LOL, LOR, MON_FLAG, CAL_FAIL, WRITE_ERROR = (1 << bit for bit in range(6))
START, FORCE_BAND, MONITOR_ENABLE, CAPTURE = 0x01, 0x02, 0x04, 0x08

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
