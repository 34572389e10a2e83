"""Block measurements and loop figures of one corner."""

import math
import re
import resource
import time
from contextlib import contextmanager
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from weft import (blockfile, codepoints, dac, decks, edgenoise, logicbench, matching, model,
                  pfdcp, presets, spice, startup)
from weft.vco import window_mean
from weft.wave import WaveError, crossings, read_wrdata

F_REF_HZ = presets.F_REF_HZ
T_REF_S = 1 / F_REF_HZ
BANDS = 16
TRIMS = 16
CENTRE_CODE = 460
END_CODES = (64, 959)
# Further codes on the bands that the ratios use, so that the model's curve through the codes
# gives local slopes near the ends: with 64, 460 and 959 alone, alpha at 959 came out at half
# the chord from 460 at tt.
INNER_CODES = (200, 720)
RATIOS = tuple(range(13, 25))
CARRIERS = {13: "4g0625", 24: "7g5"}
G_TARGET = 0.29
LATENCY_CYCLES = 2
# Bands swept beyond the centre code on each side of those the search picks
NEIGHBOURS = 1

# Time step caps
# Each period needs LEAST_STEPS_PER_CYCLE steps. The centre-code sweep's cap is fixed, since
# its frequencies are not yet known (band 0 ran at 10.2 GHz at ff, 49 steps of 2 ps). The
# other runs take theirs from the centre code's frequencies, with code 959 at about 1.1 times.
CENTRE_MAX_STEP_S = 1.8e-12
MAX_STEP_S = 2e-12
# The pole run's one band runs first at POLE_MAX_STEP_S and again at the cap of its own
# frequency if that gives fewer than LEAST_STEPS_PER_CYCLE steps a period. Against 1.8 ps at
# tt, 2.6 ps moved tau from 1.58590 to 1.58602 ns and band 8 from 4.88834 to 4.88711 GHz,
# and the run took 0.99 CPU minutes, not 1.30.
POLE_MAX_STEP_S = 2.6e-12
FASTEST_SHARE = 1.15
STEPS_PER_CYCLE = 55

# Band sweep timing
# The pole run steps the DAC by POLE_STEP_LSB at STEP_S and measures its one band SETTLE_S
# later, which must hold four time constants of the vctl pole (2.4 ns at tt and 3.1 ns at
# ss). The band sweeps start measuring SETTLE_MARGIN times four measured time constants
# after the ring's start. A band switch leaves vctl where it was, since the control current
# does not change, so each later band waits only for the ring's own amplitude. The
# centre-code sweep's windows grow band by band, so that band 15 holds five periods down to
# 1.1 GHz (at ss a slow band ran below 1.9 GHz in a first run).
STEP_S = 1.0e-9
POLE_STEP_LSB = 16
SETTLE_S = 13.0e-9
FIRST_WINDOW_S = STEP_S + SETTLE_S
SWITCH_WAIT_S = 0.4e-9
WINDOW_S = 1.15e-9
WINDOW_GROWTH = 0.092
# The other codes' sweeps size each window from the centre code's frequency. Code 64 runs at
# about 0.85 of it.
WINDOW_PERIODS = 7
SLOWEST_SHARE = 0.8
LEAST_PERIODS = 5
LEAST_STEPS_PER_CYCLE = 50
POLE_FIT_DELAY_S = 0.3e-9
SETTLED_TIME_CONSTANTS = 4
SETTLE_MARGIN = 1.1
START_S = 0.5e-9

# DC control source
# The band sweeps and the kicks take each code's current from a DC source in place of the
# bias and DAC, whose 466 devices took the centre sweep from 1.5 to 10.9 CPU minutes at tt.
# The pole run keeps them, and its band must agree with the centre sweep within
# SOURCE_ERROR_PCT.
SOURCE_ERROR_PCT = 0.5

# Largest share by which the matching run's drawn pump may differ from the pump run at trim 8
# The runs differ in their node shunts (1e9 against 1e10), which moved the pump by 1.5% at
# ss, and in the matching run's split into fins.
MATCHING_GAP = 0.03

# Impulse sensitivity
KICKS = 24
KICK_SPACING_PERIODS = 3
KICK_CHARGE_C = 1e-15
KICK_WIDTH_S = 4e-12
QUIET_S = 1.5e-9
BIAS_POINTS = 12

# Noise grid
# Its top lies near the carriers' harmonics, where the ring's node currents are taken as white.
NOISE_GRID = "dec 10 1e4 1e10"
REPORT_HZ = 1e6


# Bias start-up run
# It stops at half the start-up bench's length, which still holds the switch opening and
# 180 ns after it. A line still moving by more than 1% there fails the run.
STARTUP_STOP_S = 300e-9

# Edge time of the bench's clock sources
CLOCK_EDGE_S = 20e-12

# DAC codes either side of each lock code
DAC_STEP_SPAN = 4

# Flop noise band starts at the jitter band's lower end
FLOP_NOISE_LOW_HZ = 1e5
FLOP_NOISE_GRID = "dec 10 1e5 1e12"


# RTL reset values of the trim table

NUMBER = re.compile(r"^(?:\d+)?'([dhb])([0-9a-f_]+)$|^(\d+)$", re.IGNORECASE)


def verilog_number(text):
    """Value of a sized or plain Verilog integer such as 4'd8, 4'h8, 4'b1000 or 8."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    if match.group(3) is not None:
        return int(match.group(3))
    base = {"d": 10, "h": 16, "b": 2}[match.group(1).lower()]
    return int(match.group(2).replace("_", ""), base)


def trim_values(expression):
    """Trim codes for bands 0 to 15 from the reset expression of the 64-bit trim table.

    A replication {16{N}} gives every band N. A list {a, b, ...} or '{a, b, ...} of 16
    values is written from band 15 down to band 0.
    """
    text = expression.strip()
    replication = re.fullmatch(r"'?\{\s*16\s*\{\s*([^{}]+?)\s*\}\s*\}", text)
    if replication:
        values = [verilog_number(replication.group(1))] * BANDS
    else:
        listed = re.fullmatch(r"'?\{([^{}]*)\}", text)
        if not listed:
            raise ValueError(f"unreadable trim reset value {expression!r}")
        values = [verilog_number(item) for item in listed.group(1).split(",")][::-1]
    if len(values) != BANDS or not all(0 <= value < TRIMS for value in values):
        raise ValueError(f"trim reset value {expression!r} does not give {BANDS} codes "
                         f"from 0 to {TRIMS - 1}")
    return tuple(values)


def reset_trims(root=decks.ROOT):
    """The trim table's reset values, from the package's TRIM_RESET."""
    package = Path(root) / "rtl/weft_pkg.sv"
    try:
        text = package.read_text()
    except OSError as error:
        raise ValueError(f"no trim reset value: {error}") from None
    found = re.findall(r"localparam\s+logic\s*\[63:0\]\s*TRIM_RESET\s*=\s*([^;]+);", text)
    if len(found) != 1:
        raise ValueError(f"{package} defines TRIM_RESET {len(found)} times, expected once")
    return trim_values(found[0])


# Waveform measurements

def window_frequency(t, v, start_s, stop_s, least_periods=LEAST_PERIODS):
    """Frequency over the whole periods inside a window, and the first and last edge used.

    The threshold is the middle of the swing inside the window. Too few periods or too
    few time steps a cycle fail the window.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start_s) & (t <= stop_s)
    if np.count_nonzero(inside) < 2:
        raise WaveError(f"no samples from {start_s:g} to {stop_s:g} s")
    swing = v[inside].max() - v[inside].min()
    if swing < 0.1:
        raise WaveError(f"the ring swings {swing:.3f} V from {start_s:g} to {stop_s:g} s, "
                        "it is not running")
    level = 0.5 * (v[inside].max() + v[inside].min())
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= start_s) & (edges <= stop_s)]
    if edges.size < least_periods + 1:
        raise WaveError(f"{max(edges.size - 1, 0)} periods from {start_s:g} to {stop_s:g} s, "
                        f"need {least_periods}")
    periods = edges.size - 1
    steps = np.count_nonzero((t >= edges[0]) & (t <= edges[-1])) / periods
    if steps < LEAST_STEPS_PER_CYCLE:
        raise WaveError(f"{steps:.0f} time steps a cycle, need {LEAST_STEPS_PER_CYCLE}")
    return periods / (edges[-1] - edges[0]), edges[0], edges[-1]


def cycle_means(t, v, edges):
    """Mean of v over each period between consecutive edges, at each period's middle."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise WaveError("cycle means need at least two edges")
    middles = 0.5 * (edges[1:] + edges[:-1])
    means = np.array([window_mean(t, v, a, b) for a, b in zip(edges[:-1], edges[1:])])
    return middles, means


def settling_time_constant(t, v):
    """Time constant of a single-pole settling v = a + b exp(-(t - t0) / tau).

    Raises when the settling is too small against the fit's residual, when tau is
    not positive, or when the record is shorter than two time constants, so that
    a ramp or a noisy record gives no time constant.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 6 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise WaveError("the pole fit needs at least six finite points")
    t0 = t[0]
    span = t[-1] - t0

    def shape(x, a, b, tau):
        return a + b * np.exp(-(x - t0) / tau)

    try:
        (a, b, tau), _ = curve_fit(shape, t, v, p0=(v[-1], v[0] - v[-1], span / 5),
                                   maxfev=5000)
    except (RuntimeError, ValueError) as error:
        raise WaveError(f"the pole fit failed: {error}") from None
    residual = float(np.sqrt(np.mean((shape(t, a, b, tau) - v) ** 2)))
    if not (math.isfinite(tau) and tau > 0):
        raise WaveError(f"the pole fit gives a time constant of {tau:g} s")
    if abs(b) < 10 * residual:
        raise WaveError(f"the settling of {abs(b):.3g} is within ten times the fit's "
                        f"residual of {residual:.3g}")
    if span < 2 * tau:
        raise WaveError(f"the record of {span:g} s holds less than two time constants "
                        f"of {tau:g} s")
    return float(tau)


def phase_steps(edges, kick_times):
    """Edge-time step that each kick leaves, from one least-squares fit over all edges.

    The edges follow a + T j + c j^2 plus, after kick k, its step s_k. The first edge
    after each kick is left out, because the kicked cycle has not yet settled its
    amplitude. Returns the steps (s, positive when the edges come later) and T.
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.size < 4 or np.any(np.diff(edges) <= 0):
        raise WaveError("phase steps need rising edge times")
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise WaveError("phase steps need rising kick times")
    if kick_times[0] <= edges[0] or kick_times[-1] >= edges[-1]:
        raise WaveError("every kick must lie between the first and the last edge")
    index = np.arange(edges.size, dtype=float)
    after = np.searchsorted(edges, kick_times, side="right")
    if np.any(np.diff(after) < 2) or edges.size - after[-1] < 2:
        raise WaveError("each kick needs a settled edge before the next kick")
    keep = np.ones(edges.size, dtype=bool)
    keep[after] = False
    centre = index.mean()
    columns = [np.ones(edges.size), index - centre, (index - centre) ** 2]
    columns += [(index >= first).astype(float) for first in after]
    matrix = np.column_stack(columns)[keep]
    solution, _, rank, _ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise WaveError("the kicks leave too few edges to fit their steps")
    return solution[3:], float(solution[1])


def kick_phases(kick_times, node_edges, period_s):
    """Phase (0 to 1) of each kick in the kicked node's cycle, from its last rising edge."""
    node_edges = np.asarray(node_edges, dtype=float)
    phases = []
    for kick in np.asarray(kick_times, dtype=float):
        before = node_edges[node_edges <= kick]
        if before.size == 0:
            raise WaveError(f"no rising edge of the kicked node before the kick at {kick:g} s")
        phases.append(((kick - before[-1]) / period_s) % 1.0)
    return np.array(phases)


def isf_rad_per_c(steps_s, period_s, charge_c):
    """Impulse sensitivity in rad/C: a later edge is a phase lag."""
    if not charge_c > 0 or not period_s > 0:
        raise WaveError("the kick charge and the period must be positive")
    return -2 * math.pi * np.asarray(steps_s, dtype=float) / period_s / charge_c


def isf_at(phases, isf, at):
    """The ISF interpolated over one periodic cycle of phase."""
    phases = np.asarray(phases, dtype=float)
    order = np.argsort(phases)
    return np.interp(np.asarray(at, dtype=float) % 1.0, phases[order],
                     np.asarray(isf, dtype=float)[order], period=1.0)


def ring_phase_noise(f_hz, nodes):
    """Free-running S_phi (rad^2/Hz, one-sided) from each node's ISF and current noise.

    nodes holds, per ring node, (isf, density): isf[p] in rad/C at bias point p, spread
    evenly over one cycle, and density[p] the node's current noise (A^2/Hz) at f_hz. The
    density at the grid's top, near the carrier's harmonics, is taken as white and reaches
    the phase through the ISF's rms. What lies above it at each offset (flicker, and the
    starving devices' noise below their inner nodes' poles) reaches it through the ISF's
    mean, weighted by each point's noise amplitude.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    total = np.zeros_like(f_hz)
    for isf, density in nodes:
        isf = np.asarray(isf, dtype=float)
        density = np.asarray(density, dtype=float)
        if density.shape != (isf.size, f_hz.size) or np.any(density < 0):
            raise WaveError("each node needs a non-negative density per bias point and frequency")
        white = density[:, -1]
        excess = np.clip(density - white[:, None], 0.0, None)
        total += np.mean(isf ** 2 * white) + np.mean(isf[:, None] * np.sqrt(excess), axis=0) ** 2
    return total / (2 * math.pi * f_hz) ** 2




def largest_step_lsb(currents_a, lsb_a):
    """Largest step between adjacent codes in a run of codes, in nominal LSB."""
    currents_a = np.asarray(currents_a, dtype=float)
    if currents_a.size < 2 or not lsb_a > 0 or not np.all(np.isfinite(currents_a)):
        raise WaveError("the DAC step needs two finite currents and a positive LSB")
    return float(np.max(np.abs(np.diff(currents_a))) / lsb_a)


def flop_sigma_s(f_hz, input_density, slope_v_per_s, rise_s, low_hz=FLOP_NOISE_LOW_HZ):
    """Timing noise of the flop from its input-referred noise and its input slope.

    The input-referred noise (V^2/Hz) is integrated from low_hz to the edge's own
    bandwidth, 0.35 over its 10-90% rise time, and divided by the slope. The divided
    clock and the reference each bring one such share, so the two add in power.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if not slope_v_per_s > 0 or not rise_s > 0:
        raise WaveError("the flop needs a positive slope and rise time")
    top = 0.35 / rise_s
    if f_hz[0] > low_hz * (1 + 1e-9) or f_hz[-1] < top:
        raise WaveError(f"the flop noise grid {f_hz[0]:g} to {f_hz[-1]:g} Hz does not cover "
                        f"{low_hz:g} to {top:g} Hz")
    grid = np.geomspace(low_hz, top, 400)
    density = np.exp(np.interp(np.log(grid), np.log(f_hz), np.log(input_density)))
    variance = np.trapezoid(density * grid, np.log(grid))
    return math.sqrt(2 * variance) / slope_v_per_s


def cycle_jitter_s(f_hz, s_phi, carrier_hz, interval_s=T_REF_S):
    """rms timing error that a free-running ring gathers over one interval, in seconds.

    The phase gathered over tau has the variance of the integral of
    2 S_phi(f) (1 - cos 2 pi f tau) over f, here over the grid given.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f_hz.size < 2 or s_phi.shape != f_hz.shape or np.any(s_phi < 0) or not carrier_hz > 0:
        raise WaveError("the cycle jitter needs a non-negative S_phi on a grid and a carrier")
    weight = 2 * (1 - np.cos(2 * math.pi * f_hz * interval_s))
    variance = np.trapezoid(s_phi * weight * f_hz, np.log(f_hz))
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


# Decks

@dataclass(frozen=True)
class Window:
    """One band of a sweep: switched in at switch_s, measured from start_s to stop_s."""

    band: int
    switch_s: float
    start_s: float
    stop_s: float


def band_schedule(bands, first_s=FIRST_WINDOW_S, wait_s=SWITCH_WAIT_S, window_s=WINDOW_S,
                  growth=WINDOW_GROWTH, centre_hz=None):
    """Windows of a sweep over bands in the order given, the first from the run's start.

    Band b is measured for window_s exp(growth b), or, when centre_hz gives each band's
    frequency at the centre code, for WINDOW_PERIODS periods of SLOWEST_SHARE of it.
    """
    windows = []
    stop = None
    for band in bands:
        if centre_hz is None:
            length = window_s * math.exp(growth * band)
        else:
            length = WINDOW_PERIODS / (SLOWEST_SHARE * centre_hz[band])
        if stop is None:
            window = Window(band, 0.0, first_s, first_s + length)
        else:
            window = Window(band, stop, stop + wait_s, stop + wait_s + length)
        windows.append(window)
        stop = window.stop_s
    return windows


def level_source(line, times_levels):
    """A logic line driven from an ideal source: a list of (time, 0 or 1), 20 ps edges."""
    first = times_levels[0][1]
    points = [f"0 {{vdd*{first}}}"]
    level = first
    for when, new in times_levels[1:]:
        if new != level:
            points.append(f"{when:.6e} {{vdd*{level}}} {when + 20e-12:.6e} {{vdd*{new}}}")
            level = new
    if len(points) == 1:
        return f"V{line} {line} 0 {{vdd*{first}}}"
    return f"V{line} {line} 0 pwl(" + " ".join(points) + ")"


def ring_loads(ictl_a=None):
    """The oscillator with its real loads: bias, DAC through a sense source, divider, buffer.

    With ictl_a given, a DC source of that current takes the place of the bias and DAC.
    The pump's idle load on vctl, the drains of its two six-fin main switches and its 2 MOhm
    sense filter, is left out.
    """
    if ictl_a is None:
        control = ["Vbias_en bias_en 0 {vdd}",
                   "Xbias bias_en vbp vdd 0 bias",
                   "Xdac " + " ".join(decks.CODE) + " vbp vctl_dac vdd 0 dac",
                   "Vsense vctl_dac vctl 0"]
    else:
        if not ictl_a > 0:
            raise WaveError(f"the control current {ictl_a} A must be positive")
        control = [f"Ictl vdd vctl dc {ictl_a:.6e}"]
    return control + [
        "Xvco vctl " + " ".join(decks.SEG) + " n1 n2 n3 vdd 0 vco",
        "Xdiv n3 0 0 vdd div_out div_modout vdd 0 div23_tspc",
        "Xbuf n3 clkout vdd 0 buf",
        f"Cload clkout 0 {{{presets.SERIALIZER_LOAD}*cfac}}",
        "* Hold n1 low while the operating point is solved, and the divider cell's",
        "* precharged nodes high, because its keepers latch them.",
        ".ic v(n1)=0 v(xdiv.ta)={vdd} v(xdiv.tm)={vdd}",
    ]


def step_cap_s(f_max_hz, cap_s=MAX_STEP_S):
    """Time step cap that gives STEPS_PER_CYCLE steps a period at f_max_hz, at most cap_s."""
    if not f_max_hz > 0:
        raise WaveError(f"no step cap for a frequency of {f_max_hz} Hz")
    return min(cap_s, 1 / (STEPS_PER_CYCLE * f_max_hz))


def settled_start_s(tau_s):
    """First measured time of a run that starts the ring at zero, from the pole's tau."""
    if not tau_s > 0:
        raise WaveError(f"no settling from a time constant of {tau_s} s")
    return START_S + SETTLE_MARGIN * SETTLED_TIME_CONSTANTS * tau_s


def sweep_deck(corner, code, windows, path, step_from=None, max_step_s=MAX_STEP_S,
               ictl_a=None):
    """The oscillator swept over bands at one DAC code, with a code step at STEP_S.

    With ictl_a given, the code's current comes from a DC source and the code lines are left
    out, so step_from must then be None.
    """
    vdd = corner.vdd
    lines = decks.header(corner, f"weft ring sweep at code {code}", ["vco"],
                         nodeset={"n2": vdd / 2, "n3": vdd / 2})
    if ictl_a is None:
        start_bits = decks.code_bits(code if step_from is None else step_from)
        end_bits = decks.code_bits(code)
        lines += [level_source(line, [(0.0, start_bits[line]), (STEP_S, end_bits[line])])
                  for line in decks.CODE]
        saved = "v(n3) v(vctl) i(vsense) v(vbp)"
    elif step_from is not None:
        raise ValueError("a code step needs the DAC in the deck")
    else:
        saved = "v(n3) v(vctl)"
    for line, bits in zip(decks.SEG, zip(*[decks.band_bits(w.band).values() for w in windows])):
        lines.append(level_source(line, [(w.switch_s, bit) for w, bit in zip(windows, bits)]))
    lines += ring_loads(ictl_a)
    lines += [
        ".control",
        "set noaskquit",
        f"tran 1p {windows[-1].stop_s + 0.05e-9:.6e} 0 {max_step_s:.4e}",
        f"wrdata sweep.txt {saved}",
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def control_deck(corner, codes, path, band=BANDS // 2):
    """The bias, DAC and oscillator at their operating point, one a code.

    Each code prints its DAC current, vctl and vbp. The ring's nodes are held at mid-rail,
    because a free ring's operating point is its unstable one, where the solver failed at
    tt. The starving gates on vctl draw no current, so the diode carries the DAC's current,
    and the divider and buffer, which do not reach vctl, are left out.
    """
    vdd = corner.vdd
    lines = decks.header(corner, "weft control current per code", ["vco"], solver="sparse")
    lines += decks.level({**decks.code_bits(codes[0]), **decks.band_bits(band)})
    lines += [
        "Vbias_en bias_en 0 {vdd}",
        "Xbias bias_en vbp vdd 0 bias",
        "Xdac " + " ".join(decks.CODE) + " vbp vctl_dac vdd 0 dac",
        "Vsense vctl_dac vctl 0",
        "Xvco vctl " + " ".join(decks.SEG) + " n1 n2 n3 vdd 0 vco",
    ]
    lines += [f"Vhold_n{node} n{node} 0 dc {vdd / 2:.6f}" for node in (1, 2, 3)]
    lines += [".control", "set noaskquit", "set numdgt=10"]
    for code in codes:
        bits = decks.code_bits(code)
        lines += [f"alter V{line} dc = {vdd * bits[line]:.6f}" for line in decks.CODE]
        lines += ["op", f"let ictl_{code} = i(vsense)", f"let vctl_{code} = v(vctl)",
                  f"let vbp_{code} = v(vbp)", f"print ictl_{code} vctl_{code} vbp_{code}"]
    lines += [f'echo "{spice.DONE}"', ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def kick_times(first_s, period_s, kicks=KICKS, spacing=KICK_SPACING_PERIODS):
    """Kick starts spread over the cycle: kick k lands (k + 0.5)/kicks of a period late."""
    return np.array([first_s + (k * spacing + (k + 0.5) / kicks) * period_s
                     for k in range(kicks)])


def kick_deck(corner, band, code, starts, path, max_step_s=MAX_STEP_S, ictl_a=None):
    """The oscillator at one band and code, with small charge kicks into n1.

    With ictl_a given, the code's current comes from a DC source.
    """
    vdd = corner.vdd
    lines = decks.header(corner, f"weft ring kicks at band {band} code {code}", ["vco"],
                         nodeset={"n2": vdd / 2, "n3": vdd / 2})
    bits = decks.band_bits(band)
    if ictl_a is None:
        bits = {**decks.code_bits(code), **bits}
    lines += decks.level(bits)
    peak = 2 * KICK_CHARGE_C / KICK_WIDTH_S
    points = ["0 0"]
    for start in starts:
        points.append(f"{start:.6e} 0 {start + KICK_WIDTH_S / 2:.6e} {peak:.6e} "
                      f"{start + KICK_WIDTH_S:.6e} 0")
    lines.append("Ikick 0 n1 pwl(" + points[0])
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    lines += ring_loads(ictl_a)
    stop = starts[-1] + (KICK_SPACING_PERIODS + 1) * (starts[1] - starts[0]) / KICK_SPACING_PERIODS
    lines += [
        ".control",
        "set noaskquit",
        f"tran 1p {stop:.6e} 0 {max_step_s:.4e}",
        "wrdata kicks.txt v(n1) v(n2) v(n3) v(vctl)",
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_lines(output, source, name):
    """One .noise run into a file of output noise density (A/sqrt(Hz) through 1 Ohm)."""
    return [f"noise v({output}) {source} {NOISE_GRID}", "setplot previous",
            f"wrdata {name}.txt onoise_spectrum"]


def ring_noise_deck(corner, band, vctl_v, points, path):
    """The oscillator's nodes held at each bias point, each node's current noise read."""
    lines = decks.header(corner, f"weft ring noise at band {band}", ["vco"], solver="sparse",
                         nodeset={"vctl": vctl_v})
    lines += decks.level(decks.band_bits(band))
    first = points[0]
    lines += [
        f"Vhold_ctl vctl 0 dc {vctl_v:.6f} ac 1",
        "Xvco vctl " + " ".join(decks.SEG) + " n1 n2 n3 vdd 0 vco",
        "Hout_ctl out_ctl 0 Vhold_ctl 1",
    ]
    for node in range(3):
        lines += [f"Vhold_n{node + 1} n{node + 1} 0 dc {first[node]:.6f}",
                  f"Hout_n{node + 1} out_n{node + 1} 0 Vhold_n{node + 1} 1"]
    lines += [".control", "set noaskquit"]
    for index, levels in enumerate(points):
        lines += [f"alter Vhold_n{node + 1} dc = {levels[node]:.6f}" for node in range(3)]
        for node in range(3):
            lines += noise_lines(f"out_n{node + 1}", "Vhold_ctl", f"ring_p{index}_n{node + 1}")
        lines += noise_lines("out_ctl", "Vhold_ctl", f"ring_p{index}_ctl")
    lines += [f'echo "{spice.DONE}"', ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def vctl_noise_decks(corner, code, trim, vctl_v, vbp_v, folder, bias_vbp_v=None):
    """Bias with DAC, pump, and DAC with an ideal vbp, each in its own deck on a held vctl.

    Each block gets its own deck because a noise analysis evaluates every device's noise,
    whichever output it reads, and the three in one deck cost four times as long. The bias
    reaches vctl as its noise on vbp, loaded by its DAC, times the DAC's transconductance
    from vbp, which an ac run of the DAC with the ideal vbp gives. That deck needs the bias
    deck's vbp (bias_vbp_v) and is written only when it is given.
    """
    vdd = corner.vdd
    folder = Path(folder)
    levels = decks.level({**decks.code_bits(code), **decks.trim_bits(trim)})
    paths = {}

    # Write the bias and DAC
    lines = decks.header(corner, f"weft bias noise at code {code}", solver="sparse",
                         nodeset={"vbp": vbp_v, "vctl": vctl_v})
    lines += levels + [
        f"Vhold_bias vctl 0 dc {vctl_v:.6f} ac 1",
        "Ebias_vbp bias_vbp 0 vbp 0 1",
        "Vbias_en bias_en 0 {vdd}",
        "Vbias_fast bias_fast 0 0",
        "Xbias bias_en vbp_raw vdd 0 bias",
        "Xfilt bias_fast vbp_raw vbp vdd 0 biasfilt",
        "Xdac " + " ".join(decks.CODE) + " vbp vctl vdd 0 dac",
        ".control",
        "set noaskquit",
        "op",
        "let vbp_op = v(vbp)",
        'echo "vbp = $&vbp_op"',
    ]
    lines += noise_lines("bias_vbp", "Vhold_bias", "bias_vbp")
    lines += [f'echo "{spice.DONE}"', ".endc", ".end"]
    paths["bias"] = folder / "bias.sp"
    paths["bias"].write_text("\n".join(lines) + "\n")

    # Write the pump, idle and then with both switches on
    lines = decks.header(corner, f"weft pump noise at trim {trim}", solver="sparse",
                         nodeset={"vctl_pump": vctl_v})
    lines += levels + [
        f"Vhold_pump vctl_pump 0 dc {vctl_v:.6f} ac 1",
        "Hout_pump out_pump 0 Vhold_pump 1",
        "Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}",
        f"Vcp_en cp_en 0 {vdd}",
        "Xcp up upb dn dnb cp_en " + " ".join(decks.TRIM) + " vctl_pump vdd 0 cp",
        ".control",
        "set noaskquit",
    ]
    lines += noise_lines("out_pump", "Vhold_pump", "pump_idle")
    lines += [f"alter Vup dc = {vdd}", "alter Vupb dc = 0", f"alter Vdn dc = {vdd}",
              "alter Vdnb dc = 0"]
    lines += noise_lines("out_pump", "Vhold_pump", "pump_on")
    lines += [f'echo "{spice.DONE}"', ".endc", ".end"]
    paths["pump"] = folder / "pump.sp"
    paths["pump"].write_text("\n".join(lines) + "\n")

    # Write the DAC alone on the bias deck's vbp
    if bias_vbp_v is not None:
        lines = decks.header(corner, f"weft DAC noise at code {code}", solver="sparse",
                             nodeset={"vbp_ideal": bias_vbp_v, "vctl_dac": vctl_v})
        lines += levels + [
            f"Vhold_dac vctl_dac 0 dc {vctl_v:.6f}",
            "Hout_dac out_dac 0 Vhold_dac 1",
            f"Vbp_ideal vbp_ideal 0 dc {bias_vbp_v:.6f} ac 1",
            "Xdac_alone " + " ".join(decks.CODE) + " vbp_ideal vctl_dac vdd 0 dac",
            ".control",
            "set noaskquit",
        ]
        lines += noise_lines("out_dac", "Vbp_ideal", "dac")
        lines += [f"ac {NOISE_GRID}", "let gain = mag(v(out_dac))", "wrdata dac_gain.txt gain"]
        lines += [f'echo "{spice.DONE}"', ".endc", ".end"]
        paths["dac"] = folder / "dac.sp"
        paths["dac"].write_text("\n".join(lines) + "\n")
    return paths


def dac_step_deck(corner, cases, vbp_v, path):
    """The DAC at held vctl levels, one operating point a code.

    cases holds (vctl, codes); each case also reads codes 0 and 1023 for the LSB. vbp is
    held at the bias's level from the ring runs, because the DAC's gates draw no current
    from it, and with the bias in the deck one code's operating point failed at tt.

    The shunts are 1e10 with the default iteration limits. With 1e9 and 1000 iterations
    several codes found no operating point at tt, and a failed op leaves the last code's
    current in i(vhold). A 1e8 shunt solved every code but drew 0.15 to 1.5 uA from the
    DAC's nodes, more than an LSB.
    """
    lines = decks.header(corner, "weft DAC steps", solver="sparse", shunt="1e10",
                         iteration_limits=False)
    lines += decks.level(decks.code_bits(0))
    lines += [
        f"Vhold vctl 0 dc {cases[0][0]:.6f}",
        f"Vbp vbp 0 dc {vbp_v:.6f}",
        "Xdac " + " ".join(decks.CODE) + " vbp vctl vdd 0 dac",
        ".control",
        "set noaskquit",
        "set numdgt=10",
    ]

    # Alter only the code lines that change from one code to the next
    # Each control statement costs ngspice time, and the 36 alters of every code took two
    # thirds of the deck's 16 s at tt, against 8 s with the same currents when only the
    # changed lines were altered.
    held = decks.code_bits(0)
    for index, (vctl_v, codes) in enumerate(cases):
        lines.append(f"alter Vhold dc = {vctl_v:.6f}")
        for code in (0, 1023, *codes):
            bits = decks.code_bits(code)
            lines += [f"alter V{line} dc = {corner.vdd * bits[line]:.6f}" for line in decks.CODE
                      if bits[line] != held[line]]
            held = bits
            lines += ["op", f"let i_{index}_{code} = i(vhold)", f"print i_{index}_{code}"]
    lines += [f'echo "{spice.DONE}"', ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path



def flop_decks(corner, edge_path, noise_path):
    """The flop's divided-clock input: its edge from a line driver, and its input noise.

    The edge deck takes a 20 ps source edge through a line driver, for the slope at the
    pin. The noise deck holds the input where the buffered input sits at mid-rail. The
    reference input stays low in both, which precharges the sense amplifier, since the
    latch has no operating point with its inputs at mid-rail. Each is its own run, because
    at ff the two in one deck found no operating point.
    """
    vdd = corner.vdd
    rise = 0.2e-9
    edge = decks.header(corner, "weft flop input edge", solver="sparse")
    edge += [
        f"Vd_src d_src 0 pwl(0 {vdd:.4f} {rise:.4e} {vdd:.4f} {rise + CLOCK_EDGE_S:.4e} 0)",
        f"Xd_inv 0 vdd d_src d {decks.INVERTER}",
        "Cw_d d 0 {cwire*cfac}",
        "Vclk clk 0 0",
        "Xflop clk d q vdd 0 bbpd",
        ".control",
        "set noaskquit",
        f"tran 0.5p {rise + 0.2e-9:.4e} 0 1p",
        "wrdata flop_edge.txt v(d)",
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    noise = decks.header(corner, "weft flop input noise", solver="sparse")
    noise += [
        f"Vd d 0 dc {vdd / 2:.4f} ac 1",
        "Vclk clk 0 0",
        "Xflop clk d q vdd 0 bbpd",
        ".control",
        "set noaskquit",
        f"dc Vd 0 {vdd:.4f} 0.5m",
        f"meas dc trip when v(xflop.d_t)={vdd / 2:.4f}",
        'echo "trip = $&trip"',
        "alter Vd dc = $&trip",
        f"noise v(xflop.d_t) Vd {FLOP_NOISE_GRID}",
        "setplot previous",
        "wrdata flop_noise.txt inoise_spectrum",
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    edge_path.write_text("\n".join(edge) + "\n")
    noise_path.write_text("\n".join(noise) + "\n")
    return edge_path, noise_path


# Runs

def oscillator_retries(corner):
    """The presets' retries of an oscillator run, n1 held high first."""
    return (("n1 held high", {".ic v(n1)=0 ": f".ic v(n1)={corner.vdd} "}),) + presets.RETRIES


@dataclass
class Sweep:
    """One code's sweep over the bands: per band f, vctl, I_ctl and vbp."""

    code: int
    f_hz: dict
    vctl_v: dict
    ictl_a: dict
    vbp_v: float
    tau_s: float = math.nan


def read_sweep(path, code, windows, step=False, control=None):
    """Frequency and levels of every window, and with step the vctl pole's time constant.

    control gives the DAC current and vbp of a sweep run on a DC source, whose file holds
    only n3 and vctl.
    """
    if control is None:
        waves = read_wrdata(path, ["n3", "vctl", "ictl", "vbp"])
    else:
        waves = read_wrdata(path, ["n3", "vctl"])
    t, n3 = waves["n3"]
    sweep = Sweep(code, {}, {}, {}, math.nan)
    for window in windows:
        f_hz, first, last = window_frequency(t, n3, window.start_s, window.stop_s)
        sweep.f_hz[window.band] = f_hz
        sweep.vctl_v[window.band] = window_mean(*waves["vctl"], first, last)
        if control is None:
            sweep.ictl_a[window.band] = window_mean(*waves["ictl"], first, last)
        else:
            sweep.ictl_a[window.band] = control.ictl_a
    if control is None:
        sweep.vbp_v = window_mean(*waves["vbp"], windows[0].start_s, windows[-1].stop_s)
    else:
        sweep.vbp_v = control.vbp_v
    if step:
        level = 0.5 * (n3.max() + n3.min())
        edges = crossings(t, n3, level, "rise")
        edges = edges[(edges >= STEP_S + POLE_FIT_DELAY_S) & (edges <= windows[0].start_s)]
        middles, means = cycle_means(t, waves["vctl"][1], edges)
        sweep.tau_s = settling_time_constant(middles, means)
        if sweep.tau_s * SETTLED_TIME_CONSTANTS > windows[0].start_s - STEP_S:
            raise WaveError(f"the vctl pole's time constant of {sweep.tau_s * 1e9:.2f} ns needs "
                            f"{SETTLED_TIME_CONSTANTS} of them before the first band, "
                            f"and the sweep waits {(windows[0].start_s - STEP_S) * 1e9:.1f} ns")
    return sweep


@dataclass(frozen=True)
class Control:
    """The DAC's current, vctl and vbp at one code, from an operating point."""

    code: int
    ictl_a: float
    vctl_v: float
    vbp_v: float


def run_controls(corner, folder, codes):
    """Control per code, the bias, DAC and oscillator at their operating point."""
    folder = spice.prepare(folder)
    codes = sorted({int(code) for code in codes})
    deck = control_deck(corner, codes, folder / "control.sp")
    names = [f"{kind}_{code}" for code in codes for kind in ("ictl", "vctl", "vbp")]
    found = spice.run_with_retries(deck, folder, read=lambda log: spice.values(log, names))
    controls = {}
    for code in codes:
        control = Control(code, found[f"ictl_{code}"], found[f"vctl_{code}"], found[f"vbp_{code}"])
        if not control.ictl_a > 0:
            raise WaveError(f"the DAC gives {control.ictl_a:g} A into vctl at code {code}")
        controls[code] = control
    print("  control per code: " + ", ".join(
        f"{code} {item.ictl_a * 1e6:.3f} uA at {item.vctl_v:.4f} V" for code, item in
        controls.items()), flush=True)
    return controls


def run_pole(corner, folder, code=CENTRE_CODE, band=BANDS // 2):
    """The vctl pole from a code step in the running ring, on the bias and DAC themselves.

    It also gives that band's frequency at the code, to compare with the DC source's runs.
    """
    folder = spice.prepare(folder)
    windows = band_schedule([band])

    def run(cap):
        deck = sweep_deck(corner, code, windows, folder / "sweep.sp", code - POLE_STEP_LSB, cap)
        print(f"  pole run at code {code}, band {band}: {windows[-1].stop_s * 1e9:.1f} ns, "
              f"step cap {cap * 1e12:.2f} ps", flush=True)
        return spice.run_with_retries(deck, folder, oscillator_retries(corner),
                                      read=lambda log: read_sweep(folder / "sweep.txt", code,
                                                                  windows, step=True))

    pole = run(POLE_MAX_STEP_S)
    needed = 1 / (LEAST_STEPS_PER_CYCLE * pole.f_hz[band])
    if needed < POLE_MAX_STEP_S:
        pole = run(min(needed, CENTRE_MAX_STEP_S))
    return pole


def run_sweep(corner, folder, control, tau_s, bands=range(BANDS), centre=None):
    """Sweep the bands at one code, the DAC's current from a DC source.

    Without centre, this is the centre-code sweep, whose windows grow band by band. With
    the centre-code sweep given, the windows and the step cap come from its frequencies.
    Each sweep measures from SETTLED_TIME_CONSTANTS of the pole after the ring's start.
    """
    folder = spice.prepare(folder)
    code = control.code
    start = settled_start_s(tau_s)
    if centre is None:
        windows = band_schedule(bands, start)
        cap = CENTRE_MAX_STEP_S
    else:
        windows = band_schedule(bands, start, centre_hz=centre.f_hz)
        cap = step_cap_s(FASTEST_SHARE * max(centre.f_hz[band] for band in bands))
    deck = sweep_deck(corner, code, windows, folder / "sweep.sp", max_step_s=cap,
                      ictl_a=control.ictl_a)
    print(f"  sweep at code {code}: bands {list(bands)}, {windows[-1].stop_s * 1e9:.1f} ns",
          flush=True)
    return spice.run_with_retries(deck, folder, oscillator_retries(corner),
                                  read=lambda log: read_sweep(folder / "sweep.txt", code,
                                                              windows, control=control))


@dataclass
class Kicks:
    """The ring's impulse sensitivity at one carrier and its cycle's bias points."""

    band: int
    code: int
    f_hz: float
    phases: np.ndarray
    isf: np.ndarray
    vctl_v: float
    points: list
    point_phases: np.ndarray


def read_kicks(path, band, code, starts, quiet_start):
    """ISF from the kick run, and the node levels and phases at the bias points."""
    waves = read_wrdata(path, ["n1", "n2", "n3", "vctl"])
    t = waves["n1"][0]
    f_hz, first, last = window_frequency(t, waves["n3"][1], quiet_start, starts[0])
    period = 1 / f_hz
    levels = {name: 0.5 * (waves[name][1][t >= quiet_start].max()
                           + waves[name][1][t >= quiet_start].min()) for name in ("n1", "n2", "n3")}
    node_edges = {name: crossings(t, waves[name][1], levels[name], "rise")
                  for name in ("n1", "n2", "n3")}
    centres = np.asarray(starts) + KICK_WIDTH_S / 2
    edges = node_edges["n3"]
    edges = edges[edges >= quiet_start]
    steps, fitted_period = phase_steps(edges, np.asarray(starts))
    if abs(fitted_period * f_hz - 1) > 1e-3:
        raise WaveError(f"the kick fit's period {fitted_period:g} s differs from the quiet "
                        f"window's {period:g} s")
    phases = kick_phases(centres, node_edges["n1"], period)
    isf = isf_rad_per_c(steps, period, KICK_CHARGE_C)

    # Sample the quiet cycle before the first kick at evenly spread points
    ones = node_edges["n1"][(node_edges["n1"] >= quiet_start) & (node_edges["n1"] < starts[0])]
    if ones.size < 2:
        raise WaveError("no whole quiet cycle of n1 before the first kick")
    cycle_start = ones[-2]
    times = cycle_start + (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS * period
    points = [tuple(float(np.interp(when, t, waves[name][1])) for name in ("n1", "n2", "n3"))
              for when in times]
    point_phases = np.array([[(when - node_edges[name][node_edges[name] <= when][-1]) / period % 1
                              for name in ("n1", "n2", "n3")] for when in times])
    vctl_v = window_mean(*waves["vctl"], first, last)
    return Kicks(band, code, f_hz, phases, isf, vctl_v, points, point_phases)


def run_kicks(corner, folder, band, control, period_s, tau_s):
    """The ring's ISF at one band, the code's current from a DC source."""
    folder = spice.prepare(folder)
    code = control.code
    quiet_start = settled_start_s(tau_s)
    starts = kick_times(quiet_start + QUIET_S, period_s)
    deck = kick_deck(corner, band, code, starts, folder / "kicks.sp",
                     step_cap_s(FASTEST_SHARE / period_s), control.ictl_a)
    print(f"  kicks at band {band} code {code}: {KICKS} kicks to {starts[-1] * 1e9:.1f} ns",
          flush=True)
    return spice.run_with_retries(deck, folder, oscillator_retries(corner),
                                  read=lambda log: read_kicks(folder / "kicks.txt", band, code,
                                                              starts, quiet_start))


def read_density(path):
    """Frequency and density (A^2/Hz) from a file of output noise in A/sqrt(Hz)."""
    waves = read_wrdata(path, ["noise"])
    f_hz, amplitude = waves["noise"]
    return f_hz, amplitude ** 2


def run_ring_noise(corner, folder, kicks):
    """S_phi of the free-running ring at the kick run's carrier, and the diode's noise."""
    folder = spice.prepare(folder)
    deck = ring_noise_deck(corner, kicks.band, kicks.vctl_v, kicks.points, folder / "ring.sp")
    spice.run(deck, folder)
    nodes = []
    f_hz = None
    for node in range(3):
        densities = []
        for index in range(len(kicks.points)):
            f_hz, density = read_density(folder / f"ring_p{index}_n{node + 1}.txt")
            densities.append(density)
        isf = isf_at(kicks.phases, kicks.isf, kicks.point_phases[:, node])
        nodes.append((isf, np.array(densities)))
    diode = np.mean([read_density(folder / f"ring_p{index}_ctl.txt")[1]
                     for index in range(len(kicks.points))], axis=0)
    return f_hz, ring_phase_noise(f_hz, nodes), diode


def run_vctl_noise(corner, folder, code, trim, vctl_v, vbp_v, duty):
    """Current noise into vctl of the pump (at its duty), the DAC and the bias, in A^2/Hz."""
    folder = spice.prepare(folder)
    paths = vctl_noise_decks(corner, code, trim, vctl_v, vbp_v, folder)
    log = spice.run(paths["bias"], folder)
    vbp = spice.values(log, ["vbp"])["vbp"]
    if abs(vbp - vbp_v) > 0.01:
        raise spice.SpiceError(f"the noise run's bias gives vbp {vbp:.4f} V against "
                               f"{vbp_v:.4f} V in the ring runs")
    paths = vctl_noise_decks(corner, code, trim, vctl_v, vbp_v, folder, bias_vbp_v=vbp)
    spice.run(paths["pump"], folder)
    spice.run(paths["dac"], folder)
    f_hz, idle = read_density(folder / "pump_idle.txt")
    _, on = read_density(folder / "pump_on.txt")
    _, dac = read_density(folder / "dac.txt")
    _, vbp_density = read_density(folder / "bias_vbp.txt")
    gain_f, gain = read_wrdata(folder / "dac_gain.txt", ["gain"])["gain"]
    if gain_f.shape != f_hz.shape or not np.allclose(gain_f, f_hz, rtol=1e-6):
        raise WaveError("the DAC gain and the noise runs have different frequency grids")
    return f_hz, {"pump": duty * on + (1 - duty) * idle, "dac": dac,
                  "bias": vbp_density * gain ** 2}


def run_detector(corner):
    """Detector and pump slope near zero as a share of K, K in amperes, and the overlap in s.

    The sweep is the detector and pump bench's own, run afresh at this corner. Its rows go
    through the bench's charge file, whose reader checks that each run reached its windows.
    """
    print("  detector and pump: the detector and pump sweep", flush=True)
    rows, edges = pfdcp.sweep(corner, workers=1)
    if edges is None:
        raise WaveError("the detector and pump sweep printed no edges at zero phase error")
    path = Path(corner.folder) / pfdcp.CHARGE_FILE
    pfdcp.write_charge(path, rows)
    found = pfdcp.figures(pfdcp.read_charge(path))
    return found["slope_small_ratio"], found["k_fc_per_ps"] * 1e-3, pfdcp.overlap(**edges)


def run_flop(corner, folder):
    """The flop's timing noise sigma, in seconds."""
    folder = spice.prepare(folder)
    edge, noise = flop_decks(corner, folder / "flop_edge.sp", folder / "flop_noise.sp")
    spice.run_with_retries(edge, folder)
    spice.run_with_retries(noise, folder)
    t, v = read_wrdata(folder / "flop_edge.txt", ["d"])["d"]
    vdd = corner.vdd
    rises = [crossings(t, v, share * vdd, "rise") for share in (0.1, 0.5, 0.9)]
    if any(edge.size != 1 for edge in rises):
        raise WaveError("the flop's input edge does not cross 10, 50 and 90% once each")
    low, middle, high = (edge[0] for edge in rises)
    index = np.searchsorted(t, middle)
    slope = (v[index] - v[index - 1]) / (t[index] - t[index - 1])
    f_hz, density = read_wrdata(folder / "flop_noise.txt", ["noise"])["noise"]
    return flop_sigma_s(f_hz, density ** 2, slope, high - low)


def run_pump(corner, folder, vctl_v, ictl_a):
    """I_cp / I_ctl at every trim code, the pump on vctl held at vctl_v.

    Every trim runs in the code points' one pump deck, whose operating points go straight to
    gmin stepping. Against a deck a trim at tt, every ratio came out 27 to 31 ppm lower, and
    the part took 0.12 CPU minutes, not 0.50.
    """
    folder = spice.prepare(folder)
    trims = range(TRIMS)
    deck = codepoints.pump_ratio_deck(corner, [vctl_v], trims, folder / "pump.sp")
    names = [f"{kind}_0_{trim}" for trim in trims for kind in ("up", "dn")]
    found = spice.run_with_retries(deck, folder, presets.PUMP_RETRIES,
                                   read=lambda log: spice.values(log, names))
    return codepoints.pump_ratios(found, 0, ictl_a, trims)


def run_dac_steps(corner, folder, points, vbp_v):
    """Largest adjacent step over a few codes around each lock code, in nominal LSB."""
    folder = spice.prepare(folder)
    cases = []
    for vctl_v, code in points:
        low = max(0, int(math.floor(code)) - DAC_STEP_SPAN)
        high = min(1023, int(math.ceil(code)) + DAC_STEP_SPAN)
        cases.append((vctl_v, list(range(low, high + 1))))
    deck = dac_step_deck(corner, cases, vbp_v, folder / "dac.sp")
    names = [f"i_{index}_{code}" for index, (_, codes) in enumerate(cases)
             for code in (0, 1023, *codes)]
    found = spice.values(spice.run(deck, folder), names)
    largest = 0.0
    for index, (_, codes) in enumerate(cases):
        lsb = (found[f"i_{index}_1023"] - found[f"i_{index}_0"]) / 1023
        largest = max(largest, largest_step_lsb([found[f"i_{index}_{code}"] for code in codes],
                                                lsb))
    return largest


def run_dac_seeds(corner, folder):
    """The largest step within END_CODES over the dac bench's seeds, its seed and its code.

    The seeds are composed as the dac bench composes them, from one sensing of every source.
    """
    started = time.monotonic()
    cells, count = dac.seed_cells(corner)
    print(f"  DAC seeds: {dac.SEEDS} seeds of {dac.SIGMA_MV:g} mV over {count} transistors",
          flush=True)
    vctl_v, vbp_v = dac.lock_point(corner, Path(folder) / "lock")
    currents = dac.seed_currents(corner, folder, cells, vctl_v, vbp_v, started)
    step_lsb, seed, code = dac.largest_step(currents[1:], currents[0], *END_CODES)
    print(f"  DAC seeds: largest step {step_lsb:.2f} LSB, seed {seed} into code {code}",
          flush=True)
    return {"dac_seed_step_lsb": step_lsb, "dac_seed": seed, "dac_seed_code": code}


# Figures

@dataclass(frozen=True)
class BandPlan:
    """The band curves alone, enough for the model's band search and lock code."""

    corner: str
    bands: tuple
    f_ref_hz: float = F_REF_HZ
    centre_code: int = CENTRE_CODE

    def curve(self, band):
        return model.CornerBlocks.curve(self, band)


def band_curves(sweeps):
    """A BandCurve per band from the sweeps that hold it, codes ascending, currents in uA.

    A band that only the centre-code sweep holds gets a curve of that code alone.
    """
    sweeps = sorted(sweeps, key=lambda sweep: sweep.code)
    curves = []
    for band in range(BANDS):
        held = [s for s in sweeps if band in s.f_hz]
        curves.append(model.BandCurve(band=band, codes=tuple(s.code for s in held),
                                      f_hz=tuple(s.f_hz[band] for s in held),
                                      ictl_ua=tuple(s.ictl_a[band] * 1e6 for s in held)))
    return tuple(curves)


def vctl_at(sweeps, band, code):
    """vctl at a code of a band, interpolated over the sweeps that hold it."""
    held = sorted((s for s in sweeps if band in s.vctl_v), key=lambda sweep: sweep.code)
    return float(np.interp(code, [s.code for s in held], [s.vctl_v[band] for s in held]))


def bands_in_use(centre, ratios=RATIOS, neighbours=NEIGHBOURS):
    """Bands that the search picks from the centre-code sweep, with neighbours each side."""
    plan = BandPlan("centre", band_curves([centre]))
    picked = {model.search_band(plan, ratio) for ratio in ratios}
    return sorted({band + offset for band in picked for offset in range(-neighbours, neighbours + 1)
                   if 0 <= band + offset < BANDS})


def lock_points(corner_name, sweeps):
    """The band curves, and the band that the model's search picks, the lock code and vctl of
    every ratio."""
    plan = BandPlan(corner_name, band_curves(sweeps))
    locks = {}
    for ratio in RATIOS:
        band = model.search_band(plan, ratio)
        code = model.lock_code(plan, band, ratio)
        locks[ratio] = (band, code, vctl_at(sweeps, band, code))
    return plan, locks


def worst_seed_figures(blocks, trims, measured, drawn, ratio=presets.RATIO):
    """Bandwidth ends that include the pump ratio's lowest and highest seeds, and the model's
    spur at the worst seed's net charge at zero phase error.

    Each end scales every trim's pump ratio by its seed's share of the drawn pump's ratio. The
    net charge stands for a detector offset of that charge over the detector's gain.
    """
    ratio_drawn = measured["pump_ratio_drawn"]
    reference = blocks.pump_ratio[matching.TRIM]
    if not abs(ratio_drawn / reference - 1) <= MATCHING_GAP:
        raise WaveError(f"the matching run's drawn pump gives I_cp/I_ctl {ratio_drawn:.4f} "
                        f"against {reference:.4f} from the pump run at trim {matching.TRIM}")
    results = {}
    for name, pick, seed in (("bw_min_mhz", min, "pump_ratio_low"),
                             ("bw_max_mhz", max, "pump_ratio_high")):
        scale = measured[seed] / ratio_drawn
        seeded = replace(blocks, pump_ratio=tuple(value * scale for value in blocks.pump_ratio))
        end = ratio_extremes(model.sweep_ratios(seeded, trims, RATIOS, END_CODES))[name]
        print(f"  pump ratio at {scale:.3f} of drawn (seed {measured[seed + '_seed']}): "
              f"{name} {end:.2f} MHz against {drawn[name]:.2f} MHz drawn", flush=True)
        results[name.replace("_mhz", "_drawn_mhz")] = drawn[name]
        results[name] = pick(drawn[name], end)
    offset_ps = measured["zero_error_charge_worst_fc"] / measured["detector_gain_ua"] * 1e3
    params = replace(model.loop_params(blocks, ratio, trims), offset_ps=offset_ps)
    results["zero_error_offset_worst_ps"] = offset_ps
    results["ref_spur_worst_seed_dbc"] = model.spur_estimate_dbc(params)
    return results


def ratio_extremes(cases):
    """Least and greatest bandwidth and greatest peaking over the model's cases."""
    if not cases:
        raise ValueError("the model gave no cases")
    return {"bw_min_mhz": min(case["bw_mhz"] for case in cases),
            "bw_max_mhz": max(case["bw_mhz"] for case in cases),
            "peaking_db": max(case["peaking_db"] for case in cases)}


def dither_rms_ps(peak_to_peak_ps):
    """Rms of a triangular limit cycle of the given peak-to-peak swing."""
    if not peak_to_peak_ps >= 0 or not math.isfinite(peak_to_peak_ps):
        raise ValueError(f"limit cycle {peak_to_peak_ps} ps is not a swing")
    return peak_to_peak_ps / (2 * math.sqrt(3))


def worst_cycle(cycles):
    """Largest limit cycle (ps) and DAC swing (LSB) over (peak to peak, swing) pairs."""
    if not cycles:
        raise ValueError("no limit cycles")
    return {"limit_cycle_ps": max(peak for peak, _ in cycles),
            "dac_swing_lsb": max(swing for _, swing in cycles)}


def largest_swing(swings):
    """The ratio with the largest limit cycle, from a mapping of ratio to peak-to-peak ps."""
    if not swings:
        raise ValueError("no limit cycles")
    for ratio, swing in swings.items():
        if not (math.isfinite(swing) and swing >= 0):
            raise ValueError(f"limit cycle of {swing} ps at ratio {ratio} is not a swing")
    ratio = max(swings, key=swings.get)
    return ratio, swings[ratio]


def drawn_jitter(results):
    """The figures with the drawn DAC's jitter renamed rj_drawn_*."""
    return {(name.replace("rj_", "rj_drawn_", 1) if name.startswith("rj_") else name): value
            for name, value in results.items()}


def seed_jitter(blocks, trims, noise_sigma_ps, step_lsb, ratios=RATIOS):
    """Jitter and limit cycle with the worst DAC seed's step at each ratio's lock code.

    noise_sigma_ps is the device noise at the flop, without any limit cycle.
    """
    results = {}

    # Find the largest limit cycle over the ratios
    swings = {}
    for ratio in ratios:
        _, cycles = model.step_cycles(blocks, ratio, trims, step_lsb)
        swings[ratio] = max(float(np.ptp(phase_ps)) for phase_ps in cycles)
        print(f"  ratio {ratio}: {swings[ratio]:.2f} ps peak to peak across a "
              f"{step_lsb:.2f} LSB step", flush=True)
    ratio, swing = largest_swing(swings)
    results["limit_cycle_pp_ps"] = swing
    results["limit_cycle_pp_ratio"] = ratio

    # Add the limit cycle's tones to the random jitter at each carrier
    for ratio, name in CARRIERS.items():
        found = model.step_jitter(blocks, ratio, trims, step_lsb, noise_sigma_ps)
        results[f"rj_{name}_ps"] = found["rj_ps"]
        results[f"rj_noise_{name}_ps"] = found["noise_ps"]
        results[f"rj_limit_cycle_{name}_ps"] = found["limit_cycle_ps"]
        results[f"limit_cycle_pp_{name}_ps"] = found["pp_ps"]
        results[f"limit_cycle_tone_{name}_mhz"] = found["tone_hz"] / 1e6
        results[f"step_position_{name}"] = found["position"]
        results[f"sign_sigma_{name}_ps"] = found["sign_sigma_ps"]
        results[f"sign_share_{name}"] = found["sign_share"]
        for source, value in found["by_source"].items():
            results[f"rj_noise_{name}_{source}_ps"] = value
        print(f"  {name}: {found['rj_ps']:.2f} ps, of which {found['noise_ps']:.2f} ps random "
              f"and {found['limit_cycle_ps']:.2f} ps from a {found['pp_ps']:.1f} ps limit cycle "
              f"near {found['tone_hz'] / 1e6:.1f} MHz", flush=True)
    return results


def larger_densities(sets):
    """Per source, the larger density at each frequency over several lock points."""
    if not sets or any(set(item) != set(sets[0]) for item in sets):
        raise ValueError("every lock point needs the same noise sources")
    return {name: np.maximum.reduce([np.asarray(item[name], dtype=float) for item in sets])
            for name in sets[0]}


def source_error(pole, centre, limit_pct=SOURCE_ERROR_PCT):
    """Frequency gap (%) of the DC source's centre sweep from the pole run on the DAC itself.

    Raises when the gap exceeds limit_pct, since the band curves would then not be the
    ring's on its real control.
    """
    if len(pole.f_hz) != 1:
        raise WaveError(f"the pole run measures one band, not {sorted(pole.f_hz)}")
    (band, f_dac_hz), = pole.f_hz.items()
    if pole.code != centre.code or band not in centre.f_hz:
        raise WaveError(f"the centre sweep holds no band {band} at code {pole.code}")
    gap_pct = 100 * (centre.f_hz[band] / f_dac_hz - 1)
    print(f"  band {band} at code {pole.code}: {f_dac_hz / 1e9:.4f} GHz on the DAC, "
          f"{centre.f_hz[band] / 1e9:.4f} GHz on the DC source ({gap_pct:+.3f}%), vctl "
          f"{pole.vctl_v[band]:.4f} and {centre.vctl_v[band]:.4f} V", flush=True)
    if not abs(gap_pct) <= limit_pct:
        raise WaveError(f"the DC source's sweep runs {gap_pct:+.3f}% from the DAC's at band "
                        f"{band}, more than {limit_pct}%")
    return gap_pct


def print_sweep(sweep):
    spread = max(sweep.vctl_v.values()) - min(sweep.vctl_v.values())
    print(f"  code {sweep.code}: " + ", ".join(f"b{band} {f_hz / 1e9:.4f}"
                                             for band, f_hz in sweep.f_hz.items())
          + f" GHz, vctl {np.mean(list(sweep.vctl_v.values())):.4f} V moving "
          f"{spread * 1e3:.2f} mV over the bands", flush=True)


def cpu_seconds():
    """CPU time of this process and of the simulations it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


@contextmanager
def timed(parts, name):
    """Add the CPU minutes spent inside the block to parts[name]."""
    started = cpu_seconds()
    try:
        yield
    finally:
        parts[name] = parts.get(name, 0.0) + (cpu_seconds() - started) / 60
        print(f"  {name}: {parts[name]:.2f} CPU minutes", flush=True)


def measure(corner, folder, trims, parts):
    """Measure the blocks at this corner: the model's CornerBlocks and the figures behind it.

    The runs go one at a time, so that each part's CPU minutes land in parts.
    """
    folder = Path(folder)

    # Measure the vctl pole on the bias and DAC, and the DAC's current at each code
    with timed(parts, "pole"):
        pole = run_pole(corner, folder / "pole")
    pole_hz = 1 / (2 * math.pi * pole.tau_s)
    print(f"  vctl pole {pole_hz / 1e6:.1f} MHz (time constant {pole.tau_s * 1e9:.2f} ns) from "
          f"a {POLE_STEP_LSB} LSB step, first band {SETTLE_S * 1e9:.0f} ns after it", flush=True)
    with timed(parts, "controls"):
        controls = run_controls(corner, folder / "control",
                                (CENTRE_CODE, *END_CODES, *INNER_CODES))

    # Sweep the bands at the centre code, and check one band against the pole run
    with timed(parts, "centre_sweep"):
        centre = run_sweep(corner, folder / "sweep_460", controls[CENTRE_CODE], pole.tau_s)
    centre.tau_s = pole.tau_s
    print_sweep(centre)
    source_error_pct = source_error(pole, centre)

    # Sweep the end codes over the bands that the search picks and their neighbours
    swept = bands_in_use(centre)
    sweeps = [centre]
    with timed(parts, "end_sweeps"):
        for code in END_CODES:
            sweeps.append(run_sweep(corner, folder / f"sweep_{code}", controls[code],
                                    pole.tau_s, swept, centre))
            print_sweep(sweeps[-1])

    # Run the detector and pump sweep, the flop and the pump at every trim
    with timed(parts, "detector"):
        detector_slope, gain, overlap_s = run_detector(corner)
    knee_ps = codepoints.run_knee(Path(corner.folder) / pfdcp.CHARGE_FILE, detector_slope, gain)
    with timed(parts, "flop"):
        flop_own_ps = run_flop(corner, folder / "flop") * 1e12
    middle = BANDS // 2
    with timed(parts, "pump"):
        pump_ratio = run_pump(corner, folder / "pump", centre.vctl_v[middle],
                              centre.ictl_a[middle])
    print(f"  pump ratio per trim: " + ", ".join(f"{ratio:.3f}" for ratio in pump_ratio),
          flush=True)
    with timed(parts, "matching"):
        seeds = matching.measure(corner, folder / "matching", centre.vctl_v[middle],
                                 centre.ictl_a[middle])
    print(f"  detector slope {detector_slope:.3f} of K = {gain * 1e6:.2f} uA, up and down "
          f"overlap {overlap_s * 1e12:.1f} ps; flop input noise {flop_own_ps:.4f} ps", flush=True)

    # Find each ratio's band and a first lock code from the three codes
    _, first_locks = lock_points(corner.name, sweeps)
    used = sorted({band for band, _, _ in first_locks.values()})

    # Kick the ring at the two carriers, and sweep the bands used at the inner codes
    # The kicks use the first lock codes, which the inner codes move by a few tens of LSB
    # (26 at ss), under 1% of the carrier. The kick run measures its own carrier.
    with timed(parts, "kicks"):
        kick_controls = run_controls(corner, folder / "control_kicks",
                                     [round(first_locks[ratio][1]) for ratio in CARRIERS])
        kicks = {ratio: run_kicks(corner, folder / f"kicks_{name}", first_locks[ratio][0],
                                  kick_controls[round(first_locks[ratio][1])],
                                  1 / (ratio * F_REF_HZ), pole.tau_s)
                 for ratio, name in CARRIERS.items()}
    with timed(parts, "inner_sweeps"):
        for code in INNER_CODES:
            sweeps.append(run_sweep(corner, folder / f"sweep_{code}", controls[code],
                                    pole.tau_s, used, centre))
            print_sweep(sweeps[-1])
    plan, locks = lock_points(corner.name, sweeps)

    # Read the control node at each code that the rows use, and the edges' timing noise
    with timed(parts, "code_points"):
        code_points = codepoints.run_code_points(
            corner, folder / "code_points", codepoints.row_codes(locks, END_CODES, CENTRE_CODE),
            controls, {trims[band] for band, _, _ in locks.values()})
    with timed(parts, "edges"):
        timing_noise, edge_sigmas = edgenoise.run_edges(corner, folder / "edges",
                                                        centre.vctl_v[middle])

    # Read the ring's node noise, the vctl noise and the DAC steps at the lock points
    duty = overlap_s / T_REF_S
    with timed(parts, "ring_noise"):
        ring = {ratio: run_ring_noise(corner, folder / f"ring_{name}", kicks[ratio])
                for ratio, name in CARRIERS.items()}
    with timed(parts, "vctl_noise"):
        vctl_noise = {ratio: run_vctl_noise(corner, folder / f"vctl_{name}",
                                            int(round(locks[ratio][1])), trims[locks[ratio][0]],
                                            locks[ratio][2], centre.vbp_v, duty)
                      for ratio, name in CARRIERS.items()}
    with timed(parts, "dac_steps"):
        dac_step_lsb = run_dac_steps(corner, folder / "dac",
                                     [(locks[ratio][2], locks[ratio][1]) for ratio in RATIOS],
                                     centre.vbp_v)

    # Time the bias and its line filter from enable, at the band nearest the start-up target
    startup_band = min(centre.f_hz, key=lambda band: abs(math.log(centre.f_hz[band]
                                                                  / startup.TARGET_HZ)))
    with timed(parts, "startup"):
        enable = startup.enable_run(replace(corner, folder=folder / "startup"), startup_band,
                                    STARTUP_STOP_S)
    print(f"  bias start-up at band {startup_band}: ring within 1% of "
          f"{enable['f_final_ghz']:.4f} GHz {enable['settle_ns']:.1f} ns after enable", flush=True)

    # Add the divided clock's own wander over one reference cycle to the flop's noise
    # The flop's input noise alone (a few tens of fs) makes the linearised sign's gain
    # so large that the model's loop is unstable, while the divided clock reaches the flop
    # carrying the ring's jitter gathered since the last correction. The smaller of the two
    # carriers' figures is taken, which gives the larger sign gain.
    wander_ps = {ratio: cycle_jitter_s(ring[ratio][0], ring[ratio][1], kicks[ratio].f_hz) * 1e12
                 for ratio in CARRIERS}
    noise_sigma_ps = math.hypot(flop_own_ps, min(wander_ps.values()))

    # Keep the larger density of each source over the two lock points
    f_hz = vctl_noise[13][0]
    sources = larger_densities([{**vctl_noise[ratio][1], "diode": ring[ratio][2]}
                                for ratio in CARRIERS])
    blocks = model.CornerBlocks(
        corner=corner.name,
        bands=plan.bands,
        pump_ratio=pump_ratio,
        detector_slope=detector_slope,
        pole_hz=pole_hz,
        vctl_noise=tuple(model.Spectrum(name, tuple(f_hz), tuple(density))
                         for name, density in sources.items()),
        ring_noise=tuple(model.Spectrum("ring", tuple(ring[ratio][0]), tuple(ring[ratio][1]),
                                        carrier_hz=kicks[ratio].f_hz)
                         for ratio in CARRIERS),
        flop_sigma_ps=noise_sigma_ps,
        dac_step_lsb=dac_step_lsb,
        latency_cycles=LATENCY_CYCLES,
        f_ref_hz=F_REF_HZ,
        centre_code=CENTRE_CODE,
        detector_knee_ps=knee_ps,
        code_points=code_points,
        timing_noise=timing_noise,
    )

    # Add the limit cycle's dither to the timing spread that the sign sees
    # In lock the integral path's limit cycle sweeps the phase at the flop over its
    # peak-to-peak swing, which sets the linearised sign's gain far more than the noise does.
    # The smallest swing over the ratios is taken, which gives the largest sign gain.
    dither_ps = min(model.limit_cycle(blocks, ratio, trims)[0] for ratio in RATIOS)
    flop_sigma_ps = math.hypot(noise_sigma_ps, dither_rms_ps(dither_ps))
    blocks = replace(blocks, flop_sigma_ps=flop_sigma_ps)

    # Report the measured blocks
    measured = {"latency_cycles": LATENCY_CYCLES, "pole_mhz": pole_hz / 1e6,
                "source_error_pct": source_error_pct,
                "detector_slope": detector_slope, "detector_gain_ua": gain * 1e6,
                "overlap_ps": overlap_s * 1e12}
    for trim, ratio in enumerate(pump_ratio):
        measured[f"pump_ratio_t{trim}"] = ratio
    measured["dac_step_lsb"] = dac_step_lsb
    measured["flop_sigma_ps"] = flop_sigma_ps
    measured["flop_noise_sigma_ps"] = noise_sigma_ps
    measured["dither_pp_ps"] = dither_ps
    measured["flop_own_sigma_ps"] = flop_own_ps
    for ratio, name in CARRIERS.items():
        measured[f"ring_cycle_jitter_{name}_ps"] = wander_ps[ratio]
    index = int(np.argmin(np.abs(np.log(f_hz / REPORT_HZ))))
    for name, density in sources.items():
        measured[f"in_{name}_pa_rthz"] = math.sqrt(density[index]) * 1e12
    for ratio, name in CARRIERS.items():
        ring_f, s_phi, _ = ring[ratio]
        at = int(np.argmin(np.abs(np.log(ring_f / REPORT_HZ))))
        isf = kicks[ratio].isf * 1e-15
        measured[f"ring_{name}_dbc_hz"] = 10 * math.log10(s_phi[at] / 2)
        measured[f"isf_{name}_rms_rad_per_fc"] = float(np.sqrt(np.mean(isf ** 2)))
        measured[f"isf_{name}_dc_rad_per_fc"] = float(np.mean(isf))
    for ratio in RATIOS:
        measured[f"band_r{ratio}"] = locks[ratio][0]
        measured[f"lock_code_r{ratio}"] = locks[ratio][1]
    measured["detector_knee_ps"] = knee_ps
    for name, sigma in edge_sigmas.items():
        measured[f"{name}_white_sigma_fs"] = sigma * 1e15
    measured.update(codepoints.code_figures(blocks, locks, END_CODES, trims))
    measured["bias_settle_ns"] = enable["settle_ns"]
    measured["bias_settle_band"] = startup_band
    measured.update(seeds)
    return blocks, measured


def checked_time(value, what):
    """A lock time in microseconds, which must be a positive finite number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or not value > 0:
        raise ValueError(f"{what} gave {value!r}, not a lock time")
    return float(value)


def lock_figures(blocks, settle_s, folder, ratios=RATIOS):
    """Cold start over the ratios and the rate change each way, from the RTL around the model.

    A run that does not lock, or that gives no time, raises, so that no lock time is
    printed for a run that did not lock.
    """
    try:
        times = logicbench.lock_times(blocks, settle_s, folder, ratios)
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"the lock times failed: {error}") from error
    cold = times.get("cold_start_us") if isinstance(times, dict) else None
    if not isinstance(cold, dict) or sorted(cold) != sorted(ratios):
        raise ValueError(f"the lock times hold no cold start for every ratio {list(ratios)}")
    results = {}
    for ratio in ratios:
        results[f"cold_start_r{ratio}_us"] = checked_time(cold[ratio], f"cold start at {ratio}")
        print(f"  cold start at ratio {ratio}: lock {cold[ratio]:.3f} us after enable",
              flush=True)
    worst = max(ratios, key=lambda ratio: results[f"cold_start_r{ratio}_us"])
    results["cold_start_us"] = results[f"cold_start_r{worst}_us"]
    results["cold_start_worst_ratio"] = worst
    acquire = times.get("acquire_cycles") or {}
    if acquire:
        longest = max(acquire, key=acquire.get)
        print(f"  longest ACQUIRE in a cold start: {acquire[longest]} cycles at ratio {longest}, "
              f"against the limit of {logicbench.ACQUIRE_LIMIT_CYCLES}", flush=True)
    for name in ("rate_up_us", "rate_down_us"):
        results[name] = checked_time(times.get(name), name.replace("_us", "").replace("_", " "))
    print(f"  rate change from 13 to 24: lock {results['rate_up_us']:.3f} us after the write, "
          f"and back {results['rate_down_us']:.3f} us", flush=True)
    return results


def loop_figures(blocks, trims):
    """The model's figures over ratios 13 to 24 with the given trims.

    The trim that the model would choose for G_TARGET is added for every band measured
    at several codes.
    """
    cases = model.sweep_ratios(blocks, trims, RATIOS, END_CODES)
    for case in cases:
        print(f"  ratio {case['ratio']} band {case['band']} code {case['code']:.1f}: "
              f"g {case['g']:.3f}, bandwidth {case['bw_mhz']:.2f} MHz, "
              f"peaking {case['peaking_db']:.2f} dB", flush=True)
    results = ratio_extremes(cases)
    for ratio, name in CARRIERS.items():
        total, by_source = model.rj_ps(blocks, ratio, trims)
        results[f"rj_{name}_ps"] = total
        for source, value in by_source.items():
            results[f"rj_{name}_{source}_ps"] = value
    results.update(worst_cycle([model.limit_cycle(blocks, ratio, trims) for ratio in RATIOS]))
    for band, trim in enumerate(trims):
        results[f"trim_reset_b{band}"] = trim
    for band, trim in model.trim_table(blocks, G_TARGET).items():
        results[f"trim_best_b{band}"] = trim
    return results


def figures(corner, folder):
    """Measure the blocks at this corner, run the model and return its figures."""
    started = time.monotonic()
    commit = blockfile.source_commit()
    trims = reset_trims()
    print(f"model bench at {corner.name}: trim reset values {trims}", flush=True)
    parts = {}
    blocks, measured = measure(corner, folder, trims, parts)
    with timed(parts, "dac_seeds"):
        measured.update(run_dac_seeds(corner, Path(folder) / "dac_seeds"))

    # Print the blocks' figures and write the blocks before the model runs
    # A model failure then keeps them.
    for name, value in measured.items():
        print(f"{name} = {value:.6g}", flush=True)
    run = {"bench": "model", "corner": corner.name, "commit": commit}
    blockfile.write(Path(folder) / "blocks.json",
                    blockfile.BlocksFile(blocks, measured["bias_settle_ns"], run))
    with timed(parts, "model"):
        results = loop_figures(blocks, trims)
        results.update(worst_seed_figures(blocks, trims, measured, results))
    with timed(parts, "seed_jitter"):
        results = drawn_jitter(results)
        results.update(seed_jitter(blocks, trims, measured["flop_noise_sigma_ps"],
                                   measured["dac_seed_step_lsb"]))
    with timed(parts, "lock_times"):
        results.update(lock_figures(blocks, measured["bias_settle_ns"] * 1e-9,
                                    Path(folder) / "lock_times"))
    for name, minutes in parts.items():
        results[f"cpu_{name}_minutes"] = minutes
    results["cpu_minutes"] = cpu_seconds() / 60
    results["wall_minutes"] = (time.monotonic() - started) / 60
    missing = [name for name, value in {**measured, **results}.items()
               if not math.isfinite(value)]
    if missing:
        raise ValueError("figures that could not be computed: " + ", ".join(missing))

    print(f"note: ring noise at 1 MHz offset is L = S_phi / 2 in dBc/Hz; in_SOURCE_pa_rthz is "
          f"the current noise into vctl at {REPORT_HZ / 1e6:g} MHz as an amplitude density "
          "(pA/sqrt(Hz))", flush=True)
    print("note: pump_ratio_tN and detector_slope are ratios of currents and of charges "
          "(amplitude), not of power", flush=True)
    print("note: every jitter figure is an estimate from simulated sensitivities and device "
          "noise, with BSIM-CMG default flicker parameters because the kit's cards have no "
          "noise section", flush=True)
    print("note: rj_CARRIER_divider, _detector and _buffer come from .noise at each net's "
          "switching point over that net's 1/(C dv/dt); the reference is the customer's input "
          "and is left out", flush=True)
    return results
