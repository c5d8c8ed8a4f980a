* robiq complex section
.subckt section ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm ibias_i ibias_q vdd vss
+ l_a=81.9 l_b=224.6 l_if=79.1

* I integrator
* outp feeds back to the inverting summing node sn_i
XOPI spi sni oip oin oip oin vcm ibias_i vdd vss opamp
XBIN sni oip t0 t1 t2 t3 t4 vss cap_bank
XBIP spi oin t0 t1 t2 t3 t4 vss cap_bank
XRBIN oip sni vss sky130_fd_pr__res_high_po_1p41 l={l_b}
XRBIP oin spi vss sky130_fd_pr__res_high_po_1p41 l={l_b}
XRAIN ip sni vss sky130_fd_pr__res_high_po_1p41 l={l_a}
XRAIP in spi vss sky130_fd_pr__res_high_po_1p41 l={l_a}

* Q integrator
XOPQ spq snq oqp oqn oqp oqn vcm ibias_q vdd vss opamp
XBQN snq oqp t0 t1 t2 t3 t4 vss cap_bank
XBQP spq oqn t0 t1 t2 t3 t4 vss cap_bank
XRBQN oqp snq vss sky130_fd_pr__res_high_po_1p41 l={l_b}
XRBQP oqn spq vss sky130_fd_pr__res_high_po_1p41 l={l_b}
XRAQN qp snq vss sky130_fd_pr__res_high_po_1p41 l={l_a}
XRAQP qn spq vss sky130_fd_pr__res_high_po_1p41 l={l_a}

* cross-coupling
* Q drives I in phase and I drives Q inverted, which puts the pole at
* +1 / (R_IF C_P) for an input whose Q lags I by 90 degrees.
XRFIN oqp sni vss sky130_fd_pr__res_high_po_1p41 l={l_if}
XRFIP oqn spi vss sky130_fd_pr__res_high_po_1p41 l={l_if}
XRFQN oin snq vss sky130_fd_pr__res_high_po_1p41 l={l_if}
XRFQP oip spq vss sky130_fd_pr__res_high_po_1p41 l={l_if}

* node wires
* The drawn bank adds about 30 fF of top-plate wiring on each summing node and
* 200 fF of bottom plate to substrate on each output. Outputs also run to the
* next section and across to the other channel.
CWSNI sni vss 50f
CWSPI spi vss 50f
CWSNQ snq vss 50f
CWSPQ spq vss 50f
CWOIP oip vss 260f
CWOIN oin vss 260f
CWOQP oqp vss 260f
CWOQN oqn vss 260f
.ends section
