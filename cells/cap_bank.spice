* robiq capacitor bank
.subckt cap_bank top bot b0 b1 b2 b3 b4 vss

* fixed part, 16 units
* C0 = 250.6 fF in the kit's model: 11.03 um square, 25 nm narrower on silicon,
* gives 242.2 fF of area and 8.4 fF of edge
* The drawn unit lands its top plate on a small metal4 pad, so that the
* extraction adds no plate coupling on top of this (layout/section_a2.tcl).
* Top plates face the summing node, bottom plates the op-amp output.
XCF0 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF1 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF2 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF3 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF4 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF5 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF6 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF7 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF8 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF9 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF10 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF11 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF12 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF13 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF14 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF15 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* bit 0, 1 unit
* W = 1 um per unit keeps Ron C0 near 0.5 ns at ss, 1.62 V, -40 C with the source at vcm
XC0_0 u0 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XS0 u0 b0 top vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units
XC1_0 u1 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC1_1 u1 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XS1 u1 b1 top vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2, 4 units
XC2_0 u2 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2_1 u2 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2_2 u2 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC2_3 u2 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XS2 u2 b2 top vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* bit 3, 8 units
XC3_0 u3 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC3_1 u3 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC3_2 u3 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC3_3 u3 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC3_4 u3 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC3_5 u3 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC3_6 u3 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC3_7 u3 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XS3 u3 b3 top vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* bit 4, 16 units
XC4_0 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_1 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_2 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_3 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_4 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_5 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_6 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_7 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_8 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_9 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_10 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_11 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_12 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_13 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_14 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC4_15 u4 bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XS4 u4 b4 top vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

.ends cap_bank
