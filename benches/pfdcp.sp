* detector and pump charge sweep

* supplies
Vcore vdd 0 {vdd}
Vaux vdd_aux 0 {vdd}
Vdrive vdd_drive 0 {vdd}

* logic-level driver
.subckt drive in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; stands in for an ASAP7 inverter
Nn out in vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; stands in for an ASAP7 inverter
.ends drive

* clock sources
* Each source is the complement of its clock, because the driver inverts. The sweep writes both
* sources as one long clock pattern, a phase error a cycle.
Vref_src ref_src 0 {vdd}
Vfb_src fb_src 0 {vdd}

* clock drivers
Xdrive_ref ref_src ref vdd_drive 0 drive
Xdrive_fb fb_src fb vdd_drive 0 drive

* pump enable at trim 8
* The pump has its own enable, as in the core, so a run with the pump off keeps the DAC's current
* flowing and vctl where the band search leaves it. The sweep writes the enable's pattern.
Vcp_enb cp_enb 0 0
Xdrive_cp_en cp_enb cp_en vdd_drive 0 drive
Vtrimb0 trimb0 0 {vdd}
Xdrive_trim0 trimb0 trim0 vdd_drive 0 drive
Vtrimb1 trimb1 0 {vdd}
Xdrive_trim1 trimb1 trim1 vdd_drive 0 drive
Vtrimb2 trimb2 0 {vdd}
Xdrive_trim2 trimb2 trim2 vdd_drive 0 drive
Vtrimb3 trimb3 0 0
Xdrive_trim3 trimb3 trim3 vdd_drive 0 drive

* detector and pump
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb cp_en trim0 trim1 trim2 trim3 cp_out vdd 0 cp
Vcharge cp_out vctl 0

* DAC and bias at code 512
* Unary cells 1 to 16 steer and the binary bits are off. Two drivers hold the lines, because
* with the lines on ideal sources the operating point failed through gmin and source stepping.
* The DAC's current reaches vctl through Vdac_out. Only the load run keeps this block, and each
* charge run puts the block's equivalent at vctl in its place.
* Without the bias's vbn leg the operating point at ss went to nan through gmin and source
* stepping. A guess of vbp at 0.6 of the supply, the 0.40 V that the bias with that leg solved at
* ss, lets it converge.
Vbias_enb bias_enb 0 0
Xdrive_bias_en bias_enb bias_en vdd_drive 0 drive
Vdac_onb dac_onb 0 {vdd}
Xdrive_dac_on dac_onb dac_on vdd_drive 0 drive
Vdac_offb dac_offb 0 0
Xdrive_dac_off dac_offb dac_off vdd_drive 0 drive
Xbias bias_en vbp vdd_aux 0 bias
Xdac dac_off dac_off dac_off dac_off dac_off dac_on dac_on dac_on dac_on dac_on dac_on dac_on dac_on dac_on dac_on dac_on dac_on dac_on dac_on dac_on dac_on
+ dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off vbp dac_out vdd_aux 0 dac
Vdac_out dac_out vctl 0
Cw_bias_en bias_en 0 {cwire*cfac}
Cw_vbp vbp 0 {cwire*cfac}
.nodeset v(vbp)={0.6*vdd}

* control node load
Xring vctl n1 n2 n3 vdd_aux 0 ring

* ring held still
* Each stage's output carries 1 uF, so the ring rests at its operating point and loads vctl
* with its diode, ripple capacitor and starving gates without oscillating. At the same 2 ps cap
* the running ring cost 1.6 times the CPU time (a five-cycle run at tt, 91 s against 56 s).
* Against the running ring in a whole sweep at tt, in the same order, charges of 0.15 fC and more
* moved by at most 0.36%, and the smaller ones by at most 0.0006 fC. K moved from 0.022538 to
* 0.022533 fC/ps, the gain error from 4.205% to 4.262%, slope_small_ratio from 0.90199 to
* 0.90143 and off_charge_ratio from 0.00049871 to 0.0005049, and overlap_ps stayed at 27.7.
* Steps of 5 ps or more moved the charges by up to 0.04 fC or stopped on a too-small step at a
* clock edge, so the cap stays at 2 ps.
Chold_n1 n1 0 1u
Chold_n2 n2 0 1u
Chold_n3 n3 0 1u

* wire loads
Cw_ref ref 0 {cwire*cfac}
Cw_fb fb 0 {cwire*cfac}
Cw_up up 0 {cwire*cfac}
Cw_upb upb 0 {cwire*cfac}
Cw_dn dn 0 {cwire*cfac}
Cw_dnb dnb 0 {cwire*cfac}
Cw_cp_en cp_en 0 {cwire*cfac}
Cw_trim0 trim0 0 {cwire*cfac}
Cw_trim1 trim1 0 {cwire*cfac}
Cw_trim2 trim2 0 {cwire*cfac}
Cw_trim3 trim3 0 {cwire*cfac}
Cw_vctl vctl 0 {cwire*cfac}
Cw_n1 n1 0 {cwire*cfac}
Cw_n2 n2 0 {cwire*cfac}
Cw_n3 n3 0 {cwire*cfac}

* detector at rest
* Both clocks start low, so both halves rest armed with their state nodes clear. Each half's
* state node and keeper form a latch with two solutions, and from no guess at all the operating
* point at ss with the detector's gating slip (a planted fault) failed through gmin and source
* stepping. The guesses name the rest state, which the operating point then finds.
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.up_s)={vdd} v(xpfd.dn_s)={vdd} v(xpfd.up_x)={vdd} v(xpfd.dn_x)={vdd}

.control
* integration and operating point
* Gear at a 2 ps step lands within 0.002 fC of trap at 1 ps. Trap at 5 ps misses by about
* 0.02 fC and at times stops on a too-small step. Gear at 4 ps ran 1.75 times faster, but its
* charges moved by 0.01 to 0.045 fC against a 1.9 ps cap, as much as two 1 ps steps near zero. The shunts keep the operating point's gmin
* stepping clear of singular matrices. With the pump off at ss, 1e12 was too weak to find an
* operating point, because the parked pump leaves its replica and source nodes on leakage alone.
* At 1e10 the shunt on the pump's output adds about 0.0001 fC to a window's charge.
option method=gear
option rshunt=1e10

* charge of each cycle
* The sweep replaces this line with the whole run and one charge window a phase error.
tran 2p 4n
echo weft_run_complete
.endc
