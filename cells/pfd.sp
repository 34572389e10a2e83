* reset-free phase-frequency detector
.subckt pfd ref fb up upb dn dnb vdd vss

* input buffers
Nref_inp refb ref vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; light load on the clock source
Nref_inn refb ref vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; light load on the clock source
Nref_bufp r refb vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; drives both halves
Nref_bufn r refb vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; drives both halves
Nfb_inp fbb fb vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; same as the reference path
Nfb_inn fbb fb vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; same as the reference path
Nfb_bufp f fbb vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; same as the reference path
Nfb_bufn f fbb vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; same as the reference path

* up half: arm while ref is low
Nup_arma up_arm r vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; rearms within one inverter delay
Nup_armu up_x qu up_arm vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; with its partner, holds off only while both are set
Nup_armd up_x qd up_arm vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; with its partner, holds off only while both are set

* up half: fire on the rising edge
Nup_fire up_s r up_fire vss nmos_rvt l=20n nfin=4 asej=1.84e-15 adej=3.67e-15 psej=3.4e-08 pdej=1.76e-07  ; sets faster than the arm node falls
Nup_firx up_fire up_x vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=1.84e-15 psej=1.76e-07 pdej=3.4e-08  ; sets faster than the arm node falls
Nup_hold up_s up_x vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; restores the state node after a clear, wide to beat the fire stack

* up half: pass pair clears once both edges are in
* The clear path (pass pair, hold and state inverter) sets how long UP and DN are both high at
* zero phase error: 28 ps at tt, 34 ps at ss and 24 ps at ff with these sizes, against 36 ps at tt
* with three-fin pass devices and a two-fin hold. Do not shorten it further: at six and four fins
* it was 22 ps at tt and 19 ps at ff, the pump's switches no longer opened fully within it, and
* the charge at 25 ps at ff rose to 1.16 times the linear gain.
Nup_passa up_x qu up_pass vss nmos_rvt l=20n nfin=4 asej=1.84e-15 adej=3.67e-15 psej=3.4e-08 pdej=1.76e-07  ; four fins pull the arm node down fast, which sets the overlap
Nup_passb up_pass qd vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=1.84e-15 psej=1.76e-07 pdej=3.4e-08  ; four fins pull the arm node down fast, which sets the overlap

* up half: state inverter
Nup_statep qu up_s vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; drives the pass gates and outputs
Nup_staten qu up_s vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; drives the pass gates and outputs

* up half: state keeper
Nup_keepp up_s qu up_keepp vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; weak, two gates long
Nup_keeppb up_keepp qu vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; weak, two gates long
Nup_keepn up_s qu up_keepn vss nmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; weak, two gates long
Nup_keepnb up_keepn qu vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; weak, two gates long

* down half: arm while fb is low
Ndn_arma dn_arm f vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; mirror of the up half
Ndn_armd dn_x qd dn_arm vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; mirror of the up half
Ndn_armu dn_x qu dn_arm vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; mirror of the up half

* down half: fire on the rising edge
Ndn_fire dn_s f dn_fire vss nmos_rvt l=20n nfin=4 asej=1.84e-15 adej=3.67e-15 psej=3.4e-08 pdej=1.76e-07  ; mirror of the up half
Ndn_firx dn_fire dn_x vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=1.84e-15 psej=1.76e-07 pdej=3.4e-08  ; mirror of the up half
Ndn_hold dn_s dn_x vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; mirror of the up half

* down half: pass pair
Ndn_passa dn_x qd dn_pass vss nmos_rvt l=20n nfin=4 asej=1.84e-15 adej=3.67e-15 psej=3.4e-08 pdej=1.76e-07  ; mirror of the up half
Ndn_passb dn_pass qu vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=1.84e-15 psej=1.76e-07 pdej=3.4e-08  ; mirror of the up half

* down half: state inverter
Ndn_statep qd dn_s vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; mirror of the up half
Ndn_staten qd dn_s vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; mirror of the up half

* down half: state keeper
Ndn_keepp dn_s qd dn_keepp vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; mirror of the up half
Ndn_keeppb dn_keepp qd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; mirror of the up half
Ndn_keepn dn_s qd dn_keepn vss nmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; mirror of the up half
Ndn_keepnb dn_keepn qd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; mirror of the up half

* up outputs
Nup_midp up_mid qu vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; first stage of the true output
Nup_midn up_mid qu vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; first stage of the true output
Nup_outp up up_mid vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; drives the pump's up steering gate
Nup_outn up up_mid vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; drives the pump's up steering gate
Nup_gatep up_gate vss qu vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; always-on gate matches the true path delay
Nup_gaten up_gate vdd qu vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; always-on gate matches the true path delay
Nup_barp upb up_gate vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; as wide as the true output for equal delays, though the pump leaves upb unused
Nup_barn upb up_gate vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; as wide as the true output for equal delays, though the pump leaves upb unused

* down outputs
Ndn_midp dn_mid qd vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; mirror of the up outputs
Ndn_midn dn_mid qd vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; mirror of the up outputs
Ndn_outp dn dn_mid vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; as wide as dnb's stage for equal delays, though the pump leaves dn unused
Ndn_outn dn dn_mid vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; as wide as dnb's stage for equal delays, though the pump leaves dn unused
Ndn_gatep dn_gate vss qd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; mirror of the up outputs
Ndn_gaten dn_gate vdd qd vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; mirror of the up outputs
Ndn_barp dnb dn_gate vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; drives the pump's down steering gate
Ndn_barn dnb dn_gate vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07  ; drives the pump's down steering gate

* wire loads
Cw_refb refb vss {cwire*cfac}
Cw_r r vss {cwire*cfac}
Cw_fbb fbb vss {cwire*cfac}
Cw_f f vss {cwire*cfac}
Cw_up_arm up_arm vss {cwire*cfac}
Cw_up_x up_x vss {cwire*cfac}
Cw_up_fire up_fire vss {cwire*cfac}
Cw_up_s up_s vss {cwire*cfac}
Cw_up_pass up_pass vss {cwire*cfac}
Cw_qu qu vss {cwire*cfac}
Cw_up_keepp up_keepp vss {cwire*cfac}
Cw_up_keepn up_keepn vss {cwire*cfac}
Cw_dn_arm dn_arm vss {cwire*cfac}
Cw_dn_x dn_x vss {cwire*cfac}
Cw_dn_fire dn_fire vss {cwire*cfac}
Cw_dn_s dn_s vss {cwire*cfac}
Cw_dn_pass dn_pass vss {cwire*cfac}
Cw_qd qd vss {cwire*cfac}
Cw_dn_keepp dn_keepp vss {cwire*cfac}
Cw_dn_keepn dn_keepn vss {cwire*cfac}
Cw_up_mid up_mid vss {cwire*cfac}
Cw_up_gate up_gate vss {cwire*cfac}
Cw_dn_mid dn_mid vss {cwire*cfac}
Cw_dn_gate dn_gate vss {cwire*cfac}

.ends pfd
