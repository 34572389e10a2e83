# bandwidth_min, attempt 3

This row's figure in the trial: 15.01, 15.71 and 13.91 MHz at tt, ss and ff against at least 12 MHz, with the pump trim following the band and the code's upper two bits. It is a model trial on the measured blocks, not built. The built design stays at 11.47, 10.53 and 10.94 MHz.

**Change.** The ring's gain falls about 2.3 times from code 64 to code 959 in every band, and one trim a band moves both ends together. The trial adds an offset to the band's trim for each quarter of the code range (code[9:8]), chosen at tt from the trims that put g nearest 0.29: -5, -2, +1 and +4 steps about the band's trim at code 460.

**Figure.** Bandwidth 15.01 to 19.22 MHz at tt, 15.71 to 19.26 at ss and 13.91 to 17.87 at ff, with g from 0.20 to 0.33. Peaking rises to 5.19, 4.64 and 5.36 dB, because a smaller pump current at low codes leaves the integral path's gain, which follows the ring's gain through the LSB's drift, as it was. With a trim ideal at every code the bandwidth is 15.1 to 19.6 MHz and peaking 3.6 to 5.6 dB.

**Run.** `signoff sim signoff/pll.toml model` at tt, ss and ff on a scratch copy of commit 84b8e0a that saved the measured blocks of each corner and changed nothing else (the bench printed the same figures as the CI run of that commit). The trial rules were then applied in Python with the package's own `loop_params`, `bandwidth_mhz` and `peaking_db`, over ratios 13 to 24 at the lock code and codes 64 and 959 of the searched band. The trial script was not kept in the repository, and no trial is built in the logic.

**Next.** Both paths' gains follow the ring's gain over code, so the cure is in the ring: a flatter gain over the DAC's current range (a narrower DAC span, which the bands' 61 to 67% overlap leaves room for, against the drift row), or an integral step that follows the same code regions as the trim.
