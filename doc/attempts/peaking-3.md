# peaking, attempt 3

This row's figure in the trial: 1.29, 1.28 and 1.40 dB at tt, ss and ff against at most 1.5 dB, with an integral step of 1/64 LSB in lock. It is a model trial on the measured blocks, not built. The built design stays at 2.16, 2.17 and 2.28 dB.

**Change.** The integral path's zero lies at about a quarter of the bandwidth, and peaking follows the ratio of the integral gain (K_bb x step x LSB drift) to g. The trial halves the step. The limit cycle's dither scales with the step, so the sign's timing spread was recomputed from the bench's noise and dither figures (0.675, 0.802 and 0.584 ps against 0.855, 1.002 and 0.751 ps), which raises K_bb by 1.25 to 1.29 times and leaves the integral gain at about 0.63 of its value. The accumulator holds five fractional bits, so 1/64 LSB needs a sixth, although the plan's step register names 1/64. The model refuses a step that the accumulator cannot hold, so the trial scaled the LSB's drift by one half in its place, which gives the same integral gain.

**Figure.** Peaking 1.29, 1.28 and 1.40 dB, met at every corner, with the bandwidth unchanged at 10.9 to 27.0 MHz. With the code-region trim of bandwidth_min attempt 3 as well, the bandwidth is met (13.10 to 18.66 MHz) and peaking is 2.68 to 3.22 dB.

**Run.** `signoff sim signoff/pll.toml model` at tt, ss and ff on a scratch copy of commit 84b8e0a that saved the measured blocks of each corner and changed nothing else (the bench printed the same figures as the CI run of that commit). The trial rules were then applied in Python with the package's own `loop_params`, `bandwidth_mhz` and `peaking_db`, over ratios 13 to 24 at the lock code and codes 64 and 959 of the searched band. The trial script was not kept in the repository, and no trial is built in the logic.

**Next.** A sixth fractional bit and a lock step of 1/64 LSB, with the limit cycle and the tracking of a 0.1% step checked in the model and the loop bench, together with a flatter ring gain over code.
