* robiq filter
.include "$ROOT/cells/section.spice"

.subckt filter ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm
+ ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd vss

* sections in cascade order
* In the wide mode each section keeps the pole that it had before the narrow
* pin, at code 10000, tt and 27 C. R_B is lowered by the damping that the
* op-amps' phase lag takes away, R_IF keeps each shift in proportion, and the
* prototype is widened by 4 %, so that the trimmed bandwidth, which falls at
* the hot corners at 1.62 V where the op-amps are slowest, stays inside the
* specification's range at every corner and crossing. In the narrow mode each
* pole's damping halves, and so does its distance from f0 = 1.922 MHz, the
* mean of the four wide shifts. A1 and B2 keep their gain at f0 in both modes,
* and B1's halves, since A2's doubles. robiq/mode_fit.py (make mode-fit) fits
* the fixed and the switched branch of each value to the transistor sections
* in both modes. With the switches on, the lengths at w = 1.41 um give in the
* wide and the narrow mode, in kohm:
*   A1 R_A 19.08 / 38.14, R_B 49.05 / 87.51, R_IF 19.49 / 13.28
*   B2 R_A 19.09 / 38.54, R_B 19.33 / 37.16, R_IF 8.33 / 9.12
*   B1 R_A 19.05 / 77.10, R_B 20.08 / 38.31, R_IF 12.64 / 11.25
* A2 is the drawn section, a cell of its own that this file does not include,
* with its lengths in cells/section_a2.spice.
XA2 ip  in  qp  qn  a2ip a2in a2qp a2qn t0 t1 t2 t3 t4 narrow vcm ibias1 ibias2 vdd vss section_a2
XA1 a2ip a2in a2qp a2qn a1ip a1in a1qp a1qn t0 t1 t2 t3 t4 narrow vcm ibias3 ibias4 vdd vss section_low
+ l_a=164.69 l_b=379.28 l_if=83.59 l_as=164.79 l_bs=483.99 l_ifs=180.24
XB2 a1ip a1in a1qp a1qn b2ip b2in b2qp b2qn t0 t1 t2 t3 t4 narrow vcm ibias5 ibias6 vdd vss section_high
+ l_a=166.43 l_b=160.43 l_if=38.52 l_as=163.32 l_bs=174.04 l_ifs=420.11
XB1 b2ip b2in b2qp b2qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm ibias7 ibias8 vdd vss section_low
+ l_a=334.03 l_b=165.44 l_if=53.83 l_as=108.91 l_bs=182.37 l_ifs=444.79
.ends filter
