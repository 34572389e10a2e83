# Logic bench

The logic bench closes `weft_ctrl` around a phase-domain plant of the ring, divider, detector, pump and retiming flop, and checks the logic's sequences against what the plant does. The RTL runs in Verilator through cocotb, and the plant is Python (`weft/logicbench/plant.py`), stepped once per reference cycle. Every case runs in one simulation, each starting with `rst_n` low.

## Running it

You run it as a sign-off bench with `signoff sim signoff/pll.toml logic`, or directly with `.venv/bin/python -m weft.logicbench`. It builds the Verilator model in its own run folder (`$SIGNOFF_DIR`, or `build/logic` when run directly), prints one line per case as the case ends, and then prints the two figures.

| Figure | Meaning |
|---|---|
| `failures` | Cases whose outcome differs from the expected one |
| `cases` | Cases run |

The bench exits non-zero when the parameter file cannot be read, the build fails or the simulation stops. The whole run takes well under a minute on one core.

The parameters are the typical corner's blocks and bias settle time in `tests/cases/blocks_tt.json`, written from a model bench run by `tests/cases/blocks_case.py`. The variable `WEFT_LOGIC_PARAMS` names another file of the same form.

## Plant

The ring runs at f(band, code) from the corner's measured curves, with ln f interpolated over the DAC code and continued in a straight line beyond the end codes measured. A band measured at the centre code alone takes the shape of its nearest band measured at several codes, moved to its own centre-code frequency, and the bench prints each band so treated. A case may scale the ring and give it a slow drift.

The bench reads the band from `seg`, the code from `bitb` and `unitb`, and `trim`, `cp_en`, `bias_en` and `ratio` at every reference cycle. The divided clock's phase integrates the ring's frequency over the ratio, and its rising and falling edges are driven on `fbclk` at the times they fall. The divider takes `ratio` at each rising edge.

The phase error at a reference edge is the nearest divided rising edge minus the reference edge (positive when the ring is slow), wrapped to half a reference period as the reset-free detector sees it. With `cp_en` high, the proportional path removes g times the error per cycle through the `vctl` pole, as the model's per-cycle loop does, with g from the model's loop gain at the cycle's band, code and trim. DAC code steps pass through the same pole. The flop decides on the sign of the error plus Gaussian noise of the corner's flop sigma from a fixed seed, and `early` is driven just after the reference edge, so that the logic's sign register and accumulator give a latency of two cycles.

After `bias_en` rises, the ring's current rises as 1 - exp(-t/tau), with tau the bias settle time over ln 100, and the ring's frequency follows the current through the band's alpha. While the reference is stopped, the ring and divider run on with the pump idle.

## Checks in every cycle

Whenever `lock` is high, the divided clock must meet the lock criteria: 63 to 65 rising edges in the last 64 reference periods, and a phase error within 100 ps. A cycle that breaks them is a false lock and makes the case a miss. The bench also reads `ratio` just before and just after each rising divided edge, and a change anywhere else outside `RESET` makes the case a miss.

While a case holds the reference stopped, the bench counts the divided rising edges since the last reference edge. From the 12th such edge to the end of the stop, every cycle must show `lock` low and `lol` high, which is the watchdog's stated reach.

## Cases

The band that each case expects comes from a Python reference of the search on the same plant: four binary 64-cycle counts at the centre code and a fifth on the other band of the bracketing pair, keeping the band whose count is nearer 64. When the two distances differ by less than one count, the count's quantum could tip the choice, and either band is accepted.

| Case | Expected outcome |
|---|---|
| `cold_start_13` to `cold_start_24` | Lock within 3 µs of `enable` in the reference band, no `cal_fail`, and lock held for two windows |
| `target_0.875`, `target_1.13` | With the ring scaled to put the target at 0.875 or 1.13 of band 7's centre-code frequency at ratio 16, lock within 3 µs in the reference band |
| `preset_entry` | A preset start at ratio 16 goes from BIAS to ACQUIRE without SEARCH, locks within 1 µs in the preset band, and clears `preset` |
| `preset_rate` | A preset start at 13, then writes of 24 and 13, each locked within 3 µs of its write in the reference band |
| `rate_change` | A cold start at 13, then writes of 24 and 13 without preset, each locked within 3 µs of its write |
| `reference_stop` | The reference held for 10 cycles in lock raises `lol`, and the loop relocks within 3 µs of its return |
| `frequency_step` | A ring 0.1% fast in a step while locked keeps lock for 2500 cycles, and the code follows by half to 1.5 times the code change that the step needs |
| `temperature_drift` | A ring slowed by 4% in a ramp over 12,500 cycles (40 µs) keeps lock, and the code follows |
| `unreachable` | A ring 10% short of ratio 24 even in band 0 at code 1023 raises `cal_fail` within 10 µs, and lock is never raised |
| `bad_writes` | Ratios 0, 12, 25 and 31, band 16, and a band write in SEARCH each change no register and set `write_error`, and the search still picks its band |
| `frequency_step_0.5` | As `frequency_step` with a step of 0.5%, which keeps lock although its signs stay one-sided for several windows |
| `drift_15` | A ring slowed by 15% in a ramp over 15,625 cycles (50 µs), faster than the 1/32 LSB step can follow, raises `lol` within 10 µs of the ramp's start and is never locked outside the lock criteria |
| `reference_stop_256` to `reference_stop_1024` | The reference held in lock for 256, 512, 768, 1000 and 1024 cycles takes `lock` low and `lol` high by the 12th divided edge of the stop, and the loop relocks within 3 µs of its return without a false lock |
| `preset_write_18`, `preset_write_14` | A ratio write five cycles into a preset BIAS at ratio 16 sets no `write_error`, clears `preset`, goes through SEARCH and locks within 3 µs of the write in the reference band |
| `wrong_band_preset` | A preset of band 8 and the lock code of ratio 16 with the divider at 18 leaves ACQUIRE within 1023 cycles and locks in the reference band within 6.3 µs |
| `wrong_band_override` | Band 8 held by `band_override` at ratio 18 raises `cal_fail` within 9.8 µs, with at most two runs of ACQUIRE of at most 1023 cycles each, and never raises lock |

The cases from `frequency_step_0.5` on cover issue 14's failures. Run against the RTL before that issue's change (commit 6b7d5f6), nine of them missed and showed each failure as found: `drift_15` kept lock to 46.7 µs with the phase error at +1532 ps, the stops of 256, 512, 768 and 1024 cycles raised no `lol`, the stops of 512 cycles and more left `lock` high after the return at up to 363 ps, and both preset writes and `wrong_band_preset` stayed in ACQUIRE in band 8. `wrong_band_override` passed there too, because the coarse step reaches the rail in 78 cycles and a rail under `band_override` fails at once. The two expiries of the acquisition limit are shown by the repairs bench's `acquire_limit` case instead.

The drift of 4% stands for temperature alone over one lock. The `vco` bench's highest frequency spreads from 8.26 GHz at ss to 11.77 GHz at ff (35% in ln f) over process, supply and temperature together, and a few percent of that is taken for temperature. The ramp is compressed in time to 0.1% a microsecond, about 40% of the fastest ramp that the 1/32 LSB step can follow.

## Lock times for the model bench

`weft.logicbench.lock_times(blocks, settle_s, folder)` runs the cold start at every ratio from 13 to 24 and the rate change each way (from lock at 13 after a cold start) in one simulation in `folder`. It returns the lock times in µs, from the `enable` or ratio write to lock, and raises when a run does not lock, raises `cal_fail` or locks outside the lock criteria. It also writes `folder/trace.json`, with the register writes and state entries of the cold start at 16 and of each rate change, each with its cycle, time and STATUS value, timed from the write.
