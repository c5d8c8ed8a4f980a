* robiq filter
.include "$ROOT/cells/section.spice"

.subckt filter ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm
+ ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd vss

* sections in cascade order
* Lengths at w = 1.41 um give R_A = 19.9 kohm, R_B = 52 kohm (pair A) or
* 21.5 kohm (pair B), and R_IF = 6.8, 18.5, 8.35 and 12.3 kohm for the
* shifts of 2.924, 1.076, 2.383 and 1.617 MHz at C_P = 8 pF.
XA2 ip  in  qp  qn  a2ip a2in a2qp a2qn t0 t1 t2 t3 t4 vcm ibias1 ibias2 vdd vss section
+ l_a=85.2 l_b=224.6 l_if=28.3
XA1 a2ip a2in a2qp a2qn a1ip a1in a1qp a1qn t0 t1 t2 t3 t4 vcm ibias3 ibias4 vdd vss section
+ l_a=85.2 l_b=224.6 l_if=79.1
XB2 a1ip a1in a1qp a1qn b2ip b2in b2qp b2qn t0 t1 t2 t3 t4 vcm ibias5 ibias6 vdd vss section
+ l_a=85.2 l_b=92.1 l_if=35.0
XB1 b2ip b2in b2qp b2qn oip oin oqp oqn t0 t1 t2 t3 t4 vcm ibias7 ibias8 vdd vss section
+ l_a=85.2 l_b=92.1 l_if=52.2
.ends filter
