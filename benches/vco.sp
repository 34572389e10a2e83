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

* DAC and enable lines
* A source holds each line at the level its driving inverter gives, vdd less the parameter, so
* every parameter holds the complement of its line. The levels are parameters that each run's
* deck sets. The DAC lines step from their level to their after level at step_at, which lies
* past the end of every run but the pole run. Sources in place of these 37 inverters remove 74
* of the deck's 476 devices. In band 0 at code 1023 at tt they moved the frequency by 15 ppm.
* In the pole run they moved the fitted vctl capacitance from 547.14 to 547.53 fF at tt, so
* weft.vco puts the inverters back on every DAC line of a run whose lines step, which gave
* 547.14 fF again. Against the CI run of commit 8bf461c, the bench runs of commit 91fd8c3 moved
* no figure by more than 60 ppm at tt, 170 ppm at ss and 150 ppm at ff.
.param step_at = 1
Ven en 0 {vdd}
.param bit_level0 = 0
.param bit_after0 = 0
Vbitb0 bitb0 0 pwl(0 {vdd - bit_level0} {step_at} {vdd - bit_level0} {step_at + 2e-11} {vdd - bit_after0})
.param bit_level1 = 0
.param bit_after1 = 0
Vbitb1 bitb1 0 pwl(0 {vdd - bit_level1} {step_at} {vdd - bit_level1} {step_at + 2e-11} {vdd - bit_after1})
.param bit_level2 = 0
.param bit_after2 = 0
Vbitb2 bitb2 0 pwl(0 {vdd - bit_level2} {step_at} {vdd - bit_level2} {step_at + 2e-11} {vdd - bit_after2})
.param bit_level3 = 0
.param bit_after3 = 0
Vbitb3 bitb3 0 pwl(0 {vdd - bit_level3} {step_at} {vdd - bit_level3} {step_at + 2e-11} {vdd - bit_after3})
.param bit_level4 = 0
.param bit_after4 = 0
Vbitb4 bitb4 0 pwl(0 {vdd - bit_level4} {step_at} {vdd - bit_level4} {step_at + 2e-11} {vdd - bit_after4})
.param unit_level1 = 0
.param unit_after1 = 0
Vunitb1 unitb1 0 pwl(0 {vdd - unit_level1} {step_at} {vdd - unit_level1} {step_at + 2e-11} {vdd - unit_after1})
.param unit_level2 = 0
.param unit_after2 = 0
Vunitb2 unitb2 0 pwl(0 {vdd - unit_level2} {step_at} {vdd - unit_level2} {step_at + 2e-11} {vdd - unit_after2})
.param unit_level3 = 0
.param unit_after3 = 0
Vunitb3 unitb3 0 pwl(0 {vdd - unit_level3} {step_at} {vdd - unit_level3} {step_at + 2e-11} {vdd - unit_after3})
.param unit_level4 = 0
.param unit_after4 = 0
Vunitb4 unitb4 0 pwl(0 {vdd - unit_level4} {step_at} {vdd - unit_level4} {step_at + 2e-11} {vdd - unit_after4})
.param unit_level5 = 0
.param unit_after5 = 0
Vunitb5 unitb5 0 pwl(0 {vdd - unit_level5} {step_at} {vdd - unit_level5} {step_at + 2e-11} {vdd - unit_after5})
.param unit_level6 = 0
.param unit_after6 = 0
Vunitb6 unitb6 0 pwl(0 {vdd - unit_level6} {step_at} {vdd - unit_level6} {step_at + 2e-11} {vdd - unit_after6})
.param unit_level7 = 0
.param unit_after7 = 0
Vunitb7 unitb7 0 pwl(0 {vdd - unit_level7} {step_at} {vdd - unit_level7} {step_at + 2e-11} {vdd - unit_after7})
.param unit_level8 = 0
.param unit_after8 = 0
Vunitb8 unitb8 0 pwl(0 {vdd - unit_level8} {step_at} {vdd - unit_level8} {step_at + 2e-11} {vdd - unit_after8})
.param unit_level9 = 0
.param unit_after9 = 0
Vunitb9 unitb9 0 pwl(0 {vdd - unit_level9} {step_at} {vdd - unit_level9} {step_at + 2e-11} {vdd - unit_after9})
.param unit_level10 = 0
.param unit_after10 = 0
Vunitb10 unitb10 0 pwl(0 {vdd - unit_level10} {step_at} {vdd - unit_level10} {step_at + 2e-11} {vdd - unit_after10})
.param unit_level11 = 0
.param unit_after11 = 0
Vunitb11 unitb11 0 pwl(0 {vdd - unit_level11} {step_at} {vdd - unit_level11} {step_at + 2e-11} {vdd - unit_after11})
.param unit_level12 = 0
.param unit_after12 = 0
Vunitb12 unitb12 0 pwl(0 {vdd - unit_level12} {step_at} {vdd - unit_level12} {step_at + 2e-11} {vdd - unit_after12})
.param unit_level13 = 0
.param unit_after13 = 0
Vunitb13 unitb13 0 pwl(0 {vdd - unit_level13} {step_at} {vdd - unit_level13} {step_at + 2e-11} {vdd - unit_after13})
.param unit_level14 = 0
.param unit_after14 = 0
Vunitb14 unitb14 0 pwl(0 {vdd - unit_level14} {step_at} {vdd - unit_level14} {step_at + 2e-11} {vdd - unit_after14})
.param unit_level15 = 0
.param unit_after15 = 0
Vunitb15 unitb15 0 pwl(0 {vdd - unit_level15} {step_at} {vdd - unit_level15} {step_at + 2e-11} {vdd - unit_after15})
.param unit_level16 = 0
.param unit_after16 = 0
Vunitb16 unitb16 0 pwl(0 {vdd - unit_level16} {step_at} {vdd - unit_level16} {step_at + 2e-11} {vdd - unit_after16})
.param unit_level17 = 0
.param unit_after17 = 0
Vunitb17 unitb17 0 pwl(0 {vdd - unit_level17} {step_at} {vdd - unit_level17} {step_at + 2e-11} {vdd - unit_after17})
.param unit_level18 = 0
.param unit_after18 = 0
Vunitb18 unitb18 0 pwl(0 {vdd - unit_level18} {step_at} {vdd - unit_level18} {step_at + 2e-11} {vdd - unit_after18})
.param unit_level19 = 0
.param unit_after19 = 0
Vunitb19 unitb19 0 pwl(0 {vdd - unit_level19} {step_at} {vdd - unit_level19} {step_at + 2e-11} {vdd - unit_after19})
.param unit_level20 = 0
.param unit_after20 = 0
Vunitb20 unitb20 0 pwl(0 {vdd - unit_level20} {step_at} {vdd - unit_level20} {step_at + 2e-11} {vdd - unit_after20})
.param unit_level21 = 0
.param unit_after21 = 0
Vunitb21 unitb21 0 pwl(0 {vdd - unit_level21} {step_at} {vdd - unit_level21} {step_at + 2e-11} {vdd - unit_after21})
.param unit_level22 = 0
.param unit_after22 = 0
Vunitb22 unitb22 0 pwl(0 {vdd - unit_level22} {step_at} {vdd - unit_level22} {step_at + 2e-11} {vdd - unit_after22})
.param unit_level23 = 0
.param unit_after23 = 0
Vunitb23 unitb23 0 pwl(0 {vdd - unit_level23} {step_at} {vdd - unit_level23} {step_at + 2e-11} {vdd - unit_after23})
.param unit_level24 = 0
.param unit_after24 = 0
Vunitb24 unitb24 0 pwl(0 {vdd - unit_level24} {step_at} {vdd - unit_level24} {step_at + 2e-11} {vdd - unit_after24})
.param unit_level25 = 0
.param unit_after25 = 0
Vunitb25 unitb25 0 pwl(0 {vdd - unit_level25} {step_at} {vdd - unit_level25} {step_at + 2e-11} {vdd - unit_after25})
.param unit_level26 = 0
.param unit_after26 = 0
Vunitb26 unitb26 0 pwl(0 {vdd - unit_level26} {step_at} {vdd - unit_level26} {step_at + 2e-11} {vdd - unit_after26})
.param unit_level27 = 0
.param unit_after27 = 0
Vunitb27 unitb27 0 pwl(0 {vdd - unit_level27} {step_at} {vdd - unit_level27} {step_at + 2e-11} {vdd - unit_after27})
.param unit_level28 = 0
.param unit_after28 = 0
Vunitb28 unitb28 0 pwl(0 {vdd - unit_level28} {step_at} {vdd - unit_level28} {step_at + 2e-11} {vdd - unit_after28})
.param unit_level29 = 0
.param unit_after29 = 0
Vunitb29 unitb29 0 pwl(0 {vdd - unit_level29} {step_at} {vdd - unit_level29} {step_at + 2e-11} {vdd - unit_after29})
.param unit_level30 = 0
.param unit_after30 = 0
Vunitb30 unitb30 0 pwl(0 {vdd - unit_level30} {step_at} {vdd - unit_level30} {step_at + 2e-11} {vdd - unit_after30})
.param unit_level31 = 0
.param unit_after31 = 0
Vunitb31 unitb31 0 pwl(0 {vdd - unit_level31} {step_at} {vdd - unit_level31} {step_at + 2e-11} {vdd - unit_after31})

* segment lines
* The segment lines keep their inverters. With sources on them, band 0 at code 1023 ran 370 ppm
* faster at tt (10.0331 against 10.0294 GHz), through the off switches' gates.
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
Xbias en vbp vdd_aux 0 bias
Xdac bitb0 bitb1 bitb2 bitb3 bitb4 unitb1 unitb2 unitb3 unitb4 unitb5 unitb6 unitb7 unitb8 unitb9 unitb10 unitb11 unitb12 unitb13 unitb14 unitb15 unitb16 unitb17 unitb18 unitb19 unitb20 unitb21 unitb22 unitb23 unitb24 unitb25 unitb26 unitb27 unitb28 unitb29 unitb30 unitb31 vbp dac_out vdd_aux 0 dac
Vsense dac_out vctl 0
.include $ROOT/levels/vco.sp
Xvco vctl seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 n1 n2 n3 vdd_ring 0 vco

* wire loads
Cw_vctl vctl 0 {cwire*cfac}
Cw_vbp vbp 0 {cwire*cfac}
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
* code 0 and high at ss code 396. Guesses on the bias and control nets at the typical point, with a
* 100 MOhm shunt on every node and the default sparse solver, solve the band and code cases.
* Once the starving devices grew, KLU left no operating point at code 524 at ff with this shunt,
* and a 1 GOhm shunt none at code 460 at ff and code 396 at tt. The shunt draws under 5 nA from
* vctl, a quarter of an LSB. The direct solution gets 100
* iterations before gmin stepping. In the runs examined it never converged within the 1000 it had
* before, and those cost about a third of each run. With the segmented DAC these settings found
* no operating point at band 9, code 0, at tt, where a 1 GOhm shunt, KLU or the default
* iteration limits each did, so weft.vco tries those in turn when a run fails.
.nodeset v(vbp)=0.48 v(vctl)=0.4 v(n1)={vdd/2} v(n2)={vdd/2} v(n3)={vdd/2}
* The divider cell's keepers latch its precharged nodes, and with its clock at the ring's balance
* point that latch left no operating point at ff. Holding both precharged nodes high, their state
* at a clock edge, solves it.
.ic v(xdivider.ta)={vdd} v(xdivider.tm)={vdd}
.options method=trap itl1=100 itl6=1000 rshunt=1e8
