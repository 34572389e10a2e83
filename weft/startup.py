"""Bias, bias line filter and ring from enable."""

import math
import re
import sys

import numpy as np

from weft import decks, spice
from weft.wave import WaveError, frequency, read_wrdata

REFERENCE_PERIOD_S = 3.2e-9
BIAS_CYCLES = 32
RAMP_S = 5e-9
ENABLE_S = 20e-9
OPEN_S = ENABLE_S + BIAS_CYCLES * REFERENCE_PERIOD_S
STOP_S = 600e-9
EDGE_S = 50e-12
CODE = 460
FIT_CODES = (396, 460, 524)
FIRST_BAND = 8

# Frequency ratio of adjacent bands that the band search assumes after its first probe
# Adjacent bands at code 460 were 6.8 to 11% apart in the probes at tt, ss and ff.
BAND_STEP = 1.09
TARGET_HZ = 5e9
TOLERANCE = 0.01
WINDOW_S = 3e-9
WINDOW_SETTLE_S = 1e-9
WINDOW_PERIODS = 5
NOISE_FREQUENCIES = (0.1e6, 1e6, 10e6)
NOISE_CODE = 301

# Step limit of the start-up run
# Against the 20 ps limit at tt, a 100 ps limit moved settle_ns by 0.005 ns and the step at the
# opening by 0.0002 points, and cut the run from 160 to 35 s. A 200 ps limit halved the run
# again, but at ss it moved settle_ns from 68.227 to 68.386 ns.
RUN_STEP = "100p"
KLU_RETRY = (("KLU", {"method=trap ": "method=trap klu "}),)
FILTER_RESISTOR = re.compile(r"^Rfilt\s+vin\s+vout\s+\{([0-9.eE+-]+)k\*rfac\}", re.MULTILINE)
FILTER_CAPACITOR = re.compile(r"^Cfilt\s+vout\s+vdd\s+\{([0-9.eE+-]+)p\*cfac\}", re.MULTILINE)


def settle_time(t, ratio, after, tolerance=TOLERANCE):
    """Time from after until ratio stays within tolerance of 1, to the last crossing.

    ratio is the frequency over its final value. Raises WaveError when the last
    sample is still outside the band, because the response never settled in the run.
    """
    t = np.asarray(t, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if t.shape != ratio.shape or t.size < 2 or not np.all(np.isfinite(ratio)):
        raise WaveError("settling needs two equal finite arrays of at least two points")
    if np.any(np.diff(t) <= 0):
        raise WaveError("time must rise")
    error = np.abs(ratio - 1.0)
    if error[-1] > tolerance:
        raise WaveError(f"still {100 * error[-1]:.2f}% from final at the end of the run")
    outside = np.nonzero((error > tolerance) & (t >= after))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    e0, e1 = error[k], error[k + 1]
    crossing = t[k] + (e0 - tolerance) / (e0 - e1) * (t[k + 1] - t[k])
    return float(crossing - after)


def ring_gain(f_a, f_b, i_a, i_b):
    """Local gain alpha = d ln f / d ln I_ctl between two windows."""
    if min(f_a, f_b, i_a, i_b) <= 0 or i_a == i_b:
        raise WaveError("ring gain needs two positive, different control currents")
    return math.log(f_b / f_a) / math.log(i_b / i_a)


def value_at(t, v, when):
    """Linear interpolation of v at time when, which must lie inside the run."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise WaveError(f"{when:g} s lies outside the run")
    return float(np.interp(when, t, v))


def step_percent(t, current, alpha, before, after):
    """Frequency step in percent between two times, from the control current."""
    i_before = value_at(t, current, before)
    i_after = value_at(t, current, after)
    if i_before <= 0 or i_after <= 0:
        raise WaveError("no control current at the switch opening")
    return 100.0 * ((i_after / i_before) ** alpha - 1.0)


def filter_values(netlist_text):
    """Nominal resistor (ohm) and capacitor (F) of the bias line filter cell."""
    resistor = FILTER_RESISTOR.search(netlist_text)
    capacitor = FILTER_CAPACITOR.search(netlist_text)
    if not resistor or not capacitor:
        raise WaveError("no filter resistor or capacitor line in the biasfilt cell")
    return float(resistor.group(1)) * 1e3, float(capacitor.group(1)) * 1e-12


def window_file(folder, band, code):
    return folder / f"startup_window_b{band}_c{code}.txt"


def deck_text(corner, band, long_run, stop_s=STOP_S, codes=FIT_CODES):
    """The deck at one band: start-up run, final state and oscillating windows at codes.

    A probe (long_run false) holds the window at CODE alone.
    """
    vdd = corner.vdd
    # KLU stalled the start-up run in the parked bias at ff, and the sparse solver did not.
    lines = decks.header(corner, f"weft start-up at band {band}", ["vco"],
                         nodeset={"vbp_raw": 0.48}, solver="sparse")
    bits = {**decks.code_bits(CODE), **decks.band_bits(band)}
    lines += [f".param supply0=0 fast0=0 fast1={vdd} enb1={vdd} rhold=1",
              ".param " + " ".join(f"bit_{line}={value}" for line, value in bits.items())]

    # supplies and logic lines, ramped from zero so that the first operating point is trivial
    lines = [line for line in lines if not line.startswith("Vdd ")]
    lines += [f"Vdd vdd 0 pwl(0 {{supply0}} {RAMP_S:.4e} {vdd})"]
    lines += [f"V{line} {line} 0 pwl(0 {{bit_{line}*supply0}} {RAMP_S:.4e} {{bit_{line}*{vdd}}})"
              for line in bits]
    lines += [f"Venb enb_src 0 pwl(0 0 {RAMP_S:.4e} {{enb1}} {ENABLE_S:.4e} {{enb1}} "
              f"{ENABLE_S + EDGE_S:.4e} 0)",
              f"Xdrv_en 0 vdd enb_src en {decks.INVERTER}",
              f"Vfast fast 0 pwl(0 {{fast0}} {RAMP_S:.4e} {{fast1}} {OPEN_S:.4e} {{fast1}} "
              f"{OPEN_S + EDGE_S:.4e} 0)",
              "Cw_en en 0 {cwire*cfac}",
              "Cw_fast fast 0 {cwire*cfac}"]

    # bias, filter, DAC and oscillator with its loads
    lines += ["Xbias en vbp_raw vdd 0 bias",
              "Xfilt fast vbp_raw vbp vdd 0 biasfilt",
              "Xdac " + " ".join(decks.CODE) + " vbp vctl_dac vdd 0 dac",
              "Vsense vctl_dac vctl 0",
              "Xvco vctl " + " ".join(decks.SEG) + " n1 n2 n3 vdd 0 vco",
              "Xdiv n3 0 0 vdd div_out div_modout vdd 0 div23_tspc",
              "Xbuf n3 clkout vdd 0 buf",
              "Cload clkout 0 {10f*cfac}",
              "Cw_vbp_raw vbp_raw 0 {cwire*cfac}",
              "Cw_vbp vbp 0 {cwire*cfac}",
              "Cw_vctl vctl 0 {cwire*cfac}",
              "Cw_div_out div_out 0 {cwire*cfac}",
              "Cw_div_modout div_modout 0 {cwire*cfac}",
              "Cw_clkout clkout 0 {cwire*cfac}",
              "* A running ring needs picosecond steps, so the start-up run holds n1 at ground",
              "* and reads the frequency from the control current through the windows' fit.",
              "* The held ring draws its current from vdd, not from vctl.",
              "Rhold n1 0 {rhold}",
              "Ikick 0 n1 pulse(0 500u 0 5p 5p 20p 1)",
              "* The windows' operating point failed at ff with the ring at its balance point.",
              ".ic v(n1)=0 v(xdiv.ta)={vdd} v(xdiv.tm)={vdd}"]

    # Tighten the charge tolerance, because the enable edge stopped the time step at tt and ss.
    lines = [line.replace("itl1=1000", "chgtol=1e-18 itl1=1000") if line.startswith(".options")
             else line for line in lines]

    control = [".control", "set noaskquit"]
    if long_run:
        # At ff the time step stalled in the parked bias under a 50 ps cap and 20 ps did not.
        control += [f"tran 0.1n {stop_s:.4e} 0 {RUN_STEP}",
                    "wrdata startup_run.txt i(vsense) v(vbp) v(vbp_raw)"]

        # final state, enabled with the filter settled
        control += [f"alterparam supply0={vdd}", "alterparam fast0=0", "alterparam fast1=0",
                    "alterparam enb1=0", "reset", "op",
                    "let i_final = i(vsense)", "let line_offset = v(vbp) - v(vbp_raw)",
                    'echo "i_final = $&i_final"', 'echo "line_offset = $&line_offset"']
    else:
        codes = (CODE,)
        control += [f"alterparam supply0={vdd}", "alterparam fast0=0", "alterparam fast1=0",
                    "alterparam enb1=0"]

    # oscillating windows about the code
    control += ["alterparam rhold=1e12"]
    for code in codes:
        control += [f"alterparam bit_{line}={value}"
                    for line, value in decks.code_bits(code).items()]
        control += ["reset", f"tran 1p {WINDOW_S:.4e} 0 3p",
                    f"wrdata startup_window_b{band}_c{code}.txt v(n3) i(vsense)"]
    control += [f'echo "{spice.DONE}"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_window(path, vdd):
    """Frequency and mean control current of one oscillating window."""
    waves = read_wrdata(path, ["n3", "i_ctl"])
    t, n3 = waves["n3"]
    settled = t >= WINDOW_SETTLE_S
    if np.count_nonzero(settled) < 2 or np.ptp(n3[settled]) < 0.5 * vdd:
        raise WaveError(f"{path}: n3 does not swing, the ring is not running")
    f_hz = frequency(t, n3, vdd / 2, WINDOW_PERIODS, WINDOW_SETTLE_S)
    _, current = waves["i_ctl"]
    return f_hz, float(np.mean(current[settled]))


def run_band(corner, band, long_run, stop_s=STOP_S, codes=FIT_CODES):
    folder = spice.prepare(corner.folder)
    deck = folder / f"startup_b{band}{'' if long_run else '_probe'}.sp"
    deck.write_text(deck_text(corner, band, long_run, stop_s, codes))
    # A retry never adds a shunt, because it would load the filtered line.
    log = spice.run_with_retries(deck, folder, retries=KLU_RETRY)
    return spice.values(log, ["i_final", "line_offset"]) if long_run else None


def next_band(seen, target_hz=TARGET_HZ):
    """The band to probe next, or None once two probed neighbours bracket the target.

    seen maps probed bands to their frequencies. A higher band is slower. The next
    band is extrapolated in log frequency, from BAND_STEP after one probe and from the
    probes' own spread after two, so a far target takes few probes.
    """
    bands = sorted(seen)
    for low, high in zip(bands, bands[1:]):
        if high == low + 1 and seen[low] >= target_hz > seen[high]:
            return None
    last = min(seen, key=lambda b: abs(math.log(seen[b] / target_hz)))
    step = 1 if seen[last] > target_hz else -1
    per_band = math.log(BAND_STEP)
    if len(bands) >= 2:
        per_band = math.log(seen[bands[0]] / seen[bands[-1]]) / (bands[-1] - bands[0])
    if per_band > 0:
        jump = round(math.log(seen[last] / target_hz) / per_band)
        step = jump if jump != 0 else step
    band = min(max(last + step, 0), 15)
    while band in seen:
        band += 1 if seen[last] > target_hz else -1
    if not 0 <= band <= 15:
        raise WaveError(f"no pair of bands around {target_hz / 1e9:g} GHz in {bands}")
    return band


def pick_band(corner, probes=8):
    """The band whose code-460 window runs nearest 5 GHz, starting from band 8."""
    seen = {}
    band = FIRST_BAND
    while band is not None:
        if len(seen) == probes:
            raise WaveError(f"no pair of bands around {TARGET_HZ / 1e9:g} GHz in {sorted(seen)}")
        run_band(corner, band, long_run=False)
        seen[band] = read_window(window_file(corner.folder, band, CODE), corner.vdd)[0]
        print(f"band {band} runs at {seen[band] / 1e9:.3f} GHz", flush=True)
        band = next_band(seen)
    return min(seen, key=lambda b: abs(math.log(seen[b] / TARGET_HZ)))


NOISE_CASES = "fudg"


def noise_deck_text(corner, case=None, hold_vctl=0.4, hold_vbp=0.48):
    """Short-circuit current noise into vctl from one of four circuits at code 301.

    Without a case the deck solves the bias, filter, DAC and control diode together and
    prints vctl and vbp, the levels that the four circuits hold. Each circuit drives a held
    vctl, and a current-controlled source turns the held current into the output voltage,
    one volt per ampere. Case f is the filtered bias line with its DAC, u the unfiltered one,
    d the DAC alone on a held vbp, and g the control diode alone. The kit's cards have no
    noise section, so BSIM-CMG's default flicker parameters apply.
    """
    if case is not None and case not in NOISE_CASES:
        raise WaveError(f"unknown noise case {case!r}")
    guesses = {"raw_op": 0.48, "vbp_op": 0.48, "vctl_op": 0.4} if case is None else {
        "f": {"raw_f": 0.48, "vbp_f": 0.48}, "u": {"vbp_u": 0.48}}.get(case, {})
    lines = decks.header(corner, f"weft bias line noise {case or 'levels'}", nodeset=guesses,
                         solver="sparse")

    # Go straight to gmin stepping, because the direct solution spent its 1000 iterations
    # without converging, which was more than half of the deck's time. The windows keep the
    # direct solution, since the ring's start from a differently converged point moved their
    # mean current by 0.3%.
    lines = [line.replace("itl1=1000", "noopiter itl1=1000") if line.startswith(".options")
             else line for line in lines]
    lines = [line.replace("v(vbp)=0.4800 v(vctl)=0.4000", "") for line in lines]
    lines = [line for line in lines if line.strip() != ".nodeset"]
    lines += [f".param hold_vctl={hold_vctl:.9g} hold_vbp={hold_vbp:.9g}",
              "Ven en 0 {vdd}", "Vlow low 0 0"]
    lines += [f"V{line} {line} 0 {{vdd*{value}}}"
              for line, value in decks.code_bits(NOISE_CODE).items()]
    codes = " ".join(decks.CODE)
    diode = ["Ndiode_a{s} {n} {n} dmid{s} 0 nmos_rvt l=20n nfin=10 asej=4.59e-15 adej=9.18e-15"
             " psej=3.4e-08 pdej=3.38e-07",
             "Ndiode_b{s} dmid{s} {n} 0 0 nmos_rvt l=20n nfin=10 asej=9.18e-15 adej=4.59e-15"
             " psej=3.38e-07 pdej=3.4e-08"]
    circuits = {
        "f": ["Xbias_f en raw_f vdd 0 bias", "Xfilt_f low raw_f vbp_f vdd 0 biasfilt",
              f"Xdac_f {codes} vbp_f out_f vdd 0 dac"],
        "u": ["Xbias_u en vbp_u vdd 0 bias", f"Xdac_u {codes} vbp_u out_u vdd 0 dac"],
        "d": ["Vbp_d vbp_d 0 {hold_vbp}", f"Xdac_d {codes} vbp_d out_d vdd 0 dac"],
        "g": [line.format(s="_g", n="out_g") for line in diode]}

    # levels: bias, filter, DAC and the ring's control diode
    if case is None:
        lines += ["Xbias_op en raw_op vdd 0 bias", "Xfilt_op low raw_op vbp_op vdd 0 biasfilt",
                  f"Xdac_op {codes} vbp_op vctl_op vdd 0 dac"]
        lines += [line.format(s="_op", n="vctl_op") for line in diode]
        control = [".control", "set noaskquit", "op",
                   "let level_vctl = v(vctl_op)", "let level_vbp = v(vbp_op)",
                   'echo "noise_vctl = $&level_vctl"', 'echo "noise_vbp = $&level_vbp"',
                   f'echo "{spice.DONE}"', ".endc", ".end"]
        return "\n".join(lines + control) + "\n"

    # one circuit on its held vctl
    lines += circuits[case]
    lines += [f"Vhold_{case} out_{case} 0 dc {{hold_vctl}} ac 1",
              f"Hsense_{case} sense_{case} 0 Vhold_{case} 1"]
    control = [".control", "set noaskquit",
               f"noise v(sense_{case}) vhold_{case} dec 10 100k 100meg",
               "setplot noise1",
               f"wrdata startup_noise_{case}.txt onoise_spectrum"]
    for frequency in NOISE_FREQUENCIES:
        index = round(10 * math.log10(frequency / 1e5))
        control += [f"let density = onoise_spectrum[{index}]",
                    f"let at = real(frequency[{index}])",
                    f'echo "noise_{case}_{frequency / 1e6:g}m = $&density at $&at"']
    control += [f'echo "{spice.DONE}"', ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def band_power_ratio(frequency, filtered, dac, diode):
    """The filtered line's noise power over the diode's, each integrated over the band.

    Each density is in A/sqrt(Hz). The line's power is the filtered total's less the
    DAC's own, clipped at zero where the two are within the solver's resolution.
    """
    arrays = [np.asarray(x, dtype=float) for x in (frequency, filtered, dac, diode)]
    if any(x.shape != arrays[0].shape for x in arrays) or arrays[0].size < 2:
        raise WaveError("band power needs four equal arrays of at least two points")
    if not all(np.all(np.isfinite(x)) for x in arrays):
        raise WaveError("band power needs finite densities")
    frequency, filtered, dac, diode = arrays
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise WaveError("frequency must be positive and rise")
    if np.any(diode <= 0) or np.any(filtered <= 0) or np.any(dac <= 0):
        raise WaveError("a noise density is not positive")
    line = np.clip(filtered ** 2 - dac ** 2, 0.0, None)
    return float(np.trapezoid(line, frequency) / np.trapezoid(diode ** 2, frequency))


def noise_figures(corner):
    """Current noise into vctl at 0.1, 1 and 10 MHz, with ratios to the diode alone."""
    print("noise of the bias line at code 301: ratios named amplitude are of A/sqrt(Hz), "
          "the ratio named power is of A^2 over 100 kHz to 100 MHz", flush=True)
    print("the kit's cards have no noise section, so BSIM-CMG's default flicker parameters apply",
          flush=True)
    folder = spice.prepare(corner.folder)

    # solve the levels, then each circuit on its own
    # A deck a circuit solves each noise analysis's operating point on that circuit alone,
    # where one deck of all four solved all of them for each of its five operating points.
    deck = folder / "startup_noise.sp"
    deck.write_text(noise_deck_text(corner))
    levels = spice.values(spice.run(deck, folder), ["noise_vctl", "noise_vbp"])
    found = {}
    for case in NOISE_CASES:
        deck = folder / f"startup_noise_{case}.sp"
        deck.write_text(noise_deck_text(corner, case, levels["noise_vctl"], levels["noise_vbp"]))
        names = [f"noise_{case}_{frequency / 1e6:g}m" for frequency in NOISE_FREQUENCIES]
        found.update(spice.values(spice.run(deck, folder), names))
    results = {}
    for frequency in NOISE_FREQUENCIES:
        tag = f"{frequency / 1e6:g}mhz"
        filtered, unfiltered, dac, diode = (found[f"noise_{case}_{frequency / 1e6:g}m"]
                                            for case in "fudg")
        if min(filtered, unfiltered, dac, diode) <= 0:
            raise WaveError(f"a noise density at {tag} is not positive")
        line_filtered = math.sqrt(max(filtered ** 2 - dac ** 2, 0.0))
        line_unfiltered = math.sqrt(max(unfiltered ** 2 - dac ** 2, 0.0))
        results.update({
            f"noise_line_filtered_{tag}": line_filtered,
            f"noise_line_unfiltered_{tag}": line_unfiltered,
            f"noise_dac_own_{tag}": dac,
            f"noise_diode_{tag}": diode,
            f"noise_total_filtered_{tag}": filtered,
            f"noise_total_unfiltered_{tag}": unfiltered,
            f"amplitude_line_filtered_to_diode_{tag}": line_filtered / diode,
            f"amplitude_line_unfiltered_to_diode_{tag}": line_unfiltered / diode,
            f"amplitude_total_filtered_to_diode_{tag}": filtered / diode,
            f"amplitude_total_unfiltered_to_diode_{tag}": unfiltered / diode})

    # band power from the written spectra
    spectra = {case: read_wrdata(folder / f"startup_noise_{case}.txt", ["density"])["density"]
               for case in "fdg"}
    frequency = spectra["f"][0]
    if any(not np.allclose(spectra[case][0], frequency) for case in "dg"):
        raise WaveError("the noise spectra do not share one frequency grid")
    results["power_line_filtered_to_diode_band"] = band_power_ratio(
        frequency, *(spectra[case][1] for case in "fdg"))
    return results


def enable_run(corner, band, stop_s=STOP_S, probed=()):
    """Settling from enable at one band, with the ring's fit and the step at the opening.

    A probe of the band may already have run the windows at the codes given as probed, and
    the deck runs the others. A run stopped short of the filter's settling raises, because the
    ring is then still more than 1% from its final frequency at the end.
    """
    if not stop_s > OPEN_S:
        raise WaveError(f"the start-up run must reach past the switch opening at {OPEN_S:g} s")
    codes = tuple(code for code in FIT_CODES if code not in probed)
    final = run_band(corner, band, long_run=True, stop_s=stop_s, codes=codes)
    folder = corner.folder

    # fit of frequency against control current
    windows = {code: read_window(window_file(folder, band, code), corner.vdd)
               for code in FIT_CODES}
    (f_low, i_low), (f_mid, i_mid), (f_high, i_high) = (windows[c] for c in FIT_CODES)
    alpha = ring_gain(f_low, f_high, i_low, i_high)

    # settling and the step at the switch opening
    waves = read_wrdata(folder / "startup_run.txt", ["i_ctl", "vbp", "vbp_raw"])
    t, current = waves["i_ctl"]
    if final["i_final"] <= 0:
        raise WaveError("no final control current")
    ratio = np.clip(current / final["i_final"], 1e-6, None) ** alpha
    settle = settle_time(t, ratio, ENABLE_S)
    step = step_percent(t, current, alpha, OPEN_S - 1e-9, OPEN_S + 5e-9)
    return {"settle_ns": settle * 1e9, "step_at_open_pct": step, "band": band,
            "f_final_ghz": f_mid / 1e9, "alpha": alpha, "i_final_ua": final["i_final"] * 1e6,
            "window_gap_pct": 100 * (i_mid / final["i_final"] - 1),
            "line_offset_mv": final["line_offset"] * 1e3}


def figures(corner):
    started = spice.cpu_minutes()
    band = pick_band(corner)
    started = spice.part_timer("band_probes", started)
    print(f"start-up run and windows at band {band}", flush=True)
    results = enable_run(corner, band, probed=(CODE,))
    spice.part_timer("enable_run", started)

    # filter at the corner's passive spread
    resistor, capacitor = filter_values(corner.netlist.read_text())
    rfac, cfac = corner_factors(corner)
    tau = resistor * rfac * capacitor * cfac
    return {**results, "filter_r_kohm": resistor * rfac / 1e3,
            "filter_c_pf": capacitor * cfac * 1e12, "filter_tau_us": tau * 1e6,
            "filter_corner_mhz": 1 / (2 * math.pi * tau) / 1e6}


def corner_factors(corner):
    header = corner.header.read_text()
    found = {name: re.search(rf"^\.param {name}=([0-9.eE+-]+)", header, re.MULTILINE)
             for name in ("rfac", "cfac")}
    if not all(found.values()):
        raise WaveError("rfac or cfac missing from the corner header")
    return float(found["rfac"].group(1)), float(found["cfac"].group(1))


def main():
    corner = spice.Corner.from_env()
    try:
        results = figures(corner)
        if corner.name == "tt":
            started = spice.cpu_minutes()
            results.update(noise_figures(corner))
            spice.part_timer("noise", started)
    except (spice.SpiceError, WaveError, OSError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
