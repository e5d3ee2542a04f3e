import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from sorqclk.plant import Plant

CLK_PERIOD_FS = 8_333_333  # 120 MHz
REFERENCE_S = 1 / 240e6

# STATUS.state
IDLE, BIAS, SEARCH, LOCK_WAIT, DETECT, TRIM, LOCKED, FAILED = range(8)

# Register addresses
CTRL, PUMP, BAND, TRIM_I, TRIM_Q, STATUS, COUNT = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
RATE, CODES0, CODES1 = 0x1C, 0x20, 0x24


def codes_word(band, trim_i, trim_q, valid=1):
    """CODES register value: valid[0], band[3:1], trim_i[8:4], trim_q[13:9]."""
    return valid | band << 1 | trim_i << 4 | trim_q << 9


def codes_fields(word):
    return dict(valid=word & 1, band=(word >> 1) & 7, trim_i=(word >> 4) & 31, trim_q=(word >> 9) & 31)


ACTIVE = []


class TrimWatch:
    """Counts the clk edges at which a trim code moves while locked is high, over the whole run."""

    def __init__(self, dut):
        self.dut = dut
        self.moves = 0
        self.task = cocotb.start_soon(self._watch())

    async def _watch(self):
        dut = self.dut
        last = None
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            if str(dut.rst_n.value) != "1":
                last = None
                continue
            codes = (str(dut.trim_i.value), str(dut.trim_q.value))
            locked = str(dut.locked.value) == "1"
            if last is not None and codes != last[0] and (locked or last[1]):
                self.moves += 1
            last = (codes, locked)


def stop_all():
    """Stops every harness; returns the errors their background tasks met."""
    errors = []
    while ACTIVE:
        bench = ACTIVE.pop()
        errors += bench.errors
        bench.stop()
    return errors


def now_s():
    return get_sim_time("fs") * 1e-15


def femtoseconds(seconds):
    return max(1, round(seconds * 1e15))


async def start_clock(dut):
    Clock(dut.clk, CLK_PERIOD_FS, "fs", period_high=CLK_PERIOD_FS // 2 + 1).start()


class Harness:
    """The analog core around the RTL: fb, lock detector, vctrl monitor and duty detectors."""

    def __init__(self, dut, parameters):
        self.dut = dut
        self.plant = Plant(parameters)
        self.reference_s = REFERENCE_S
        self.fb_mode = "run"        # run, low or high
        self.reference_phase_s = None  # fb locked to this phase of the reference grid
        self.tasks = []
        self.released_s = None
        self.detector_clocks = 0
        self.errors = []
        ACTIVE.append(self)

    # RESET AND PROCESSES

    async def reset(self, before_release=None):
        dut = self.dut
        for name in ("fb", "wide", "vctrl_high", "vctrl_low", "duty_i", "duty_q",
                     "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        for _ in range(4):
            await RisingEdge(dut.clk)
        self.plant.power_down()
        self.tasks = [cocotb.start_soon(self._fb()), cocotb.start_soon(self._monitor()),
                      cocotb.start_soon(self._detectors())]
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.released_s = now_s()

    def set_reference(self, f_hz):
        """Switch the chip's reference, as its clock source would."""
        self.plant.set_reference(f_hz)
        self.reference_s = 1 / f_hz

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    def _controls(self):
        dut = self.dut
        return (int(dut.band.value), int(dut.icp.value), int(dut.hold.value), int(dut.clear.value),
                int(dut.rate.value))

    async def _fb(self):
        # A plant that cannot run (a parameter file without the second rate's keys) stops fb and
        # fails the case, not the whole bench.
        try:
            await self._fb_edges()
        except ValueError as error:
            self.errors.append(str(error))
            self.dut.fb.value = 0

    async def _fb_edges(self):
        dut, plant = self.dut, self.plant
        while True:
            if not int(dut.en.value):
                dut.fb.value = 0
                plant.power_down()
                dut.wide.value = 0
                await RisingEdge(dut.en)
                await self._enable_to_fb()
                continue

            if self.fb_mode != "run":
                dut.fb.value = 1 if self.fb_mode == "high" else 0
                band, code, hold, clear, rate = self._controls()
                plant.advance(band, code, hold, clear, rate, fb_running=False)
                dut.wide.value = int(plant.wide)
                await Timer(femtoseconds(self.reference_s), "fs")
                continue

            band, code, hold, clear, rate = self._controls()
            period = plant.advance(band, code, hold, clear, rate)
            dut.fb.value = 1
            await Timer(femtoseconds(period / 2), "fs")
            dut.fb.value = 0
            dut.wide.value = int(plant.wide)
            await Timer(femtoseconds(period / 2), "fs")

    async def _enable_to_fb(self):
        """No fb until the bias, VCO and divider chain have started; the clamp acts meanwhile."""
        dut, plant = self.dut, self.plant
        start = now_s()
        while now_s() - start < plant.enable_to_fb:
            plant.idle(int(dut.hold.value))
            await Timer(femtoseconds(self.reference_s), "fs")
        if self.reference_phase_s is not None:
            # First edge on the reference grid, so fb sits at a chosen phase to clk in lock.
            grid = self.reference_phase_s + plant.loop.phase_error
            wait = (grid - now_s()) % self.reference_s
            await Timer(femtoseconds(wait), "fs")

    async def _monitor(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.mon_clk)
            high, low = self.plant.monitor()
            dut.vctrl_high.value = int(high)
            dut.vctrl_low.value = int(low)

    async def _detectors(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.det_clk)
            self.detector_clocks += 1
            swap = int(dut.det_swap.value)
            dut.duty_i.value = int(self.plant.detector(0, int(dut.trim_i.value), swap))
            dut.duty_q.value = int(self.plant.detector(1, int(dut.trim_q.value), swap))

    # APB

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.clk)
        dut.penable.value = 1
        await ReadOnly()
        error = int(dut.pslverr.value)
        ready = int(dut.pready.value)
        await RisingEdge(dut.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return error, ready

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.clk)
        dut.penable.value = 1
        await ReadOnly()
        data = int(dut.prdata.value)
        error = int(dut.pslverr.value)
        await RisingEdge(dut.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        return data, error

    async def status(self):
        value, _ = await self.read(STATUS)
        return dict(state=value & 7, locked=(value >> 3) & 1, search_failed=(value >> 4) & 1,
                    lock_failed=(value >> 5) & 1, trim_failed=(value >> 6) & 1, fb_dead=(value >> 7) & 1)

    # WAITING

    def state(self):
        return int(self.dut.sequencer.state.value)

    def codes(self, rate):
        return codes_fields(int(getattr(self.dut.registers, f"codes{rate}").value))

    def parameter(self, name):
        return int(getattr(self.dut.sequencer, name).value)

    def trims(self):
        return int(self.dut.trim_i.value), int(self.dut.trim_q.value)

    async def wait_for(self, condition, cycles):
        """Clock cycles until condition() holds, or None after the limit."""
        for cycle in range(cycles):
            if condition():
                return cycle
            await RisingEdge(self.dut.clk)
        return None

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    def in_window(self):
        low, high = self.plant.window
        return low < self.plant.loop.vctrl < high
