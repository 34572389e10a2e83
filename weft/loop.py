"""Closed loop at one corner: the settling run and the transistor run."""

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from weft import decks, phase, spice, wave
from weft.wave import WaveError
from weft.presets import F_REF_HZ, RATIO, SERIALIZER_LOAD

T_REF_S = 1 / F_REF_HZ
SETTLING_CYCLES = 150
CHECK_CYCLES = 10
PHASE_STEP_S = 200e-12
CHECK_STEP_S = 30e-12
# Least time from the transistor run's start to its first regular reference edge
CHECK_LEAST_START_S = 3e-9
FIRST_EDGE_S = 1.0e-9
EDGE_SHARPNESS = 55.0

# The detector's edges stall the solver at steps above 2 ps, and the OSDI devices
# give ngspice no truncation error to shorten the step by.
MAX_STEP = "2p"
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


def fit_subcircuit(presets, phase_s, vdd, hold_s):
    """The settling run's ring and divider, fitted to the oscillator at this corner.

    The vctl diode is the ring's own device, so vctl carries the same current
    and pole. The oscillator's time advance (ps) is integrated on a node that
    stays small, since a whole-phase node would lose precision over 2400 cycles.
    The divided clock gives the same early pulse as the reference, then stays
    low, with the oscillator's advance held at zero, until hold_s.
    """
    f0 = RATIO * F_REF_HZ
    a2, a1, a0 = presets.lnf_per_vctl
    c_fit = presets.c_vctl_f - presets.c_diode_f
    if c_fit <= 0:
        raise spice.SpiceError(f"fitted vctl capacitance {c_fit:.3g} F is not positive")
    theta = -2 * math.pi * F_REF_HZ * phase_s
    early = decks.EARLY_PULSE
    return [
        ".subckt ring_divider_fit vctl fbb vss",
        "Ndiode_a vctl vctl dmid vss nmos_rvt l=20n nfin=10"
        " asej=4.59e-15 adej=9.18e-15 psej=3.4e-08 pdej=3.38e-07",
        "Ndiode_b dmid vctl vss vss nmos_rvt l=20n nfin=10"
        " asej=9.18e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.4e-08",
        f"Cfit vctl vss {c_fit:.6e}",
        f"Badvance vss advance I = time < {hold_s:.6e} ? 0 : exp({a2:.9e}*v(vctl)*v(vctl)"
        f" + {a1:.9e}*v(vctl) + {a0:.9e})/{f0:.6e} - 1",
        "Cadvance advance vss 1p",
        f"Bfb fbb vss V = time < {early[0] + 10e-12:.6e} ? {vdd:.6f} : "
        f"time < {early[1] + 10e-12:.6e} ? 0 : time < {hold_s:.6e} ? {vdd:.6f} : "
        f"{vdd / 2:.6f}*(1 - tanh({EDGE_SHARPNESS}*sin(2*pi*{F_REF_HZ:.6e}"
        f"*(time + v(advance)*1e-12) + {theta:.9f})))",
        ".ends ring_divider_fit",
    ]


def start_levels(presets, core=""):
    """Node levels of the preset start, for .ic, with core as the path of pll_core.

    The bias starts from its measured operating state. Its enable comes from the
    logic, which drives it low at the operating point, and the threshold-referenced
    core would otherwise take tens of nanoseconds to restart.
    """
    inner = f"{core}." if core else ""
    levels = {"vctl": presets.vctl_v, f"{inner}vbp": presets.nodeset["vbp"],
              f"{inner}vbn": presets.nodeset["vbn"]}
    levels.update({f"{inner}xbias.{node}": value for node, value in presets.bias_nodes.items()})
    return levels


def settling_deck(corner, presets, path, trim):
    """Detector, pump, DAC, bias and flop on transistors, ring and divider fitted."""
    used = decks.CODE + decks.TRIM + ["cp_en", "bias_en"]
    lines = decks.header(corner, "weft loop settling run", nodeset=presets.nodeset)
    lines += fit_subcircuit(presets, FIRST_EDGE_S + PHASE_STEP_S, corner.vdd,
                            decks.EARLY_PULSE[1] + 0.1e-9)
    lines += decks.reference(FIRST_EDGE_S)
    lines += [
        "Xfit vctl fbb 0 ring_divider_fit",
        f"Xfb_inv 0 vdd fbb fb_a {decks.INVERTER}",
        "Cw_fb fb_a 0 {cwire*cfac}",
        "Xpfd ref_a fb_a up upb dn dnb vdd 0 pfd",
        "Xcp up upb dn dnb cp_en " + " ".join(decks.TRIM) + " vctl vdd 0 cp",
        "Xbbpd ref_a fb_a early vdd 0 bbpd",
        "Xbias bias_en vbp vbn vdd 0 bias",
        "Xdac " + " ".join(decks.CODE) + " vbp vctl vdd 0 dac",
    ]
    lines += decks.logic(used)
    stop = FIRST_EDGE_S + (SETTLING_CYCLES + 0.5) * T_REF_S
    lines += [
        ".ic v(xfit.advance)=0 " + " ".join(f"v({node})={value:.5f}"
                                            for node, value in start_levels(presets).items()),
        ".control",
        "set noaskquit",
        f"tran 1p {stop:.6e} 0 {MAX_STEP}",
        "wrdata settling.txt v(ref_a) v(fb_a) v(xfit.advance) v(vctl)",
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


def run_settling(corner, presets, folder, trim):
    """Run the settling form and return its trace."""
    write_preset(folder, presets, trim)
    deck = settling_deck(corner, presets, folder / "settling.sp", trim)
    print(f"settling run: {SETTLING_CYCLES} cycles, ring and divider fitted", flush=True)
    start = time.monotonic()
    spice.run_with_retries(deck, folder)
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


def check_deck(corner, presets, path, first_edge_s, stop_s):
    """The whole transistor PLL started in lock."""
    used = decks.CODE + decks.SEG + decks.TRIM + ["cp_en", "bias_en"] + decks.RATIO
    lines = decks.header(corner, "weft loop transistor run", ["vco", "divider", "pll_core"],
                         nodeset={**presets.nodeset, **{f"xcore.n{i}": corner.vdd / 2
                                                         for i in (1, 2, 3)}})
    lines += decks.reference(first_edge_s)
    lines += [
        "Xcore ref_a fb early clkout vctl " + " ".join(decks.CODE) + " "
        + " ".join(decks.SEG) + " " + " ".join(decks.TRIM) + " cp_en bias_en "
        + " ".join(decks.RATIO) + " vdd 0 pll_core",
        f"Cload clkout 0 {{{SERIALIZER_LOAD}*cfac}}",
    ]
    lines += decks.logic(used, fb="fb")
    lines += [
        "* Hold one ring node while the operating point is solved, because the divider's",
        "* latches have no clean state with the ring at its balance point.",
        ".ic v(xcore.n1)=0 " + " ".join(f"v({node})={value:.5f}"
                                       for node, value in start_levels(presets, "xcore").items()),
        ".control",
        "set noaskquit",
        f"tran 1p {stop_s:.6e} 0 {MAX_STEP}",
        "wrdata check.txt v(ref_a) v(fb) v(xcore.n3)",
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def regular_start(fb_edges):
    """The transistor run's first regular reference edge, from the locating run's divided clock.

    The first divided-clock edge after the early pulse closes that pulse's up state, and the
    reference meets the next one, a little ahead of it. A later edge would leave that one
    unmatched, and the detector would hold the pump down until the reference came (at ff this
    slowed the ring by a quarter before the run's first regular cycle).
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[fb_edges > decks.EARLY_PULSE[1]]
    if fb_edges.size < 2 or fb_edges[1] < CHECK_LEAST_START_S:
        raise spice.SpiceError("no second divided-clock edge after "
                               f"{CHECK_LEAST_START_S * 1e9:g} ns in the transistor run: "
                               f"{np.round(fb_edges * 1e9, 3)} ns")
    return fb_edges[1] - CHECK_STEP_S - 8e-12


def run_check(corner, presets, folder, trim, code):
    """Ten reference cycles on transistors alone, started in lock with a small error.

    The DAC holds the settled code. In lock the integral path moves it by 1/32
    LSB a cycle, a third of an LSB over the run, so the run shows the count
    and the proportional correction.
    """
    level = corner.vdd / 2

    # Find the divided clock's edges with the reference held low
    write_preset(folder, presets, trim, code, hold=True)
    print(f"transistor run: locating the divided clock at code {code}", flush=True)
    # Two divided-clock periods and a little after the early pulse hold the two edges needed
    deck = check_deck(corner, presets, folder / "check_edges.sp", 1.0,
                      decks.EARLY_PULSE[1] + 2.2 * T_REF_S)
    spice.run_with_retries(deck, folder)
    waves = wave.read_wrdata(folder / "check.txt", ["ref", "fb", "ring"])
    first = regular_start(wave.crossings(*waves["fb"], level, "rise"))
    stop = first + (CHECK_CYCLES + 0.5) * T_REF_S
    print(f"transistor run: {CHECK_CYCLES} cycles from {first * 1e9:.3f} ns", flush=True)
    deck = check_deck(corner, presets, folder / "check.sp", first, stop)
    start = time.monotonic()
    spice.run_with_retries(deck, folder)
    seconds = time.monotonic() - start
    waves = wave.read_wrdata(folder / "check.txt", ["ref", "fb", "ring"])
    ref_edges = wave.crossings(*waves["ref"], level, "rise")
    fb_edges = wave.crossings(*waves["fb"], level, "rise")
    ring_edges = wave.crossings(*waves["ring"], level, "rise")
    codes, states, _ = read_control_log(folder / "ctrl.log")
    return Trace(ref_edges, fb_edges, codes, states, seconds,
                 {"ring_edges": ring_edges, "code": code})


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


def figures(corner, folder):
    """Run the loop bench at this corner and return its figures."""
    from weft import flop, model, presets as preset_module

    found = preset_module.measure(corner, folder / "presets")
    trim = found.trim

    # Search the flop's offsets over fixed seeds alongside the settling run
    with ThreadPoolExecutor(max_workers=1) as pool:
        flop_job = pool.submit(flop.offsets_ps, corner.header, corner.netlist, folder / "flop")
        trace = run_settling(corner, found, folder / "settling", trim)
        offsets_ps = flop_job.result()

    # Read the settling run from the first regular edge
    skip = int(np.count_nonzero(trace.ref_edges < FIRST_EDGE_S - 0.1e-9))
    errors, slips = phase.phase_errors(trace.ref_edges[skip:], trace.fb_edges)
    cycles = min(errors.size, trace.codes.size - skip)
    errors, slips = errors[:cycles], slips[:cycles]
    codes = trace.codes[skip:skip + cycles]
    first_state = int(trace.states[skip])
    if STATES.get(first_state) not in ("ACQUIRE", "LOCKED"):
        raise spice.SpiceError(f"the logic starts in state {first_state}, not ACQUIRE or LOCKED")
    locked = phase.locked(errors, slips, codes)
    offset_ps = phase.static_phase_offset_ps(errors)
    window = trace.ref_edges[-33], trace.ref_edges[-1]
    edges = oscillator_edges(trace.extra["t"], trace.extra["advance_ps"], *window)
    spur = phase.spur_dbc(edges, F_REF_HZ, RATIO)

    # Compare the model from the run's own first state
    params = model.from_presets(found, sigma_ps=0.0)
    start = model_start(trace, skip, found)
    predicted = model.simulate(params, cycles=64, phase0_ps=errors[0] * 1e12, **start).phase_ps
    model_err = phase.model_err_pct(errors[:64] * 1e12, predicted)

    # Add the retiming flop's offset over fixed seeds
    spe = offset_ps + abs(float(np.mean(offsets_ps))) + 3 * float(np.std(offsets_ps))

    # Ten cycles on transistors alone from the settled state
    settled_code = int(round(float(np.mean(codes[-32:]))))
    check = run_check(corner, found, folder / "check", trim, settled_code)
    regular = check.ref_edges[check.ref_edges > decks.EARLY_PULSE[1] + 0.1e-9]
    check_errors, check_slips = phase.phase_errors(regular, check.fb_edges)
    # Count from the divided-clock edge that meets the first regular reference edge; the
    # edge before it comes from the divider's start state.
    counted = check.fb_edges[check.fb_edges > regular[0] - T_REF_S / 2]
    counts = ring_counts(counted, check.extra["ring_edges"])
    count_ok = int(not np.any(check_slips) and np.all(counts == RATIO))
    start_ps = check_errors[0] * 1e12
    late_ps = float(np.mean(check_errors[-4:])) * 1e12

    # Judge the correction by the fitted per-cycle ratio after the first cycle
    # The code is held, so the error settles on the offset that the ring's frequency
    # leaves, and a right-signed correction pulls it there with a ratio between 0 and 1.
    try:
        check_ratio = math.exp(-phase.decay_rate(check_errors[1:] * 1e12))
        sign_ok = 1
    except WaveError as error:
        print(f"transistor run: {error}", flush=True)
        check_ratio, sign_ok = math.nan, 0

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
        "preset_band": found.band,
        "preset_code": found.code,
        "preset_vctl_v": found.vctl_v,
        "preset_trim": trim,
        "model_g": params.g,
        "model_pole_mhz": params.pole_hz / 1e6,
        "form_two_run": 1,
        "settling_s_per_cycle": trace.seconds / SETTLING_CYCLES,
        "check_s_per_cycle": check.seconds / CHECK_CYCLES,
        "check_count_ok": count_ok,
        "check_sign_ok": sign_ok,
        "check_start_ps": start_ps,
        "check_end_ps": late_ps,
        "check_ratio_per_cycle": check_ratio,
        "check_code": check.extra["code"],
        "settled_code": settled_code,
    }
