* graded capacitor bank
.subckt capbank node seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 vss

* segments, fastest band first
* Each segment is graded from the measured ring so that every band step is 0.083 in ln f at tt.
* An off segment still loads the node with its switch's drain and the plate wire, about a fifth
* of band 0's load at ss, so the switches carry one fin per fF and no more.
Cseg0 node plate0 {3.61f*cfac}  ; step 0 of the graded ladder
Nsw0 plate0 seg0 vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; one fin per fF keeps the off-state load small
Cseg1 node plate1 {3.63f*cfac}  ; step 1 of the graded ladder
Nsw1 plate1 seg1 vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; one fin per fF keeps the off-state load small
Cseg2 node plate2 {3.69f*cfac}  ; step 2 of the graded ladder
Nsw2 plate2 seg2 vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; one fin per fF keeps the off-state load small
Cseg3 node plate3 {3.94f*cfac}  ; step 3 of the graded ladder
Nsw3 plate3 seg3 vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; one fin per fF keeps the off-state load small
Cseg4 node plate4 {4.08f*cfac}  ; step 4 of the graded ladder
Nsw4 plate4 seg4 vss vss nmos_rvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07  ; one fin per fF keeps the off-state load small
Cseg5 node plate5 {4.26f*cfac}  ; step 5 of the graded ladder
Nsw5 plate5 seg5 vss vss nmos_rvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07  ; one fin per fF keeps the off-state load small
Cseg6 node plate6 {4.52f*cfac}  ; step 6 of the graded ladder
Nsw6 plate6 seg6 vss vss nmos_rvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07  ; one fin per fF keeps the off-state load small
Cseg7 node plate7 {4.90f*cfac}  ; step 7 of the graded ladder
Nsw7 plate7 seg7 vss vss nmos_rvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07  ; one fin per fF keeps the off-state load small
Cseg8 node plate8 {5.26f*cfac}  ; step 8 of the graded ladder
Nsw8 plate8 seg8 vss vss nmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07  ; one fin per fF keeps the off-state load small
Cseg9 node plate9 {5.62f*cfac}  ; step 9 of the graded ladder
Nsw9 plate9 seg9 vss vss nmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07  ; one fin per fF keeps the off-state load small
Cseg10 node plate10 {6.02f*cfac}  ; step 10 of the graded ladder
Nsw10 plate10 seg10 vss vss nmos_rvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07  ; one fin per fF keeps the off-state load small
Cseg11 node plate11 {6.55f*cfac}  ; step 11 of the graded ladder
Nsw11 plate11 seg11 vss vss nmos_rvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07  ; one fin per fF keeps the off-state load small
Cseg12 node plate12 {7.17f*cfac}  ; step 12 of the graded ladder
Nsw12 plate12 seg12 vss vss nmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07  ; one fin per fF keeps the off-state load small
Cseg13 node plate13 {7.67f*cfac}  ; step 13 of the graded ladder
Nsw13 plate13 seg13 vss vss nmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07  ; one fin per fF keeps the off-state load small
Cseg14 node plate14 {8.29f*cfac}  ; step 14 of the graded ladder
Nsw14 plate14 seg14 vss vss nmos_rvt l=20n nfin=9 asej=8.26e-15 adej=8.26e-15 psej=3.11e-07 pdej=3.11e-07  ; one fin per fF keeps the off-state load small

* wire loads
Cw_plate0 plate0 vss {cwire*cfac}
Cw_plate1 plate1 vss {cwire*cfac}
Cw_plate2 plate2 vss {cwire*cfac}
Cw_plate3 plate3 vss {cwire*cfac}
Cw_plate4 plate4 vss {cwire*cfac}
Cw_plate5 plate5 vss {cwire*cfac}
Cw_plate6 plate6 vss {cwire*cfac}
Cw_plate7 plate7 vss {cwire*cfac}
Cw_plate8 plate8 vss {cwire*cfac}
Cw_plate9 plate9 vss {cwire*cfac}
Cw_plate10 plate10 vss {cwire*cfac}
Cw_plate11 plate11 vss {cwire*cfac}
Cw_plate12 plate12 vss {cwire*cfac}
Cw_plate13 plate13 vss {cwire*cfac}
Cw_plate14 plate14 vss {cwire*cfac}
.ends capbank
