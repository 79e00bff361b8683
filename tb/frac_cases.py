"""Fractional cold start with spread spectrum, the logic around the model, for the frac rows."""

import json
import os
import time

import cocotb

from tb import rows
from tb.closed_loop import STRETCH_PERIODS, ClosedLoop
from tb.frac_rows import (COLD_LENGTH, DITHER, FRACTION, FRACTION_REGISTERS, FRACTIONAL,
                          MODE_REGISTER, P, S, SPREAD, SPREAD_PERIOD, SPREAD_PERIODS,
                          STICKY_LOL, STICKY_LOR, STICKY_MON, WRITE_ERROR, CountedLoop)
from tb.rows import PERIOD


def counted_harness(dut, blocks, n=32):
    """A closed loop whose model keeps the output's running cycle count."""
    harness = ClosedLoop(dut, blocks, n=n, vctrl=0.0, launch=True)
    model = harness.loop
    harness.replace_model(CountedLoop(model.blocks, n, 0, model.blocks.table[0], 0.0,
                                      reference=model.reference, first_reference=model.period))
    return harness


async def set_fractional(harness, p=P, s=S, fraction=FRACTION, mode=FRACTIONAL | SPREAD | DITHER):
    """P and S first, so that the fraction is judged on N = 3P + S, then F and the mode.

    Returns True when every write was taken.
    """
    await harness.write(rows.P_REGISTER, p)
    await harness.write(rows.S_REGISTER, s)
    for index, address in enumerate(FRACTION_REGISTERS):
        await harness.write(address, fraction >> (8 * index) & 0xFF)
    await harness.write(MODE_REGISTER, mode)
    found = [await harness.read(rows.P_REGISTER), await harness.read(rows.S_REGISTER)]
    found += [await harness.read(address) for address in FRACTION_REGISTERS]
    found.append(await harness.read(MODE_REGISTER))
    wanted = [p, s] + [fraction >> (8 * index) & 0xFF for index in range(3)] + [mode]
    status = await harness.read(rows.STATUS)
    return found == wanted and not status & WRITE_ERROR


class PhaseLog:
    """The output's cycle count at every reference edge while on.

    modulated counts the edges at which the model ran with the DN stretch and the sampler.
    """

    def __init__(self):
        self.phases = []
        self.modulated = 0
        self.on = False

    def __call__(self, harness, kind, at):
        if self.on and kind == "ref":
            self.phases.append(harness.loop.total())
            loop = harness.loop
            if loop.stretch == STRETCH_PERIODS and loop.sampling:
                self.modulated += 1



async def spread_run(harness, log):
    """Reset, the fractional setting, a cold start and two spread periods in lock."""
    await harness.reset()
    released = harness.released
    taken = await set_fractional(harness)
    await harness.run(until=released + COLD_LENGTH, stop=lambda loop: loop.outputs["lock"] == 1)
    lock = harness.first("lock", 1, after=released)
    result = dict(released=released, lock=lock, band=harness.outputs["band"],
                  error_bit=not taken, phases=[], modulated=0, start=None, end=None, pins=None,
                  status=None, length=COLD_LENGTH)
    if lock is None:
        return result
    await harness.run(until=harness.time + 4 * PERIOD,
                      stop=lambda loop: loop.outputs["seq_state"] == rows.LOCKED)

    # sticky bits cleared, then two periods watched
    await harness.write(rows.STATUS, STICKY_LOL | STICKY_LOR | STICKY_MON | WRITE_ERROR)
    start = harness.time
    pins = {name: harness.outputs[name] for name in ("lol", "mon_flag")}
    log.on = True
    await harness.run(cycles=SPREAD_PERIODS * SPREAD_PERIOD + 1)
    log.on = False
    end = harness.time
    status = await harness.read(rows.STATUS)
    result.update(phases=log.phases, modulated=log.modulated, start=start, end=end, pins=pins,
                  status=status,
                  entered=harness.first("seq_state", rows.LOCKED, after=released))
    return result


@cocotb.test()
async def spread(dut):
    began = time.process_time()
    harness = counted_harness(dut, os.environ["GISMON_BLOCKS"])
    log = PhaseLog()
    harness.on_edge.append(log)
    result = await spread_run(harness, log)
    result.update(signals=harness.events, cpu=time.process_time() - began,
                  simulated=harness.time)
    with open(os.environ["GISMON_RESULT"], "w") as file:
        json.dump(result, file)

