robiq section A2 noise bench

* bias tree of the macro
* It is not drawn with the section, so the bench brings its schematic.
.include "$ROOT/cells/bias.spice"
.include "$ROOT/benches/section_bias.sp"

* supply and references
VDD vdd 0 {vdd}
VSS vss 0 0
IREF 0 iref 10u

* trim pins at code 10000
VT4 st4 0 {vdd}
VT0 st0 0 0
RT4 st4 t4 1k
RT3 st0 t3 1k
RT2 st0 t2 1k
RT1 st0 t1 1k
RT0 st0 t0 1k

* mode pin, held low for the 2 MHz bandwidth
VNARROW snarrow 0 0
RNARROW snarrow narrow 1k

* mixer outputs in quadrature, 500 ohm per side
VCMB cmb 0 {0.4*vdd}
VIP srcip cmb dc 0 ac 0.025 0
VIN srcin cmb dc 0 ac 0.025 180
VQP srcqp cmb dc 0 ac 0.025 -90
VQN srcqn cmb dc 0 ac 0.025 90
RSIP srcip ip 500
RSIN srcin in 500
RSQP srcqp qp 500
RSQN srcqn qn 500

* section under test
XA2 ip in qp qn oip oin oqp oqn t0 t1 t2 t3 t4 narrow vcm ib1 ib2 vdd vss section_a2

* next section's input resistors
* A1's summing nodes are virtual grounds, held here at vcm by the bench.
VGROUND ground 0 {0.4*vdd}
XLIP oip ground vss sky130_fd_pr__res_high_po_1p41 l=81.9
XLIN oin ground vss sky130_fd_pr__res_high_po_1p41 l=81.9
XLQP oqp ground vss sky130_fd_pr__res_high_po_1p41 l=81.9
XLQN oqn ground vss sky130_fd_pr__res_high_po_1p41 l=81.9

.control
* output noise of channel I
noise v(oip,oin) vip lin 201 1meg 3meg
setplot previous
write noise.raw onoise_spectrum

* complex gain with Q lagging I
ac lin 201 1meg 3meg
let xi = v(ip) - v(in)
let xq = v(qp) - v(qn)
let yi = v(oip) - v(oin)
let yq = v(oqp) - v(oqn)
write ac_minus90.raw xi xq yi yq
.endc
.end
