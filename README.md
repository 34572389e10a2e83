# weft

weft is the transmit clock of a multi-rate serial-link PHY on ASAP7. It multiplies a 312.5 MHz reference by an integer ratio of 13 to 24 and drives 4.0625 to 7.5 GHz into a 10 fF serializer clock input. It is a pre-layout design on the ASAP7 predictive FinFET models at 0.665 to 0.735 V and -40 to 125 °C.

The loop is a hybrid. A reset-free detector drives a proportional charge pump into the control node of a current-starved ring. A retiming flop takes the early/late sign at each reference edge, and the control logic integrates it into the code of a 10-bit current-steering DAC on the same node. The proportional path sets the bandwidth and the integral path tracks frequency, so there is no loop-filter resistor and no large integrating capacitor. A 4-bit capacitor bank in 15 graded segments sets the band.

```
                 +-----------+  up/dn   +------+
  ref ───┬──────>|    pfd    |─────────>|  cp  |──────┐
         │   ┌──>| reset-free|          | trim |      │
         │   │   +-----------+          +------+      v vctl (diode, C_rip)
         │   │   +-----------+  early   +------+   +------------------------+
         ├───┼──>|   bbpd    |────┐     | dac  |──>| ring: 3 starved stages |
         │   ├──>|   flop    |    │     +------+   | capbank on each node   |
         │   │   +-----------+    │        ^ code  +------------------------+
         │   │                    v        │                ^ band    │ n3
         │   │   +---------------------------------+        │         ├──> buf ──> clkout
         └───┼──>| weft_ctrl: accumulator, band,   |────────┘         │          (10 fF)
             ├──>| trim, lock, ratio, registers    |── trim, ratio    │
             │   +---------------------------------+                  │
             │   +--------------------------------+                   │
             └───| divider: 2/3 chain, TSPC first |<──────────────────┘
          fb     +--------------------------------+
```

## Results

The figures below come from the CI run of 2026-12-23 on a clean clone of commit 19d74c9 (`.ci/run` with an empty HOME on this 8-core machine), which took 48 wall minutes and whose `signoff run signoff/pll.toml` ended SIGNOFF OPEN: every failing row is on the pending list, and the planted detector and accumulator faults were both caught. Each figure names its bench and its source. A row that is not met yet is listed, with its reason, in `signoff/pending`.

The jitter rows hold the limit cycle across the worst of the `dac` bench's 30 mismatch seeds, placed at each ratio's lock code, and the bandwidth rows hold the pump ratio's end seeds, so both are missed at every corner. `rj_4g0625_ps` splits into 7.11 ps of device noise and 27.68 ps of limit cycle at tt (7.01 and 39.39 at ss, 6.72 and 19.12 at ff).

The `vctl_pole_mhz` row is the `vco` bench's fit in the running ring. The model uses the pole at each code from an operating point there, which it prints as `model_pole_mhz_code64`, `_code460` and `_code959` (83.3, 100.6 and 117.4 MHz at tt in the same run).

| Bench | Figure | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| `vco` | `fmin_ghz` | 2.300 | 1.466 | 3.689 | at most 4.0 GHz |
| `vco` | `fmax_ghz` | 10.029 | 8.262 | 11.765 | at least 7.5 GHz |
| `vco` | `overlap_pct` | 66.43 | 61.33 | 66.69 | at least 10 % |
| `vco` | `vctl_pole_mhz` (running ring) | 99.7 | 76.5 | 131.4 | |
| `div` | `wrong_ratios`, `wrong_at_fastest` | 0, 0 | 0, 0 | 0, 0 | at most 0 |
| `div` | divided clock high time (ns) | 1.289 to 1.793 | 1.296 to 1.871 | 1.229 to 1.733 | 1.2 to 2.0 ns |
| `pfdcp` | `gain_err_pct` | 4.25 | 9.06 | 5.87 | at most 20 % |
| `pfdcp` | `reversals`, `points` | 0, 31 | 0, 31 | 0, 31 | at most 0, at least 21 |
| `pfdcp` | `slope_small_ratio` | 0.902 | 0.850 | 0.969 | at least 0.8 |
| `pfdcp` | `off_charge_ratio` | 0.00051 | 0.00038 | 0.00115 | at most 0.01 |
| `pfdcp` | `overlap_ps` | 27.7 | 34.4 | 23.4 | |
| `startup` | `settle_ns` | 37.5 | 68.2 | 16.7 | at most 102 ns |
| `dac` | `max_step_lsb` | 29.00 | 38.40 | 21.31 | at most 1.7 LSB |
| `dac` | `max_reversal_lsb` | 18.90 | 24.58 | 13.94 | |
| `loop` | `locked` | 1 | 1 | 1 | at least 1 |
| `loop` | `spe_ps` | 7.70 | 10.75 | 5.25 | at most 15 ps (stretch 8) |
| `loop` | `spur_dbc` (locked cycles) | -58.4 (170) | -59.3 (170) | -64.0 (169) | at most -35 dBc |
| `loop` | `model_err_pct` (100 ps step on transistors) | 4.76 | 4.77 | 6.21 | at most 20 % |
| `loop` | `limit_tone_dbc` | -39.7 at 9.2 MHz | -37.3 at 11.0 MHz | -41.5 at 9.2 MHz | |
| `model` | `bw_min_mhz` (pump ratio's low seed) | 10.09 | 9.29 | 9.72 | at least 12 MHz |
| `model` | `bw_max_mhz` (pump ratio's high seed) | 28.85 | 31.16 | 24.93 | at most 25 MHz |
| `model` | `peaking_db` | 2.31 | 2.41 | 2.29 | at most 1.5 dB |
| `model` | `rj_4g0625_ps` (estimate, worst DAC seed) | 28.57 | 40.01 | 20.27 | at most 5 ps (stretch 4) |
| `model` | `rj_7g5_ps` (estimate, worst DAC seed) | 21.74 | 39.85 | 14.65 | at most 5 ps (stretch 4) |
| `model` | `limit_cycle_pp_ps` (worst DAC seed) | 78.3 | 113.2 | 53.2 | |
| `model` | `limit_cycle_ps`, `dac_swing_lsb` (drawn DAC) | 3.05, 1 | 3.56, 1 | 3.05, 1 | |
| `model` | `cold_start_us` (RTL around the model, worst ratio) | 1.81 | 2.41 | 2.01 | at most 3 us |
| `model` | `rate_up_us`, `rate_down_us` | 1.63, 1.64 | 1.87, 1.85 | 1.92, 1.44 | at most 3 us |
| `logic` | `failures`, `cases` (RTL around the model at tt) | 0, 33 | | | at most 0, at least 8 |
| `reset` | `unknown_outputs`, `checked_outputs` | 0, 51908 | | | at most 0, at least 1 |

The table that follows gives every row at tt from the same run.

<!-- results table: written by sim/results_table.py from build/signoff/pll/spec/values.csv -->
| Row | Figure at tt | Limit | Status | Bench and source |
|---|---|---|---|---|
| `lock_tt` | 1 | at least 1 | met | `loop`, settling run (transistor detector, pump, DAC, bias and flop, fitted ring) and transistor run |
| `lock` | 1 | at least 1 | met | `loop`, settling run (transistor detector, pump, DAC, bias and flop, fitted ring) and transistor run |
| `static_phase_error` | 7.703 | at most 15 ps | met | `loop`, settling run (transistor detector, pump, DAC, bias and flop, fitted ring) and transistor run |
| `static_phase_error_stretch` | 7.703 | at most 8 ps | met at tt, missed at ss | `loop`, settling run (transistor detector, pump, DAC, bias and flop, fitted ring) and transistor run |
| `ref_spur` | -58.35 | at most -35 dBc | met | `loop`, settling run (transistor detector, pump, DAC, bias and flop, fitted ring) and transistor run |
| `model_agreement` | 4.757 | at most 20 % | met | `loop`, settling run (transistor detector, pump, DAC, bias and flop, fitted ring) and transistor run |
| `bandwidth_min` | 10.09 | at least 12 MHz | not met at tt, missed at ss and ff, pending | `model`, model from this corner's transistor block runs |
| `bandwidth_max` | 28.85 | at most 25 MHz | not met at tt, missed at ss, pending | `model`, model from this corner's transistor block runs |
| `peaking` | 2.307 | at most 1.5 dB | not met at tt, missed at ss and ff, pending | `model`, model from this corner's transistor block runs |
| `jitter_4g0625` | 28.57 | at most 5 ps | not met at tt, missed at ss and ff, pending | `model`, model from this corner's transistor block runs |
| `jitter_7g5` | 21.74 | at most 5 ps | not met at tt, missed at ss and ff, pending | `model`, model from this corner's transistor block runs |
| `jitter_4g0625_stretch` | 28.57 | at most 4 ps | not met at tt, missed at ss and ff | `model`, model from this corner's transistor block runs |
| `jitter_7g5_stretch` | 21.74 | at most 4 ps | not met at tt, missed at ss and ff | `model`, model from this corner's transistor block runs |
| `cold_start` | 1.808 | at most 3 us | met | `model`, model from this corner's transistor block runs |
| `rate_up` | 1.632 | at most 3 us | met | `model`, model from this corner's transistor block runs |
| `rate_down` | 1.638 | at most 3 us | met | `model`, model from this corner's transistor block runs |
| `logic_failures` | 0 | at most 0 | met | `logic`, RTL in Verilator around the model at tt |
| `logic_cases` | 33 | at least 8 | met | `logic`, RTL in Verilator around the model at tt |
| `reset_unknown` | 0 | at most 0 | met | `reset`, RTL in Icarus and Yosys |
| `reset_checked` | 5.191e+04 | at least 1 | met | `reset`, RTL in Icarus and Yosys |
| `flow_violations` | none | at most 0 | not measured | `flow`, model or bench not built yet |
| `flow_derate` | none | at least 5 | not measured | `flow`, model or bench not built yet |
| `setup_slack_slow` | none | at least 0 ps | not measured | `flow`, model or bench not built yet |
| `hold_slack_slow` | none | at least 0 ps | not measured | `flow`, model or bench not built yet |
| `setup_slack_fast` | none | at least 0 ps | not measured | `flow`, model or bench not built yet |
| `hold_slack_fast` | none | at least 0 ps | not measured | `flow`, model or bench not built yet |
| `power` | none | at most 12 mW | not measured | `power`, model or bench not built yet |
| `pfdcp_linearity` | 4.251 | at most 20 % | met | `pfdcp`, transistors |
| `pfdcp_monotonic` | 0 | at most 0 | met | `pfdcp`, transistors |
| `pfdcp_points` | 31 | at least 21 | met | `pfdcp`, transistors |
| `divider_ratios` | 0 | at most 0 | met | `div`, transistors |
| `divider_fastest` | 0 | at most 0 | met | `div`, transistors |
| `divider_ratios_run` | 12 | at least 12 | met | `div`, transistors |
| `vco_fmin` | 2.3 | at most 4.0 GHz | met | `vco`, transistors |
| `vco_fmax` | 10.03 | at least 7.5 GHz | met | `vco`, transistors |
| `vco_overlap` | 66.43 | at least 10 % | met | `vco`, transistors |
| `div_fb_high_min` | 1.289 | at least 1.2 ns | met | `div`, transistors |
| `div_fb_high_max` | 1.793 | at most 2.0 ns | met | `div`, transistors |
| `pfdcp_small_slope` | 0.9016 | at least 0.8 | met | `pfdcp`, transistors |
| `pfdcp_pump_off` | 0.0005057 | at most 0.01 | met | `pfdcp`, transistors |
| `bias_settle` | 37.47 | at most 102 ns | met | `startup`, transistors |
| `dac_step` | 29 | at most 1.7 LSB | not met at tt, missed at ss and ff, pending | `dac`, transistors, 30 fixed mismatch seeds |
| `dac_seeds` | 30 | at least 30 | met | `dac`, transistors, 30 fixed mismatch seeds |

Figures from the CI run of 2026-12-23 on a clean clone of commit 19d74c9.

| Loop figure at tt | Value |
|---|---|
| `settling_locked` | 1 |
| `dac_spread_lsb` | 1 |
| `first_state` | 4 |
| `fine_step_cycle` | 0 |
| `spur_cycles` | 170 |
| `limit_tone_dbc` | -39.73 |
| `settling_model_err_pct` | 6.922 |
| `step_rate_err_pct` | 4.757 |
| `step_gap_pct` | 4.293 |
| `check_count_ok` | 1 |
| `check_sign_ok` | 1 |
| `preset_band` | 8 |
| `preset_code` | 568 |
| `preset_trim` | 9 |
| `model_g` | 0.2724 |
| `model_pole_mhz` | 102.1 |
| `settling_minutes` | 11.99 |
| `check_minutes` | 14.31 |
<!-- end of results table -->

## Status

Every analog block is transistors with junction areas on every device, the control logic acts in the loop through `d_cosim`, and a preset start enters acquisition at the fine step. The logic decodes the DAC code into its 36 steer lines in flops, so the DAC cell holds only its sources, steers and dumps. The control logic searches the band in five counts, trims the pump from its table, acquires within a time limit, locks and detects loss of lock from the count, the rail margin, one-sided sign windows and a watchdog of the reference on the divided clock, and takes a ratio write at any time after `BIAS` through a pending register handed to the divider at a divided-clock edge. Every output but the read port and the ratio comes from a flop. The model bench measures the blocks at each corner and runs the phase-domain model in `weft/model/`, which imports nothing from the bench scripts, and it runs the RTL around the model for the lock times. The logic bench runs the RTL around the model at the typical corner's parameters through its cases, and `doc/timing.md` gives the register-level steps of a cold start and of a rate change each way. The rows that are not met yet, and every part of the specification that is not built yet (the power bench, the flow, two of the four planted faults, the wire-load study, the crossing runs, the drift row, the plots, the datasheet and the packaged model), are listed with their reasons in `signoff/pending`. The oscillator's range misses 7.5 GHz at slow transistors, 0.665 V and 125 °C, so ratio 24 does not lock there, and the other crossing runs are not run yet. Design failures met on the way are in `doc/failures.md`, and attempts at missed rows in `doc/attempts/`.

The random jitter figures are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The kit's model cards have no noise section, so BSIM-CMG's default flicker parameters apply to every noise figure. The jitter holds the current noise into `vctl`, the ring, the flop, the divider, the detector's delay to the pump switches and the output buffer, and the model bench prints each of them. The reference is the customer's input and is left out.

## Using the design

You need the tools that the sign-off machine has on its path: ngspice 45 with OSDI, Verilator 5, Icarus Verilog, Yosys with `read_slang` and OpenROAD, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | Builds the logic's co-simulation model and runs the closed loop at the typical corner, printing its figures |
| `make test` | Runs the unit tests, then `signoff run signoff/pll.toml`, whole |

`make build` makes the Python environment in `.venv` (numpy, scipy, python-control, matplotlib, pytest and cocotb 2 from `requirements.txt`) and compiles the control logic with Verilator for ngspice's `d_cosim`. The logic and model benches build their own Verilator model for cocotb in their run folders. `.ci/run` installs what is missing, runs `make test`, prints each bench run's wall minutes and any `cpu_minutes` figure the bench prints (the line of a bench that prints none says so), and ends with its own wall and CPU minutes (CPU from bash's `times`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One transistor-level subcircuit per analog block |
| `levels/` | `vco`, `divider` and `pll_core`, which hold only instances and wires |
| `benches/` | Plain ngspice decks of the block benches |
| `rtl/` | The control logic in SystemVerilog, and its co-simulation wrapper in `rtl/sim/` |
| `weft/` | The bench scripts: presets, loop, model bench, detector and pump, DAC, start-up, divider and flop offsets |
| `weft/model/` | The phase-domain model: loop, transfer functions, noise and jitter, built on numpy, scipy and python-control |
| `signoff/` | The locked limits, the sign-off configuration and the pending list |
| `weft/logicbench/` | The logic bench: the RTL in Verilator through cocotb around a phase-domain plant, its cases, and the lock times that the model bench prints |
| `doc/` | Design review, design failures, attempts at missed rows, the register map and the start-up and rate-change timing table |
| `tests/` | Unit tests of every measurement, the logic's reset test and flop check, the typical corner's block file in `tests/cases/` with its generator, and the planted faults in `tests/faults/` |
| `sim/` | The co-simulation build, the results table, the timing table and the bench minutes scripts |

## Benches

| Bench | Source | What it measures |
|---|---|---|
| `vco` | transistors | Every band at DAC codes 0 and 1023, one ngspice run a band and code with solver retries: lowest and highest frequency, the overlap of adjacent bands, and the `vctl` pole in the running ring |
| `div` | transistors | Output count of ratios 13 to 24 at 8.25 GHz and from the fastest ring, stepped through the ratios in one run of each, and the divided clock's high time at each ratio's locked rate |
| `pfdcp` | transistors | Pump charge per cycle against phase error from -1.5 to 1.5 ns: gain error, reversals, the slope near zero, the charge with the pump off, the UP and DN overlap and net charge at zero error, and the up and down currents' match at the top of the `vctl` range |
| `startup` | transistors | Bias, bias line filter and ring from `enable`: the time until the ring stays within 1% of its final frequency, and the filter's noise at tt |
| `dac` | transistors, 30 fixed mismatch seeds | Largest step and reversal between adjacent codes, each code composed from every source's current at codes 0 and 1023, with spot codes simulated directly |
| `loop` | transistors, fitted ring | Ratio 16 from preset codes with 200 ps of phase error: lock, static phase error, reference spur over at least 128 locked cycles, and agreement with the model on a 100 ps reference step on transistors |
| `model` | model from this corner's transistor runs | Ring frequency over code in every band, the `vctl` pole, pump ratio per trim, the pole and pump ratio moved to each code that the rows use by operating points there, detector slope and knee, DAC step, ring noise from charge kicks and `.noise`, current noise into `vctl` by source, and the edge timing noise of the divider, detector and buffer from `.noise` at their switching points, fed to the model: bandwidth and peaking over ratios 13 to 24, jitter at 4.0625 and 7.5 GHz with its sources, and the limit cycle. The jitter rows also hold the limit cycle across the largest step within codes 64 to 959 of the `dac` bench's 30 seeds, composed afresh, with its random and limit-cycle parts printed apart (`rj_noise_*_ps`, `rj_limit_cycle_*_ps`, `limit_cycle_pp_ps`) and the drawn DAC's jitter as `rj_drawn_*_ps`. It also runs the bias start-up on transistors, and the RTL around the model for the cold start at every ratio and the rate change each way |
| `logic` | RTL in Verilator around the model at tt | Self-checking cases: cold start at every ratio, targets at 0.875 and 1.13 of a band's centre frequency, the preset entry, rate changes with and without preset, stopped references of 10 to 1024 cycles, frequency steps of 0.1% and 0.5%, a temperature drift, a drift too fast to follow, ratio writes during a preset BIAS, a wrong-band preset and override against the acquisition limit, an unreachable target and bad writes, with lock checked against the plant's own count every cycle |
| `reset` | RTL in Icarus and Yosys | Every output bit known on every cycle after reset, and every flop with a reset and no latch or memory inferred |

The loop bench runs in two parts, because the whole transistor loop costs far more than 30 minutes a corner. The settling run keeps the detector, pump, DAC, bias and flop as transistors, with the ring and divider replaced by a fit to the oscillator and divider measured at that corner. The transistor run starts from the settled code with the code held, checks the count and the sign of the correction over ten reference cycles, and then takes a reference step of about 100 ps, which is compared cycle by cycle over 16 cycles with the model started from the same state. `doc/design_review.rst` gives the reasons.

The settling run takes gear steps of at most 15 ps, and the transistor runs take trapezoidal steps of at most 4 ps, which give the ring the same period as gear steps of 2 ps with about a third fewer iterations. Each run keeps only the vectors that it writes out.

The bias line filter's resistor is shorted by a switch while the logic is in `RESET` and `BIAS` (line `bias_fast`), so that the line settles within the 32-cycle wait, and it opens when the search starts.

Every simulation bench prints its CPU minutes as `cpu_minutes`, and `.ci/run` lists them with each run's wall minutes. In the CI run named under Results (48 wall minutes on 8 cores), each bench took these CPU minutes a corner:

| Bench | tt | ss | ff |
|---|---|---|---|
| `loop` | 36.8 | 36.6 | 37.9 |
| `model` | 21.8 | 25.0 | 20.5 |
| `div` | 21.7 | 23.9 | 20.2 |
| `vco` | 8.0 | 9.6 | 8.2 |
| `pfdcp` | 3.7 | 3.2 | 3.3 |
| `startup` | 2.3 | 2.8 | 2.9 |
| `dac` | 0.3 | 0.9 | 0.2 |

`logic` and `reset` print no CPU figure, and took 1.7 and under 0.1 wall minutes.

The benches add to about 292 CPU minutes. With the planted faults' reruns (3 wall minutes after them) and the unit tests, the run took about 300 CPU minutes by this sum, against the 200 that CI allows. That run printed `ci cpu minutes: 0.0`, because `times` ran in a pipeline's subshell. `.ci/run` now takes `times` in its own shell, and no whole CI run has printed that figure since. The loop's settling and transistor runs, the divider's four counted periods at each ratio and the oscillator's band runs set most of the time. `signoff/pending` keeps the run time as an open row.
