# dac_step, attempt 3

**Change.** Attempt 2 with a cascode on every cell's steered path, a two-gate pmos_lvt stack of 64 fins with its gate on vctl, so that a cell's drain sits near vctl + 0.13 V whether it is steered or routed to the divider. This removes the 7.3% difference that set the boundary steps of attempt 2. The cell has 951 transistors.

**Figure.** None. The operating point at code 1023 on the 30 seeds found no solution (timestep too small in the transient fallback) after 8 minutes, and the attempt was stopped there.

**Run.** As in attempt 2, code 1023 only.
