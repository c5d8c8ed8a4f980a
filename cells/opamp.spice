* robiq op-amp
.subckt opamp inp inn outp outn vcm ibias vdd vss

* amplifier and common-mode loop
xstages inp inn outp outn vcmfb ibias vdd vss opamp_stages
xcmfb outp outn vcm vcmfb ibias vdd vss opamp_cmfb
.ends opamp

* amplifier stages
* The loop bench opens the output nodes between these two halves, so the
* common-mode loop through opamp_cmfb is broken at the same point as the
* differential loop.
.subckt opamp_stages inp inn outp outn vcmfb ibias vdd vss

* bias diode
* three 4 um fingers for the 10 uA from the ibias pin
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* tail, 30 times the diode for 300 uA
* W/L = 720 keeps vdsat near 0.1 V, inside the 0.25 V left at slow
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=360 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.7

* load sink bias
* 14 uA into a ninth-scale copy of one sink, with three of the sink's resistor
* units in series, sets the sink gates at the sinks' own current density
XMNB nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16.8 nf=4 ad=2.436 as=3.654 pd=17.96 ps=26.94
XMNR nbias nbias nrep vss sky130_fd_pr__nfet_01v8 L=2 W=11.2 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
XRNR1 nrep nrep1 vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRNR2 nrep1 nrep2 vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRNR3 nrep2 vss vss sky130_fd_pr__res_high_po_1p41 l=30.36

* PMOS cascode bias
* A divider at 0.21 vdd keeps the pair and its cascodes saturated at every
* corner, because both limits move with vcm = 0.4 vdd. 10 uA at 1.8 V.
XRPT vdd pcas vss sky130_fd_pr__res_high_po_1p41 l=617.1
XRPB pcas vss vss sky130_fd_pr__res_high_po_1p41 l=163.1

* input pair
* Low-threshold devices with the n-well on the tail, because the inputs sit at
* 0.4 vdd. The kit gives them 10.9 mV um of threshold mismatch, so 384 um^2
* each keeps the pair near 0.8 mV of offset sigma. L = 0.5 at that area takes
* the pair toward weak inversion, for the gm that sets the noise.
XM1 pairn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=768 nf=64 ad=111.4 as=114.8 pd=786.6 ps=811.1
XM2 pairp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=768 nf=64 ad=111.4 as=114.8 pd=786.6 ps=811.1

* pair cascodes
* Low-threshold, in the pair's n-well. W = 576 keeps vdsat low enough for the
* fast corner, where the pair and its cascode share 0.3 V. L = 1 holds the
* loaded gain above 60 dB at fast, where the short pair's output resistance
* is lowest.
XM1C firstn pcas pairn tail sky130_fd_pr__pfet_01v8_lvt L=1 W=576 nf=48 ad=83.52 as=87 pd=589.9 ps=614.5
XM2C firstp pcas pairp tail sky130_fd_pr__pfet_01v8_lvt L=1 W=576 nf=48 ad=83.52 as=87 pd=589.9 ps=614.5

* first-stage loads
* Gates on the resistor mid-point, a diode for common mode only. They carry
* the 24 uA that the sinks leave of the pair current and mirror it into the
* second stage. Their current noise is the largest after the pair's, so they
* carry as little as the sinks' spread allows.
XM3 firstn loadgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
XM4 firstp loadgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74

* load sinks
* 120 uA each with 0.3 V across three parallel 7.3 kohm resistors. The
* degeneration leaves the resistors' thermal noise, near 4kT/R, well under
* that of an undegenerated transistor at this current.
XM3S firstn nbias sinkn vss sky130_fd_pr__nfet_01v8 L=2 W=100.8 nf=24 ad=14.62 as=15.83 pd=107.8 ps=116.7
XM4S firstp nbias sinkp vss sky130_fd_pr__nfet_01v8 L=2 W=100.8 nf=24 ad=14.62 as=15.83 pd=107.8 ps=116.7
XRS3A sinkn vss vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRS3B sinkn vss vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRS3C sinkn vss vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRS4A sinkp vss vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRS4B sinkp vss vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRS4C sinkp vss vss sky130_fd_pr__res_high_po_1p41 l=30.36

* first-stage common-mode sense
* 500 kohm each, since they set the first-stage gain. Narrow poly keeps them
* small. About 0.6 pF across each holds the loads diode-like on the common
* mode up to the output loop's crossover. With 100 fF the replica, whose
* outputs carry no resistive load, kept only 21 deg of common-mode margin.
XRF1 firstn loadgate vss sky130_fd_pr__res_high_po_0p35 l=500.5
XRF2 firstp loadgate vss sky130_fd_pr__res_high_po_0p35 l=500.5
XCF1 loadgate firstn sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCF2 loadgate firstp sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* second stage
* Sized for nine times the load current at the load's gate voltage, so the
* mirror action sets near 210 uA. W = 200 keeps the gate voltage low enough
* for the pair's cascodes at fast.
XM6 outp firstn vss vss sky130_fd_pr__nfet_01v8 L=1 W=200 nf=50 ad=29 as=30.16 pd=214.5 ps=223.1
XM6B outn firstp vss vss sky130_fd_pr__nfet_01v8 L=1 W=200 nf=50 ad=29 as=30.16 pd=214.5 ps=223.1

* output loads, set by the common-mode loop
* Six times the loop's diode. L = 0.3 keeps the gate capacitance on vcmfb low.
XM7 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=36 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XM7B outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=36 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32

* Miller compensation
* About 3.5 pF with 0.7 kohm in series. The replica's lightly loaded
* integrator sets it, at 48 deg or more at the three corners and codes 0 and
* 31; the A2 integrator keeps 63 deg or more. A longer zero resistor helps
* at res low but loses margin fast at ff and cold with res high.
XCC1 firstn zerop sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XRZ1 zerop outp vss sky130_fd_pr__res_high_po_1p41 l=1.8
XCC2 firstp zeron sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XRZ2 zeron outn vss sky130_fd_pr__res_high_po_1p41 l=1.8

.ends opamp_stages

* common-mode feedback
.subckt opamp_cmfb outp outn vcm vcmfb ibias vdd vss

* output sense
* 60 kohm each, with 100 fF across each to keep the sense pole out of the loop
XRS1 outp sense vss sky130_fd_pr__res_high_po_1p41 l=259.7
XRS2 outn sense vss sky130_fd_pr__res_high_po_1p41 l=259.7
XCS1 sense outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCS2 sense outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* The loop has two paths into the control diode. The fast path, a
* diode-loaded pair, sets the crossover near 3 MHz. The slow path, a
* high-gain amplifier on a 2 pF node, adds about 30 dB below 200 kHz, so
* the loop holds 35 dB or more of DC gain into the filter's resistive loads.

* fast path tail, twice the diode for 20 uA
XMCT ctail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* fast path sense pair
* W = 32 raises gm/Id to about 15 for the loop gain, and its gate load
* lowers the high-frequency shelf of the loop.
XMC1 csensed sense ctail ctail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMC2 crefd vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* fast path loads
XMC3 csensed csensed vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 crefd crefd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast path control current, four times the sense side
XMC5 vcmfb csensed vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* slow path tail, a tenth of the diode for 1 uA
XMST stail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* slow path amplifier
* The sense device drives the output, so the slow path has the fast path's
* sign. Long devices give it about 45 dB.
XMS1 slow sense stail stail sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 slowd vcm stail stail sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 slowd slowd vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 slow slowd vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSL slow vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* slow path control current
* It carries about 7 uA at tt, the headroom to trim vcmfb both ways.
XMCS vcmfb slow vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control diode
* W = 7.5 sets its current above the fast path's 38 uA by the slow path's share
XMC6 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

.ends opamp_cmfb
