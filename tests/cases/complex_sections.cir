Ideal complex sections for the measurement tests
* Each section is y' = (-sigma + j w0) y + gain sigma x, built from 1 nF integrators
* and transconductances. The cascade is the ideal fourth-order filter, each
* section scaled to unity gain at 2 MHz. The node mode selects the wide poles
* at 0 and the narrow ones at 1, through conductances that follow it. The
* resistors give the noise, at the wide damping in both modes.
.subckt section xi xq yi yq mode shift=2e6 sigma=1e6 gain=1 nshift=2e6 nsigma=0.5e6 ngain=1
.param cap=1n twopi=6.283185307179586
ci yi 0 {cap}
cq yq 0 {cap}
ri yi 0 {1/(twopi*sigma*cap)}
rq yq 0 {1/(twopi*sigma*cap)}
bri yi 0 i = {twopi*cap} * ({nsigma} - {sigma}) * v(mode) * v(yi)
brq yq 0 i = {twopi*cap} * ({nsigma} - {sigma}) * v(mode) * v(yq)
bini 0 yi i = {twopi*cap} * ({gain*sigma} + ({ngain*nsigma} - {gain*sigma}) * v(mode)) * v(xi)
binq 0 yq i = {twopi*cap} * ({gain*sigma} + ({ngain*nsigma} - {gain*sigma}) * v(mode)) * v(xq)
bcrossi 0 yi i = -{twopi*cap} * ({shift} + ({nshift} - {shift}) * v(mode)) * v(yq)
bcrossq 0 yq i = {twopi*cap} * ({shift} + ({nshift} - {shift}) * v(mode)) * v(yi)
.ends
.subckt filter xi xq yi yq mode
xa2 xi xq a2i a2q mode section shift=2.924e6 sigma=0.383e6 gain=2.6116 nshift=2.462e6 nsigma=0.191e6 ngain=2.6174
xa1 a2i a2q a1i a1q mode section shift=1.076e6 sigma=0.383e6 gain=2.6116 nshift=1.538e6 nsigma=0.191e6 ngain=2.6174
xb2 a1i a1q b2i b2q mode section shift=2.383e6 sigma=0.924e6 gain=1.0821 nshift=2.191e6 nsigma=0.462e6 ngain=1.0821
xb1 b2i b2q yi yq mode section shift=1.617e6 sigma=0.924e6 gain=1.0821 nshift=1.809e6 nsigma=0.462e6 ngain=1.0821
.ends
.subckt top xi xq yi yq mode
xfilter xi xq yi yq mode filter
.ends
* AC and noise copies, wide and narrow
vwide wide 0 0
vnarrow narrow 0 1
vi ac_xi 0 dc 0 ac 1 0
vqac xqac 0 dc 0 ac 1 -90
xdut ac_xi xqac ac_yi ac_yq wide top
vni nac_xi 0 dc 0 ac 1 0
vnqac nxqac 0 dc 0 ac 1 -90
xnarrow nac_xi nxqac nac_yi nac_yq narrow top
* transient copy, with the tone at -2 MHz, then at +2 MHz from 12 us, the
* mode turned to narrow at 23.5 us and the tone back at -2 MHz from 36 us
bi xi 0 v = cos(6.283185307179586 * 2e6 * time)
bq xq 0 v = ((time < 12u || time >= 36u) ? -1 : 1) * sin(6.283185307179586 * 2e6 * time)
vmode tmode 0 pwl(0 0 23.5u 0 23.51u 1)
xtone xi xq yi yq tmode top
.control
ac lin 601 0.1e6 6.1e6
let xi = v(ac_xi)
let xq = v(xqac)
let yi = v(ac_yi)
let yq = v(ac_yq)
write ac_minus90.raw frequency xi xq yi yq
let xi = v(nac_xi)
let xq = v(nxqac)
let yi = v(nac_yi)
let yq = v(nac_yq)
write ac_narrow_minus90.raw frequency xi xq yi yq
alter @vqac[acphase] = 90
alter @vnqac[acphase] = 90
ac lin 601 0.1e6 6.1e6
let xi = v(ac_xi)
let xq = v(xqac)
let yi = v(ac_yi)
let yq = v(ac_yq)
write ac_plus90.raw frequency xi xq yi yq
let xi = v(nac_xi)
let xq = v(nxqac)
let yi = v(nac_yi)
let yq = v(nac_yq)
write ac_narrow_plus90.raw frequency xi xq yi yq
noise v(ac_yi) vi dec 40 0.5e6 5e6 1
setplot previous
write noise.raw all
noise v(nac_yi) vni dec 40 0.5e6 5e6 1
setplot previous
write noise_narrow.raw all
tran 2n 49u 0 2n
let xi = v(xi)
let xq = v(xq)
let yi = v(yi)
let yq = v(yq)
write system.raw time xi xq yi yq
echo "minus_from = 6e-6"
echo "minus_to = 11e-6"
echo "plus_from = 18e-6"
echo "plus_to = 23e-6"
echo "narrow_at = 23.5e-6"
echo "narrow_plus_from = 30e-6"
echo "narrow_plus_to = 35e-6"
echo "narrow_minus_from = 44e-6"
echo "narrow_minus_to = 49e-6"
echo "tone_hz = 2e6"
.endc
.end
