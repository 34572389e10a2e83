"""Divider ratio counts, high time and power."""

import math
import resource
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from weft import spice
from weft.wave import WaveError, crossings, edge_counts, frequency, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
RATIOS = range(13, 25)
POWER_RATIO = 24
PILOT_RATIO = 13
REF_HZ = 312.5e6
SOURCE_HZ = 8.25e9
PERIODS = 4
# One worker, because sign-off already runs one bench a core
WORKERS = 1
STEP = "2.4p"

# Step limit of the source runs
# The source runs let the step grow to 6 ps between edges, which cuts their cost by 25 to 45%.
# Against a 2.4 ps limit at ratio 13 (tt) and ratio 24 (ss), the counts were equal, the chain
# delay moved by under 4 ps and the high time by under 1 ps. The ring runs keep 2.4 ps, because
# at 6 ps their ring ran 1% slow and saved only a tenth of the time.
SOURCE_STEP_LIMIT = "6p"
EDGE_S = 30e-12

# Run lengths
# Each source run starts at the locked rate, long enough for the first real output edge after uic
# and its high pulse, then switches to 8.25 GHz. Counted periods start GUARD_PERIODS after the
# switch, longer than the chain's delay, so every edge that they count is at 8.25 GHz. The first
# of them may lie up to one period beyond that, and the spare periods cover the chain's delay.
LOCKED_S = 4.4e-9
POWER_LOCKED_S = 8.0e-9
GUARD_PERIODS = 2
SPARE_PERIODS = 6

# Fastest-ring run lengths
# The pilot ratio's run is sized for a ring as slow as PILOT_FLOOR_HZ and measures the ring. The
# other ratios are sized from that frequency with RING_MARGIN, so no corner pays for a guess.
RING_START_S = 0.5e-9
PILOT_FLOOR_HZ = 7.5e9
RING_MARGIN = 1.03

# Ring settling
# Counting starts at the first output edge after every later ring period lies within
# SETTLE_TOLERANCE of the run's last periods. A ring that takes longer than SETTLE_PERIODS of its
# periods fails the run, since the run length leaves one ratio of spare periods for it.
SETTLE_TOLERANCE = 0.01
SETTLE_PERIODS = 20
FINAL_PERIODS = 10

# Ring start-up settings, tried in turn
# The pilot keeps the first setting that starts, and the other fastest runs try it first. At ff
# the operating point finds no first step with 1 GOhm shunts and starts with 100 MOhm.
STARTS = (
    ("n1 held high, 1 GOhm shunts", "0.6", "1e9"),
    ("n1 held high, 100 MOhm shunts", "0.6", "1e8"),
    ("n1 held high, 10 GOhm shunts", "0.6", "1e10"),
    ("n1 held low, 1 GOhm shunts", "0", "1e9"),
)

SOURCE_NAMES = ["in", "fb", "idiv", "ibuf", "out0", "out1", "out2"]
FASTEST_NAMES = ["in", "fb"]

COMMON = """\
* supplies
Vdiv vdd_div 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* logic-level driver
.subckt drive in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; stands in for an ASAP7 inverter
Nn out in vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; stands in for an ASAP7 inverter
.ends drive

* divided clock load
.subckt fbload fb vdd vss
Npfd_p pfd_in fb vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; the detector's input stage
Npfd_n pfd_in fb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; the detector's input stage
Nflop_p flop_in fb vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; the retiming flop's input stage
Nflop_n flop_in fb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; the retiming flop's input stage
Nlogic_p logic_in fb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; one logic input
Nlogic_n logic_in fb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; one logic input
Cw_pfd_in pfd_in vss {cwire*cfac}
Cw_flop_in flop_in vss {cwire*cfac}
Cw_logic_in logic_in vss {cwire*cfac}
.ends fbload

* band 0
Vsegb segb 0 {vdd}
Xdrive_seg segb seg_off vdd_logic 0 drive

* divider and buffer on the ring's output tap
Xdiv n3 r0 r1 r2 r3 r4 fb vdd_div 0 divider
Xfbload fb vdd_logic 0 fbload
Xbuf n3 clkout vdd_buf 0 buf
Cser clkout 0 {10f*cfac}

* wire loads
Cw_r0 r0 0 {cwire*cfac}
Cw_r1 r1 0 {cwire*cfac}
Cw_r2 r2 0 {cwire*cfac}
Cw_r3 r3 0 {cwire*cfac}
Cw_r4 r4 0 {cwire*cfac}
Cw_seg_off seg_off 0 {cwire*cfac}
Cw_fb fb 0 {cwire*cfac}
Cw_clkout clkout 0 {cwire*cfac}
Cw_n3 n3 0 {cwire*cfac}
"""

SOURCE_STAGE = """\
* ring's output stage
.subckt ringstage in out vdd vss
Np_a p_mid in vdd vdd pmos_rvt l=20n nfin=105 asej=9.64e-14 adej=4.82e-14 psej=2.9e-06 pdej=3.4e-08  ; the ring's stacked inverter
Np_b out in p_mid vdd pmos_rvt l=20n nfin=105 asej=4.82e-14 adej=9.64e-14 psej=3.4e-08 pdej=2.9e-06  ; the ring's stacked inverter
Nn_a out in n_mid vss nmos_rvt l=20n nfin=90 asej=4.13e-14 adej=8.26e-14 psej=3.4e-08 pdej=2.5e-06  ; the ring's stacked inverter
Nn_b n_mid in vss vss nmos_rvt l=20n nfin=90 asej=8.26e-14 adej=4.13e-14 psej=2.5e-06 pdej=3.4e-08  ; the ring's stacked inverter
Cw_p_mid p_mid vss {cwire*cfac}
Cw_n_mid n_mid vss {cwire*cfac}
.ends ringstage

* source with the ring's edge rate, locked rate first
Vsrc vdd_src 0 {vdd}
{clock}
Xstage clk n3 vdd_src 0 ringstage
Cw_clk clk 0 {cwire*cfac}

* ring's own loads on n3
* A copy of ring stage 1 loads n3 with the gates that the ring hangs on it, because that gate
* load is most of the tap's capacitance and sets the edge rate at the divider's input.
Xring_input n3 n1 vdd_src 0 ringstage
Xbank n3 seg_off seg_off seg_off seg_off seg_off seg_off seg_off seg_off seg_off seg_off seg_off
+ seg_off seg_off seg_off seg_off 0 capbank
Cw_n1 n1 0 {cwire*cfac}
"""

RING = """\
* ring at band 0 and full code, bias on
Vring vdd_ring 0 {vdd}
Venb enb 0 0
Xdrive_en enb en vdd_logic 0 drive
Vsteer steer 0 {vdd}
Xdrive_steer steer steerb vdd_logic 0 drive
Xbias en vbp vbn vdd_ring 0 bias
Xdac steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb
+ steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb steerb vbp vctl vdd_ring 0 dac
Xvco vctl seg_off seg_off seg_off seg_off seg_off seg_off seg_off seg_off seg_off seg_off seg_off
+ seg_off seg_off seg_off seg_off n1 n2 n3 vdd_ring 0 vco
Cw_en en 0 {cwire*cfac}
Cw_steerb steerb 0 {cwire*cfac}
Cw_vbp vbp 0 {cwire*cfac}
Cw_vbn vbn 0 {cwire*cfac}
Cw_vctl vctl 0 {cwire*cfac}
Cw_n1 n1 0 {cwire*cfac}
Cw_n2 n2 0 {cwire*cfac}

* ring start-up
* Hold n1 while the operating point is solved, because the solver finds no start for the ring
* from its balance point. The bias lines and vctl take guesses only, so that they start at the
* corner's own levels. Holding them at the typical levels left the ss ring settling for 12 ns.
* The divider's latch loops need a shunt on every node, and even 100 MOhm leaks under 8 nA.
.ic v(n1)={hold}
.nodeset v(vbp)=0.48 v(vbn)=0.345 v(vctl)=0.43
.options itl1=1000 itl6=1000 rshunt={shunt}
"""


def ratio_bits(ratio):
    """Source lines for the ratio bits, each the complement of its bit since the driver inverts."""
    if not 0 < ratio < 32:
        raise WaveError(f"ratio {ratio} does not fit five bits")
    lines = ["* ratio bits"]
    for bit in range(5):
        level = "0" if (ratio >> bit) & 1 else "{vdd}"
        lines.append(f"Vrb{bit} rb{bit} 0 {level}")
        lines.append(f"Xdrive_r{bit} rb{bit} r{bit} vdd_logic 0 drive")
    return "\n".join(lines) + "\n"


def source_plan(ratio):
    """(locked period, locked periods, fast periods) of a source run.

    The locked part ends on a whole period, and its end is the switch to 8.25 GHz.
    """
    period = 1 / (ratio * REF_HZ)
    locked = POWER_LOCKED_S if ratio == POWER_RATIO else LOCKED_S
    fast = (PERIODS + 1) * ratio + SPARE_PERIODS
    return period, math.ceil(locked / period - 1e-9), fast


def switch_time(ratio):
    period, count, _ = source_plan(ratio)
    return count * period


def count_start(ratio):
    """Earliest output edge that starts a counted period, once the chain runs at 8.25 GHz."""
    return switch_time(ratio) + GUARD_PERIODS / SOURCE_HZ


def source_stop(ratio):
    _, _, fast = source_plan(ratio)
    return switch_time(ratio) + fast / SOURCE_HZ


def fastest_stop(ratio, ring_hz):
    """Run length for the first output edge, four counted periods after it and the spares."""
    return RING_START_S + ((PERIODS + 2) * ratio + SPARE_PERIODS) * RING_MARGIN / ring_hz


def clock_source(segments, edge=EDGE_S):
    """PWL clock of (period, count) segments, each period rising at its start for edge seconds."""
    points = [(0.0, "0")]
    start = 0.0
    for period, count in segments:
        if not period > 2 * edge or count < 1:
            raise WaveError(f"cannot draw {count} periods of {period:g} s with {edge:g} s edges")
        for _ in range(count):
            points += [(start, "0"), (start + edge, "{vdd}"), (start + period / 2, "{vdd}"),
                       (start + period / 2 + edge, "0")]
            start += period
    points.append((start, "0"))
    pairs = [f"{t:.6e} {v}" for t, v in points[1:]]
    rows = [" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return "Vclk clk 0 pwl(" + "\n+ ".join(rows) + ")"


def deck(corner, kind, ratio, ring_hz=PILOT_FLOOR_HZ, setting=0):
    """One run's deck, a source run or a fastest-ring run at one ratio and start setting."""
    parts = [f"* divider {kind} run at ratio {ratio}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {ROOT / 'levels/divider.sp'}"]
    if kind == "source":
        period, locked, fast = source_plan(ratio)
        clock = clock_source([(period, locked), (1 / SOURCE_HZ, fast)])
        parts += ["", SOURCE_STAGE.replace("{clock}", clock)]
        stop, start, limit = source_stop(ratio), " uic", SOURCE_STEP_LIMIT
        probes = "v(n3) v(fb) i(vdiv) i(vbuf) v(xdiv.out0) v(xdiv.out1) v(xdiv.out2)"
    elif kind == "fastest":
        _, hold, shunt = STARTS[setting]
        parts += [f".include {ROOT / 'levels/vco.sp'}", "",
                  RING.replace("{hold}", hold).replace("{shunt}", shunt)]
        stop, start, probes = fastest_stop(ratio, ring_hz), "", "v(n3) v(fb)"
        limit = STEP
    else:
        raise WaveError(f"unknown run kind {kind!r}")
    parts += [COMMON, ratio_bits(ratio), f"""\
.control
option method=trap

* run and write the waves
* Source runs start from uic, because the divider's latch loops have no clean operating point.
* The ring runs start from the operating point with n1 held.
tran {STEP} {stop:.6e} 0 {limit}{start}
wrdata {kind}_{ratio}.txt {probes}
echo {spice.DONE}
.endc
.end
"""]
    return "\n".join(parts)


def wave_path(folder, kind, ratio):
    return Path(folder) / f"{kind}_{ratio}" / f"{kind}_{ratio}.txt"


def until(waves, stop):
    """The waves cut at time stop."""
    return {name: (t[t <= stop], v[t <= stop]) for name, (t, v) in waves.items()}


def output_counts(t, vin, vout, level, periods=PERIODS, after=0.0):
    """Input rising edges in each of the first output periods that start after time after.

    The record's first output edge never starts a period, since the chain may start in any legal
    state. Each period counts the input periods between its output edges' places among the input
    edges (wave.edge_counts), so a chain delay near a whole input period does not flip the count.
    Returns an empty list when the output has fewer edges within the input edges than the
    periods need.
    """
    inputs = crossings(t, vin, level, "rise")
    outputs = crossings(t, vout, level, "rise")[1:]
    outputs = outputs[(outputs > after) & (outputs < inputs[-1])] if inputs.size else outputs[:0]
    if outputs.size < periods + 1 or outputs[0] < inputs[0]:
        return []
    return edge_counts(inputs, outputs[:periods + 1])


def settle_time(t, v, level, tolerance=SETTLE_TOLERANCE, limit=SETTLE_PERIODS,
                final=FINAL_PERIODS):
    """Start of the first ring period from which every period lies within tolerance of the last.

    The reference is the mean of the record's last final periods. A ring that has not settled
    within limit periods raises, because its counts would not be at its fastest frequency.
    """
    rises = crossings(t, v, level, "rise")
    periods = np.diff(rises)
    if periods.size < limit + final:
        raise WaveError(f"only {periods.size} ring periods, need {limit + final} to judge settling")
    settled = periods[-final:].mean()
    outside = np.nonzero(np.abs(periods / settled - 1) > tolerance)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    if first > limit:
        raise WaveError(f"ring still moving after {first} periods, more than {limit}; "
                        f"period {1e12 * periods[first - 1]:.1f} ps against "
                        f"{1e12 * settled:.1f} ps at the end")
    return float(rises[first])


def ratio_is_right(counts, ratio, periods=PERIODS):
    """True when every counted output period holds exactly ratio input edges."""
    return len(counts) == periods and all(count == ratio for count in counts)


def high_times(t, v, level):
    """Length of each complete high pulse after the first rising edge."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise WaveError(f"only {rises.size} rising edges, need two")
    highs = []
    for start in rises[1:]:
        later = falls[falls > start]
        if later.size:
            highs.append(later[0] - start)
    if not highs:
        raise WaveError("no complete high pulse")
    return np.array(highs)


def chain_delays(t, stages, level):
    """Delay from an input edge to each output rising edge, through a ripple chain.

    stages holds the signals from the chain input to its output. Each output edge is traced back
    through the latest rising edge of every earlier stage, since the chain's latency can exceed
    one input period.
    """
    edges = [crossings(t, v, level, "rise") for v in stages]
    delays = []
    for edge in edges[-1][1:]:
        time = edge
        for earlier in reversed(edges[:-1]):
            before = earlier[earlier < time]
            if not before.size:
                break
            time = before[-1]
        else:
            delays.append(edge - time)
    if not delays:
        raise WaveError("no output edge traces back to an input edge")
    return np.array(delays)


def average_power(t, current, supply, start, stop):
    """Mean power drawn from a supply between two times (ngspice source currents are negative)."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if not stop > start or start < t[0] or stop > t[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveError("fewer than two points in the power window")
    energy = np.trapezoid(-current[inside] * supply, t[inside])
    return energy / (t[inside][-1] - t[inside][0])


def span(values):
    """Least and greatest of a set of figures."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveError("no finite values to compare")
    return float(values.min()), float(values.max())


def count_run(waves, ratio, after=0.0):
    """(counts, right, input frequency) of one run from its input and divided clock."""
    t, vin = waves["in"]
    _, vout = waves["fb"]
    level = 0.5 * float(np.max(vin))
    counts = output_counts(t, vin, vout, level, after=after)
    hz = frequency(t, vin, level, periods=10, after=after)
    return counts, ratio_is_right(counts, ratio), hz


def locked_run(waves, supply, ratio):
    """(high times, chain delays) over the locked part of a source run."""
    locked = until(waves, switch_time(ratio))
    t, vfb = locked["fb"]
    level = 0.5 * supply
    highs = high_times(t, vfb, level)
    stages = [locked[name][1] for name in ("in", "out0", "out1", "out2", "fb")]
    return highs, chain_delays(t, stages, level)


def locked_power(waves, supply, ratio):
    """Divider and buffer power over the last whole output period of the locked part."""
    locked = until(waves, switch_time(ratio))
    t, vfb = locked["fb"]
    rises = crossings(t, vfb, 0.5 * supply, "rise")
    if rises.size < 3:
        raise WaveError(f"{rises.size} divided clock edges at the locked rate, the power needs three")
    start, stop = rises[-2], rises[-1]
    return (average_power(t, locked["idiv"][1], supply, start, stop),
            average_power(t, locked["ibuf"][1], supply, start, stop))


def run_one(corner, kind, ratio, ring_hz=PILOT_FLOOR_HZ, setting=0):
    """Simulate one run in its own folder and return its waves and the start setting used.

    A fastest run that fails tries the other start settings in turn, first given first.
    """
    folder = spice.prepare(corner.folder / f"{kind}_{ratio}")
    path = folder / f"{kind}_{ratio}.sp"
    order = [setting] + [other for other in range(len(STARTS)) if other != setting]
    if kind == "source":
        order = [0]
    for attempt, index in enumerate(order):
        path.write_text(deck(corner, kind, ratio, ring_hz, index))
        try:
            spice.run(path, folder)
            return read_run(corner.folder, kind, ratio), index
        except spice.SpiceError as error:
            if attempt == len(order) - 1:
                raise
            print(f"{kind} run at ratio {ratio} failed with {STARTS[index][0]} ({error}); "
                  f"trying {STARTS[order[attempt + 1]][0]}", flush=True)


def read_run(folder, kind, ratio):
    """Waves of one run from its folder, named as the deck wrote them."""
    names = SOURCE_NAMES if kind == "source" else FASTEST_NAMES
    return read_wrdata(wave_path(folder, kind, ratio), names)


def cost(kind, ratio, ring_hz):
    """Rough CPU seconds of a run, to start the longest first."""
    if kind == "source":
        return 2.9e9 * source_stop(ratio)
    return 13 + 7.3e9 * fastest_stop(ratio, ring_hz)


def simulate(corner, workers=WORKERS):
    """Run every source and fastest run, at most workers at a time.

    The pilot's ring frequency sizes the other fastest runs, so the pilot starts first. Returns
    {(kind, ratio): waves} and the frequency used. The first failure cancels what is left.
    """
    ring_hz, start_setting = PILOT_FLOOR_HZ, 0
    sources = sorted((("source", ratio) for ratio in RATIOS), key=lambda run: -cost(*run, ring_hz))
    pending = [("fastest", PILOT_RATIO)] + sources
    results = {}
    total = 2 * len(RATIOS)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = {}
        try:
            while pending or running:
                while pending and len(running) < workers:
                    kind, ratio = pending.pop(0)
                    job = pool.submit(run_one, corner, kind, ratio, ring_hz, start_setting)
                    running[job] = (kind, ratio)
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for job in done:
                    kind, ratio = running.pop(job)
                    results[(kind, ratio)], used = job.result()
                    print(f"{kind} run at ratio {ratio} done, {len(results)} of {total} after "
                          f"{time.monotonic() - start:.0f} s", flush=True)
                    if (kind, ratio) == ("fastest", PILOT_RATIO):
                        ring_hz, start_setting = pilot_frequency(results[(kind, ratio)]), used
                        print(f"pilot ring runs at {ring_hz / 1e9:.3f} GHz, started with "
                              f"{STARTS[used][0]}", flush=True)
                        pending += [("fastest", other) for other in RATIOS if other != PILOT_RATIO]
                        pending.sort(key=lambda run: -cost(*run, ring_hz))
        except BaseException:
            for job in running:
                job.cancel()
            raise
    return results, ring_hz


def pilot_frequency(waves):
    t, vin = waves["in"]
    level = 0.5 * float(np.max(vin))
    return frequency(t, vin, level, periods=10, after=t[-1] / 2)


def figures(results, supply):
    """Bench figures from the waves of every run, printing each ratio's result."""
    wrong, source_hz = 0, []
    highs, delays = [], []
    for ratio in RATIOS:
        waves = results[("source", ratio)]
        counts, right, hz = count_run(waves, ratio, after=count_start(ratio))
        high, delay = locked_run(waves, supply, ratio)
        wrong += 0 if right else 1
        source_hz.append(hz)
        highs.extend(high)
        delays.extend(delay)
        print(f"source ratio {ratio}: counts {counts} {'right' if right else 'WRONG'}, "
              f"high {1e9 * high.min():.3f} to {1e9 * high.max():.3f} ns at the locked rate, "
              f"delay {1e12 * delay.mean():.1f} ps", flush=True)
    divider_w, buffer_w = locked_power(results[("source", POWER_RATIO)], supply, POWER_RATIO)

    wrong_fastest, ring_hz = 0, []
    for ratio in RATIOS:
        waves = results[("fastest", ratio)]
        t, vin = waves["in"]
        settled = settle_time(t, vin, 0.5 * float(np.max(vin)))
        counts, right, hz = count_run(waves, ratio, after=settled)
        wrong_fastest += 0 if right else 1
        ring_hz.append(hz)
        print(f"fastest ratio {ratio}: ring settled at {1e9 * settled:.3f} ns, "
              f"{hz / 1e9:.3f} GHz, counts {counts} {'right' if right else 'WRONG'}", flush=True)

    high_low, high_high = span(highs)
    delay_low, delay_high = span(delays)
    return {
        "fin_ghz": np.mean(source_hz) / 1e9,
        "ratios": len(RATIOS),
        "wrong_ratios": wrong,
        "fb_high_min_ns": 1e9 * high_low,
        "fb_high_max_ns": 1e9 * high_high,
        "fb_delay_min_ps": 1e12 * delay_low,
        "fb_delay_max_ps": 1e12 * delay_high,
        "divider_mw": 1e3 * divider_w,
        "buffer_mw": 1e3 * buffer_w,
        "ring_ghz": np.mean(ring_hz) / 1e9,
        "wrong_at_fastest": wrong_fastest,
    }


def main():
    corner = spice.Corner.from_env()
    print(f"div at {corner.name}: {2 * len(RATIOS)} runs on {WORKERS} workers", flush=True)
    start = time.monotonic()
    results, _ = simulate(corner)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"runs took {(time.monotonic() - start) / 60:.2f} min and "
          f"{(used.ru_utime + used.ru_stime) / 60:.2f} CPU min", flush=True)
    for name, value in figures(results, corner.vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveError, spice.SpiceError, OSError) as error:
        print(f"div failed: {error}", file=sys.stderr)
        sys.exit(1)
