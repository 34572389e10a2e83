* PLL analog core
.subckt pll_core ref fb early clkout vctl
+ bitb0 bitb1 bitb2 bitb3 bitb4
+ unitb1 unitb2 unitb3 unitb4 unitb5 unitb6 unitb7 unitb8 unitb9 unitb10 unitb11 unitb12 unitb13 unitb14 unitb15 unitb16
+ unitb17 unitb18 unitb19 unitb20 unitb21 unitb22 unitb23 unitb24 unitb25 unitb26 unitb27 unitb28 unitb29 unitb30 unitb31
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ trim0 trim1 trim2 trim3 cp_en bias_en bias_fast r0 r1 r2 r3 r4 vdd vss

* detector, pump and retiming flop
Xpfd ref fb up upb dn dnb vdd vss pfd
Xcp up upb dn dnb cp_en trim0 trim1 trim2 trim3 vctl vdd vss cp
Xbbpd ref fb early vdd vss bbpd

* bias, bias line filter and integral DAC
Xbias bias_en vbp_raw vdd vss bias
Xfilt bias_fast vbp_raw vbp vdd vss biasfilt
Xdac bitb0 bitb1 bitb2 bitb3 bitb4 unitb1 unitb2 unitb3 unitb4 unitb5 unitb6 unitb7 unitb8 unitb9 unitb10 unitb11 unitb12 unitb13 unitb14 unitb15 unitb16 unitb17 unitb18 unitb19 unitb20 unitb21 unitb22 unitb23 unitb24 unitb25 unitb26 unitb27 unitb28 unitb29 unitb30 unitb31 vbp vctl vdd vss dac

* oscillator, divider and output buffer
Xvco vctl seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 n1 n2 n3 vdd vss vco
Xdiv n3 r0 r1 r2 r3 r4 fb vdd vss divider
Xbuf n3 clkout vdd vss buf

* wire loads
Cw_up up vss {cwire*cfac}
Cw_upb upb vss {cwire*cfac}
Cw_dn dn vss {cwire*cfac}
Cw_dnb dnb vss {cwire*cfac}
Cw_vctl vctl vss {cwire*cfac}
Cw_vbp_raw vbp_raw vss {cwire*cfac}
Cw_vbp vbp vss {cwire*cfac}
Cw_n1 n1 vss {cwire*cfac}
Cw_n2 n2 vss {cwire*cfac}
Cw_n3 n3 vss {cwire*cfac}
Cw_fb fb vss {cwire*cfac}
Cw_early early vss {cwire*cfac}
.ends pll_core
