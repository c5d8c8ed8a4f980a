* robiq section alone in its bench
.include "$ROOT/cells/section.spice"

* source impedance
RSIP srcip ip 500
RSIN srcin in 500
RSQP srcqp qp 500
RSQN srcqn qn 500

* tester pins
RT0 st0 t0 1k
RT1 st1 t1 1k
RT2 st2 t2 1k
RT3 st3 t3 1k
RT4 st4 t4 1k

* search pins of the tester, unused here
RCLK sclk 0 1meg
RRST srst 0 1meg
RTEST stest 0 1meg

* bias tree of the macro
VSS vss 0 0
.include "$ROOT/benches/section_bias.sp"

* virtual ground of the next section
* Its op-amp holds its summing nodes at vcm, so the bench does the same.
VGROUND ground 0 {0.4*vdd}
