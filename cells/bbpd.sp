* retiming flop
.subckt bbpd clk d q vdd vss

* reference input buffers
Nclk_inp clk_b clk vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; same as the detector's input stage
Nclk_inn clk_b clk vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; same as the detector's input stage
Nclk_bufp clk_t clk_b vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; same as the detector's buffer
Nclk_bufn clk_t clk_b vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; same as the detector's buffer

* divided clock input buffers
Nd_inp d_b d vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; same as the detector's input stage
Nd_inn d_b d vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; same as the detector's input stage
Nd_bufp d_t d_b vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; same as the detector's buffer
Nd_bufn d_t d_b vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; same as the detector's buffer

* sense amplifier tail and input pair
* The reference drives one input as well as the tail, so the pair compares the two buffered
* edges themselves and balances at zero skew whatever the amplifier's aperture delay.
Ntail tail clk_t vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; fast turn-on, light load on the buffer
Nin_d x_d d_t tail vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; a larger pair slows the buffered edges and adds offset
Nin_clk x_clk clk_t tail vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; same as the divided clock side

* sense amplifier latch
Nlatn_d out_d out_clk x_d vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; regenerates faster than the input pair
Nlatn_clk out_clk out_d x_clk vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; regenerates faster than the input pair
Nlatp_d out_d out_clk vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; restores the losing side to vdd
Nlatp_clk out_clk out_d vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; restores the losing side to vdd

* sense amplifier precharge
Npre_d out_d clk_t vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; resets within half a reference period
Npre_clk out_clk clk_t vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; resets within half a reference period
Npre_xd x_d clk_t vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; clears the last decision's charge
Npre_xclk x_clk clk_t vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; clears the last decision's charge

* load replica sampler
* A second sampler with the two inputs swapped loads d_t exactly as the real one loads clk_t.
* Its outputs are left open.
Nrep_tail rep_tail d_t vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; same as the real tail
Nrep_in_clk rep_x_clk clk_t rep_tail vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; same as the real input pair
Nrep_in_d rep_x_d d_t rep_tail vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; same as the real input pair
Nrep_latn_clk rep_out_clk rep_out_d rep_x_clk vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; same as the real latch
Nrep_latn_d rep_out_d rep_out_clk rep_x_d vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; same as the real latch
Nrep_latp_clk rep_out_clk rep_out_d vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; same as the real latch
Nrep_latp_d rep_out_d rep_out_clk vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; same as the real latch
Nrep_pre_clk rep_out_clk d_t vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; same as the real precharge
Nrep_pre_d rep_out_d d_t vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; same as the real precharge
Nrep_pre_xclk rep_x_clk d_t vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; same as the real precharge
Nrep_pre_xd rep_x_d d_t vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; same as the real precharge

* latch input inverters
* Each sense node drives one inverter gate whatever q holds, so the last decision does not
* load one side more than the other.
Nset_inp set_in out_d vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; light equal load on the sense nodes
Nset_inn set_in out_d vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; light equal load on the sense nodes
Nreset_inp reset_in out_clk vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; light equal load on the sense nodes
Nreset_inn reset_in out_clk vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; light equal load on the sense nodes

* output latch, early side
Nearly_pa early_mid reset_in vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; series pair against a one-fin pull-down
Nearly_pb early late early_mid vdd pmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; series pair against a one-fin pull-down
Nearly_na early reset_in vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; clears q on a late decision
Nearly_nb early late vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; stronger hold starts the latch with q low

* output latch, late side
Nlate_pa late_mid set_in vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; series pair against a one-fin pull-down
Nlate_pb late early late_mid vdd pmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; series pair against a one-fin pull-down
Nlate_na late set_in vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; sets q on an early decision
Nlate_nb late early vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; holds the late state

* output driver
Nq_p q late vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; drives the logic's kit inverter
Nq_n q late vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; drives the logic's kit inverter

* wire loads
Cw_clk_b clk_b vss {cwire*cfac}
Cw_clk_t clk_t vss {cwire*cfac}
Cw_d_b d_b vss {cwire*cfac}
Cw_d_t d_t vss {cwire*cfac}
Cw_tail tail vss {cwire*cfac}
Cw_x_d x_d vss {cwire*cfac}
Cw_x_clk x_clk vss {cwire*cfac}
Cw_out_d out_d vss {cwire*cfac}
Cw_out_clk out_clk vss {cwire*cfac}
Cw_rep_tail rep_tail vss {cwire*cfac}
Cw_rep_x_d rep_x_d vss {cwire*cfac}
Cw_rep_x_clk rep_x_clk vss {cwire*cfac}
Cw_rep_out_d rep_out_d vss {cwire*cfac}
Cw_rep_out_clk rep_out_clk vss {cwire*cfac}
Cw_set_in set_in vss {cwire*cfac}
Cw_reset_in reset_in vss {cwire*cfac}
Cw_early early vss {cwire*cfac}
Cw_late late vss {cwire*cfac}
Cw_early_mid early_mid vss {cwire*cfac}
Cw_late_mid late_mid vss {cwire*cfac}

.ends bbpd
