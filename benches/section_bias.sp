* robiq bias tree for a section alone

* bias tree of the macro
XBIAS iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 vcm vref1p vref1n vref2p vref2n vdd vss bias

* unused mirror outputs
* Each feeds a kit PMOS diode, as an op-amp's bias input would.
XLB3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLB4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLB5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLB6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLB7 ib7 ib7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLB8 ib8 ib8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLB9 ib9 ib9 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
