* robiq bias
.subckt bias iref ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 ibias9
+ vcm vref1p vref1n vref2p vref2n vdd vss

* reference diode
* W/L 2 gives about 0.2 V overdrive at 10 uA; L = 2 for matching
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror outputs, one per op-amp
XMOUT1 ibias1 iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT2 ibias2 iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT3 ibias3 iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT4 ibias4 iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT5 ibias5 iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT6 ibias6 iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT7 ibias7 iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT8 ibias8 iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUT9 ibias9 iref vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference ladder
* Taps at 0.14, 0.275, 0.40, 0.525 and 0.66 of vdd give vcm = 0.4 vdd,
* V_ref1 = 0.25 vdd and V_ref2 = 0.52 vdd. The four inner segments come in
* equal pairs, so V_ref1 / V_ref2 is R_mid / (R_mid + R_outer) and the head
* resistance moves it by under 0.1 %. 18.6 kohm in all keeps the upper taps
* near 4.5 kohm, so a replica bank presets within four clocks.
XRL0 vss    vref2n vss sky130_fd_pr__res_high_po_2p85 l=21.58
XRL1 vref2n vref1n vss sky130_fd_pr__res_high_po_2p85 l=20.76
XRL2 vref1n vcm    vss sky130_fd_pr__res_high_po_2p85 l=19.13
XRL3 vcm    vref1p vss sky130_fd_pr__res_high_po_2p85 l=19.13
XRL4 vref1p vref2p vss sky130_fd_pr__res_high_po_2p85 l=20.76
XRL5 vref2p vdd    vss sky130_fd_pr__res_high_po_2p85 l=54.2

* tap wires
* vcm runs to nine op-amps
CWVCM vcm vss 40f
CWREF1P vref1p vss 10f
CWREF1N vref1n vss 10f
CWREF2P vref2p vss 10f
CWREF2N vref2n vss 10f
.ends bias
