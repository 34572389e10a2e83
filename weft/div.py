"""Divider ratio counts, high time and power."""

import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from weft import spice
from weft.flop import subcircuit
from weft.wave import WaveError, crossings, edge_counts, frequency, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
RATIOS = range(13, 25)
POWER_RATIO = 24
REF_HZ = 312.5e6
SOURCE_HZ = 8.25e9
PERIODS = 4
STEP = "2.4p"

# Step limit of the source run
# The source run lets the step grow to 6 ps between edges, which cuts its cost by 25 to 45%.
# Against a 2.4 ps limit at ratio 13 (tt) and ratio 24 (ss), the counts were equal, the chain
# delay moved by under 4 ps and the high time by under 1 ps. The ring runs keep 2.4 ps, because
# at 6 ps their ring ran 1% slow and saved only a tenth of the time.
SOURCE_STEP_LIMIT = "6p"
EDGE_S = 30e-12

# Segment guards
# Every run steps the ratio lines through the ratios in turn. The last active cell reads its
# ratio bit after the output edge that starts a period, and the other cells read theirs while its
# modulus is asserted, so every output period is decided within itself. Only the period in
# progress at a ratio switch may mix old and new bits, and it ends within the bitwise OR of the
# two ratios, or the chain's longest period when the range extension bit moves. A segment counts
# from the first output edge GUARD_PERIODS after its switch, which passes over a glitch on the
# output select and an edge that left the chain at the old rate. The chain's delay is up to
# 192 ps at tt and 241 ps at ss, two periods at 8.25 GHz. The run's first segment starts
# from uic or a held ring and waits START_OUTPUTS output periods. The spare periods cover the
# chain's delay with a period to spare.
# One start output is enough, because in the CI run of commit 8bf461c every run at tt, ss and ff
# counted its ratio from the second output period on, after a first one of 7 to 13 periods.
GUARD_PERIODS = 3
EXTENSION_BIT = 4
LONGEST_PERIOD = 31
START_OUTPUTS = 1
SPARE_PERIODS = 3

# Locked segments
# After its count at 8.25 GHz each ratio runs at its locked rate with the ratio unchanged. High
# pulses and chain delays count from LOCKED_GUARD_PERIODS after the rate switch, longer than the
# chain's delay, and the segment holds one output period and HIGH_WINDOW_S for a whole pulse.
# The power ratio's segment holds one more output period, for a whole period of current.
# The window covers the chain's delay and the longest high pulse, 241 ps and 1.871 ns at ss in the
# CI run of commit 8bf461c, with 0.09 ns to spare before the extra input period.
# At ratios 13 to 15 the high pulses differ by up to 12 ps from one to the next (ratio 14 at ss in
# that run), so the least high time moves by that much with the pulses that a window holds.
LOCKED_GUARD_PERIODS = 3
HIGH_WINDOW_S = 2.2e-9

# Fastest-ring run lengths
# A short pilot run measures the settled ring, and the stepped run's segments are sized from
# that frequency with RING_MARGIN, so no corner pays for a guess. The pilot is sized for a ring
# as slow as PILOT_FLOOR_HZ. In the CI run of commit 8bf461c the stepped ring ran within 0.03% of
# its pilot at tt, ss and ff, so a 1% margin holds every count.
RING_START_S = 0.5e-9
PILOT_FLOOR_HZ = 7.5e9
RING_MARGIN = 1.01

# Ring settling
# Counting starts at the first output edge after every later ring period lies within
# SETTLE_TOLERANCE of the run's last periods. A ring that takes longer than SETTLE_PERIODS of its
# periods fails the run, and the first segment waits that long before its guard.
# In the CI run of commit 8bf461c the ring settled within 5 of its periods at tt, ss and ff.
SETTLE_TOLERANCE = 0.01
SETTLE_PERIODS = 10
FINAL_PERIODS = 10
PILOT_PERIODS = SETTLE_PERIODS + FINAL_PERIODS + 10

# Ring start-up settings, tried in turn
# The pilot keeps the first setting that starts, and the stepped run tries it first. At ff the
# operating point finds no first step with 1 GOhm shunts and starts with 100 MOhm.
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
Xbias en vbp vdd_ring 0 bias
Xdac steerb steerb steerb steerb steerb steerb vbp vctl vdd_ring 0 dac_full_code
Xvco vctl seg_off seg_off seg_off seg_off seg_off seg_off seg_off seg_off seg_off seg_off seg_off
+ seg_off seg_off seg_off seg_off n1 n2 n3 vdd_ring 0 vco
Cw_en en 0 {cwire*cfac}
Cw_steerb steerb 0 {cwire*cfac}
Cw_vbp vbp 0 {cwire*cfac}
Cw_vctl vctl 0 {cwire*cfac}
Cw_n1 n1 0 {cwire*cfac}
Cw_n2 n2 0 {cwire*cfac}

* ring start-up
* Hold n1 while the operating point is solved, because the solver finds no start for the ring
* from its balance point. The bias lines and vctl take guesses only, so that they start at the
* corner's own levels. Holding them at the typical levels left the ss ring settling for 12 ns.
* The divider's latch loops need a shunt on every node, and even 100 MOhm leaks under 8 nA.
* KLU took the tt pilot from 48 s to 38 s against ngspice's default solver, with the ring's
* frequency equal to seven digits. A source run of ratios 23 and 24 gained nothing from it.
.ic v(n1)={hold}
.nodeset v(vbp)=0.48 v(vctl)=0.43
.options klu itl1=1000 itl6=1000 rshunt={shunt}
"""


# Unary DAC cells folded into one
# At full code every unary cell of the DAC steers into vctl with the same gates, so the ring runs
# use one cell whose devices and wires carry m times the cell count. That is the same circuit
# while the cells match, and it spares the solver 180 of the ring deck's devices. At tt the folded
# DAC's current into vctl matched the whole DAC's to 1e-7 of its swing, at 0.43 V and 0.2 V and
# under a 10 GHz swing of 0.1 V on vctl, without node shunts. The tt pilot took 48 s in place of
# 59 s. The fold also drops the shunts of 90 internal nodes, which leaked 0.15 uA from the whole
# DAC with 1 GOhm shunts and 1.5 uA with 100 MOhm (operating points at ff). So the stepped ring
# ran faster than in the CI run of commit 8bf461c by 0.08% at tt, 0.12% at ss and 0.46% at ff,
# where it starts with 100 MOhm shunts, and every other figure stayed within its noise.
UNARY = re.compile(r"(cell|unitb)\d+")


def folded_dac(netlist, name="dac", folded="dac_full_code"):
    """The DAC subcircuit with its identical unary cells folded into cell 1, renamed folded.

    Every unary cell and steer port is renamed to cell 1's, identical lines are merged with m
    multiplied by their number, and the ports keep one unary steer line. Raises unless every
    renamed line occurs once for each unary cell, since only identical cells fold.
    """
    try:
        lines = subcircuit(Path(netlist).read_text(), name)
    except spice.SpiceError as error:
        raise WaveError(f"{error} in {netlist}") from error
    body = [line.split(";")[0].strip() for line in lines[1:-1]
            if line.strip() and not line.lstrip().startswith("*")]

    ports = lines[0].split()[2:]
    cells = len({port for port in ports if UNARY.fullmatch(port)})
    if cells < 2:
        raise WaveError(f"subcircuit {name} has {cells} unary steer ports, nothing to fold")
    counts, order = {}, []
    for line in body:
        renamed = UNARY.sub(lambda match: match.group(1) + "1", line)
        if renamed not in counts:
            order.append((renamed, bool(UNARY.search(line))))
        counts[renamed] = counts.get(renamed, 0) + 1

    merged = []
    for renamed, unary in order:
        count = counts[renamed]
        if count != (cells if unary else 1):
            raise WaveError(f"line {renamed!r} occurs {count} times over {cells} unary cells")
        if unary:
            fields = renamed.split()
            given = [i for i, field in enumerate(fields) if field.lower().startswith("m=")]
            if given:
                fields[given[0]] = f"m={int(fields[given[0]][2:]) * cells}"
            else:
                fields.append(f"m={cells}")
            renamed = " ".join(fields)
        merged.append(renamed)
    names = [line.split()[0].lower() for line in merged]
    if len(set(names)) != len(names):
        raise WaveError(f"folding {name} leaves two elements of one name")
    kept = list(dict.fromkeys(UNARY.sub(lambda match: match.group(1) + "1", port)
                              for port in ports))
    return "\n".join([f".subckt {folded} " + " ".join(kept), *merged, f".ends {folded}"]) + "\n"


@dataclass(frozen=True)
class Segment:
    """A stretch of a run at one ratio and one input period.

    Measurements start guard seconds after the segment's start and end at its stop.
    """

    ratio: int
    rate: str
    start: float
    period: float
    count: int
    guard: float

    @property
    def stop(self):
        return self.start + self.count * self.period

    @property
    def after(self):
        return self.start + self.guard


def chain(parts):
    """Segments from (ratio, rate, period, count, guard periods), each starting where the last stops."""
    segments, start = [], 0.0
    for ratio, rate, period, count, guard in parts:
        if count < 1 or not 0 <= guard < count:
            raise WaveError(f"segment of {count} periods cannot wait {guard} periods")
        segments.append(Segment(ratio, rate, start, period, count, guard * period))
        start = segments[-1].stop
    return segments


def switch_wait(index, ratio, previous):
    """Input periods from a segment's switch within which its first counted output edge comes."""
    if index == 0:
        return switch_guard(index, ratio) + ratio
    if (ratio ^ previous) >> EXTENSION_BIT & 1:
        return GUARD_PERIODS + LONGEST_PERIOD
    return GUARD_PERIODS + (ratio | previous)


def switch_guard(index, ratio):
    """Input periods after a segment's switch before which no output edge starts a count."""
    return START_OUTPUTS * ratio + GUARD_PERIODS if index == 0 else GUARD_PERIODS


def locked_count(ratio):
    """Locked-rate periods for a whole high pulse, or a whole output period at the power ratio."""
    period = 1 / (ratio * REF_HZ)
    outputs = 2 if ratio == POWER_RATIO else 1
    return (LOCKED_GUARD_PERIODS + outputs * ratio + math.ceil(HIGH_WINDOW_S / period - 1e-9)
            + 1)


def source_segments(ratios=RATIOS):
    """Each ratio counted at 8.25 GHz after its switch, then held at its locked rate."""
    parts, previous = [], 0
    for index, ratio in enumerate(ratios):
        count = switch_wait(index, ratio, previous) + PERIODS * ratio + SPARE_PERIODS
        parts.append((ratio, "fast", 1 / SOURCE_HZ, count, switch_guard(index, ratio)))
        parts.append((ratio, "locked", 1 / (ratio * REF_HZ), locked_count(ratio),
                      LOCKED_GUARD_PERIODS))
        previous = ratio
    return chain(parts)


def fastest_segments(ring_hz, ratios=RATIOS):
    """Each ratio counted on the ring, the first after the ring's start and settling.

    Each segment's period is the ring's measured period stretched by RING_MARGIN, so that the
    segment holds at least its count of real ring periods.
    """
    period = RING_MARGIN / ring_hz
    parts, previous = [], 0
    for index, ratio in enumerate(ratios):
        lead = math.ceil(RING_START_S / period) + SETTLE_PERIODS if index == 0 else 0
        count = lead + switch_wait(index, ratio, previous) + PERIODS * ratio + SPARE_PERIODS
        parts.append((ratio, "ring", period, count, lead + switch_guard(index, ratio)))
        previous = ratio
    return chain(parts)


def pilot_segments():
    """One ratio, long enough for the ring to start, settle and be measured."""
    period = 1 / PILOT_FLOOR_HZ
    return chain([(RATIOS[0], "ring", period, math.ceil(RING_START_S / period) + PILOT_PERIODS,
                   0)])


def ratio_bits(segments, edge=EDGE_S):
    """PWL sources for the ratio bits, each the complement of its bit since the driver inverts.

    A bit moves at the start of the first segment of a new ratio, over edge seconds.
    """
    changes = []
    for segment in segments:
        if not 0 < segment.ratio < 32:
            raise WaveError(f"ratio {segment.ratio} does not fit five bits")
        if not changes or changes[-1][1] != segment.ratio:
            changes.append((segment.start, segment.ratio))
    lines = ["* ratio bits"]
    for bit in range(5):
        points = []
        for start, ratio in changes:
            level = "0" if (ratio >> bit) & 1 else "{vdd}"
            if points:
                points.append(f"{start:.6e} {points[-1].split()[1]}")
                start += edge
            points.append(f"{start:.6e} {level}")
        rows = [" ".join(points[i:i + 4]) for i in range(0, len(points), 4)]
        lines.append(f"Vrb{bit} rb{bit} 0 pwl(" + "\n+ ".join(rows) + ")")
        lines.append(f"Xdrive_r{bit} rb{bit} r{bit} vdd_logic 0 drive")
    return "\n".join(lines) + "\n"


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


def deck(corner, name, segments, setting=0):
    """A run's deck, the source run or a ring run (pilot or stepped) at one start setting."""
    first, last = segments[0].ratio, segments[-1].ratio
    parts = [f"* divider {name} run, ratios {first} to {last}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {ROOT / 'levels/divider.sp'}"]
    if name == "source":
        clock = clock_source([(segment.period, segment.count) for segment in segments])
        parts += ["", SOURCE_STAGE.replace("{clock}", clock)]
        start, limit = " uic", SOURCE_STEP_LIMIT
        probes = "v(n3) v(fb) i(vdiv) i(vbuf) v(xdiv.out0) v(xdiv.out1) v(xdiv.out2)"
    elif name in ("pilot", "fastest"):
        _, hold, shunt = STARTS[setting]
        parts += [f".include {ROOT / 'levels/vco.sp'}", "", folded_dac(corner.netlist),
                  RING.replace("{hold}", hold).replace("{shunt}", shunt)]
        start, limit, probes = "", STEP, "v(n3) v(fb)"
    else:
        raise WaveError(f"unknown run {name!r}")
    parts += [COMMON, ratio_bits(segments), f"""\
.control
option method=trap

* run and write the waves
* The source run starts from uic, because the divider's latch loops have no clean operating
* point. The ring runs start from the operating point with n1 held.
save {probes}
tran {STEP} {segments[-1].stop:.6e} 0 {limit}{start}
wrdata {name}.txt {probes}
echo {spice.DONE}
.endc
.end
"""]
    return "\n".join(parts)


def wave_path(folder, name):
    return Path(folder) / name / f"{name}.txt"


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


def switch_counts(t, vin, vout, level, start):
    """Input periods in every whole output period from the one in progress at time start.

    The log shows them, so that a reader sees how soon the divider takes a new ratio.
    """
    inputs = crossings(t, vin, level, "rise")
    outputs = crossings(t, vout, level, "rise")
    if inputs.size < 2:
        return []
    outputs = outputs[(outputs > inputs[0]) & (outputs < inputs[-1])]
    before = np.nonzero(outputs <= start)[0]
    outputs = outputs[before[-1]:] if before.size else outputs
    return edge_counts(inputs, outputs) if outputs.size > 1 else []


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


def high_times(t, v, level, after=None, before=None):
    """Length of each complete high pulse that rises after time after and falls before before.

    Without after, the record's first rising edge is passed over.
    """
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if after is None:
        if rises.size < 2:
            raise WaveError(f"only {rises.size} rising edges, need two")
        rises = rises[1:]
    else:
        rises = rises[rises > after]
    highs = []
    for start in rises:
        later = falls[falls > start]
        if later.size and (before is None or later[0] < before):
            highs.append(later[0] - start)
    if not highs:
        raise WaveError("no complete high pulse")
    return np.array(highs)


def chain_delays(t, stages, level, after=None):
    """Delay from an input edge to each output rising edge, through a ripple chain.

    stages holds the signals from the chain input to its output. Each output edge is traced back
    through the latest rising edge of every earlier stage, since the chain's latency can exceed
    one input period. Without after, the record's first output edge is passed over.
    """
    edges = [crossings(t, v, level, "rise") for v in stages]
    outputs = edges[-1][1:] if after is None else edges[-1][edges[-1] > after]
    delays = []
    for edge in outputs:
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


def count_segment(waves, segment):
    """(counts, right, input frequency, counts from the switch) of one segment."""
    cut = until(waves, segment.stop)
    t, vin = cut["in"]
    _, vout = cut["fb"]
    if t.size < 2 or t[-1] < segment.stop - segment.period:
        raise WaveError(f"record ends at {t[-1] if t.size else 0:g} s, before the segment at "
                        f"ratio {segment.ratio} stops at {segment.stop:g} s")
    level = 0.5 * float(np.max(vin))
    counts = output_counts(t, vin, vout, level, after=segment.after)
    hz = frequency(t, vin, level, periods=10, after=segment.after)
    return (counts, ratio_is_right(counts, segment.ratio), hz,
            switch_counts(t, vin, vout, level, segment.start))


def locked_segment(waves, supply, segment):
    """(high times, chain delays) of one locked segment."""
    cut = until(waves, segment.stop)
    t, vfb = cut["fb"]
    if t.size < 2 or t[-1] < segment.stop - segment.period:
        raise WaveError(f"record ends before the locked segment at ratio {segment.ratio}")
    level = 0.5 * supply
    highs = high_times(t, vfb, level, after=segment.after, before=segment.stop)
    stages = [cut[name][1] for name in ("in", "out0", "out1", "out2", "fb")]
    return highs, chain_delays(t, stages, level, after=segment.after)


def locked_power(waves, supply, segment):
    """Divider and buffer power over the last whole output period of a locked segment."""
    cut = until(waves, segment.stop)
    t, vfb = cut["fb"]
    rises = crossings(t, vfb, 0.5 * supply, "rise")
    rises = rises[rises > segment.after]
    if rises.size < 2:
        raise WaveError(f"{rises.size} divided clock edges in the locked segment, the power "
                        f"needs two")
    start, stop = rises[-2], rises[-1]
    return (average_power(t, cut["idiv"][1], supply, start, stop),
            average_power(t, cut["ibuf"][1], supply, start, stop))


def run_one(corner, name, segments, setting=0):
    """Simulate one run in its own folder and return its waves and the start setting used.

    A ring run that fails tries the other start settings in turn, first given first.
    """
    folder = spice.prepare(corner.folder / name)
    path = folder / f"{name}.sp"
    order = [setting] + [other for other in range(len(STARTS)) if other != setting]
    if name == "source":
        order = [0]
    for attempt, index in enumerate(order):
        path.write_text(deck(corner, name, segments, index))
        try:
            spice.run(path, folder)
            return read_run(corner.folder, name), index
        except spice.SpiceError as error:
            if attempt == len(order) - 1:
                raise
            print(f"{name} run failed with {STARTS[index][0]} ({error}); "
                  f"trying {STARTS[order[attempt + 1]][0]}", flush=True)


def read_run(folder, name):
    """Waves of one run from its folder, named as the deck wrote them."""
    names = SOURCE_NAMES if name == "source" else FASTEST_NAMES
    return read_wrdata(wave_path(folder, name), names)


def pilot_frequency(waves):
    """Frequency of the pilot's ring over its last periods, once it has settled."""
    t, vin = waves["in"]
    level = 0.5 * float(np.max(vin))
    settled = settle_time(t, vin, level)
    return frequency(t, vin, level, periods=FINAL_PERIODS, after=settled)


def simulate(corner, timers=None):
    """Run the pilot, the stepped ring run and the source run, one at a time.

    Returns {name: (segments, waves)}. timers, when given, gets each run's wall and CPU
    minutes as NAME_minutes and NAME_cpu_minutes.
    """
    start = time.monotonic()
    timers = {} if timers is None else timers
    marks = [time.monotonic(), spice.cpu_minutes()]

    def done(name, segments):
        now, cpu = time.monotonic(), spice.cpu_minutes()
        timers[f"{name}_minutes"] = (now - marks[0]) / 60
        timers[f"{name}_cpu_minutes"] = cpu - marks[1]
        marks[:] = [now, cpu]
        print(f"{name} run done, {segments[-1].stop * 1e9:.1f} ns simulated, after "
              f"{now - start:.0f} s, {timers[f'{name}_cpu_minutes']:.2f} CPU min", flush=True)

    pilot = pilot_segments()
    waves, setting = run_one(corner, "pilot", pilot)
    done("pilot", pilot)
    ring_hz = pilot_frequency(waves)
    print(f"pilot ring runs at {ring_hz / 1e9:.3f} GHz, started with {STARTS[setting][0]}",
          flush=True)

    results = {}
    fastest = fastest_segments(ring_hz)
    results["fastest"] = (fastest, run_one(corner, "fastest", fastest, setting)[0])
    done("fastest", fastest)
    source = source_segments()
    results["source"] = (source, run_one(corner, "source", source)[0])
    done("source", source)
    return results


def figures(results, supply):
    """Bench figures from the waves of every run, printing each ratio's result."""
    segments, waves = results["source"]
    wrong, source_hz, highs, delays, power = 0, [], [], [], None
    for segment in segments:
        if segment.rate == "fast":
            counts, right, hz, around = count_segment(waves, segment)
            wrong += 0 if right else 1
            source_hz.append(hz)
            print(f"source ratio {segment.ratio}: counts {counts} {'right' if right else 'WRONG'}, "
                  f"periods from the switch {around}", flush=True)
        else:
            high, delay = locked_segment(waves, supply, segment)
            highs.extend(high)
            delays.extend(delay)
            print(f"source ratio {segment.ratio}: high {1e9 * high.min():.3f} to "
                  f"{1e9 * high.max():.3f} ns at the locked rate, delay "
                  f"{1e12 * delay.mean():.1f} ps", flush=True)
            if segment.ratio == POWER_RATIO:
                power = locked_power(waves, supply, segment)
    if power is None or len(source_hz) != len(RATIOS):
        raise WaveError("the source run lacks a ratio or the power ratio")
    divider_w, buffer_w = power

    segments, waves = results["fastest"]
    t, vin = waves["in"]
    settled = settle_time(t, vin, 0.5 * float(np.max(vin)))
    print(f"fastest ring settled at {1e9 * settled:.3f} ns", flush=True)
    wrong_fastest, ring_hz = 0, []
    for segment in segments:
        segment = Segment(segment.ratio, segment.rate, segment.start, segment.period,
                          segment.count, max(segment.guard, settled - segment.start))
        counts, right, hz, around = count_segment(waves, segment)
        wrong_fastest += 0 if right else 1
        ring_hz.append(hz)
        print(f"fastest ratio {segment.ratio}: {hz / 1e9:.3f} GHz, counts {counts} "
              f"{'right' if right else 'WRONG'}, periods from the switch {around}", flush=True)
    if len(ring_hz) != len(RATIOS):
        raise WaveError("the fastest run lacks a ratio")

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
    print(f"div at {corner.name}: a pilot, a stepped ring run and a stepped source run",
          flush=True)
    start = time.monotonic()
    timers = {}
    results = simulate(corner, timers)
    print(f"runs took {(time.monotonic() - start) / 60:.2f} min", flush=True)
    for name, value in figures(results, corner.vdd).items():
        print(f"{name} = {value:.6g}")

    # Print the split of the bench's time
    for name, value in timers.items():
        print(f"{name} = {value:.3f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.3f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveError, spice.SpiceError, OSError) as error:
        print(f"div failed: {error}", file=sys.stderr)
        sys.exit(1)
