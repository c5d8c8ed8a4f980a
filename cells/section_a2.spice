* robiq section A2
.subckt section_a2 ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm ibias_i ibias_q vdd vss

* mode
* narrow selects the 1 MHz bandwidth. Both of A2's switched branches are
* connected in the wide mode, so their switches take its complement, wide.
XMWP wide narrow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWN wide narrow vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* I integrator
* outp feeds back to the inverting summing node sni
XOPI spi sni oip oin oip oin vcm ibias_i vdd vss opamp
XBIN sni oip t0 t1 t2 t3 t4 vss cap_bank
XBIP spi oin t0 t1 t2 t3 t4 vss cap_bank

* I resistors
* Each resistor is the two equal segments that layout/section_a2.tcl draws
* from these lengths, and each segment adds about 255 ohm of contacts.
* R_A 19.1 kohm with its contacts, for unity gain at 2 MHz with the prototype
* widened by 4 %.
* R_B and R_IF are fitted to the op-amps' phase lag, both branches of each in
* both modes, at code 10000, tt and 27 C. The wide pole is 2.835 + j0.354 MHz,
* where the extraction of the section before the narrow pin sat, and the
* narrow pole 2.378 + j0.177 MHz. robiq/mode_fit.py (make mode-fit) fits them
* on this schematic, since the drawn section does not hold the switched
* branches yet. robiq/section_fit.py (make section-fit) fits them on the
* extraction once it does. R_B is then 39.3 kohm wide and 72.5 kohm narrow.
XRBIN_0 oip rbin_middle vss sky130_fd_pr__res_high_po_1p41 l=150.88
XRBIN_1 rbin_middle sni vss sky130_fd_pr__res_high_po_1p41 l=150.88
XRBIP_0 oin rbip_middle vss sky130_fd_pr__res_high_po_1p41 l=150.88
XRBIP_1 rbip_middle spi vss sky130_fd_pr__res_high_po_1p41 l=150.88
XRAIN_0 ip rain_middle vss sky130_fd_pr__res_high_po_1p41 l=40.4
XRAIN_1 rain_middle sni vss sky130_fd_pr__res_high_po_1p41 l=40.4
XRAIP_0 in raip_middle vss sky130_fd_pr__res_high_po_1p41 l=40.4
XRAIP_1 raip_middle spi vss sky130_fd_pr__res_high_po_1p41 l=40.4

* Q integrator
XOPQ spq snq oqp oqn oqp oqn vcm ibias_q vdd vss opamp
XBQN snq oqp t0 t1 t2 t3 t4 vss cap_bank
XBQP spq oqn t0 t1 t2 t3 t4 vss cap_bank

* Q resistors
XRBQN_0 oqp rbqn_middle vss sky130_fd_pr__res_high_po_1p41 l=150.88
XRBQN_1 rbqn_middle snq vss sky130_fd_pr__res_high_po_1p41 l=150.88
XRBQP_0 oqn rbqp_middle vss sky130_fd_pr__res_high_po_1p41 l=150.88
XRBQP_1 rbqp_middle spq vss sky130_fd_pr__res_high_po_1p41 l=150.88
XRAQN_0 qp raqn_middle vss sky130_fd_pr__res_high_po_1p41 l=40.4
XRAQN_1 raqn_middle snq vss sky130_fd_pr__res_high_po_1p41 l=40.4
XRAQP_0 qn raqp_middle vss sky130_fd_pr__res_high_po_1p41 l=40.4
XRAQP_1 raqp_middle spq vss sky130_fd_pr__res_high_po_1p41 l=40.4

* cross-coupling
* R_IF sets the shift, 6.66 kohm wide and 7.96 kohm narrow. Q drives I in
* phase and I drives Q inverted, which puts the pole at +1 / (R_IF C_P) for an
* input whose Q lags I by 90 degrees.
XRFIN_0 oqp rfin_middle vss sky130_fd_pr__res_high_po_1p41 l=15.94
XRFIN_1 rfin_middle sni vss sky130_fd_pr__res_high_po_1p41 l=15.94
XRFIP_0 oqn rfip_middle vss sky130_fd_pr__res_high_po_1p41 l=15.94
XRFIP_1 rfip_middle spi vss sky130_fd_pr__res_high_po_1p41 l=15.94
XRFQN_0 oin rfqn_middle vss sky130_fd_pr__res_high_po_1p41 l=15.94
XRFQN_1 rfqn_middle snq vss sky130_fd_pr__res_high_po_1p41 l=15.94
XRFQP_0 oip rfqp_middle vss sky130_fd_pr__res_high_po_1p41 l=15.94
XRFQP_1 rfqp_middle spq vss sky130_fd_pr__res_high_po_1p41 l=15.94
* switched branches
* In the wide mode each switch adds a branch in parallel with the fixed R_B
* and R_IF above, which alone set the narrow poles. Each switch sits at its
* summing node, at vcm, with its two-finger drain there. W = 20 keeps its
* on-resistance near 100 ohm at tt, and its move over the corners under
* 0.2 % of the section's damping and shift.
XRBSIN_0 oip rbsin_middle vss sky130_fd_pr__res_high_po_1p41 l=179.08
XRBSIN_1 rbsin_middle rbsin_switch vss sky130_fd_pr__res_high_po_1p41 l=179.08
XSBIN sni wide rbsin_switch vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRBSIP_0 oin rbsip_middle vss sky130_fd_pr__res_high_po_1p41 l=179.08
XRBSIP_1 rbsip_middle rbsip_switch vss sky130_fd_pr__res_high_po_1p41 l=179.08
XSBIP spi wide rbsip_switch vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRBSQN_0 oqp rbsqn_middle vss sky130_fd_pr__res_high_po_1p41 l=179.08
XRBSQN_1 rbsqn_middle rbsqn_switch vss sky130_fd_pr__res_high_po_1p41 l=179.08
XSBQN snq wide rbsqn_switch vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRBSQP_0 oqn rbsqp_middle vss sky130_fd_pr__res_high_po_1p41 l=179.08
XRBSQP_1 rbsqp_middle rbsqp_switch vss sky130_fd_pr__res_high_po_1p41 l=179.08
XSBQP spq wide rbsqp_switch vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRFSIN_0 oqp rfsin_middle vss sky130_fd_pr__res_high_po_1p41 l=86.59
XRFSIN_1 rfsin_middle rfsin_switch vss sky130_fd_pr__res_high_po_1p41 l=86.59
XSFIN sni wide rfsin_switch vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRFSIP_0 oqn rfsip_middle vss sky130_fd_pr__res_high_po_1p41 l=86.59
XRFSIP_1 rfsip_middle rfsip_switch vss sky130_fd_pr__res_high_po_1p41 l=86.59
XSFIP spi wide rfsip_switch vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRFSQN_0 oin rfsqn_middle vss sky130_fd_pr__res_high_po_1p41 l=86.59
XRFSQN_1 rfsqn_middle rfsqn_switch vss sky130_fd_pr__res_high_po_1p41 l=86.59
XSFQN snq wide rfsqn_switch vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRFSQP_0 oip rfsqp_middle vss sky130_fd_pr__res_high_po_1p41 l=86.59
XRFSQP_1 rfsqp_middle rfsqp_switch vss sky130_fd_pr__res_high_po_1p41 l=86.59
XSFQP spq wide rfsqp_switch vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends section_a2
