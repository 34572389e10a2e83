* divide-by-2/3 cell, static CMOS
.subckt div23 in modin p ext out modout vdd vss

* clock phases
Nckb_p ckb in vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; light load on the previous cell
Nckb_n ckb in vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; light load on the previous cell
Nck_p ck ckb vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; drives eight transfer and clocked gates
Nck_n ck ckb vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; drives eight transfer and clocked gates
Nexb_p extb ext vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static select
Nexb_n extb ext vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static select

* state flop, next-state gate NOT(a + m*p)
Nga_pa ga_mid a vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; two-high stack
Nga_pm ga m ga_mid vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; two-high stack
Nga_pp ga p ga_mid vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; two-high stack
Nga_na ga a vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; single pull-down
Nga_nm ga m ga_low vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; two-high stack
Nga_np ga_low p vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; two-high stack

* state flop, master latch open while in is low
Nam_tn ga ckb am vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; minimum transfer gate
Nam_tp ga ck am vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; minimum transfer gate
Namb_p amb am vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drives the slave gate
Namb_n amb am vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drives the slave gate
Nak_p ak_top amb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; weak keeper
Nak_pc am ckb ak_top vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; weak keeper
Nak_nc am ck ak_low vss nmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; weak keeper
Nak_n ak_low amb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; weak keeper

* state flop, slave latch open while in is high
Nas_tn amb ck aslave vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; minimum transfer gate
Nas_tp amb ckb aslave vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; minimum transfer gate
Na_p a aslave vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; drives five gates and the output stage
Na_n a aslave vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; drives five gates and the output stage
Nsk_p sk_top a vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; weak keeper
Nsk_pc aslave ck sk_top vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; weak keeper
Nsk_nc aslave ckb sk_low vss nmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; weak keeper
Nsk_n sk_low a vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; weak keeper

* modulus flop, next-state gate NAND(a, modin)
Ngm_pa gm a vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; parallel pull-ups
Ngm_pm gm modin vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; parallel pull-ups
Ngm_na gm a gm_low vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; two-high stack
Ngm_nm gm_low modin vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; two-high stack

* modulus flop, master latch open while in is low
* Its inverter output mnext also serves as the swallow flag for the output stretch.
Nmm_tn gm ckb mm vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; minimum transfer gate
Nmm_tp gm ck mm vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; minimum transfer gate
Nmnext_p mnext mm vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; drives the slave and two output gates
Nmnext_n mnext mm vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; drives the slave and two output gates
Nmk_p mk_top mnext vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; weak keeper
Nmk_pc mm ckb mk_top vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; weak keeper
Nmk_nc mm ck mk_low vss nmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; weak keeper
Nmk_n mk_low mnext vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; weak keeper

* modulus flop, slave latch open while in is high
Nms_tn mnext ck ms vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; minimum transfer gate
Nms_tp mnext ckb ms vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; minimum transfer gate
Nmb_p mb ms vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; drives the modulus output and one inverter
Nmb_n mb ms vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; drives the modulus output and one inverter
Nnk_p nk_top mb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; weak keeper
Nnk_pc ms ck nk_top vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; weak keeper
Nnk_nc ms ckb nk_low vss nmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; weak keeper
Nnk_n nk_low mb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; weak keeper

* modulus state
Nm_p m mb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; feeds the next-state gate only
Nm_n m mb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; feeds the next-state gate only

* range extension: modout = m + NOT ext
Nmo_pm modout mb vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; drives the previous cell's modulus input
Nmo_pe modout ext vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; drives the previous cell's modulus input
Nmo_nm modout mb mo_low vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; drives the previous cell's modulus input
Nmo_ne mo_low ext vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; drives the previous cell's modulus input

* hold-off input, only in cells that divide by two
* A cell that divides by three already holds out high until in falls, and a hold-off there would
* add to the next cell's hold and push a ratio-24 high time past 2 ns.
Npb_p pb p vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static select
Npb_n pb p vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static select
Nyb_pa yb a vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drives the RC lag only
Nyb_pp yb pb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drives the RC lag only
Nyb_na yb a yb_low vss nmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; drives the RC lag only
Nyb_np yb_low pb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; drives the RC lag only

* output hold-off delay
* An RC lag on yb delays only the falling edge of out, which widens the divided clock's high time by about 0.18 ns at tt.
Rlag yb ylag {16k*rfac}  ; 80 ps with Clag keeps the high time 30 ps inside both limits, ratio 23 at ff and 17 at ss
Clag ylag vss {5f*cfac}  ; large against the gate it drives
Nyd_p yd ylag vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; slow input, minimum size keeps crowbar current low
Nyd_n yd ylag vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; slow input, minimum size keeps crowbar current low

* output select: ext high gives a + mnext*p + yd, ext low passes in
Nox_ne ox_mid ext vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; fast rising edge of out
Nox_na ox a ox_mid vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; fast rising edge of out
Nox_nm ox mnext ox_sw vss nmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; swallow branch
Nox_np ox_sw p ox_mid vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; swallow branch
Nox_nd ox yd ox_mid vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; stretch branch
Nox_nx ox extb ox_pass vss nmos_rvt l=20n nfin=3 asej=1.38e-15 adej=2.75e-15 psej=3.4e-08 pdej=1.49e-07  ; fast pass of in
Nox_ni ox_pass in vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=1.38e-15 psej=1.49e-07 pdej=3.4e-08  ; fast pass of in
Nox_pe ox_top ext vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; pass branch pull-up
Nox_pa ox_top a ox_p1 vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; four-high stack sets only the late falling edge
Nox_pm ox_p1 mnext ox_p2 vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; four-high stack sets only the late falling edge
Nox_pp ox_p1 p ox_p2 vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; four-high stack sets only the late falling edge
Nox_pd ox_p2 yd vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; four-high stack sets only the late falling edge
Nox_px ox extb ox_top vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; shared with the pass branch
Nox_pi ox in ox_top vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; shared with the pass branch
Nout_p out ox vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; drives the next cell or the divided clock load
Nout_n out ox vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; drives the next cell or the divided clock load

* wire loads
Cw_ckb ckb vss {cwire*cfac}
Cw_ck ck vss {cwire*cfac}
Cw_extb extb vss {cwire*cfac}
Cw_ga_mid ga_mid vss {cwire*cfac}
Cw_ga ga vss {cwire*cfac}
Cw_ga_low ga_low vss {cwire*cfac}
Cw_am am vss {cwire*cfac}
Cw_amb amb vss {cwire*cfac}
Cw_ak_top ak_top vss {cwire*cfac}
Cw_ak_low ak_low vss {cwire*cfac}
Cw_aslave aslave vss {cwire*cfac}
Cw_a a vss {cwire*cfac}
Cw_sk_top sk_top vss {cwire*cfac}
Cw_sk_low sk_low vss {cwire*cfac}
Cw_gm gm vss {cwire*cfac}
Cw_gm_low gm_low vss {cwire*cfac}
Cw_mm mm vss {cwire*cfac}
Cw_mnext mnext vss {cwire*cfac}
Cw_mk_top mk_top vss {cwire*cfac}
Cw_mk_low mk_low vss {cwire*cfac}
Cw_ms ms vss {cwire*cfac}
Cw_mb mb vss {cwire*cfac}
Cw_nk_top nk_top vss {cwire*cfac}
Cw_nk_low nk_low vss {cwire*cfac}
Cw_m m vss {cwire*cfac}
Cw_mo_low mo_low vss {cwire*cfac}
Cw_pb pb vss {cwire*cfac}
Cw_yb yb vss {cwire*cfac}
Cw_yb_low yb_low vss {cwire*cfac}
Cw_ylag ylag vss {cwire*cfac}
Cw_yd yd vss {cwire*cfac}
Cw_ox_mid ox_mid vss {cwire*cfac}
Cw_ox_sw ox_sw vss {cwire*cfac}
Cw_ox_pass ox_pass vss {cwire*cfac}
Cw_ox_top ox_top vss {cwire*cfac}
Cw_ox_p1 ox_p1 vss {cwire*cfac}
Cw_ox_p2 ox_p2 vss {cwire*cfac}
Cw_ox ox vss {cwire*cfac}
.ends div23
