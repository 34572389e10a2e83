# bandwidth_min, attempt 2

This row's figure: 11.56 MHz at tt against at least 12 MHz, with the trim table's new reset values (11.69 MHz with 8 in every band). No figure at ss or ff. The run was shared by the model rows.

**Change.** The band sweeps and the kicks take each code's current from a DC source set by an operating point of the bias and DAC, and a separate pole run keeps the bias and DAC for the `vctl` pole. The end codes are swept only over the bands that the search picks and one neighbour each side (bands 2 to 11 at tt). The trim table's reset values are the bench's best trims at tt (7 in bands 7 to 10, 8 elsewhere).

**Figure.** The least bandwidth lies at code 959 on every band, where g is 0.187 to 0.195, and the greatest at code 64, where g is 0.440 to 0.457. The ring gain falls about 2.3 times from code 64 to code 959 on every band, while the row's range allows 25/12, or 2.08 times. No trim table can then hold both bandwidth rows at tt, since a trim moves both ends of a band together.

**Run.** `signoff sim signoff/pll.toml model --corner tt` on commit 3c01a63 measured every block but stopped in the DAC step run, whose operating points failed at some codes. The model was then run in Python on that run's measurements, with the DAC step taken as its nominal 1 LSB. With the DAC step deck's later setting (1e10 shunts, default iteration limits), which solved all 144 codes at tt in a run of that deck alone and gave a largest step of 1.06 LSB, the model gives 11.51 MHz.

**Next.** Flatten the ring gain over code (the DAC's law or the ring's starving law), or narrow the codes at which the row is judged, and fix the DAC step run so that the bench completes.

**Whole bench at three corners.** After the DAC's decode moved into the logic, `signoff sim signoff/pll.toml model` on commit ad366e8 ran to its end at tt, ss and ff (14.5, 15.7 and 14.4 CPU minutes with four other simulations on the machine). Least bandwidth 11.47, 10.53 and 10.94 MHz, greatest 26.25, 26.93 and 23.28 MHz, and peaking 2.16, 2.17 and 2.28 dB. The random jitter estimates were 3.91, 4.25 and 3.65 ps at 4.0625 GHz and 3.26, 4.25 and 2.95 ps at 7.5 GHz.
