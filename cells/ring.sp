* current-starved ring oscillator
.subckt ring vctl n1 n2 n3 vdd vss

* control diode and ripple capacitor
Ndiode_a vctl vctl diode_mid vss nmos_rvt l=20n nfin=10 asej=4.59e-15 adej=9.18e-15 psej=3.4e-08 pdej=3.38e-07  ; fixed control diode, two-gate stack
Ndiode_b diode_mid vctl vss vss nmos_rvt l=20n nfin=10 asej=9.18e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.4e-08  ; fixed control diode, two-gate stack
Crip vctl vss {410f*cfac}  ; the running ring's starving gates add about 140 fF, and 347 uS of diode conductance then puts the vctl pole near 100 MHz at tt

* PMOS starving bias
Nmirror_a vbpr vctl mirror_mid vss nmos_rvt l=20n nfin=10 asej=4.59e-15 adej=9.18e-15 psej=3.4e-08 pdej=3.38e-07  ; copies I_ctl one to one
Nmirror_b mirror_mid vctl vss vss nmos_rvt l=20n nfin=10 asej=9.18e-15 adej=4.59e-15 psej=3.38e-07 pdej=3.4e-08  ; copies I_ctl one to one
Npdiode_a pdiode_mid vbpr vdd vdd pmos_rvt l=20n nfin=13 asej=1.19e-14 adej=5.97e-15 psej=4.19e-07 pdej=3.4e-08  ; PMOS fin carries about 0.77 of an NMOS fin
Npdiode_b vbpr vbpr pdiode_mid vdd pmos_rvt l=20n nfin=13 asej=5.97e-15 adej=1.19e-14 psej=3.4e-08 pdej=4.19e-07  ; PMOS fin carries about 0.77 of an NMOS fin

* stage 1
Nps1_a ps1_mid vbpr vdd vdd pmos_rvt l=20n nfin=611 asej=5.61e-13 adej=2.8e-13 psej=1.66e-05 pdej=3.4e-08  ; 47x the PMOS diode, lifts band 0 past 7.9 GHz at ss
Nps1_b ps1 vbpr ps1_mid vdd pmos_rvt l=20n nfin=611 asej=2.8e-13 adej=2.8e-13 psej=3.4e-08 pdej=3.4e-08  ; 47x the PMOS diode, lifts band 0 past 7.9 GHz at ss
Npi1_a pi1_mid n3 ps1 vdd pmos_rvt l=20n nfin=105 asej=4.82e-14 adej=4.82e-14 psej=3.4e-08 pdej=3.4e-08  ; stacked for flicker, wider loads its own node and slows band 0
Npi1_b n1 n3 pi1_mid vdd pmos_rvt l=20n nfin=105 asej=4.82e-14 adej=9.64e-14 psej=3.4e-08 pdej=2.9e-06  ; stacked for flicker, wider loads its own node and slows band 0
Nni1_a n1 n3 ni1_mid vss nmos_rvt l=20n nfin=90 asej=4.13e-14 adej=8.26e-14 psej=3.4e-08 pdej=2.5e-06  ; stacked for flicker, wider loads its own node and slows band 0
Nni1_b ni1_mid n3 ns1 vss nmos_rvt l=20n nfin=90 asej=4.13e-14 adej=4.13e-14 psej=3.4e-08 pdej=3.4e-08  ; stacked for flicker, wider loads its own node and slows band 0
Nns1_a ns1 vctl ns1_mid vss nmos_rvt l=20n nfin=470 asej=2.16e-13 adej=2.16e-13 psej=3.4e-08 pdej=3.4e-08  ; 47x the control diode, lifts band 0 past 7.9 GHz at ss
Nns1_b ns1_mid vctl vss vss nmos_rvt l=20n nfin=470 asej=4.31e-13 adej=2.16e-13 psej=1.28e-05 pdej=3.4e-08  ; 47x the control diode, lifts band 0 past 7.9 GHz at ss

* stage 2
Nps2_a ps2_mid vbpr vdd vdd pmos_rvt l=20n nfin=611 asej=5.61e-13 adej=2.8e-13 psej=1.66e-05 pdej=3.4e-08  ; 47x the PMOS diode, lifts band 0 past 7.9 GHz at ss
Nps2_b ps2 vbpr ps2_mid vdd pmos_rvt l=20n nfin=611 asej=2.8e-13 adej=2.8e-13 psej=3.4e-08 pdej=3.4e-08  ; 47x the PMOS diode, lifts band 0 past 7.9 GHz at ss
Npi2_a pi2_mid n1 ps2 vdd pmos_rvt l=20n nfin=105 asej=4.82e-14 adej=4.82e-14 psej=3.4e-08 pdej=3.4e-08  ; stacked for flicker, wider loads its own node and slows band 0
Npi2_b n2 n1 pi2_mid vdd pmos_rvt l=20n nfin=105 asej=4.82e-14 adej=9.64e-14 psej=3.4e-08 pdej=2.9e-06  ; stacked for flicker, wider loads its own node and slows band 0
Nni2_a n2 n1 ni2_mid vss nmos_rvt l=20n nfin=90 asej=4.13e-14 adej=8.26e-14 psej=3.4e-08 pdej=2.5e-06  ; stacked for flicker, wider loads its own node and slows band 0
Nni2_b ni2_mid n1 ns2 vss nmos_rvt l=20n nfin=90 asej=4.13e-14 adej=4.13e-14 psej=3.4e-08 pdej=3.4e-08  ; stacked for flicker, wider loads its own node and slows band 0
Nns2_a ns2 vctl ns2_mid vss nmos_rvt l=20n nfin=470 asej=2.16e-13 adej=2.16e-13 psej=3.4e-08 pdej=3.4e-08  ; 47x the control diode, lifts band 0 past 7.9 GHz at ss
Nns2_b ns2_mid vctl vss vss nmos_rvt l=20n nfin=470 asej=4.31e-13 adej=2.16e-13 psej=1.28e-05 pdej=3.4e-08  ; 47x the control diode, lifts band 0 past 7.9 GHz at ss

* stage 3
Nps3_a ps3_mid vbpr vdd vdd pmos_rvt l=20n nfin=611 asej=5.61e-13 adej=2.8e-13 psej=1.66e-05 pdej=3.4e-08  ; 47x the PMOS diode, lifts band 0 past 7.9 GHz at ss
Nps3_b ps3 vbpr ps3_mid vdd pmos_rvt l=20n nfin=611 asej=2.8e-13 adej=2.8e-13 psej=3.4e-08 pdej=3.4e-08  ; 47x the PMOS diode, lifts band 0 past 7.9 GHz at ss
Npi3_a pi3_mid n2 ps3 vdd pmos_rvt l=20n nfin=105 asej=4.82e-14 adej=4.82e-14 psej=3.4e-08 pdej=3.4e-08  ; stacked for flicker, wider loads its own node and slows band 0
Npi3_b n3 n2 pi3_mid vdd pmos_rvt l=20n nfin=105 asej=4.82e-14 adej=9.64e-14 psej=3.4e-08 pdej=2.9e-06  ; stacked for flicker, wider loads its own node and slows band 0
Nni3_a n3 n2 ni3_mid vss nmos_rvt l=20n nfin=90 asej=4.13e-14 adej=8.26e-14 psej=3.4e-08 pdej=2.5e-06  ; stacked for flicker, wider loads its own node and slows band 0
Nni3_b ni3_mid n2 ns3 vss nmos_rvt l=20n nfin=90 asej=4.13e-14 adej=4.13e-14 psej=3.4e-08 pdej=3.4e-08  ; stacked for flicker, wider loads its own node and slows band 0
Nns3_a ns3 vctl ns3_mid vss nmos_rvt l=20n nfin=470 asej=2.16e-13 adej=2.16e-13 psej=3.4e-08 pdej=3.4e-08  ; 47x the control diode, lifts band 0 past 7.9 GHz at ss
Nns3_b ns3_mid vctl vss vss nmos_rvt l=20n nfin=470 asej=4.31e-13 adej=2.16e-13 psej=1.28e-05 pdej=3.4e-08  ; 47x the control diode, lifts band 0 past 7.9 GHz at ss

* wire loads
Cw_diode_mid diode_mid vss {cwire*cfac}
Cw_mirror_mid mirror_mid vss {cwire*cfac}
Cw_vbpr vbpr vss {cwire*cfac}
Cw_pdiode_mid pdiode_mid vss {cwire*cfac}
Cw_ps1_mid ps1_mid vss {cwire*cfac}
Cw_ps1 ps1 vss {cwire*cfac}
Cw_pi1_mid pi1_mid vss {cwire*cfac}
Cw_ni1_mid ni1_mid vss {cwire*cfac}
Cw_ns1 ns1 vss {cwire*cfac}
Cw_ns1_mid ns1_mid vss {cwire*cfac}
Cw_ps2_mid ps2_mid vss {cwire*cfac}
Cw_ps2 ps2 vss {cwire*cfac}
Cw_pi2_mid pi2_mid vss {cwire*cfac}
Cw_ni2_mid ni2_mid vss {cwire*cfac}
Cw_ns2 ns2 vss {cwire*cfac}
Cw_ns2_mid ns2_mid vss {cwire*cfac}
Cw_ps3_mid ps3_mid vss {cwire*cfac}
Cw_ps3 ps3 vss {cwire*cfac}
Cw_pi3_mid pi3_mid vss {cwire*cfac}
Cw_ni3_mid ni3_mid vss {cwire*cfac}
Cw_ns3 ns3 vss {cwire*cfac}
Cw_ns3_mid ns3_mid vss {cwire*cfac}
.ends ring
