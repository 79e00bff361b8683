"""The control logic closed around the edge-by-edge loop model, under cocotb and Icarus."""

import json
import math
import pathlib

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from model import measure
from model.blocks import check
from model.edge import Loop

FEMTO = 1e-15
WIDTHS = {"ref": 2e-9, "fb": 0.5e-9}       # time each clock stays high, s
PINS = {"ref": "ref_clk", "fb": "fb_clk"}
SYNCHRONISER_CYCLES = 4
APPLIED = ("band", "code", "p", "s", "hold", "clear", "frac")
WATCHED = ("lock", "lol", "lor", "mon_flag", "cal_fail", "hold", "clear", "band", "seq_state")
OUTPUTS = ("band", "code", "p", "s", "hold", "clear", "lock", "lol", "lor", "mon_flag",
           "cal_fail", "frac", "seq_state")

# detector and sampler while the modulator runs
STRETCH_PERIODS = 3
DUTY = 0.5


class HarnessError(RuntimeError):
    pass


def femtoseconds(time):
    return int(round(time / FEMTO))


class Clocks:
    """Pending falling edges of both clocks, merged with the rising edges from the model.

    Times are whole femtoseconds of simulator time.
    """

    def __init__(self, widths=WIDTHS):
        self.widths = {clock: femtoseconds(width) for clock, width in widths.items()}
        self.falls = {}

    def rise(self, clock, time):
        """Note a rising edge of clock at time and schedule its fall."""
        pending = self.falls.get(clock)
        if pending is not None and pending >= time:
            raise HarnessError(f"{clock} rises again at {time} fs before its fall at {pending} fs")
        self.falls[clock] = time + self.widths[clock]

    def falls_until(self, time):
        """The pending falls at or before time, as (time, clocks) groups in order, taken off."""
        due = sorted((fall, clock) for clock, fall in self.falls.items() if fall <= time)
        groups = []
        for fall, clock in due:
            del self.falls[clock]
            if groups and groups[-1][0] == fall:
                groups[-1][1].append(clock)
            else:
                groups.append((fall, [clock]))
        return groups


def fall_bound(limit, fall, offset, now):
    """Model time at which a run stops for fb's fall (fs of simulator time), never behind now."""
    if fall is None:
        return limit
    return min(limit, max(fall * FEMTO - offset, now))


def follow_frac(loop, frac):
    """DN stretch and sampler on while the logic's frac output is high, both off while low."""
    if isinstance(frac, bool) or frac not in (0, 1):
        raise HarnessError(f"frac reads {frac!r}, not 0 or 1")
    loop.set_stretch(STRETCH_PERIODS if frac else 0)
    loop.set_sampling(bool(frac))


def _level(handle):
    text = handle.get_signal_val_binstr()
    try:
        return int(text, 2)
    except ValueError:
        return None


class ClosedLoop:
    def __init__(self, dut, blocks, n, vctrl=0.0, zero=None, phase=0.0, reference=250e6,
                 record=False, launch=False, probes=None):
        if isinstance(blocks, (str, pathlib.Path)):
            blocks = json.loads(pathlib.Path(blocks).read_text())
        blocks = check(blocks)
        if not (isinstance(phase, (int, float)) and 0 <= phase < 1):
            raise HarnessError(f"divider start phase {phase!r} must lie in 0 to 1")
        self.dut = dut
        self.period = 1 / reference
        self.loop = Loop(blocks, n, 0, blocks.table[0], vctrl, zero=zero, cycles=phase * n,
                         reference=reference, first_reference=self.period, duty=DUTY)
        self.record = record

        # With launch, each count takes the p and s present at its reload, as the logic
        # launches them on fb's falling edge, and each fall notes the N and the probes.
        self.launch = launch
        self.launched = []
        self.probes = {name: [] for name in (probes or {})}
        self._probes = {name: handle._handle for name, handle in (probes or {}).items()}
        self.outputs = dict.fromkeys(OUTPUTS)
        self.events = []
        self.on_edge = []
        self.released = None                # model time of the last reset release

        self._now = get_sim_time("fs")
        self._offset = self._now * FEMTO    # simulator time less model time, s
        self._read_only = False
        self._clocks = Clocks()
        self._applied = dict.fromkeys(APPLIED)
        self._references = []
        self._feedback = []
        self._pins = {name: getattr(dut, name)._handle for name in OUTPUTS}
        self._clock_pins = {clock: getattr(dut, pin) for clock, pin in PINS.items()}

        # inputs idle, reset asserted until reset() releases it
        for name, value in (("ref_clk", 0), ("fb_clk", 0), ("rst_n", 0), ("reg_addr", 0),
                            ("reg_wdata", 0), ("reg_we", 0)):
            getattr(dut, name).setimmediatevalue(value)

    # time and events

    @property
    def time(self):
        return self.loop.time

    def first(self, name, value, after=0.0):
        for time, event, level in self.events:
            if event == name and level == value and time > after:
                return time
        return None

    def phase_errors(self):
        if not self.record:
            raise HarnessError("edges are kept only with record=True")
        return measure.phase_errors(self._references, self._feedback)

    # model controls

    def stop_reference(self):
        self.loop.set_reference(False)

    def resume_reference(self, phase):
        self.loop.set_reference(True, phase)

    def inject(self, fraction):
        self.loop.set_open(True)
        self.loop.set_error(fraction)

    def remove_injection(self):
        self.loop.set_error(0.0)
        self.loop.set_open(False)

    def replace_model(self, loop):
        """Go on with loop from its own time base.

        Events already seen are moved onto the new time base, and the record
        of edges for phase_errors() starts afresh.
        """
        if not isinstance(loop, Loop):
            raise HarnessError(f"{loop!r} is not a model.edge.Loop")
        offset = self._now * FEMTO - loop.time
        shift = self._offset - offset
        self.events = [(time + shift, name, value) for time, name, value in self.events]
        self._references, self._feedback = [], []
        self._offset = offset
        self.loop = loop
        self._applied = dict.fromkeys(APPLIED)
        self._apply()

    # simulator steps

    async def _at(self, time):
        """Move the simulator to time (fs), or on by 1 fs if it is already there and read-only."""
        if time > self._now:
            await Timer(time - self._now, units="fs")
            self._now = time
        elif self._read_only:
            # A transition in the time step just read is driven 1 fs later,
            # since nothing may be written in the read-only phase.
            await Timer(1, units="fs")
            self._now += 1
        self._read_only = False

    async def _writable(self):
        if self._read_only:
            await Timer(1, units="fs")
            self._now += 1
            self._read_only = False

    def _read(self):
        levels = {name: _level(handle) for name, handle in self._pins.items()}
        time = self.loop.time
        for name in WATCHED:
            if levels[name] != self.outputs[name]:
                self.events.append((time, name, levels[name]))
        self.outputs = levels

    def _apply(self):
        levels = self.outputs
        applied = self._applied
        loop = self.loop
        if levels["band"] is not None and levels["band"] != applied["band"]:
            loop.set_band(levels["band"])
        if levels["code"] is not None and levels["code"] != applied["code"]:
            loop.set_code(levels["code"])
        p, s = levels["p"], levels["s"]
        if p is not None and s is not None and (p, s) != (applied["p"], applied["s"]):
            if self.launch:
                loop.set_next_n(3 * p + s)
            else:
                loop.set_n(3 * p + s)
        if levels["hold"] is not None and levels["hold"] != applied["hold"]:
            loop.set_hold(levels["hold"])
        if levels["clear"] is not None and levels["clear"] != applied["clear"]:
            loop.set_detector_reset(levels["clear"])
        if levels["frac"] is not None and levels["frac"] != applied["frac"]:
            follow_frac(loop, levels["frac"])
        self._applied = {name: levels[name] for name in APPLIED}

    async def _fall(self, time, clocks):
        await self._at(time)
        for clock in clocks:
            self._clock_pins[clock].setimmediatevalue(0)
        if self.launch and "fb" in clocks:
            await ReadOnly()
            self._read_only = True
            self._read()
            p, s = self.outputs["p"], self.outputs["s"]
            self.launched.append(None if p is None or s is None else 3 * p + s)
            for name, handle in self._probes.items():
                self.probes[name].append(_level(handle))
            self._apply()

    async def run(self, cycles=None, until=None, stop=None):
        if cycles is None and until is None and stop is None:
            raise HarnessError("run() needs cycles, until or stop")
        if cycles is not None and until is None and stop is None and not self.loop.running:
            raise HarnessError("the reference is stopped, so a run by cycles never ends")
        limit = math.inf if until is None else until
        if limit < self.loop.time:
            raise HarnessError(f"until {until} s is behind the model's time {self.loop.time} s")
        counted = 0
        while True:
            # with launch, the model stops at fb's fall so that the next reload sees its N
            fall = self._clocks.falls.get("fb") if self.launch else None
            bound = fall_bound(limit, fall, self._offset, self.loop.time)
            edge = self.loop.next_edge(bound)
            at = femtoseconds((bound if edge is None else edge[0]) + self._offset)
            at_fall = edge is None and bound < limit
            if at_fall:
                at = max(at, fall)

            for fall_time, clocks in self._clocks.falls_until(at):
                await self._fall(fall_time, clocks)
            if edge is None:
                if at_fall:
                    continue
                await self._at(at)
                return "until"

            time, kind = edge
            await self._at(at)
            self._clock_pins[kind].setimmediatevalue(1)
            self._clocks.rise(kind, self._now)
            await ReadOnly()
            self._read_only = True
            self._read()
            self._apply()
            if self.record:
                (self._references if kind == "ref" else self._feedback).append(time)
            for callback in self.on_edge:
                callback(self, kind, time)

            if kind == "ref":
                counted += 1
            if cycles is not None and counted >= cycles:
                return "cycles"
            if stop is not None and stop(self):
                return "stop"

    # bus

    async def reset(self, cycles=4):
        await self._writable()
        self.dut.rst_n.setimmediatevalue(0)
        await self.run(cycles=cycles)
        await self._writable()
        self.dut.rst_n.setimmediatevalue(1)
        self.released = self.loop.time

        # Run on past both reset synchronisers, since a bus write before the
        # reference domain leaves reset would be lost.
        await self.run(cycles=SYNCHRONISER_CYCLES)

    async def write(self, address, data):
        await self._writable()
        self.dut.reg_addr.setimmediatevalue(address)
        self.dut.reg_wdata.setimmediatevalue(data)
        self.dut.reg_we.setimmediatevalue(1)

        # A run that stopped at a reference edge's time has not raised the clock yet. The bus is
        # set 1 fs ahead of that edge, since in one time step a decoded strobe races the clock.
        await Timer(1, units="fs")
        self._now += 1
        await self.run(cycles=1)
        await self._writable()
        self.dut.reg_we.setimmediatevalue(0)

    async def read(self, address):
        await self._writable()
        self.dut.reg_addr.setimmediatevalue(address)
        await ReadOnly()
        self._read_only = True
        value = _level(self.dut.reg_rdata._handle)
        if value is None:
            raise HarnessError(f"register 0x{address:02X} reads {self.dut.reg_rdata.value}")
        return value
