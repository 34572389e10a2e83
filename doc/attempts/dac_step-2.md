# dac_step, attempt 2

**Change.** Current division in place of the binary bits. code[9:5] selects, through the decoder of attempt 1, 32 unary cells of 32 LSB. A cell is steered to vctl, routed to the divider or parked, and the divider splits the routed cell into binary shares of 16, 8, 4, 2 and 1 thirty-seconds and a terminator of one. A boundary step is then the terminator's share of the next cell, which stays positive whatever the mismatch, and a cell's own error only scales the steps inside its segment. The divider is two-gate stacks of pmos_lvt, two stacks a share unit, with their gates on vctl and their sources on a common node near vctl + 0.13 V, so that a share sent to vctl and one parked both stay saturated. The cell has 889 transistors.

**Figure.** Estimated as in attempt 1, at tt only. The largest step is 9.9 LSB (seed 17, code 448) and the largest reversal 3.3 LSB, against 28.7 and 19.6 LSB for attempt 1. The boundary steps average 4.6 LSB with a standard deviation of 1.0 LSB, because a cell routed to the divider delivers 7.3% less than when it is steered (its drain sits 0.13 V higher) and the shares with the terminator carry 96% of it. The steps inside a segment reach 5.2 LSB from the binary shares' mismatch. The cell was not kept: the drawn cell alone found no operating point at code 460 (timestep too small in the transient fallback), and the 31-seed operating points took 3 to 3.5 minutes against 40 s for attempt 1.

**Run.** Operating points at codes 1023 and 991 on the 30 seeds and the drawn cell, with 0 V sources at the drains of the steer, divider and terminator switches and 10 GOhm node shunts. Code 1023 gives each steered cell, the routed cell and its shares, and code 991 gives cell 31 routed, whose ratio to cell 31 steered is applied to every cell. A first run with 1 GOhm shunts lost 39% of the routed cell, mostly to the shunts, and is discarded.
