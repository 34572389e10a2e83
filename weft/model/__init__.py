"""Phase-domain model of the weft loop.

This is the hybrid loop sampled at f_ref, with its proportional pump path,
vctl pole, latency and bang-bang integral path, run cycle by cycle and as
transfer functions built with python-control. You give it one corner's
measured blocks as a CornerBlocks (ring curves per band, pump ratio per trim,
vctl pole and noise spectra), and it returns the band, trim, bandwidth,
peaking, limit cycle and random jitter. The jitter is an estimate from
simulated sensitivities and device noise, not a measurement. It holds the
currents into vctl, the ring, the flop, the divider, the detector's delay to
the pump switches and the output buffer. The reference is the customer's input
and is left out.
"""

from .blocks import (TIMING_SOURCES, BandCurve, CodePoint, CornerBlocks, Spectrum, alpha,
                     blocks_from_dict, blocks_to_dict, lnf_per_lsb, lock_code, loop_gain,
                     pole_at_hz, pump_ratio_at, search_band, trim_table)
from .corner import limit_cycle, loop_params, sweep_ratios
from .loop import (CENTRE_CODE, LoopParams, LoopRun, bang_bang_gain, dac_swing_lsb,
                   detector_charge_ps, from_presets, limit_cycle_ps, lsb_drift_ps, pole_factors,
                   proportional_gain, ripple_pole_hz, simulate, steady_state)
from .mismatch import (band_rms_ps, gaussian_sigma_ps, largest_tone_hz, sign_gain_per_ps,
                       sign_random_share, step_code, step_cycles, step_jitter,
                       step_limit_cycle, stepped_levels_lsb)
from .noise import (integrated_jitter_ps, output_noise, rj_ps, timing_gain, vctl_gain_hz_per_a,
                    vctl_to_phase)
from .transfer import (bandwidth_mhz, check_stable, closed_loop, closed_loop_poles, dac_path,
                       delivery_kernels, detector_transfer, error_transfer, flop_transfer,
                       frequency_grid,
                       integral_gain, integral_path, integral_zero_mhz, open_loop, peaking_db,
                       proportional_path, pump_pole, response, ring_transfer,
                       spur_estimate_dbc)
