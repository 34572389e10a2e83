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
+  u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16
+  u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+  b4 b3 b2 b1 b0] ctrl
.model ctrl d_cosim simulation="./weft_cosim.so" delay=10p

* Bridges back to levels for the measurements
Aread [st2 st1 st0 cp_en b4 b3 b2 b1 b0
+  u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16
+  u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1]
+ [st2_a st1_a st0_a cp_en_a b4_a b3_a b2_a b1_a b0_a
+  u31_a u30_a u29_a u28_a u27_a u26_a u25_a u24_a u23_a u22_a u21_a u20_a u19_a u18_a u17_a u16_a
+  u15_a u14_a u13_a u12_a u11_a u10_a u9_a u8_a u7_a u6_a u5_a u4_a u3_a u2_a u1_a] level
.model level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p

.control
tran 10p 40n 0 20p

* Assemble the DAC code from its active-low lines, and the state
let code = 16*(1 - v(b4_a)) + 8*(1 - v(b3_a)) + 4*(1 - v(b2_a)) + 2*(1 - v(b1_a)) + (1 - v(b0_a))
+ + 32*(31 - (v(u1_a) + v(u2_a) + v(u3_a) + v(u4_a) + v(u5_a) + v(u6_a) + v(u7_a) + v(u8_a)
+ + v(u9_a) + v(u10_a) + v(u11_a) + v(u12_a) + v(u13_a) + v(u14_a) + v(u15_a) + v(u16_a)
+ + v(u17_a) + v(u18_a) + v(u19_a) + v(u20_a) + v(u21_a) + v(u22_a) + v(u23_a) + v(u24_a)
+ + v(u25_a) + v(u26_a) + v(u27_a) + v(u28_a) + v(u29_a) + v(u30_a) + v(u31_a)))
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
