Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. Each finding below is a case that fails, worked through the plan by hand or by small iterations of its own equations. The plan carries every fix. The second table holds cases from a later reading of the plan, each checked here by the shortest simulation or test that shows it.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One whole LSB per sign at ratio 16 with g of 0.29 to 0.36 and two to three cycles of latency gives a limit cycle of 12 to 24 ps with the DAC swinging 8 to 12 LSB, so the loop bench reads a locked loop as unlocked and the integral zero lands at 30 to 100 MHz.
     - high
     - Five fractional accumulator bits. In lock each sign moves 1/32 LSB (1/8 to 1/64 by register), acquisition keeps 8 and 1 LSB, and one resolving flop gives a latency of two cycles.
     - ``tests/test_model.py`` (limit cycle near 16 ps with whole steps, under 4 ps with 1/32 LSB); the loop bench prints ``dac_spread_lsb``. The model bench prints ``limit_cycle_ps`` and ``dac_swing_lsb`` (2.98, 3.49 and 2.98 ps with a 1 LSB swing at tt, ss and ff in the CI run of commit 36060e9).
   * - R2
     - At ss, band 1 counts 63 at ratio 20 and is judged slow, so the binary search keeps band 0, the DAC rails at 6.45 GHz and ``cal_fail`` is raised although band 1 would lock.
     - high
     - A fifth count on the other band of the bracketing pair keeps the band whose count is nearer 64. The DAC starts at its log-centre code, one band retry toward the rail precedes ``cal_fail``, and lock needs the code 64 LSB from either rail.
     - The repairs testbench's ``search`` case (bands 5, 11, 0 and 15 picked at code 460) and the sequencer testbench's tie between bands 1 and 0. The logic bench's ``target_0.875`` and ``target_1.13`` cases, and the model bench's cold start at every ratio from 13 to 24 at tt, ss and ff, which locked at each (CI run of commit 36060e9).
   * - R3
     - The sampled loop's bandwidth is -ln(1 - g) f_ref/2 pi, so g = 0.36 gives 22.5 MHz, not 18. With a fixed pump current g also moves 1.5 times across one band's DAC range.
     - high
     - Target g = 0.29. The pump's unit current mirrors the summed control current, so only alpha moves, and the per-band trim corrects it. The model is discrete-time with the ripple pole.
     - ``tests/test_model.py`` (g = 0.36 without the pole gives 22.5 MHz). The per-band bandwidth comes with the model bench.
   * - R4
     - A linear 1-2-4-8 bank has its largest step at the fast end, 23% at ss against a band span of 20 to 22%, so bands 0 and 1 do not overlap. At ff band 15 runs at 4.8 GHz.
     - high
     - Fifteen graded thermometer segments with equal steps in ln f, sized at ff for reach and at ss for overlap.
     - The ``vco`` bench (rows ``vco_fmin``, ``vco_fmax``, ``vco_overlap``) prints every pair at each corner.
   * - R5
     - Without a preset entry the pump first turns on at cycle 289, so a 150-cycle loop run measures an open loop.
     - high
     - A ``preset`` bit loads band, trim and accumulator from the registers and enters ``ACQUIRE`` with the accumulator live.
     - The loop bench prints ``first_state`` and fails unless it is ``ACQUIRE`` or ``LOCKED``. The logic bench's preset case and the reset test with ``preset`` set come with those benches.
   * - R6
     - Driven by the ring at its fastest setting, the chain sees about 7.9 GHz at ss and 15 GHz at ff, not 8.25 GHz.
     - medium
     - The ``div`` bench drives the chain at 8.25 GHz at every corner through the ring's output stage and prints the frequency. A second run drives it from the ring at its fastest setting.
     - Rows ``divider_ratios``, ``divider_ratios_run`` and ``divider_fastest``.
   * - R7
     - 150 transistor cycles at ratio 16 are 0.5 to 1 million time steps of about 400 devices, up to 80 minutes a corner.
     - high
     - Time 16 transistor cycles at tt and scale. Over 25 minutes a corner, the loop bench runs a settling run with a fitted ring and divider and ten transistor cycles from the settled state.
     - The loop bench prints its time per reference cycle and ``form_two_run``. The transistor run's ten cycles were timed in place of sixteen. At tt they took 34 to 40 s a reference cycle on a loaded machine, which scales to about 90 minutes for 150 cycles, so the bench runs the two-run form. Its settling run takes about 8 to 10 s a cycle, and the bench prints both rates. The README names the run behind each figure.
   * - R8
     - A model decaying as 0.70^n against the transistors' 0.64^n differs by at most 8% of the step in any cycle, so a gap-only figure passes a model 25% off in bandwidth.
     - medium
     - ``model_err_pct`` is the larger of the decay-rate mismatch and the largest per-cycle gap as a share of the step, over the first 64 cycles.
     - ``tests/test_phase.py`` (0.70^n against 0.64^n gives at least 20%, identical responses give 0).

Second reading
--------------

Each case below was read from the plan and then run on the shortest bench that shows it. The status column gives where the case stands in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 20 18

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Status
   * - C1
     - The divided clock is high for only one input period of a cell, 133 to 530 ps. At ratio 24 with the ring 6% fast after the search, the divided clock leads by 660 ps, so the reference samples it low, reads late and drives the DAC to the wrong rail.
     - The last active cell holds its output through the divide-by-3 state and an RC hold-off, so the divided clock stays high for 1.2 to 2.0 ns at every ratio. The hold-off is gated off where it would add to the next cell's hold.
     - Rows ``div_fb_high_min`` and ``div_fb_high_max`` of the ``div`` bench. The model's sampling of this waveform comes with the model bench.
     - Fixed in the divider. The model part is not built yet.
   * - C2
     - Without a reset pulse the pump may lose gain at the 5 ps errors of lock, while linearity is judged only from 25 ps. A tenfold loss there cuts the bandwidth to 1.5 MHz with every row still passing.
     - The ``pfdcp`` bench sweeps 0, 1, 2, 4, 5, 6, 8 and 10 ps of each sign and prints the slope within 10 ps as a share of K.
     - Row ``pfdcp_small_slope`` (at least 0.8). The model bench is to take its gain from this slope.
     - Measured: the slope near zero holds K within 10%. The model bench measures the detector's slope near zero at its corner, and the model's loop uses it.
   * - C3
     - Declaring loss of lock after 32 equal signs trips on a 0.1% supply step, which the proportional path holds with an 11 ps error while the 1/32 LSB step needs 128 cycles to correct it.
     - Loss of lock comes from a divided-clock count error over the lock window or from a railed DAC. Lock needs a full window at the fine step.
     - The logic's sequencer testbench (lock held for 300 cycles, loss on a stopped divided clock) and the repairs testbench's ``lock_loss`` case (a 4% step tracked through 399 equal signs, loss at a rail and on a 40% step). The logic bench's ``reference_stop`` (loss of lock and relock) and ``frequency_step`` (a 0.1% step held in lock) cases.
     - Fixed in the logic.
   * - C4
     - With no pump enable, the live pump pulls a band that runs 12% fast to the target with a 1.3 ns error, so the search keeps the wrong band and acquisition never ends.
     - The pump has an enable, which the logic holds low outside ``ACQUIRE`` and ``LOCKED``. A settled window with the code within 64 LSB of a rail counts as railed in ``ACQUIRE`` (L1 below).
     - The ``pfdcp`` bench's runs with the pump off at plus and minus 1 ns (``off_charge_fc``), and the repairs testbench's ``rail_margin`` and ``rail_margin_fail`` cases.
     - Fixed in the pump and the logic (L1 below).
   * - C5
     - A constant-gm bias with a fixed resistor raises its current 1.7 times from -40 to 125 °C, which would rail the DAC of a running link after the band is fixed.
     - A threshold-referenced core, whose current falls with temperature, is summed with the constant-gm core.
     - A drift bench over temperature and supply for each band, against the DAC range less half a band step. It is not built yet.
     - Still open, and listed as ``drift-row``.

Review of the first loop
------------------------

The landed netlists and loop bench were read again after the first loop locked, and each case below was shown by a short scratch run. The status column gives where each case stands after the repair.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Junction areas
     - The kit's cards hold no junction parameters, so every device had zero junction capacitance. At ss, band 0 at code 1023 with the real divider, buffer and load ran at 9.14 GHz without areas and 6.97 GHz with them (with a heavier area rule than the one adopted).
     - high
     - Every transistor gives ``asej adej psej pdej`` from its fin count by the rule in the cells' guide, with a shared diffusion inside a series stack. The ring and bank were resized with them.
     - The ``vco`` bench at tt, ss and ff with junctions (rows ``vco_fmin``, ``vco_fmax``, ``vco_overlap``), and the ``div`` bench's fastest-ring run (row ``divider_fastest``).
   * - Bias noise
     - A ``.noise`` run at tt, code 301, found 1.9e-11 A/√Hz of bias and DAC current noise into ``vctl`` against 2.0e-12 A/√Hz from the ring's diode alone, an amplitude ratio of 9.5 (a power ratio of 90), which gives about 12 to 16 ps rms.
     - high
     - An RC on the bias line (cell ``biasfilt``) with its corner far below the loop bandwidth, its capacitor to the rail of the mirrored sources, and a switch that shorts the resistor in ``RESET`` and ``BIAS``.
     - The ``startup`` bench's noise run at tt, which prints the line's current noise into ``vctl`` with and without the filter, and the ``model`` bench's ``in_bias_pa_rthz`` and jitter by source. At 1 MHz the filtered line still carries about 8 times the diode's amplitude, set by the filter resistor's own noise, so the jitter rows stay pending.
   * - DAC mismatch
     - The binary DAC's one-fin units run in weak inversion. Over 40 seeds the step at 511 to 512 had a sigma of 11 LSB, and 16 seeds stepped down, which gives a limit cycle of 10 to 20 ps at the lock code.
     - high
     - Unary upper bits and binary lower bits, each unit the average of several separate devices, each unary cell a little below its binary span.
     - The ``dac`` bench over 30 fixed seeds at every corner (row ``dac_step``). The row is missed, at 28.7 LSB at tt, and stays pending with its attempts.
   * - Pump range
     - At ss the up source left its knee near ``vctl`` = 0.46 V while the loop used up to 0.438 V, and the trim sat at 14 of 15 at tt, with g at 0.23 at trim 15 at ff.
     - medium
     - The pump is re-centred so that trim 8 gives g = 0.29 at tt, with compliance above the highest ``vctl`` of any corner.
     - The ``pfdcp`` bench's ``updn_match_pct`` at 0.46 V and ``updn_match_margin_pct`` 50 mV above it, and the ``model`` bench's pump ratio over every trim code.
   * - Pole
     - The ``vctl`` pole measured 72 MHz against the planned 100 MHz, because ``C_rip`` was sized without the starving devices' gate capacitance.
     - medium
     - ``C_rip`` is sized with that capacitance counted.
     - The ``vco`` bench's pole from a one-bit DAC step in the running ring (100.6 MHz at tt), and the ``model`` bench's ``pole_mhz``.
   * - Overlap
     - At zero phase error UP and DN were both high for about 30 ps, and the pump's mismatch acts during that time.
     - medium
     - The clear path acts on UP and DN through the pass devices directly.
     - The ``pfdcp`` bench's ``overlap_ps`` and ``zero_charge_fc`` at every corner (28 ps at tt, from 37 ps).
   * - Start transient
     - At t = 0 the logic lines were not at their preset (code bit 0 low, 14.8 µA from the DAC against 20.9 µA), and enabling the parked pump pulled 0.75 to 1.1 fC, so ``vctl`` sagged 3 to 6 mV before the first regular edge. This caused the first-cycle miss at every corner and the wrong-way first step at ss.
     - high
     - Every logic line sits at its preset at the operating point, the pump is enabled before the first regular edge, and that edge comes at least three ``vctl`` time constants after the early pulse.
     - The loop bench's settling run, whose logic lines are held at their boot levels at the operating point, and its ``first_state``.
   * - Chord gain
     - g came from a chord over codes 250 to 570, which is 28% high at ff.
     - medium
     - g comes from the local slope at the preset ``vctl``.
     - The loop bench's ``model_g`` from the local slope, and ``tests/test_presets.py``.
   * - Fitted ring
     - The fitted ring was measured before the ``vctl`` pole had settled and ran 0.5 to 0.66% fast, and the DAC's capacitance was counted twice in its load.
     - medium
     - The ring is measured after four time constants, and the DAC's capacitance is counted once.
     - The loop bench's fit runs, and ``tests/test_loop.py``.
   * - Divider fit
     - The behavioural divider had no chain delay and a fixed high time.
     - low
     - The loop bench measures the chain delay and high time at its corner and gives them to the behavioural divider.
     - The loop bench's own short transistor run of the divider at its corner.
   * - Model comparison
     - The figure compared the 64-cycle bang-bang acquisition, and moving its window by two cycles moved it from 37% to 82%, while the transistor run's own decay gave g = 0.284 against the model's 0.281.
     - high
     - One transistor run a corner takes a reference phase step of about 100 ps after the ``vctl`` pole has settled, and is compared cycle by cycle over 16 cycles with the model started from the same state.
     - Row ``model_agreement`` on the transistor phase step at every corner, with ``settling_model_err_pct`` printed beside it, and the fit's test on a synthetic response with known g, pole, drift and residual in ``tests/test_phase.py``.
   * - Spur
     - The spur moved from -58 to -76 dBc with the record length, and the integral path's limit cycle put tones near f_ref/8 at -48 to -53 dBc.
     - medium
     - The f_ref tone is taken over at least 128 locked cycles with a Hann window, and the largest limit-cycle tone is printed beside it.
     - Row ``ref_spur`` over at least 128 locked cycles, with ``limit_tone_dbc`` and ``spur_cycles`` printed, and the tone test in ``tests/test_phase.py``. In the previous submission's CI run the 150-cycle settling run left 119 locked cycles at tt and no spur; the settling run is now 176 cycles, and the CI run of commit 02dd382 used 170, 170 and 169 locked cycles at tt, ss and ff.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The bias line filter's time constant of 0.46 to 0.76 µs at ss leaves the line 12 to 20% of its travel when the search starts, so the search keeps a band several steps too fast and ``cal_fail`` follows.
     - high
     - A switch shorts the filter's resistor in ``RESET`` and ``BIAS`` and opens when the search starts. The logic drives it from ``bias_fast``.
     - The ``startup`` bench at tt, ss and ff (row ``bias_settle``, at most 102 ns).
   * - P2
     - A preset start stepped 8 LSB a sign, so a 200 ps start walked the code 48 LSB off the preset and the fine step began about 91 cycles in.
     - high
     - A preset start enters ``ACQUIRE`` at the fine step.
     - The sequencer testbench (the preset entry starts at the fine step), the co-simulation smoke test (1/8 LSB a sign from the first edge) and the loop bench's ``fine_step_cycle``.
   * - P3
     - Locked at ratio 13 after a preset start with ``preset`` still set, a write of ratio 24 re-enters ``ACQUIRE`` from the old band and ``cal_fail`` follows.
     - high
     - ``preset`` is cleared at its ``ACQUIRE`` entry.
     - The repairs testbench's ``preset_cleared`` case (L9 below). The logic bench's ``preset_rate`` case, which writes 24 after a preset start at 13 and then 13 again.
   * - P4
     - With 15 mV on every device, a 5 + 5 segmented DAC still has a boundary step sigma of 2.7 LSB, and a +3σ step of 9 LSB gives a 21 ps limit cycle.
     - medium
     - Units average separate devices, unary cells overlap their binary span, and the bound is on the largest step, 1.7 LSB.
     - The ``dac`` bench (row ``dac_step``), still missed and pending, and the ``model`` bench's jitter rows, which hold the limit cycle across the largest step within codes 64 to 959 of the same 30 seeds (28.9 ps at 4.0625 GHz at tt, missed).
   * - P5
     - The benches packed onto 8 cores in 60 to 64 minutes before the model bench and the faults.
     - medium
     - One transistor run a corner serves both the count and the phase step, the divider steps through its ratios in one deck, the detector fault aims at the points near zero, and the model bench is budgeted at 15 minutes.
     - ``.ci/run`` prints each bench's minutes. The divider bench steps through the twelve ratios in one fastest-ring run and one source run a corner, after a short pilot that measures the ring, which saved 10 to 15% of its time, since the counted periods themselves cost most of it. The model bench takes about 15 minutes of CPU a corner.

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The plan gives the DAC the port ``code[9:0]`` and decodes it inside the cell. Its 208 static decode devices were evaluated at every time step of every ring and loop run, so an oscillator run at tt took 35 s against 18 s without them, and 12 ns of the whole transistor loop 272 s against 218 s.
     - medium
     - The logic decodes the code in flops (``weft_dac_decode``) into five binary lines ``bitb[4:0]`` and 31 unary lines ``unitb[31:1]``, each active low. ``bitb[b]`` is low when code bit b is set, and ``unitb[i]`` is low when ``code[9:5]`` is at least i. The lines change on the same clock edge as the code, so no cycle is added. The DAC's ports are ``bitb0..bitb4 unitb1..unitb31 vbp vctl vdd vss``, and the code stays in the logic for read-back and the lock detector.
     - The decode testbench walks all 1024 codes both ways against written-out lines at 0, 31, 32, 511, 512 and 1023, a planted off-by-one in the unary decode gives 1989 mismatches, the reset test checks all 76 output bits, and the benches at tt gave the earlier figures (``vco`` fmin 2.300 GHz, ``loop`` locked with 7.73 ps).

Review of the landed control logic
----------------------------------

The RTL was read against the plan's control logic once the sequencer, accumulator and registers had landed. Each case below was run on the previous RTL in Icarus and seen to fail, and the case named under "Covered by" passes on the repaired RTL. The cases are in ``rtl/sim/weft_repairs_tb.sv`` unless another file is named, and ``tests/test_rtl.py`` runs them.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A lock point at code 975, 990, 45 or 30 settles inside the 64-LSB rail margin, so every window fails the margin test and the sequencer was still in ``ACQUIRE`` after 20,000 cycles.
     - high
     - A settled window (balance and span within their limits) with the code inside the margin counts as railed, which leads to the band retry and then to ``cal_fail``.
     - ``rail_margin`` (all four codes lock after one retry) and ``rail_margin_fail`` (bands of equal frequency end in ``FAIL`` without lock).
   * - L2
     - A ratio write outside ``LOCKED`` was lost, because its one-cycle pulse was read only in ``LOCKED``, and the divider took the register at once at a reference edge.
     - high
     - RATIO holds the written value, and a toggle handshake, synchronised both ways, hands it to the divider at a divided-clock edge. A write in ``SEARCH``, ``TRIM``, ``ACQUIRE`` or ``LOCKED`` restarts the search, and the search counts only once the divider has the new ratio. In ``RESET`` the output follows the register.
     - ``ratio_handover`` (writes in ``RESET``, ``ACQUIRE``, ``SEARCH`` and ``TRIM``, lock at the last ratio, and every change of ``ratio`` at a divided-clock edge).
   * - L3
     - The reset test could not fail. ``run_reset.sh`` exited 0 whatever the count, and with the reset of the DAC line flops removed it printed 36 unknown outputs and exited 0.
     - high
     - The script exits non-zero on any unknown output bit and runs a Yosys check (``check_flops.sh``) that every register has an asynchronous reset and that no latch or memory is inferred. The bench fails when either check fails or cannot run.
     - ``tests/test_rtl.py``: the reset bench with ``reset_removed.patch`` applied to a copy must fail, and the flop check must fail on ``flop_without_reset.patch`` and ``latch.patch``.
   * - L4
     - A ratio write in ``LOCKED`` cleared a sticky ``lol`` (``lol <= !ratio_written``).
     - medium
     - ``lol`` is set only on a loss of lock and cleared only through STATUS or by clearing ``enable``.
     - ``lol_sticky``.
   * - L5
     - The band retry was used once per enable, so a second acquisition after a rate change railed into ``cal_fail`` although one band step would lock.
     - medium
     - The retry is allowed once in each acquisition. Each entry to ``SEARCH`` and each preset entry starts a new one.
     - ``retry_each_acquisition``.
   * - L6
     - A 10-bit code written as two bytes under override passed through the half-written value, so 0x0FF to 0x100 passed through 0.
     - medium
     - The low byte waits in its own register, and the whole code is committed on the write of the upper byte.
     - ``code_commit``.
   * - L7
     - The pump trim followed the band only at ``TRIM`` and the preset entry, so a table write or a band move in lock left the old trim in force.
     - medium
     - ``trim`` is always ``trim[band]`` of the band in use.
     - ``trim_follows``.
   * - L8
     - Out-of-range writes were ignored silently, and a BAND write of 0x10 selected band 0.
     - medium
     - Every out-of-range write (RATIO outside 13 to 24, BAND above 15, CODE_HI, STEP or TRIM out of range, reserved CONTROL bits, unused addresses) changes nothing and sets the sticky ``write_error`` in STATUS bit 3.
     - ``write_refused`` (nine refused writes, each keeping ``LOCKED``), and ``search_writes`` (band and code writes in ``SEARCH`` are refused the same way, because the search owns the band and the code).
   * - L9
     - With ``preset`` still set after a preset start, a ratio write re-entered ``ACQUIRE`` from the old ratio's band.
     - high
     - ``preset`` is cleared at its ``ACQUIRE`` entry, so every later ratio write goes to ``SEARCH``.
     - ``preset_cleared``.
   * - L10
     - Lock was declared from the sign balance and the code span alone, so a window of balanced signs at a wrong frequency (a harmonic) raised ``lock`` for a window before the count in ``LOCKED`` took it down. Found by the logic bench's check of every locked cycle against the plant's own count.
     - medium
     - The window that declares lock must also count 63 to 65 divided edges. Two such windows in a row with the count off restart the search, and one alone is ignored, because it can follow a preset start.
     - ``false_lock``, and the logic bench's false-lock check in every case.

Review of the third landing
---------------------------

The landed logic, model and netlists were read again once the loop locked through the logic at every corner. Each case below was shown by a short scratch run around the typical plant or by a bench at one corner, and the status column gives where the case stands after the repair. A row that the repair shows missed is on the pending list with its figure and is not attempted again here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A ring drift of 15% over 50 µs in ``LOCKED`` kept ``lock`` high for 40 µs while the phase error grew to 1.53 ns, because lock was judged on the divided-clock count and the rails alone.
     - high
     - Lock is left after ``4 << STEP`` windows in a row whose signs all point one way (16 at the 1/32 LSB step), and ``LOCKED`` uses the 64 to 959 rail margin of ``ACQUIRE``.
     - Logic bench ``drift_15`` (``lol`` 3.48 µs into the ramp, at +54 ps), ``frequency_step_0.5`` and ``temperature_drift`` (lock kept), and the repairs testbench's ``lock_loss``. On the earlier RTL ``drift_15`` kept lock to 46.7 µs at +1532 ps.
   * - T2
     - A stopped reference left ``lock`` high, and stops of 256 to 1024 cycles raised no ``lol``, because the 8-bit divided-clock count aliased them to 64.
     - high
     - A watchdog on the divided clock reads a 3-bit Gray count of the reference through two flops. Eight divided edges without a step clear ``lock`` and set ``lol`` by the 12th divided edge of a stop, without a reference edge, and a window that spans a stop counts as an error.
     - Logic bench ``reference_stop_256`` to ``reference_stop_1024``, each checked from the 12th divided edge of the stop, and the repairs testbench's ``reference_watchdog``. The search count does not yet treat a window that spans a stop as an error.
   * - T3
     - A ratio write five cycles into a preset ``BIAS`` left ``ACQUIRE`` in the preset band for 10 µs at about ±1.4 ns, with ``lock``, ``lol`` and ``cal_fail`` all low.
     - high
     - A ratio write in ``BIAS`` clears ``preset``. ``ACQUIRE`` is limited to 1023 reference cycles, after which it goes to ``SEARCH`` and on the second expiry to ``FAIL`` with ``cal_fail``.
     - Logic bench ``preset_write_18``, ``preset_write_14`` and ``wrong_band_preset``, and the repairs testbench's ``acquire_limit`` (two expiries). The longest ``ACQUIRE`` of a cold start at ss was 360 cycles (model bench at ss on the repaired RTL).
   * - T4
     - ``lock``, ``cp_en``, ``bias_en`` and ``bias_fast`` were decoded from the 3-bit state in combinational logic, so a state change could glitch them.
     - medium
     - The sequencer computes its next state, and ``seg``, ``trim``, ``cp_en``, ``bias_en``, ``bias_fast`` and ``lock`` are flops. ``lock`` has an asynchronous clear from the watchdog, and ``lol`` an asynchronous load. The read port ``rdata`` and ``ratio`` (a choice between two flops that hold the same value when it changes) are left out of the check, and the reason is given in ``doc/registers.md``.
     - ``tests/reset/check_outputs.py`` in the reset bench, which fails on ``tests/faults/lock_combinational.patch`` applied to a copy (``tests/test_rtl.py``).
   * - T5
     - The model took its limit cycle from its own drawn DAC (1.06 LSB), while the ``dac`` bench finds 29.0, 38.4 and 21.3 LSB steps over its 30 seeds, so the jitter rows were met only without mismatch.
     - high
     - The model bench composes the DAC over the same 30 seeds with the ``dac`` bench's code, places the worst seed's largest step within codes 64 to 959 at each ratio's lock code, runs the cycle-by-cycle loop there, and adds the limit cycle's tones within 100 kHz to 100 MHz to the random jitter. The sign's gain comes from the flop's input moving between edges.
     - ``rj_4g0625_ps`` and ``rj_7g5_ps`` with ``rj_noise_*_ps``, ``rj_limit_cycle_*_ps`` and ``limit_cycle_pp_ps``. Model bench runs of commit 7eb8985 gave 28.9, 40.5 and 20.1 ps at 4.0625 GHz at tt, ss and ff, so both jitter rows are missed and pending, with the ``dac_step`` row as their cause.
   * - T6
     - The ``vctl`` pole and the pump ratio were measured at band 8, code 460 and reused at codes 64 and 959, where the pole differs by 30%, and the detector's knee was a constant of 25 ps.
     - medium
     - The pole scales with the conductance of ``vctl`` from an operating point at each code that the rows use, and the pump ratio is read at each band's trim. The knee is fitted within 60 ps of zero error to the detector sweep that the model bench runs.
     - ``model_pole_mhz_code64``, ``_code460`` and ``_code959`` (83.1, 100.4 and 117.1 MHz at tt, model bench run of commit a40927b) and ``detector_knee_ps``, with tests in ``tests/test_modelbench.py`` and ``tests/test_model_bench_codes.py``. The knee read 92.8 ps at tt on the sweep before its far points were paired and about 5 ps after.
   * - T7
     - The jitter left out the divider, the detector's delay to the pump switches and the output buffer.
     - medium
     - Each is found from ``.noise`` at its switching points over the slope there, and the buffer is added outside the loop. The reference is the customer's input and is left out.
     - The model bench prints each source (divider 0.32, detector 0.30 and buffer 0.02 ps at 4.0625 GHz at tt, run of commit a40927b). The estimate was 0.9 to 2.5 times a charge-kick run on the path's nets, and the detector's fire nets are left out.
   * - T8
     - Nothing in the pump or detector carried mismatch, although the loop gain rests on I_cp/I_ctl through mirror pairs and the zero-error balance on a 14/15 fin ratio.
     - high
     - ``weft/matching.py`` runs the drawn pump and 30 seeded copies, every device split into one-fin devices, in one ngspice run at every corner inside the model bench. The bandwidth rows take the lowest and highest seed's pump ratio at their ends, and the model's spur is printed at the worst seed's net charge.
     - At tt (model bench run of commit 52ad0d6): pump ratio sigma 6.4%, lowest seed 0.87 and highest 1.09 of drawn, up/down match sigma 9.2%, zero-error charge sigma 0.071 fC with the worst -0.176 fC, ``ref_spur_worst_seed_dbc`` -51.1 dBc, and ``bw_min_mhz`` 10.24 and ``bw_max_mhz`` 27.53, both missed and pending.
   * - T9
     - ``pfdcp`` sampled 25, 100, 500 and 1500 ps only.
     - low
     - Points at 40, 60, 150, 250 and 350 ps of each sign, 31 in all.
     - ``pfdcp_points`` (31). The added points showed that the far run's points read its own history: +40 ps read 0.886 of K in the sweep and 0.999 alone. The far points now run in pairs of equal size, the negative first, so each starts from a returned charge, and +40 ps reads 1.002 (pfdcp bench at tt on commit 816a31b). The ring is held still in the sweep, which moved no charge of 0.15 fC or more by over 0.36%.
   * - T10
     - The detector's output comments named the wrong pump inputs, the model bench's docstring said two-fin switches, the bias's ``vbn`` leg drew current and drove nothing, the ``pfdcp`` drivers had no junction areas, and the README's pole row did not say which pole.
     - low
     - Comments and docstring corrected, the ``vbn`` leg and port removed from the bias and every deck (3.1 µA less at tt, and the detector sweep's deck now guesses ``vbp`` so that its operating point solves at ss), junction areas on the drivers, and the README says that its pole row is the ``vco`` bench's fit, beside the poles that the model uses.
     - ``tests/test_bias_ports.py`` (every instance of the bias has its four ports).
   * - T11
     - A quiet whole CI run took 81 wall and 520 CPU minutes on 8 cores.
     - high
     - Each bench prints its CPU minutes, and ``.ci/run`` prints its wall and CPU minutes. The loop's transistor runs use trapezoidal steps to 4 ps and its settling run a 15 ps cap, the startup bench a 100 ps cap and one probe less, and the benches keep only the vectors they read. The detector sweep's charge runs take the DAC and bias's measured equivalent at ``vctl``, the divider's ring runs fold the DAC's unary cells at full code and use KLU, the oscillator's static lines are sources, the loop's TSPC nodes are held for the operating point so that no transistor run retries at ff, the presets scan one band fewer, the DAC sense decks print all vectors at once, and the pump is read at every trim from one deck.
     - Wall met, CPU not met. The CI run of commit 19d74c9 took 48 wall minutes, and its benches' figures add to about 292 CPU minutes (the loop about 37 a corner, the model 21 to 25, the divider 20 to 24). The README gives each bench's minutes, and the ``bench-time`` row on the pending list keeps it open.
