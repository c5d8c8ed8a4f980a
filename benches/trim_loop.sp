* robiq trim loop in its bench
.include "$ROOT/cells/robiq.spice"

* tester pins
RCLK sclk clk 50
RRST srst rst_n 1k
RTEST stest test 1k

* device under test
XDUT clk rst_n test sdo done iref vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss trim_loop
VSS vss 0 0

* filter bias pins
* Each mirror output feeds an op-amp's bias diode, as in the macro.
XLB1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLB2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLB3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLB4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLB5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLB6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLB7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLB8 ib8 ib8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* filter load on vcm
* eight common-mode reference gates and the wire along the filter
CLVCM vcm vss 60f
