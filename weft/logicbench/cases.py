"""Logic bench cases."""

import math
from dataclasses import dataclass

import numpy as np

from weft.logicbench import ACQUIRE_LIMIT_CYCLES
from weft.logicbench.harness import (ADDR_BAND, ADDR_CODE_HI, ADDR_CODE_LO, ADDR_CONTROL,
                                     ADDR_RATIO, ADDR_STATUS, BAND_OVERRIDE, DUMP_ADDRESSES,
                                     ENABLE, PRESET, RELOCK, STATE, STATE_NAMES,
                                     STATUS_WRITE_ERROR)
from weft.logicbench.plant import Ring, reference_search

RATIOS = range(13, 25)
LOCK_LIMIT_US = 3.0
PRESET_LIMIT_US = 1.0
WAIT_MARGIN_US = 0.5
HOLD_CYCLES = 128
STEP_CYCLES = 2500
DRIFT_FACTOR = 0.96
DRIFT_CYCLES = 12500
DRIFT_HOLD_CYCLES = 500
STOP_CYCLES = 10
LONG_STOPS = (256, 512, 768, 1000, 1024)
WATCHDOG_EDGES = 12
STEP_FACTORS = {"frequency_step": 1.001, "frequency_step_0.5": 1.005}
LOSS_DRIFT_FACTOR = 0.85
LOSS_DRIFT_CYCLES = 15625
LOSS_LIMIT_US = 10.0
PRESET_WRITE_RATIOS = (18, 14)
PRESET_WRITE_DELAY = 5
WRONG_BAND_RATIO = 18
UNREACHABLE_SHORTFALL = 0.9
UNREACHABLE_LIMIT_US = 10.0
TARGET_BAND = 7
TARGET_RATIO = 16
TARGET_FRACTIONS = (0.875, 1.13)
BAD_WRITES = ((ADDR_RATIO, 0), (ADDR_RATIO, 12), (ADDR_RATIO, 25), (ADDR_RATIO, 31),
              (ADDR_BAND, 16))
SEARCH_WRITE = (ADDR_BAND, 5)

# Registers that the band search itself moves, left out of the check in SEARCH
LIVE_ADDRESSES = (ADDR_BAND, ADDR_CODE_LO, ADDR_CODE_HI)


@dataclass
class Outcome:
    """One case: what it expects, what happened and whether that passes."""

    name: str
    expected: str
    happened: str
    passed: bool

    def line(self):
        verdict = "pass" if self.passed else "miss"
        return f"{self.name}: expected {self.expected}; got {self.happened}; {verdict}"


@dataclass
class Attempt:
    """A wait for lock from a start cycle."""

    start: int
    end: object
    left_lock: bool = True

    @property
    def locked(self):
        return self.end is not None and self.end.lock

    def time_us(self, bench):
        return bench.us(self.end.cycle - self.start)

    def describe(self, bench, limit_us):
        if self.end is None:
            last = bench.record.samples[-1]
            return (f"no lock within {limit_us + WAIT_MARGIN_US:.1f} us (state "
                    f"{STATE_NAMES[last.state]}, band {last.band}, code {last.code}, "
                    f"cal_fail {int(last.cal_fail)})")
        if self.end.cal_fail:
            return (f"cal_fail at {self.time_us(bench):.2f} us in band {self.end.band}, "
                    f"code {self.end.code}")
        return f"lock at {self.time_us(bench):.2f} us in band {self.end.band}"


# Steps shared by the cases

async def wait_lock(bench, start, limit_us=LOCK_LIMIT_US, leave_first=False):
    """Step until lock (after leaving it first, when asked) or cal_fail."""
    left = [not leave_first]

    def done(sample):
        if not sample.lock:
            left[0] = True
        return (left[0] and sample.lock) or sample.cal_fail

    budget = bench.cycles_in(limit_us + WAIT_MARGIN_US) - (bench.cycle - start)
    end = await bench.run(max(budget, 1), until=done)
    return Attempt(start, end, left[0])


async def write_now(bench, addr, value):
    """Write one register and return the cycle whose edge took it."""
    bench.write(addr, value)
    await bench.settle_writes()
    return bench.last_write_cycle


async def cold_start(bench, ratio, control=ENABLE, limit_us=LOCK_LIMIT_US):
    bench.write(ADDR_RATIO, ratio)
    start = await write_now(bench, ADDR_CONTROL, control)
    return await wait_lock(bench, start, limit_us)


async def preset_start(bench, ratio, ring, scale=1.0):
    band = reference_search(ring, ratio, scale).band
    code = ring.lock_code(band, ratio, scale)
    bench.write(ADDR_RATIO, ratio)
    bench.write(ADDR_BAND, band)
    bench.write(ADDR_CODE_LO, code & 0xFF)
    bench.write(ADDR_CODE_HI, code >> 8)
    attempt = await cold_start(bench, ratio, ENABLE | PRESET, PRESET_LIMIT_US)
    return attempt, band, code


async def hold(bench, cycles):
    """Step on and report whether lock stayed high without lol."""
    samples = [await bench.step() for _ in range(cycles)]
    return all(sample.lock and not sample.lol for sample in samples)


def band_text(pick):
    if pick.alternate is None:
        return f"band {pick.band}"
    return f"band {pick.band} or {pick.alternate}"


def judged(bench, name, expected, happened, passed):
    """Add the checks that hold in every case: no false lock, no ratio slip."""
    record = bench.record
    extra = []
    if record.false_locks:
        cycle, count, error = record.false_locks[0]
        error_text = "none" if error is None else f"{error:.0f} ps"
        extra.append(f"{len(record.false_locks)} cycles locked outside the lock criteria "
                     f"(first at cycle {cycle}: count {count}, error {error_text})")
    if record.ratio_slips:
        cycle, before, after = record.ratio_slips[0]
        extra.append(f"ratio moved off a divided edge {len(record.ratio_slips)} times "
                     f"(first at cycle {cycle}: {before} to {after})")
    if extra:
        happened = happened + ", " + ", ".join(extra)
    return Outcome(name, expected, happened, passed and not extra)


def lock_ok(attempt, bench, pick, limit_us=LOCK_LIMIT_US):
    return (attempt.locked and attempt.time_us(bench) <= limit_us
            and pick.accepts(attempt.end.band))


def code_slope(ring, band, code, span=8):
    """ln f per LSB around the code."""
    low, high = max(code - span, 0), min(code + span, len(ring.ln_f[band]) - 1)
    return (ring.ln_f[band][high] - ring.ln_f[band][low]) / (high - low)


def mean_code(samples):
    return float(np.mean([sample.code for sample in samples]))


# Cases

async def case_cold_start(bench, ring, ratio):
    await bench.start_case()
    pick = reference_search(ring, ratio)
    expected = f"lock within {LOCK_LIMIT_US:g} us in {band_text(pick)}, no cal_fail, held"
    attempt = await cold_start(bench, ratio)
    happened = attempt.describe(bench, LOCK_LIMIT_US)
    held = attempt.locked and await hold(bench, HOLD_CYCLES)
    if attempt.locked:
        happened += ", held" if held else ", lost within two windows"
    passed = lock_ok(attempt, bench, pick) and held
    return judged(bench, f"cold_start_{ratio}", expected, happened, passed)


async def case_target(bench, ring, fraction):
    centre = bench.blocks.centre_code
    scale = TARGET_RATIO * bench.blocks.f_ref_hz / (fraction * ring.f_hz(TARGET_BAND, centre))
    await bench.start_case(scale=scale)
    pick = reference_search(ring, TARGET_RATIO, scale)
    expected = (f"target at {fraction:g} of band {TARGET_BAND}'s centre: lock within "
                f"{LOCK_LIMIT_US:g} us in {band_text(pick)}")
    attempt = await cold_start(bench, TARGET_RATIO)
    passed = lock_ok(attempt, bench, pick)
    return judged(bench, f"target_{fraction:g}", expected,
                  attempt.describe(bench, LOCK_LIMIT_US), passed)


async def case_preset_entry(bench, ring):
    await bench.start_case()
    attempt, band, code = await preset_start(bench, TARGET_RATIO, ring)
    expected = (f"BIAS straight to ACQUIRE, lock within {PRESET_LIMIT_US:g} us in band {band} "
                f"from code {code}, preset cleared at the entry")
    states = {sample.state for sample in bench.since(attempt.start)}
    searched = bool(states & {STATE["SEARCH"], STATE["TRIM"]})
    control = await bench.read(ADDR_CONTROL)
    happened = attempt.describe(bench, PRESET_LIMIT_US)
    happened += ", through SEARCH" if searched else ", no SEARCH"
    happened += ", preset still set" if control & PRESET else ", preset cleared"
    passed = (attempt.locked and attempt.time_us(bench) <= PRESET_LIMIT_US
              and attempt.end.band == band and not searched and not control & PRESET)
    return judged(bench, "preset_entry", expected, happened, passed)


async def rate_steps(bench, ring, steps):
    """Write each ratio in turn from lock; the text and whether every step locked in time."""
    texts, passed = [], True
    for ratio in steps:
        pick = reference_search(ring, ratio)
        start = await write_now(bench, ADDR_RATIO, ratio)
        attempt = await wait_lock(bench, start, leave_first=True)
        text = f"to {ratio}: " + attempt.describe(bench, LOCK_LIMIT_US)
        if not attempt.left_lock:
            text = f"to {ratio}: lock never dropped after the write"
        texts.append(text)
        ok = lock_ok(attempt, bench, pick) and attempt.left_lock
        passed = passed and ok
        if not ok:
            break
        await hold(bench, HOLD_CYCLES // 2)
    return texts, passed


async def case_preset_rate(bench, ring):
    await bench.start_case()
    first, band, _ = await preset_start(bench, 13, ring)
    expected = (f"preset start at 13, then 24 and back to 13, each locked within "
                f"{LOCK_LIMIT_US:g} us in {band_text(reference_search(ring, 24))} and "
                f"{band_text(reference_search(ring, 13))}, no cal_fail")
    texts = ["at 13: " + first.describe(bench, PRESET_LIMIT_US)]
    passed = first.locked
    if passed:
        await hold(bench, HOLD_CYCLES // 2)
        more, passed = await rate_steps(bench, ring, (24, 13))
        texts += more
    return judged(bench, "preset_rate", expected, ", ".join(texts), passed)


async def case_rate_change(bench, ring):
    await bench.start_case()
    expected = (f"cold start at 13, then 24 and back to 13 without preset, each locked within "
                f"{LOCK_LIMIT_US:g} us in {band_text(reference_search(ring, 24))} and "
                f"{band_text(reference_search(ring, 13))}")
    first = await cold_start(bench, 13)
    texts = ["at 13: " + first.describe(bench, LOCK_LIMIT_US)]
    passed = lock_ok(first, bench, reference_search(ring, 13))
    if passed:
        await hold(bench, HOLD_CYCLES // 2)
        more, passed = await rate_steps(bench, ring, (24, 13))
        texts += more
    return judged(bench, "rate_change", expected, ", ".join(texts), passed)


async def stopped(bench, cycles):
    """Hold the reference for cycles; the watchdog's misses and the edges it took to act.

    From the WATCHDOG_EDGES-th divided rising edge after the last reference edge to the end
    of the stop, every cycle must show lock low and lol high.
    """
    start_edges = bench.plant.rise_count
    misses, acted = [], None
    bench.reference = False
    for _ in range(cycles):
        sample = await bench.step()
        edges = bench.plant.rise_count - start_edges
        if acted is None and not sample.lock and sample.lol:
            acted = edges
        if edges >= WATCHDOG_EDGES and (sample.lock or not sample.lol):
            misses.append((edges, sample.lock, sample.lol))
    bench.reference = True
    return misses, acted


async def case_reference_stop(bench, ring, cycles=STOP_CYCLES, name="reference_stop"):
    await bench.start_case()
    watched = (f"lock low and lol high from the {WATCHDOG_EDGES}th divided edge of the stop to "
               "its end, " if cycles > WATCHDOG_EDGES else "lol raised, ")
    expected = (f"reference held for {cycles} cycles in lock: {watched}relock within "
                f"{LOCK_LIMIT_US:g} us of its return, never a false lock")
    first, _, _ = await preset_start(bench, TARGET_RATIO, ring)
    if not first.locked or not await hold(bench, HOLD_CYCLES):
        return judged(bench, name, expected,
                      "no steady lock before the stop: " + first.describe(bench, PRESET_LIMIT_US),
                      False)
    stop = bench.cycle
    misses, acted = await stopped(bench, cycles)
    back = bench.cycle
    attempt = await wait_lock(bench, back, leave_first=True)
    raised = any(sample.lol for sample in bench.since(stop))
    pick = reference_search(ring, TARGET_RATIO)
    happened = ("lock low and lol high " + f"after {acted} divided edges" if acted is not None
                else "watchdog quiet during the stop")
    if misses:
        edges, lock, lol = misses[0]
        happened += (f", {len(misses)} stopped cycles missed it (first at divided edge {edges}: "
                     f"lock {int(lock)}, lol {int(lol)})")
    happened += ", lol raised" if raised else ", no lol"
    happened += ", relock: "
    happened += attempt.describe(bench, LOCK_LIMIT_US) if attempt.left_lock else "lock never dropped"
    passed = raised and not misses and attempt.left_lock and lock_ok(attempt, bench, pick)
    return judged(bench, name, expected, happened, passed)


async def tracked(bench, ring, name, expected_text, factor_at, cycles, tail):
    """Lock from preset, move the ring by factor_at(cycle) and check that the code follows."""
    await bench.start_case()
    first, band, _ = await preset_start(bench, TARGET_RATIO, ring)
    if not first.locked or not await hold(bench, HOLD_CYCLES):
        return judged(bench, name, expected_text,
                      "no steady lock before the change: " + first.describe(bench, PRESET_LIMIT_US),
                      False)
    before = mean_code(bench.record.samples[-64:])
    origin = bench.cycle
    bench.drift = lambda cycle: factor_at(cycle - origin)
    held = await hold(bench, cycles + tail)
    after = mean_code(bench.record.samples[-256:])
    wanted = -math.log(factor_at(cycles)) / code_slope(ring, band, int(round(before)))
    moved = after - before
    within = 0.5 * abs(wanted) <= abs(moved) <= 1.5 * abs(wanted) and moved * wanted > 0
    happened = (f"lock {'held' if held else 'lost'}, code moved {moved:+.1f} LSB against "
                f"{wanted:+.1f} LSB for the ring's change")
    return judged(bench, name, expected_text, happened, held and within)


async def case_frequency_step(bench, ring, name="frequency_step"):
    factor = STEP_FACTORS[name]
    expected = (f"ring {100 * (factor - 1):.1f}% fast in a step while locked: lock held "
                f"{STEP_CYCLES} cycles, code follows within half to 1.5 times")
    return await tracked(bench, ring, name, expected,
                         lambda cycle: factor if cycle >= 0 else 1.0, STEP_CYCLES, 0)


async def case_temperature_drift(bench, ring):
    # Slow the ring by 4% in a ramp while locked. The vco bench's fmax spreads from 8.26 GHz
    # at ss to 11.77 GHz at ff (35% in ln f) over process, supply and temperature together,
    # and a few percent of that stands for temperature alone over one lock. The ramp runs at
    # 0.1% a microsecond, near half the fastest that the 1/32 LSB step can follow.
    expected = (f"ring slowed {100 * (1 - DRIFT_FACTOR):.0f}% in a ramp over "
                f"{DRIFT_CYCLES} cycles while locked: lock held, code follows")

    def factor(cycle):
        return 1.0 + (DRIFT_FACTOR - 1.0) * min(max(cycle, 0), DRIFT_CYCLES) / DRIFT_CYCLES

    return await tracked(bench, ring, "temperature_drift", expected, factor, DRIFT_CYCLES,
                         DRIFT_HOLD_CYCLES)


async def case_drift_loss(bench, ring):
    # Slow the ring by 15% over 50 us while locked, faster than the 1/32 LSB step can follow.
    # The signs then stay one-sided, and lock must drop before the phase error leaves the lock
    # criteria, which the check in every cycle enforces for the whole ramp.
    name = f"drift_{100 * (1 - LOSS_DRIFT_FACTOR):.0f}"
    expected = (f"ring slowed {100 * (1 - LOSS_DRIFT_FACTOR):.0f}% in a ramp over "
                f"{LOSS_DRIFT_CYCLES} cycles while locked: lol within {LOSS_LIMIT_US:g} us of "
                "the ramp's start, never locked outside the lock criteria")
    await bench.start_case()
    first, _, _ = await preset_start(bench, TARGET_RATIO, ring)
    if not first.locked or not await hold(bench, HOLD_CYCLES):
        return judged(bench, name, expected,
                      "no steady lock before the ramp: " + first.describe(bench, PRESET_LIMIT_US),
                      False)
    origin = bench.cycle

    def factor(cycle):
        share = min(max(cycle - origin, 0), LOSS_DRIFT_CYCLES) / LOSS_DRIFT_CYCLES
        return 1.0 + (LOSS_DRIFT_FACTOR - 1.0) * share

    bench.drift = factor
    lost = None
    for _ in range(LOSS_DRIFT_CYCLES):
        sample = await bench.step()
        if lost is None and sample.lol:
            lost = sample
    if lost is None:
        return judged(bench, name, expected, "no lol during the ramp", False)
    last_error = [s.error_ps for s in bench.since(origin) if s.cycle < lost.cycle
                  and s.error_ps is not None]
    error_text = f"{last_error[-1]:+.0f} ps" if last_error else "none"
    relocks = sum(1 for before, after in zip(bench.since(lost.cycle), bench.since(lost.cycle)[1:])
                  if after.lock and not before.lock)
    last = bench.record.samples[-1]
    happened = (f"lol at {bench.us(lost.cycle - origin):.2f} us with the code at {lost.code} and "
                f"the phase error at {error_text}, {relocks} relocks during the rest of the ramp, "
                f"ends in {STATE_NAMES[last.state]} with cal_fail {int(last.cal_fail)}")
    passed = bench.us(lost.cycle - origin) <= LOSS_LIMIT_US
    return judged(bench, name, expected, happened, passed)


async def case_preset_write(bench, ring, ratio):
    """A ratio write five cycles into a preset BIAS drops the preset and searches."""
    await bench.start_case()
    band = reference_search(ring, TARGET_RATIO).band
    code = ring.lock_code(band, TARGET_RATIO)
    pick = reference_search(ring, ratio)
    expected = (f"ratio {ratio} written {PRESET_WRITE_DELAY} cycles into a preset BIAS: no "
                f"write_error, preset cleared, SEARCH, lock within {LOCK_LIMIT_US:g} us of the "
                f"write in {band_text(pick)}")
    bench.write(ADDR_RATIO, TARGET_RATIO)
    bench.write(ADDR_BAND, band)
    bench.write(ADDR_CODE_LO, code & 0xFF)
    bench.write(ADDR_CODE_HI, code >> 8)
    enabled = await write_now(bench, ADDR_CONTROL, ENABLE | PRESET)
    await bench.run(max(PRESET_WRITE_DELAY - (bench.cycle - enabled - 1), 0))
    state = STATE_NAMES[bench.record.samples[-1].state]
    start = await write_now(bench, ADDR_RATIO, ratio)
    attempt = await wait_lock(bench, start)
    status = await bench.read(ADDR_STATUS)
    control = await bench.read(ADDR_CONTROL)
    states = {sample.state for sample in bench.since(start)}
    searched = STATE["SEARCH"] in states
    faults = []
    if state != "BIAS":
        faults.append(f"the write landed in {state}")
    if status & STATUS_WRITE_ERROR:
        faults.append("write_error set")
    if control & PRESET:
        faults.append("preset still set")
    if not searched:
        faults.append("no SEARCH")
    happened = ", ".join(faults + [attempt.describe(bench, LOCK_LIMIT_US)])
    passed = not faults and lock_ok(attempt, bench, pick)
    return judged(bench, f"preset_write_{ratio}", expected, happened, passed)


def acquire_stints(samples):
    """Lengths in cycles of each run of ACQUIRE in the samples, and the state after each."""
    stints, length = [], 0
    for sample in samples:
        if sample.state == STATE["ACQUIRE"]:
            length += 1
        elif length:
            stints.append((length, STATE_NAMES[sample.state]))
            length = 0
    if length:
        stints.append((length, "still ACQUIRE"))
    return stints


def stint_text(stints):
    return ", ".join(f"{length} cycles then {after}" for length, after in stints) or "none"


async def case_wrong_band_preset(bench, ring):
    # Preset the band and code of ratio 16 with the divider at 18, as a stale preset would.
    # The acquisition cannot settle there, and its time limit must send it to the search.
    ratio = WRONG_BAND_RATIO
    await bench.start_case()
    band = reference_search(ring, TARGET_RATIO).band
    code = ring.lock_code(band, TARGET_RATIO)
    pick = reference_search(ring, ratio)
    limit_us = bench.us(ACQUIRE_LIMIT_CYCLES) + LOCK_LIMIT_US
    expected = (f"preset of band {band}, code {code} at ratio {ratio}: ACQUIRE left within "
                f"{ACQUIRE_LIMIT_CYCLES} cycles, then lock within {limit_us:.1f} us in "
                f"{band_text(pick)}")
    bench.write(ADDR_RATIO, ratio)
    bench.write(ADDR_BAND, band)
    bench.write(ADDR_CODE_LO, code & 0xFF)
    bench.write(ADDR_CODE_HI, code >> 8)
    start = await write_now(bench, ADDR_CONTROL, ENABLE | PRESET | RELOCK)
    attempt = await wait_lock(bench, start, limit_us)
    stints = acquire_stints(bench.since(start))
    happened = f"ACQUIRE {stint_text(stints)}, " + attempt.describe(bench, limit_us)
    bounded = bool(stints) and all(length <= ACQUIRE_LIMIT_CYCLES for length, _ in stints)
    passed = bounded and attempt.locked and attempt.time_us(bench) <= limit_us \
        and pick.accepts(attempt.end.band)
    return judged(bench, "wrong_band_preset", expected, happened, passed)


async def case_wrong_band_override(bench, ring):
    # Hold the band of ratio 16 under band_override with the divider at 18. No acquisition can
    # lock there, so cal_fail must follow within two time limits, from a rail or from the
    # second expiry.
    ratio = WRONG_BAND_RATIO
    await bench.start_case()
    band = reference_search(ring, TARGET_RATIO).band
    limit_us = bench.us(3 * ACQUIRE_LIMIT_CYCLES)
    expected = (f"band {band} held by band_override at ratio {ratio}: every ACQUIRE run within "
                f"{ACQUIRE_LIMIT_CYCLES} cycles, at most two, cal_fail within {limit_us:.1f} us, "
                "lock never")
    bench.write(ADDR_RATIO, ratio)
    bench.write(ADDR_BAND, band)
    start = await write_now(bench, ADDR_CONTROL, ENABLE | BAND_OVERRIDE)
    attempt = await wait_lock(bench, start, limit_us)
    stints = acquire_stints(bench.since(start))
    locked = any(sample.lock for sample in bench.since(start))
    happened = f"ACQUIRE {stint_text(stints)}, " + attempt.describe(bench, limit_us)
    if locked:
        happened += ", lock asserted"
    bounded = 0 < len(stints) <= 2 and all(length <= ACQUIRE_LIMIT_CYCLES for length, _ in stints)
    passed = (bounded and stints[-1][1] == "FAIL" and attempt.end is not None
              and attempt.end.cal_fail and not locked)
    return judged(bench, "wrong_band_override", expected, happened, passed)


async def case_unreachable(bench, ring):
    ratio = max(RATIOS)
    fastest = ring.f_hz(0, len(ring.ln_f[0]) - 1)
    scale = UNREACHABLE_SHORTFALL * ratio * bench.blocks.f_ref_hz / fastest
    await bench.start_case(scale=scale)
    expected = (f"ring {100 * (1 - UNREACHABLE_SHORTFALL):.0f}% short of {ratio} in band 0 at "
                f"the top code: cal_fail within {UNREACHABLE_LIMIT_US:g} us, lock never")
    attempt = await cold_start(bench, ratio, limit_us=UNREACHABLE_LIMIT_US)
    locked = any(sample.lock for sample in bench.since(attempt.start))
    failed = attempt.end is not None and attempt.end.cal_fail
    happened = ("cal_fail at " + f"{attempt.time_us(bench):.2f} us" if failed else "no cal_fail")
    happened += ", lock asserted" if locked else ", lock never asserted"
    await hold(bench, 64)
    locked = locked or any(sample.lock for sample in bench.since(attempt.start))
    return judged(bench, "unreachable", expected, happened, failed and not locked)


async def refused(bench, addr, value, skip=()):
    """Write a value that must be refused; the text of what went wrong, or None."""
    before = await bench.dump()
    await write_now(bench, addr, value)
    after = await bench.dump()
    status = await bench.read(ADDR_STATUS)
    changed = [f"{key:#04x}" for key in before if key not in skip and before[key] != after[key]]
    faults = []
    if changed:
        faults.append("changed " + " ".join(changed))
    if not status & STATUS_WRITE_ERROR:
        faults.append("no write_error")
    await write_now(bench, ADDR_STATUS, STATUS_WRITE_ERROR)
    return f"{value} to {addr:#04x}: " + ", ".join(faults) if faults else None


async def case_bad_writes(bench, ring):
    await bench.start_case()
    expected = ("ratios 0, 12, 25, 31, band 16 and a band write in SEARCH each change nothing "
                "and set write_error, and the search still picks its band")
    faults = []
    for addr, value in BAD_WRITES:
        fault = await refused(bench, addr, value)
        if fault:
            faults.append(fault)

    # Write the band while the search runs
    start = await write_now(bench, ADDR_CONTROL, ENABLE)
    searching = await bench.run(bench.cycles_in(1.0), until=lambda s: s.state == STATE["SEARCH"])
    pick = reference_search(ring, bench.record.samples[-1].ratio)
    if searching is None:
        faults.append("SEARCH never entered")
    else:
        addr, value = SEARCH_WRITE
        fault = await refused(bench, addr, value, skip=LIVE_ADDRESSES)
        if fault:
            faults.append("in SEARCH " + fault)
        attempt = await wait_lock(bench, start)
        if not lock_ok(attempt, bench, pick):
            faults.append("after the search " + attempt.describe(bench, LOCK_LIMIT_US))
    happened = "; ".join(faults) if faults else "all refused, write_error set each time"
    return judged(bench, "bad_writes", expected, happened, not faults)


async def run_cases(bench, report):
    """Every case in turn; report(outcome) is called as each one ends."""
    ring = Ring(bench.blocks)
    for note in ring.notes:
        report(note)
    runs = [(f"cold_start_{ratio}", lambda ratio=ratio: case_cold_start(bench, ring, ratio))
            for ratio in RATIOS]
    runs += [(f"target_{fraction:g}", lambda fraction=fraction: case_target(bench, ring, fraction))
             for fraction in TARGET_FRACTIONS]
    runs += [(case.__name__.removeprefix("case_"), lambda case=case: case(bench, ring))
             for case in (case_preset_entry, case_preset_rate, case_rate_change,
                          case_reference_stop, case_frequency_step, case_temperature_drift,
                          case_unreachable, case_bad_writes)]

    # Cases of the loss of lock, the reference watchdog and the bounded acquisition
    runs += [("frequency_step_0.5",
              lambda: case_frequency_step(bench, ring, "frequency_step_0.5")),
             ("drift_15", lambda: case_drift_loss(bench, ring))]
    runs += [(f"reference_stop_{cycles}",
              lambda cycles=cycles: case_reference_stop(bench, ring, cycles,
                                                        f"reference_stop_{cycles}"))
             for cycles in LONG_STOPS]
    runs += [(f"preset_write_{ratio}", lambda ratio=ratio: case_preset_write(bench, ring, ratio))
             for ratio in PRESET_WRITE_RATIOS]
    runs += [(case.__name__.removeprefix("case_"), lambda case=case: case(bench, ring))
             for case in (case_wrong_band_preset, case_wrong_band_override)]
    outcomes = []
    for name, run in runs:

        # Keep a case that raises as a miss, so that the cases after it still run
        try:
            outcome = await run()
        except ValueError as error:
            outcome = Outcome(name, "no error", f"raised: {error}", False)
        report(outcome.line())
        outcomes.append(outcome)
    return outcomes


# Lock times for the model bench

def false_lock_text(bench):
    if not bench.record.false_locks:
        return ""
    return f", locked outside the lock criteria in {len(bench.record.false_locks)} cycles"


def from_last_write(steps):
    """The steps from the last register write on, timed from it."""
    writes = [index for index, step in enumerate(steps) if step["step"].startswith("write")]
    if not writes:
        raise ValueError("the trace holds no register write")
    first = steps[writes[-1]]
    return [{**step, "cycle": step["cycle"] - first["cycle"],
             "time_ns": round(step["time_ns"] - first["time_ns"], 3)}
            for step in steps[writes[-1]:]]


async def lock_runs(bench, ratios, report):
    """Cold-start lock times per ratio, the rate change each way, and the trace steps."""
    ring = Ring(bench.blocks)
    for note in ring.notes:
        report(note)
    cold, acquire, trace, problems = {}, {}, {}, []
    for ratio in ratios:
        await bench.start_case()
        attempt = await cold_start(bench, ratio)
        stints = acquire_stints(bench.since(attempt.start))
        acquire[ratio] = max((length for length, _ in stints), default=0)
        if attempt.locked and not bench.record.false_locks:
            cold[ratio] = attempt.time_us(bench)
        else:
            problems.append(f"cold start at {ratio}: " + attempt.describe(bench, LOCK_LIMIT_US)
                            + false_lock_text(bench))
        if ratio == 16:
            trace["cold_start_16"] = from_last_write(bench.record.steps)
        report(f"cold start at {ratio}: " + attempt.describe(bench, LOCK_LIMIT_US))

    await bench.start_case()
    rates = {}
    attempt = await cold_start(bench, 13)
    if not attempt.locked or bench.record.false_locks:
        problems.append("cold start at 13 before the rate change: "
                        + attempt.describe(bench, LOCK_LIMIT_US) + false_lock_text(bench))
    else:
        await hold(bench, HOLD_CYCLES // 2)
        for name, ratio in (("rate_up_us", 24), ("rate_down_us", 13)):
            steps_before = len(bench.record.steps)
            start = await write_now(bench, ADDR_RATIO, ratio)
            step = await wait_lock(bench, start, leave_first=True)
            text = step.describe(bench, LOCK_LIMIT_US)
            trace[name.replace("_us", "")] = from_last_write(bench.record.steps[steps_before:])
            report(f"rate change to {ratio}: {text}")
            if not step.locked or not step.left_lock or bench.record.false_locks:
                problems.append(f"rate change to {ratio}: {text}" + false_lock_text(bench))
                break
            rates[name] = step.time_us(bench)
            await hold(bench, HOLD_CYCLES // 2)
    return {"cold_start_us": cold, "acquire_cycles": acquire, **rates, "trace": trace,
            "problems": problems}
