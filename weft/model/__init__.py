"""Phase-domain model of the weft loop."""

from .loop import (CENTRE_CODE, LoopParams, LoopRun, bang_bang_gain, dac_swing_lsb,
                   detector_charge_ps, from_presets, limit_cycle_ps, lsb_drift_ps, pole_factors,
                   proportional_gain, ripple_pole_hz, simulate, steady_state)
from .transfer import (bandwidth_mhz, check_stable, closed_loop, closed_loop_poles,
                       delivery_kernels, error_transfer, flop_transfer, frequency_grid,
                       integral_gain, integral_path, integral_zero_mhz, open_loop, peaking_db,
                       proportional_path, pump_pole, response, ring_transfer,
                       spur_estimate_dbc, dac_path)
