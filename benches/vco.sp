* oscillator band and code sweep
* The netlist of every oscillator run. weft.vco writes one deck a run around it, with the band,
* code and step parameters set, and runs them in turn with its solver retries.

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
* are parameters that each run's deck sets. The code lines step from their level to their after
* level at step_at, which lies past the end of every run but the pole run.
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
* before, and those cost about a third of each run. With the segmented DAC these settings found
* no operating point at band 9, code 0, at tt, where a 1 GOhm shunt, KLU or the default
* iteration limits each did, so weft.vco tries those in turn when a run fails.
.nodeset v(en)={vdd} v(vbp)=0.48 v(vbn)=0.34 v(vctl)=0.4 v(n1)={vdd/2} v(n2)={vdd/2} v(n3)={vdd/2}
* The divider cell's keepers latch its precharged nodes, and with its clock at the ring's balance
* point that latch left no operating point at ff. Holding both precharged nodes high, their state
* at a clock edge, solves it.
.ic v(xdivider.ta)={vdd} v(xdivider.tm)={vdd}
.options method=trap itl1=100 itl6=1000 rshunt=1e8
