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

* mode, swept from wide to narrow
VNARROW snarrow 0 0

.control
* copy the logic image beside the run
shell cp "$ROOT/build/flow/trim_sar_gates.vvp" .
save v(narrow) v(outip) v(outin) v(outqp) v(outqn)

* operating point in each mode
* No latch drives the filter, whose trim pins the tester holds, so each
* point is the filter's own settled state. Both modes are points of one DC
* sweep, because the logic's Icarus process runs once and a second analysis
* would restart it.
let narrow_level = @vdd[dc]
dc vnarrow 0 $&narrow_level $&narrow_level

* stop unless the pin followed the sweep
let narrow_pin = v(narrow)
if narrow_pin[0] > 0.1 * narrow_level or narrow_pin[1] < 0.9 * narrow_level
  echo "the narrow pin did not follow the sweep from 0 to vdd"
  quit 1
end
let offset_i = v(outip) - v(outin)
let offset_q = v(outqp) - v(outqn)
let offset_i_mv = 1000 * abs(offset_i[0])
let offset_q_mv = 1000 * abs(offset_q[0])
let offset_narrow_i_mv = 1000 * abs(offset_i[1])
let offset_narrow_q_mv = 1000 * abs(offset_q[1])
echo "offset_i_mv = $&offset_i_mv"
echo "offset_q_mv = $&offset_q_mv"
echo "offset_narrow_i_mv = $&offset_narrow_i_mv"
echo "offset_narrow_q_mv = $&offset_narrow_q_mv"
.endc
.end
