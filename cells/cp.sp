* proportional charge pump
.subckt cp up upb dn dnb en trim0 trim1 trim2 trim3 vctl vdd vss

* control inverters
Nen_p enb en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Nen_n enb en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ntrim0_p trimb0 trim0 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ntrim0_n trimb0 trim0 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ntrim1_p trimb1 trim1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ntrim1_n trimb1 trim1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ntrim2_p trimb2 trim2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ntrim2_n trimb2 trim2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control

* sense of the control current
* The sense stacks and the unit diode set I_cp/I_ctl. At trim 8 the two stacks (7 and 9 fins
* against the ring diode's 10) draw 1.6 I_ctl from the 29-fin unit diode, and the 19-fin base leg
* copies 19/29 of it. Less the drop across the sources and switches, the ratio is 0.96 at the tt
* lock point. To move the ratio, change the unit diode's fin count (one fin is about 3.5%) and
* keep the replica copies near its fin count over 1.6 and over 0.7. Trim bit 3 switches in the
* second stack. It is larger than the first so that code 8 stays above code 7, and the base leg
* is smaller than the three trim legs together so that code 15 passes twice code 8.
* The gates see vctl through a 20 ns filter, so the pump's own charge on vctl does not move its
* current within a pulse and the gain stays the same for both signs. The filter's current is
* drawn from vctl through the pump's own port, so keep its resistor large: at 200k a 1 mV
* settling step of vctl adds 0.016 fC a cycle to the pump's charge.
Rsense vctl sense_gate {2meg*rfac}
Csense sense_gate vss {10f*cfac}
Nsense_a sense_mid sense_gate vss vss nmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 0.7 of the ring diode's fins
Nsense_b sense_en sense_gate sense_mid vss nmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 0.7 of the ring diode's fins
Nsense_hi_a sense_hi_mid sense_gate vss vss nmos_rvt l=20n nfin=9 asej=8.26e-15 adej=4.13e-15 psej=3.11e-07 pdej=3.4e-08  ; 0.9 of the ring diode's fins
Nsense_hi_b sense_hi sense_gate sense_hi_mid vss nmos_rvt l=20n nfin=9 asej=4.13e-15 adej=4.13e-15 psej=3.4e-08 pdej=3.4e-08  ; 0.9 of the ring diode's fins
Nsense_hi_sw sense_en trim3 sense_hi vss nmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07  ; on for codes 8 to 15, wide for a small drop
Nsense_sw vbp en sense_en vss nmos_rvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07  ; cuts the sense current when off, wide for both stacks

* up unit diode
Npdiode_a pdiode_mid vbp vdd vdd pmos_rvt l=20n nfin=29 asej=2.66e-14 adej=1.33e-14 psej=8.51e-07 pdej=3.4e-08  ; sets the ratio
Npdiode_b vbp vbp pdiode_mid vdd pmos_rvt l=20n nfin=29 asej=1.33e-14 adej=2.66e-14 psej=3.4e-08 pdej=8.51e-07  ; sets the ratio
Npoff vbp en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; parks the up sources when off

* down unit diode
* Set the down unit to 14/15 of the up unit. In the short pulses at zero phase error the up
* switch passes less charge than the down switch at equal units.
Ndcopy_a dcopy_mid vbp vdd vdd pmos_rvt l=20n nfin=14 asej=1.29e-14 adej=6.43e-15 psej=4.46e-07 pdej=3.4e-08  ; 14 fins of the unit diode's current
Ndcopy_b vbn vbp dcopy_mid vdd pmos_rvt l=20n nfin=14 asej=6.43e-15 adej=1.29e-14 psej=3.4e-08 pdej=4.46e-07  ; 14 fins of the unit diode's current
Nndiode_a ndiode_mid vbn vss vss nmos_rvt l=20n nfin=15 asej=1.38e-14 adej=6.88e-15 psej=4.73e-07 pdej=3.4e-08  ; 15 fins take the 14-fin copy
Nndiode_b vbn vbn ndiode_mid vss nmos_rvt l=20n nfin=15 asej=6.88e-15 adej=1.38e-14 psej=3.4e-08 pdej=4.73e-07  ; 15 fins take the 14-fin copy
Nnoff vbn enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; parks the down sources when off

* dump node replica of vctl
* The replica diode runs at the ring diode's current density, so the idle sources see about vctl.
* Trim bit 3 raises the unit current 1.6/0.7 times, so it switches out part of the copy.
Nrcopy_a rcopy_mid vbp vdd vdd pmos_rvt l=20n nfin=18 asej=1.65e-14 adej=8.26e-15 psej=5.54e-07 pdej=3.4e-08  ; I_ctl with bit 3 set, 29/1.6 fins
Nrcopy_b vrep vbp rcopy_mid vdd pmos_rvt l=20n nfin=18 asej=8.26e-15 adej=1.65e-14 psej=3.4e-08 pdej=5.54e-07  ; I_ctl with bit 3 set, 29/1.6 fins
Nrcopy_lo_a rcopy_lo_mid vbp vdd vdd pmos_rvt l=20n nfin=23 asej=2.11e-14 adej=1.06e-14 psej=6.89e-07 pdej=3.4e-08  ; adds the rest of 29/0.7 fins with bit 3 clear
Nrcopy_lo_b rcopy_lo vbp rcopy_lo_mid vdd pmos_rvt l=20n nfin=23 asej=1.06e-14 adej=1.06e-14 psej=3.4e-08 pdej=3.4e-08  ; adds the rest of 29/0.7 fins with bit 3 clear
Nrcopy_lo_sw vrep trim3 rcopy_lo vdd pmos_rvt l=20n nfin=4 asej=1.84e-15 adej=3.67e-15 psej=3.4e-08 pdej=1.76e-07  ; on with bit 3 clear
Nrdiode_a rdiode_mid vrep vss vss nmos_rvt l=20n nfin=10 asej=9.18e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.4e-08  ; same as the ring diode
Nrdiode_b vrep vrep rdiode_mid vss nmos_rvt l=20n nfin=10 asej=4.59e-15 adej=9.18e-15 psej=3.4e-08 pdej=3.38e-07  ; same as the ring diode

* up base leg
Nupbase_a upbase_mid vbp vdd vdd pmos_rvt l=20n nfin=19 asej=1.74e-14 adej=8.72e-15 psej=5.81e-07 pdej=3.4e-08  ; base of the trim, 19 fins against the legs' 21
Nupbase_b up_src vbp upbase_mid vdd pmos_rvt l=20n nfin=19 asej=8.72e-15 adej=1.74e-14 psej=3.4e-08 pdej=5.81e-07  ; base of the trim, 19 fins against the legs' 21

* up trim legs
Nup0_a up0_mid vbp vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=1.38e-15 psej=1.49e-07 pdej=3.4e-08  ; one unit of three fins
Nup0_b up0_leg vbp up0_mid vdd pmos_rvt l=20n nfin=3 asej=1.38e-15 adej=1.38e-15 psej=3.4e-08 pdej=3.4e-08  ; one unit of three fins
Nup0_sw up_src trimb0 up0_leg vdd pmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; small drop at the unit current
Nup1_a up1_mid vbp vdd vdd pmos_rvt l=20n nfin=6 asej=5.51e-15 adej=2.75e-15 psej=2.3e-07 pdej=3.4e-08  ; two units
Nup1_b up1_leg vbp up1_mid vdd pmos_rvt l=20n nfin=6 asej=2.75e-15 adej=2.75e-15 psej=3.4e-08 pdej=3.4e-08  ; two units
Nup1_sw up_src trimb1 up1_leg vdd pmos_rvt l=20n nfin=3 asej=1.38e-15 adej=2.75e-15 psej=3.4e-08 pdej=1.49e-07  ; small drop at the unit current
Nup2_a up2_mid vbp vdd vdd pmos_rvt l=20n nfin=12 asej=1.1e-14 adej=5.51e-15 psej=3.92e-07 pdej=3.4e-08  ; four units
Nup2_b up2_leg vbp up2_mid vdd pmos_rvt l=20n nfin=12 asej=5.51e-15 adej=5.51e-15 psej=3.4e-08 pdej=3.4e-08  ; four units
Nup2_sw up_src trimb2 up2_leg vdd pmos_rvt l=20n nfin=6 asej=2.75e-15 adej=5.51e-15 psej=3.4e-08 pdej=2.3e-07  ; small drop at the unit current

* down base leg
Ndnbase_a dnbase_mid vbn vss vss nmos_rvt l=20n nfin=19 asej=1.74e-14 adej=8.72e-15 psej=5.81e-07 pdej=3.4e-08  ; base of the trim, 19 fins against the legs' 21
Ndnbase_b dn_src vbn dnbase_mid vss nmos_rvt l=20n nfin=19 asej=8.72e-15 adej=1.74e-14 psej=3.4e-08 pdej=5.81e-07  ; base of the trim, 19 fins against the legs' 21

* down trim legs
Ndn0_a dn0_mid vbn vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=1.38e-15 psej=1.49e-07 pdej=3.4e-08  ; one unit of three fins
Ndn0_b dn0_leg vbn dn0_mid vss nmos_rvt l=20n nfin=3 asej=1.38e-15 adej=1.38e-15 psej=3.4e-08 pdej=3.4e-08  ; one unit of three fins
Ndn0_sw dn_src trim0 dn0_leg vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; small drop at the unit current
Ndn1_a dn1_mid vbn vss vss nmos_rvt l=20n nfin=6 asej=5.51e-15 adej=2.75e-15 psej=2.3e-07 pdej=3.4e-08  ; two units
Ndn1_b dn1_leg vbn dn1_mid vss nmos_rvt l=20n nfin=6 asej=2.75e-15 adej=2.75e-15 psej=3.4e-08 pdej=3.4e-08  ; two units
Ndn1_sw dn_src trim1 dn1_leg vss nmos_rvt l=20n nfin=3 asej=1.38e-15 adej=2.75e-15 psej=3.4e-08 pdej=1.49e-07  ; small drop at the unit current
Ndn2_a dn2_mid vbn vss vss nmos_rvt l=20n nfin=12 asej=1.1e-14 adej=5.51e-15 psej=3.92e-07 pdej=3.4e-08  ; four units
Ndn2_b dn2_leg vbn dn2_mid vss nmos_rvt l=20n nfin=12 asej=5.51e-15 adej=5.51e-15 psej=3.4e-08 pdej=3.4e-08  ; four units
Ndn2_sw dn_src trim2 dn2_leg vss nmos_rvt l=20n nfin=6 asej=2.75e-15 adej=5.51e-15 psej=3.4e-08 pdej=2.3e-07  ; small drop at the unit current
* gated steering drive
* The enable gates the steering as well as parking the mirrors. The detector keeps firing while
* the pump is off, and an ungated main switch would pull its source node from vrep up to vctl at
* every edge. The static enable input sits next to the rail in each stack. The down gate's PMOS
* stack has twice the fins of the up gate's NMOS stack, which matches the two paths' added delay
* and keeps the 14/15 down unit balanced at zero phase error.
Nup_gate_pa up_gate up vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; opens the main switch
Nup_gate_pb up_gate en vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; holds the main switch open when off
Nup_gate_na up_gate up up_gate_mid vss nmos_rvt l=20n nfin=4 asej=1.84e-15 adej=3.67e-15 psej=3.4e-08 pdej=1.76e-07  ; stacked pair closes the main switch
Nup_gate_nb up_gate_mid en vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=1.84e-15 psej=1.76e-07 pdej=3.4e-08  ; stacked pair closes the main switch
Ndn_gate_pa dn_gate dnb dn_gate_mid vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07  ; twice the up stack for the weaker PMOS
Ndn_gate_pb dn_gate_mid enb vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08  ; twice the up stack for the weaker PMOS
Ndn_gate_na dn_gate dnb vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; opens the main switch
Ndn_gate_nb dn_gate enb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; holds the main switch open when off

* dump gate drivers
* Each dump gate is derived from its own main gate, so the dump lets go only after the main switch
* has closed. A source node left floating for even a few ps is discharged by its legs and then
* draws that charge out of vctl.
Nup_dgp up_dgate up_gate vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; one inverter of lag, drives the six-fin dump switch
Nup_dgn up_dgate up_gate vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; one inverter of lag, drives the six-fin dump switch
Ndn_dgp dn_dgate dn_gate vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; one inverter of lag, drives the six-fin dump switch
Ndn_dgn dn_dgate dn_gate vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; one inverter of lag, drives the six-fin dump switch

* steering switches
* The main switches carry up to twice I_ctl at code 15, so they are six fins wide. At ss the up
* source then loses 6% of its current from 0.46 to 0.51 V, where the two-fin switches lost 15%.
Nup_main vctl up_gate up_src vdd pmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07  ; low threshold and six fins for headroom at vctl
Nup_dump vrep up_dgate up_src vdd pmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07  ; same as the main switch
Ndn_main vctl dn_gate dn_src vss nmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07  ; low threshold and six fins for headroom at vctl
Ndn_dump vrep dn_dgate dn_src vss nmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07  ; same as the main switch

* wire loads
Cw_enb enb vss {cwire*cfac}
Cw_trimb0 trimb0 vss {cwire*cfac}
Cw_trimb1 trimb1 vss {cwire*cfac}
Cw_trimb2 trimb2 vss {cwire*cfac}
Cw_sense_gate sense_gate vss {cwire*cfac}
Cw_sense_mid sense_mid vss {cwire*cfac}
Cw_sense_en sense_en vss {cwire*cfac}
Cw_sense_hi_mid sense_hi_mid vss {cwire*cfac}
Cw_sense_hi sense_hi vss {cwire*cfac}
Cw_rcopy_lo_mid rcopy_lo_mid vss {cwire*cfac}
Cw_rcopy_lo rcopy_lo vss {cwire*cfac}
Cw_vbp vbp vss {cwire*cfac}
Cw_pdiode_mid pdiode_mid vss {cwire*cfac}
Cw_dcopy_mid dcopy_mid vss {cwire*cfac}
Cw_vbn vbn vss {cwire*cfac}
Cw_ndiode_mid ndiode_mid vss {cwire*cfac}
Cw_rcopy_mid rcopy_mid vss {cwire*cfac}
Cw_vrep vrep vss {cwire*cfac}
Cw_rdiode_mid rdiode_mid vss {cwire*cfac}
Cw_upbase_mid upbase_mid vss {cwire*cfac}
Cw_up0_mid up0_mid vss {cwire*cfac}
Cw_up0_leg up0_leg vss {cwire*cfac}
Cw_up1_mid up1_mid vss {cwire*cfac}
Cw_up1_leg up1_leg vss {cwire*cfac}
Cw_up2_mid up2_mid vss {cwire*cfac}
Cw_up2_leg up2_leg vss {cwire*cfac}
Cw_up_gate up_gate vss {cwire*cfac}
Cw_up_gate_mid up_gate_mid vss {cwire*cfac}
Cw_dn_gate dn_gate vss {cwire*cfac}
Cw_dn_gate_mid dn_gate_mid vss {cwire*cfac}
Cw_up_dgate up_dgate vss {cwire*cfac}
Cw_dn_dgate dn_dgate vss {cwire*cfac}
Cw_up_src up_src vss {cwire*cfac}
Cw_dnbase_mid dnbase_mid vss {cwire*cfac}
Cw_dn0_mid dn0_mid vss {cwire*cfac}
Cw_dn0_leg dn0_leg vss {cwire*cfac}
Cw_dn1_mid dn1_mid vss {cwire*cfac}
Cw_dn1_leg dn1_leg vss {cwire*cfac}
Cw_dn2_mid dn2_mid vss {cwire*cfac}
Cw_dn2_leg dn2_leg vss {cwire*cfac}
Cw_dn_src dn_src vss {cwire*cfac}

.ends cp
