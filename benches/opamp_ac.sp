robiq op-amp gain, offset and noise in the A2 integrator
.include "$ROOT/build/benches/section_resistors.spice"

* supplies and references
vsup vdd 0 {vdd}
vterm vcmsrc 0 {0.4*vdd}
iref vdd iref 10u
xbias iref ibias1 ibias2 vdd vdd vdd vdd vdd vdd vdd
+ vcm vref1p vref1n vref2p vref2n vdd 0 bias

* trim bits at code 10000
vbit4 b4 0 {vdd}
vbit0 b0 0 0

* wide mode
* Its lower R_B, R_IF and next R_A load the op-amp harder than the narrow
* mode's.
vwide wide 0 {vdd}
vnarrow narrow 0 0

* mixer outputs, 500 ohm per side at vcm
vinp srcp 0 dc {0.4*vdd} ac 0.5
vinn srcn 0 dc {0.4*vdd} ac 0.5 180
rsrcp srcp ip 500
rsrcn srcn in 500

* integrator
* The resistors are the filter's own, section A2's as its segments, from
* the include that make all generates. The Q outputs that drive R_IF are
* held at vcm.
xrap ip sn 0 section_a2_rain
xran in sp 0 section_a2_raip
xrifp vcmsrc sn 0 section_a2_rfin
xrifn vcmsrc sp 0 section_a2_rfip
xrifsp vcmsrc rifsp 0 section_a2_rfsin
xrifsn vcmsrc rifsn 0 section_a2_rfsip
xsifp sn rifsp 0 wide narrow section_a2_sfin
xsifn sp rifsn 0 wide narrow section_a2_sfip
* a zero source in series with one input gives the noise gain
vseries sp spin dc 0 ac 0
xdut spin sn outp outn outp outn vcm ibias1 vdd 0 opamp
xbankp sn outp b0 b0 b0 b0 b4 0 cap_bank
xbankn sp outn b0 b0 b0 b0 b4 0 cap_bank
xrbp outp sn 0 section_a2_rbin
xrbn outn sp 0 section_a2_rbip
xrbsp outp rbsp 0 section_a2_rbsin
xrbsn outn rbsn 0 section_a2_rbsip
xsbp sn rbsp 0 wide narrow section_a2_sbin
xsbn sp rbsn 0 wide narrow section_a2_sbip

* loads, next section's R_A and the Q channel's R_IF
* Both end on virtual grounds, modelled by the node held at vcm.
xloadap outp vcmsrc 0 next_section_rain
xloadan outn vcmsrc 0 next_section_raip
xloadasp outp loadasp 0 next_section_rasin
xloadasn outn loadasn 0 next_section_rasip
xloadsap vcmsrc loadasp 0 wide narrow next_section_sain
xloadsan vcmsrc loadasn 0 wide narrow next_section_saip
xloadifp outp vcmsrc 0 section_a2_rfqp
xloadifn outn vcmsrc 0 section_a2_rfqn
xloadifsp outp loadifsp 0 section_a2_rfsqp
xloadifsn outn loadifsn 0 section_a2_rfsqn
xloadsifp vcmsrc loadifsp 0 wide narrow section_a2_sfqp
xloadsifn vcmsrc loadifsn 0 wide narrow section_a2_sfqn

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
let rest_level = 0.4 * v(vdd)
set rest = "$&rest_level"

* loaded gain at rest
ac lin 1 1k 1k
let gain_mid_db = db((v(outp) - v(outn)) / (v(sp) - v(sn)))
print gain_mid_db
set gain_least = "$&gain_mid_db"

* loaded gain at 0.45 V per side, outputs low, then high
* Each side's input step starts at 0.1 V and is scaled four times by the
* swing that it gives, so the swing follows the integrator's DC gain.
set sign = 1
foreach side low high
  set step = 0.1
  repeat 4
    alter vinp dc = $rest + $sign * $step
    alter vinn dc = $rest - $sign * $step
    op
    let step_next = $step * 0.45 / (abs(v(outp) - v(outn)) / 2)
    set step = "$&step_next"
  end
  alter vinp dc = $rest + $sign * $step
  alter vinn dc = $rest - $sign * $step
  ac lin 1 1k 1k
  let gain_db = db((v(outp) - v(outn)) / (v(sp) - v(sn)))
  echo "gain_{$side}_db = $&gain_db"
  if gain_db lt $gain_least
    set gain_least = "$&gain_db"
  end
  op
  let swing_mv = 1000 * (v(outp) - v(outn)) / 2
  echo "swing_{$side}_mv = $&swing_mv"
  set sign = -1
end
echo "loaded_gain_db = $gain_least"

* noise of the op-amp alone, referred to its input
alter vinp dc = $rest
alter vinn dc = $rest
noise v(noutp,noutn) vnoisein dec 20 1meg 3meg
setplot previous
set spectrum_plot = $curplot
alter @vnoiseser[acmag] = 1
ac dec 20 1meg 3meg
let noise_gain = v(noutp) - v(noutn)
let vn_density = {$spectrum_plot}.onoise_spectrum / abs(noise_gain)
let vn_max_nv = 1e9 * vecmax(vn_density)
let vn_min_nv = 1e9 * vecmin(vn_density)
print vn_max_nv vn_min_nv
.endc
.end
