# Design failures

Each entry is a failure met while the blocks were designed and the loop was closed, with its cause and the fix that was applied.

## Oscillator

- **Operating point with a held ring node.** An `.ic` on a ring node stopped ngspice from solving the operating point. The ring now starts from its balance point, and solver noise starts it within a few hundred picoseconds.
- **Solver stall above 3 ps.** Time steps above about 3 ps stalled the solver at an enable node. The oscillator bench caps the step at 2 ps.
- **Lost vectors.** Vectors made with `let` were lost across `tran` plots, so the bench keeps its values in `set` variables.
- **Operating point with the divider on n3.** The operating point failed at ss once the divider's first cell loaded n3. A 1 GΩ shunt on every node and `.nodeset` guesses on the top-level nets fixed it. Option lines set in `.control` are lost on `reset`, so they are netlist lines.
- **Operating point from a running ring.** An operating point started from the last state of a running ring diverged, so each run starts with `alterparam` and `reset`.
- **Non-monotonic DAC.** A 1/32 NMOS current divider in the DAC stepped down by 4 to 7 LSB at the 31 to 32 and 511 to 512 codes at ff. Every source is now one fin per LSB, which is monotonic at every corner.
- **Bias drift over temperature.** The plain constant-gm bias moved its current 1.78 times from -40 to 125 °C, which would move the ring by more than the DAC's range. A threshold-referenced core, whose current falls with temperature, is summed with it.
- **Uneven band steps.** A geometric bank gave steps of 6.2 to 8.6% because the ring is only lightly starved. The segments are graded from the measured ring.
- **Mid-band runs without an operating point at ff.** The centre-code runs of band 13 went to NaN in the operating point at ff, and the bench wrote no mid-band figures. Holding n1 does not cure it, because n1 held low fails at ff code 0 and n1 held high fails at ss code 396. The bench now keeps the ring at its balance point and guesses `en` at the supply, `vbp` at 0.48 V and `vbn` at 0.34 V, near the typical levels. This solved all 16 bands at codes 0, 396, 460, 524 and 1023 at tt, ss and ff.
- **Late ring start at ss.** Left at its balance point, the ring took up to 2.4 ns to start at ss from solver noise alone, so the slow bands' measured periods began while the swing was still growing. A 500 µA pulse of 20 ps into n1 now starts every run within 0.2 ns, and it is zero while the operating point is solved.
- **Oscillator bench too slow for sign-off.** The sweep took 9.4 CPU-minutes at tt. Each run now takes its frequency bracket from the same code one band faster, lasts 1 ns plus 11.5 periods at the bracket's low end, and steps at 55 a period up to 3 ps. Slow bands had run at 2 ps, which is 200 steps a period.

## Divider and buffer

- **Extra output edge in the TSPC cell.** The clocked PMOS sat at the top of the first-stage stack, so its stack charge leaked onto the held-low node and cell 1 gave a spurious edge (ratio 20 counted 18 of 20). The clocked device now sits next to the output node.
- **Inverted stretch.** An even-length delay line inverted the stretch and broke the count. It was replaced by an RC lag.
- **No operating point.** The static latch loops left ngspice with NaN. Runs start from `uic`, or from `.ic` on the bias nets with a 1 GΩ shunt.
- **Ring would not start from `uic`.** With every node at 0 V the ring sat at its balance point and the bias was off. Ring runs start from the operating point.
- **Divided clock high too briefly.** The last active cell's output alone is high for only 0.85 to 1.1 ns at ratios 13 to 15 and 22 to 23. The divide-by-3 hold plus an RC hold-off stretch it.
- **Divided clock high too long at ratio 24.** With the hold-off in every cell, cell 2's hold-off added to cell 3's hold and gave 2.08 ns. The hold-off is gated off when the cell's ratio bit is 1, which gives 1.79 ns.
- **Ring slowing in the divider's fastest runs.** The first command-bench decks held the bias enable and the DAC code at the levels that the source runs use, so the bias was off and the ring fell from 10.8 GHz to 1.3 GHz within 20 ns. The fastest runs now drive the enable and full code active.
- **Second TSPC cell dropped an edge at ff.** At ff and 125 °C the precharged node `ta` of cell 1's state flop holds high through the long high phases of its 1 to 4 GHz clock. The held-low `sa`, kicked to about 0.2 V as `a` falls, half opens `Nta_eval`, which drained `ta` until the flop lost its state, so ratios 13, 16, 17 and 21 counted wrong at 8.25 GHz. A two-cell chain at 4 and 8.25 GHz showed the same. A weak keeper, two single-fin PMOS in series gated by `a`, now holds `ta`, and the same gated by `mb` holds `tm`. One single-fin keeper was too strong (ratio 9 of the two-cell chain counted 10 at ff), and a pull-up with its gate grounded broke every ratio.
- **Count flipping at one input period of delay.** The keepers slowed the chain at tt to about 120 ps from an input edge to the output edge at ratios 13 to 15, within 1.2 ps of the 8.25 GHz period. Counting the input edges between output edges then gave N - 1 and N + 1 by turns on a few picoseconds of wobble, and 3 ratios counted wrong at tt. The bench now counts by each output edge's place among the input edges, which holds at any steady delay and still shows a whole extra or missing input period.
- **Keepers left no operating point with the clock at mid-rail.** With its clock at the ring's balance point, the keepers' latch gave the cell no operating point at any solver setting: the oscillator bench failed every run at ff, and the preset run's small-signal point failed at tt and ff. The oscillator bench and the preset runs hold the cell's two precharged nodes high while the operating point is solved, and the preset run's cell takes its clock through a 1 Ω link that the small-signal step opens, grounding the clock. The divider bench's own runs start from `uic` or held bias nets and were not changed.
- **Count one period short after the rate switch.** Each source run now counts at 8.25 GHz after its locked-rate part. Dropping the first output edge after the switch as well cost a whole output period, and ratio 24 gave only three counted periods. Counted periods now start at the first output edge two input periods after the switch, and the record's first edge is still never used.
- **Ideal switch at the ring node.** The source stage reached `n3` through an ideal switch, so that the ring runs could share the deck. The source runs now carry no ring, with a copy of the ring's first stage as the gate load on `n3`, and the ring runs carry no source stage.
- **Fastest ring still settling at ss.** The fastest runs held `vbp`, `vbn` and `vctl` at their typical levels while the operating point was solved. At ss these are far from the corner's own levels, so the ring's period went from 109 to 157 ps and was still falling toward 112 ps after 12 ns. Ratios 13 to 15 counted one extra input edge in their first counted period, which fell in that swing. Only n1 is held now, and the bias lines and `vctl` take `.nodeset` guesses, so the ring starts at the corner's levels and settles within 0.7 ns at every corner. Counting starts at the first output edge after every later ring period lies within 1% of the run's last ten periods. A ring that needs more than 20 periods to get there fails the run.
- **No first step for the fastest runs at ff.** With 1 GΩ shunts the operating point went to NaN at ff, with the old held levels as well as with the guesses. A 100 MΩ shunt starts it. The pilot run tries 1 GΩ, 100 MΩ and 10 GΩ shunts and then n1 held low, in turn, and the other fastest runs start with the setting that worked.

## Detector, pump and retiming flop

- **Arm held off by one state.** Each half's arm was blocked while the other half was set. With the divided clock high for 2.0 ns at +1.5 ns, the down arm stayed blocked past the divided clock's fall, the next edge was missed and UP stuck on (42 fC instead of 18 fC). The arm is now blocked only while both halves are set.
- **Floating state nodes.** The detector's state nodes had no DC path, so the operating point failed and edges near zero stopped the time step. Weak two-gate keepers hold both state nodes.
- **Pump current followed its own charge.** The sense device mirrors `vctl`, so the pump's own charge changed its current during long pulses (+23% and -10% at ±1.5 ns). A 20 ns RC filter on the sense gate brought the two ends within 1.6%.
- **Pump source node left floating.** The down dump switch let go before the main switch closed, so the source node drew about 0.05 fC from `vctl`. Each dump gate is now made from its own main gate through one inverter, so the main switch always closes first.
- **Offset that followed the last decision.** The flop's first output latch was a NAND latch on the sense nodes, and its state changed the sense-node load by ±0.55 ps of offset. An inverter now sits between each sense node and the latch.
- **Singular dummies.** Load-matching dummy gates with drain, source and bulk on one rail gave a singular matrix. A replica sampler with its inputs swapped replaced them.
- **Symmetric latch at mid-rail.** The flop's operating point settled with `q` at 0.33 V, and the transient then failed. One hold device is 2 fins.
- **Ignored seed.** A seed option placed after the corner header was ignored, so every seed gave the same mismatch. The mismatch values are drawn in Python.

## Logic and co-simulation

- **Top byte of the output vector garbled.** The installed Verilator shim tests bits with an `int` shift, so bits 39 to 32 repeated bits 7 to 0. The build compiles a copy of the shim that shifts a 64-bit value.
- **Crash at the first `$fopen`.** The shim frees its `VerilatedContext` on leaving its set-up. The same shim copy keeps the context for the life of the model.
- **Hidden library name.** vlnggen names its library after the last source ending in `.v`, and the sources end in `.sv`. The build passes the wrapper through a `.v` link.
- **Skipped preset lines.** Verilator's `$sscanf` returns -1 when a line ends before the last conversion. The wrapper splits lines into words itself.

## Detector and pump bench

- **Sweep past its time limit.** Every run simulated 10.3 ns at a 2 ps step whatever its phase error, so on two workers beside the other benches the sweep ran past the bench's 10 minutes. The leading clock now makes its first edge at 0.7 ns at every phase error, and each run stops 0.2 ns after the later edge of its third cycle. This cuts the simulated time by a quarter. The pulse that the early set pulse opens in the first cycle now lasts 0.4 ns plus the phase error instead of 1.9 ns, which is closer to the steady state. From 1 to 100 ps the up side now reads 0.002 to 0.018 fC less charge, 1.9% at 100 ps. The down side moved by no more than 0.004 fC.
- **Pump charge with the enable low.** With `en` low the pump still took 0.40 fC a cycle out of `vctl` at tt, 4.4% of the charge at 1 ns, at either sign of the phase error. The detector keeps firing while the pump is off. The disable parks `vbp` and `vbn`, so the replica leg carries no current and `vrep` sags to between 0.17 and 0.31 V, and the dump switches hold both source nodes there. Each main switch then pulls its source node up to `vctl` when it closes, which takes 0.20 fC at the up pulse and 0.20 fC at the down pulse. Leakage through the parked legs is about 0.15 nA and does not matter. The enable now gates the steering as well. The up main switch takes its gate from NAND(`up`, `en`) and the down main switch from NOR(`dnb`, `enb`), and each dump gate still follows its main gate through one inverter. With `en` low both main switches stay open and both dump switches stay closed, and the off charge fell to 0.0015 fC at tt and 0.0005 fC at ss. The down gate's PMOS stack has twice the fins of the up gate's NMOS stack, so the two paths gain the same delay and the 14/15 down unit still balances the pump.
- **No operating point with the pump off at ss.** At -40 °C the parked pump leaves its replica and source nodes on leakage alone, and with 1e12 shunts gmin stepping, source stepping and the transient start all failed. Splitting the pump's enable from the bias's had already broken the pump-on point at ss the same way. Shunts of 1e10 give an operating point in both states and add about 0.0001 fC to a window's charge.

## Closed loop

- **Stalled time step at the logic's edges.** With a maximum step of 3 or 4 ps, the settling run stopped with a time step near 1e-23 s a few hundred picoseconds after the first logic events, at different times from run to run. Every loop run uses a 2 ps maximum step, which ran 150 cycles without a stop.
- **Preset run with no first step.** At DAC code 305 the oscillator run at tt found no first time step from ring node n1 held low. The run is repeated with n1 held high, which starts.
- **Pump current read from a lost plot.** Each `op` makes a new plot, so the idle current stored as a vector was gone at the second `op` and the pump current came out empty. It is kept in a variable.
- **Bias restarting after the operating point.** The logic drives `bias_en` low at the operating point, so the bias was solved off and its threshold-referenced core took about 40 ns to restart from the start-up kick, with the ring nearly stopped. The loop decks start the bias from its measured operating state, and the co-simulation wrapper presents the preset levels during its boot writes.
- **Acquisition swinging about the target.** With whole-LSB steps the DAC swung about 10 LSB either side of the target, and the fine step started from wherever the eighth reversal left it, up to 10 LSB away, which the 1/32 LSB step takes hundreds of cycles to remove. At the fourth and eighth reversals the accumulator now starts the smaller step from the mean of the codes at the last two reversals.
- **Unmatched divided-clock edge before the transistor run.** The transistor run's reference met the first divided-clock edge after 4 ns. At ff that edge came at 7.0 ns, so the edge at 3.8 ns went unmatched, the detector held the pump down for 3.7 ns, and the ring slowed by a quarter before the first regular cycle. The first counted period also began at the divider's start-state edge and held 15 ring edges, so `lock` failed at ff although the settling run locked. The reference now meets the second divided-clock edge after the early pulse, and the count starts at the edge that meets the first regular reference edge.

## Sign-off run

- **Oscillator bench past its time-out in CI.** The oscillator bench at ss took 14.9 of its 15 minutes on this machine, and on the CI machine, where every bench ran about a fifth slower, the sign-off failed. Each bench's time-out is now about twice its longest run seen. The whole run also took 57 of its 60 minutes there. In both CI runs on record the runs started in the order in which the limits list their rows, oscillator, divider, pump and then loop, so the loop's runs, each a chain of runs that follow one another, began only as the first oscillator and pump runs ended, 12 to 14 minutes in, with 13 ngspice processes on the 8 cores until then, and for the last 23 minutes only the loop's runs were busy. Each oscillator run now measures 5 periods after its first nanosecond instead of 10, which cuts the oscillator bench's simulated time by about a third. Running the pump sweep on four workers and the divider bench on one was tried in a CI run and did not help: the loop's runs still started 13 to 17 minutes in, and the divider bench had done 3 of its 24 runs after 13 minutes, on course for its time-out, so both are back on two workers. The preset and pump runs no longer begin with a solver setting that fails: the admittance run and the pump use the sparse solver, and the oscillator runs hold the divider cell's precharged nodes.

## Junction areas and the pump's range

- **Range lost to junctions.** With junction areas on every device, the ring's fast end fell at ss. The starving devices are now 47 times the diodes, the band switches are half as wide, and the bank is graded again.
- **Divided clock high too long at ss.** With junction areas, ratio 17 at ss stayed high for 2.016 ns against at most 2.0 ns. The hold-off lag in the static 2/3 cells is 16 kOhm in place of 24 kOhm.
- **Trim could not reach both ends.** Added trim legs alone cannot reach both 0.5 and 2 times the middle code. Trim bit 3 now switches in a second sense stack that multiplies every leg, with 9 fins against the first stack's 7, so that code 8 steps above code 7.
- **Up source out of compliance at ss.** The two-fin up steering switch dropped 90 mV at 18 µA, and the up current fell 15% at 0.51 V. The steering switches have six fins.
- **A compliance sweep that moved the current.** A DC sweep of `vctl` also moved the pump's sense, so the current grew with `vctl`. The bench steps `vctl` in a transient, while the 20 ns sense filter holds the current.
- **Lopsided pulses from a direct clear.** A clear acting on UP's output stage gave a 12.7 ps overlap, but the pump takes DN from `dnb`, so the net charge at zero error was -0.44 fC. The detector keeps a 4-fin pass pair and a 3-fin hold.

## Bias line filter

- **Slow start of the threshold-referenced core.** From its one-fin injected copy the core took 70 to 80 ns to start at ss. A sense inverter on `ctat_a` switches a one-core copy into `ctat_b` while the core is off. A hard pull on `ctat_p` for the same purpose set the core oscillating at tt.
- **Filter too slow to charge.** The bias output's 3 µA could not charge the filter within the bias wait. The output branch runs at eight times its current into a diode of eight times the fins. At 16 and 32 times the bias oscillated at ff.
- **Bypass switch open at ss.** A regular-threshold switch barely conducted with the line near mid-rail at -40 °C. The switch is a pair of super-low-threshold devices.
- **Filter resistor's own noise.** At 1 MHz the filtered line still carries 1.64e-11 A/√Hz into `vctl`, because the 200 kOhm resistor's thermal noise replaces the bias's own. At 10 MHz the filter cuts the line noise by 9.7 in amplitude. A smaller resistor with a larger capacitor needs a more stable bias output first.
- **Shunts on the filtered line.** A 1e8 shunt would load the filtered line by about 1 mV, about 1.3% of the ring's frequency, so the start-up bench never retries with one.

## DAC under mismatch

- **Weak-inversion units.** A one-fin DAC stack runs at about 18 nA, and 15 mV on each of its devices gives it 38% of current sigma. The old cell's bit 9 was one 512-fin stack, so by the element-current estimate its step at code 512 reached 684 LSB at tt. The segmented cell of separate stacks gives 28.7 LSB, and reaching 1.7 LSB by averaging alone needs thousands of stacks.
- **A sweep that cannot finish.** A DC sweep of every code needs gmin stepping at nearly every code with the OSDI devices, about 30 hours a corner for 31 copies. The bench reads each source's current at code 1023 once a seed and composes every code from the cell's decode, with spot codes simulated directly as a check.
- **Shunts that stole a unit.** The usual 1e9 node shunts took about 0.5 nA from every inner node, 8% of a one-fin source. The DAC runs use 1e10.

## Closed loop after the repairs

- **Tiny time step at the logic's edges.** With trap integration the settling run died at the reference or divided-clock edges at 2 and 10 ps caps. The loop runs use gear integration with abstol 1e-10 and chgtol 1e-15.
- **Wrong-way first cycles at ss.** The ring ran 1.4% fast for about 3 ns after the transistor run's start. The run waits three `vctl` time constants before it counts.
- **Fitted ring fast.** The fit runs lacked the analog core's wire loads, and the fitted ring ran 0.33% fast at tt. The fit runs carry them.
- **Model g high.** The model took g from the pump's DC current, about 10% above the transistor loop. It takes the pump's charge per unit phase error through the detector, and the ring's share of the charge on `vctl`.

## Sign-off run of the model bench

- **Sixteen simulations on eight cores.** In the first whole sign-off run of this landing, the three loop runs, three model runs (each a ring sweep beside the detector and pump sweep on two workers) and two pump sweeps started together, so 16 ngspice runs shared the 8 cores. The loop's preset runs took 27 minutes against about 5, and the loop was on course for its 60-minute time-out, so the run was stopped. The model bench's detector and pump sweep now runs on one worker, and the loop's time-out is 100 minutes.
- **Model bench far over its budget.** With the 606-transistor DAC in its ring runs, one ring sweep over the 16 bands at one code took about 15 minutes at tt, and the whole bench about an hour of CPU a corner against 15 minutes. Its detector run stalled at every step cap with KLU. The detector slope now comes from the detector and pump bench's own sweep, run afresh in the model bench. The pump mirror fault, which would rerun this bench at every corner, has no entry until the bench is shorter.
- **Benches past their time-outs under load.** In the same run the pump bench took 14 to 15 minutes for its long run alone at every corner, against 3.4 to 4.1 minutes on a quiet machine, and hit its 16-minute time-out. The time-outs of the pump, start-up, DAC and divider benches are now 45, 30, 30 and 90 minutes, about twice their runs seen with the whole sign-off load.

## Whole sign-off run of the repaired blocks

- **Oscillator deck without a retry.** With the segmented DAC the oscillator deck found no operating point at band 9, code 0, at tt, and at other cases at ss and ff, and one failed run inside a single deck left every figure without a value. A 1 GOhm shunt, KLU or the default iteration limits each solved that case, while an option changed inside the deck's control block and a reset did not. The bench now writes one deck a band and code and tries those settings in turn.
- **DAC devices that dominate every ring run.** A ring run at band 0, code 1023, at tt spent 24 s of its 27 s loading the matrix with the 606-device DAC and 6 s without it. The DAC's equal stacks are written once with m, 416 devices, and the DAC bench unfolds them into separate stacks before it gives each its offset.
- **Detector fault without an operating point.** With the planted gating slip, the detector and pump bench found no operating point at ss through gmin and source stepping, so its row gave no value and the fault was not counted as caught. The state latches had two solutions each and no guess; the deck now guesses the rest state, which solves the faulted case.
- **Spur record short of 128 cycles.** At tt the settling run sat at -21 ps for its cycles 11 to 30, with the code about 2 LSB from the preset, and its last 119 cycles were within 20 ps, so no spur was measured. The settling run is 176 cycles.
- **Locating run at ff without an operating point.** Once the DAC was written with m, the loop's locating run at ff, code 619, failed its operating point with n1 held low at shunts of 1e10, 1e11 and 1e9 and with the sparse solver, in a whole sign-off run. With n1 held high and a shunt of 1e11 or 1e9, or n1 low with a shunt of 1e8, it solved and ran to its end. The loop runs try those settings after the others.

## Run-time cuts and the bias line filter

- **Static decode in every run.** The DAC's 208 static decode devices were evaluated at every time step of every ring and loop run: with them removed, an oscillator run at tt took 18 s against 35 s, and 12 ns of the whole transistor loop 218 s against 272 s. The logic now decodes the code into the 36 steer lines in flops, and the DAC cell takes the lines directly.
- **Pump bench without an operating point on ideal lines.** With the DAC's steer lines held directly by ideal sources, the pump bench's operating point failed through gmin and source stepping. The lines are driven through the bench's line drivers, as before.
- **DAC step deck that kept a failed code's current.** In the model bench, with 1e9 shunts and 1000 iterations several DAC codes found no operating point at tt, and each failed point left the previous code's current in the sense source. The deck uses 1e10 shunts and the default iteration limits, which solve all 144 codes. A 1e8 shunt was rejected, because it draws 0.15 to 1.5 µA, more than an LSB.
- **Control operating point of the free ring.** The bias, DAC and free ring found no operating point at tt and fell back to a slow transient. The ring nodes are held at mid-rail, and the divider and buffer are left out of that deck.
- **Code steps inside one presets run.** A DAC code step moved `vbp` by +0.17 and -0.41 mV through the DAC, and the bias filter held that for 400 ns, so the ring was still 0.07 to 0.08% off after 8 ns. Each fit code still runs from its own operating point.
- **Band switch inside one presets run.** The capacitor bank's released plates kept their charge after a band switch, and the ring ran 0.11% fast at ss. The band scan's runs measure only the band choice, and the fit codes start from their own operating points.
- **Pump retry with a heavy shunt.** A pump run's retry with a 1e8 shunt gave 10.9 µA at ss, trim 6, where 1e10 and 1e11 shunts gave 13.0 µA. The pump retries now only lighten the shunt.
- **Buffered bias filter too slow to settle.** A 300 kOhm, 10 pF filter with a buffer that drives the capacitor while the resistor is shorted cut the line's noise at 1 MHz to 1.4 times the ring diode's, but at tt the line stood 0.17 mV above its input when the switch opened, the buffer's turn-off stepped it 0.38 mV further, and its leakage drop across the larger resistor settled with a 3 µs time constant, so the ring took 564 ns to come within 1%. The cell keeps the 200 kOhm, 2 pF filter, and the noise stays open.
- **Divider segment short of its periods.** Stepped through the ratios in one run, the first segment at ratio 13 held fewer than four counted periods at tt. The first segment also holds one output period after its guard, where the first counted edge may fall.
- **Guard too short after a ratio switch.** An output edge that the chain launched at the old rate landed up to 192 ps at tt and 241 ps at ss after the switch, about two 8.25 GHz periods. Each segment counts from three input periods after its switch, and each locked segment from three locked periods.
- **High time read from a start-up pulse.** The one-deck-a-ratio bench's greatest high time at ss, 1.969 ns, came from the first pulse after the `uic` start, in a period of 18 input edges at ratio 17. Ratio 17 held at ss gives 1.773 ns. The stepped bench reads only pulses well into locked operation and gave 1.871 ns at ss.
- **A bench refused for a word in its retry line.** Once the spice runner named a stopped transient by ngspice's own words, the divider's retry line at ff carried them, and sign-off refused the whole bench although every figure was printed. The runner names the reason in plain words.

## Model rows at three corners

- **Bandwidth that one trim a band cannot hold.** The ring's gain falls about 2.3 times from code 64 to code 959 in every band, so g runs from about 0.45 to 0.19 across a band, against the 2.08 times that the bandwidth rows allow. A model trial of a trim that also follows the code's upper bits holds the bandwidth at 13 to 19 MHz but raises peaking to about 5 dB, since the integral path's gain follows the ring's gain through the LSB's drift. Not fixed; the ring's gain over the DAC's range is the next change.
- **Peaking from the integral path.** The integral path's zero lies at about a quarter of the bandwidth, which gives 2.2 dB of peaking at every corner. A model trial of a 1/64 LSB lock step gives 1.3 to 1.4 dB, and needs a sixth fractional bit in the accumulator. Not built yet.

## Control logic whole

- **Acquisition that never ended inside the rail margin.** A lock point within 64 LSB of a rail balanced the signs but never passed the lock window, so targets at codes 975, 990, 45 and 30 stayed in `ACQUIRE` for 20,000 cycles. A window that balances inside the margin now counts as railed, which leads to the band retry and then `cal_fail`.
- **Ratio write lost outside `LOCKED`.** The write was a one-cycle pulse, and the divider took the register at once, so a write in `ACQUIRE` took 26 µs to relock. The ratio is held and handed to the divider at a divided-clock edge through a synchronised toggle, and a write in any state after `BIAS` restarts the search.
- **Reset test that could not fail.** The script exited 0 whatever the count of unknown outputs. It now fails on any unknown output and runs a Yosys check that every flop has a reset and that no latch or memory is inferred.
- **Sticky `lol` cleared by a ratio write.** `lol` is now set only on a loss of lock and cleared only through STATUS or `enable`.
- **One band retry a session.** The retry was spent once per `enable`, so the acquisition after a rate change had none. It is allowed once in each acquisition.
- **Half-written code under override.** A code written as two bytes passed through its half-written value (0x0FF to 0x100 through 0). The code is committed whole on the write of its upper byte.
- **Trim that followed the band only at entries.** `trim` is now always `trim[band]`, also after a table write or a band move.
- **Silent refusal of bad writes.** Out-of-range writes were ignored, and a band write of 0x10 selected band 0. They now change nothing and set the sticky `write_error`, and band and code writes during the search are refused the same way, because the search owns both (the logic bench's case of bad writes missed on this before it was mended).
- **Rate change from the old band with `preset` set.** `preset` is now cleared at its `ACQUIRE` entry, so every later ratio write goes to the search.
- **Lock declared without the count.** The lock window judged the sign balance and the code span alone, so balanced signs at a wrong frequency raised `lock` for a window. The window that declares lock must also count 63 to 65 divided edges. A first version restarted the search on the first such window, and the logic bench's preset start at ratio 13 then missed its lock time, because one window with the count off follows a preset start while the bias and the phase settle. Only a second such window in a row restarts the search.
- **Divided-clock count that wrapped.** A 7-bit count of divided edges wrapped above 127 when a fast band was counted in the search. The counter is 8 bits.
- **Search that kept the written band.** Around the model, the first logic bench on the earlier logic kept band 0 at every ratio, never locked at ratios 13, 18, 22 and 23, and raised `lock` outside the lock criteria at the others. The band search with its fifth count picks the band, and every ratio locks at tt, ss and ff.
- **Blocks file named after a later commit.** The first typical-corner parameter file named the commit made during its run. The model bench now takes the commit when it starts.

## Detector and pump matching and linearity points

- **Linearity points that read the sweep's history.** With points added at 40, 60, 150, 250 and 350 ps of each sign, the worst point of the pfdcp sweep at tt is +40 ps at 0.886 of K (gain error 11.4%, pfdcp run of branch h14_match). Each point run alone behind the unmeasured lead cycle reads within 2.2% of the same K: 0.999 at +40 ps, 1.022 at +100 ps, 0.990 at -40 ps and 1.012 at -100 ps, against 0.886, 0.940, 0.921 and 0.917 in the sweep. The far run steps from -1500 to +1500 ps in one record, so each positive point follows the down pulses of the points before it, and the pump's 20 ns sense filter still holds the lowered vctl. The 0.929 at +100 ps of the earlier sweep is most likely the same effect. The far run now takes its points in pairs of equal size, the negative one first and the sizes rising, with a cycle at zero phase error put in where the divided clock would rise before its fall. Each point then follows pulses whose charge sums to zero and none larger than its own. In the pfdcp bench at tt (branch h14_pfdtime, ring held still), +40 ps reads 1.002 of K, every far point lies within 0.994 to 1.024 of K, and the gain error fell from 11.4% to 4.3%. The worst point is now +25 ps at 0.957, in the near run, which keeps its rising order.
- **Seeded detector copies without an operating point.** A deck of six seeded detector and pump copies found no operating point with the detector's rest state given only as `.nodeset` guesses, since gmin and source stepping failed with both solvers. The matching deck now holds each detector's six state nodes at rest with `.ic` while the operating point is solved.

## Model jitter at the worst DAC seed

- **Jitter rows met only without mismatch.** The model bench took its limit cycle from the drawn DAC's step near the lock code (1.06 LSB at tt). Composed over the `dac` bench's 30 seeds, the largest step within codes 64 to 959 is 29.0 LSB at tt (seed 17, into code 896). Placed at each ratio's lock code, it drives a limit cycle of 78 ps peak to peak near 17.4 MHz at 4.0625 GHz. The model bench runs at tt, ss and ff (commits 7eb8985, a17cdfb and 14a613a, the same bench code) gave the results below against 5 ps.

  | Corner | Largest step | At 4.0625 GHz (random, limit cycle) | At 7.5 GHz (random, limit cycle) |
  |---|---|---|---|
  | tt | 29.0 LSB | 28.9 ps (6.9, 28.1) | 21.9 ps (5.8, 21.1) |
  | ss | 38.4 LSB | 40.5 ps (6.9, 39.9) | 40.3 ps (7.0, 39.6) |
  | ff | 21.3 LSB | 20.1 ps (6.5, 19.0) | 14.4 ps (5.2, 13.5) |

  Not fixed, because the step itself is the open fault of the `dac_step` row.
- **Sign gain from the edges alone.** A limit cycle this large never brings an edge within the flop's noise of its threshold, so the density of the edges alone gave no sign gain and a linearised loop with its integrator pole on the unit circle. The flop's input is taken to move along a straight line between edges, which gives the gain that a slow error sees through the limit cycle's duty.

## Loss of lock, reference watchdog and outputs

- **Lock held while the integral path could not follow.** In LOCKED, lock was judged on the divided-clock count and the code rails alone. A ring drift of 15% over 50 µs kept `lock` high to 46.7 µs with every sign one way and the phase error at +1532 ps, and `lol` came only when the code reached 1023. Lock is now also left after 4 << STEP one-sided windows in a row and when a window leaves the 64 to 959 rail margin, and the logic bench's `drift_15` raises `lol` at 3.5 µs with the error at +54 ps.
- **Lock held through a stopped reference.** All the logic ran on the reference, so `lock` stayed high through a stop, and the 8-bit count read stops of 256, 512, 768 and 1024 cycles as whole windows and raised no `lol`. A watchdog in the divided-clock domain now clears `lock` and sets `lol` within 12 divided cycles, and a window that a stop spans reads as a count error.
- **Preset acquisition at a new ratio.** A ratio write during a preset BIAS was taken without `write_error`, and ACQUIRE then ran in the preset band with no end. The write now clears `preset`, and ACQUIRE has a limit of 1023 cycles, first to SEARCH and then to FAIL.
- **Outputs decoded from the state.** `lock`, `cp_en`, `bias_en` and `bias_fast` were decoded from the 3-bit state, so a multi-bit change could glitch them. They are registered from the next state, and the flop check fails on an output port driven by logic.
- **`lol` unknown after reset.** The first watchdog version loaded `lol` with the value of the `lock_lost` flop. In Icarus that flop's own reset lands after the load, so the reset bench found `lol` unknown in one checked cycle. The load value is taken from `rst_n` directly, through a named signal, which also keeps Verilator's lint free of its warning about `rst_n` used both as a reset and as data.

## Model inputs per code and the edges' timing noise

- **Pole and pump ratio read at one code.** The `vctl` pole and I_cp/I_ctl were measured at band 8 and code 460 and reused at codes 64 and 959. In the model bench run of d0b2e9a at tt the conductance of `vctl` was 290.9 µS at code 64, 351.4 µS at 460 and 409.9 µS at 959, so the pole that the model uses runs from 83.1 to 117.1 MHz around the 100.4 MHz measured at 460, and the pump ratio at trim 8 from 0.966 to 0.917 around 0.944. The bench now reads both at every code that the rows use.
- **Detector knee fitted over too short a span.** Fitted to the points within 100 ps, the knee fell on the span's end at tt, because the charge keeps its small-error slope out to about 100 ps. The fit now takes the whole sweep and gives 92.8 ps, where the model took a constant 25 ps before.
- **Pump batch that read a vector of an earlier plot.** The first batched pump deck kept each idle current in a vector, which the next operating point's new plot could not see, so no pump current was read. The idle current now passes through a string variable, as in the presets' pump deck.
- **Edge sensitivity of nets off the path.** Taking every net of the detector that crosses mid-rail within its window, 1/(C dv/dt) gave the arm and fire nets up to 250 ps/fC over transitions of 36 to 74 ps, and the detector's white timing noise came to 2.55 ps an edge. A kick run at tt (0.02 fC into one net a period) moved the pump's pulses by under 1 ps/fC for the arm and dump-gate nets and by 9 ps/fC for the fire nets, and gave 0.45 ps an edge over all 42 crossings. Only the path's nets count now, which gives 0.70 ps an edge. On those nets 1/(C dv/dt) was 0.9 to 2.5 times the kicked sensitivity, about 1.5 times on most, so the figure errs high, and the fire nets' share is left out.
- **Kicks too slow for the bench.** One kick a period cost 7 CPU minutes for the detector at a 3.2 ns period and would have cost more for the divider, whose transient takes about 4 CPU s a ns. The sensitivities now come from each net's capacitance and slope. With the operating points started in gmin stepping, the three blocks and the code points took 1.5 CPU minutes of the 22.8 that the whole bench took in the run of a40927b at tt on a shared machine, where the parts that were there before took 21.3 against the bench's 15-minute budget. Not fixed.

## Bench run time

- **Window current moved by the operating point's path.** Sent straight to gmin stepping, the start-up windows found the same operating point as before to within a millionth, yet at tt the window at code 460 read a mean control current 0.27% higher and `alpha` moved from 0.306 to 0.312. The window's current is a mean over the solver's time points rather than over time, so a different step grid moves it. The windows keep the direct solution, and only the noise deck, which runs no transient, goes straight to gmin stepping.

## Loop bench run time

- **Divider delay averaged across a ring period.** At tt the divided clock rises about 197.5 ps after a rising ring edge, within 3 ps of the next one, so the delay modulo a ring period came out near 197 ps for one pulse and near 0 ps for another. The plain mean of the locating run's two pulses gave 98.9 ps in the loop bench's tt run of commit f6d7fc2, where the run of the commit before it had given 197.2 ps. The delay is now averaged as a phase of the ring's period.
- **Settling run stopped at a 20 ps cap.** ngspice's least time step is 1e-11 of the step cap, and with a 20 ps cap the settling run stopped at 0.18 ns, at the logic's boot, with a step of 2.5e-23 s. The settling run steps at up to 15 ps.

## Merging this issue's branches

- **Model bench start-up run without its probe.** Once the startup bench reused its probe's window at code 460, the model bench's start-up run, which has no probe, stopped at tt on the missing window file (model bench run of commit 895eb8f). The model bench now asks the start-up run for every window itself.

- **Detector and pump sweep at larger steps.** With the ring held still, the sweep's step cap was raised from 2 ps to 5, 10, 20 and 100 ps in a five-cycle run at tt. At 5 ps the charges moved by up to 0.04 fC (the -5 ps point by half its charge), and at 10 ps and more the run stopped on a too-small step at a clock edge (node `ref`). The cap stays at 2 ps, and the time was cut by holding the ring still instead.
- **Detector knee fitted over the whole sweep.** With the sweep's far points paired, the knee's least-squares fit over plus and minus 1.5 ns ran to 0 ps at tt and stopped the model bench (model bench run of commit 09c11d3), because the large points' 2% ripple, about 30 ps at 1.5 ns, outweighs the knee's offset of about 1 ps. The fit now spans plus and minus 60 ps, where it gave 5.1 ps on the same sweep.
- **Detector sweep without an operating point at ss after the vbn leg went.** With the bias's `vbn` leg removed, the pfdcp deck's operating point at ss went to nan through gmin and source stepping, so the pfdcp bench and the model bench failed at ss (CI run of commit 8bf461c). The same deck with the old bias solved at once, with `vbp` at 0.40 V. A `.nodeset` of `vbp` at 0.6 of the supply now starts the solve there.
- **Loop transistor run at ff without an operating point.** In the CI run of commit 8bf461c the loop's locating and transistor runs at ff stopped at their first timepoint three times each, with trapezoidal steps and with gear steps alike. The bench's fourth, built-in retry (n1 held high) solved both, and the loop locked (static phase error 5.14 ps, spur -63.9 dBc). The cause was not found. It came after the bias lost its `vbn` leg, as the detector sweep's failure at ss did, but that link was not tested.
- **Detector sweep with a bare current source for the DAC.** With the DAC and bias replaced by a DC source of their 24.28 uA at tt, every charge above 25 ps in the sweep fell by 0.15 to 0.45% against the DAC and bias, K by 0.31% and the gain error from 4.29% to 4.12% (runs of the branch h15_pfd decks at tt). The DAC's drains and dump gates put 61 fF on `vctl`, so without them each pulse moved `vctl` further and the pump's output gave up more current. A conductance and capacitance read at 1 MHz with the current now stand in beside the source, and the charges then stay within 0.07% of the DAC and bias.
- **Matching run's operating point by source stepping.** The operating point of the 31 detector and pump copies takes about 150 s of the matching run's 260 s at tt, in gmin stepping that meets singular matrices at the one-fin devices' internal nodes. With gmin stepping turned off, source stepping ran for over 160 s without an answer and was stopped. An operating point by transient alone (`optran 0 0 0 1n 1u 0`, and to 100 ns) stopped on a too-small step within 12 s at the same singular nodes. Holding each copy's clock and detector outputs at their rest levels as well left the solve in gmin stepping for over 200 s. Gmin stepping from the held detector states stays.
- **Loop transistor runs at ff held up by the TSPC keepers.** The locating and transistor decks of the CI run of commit 8bf461c were run again for 0.3 ns each. At ff they found no operating point with n1 held low at shunts of 1e9, 1e10 and 1e11, with the sparse solver, or with the ring's other nodes guessed at the levels that n1 low gives. With n1 held high they solved at ff and failed at tt or ss. The free nodes were the precharged nodes `ta` and `tm` of the two TSPC cells, which their weak keepers latch. Held high while the operating point is solved, as the oscillator deck already holds the first cell's, both decks solved on their first setting at tt, ss and ff, and at tt and ss the divided clock and `n3` started within 20 uV of the decks without the hold. In the loop bench runs of commit 8764131 both decks solved on their first setting at tt, ss and ff, and at ff the locating run took 1.8 minutes and the transistor run 15.6, against 4.7 and 26.4 in the CI run.
- **Divider bench's ring slowed by node shunts in the DAC.** The ring runs give every node a shunt so that the divider's latches have an operating point, and the whole DAC's 90 internal nodes of its unary cells leaked 0.15 uA through 1 GOhm shunts and 1.5 uA through 100 MOhm (operating points at ff). The fastest ring at ff, which starts with 100 MOhm, therefore ran 0.46% slow in the CI run of commit 8bf461c. The ring runs now fold the identical unary cells into one cell with m set to the cell count, which drops those shunts and 180 devices, and the ring ran 0.08%, 0.12% and 0.46% faster at tt, ss and ff (div bench runs of commit 3782347).

## Oscillator and start-up bench run time

- **Segment lines on sources.** With ideal sources in place of the inverters on every control line of the oscillator bench, band 0 at code 1023 ran 370 ppm faster at tt (10.0331 against 10.0294 GHz, vco bench run of commit 1a08f2a), and the band figures moved less the more segments were on. The off capacitor switches' gates see a ground through the inverter's channel, not an ideal one. The segment lines keep their inverters, and only the DAC and enable lines are held by sources, which moved that band by 15 ppm in a single run of that case. In the pole run at tt those sources still moved the fitted vctl capacitance from 547.14 to 547.53 fF (vctl_pole_mhz 99.7 to 99.6), with or without inverters on the two lines that step, so the pole run keeps the inverters on all 36 DAC lines, which gave 547.14 fF again.
- **Band runs that end before the ring settles.** In every band run of the oscillator bench the period still lengthens over the periods that are measured. In band 0 at code 0 at tt the last five periods run from 124.38 to 124.84 ps while vctl falls by about 0.03 mV a period (CI run of commit 8bf461c), because vctl starts from the operating point with the ring at its balance point and then settles with the control node's time constant. A shorter run, or one run that steps through the bands at one code, therefore moves the band figures by up to about 0.5%, so neither was taken. Not fixed.
- **Larger steps in the slow bands.** A 5 ps step limit in place of 3 ps cut band 15 at code 0 at tt from 1370 to 831 time points, but moved its frequency by 225 ppm (2.29962 against 2.30014 GHz). Not taken.
- **Start-up windows at the default charge tolerance.** Without the start-up deck's charge tolerance of 1e-18, the window at code 460 in band 8 at tt took 15 s against 27 s, but its frequency moved by 240 ppm. At a tolerance of 1e-16 its mean current moved by 830 ppm, which is more than `window_gap_pct` itself. The windows keep the tolerance.
- **Start-up run at 200 ps steps.** A 200 ps step limit in the start-up run moved `settle_ns` by 0.004 ns at tt and 0.009 ns at ff, but by 0.16 ns at ss (68.386 against 68.227 ns, startup bench run of the code of commit c8c8e89 against the CI run of commit 8bf461c), where the ring's frequency nears the 1% band slowly. The run keeps its 100 ps limit.
- **Folded DAC stronger in the oscillator runs.** With the DAC's unary cells folded into an on cell and an off cell, the presets' oscillator runs carried 0.25% more DAC current at tt (code 410: 22.798 uA against 22.741 uA), ran 0.08% faster and moved the preset code from 568 to 563 at tt and from 619 to 615 at ff (loop bench runs of commit 466d5ed against those of commit f2b06a2). A run at a relative tolerance of 1e-4 gave the same currents, and the folded DAC alone matched the whole DAC to 1e-6 at DC, in an ac sweep to 10 GHz and under a 5 GHz swing on `vctl` and on `vbp`. The cause is the deck's shunt on every node (`rshunt`), which the fold removes from the folded cells' nodes and from their devices' internal nodes: with shunts of 1e9 the whole DAC gave 22.662 uA and the folded DAC 22.722 uA at code 410, and with 1e10 shunts 22.731 and 22.737 uA. Shunts added on the folded cells' own nodes closed only a fifth of the gap, since most of it is on the devices' internal nodes. The oscillator runs keep the whole DAC.
- **Folded DAC in the settling and transistor runs moved the loop's figures.** With the presets' oscillator runs on the whole DAC, the settling run's unary cells folded into an on group, an off group and three single cells about the preset code's nearest boundary, and the locating and transistor runs' cells folded into an on and an off group, the loop bench at ss kept its presets, divider timing and settled code (392) and took 24.7 CPU minutes against 33.6 (settling run 6.3 against 11.9, transistor run 10.3 against 13.9). Its code record lagged the whole-DAC run's by 1 LSB for 12 cycles after each integral step from cycle 73, and the figures moved: static phase error 10.60 ps against 10.75, spur -59.53 dBc against -59.29, limit tone -38.08 dBc against -37.25, model error 6.84% against 4.77% (loop bench run of commit 6eed05b at ss against that of commit f2b06a2). The limit tone and the model error moved beyond the runs' noise. At ff (commit 8f4a13e, whose loop bench code is that of 6eed05b) the static phase error went to 5.01 ps against 5.25, the spur to -65.85 dBc against -63.95 and the limit tone to -43.27 dBc against -41.53, and at tt the figures stayed within the noise (7.73 ps, -58.66 dBc, model error 4.43%). In those runs the presets, the locating run and the flop, which were not folded, also ran 20 to 35% faster than in the runs of commit f2b06a2, so part of the settling and transistor runs' saving was the machine's load. The one difference found between the folded and the whole DAC is the shunt of 1e10 on every node, which leaves the folded DAC's current 0.026% above the whole DAC's at code 410. Whether that alone moves the model error by 2% was not tested, and these runs keep the whole DAC.
- **Ring noise at ss after the kick runs' larger step cap.** With the kick runs at their own carrier's step cap (5 ps) and the settled start, the model bench at ss stopped in the ring's noise deck with a too-small time step (`ring_7g5`, model bench run of commit 12f8062), while tt passed. The ring noise deck takes its bias points from the kick run, and the larger cap moved them. The kick runs went back to the model's 2 ps cap, as in the CI run of commit a3c82ea, which passed at ss.
- **CI's CPU minutes printed as zero.** The CI run of commit 19d74c9 ended with `ci cpu minutes: 0.0`, because `.ci/run` piped `times` into the script, and bash runs a builtin in a pipeline in a subshell that has no children. `times` now writes to a file in the CI shell, and the script refuses a zero.

## Range when hot and RESET after a run

- **Range short of 7.5 GHz when slow and hot.** At slow transistors, 0.665 V and 125 °C, with the slow corner's passives and 0.15 fF on each local net, band 0 at code 959 (the top of the lock margin) ran below the 7.5 GHz that ratio 24 needs. The oscillator was run with its bias, filter, DAC, divider and buffer as in `pll_core`, outside the project's oscillator bench. The oscillator bench runs only at the three sign-off corners, where the slow corner is cold, so it did not show this. Which part sets the top of the range there (the ring's drive, the DAC's top current or the bias) was not analysed. No fix yet, and the `crossing-runs` row on the pending list keeps it open.
- **RESET leaves a bias that has run running.** Taking `bias_en` low with `bias_fast` high leaves the threshold-referenced core running once it has started, because its one-fin power-down devices lose to the core's own mirrors and follower. The DAC then keeps driving `vctl`, and the ring runs on through RESET. Re-enabling brings the bias back to its operating point within the 32-cycle BIAS wait. No requirement sets a power-down figure, so the circuit is unchanged. "weft_ctrl registers and control logic", under Sequencer and under Synthesis and lint, says what RESET does, and that the release of `rst_n` can meet a divided-clock edge.
