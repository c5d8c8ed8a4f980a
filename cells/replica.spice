* robiq replica
.subckt replica vref1p vref1n vref2p vref2n outp outn rst preset b0 b1 b2 b3 b4
+ vcm ibias vdd vss

* integrator amplifier and its network
XOA sp sn outp outn outp outn vcm ibias vdd vss opamp
XNET vref1p vref1n vref2p vref2n outp outn sp sn rst preset b0 b1 b2 b3 b4
+ vdd vss replica_network
.ends replica

* everything around the amplifier
* The replica loop bench drives this network from a split amplifier, so that
* its loops are broken at the amplifier's outputs.
.subckt replica_network vref1p vref1n vref2p vref2n outp outn sp sn rst preset
+ b0 b1 b2 b3 b4 vdd vss

* charging resistors
* 60.1 kohm puts the search threshold at 31.6 units at tt, half a unit above
* the 31.1 units that centre the filter at 2 MHz, so truncation rounds.
* Both figures come from transistor runs at tt (the ramp at the search's own
* decision and the filter AC).
XRRN vref1n sn vss sky130_fd_pr__res_high_po_1p41 l=259.9
XRRP vref1p sp vss sky130_fd_pr__res_high_po_1p41 l=259.9

* replica banks
XBN sn platep b0 b1 b2 b3 b4 vss cap_bank
XBP sp platen b0 b1 b2 b3 b4 vss cap_bank

* preset inverse
* P twice N for even edges. It drives only four switch gates, about 60 fF.
XMIP presetb preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN presetb preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to unity feedback
* The amplifier holds its inputs at vcm plus its offset, which the banks then store.
* W = 12 keeps the switch's resistance and the pair's gate capacitance from
* making a pole in the unity feedback, which cost 20 deg of margin at W = 2.
XMRP outp rst sn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61
XMRN outn rst sp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61

* output switches, open during preset
* About 300 ohm over 0.23 to 1.07 V, a zero far above the 2 MHz band
XMOPN outp presetb platep vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMOPP outp preset platep vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMONN outn presetb platen vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMONP outn preset platen vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* preset to -V_ref2
* The lower tap sits at 0.14 vdd, so an NMOS alone conducts there. The upper tap
* at 0.66 vdd leaves an NMOS about 0.55 V of drive at 1.62 V, so it takes a
* transmission gate. W = 4 keeps each switch near 1 kohm, small against the
* taps' own 2 to 4 kohm, so an 8 pF plate settles in about 40 ns of the 250 ns preset.
XMPL platep preset vref2n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMPHN platen preset vref2p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMPHP platen presetb vref2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* output damping
* 2.5 kohm and 7 pF on each output stand in at high frequency for the
* resistive loads that every filter op-amp drives, and give the replica's
* loops about 6 deg more margin. They draw about 6 uA while the ramp runs.
XRDP outp dampp vss sky130_fd_pr__res_high_po_1p41 l=9.7
XCDP dampp vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XRDN outn dampn vss sky130_fd_pr__res_high_po_1p41 l=9.7
XCDN dampn vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* node wires
* Bank top plates add 30 fF and bottom plates 200 fF, as in the filter.
CWSP sp vss 50f
CWSN sn vss 50f
CWPLP platep vss 220f
CWPLN platen vss 220f
CWPB presetb vss 5f
.ends replica_network
