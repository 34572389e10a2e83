# dac_step, attempt 1

**Change.** The binary DAC, whose bit 9 was a single two-gate stack of 512 fins, is replaced by a segmented one. code[9:5] is decoded in the cell by static CMOS row and column logic into 31 unary cells of 31 LSB, one under the 32 LSB span so that segment boundaries overlap. code[4:0] drives five binary bits. Every source is built of separate one-LSB-a-fin stacks in parallel, four stacks in a unary cell, one stack an LSB in the binary bits and eight in the base leg, so that each stack brings its own threshold offset. The cell has 606 transistors against 62 before. At tt the drawn cell gives 15.29, 23.33 and 33.17 uA at codes 0, 460 and 1023 into the lock voltage, against 15.31, 23.66 and 33.89 uA before (-0.1, -1.4 and -2.1%).

**Figure.** Estimated, not from the `dac` bench. The largest step is 28.7 LSB at tt (worst seed 9, code 384), 39.9 LSB at ss and 20.3 LSB at ff, against 1.7 LSB. The largest reversal is 19.6, 23.4 and 15.4 LSB. The old cell gives 684 LSB and a 537 LSB reversal at tt by the same estimate, both at code 512. The boundary steps have a standard deviation of 6.9 LSB at tt, and the unary cells a relative one of 20%.

**Why it misses.** A one-fin stack at vbp runs at about 18 nA, deep in weak inversion, and 15 mV of offset on each of its two devices gives it a relative sigma of 38% (200 stacks at tt, 37% for 32-fin stacks). A 31 LSB cell of four stacks keeps 20%, or 6 LSB. Reaching a boundary sigma near 0.25 LSB by averaging alone needs several thousand stacks, which neither the bench nor the loop run can carry.

**Run.** The `dac` bench could not be run in full. Its DC sweep needs dynamic gmin stepping at nearly every code, because the OSDI devices get no Newton limiting. Under `signoff sim signoff/pll.toml dac --corner tt` the lock run gave vctl = 0.4043 V and vbp = 0.4821 V, and the two workers of 15 and 16 copies took about 4 minutes for their first two codes, which puts 1024 codes near 30 hours. That run was stopped and exited with 1. The figure instead comes from one operating point a corner at code 1023, with every source steered, on the bench's 30 seeds and the drawn cell. A 0 V source in series with each steer device gives each source's current, and each code's current is the sum of the sources that it steers. Since vctl, vbp and the supply are held by ideal sources, the sources share no node, so the sum is exact apart from the 10 GOhm node shunts.

**Compliance.** At code 1023 the drawn cell's current falls by 5.1% from vctl = 0.4 V to 0.5 V at tt and by 3.0% from the lock voltage (0.415 V) to 0.465 V at ss, against 5.0% and 2.9% for the old cell.
