# model_agreement, attempt 5

**Change.** The model's g takes the pump's charge per unit phase error instead of its DC current, and the share of a vctl charge that the ring's diode carries. The charge comes from two runs of the detector and pump on vctl held at the preset, with the divided clock 50 ps late and 50 ps early, through kit inverters and with the retiming flop on the detector's inputs (`presets.pump_charge_gain`). At tt it is 13.41 µA per unit error against the 14.01 µA DC current. The share is one less the DAC's output conductance over vctl's, read in the same small-signal run as vctl's admittance (0.968 at tt). The fit runs also carry the analog core's wire loads on the ring nodes, vctl and the bias lines, which moved the preset code at tt from 325 to 334.

**Figure.** 4.40% at tt, against at most 20%. The transistor response fits g = 0.260 and the model has 0.267, so the rate part is 4.40%, and the largest gap is 1.60% of the 96.4 ps step. The settling run's acquisition, printed beside it, agrees within 3.93%. Neither ss nor ff was run with this change on these blocks.

**Run.** `signoff sim signoff/pll.toml loop --corner tt --out build/loop_tt` on commit b4c8a0c, before the ring, pump and bias of the later merge.
