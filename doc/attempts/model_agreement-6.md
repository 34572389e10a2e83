# model_agreement, attempt 6

**Change.** The bench runs on the merged ring, pump, bias and bias line filter. The loop decks place the filter between the bias and the DAC with `bias_fast` from the logic, the transistor run's analog core takes `bias_fast`, the pump trim follows the new law (seven units plus bits 0 to 2, doubled by bit 3), and the loop decks solve their operating point with 1e10 shunts and the default iteration limits, with 1e11, 1e9 and the sparse solver as retries.

**Figure.** 7.27% at tt, against at most 20%. The transistor response fits g = 0.290 and the model has 0.272 (alpha 0.279, 26.06 µA per unit error against 27.44 µA, ring share 0.951, pole 201 MHz), so the rate part is 7.27%, and the largest gap is 4.68% of the 99.8 ps step. The settling run's acquisition agrees within 3.55%. At ff the run stopped before the comparison (lock attempt 3), and ss was not run on these blocks.

**Run.** `signoff sim signoff/pll.toml loop --corner tt --out build/loop_tt_m` on commit 6eafa93. Its transistor run needed the sparse solver for its operating point, since the retries with other shunts came one commit later.
