* bias line filter
.subckt biasfilt fast vin vout vdd vss

* switch drive
Nfastb_p fastb fast vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Nfastb_n fastb fast vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control

* bypass switch
* The buffer below settles the line. Keep this switch weak, because its current from the
* capacitor holds up the bias line, and the buffer's tail is a copy of that line.
Nbypass_a bypass_mid1 fastb vin vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; four-gate stack keeps it weak
Nbypass_b bypass_mid2 fastb bypass_mid1 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  ; four-gate stack
Nbypass_c bypass_mid3 fastb bypass_mid2 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=3.4e-08 pdej=3.4e-08  ; four-gate stack
Nbypass_d vout fastb bypass_mid3 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; four-gate stack

* tail bias from the bias line
Ncopy_sw copy_top fastb vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=1.84e-15 psej=1.76e-07 pdej=3.4e-08  ; off outside the bypass
Ncopy_a copy_mid vin copy_top vdd pmos_rvt l=20n nfin=320 asej=1.47e-13 adej=1.47e-13 psej=3.4e-08 pdej=3.4e-08  ; a quarter of the bias current
Ncopy_b tail_g vin copy_mid vdd pmos_rvt l=20n nfin=320 asej=1.47e-13 adej=2.94e-13 psej=3.4e-08 pdej=8.71e-06  ; a quarter of the bias current
Ntail_g_a tail_g tail_g tail_g_mid vss nmos_rvt l=20n nfin=4 asej=1.84e-15 adej=3.67e-15 psej=3.4e-08 pdej=1.76e-07  ; diode of the tail mirror
Ntail_g_b tail_g_mid tail_g vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=1.84e-15 psej=1.76e-07 pdej=3.4e-08  ; diode of the tail mirror
Ntail_g_off tail_g fastb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; parks the tail
Ntail_a tail tail_g tail_mid vss nmos_rvt l=20n nfin=128 asej=5.88e-14 adej=1.18e-13 psej=3.4e-08 pdej=3.52e-06  ; eight times the bias current
Ntail_b tail_mid tail_g vss vss nmos_rvt l=20n nfin=128 asej=1.18e-13 adej=5.88e-14 psej=3.52e-06 pdej=3.4e-08  ; eight times the bias current

* line buffer
* While the bypass is closed, the buffer drives the capacitor to vin with eight times the
* bias current. The bias alone could not slew the capacitor within the bias wait.
Nhead ota_top fastb vdd vdd pmos_rvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.39e-05 pdej=1.39e-05  ; drops about 2 mV at tt
Nmir_d_a mir_d_mid mir ota_top vdd pmos_rvt l=20n nfin=5120 asej=4.7e-12 adej=2.35e-12 psej=0.000138 pdej=3.4e-08  ; four times the line diode's fins at four times its current, so both sides sit at the line's voltage
Nmir_d_b mir mir mir_d_mid vdd pmos_rvt l=20n nfin=5120 asej=2.35e-12 adej=4.7e-12 psej=3.4e-08 pdej=0.000138  ; four times the line diode's fins at four times its current
Nmir_o_a mir_o_mid mir ota_top vdd pmos_rvt l=20n nfin=5120 asej=4.7e-12 adej=2.35e-12 psej=0.000138 pdej=3.4e-08  ; four times the line diode's fins at four times its current
Nmir_o_b out mir mir_o_mid vdd pmos_rvt l=20n nfin=5120 asej=2.35e-12 adej=4.7e-12 psej=3.4e-08 pdej=0.000138  ; four times the line diode's fins at four times its current
Nin_ref_a mir vin in_ref_mid vss nmos_slvt l=20n nfin=256 asej=1.18e-13 adej=2.35e-13 psej=3.4e-08 pdej=6.98e-06  ; weak inversion for gain, stacked against drain-induced offset
Nin_ref_b in_ref_mid vin tail vss nmos_slvt l=20n nfin=256 asej=2.35e-13 adej=1.18e-13 psej=6.98e-06 pdej=3.4e-08  ; stacked against drain-induced offset
Nin_line_a out vout in_line_mid vss nmos_slvt l=20n nfin=256 asej=1.18e-13 adej=2.35e-13 psej=3.4e-08 pdej=6.98e-06  ; weak inversion for gain, stacked against drain-induced offset
Nin_line_b in_line_mid vout tail vss nmos_slvt l=20n nfin=256 asej=2.35e-13 adej=1.18e-13 psej=6.98e-06 pdej=3.4e-08  ; stacked against drain-induced offset

* buffer park
* Outside the bypass the load's nodes and the buffer output are held at vin, so no device
* between them has a voltage across it. The open output switch then leaks nothing into the
* filtered line, and the load's leakage does not lift vin at ff.
Npark_top ota_top fastb vin vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; holds the load's source at vin
Npark_mir mir fastb vin vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; holds the load's gate at vin
Npark_top_p ota_top fast vin vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; conducts where the NMOS barely does, at ss and -40 C
Npark_mir_p mir fast vin vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; conducts where the NMOS barely does, at ss and -40 C
Npark_out_n out fastb vin vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; holds the output at vin
Npark_out_p out fast vin vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; holds the output at vin

* buffer output switch
Nout_n out fast vout vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07  ; carries the slew current
Nout_p out fastb vout vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07  ; carries the slew current

* filter
* Use a metal capacitor. A gate capacitor of this size leaks nanoamperes through the
* resistor and moves the line by millivolts.
Rfilt vin vout {300k*rfac}  ; 53 kHz corner at tt, 0.5 mV drop from the line's gate leakage
Cfilt vout vdd {10p*cfac}  ; metal fingers at about 2 fF/um2, near 5000 um2, returns to the sources' rail

* wire loads
Cw_fastb fastb vss {cwire*cfac}
Cw_bypass_mid1 bypass_mid1 vss {cwire*cfac}
Cw_bypass_mid2 bypass_mid2 vss {cwire*cfac}
Cw_bypass_mid3 bypass_mid3 vss {cwire*cfac}
Cw_copy_top copy_top vss {cwire*cfac}
Cw_copy_mid copy_mid vss {cwire*cfac}
Cw_tail_g tail_g vss {cwire*cfac}
Cw_tail_g_mid tail_g_mid vss {cwire*cfac}
Cw_tail tail vss {cwire*cfac}
Cw_tail_mid tail_mid vss {cwire*cfac}
Cw_ota_top ota_top vss {cwire*cfac}
Cw_mir mir vss {cwire*cfac}
Cw_mir_d_mid mir_d_mid vss {cwire*cfac}
Cw_mir_o_mid mir_o_mid vss {cwire*cfac}
Cw_in_ref_mid in_ref_mid vss {cwire*cfac}
Cw_in_line_mid in_line_mid vss {cwire*cfac}
Cw_out out vss {cwire*cfac}
.ends biasfilt
