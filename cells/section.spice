* robiq complex section
.subckt section ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm ibias_i ibias_q vdd vss
+ l_a=85.2 l_b=224.6 l_if=79.1

* I integrator
* outp feeds back to the inverting summing node sn_i
XOPI spi sni oip oin vcm ibias_i vdd vss opamp
XBIN sni oip t0 t1 t2 t3 t4 vss cap_bank
XBIP spi oin t0 t1 t2 t3 t4 vss cap_bank
XRBIN oip sni vss sky130_fd_pr__res_high_po w=1.41 l={l_b}
XRBIP oin spi vss sky130_fd_pr__res_high_po w=1.41 l={l_b}
XRAIN ip sni vss sky130_fd_pr__res_high_po w=1.41 l={l_a}
XRAIP in spi vss sky130_fd_pr__res_high_po w=1.41 l={l_a}

* Q integrator
XOPQ spq snq oqp oqn vcm ibias_q vdd vss opamp
XBQN snq oqp t0 t1 t2 t3 t4 vss cap_bank
XBQP spq oqn t0 t1 t2 t3 t4 vss cap_bank
XRBQN oqp snq vss sky130_fd_pr__res_high_po w=1.41 l={l_b}
XRBQP oqn spq vss sky130_fd_pr__res_high_po w=1.41 l={l_b}
XRAQN qp snq vss sky130_fd_pr__res_high_po w=1.41 l={l_a}
XRAQP qn spq vss sky130_fd_pr__res_high_po w=1.41 l={l_a}

* cross-coupling
* Q drives I in phase and I drives Q inverted, which puts the pole at
* +1 / (R_IF C_P) for an input whose Q lags I by 90 degrees.
XRFIN oqp sni vss sky130_fd_pr__res_high_po w=1.41 l={l_if}
XRFIP oqn spi vss sky130_fd_pr__res_high_po w=1.41 l={l_if}
XRFQN oin snq vss sky130_fd_pr__res_high_po w=1.41 l={l_if}
XRFQP oip spq vss sky130_fd_pr__res_high_po w=1.41 l={l_if}

* node wires
* Summing nodes are short. Outputs run to the next section and across to the
* other channel.
CWSNI sni vss 20f
CWSPI spi vss 20f
CWSNQ snq vss 20f
CWSPQ spq vss 20f
CWOIP oip vss 60f
CWOIN oin vss 60f
CWOQP oqp vss 60f
CWOQN oqn vss 60f
.ends section
