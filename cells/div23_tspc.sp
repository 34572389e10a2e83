* first divide-by-2/3 cell, TSPC
.subckt div23_tspc in modin p ext out modout vdd vss

* state flop, first stage
* The stage computes the next state NOT(a + m*p) while in is low. The clocked device sits next to
* the output node, so that the stack cannot share its charge onto sa while in is high.
Nsa_a sa_top a vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; three-high stack charges sa within a half period
Nsa_m sa_mid m sa_top vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; three-high stack
Nsa_p sa_mid p sa_top vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; three-high stack
Nsa_clk sa in sa_mid vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; three-high stack
Nsa_an sa a vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; single pull-down
Nsa_mn sa m sa_low vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; two-high stack
Nsa_pn sa_low p vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; two-high stack

* state flop, precharged stage
Nta_pre ta in vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; precharge within the low phase
Nta_eval ta sa ta_low vss nmos_rvt l=20n nfin=3 asej=1.38e-15 adej=2.75e-15 psej=3.4e-08 pdej=1.49e-07  ; evaluates on the rising edge
Nta_clk ta_low in vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=1.38e-15 psej=1.49e-07 pdej=3.4e-08  ; evaluates on the rising edge

* state flop, output stage
Na_p a ta vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; drives the feedback and the buffer
Na_n a ta a_low vss nmos_rvt l=20n nfin=3 asej=1.38e-15 adej=2.75e-15 psej=3.4e-08 pdej=1.49e-07  ; drives the feedback and the buffer
Na_clk a_low in vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=1.38e-15 psej=1.49e-07 pdej=3.4e-08  ; drives the feedback and the buffer

* state flop keeper
* At ff and 125 C the held-low sa is kicked to about 0.2 V as a falls, and the evaluating pair then
* drains the held-high ta within a 250 ps high phase until a flips back. A weak keeper holds ta.
Nta_k1 ta_k a vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; two-high and weak, yields to the evaluating pair
Nta_k2 ta a ta_k vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; two-high and weak, yields to the evaluating pair

* modulus flop, first stage
* The stage computes NAND(a, modin), so the flop holds the inverse of the modulus state.
Nsm_a sm_top a vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; two-high stack
Nsm_mod sm_top modin vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; two-high stack
Nsm_clk sm in sm_top vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; two-high stack
Nsm_an sm a sm_low vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; two-high stack
Nsm_modn sm_low modin vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; two-high stack

* modulus flop, precharged stage
Ntm_pre tm in vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; precharge within the low phase
Ntm_eval tm sm tm_low vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; light clock load
Ntm_clk tm_low in vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; light clock load

* modulus flop, output stage
Nmb_p mb tm vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; drives one inverter and one gate
Nmb_n mb tm mb_low vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; drives one inverter and one gate
Nmb_clk mb_low in vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; drives one inverter and one gate

* modulus flop keeper
* The same weak hold for the modulus flop's precharged node tm, which holds high through the
* same long high phases.
Ntm_k1 tm_k mb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; two-high and weak, yields to the evaluating pair
Ntm_k2 tm mb tm_k vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; two-high and weak, yields to the evaluating pair

* modulus state
Nm_p m mb vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; feeds the state flop only
Nm_n m mb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; feeds the state flop only

* range extension: modout = m + NOT ext
Nmo_pm modout mb vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; drives the previous cell's modulus input
Nmo_pe modout ext vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; drives the previous cell's modulus input
Nmo_nm modout mb mo_low vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; drives the previous cell's modulus input
Nmo_ne mo_low ext vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; drives the previous cell's modulus input

* output buffer
Nab_p ab a vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; first of two, light load on a
Nab_n ab a vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; first of two, light load on a
Nout_p out ab vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; drives the next cell's clock devices
Nout_n out ab vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; drives the next cell's clock devices

* wire loads
Cw_sa_top sa_top vss {cwire*cfac}
Cw_sa_mid sa_mid vss {cwire*cfac}
Cw_sa_low sa_low vss {cwire*cfac}
Cw_sa sa vss {cwire*cfac}
Cw_ta ta vss {cwire*cfac}
Cw_ta_low ta_low vss {cwire*cfac}
Cw_a a vss {cwire*cfac}
Cw_a_low a_low vss {cwire*cfac}
Cw_ta_k ta_k vss {cwire*cfac}
Cw_sm_top sm_top vss {cwire*cfac}
Cw_sm_low sm_low vss {cwire*cfac}
Cw_sm sm vss {cwire*cfac}
Cw_tm tm vss {cwire*cfac}
Cw_tm_low tm_low vss {cwire*cfac}
Cw_mb mb vss {cwire*cfac}
Cw_mb_low mb_low vss {cwire*cfac}
Cw_tm_k tm_k vss {cwire*cfac}
Cw_m m vss {cwire*cfac}
Cw_mo_low mo_low vss {cwire*cfac}
Cw_ab ab vss {cwire*cfac}
.ends div23_tspc
