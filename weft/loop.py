"""Closed loop at one corner: the settling run and the transistor run."""

import math
import re
import time
from dataclasses import dataclass, replace

import numpy as np

from weft import decks, phase, spice, wave
from weft.wave import WaveError
from weft.presets import F_REF_HZ, RATIO, SERIALIZER_LOAD

T_REF_S = 1 / F_REF_HZ
# Settling run length
# The spur needs 128 locked cycles at the record's end. At tt the loop settled on a -21 ps error for
# its cycles 11 to 30, about 2 LSB of code from the preset, before the integral path brought it
# within 20 ps, which left 119 locked cycles of 150. 176 cycles leave 128 when the error comes
# within 20 ps by cycle 48.
SETTLING_CYCLES = 176
PHASE_STEP_S = 200e-12
EDGE_SHARPNESS = 55.0

# Start of the settling run's regular cycles
# The first regular edge comes START_POLES vctl time constants after the early pulse, so
# that the pump's enable and the early pulse have left vctl before the loop is compared.
START_POLES = 3

# Transistor run: count and sign over the first cycles, then a reference step
CHECK_CYCLES = 10
CHECK_STEP_S = 30e-12
REF_STEP_INDEX = 10
REF_STEP_S = 100e-12
COMPARE_CYCLES = 16
# Least time from the early pulse's end to the divided-clock edge that starts the regular cycles
CHECK_LEAST_GAP_S = 0.15e-9

# Largest time step of each run
# ngspice takes truncation error from the OSDI devices' reactive nodes, so the edges set their
# own steps and the cap holds only the quiet part of each cycle. At tt the settling run at a
# 10 ps cap kept every phase error of its first 41 cycles within 1.1 ps of a run at 2 ps, and
# at 15 ps within 1.0 ps of the run at 10 ps, with the same codes and 19% fewer iterations. At
# 20 ps it stopped at the logic's boot, because ngspice's least step grows with the cap.
# The ring's edges set the transistor runs' steps. Over their first 2.5 ns at tt the ring's
# period was 197.91 ps with gear at 2 ps, 198.35 ps with gear at 5 ps, and 197.72, 197.80,
# 197.89 and 197.99 ps with trapezoidal steps at 2, 3, 4 and 5 ps. Trapezoidal at 4 ps keeps
# the period of gear at 2 ps with a third fewer iterations.
SETTLING_MAX_STEP = "15p"
CHECK_MAX_STEP = "4p"
CHECK_METHOD = "trap"

# Integration and tolerances of the loop runs
# With trap the settling run stopped with a time step near 1e-23 s at an edge of the reference
# or the divided clock, at 2 ps and 10 ps caps, on KLU and the sparse solver and with 1e8
# shunts, and gear alone stopped the same way at 2 ps. Gear with a 100 pA current tolerance
# and a 1e-15 C charge tolerance ran all 150 cycles. 100 pA over a cycle is 0.3 aC. The
# transistor runs take the same tolerances with trapezoidal steps.
LOOP_OPTIONS = "abstol=1e-10 chgtol=1e-15"
LOOP_METHOD = "gear"

# Operating point of the loop runs
# With the detector of the shorter clear path, the settling deck's operating point failed at tt
# with 1e9 shunts and iteration limits of 1000: gmin stepping, source stepping and the
# transient start all failed. Either change alone did not cure it, and 1e10 shunts with the
# default iteration limits solved it.
LOOP_SHUNT = "1e10"

# Precharged nodes of the two TSPC cells, held high while a transistor run's operating point
# is solved
# Their weak keepers latch them. With these nodes free, the locating and transistor decks of
# the CI run of commit 8bf461c found no operating point at ff with n1 low, at shunts of 1e9,
# 1e10 and 1e11 and with the sparse solver, and solved only with n1 held high at 1e11 or 1e9,
# a setting that failed at tt (1e11) and ss (1e9). With the hold, both decks solved on their
# first setting at tt, ss and ff in 20 to 27 CPU s, and at tt and ss the divided clock and n3
# left the operating point within 20 uV of the decks without it.
PRECHARGED_HIGH = ".ic " + " ".join(f"v(xcore.xdiv.xcell{cell}.{node})={{vdd}}"
                                    for cell in (0, 1) for node in ("ta", "tm"))

# Settings tried in turn when a loop run finds no operating point or first step
# At ff the transistor run's operating point failed with 1e10 and 1e9 shunts, with and without
# iteration limits of 1000, and solved with 1e11. With the DAC written with m, the locating run at
# ff, code 619, failed with n1 held low at shunts of 1e10, 1e11 and 1e9 and with the sparse
# solver, and solved with n1 held high at 1e11 or 1e9, or n1 low at 1e8. The n1 settings touch
# only the transistor runs, whose ring has that node.
N1_LOW = ".ic v(xcore.n1)=0 "
N1_HIGH = ".ic v(xcore.n1)={vdd} "
LOOP_RETRIES = (
    ("a shunt of 1e11", {"rshunt=1e10": "rshunt=1e11"}),
    ("n1 held high and a shunt of 1e11", {N1_LOW: N1_HIGH, "rshunt=1e10": "rshunt=1e11"}),
    ("a shunt of 1e9", {"rshunt=1e10": "rshunt=1e9"}),
    ("n1 held high and a shunt of 1e9", {N1_LOW: N1_HIGH, "rshunt=1e10": "rshunt=1e9"}),
    ("the sparse solver", {" klu ": " "}),
    ("a shunt of 1e8", {"rshunt=1e10": "rshunt=1e8"}),
)

# Settings tried in turn when a transistor run fails
# The first retry is the shunt that solved ff before the precharged nodes were held. Gear at
# 2 ps, the transistor runs' former setting, comes next, so that a trapezoidal run stopped by a
# short step is run again as before.
GEAR_CHECK = ("gear at a 2 ps cap", {f"method={CHECK_METHOD}": f"method={LOOP_METHOD}",
                                     f" 0 {CHECK_MAX_STEP}\n": " 0 2p\n"})
TRANSISTOR_RETRIES = LOOP_RETRIES[:1] + (GEAR_CHECK,) + LOOP_RETRIES[1:]

# Vectors kept by each run
# ngspice keeps every node of a run in memory unless told otherwise, and the settling run held
# 480 MB by its cycle 110 at tt, so each run keeps only the vectors that it writes out.
SETTLING_VECTORS = "v(ref_a) v(fb_a) v(xfit.advance) v(vctl)"
CHECK_VECTORS = "v(ref_a) v(fb) v(xcore.n3)"

STATES = {0: "RESET", 1: "BIAS", 2: "SEARCH", 3: "TRIM", 4: "ACQUIRE", 5: "LOCKED"}


@dataclass
class Trace:
    """Per-cycle record of a loop run."""

    ref_edges: np.ndarray
    fb_edges: np.ndarray
    codes: np.ndarray
    states: np.ndarray
    seconds: float
    extra: dict


@dataclass(frozen=True)
class Divider:
    """The divider chain's delay from the ring's rising edge and its output's high time."""

    delay_s: float
    high_s: float


def read_control_log(path):
    """Per-edge DAC code (whole plus fraction), state and early input from the logic's log."""
    pattern = re.compile(r"cycle\s+(\d+)\s+code\s+([0-9.]+)\s+state\s+(\d+)\s+early\s+([01xz])")
    codes, states, early = [], [], []
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise spice.SpiceError(f"{path}: {error}") from None
    for line in lines:
        match = pattern.search(line)
        if not match:
            continue
        codes.append(float(match.group(2)))
        states.append(int(match.group(3)))
        early.append({"0": 0, "1": 1}.get(match.group(4), -1))
    if not codes:
        raise spice.SpiceError(f"{path} holds no cycle lines")
    return np.array(codes), np.array(states), np.array(early)


def settling_times(presets, divider):
    """Hold release, first divided-clock edge and first regular reference edge of the settling run.

    The fitted ring's advance is held at zero until START_POLES vctl time
    constants after the early pulse. The first divided-clock edge then comes
    half a low time later, with the reference PHASE_STEP_S ahead of it.
    """
    hold_s = decks.EARLY_PULSE[1] + START_POLES * presets.tau_s
    first_fb_s = hold_s + (T_REF_S - divider.high_s) / 2
    first_edge_s = first_fb_s - PHASE_STEP_S
    if first_edge_s < hold_s:
        raise spice.SpiceError(f"divided clock high for {divider.high_s * 1e9:.3f} ns leaves no "
                               "room for the start's phase error")
    return hold_s, first_fb_s, first_edge_s


def fit_subcircuit(presets, divider, first_fb_s, hold_s, vdd):
    """The settling run's ring and divider, fitted to the oscillator at this corner.

    The vctl diode is the ring's own device, so vctl carries the same current
    and pole. The ring's load on vctl is its measured total less the diode and
    the DAC, which the run places itself. The oscillator's time advance (ps) is
    integrated on a node that stays small, since a whole-phase node would lose
    precision over 2400 cycles. The divided clock rises the chain's delay after
    every 16th ring edge and stays high for the measured high time. It gives
    the same early pulse as the reference, then stays low, with the advance
    held at zero, until hold_s.
    """
    f0 = RATIO * F_REF_HZ
    a2, a1, a0 = presets.lnf_per_vctl
    c_fit = presets.c_vctl_f - presets.c_diode_f - presets.c_dac_f
    if c_fit <= 0:
        raise spice.SpiceError(f"fitted vctl capacitance {c_fit:.3g} F is not positive")
    if not 0 < divider.high_s < T_REF_S:
        raise spice.SpiceError(f"divided clock high time {divider.high_s:.3g} s is not within "
                               "a reference period")

    # Place the threshold for the high time and the phase for the first edge
    level = math.cos(math.pi * divider.high_s / T_REF_S)
    theta = math.asin(level) - 2 * math.pi * F_REF_HZ * (first_fb_s - divider.delay_s)
    ratio = f"exp({a2:.9e}*v(vctl)*v(vctl) + {a1:.9e}*v(vctl) + {a0:.9e})/{f0:.6e}"
    early = decks.EARLY_PULSE
    return [
        ".subckt ring_divider_fit vctl fbb vss",
        "Ndiode_a vctl vctl dmid vss nmos_rvt l=20n nfin=10"
        " asej=4.59e-15 adej=9.18e-15 psej=3.4e-08 pdej=3.38e-07",
        "Ndiode_b dmid vctl vss vss nmos_rvt l=20n nfin=10"
        " asej=9.18e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.4e-08",
        f"Cfit vctl vss {c_fit:.6e}",
        f"Badvance vss advance I = time < {hold_s:.6e} ? 0 : {ratio} - 1",
        "Cadvance advance vss 1p",
        f"Bfb fbb vss V = time < {early[0] + 10e-12:.6e} ? {vdd:.6f} : "
        f"time < {early[1] + 10e-12:.6e} ? 0 : time < {hold_s:.6e} ? {vdd:.6f} : "
        f"{vdd / 2:.6f}*(1 - tanh({EDGE_SHARPNESS}*(sin(2*pi*{F_REF_HZ:.6e}"
        f"*(time + v(advance)*1e-12 - {divider.delay_s:.6e}*{ratio}) + {theta:.9f})"
        f" - {level:.9f})))",
        ".ends ring_divider_fit",
    ]


def start_levels(presets, core=""):
    """Node levels of the preset start, for .ic, with core as the path of pll_core.

    The bias starts from its measured operating state, and the logic lines at
    the levels that the logic drives while it boots.
    """
    inner = f"{core}." if core else ""
    levels = {"vctl": presets.vctl_v, f"{inner}vbp": presets.nodeset["vbp"],
              f"{inner}vbp_raw": presets.nodeset["vbp"]}
    levels.update({f"{inner}xbias.{node}": value for node, value in presets.bias_nodes.items()})
    return levels


def line_levels(presets, trim, code, used):
    """Boot levels of the logic lines that a deck uses."""
    levels = decks.boot_levels(presets.band, trim, code, RATIO)
    missing = [line for line in used if line not in levels]
    if missing:
        raise spice.SpiceError(f"no boot level for {missing}")
    return {line: levels[line] for line in used}


def settling_deck(corner, presets, path, trim, divider):
    """Detector, pump, DAC, bias and flop on transistors, ring and divider fitted."""
    used = decks.CODE + decks.TRIM + ["cp_en", "bias_en", "bias_fast"]
    hold_s, first_fb_s, first_edge_s = settling_times(presets, divider)
    lines = decks.header(corner, "weft loop settling run", nodeset=presets.nodeset,
                         method=LOOP_METHOD, shunt=LOOP_SHUNT, iteration_limits=False)
    lines[-1] += " " + LOOP_OPTIONS
    lines += fit_subcircuit(presets, divider, first_fb_s, hold_s, corner.vdd)
    lines += decks.reference(first_edge_s)
    lines += [
        "Xfit vctl fbb 0 ring_divider_fit",
        f"Xfb_inv 0 vdd fbb fb_a {decks.INVERTER}",
        "Cw_fb fb_a 0 {cwire*cfac}",
        "Xpfd ref_a fb_a up upb dn dnb vdd 0 pfd",
        "Xcp up upb dn dnb cp_en " + " ".join(decks.TRIM) + " vctl vdd 0 cp",
        "Xbbpd ref_a fb_a early vdd 0 bbpd",
        "Xbias bias_en vbp_raw vdd 0 bias",
        "Xfilt bias_fast vbp_raw vbp vdd 0 biasfilt",
        "Xdac " + " ".join(decks.CODE) + " vbp vctl vdd 0 dac",
    ]
    lines += decks.logic(used)
    stop = first_edge_s + (SETTLING_CYCLES + 0.5) * T_REF_S
    lines += [
        ".ic v(xfit.advance)=0 " + " ".join(f"v({node})={value:.5f}"
                                            for node, value in start_levels(presets).items()),
        decks.initial_levels(line_levels(presets, trim, presets.code, used), corner.vdd),
        ".control",
        "set noaskquit",
        f"save {SETTLING_VECTORS}",
        f"tran 1p {stop:.6e} 0 {SETTLING_MAX_STEP}",
        f"wrdata settling.txt {SETTLING_VECTORS}",
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_preset(folder, presets, trim, code=None, hold=False):
    """The logic's preset: with hold, the DAC override holds the code."""
    spice.prepare(folder)
    (folder / "preset.txt").write_text(
        f"band {presets.band}\ntrim {trim}\ncode {presets.code if code is None else code}\n"
        f"ratio {RATIO}\nstep 5\nhold {int(hold)}\n")


def run_settling(corner, presets, folder, trim, divider):
    """Run the settling form and return its trace."""
    write_preset(folder, presets, trim)
    deck = settling_deck(corner, presets, folder / "settling.sp", trim, divider)
    print(f"settling run: {SETTLING_CYCLES} cycles, ring and divider fitted, "
          f"step cap {SETTLING_MAX_STEP}", flush=True)
    start = time.monotonic()
    spice.run_with_retries(deck, folder, LOOP_RETRIES)
    return read_settling(folder, corner.vdd, time.monotonic() - start)


def read_settling(folder, vdd, seconds):
    """The settling run's trace from its waves and the logic's log."""
    waves = wave.read_wrdata(folder / "settling.txt", ["ref", "fb", "advance", "vctl"])
    ref_edges = wave.crossings(*waves["ref"], vdd / 2, "rise")
    fb_edges = wave.crossings(*waves["fb"], vdd / 2, "rise")
    codes, states, early = read_control_log(folder / "ctrl.log")
    t, advance_ps = waves["advance"]
    return Trace(ref_edges, fb_edges, codes, states, seconds,
                 {"t": t, "advance_ps": advance_ps, "vctl": waves["vctl"][1], "early": early})


def oscillator_edges(t, advance_ps, start_s, stop_s):
    """Rising-edge times of the fitted oscillator from its time advance."""
    f0 = RATIO * F_REF_HZ
    keep = (t >= start_s) & (t <= stop_s)
    cycles = f0 * (t[keep] + advance_ps[keep] * 1e-12)
    whole = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, t[keep])


def check_deck(corner, presets, path, trim, code, first_edge_s, stop_s, step=None, pump=True):
    """The whole transistor PLL started at a held code, with an optional reference step.

    Without pump, a kit inverter holds the pump's enable low in place of the logic. The enable
    keeps its start level then, since at ff the operating point failed on every retry without it.
    """
    used = decks.CODE + decks.SEG + decks.TRIM + ["bias_en", "bias_fast"] + decks.RATIO
    if pump:
        used.append("cp_en")
    lines = decks.header(corner, "weft loop transistor run", ["vco", "divider", "pll_core"],
                         nodeset={**presets.nodeset, **{f"xcore.n{i}": corner.vdd / 2
                                                         for i in (1, 2, 3)}},
                         method=CHECK_METHOD, shunt=LOOP_SHUNT, iteration_limits=False)
    lines[-1] += " " + LOOP_OPTIONS
    lines += decks.reference(first_edge_s, step=step)
    lines += [
        "Xcore ref_a fb early clkout vctl " + " ".join(decks.CODE) + " "
        + " ".join(decks.SEG) + " " + " ".join(decks.TRIM) + " cp_en bias_en bias_fast "
        + " ".join(decks.RATIO) + " vdd 0 pll_core",
        f"Cload clkout 0 {{{SERIALIZER_LOAD}*cfac}}",
        "Cw_clkout clkout 0 {cwire*cfac}",
    ]
    lines += decks.logic(used, fb="fb")
    if not pump:
        lines += [f"Xoff_cp_en 0 vdd vdd cp_en {decks.INVERTER}"]
    lines += [
        "* Hold one ring node while the operating point is solved, because the divider's",
        "* latches have no clean state with the ring at its balance point.",
        N1_LOW + " ".join(f"v({node})={value:.5f}"
                                       for node, value in start_levels(presets, "xcore").items()),
        PRECHARGED_HIGH,
        decks.initial_levels(line_levels(presets, trim, code, used + ["cp_en"] * (not pump)),
                             corner.vdd),
        ".control",
        "set noaskquit",
        f"save {CHECK_VECTORS}",
        f"tran 1p {stop_s:.6e} 0 {CHECK_MAX_STEP}",
        f"wrdata check.txt {CHECK_VECTORS}",
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def regular_start(fb_edges):
    """The divided-clock edge that the transistor run's first regular reference edge meets.

    The reference meets the first divided-clock edge after the early pulse, a little ahead of
    it, and every later one. If that edge closes the early pulse's up state, the reference
    edge ahead of it changes nothing. If the early pulse was already closed, a missing
    reference edge would leave the detector's down side on for a whole period, and at ff the
    pump then stopped the ring.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[fb_edges > decks.EARLY_PULSE[1]]
    if fb_edges.size == 0 or fb_edges[0] < decks.EARLY_PULSE[1] + CHECK_LEAST_GAP_S:
        raise spice.SpiceError("no divided-clock edge clear of the early pulse in the "
                               f"transistor run: {np.round(fb_edges * 1e9, 3)} ns")
    return float(fb_edges[0])


def divider_timing(ring_edges, fb_rises, fb_falls):
    """The divider's delay from the ring's last rising edge and its output's mean high time.

    Only divided-clock periods after the early pulse count. The delay is taken
    modulo a ring period, which is all that the fitted divider needs, and it is
    averaged as a phase of the ring, because at tt it lies within a few ps of a
    whole period and a plain mean of 197.7 and 0.3 ps would give half a period.
    """
    ring_edges = phase.edge_array(ring_edges, "ring", least=2)
    fb_rises = np.asarray(fb_rises, dtype=float)
    fb_falls = np.asarray(fb_falls, dtype=float)
    fb_rises = fb_rises[fb_rises > decks.EARLY_PULSE[1] + 0.1e-9]
    delays, highs = [], []
    for rise in fb_rises:
        before = ring_edges[ring_edges < rise]
        falls = fb_falls[fb_falls > rise]
        if before.size == 0 or falls.size == 0:
            continue
        delays.append(rise - before[-1])
        highs.append(falls[0] - rise)
    if not delays:
        raise spice.SpiceError("no whole divided-clock pulse after the early pulse")

    # Average the delays as phases of the ring's period
    period = float(np.median(np.diff(ring_edges)))
    angles = 2 * math.pi * np.array(delays) / period
    turn = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))) / (2 * math.pi)
    return Divider(period * (turn % 1.0), float(np.mean(highs)))


def run_locate(corner, presets, folder, trim):
    """Locate the divided clock's edges and time the divider, with the reference held low.

    The run holds the preset code and keeps the pump off, since the detector waits for
    reference edges that never come. It returns the first divided-clock edge after the early
    pulse, the divider's timing and the run's seconds.
    """
    level = corner.vdd / 2
    write_preset(folder, presets, trim, presets.code, hold=True)
    print(f"transistor run: locating the divided clock at code {presets.code}", flush=True)
    # Two divided-clock periods and a little after the early pulse hold the two edges needed
    deck = check_deck(corner, presets, folder / "locate.sp", trim, presets.code, 1.0,
                      decks.EARLY_PULSE[1] + 2.2 * T_REF_S, pump=False)
    start = time.monotonic()
    spice.run_with_retries(deck, folder, TRANSISTOR_RETRIES)
    seconds = time.monotonic() - start
    waves = wave.read_wrdata(folder / "check.txt", ["ref", "fb", "ring"])
    fb_rises = wave.crossings(*waves["fb"], level, "rise")
    divider = divider_timing(wave.crossings(*waves["ring"], level, "rise"), fb_rises,
                             wave.crossings(*waves["fb"], level, "fall"))
    print(f"transistor run: divider delay {divider.delay_s * 1e12:.1f} ps, "
          f"high {divider.high_s * 1e9:.3f} ns", flush=True)
    return regular_start(fb_rises), divider, seconds


def run_check(corner, presets, folder, trim, code, located_s):
    """The transistor run from the settled code held: count, sign, then a reference step.

    The located edge came at the preset code, and the held code moves it by
    the ring's frequency change over the time from the start. The integral
    path is open, so the error settles on the offset that the held code
    leaves, and the step response is the proportional path's alone.
    """
    level = corner.vdd / 2
    shift = math.exp(-presets.lsb_ppm * 1e-6 * (code - presets.code))
    first = located_s * shift - CHECK_STEP_S - 8e-12
    settle = settle_cycles(presets, first)
    count = settle + REF_STEP_INDEX + COMPARE_CYCLES
    stop = first + (count - 0.5) * T_REF_S + REF_STEP_S
    write_preset(folder, presets, trim, code, hold=True)
    print(f"transistor run: {count} cycles at code {code} from {first * 1e9:.3f} ns, "
          f"{settle} to settle, reference step of {REF_STEP_S * 1e12:.0f} ps at cycle "
          f"{settle + REF_STEP_INDEX}, {CHECK_METHOD} at a {CHECK_MAX_STEP} cap", flush=True)
    deck = check_deck(corner, presets, folder / "check.sp", trim, code, first, stop,
                      step=(settle + REF_STEP_INDEX, REF_STEP_S, count))
    start = time.monotonic()
    spice.run_with_retries(deck, folder, TRANSISTOR_RETRIES)
    seconds = time.monotonic() - start
    waves = wave.read_wrdata(folder / "check.txt", ["ref", "fb", "ring"])
    ref_edges = wave.crossings(*waves["ref"], level, "rise")
    fb_edges = wave.crossings(*waves["fb"], level, "rise")
    ring_edges = wave.crossings(*waves["ring"], level, "rise")
    codes, states, _ = read_control_log(folder / "ctrl.log")
    return Trace(ref_edges, fb_edges, codes, states, seconds,
                 {"ring_edges": ring_edges, "code": code, "settle": settle})


def settle_cycles(presets, first_edge_s):
    """Regular cycles that the transistor run gives its start before the count begins.

    The ring starts with its vctl and bias a little off their running levels, and at ss it
    ran 1.4% fast for the first 3 ns, so the count and the sign are read only from
    START_POLES vctl time constants after the run's start.
    """
    return max(0, math.ceil((START_POLES * presets.tau_s - first_edge_s) / T_REF_S))


def ring_counts(fb_edges, ring_edges):
    """Oscillator periods in each divided-clock period, by wave.edge_counts (-1 for none)."""
    if fb_edges.size < 2:
        raise spice.SpiceError("fewer than two divided-clock edges")
    return np.array(wave.edge_counts(ring_edges, fb_edges))


def model_start(trace, skip, presets):
    """The model's start at the first regular edge: code, drift and pending decisions.

    The log line of edge K gives the code before that edge's step and the
    decision made at edge K-1, so the code in force during regular cycle n is
    on line skip+n+1, and the decisions still in the pipeline at the first
    regular edge are on lines skip-1 and skip.
    """
    early = trace.extra["early"]
    if skip < 1 or trace.codes.size < skip + 2:
        raise spice.SpiceError("the control log is too short to start the model")
    pending = early[skip - 1:skip + 1]
    if np.any(pending < 0):
        raise spice.SpiceError(f"unknown early decisions {pending} before the first regular edge")
    code0 = float(trace.codes[skip + 1])
    f_code0 = presets.points[-1].f_hz * math.exp(presets.lsb_ppm * 1e-6
                                                  * (code0 - presets.points[-1].code))
    drift0_ps = (1 - f_code0 / (RATIO * F_REF_HZ)) * T_REF_S * 1e12
    return {"code0": code0, "drift0_ps": drift0_ps,
            "earlier_signs": [1 if value == 0 else -1 for value in pending]}


def step_model(params, errors_ps, step_index, cycles=COMPARE_CYCLES):
    """The model's answer to the measured reference step, with the measured cycles before it.

    With the code held the model is its proportional path through the vctl
    pole, e[n+1] = e[n] + d - (1 - a) S[n] with S[n] = a S[n-1] + g e[n], as
    in model.simulate with the integral path open. Its state at the step is
    taken from the measured cycles: the pole's charge from the errors before
    the step, the drift d from the last three cycles before it, and the error
    at the step itself.
    """
    errors_ps = phase.series_array(errors_ps, "measured response", step_index + 1)
    if step_index < 4:
        raise WaveError("the step needs four cycles before it")
    decay = phase.pole_decay(params.pole_hz, params.f_ref_hz)
    gain = params.g_small

    # Charge the pole from the cycles before the step
    stored = np.empty(step_index)
    total = 0.0
    for n in range(step_index):
        total = decay * total + gain * errors_ps[n]
        stored[n] = total
    settled = range(step_index - 4, step_index - 1)
    drift = float(np.mean([errors_ps[n + 1] - errors_ps[n] + (1 - decay) * stored[n]
                           for n in settled]))

    # Run the loop on from the error at the step
    answer = np.empty(cycles)
    error = float(errors_ps[step_index])
    for n in range(cycles):
        answer[n] = error
        total = decay * total + gain * error
        error += drift - (1 - decay) * total
    return np.concatenate((errors_ps[:step_index], answer))


def spur_figures(trace, skip, errors, slips):
    """Reference spur and largest limit-cycle tone over the locked cycles at the run's end.

    Returns the spur, the tone, its frequency and the cycles used, with NaN
    figures and the reason when the record is too short.
    """
    locked_count = phase.locked_cycles(errors, slips)
    start = trace.ref_edges[skip + errors.size - locked_count]
    stop = start + locked_count * T_REF_S
    edges = oscillator_edges(trace.extra["t"], trace.extra["advance_ps"], start, stop)
    cycles = edges.size // RATIO
    try:
        spur = phase.spur_dbc(edges, F_REF_HZ, RATIO)
        tone, tone_hz = phase.limit_tone_dbc(edges, F_REF_HZ, RATIO)
    except WaveError as error:
        print(f"settling run: no spur ({error})", flush=True)
        return math.nan, math.nan, math.nan, cycles
    return spur, tone, tone_hz, cycles


def figures(corner, folder):
    """Run the loop bench at this corner and return its figures."""
    from weft import flop, model, presets as preset_module

    bench_start = time.monotonic()
    found = preset_module.measure(corner, folder / "presets")
    trim = found.trim
    presets_s = time.monotonic() - bench_start

    # Time the divider and locate its edges on transistors
    located_s, divider, locate_s = run_locate(corner, found, folder / "check", trim)

    # Search the flop's offsets over fixed seeds
    flop_start = time.monotonic()
    offsets_ps = flop.offsets_ps(corner.header, corner.netlist, folder / "flop")
    flop_s = time.monotonic() - flop_start

    # Settle the loop from the preset with the ring and divider fitted
    trace = run_settling(corner, found, folder / "settling", trim, divider)

    # Read the settling run from the first regular edge
    _, _, first_edge_s = settling_times(found, divider)
    skip = int(np.count_nonzero(trace.ref_edges < first_edge_s - 0.1e-9))
    errors, slips = phase.phase_errors(trace.ref_edges[skip:], trace.fb_edges)
    cycles = min(errors.size, trace.codes.size - skip)
    errors, slips = errors[:cycles], slips[:cycles]
    codes = trace.codes[skip:skip + cycles]
    first_state = int(trace.states[skip])
    if STATES.get(first_state) not in ("ACQUIRE", "LOCKED"):
        raise spice.SpiceError(f"the logic starts in state {first_state}, not ACQUIRE or LOCKED")
    locked = phase.locked(errors, slips, codes)
    offset_ps = phase.static_phase_offset_ps(errors)
    fine_cycle = phase.fine_step_cycle(codes)
    spur, tone, tone_hz, spur_cycles = spur_figures(trace, skip, errors, slips)

    # Compare the model's acquisition from the run's own first state
    params = model.from_presets(found, sigma_ps=0.0)
    if fine_cycle == 0:
        params = replace(params, acquire_steps_lsb=(), acquire_changes=())
    start = model_start(trace, skip, found)
    predicted = model.simulate(params, cycles=64, phase0_ps=errors[0] * 1e12, **start).phase_ps
    try:
        settling_model_err = phase.model_err_pct(errors[:64] * 1e12, predicted)
    except WaveError as error:
        print(f"settling run: no acquisition comparison ({error})", flush=True)
        settling_model_err = math.nan

    # Add the retiming flop's offset over fixed seeds
    spe = offset_ps + abs(float(np.mean(offsets_ps))) + 3 * float(np.std(offsets_ps))

    # Run the transistors from the settled code held
    settled_code = int(round(float(np.mean(codes[-32:]))))
    check = run_check(corner, found, folder / "check", trim, settled_code, located_s)
    regular = check.ref_edges[check.ref_edges > decks.EARLY_PULSE[1] + 0.1e-9]
    check_errors, check_slips = phase.phase_errors(regular, check.fb_edges)
    settle = check.extra["settle"]
    if check_errors.size < settle + REF_STEP_INDEX + COMPARE_CYCLES:
        raise spice.SpiceError(f"the transistor run gave {check_errors.size} cycles")
    regular = regular[settle:]
    check_errors, check_slips = check_errors[settle:], check_slips[settle:]

    # Count from the divided-clock edge that meets the first counted reference edge
    counted = check.fb_edges[check.fb_edges > regular[0] - T_REF_S / 2]
    counted = counted[counted < regular[CHECK_CYCLES] + T_REF_S / 2]
    counts = ring_counts(counted, check.extra["ring_edges"])
    count_ok = int(not np.any(check_slips) and np.all(counts == RATIO))
    check_ps = check_errors * 1e12

    # Judge the correction by the fitted per-cycle ratio after the first cycle
    # The code is held, so the error settles on the offset that the ring's frequency
    # leaves, and a right-signed correction pulls it there with a ratio between 0 and 1.
    try:
        check_ratio = math.exp(-phase.decay_rate(check_ps[1:CHECK_CYCLES]))
        sign_ok = 1
    except WaveError as error:
        print(f"transistor run: {error}", flush=True)
        check_ratio, sign_ok = math.nan, 0

    # Compare the reference step with the model from the same state
    open_loop = replace(model.from_presets(found, sigma_ps=0.0, step_lsb=0.0),
                        acquire_steps_lsb=(), acquire_changes=())
    decay = phase.pole_decay(found.pole_hz, F_REF_HZ)
    try:
        predicted = step_model(open_loop, check_ps, REF_STEP_INDEX)
        model_err, rate_pct, gap_pct, check_g, model_fit_g = phase.step_comparison(
            check_ps, predicted, REF_STEP_INDEX, decay)
    except WaveError as error:
        print(f"transistor run: no step comparison ({error})", flush=True)
        model_err = rate_pct = gap_pct = check_g = model_fit_g = math.nan
    step_ps = check_ps[REF_STEP_INDEX] - float(np.mean(check_ps[REF_STEP_INDEX - 3:REF_STEP_INDEX]))

    return {
        "locked": int(locked and count_ok and sign_ok),
        "spe_ps": spe,
        "spur_dbc": spur,
        "model_err_pct": model_err,
        "settling_locked": int(locked),
        "loop_offset_ps": offset_ps,
        "flop_offset_mean_ps": float(np.mean(offsets_ps)),
        "flop_sigma_ps": float(np.std(offsets_ps)),
        "dac_spread_lsb": float(np.ptp(codes[-32:])),
        "first_state": first_state,
        "fine_step_cycle": fine_cycle,
        "spur_cycles": spur_cycles,
        "limit_tone_dbc": tone,
        "limit_tone_mhz": tone_hz / 1e6,
        "settling_model_err_pct": settling_model_err,
        "step_rate_err_pct": rate_pct,
        "step_gap_pct": gap_pct,
        "step_ps": step_ps,
        "check_fit_g": check_g,
        "model_fit_g": model_fit_g,
        "preset_band": found.band,
        "preset_code": found.code,
        "preset_vctl_v": found.vctl_v,
        "preset_trim": trim,
        "model_g": params.g,
        "model_alpha": found.alpha,
        "model_pole_mhz": params.pole_hz / 1e6,
        "divider_delay_ps": divider.delay_s * 1e12,
        "divider_high_ns": divider.high_s * 1e9,
        "form_two_run": 1,
        "check_count_ok": count_ok,
        "check_sign_ok": sign_ok,
        "check_start_ps": check_ps[0],
        "check_end_ps": float(np.mean(check_ps[CHECK_CYCLES - 4:CHECK_CYCLES])),
        "check_ratio_per_cycle": check_ratio,
        "check_code": check.extra["code"],
        "check_settle_cycles": settle,
        "settled_code": settled_code,
        "presets_minutes": presets_s / 60,
        "locate_minutes": locate_s / 60,
        "flop_minutes": flop_s / 60,
        "settling_minutes": trace.seconds / 60,
        "check_minutes": check.seconds / 60,
        "bench_minutes": (time.monotonic() - bench_start) / 60,
        "cpu_minutes": spice.cpu_minutes(),
    }
