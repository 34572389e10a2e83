"""Oscillator band figures."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from weft import decks, spice
from weft.wave import WaveError, crossings, frequency, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches" / "vco.sp"

BANDS = 16
CODE_LOW = 0
CODE_HIGH = 1023
CENTRE_CODES = (396, 460, 524)
STEP_RUN = f"c{CENTRE_CODES[0]}_{CENTRE_CODES[1]}"
TARGET_HZ = 5e9
SETTLE_S = 1e-9
PERIODS = 5
MIN_STEPS_PER_CYCLE = 50
COLUMNS = ["n3", "vctl", "i_ctl", "i_ring", "i_aux"]
CENTRE_RUN = re.compile(rf"vco_b(\d+)_{STEP_RUN}\.txt")

# Step detection and node fit
# The DAC step must move the cycle-averaged control current by more than STEP_CONTRAST times
# any other change between adjacent periods, and it must leave FIT_PERIODS periods after it.
STEP_CONTRAST = 10
FIT_PERIODS = 10


def run_file(folder, band, code):
    return Path(folder) / f"vco_b{band}_c{code}.txt"


def step_file(folder, band):
    return Path(folder) / f"vco_b{band}_{STEP_RUN}.txt"


def measure_run(t, n3, after=SETTLE_S, periods=PERIODS):
    """Frequency and measurement window of one run, from the last periods after settling.

    The threshold is the middle of the swing seen after settling, so a supply moved with
    --at needs no extra input. Too few time steps in a cycle fail the run.
    """
    t = np.asarray(t, dtype=float)
    n3 = np.asarray(n3, dtype=float)
    settled = t >= after
    if np.count_nonzero(settled) < 2:
        raise WaveError(f"no samples after {after:g} s")
    if n3[settled].max() - n3[settled].min() < 0.1:
        raise WaveError("n3 does not swing, the ring is not running")
    level = 0.5 * (n3[settled].max() + n3[settled].min())
    frequency_hz = frequency(t, n3, level, periods, after)

    # find the window of the measured periods
    edges = crossings(t, n3, level, "rise")
    start, stop = edges[-(periods + 1)], edges[-1]
    steps = np.count_nonzero((t >= start) & (t <= stop)) / periods
    if steps < MIN_STEPS_PER_CYCLE:
        raise WaveError(f"{steps:.0f} time steps a cycle, need {MIN_STEPS_PER_CYCLE}")
    return frequency_hz, start, stop


def window_mean(t, v, start, stop):
    """Time average of v between start and stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not start < stop:
        raise WaveError("empty averaging window")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def read_run(path):
    """Frequency and mean control and supply levels of one run file."""
    waves = read_wrdata(path, COLUMNS)
    t, n3 = waves["n3"]
    frequency_hz, start, stop = measure_run(t, n3)
    means = {name: window_mean(*waves[name], start, stop) for name in COLUMNS[1:]}
    return {"f_hz": frequency_hz, "vctl_v": means["vctl"], "i_ctl_a": means["i_ctl"],
            "supply_a": -(means["i_ring"] + means["i_aux"])}


def band_overlaps(f_low, f_high):
    """Overlap of each adjacent band pair as a share of the narrower span, in percent.

    Band b+1 is the slower one, so the pair overlaps by f_high[b+1] - f_low[b].
    """
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or f_low.size < 2:
        raise WaveError("overlap needs two equal lists of at least two bands")
    spans = f_high - f_low
    if np.any(spans <= 0):
        raise WaveError("a band whose top is not above its bottom")
    shared = f_high[1:] - f_low[:-1]
    return 100.0 * shared / np.minimum(spans[:-1], spans[1:])


def least_overlap(overlaps):
    """Least pair overlap and the index of its faster band."""
    overlaps = np.asarray(overlaps, dtype=float)
    if overlaps.size == 0:
        raise WaveError("no band pairs")
    index = int(np.argmin(overlaps))
    return float(overlaps[index]), index


def centre_band(names, f_low, f_high, target_hz=TARGET_HZ):
    """Band of the centre-code runs, which must be one band that holds the target."""
    matches = [CENTRE_RUN.fullmatch(name) for name in names]
    bands = {int(match.group(1)) for match in matches if match}
    if not all(matches) or len(bands) != 1:
        raise WaveError(f"centre-code runs {sorted(names)} do not name exactly one band")
    band = bands.pop()
    if not 0 <= band < len(f_low):
        raise WaveError(f"centre-code band {band} is not swept")
    if not f_low[band] <= target_hz <= f_high[band]:
        raise WaveError(f"band {band} runs {f_low[band] / 1e9:.3f} to "
                        f"{f_high[band] / 1e9:.3f} GHz, missing {target_hz / 1e9:g} GHz")
    return band


def ring_gain(f_a, f_b, i_a, i_b):
    """Ring gain alpha = d ln f / d ln I_ctl between two runs."""
    if min(f_a, f_b, i_a, i_b) <= 0 or i_a == i_b:
        raise WaveError("ring gain needs two positive, different control currents")
    return math.log(f_b / f_a) / math.log(i_b / i_a)


def lsb_ppm(f_a, f_b, code_a, code_b):
    """Frequency step of one DAC code in parts per million."""
    if code_a == code_b or min(f_a, f_b) <= 0:
        raise WaveError("LSB step needs two different codes and positive frequencies")
    return 1e6 * math.log(f_b / f_a) / (code_b - code_a)


def diode_gm(i_a, i_b, v_a, v_b):
    """Large-signal transconductance of the control diode between two runs."""
    if v_a == v_b:
        raise WaveError("diode gm needs two different control voltages")
    return (i_b - i_a) / (v_b - v_a)


def period_means(t, n3, signals, after=SETTLE_S):
    """Rising edges of n3 after settling, and each signal's mean over every period between them."""
    t = np.asarray(t, dtype=float)
    n3 = np.asarray(n3, dtype=float)
    settled = t >= after
    if np.count_nonzero(settled) < 2 or n3[settled].max() - n3[settled].min() < 0.1:
        raise WaveError("n3 does not swing after settling, the ring is not running")
    level = 0.5 * (n3[settled].max() + n3[settled].min())
    edges = crossings(t, n3, level, "rise")
    edges = edges[edges >= after]
    if edges.size < 2:
        raise WaveError("fewer than two ring edges after settling")
    means = [np.array([window_mean(t, v, a, b) for a, b in zip(edges[:-1], edges[1:])])
             for v in signals]
    return edges, means


def step_period(current):
    """Index of the first period after the DAC step in a list of per-period mean currents.

    The step lies where adjacent periods differ most. At ss the DAC takes up to three periods to
    switch, so the two differences on either side of the largest are left out, and the largest
    must stand clear of every other one, so that a run without a step raises.
    """
    jumps = np.abs(np.diff(np.asarray(current, dtype=float)))
    if jumps.size < 8:
        raise WaveError("too few periods to find the DAC step")
    index = int(np.argmax(jumps))
    others = np.delete(jumps, range(max(index - 2, 0), min(index + 3, jumps.size)))
    if not jumps[index] > STEP_CONTRAST * others.max():
        raise WaveError("no DAC step stands out in the control current")
    return index + 1


def node_fit(times, vctl, current, step):
    """Capacitance and conductance of the control node from its cycle-averaged waves.

    Each period k gives current_k = C dvctl/dt + g vctl_k + constant, with the slope taken
    across the two neighbouring periods. The DAC current is the measured one, so its own
    settling after the step does not enter C or g. The five periods about the step are left
    out, since the steering glitch spoils their slopes. Raises when the fit is not determined or
    gives a value that is not positive.
    """
    times = np.asarray(times, dtype=float)
    vctl = np.asarray(vctl, dtype=float)
    current = np.asarray(current, dtype=float)
    if not times.shape == vctl.shape == current.shape or times.size < 2 * FIT_PERIODS:
        raise WaveError(f"the node fit needs {2 * FIT_PERIODS} periods of equal records")
    if not np.all(np.isfinite(vctl)) or not np.all(np.isfinite(current)):
        raise WaveError("the node fit needs finite records")
    k = np.arange(1, times.size - 1)
    keep = np.abs(k - step) > 2
    slope = (vctl[k + 1] - vctl[k - 1]) / (times[k + 1] - times[k - 1])
    terms = np.column_stack([slope[keep], vctl[k][keep], np.ones(np.count_nonzero(keep))])
    (capacitance, conductance, _), _, rank, _ = np.linalg.lstsq(terms, current[k][keep],
                                                                rcond=None)
    if rank < 3 or not capacitance > 0 or not conductance > 0:
        raise WaveError(f"the node fit gives C {capacitance:g} F and g {conductance:g} S")
    return float(capacitance), float(conductance)


def read_step_run(path, periods=PERIODS):
    """Both codes of the pole run, and the control node's capacitance and conductance.

    The two periods on either side of the step are left out. Before the step the last periods give
    the first code, and at the end of the run the last periods give the second.
    """
    waves = read_wrdata(path, COLUMNS)
    t, n3 = waves["n3"]
    edges, (vctl, current) = period_means(t, n3, [waves["vctl"][1], waves["i_ctl"][1]])
    first = step_period(current)
    if first - 2 < periods or edges.size - 1 - (first + 2) < FIT_PERIODS:
        raise WaveError(f"the step at period {first} leaves too few periods on one side")

    # measure the code before the step and at the end
    runs = []
    for start, stop in ((first - 2 - periods, first - 2), (edges.size - 1 - periods,
                                                           edges.size - 1)):
        window = (t >= edges[start]) & (t <= edges[stop])
        steps = np.count_nonzero(window) / periods
        if steps < MIN_STEPS_PER_CYCLE:
            raise WaveError(f"{steps:.0f} time steps a cycle, need {MIN_STEPS_PER_CYCLE}")
        runs.append({"f_hz": periods / (edges[stop] - edges[start]),
                     "vctl_v": float(vctl[start:stop].mean()),
                     "i_ctl_a": float(current[start:stop].mean())})

    # fit the node across the step
    middles = 0.5 * (edges[:-1] + edges[1:])
    capacitance, conductance = node_fit(middles, vctl, current, first)
    return runs[0], runs[1], capacitance, conductance


# Run sizes
# Each run brackets its frequency between f_slow and f_fast, taken from the same code one band
# faster. It lasts 1 ns plus 6.5 periods at f_slow, enough for 6 rising edges after 1 ns, and
# its step limit gives 55 steps a period at f_fast. The limit is never above 3 ps, because
# longer steps have stalled the solver, and a 7.5 ps limit stopped a run without any message.
STEPS_PER_PERIOD = 55
STEP_CAP_S = 3e-12
FIRST_SLOW_HZ = 6e9
FIRST_FAST_HZ = 11.5e9

# The centre runs hold codes within a few percent of the band's geometric centre, so a 10%
# bracket holds them. The first holds code 524. The second holds 396 for as long as the first,
# then sets bit 6 for code 460 and runs 8 ns more, about four time constants of the vctl pole at
# ss. The cycle-averaged vctl and DAC current across the step give the control node's capacitance
# and conductance in the running ring, and the last periods give code 460. A step of one bit
# keeps the steering glitch small, and a step of four bits (460 to 524) spoilt the fit.
STEP_RUN_S = 8e-9

# Solver settings tried in turn when a run finds no operating point or first step
RETRIES = (
    ("a shunt of 1e9", {"rshunt=1e8": "rshunt=1e9"}),
    ("KLU", {".options method=trap": ".options klu method=trap"}),
    ("the default iteration limits", {" itl1=100 itl6=1000": ""}),
)
PROBES = "v(n3) v(vctl) i(vsense) i(vring) i(vaux)"


def set_params(netlist, values):
    """The netlist with each named .param line set to its value, every name required."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param {re.escape(name)} = .*$", re.M)
        netlist, count = pattern.subn(f".param {name} = {value}", netlist)
        if count != 1:
            raise WaveError(f"the oscillator netlist has {count} lines for .param {name}")
    return netlist


# DAC line names, binary lines bitbN and unary lines unitbN
LINE = re.compile(r"(bit|unit)b(\d+)")


def code_levels(code, after=None, high="{vdd}"):
    """Parameters of the DAC line sources before and after the step.

    Each source holds the complement of its active-low line: binary source b is high when
    code bit b is set, and unary source i when code[9:5] >= i.
    """
    if not 0 <= code <= CODE_HIGH or not 0 <= (code if after is None else after) <= CODE_HIGH:
        raise WaveError(f"code {code} or {after} is outside 0 to {CODE_HIGH}")
    after = code if after is None else after
    values = {}
    for stage, value in (("level", code), ("after", after)):
        for line, level in decks.code_bits(value).items():
            kind, index = LINE.fullmatch(line).groups()
            values[f"{kind}_{stage}{index}"] = "0" if level else high
    return values


def band_levels(band, high="{vdd}"):
    """Parameters of the 15 segment lines: segments below band are on."""
    if not 0 <= band < BANDS:
        raise WaveError(f"band {band} is outside 0 to {BANDS - 1}")
    return {f"segb_level{k}": "0" if k < band else high for k in range(BANDS - 1)}


def run_sizes(f_slow, f_fast, hold_s=SETTLE_S, periods=6.5):
    """Stop time and step cap of a run whose ring lies between f_slow and f_fast."""
    if not 0 < f_slow <= f_fast:
        raise WaveError(f"bracket {f_slow:g} to {f_fast:g} Hz is not ordered")
    return hold_s + periods / f_slow, min(STEP_CAP_S, 1 / (STEPS_PER_PERIOD * f_fast))


def drive_lines(netlist, values):
    """The netlist with an inverter on every DAC line, as the logic drives them, when any steps.

    A run whose lines all hold still keeps the sources.
    """
    lines = [LINE.fullmatch(name.replace("_level", "b")) for name in values if "_level" in name]
    lines = [match.groups() for match in lines if match]
    if all(values[f"{kind}_level{index}"] == values[f"{kind}_after{index}"]
           for kind, index in lines):
        return netlist
    for kind, index in lines:
        level, after = f"{kind}_level{index}", f"{kind}_after{index}"
        pattern = re.compile(rf"^V{kind}b{index} .*$", re.M)
        driven = "\n".join([
            f"V{kind}{index} {kind}{index} 0 pwl(0 {{{level}}} {{step_at}} {{{level}}} "
            f"{{step_at + 2e-11}} {{{after}}})",
            f"Xdrive_{kind}b{index} {kind}{index} {kind}b{index} vdd_drive 0 drive",
            f"Cw_{kind}b{index} {kind}b{index} 0 {{cwire*cfac}}"])
        netlist, count = pattern.subn(lambda _: driven, netlist)
        if count != 1:
            raise WaveError(f"the oscillator netlist has {count} sources for line {kind}b{index}")
    return netlist


def write_deck(corner, path, name, values, stop_s, cap_s):
    """One oscillator run's deck around the bench netlist."""
    netlist = set_params(NETLIST.read_text().replace("$ROOT", str(ROOT)), values)
    netlist = drive_lines(netlist, values)
    Path(path).write_text("\n".join([
        f"* oscillator run {name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        netlist,
        ".control",
        f"tran 1p {stop_s:.6e} 0 {cap_s:.6e}",
        f"wrdata {name}.txt {PROBES}",
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]) + "\n")
    return Path(path)


def estimate(path, level):
    """Frequency of a run from its rising edges 2 to 6 after SETTLE_S, to size the next run."""
    waves = read_wrdata(path, COLUMNS)
    t, n3 = waves["n3"]
    edges = crossings(t, n3, level, "rise")
    edges = edges[edges >= SETTLE_S]
    if edges.size < 6:
        raise WaveError(f"{path.name}: {edges.size} rising edges after {SETTLE_S:g} s, need 6")
    return 4 / (edges[5] - edges[1])


def run_case(corner, name, values, stop_s, cap_s):
    deck = write_deck(corner, corner.folder / f"{name}.sp", name, values, stop_s, cap_s)
    spice.run_with_retries(deck, corner.folder, RETRIES)
    return corner.folder / f"{name}.txt"


def simulate(corner):
    """Every band at both DAC ends, then the centre runs of the band holding 5 GHz."""
    started = spice.cpu_minutes()
    spice.prepare(corner.folder)
    level = corner.vdd / 2
    slow_low, fast_low = FIRST_SLOW_HZ, FIRST_FAST_HZ
    slow_high = fast_high = None
    best = None
    for band in range(BANDS):
        found = {}
        for code in (CODE_LOW, CODE_HIGH):
            f_slow, f_fast = (slow_low, fast_low) if code == CODE_LOW else (slow_high, fast_high)
            stop_s, cap_s = run_sizes(f_slow, f_fast)
            path = run_case(corner, run_file(corner.folder, band, code).stem,
                            {**band_levels(band), **code_levels(code)}, stop_s, cap_s)
            found[code] = estimate(path, level)
            print(f"band {band} code {code} about {found[code] / 1e9:.4f} GHz", flush=True)
            if code == CODE_LOW:
                slow_low, fast_low = 0.85 * found[code], found[code]
                if band == 0:
                    slow_high, fast_high = 1.15 * found[code], 1.45 * found[code]
            else:
                slow_high, fast_high = 0.85 * found[code], found[code]
        centre = math.sqrt(found[CODE_LOW] * found[CODE_HIGH])
        distance = abs(math.log(centre / TARGET_HZ))
        if best is None or distance < best[0]:
            best = (distance, band, centre)
    _, band, centre = best
    started = spice.part_timer("band_runs", started)
    print(f"band holding 5 GHz: {band}", flush=True)
    hold_s, cap_s = run_sizes(0.9 * centre, 1.1 * centre, periods=8.5)
    low, middle, high = CENTRE_CODES
    run_case(corner, run_file(corner.folder, band, high).stem,
             {**band_levels(band), **code_levels(high), "step_at": "1"}, hold_s, cap_s)
    run_case(corner, step_file(corner.folder, band).stem,
             {**band_levels(band), **code_levels(low, middle), "step_at": f"{hold_s:.6e}"},
             hold_s + STEP_RUN_S, cap_s)
    spice.part_timer("centre_runs", started)


def main():
    corner = spice.Corner.from_env()
    simulate(corner)
    report(corner.folder, corner.vdd)
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")


def report(folder, vdd):
    """Print the bench figures from the run files in folder."""

    # measure every band at both ends of the DAC
    low, high = [], []
    for band in range(BANDS):
        low.append(read_run(run_file(folder, band, CODE_LOW)))
        high.append(read_run(run_file(folder, band, CODE_HIGH)))
        print(f"read band {band}", file=sys.stderr)
    f_low = [run["f_hz"] for run in low]
    f_high = [run["f_hz"] for run in high]

    # range and overlap
    overlaps = band_overlaps(f_low, f_high)
    worst, worst_pair = least_overlap(overlaps)
    print(f"fmin_ghz = {f_low[-1] / 1e9:.4f}")
    print(f"fmax_ghz = {f_high[0] / 1e9:.4f}")
    print(f"overlap_pct = {worst:.2f}")
    print(f"overlap_least_pair = {worst_pair}")
    for band in range(BANDS):
        print(f"band{band}_lo_ghz = {f_low[band] / 1e9:.4f}")
        print(f"band{band}_hi_ghz = {f_high[band] / 1e9:.4f}")
    for band, overlap in enumerate(overlaps):
        print(f"overlap_{band}_{band + 1}_pct = {overlap:.2f}")

    # control voltage range and supply at the fastest setting
    vctl = [run["vctl_v"] for run in low + high]
    print(f"vctl_min_v = {min(vctl):.4f}")
    print(f"vctl_max_v = {max(vctl):.4f}")
    fastest = high[0]
    print(f"ring_bias_ua = {fastest['supply_a'] * 1e6:.2f}")
    print(f"ring_bias_mw = {fastest['supply_a'] * vdd * 1e3:.4f}")

    # gain and pole about the log-centre code of the band holding 5 GHz
    names = [path.name for path in Path(folder).glob(f"vco_b*_{STEP_RUN}.txt")]
    band = centre_band(names, f_low, f_high)
    below, centre, capacitance, conductance = read_step_run(step_file(folder, band))
    above = read_run(run_file(folder, band, CENTRE_CODES[2]))
    alpha = ring_gain(below["f_hz"], above["f_hz"], below["i_ctl_a"], above["i_ctl_a"])
    gm = diode_gm(below["i_ctl_a"], above["i_ctl_a"], below["vctl_v"], above["vctl_v"])
    print(f"mid_band = {band}")
    print(f"mid_f_ghz = {centre['f_hz'] / 1e9:.4f}")
    print(f"alpha = {alpha:.4f}")
    print(f"mid_ictl_ua = {centre['i_ctl_a'] * 1e6:.3f}")
    print(f"mid_vctl_v = {centre['vctl_v']:.4f}")
    print(f"lsb_ppm = {lsb_ppm(below['f_hz'], above['f_hz'], *CENTRE_CODES[::2]):.1f}")
    print(f"diode_gm_us = {gm * 1e6:.2f}")
    print(f"vctl_c_ff = {capacitance * 1e15:.1f}")
    print(f"vctl_g_us = {conductance * 1e6:.1f}")
    print(f"vctl_pole_mhz = {conductance / (2 * math.pi * capacitance) / 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveError, spice.SpiceError, OSError) as error:
        print(f"vco failed: {error}", file=sys.stderr)
        sys.exit(1)
