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
Ntrim3_p trimb3 trim3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ntrim3_n trimb3 trim3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control

* sense of the control current
* The sense stack sets I_cp/I_ctl, so change its nfin (or the unit diodes) to move the ratio.
* Its gate sees vctl through a 20 ns filter, so the pump's own charge on vctl does not move its
* current within a pulse and the gain stays the same for both signs. The filter's current is
* drawn from vctl through the pump's own port, so keep its resistor large: at 200k a 1 mV
* settling step of vctl adds 0.016 fC a cycle to the pump's charge.
Rsense vctl sense_gate {2meg*rfac}
Csense sense_gate vss {10f*cfac}
Nsense_a sense_mid sense_gate vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; 0.2 of the ring diode
Nsense_b sense_en sense_gate sense_mid vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=3.4e-08 pdej=3.4e-08  ; 0.2 of the ring diode
Nsense_sw vbp en sense_en vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; cuts the sense current when off

* up unit diode
Npdiode_a pdiode_mid vbp vdd vdd pmos_rvt l=20n nfin=5 asej=4.59e-15 adej=2.3e-15 psej=2.03e-07 pdej=3.4e-08  ; five units
Npdiode_b vbp vbp pdiode_mid vdd pmos_rvt l=20n nfin=5 asej=2.3e-15 adej=4.59e-15 psej=3.4e-08 pdej=2.03e-07  ; five units
Npoff vbp en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; parks the up sources when off

* down unit diode
* Set the down unit to 14/15 of the up unit. In the 30 ps pulses at zero phase error the up
* switch passes about 9% less charge than the down switch at equal units.
Ndcopy_a dcopy_mid vbp vdd vdd pmos_rvt l=20n nfin=14 asej=1.29e-14 adej=6.43e-15 psej=4.46e-07 pdej=3.4e-08  ; 14/5 of the up unit diode
Ndcopy_b vbn vbp dcopy_mid vdd pmos_rvt l=20n nfin=14 asej=6.43e-15 adej=1.29e-14 psej=3.4e-08 pdej=4.46e-07  ; 14/5 of the up unit diode
Nndiode_a ndiode_mid vbn vss vss nmos_rvt l=20n nfin=15 asej=1.38e-14 adej=6.88e-15 psej=4.73e-07 pdej=3.4e-08  ; 15 fins take the 14/5 copy
Nndiode_b vbn vbn ndiode_mid vss nmos_rvt l=20n nfin=15 asej=6.88e-15 adej=1.38e-14 psej=3.4e-08 pdej=4.73e-07  ; 15 fins take the 14/5 copy
Nnoff vbn enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; parks the down sources when off

* dump node replica of vctl
* The replica diode runs at the ring diode's current density, so the idle sources see about vctl.
Nrcopy_a rcopy_mid vbp vdd vdd pmos_rvt l=20n nfin=25 asej=2.29e-14 adej=1.15e-14 psej=7.43e-07 pdej=3.4e-08  ; the whole I_ctl
Nrcopy_b vrep vbp rcopy_mid vdd pmos_rvt l=20n nfin=25 asej=1.15e-14 adej=2.29e-14 psej=3.4e-08 pdej=7.43e-07  ; the whole I_ctl
Nrdiode_a rdiode_mid vrep vss vss nmos_rvt l=20n nfin=10 asej=9.18e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.4e-08  ; same as the ring diode
Nrdiode_b vrep vrep rdiode_mid vss nmos_rvt l=20n nfin=10 asej=4.59e-15 adej=9.18e-15 psej=3.4e-08 pdej=3.38e-07  ; same as the ring diode

* up base leg
Nupbase_a upbase_mid vbp vdd vdd pmos_rvt l=20n nfin=5 asej=4.59e-15 adej=2.3e-15 psej=2.03e-07 pdej=3.4e-08  ; five units
Nupbase_b up_src vbp upbase_mid vdd pmos_rvt l=20n nfin=5 asej=2.3e-15 adej=4.59e-15 psej=3.4e-08 pdej=2.03e-07  ; five units

* up trim legs
Nup0_a up0_mid vbp vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; one unit
Nup0_b up0_leg vbp up0_mid vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  ; one unit
Nup0_sw up_src trimb0 up0_leg vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; small drop at the unit current
Nup1_a up1_mid vbp vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; two units
Nup1_b up1_leg vbp up1_mid vdd pmos_rvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=3.4e-08 pdej=3.4e-08  ; two units
Nup1_sw up_src trimb1 up1_leg vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; small drop at the unit current
Nup2_a up2_mid vbp vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=1.84e-15 psej=1.76e-07 pdej=3.4e-08  ; four units
Nup2_b up2_leg vbp up2_mid vdd pmos_rvt l=20n nfin=4 asej=1.84e-15 adej=1.84e-15 psej=3.4e-08 pdej=3.4e-08  ; four units
Nup2_sw up_src trimb2 up2_leg vdd pmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; small drop at the unit current
Nup3_a up3_mid vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08  ; eight units
Nup3_b up3_leg vbp up3_mid vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=3.67e-15 psej=3.4e-08 pdej=3.4e-08  ; eight units
Nup3_sw up_src trimb3 up3_leg vdd pmos_rvt l=20n nfin=4 asej=1.84e-15 adej=3.67e-15 psej=3.4e-08 pdej=1.76e-07  ; small drop at the unit current

* down base leg
Ndnbase_a dnbase_mid vbn vss vss nmos_rvt l=20n nfin=5 asej=4.59e-15 adej=2.3e-15 psej=2.03e-07 pdej=3.4e-08  ; five units
Ndnbase_b dn_src vbn dnbase_mid vss nmos_rvt l=20n nfin=5 asej=2.3e-15 adej=4.59e-15 psej=3.4e-08 pdej=2.03e-07  ; five units

* down trim legs
Ndn0_a dn0_mid vbn vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; one unit
Ndn0_b dn0_leg vbn dn0_mid vss nmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  ; one unit
Ndn0_sw dn_src trim0 dn0_leg vss nmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; small drop at the unit current
Ndn1_a dn1_mid vbn vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; two units
Ndn1_b dn1_leg vbn dn1_mid vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=3.4e-08 pdej=3.4e-08  ; two units
Ndn1_sw dn_src trim1 dn1_leg vss nmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; small drop at the unit current
Ndn2_a dn2_mid vbn vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=1.84e-15 psej=1.76e-07 pdej=3.4e-08  ; four units
Ndn2_b dn2_leg vbn dn2_mid vss nmos_rvt l=20n nfin=4 asej=1.84e-15 adej=1.84e-15 psej=3.4e-08 pdej=3.4e-08  ; four units
Ndn2_sw dn_src trim2 dn2_leg vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; small drop at the unit current
Ndn3_a dn3_mid vbn vss vss nmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08  ; eight units
Ndn3_b dn3_leg vbn dn3_mid vss nmos_rvt l=20n nfin=8 asej=3.67e-15 adej=3.67e-15 psej=3.4e-08 pdej=3.4e-08  ; eight units
Ndn3_sw dn_src trim3 dn3_leg vss nmos_rvt l=20n nfin=4 asej=1.84e-15 adej=3.67e-15 psej=3.4e-08 pdej=1.76e-07  ; small drop at the unit current

* gated steering drive
* The enable gates the steering as well as parking the mirrors. The detector keeps firing while
* the pump is off, and an ungated main switch would pull its source node from vrep up to vctl at
* every edge. The static enable input sits next to the rail in each stack. The down gate's PMOS
* stack has twice the fins of the up gate's NMOS stack, which matches the two paths' added delay
* and keeps the 14/15 down unit balanced at zero phase error.
Nup_gate_pa up_gate up vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; opens the main switch
Nup_gate_pb up_gate en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; holds the main switch open when off
Nup_gate_na up_gate up up_gate_mid vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; stacked pair closes the main switch
Nup_gate_nb up_gate_mid en vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; stacked pair closes the main switch
Ndn_gate_pa dn_gate dnb dn_gate_mid vdd pmos_rvt l=20n nfin=4 asej=1.84e-15 adej=3.67e-15 psej=3.4e-08 pdej=1.76e-07  ; twice the up stack for the weaker PMOS
Ndn_gate_pb dn_gate_mid enb vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=1.84e-15 psej=1.76e-07 pdej=3.4e-08  ; twice the up stack for the weaker PMOS
Ndn_gate_na dn_gate dnb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; opens the main switch
Ndn_gate_nb dn_gate enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; holds the main switch open when off

* dump gate drivers
* Each dump gate is derived from its own main gate, so the dump lets go only after the main switch
* has closed. A source node left floating for even a few ps is discharged by its legs and then
* draws that charge out of vctl.
Nup_dgp up_dgate up_gate vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; one inverter of lag
Nup_dgn up_dgate up_gate vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; one inverter of lag
Ndn_dgp dn_dgate dn_gate vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; one inverter of lag
Ndn_dgn dn_dgate dn_gate vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; one inverter of lag

* steering switches
Nup_main vctl up_gate up_src vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; low threshold for headroom at vctl
Nup_dump vrep up_dgate up_src vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; same as the main switch
Ndn_main vctl dn_gate dn_src vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; low threshold for headroom at vctl
Ndn_dump vrep dn_dgate dn_src vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; same as the main switch

* wire loads
Cw_enb enb vss {cwire*cfac}
Cw_trimb0 trimb0 vss {cwire*cfac}
Cw_trimb1 trimb1 vss {cwire*cfac}
Cw_trimb2 trimb2 vss {cwire*cfac}
Cw_trimb3 trimb3 vss {cwire*cfac}
Cw_sense_gate sense_gate vss {cwire*cfac}
Cw_sense_mid sense_mid vss {cwire*cfac}
Cw_sense_en sense_en vss {cwire*cfac}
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
Cw_up3_mid up3_mid vss {cwire*cfac}
Cw_up3_leg up3_leg vss {cwire*cfac}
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
Cw_dn3_mid dn3_mid vss {cwire*cfac}
Cw_dn3_leg dn3_leg vss {cwire*cfac}
Cw_dn_src dn_src vss {cwire*cfac}

.ends cp
