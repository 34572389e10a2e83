# dac_step, attempt 2

**Change.** Current division in place of the binary bits. code[9:5] selects, through the same decoder, 32 unary cells of 32 LSB. A cell is steered to vctl, routed to the divider or parked, and the divider splits the routed cell into binary shares of 16, 8, 4, 2 and 1 thirty-seconds and a terminator of one. A boundary step is then the terminator's share of the next cell, which is positive whatever the mismatch, and a cell's own error only scales the steps inside its segment. The divider is two-gate stacks of pmos_lvt with their gates on vctl and their sources on a common node near vctl + 0.13 V, so that a share sent to vctl and one parked both stay saturated. The cell has 889 transistors.

**Figure.** Estimated as in attempt 1, at tt only, and not finished. The steps inside a segment reach 4.7 LSB and the reversals 2.6 LSB, but the boundary steps average 14 LSB, because the shares and the terminator carry only 61% of the routed cell. Two losses were found. The 31 idle divider switches leak 1.07 nA each into the divider node, and the 1 GOhm node shunts of that run took about 1 nA from each divider stack, whose current is 7.5 nA. The operating point also took 10 minutes against 1 minute for attempt 1.

**Run.** One operating point at code 1023 on the 30 seeds, with 0 V sources at the drains of the steer, divider and terminator switches, and the routed cell's current at code 1023. The second point (code 991) that would give each cell's current when it is routed was not run.
