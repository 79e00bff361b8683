"""gismon_logic on two plain clocks of one period, for long runs of the modulator."""

from cocotb.triggers import ReadOnly, Timer

PERIOD = 4_000_000          # fs, both clocks
REFERENCE_RISE = 100_000    # after the bus is set
FEEDBACK_RISE = 1_400_000   # with the reference's fall
FEEDBACK_FALL = 1_900_000


class FreeClocks:
    """Both clocks at 250 MHz, fb a fixed lag behind ref, so the lock detector sees lock.

    After each fb falling edge the launched N = 3p + s is noted, with the word's
    acknowledge and the fb domain's search level as the last rising edge left them.
    """

    def __init__(self, dut, probes=None):
        self.dut = dut
        self.launched = []
        self.acknowledges = []
        self.searches = []
        self.probes = {name: [] for name in (probes or {})}
        self._probes = {name: handle._handle for name, handle in (probes or {}).items()}
        modulation = dut.modulation
        self._acknowledge = modulation.acknowledge._handle
        self._search = modulation.search_seen._handle
        self._p = dut.p._handle
        self._s = dut.s._handle
        self._ref = dut.ref_clk._handle
        self._fb = dut.fb_clk._handle
        for name, value in (("ref_clk", 0), ("fb_clk", 0), ("rst_n", 0), ("reg_addr", 0),
                            ("reg_wdata", 0), ("reg_we", 0)):
            getattr(dut, name).setimmediatevalue(value)

    async def run(self, cycles):
        ref, fb = self._ref, self._fb
        acknowledges, searches, launched = self.acknowledges, self.searches, self.launched
        first = Timer(REFERENCE_RISE, units="fs")
        high = Timer(FEEDBACK_RISE - REFERENCE_RISE, units="fs")
        width = Timer(FEEDBACK_FALL - FEEDBACK_RISE, units="fs")
        rest = Timer(PERIOD - FEEDBACK_FALL, units="fs")
        for _ in range(cycles):
            await first
            ref.set_signal_val_int(0, 1)
            await high
            ref.set_signal_val_int(0, 0)
            fb.set_signal_val_int(0, 1)
            await width
            fb.set_signal_val_int(0, 0)
            await ReadOnly()
            acknowledges.append(int(self._acknowledge.get_signal_val_binstr(), 2))
            searches.append(int(self._search.get_signal_val_binstr(), 2))
            launched.append(3 * int(self._p.get_signal_val_binstr(), 2)
                            + int(self._s.get_signal_val_binstr(), 2))
            for name, handle in self._probes.items():
                self.probes[name].append(int(handle.get_signal_val_binstr(), 2))
            await rest

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        await self.run(4)

    async def write(self, address, data):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        await self.run(1)
        self.dut.reg_we.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.run(1)
        return int(self.dut.reg_rdata.value)
