Ideal complex sections for the measurement tests
* Each section is y' = (-sigma + j w0) y + gain sigma x, built from 1 nF integrators
* and transconductances. The cascade is the ideal fourth-order filter, each
* section scaled to unity gain at 2 MHz.
.subckt section xi xq yi yq shift=2e6 sigma=1e6 gain=1
.param cap=1n
ci yi 0 {cap}
cq yq 0 {cap}
ri yi 0 {1/(6.283185307179586*sigma*cap)}
rq yq 0 {1/(6.283185307179586*sigma*cap)}
gini 0 yi xi 0 {gain*6.283185307179586*sigma*cap}
ginq 0 yq xq 0 {gain*6.283185307179586*sigma*cap}
gcrossi 0 yi yq 0 {-6.283185307179586*shift*cap}
gcrossq 0 yq yi 0 {6.283185307179586*shift*cap}
.ends
.subckt filter xi xq yi yq
xa2 xi xq a2i a2q section shift=2.924e6 sigma=0.383e6 gain=2.6116
xa1 a2i a2q a1i a1q section shift=1.076e6 sigma=0.383e6 gain=2.6116
xb2 a1i a1q b2i b2q section shift=2.383e6 sigma=0.924e6 gain=1.0821
xb1 b2i b2q yi yq section shift=1.617e6 sigma=0.924e6 gain=1.0821
.ends
.subckt top xi xq yi yq
xfilter xi xq yi yq filter
.ends
* AC and noise copy
vi ac_xi 0 dc 0 ac 1 0
vqac xqac 0 dc 0 ac 1 -90
xdut ac_xi xqac ac_yi ac_yq top
* transient copy, with the tone at +2 MHz and then at -2 MHz
bi xi 0 v = cos(6.283185307179586 * 2e6 * time)
bq xq 0 v = (time < 12u ? 1 : -1) * sin(6.283185307179586 * 2e6 * time)
xtone xi xq yi yq top
.control
ac lin 601 0.1e6 6.1e6
let xi = v(ac_xi)
let xq = v(xqac)
let yi = v(ac_yi)
let yq = v(ac_yq)
write ac_minus90.raw frequency xi xq yi yq
alter @vqac[acphase] = 90
ac lin 601 0.1e6 6.1e6
let xi = v(ac_xi)
let xq = v(xqac)
let yi = v(ac_yi)
let yq = v(ac_yq)
write ac_plus90.raw frequency xi xq yi yq
noise v(ac_yi) vi dec 40 0.5e6 5e6 1
setplot previous
write noise.raw all
tran 2n 23u 0 2n
let xi = v(xi)
let xq = v(xq)
let yi = v(yi)
let yq = v(yq)
write system.raw time xi xq yi yq
echo "plus_from = 6e-6"
echo "plus_to = 11e-6"
echo "minus_from = 18e-6"
echo "minus_to = 23e-6"
echo "tone_hz = 2e6"
.endc
.end
