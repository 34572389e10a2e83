# peaking, attempt 2

This row's figure: 2.24 dB at tt against at most 1.5 dB, with the trim table's new reset values (2.17 dB with 8 in every band). No figure at ss or ff. The run was shared by the model rows.

**Change.** The same bench as in bandwidth_min attempt 2, on the re-centred pump and with the bias line filter in the noise runs. The sign's timing spread holds the limit cycle's dither, which gives 0.82 ps at tt (0.60 ps of noise and 1.97 ps peak to peak of dither).

**Figure.** The peaking is 1.85 to 2.24 dB over every ratio and code, largest at code 64, where g is largest. It is still 1.85 dB at code 959 with g at 0.19, so the proportional path alone does not set it. The integral path's zero and the sign's gain were not printed apart in this run.

**Run.** `signoff sim signoff/pll.toml model --corner tt` on commit 3c01a63 measured every block but stopped in the DAC step run. The model was then run in Python on that run's measurements, with the DAC step taken as its nominal 1 LSB, which sets the dither. With the DAC step deck's later setting (1e10 shunts, default iteration limits), which solved all 144 codes at tt in a run of that deck alone and gave a largest step of 1.06 LSB, the model gives 2.16 dB.

**Next.** Print the integral zero and the sign's gain beside the peaking per case, and rerun once the DAC step run completes, since its step sets the dither.

**Whole bench at three corners.** After the DAC's decode moved into the logic, `signoff sim signoff/pll.toml model` on commit ad366e8 ran to its end at tt, ss and ff (14.5, 15.7 and 14.4 CPU minutes with four other simulations on the machine). Least bandwidth 11.47, 10.53 and 10.94 MHz, greatest 26.25, 26.93 and 23.28 MHz, and peaking 2.16, 2.17 and 2.28 dB. The random jitter estimates were 3.91, 4.25 and 3.65 ps at 4.0625 GHz and 3.26, 4.25 and 2.95 ps at 7.5 GHz.
