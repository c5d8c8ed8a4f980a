* robiq comparator
.subckt comparator inp inn clk outp outn vdd vss

* clock inverse
* Drives the tail gate and the four reset gates
XMCP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail switch, on while clk is high
* Sized for a decision within 14 ns at slow, where the pair has little headroom
XMT tail clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, n-well on the common source
* 100 um2 each holds the pair's own offset to 1.5 mV sigma (10.9 mV um per device)
XMIP pdrain inp tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XMIN qdrain inn tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* cross-coupled PMOS
* Their mismatch reaches the input divided by the pair's integration gain.
* W=8 conducts at a lower drain level than W=4 and gave less offset, while L=1 gave more.
XMLP xout yout pdrain vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLN yout xout qdrain vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled NMOS
XMNP xout yout vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNN yout xout vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switches, on while clk is low
XMRP pdrain clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRQ qdrain clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRX xout clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRY yout clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch drivers
* Both rest low in reset, so their load is equal at every decision.
* A latch gate on these nodes would load them by its state and make hysteresis.
XMXP xbar xout vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXN xbar xout vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMYP ybar yout vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYN ybar yout vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NAND latch, set by ybar and reset by xbar
* yout rises when inp is above inn, and both bars rest high during reset, so the latch holds.
XMSP1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2 outp ybar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN1 outp outn outp_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2 outp_mid ybar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP2 outn xbar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN1 outn outp outn_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN2 outn_mid xbar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integration capacitors, about 200 fF each
* The tail's rise couples into the pair drains through the drain-to-well junctions
* and lifts them with no differential signal. These capacitors dilute that lift, so
* the pair's own current charges the drains to the latch threshold in weak inversion.
* This raises the gain before regeneration, which hides the latch's mismatch.
XCIP pdrain vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIQ qdrain vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire loads
CWCLKB clkb vss 3f
CWTAIL tail vss 8f
CWP pdrain vss 5f
CWQ qdrain vss 5f
CWX xout vss 3f
CWY yout vss 3f
CWXB xbar vss 2f
CWYB ybar vss 2f
CWOP outp vss 3f
CWON outn vss 3f
.ends comparator
