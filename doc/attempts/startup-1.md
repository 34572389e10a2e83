# startup, attempt 1

**Change.** The bias line filter (200 kΩ and 2 pF) first stood behind the unchanged bias with a regular-threshold switch of four fins a side. Three faults showed in exploratory decks of bias, filter, DAC at code 460 and the held ring. At ss the threshold-referenced core took 70 to 80 ns to start from its small injected copy, the bias output's 3 µA took over 100 ns to slew the filter capacitor, and the switch barely conducted with the line near mid-rail at -40 °C, so the ring reached only 13.5 of its final 17 µA at the switch opening. The bias output now carries eight times its current into a diode of eight times the fins (the DAC's mirror ratio is unchanged), a second sense inverter on `ctat_a` switches a one-core copy into `ctat_b` while that core is off, and the switch is a super-low-threshold pair of 16 fins a side.

**Figure.** `startup.settle_ns` is 38.3 ns at tt and 70.1 ns at ss, against the 102.4 ns of the bias wait. The step at the switch opening is -0.026% at tt and +0.006% at ss.

**Run.** `signoff sim signoff/pll.toml startup --corner tt` and `--corner ss`.
