"""weft_ctrl closed around the plant in cocotb."""

import math
from dataclasses import dataclass, field

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from weft.logicbench.plant import Plant, Settings, band_from_segments, code_from_lines

ADDR_CONTROL = 0x00
ADDR_RATIO = 0x01
ADDR_STATUS = 0x02
ADDR_BAND = 0x03
ADDR_CODE_LO = 0x04
ADDR_CODE_HI = 0x05
ADDR_TRIM = 0x10

ENABLE = 0x01
PRESET = 0x02
RELOCK = 0x04
BAND_OVERRIDE = 0x08

STATUS_LOCK = 0x01
STATUS_LOL = 0x02
STATUS_CAL_FAIL = 0x04
STATUS_WRITE_ERROR = 0x08

STATE_NAMES = ("RESET", "BIAS", "SEARCH", "TRIM", "ACQUIRE", "LOCKED", "FAIL", "STATE7")
STATE = {name: code for code, name in enumerate(STATE_NAMES)}

# Allow 100 ps of phase error in lock, several times the proportional error that a 0.1%
# frequency step leaves and far inside the quarter period of a harmonic lock
LOCK_PHASE_PS = 100.0

# Every readable register but STATUS, for the check that a refused write changed nothing
DUMP_ADDRESSES = (0x00, 0x01, 0x03, 0x04, 0x05, 0x06, 0x07, 0x08) + tuple(range(0x10, 0x20))

LOCK_COUNT = (63, 65)
RESET_CYCLES = 4


@dataclass
class Sample:
    """What the bench saw at one reference cycle."""

    cycle: int
    time_ns: float
    state: int
    lock: bool
    lol: bool
    cal_fail: bool
    band: int
    code: int
    ratio: int
    status: int
    error_ps: float | None


@dataclass
class Record:
    """Everything a case ran, with the steps for the timing table."""

    samples: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    false_locks: list = field(default_factory=list)
    ratio_slips: list = field(default_factory=list)


class Bench:
    """The logic and the plant, stepped one reference cycle at a time."""

    def __init__(self, dut, blocks, settle_s, seed=1):
        self.dut = dut
        self.blocks = blocks
        self.settle_s = settle_s
        self.seed = seed
        self.period_ps = 1e12 / blocks.f_ref_hz
        self.cycle = 0
        self.first_cycle = 0
        self.plant = None
        self.record = Record()
        self.writes = []
        self.write_cycle = None
        self.last_write_cycle = None
        self.reference = True
        self.previous_state = None
        self.ratio_seen = None
        self.drift = None

    # Time

    def now_ps(self):
        return get_sim_time("ps")

    async def wait_until(self, t_ps):
        delay = int(round(t_ps)) - self.now_ps()
        if delay > 0:
            await Timer(delay, unit="ps")

    def cycle_ns(self, cycle):
        return cycle * self.period_ps / 1e3

    # Case start

    async def start_case(self, scale=1.0, offset_ps=0.0):
        """Hold rst_n low for a few cycles with a fresh plant and an empty record."""
        self.plant = Plant(self.blocks, self.settle_s, seed=self.seed, scale=scale,
                           offset_ps=offset_ps)
        self.plant.time_ps = self.cycle * self.period_ps
        self.record = Record()
        self.writes = []
        self.reference = True
        self.drift = None
        self.previous_state = None
        self.ratio_seen = None
        self.first_cycle = self.cycle
        dut = self.dut
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = ADDR_STATUS
        dut.wdata.value = 0
        dut.early.value = 0
        dut.fbclk.value = 0
        for _ in range(RESET_CYCLES):
            await self.step(check=False)
        dut.rst_n.value = 1

    # Register port

    def write(self, addr, value):
        """Queue a write, taken at the rising edge after the next falling one."""
        self.writes.append((addr, value))

    async def read(self, addr):
        """Combinational read in the present cycle."""
        self.dut.addr.value = addr
        await Timer(1, unit="ps")
        value = self.dut.rdata.value.to_unsigned()
        self.dut.addr.value = ADDR_STATUS
        await Timer(1, unit="ps")
        return value

    async def dump(self):
        return {addr: await self.read(addr) for addr in DUMP_ADDRESSES}

    # One reference cycle

    def settings(self):
        dut = self.dut
        return Settings(band=band_from_segments(dut.seg.value.to_unsigned()),
                        code=code_from_lines(dut.bitb.value.to_unsigned(),
                                             dut.unitb.value.to_unsigned()),
                        trim=dut.trim.value.to_unsigned(),
                        cp_en=bool(dut.cp_en.value),
                        bias_en=bool(dut.bias_en.value))

    async def step(self, check=True):
        """Run one reference cycle: edge, decision, divided edges, falling edge, writes."""
        dut = self.dut
        start = self.cycle * self.period_ps
        await self.wait_until(start)
        if self.reference:
            dut.clk.value = 1
        await Timer(1, unit="ps")

        # Read the logic after the edge
        if self.write_cycle is not None:
            dut.we.value = 0
            dut.addr.value = ADDR_STATUS
            await Timer(1, unit="ps")
        settings = self.settings()
        ratio = dut.ratio.value.to_unsigned()
        state = dut.state.value.to_unsigned()
        status = dut.rdata.value.to_unsigned()
        self.check_ratio(ratio, state)

        # Drive the plant for this cycle
        if self.drift is not None:
            self.plant.drift = self.drift(self.cycle)
        edge = self.plant.cycle(start, settings, reference=self.reference)
        if edge is not None:
            dut.early.value = int(edge.early)

        sample = Sample(self.cycle, self.cycle_ns(self.cycle), state, bool(dut.lock.value),
                        bool(dut.lol.value), bool(dut.cal_fail.value), settings.band,
                        settings.code, ratio, status,
                        edge.error_ps if edge is not None and edge.measured else None)
        self.record.samples.append(sample)
        if self.write_cycle is not None:
            addr, value = self.write_cycle
            self.log_step(f"write {addr:#04x} {value:#04x}", sample)
            self.last_write_cycle = sample.cycle
            self.write_cycle = None
        if state != self.previous_state:
            self.log_step(f"enter {STATE_NAMES[state]}", sample)
            self.previous_state = state
        if check:
            self.check_lock(sample, start)

        # Drive the divided edges and the falling reference edge
        falling = start + self.period_ps / 2
        fell = False
        while True:
            upcoming = self.plant.peek_edge()
            if not fell and (upcoming is None or upcoming[0] >= falling):
                await self.wait_until(falling)
                dut.clk.value = 0
                if self.writes:
                    addr, value = self.writes.pop(0)
                    dut.addr.value = addr
                    dut.wdata.value = value
                    dut.we.value = 1
                    self.write_cycle = (addr, value)
                fell = True
                continue
            if upcoming is None:
                break
            await self.wait_until(upcoming[0])
            ratio_now = dut.ratio.value.to_unsigned()
            self.check_ratio(ratio_now, self.previous_state)
            self.plant.take_edge(ratio_now)
            dut.fbclk.value = int(upcoming[1])
            if upcoming[1]:
                await Timer(1, unit="ps")
                self.ratio_seen = dut.ratio.value.to_unsigned()
        self.cycle += 1
        return sample

    def log_step(self, what, sample):
        self.record.steps.append({"step": what, "cycle": sample.cycle - self.first_cycle,
                                  "time_ns": round(self.cycle_ns(sample.cycle - self.first_cycle), 3),
                                  "state": STATE_NAMES[sample.state],
                                  "status": sample.status})

    # Checks run every cycle

    def check_lock(self, sample, start):
        """Whenever lock is high, the divided clock must meet the lock criteria."""
        if not sample.lock:
            return
        count = self.plant.window_count(start)
        low, high = LOCK_COUNT
        bad_count = not low <= count <= high
        bad_phase = sample.error_ps is not None and abs(sample.error_ps) > LOCK_PHASE_PS
        if bad_count or bad_phase:
            self.record.false_locks.append((sample.cycle - self.first_cycle, count,
                                            sample.error_ps))

    def check_ratio(self, ratio, state):
        """The ratio may change only at a rising divided edge, or in RESET.

        The bench reads the ratio just before and just after each rising divided
        edge, so any other change between two reads is a slip.
        """
        if self.ratio_seen is not None and ratio != self.ratio_seen:
            if state != STATE["RESET"] and self.previous_state != STATE["RESET"]:
                self.record.ratio_slips.append((self.cycle - self.first_cycle,
                                                self.ratio_seen, ratio))
        self.ratio_seen = ratio

    # Runs

    async def run(self, cycles, until=None):
        """Step up to cycles, or until until(sample) is true; the sample that ended it, or None."""
        for _ in range(int(cycles)):
            sample = await self.step()
            if until is not None and until(sample):
                return sample
        return None

    async def settle_writes(self):
        while self.writes or self.write_cycle is not None:
            await self.step()

    async def stop_reference(self, cycles):
        self.reference = False
        for _ in range(cycles):
            await self.step()
        self.reference = True

    def since(self, cycle):
        return [sample for sample in self.record.samples if sample.cycle >= cycle]

    def us(self, cycles):
        return cycles * self.period_ps / 1e6

    def cycles_in(self, microseconds):
        return int(math.ceil(microseconds * 1e6 / self.period_ps))
