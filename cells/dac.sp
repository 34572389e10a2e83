* control current DAC
.subckt dac code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vbp vctl vdd vss

* code inverters
Ncodeb0_p codeb0 code0 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb0_n codeb0 code0 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb1_p codeb1 code1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb1_n codeb1 code1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb2_p codeb2 code2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb2_n codeb2 code2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb3_p codeb3 code3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb3_n codeb3 code3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb4_p codeb4 code4 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb4_n codeb4 code4 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb5_p codeb5 code5 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb5_n codeb5 code5 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb6_p codeb6 code6 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb6_n codeb6 code6 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb7_p codeb7 code7 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb7_n codeb7 code7 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb8_p codeb8 code8 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb8_n codeb8 code8 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb9_p codeb9 code9 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control
Ncodeb9_n codeb9 code9 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; static control

* base leg
* Every source is a two-gate stack with one fin per LSB, so all legs match by construction.
Nbase_a base_mid vbp vdd vdd pmos_rvt l=20n nfin=832 asej=7.64e-13 adej=3.82e-13 psej=2.25e-05 pdej=3.4e-08  ; 832 LSB, full scale adds 1023 for +-13% at alpha 0.33
Nbase_b vctl vbp base_mid vdd pmos_rvt l=20n nfin=832 asej=3.82e-13 adej=7.64e-13 psej=3.4e-08 pdej=2.25e-05  ; 832 LSB, full scale adds 1023 for +-13% at alpha 0.33

* bit 0
Nsrc0_a src0_mid vbp vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; 1 LSB
Nsrc0_b src0 vbp src0_mid vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; 1 LSB
Nsteer0 vctl codeb0 src0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB
Ndump0 vss code0 src0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB

* bit 1
Nsrc1_a src1_mid vbp vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=9.18e-16 psej=1.22e-07 pdej=3.4e-08  ; 2 LSB
Nsrc1_b src1 vbp src1_mid vdd pmos_rvt l=20n nfin=2 asej=9.18e-16 adej=1.84e-15 psej=3.4e-08 pdej=1.22e-07  ; 2 LSB
Nsteer1 vctl codeb1 src1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB
Ndump1 vss code1 src1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB

* bit 2
Nsrc2_a src2_mid vbp vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=1.84e-15 psej=1.76e-07 pdej=3.4e-08  ; 4 LSB
Nsrc2_b src2 vbp src2_mid vdd pmos_rvt l=20n nfin=4 asej=1.84e-15 adej=3.67e-15 psej=3.4e-08 pdej=1.76e-07  ; 4 LSB
Nsteer2 vctl codeb2 src2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB
Ndump2 vss code2 src2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB

* bit 3
Nsrc3_a src3_mid vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08  ; 8 LSB
Nsrc3_b src3 vbp src3_mid vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07  ; 8 LSB
Nsteer3 vctl codeb3 src3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB
Ndump3 vss code3 src3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB

* bit 4
Nsrc4_a src4_mid vbp vdd vdd pmos_rvt l=20n nfin=16 asej=1.47e-14 adej=7.34e-15 psej=5e-07 pdej=3.4e-08  ; 16 LSB
Nsrc4_b src4 vbp src4_mid vdd pmos_rvt l=20n nfin=16 asej=7.34e-15 adej=1.47e-14 psej=3.4e-08 pdej=5e-07  ; 16 LSB
Nsteer4 vctl codeb4 src4 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB
Ndump4 vss code4 src4 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB

* bit 5
Nsrc5_a src5_mid vbp vdd vdd pmos_rvt l=20n nfin=32 asej=2.94e-14 adej=1.47e-14 psej=9.32e-07 pdej=3.4e-08  ; 32 LSB
Nsrc5_b src5 vbp src5_mid vdd pmos_rvt l=20n nfin=32 asej=1.47e-14 adej=2.94e-14 psej=3.4e-08 pdej=9.32e-07  ; 32 LSB
Nsteer5 vctl codeb5 src5 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB
Ndump5 vss code5 src5 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB

* bit 6
Nsrc6_a src6_mid vbp vdd vdd pmos_rvt l=20n nfin=64 asej=5.88e-14 adej=2.94e-14 psej=1.8e-06 pdej=3.4e-08  ; 64 LSB
Nsrc6_b src6 vbp src6_mid vdd pmos_rvt l=20n nfin=64 asej=2.94e-14 adej=5.88e-14 psej=3.4e-08 pdej=1.8e-06  ; 64 LSB
Nsteer6 vctl codeb6 src6 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB
Ndump6 vss code6 src6 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; carries at most 64 LSB

* bit 7
Nsrc7_a src7_mid vbp vdd vdd pmos_rvt l=20n nfin=128 asej=1.18e-13 adej=5.88e-14 psej=3.52e-06 pdej=3.4e-08  ; 128 LSB
Nsrc7_b src7 vbp src7_mid vdd pmos_rvt l=20n nfin=128 asej=5.88e-14 adej=1.18e-13 psej=3.4e-08 pdej=3.52e-06  ; 128 LSB
Nsteer7 vctl codeb7 src7 vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; keeps the source in saturation
Ndump7 vss code7 src7 vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07  ; keeps the source in saturation

* bit 8
Nsrc8_a src8_mid vbp vdd vdd pmos_rvt l=20n nfin=256 asej=2.35e-13 adej=1.18e-13 psej=6.98e-06 pdej=3.4e-08  ; 256 LSB
Nsrc8_b src8 vbp src8_mid vdd pmos_rvt l=20n nfin=256 asej=1.18e-13 adej=2.35e-13 psej=3.4e-08 pdej=6.98e-06  ; 256 LSB
Nsteer8 vctl codeb8 src8 vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; keeps the source in saturation
Ndump8 vss code8 src8 vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07  ; keeps the source in saturation

* bit 9
Nsrc9_a src9_mid vbp vdd vdd pmos_rvt l=20n nfin=512 asej=4.7e-13 adej=2.35e-13 psej=1.39e-05 pdej=3.4e-08  ; 512 LSB
Nsrc9_b src9 vbp src9_mid vdd pmos_rvt l=20n nfin=512 asej=2.35e-13 adej=4.7e-13 psej=3.4e-08 pdej=1.39e-05  ; 512 LSB
Nsteer9 vctl codeb9 src9 vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07  ; keeps the source in saturation
Ndump9 vss code9 src9 vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07  ; keeps the source in saturation

* wire loads
Cw_codeb0 codeb0 vss {cwire*cfac}
Cw_codeb1 codeb1 vss {cwire*cfac}
Cw_codeb2 codeb2 vss {cwire*cfac}
Cw_codeb3 codeb3 vss {cwire*cfac}
Cw_codeb4 codeb4 vss {cwire*cfac}
Cw_codeb5 codeb5 vss {cwire*cfac}
Cw_codeb6 codeb6 vss {cwire*cfac}
Cw_codeb7 codeb7 vss {cwire*cfac}
Cw_codeb8 codeb8 vss {cwire*cfac}
Cw_codeb9 codeb9 vss {cwire*cfac}
Cw_base_mid base_mid vss {cwire*cfac}
Cw_src0_mid src0_mid vss {cwire*cfac}
Cw_src0 src0 vss {cwire*cfac}
Cw_src1_mid src1_mid vss {cwire*cfac}
Cw_src1 src1 vss {cwire*cfac}
Cw_src2_mid src2_mid vss {cwire*cfac}
Cw_src2 src2 vss {cwire*cfac}
Cw_src3_mid src3_mid vss {cwire*cfac}
Cw_src3 src3 vss {cwire*cfac}
Cw_src4_mid src4_mid vss {cwire*cfac}
Cw_src4 src4 vss {cwire*cfac}
Cw_src5_mid src5_mid vss {cwire*cfac}
Cw_src5 src5 vss {cwire*cfac}
Cw_src6_mid src6_mid vss {cwire*cfac}
Cw_src6 src6 vss {cwire*cfac}
Cw_src7_mid src7_mid vss {cwire*cfac}
Cw_src7 src7 vss {cwire*cfac}
Cw_src8_mid src8_mid vss {cwire*cfac}
Cw_src8 src8 vss {cwire*cfac}
Cw_src9_mid src9_mid vss {cwire*cfac}
Cw_src9 src9 vss {cwire*cfac}
.ends dac
