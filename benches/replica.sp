robiq replica bench

* supply and reference
VDD vdd 0 {vdd}
IREF 0 iref 10u
XBIAS iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 vcm vref1p vref1n vref2p vref2n vdd vss bias
VSS vss 0 0

* the other eight op-amps' bias pins
* Each op-amp's PMOS diode holds its pin near vdd - 0.8 V; a resistor of
* that drop stands in for it so that the mirror works in saturation.
RB1 vdd ib1 80k
RB2 vdd ib2 80k
RB3 vdd ib3 80k
RB4 vdd ib4 80k
RB5 vdd ib5 80k
RB6 vdd ib6 80k
RB7 vdd ib7 80k
RB8 vdd ib8 80k

* one step of the search at code 10000
* Reset and preset for 4 clocks, then a ramp of 3 us, longer than the
* search's 16 clocks, so that the crossing shows at every corner.
VRST srst 0 pulse({vdd} 0 250n 1n 1n 3u 4u)
RRST srst rst 100
RPRE srst preset 100
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 {vdd}
XDUT vref1p vref1n vref2p vref2n rampp rampn rst preset b0 b1 b2 b3 b4 vcm ib9 vdd vss replica

* comparator load, held in reset
XCMP rampp rampn vss cmp cmpb vdd vss comparator

.control
save v(vdd) v(rampp) v(rampn) v(vref2p) v(vref2n)
tran 1n 3u

* ramp start against -V_ref2
* The ramp is read 50 ns and 150 ns after release and extended back to the
* release, so the figure holds the op-amp's offset, the switches' charge and
* any pull of the op-amp on the taps, but not the first edge's settling.
let ramp = v(rampp) - v(rampn)
meas tran ramp_early find ramp at=301n
meas tran ramp_late find ramp at=401n
meas tran tap_p find v(vref2p) at=245n
meas tran tap_n find v(vref2n) at=245n
let ramp_start = ramp_early - (ramp_late - ramp_early) / 2
let preset_error_mv = 1000 * abs(ramp_start + (tap_p - tap_n))
echo "preset_error_mv = $&preset_error_mv"

* zero crossing of the ramp
* The search keeps a bit where the crossing comes before 16 clocks (1000 ns).
meas tran cross_at when ramp=0 rise=1 td=260n
let cross_ns = 1e9 * (cross_at - 251n)
echo "cross_ns = $&cross_ns"
.endc
.end
