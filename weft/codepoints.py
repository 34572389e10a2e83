"""Control node per DAC code."""

import math

import numpy as np

from weft import decks, model, pfdcp, presets, spice
from weft.wave import WaveError

CONDUCTANCE_HZ = 1e3

# Knee fit of the detector's charge
# The fit takes the whole sweep, since at tt the charge kept its small-error slope out to
# 100 ps, and a span of 100 ps put the knee at the span's end.
# Fit the knee within 60 ps, where the pulses' overlap sets the curve
# Over the whole 1.5 ns the large points' 2% ripple is 30 ps against a knee's offset of about
# 1 ps, and with the sweep's far points paired the fit ran to 0 ps at tt. Spans of 40, 60
# and 100 ps gave 6.3, 5.1 and 3.8 ps on the same sweep.
KNEE_SPAN_S = 60e-12
KNEE_GRID_S = 0.1e-12


def row_codes(locks, end_codes, centre_code):
    """DAC codes at which the rows evaluate the loop: each lock code, the end codes, the centre."""
    codes = {float(code) for code in end_codes} | {float(centre_code)}
    codes |= {float(round(code)) for _, code, _ in locks.values()}
    if any(not 0 <= code <= 1023 for code in codes):
        raise WaveError(f"codes {sorted(codes)} include one outside 0 to 1023")
    return sorted(codes)


def control_currents(controls, codes):
    """The DAC's current at each code, linear over code between the codes of controls.

    controls maps a code to its operating point (with ictl_a). A code outside them fails.
    """
    known = sorted(controls)
    if len(known) < 2:
        raise WaveError("the control currents need operating points at two codes at least")
    currents = [controls[code].ictl_a for code in known]
    found = []
    for code in codes:
        if not known[0] <= code <= known[-1]:
            raise WaveError(f"code {code:g} lies outside the operating points {known[0]} to "
                            f"{known[-1]}")
        found.append(float(np.interp(code, known, currents)))
    if any(not current > 0 for current in found):
        raise WaveError(f"control currents {found} must be positive")
    return found


def control_point_deck(corner, currents, path, band=8):
    """The held ring on a DC control current at each code: vctl and its conductance.

    The ring's nodes are held at mid-rail, as in the control deck, and the DAC and bias are
    left out, since their operating points took 4 s each at tt. A 1 A ac current into vctl
    reads its impedance at CONDUCTANCE_HZ, where the node's capacitance is negligible.
    """
    vdd = corner.vdd
    lines = decks.header(corner, "weft control node per code", ["vco"], solver="sparse")
    lines += decks.level(decks.band_bits(band))
    lines += [
        f"Ictl vdd vctl dc {currents[0]:.6e}",
        "Iprobe 0 vctl dc 0 ac 1",
        "Xvco vctl " + " ".join(decks.SEG) + " n1 n2 n3 vdd 0 vco",
    ]
    lines += [f"Vhold_n{node} n{node} 0 dc {vdd / 2:.6f}" for node in (1, 2, 3)]
    lines += [".control", "set noaskquit", "set numdgt=10"]
    for index, current in enumerate(currents):
        lines += [f"alter Ictl dc = {current:.6e}",
                  "op", f"let vctl_{index} = v(vctl)", f"print vctl_{index}",
                  f"ac lin 1 {CONDUCTANCE_HZ:g} {CONDUCTANCE_HZ:g}",
                  f"let g_{index} = real(1 / v(vctl))", f"print g_{index}"]
    lines += [f'echo "{spice.DONE}"', ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def pump_ratio_deck(corner, levels, trims, path):
    """The pump alone on a held vctl, up and then down switched on, at each level and trim."""
    vdd = corner.vdd
    lines = decks.header(corner, "weft pump current per code", solver="sparse")

    # Go straight to gmin stepping at each operating point
    # Skipping the plain Newton start cut the deck from 38 to 10 s at tt, with the same
    # currents to seven digits.
    lines.append(".options noopiter")
    lines += decks.level(decks.trim_bits(0))
    lines += [
        f"Vvctl vctl 0 {levels[0]:.6f}",
        *decks.held_pump(),
        ".control",
        "set noaskquit",
        "set numdgt=10",
    ]
    for index, vctl_v in enumerate(levels):
        lines.append(f"alter Vvctl dc = {vctl_v:.6f}")
        for trim in trims:
            bits = decks.trim_bits(trim)
            name = f"{index}_{trim}"
            lines += [f"alter V{line} dc = {vdd * bits[line]:.6f}" for line in decks.TRIM]

            # Keep the idle current in a variable, since each op makes a new plot
            lines += [
                "alter Vup dc = 0", f"alter Vupb dc = {vdd}", "alter Vdn dc = 0",
                f"alter Vdnb dc = {vdd}",
                "op", "let idle = i(vcp)", 'set idle = "$&idle"',
                f"alter Vup dc = {vdd}", "alter Vupb dc = 0",
                "op", f"let up_{name} = i(vcp) - $idle", f"print up_{name}",
                "alter Vup dc = 0", f"alter Vupb dc = {vdd}", f"alter Vdn dc = {vdd}",
                "alter Vdnb dc = 0",
                "op", f"let dn_{name} = i(vcp) - $idle", f"print dn_{name}",
            ]
    lines += [f'echo "{spice.DONE}"', ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def pump_ratios(found, index, ictl_a, trims):
    """I_cp / I_ctl at each trim at one level, I_cp the mean of the up and down magnitudes.

    The up and down currents must have opposite signs and the ratio must rise with the trim,
    so that an operating point that failed and left the last one's values in place is caught.
    """
    if not ictl_a > 0:
        raise WaveError(f"the control current {ictl_a} A must be positive")
    ratios = []
    for trim in trims:
        up, down = found[f"up_{index}_{trim}"], found[f"dn_{index}_{trim}"]
        if up * down >= 0:
            raise WaveError(f"pump up {up:g} A and down {down:g} A have one sign at trim {trim}")
        ratios.append((abs(up) + abs(down)) / 2 / ictl_a)
    if np.any(np.diff(ratios) <= 0):
        raise WaveError("the pump ratio does not rise with the trim: "
                        + ", ".join(f"{ratio:.4f}" for ratio in ratios))
    return tuple(ratios)


def run_code_points(corner, folder, codes, controls, trims):
    """A CodePoint at each code, from operating points of the control node and of the pump.

    controls gives the DAC's current at a few codes, and the codes between take it linearly.
    The pump is read at the trims given, those of the bands that the rows use, because each
    of its operating points took 0.7 s at tt.
    """
    trims = sorted({int(trim) for trim in trims})
    folder = spice.prepare(folder)
    codes = sorted(float(code) for code in codes)
    print(f"  code points: {len(codes)} codes from {codes[0]:g} to {codes[-1]:g}", flush=True)

    # Read vctl and its conductance on each code's current
    ictl = control_currents(controls, codes)
    deck = control_point_deck(corner, ictl, folder / "control.sp")
    names = [f"{kind}_{index}" for index in range(len(codes)) for kind in ("vctl", "g")]
    found = spice.run_with_retries(deck, folder, read=lambda log: spice.values(log, names))
    vctl = [found[f"vctl_{index}"] for index in range(len(codes))]
    conductance = [found[f"g_{index}"] for index in range(len(codes))]
    if any(not value > 0 for value in ictl + conductance):
        raise WaveError(f"the control current and conductance must be positive: {ictl}, "
                        f"{conductance}")

    # Read the pump at each code's vctl and every trim
    deck = pump_ratio_deck(corner, vctl, trims, folder / "pump.sp")
    names = [f"{kind}_{index}_{trim}" for index in range(len(codes)) for trim in trims
             for kind in ("up", "dn")]
    found = spice.run_with_retries(deck, folder, presets.PUMP_RETRIES,
                                   read=lambda log: spice.values(log, names))
    points = []
    for index, code in enumerate(codes):
        points.append(model.CodePoint(code, conductance[index] * 1e6, tuple(trims),
                                      pump_ratios(found, index, ictl[index], trims)))
        print(f"  code {code:g}: {ictl[index] * 1e6:.3f} uA at {vctl[index]:.4f} V, "
              f"{conductance[index] * 1e6:.1f} uS, pump ratio "
              + ", ".join(f"{ratio:.4f} at trim {trim}"
                          for trim, ratio in zip(trims, points[-1].pump_ratio)), flush=True)
    return tuple(points)


def detector_curve_ps(dt_ps, slope_small, knee_ps):
    """The model's detector charge in ps of the large-signal gain, for each phase error."""
    dt_ps = np.asarray(dt_ps, dtype=float)
    inside = np.abs(dt_ps) <= knee_ps
    return np.where(inside, slope_small * dt_ps,
                    dt_ps - np.sign(dt_ps) * (1 - slope_small) * knee_ps)


def detector_knee_ps(dt_s, charge_c, gain_c_per_s, slope_small, span_s=KNEE_SPAN_S):
    """Knee of the model's detector curve that fits the measured charge best.

    The charge, less its value at zero phase error and over the large-signal gain K, is fitted
    in least squares over the points within span_s by the model's curve with the measured
    small-error slope. A slope within 2% of 1 leaves no knee to find, and a fit at either end
    of the span means the span does not hold the knee, so both raise.
    """
    dt_s = np.asarray(dt_s, dtype=float)
    charge_c = np.asarray(charge_c, dtype=float)
    if dt_s.shape != charge_c.shape or not np.all(np.isfinite(dt_s)) \
            or not np.all(np.isfinite(charge_c)):
        raise WaveError("the knee needs a finite charge at each phase error")
    if not gain_c_per_s > 0 or not math.isfinite(slope_small) or not slope_small > 0:
        raise WaveError(f"gain {gain_c_per_s} and small slope {slope_small} must be positive")
    if abs(slope_small - 1) < 0.02:
        raise WaveError(f"a small-error slope of {slope_small:.3f} of K leaves no knee to find")
    zero = pfdcp.zero_charge(dt_s, charge_c)
    inside = np.abs(dt_s) <= span_s * (1 + 1e-9)
    if np.count_nonzero(inside & (dt_s > 0)) < 3 or np.count_nonzero(inside & (dt_s < 0)) < 3:
        raise WaveError(f"the knee needs three points of each sign within {span_s * 1e12:g} ps")
    dt_ps = dt_s[inside] * 1e12
    measured_ps = (charge_c[inside] - zero) / gain_c_per_s * 1e12
    knees = np.arange(0.0, span_s * 1e12 + KNEE_GRID_S * 1e12 / 2, KNEE_GRID_S * 1e12)
    residuals = [np.sum((detector_curve_ps(dt_ps, slope_small, knee) - measured_ps) ** 2)
                 for knee in knees]
    best = int(np.argmin(residuals))
    if best == 0 or best == knees.size - 1:
        raise WaveError(f"the knee fit ends at {knees[best]:g} ps, an end of its span")
    return float(knees[best])


def run_knee(path, slope_small, gain_a):
    """The detector's knee in ps from the detector and pump sweep's charge file."""
    rows = pfdcp.read_charge(path)
    nominal = (rows[:, 2] == 1) & np.isclose(rows[:, 1], pfdcp.NOMINAL_HIGH_S, rtol=1e-6, atol=0)
    knee = detector_knee_ps(rows[nominal, 0], rows[nominal, 3], gain_a, slope_small)
    print(f"  detector knee {knee:.2f} ps at a small-error slope of {slope_small:.3f} of K",
          flush=True)
    return knee


def code_figures(blocks, locks, end_codes, trims):
    """The pole that the model uses at the end codes, the centre and each lock code, and the
    pump ratio at each lock code and its band's trim."""
    figures = {}
    for code in sorted({*end_codes, blocks.centre_code}):
        figures[f"model_pole_mhz_code{code}"] = model.pole_at_hz(blocks, code) / 1e6
    for ratio, (band, code, _) in locks.items():
        figures[f"model_pole_mhz_r{ratio}"] = model.pole_at_hz(blocks, code) / 1e6
        figures[f"model_pump_ratio_r{ratio}"] = model.pump_ratio_at(blocks, code, trims[band])
    return figures
