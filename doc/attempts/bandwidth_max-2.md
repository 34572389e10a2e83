# bandwidth_max, attempt 2

This row's figure in the trial: 19.22, 19.26 and 17.87 MHz at tt, ss and ff against at most 25 MHz, with the pump trim following the band and the code's upper two bits. It is a model trial on the measured blocks, not built. The built design stays at 26.25, 26.93 and 23.28 MHz.

**Change.** The trial of bandwidth_min attempt 3: an offset on the band's trim for each quarter of the code range, -5, -2, +1 and +4 steps, chosen at tt.

**Figure.** Both bandwidth rows are met at every corner in the trial (13.91 to 19.26 MHz), but peaking rises to 4.6 to 5.4 dB, so the trial is not built.

**Run.** `signoff sim signoff/pll.toml model` at tt, ss and ff on a scratch copy of commit 84b8e0a that saved the measured blocks of each corner and changed nothing else (the bench printed the same figures as the CI run of that commit). The trial rules were then applied in Python with the package's own `loop_params`, `bandwidth_mhz` and `peaking_db`, over ratios 13 to 24 at the lock code and codes 64 and 959 of the searched band. The trial script was not kept in the repository, and no trial is built in the logic.

**Next.** As in bandwidth_min attempt 3.
