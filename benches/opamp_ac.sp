robiq op-amp gain, offset and noise in the A2 integrator

* supplies and references
vsup vdd 0 {vdd}
vterm vcmsrc 0 {0.4*vdd}
iref vdd iref 10u
xbias iref ibias1 ibias2 vdd vdd vdd vdd vdd vdd vdd
+ vcm vref1p vref1n vref2p vref2n vdd 0 bias

* trim bits at code 10000
vbit4 b4 0 {vdd}
vbit0 b0 0 0

* mixer outputs, 500 ohm per side at vcm
vinp srcp 0 dc {0.4*vdd} ac 0.5
vinn srcn 0 dc {0.4*vdd} ac 0.5 180
rsrcp srcp ip 500
rsrcn srcn in 500

* integrator
xrap ip sn 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xran in sp 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xrifp vcmsrc sn 0 sky130_fd_pr__res_high_po_1p41 l=28.36
xrifn vcmsrc sp 0 sky130_fd_pr__res_high_po_1p41 l=28.36
* a zero source in series with one input gives the noise gain
vseries sp spin dc 0 ac 0
xdut spin sn outp outn outp outn vcm ibias1 vdd 0 opamp
xbankp sn outp b0 b0 b0 b0 b4 0 cap_bank
xbankn sp outn b0 b0 b0 b0 b4 0 cap_bank
xrbp outp sn 0 sky130_fd_pr__res_high_po_1p41 l=224.88
xrbn outn sp 0 sky130_fd_pr__res_high_po_1p41 l=224.88
xloadap outp vcmsrc 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xloadan outn vcmsrc 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xloadifp outp vcmsrc 0 sky130_fd_pr__res_high_po_1p41 l=28.36
xloadifn outn vcmsrc 0 sky130_fd_pr__res_high_po_1p41 l=28.36

* wires and bank plates
cwsp sp 0 50f
cwsn sn 0 50f
cwoutp outp 0 230f
cwoutn outn 0 230f

* noise fixture, a second op-amp in the same integrator of noiseless ideal parts
* Only the op-amp adds noise here, and vnoiseser gives the noise gain.
vnoisein nsrc 0 dc {0.4*vdd} ac 0
rnoisea1 nsrc nsn 20.4k noisy=0
rnoisea2 nsrc nsp 20.4k noisy=0
rnoiseif1 vcmsrc nsn 6.8k noisy=0
rnoiseif2 vcmsrc nsp 6.8k noisy=0
vnoiseser nsp nspin dc 0 ac 0
xnoise nspin nsn noutp noutn noutp noutn vcm ibias2 vdd 0 opamp
cnoisep nsn noutp 8p
cnoisen nsp noutn 8p
rnoisebp noutp nsn 52k noisy=0
rnoisebn noutn nsp 52k noisy=0
rnoiselp noutp vcmsrc 5.07k noisy=0
rnoiseln noutn vcmsrc 5.07k noisy=0
cnoisesp nsp 0 250f
cnoisesn nsn 0 250f
cnoiseop noutp 0 250f
cnoiseon noutn 0 250f

.control
set noaskquit

* input offset from the operating point
op
let offset_in_mv = 1000 * (v(sp) - v(sn))
let out_diff_mv = 1000 * (v(outp) - v(outn))
print offset_in_mv out_diff_mv

* loaded gain at rest and at +-0.45 V per side
let vc = 0.4 * v(vdd)
ac lin 1 1k 1k
let gain_mid_db = db((v(outp) - v(outn)) / (v(sp) - v(sn)))
print gain_mid_db
alter vinp dc = op1.vc + 0.177
alter vinn dc = op1.vc - 0.177
ac lin 1 1k 1k
let gain_low_db = db((v(outp) - v(outn)) / (v(sp) - v(sn)))
print gain_low_db
op
let swing_low_mv = 1000 * (v(outp) - v(outn)) / 2
print swing_low_mv
alter vinp dc = op1.vc - 0.177
alter vinn dc = op1.vc + 0.177
ac lin 1 1k 1k
let gain_high_db = db((v(outp) - v(outn)) / (v(sp) - v(sn)))
print gain_high_db
op
let swing_high_mv = 1000 * (v(outp) - v(outn)) / 2
print swing_high_mv

* noise of the op-amp alone, referred to its input
alter vinp dc = op1.vc
alter vinn dc = op1.vc
noise v(noutp,noutn) vnoisein dec 20 1meg 3meg
alter @vnoiseser[acmag] = 1
ac dec 20 1meg 3meg
let noise_gain = v(noutp) - v(noutn)
let vn_density = noise3.onoise_spectrum / abs(noise_gain)
let vn_max_nv = 1e9 * vecmax(vn_density)
let vn_min_nv = 1e9 * vecmin(vn_density)
print vn_max_nv vn_min_nv
.endc
.end
