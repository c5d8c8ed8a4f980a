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

* tail, 16 times the diode for 160 uA
* W/L = 384 keeps vdsat near 0.1 V, inside the 0.25 V left at slow
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=192 nf=48 ad=27.84 as=29 pd=205.92 ps=214.5

* NMOS cascode bias
* A copy of the bias current into a diode above 32 kohm, so the gates sit one
* load-like gate voltage above 0.3 V
XMBC ncas ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMD ncas ncas nfoot vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNF nfoot vss vss sky130_fd_pr__res_high_po w=1.41 l=137.9

* PMOS cascode bias
* A divider at 0.26 vdd keeps the pair and its cascodes saturated at every
* corner, because both limits move with vcm = 0.4 vdd. 10 uA at 1.8 V.
XRPT vdd pcas vss sky130_fd_pr__res_high_po w=1.41 l=577.9
XRPB pcas vss vss sky130_fd_pr__res_high_po w=1.41 l=202.3

* input pair
* Low-threshold devices with the n-well on the tail, because the inputs sit at
* 0.4 vdd. The kit gives them 10.9 mV um of threshold mismatch, so 384 um^2
* each keeps the pair near 0.8 mV of offset sigma.
XM1 pairn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=384 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86
XM2 pairp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=384 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* pair cascodes
* Low-threshold, in the pair's n-well. W = 96 keeps vdsat low enough for the
* fast corner, where the pair and its cascode share 0.5 V.
XM1C firstn pcas pairn tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XM2C firstp pcas pairp tail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* first-stage loads
* Gates on the resistor mid-point, a diode for common mode only. 96 um^2 each
* for offset, L = 2 for a lower gm than the pair.
XM3 loadn loadgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XM4 loadp loadgate vss vss sky130_fd_pr__nfet_01v8 L=2 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* load cascodes
XM3C firstn ncas loadn vss sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XM4C firstp ncas loadp vss sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* first-stage common-mode sense
* 500 kohm each, since they set the first-stage gain. Narrow poly keeps them
* small. The 100 fF across each keeps the load gates on the common mode above
* 10 MHz.
XRF1 firstn loadgate vss sky130_fd_pr__res_high_po w=0.35 l=500.5
XRF2 firstp loadgate vss sky130_fd_pr__res_high_po w=0.35 l=500.5
XCF1 loadgate firstn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCF2 loadgate firstp sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* second stage
* Sized for three times the load current at the load's gate voltage, so the
* mirror action sets 225 uA. L = 1 against L = 2 in the loads moves the ratio
* by under 5% over the corners.
XM6 outp firstn vss vss sky130_fd_pr__nfet_01v8 L=1 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
XM6B outn firstp vss vss sky130_fd_pr__nfet_01v8 L=1 W=100 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54

* output loads, set by the common-mode loop
* Six times the loop's diode. L = 0.3 keeps the gate capacitance on vcmfb low.
XM7 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=36 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XM7B outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=36 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32

* Miller compensation
* 1.2 pF with 1.3 kohm in series gives 58 deg or more at every corner in the
* A2 integrator, where the 8 pF bank and the pair's 1.1 pF gate load the outputs
XCC1 firstn zerop sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XRZ1 zerop outp vss sky130_fd_pr__res_high_po w=1.41 l=4.5
XCC2 firstp zeron sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XRZ2 zeron outn vss sky130_fd_pr__res_high_po w=1.41 l=4.5

* node wires
CWTAIL tail vss 15f
CWPN pairn vss 5f
CWPP pairp vss 5f
CWLN loadn vss 3f
CWLP loadp vss 3f
CWPCAS pcas vss 5f
CWNFOOT nfoot vss 3f
CWNCAS ncas vss 5f
CWFN firstn vss 8f
CWFP firstp vss 8f
CWLG loadgate vss 5f
CWBIAS ibias vss 10f
CWOP outp vss 10f
CWON outn vss 10f
.ends opamp_stages

* common-mode feedback
.subckt opamp_cmfb outp outn vcm vcmfb ibias vdd vss

* output sense
* 60 kohm each, with 100 fF across each to keep the sense pole out of the loop
XRS1 outp sense vss sky130_fd_pr__res_high_po w=1.41 l=259.7
XRS2 outn sense vss sky130_fd_pr__res_high_po w=1.41 l=259.7
XCS1 sense outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCS2 sense outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* tail, twice the diode for 20 uA
XMCT ctail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* sense pair
* Low-threshold devices with the n-well on the tail, because vcm is 0.4 vdd
XMC1 csensed sense ctail ctail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 crefd vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair loads
XMC3 csensed csensed vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 crefd crefd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control current
* Four times the sense side, 40 uA into the diode that sets vcmfb
XMC5 vcmfb csensed vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMC6 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* node wires
CWSENSE sense vss 5f
CWCTAIL ctail vss 5f
CWCSD csensed vss 3f
CWCRD crefd vss 3f
CWCMFB vcmfb vss 15f
.ends opamp_cmfb
