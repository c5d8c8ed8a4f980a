* robiq op-amp
.subckt opamp inp inn outp outn sensep sensen vcm ibias vdd vss
* The common-mode sense has pins of its own, which the level above ties to
* the outputs. The loop benches open the outputs between outp and sensep, so
* both loops break at one point on the drawn cell too.

* bias diode
* three 4 um fingers for the 10 uA from the ibias pin
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* tail, 30 times the diode for 300 uA
* W/L = 720 keeps vdsat near 0.1 V, inside the 0.25 V left at slow
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=360 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.7

* load sink bias
* 15.75 uA into an eighth-scale copy of one sink, with two of the sink's
* resistor units in series, sets the sink gates at the sinks' own density
XMNB nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=18.9 nf=4 ad=2.743 as=4.115 pd=20.08 ps=30.12
XMNR nbias nbias nrep vss sky130_fd_pr__nfet_01v8 L=2 W=25.2 nf=3 ad=4.872 as=4.872 pd=34.76 ps=34.76
XRNR1 nrep nrep1 vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRNR2 nrep1 vss vss sky130_fd_pr__res_high_po_1p41 l=30.36

* PMOS cascode bias
* A divider at 0.215 vdd keeps the pair and its cascodes saturated at every
* corner, because both limits move with vcm = 0.4 vdd. At ff, 1.62 V, 85 C
* the pair keeps 0.14 V and the cascode 0.07 V above their vdsat. 10 uA at 1.8 V.
XRPT_0 vdd rpt_1 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_1 rpt_1 rpt_2 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_2 rpt_2 rpt_3 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_3 rpt_3 rpt_4 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_4 rpt_4 rpt_5 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_5 rpt_5 rpt_6 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_6 rpt_6 rpt_7 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_7 rpt_7 rpt_8 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_8 rpt_8 rpt_9 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_9 rpt_9 rpt_10 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_10 rpt_10 rpt_11 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_11 rpt_11 rpt_12 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_12 rpt_12 rpt_13 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_13 rpt_13 rpt_14 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_14 rpt_14 rpt_15 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_15 rpt_15 rpt_16 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_16 rpt_16 rpt_17 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_17 rpt_17 rpt_18 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_18 rpt_18 rpt_19 vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPT_19 rpt_19 pcas vss sky130_fd_pr__res_high_po_1p41 l=30.625
XRPB_0 pcas rpb_1 vss sky130_fd_pr__res_high_po_1p41 l=33.54
XRPB_1 rpb_1 rpb_2 vss sky130_fd_pr__res_high_po_1p41 l=33.54
XRPB_2 rpb_2 rpb_3 vss sky130_fd_pr__res_high_po_1p41 l=33.54
XRPB_3 rpb_3 rpb_4 vss sky130_fd_pr__res_high_po_1p41 l=33.54
XRPB_4 rpb_4 vss vss sky130_fd_pr__res_high_po_1p41 l=33.54

* input pair
* Low-threshold devices with the n-well on the tail, because the inputs sit at
* 0.4 vdd. The kit gives them 10.9 mV um of threshold mismatch, so 384 um^2
* each would keep the pair near 0.8 mV of offset sigma. L = 0.75 raises the
* pair's output resistance for the loaded gain at hot corners, where L = 0.5
* left 58 dB, and keeps the input capacitance that the loop margins allow.
XM1 pairn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=0.75 W=768 nf=64 ad=111.4 as=111.4 pd=786.6 ps=786.6
XM2 pairp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=0.75 W=768 nf=64 ad=111.4 as=111.4 pd=786.6 ps=786.6

* pair cascodes
* Low-threshold, in the pair's n-well. W/L = 576 keeps vdsat near 0.14 V at
* ff, 1.62 V, 85 C, where the pair and its cascode share 0.45 V. L = 0.5
* quarters their gate capacitance on the pair's drains, whose pole limited
* the gain margin at L = 1.
XM1C firstn pcas pairn tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=288 nf=48 ad=41.76 as=52.2 pd=301.9 ps=377.4
XM2C firstp pcas pairp tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=288 nf=48 ad=41.76 as=52.2 pd=301.9 ps=377.4

* first-stage loads
* Gates on the resistor mid-point, a diode for common mode only. They carry
* the 27 uA that the sinks leave of the pair current and mirror it into the
* second stage. Low-threshold, so that the first stage's output sits low
* enough for the cascodes at ff, 1.62 V, 85 C.
XM3 firstn loadgate vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=49.5 nf=11 ad=7.83 as=9.135 pd=57.48 ps=67.06
XM4 firstp loadgate vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=49.5 nf=11 ad=7.83 as=9.135 pd=57.48 ps=67.06

* load sinks
* 116 uA each with 0.21 V across four parallel 7.3 kohm resistors. The
* degeneration leaves the resistors' thermal noise, near 4kT/R, under that of
* an undegenerated transistor at this current. W = 201.6 keeps vdsat near
* 0.12 V, so the sinks stay saturated under the lower first-stage output.
XM3S firstn nbias sinkn vss sky130_fd_pr__nfet_01v8 L=2 W=201.6 nf=48 ad=29.23 as=43.85 pd=215.5 ps=323.3
XM4S firstp nbias sinkp vss sky130_fd_pr__nfet_01v8 L=2 W=201.6 nf=48 ad=29.23 as=43.85 pd=215.5 ps=323.3
XRS3A sinkn vss vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRS3B sinkn vss vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRS3C sinkn vss vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRS3D sinkn vss vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRS4A sinkp vss vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRS4B sinkp vss vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRS4C sinkp vss vss sky130_fd_pr__res_high_po_1p41 l=30.36
XRS4D sinkp vss vss sky130_fd_pr__res_high_po_1p41 l=30.36

* first-stage common-mode sense
* 500 kohm each, since they set the first-stage gain. Narrow poly keeps them
* small. About 1.25 pF across each holds the loads diode-like on the common
* mode up to the output loop's crossover. With 0.6 pF the replica's
* common-mode loop kept only 44 deg in reset at code 31.
XRF1_0 firstn rf1_1 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_1 rf1_1 rf1_2 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_2 rf1_2 rf1_3 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_3 rf1_3 rf1_4 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_4 rf1_4 rf1_5 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_5 rf1_5 rf1_6 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_6 rf1_6 rf1_7 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_7 rf1_7 rf1_8 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_8 rf1_8 rf1_9 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_9 rf1_9 rf1_10 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_10 rf1_10 rf1_11 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_11 rf1_11 rf1_12 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_12 rf1_12 rf1_13 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_13 rf1_13 rf1_14 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_14 rf1_14 rf1_15 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF1_15 rf1_15 loadgate vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_0 firstp rf2_1 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_1 rf2_1 rf2_2 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_2 rf2_2 rf2_3 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_3 rf2_3 rf2_4 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_4 rf2_4 rf2_5 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_5 rf2_5 rf2_6 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_6 rf2_6 rf2_7 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_7 rf2_7 rf2_8 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_8 rf2_8 rf2_9 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_9 rf2_9 rf2_10 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_10 rf2_10 rf2_11 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_11 rf2_11 rf2_12 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_12 rf2_12 rf2_13 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_13 rf2_13 rf2_14 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_14 rf2_14 rf2_15 vss sky130_fd_pr__res_high_po_0p35 l=31.281
XRF2_15 rf2_15 loadgate vss sky130_fd_pr__res_high_po_0p35 l=31.281
XCF1 loadgate firstn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCF2 loadgate firstp sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* second stage
* Low-threshold, at about eight times the load current, 225 uA at tt. Its
* gate sits near 0.48 V at ff, 1.62 V, 85 C, which leaves the cascodes their
* headroom. W = 300 keeps the gate capacitance, which sets the pole of the
* zero device, low enough for 10 dB of gain margin.
XM6 outp firstn vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=300 nf=80 ad=43.5 as=43.5 pd=311.6 ps=311.6
XM6B outn firstp vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=300 nf=80 ad=43.5 as=43.5 pd=311.6 ps=311.6

* output loads, set by the common-mode loop
* Six times the loop's diode. L = 0.3 keeps the gate capacitance on vcmfb low.
XM7 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=36 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XM7B outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=36 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32

* Miller compensation
* About 3.9 pF, with a triode NMOS in place of a zero resistor. A poly
* resistor's contacts move with res and carry no temperature coefficient,
* while 1/gm of the second stage follows neither. W = 28 puts the device near
* 2.2 times 1/gm of the second stage at tt.
XCC1 zerop outp sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XMZ1 firstn zgate zerop vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XCC2 zeron outn sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XMZ2 firstp zgate zeron vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74

* zero device bias
* A diode copy of the second stage at its current density puts zcopy at the
* second stage's gate level, and the diode above it sets the zero device's
* overdrive, so its resistance follows 1/gm of the second stage.
XMZS zgate ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMZB2 zgate zgate zcopy vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZB1 zcopy zcopy vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=18 nf=2 ad=2.61 as=5.22 pd=19.16 ps=38.32

* common-mode feedback
* output sense
* 60 kohm each, with 100 fF across each to keep the sense pole out of the loop
XRS1_0 sensep rs1_1 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS1_1 rs1_1 rs1_2 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS1_2 rs1_2 rs1_3 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS1_3 rs1_3 rs1_4 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS1_4 rs1_4 rs1_5 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS1_5 rs1_5 rs1_6 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS1_6 rs1_6 rs1_7 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS1_7 rs1_7 sense vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS2_0 sensen rs2_1 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS2_1 rs2_1 rs2_2 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS2_2 rs2_2 rs2_3 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS2_3 rs2_3 rs2_4 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS2_4 rs2_4 rs2_5 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS2_5 rs2_5 rs2_6 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS2_6 rs2_6 rs2_7 vss sky130_fd_pr__res_high_po_1p41 l=32.462
XRS2_7 rs2_7 sense vss sky130_fd_pr__res_high_po_1p41 l=32.462
XCS1 sense sensep sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCS2 sense sensen sky130_fd_pr__cap_mim_m3_1 w=7 l=7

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
* It carries 6 to 25 uA over the corners and crossings. W = 5 keeps its gm
* above the limit's degeneration, which left the loop 23 dB of DC gain at
* ff, 1.62 V, 85 C with W = 2.5.
XMCS vcmfb slow slowsrc vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* slow path limit
* A copy of the second stage at 0.16 of its width, on the first stage's
* common-mode gate, caps the slow path at about a sixth of the second stage's
* current. Wound up from power-up, an unlimited slow path held the outputs
* against a second stage that had lost its input range, and the replica
* kept that cycle at slow. At 0.35 of the width the cycle stayed, at 0.25
* it settled.
XMCL slowsrc loadgate vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=48 nf=6 ad=6.96 as=8.35 pd=53.74 ps=63.02

* control diode
* W = 8.5 keeps the slow path inside its range from the cold slow corners,
* where the second stage carries least, to ff, 1.62 V, 85 C
XMC6 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=8.5 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
.ends opamp
