# bandwidth_max, attempt 1

This row's figure: 26.30 MHz at tt against at most 25 MHz, with the trim table's new reset values (26.78 MHz with 8 in every band). No figure at ss or ff. The run was shared by the model rows.

**Change.** The same bench as in bandwidth_min attempt 2: band sweeps and kicks on each code's DC control current, the pole run on the bias and DAC, the end codes only over the bands in use and their neighbours, and the trim table's reset values from the bench's best trims at tt (7 in bands 7 to 10, 8 elsewhere).

**Figure.** The greatest bandwidth lies at code 64 on bands 5 and 6 (g 0.454 to 0.457). Every band's ring gain at code 64 is about 2.3 times its gain at code 959, so a trim low enough for this row puts code 959 further below 12 MHz.

**Run.** `signoff sim signoff/pll.toml model --corner tt` on commit 3c01a63 measured every block but stopped in the DAC step run. The model was then run in Python on that run's measurements, with the DAC step taken as its nominal 1 LSB. With the DAC step deck's later setting (1e10 shunts, default iteration limits), which solved all 144 codes at tt in a run of that deck alone and gave a largest step of 1.06 LSB, the model gives 26.35 MHz.

**Next.** Flatten the ring gain over code, as for bandwidth_min.

**Whole bench at three corners.** After the DAC's decode moved into the logic, `signoff sim signoff/pll.toml model` on commit ad366e8 ran to its end at tt, ss and ff (14.5, 15.7 and 14.4 CPU minutes with four other simulations on the machine). Least bandwidth 11.47, 10.53 and 10.94 MHz, greatest 26.25, 26.93 and 23.28 MHz, and peaking 2.16, 2.17 and 2.28 dB. The random jitter estimates were 3.91, 4.25 and 3.65 ps at 4.0625 GHz and 3.26, 4.25 and 2.95 ps at 7.5 GHz.
