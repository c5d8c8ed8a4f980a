robiq offset bench
.include "$ROOT/benches/dut.sp"

* supply and reference
VDD vdd 0 {vdd}
IREF 0 iref 10u
VCMB cmb 0 {0.4*vdd}

* inputs held at vcm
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
VT4 st4 0 {vdd}

.control
* copy the logic image beside the run
shell cp "$ROOT/build/flow/trim_sar_gates.vvp" .
save v(outip) v(outin) v(outqp) v(outqn)

* operating point
* No latch drives the filter, whose trim pins the tester holds, so the
* operating point is the filter's own settled state.
op
let offset_i = v(outip) - v(outin)
let offset_q = v(outqp) - v(outqn)
let offset_i_mv = 1000 * abs(offset_i)
let offset_q_mv = 1000 * abs(offset_q)
echo "offset_i_mv = $&offset_i_mv"
echo "offset_q_mv = $&offset_q_mv"
.endc
.end
