* compensated constant-gm bias
.subckt bias en vbp vdd vss

* enable inverter
Nenb_p enb en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Nenb_n enb en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control

* constant-gm core
Npa_a pa_mid ptat_p vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08  ; eight fins of the DAC stack
Npa_b ptat_n ptat_p pa_mid vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07  ; eight fins of the DAC stack
Npb_a pb_mid ptat_p vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08  ; eight fins of the DAC stack
Npb_b ptat_p ptat_p pb_mid vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07  ; eight fins of the DAC stack
Nna_a ptat_n ptat_n na_mid vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; unit side of the 1:8 pair
Nna_b na_mid ptat_n vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; unit side of the 1:8 pair
Nnb_a ptat_p ptat_n nb_mid vss nmos_rvt l=20n nfin=16 asej=7.34e-15 adej=1.47e-14 psej=3.4e-08 pdej=5e-07  ; 8x side, weak inversion
Nnb_b nb_mid ptat_n ptat_source vss nmos_rvt l=20n nfin=16 asej=1.47e-14 adej=7.34e-15 psej=5e-07 pdej=3.4e-08  ; 8x side, weak inversion
Rgm ptat_source vss {90k*rfac}

* threshold-referenced core
* The constant-gm current rises about 1.7 times from -40 to 125 C. This core falls with
* temperature, and the sum of the two holds the ring frequency within the DAC range.
Nvt_a ctat_b ctat_a vt_mid vss nmos_rvt l=20n nfin=16 asej=7.34e-15 adej=1.47e-14 psej=3.4e-08 pdej=5e-07  ; low current density, falls with temperature
Nvt_b vt_mid ctat_a vss vss nmos_rvt l=20n nfin=16 asej=1.47e-14 adej=7.34e-15 psej=5e-07 pdej=3.4e-08  ; low current density, falls with temperature
Nfollow ctat_p ctat_b ctat_a vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07  ; low threshold keeps ctat_b below vdd at -40 C
Rvt ctat_a vss {220k*rfac}
Npc_a pc_mid ctat_p vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08  ; eight fins of the DAC stack
Npc_b ctat_p ctat_p pc_mid vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07  ; eight fins of the DAC stack
Npd_a pd_mid ctat_p vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08  ; eight fins of the DAC stack
Npd_b ctat_b ctat_p pd_mid vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07  ; eight fins of the DAC stack
Ccomp ctat_b vss {20f*cfac}

* summed output
* The output diode has eight times the fins of a 160-fin reference and carries eight times its
* current, so vbp is unchanged while the diode charges the bias line filter within the bias wait.
* Keep the factor at eight. At sixteen the larger mirror gates on ctat_a set the bias ringing
* at ff, and at thirty-two at tt as well.
* The cell has no NMOS output. The pump makes its own NMOS bias, so an NMOS diode leg here drew
* an eighth of the summed current and drove nothing, and it was removed.
Nsum_ptat_a vbp ptat_n sum_ptat_mid vss nmos_rvt l=20n nfin=16 asej=7.34e-15 adej=1.47e-14 psej=3.4e-08 pdej=5e-07  ; eight copies of the constant-gm current
Nsum_ptat_b sum_ptat_mid ptat_n vss vss nmos_rvt l=20n nfin=16 asej=1.47e-14 adej=7.34e-15 psej=5e-07 pdej=3.4e-08  ; eight copies of the constant-gm current
Nsum_vt_a vbp ctat_a sum_vt_mid vss nmos_rvt l=20n nfin=192 asej=8.81e-14 adej=1.76e-13 psej=3.4e-08 pdej=5.252e-06  ; twelve times the threshold-referenced core's current
Nsum_vt_b sum_vt_mid ctat_a vss vss nmos_rvt l=20n nfin=192 asej=1.76e-13 adej=8.81e-14 psej=5.252e-06 pdej=3.4e-08  ; twelve times the threshold-referenced core's current
Nout_a out_mid vbp vdd vdd pmos_rvt l=20n nfin=1280 asej=1.18e-12 adej=5.88e-13 psej=3.463e-05 pdej=3.4e-08  ; 160 DAC LSB fins at eight times the current
Nout_b vbp vbp out_mid vdd pmos_rvt l=20n nfin=1280 asej=5.88e-13 adej=1.18e-12 psej=3.4e-08 pdej=3.463e-05  ; 160 DAC LSB fins at eight times the current

* start-up leg
* The sense inverter fires while ptat_n of the constant-gm core sits near ground and pulls its PMOS
* gate down. A small copy of that core's current into ctat_b then starts the second core.
Nsense_p1 sense_top ptat_n vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; four-gate stack, loses to the pull-down
Nsense_p2 sense_mid1 ptat_n sense_top vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  ; four-gate stack
Nsense_p3 sense_mid2 ptat_n sense_mid1 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  ; four-gate stack
Nsense_p4 kick ptat_n sense_mid2 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; four-gate stack
Nsense_n kick ptat_n vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; wins once the core is biased
Nkick ptat_p kick kick_mid vss nmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; short pulse only
Nkick_en kick_mid en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; no start-up while disabled
Ninject_a inject_mid ptat_p vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; 1/8 of the core current, small error
Ninject_b ctat_b ptat_p inject_mid vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; 1/8 of the core current, small error

* threshold-referenced start-up leg
* The injected copy alone took 70 ns to lift ctat_b at ss. A larger copy joins it while a
* second sense inverter sees ctat_a near ground, and stops once that core runs. A hard pull
* on ctat_p instead set the core ringing at tt.
Nvsense_p1 vsense_top ctat_a vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; four-gate stack, loses to the pull-down
Nvsense_p2 vsense_mid1 ctat_a vsense_top vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  ; four-gate stack
Nvsense_p3 vsense_mid2 ctat_a vsense_mid1 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  ; four-gate stack
Nvsense_p4 vkick ctat_a vsense_mid2 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; four-gate stack
Nvsense_n vkick ctat_a vss vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; low threshold, wins at the core's 0.21 V at ff
Nvinject_a vinject_mid ptat_p vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08  ; one core current, lifts ctat_b within 15 ns at ss
Nvinject_b vinject ptat_p vinject_mid vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07  ; one core current, lifts ctat_b within 15 ns at ss
Nvinject_sw ctat_b vkick vinject vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; passes the copy while the core is off

* power down
Npoff_ptat ptat_p en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; parks the constant-gm core
Npoff_vt ctat_p en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; parks the threshold-referenced core
Npoff_out vbp en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; parks the DAC sources
Nnoff_ptat ptat_n enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; parks the constant-gm core
Nnoff_vt ctat_a enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; parks the threshold-referenced core

* wire loads
Cw_enb enb vss {cwire*cfac}
Cw_ptat_p ptat_p vss {cwire*cfac}
Cw_ptat_n ptat_n vss {cwire*cfac}
Cw_pa_mid pa_mid vss {cwire*cfac}
Cw_pb_mid pb_mid vss {cwire*cfac}
Cw_na_mid na_mid vss {cwire*cfac}
Cw_nb_mid nb_mid vss {cwire*cfac}
Cw_ptat_source ptat_source vss {cwire*cfac}
Cw_ctat_a ctat_a vss {cwire*cfac}
Cw_ctat_b ctat_b vss {cwire*cfac}
Cw_ctat_p ctat_p vss {cwire*cfac}
Cw_vt_mid vt_mid vss {cwire*cfac}
Cw_pc_mid pc_mid vss {cwire*cfac}
Cw_pd_mid pd_mid vss {cwire*cfac}
Cw_sum_ptat_mid sum_ptat_mid vss {cwire*cfac}
Cw_sum_vt_mid sum_vt_mid vss {cwire*cfac}
Cw_out_mid out_mid vss {cwire*cfac}
Cw_sense_top sense_top vss {cwire*cfac}
Cw_sense_mid1 sense_mid1 vss {cwire*cfac}
Cw_sense_mid2 sense_mid2 vss {cwire*cfac}
Cw_inject_mid inject_mid vss {cwire*cfac}
Cw_kick kick vss {cwire*cfac}
Cw_kick_mid kick_mid vss {cwire*cfac}
Cw_vsense_top vsense_top vss {cwire*cfac}
Cw_vsense_mid1 vsense_mid1 vss {cwire*cfac}
Cw_vsense_mid2 vsense_mid2 vss {cwire*cfac}
Cw_vkick vkick vss {cwire*cfac}
Cw_vinject_mid vinject_mid vss {cwire*cfac}
Cw_vinject vinject vss {cwire*cfac}
.ends bias
