* robiq filter
.include "$ROOT/cells/section.spice"

.subckt filter ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm
+ ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd vss

* sections in cascade order
* Lengths at w = 1.41 um give R_A = 19.1 kohm, and R_B and R_IF of 49.1 and
* 19.5 kohm (A1), 19.4 and 8.3 kohm (B2), 20.1 and 12.6 kohm (B1). The ideal values at C_P = 8 pF are 52 kohm (pair A) and
* 21.5 kohm (pair B) for R_B, and 6.8, 18.5, 8.35 and 12.3 kohm for R_IF.
* R_B is lowered by the damping that the op-amps' phase lag takes away, and
* R_IF keeps each shift in proportion, both fitted to a transistor AC run at tt.
* The prototype is then widened by 4 %, so that the trimmed bandwidth, which
* falls at the hot corners at 1.62 V where the op-amps are slowest, stays
* inside the specification's range at every corner and crossing.
* A2 is the drawn section, a cell of its own that this file does not include,
* with its resistors fitted to its extraction.
XA2 ip  in  qp  qn  a2ip a2in a2qp a2qn t0 t1 t2 t3 t4 vcm ibias1 ibias2 vdd vss section_a2
XA1 a2ip a2in a2qp a2qn a1ip a1in a1qp a1qn t0 t1 t2 t3 t4 vcm ibias3 ibias4 vdd vss section
+ l_a=81.9 l_b=212.2 l_if=83.57
XB2 a1ip a1in a1qp a1qn b2ip b2in b2qp b2qn t0 t1 t2 t3 t4 vcm ibias5 ibias6 vdd vss section
+ l_a=81.9 l_b=83.08 l_if=35.08
XB1 b2ip b2in b2qp b2qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm ibias7 ibias8 vdd vss section
+ l_a=81.9 l_b=86.25 l_if=53.8
.ends filter
