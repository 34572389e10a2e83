"""Preset codes and oscillator fit at one corner."""

import math
from dataclasses import dataclass, field

import numpy as np

from weft import decks, spice

F_REF_HZ = 312.5e6
F_REF_PERIOD_S = 1 / F_REF_HZ
CENTRE_CODE = 410
RATIO = 16
SERIALIZER_LOAD = "10f"
G_TARGET = 0.29

# Start of the oscillator's measured window in the band runs and in the fit runs
# The fit runs wait until the vctl pole has settled, since at 1.5 ns the ring still ran
# 0.5 to 0.66% fast. FIT_POLES is the least number of vctl time constants allowed.
BAND_SETTLE_S = 1.5e-9
FIT_SETTLE_S = 12e-9
FIT_POLES = 4
BAND_WINDOW_S = 3.5e-9
FIT_WINDOW_S = 2e-9

# Windows of band 0 in the coarse scan and of the candidates in the fine scan, which hold
# ten periods of band 0 at ss (7.6 GHz) and nine of the slowest candidate seen (4.5 GHz at ss)
FAST_BAND_WINDOW_S = 1.5e-9
CANDIDATE_WINDOW_S = 2e-9

# DAC codes of the fit within the chosen band
FIT_CODES = (CENTRE_CODE - 160, CENTRE_CODE, CENTRE_CODE + 160)

# Nets of the oscillator deck that carry a wire load in the analog core
CORE_WIRES = ("n1", "n2", "n3", "vctl", "vbp_raw", "vbp", "clkout")

# Inner nodes of the bias that hold its operating state
BIAS_NODES = ("ptat_p", "ptat_n", "ctat_a", "ctat_b", "ctat_p")


@dataclass
class Point:
    """One oscillator operating point."""

    band: int
    code: int
    f_hz: float
    vctl_v: float
    ictl_a: float


@dataclass
class Presets:
    """What the loop needs to start at this corner, with the fit of the ring."""

    band: int
    code: int
    vctl_v: float
    points: list = field(default_factory=list)
    lnf_per_vctl: tuple = ()
    alpha: float = math.nan
    lsb_ppm: float = math.nan
    icp_a: float = math.nan
    pump_k_a: float = math.nan
    ictl_a: float = math.nan
    gm_s: float = math.nan
    c_vctl_f: float = math.nan
    c_diode_f: float = math.nan
    c_dac_f: float = math.nan
    g_dac_s: float = math.nan
    nodeset: dict = field(default_factory=dict)
    bias_nodes: dict = field(default_factory=dict)
    trim: int = 5

    @property
    def g(self):
        """Proportional fraction of the phase error removed each cycle.

        The pump's charge per unit phase error, pump_k_a, stands in for I_cp,
        since its switching edges deliver less than I_cp times the error. The
        DAC's output conductance takes its share of that charge, and only the
        rest reaches the ring's diode.
        """
        return self.alpha * self.pump_k_a / self.ictl_a * self.ring_share

    @property
    def ring_share(self):
        """Share of a charge on vctl that the ring's diode carries."""
        return 1 - self.g_dac_s / self.gm_s

    @property
    def pole_hz(self):
        return self.gm_s / (2 * math.pi * self.c_vctl_f)

    @property
    def tau_s(self):
        """Time constant of the vctl pole."""
        return self.c_vctl_f / self.gm_s

    @property
    def lsb_ps(self):
        """Divided-clock drift per reference cycle for one whole DAC LSB."""
        return self.lsb_ppm * 1e-6 / F_REF_HZ * 1e12


@dataclass(frozen=True)
class Case:
    """One (band, code) case of an oscillator run, measured from start_s to stop_s."""

    band: int
    code: int
    start_s: float
    stop_s: float


def case_at(band, code, settle_s, window_s):
    """A case measured for window_s after settle_s."""
    return Case(band, code, settle_s, settle_s + window_s)


def oscillator_lines(corner, title, band, code, solver="klu"):
    """The oscillator with its real loads, its logic lines held at band and code."""
    vdd = corner.vdd
    ring = {node: vdd / 2 for node in ("n2", "n3")}
    lines = decks.header(corner, title, ["vco"], nodeset=ring, solver=solver)
    lines += decks.level({**decks.code_bits(code), **decks.band_bits(band)})
    lines += [
        "Vbias_en bias_en 0 {vdd}",
        "Vbias_fast bias_fast 0 0",
        "Xbias bias_en vbp_raw vdd 0 bias",
        "Xfilt bias_fast vbp_raw vbp vdd 0 biasfilt",
        "Xdac " + " ".join(decks.CODE) + " vbp vctl_dac vdd 0 dac",
        "Vsense vctl_dac vctl 0",
        "Xvco vctl " + " ".join(decks.SEG) + " n1 n2 n3 vdd 0 vco",
        "* The chain's first cell is its only load on n3, and the whole chain has no clean",
        "* operating point, so the first cell stands alone here. Its clock comes through a",
        "* 1 Ohm link, which the admittance run opens, grounding the clock, because with its",
        "* clock at the ring's balance point the cell's keepers leave no operating point.",
        "Rdiv_link n3 div_in 1",
        "Rdiv_ground div_in 0 1e12",
        "Xdiv div_in 0 0 vdd div_out div_modout vdd 0 div23_tspc",
        "Xbuf n3 clkout vdd 0 buf",
        f"Cload clkout 0 {{{SERIALIZER_LOAD}*cfac}}",
        "* The analog core's wire loads, which slow the ring by 0.33% at tt",
    ]
    lines += [f"Cw_{node} {node} 0 {{cwire*cfac}}" for node in CORE_WIRES]
    lines += [
        "* ac probe on vctl",
        "Iprobe 0 vctl dc 0 ac 1",
        "* diode alone, for the fit's own capacitance",
        "Idiode 0 dnode dc 100u ac 1",
        "Ndiode_a dnode dnode dmid 0 nmos_rvt l=20n nfin=10"
        " asej=4.59e-15 adej=9.18e-15 psej=3.4e-08 pdej=3.38e-07",
        "Ndiode_b dmid dnode 0 0 nmos_rvt l=20n nfin=10"
        " asej=9.18e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.4e-08",
        "* Hold one ring node while the operating point is solved, because the divider's",
        "* first cell has no clean state with the ring at its balance point, and hold that",
        "* cell's precharged nodes high, because its keepers latch them.",
        ".ic v(n1)=0",
        ".ic v(xdiv.ta)={vdd} v(xdiv.tm)={vdd}",
    ]
    return lines


def measure_lines(cases, vdd):
    """Control lines that measure and print each case's values in its own window."""
    # End each measurement with its window, so that a sixth rise missing from the window
    # leaves the name unset and fails the run.
    lines = []
    for i, case in enumerate(cases):
        window = f"from={case.start_s:.4e} to={case.stop_s:.4e}"
        lines += [
            f"meas tran t_a{i} when v(n3)={vdd / 2} rise=1 {window}",
            f"meas tran t_b{i} when v(n3)={vdd / 2} rise=6 {window}",
            f"meas tran v_avg{i} avg v(vctl) {window}",
            f"meas tran i_avg{i} avg i(vsense) {window}",
            f"meas tran vbp_avg{i} avg v(vbp) {window}",
            f"let f_case{i} = 5/(t_b{i} - t_a{i})",
            f'echo "f_{i} = $&f_case{i}"',
            f'echo "vctl_{i} = $&v_avg{i}"',
            f'echo "ictl_{i} = $&i_avg{i}"',
            f'echo "vbp_{i} = $&vbp_avg{i}"',
        ]
        for node in BIAS_NODES:
            lines += [f"meas tran {node}_avg{i} avg v(xbias.{node}) {window}",
                      f'echo "bias_{node}_{i} = $&{node}_avg{i}"']
    return lines


def oscillator_deck(corner, case, path):
    """A deck that runs the oscillator at one case.

    It prints f_0 over five periods after the case's settle, and vctl_0, ictl_0,
    vbp_0 and the bias nodes over its window. The operating point holds
    ring node n1 low.
    """
    lines = oscillator_lines(corner, f"weft oscillator at band {case.band} code {case.code}",
                             case.band, case.code)
    lines += [
        ".control",
        "set noaskquit",
        f"tran 1p {case.stop_s:.4e} 0 2p",
    ]
    lines += measure_lines([case], corner.vdd)
    lines += [f'echo "{spice.DONE}"', ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def admittance_deck(corner, band, code, path):
    """A deck that prints the admittance of vctl, of the DAC alone and of the fit's diode.

    The small-signal point is at 10 MHz, about the oscillator's operating point at
    band and code with the divider's link opened.
    """
    # The small-signal point failed with KLU at ss at every shunt and ring hold, and solved
    # with the sparse solver at tt, ss and ff, so this run uses it.
    lines = oscillator_lines(corner, f"weft oscillator admittance at band {band} code {code}",
                             band, code, solver="sparse")
    lines += [
        ".control",
        "set noaskquit",
        "alter Rdiv_link 1e12",
        "alter Rdiv_ground 1",
        "ac lin 1 10meg 10meg",
        "let y_vctl = 1/v(vctl)",
        "let y_diode = 1/v(dnode)",
        "let g_vctl = real(y_vctl)",
        "let b_vctl = imag(y_vctl)",
        "let b_diode = imag(y_diode)",
        "let b_dac = imag(-i(vsense)/v(vctl))",
        "let g_dac = real(-i(vsense)/v(vctl))",
        'echo "g_vctl = $&g_vctl"',
        'echo "b_vctl = $&b_vctl"',
        'echo "b_diode = $&b_diode"',
        'echo "b_dac = $&b_dac"',
        'echo "g_dac = $&g_dac"',
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def pump_deck(corner, vctl_v, trim, path):
    """The pump alone on a vctl held at the preset, with each side switched on."""
    vdd = corner.vdd
    # KLU found the pump's operating point singular at a trim device that is off in five of
    # the six pump runs of a CI run, and the sparse solver, tried next, solved each of them,
    # so the pump uses it.
    lines = decks.header(corner, "weft pump current", solver="sparse")
    lines += decks.level(decks.trim_bits(trim))
    lines += [
        f"Vvctl vctl 0 {vctl_v:.5f}",
        *decks.held_pump(),
        ".control",
        "set noaskquit",
        "* Keep the idle current in a variable, since each op makes a new plot",
        "op", "let i_idle = i(vcp)", 'set idle = "$&i_idle"',
        f"alter Vup dc={vdd}", "alter Vupb dc=0",
        "op", "let i_up = i(vcp) - $idle", 'echo "icp_up = $&i_up"',
        "alter Vup dc=0", f"alter Vupb dc={vdd}", f"alter Vdn dc={vdd}", "alter Vdnb dc=0",
        "op", "let i_dn = i(vcp) - $idle", 'echo "icp_dn = $&i_dn"',
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


# Settings tried when a pump run finds no operating point
# Only a lighter shunt is tried, because the shunt loads the pump. At ss, trim 6 and 0.41332 V
# the pump gave 10.9 uA with a 1e8 shunt, 12.8 uA with 1e9 and 13.0 uA with 1e10 or 1e11.
PUMP_RETRIES = (("a shunt of 1e10", {"rshunt=1e9": "rshunt=1e10"}),)


def pump_current(corner, folder, vctl_v, trim):
    """Mean magnitude of the pump's up and down currents at vctl_v."""
    spice.prepare(folder)
    path = pump_deck(corner, vctl_v, trim, folder / f"pump_trim{trim}.sp")
    found = spice.run_with_retries(path, folder, PUMP_RETRIES,
                                   read=lambda log: spice.values(log, ["icp_up", "icp_dn"]))
    if found["icp_up"] * found["icp_dn"] >= 0:
        raise spice.SpiceError(f"pump up and down currents have one sign: {found}")
    return (abs(found["icp_up"]) + abs(found["icp_dn"])) / 2


# Detector and pump runs for the charge per unit phase error
CHARGE_SKEW_S = 50e-12
CHARGE_EDGE_S = 0.5e-9


def charge_deck(corner, vctl_v, trim, skew_s, path):
    """Detector and pump on a vctl held at the preset, with the divided clock skew_s late.

    The reference and divided clock come through kit inverters with 20 ps edges
    from sources, and the detector also drives the retiming flop, as in the
    loop. The third cycle's charge into vctl is printed as q.
    """
    vdd = corner.vdd
    high = F_REF_PERIOD_S / 2 - 20e-12
    start = CHARGE_EDGE_S + 2 * F_REF_PERIOD_S - F_REF_PERIOD_S / 2
    stop = start + F_REF_PERIOD_S
    # Solve the detector's operating point as the loop runs do, and step with gear as they do
    lines = decks.header(corner, "weft detector and pump charge", solver="sparse", method="gear",
                         shunt="1e10", iteration_limits=False)
    lines += decks.level(decks.trim_bits(trim))
    lines += [
        f"Vvctl vctl 0 {vctl_v:.5f}",
        "Vcp_en cp_en 0 {vdd}",
        f"Vref ref_src 0 pulse({{vdd}} 0 {CHARGE_EDGE_S:.6e} 20p 20p {high:.6e} "
        f"{F_REF_PERIOD_S:.6e})",
        f"Vfb fb_src 0 pulse({{vdd}} 0 {CHARGE_EDGE_S + skew_s:.6e} 20p 20p {high:.6e} "
        f"{F_REF_PERIOD_S:.6e})",
        *decks.detector_and_pump(),
        ".control",
        "set noaskquit",
        f"tran 1p {stop + 0.1e-9:.6e} 0 2p",
        f"meas tran q_cycle integ i(vcp) from={start:.6e} to={stop:.6e}",
        'echo "q = $&q_cycle"',
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def pump_gain(q_late_c, q_early_c, skew_s=CHARGE_SKEW_S):
    """Charge per unit phase error (A) from the charges at a late and an early divided clock.

    The difference cancels the pump's idle current and its offset.
    """
    if not skew_s > 0:
        raise spice.SpiceError(f"skew {skew_s} s must be positive")
    gain = (q_late_c - q_early_c) / (2 * skew_s)
    if not gain > 0:
        raise spice.SpiceError(f"the pump gives {q_late_c:.3g} C late and {q_early_c:.3g} C "
                               "early, which does not correct the error")
    return gain


# Settings tried in turn when a charge run finds no operating point
# At ss the sparse solver found no operating point for the late run, and KLU solved it. A 1e8
# shunt also solved it but lost a third of the charge, so no shunt below 1e9 is tried.
CHARGE_RETRIES = (
    ("the KLU solver", {"method=gear rshunt": "method=gear klu rshunt"}),
    ("a shunt of 1e9 and iteration limits of 1000",
     {"rshunt=1e10": "itl1=1000 itl6=1000 rshunt=1e9"}),
)


def pump_charge_gain(corner, folder, vctl_v, trim):
    """The pump's charge per unit phase error at vctl_v, through the detector."""
    spice.prepare(folder)
    charges = []
    for name, skew in (("late", CHARGE_SKEW_S), ("early", -CHARGE_SKEW_S)):
        path = charge_deck(corner, vctl_v, trim, skew, folder / f"charge_{name}.sp")
        found = spice.run_with_retries(path, folder, CHARGE_RETRIES,
                                       read=lambda log: spice.values(log, ["q"]))
        charges.append(found["q"])
    return pump_gain(*charges)


# Solver settings tried in turn when a run finds no operating point or first step
# At a few DAC codes the operating point fails with n1 held low. Holding n1 high, another
# node shunt or the default sparse solver each start such a run.
RETRIES = (
    ("shunt of 1e10", {"rshunt=1e9": "rshunt=1e10"}),
    ("shunt of 1e8", {"rshunt=1e9": "rshunt=1e8"}),
    ("sparse solver", {" klu ": " "}),
)


# Values that a deck prints for each case
CASE_VALUES = ("f", "vctl", "ictl", "vbp") + tuple(f"bias_{node}" for node in BIAS_NODES)


def oscillator_retries(corner):
    held_high = ("n1 held high", {".ic v(n1)=0\n": f".ic v(n1)={corner.vdd}\n"})
    return (held_high,) + RETRIES


def run_case(corner, folder, case, name):
    """Run the oscillator at one case and return its point and values."""
    spice.prepare(folder)
    print(f"  oscillator run {name}: band {case.band} code {case.code}, "
          f"{case.stop_s * 1e9:.1f} ns", flush=True)
    names = [f"{key}_0" for key in CASE_VALUES]
    deck = oscillator_deck(corner, case, folder / f"{name}.sp")
    found = spice.run_with_retries(deck, folder, oscillator_retries(corner),
                                   read=lambda log: spice.values(log, names))
    value = {key: found[f"{key}_0"] for key in CASE_VALUES}
    point = Point(case.band, case.code, value["f"], value["vctl"], value["ictl"])
    check_oscillation([point])
    return point, value


def check_oscillation(points):
    for point in points:
        if not (1e9 < point.f_hz < 20e9):
            raise spice.SpiceError(f"band {point.band} code {point.code}: "
                                   f"{point.f_hz:.4g} Hz is no oscillation")


def run_admittance(corner, folder, band, code):
    """Admittances at 10 MHz about the oscillator's operating point at band and code."""
    spice.prepare(folder)
    names = ["g_vctl", "b_vctl", "b_diode", "b_dac", "g_dac"]
    deck = admittance_deck(corner, band, code, folder / "admittance.sp")
    return spice.run_with_retries(deck, folder, oscillator_retries(corner),
                                  read=lambda log: spice.values(log, names))


def interpolate(points, values, code):
    """A point and its printed values at code, from quadratics in code through one band's cases.

    Frequency and control current are fitted in their logarithms.
    """
    codes = np.array([p.code for p in points], dtype=float)
    if codes.size < 3 or np.unique(codes).size < 3:
        raise spice.SpiceError("the interpolation needs three distinct codes")
    if not codes.min() <= code <= codes.max():
        raise spice.SpiceError(f"code {code} lies outside the fitted codes")
    found = {}
    for key in CASE_VALUES:
        series = np.array([value[key] for value in values], dtype=float)
        logarithmic = key in ("f", "ictl")
        if logarithmic and np.any(series <= 0):
            raise spice.SpiceError(f"{key} must be positive to fit its logarithm")
        curve = np.polyfit(codes, np.log(series) if logarithmic else series, 2)
        level = float(np.polyval(curve, code))
        found[key] = math.exp(level) if logarithmic else level
    return Point(points[0].band, code, found["f"], found["vctl"], found["ictl"]), found


def nearest_band(points, target_hz):
    """The band whose point lies nearest the target in ln f."""
    return min(points, key=lambda p: abs(math.log(p.f_hz / target_hz))).band


def code_for(points, target_hz):
    """The DAC code that gives target_hz, from a quadratic in ln f through points of one band.

    Returns the code and the local slope d ln f / d code there.
    """
    codes = np.array([p.code for p in points], dtype=float)
    lnf = np.log([p.f_hz for p in points])
    if codes.size < 3 or np.unique(codes).size < 3:
        raise spice.SpiceError("the code fit needs three distinct codes")
    if np.any(np.diff(lnf[np.argsort(codes)]) <= 0):
        raise spice.SpiceError("frequency does not rise with the DAC code")
    curve = np.polyfit(codes, lnf, 2)

    # Take the root nearest the straight-line estimate
    slope, offset = np.polyfit(codes, lnf, 1)
    guess = (math.log(target_hz) - offset) / slope
    roots = np.roots(curve - np.array([0.0, 0.0, math.log(target_hz)]))
    real = roots[np.abs(roots.imag) < 1e-9].real
    if real.size == 0:
        raise spice.SpiceError(f"no code reaches {target_hz / 1e9:.4f} GHz on the fitted curve")
    code = float(real[np.argmin(np.abs(real - guess))])
    local = lnf_slope(points, code)
    if local <= 0:
        raise spice.SpiceError("frequency does not rise with the DAC code at the preset")
    return int(round(code)), local


def lnf_slope(points, code):
    """Local d ln f / d code at code, from a quadratic through the points of one band."""
    codes = np.array([p.code for p in points], dtype=float)
    if codes.size < 3 or np.unique(codes).size < 3:
        raise spice.SpiceError("the slope needs three distinct codes")
    a2, a1, _ = np.polyfit(codes, np.log([p.f_hz for p in points]), 2)
    return float(2 * a2 * code + a1)


def ring_gain(points, ictl_a):
    """Local alpha = d ln f / d ln I_ctl at ictl_a, from a quadratic through the points.

    A straight line over the code range ran 28% above the local slope at ff.
    """
    lnictl = np.log([p.ictl_a for p in points])
    if np.unique(lnictl).size < 3:
        raise spice.SpiceError("the ring gain needs three distinct control currents")
    if not min(lnictl) <= math.log(ictl_a) <= max(lnictl):
        raise spice.SpiceError(f"control current {ictl_a:.4g} A lies outside the fitted points")
    a2, a1, _ = np.polyfit(lnictl, np.log([p.f_hz for p in points]), 2)
    alpha = float(2 * a2 * math.log(ictl_a) + a1)
    if not alpha > 0:
        raise spice.SpiceError(f"frequency does not rise with the control current ({alpha:.3g})")
    return alpha


# Pump trim code whose current the trim law is referred to
TRIM_REFERENCE = 8


def trim_scale(trim):
    """I_cp at a trim code against trim 8.

    The pump's current is its sense stacks (7, plus 9 with bit 3) times its up legs (the 19-fin
    base and 3 fins for each unit of bits 0 to 2).
    """
    return (7 + 9 * (trim >> 3 & 1)) * (19 + 3 * (trim & 7)) / (16 * 19)


def trim_for(g_target, alpha, ratio_at_reference):
    """Pump trim code that brings g nearest g_target, from I_cp/I_ctl at trim 8."""
    if not alpha > 0 or not ratio_at_reference > 0:
        raise spice.SpiceError(f"alpha {alpha} and I_cp/I_ctl {ratio_at_reference} must be positive")
    return min(range(16), key=lambda trim: (abs(alpha * ratio_at_reference * trim_scale(trim)
                                                 - g_target), trim))


def fit_band(corner, folder, band, target, settle_s, trim=None):
    """Preset code, ring fit and pump trim in one band, measured after settle_s.

    Returns the presets and the preset's point, which is interpolated between the
    fit's codes when it lies among them.
    """
    # Fit the code within the band, one run a code from its own operating point
    # A code step inside one run moved vbp by 0.17 to 0.4 mV through the DAC, and the bias
    # filter holds such a step for 400 ns. A band switch left the capbank's released plates
    # with their charge, and the ring then ran 0.1% fast at ss.
    measured = [run_case(corner, folder, case_at(band, code, settle_s, FIT_WINDOW_S),
                         f"code_{code}") for code in FIT_CODES]
    points = [point for point, _ in measured]
    values = [value for _, value in measured]
    code, slope = code_for(points, target)
    if not 64 <= code <= 959:
        raise spice.SpiceError(f"band {band} needs code {code} for {target / 1e9:.3f} GHz, "
                               "within 64 LSB of a rail")

    # Take the preset's levels from the fit, and its admittances from its operating point
    # A preset outside the fit's codes runs from its own operating point instead, since the
    # fit's curve is not trusted beyond its points.
    if FIT_CODES[0] <= code <= FIT_CODES[-1]:
        final, levels = interpolate(points, values, code)
    else:
        final, levels = run_case(corner, folder, case_at(band, code, settle_s, FIT_WINDOW_S),
                                 "preset")
    probe = run_admittance(corner, folder, band, code)
    points = points + [final]
    presets = Presets(band=band, code=code, vctl_v=final.vctl_v, points=points,
                      nodeset={"vbp": levels["vbp"], "vctl": final.vctl_v},
                      bias_nodes={node: levels[f"bias_{node}"] for node in BIAS_NODES})
    vctl = np.array([p.vctl_v for p in points])
    lnf = np.log([p.f_hz for p in points])
    presets.lnf_per_vctl = tuple(np.polyfit(vctl, lnf, 2))
    presets.alpha = ring_gain(points, final.ictl_a)
    presets.lsb_ppm = lnf_slope(points, code) * 1e6
    presets.ictl_a = final.ictl_a
    if trim is None:
        ratio = pump_current(corner, folder, presets.vctl_v, TRIM_REFERENCE) / presets.ictl_a
        trim = trim_for(G_TARGET, presets.alpha, ratio)
    presets.trim = trim
    presets.icp_a = pump_current(corner, folder, presets.vctl_v, trim)
    presets.pump_k_a = pump_charge_gain(corner, folder, presets.vctl_v, trim)
    omega = 2 * math.pi * 10e6
    presets.gm_s = probe["g_vctl"]
    presets.c_vctl_f = probe["b_vctl"] / omega
    presets.c_diode_f = probe["b_diode"] / omega
    presets.c_dac_f = probe["b_dac"] / omega
    presets.g_dac_s = probe["g_dac"]
    if not 0 <= presets.g_dac_s < presets.gm_s:
        raise spice.SpiceError(f"DAC conductance {presets.g_dac_s:.3g} S lies outside 0 to the "
                               f"vctl total {presets.gm_s:.3g} S")
    if not 0 < presets.c_dac_f < presets.c_vctl_f:
        raise spice.SpiceError(f"DAC capacitance {presets.c_dac_f:.3g} F lies outside 0 to "
                               f"the vctl total {presets.c_vctl_f:.3g} F")
    return presets, final


def run_fine_band(corner, folder, band):
    """The oscillator's point in one candidate band at the centre code."""
    return run_case(corner, folder, case_at(band, CENTRE_CODE, BAND_SETTLE_S, CANDIDATE_WINDOW_S),
                    f"bands_fine_{band}")[0]


def measure(corner, folder, ratio=RATIO, trim=None):
    """Find the band and code that hold ratio x f_ref, and fit the ring there."""
    target = ratio * F_REF_HZ
    print(f"presets at {corner.name}: target {target / 1e9:.4f} GHz", flush=True)

    # Scan the bands at the centre code
    # The two end bands give the mean step in ln f a band, which places the guess, and the
    # guess with one neighbour decides. Runs at bands 5 and 10 took part in neither. Each window
    # ends soon after its sixth rise, since no level of the band runs is kept.
    coarse = [run_case(corner, folder, case_at(band, CENTRE_CODE, BAND_SETTLE_S, window),
                       f"bands_coarse_{band}")[0]
              for band, window in ((0, FAST_BAND_WINDOW_S), (15, BAND_WINDOW_S))]
    step = (math.log(coarse[0].f_hz) - math.log(coarse[-1].f_hz)) / 15
    guess = max(0, min(15, int(round(math.log(coarse[0].f_hz / target) / step))))
    fine = [run_fine_band(corner, folder, guess)]

    # Run only the neighbour on the target's side of the guess
    # The frequency falls as the band rises, so the neighbour on the other side lies farther
    # from the target than the guess and cannot win. The choice is the one that the guess and
    # both neighbours gave, with one run fewer.
    neighbour = guess + 1 if fine[0].f_hz >= target else guess - 1
    if 0 <= neighbour <= 15:
        fine.append(run_fine_band(corner, folder, neighbour))
    band = nearest_band(fine, target)
    settle_s = FIT_SETTLE_S

    # Fit the ring after its vctl pole has settled, waiting longer once if the pole is slow
    for attempt in range(2):
        presets, final = fit_band(corner, folder, band, target, settle_s, trim)
        if FIT_POLES * presets.tau_s <= settle_s:
            break
        if attempt == 1:
            raise spice.SpiceError(f"the fit runs start at {settle_s * 1e9:g} ns, within "
                                   f"{FIT_POLES} vctl time constants of "
                                   f"{presets.tau_s * 1e9:.2f} ns")
        settle_s = math.ceil(FIT_POLES * presets.tau_s * 1.2 / 1e-9) * 1e-9
        print(f"  vctl time constant {presets.tau_s * 1e9:.2f} ns: fitting again from "
              f"{settle_s * 1e9:g} ns", flush=True)
    code, trim = presets.code, presets.trim
    print(f"  band {band} code {code} trim {trim}: {final.f_hz / 1e9:.4f} GHz, "
          f"vctl {presets.vctl_v:.4f} V, alpha {presets.alpha:.3f}, "
          f"LSB {presets.lsb_ppm:.0f} ppm, pump {presets.pump_k_a * 1e6:.2f} uA per unit "
          f"error against {presets.icp_a * 1e6:.2f} uA, ring share {presets.ring_share:.3f}, "
          f"g {presets.g:.3f}, "
          f"pole {presets.pole_hz / 1e6:.0f} MHz, DAC {presets.c_dac_f * 1e15:.0f} fF "
          f"of {presets.c_vctl_f * 1e15:.0f} fF", flush=True)
    return presets
