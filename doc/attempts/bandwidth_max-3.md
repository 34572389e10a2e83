# bandwidth_max, attempt 3

This row's figure in the trial: 18.66, 18.60 and 17.06 MHz at tt, ss and ff against at most 25 MHz, with the code-region trim of bandwidth_max attempt 2 and an integral step of 1/64 LSB in lock. It is a model trial on the measured blocks, not built. The built design stays at 26.25, 26.93 and 23.28 MHz.

**Change.** The two trials together: the band's trim offset by -5, -2, +1 and +4 steps over the quarters of the code range, and the integral step halved, with the sign's timing spread recomputed for the smaller dither, as in peaking attempt 3.

**Figure.** Bandwidth 14.35 to 18.66 MHz at tt, 15.11 to 18.60 at ss and 13.10 to 17.06 at ff, so both bandwidth rows are met, and peaking 3.01, 2.68 and 3.22 dB, so the peaking row is not.

**Run.** `signoff sim signoff/pll.toml model` at tt, ss and ff on a scratch copy of commit 84b8e0a that saved the measured blocks of each corner and changed nothing else (the bench printed the same figures as the CI run of that commit). The trial rules were then applied in Python with the package's own `loop_params`, `bandwidth_mhz` and `peaking_db`, over ratios 13 to 24 at the lock code and codes 64 and 959 of the searched band. The trial script was not kept in the repository, and no trial is built in the logic.

**Next.** A ring whose gain holds over the DAC's range moves the proportional and integral gains together, which neither trial does.
