# weft_ctrl registers and control logic

`weft_ctrl` is the control logic of the weft PLL. It runs on the reference clock (`clk`, 312.5 MHz) and is reset asynchronously by `rst_n` (active low). It turns the early/late sign from the retiming flop into the DAC code through an integral accumulator, searches the band, drives the pump enable and trim, hands the ratio to the divider and watches the lock. Software reaches it through a small register port. The RTL is in `rtl/` and is read by Yosys (`read_slang`), Verilator and Icarus.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | in | 1 | Reference clock |
| `rst_n` | in | 1 | Asynchronous reset, active low |
| `early` | in | 1 | Retiming flop output. High means the divided clock is early (oscillator fast), so the code goes down. |
| `fbclk` | in | 1 | Divided clock, counted by the search and the lock detector, and the clock of the ratio handover and the reference watchdog |
| `addr` | in | 5 | Register address |
| `wdata` | in | 8 | Register write data |
| `we` | in | 1 | Write enable, sampled at the rising edge of `clk` |
| `rdata` | out | 8 | Read data for `addr` (combinational) |
| `bitb` | out | 5 | DAC binary lines, active low. `bitb[b]` is low when code bit b is set. |
| `unitb` | out | 31 | DAC unary lines `unitb[31:1]`, active low. `unitb[i]` is low when `code[9:5]` is at least i. |
| `seg` | out | 15 | Capacitor segments. Band b switches in `seg[b-1:0]`, so band 0 has none and is the fastest. |
| `trim` | out | 4 | Pump trim, always `trim[band]` of the band in use |
| `cp_en` | out | 1 | Pump enable, high in ACQUIRE and LOCKED |
| `bias_en` | out | 1 | Bias enable, high outside RESET. Taking it low stops the bias only if it has not yet run. |
| `bias_fast` | out | 1 | Shorts the bias line filter in RESET and BIAS |
| `ratio` | out | 5 | Divider ratio, binary 13 to 24. It changes only at a rising edge of `fbclk`, except in RESET. |
| `lock` | out | 1 | Asserted in LOCKED, and cleared at once by the reference watchdog |
| `lol` | out | 1 | Loss of lock, sticky, also set by the reference watchdog |
| `cal_fail` | out | 1 | Calibration failure, sticky |
| `state` | out | 3 | Sequencer state (encoding below) |

A bench gets the code back from the DAC lines as 32 times the number of low unary lines plus the binary value of `~bitb` (see `weft_pkg::dac_lines`).

Every output but `rdata` and `ratio` is driven directly by a flop. The sequencer computes its next state and next band in combinational logic, and `seg`, `trim`, `cp_en`, `bias_en`, `bias_fast` and `lock` are registered from them, so they change on the same edge as `state` and cannot glitch on a multi-bit state change (TRIM 011 to ACQUIRE 100 passing through LOCKED 101, for example). `trim` follows a write to the trim table one cycle after the write. `rdata` is the combinational read port. `ratio` selects between the held value and the divider's flop, and the select changes only while both hold the same value.

## Sequencer

When `enable` is cleared the sequencer is held in RESET, and you can write every register. Setting `enable` starts the sequence below. Clearing it again returns to RESET at the next edge and clears `lol`, `cal_fail` and `write_error`.

| Code | State | Action | Leaves when |
|---|---|---|---|
| 0 | RESET | Accumulator holds the CODE register, pump off and `bias_en` low (a bias that has already run keeps running, and so does the ring), `ratio` follows RATIO | `enable` set |
| 1 | BIAS | Bias on with its line filter shorted, waits 32 reference cycles | count done. With `preset` set it goes to ACQUIRE at the fine step and loads the band from BAND and the code from CODE. Otherwise it goes to SEARCH. |
| 2 | SEARCH | Pump off, code 460, five counts of the divided clock (see Band search) | band chosen, to TRIM, or no band in range, to FAIL |
| 3 | TRIM | Code 460, pump off for one cycle while the trim of the new band settles | next cycle |
| 4 | ACQUIRE | Pump on, accumulator live | lock window passes, a rail (see Rails and the band retry), or the time limit (see Acquisition limit) |
| 5 | LOCKED | Tracks with the fine step, `lock` asserted | loss of lock |
| 6 | FAIL | Pump off, `cal_fail` asserted, codes held | `enable` cleared |

With both `preset` and `relock` set, BIAS lasts one cycle instead of 32. This is the fast relock from stored codes, and the co-simulation wrapper uses it so that the transistor loop starts in ACQUIRE. `preset` is cleared at its ACQUIRE entry, so it acts once per write. A valid RATIO write during BIAS also clears `preset`, because the stored band and code belong to the old ratio, and BIAS then goes on to SEARCH.

A valid RATIO write in SEARCH, TRIM, ACQUIRE or LOCKED restarts the band search. In RESET and BIAS the new ratio is only handed to the divider. In FAIL the divider also takes it, and FAIL holds.

## Band search

The search runs with the pump off and the DAC at its log-centre code 460. Each count compares the divided edges over one 64-cycle window of the lock detector's timer with 64. A count above 64 means the ring is fast for this band, so a slower band (a higher number) is needed.

1. Four binary steps set the band bits from bit 3 down. Band 8 is counted first. A count above 64 keeps the bit under test, and any other count clears it.
2. The fourth trial is always one band of the bracketing pair (the highest band counting above 64 and the band above it). A fifth count is taken on the other band of the pair.
3. The band whose count is nearer 64 is kept. On a tie the slower band is kept. If band 15 still counts above 64, there is no other band and band 15 is judged on its own count.
4. The kept band's count must lie within 64 ± 6 (58 to 70). Otherwise `cal_fail` is raised and the sequencer enters FAIL.

The ± 6 range follows from the band step of about 10%, which is about 6 counts. The nearer band of a pair therefore counts within about 3 of 64, and the DAC moves the ring by only about 10% inside the rail margin.

Before each count the logic leaves a gap of 8 reference cycles after the band move. The ring settles in well under 10 ns after a band switch, and the Gray synchroniser still holds two cycles of the old band's edges. The count's start value is taken at the end of the gap, so those edges are left out. After a ratio write the gap also waits until the divider has taken the new ratio, up to 31 cycles. A whole search takes about 32 + 5 × 72 cycles from `enable`, or 1.26 µs.

If `band_override` is set, SEARCH takes the band from BAND and goes straight to TRIM.

## Accumulator

The accumulator holds 10 integer bits and 5 fractional bits, and the DAC takes the integer part. One guard bit below the fraction is reached only by the 1/64 LSB setting. A load sets the integer part and puts the fraction at one half, so that the first fine steps move the code symmetrically. The value saturates at 0 and at 1023 plus all fraction bits.

The sign passes through one resolving flop before it reaches the accumulator. A sign that the retiming flop takes at reference edge n therefore moves the code at edge n+2.

In ACQUIRE the step depends on how often the resolved sign has reversed since entry:

| Reversals | Step per sign |
|---|---|
| 0 to 3 | 8 LSB |
| 4 to 7 | 1 LSB |
| 8 or more | fine step (STEP register) |

## Rails and the band retry

ACQUIRE treats two events as a rail:

- the accumulator saturates at 0 or 1023,
- a lock window at the fine step settles (its balance and span pass) with the code inside the 64-LSB rail margin, below 64 or above 959.

On the first rail in an acquisition the band moves one step toward the rail (a low code moves to the next slower band, a high code to the next faster one), the accumulator restarts at code 460 and the sequencer passes through TRIM again. A second rail in the same acquisition, a rail with no band left, or a rail under `band_override` enters FAIL. Each entry to SEARCH and each preset entry starts a new acquisition with its own retry.

## Acquisition limit

ACQUIRE may last at most 1023 reference cycles (3.27 µs) at a time. When that time runs out without a lock or a rail, the first expiry restarts the band search, and a second expiry in the same acquisition enters FAIL with `cal_fail`. A lock, a ratio write and a preset entry start a new acquisition with no expiry counted. The timer restarts at each entry to ACQUIRE, so a band retry through TRIM gets its own 1023 cycles, and it stops under `dac_override`, where you hold the integral path open on purpose. No preset and no plant can therefore hold the sequencer in ACQUIRE.

The limit leaves room for the slowest acquisition measured. In the model bench run at ss on commit 3d19707, which runs the RTL around the model with that run's block measurements, the cold start at ratio 19 locks in 2.413 µs, of which ACQUIRE takes 360 cycles (1.15 µs), and the limit is 2.8 times that. The model bench prints the longest ACQUIRE of its cold starts against the limit at every corner. The ff corner was not run for this change.

## Lock and loss of lock

The lock window counts 64 reference cycles at the fine step. It restarts whenever the fine step is not in use, so a whole window at the fine step must pass before lock is declared. The window passes when all of these hold:

- the early and late counts differ by at most BALANCE (16 at reset),
- the DAC code spans at most SPAN LSB (16 at reset),
- the code stays between 64 and 959, at least 64 LSB from either rail.

Lock is declared only when the same window also counts 63 to 65 divided edges. A window that passes with the count outside that range is a false lock, as at a harmonic, where the signs balance while the frequency is wrong. The first such window is ignored, because one can follow a preset start while the bias and the phase settle, and a second in a row restarts the band search.

In LOCKED the window keeps running, and the divided clock is counted over each window through a Gray-coded counter and a two-flop synchroniser. Lock is lost when any of these occurs:

- a window counts fewer than 63 or more than 65 divided edges,
- a window's code leaves the rail margin (below 64 or above 959), the same margin that ACQUIRE uses,
- the code reaches 0 or 1023,
- the signs stay one-sided for 4 << STEP windows in a row (16 at the reset value),
- the reference watchdog finds the reference stopped (see Reference watchdog).

The one-edge slack in the count is needed because in lock the divided edge sits on the reference edge, so either count is a correct sample.

A window is one-sided when all 64 of its signs point the same way. The integral path is then at its slew limit and cannot follow the ring, and the phase error grows until the proportional path can no longer hold it. The count of windows scales with the fine step, so that at any STEP setting lock is left once the code has slewed about 32 LSB in one direction without a single reversal. A shorter run is normal. A 0.5% step needs about 25 LSB at the typical lock code and keeps lock, and so does the 4% temperature ramp of the logic bench, whose signs still reverse at about 0.6 of the slew limit.

The margin applies in LOCKED because a lock point that drifts inside it leaves too little code for the next drift, and the band search can move it to a band with room. A window at code 64 to 959 never trips it, and ACQUIRE declares lock only inside the same margin.

On loss of lock `lol` is set and the sequencer re-enters SEARCH. `lol` stays set until you write 1 to its STATUS bit or clear `enable`. A ratio write neither sets nor clears it.

## Reference watchdog

All of the logic runs on the reference, so a watchdog in the divided-clock domain watches the reference itself. A 3-bit Gray count of reference edges passes a two-flop synchroniser into the divided-clock domain. When 8 divided edges in a row see no step of that count, the watchdog flop `reference_lost` rises. It clears `lock` at once through its asynchronous clear, and if `lock` was high it also sets `lol` through the asynchronous load of the `lol` flop, without a reference edge. This happens at the 11th or 12th rising divided edge after the last reference edge, so `lock` is low and `lol` is set within 12 divided-clock cycles of a stopped reference.

`reference_lost` also passes a two-flop synchroniser back into the reference domain, where it leaves LOCKED and marks the lock window that the stop spans. Such a window reads as a count error whatever the stop's length, because the divided clock ran on through it and the 8-bit count would otherwise read a stop of 256, 512, 768 or 1024 cycles as a whole window. The watchdog clears `reference_lost` only after it has seen the reference step 4 times, which is later than the reference domain leaves LOCKED, so `lock` does not rise again after the reference returns. A stop of fewer than 8 divided edges leaves the watchdog quiet. The window that spans it counts the edges of the stop as well, so a stop of 2 to 7 edges ends lock as a count error, and a single missed reference edge falls within the one-edge slack.

The divided clock runs at about the reference rate in lock. In BIAS the ring may start so slowly that 8 reference steps fall between two divided edges and the watchdog reads a stop, but there `lock` is low and the flag clears within 4 reference steps once the ring runs.

## Ratio handover

RATIO holds the ratio that was last written. The divider takes it at a rising edge of `fbclk` through a toggle handshake:

1. When no transfer is open and RATIO differs from the held value, the reference side copies RATIO into a held register and toggles its request.
2. The request passes two `fbclk` flops. At the next `fbclk` edge the divider side takes the held value, which has been stable since the toggle, and sets its acknowledge to match.
3. The acknowledge passes two `clk` flops back, which closes the transfer. A later write waits in RATIO until then.

In RESET the held value follows RATIO and `ratio` shows it, because the divided clock may not run without bias. On leaving RESET the held value is handed over once, and `ratio` shows the held value until the divider has taken it, so the output does not change when the divider's own register takes over. Every flop of the handover is reset by `rst_n`.

## Register map

Writes take effect at the rising edge of `clk` when `we` is high. Reads return the live value for `addr`. Unused bits read as 0, and unused addresses read as 0.

A write out of range changes nothing and sets the sticky `write_error` in STATUS. Out of range means a RATIO outside 13 to 24, a BAND above 15, a CODE_HI above 3, a STEP above 3, a TRIM above 15, a CONTROL write with any of bits 7:5 set, or any write to an unused address. While the sequencer is in SEARCH, a write to BAND, CODE_LO or CODE_HI is refused in the same way, because the search owns the band and the DAC code. Writes to the read-only bits of STATUS are ignored and are not errors, so you can write a read STATUS value back to clear its sticky bits.

| Address | Name | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 `enable` | RW | 0 | Releases the sequencer from RESET |
| | | 1 `preset` | RW | 0 | Start in ACQUIRE from the BAND, CODE and TRIM registers. Cleared at that entry. |
| | | 2 `relock` | RW | 0 | With `preset`, skip the 32-cycle BIAS wait |
| | | 3 `band_override` | RW | 0 | Band follows the BAND register, and the search and band retry are skipped |
| | | 4 `dac_override` | RW | 0 | Accumulator held at the CODE register (integral path open) |
| 0x01 | RATIO | 4:0 | RW | 16 | Divider ratio, 13 to 24. Reads the last value written, which the divider takes at a later `fbclk` edge. |
| 0x02 | STATUS | 0 `lock` | R | 0 | Lock |
| | | 1 `lol` | R, W1C | 0 | Loss of lock, cleared by writing 1 or by clearing `enable` |
| | | 2 `cal_fail` | R | 0 | Calibration failure, cleared by clearing `enable` |
| | | 3 `write_error` | R, W1C | 0 | A write was refused, cleared by writing 1 or by clearing `enable` |
| | | 6:4 `state` | R | 0 | Sequencer state |
| 0x03 | BAND | 3:0 | W, R live | 0 | Writes the preset or override band. Reads the band in use. |
| 0x04 | CODE_LO | 7:0 | W, R live | 0xCC | Writes bits 7:0 of the preset or override code, which wait for CODE_HI. Reads the code in use. |
| 0x05 | CODE_HI | 1:0 | W, R live | 0x1 | Writes bits 9:8 and commits the whole code with the waiting low byte. The reset code is 460. |
| 0x06 | STEP | 1:0 | RW | 2 | Fine step: 0 is 1/8, 1 is 1/16, 2 is 1/32, 3 is 1/64 LSB |
| 0x07 | BALANCE | 7:0 | RW | 16 | Largest early/late difference over a lock window |
| 0x08 | SPAN | 7:0 | RW | 16 | Largest code span over a lock window, in LSB |
| 0x10 to 0x1F | TRIM0 to TRIM15 | 3:0 | RW | 7 or 8 | Pump trim for bands 0 to 15 (7 in bands 7 to 10, 8 elsewhere) |

Write CODE_LO before CODE_HI. The code in force, under `dac_override` or at a preset entry, changes only on the CODE_HI write, so it never passes through a half-written value. Because CODE_LO and CODE_HI are read separately, read them while the code is held (RESET, FAIL or `dac_override`) if you need a consistent pair.

## Co-simulation in ngspice

The simulation wrapper `rtl/sim/weft_cosim.sv` makes `weft_ctrl` a `d_cosim` model for the transistor loop. It has exactly one input vector and one output vector, because vlnggen orders ports by its own rule. It is not part of the product RTL, which has no preset pins. With the watchdog, the acquisition limit and the flop-driven outputs in place, the loop bench at tt on commit 3d19707 started in ACQUIRE and locked through it, with a static phase error of 7.85 ps. The loop was not run at ss or ff for this change.

### Vectors

The `d_cosim` instance lists each vector from its most significant bit. The input vector is `sense`, and the outputs leave on two vectors, `drive` and `steer`, because the shim reads at most 64 bits a port. The instance lists the input first, then `drive`, then `steer`.

| `sense` bit | Signal |
|---|---|
| 2 | `fbclk` |
| 1 | `early` |
| 0 | `ref` |

| `drive` bits | Signal |
|---|---|
| 30:28 | `state[2:0]` |
| 27 | `lock` |
| 26:22 | `ratio[4:0]` |
| 21 | `bias_fast` |
| 20 | `bias_en` |
| 19 | `cp_en` |
| 18:15 | `trim[3:0]` |
| 14:0 | `seg[14:0]` |

| `steer` bits | Signal |
|---|---|
| 35:5 | `unitb[31:1]` |
| 4:0 | `bitb[4:0]` |

An instance therefore reads as follows (set the output `delay` explicitly, because its default is 1 ns):

```
Actrl [fbclk early ref]
+ [st2 st1 st0 lock r4 r3 r2 r1 r0 bias_fast bias_en cp_en t3 t2 t1 t0
+  s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+  u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16
+  u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+  b4 b3 b2 b1 b0] ctrl
.model ctrl d_cosim simulation="./weft_cosim.so" delay=10p
```

### Preset file and boot

At time zero the wrapper reads `preset.txt` from the run folder. Each line holds a key and a decimal value, and every key but `hold` must appear exactly once:

| Key | Range | Meaning |
|---|---|---|
| `band` | 0 to 15 | Band |
| `trim` | 0 to 15 | Pump trim for that band |
| `code` | 0 to 1023 | DAC code |
| `ratio` | 13 to 24 | Divider ratio |
| `step` | 3 to 6 | Fine step of 1/2^S LSB (5 means 1/32 LSB) |
| `hold` | 0 or 1 | Optional. 1 also sets `dac_override`, which holds the code and opens the integral path. |

A missing file, an unknown or repeated key, a value out of range or a line that is not a key and a number stops the simulation with a message that starts with `weft_cosim:`.

The wrapper then resets the logic and writes the registers on a boot clock of its own (20 ps period), ending with `enable`, `preset` and `relock`. It clocks on until the sequencer is in ACQUIRE, reads the band and code back, and hands the logic to the reference. The divided clock is still low during the boot, so the ratio handover is still open when the reference takes over, and `ratio` shows the held value until the divider takes it (see Ratio handover). This takes about 0.2 ns, so the first reference rising edge must come later (it is at 1.0 ns in the loop deck). A reference edge during the boot, or a reference that is high when it ends, stops the run.

### Log

The wrapper prints `weft_cosim: state at first reference edge ACQUIRE (4)` at the first reference edge. At every reference edge it appends one line to `ctrl.log` in the run folder, with the state as its code from the sequencer table:

```
cycle 0 code 500 state 4 early 1
```

The code and state are those in force just before the edge, which is what the analog blocks saw during the cycle that the edge ends. `early` is the level that the edge samples.

### Build

```
sim/cosim_build.sh OUTDIR
```

This writes `OUTDIR/weft_cosim.so` with `ngspice vlnggen` and Verilator `--timing`. It takes about 20 s on one core. The build compiles a mended copy of the ngspice Verilator shim, because the installed one garbles output bits above 31 and frees its Verilator context too early. Keep OUTDIR outside the source tree, and run the deck from a folder that holds the library and `preset.txt`. `tests/cases/cosim_smoke.sp` is the smoke deck, and `tests/test_rtl.py` builds and runs it.

## Testbenches

| Bench | Simulator | What it shows |
|---|---|---|
| `rtl/sim/weft_accum_tb.sv` | Icarus | Step sizes in both directions, every fine step setting, saturation at both rails |
| `rtl/sim/weft_ctrl_tb.sv` | Icarus | Preset entry with and without relock, the normal start with a tie in the search, lock, loss of lock when the divided clock stops, and `cal_fail` with no lock for a target beyond the rail |
| `rtl/sim/weft_repairs_tb.sv` | Icarus | The search, the ratio handover, the rail margin, the register rules, the loss of lock, the reference watchdog and the acquisition limit, each as a case (table below) |
| `rtl/sim/weft_dac_decode_tb.sv` | Icarus | The DAC lines of every code |
| `tests/reset/run_reset.sh` | Icarus and Yosys | Every flop starts unknown. After reset it checks every output bit in every cycle, prints `checked_outputs` and `unknown_outputs`, and exits non-zero on any unknown bit. It then runs `tests/reset/check_flops.sh`. |
| `tests/reset/check_flops.sh` | Yosys | Every register has an asynchronous reset, no latch or memory is inferred, and a flop drives every bit of every output port but `rdata` and `ratio` (`tests/reset/check_outputs.py` reads the netlist) |
| `tests/cases/cosim_smoke.sp` | ngspice with Verilator | ACQUIRE with the pump on at the first reference edge, and the code stepping down while `early` is high and up while it is low |

The sequencer bench closes the loop around a plain phase model of its own (the pump removes 30% of the phase error per cycle). The repairs bench closes it around a ring whose divided frequency follows the band (9% a band), the DAC lines (0.0254% an LSB) and the ratio that the logic drives, with a pump that removes 30% of the phase error per cycle and saturates at one cycle. Neither is the project's model. `tests/test_rtl.py` runs each case and names it.

| Case | What it shows |
|---|---|
| `rail_margin` | Lock points at codes 975, 990, 45 and 30 leave ACQUIRE through the band retry and lock inside the margin |
| `rail_margin_fail` | The same with bands of equal frequency ends in FAIL without lock |
| `search` | The search picks bands 5, 11, 0 and 15 with the pump off at code 460, within 32 + 5 × 72 cycles, and locks |
| `search_fail` | A ring beyond the bands at either end raises `cal_fail` from the search, and lock is never asserted |
| `ratio_handover` | RESET follows RATIO without a divided clock, a write in ACQUIRE, SEARCH or TRIM restarts the search and locks at the new ratio, and `ratio` changes only at divided-clock edges |
| `lol_sticky` | `lol` survives a ratio write in LOCKED and clears when you write 1 |
| `retry_each_acquisition` | A second acquisition after a rate change uses its own band retry |
| `code_commit` | A code written as two bytes passes only from 0x0FF to 0x100 |
| `trim_follows` | `trim` follows a table write and a band move |
| `write_refused` | Nine out-of-range writes set `write_error`, keep LOCKED and change nothing |
| `search_writes` | Band and code writes in SEARCH set `write_error`, and the search still keeps its band and locks |
| `false_lock` | Balanced signs with the ring 6% fast and the pump cut off restart the search and never raise `lock`, and the loop locks once the sign follows the divided clock |
| `preset_cleared` | `preset` reads 0 after its entry, and a later ratio write goes to SEARCH |
| `lock_loss` | At the 1/8 LSB step a 0.5% step is tracked through 168 equal signs, a further 4% step leaves lock by one-sided windows after 304 cycles, a lock point moved 20 LSB below code 64 leaves lock at the margin after 192 cycles, and a 10% and a 40% step each leave lock |
| `reference_watchdog` | A reference stopped in lock takes `lock` low and sets `lol` at the 10th divided edge of the stop, they stay so for 200 more edges, `lock` stays low after the return until SEARCH, and the loop relocks |
| `preset_ratio_write` | A ratio write five cycles into a preset BIAS sets no `write_error`, clears `preset`, and BIAS goes on to SEARCH and locks at the new ratio |
| `acquire_limit` | With three early signs in four under `band_override`, the first acquisition ends in SEARCH after 1023 cycles and the second in FAIL with `cal_fail` after 1023 cycles, with no lock |

The reset test's own tests apply deliberate test bugs to a copy of the RTL: `reset_removed.patch` (the DAC line flops lose their reset, so the bench must fail), `flop_without_reset.patch` and `latch.patch` (the flop check must fail), and `tests/faults/lock_combinational.patch` (`lock` decoded from the state again, so the output check must fail and name `lock`).

## Synthesis and lint

`verilator --lint-only -Wall --top-module weft_ctrl` runs without a warning or a waiver, and `yosys -p 'read_slang ... --top weft_ctrl; synth -top weft_ctrl; check -assert'` runs clean. `tests/test_rtl.py` runs both on the product sources, which are `weft_pkg.sv`, `weft_accum.sv`, `weft_fbcount.sv`, `weft_lock.sv`, `weft_regs.sv`, `weft_ratio.sv`, `weft_dac_decode.sv` and `weft_ctrl.sv`, in that order.

The divided-clock flops of the counter, the watchdog and the ratio handover take `rst_n` directly, without a reset synchroniser in their domain. RESET does not stop a bias that has already run, so the ring and the divided clock can still run when `rst_n` is released, and the release can meet a divided-clock edge.

Two flops have an asynchronous control other than `rst_n` alone. `lock` is cleared by `rst_n` or `reference_lost`. `lol` is an asynchronous-load flop that loads 0 while `rst_n` is low and 1 while the watchdog holds `lock_lost`, so that a stopped reference can set it. The flop check allows this one `$aldff` and no other.

## Not yet built

- The logic bench closed around the project's model (cocotb), and the OpenROAD flow.
