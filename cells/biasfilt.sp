* bias line filter
.subckt biasfilt fast vin vout vdd vss

* switch drive
Nfastb_p fastb fast vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Nfastb_n fastb fast vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control

* bypass switch
* The line sits near mid-rail, where a regular-threshold gate pair barely conducted at ss and
* -40 C, so the pair is super-low threshold. Its leakage is harmless because the line settles
* with no voltage across it.
Nbypass_p vin fastb vout vdd pmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07  ; about 0.5 kOhm while the line slews at tt, so the bias sets the pace
Nbypass_n vin fast vout vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07  ; same size as the PMOS, conducts where the line sits low

* filter
* The line's gate leakage of about 1.3 nA flows through the resistor and sets the line 0.27 mV
* below the bias, about 0.4% in frequency. Keep the resistor small and the capacitor large.
Rfilt vin vout {200k*rfac}  ; 0.4 MHz corner at tt with the capacitor
Cfilt vout vdd {2p*cfac}  ; returns to the sources' rail, slews in about 45 ns at ss

* wire loads
Cw_fastb fastb vss {cwire*cfac}
.ends biasfilt
