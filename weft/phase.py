"""Loop figures from edge times."""

import math

import numpy as np

from weft.wave import WaveError


def edge_array(edges, name, least=1):
    """A finite, strictly rising array of at least `least` edge times."""
    if edges is None:
        raise WaveError(f"{name}: no edges given")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise WaveError(f"{name}: {edges.size} edges, need at least {least}")
    if not np.all(np.isfinite(edges)):
        raise WaveError(f"{name}: non-finite edge times")
    if np.any(np.diff(edges) <= 0):
        raise WaveError(f"{name}: edge times do not rise")
    return edges


def series_array(values, name, least):
    """A finite 1-D array of at least `least` values."""
    if values is None:
        raise WaveError(f"{name}: no values given")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise WaveError(f"{name}: {values.size} values, need at least {least}")
    if not np.all(np.isfinite(values)):
        raise WaveError(f"{name}: non-finite values")
    return values


def phase_errors(ref_edges, fb_edges):
    """Divided clock minus reference per reference cycle, in seconds, and the slips.

    Each reference edge owns the time from halfway to the edge before it to
    halfway to the edge after it. A cycle whose window holds no divided-clock
    edge or more than one is a slip. The error is taken to the nearest
    divided-clock edge, so it is positive when the divided clock is late.
    """
    ref = edge_array(ref_edges, "reference", least=2)
    fb = edge_array(fb_edges, "divided clock", least=1)

    # Count divided edges in each reference window
    middles = (ref[1:] + ref[:-1]) / 2
    lower = np.concatenate(([ref[0] - (ref[1] - ref[0]) / 2], middles))
    upper = np.concatenate((middles, [ref[-1] + (ref[-1] - ref[-2]) / 2]))
    counts = np.searchsorted(fb, upper) - np.searchsorted(fb, lower)

    # Pair each reference edge with its nearest divided edge
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) < np.abs(fb[after] - ref), before, after)

    return fb[nearest] - ref, counts != 1


def locked(errors_s, slips, codes, window=32, max_err_ps=20.0, max_dac_lsb=4):
    """1 when the last window has no slip, small phase errors and a quiet DAC, else 0.

    codes may carry the accumulator's fraction; the spread is taken on the
    whole DAC code.
    """
    errors = series_array(errors_s, "phase errors", window)
    slips = series_array(slips, "slips", window)
    codes = series_array(codes, "codes", window)
    if slips.size != errors.size:
        raise WaveError(f"{slips.size} slip flags for {errors.size} phase errors")
    if not np.all((slips == 0) | (slips == 1)):
        raise WaveError("slip flags must be 0 or 1")

    # Judge the last window
    no_slip = not np.any(slips[-window:])
    small = np.max(np.abs(errors[-window:])) * 1e12 <= max_err_ps
    whole = np.floor(codes[-window:])
    quiet = np.max(whole) - np.min(whole) <= max_dac_lsb
    return int(no_slip and small and quiet)


def static_phase_offset_ps(errors_s, window=32):
    """Absolute mean phase error over the last window, in ps."""
    errors = series_array(errors_s, "phase errors", window)
    return abs(float(np.mean(errors[-window:]))) * 1e12


# Least number of locked reference cycles in a spur record
SPUR_LEAST_CYCLES = 128

# Bins kept clear of DC and of the f_ref bin when the limit cycle's tone is searched
TONE_GUARD_BINS = 3


def output_phase(vco_edges, f_ref_hz, ratio, least_cycles=SPUR_LEAST_CYCLES):
    """Output phase at each rising edge over the last whole reference cycles.

    The phase at edge k is 2 pi (k - f_out t_k) with the fitted mean frequency
    removed. Returns the edge times from the record's start, the phase in
    radians and the number of reference cycles.
    """
    ratio = int(ratio)
    if ratio < 1 or not f_ref_hz > 0:
        raise WaveError(f"ratio {ratio} and f_ref {f_ref_hz} must be positive")
    edges = edge_array(vco_edges, "oscillator", least=least_cycles * ratio)

    # Keep a whole number of reference cycles
    cycles = edges.size // ratio
    edges = edges[-cycles * ratio:]
    count = np.arange(edges.size, dtype=float)

    # Remove the mean frequency
    t = edges - edges[0]
    f_out, start = np.polyfit(t, count, 1)
    if abs(f_out / (ratio * f_ref_hz) - 1) > 0.01:
        raise WaveError(f"output at {f_out / 1e9:.4f} GHz is not {ratio} x f_ref")
    return t, 2 * math.pi * (count - f_out * t - start), cycles


def tone_dbc(t, phase, f_hz, span_s):
    """Hann-windowed tone of the phase at f_hz, as 20 log10(beta/2).

    The window spans span_s from the first sample, and beta is the tone's
    peak phase deviation in radians.
    """
    window = 0.5 * (1 - np.cos(2 * math.pi * t / span_s))
    beta = 2 * abs(np.sum(window * phase * np.exp(-2j * math.pi * f_hz * t))) / np.sum(window)
    if beta == 0:
        raise WaveError(f"no tone at {f_hz / 1e6:.1f} MHz")
    return 20 * math.log10(beta / 2)


def spur_dbc(vco_edges, f_ref_hz, ratio, least_cycles=SPUR_LEAST_CYCLES):
    """Reference spur of the oscillator output, 20 log10(beta/2).

    beta is the f_ref component of the output phase over the last whole
    reference cycles, at least least_cycles of them, with a Hann window.
    """
    t, phase, cycles = output_phase(vco_edges, f_ref_hz, ratio, least_cycles)
    return tone_dbc(t, phase, f_ref_hz, cycles / f_ref_hz)


def limit_tone_dbc(vco_edges, f_ref_hz, ratio, least_cycles=SPUR_LEAST_CYCLES):
    """Largest tone of the output phase between DC and f_ref, and its frequency.

    The integral path's limit cycle puts its tones at fractions of f_ref. Every
    bin of the record from TONE_GUARD_BINS above DC to as many below f_ref is
    searched, with the same window as the spur.
    """
    t, phase, cycles = output_phase(vco_edges, f_ref_hz, ratio, least_cycles)
    span_s = cycles / f_ref_hz
    bins = range(TONE_GUARD_BINS, cycles - TONE_GUARD_BINS + 1)
    tones = [(tone_dbc(t, phase, k / span_s, span_s), k / span_s) for k in bins]
    return max(tones)


def locked_cycles(errors_s, slips, max_err_ps=20.0):
    """Number of cycles at the end of the record with no slip and every error within max_err_ps."""
    errors = series_array(errors_s, "phase errors", 1)
    slips = series_array(slips, "slips", 1)
    if slips.size != errors.size:
        raise WaveError(f"{slips.size} slip flags for {errors.size} phase errors")
    good = (slips == 0) & (np.abs(errors) * 1e12 <= max_err_ps)
    bad = np.nonzero(~good)[0]
    return int(errors.size if bad.size == 0 else errors.size - 1 - bad[-1])


def fine_step_cycle(codes):
    """First cycle whose code the fine step set, from the whole DAC code per cycle.

    The coarse and medium steps move the whole code by more than one LSB in a
    cycle, or by one LSB on two cycles running in one direction. The fine step
    (1/32 LSB) can do neither. moves[i] takes the code from cycle i to cycle
    i + 1, so after the last such move at i the fine step set the code of
    cycle i + 2 first, and of cycle 0 when there is none.
    """
    whole = np.floor(series_array(codes, "codes", 2))
    moves = np.diff(whole)
    coarse = np.abs(moves) > 1
    coarse[1:] |= moves[1:] * moves[:-1] > 0
    found = np.nonzero(coarse)[0]
    return 0 if found.size == 0 else int(found[-1] + 2)


def decay_rate(series):
    """Per-cycle decay rate -ln(r) of a step response fitted as x[n+1] = r x[n] + b.

    The constant b lets the response settle on a static offset.
    """
    values = series_array(series, "step response", 3)
    now, following = values[:-1], values[1:]
    if np.ptp(now) == 0:
        raise WaveError("step response does not move")
    basis = np.column_stack((now, np.ones_like(now)))
    (ratio, _), *_ = np.linalg.lstsq(basis, following, rcond=None)
    if not 0 < ratio < 1:
        raise WaveError(f"step response does not decay (ratio {ratio:.3f} per cycle)")
    return -math.log(ratio)


def model_err_pct(measured, model, cycles=64):
    """Larger of the decay-rate mismatch and the largest gap over the first cycles, in percent.

    The rate mismatch is taken against the measured rate, and the gap as a
    share of the measured first phase error (the step).
    """
    measured = series_array(measured, "measured response", cycles)[:cycles]
    model = series_array(model, "model response", cycles)[:cycles]
    step = abs(measured[0])
    if step == 0:
        raise WaveError("measured response starts from zero, so it holds no step")

    # Compare decay rates and cycle-by-cycle gaps
    measured_rate = decay_rate(measured)
    rate_pct = abs(decay_rate(model) - measured_rate) / measured_rate * 100
    gap_pct = float(np.max(np.abs(model - measured))) / step * 100
    return max(rate_pct, gap_pct)


# Phase-step comparison

def pole_decay(pole_hz, f_ref_hz):
    """Per-cycle decay a = exp(-T_ref/tau) of the vctl pole."""
    if not pole_hz > 0 or not f_ref_hz > 0:
        raise WaveError(f"pole {pole_hz} Hz and f_ref {f_ref_hz} Hz must be positive")
    return math.exp(-2 * math.pi * pole_hz / f_ref_hz)


def fit_step_gain(errors_ps, step_index, decay):
    """Proportional gain g fitted to a phase-step response through a known vctl pole.

    Each cycle's pump charge g e[n] reaches the oscillator through the pole,
    so e[n+1] - e[n] = c - g (1 - a) S[n] with S[n] = a S[n-1] + e[n], summed
    from the record's first cycle. The constant c carries the oscillator's
    drift at the held code and the detector's residual offset. The fit takes
    the cycles from step_index on, so the step itself stays out of it.
    Returns g and c (ps).
    """
    errors = series_array(errors_ps, "step response", step_index + 4)
    if not 0 < decay < 1:
        raise WaveError(f"pole decay {decay} per cycle lies outside 0 to 1")
    if not 1 <= step_index:
        raise WaveError("the step needs a cycle before it")

    # Filter the errors through the pole
    summed = np.empty_like(errors)
    total = 0.0
    for n, value in enumerate(errors):
        total = decay * total + value
        summed[n] = total

    # Fit the change per cycle after the step
    after = slice(step_index, errors.size - 1)
    change = np.diff(errors)[after]
    drive = -(1 - decay) * summed[after]
    if np.ptp(drive) == 0:
        raise WaveError("step response does not move")
    basis = np.column_stack((np.ones_like(drive), drive))
    (constant, gain), *_ = np.linalg.lstsq(basis, change, rcond=None)
    if not 0 < gain < 2:
        raise WaveError(f"the fitted gain {gain:.3f} does not correct the error")
    return float(gain), float(constant)


def step_decay_rate(gain, decay):
    """Per-cycle decay rate -ln|z| of the slowest closed-loop root for gain and pole.

    The roots solve z^2 - (1 + a - g (1 - a)) z + a = 0.
    """
    roots = np.roots([1.0, -(1 + decay - gain * (1 - decay)), decay])
    largest = float(np.max(np.abs(roots)))
    if not 0 < largest < 1:
        raise WaveError(f"the loop does not settle (root at {largest:.3f})")
    return -math.log(largest)


def step_comparison(measured_ps, model_ps, step_index, decay, cycles=16):
    """Model error of a phase step, in percent, with its two parts.

    Both series hold the same cycles, and the model's holds the measured
    cycles before the step. The rate part compares the decay rates from
    fit_step_gain against the measured rate, and the gap part is the largest
    difference over cycles cycles from the step, as a share of the step (the
    jump from the mean of the three cycles before it). Returns the error, the
    rate part, the gap part and the two fitted gains.
    """
    measured = series_array(measured_ps, "measured response", step_index + cycles)
    model = series_array(model_ps, "model response", step_index + cycles)
    if step_index < 3:
        raise WaveError("the step needs three settled cycles before it")
    measured = measured[:step_index + cycles]
    model = model[:step_index + cycles]
    step = measured[step_index] - float(np.mean(measured[step_index - 3:step_index]))
    if abs(step) < 1.0:
        raise WaveError(f"the step of {step:.3f} ps is too small to compare")

    # Compare fitted rates and cycle-by-cycle gaps
    measured_gain, _ = fit_step_gain(measured, step_index, decay)
    model_gain, _ = fit_step_gain(model, step_index, decay)
    measured_rate = step_decay_rate(measured_gain, decay)
    rate_pct = abs(step_decay_rate(model_gain, decay) - measured_rate) / measured_rate * 100
    gap_pct = float(np.max(np.abs(model[step_index:] - measured[step_index:]))) / abs(step) * 100
    return max(rate_pct, gap_pct), rate_pct, gap_pct, measured_gain, model_gain
