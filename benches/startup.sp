robiq startup bench
.include "$ROOT/benches/dut.sp"

* supply ramp and reference
VDD vdd 0 pwl(0 0 1u {vdd})
IREF 0 iref pwl(0 0 1u 10u)

* inputs at vdd, then released to vcm
* The mixer outputs sit near vdd until they settle, which leaves every input
* pair off while the supply comes up.
VCMB cmb 0 pwl(0 0 1u {vdd} 3u {vdd} 3.2u {0.4*vdd})
VIP srcip cmb 0
VIN srcin cmb 0
VQP srcqp cmb 0
VQN srcqn cmb 0

* tester idle, code 10000 on the trim pins
VCLK sclk 0 0
VRST srst 0 0
VTEST stest 0 0
VT0 st0 0 0
VT1 st1 0 0
VT2 st2 0 0
VT3 st3 0 0
VT4 st4 0 pwl(0 0 1u {vdd})

* wide mode
VNARROW snarrow 0 0

.control
* copy the logic image beside the run
shell cp "$ROOT/build/flow/trim_sar_gates.vvp" .
save v(vdd) v(outip) v(outin) v(outqp) v(outqn) v(xdut.xfilter.a2ip)
tran 10n 12u 0 20n uic

* first section's output while the inputs are held
meas tran held_vdd find v(vdd) at=2.9u
meas tran held_a2 find v(xdut.xfilter.a2ip) at=2.9u
let held_a2_mv = 1000 * (held_a2 - 0.4 * held_vdd)
echo "held_a2_mv = $&held_a2_mv"

* worst output distance from vcm at the end
meas tran vsup find v(vdd) at=12u
meas tran out_ip find v(outip) at=12u
meas tran out_in find v(outin) at=12u
meas tran out_qp find v(outqp) at=12u
meas tran out_qn find v(outqn) at=12u
let common = 0.4 * vsup
let errors = vector(4)
let errors[0] = abs(out_ip - common)
let errors[1] = abs(out_in - common)
let errors[2] = abs(out_qp - common)
let errors[3] = abs(out_qn - common)
let startup_error_mv = 1000 * vecmax(errors)
echo "startup_error_mv = $&startup_error_mv"
.endc
.end
