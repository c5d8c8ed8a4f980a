* robiq section A2
.subckt section_a2 ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm ibias_i ibias_q vdd vss

* I integrator
* outp feeds back to the inverting summing node sni
XOPI spi sni oip oin vcm ibias_i vdd vss opamp
XBIN sni oip t0 t1 t2 t3 t4 vss cap_bank
XBIP spi oin t0 t1 t2 t3 t4 vss cap_bank

* I resistors
* R_A 19.9 kohm for unity gain at 2 MHz. R_B (about 39.7 kohm) and R_IF
* (about 6.1 kohm) are fitted to the extracted section's AC run at tt, so that
* its pole matches the schematic section's. The drawn banks add about 4.7 %
* to C_P through plate coupling, and the drawn op-amp adds phase lag, so the
* schematic's 43.5 and 6.8 kohm left the pole 9 % low.
XRBIN oip sni vss sky130_fd_pr__res_high_po_1p41 l=171.0
XRBIP oin spi vss sky130_fd_pr__res_high_po_1p41 l=171.0
XRAIN ip sni vss sky130_fd_pr__res_high_po_1p41 l=85.2
XRAIP in spi vss sky130_fd_pr__res_high_po_1p41 l=85.2

* Q integrator
XOPQ spq snq oqp oqn vcm ibias_q vdd vss opamp
XBQN snq oqp t0 t1 t2 t3 t4 vss cap_bank
XBQP spq oqn t0 t1 t2 t3 t4 vss cap_bank

* Q resistors
XRBQN oqp snq vss sky130_fd_pr__res_high_po_1p41 l=171.0
XRBQP oqn spq vss sky130_fd_pr__res_high_po_1p41 l=171.0
XRAQN qp snq vss sky130_fd_pr__res_high_po_1p41 l=85.2
XRAQP qn spq vss sky130_fd_pr__res_high_po_1p41 l=85.2

* cross-coupling
* R_IF sets the 2.924 MHz shift. Q drives I in phase and I drives Q
* inverted, which puts the pole at +1 / (R_IF C_P) for an input whose Q lags
* I by 90 degrees.
XRFIN oqp sni vss sky130_fd_pr__res_high_po_1p41 l=25.38
XRFIP oqn spi vss sky130_fd_pr__res_high_po_1p41 l=25.38
XRFQN oin snq vss sky130_fd_pr__res_high_po_1p41 l=25.38
XRFQP oip spq vss sky130_fd_pr__res_high_po_1p41 l=25.38
.ends section_a2
