robiq system bench
.include "$ROOT/benches/dut.sp"

* supply ramp and reference
* The run starts from zero with no operating point, so every loop has to start.
VDD vdd 0 pwl(0 0 1u {vdd})
IREF 0 iref pwl(0 0 1u 10u)
VCMB cmb 0 pwl(0 0 1u {0.4*vdd})

* quadrature tones, 25 mV peak a side
* I is a cosine. Q is a sine up to 16.5 us, which is +2 MHz. Each later
* source, delayed by a whole number of periods, turns it: to -2 MHz at
* 16.5 us, back to +2 MHz at 23.5 us and to -2 MHz again at 36.5 us.
VIP srcip cmb sin(0 0.025 2meg 0 0 90)
VIN cmb srcin sin(0 0.025 2meg 0 0 90)
VQP1 srcqp1 cmb sin(0 0.025 2meg 0 0 0)
VQP2 srcqp2 srcqp1 sin(0 -0.05 2meg 16.5u 0 0)
VQP3 srcqp3 srcqp2 sin(0 0.05 2meg 23.5u 0 0)
VQP4 srcqp srcqp3 sin(0 -0.05 2meg 36.5u 0 0)
VQN1 cmb srcqn1 sin(0 0.025 2meg 0 0 0)
VQN2 srcqn1 srcqn2 sin(0 -0.05 2meg 16.5u 0 0)
VQN3 srcqn2 srcqn3 sin(0 0.05 2meg 23.5u 0 0)
VQN4 srcqn3 srcqn sin(0 -0.05 2meg 36.5u 0 0)

* mode
* narrow rises at 27.5 us, once the +2 MHz tone has settled in the wide mode.
VNARROW snarrow 0 pwl(0 0 27.5u 0 27.51u {vdd})

* bench clock, reset and test mode
* The tester stops the clock after 150 periods, once the code is read and
* test is low, as in normal operation. The tones then run without its edges.
VCLK sclk 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n 150)
VRST srst 0 pwl(0 0 1.5u 0 1.501u {vdd})
VTEST stest 0 pwl(0 0 2u 0 2.001u {vdd} 9.25u {vdd} 9.251u 0)

* tester strobes and capture
.include "$ROOT/benches/tester.sp"

.control
* copy the logic image beside the run
shell cp "$ROOT/build/flow/trim_sar_gates.vvp" .
save v(vdd) i(vdd) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
save v(inip) v(inin) v(inqp) v(inqn) v(outip) v(outin) v(outqp) v(outqn) v(narrow)
* A 1 ns step limit, because with 5, 2 and 1.5 ns ngspice stepped back past
* an edge that Icarus had already taken at slow and voided the run (time
* reversal).
tran 1n 47.6u 0 1n uic

* report the search
meas tran done_at when v(done)=0.9 rise=1
* stop unless done rose in the period before the first strobe
* Outside it the strobes read the wrong bits, so the code would be void.
if done_at < 8.90e-6 or done_at > 8.93e-6
  echo "done rose outside 8.90 to 8.93 us, so the code read is void"
  quit 1
end
meas tran vsup find v(vdd) at=23u
meas tran c0 find v(trim0) at=23u
meas tran c1 find v(trim1) at=23u
meas tran c2 find v(trim2) at=23u
meas tran c3 find v(trim3) at=23u
meas tran c4 find v(trim4) at=23u
meas tran narrow_wide find v(narrow) at=23u
meas tran narrow_high find v(narrow) at=33u
if narrow_wide > 0.1 * vsup or narrow_high < 0.9 * vsup
  echo "the narrow pin is not low in the wide windows and high in the narrow ones"
  quit 1
end
let half = vsup / 2
let code = 16 * (c4 gt half) + 8 * (c3 gt half) + 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
echo "code = $&code"

* supply current in test mode, while the search runs
meas tran idd_test avg i(vdd) from=2.1u to=8.85u
let idd_test_ma = -1000 * idd_test
echo "idd_test_ma = $&idd_test_ma"

* supply current in normal operation
meas tran idd avg i(vdd) from=13.5u to=23.5u
let idd_ma = -1000 * idd
echo "idd_ma = $&idd_ma"

* hand the windows to the measurement
* The wide windows come first, while narrow is low. The narrow ones
* start 6 us after narrow rises and 8 us after the tone turns, because the
* narrow poles decay at half the wide ones' rate.
echo "tone_hz = 2e6"
echo "plus_from = 13.5e-6"
echo "plus_to = 16.5e-6"
echo "minus_from = 20.5e-6"
echo "minus_to = 23.5e-6"
echo "narrow_at = 27.5e-6"
echo "narrow_plus_from = 33.5e-6"
echo "narrow_plus_to = 36.5e-6"
echo "narrow_minus_from = 44.5e-6"
echo "narrow_minus_to = 47.5e-6"
let xi = v(inip) - v(inin)
let xq = v(inqp) - v(inqn)
let yi = v(outip) - v(outin)
let yq = v(outqp) - v(outqn)
write system.raw xi xq yi yq
.endc
.end
