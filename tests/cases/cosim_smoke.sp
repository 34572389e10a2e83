* weft_ctrl co-simulation smoke test

* Reference, divided clock and early/late sign
Vref ref_a 0 pulse(0 0.7 0.99n 20p 20p 1.58n 3.2n)
Vfb fb_a 0 pulse(0 0.7 1.09n 20p 20p 1.58n 3.2n)
Vearly early_a 0 pwl(0 0.7 15.39n 0.7 15.41n 0)

* Bridges into the logic
Abridge [fb_a early_a ref_a] [fbclk early ref] bridge
.model bridge adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

* Control logic
Actrl [fbclk early ref]
+ [st2 st1 st0 lock r4 r3 r2 r1 r0 bias_fast bias_en cp_en t3 t2 t1 t0
+  s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+  c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] ctrl
.model ctrl d_cosim simulation="./weft_cosim.so" delay=10p

* Bridges back to levels for the measurements
Aread [st2 st1 st0 cp_en c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [st2_a st1_a st0_a cp_en_a c9_a c8_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a] level
.model level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p

.control
tran 10p 40n 0 20p

* Assemble the DAC code and state
let code = 512*v(c9_a) + 256*v(c8_a) + 128*v(c7_a) + 64*v(c6_a) + 32*v(c5_a)
+ + 16*v(c4_a) + 8*v(c3_a) + 4*v(c2_a) + 2*v(c1_a) + v(c0_a)
let state = 4*v(st2_a) + 2*v(st1_a) + v(st0_a)
let pump = v(cp_en_a)

* Sample just before the first edge, at the end of the early run and at the end
meas tran state_first_edge find state at=0.98n
meas tran pump_first_edge find pump at=0.98n
meas tran code_start find code at=0.98n
meas tran code_after_early find code at=20.1n
meas tran code_after_late find code at=39.3n

echo "state_first_edge = $&state_first_edge"
echo "pump_first_edge = $&pump_first_edge"
echo "code_start = $&code_start"
echo "code_after_early = $&code_after_early"
echo "code_after_late = $&code_after_late"
.endc
.end
