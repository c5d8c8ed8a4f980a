* robiq filter
.include "$ROOT/cells/section.spice"

.subckt filter ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm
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
XA2 ip  in  qp  qn  a2ip a2in a2qp a2qn t0 t1 t2 t3 t4 narrow vcm ibias1 ibias2 vdd vss section_a2
XA1 a2ip a2in a2qp a2qn a1ip a1in a1qp a1qn t0 t1 t2 t3 t4 narrow vcm ibias3 ibias4 vdd vss section_low
+ l_a=164.9 l_b=425.5 l_if=83.57 l_as=164.3 l_bs=424.9 l_ifs=193.0
XB2 a1ip a1in a1qp a1qn b2ip b2in b2qp b2qn t0 t1 t2 t3 t4 narrow vcm ibias5 ibias6 vdd vss section_high
+ l_a=164.9 l_b=167.3 l_if=38.23 l_as=164.3 l_bs=166.6 l_ifs=450.6
XB1 b2ip b2in b2qp b2qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm ibias7 ibias8 vdd vss section_low
+ l_a=330.9 l_b=173.6 l_if=53.8 l_as=108.9 l_bs=172.9 l_ifs=461.1
.ends filter
