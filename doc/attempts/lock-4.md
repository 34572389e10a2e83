# lock, attempt 4

**Change.** The run that locates the divided clock keeps the pump off, so the detector's down side, which stays on after the first divided-clock edge while the reference is held low, no longer pulls vctl down. A kit inverter holds the pump enable low in place of the logic, and the enable starts at its boot level, since without that start level the ff operating point failed on all three retries. The transistor run's first regular reference edge now comes just ahead of the first divided-clock edge after the early pulse instead of the second, so the detector never waits a whole period for a missing reference edge. The pump's charge runs retry with KLU and then with a 1e9 shunt, because the sparse solver found no operating point for the late run at ss. The pump trim follows the merged pump's law, (7 + 9 b3)(19 + 3 (trim & 7)) against its value at trim 8.

**Figure.** Not measured on the bench at any corner. The locating deck of the failed ff run, run alone with the pump enable started low, gave divided-clock edges at 2.841 ns and 6.037 ns, a ring period of 199.6 ps to 199.8 ps over the whole 7.5 ns, a divider delay of 162.2 ps and a high time of 1.715 ns. The ring no longer stops.

**Run.** `signoff sim signoff/pll.toml loop --corner ff --out build/loop_ff_n` and `--corner ss --out build/loop_ss_n` on commit 4ee3aef. The ff run failed in its locating run (operating point, every retry) and the ss run in the pump's late charge run (operating point). The ss charge deck solved with KLU (0.617 fC) and with a 1e9 shunt and iteration limits (0.598 fC), and a 1e8 shunt gave 0.419 fC. The ff locating deck with the start level was run by hand in `build/diag_ff`. The bench was started again at ss and ff on commit 9f8e03e (`build/loop_ss_p`, `build/loop_ff_p`) and stopped unfinished at the deadline. At ss both charge runs solved on the KLU retry, and the presets gave band 4, code 397, trim 6, 5.0022 GHz, alpha 0.370, 12.15 µA per unit error, g 0.267 and a 75 MHz pole. The ff run was still in its presets, and neither run reached its settling run.
