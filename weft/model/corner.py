"""Loop of one corner."""

from dataclasses import replace

from .blocks import check_trims, lnf_per_lsb, lock_code, loop_gain, pole_at_hz, search_band
from .loop import LoopParams, dac_swing_lsb, limit_cycle_ps, lsb_drift_ps
from .transfer import bandwidth_mhz, peaking_db


def loop_params(blocks, ratio, trims, code=None, step_lsb=1 / 32):
    """Loop parameters at a ratio, on the band the search picks, at the lock code by default."""
    trims = check_trims(trims)
    band = search_band(blocks, ratio)
    if code is None:
        code = lock_code(blocks, band, ratio)
    return LoopParams(
        f_ref_hz=blocks.f_ref_hz,
        ratio=int(ratio),
        g=loop_gain(blocks, band, code, trims[band]),
        pole_hz=pole_at_hz(blocks, code),
        latency_cycles=int(blocks.latency_cycles),
        lsb_ps=lsb_drift_ps(blocks.f_ref_hz, lnf_per_lsb(blocks, band, code)),
        step_lsb=step_lsb,
        sigma_ps=blocks.flop_sigma_ps,
        detector_slope=blocks.detector_slope,
        detector_knee_ps=blocks.detector_knee_ps,
    )


def sweep_ratios(blocks, trims, ratios=range(13, 25), end_codes=(64, 959)):
    """Bandwidth and peaking at the lock code and end_codes of the searched band, per ratio."""
    cases = []
    for ratio in ratios:
        band = search_band(blocks, ratio)
        for code in (lock_code(blocks, band, ratio), *end_codes):
            params = loop_params(blocks, ratio, trims, code=code)
            try:
                bw_mhz = bandwidth_mhz(params)
                peak_db = peaking_db(params)
            except ValueError as error:
                raise ValueError(f"{blocks.corner} ratio {ratio} band {band} code {code:.1f}: "
                                 f"{error}") from error
            cases.append(dict(ratio=int(ratio), band=band, code=float(code), g=params.g,
                              bw_mhz=bw_mhz, peaking_db=peak_db))
    return cases


def limit_cycle(blocks, ratio, trims):
    """Peak-to-peak phase and DAC swing in lock with the noise off, at the largest DAC step.

    Each DAC code moves the drift by dac_step_lsb nominal LSB, so the swing
    is counted in codes.
    """
    params = loop_params(blocks, ratio, trims)
    coarse = replace(params, lsb_ps=params.lsb_ps * blocks.dac_step_lsb)
    return limit_cycle_ps(coarse), dac_swing_lsb(coarse)
