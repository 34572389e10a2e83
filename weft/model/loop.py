"""Discrete-time loop."""

import math
from dataclasses import dataclass, fields, replace

import numpy as np

CENTRE_CODE = 460.0


@dataclass(frozen=True)
class LoopParams:
    """Parameters of the discrete-time loop, one reference cycle per step.

    Phase error is the divided clock's edge minus the reference edge, in ps,
    so a positive error means a slow oscillator. g is the share of the phase
    error that the proportional path removes per cycle at large error, and
    detector_slope scales it within detector_knee_ps of zero. offset_ps is the
    phase error at which the retiming flop changes its decision. lsb_ps is the
    divided-clock drift per cycle for one whole DAC LSB. The accumulator steps
    by acquire_steps_lsb until its sign has changed acquire_changes times, then
    by step_lsb, and each change of step starts from the mean of the codes at
    the last two reversals. A step_lsb of 0 with no acquisition steps opens the
    integral path, and a pole_hz of None removes the vctl pole. dac_levels_lsb,
    when given, holds every DAC code's output in nominal LSB, in place of a
    uniform staircase.
    """

    f_ref_hz: float = 312.5e6
    ratio: int = 16
    g: float = 0.29
    pole_hz: float | None = 100e6
    latency_cycles: int = 2
    lsb_ps: float = 0.8
    step_lsb: float = 1 / 32
    acquire_steps_lsb: tuple = (8.0, 1.0)
    acquire_changes: tuple = (4, 8)
    sigma_ps: float = 1.0
    offset_ps: float = 0.0
    detector_slope: float = 1.0
    detector_knee_ps: float = 25.0
    integer_bits: int = 10
    fraction_bits: int = 5
    dac_levels_lsb: tuple | None = None

    def __post_init__(self):
        if not self.f_ref_hz > 0:
            raise ValueError(f"f_ref_hz {self.f_ref_hz} must be positive")
        if int(self.ratio) != self.ratio or self.ratio < 1:
            raise ValueError(f"ratio {self.ratio} must be a positive integer")
        if not 0 < self.g < 1:
            raise ValueError(f"g {self.g} must lie between 0 and 1")
        if self.pole_hz is not None and not self.pole_hz > 0:
            raise ValueError(f"pole_hz {self.pole_hz} must be positive or None")
        if int(self.latency_cycles) != self.latency_cycles or self.latency_cycles < 1:
            raise ValueError(f"latency_cycles {self.latency_cycles} must be a whole number >= 1")
        if not self.lsb_ps > 0:
            raise ValueError(f"lsb_ps {self.lsb_ps} must be positive")
        if not self.sigma_ps >= 0:
            raise ValueError(f"sigma_ps {self.sigma_ps} must not be negative")
        if not math.isfinite(self.offset_ps):
            raise ValueError(f"offset_ps {self.offset_ps} must be finite")
        if not self.detector_slope > 0 or not self.detector_knee_ps >= 0:
            raise ValueError("detector_slope must be positive and detector_knee_ps not negative")
        if len(self.acquire_steps_lsb) != len(self.acquire_changes):
            raise ValueError("acquire_steps_lsb and acquire_changes differ in length")
        if list(self.acquire_changes) != sorted(self.acquire_changes):
            raise ValueError(f"acquire_changes {self.acquire_changes} must rise")
        for step in (self.step_lsb, *self.acquire_steps_lsb):
            self.step_units(step)
        if self.dac_levels_lsb is not None:
            levels = self.dac_levels_lsb
            if len(levels) != 2 ** self.integer_bits or not all(map(math.isfinite, levels)):
                raise ValueError(f"dac_levels_lsb must hold {2 ** self.integer_bits} finite "
                                 "levels")

    @property
    def t_ref_ps(self):
        return 1e12 / self.f_ref_hz

    @property
    def f_out_hz(self):
        return self.ratio * self.f_ref_hz

    @property
    def g_small(self):
        """Proportional gain near zero phase error."""
        return self.g * self.detector_slope

    def step_units(self, step_lsb):
        """A step in accumulator units (1/2^fraction_bits LSB)."""
        units = step_lsb * 2 ** self.fraction_bits
        if not units >= 0 or abs(units - round(units)) > 1e-9:
            raise ValueError(f"a step of {step_lsb} LSB is not a whole number of "
                             f"1/{2 ** self.fraction_bits} LSB")
        return int(round(units))


@dataclass
class LoopRun:
    """Per-cycle record of a model run.

    phase_ps[n] is the phase error at reference edge n. code_lsb and dac_code
    are the accumulator (whole plus fraction) and the DAC code in force during
    cycle n. sign[n] is the flop's decision at edge n (+1 late, -1 early), and
    step_lsb[n] is the accumulator step taken at edge n.
    """

    phase_ps: np.ndarray
    code_lsb: np.ndarray
    dac_code: np.ndarray
    sign: np.ndarray
    step_lsb: np.ndarray


# Block measurements to loop parameters

def proportional_gain(alpha, icp_ua, ictl_ua):
    """g = alpha I_cp / I_ctl, with alpha = d ln f / d ln I_ctl."""
    return alpha * icp_ua / ictl_ua


def ripple_pole_hz(gm_us, crip_ff):
    """f_p = g_m / (2 pi C_rip) of the vctl node."""
    return gm_us * 1e-6 / (2 * math.pi * crip_ff * 1e-15)


def lsb_drift_ps(f_ref_hz, lnf_per_lsb):
    """Divided-clock drift per reference cycle for one whole DAC LSB."""
    return lnf_per_lsb / f_ref_hz * 1e12


def bang_bang_gain(sigma_ps):
    """K_bb = sqrt(2/pi) / sigma_t, in 1/ps."""
    if not sigma_ps > 0:
        raise ValueError("the sign detector has no small-signal gain without timing noise")
    return math.sqrt(2 / math.pi) / sigma_ps


def from_presets(presets, **overrides):
    """Loop parameters from a corner's measured presets (g, pole_hz, lsb_ps)."""
    values = {"g": presets.g, "pole_hz": presets.pole_hz, "lsb_ps": presets.lsb_ps}
    known = {field.name for field in fields(LoopParams)}
    unknown = set(overrides) - known
    if unknown:
        raise TypeError(f"not loop parameters: {sorted(unknown)}")
    values.update(overrides)
    for name, value in values.items():
        if value is not None and not math.isfinite(value):
            raise ValueError(f"preset {name} is {value}")
    return LoopParams(**values)


# Time-domain loop

def pole_factors(params):
    """Per-cycle decay a = exp(-T_ref/tau) and ratio r = tau/T_ref of the vctl pole."""
    if params.pole_hz is None:
        return 0.0, 0.0
    tau_ps = 1e12 / (2 * math.pi * params.pole_hz)
    return math.exp(-params.t_ref_ps / tau_ps), tau_ps / params.t_ref_ps


def detector_charge_ps(params, phase_ps):
    """Proportional correction, in ps, for one cycle's phase error."""
    knee = params.detector_knee_ps
    if abs(phase_ps) <= knee:
        return params.g * params.detector_slope * phase_ps
    return params.g * (phase_ps - math.copysign((1 - params.detector_slope) * knee, phase_ps))


def simulate(params, cycles, phase0_ps, drift0_ps=0.0, code0=CENTRE_CODE, seed=1,
             earlier_signs=()):
    """Run the loop for a number of reference cycles from a phase error.

    drift0_ps is the divided clock's drift per cycle at the starting DAC code
    (positive = slow). The proportional charge and every DAC step pass through
    the vctl pole. The flop adds Gaussian noise of sigma_ps to its input, and
    its sign reaches the accumulator latency_cycles edges later.

    earlier_signs, when given, holds the flop's decisions (+1 late, -1 early)
    at the latency_cycles edges before the first, so that a run can start from
    a loop already under way. code0 is then the code in force during the
    first cycle, and the decisions still in the pipeline step it from the
    second cycle on.
    """
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    if not (math.isfinite(phase0_ps) and math.isfinite(drift0_ps) and math.isfinite(code0)):
        raise ValueError("phase0_ps, drift0_ps and code0 must be finite")
    unit = 2 ** params.fraction_bits
    full_scale = 2 ** (params.integer_bits + params.fraction_bits) - 1
    accumulator = int(round(code0 * unit))
    if not 0 <= accumulator <= full_scale:
        raise ValueError(f"code0 {code0} lies outside the accumulator")
    lock_step = params.step_units(params.step_lsb)
    acquire_steps = [params.step_units(step) for step in params.acquire_steps_lsb]
    decay, ratio = pole_factors(params)
    noise_ps = np.random.default_rng(seed).normal(0.0, 1.0, cycles) * params.sigma_ps
    latency = int(params.latency_cycles)
    if params.dac_levels_lsb is None:
        levels = range(2 ** params.integer_bits)
    else:
        levels = [float(level) for level in params.dac_levels_lsb]

    # Keep the records in lists and the loop's constants in locals
    # The step limit cycles run this loop for millions of cycles, and numpy's per-element
    # access and the attribute lookups took two thirds of its time. The arithmetic is the
    # same, term for term, so the records are too.
    phase_ps = [0.0] * cycles
    code_lsb = [0.0] * cycles
    dac_code = [0] * cycles
    sign = [0] * cycles
    step_lsb = [0.0] * cycles
    noise_ps = noise_ps.tolist()
    fraction_bits = params.fraction_bits
    lsb_ps = params.lsb_ps
    offset_ps = params.offset_ps
    gain = params.g
    slope = params.detector_slope
    knee = params.detector_knee_ps
    bend = (1 - slope) * knee
    most_changes = max(params.acquire_changes, default=0)
    stages = list(zip(params.acquire_changes, acquire_steps))
    kept = 1 - decay

    earlier = [int(value) for value in earlier_signs]
    if earlier and (len(earlier) != latency or any(value not in (-1, 1) for value in earlier)):
        raise ValueError(f"earlier_signs must hold {latency} decisions of +1 or -1")

    dac0 = accumulator >> fraction_bits
    level0 = levels[dac0]
    error = float(phase0_ps)
    stored = 0.0
    drive_before = 0.0
    changes = 0
    previous_sign = earlier[0] if earlier else 0
    turn_code = None
    for n in range(cycles):

        # Step the accumulator with the sign from latency edges back
        if n >= latency or (earlier and n >= 1):
            decision = sign[n - latency] if n >= latency else earlier[n]
            reversal = bool(previous_sign) and decision != previous_sign
            previous_sign = decision
            centre = False
            if reversal and changes < most_changes:
                changes += 1
                code_now = accumulator >> fraction_bits
                centre = changes in params.acquire_changes and turn_code is not None
                if centre:
                    accumulator = ((turn_code + code_now) // 2) * unit + unit // 2
                turn_code = code_now
            step = lock_step
            for limit, acquire_step in stages:
                if changes < limit:
                    step = acquire_step
                    break
            if not centre:
                accumulator = min(max(accumulator + decision * step, 0), full_scale)
                step_lsb[n] = step / unit
        dac = accumulator >> fraction_bits

        # Deliver the DAC and pump through the vctl pole
        drive = lsb_ps * (levels[dac] - level0)
        stored -= (drive - drive_before) * ratio
        if abs(error) <= knee:
            stored += gain * slope * error
        else:
            stored += gain * (error - math.copysign(bend, error))
        delivered = drive + kept * stored
        stored *= decay
        drive_before = drive

        # Sample the sign at this edge
        sign[n] = 1 if error - offset_ps + noise_ps[n] >= 0 else -1
        phase_ps[n] = error
        code_lsb[n] = accumulator / unit
        dac_code[n] = dac

        # Advance to the next edge
        error += drift0_ps - delivered

    phase_ps = np.array(phase_ps, dtype=float)
    code_lsb = np.array(code_lsb, dtype=float)
    dac_code = np.array(dac_code, dtype=int)
    sign = np.array(sign, dtype=int)
    step_lsb = np.array(step_lsb, dtype=float)
    return LoopRun(phase_ps, code_lsb, dac_code, sign, step_lsb)


def steady_state(params, drift_ps=None, cycles=4096, window=1024):
    """A noiseless run at the lock step, long enough to settle, and its last window."""
    if drift_ps is None:
        drift_ps = 0.5 * params.lsb_ps
    quiet = replace(params, sigma_ps=0.0, acquire_steps_lsb=(), acquire_changes=())
    run = simulate(quiet, cycles, phase0_ps=params.offset_ps, drift0_ps=drift_ps)
    return run.phase_ps[-window:], run.dac_code[-window:]


def limit_cycle_ps(params, drift_ps=None, cycles=4096, window=1024):
    """Peak-to-peak phase error in lock with the noise off.

    The default drift of half an LSB per cycle keeps the DAC toggling between
    two codes. A drift of exactly a whole number of LSBs is a singular case
    without noise: the phase settles on zero from one side, the flop never
    flips, and the DAC walks over three codes, which doubles the figure.
    """
    phase_ps, _ = steady_state(params, drift_ps, cycles, window)
    return float(np.ptp(phase_ps))


def dac_swing_lsb(params, drift_ps=None, cycles=4096, window=1024):
    """Peak-to-peak DAC code in lock with the noise off."""
    _, dac_code = steady_state(params, drift_ps, cycles, window)
    return int(np.ptp(dac_code))
