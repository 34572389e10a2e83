* output clock buffer
.subckt buf in out vdd vss

* first stage
Nfirst_p first in vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; small load on the ring's output tap
Nfirst_n first in vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; small load on the ring's output tap

* second stage
Nsecond_p second first vdd vdd pmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07  ; taper of three
Nsecond_n second first vss vss nmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07  ; taper of three

* output stage
Nout_p out second vdd vdd pmos_rvt l=20n nfin=18 asej=1.65e-14 adej=1.65e-14 psej=5.54e-07 pdej=5.54e-07  ; taper of three, edges near 15 ps into 10 fF
Nout_n out second vss vss nmos_rvt l=20n nfin=18 asej=1.65e-14 adej=1.65e-14 psej=5.54e-07 pdej=5.54e-07  ; taper of three, edges near 15 ps into 10 fF

* wire loads
Cw_first first vss {cwire*cfac}
Cw_second second vss {cwire*cfac}
.ends buf
