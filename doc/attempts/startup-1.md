# startup, attempt 1

**Change.** The bias line filter (200 kΩ and 2 pF) first stood behind the unchanged bias with a regular-threshold switch of four fins a side. Exploratory decks of bias, filter, DAC at code 460 and the held ring showed three faults at ss. The threshold-referenced core took 70 to 80 ns to start from its small injected copy, the bias output's 3 µA took over 100 ns to slew the filter capacitor, and the switch barely conducted with the line near mid-rail at -40 °C. The ring reached only 13.5 of its final 17 µA when the switch opened. The bias output diode now has eight times the fins and carries eight times the current (the DAC's mirror ratio is unchanged), a second sense inverter on `ctat_a` switches a one-core copy into `ctat_b` while that core is off, and the switch is a super-low-threshold pair of 16 fins a side.

**Figure.** `startup.settle_ns` is 38.3 ns at tt, 70.0 ns at ss and 17.2 ns at ff, against the 102.4 ns of the bias wait. The frequency step at the switch opening is -0.026% at tt, +0.003% at ss and -0.070% at ff.

**Run.** `signoff sim signoff/pll.toml startup --corner tt`, `--corner ss` and `--corner ff`.
