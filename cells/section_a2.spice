* robiq section A2
.subckt section_a2 ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm ibias_i ibias_q vdd vss

* I integrator
* outp feeds back to the inverting summing node sni
XOPI spi sni oip oin vcm ibias_i vdd vss opamp
XBIN sni oip t0 t1 t2 t3 t4 vss cap_bank
XBIP spi oin t0 t1 t2 t3 t4 vss cap_bank

* I resistors
* R_B 43.5 kohm, below the ideal 52 kohm by the damping that the op-amp's
* phase lag takes away. R_A 19.9 kohm for unity gain at 2 MHz.
XRBIN oip sni vss sky130_fd_pr__res_high_po_1p41 l=187.7
XRBIP oin spi vss sky130_fd_pr__res_high_po_1p41 l=187.7
XRAIN ip sni vss sky130_fd_pr__res_high_po_1p41 l=85.2
XRAIP in spi vss sky130_fd_pr__res_high_po_1p41 l=85.2

* Q integrator
XOPQ spq snq oqp oqn vcm ibias_q vdd vss opamp
XBQN snq oqp t0 t1 t2 t3 t4 vss cap_bank
XBQP spq oqn t0 t1 t2 t3 t4 vss cap_bank

* Q resistors
XRBQN oqp snq vss sky130_fd_pr__res_high_po_1p41 l=187.7
XRBQP oqn spq vss sky130_fd_pr__res_high_po_1p41 l=187.7
XRAQN qp snq vss sky130_fd_pr__res_high_po_1p41 l=85.2
XRAQP qn spq vss sky130_fd_pr__res_high_po_1p41 l=85.2

* cross-coupling
* R_IF 6.8 kohm for the 2.924 MHz shift. Q drives I in phase and I drives Q
* inverted, which puts the pole at +1 / (R_IF C_P) for an input whose Q lags
* I by 90 degrees.
XRFIN oqp sni vss sky130_fd_pr__res_high_po_1p41 l=28.3
XRFIP oqn spi vss sky130_fd_pr__res_high_po_1p41 l=28.3
XRFQN oin snq vss sky130_fd_pr__res_high_po_1p41 l=28.3
XRFQP oip spq vss sky130_fd_pr__res_high_po_1p41 l=28.3
.ends section_a2
