# lock, attempt 3

**Change.** None yet. This records the failure of the ff run on the merged ring, pump and bias.

**Figure.** Not measured at ff. The run that locates the divided clock holds the reference low after the early pulse, so the first divided-clock edge after it, at 2.87 ns, leaves the detector's down side on until the run ends. The merged pump gives 49.5 µA at ff into 312 fF on vctl, against about 14 µA into 773 fF before, so vctl fell and the ring stopped at about 3.5 ns, and the run found no second divided-clock edge. The fix is for that run to give the detector a reference edge near each divided-clock edge (for example a reference that follows the divided clock), or to end at the first edge and take the second from the ring's measured frequency. Neither is done yet.

**Run.** `signoff sim signoff/pll.toml loop --corner ff --out build/loop_ff_m` on commit 39b99f8 (its operating point solved on the 1e11 shunt retry), which ended with "no second divided-clock edge after 3 ns in the transistor run: [2.866] ns".
