* control current DAC
.subckt dac bitb0 bitb1 bitb2 bitb3 bitb4 unitb1 unitb2 unitb3 unitb4 unitb5 unitb6 unitb7 unitb8 unitb9 unitb10 unitb11 unitb12 unitb13 unitb14 unitb15 unitb16 unitb17 unitb18 unitb19 unitb20 unitb21 unitb22 unitb23 unitb24 unitb25 unitb26 unitb27 unitb28 unitb29 unitb30 unitb31 vbp vctl vdd vss

* base leg
* Every source is two-gate stacks of one fin per LSB. Each stack is a separate device with
* its own threshold offset, so a source split over k stacks has 1/sqrt(k) of the mismatch.
* A source of k equal stacks is written once with m=k: k separate stacks in layout, each with
* its own middle node, which is the same circuit while the stacks match. The DAC bench unfolds
* every m=k into k stacks before it gives each device its offset, 398 devices in place of
* these 208.
* The steer gates are the ports bitb0..bitb4 (binary bit b) and unitb1..unitb31 (unary cell i),
* each low while its source steers into vctl. The logic decodes the code into these lines in
* flops, so the lines move together on the clock edge and carry no decode glitch.
* The dump devices' gates sit on vctl. A dump device stays off while its steer conducts
* and takes the current once the source node rises about 0.2 V above vctl, so no logic
* drives it.
Nbase_a0 base_mid0 vbp vdd vdd pmos_rvt l=20n nfin=104 asej=9.55e-14 adej=4.77e-14 psej=2.88e-06 pdej=3.4e-08 m=8  ; 832 LSB over eight stacks
Nbase_b0 vctl vbp base_mid0 vdd pmos_rvt l=20n nfin=104 asej=4.77e-14 adej=9.55e-14 psej=3.4e-08 pdej=2.88e-06 m=8  ; 832 LSB over eight stacks

* binary bit 0
Nsrc0_a0 src0_mid0 vbp vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08  ; 1 LSB
Nsrc0_b0 src0 vbp src0_mid0 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08  ; 1 LSB
Nsteer0 vctl bitb0 src0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop under 1 mV
Ndump0 vss vctl src0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* binary bit 1
Nsrc1_a0 src1_mid0 vbp vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08 m=2  ; 2 LSB, one-fin stacks
Nsrc1_b0 src1 vbp src1_mid0 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08 m=2  ; 2 LSB, one-fin stacks
Nsteer1 vctl bitb1 src1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop under 1 mV
Ndump1 vss vctl src1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* binary bit 2
Nsrc2_a0 src2_mid0 vbp vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08 m=4  ; 4 LSB, one-fin stacks
Nsrc2_b0 src2 vbp src2_mid0 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08 m=4  ; 4 LSB, one-fin stacks
Nsteer2 vctl bitb2 src2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop under 1 mV
Ndump2 vss vctl src2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* binary bit 3
Nsrc3_a0 src3_mid0 vbp vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08 m=8  ; 8 LSB, one-fin stacks
Nsrc3_b0 src3 vbp src3_mid0 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08 m=8  ; 8 LSB, one-fin stacks
Nsteer3 vctl bitb3 src3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop under 1 mV
Ndump3 vss vctl src3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* binary bit 4
Nsrc4_a0 src4_mid0 vbp vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=4.59e-16 psej=9.5e-08 pdej=3.4e-08 m=16  ; 16 LSB, one-fin stacks
Nsrc4_b0 src4 vbp src4_mid0 vdd pmos_rvt l=20n nfin=1 asej=4.59e-16 adej=9.18e-16 psej=3.4e-08 pdej=9.5e-08 m=16  ; 16 LSB, one-fin stacks
Nsteer4 vctl bitb4 src4 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop under 1 mV
Ndump4 vss vctl src4 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 1
Ncell1_a0 cell1_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell1_b0 cell1 vbp cell1_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell1_a3 cell1_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell1_b3 cell1 vbp cell1_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell1 vctl unitb1 cell1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell1 vss vctl cell1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 2
Ncell2_a0 cell2_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell2_b0 cell2 vbp cell2_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell2_a3 cell2_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell2_b3 cell2 vbp cell2_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell2 vctl unitb2 cell2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell2 vss vctl cell2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 3
Ncell3_a0 cell3_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell3_b0 cell3 vbp cell3_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell3_a3 cell3_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell3_b3 cell3 vbp cell3_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell3 vctl unitb3 cell3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell3 vss vctl cell3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 4
Ncell4_a0 cell4_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell4_b0 cell4 vbp cell4_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell4_a3 cell4_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell4_b3 cell4 vbp cell4_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell4 vctl unitb4 cell4 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell4 vss vctl cell4 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 5
Ncell5_a0 cell5_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell5_b0 cell5 vbp cell5_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell5_a3 cell5_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell5_b3 cell5 vbp cell5_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell5 vctl unitb5 cell5 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell5 vss vctl cell5 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 6
Ncell6_a0 cell6_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell6_b0 cell6 vbp cell6_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell6_a3 cell6_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell6_b3 cell6 vbp cell6_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell6 vctl unitb6 cell6 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell6 vss vctl cell6 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 7
Ncell7_a0 cell7_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell7_b0 cell7 vbp cell7_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell7_a3 cell7_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell7_b3 cell7 vbp cell7_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell7 vctl unitb7 cell7 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell7 vss vctl cell7 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 8
Ncell8_a0 cell8_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell8_b0 cell8 vbp cell8_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell8_a3 cell8_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell8_b3 cell8 vbp cell8_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell8 vctl unitb8 cell8 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell8 vss vctl cell8 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 9
Ncell9_a0 cell9_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell9_b0 cell9 vbp cell9_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell9_a3 cell9_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell9_b3 cell9 vbp cell9_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell9 vctl unitb9 cell9 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell9 vss vctl cell9 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 10
Ncell10_a0 cell10_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell10_b0 cell10 vbp cell10_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell10_a3 cell10_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell10_b3 cell10 vbp cell10_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell10 vctl unitb10 cell10 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell10 vss vctl cell10 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 11
Ncell11_a0 cell11_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell11_b0 cell11 vbp cell11_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell11_a3 cell11_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell11_b3 cell11 vbp cell11_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell11 vctl unitb11 cell11 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell11 vss vctl cell11 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 12
Ncell12_a0 cell12_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell12_b0 cell12 vbp cell12_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell12_a3 cell12_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell12_b3 cell12 vbp cell12_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell12 vctl unitb12 cell12 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell12 vss vctl cell12 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 13
Ncell13_a0 cell13_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell13_b0 cell13 vbp cell13_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell13_a3 cell13_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell13_b3 cell13 vbp cell13_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell13 vctl unitb13 cell13 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell13 vss vctl cell13 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 14
Ncell14_a0 cell14_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell14_b0 cell14 vbp cell14_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell14_a3 cell14_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell14_b3 cell14 vbp cell14_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell14 vctl unitb14 cell14 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell14 vss vctl cell14 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 15
Ncell15_a0 cell15_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell15_b0 cell15 vbp cell15_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell15_a3 cell15_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell15_b3 cell15 vbp cell15_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell15 vctl unitb15 cell15 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell15 vss vctl cell15 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 16
Ncell16_a0 cell16_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell16_b0 cell16 vbp cell16_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell16_a3 cell16_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell16_b3 cell16 vbp cell16_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell16 vctl unitb16 cell16 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell16 vss vctl cell16 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 17
Ncell17_a0 cell17_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell17_b0 cell17 vbp cell17_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell17_a3 cell17_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell17_b3 cell17 vbp cell17_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell17 vctl unitb17 cell17 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell17 vss vctl cell17 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 18
Ncell18_a0 cell18_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell18_b0 cell18 vbp cell18_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell18_a3 cell18_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell18_b3 cell18 vbp cell18_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell18 vctl unitb18 cell18 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell18 vss vctl cell18 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 19
Ncell19_a0 cell19_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell19_b0 cell19 vbp cell19_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell19_a3 cell19_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell19_b3 cell19 vbp cell19_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell19 vctl unitb19 cell19 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell19 vss vctl cell19 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 20
Ncell20_a0 cell20_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell20_b0 cell20 vbp cell20_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell20_a3 cell20_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell20_b3 cell20 vbp cell20_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell20 vctl unitb20 cell20 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell20 vss vctl cell20 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 21
Ncell21_a0 cell21_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell21_b0 cell21 vbp cell21_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell21_a3 cell21_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell21_b3 cell21 vbp cell21_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell21 vctl unitb21 cell21 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell21 vss vctl cell21 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 22
Ncell22_a0 cell22_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell22_b0 cell22 vbp cell22_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell22_a3 cell22_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell22_b3 cell22 vbp cell22_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell22 vctl unitb22 cell22 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell22 vss vctl cell22 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 23
Ncell23_a0 cell23_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell23_b0 cell23 vbp cell23_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell23_a3 cell23_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell23_b3 cell23 vbp cell23_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell23 vctl unitb23 cell23 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell23 vss vctl cell23 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 24
Ncell24_a0 cell24_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell24_b0 cell24 vbp cell24_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell24_a3 cell24_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell24_b3 cell24 vbp cell24_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell24 vctl unitb24 cell24 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell24 vss vctl cell24 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 25
Ncell25_a0 cell25_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell25_b0 cell25 vbp cell25_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell25_a3 cell25_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell25_b3 cell25 vbp cell25_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell25 vctl unitb25 cell25 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell25 vss vctl cell25 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 26
Ncell26_a0 cell26_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell26_b0 cell26 vbp cell26_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell26_a3 cell26_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell26_b3 cell26 vbp cell26_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell26 vctl unitb26 cell26 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell26 vss vctl cell26 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 27
Ncell27_a0 cell27_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell27_b0 cell27 vbp cell27_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell27_a3 cell27_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell27_b3 cell27 vbp cell27_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell27 vctl unitb27 cell27 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell27 vss vctl cell27 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 28
Ncell28_a0 cell28_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell28_b0 cell28 vbp cell28_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell28_a3 cell28_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell28_b3 cell28 vbp cell28_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell28 vctl unitb28 cell28 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell28 vss vctl cell28 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 29
Ncell29_a0 cell29_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell29_b0 cell29 vbp cell29_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell29_a3 cell29_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell29_b3 cell29 vbp cell29_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell29 vctl unitb29 cell29 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell29 vss vctl cell29 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 30
Ncell30_a0 cell30_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell30_b0 cell30 vbp cell30_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell30_a3 cell30_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell30_b3 cell30 vbp cell30_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell30 vctl unitb30 cell30 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell30 vss vctl cell30 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* unary cell 31
Ncell31_a0 cell31_mid0 vbp vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=3.67e-15 psej=2.84e-07 pdej=3.4e-08 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell31_b0 cell31 vbp cell31_mid0 vdd pmos_rvt l=20n nfin=8 asej=3.67e-15 adej=7.34e-15 psej=3.4e-08 pdej=2.84e-07 m=3  ; 31 LSB, one under the span so that boundaries overlap
Ncell31_a3 cell31_mid3 vbp vdd vdd pmos_rvt l=20n nfin=7 asej=6.43e-15 adej=3.21e-15 psej=2.57e-07 pdej=3.4e-08  ; 31 LSB, one under the span so that boundaries overlap
Ncell31_b3 cell31 vbp cell31_mid3 vdd pmos_rvt l=20n nfin=7 asej=3.21e-15 adej=6.43e-15 psej=3.4e-08 pdej=2.57e-07  ; 31 LSB, one under the span so that boundaries overlap
Nsteer_cell31 vctl unitb31 cell31 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; drop near 12 mV at 31 LSB
Ndump_cell31 vss vctl cell31 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08  ; off while the steer conducts

* wire loads
Cw_bitb0 bitb0 vss {cwire*cfac}
Cw_bitb1 bitb1 vss {cwire*cfac}
Cw_bitb2 bitb2 vss {cwire*cfac}
Cw_bitb3 bitb3 vss {cwire*cfac}
Cw_bitb4 bitb4 vss {cwire*cfac}
Cw_unitb1 unitb1 vss {cwire*cfac}
Cw_unitb2 unitb2 vss {cwire*cfac}
Cw_unitb3 unitb3 vss {cwire*cfac}
Cw_unitb4 unitb4 vss {cwire*cfac}
Cw_unitb5 unitb5 vss {cwire*cfac}
Cw_unitb6 unitb6 vss {cwire*cfac}
Cw_unitb7 unitb7 vss {cwire*cfac}
Cw_unitb8 unitb8 vss {cwire*cfac}
Cw_unitb9 unitb9 vss {cwire*cfac}
Cw_unitb10 unitb10 vss {cwire*cfac}
Cw_unitb11 unitb11 vss {cwire*cfac}
Cw_unitb12 unitb12 vss {cwire*cfac}
Cw_unitb13 unitb13 vss {cwire*cfac}
Cw_unitb14 unitb14 vss {cwire*cfac}
Cw_unitb15 unitb15 vss {cwire*cfac}
Cw_unitb16 unitb16 vss {cwire*cfac}
Cw_unitb17 unitb17 vss {cwire*cfac}
Cw_unitb18 unitb18 vss {cwire*cfac}
Cw_unitb19 unitb19 vss {cwire*cfac}
Cw_unitb20 unitb20 vss {cwire*cfac}
Cw_unitb21 unitb21 vss {cwire*cfac}
Cw_unitb22 unitb22 vss {cwire*cfac}
Cw_unitb23 unitb23 vss {cwire*cfac}
Cw_unitb24 unitb24 vss {cwire*cfac}
Cw_unitb25 unitb25 vss {cwire*cfac}
Cw_unitb26 unitb26 vss {cwire*cfac}
Cw_unitb27 unitb27 vss {cwire*cfac}
Cw_unitb28 unitb28 vss {cwire*cfac}
Cw_unitb29 unitb29 vss {cwire*cfac}
Cw_unitb30 unitb30 vss {cwire*cfac}
Cw_unitb31 unitb31 vss {cwire*cfac}
Cw_base_mid0 base_mid0 vss {8*cwire*cfac}
Cw_src0_mid0 src0_mid0 vss {cwire*cfac}
Cw_src0 src0 vss {cwire*cfac}
Cw_src1_mid0 src1_mid0 vss {2*cwire*cfac}
Cw_src1 src1 vss {cwire*cfac}
Cw_src2_mid0 src2_mid0 vss {4*cwire*cfac}
Cw_src2 src2 vss {cwire*cfac}
Cw_src3_mid0 src3_mid0 vss {8*cwire*cfac}
Cw_src3 src3 vss {cwire*cfac}
Cw_src4_mid0 src4_mid0 vss {16*cwire*cfac}
Cw_src4 src4 vss {cwire*cfac}
Cw_cell1_mid0 cell1_mid0 vss {3*cwire*cfac}
Cw_cell1 cell1 vss {cwire*cfac}
Cw_cell1_mid3 cell1_mid3 vss {cwire*cfac}
Cw_cell2_mid0 cell2_mid0 vss {3*cwire*cfac}
Cw_cell2 cell2 vss {cwire*cfac}
Cw_cell2_mid3 cell2_mid3 vss {cwire*cfac}
Cw_cell3_mid0 cell3_mid0 vss {3*cwire*cfac}
Cw_cell3 cell3 vss {cwire*cfac}
Cw_cell3_mid3 cell3_mid3 vss {cwire*cfac}
Cw_cell4_mid0 cell4_mid0 vss {3*cwire*cfac}
Cw_cell4 cell4 vss {cwire*cfac}
Cw_cell4_mid3 cell4_mid3 vss {cwire*cfac}
Cw_cell5_mid0 cell5_mid0 vss {3*cwire*cfac}
Cw_cell5 cell5 vss {cwire*cfac}
Cw_cell5_mid3 cell5_mid3 vss {cwire*cfac}
Cw_cell6_mid0 cell6_mid0 vss {3*cwire*cfac}
Cw_cell6 cell6 vss {cwire*cfac}
Cw_cell6_mid3 cell6_mid3 vss {cwire*cfac}
Cw_cell7_mid0 cell7_mid0 vss {3*cwire*cfac}
Cw_cell7 cell7 vss {cwire*cfac}
Cw_cell7_mid3 cell7_mid3 vss {cwire*cfac}
Cw_cell8_mid0 cell8_mid0 vss {3*cwire*cfac}
Cw_cell8 cell8 vss {cwire*cfac}
Cw_cell8_mid3 cell8_mid3 vss {cwire*cfac}
Cw_cell9_mid0 cell9_mid0 vss {3*cwire*cfac}
Cw_cell9 cell9 vss {cwire*cfac}
Cw_cell9_mid3 cell9_mid3 vss {cwire*cfac}
Cw_cell10_mid0 cell10_mid0 vss {3*cwire*cfac}
Cw_cell10 cell10 vss {cwire*cfac}
Cw_cell10_mid3 cell10_mid3 vss {cwire*cfac}
Cw_cell11_mid0 cell11_mid0 vss {3*cwire*cfac}
Cw_cell11 cell11 vss {cwire*cfac}
Cw_cell11_mid3 cell11_mid3 vss {cwire*cfac}
Cw_cell12_mid0 cell12_mid0 vss {3*cwire*cfac}
Cw_cell12 cell12 vss {cwire*cfac}
Cw_cell12_mid3 cell12_mid3 vss {cwire*cfac}
Cw_cell13_mid0 cell13_mid0 vss {3*cwire*cfac}
Cw_cell13 cell13 vss {cwire*cfac}
Cw_cell13_mid3 cell13_mid3 vss {cwire*cfac}
Cw_cell14_mid0 cell14_mid0 vss {3*cwire*cfac}
Cw_cell14 cell14 vss {cwire*cfac}
Cw_cell14_mid3 cell14_mid3 vss {cwire*cfac}
Cw_cell15_mid0 cell15_mid0 vss {3*cwire*cfac}
Cw_cell15 cell15 vss {cwire*cfac}
Cw_cell15_mid3 cell15_mid3 vss {cwire*cfac}
Cw_cell16_mid0 cell16_mid0 vss {3*cwire*cfac}
Cw_cell16 cell16 vss {cwire*cfac}
Cw_cell16_mid3 cell16_mid3 vss {cwire*cfac}
Cw_cell17_mid0 cell17_mid0 vss {3*cwire*cfac}
Cw_cell17 cell17 vss {cwire*cfac}
Cw_cell17_mid3 cell17_mid3 vss {cwire*cfac}
Cw_cell18_mid0 cell18_mid0 vss {3*cwire*cfac}
Cw_cell18 cell18 vss {cwire*cfac}
Cw_cell18_mid3 cell18_mid3 vss {cwire*cfac}
Cw_cell19_mid0 cell19_mid0 vss {3*cwire*cfac}
Cw_cell19 cell19 vss {cwire*cfac}
Cw_cell19_mid3 cell19_mid3 vss {cwire*cfac}
Cw_cell20_mid0 cell20_mid0 vss {3*cwire*cfac}
Cw_cell20 cell20 vss {cwire*cfac}
Cw_cell20_mid3 cell20_mid3 vss {cwire*cfac}
Cw_cell21_mid0 cell21_mid0 vss {3*cwire*cfac}
Cw_cell21 cell21 vss {cwire*cfac}
Cw_cell21_mid3 cell21_mid3 vss {cwire*cfac}
Cw_cell22_mid0 cell22_mid0 vss {3*cwire*cfac}
Cw_cell22 cell22 vss {cwire*cfac}
Cw_cell22_mid3 cell22_mid3 vss {cwire*cfac}
Cw_cell23_mid0 cell23_mid0 vss {3*cwire*cfac}
Cw_cell23 cell23 vss {cwire*cfac}
Cw_cell23_mid3 cell23_mid3 vss {cwire*cfac}
Cw_cell24_mid0 cell24_mid0 vss {3*cwire*cfac}
Cw_cell24 cell24 vss {cwire*cfac}
Cw_cell24_mid3 cell24_mid3 vss {cwire*cfac}
Cw_cell25_mid0 cell25_mid0 vss {3*cwire*cfac}
Cw_cell25 cell25 vss {cwire*cfac}
Cw_cell25_mid3 cell25_mid3 vss {cwire*cfac}
Cw_cell26_mid0 cell26_mid0 vss {3*cwire*cfac}
Cw_cell26 cell26 vss {cwire*cfac}
Cw_cell26_mid3 cell26_mid3 vss {cwire*cfac}
Cw_cell27_mid0 cell27_mid0 vss {3*cwire*cfac}
Cw_cell27 cell27 vss {cwire*cfac}
Cw_cell27_mid3 cell27_mid3 vss {cwire*cfac}
Cw_cell28_mid0 cell28_mid0 vss {3*cwire*cfac}
Cw_cell28 cell28 vss {cwire*cfac}
Cw_cell28_mid3 cell28_mid3 vss {cwire*cfac}
Cw_cell29_mid0 cell29_mid0 vss {3*cwire*cfac}
Cw_cell29 cell29 vss {cwire*cfac}
Cw_cell29_mid3 cell29_mid3 vss {cwire*cfac}
Cw_cell30_mid0 cell30_mid0 vss {3*cwire*cfac}
Cw_cell30 cell30 vss {cwire*cfac}
Cw_cell30_mid3 cell30_mid3 vss {cwire*cfac}
Cw_cell31_mid0 cell31_mid0 vss {3*cwire*cfac}
Cw_cell31 cell31 vss {cwire*cfac}
Cw_cell31_mid3 cell31_mid3 vss {cwire*cfac}
.ends dac
