# dac_step, attempt 4

**Change.** None to the cell, which is the segmented cell of attempt 1 with 606 transistors. The `dac` bench now gives the figure in a few minutes a corner, where its DC sweep of every code would have taken about 30 hours.

**Method.** The lock run is unchanged. With vdd, vbp and vctl held by sources, each source's current into vctl depends on its own state alone. The bench therefore brings every source's steer drain and dump gate out of its copy of the cell to vctl through their own 0 V sources, and runs two operating points on the drawn cell and the 30 seeds, one at code 1023 with every source steered and one at code 0 with every source dumped. Each code's current is the base leg plus every source in the state that the decode puts it in. The dumped state is read because the 10 GOhm shunt on an off steer device's internal drain node still takes about 40 pA from vctl, which put code 0 0.12 LSB off at ss when only code 1023 was read. The composition is then checked against a plain operating point of the unmodified cell, for the drawn cell and the worst seed, at codes 0, 31, 32, 460, 511, 512 and 1023 and at the two codes of the worst step. The bench fails when any of them is more than 0.1 LSB off.

**Figure.** The row is still missed at every corner, with the same worst seed and codes as the estimate of attempt 1.

| Corner | max_step_lsb | max_reversal_lsb | Worst step | Worst reversal | LSB (nA) | Code 0, 460, 1023 (uA) | spot_error_lsb | Bench (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 28.70 | 19.60 | seed 9, code 384 | seed 19, code 864 | 17.72 | 15.319, 23.469, 33.446 | 0.0011 | 5.2 |
| ss | 39.89 | 23.40 | seed 9, code 384 | seed 19, code 864 | 12.74 | 11.017, 16.879, 24.055 | 0.0018 | 5.3 |
| ff | 20.27 | 15.41 | seed 9, code 384 | seed 19, code 864 | 26.59 | 23.052, 35.280, 50.249 | 0.0014 | 2.9 |

**Run.** `signoff sim signoff/pll.toml dac --corner tt`, then `ss` and `ff`, one ngspice process at a time. The spot decks use the sparse solver first, because at ss the drawn cell and seed 9 at code 511 found no operating point with KLU and its transient fallback had not finished after several minutes.
