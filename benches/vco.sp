* oscillator band and code sweep

* supplies
Vring vdd_ring 0 {vdd}
Vaux vdd_aux 0 {vdd}
Vload vdd_load 0 {vdd}
Vdrive vdd_drive 0 {vdd}

* logic-level driver
.subckt drive in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; stands in for an ASAP7 inverter
Nn out in vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; stands in for an ASAP7 inverter
.ends drive

* static controls
* Each driver inverts, so every source below holds the complement of its control bit. The levels
* are parameters because each run starts from a reset circuit. The code lines step from their
* level to their after level at step_at, which lies past the end of every run but the pole run.
.param step_at = 1
Venb enb 0 0
Xdrive_en enb en vdd_drive 0 drive
Cw_en en 0 {cwire*cfac}
.param codeb_level0 = {vdd}
.param codeb_after0 = {vdd}
Vcodeb0 codeb0 0 pwl(0 {codeb_level0} {step_at} {codeb_level0} {step_at + 2e-11} {codeb_after0})
Xdrive_code0 codeb0 code0 vdd_drive 0 drive
Cw_code0 code0 0 {cwire*cfac}
.param codeb_level1 = {vdd}
.param codeb_after1 = {vdd}
Vcodeb1 codeb1 0 pwl(0 {codeb_level1} {step_at} {codeb_level1} {step_at + 2e-11} {codeb_after1})
Xdrive_code1 codeb1 code1 vdd_drive 0 drive
Cw_code1 code1 0 {cwire*cfac}
.param codeb_level2 = {vdd}
.param codeb_after2 = {vdd}
Vcodeb2 codeb2 0 pwl(0 {codeb_level2} {step_at} {codeb_level2} {step_at + 2e-11} {codeb_after2})
Xdrive_code2 codeb2 code2 vdd_drive 0 drive
Cw_code2 code2 0 {cwire*cfac}
.param codeb_level3 = {vdd}
.param codeb_after3 = {vdd}
Vcodeb3 codeb3 0 pwl(0 {codeb_level3} {step_at} {codeb_level3} {step_at + 2e-11} {codeb_after3})
Xdrive_code3 codeb3 code3 vdd_drive 0 drive
Cw_code3 code3 0 {cwire*cfac}
.param codeb_level4 = {vdd}
.param codeb_after4 = {vdd}
Vcodeb4 codeb4 0 pwl(0 {codeb_level4} {step_at} {codeb_level4} {step_at + 2e-11} {codeb_after4})
Xdrive_code4 codeb4 code4 vdd_drive 0 drive
Cw_code4 code4 0 {cwire*cfac}
.param codeb_level5 = {vdd}
.param codeb_after5 = {vdd}
Vcodeb5 codeb5 0 pwl(0 {codeb_level5} {step_at} {codeb_level5} {step_at + 2e-11} {codeb_after5})
Xdrive_code5 codeb5 code5 vdd_drive 0 drive
Cw_code5 code5 0 {cwire*cfac}
.param codeb_level6 = {vdd}
.param codeb_after6 = {vdd}
Vcodeb6 codeb6 0 pwl(0 {codeb_level6} {step_at} {codeb_level6} {step_at + 2e-11} {codeb_after6})
Xdrive_code6 codeb6 code6 vdd_drive 0 drive
Cw_code6 code6 0 {cwire*cfac}
.param codeb_level7 = {vdd}
.param codeb_after7 = {vdd}
Vcodeb7 codeb7 0 pwl(0 {codeb_level7} {step_at} {codeb_level7} {step_at + 2e-11} {codeb_after7})
Xdrive_code7 codeb7 code7 vdd_drive 0 drive
Cw_code7 code7 0 {cwire*cfac}
.param codeb_level8 = {vdd}
.param codeb_after8 = {vdd}
Vcodeb8 codeb8 0 pwl(0 {codeb_level8} {step_at} {codeb_level8} {step_at + 2e-11} {codeb_after8})
Xdrive_code8 codeb8 code8 vdd_drive 0 drive
Cw_code8 code8 0 {cwire*cfac}
.param codeb_level9 = {vdd}
.param codeb_after9 = {vdd}
Vcodeb9 codeb9 0 pwl(0 {codeb_level9} {step_at} {codeb_level9} {step_at + 2e-11} {codeb_after9})
Xdrive_code9 codeb9 code9 vdd_drive 0 drive
Cw_code9 code9 0 {cwire*cfac}
.param segb_level0 = {vdd}
Vsegb0 segb0 0 {segb_level0}
Xdrive_seg0 segb0 seg0 vdd_drive 0 drive
Cw_seg0 seg0 0 {cwire*cfac}
.param segb_level1 = {vdd}
Vsegb1 segb1 0 {segb_level1}
Xdrive_seg1 segb1 seg1 vdd_drive 0 drive
Cw_seg1 seg1 0 {cwire*cfac}
.param segb_level2 = {vdd}
Vsegb2 segb2 0 {segb_level2}
Xdrive_seg2 segb2 seg2 vdd_drive 0 drive
Cw_seg2 seg2 0 {cwire*cfac}
.param segb_level3 = {vdd}
Vsegb3 segb3 0 {segb_level3}
Xdrive_seg3 segb3 seg3 vdd_drive 0 drive
Cw_seg3 seg3 0 {cwire*cfac}
.param segb_level4 = {vdd}
Vsegb4 segb4 0 {segb_level4}
Xdrive_seg4 segb4 seg4 vdd_drive 0 drive
Cw_seg4 seg4 0 {cwire*cfac}
.param segb_level5 = {vdd}
Vsegb5 segb5 0 {segb_level5}
Xdrive_seg5 segb5 seg5 vdd_drive 0 drive
Cw_seg5 seg5 0 {cwire*cfac}
.param segb_level6 = {vdd}
Vsegb6 segb6 0 {segb_level6}
Xdrive_seg6 segb6 seg6 vdd_drive 0 drive
Cw_seg6 seg6 0 {cwire*cfac}
.param segb_level7 = {vdd}
Vsegb7 segb7 0 {segb_level7}
Xdrive_seg7 segb7 seg7 vdd_drive 0 drive
Cw_seg7 seg7 0 {cwire*cfac}
.param segb_level8 = {vdd}
Vsegb8 segb8 0 {segb_level8}
Xdrive_seg8 segb8 seg8 vdd_drive 0 drive
Cw_seg8 seg8 0 {cwire*cfac}
.param segb_level9 = {vdd}
Vsegb9 segb9 0 {segb_level9}
Xdrive_seg9 segb9 seg9 vdd_drive 0 drive
Cw_seg9 seg9 0 {cwire*cfac}
.param segb_level10 = {vdd}
Vsegb10 segb10 0 {segb_level10}
Xdrive_seg10 segb10 seg10 vdd_drive 0 drive
Cw_seg10 seg10 0 {cwire*cfac}
.param segb_level11 = {vdd}
Vsegb11 segb11 0 {segb_level11}
Xdrive_seg11 segb11 seg11 vdd_drive 0 drive
Cw_seg11 seg11 0 {cwire*cfac}
.param segb_level12 = {vdd}
Vsegb12 segb12 0 {segb_level12}
Xdrive_seg12 segb12 seg12 vdd_drive 0 drive
Cw_seg12 seg12 0 {cwire*cfac}
.param segb_level13 = {vdd}
Vsegb13 segb13 0 {segb_level13}
Xdrive_seg13 segb13 seg13 vdd_drive 0 drive
Cw_seg13 seg13 0 {cwire*cfac}
.param segb_level14 = {vdd}
Vsegb14 segb14 0 {segb_level14}
Xdrive_seg14 segb14 seg14 vdd_drive 0 drive
Cw_seg14 seg14 0 {cwire*cfac}

* bias, DAC and oscillator
Xbias en vbp vbn vdd_aux 0 bias
Xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vbp dac_out vdd_aux 0 dac
Vsense dac_out vctl 0
.include $ROOT/levels/vco.sp
Xvco vctl seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 n1 n2 n3 vdd_ring 0 vco

* wire loads
Cw_vctl vctl 0 {cwire*cfac}
Cw_vbp vbp 0 {cwire*cfac}
Cw_vbn vbn 0 {cwire*cfac}
Cw_n1 n1 0 {cwire*cfac}
Cw_n2 n2 0 {cwire*cfac}
Cw_n3 n3 0 {cwire*cfac}

* output tap load
Xdivider n3 0 0 vdd_load div_out div_modout vdd_load 0 div23_tspc
Xbuffer n3 clkout vdd_load 0 buf
Cserializer clkout 0 {10f*cfac}
Cw_div_out div_out 0 {cwire*cfac}
Cw_div_modout div_modout 0 {cwire*cfac}
Cw_clkout clkout 0 {cwire*cfac}

* start-up kick
* The operating point leaves the ring at its balance point, where solver noise alone took up to
* 2.4 ns to start it at ss. A 500 uA pulse of 20 ps into n1 starts it within 0.2 ns, and it is zero
* while the operating point is solved.
Ikick 0 n1 pulse(0 500u 0 5p 5p 20p 1)

* solver settings
* Holding n1 with .ic fails the operating point at some band and code at every corner, low at ff
* code 0 and high at ss code 396. Guesses on the enable and bias nets at the typical point, with a
* 100 MOhm shunt on every node and the default sparse solver, solve the band and code cases.
* Once the starving devices grew, KLU left no operating point at code 524 at ff with this shunt,
* and a 1 GOhm shunt none at code 460 at ff and code 396 at tt. The shunt draws under 5 nA from
* vctl, a quarter of an LSB. The direct solution gets 100
* iterations before gmin stepping. In the runs examined it never converged within the 1000 it had
* before, and those cost about a third of each run. The settings are netlist lines so that they
* survive each reset.
.nodeset v(en)={vdd} v(vbp)=0.48 v(vbn)=0.34 v(vctl)=0.4 v(n1)={vdd/2} v(n2)={vdd/2} v(n3)={vdd/2}
* The divider cell's keepers latch its precharged nodes, and with its clock at the ring's balance
* point that latch left no operating point at ff. Holding both precharged nodes high, their state
* at a clock edge, solves it.
.ic v(xdivider.ta)={vdd} v(xdivider.tm)={vdd}
.options method=trap itl1=100 itl6=1000 rshunt=1e8

.control

* read the supply level
let supply = @vring[dc]
set vhigh = "$&supply"
let half = supply/2
set vhalf = "$&half"
set best_distance = 100
set best_band = -1

* sweep bands at both ends of the DAC
* Vectors live in the plot of the run that made them, so values kept across runs are variables.
* Every run resets the circuit, because an operating point solved from the last state of a
* running ring can diverge.
* Each run brackets its frequency between f_slow and f_fast, taken from the same code one band
* faster. It lasts 1 ns plus 6.5 periods at f_slow, enough for 6 rising edges after 1 ns, and
* its step limit gives 55 steps a period at f_fast. The limit is never above 3 ps, because
* longer steps have stalled the solver, and a 7.5 ps limit stopped a run without any message.
set f_slow_low = 6e9
set f_fast_low = 11.5e9
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach code 0 1023
    let band_now = $band
    let k = 0
    while k < 15
      if k < band_now
        alterparam segb_level$&k = 0
      else
        alterparam segb_level$&k = $vhigh
      end
      let k = k + 1
    end
    let level = $vhigh*(1 - $code/1023)
    let k = 0
    while k < 10
      alterparam codeb_level$&k = $&level
      alterparam codeb_after$&k = $&level
      let k = k + 1
    end
    reset

    * size the run from the bracket
    if $code = 0
      let f_slow = $f_slow_low
      let f_fast = $f_fast_low
    else
      let f_slow = $f_slow_high
      let f_fast = $f_fast_high
    end
    let stop_time = 1e-9 + 6.5/f_slow
    let step_limit = 1/(55*f_fast)
    if step_limit > 3e-12
      let step_limit = 3e-12
    end
    set tstop = "$&stop_time"
    set tmax = "$&step_limit"
    tran 1p $tstop 0 $tmax
    wrdata vco_b{$band}_c{$code}.txt v(n3) v(vctl) i(vsense) i(vring) i(vaux)

    * estimate the frequency for the next bracket and the band holding 5 GHz
    meas tran first_edge when v(n3)=$vhalf rise=2 from=1n
    meas tran last_edge when v(n3)=$vhalf rise=6 from=1n
    let estimate = 4/(last_edge - first_edge)
    let slow_next = 0.85*estimate
    echo "band $band code $code about $&estimate Hz"
    if $code = 0
      set f_low = "$&estimate"
      set f_fast_low = "$&estimate"
      set f_slow_low = "$&slow_next"
      let fast_top = 1.45*estimate
      let slow_top = 1.15*estimate
      if $band = 0
        set f_fast_high = "$&fast_top"
        set f_slow_high = "$&slow_top"
      end
    else
      set f_high = "$&estimate"
      set f_fast_high = "$&estimate"
      set f_slow_high = "$&slow_next"
    end
  end
  let distance = abs(ln(sqrt($f_low*$f_high)/5e9))
  if distance < $best_distance
    set best_distance = "$&distance"
    set best_band = $band
    let centre_f = sqrt($f_low*$f_high)
    set f_centre = "$&centre_f"
  end
end

* run the band holding 5 GHz about the log-centre code
* These codes lie within a few percent of the band's geometric centre, so a 10% bracket holds them.
* The first run holds code 524. The second holds 396 for as long as the first, then sets bit 6
* for code 460 and runs 8 ns more, about four time constants of the vctl pole at ss. The
* cycle-averaged vctl and DAC current across the step give the control node's capacitance and
* conductance in the running ring, and the last periods give code 460. A step of one bit keeps
* the steering glitch small, and a step of four bits (460 to 524) spoilt the fit.
echo "band holding 5 GHz: $best_band"
let hold_time = 1e-9 + 8.5/(0.9*$f_centre)
let step_limit = 1/(55*1.1*$f_centre)
if step_limit > 3e-12
  let step_limit = 3e-12
end
set tmax = "$&step_limit"
set step_time = "$&hold_time"
foreach code 524 396
  let band_now = $best_band
  let k = 0
  while k < 15
    if k < band_now
      alterparam segb_level$&k = 0
    else
      alterparam segb_level$&k = $vhigh
    end
    let k = k + 1
  end
  if $code = 396
    let after = 460
    let stop_time = $step_time + 8e-9
    alterparam step_at = $step_time
    set name = "c396_460"
  else
    let after = $code
    let stop_time = $step_time
    alterparam step_at = 1
    set name = "c$code"
  end
  set tstop = "$&stop_time"
  let value = $code
  let value_after = after
  let k = 0
  while k < 10
    let bit = value - 2*floor(value/2)
    let value = floor(value/2)
    let level = $vhigh*(1 - bit)
    alterparam codeb_level$&k = $&level
    let bit = value_after - 2*floor(value_after/2)
    let value_after = floor(value_after/2)
    let level = $vhigh*(1 - bit)
    alterparam codeb_after$&k = $&level
    let k = k + 1
  end
  reset
  tran 1p $tstop 0 $tmax
  wrdata vco_b{$best_band}_{$name}.txt v(n3) v(vctl) i(vsense) i(vring) i(vaux)
  echo "band $best_band run $name written"
end
echo "sweep done"
.endc
.end
