* robiq complex section
* Sections A1, B2 and B1. Each resistor that the 1 MHz mode changes is a
* fixed branch, which alone gives one mode's value, and a switched branch in
* parallel, which an nfet_01v8_lvt at the summing node connects in the other.
* R_A and R_B take their lower value in the wide mode. R_IF takes its lower
* value in the wide mode above the centre (section_high) and in the narrow
* mode below it (section_low).

.subckt section_high ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm ibias_i ibias_q vdd vss
+ l_a=166.43 l_b=160.43 l_if=38.52 l_as=163.32 l_bs=174.04 l_ifs=420.11

* mode
XMWP wide narrow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWN wide narrow vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XCORE ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 wide wide vcm ibias_i ibias_q vdd vss section_core
+ l_a={l_a} l_b={l_b} l_if={l_if} l_as={l_as} l_bs={l_bs} l_ifs={l_ifs}
.ends section_high

.subckt section_low ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm ibias_i ibias_q vdd vss
+ l_a=164.69 l_b=379.28 l_if=83.59 l_as=164.79 l_bs=483.99 l_ifs=180.24

* mode
XMWP wide narrow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWN wide narrow vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XCORE ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 wide narrow vcm ibias_i ibias_q vdd vss section_core
+ l_a={l_a} l_b={l_b} l_if={l_if} l_as={l_as} l_bs={l_bs} l_ifs={l_ifs}
.ends section_low

* integrators, resistors and switches
* wide drives the R_A and R_B switches, and shift the R_IF switches.
.subckt section_core ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 wide shift vcm ibias_i ibias_q vdd vss
+ l_a=166.43 l_b=160.43 l_if=38.52 l_as=163.32 l_bs=174.04 l_ifs=420.11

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

* switched branches
* W = 20 keeps each switch near 100 ohm at tt, under 0.2 % of the poles'
* move over the corners. The two-finger drain sits at the summing node.
XRASIN ip rasin vss sky130_fd_pr__res_high_po_1p41 l={l_as}
XSAIN sni wide rasin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRASIP in rasip vss sky130_fd_pr__res_high_po_1p41 l={l_as}
XSAIP spi wide rasip vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRASQN qp rasqn vss sky130_fd_pr__res_high_po_1p41 l={l_as}
XSAQN snq wide rasqn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRASQP qn rasqp vss sky130_fd_pr__res_high_po_1p41 l={l_as}
XSAQP spq wide rasqp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRBSIN oip rbsin vss sky130_fd_pr__res_high_po_1p41 l={l_bs}
XSBIN sni wide rbsin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRBSIP oin rbsip vss sky130_fd_pr__res_high_po_1p41 l={l_bs}
XSBIP spi wide rbsip vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRBSQN oqp rbsqn vss sky130_fd_pr__res_high_po_1p41 l={l_bs}
XSBQN snq wide rbsqn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRBSQP oqn rbsqp vss sky130_fd_pr__res_high_po_1p41 l={l_bs}
XSBQP spq wide rbsqp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRFSIN oqp rfsin vss sky130_fd_pr__res_high_po_1p41 l={l_ifs}
XSFIN sni shift rfsin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRFSIP oqn rfsip vss sky130_fd_pr__res_high_po_1p41 l={l_ifs}
XSFIP spi shift rfsip vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRFSQN oin rfsqn vss sky130_fd_pr__res_high_po_1p41 l={l_ifs}
XSFQN snq shift rfsqn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRFSQP oip rfsqp vss sky130_fd_pr__res_high_po_1p41 l={l_ifs}
XSFQP spq shift rfsqp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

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
.ends section_core
