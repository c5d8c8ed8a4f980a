* robiq section A2
.subckt section_a2 ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm ibias_i ibias_q vdd vss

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
* R_B and R_IF are fitted to the drawn op-amps' phase lag alone.
* robiq/section_fit.py (make section-fit) sets their segments so that the
* extracted section's pole sits at the schematic section's 2.80 + j0.34 MHz
* at code 10000, tt and 27 C.
XRBIN_0 oip rbin_middle vss sky130_fd_pr__res_high_po_1p41 l=81.51
XRBIN_1 rbin_middle sni vss sky130_fd_pr__res_high_po_1p41 l=81.51
XRBIP_0 oin rbip_middle vss sky130_fd_pr__res_high_po_1p41 l=81.51
XRBIP_1 rbip_middle spi vss sky130_fd_pr__res_high_po_1p41 l=81.51
XRAIN_0 ip rain_middle vss sky130_fd_pr__res_high_po_1p41 l=40.4
XRAIN_1 rain_middle sni vss sky130_fd_pr__res_high_po_1p41 l=40.4
XRAIP_0 in raip_middle vss sky130_fd_pr__res_high_po_1p41 l=40.4
XRAIP_1 raip_middle spi vss sky130_fd_pr__res_high_po_1p41 l=40.4

* Q integrator
XOPQ spq snq oqp oqn oqp oqn vcm ibias_q vdd vss opamp
XBQN snq oqp t0 t1 t2 t3 t4 vss cap_bank
XBQP spq oqn t0 t1 t2 t3 t4 vss cap_bank

* Q resistors
XRBQN_0 oqp rbqn_middle vss sky130_fd_pr__res_high_po_1p41 l=81.51
XRBQN_1 rbqn_middle snq vss sky130_fd_pr__res_high_po_1p41 l=81.51
XRBQP_0 oqn rbqp_middle vss sky130_fd_pr__res_high_po_1p41 l=81.51
XRBQP_1 rbqp_middle spq vss sky130_fd_pr__res_high_po_1p41 l=81.51
XRAQN_0 qp raqn_middle vss sky130_fd_pr__res_high_po_1p41 l=40.4
XRAQN_1 raqn_middle snq vss sky130_fd_pr__res_high_po_1p41 l=40.4
XRAQP_0 qn raqp_middle vss sky130_fd_pr__res_high_po_1p41 l=40.4
XRAQP_1 raqp_middle spq vss sky130_fd_pr__res_high_po_1p41 l=40.4

* cross-coupling
* R_IF sets the 2.924 MHz shift. Q drives I in phase and I drives Q
* inverted, which puts the pole at +1 / (R_IF C_P) for an input whose Q lags
* I by 90 degrees.
XRFIN_0 oqp rfin_middle vss sky130_fd_pr__res_high_po_1p41 l=13.14
XRFIN_1 rfin_middle sni vss sky130_fd_pr__res_high_po_1p41 l=13.14
XRFIP_0 oqn rfip_middle vss sky130_fd_pr__res_high_po_1p41 l=13.14
XRFIP_1 rfip_middle spi vss sky130_fd_pr__res_high_po_1p41 l=13.14
XRFQN_0 oin rfqn_middle vss sky130_fd_pr__res_high_po_1p41 l=13.14
XRFQN_1 rfqn_middle snq vss sky130_fd_pr__res_high_po_1p41 l=13.14
XRFQP_0 oip rfqp_middle vss sky130_fd_pr__res_high_po_1p41 l=13.14
XRFQP_1 rfqp_middle spq vss sky130_fd_pr__res_high_po_1p41 l=13.14
.ends section_a2
