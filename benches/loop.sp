robiq op-amp loop gain in the A2 integrator
.include "$ROOT/build/benches/section_resistors.spice"

* supplies and references
vsup vdd 0 {vdd}
vmeter vdd vddop 0
vterm vcmsrc 0 {0.4*vdd}
iref vdd iref 10u
xbias iref ibias1 vdd vdd vdd vdd vdd vdd vdd vdd
+ vcm vref1p vref1n vref2p vref2n vdd 0 bias

* trim bits
* The loop runs at codes 0 and 31, the extremes of the feedback factor.
vbits bits 0 0

* mode, both phases
* The loop runs in both modes. Each switch takes its gate from the phase
* that its cell gives it.
vwide wide 0 {vdd}
vnarrow narrow 0 0

* mixer outputs, 500 ohm per side at vcm
vinp srcp 0 {0.4*vdd}
vinn srcn 0 {0.4*vdd}
rsrcp srcp ip 500
rsrcn srcn in 500

* input resistors R_A
* The resistors are the filter's own, section A2's as its segments, from
* the include that make all generates.
xrap ip sn 0 section_a2_rain
xran in sp 0 section_a2_raip

* cross-coupling R_IF from the other channel's outputs
* The Q outputs are low-impedance nodes at vcm for this loop.
xrifp vcmsrc sn 0 section_a2_rfin
xrifn vcmsrc sp 0 section_a2_rfip
xrifsp vcmsrc rifsp 0 section_a2_rfsin
xrifsn vcmsrc rifsn 0 section_a2_rfsip
xsifp sn rifsp 0 wide narrow section_a2_sfin
xsifn sp rifsn 0 wide narrow section_a2_sfip

* op-amp under test, split at its outputs
* Each output is opened between the stages (side a) and everything they drive
* (side b), which includes the op-amp's own common-mode sense.
xamp sp sn outpa outna outp outn vcm ibias1 vddop 0 opamp

* loop-break probes
vprobep outpa outp dc 0 ac 0
vproben outna outn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* feedback, C_P and R_B
xbankp sn outp bits bits bits bits bits 0 cap_bank
xbankn sp outn bits bits bits bits bits 0 cap_bank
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

.control
set noaskquit

* worst margins over both modes and both extreme codes
set pm_diff_worst = 360
set pm_cm_worst = 360
set cm_gain_worst = 1000
set gain_margin_worst = 1000

* sweep
* The common-mode loop's phase crosses -180 deg only near 15 GHz, where its
* gain is near -28 dB.
set sweep = ( dec 20 1k 100g )
foreach narrow_on 0 1
let narrow_dc = $narrow_on * @vsup[dc]
let wide_dc = @vsup[dc] - narrow_dc
alter vnarrow dc = narrow_dc
alter vwide dc = wide_dc
set mode = wide
if narrow_dc > 0
  set mode = narrow
end
foreach code 0 31
  let bits_level = {$code} * @vsup[dc] / 31
  alter vbits dc = bits_level

  * operating point
  op
  let idd = i(vmeter)
  let sat_pair_p = v(xamp.tail) - v(xamp.pairn) - abs(@m.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let sat_pair_n = v(xamp.tail) - v(xamp.pairp) - abs(@m.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let sat_tail = v(vdd) - v(xamp.tail) - abs(@m.xamp.xmt.msky130_fd_pr__pfet_01v8[vdsat])
  let out_cm = (v(outp) + v(outn)) / 2 - v(vcm)
  let idd_ma = 1000 * idd
  let sat_pair_p_mv = 1000 * sat_pair_p
  let sat_pair_n_mv = 1000 * sat_pair_n
  let sat_tail_mv = 1000 * sat_tail
  let out_cm_mv = 1000 * out_cm
  print idd_ma sat_pair_p_mv sat_pair_n_mv sat_tail_mv out_cm_mv

  * differential voltage injection
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @vproben[acphase] = 180
  ac $sweep
  set tv_diff_plot = $curplot
  let tv_diff = -(v(outpa) - v(outna)) / (v(outp) - v(outn))

  * differential current injection
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  alter @iproben[acphase] = 180
  ac $sweep
  set ti_diff_plot = $curplot
  let ia = i(vprobep) - i(vproben)
  let ti_diff = -ia / (ia + 2)

  * common-mode voltage injection
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  alter @iproben[acphase] = 0
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @vproben[acphase] = 0
  ac $sweep
  set tv_cm_plot = $curplot
  let tv_cm = -(v(outpa) + v(outna)) / (v(outp) + v(outn))

  * common-mode current injection
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  ac $sweep
  let ia = i(vprobep) + i(vproben)
  let ti_cm = -ia / (ia + 2)
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0

  * loop gains by the double-injection formula
  let tv_diff = {$tv_diff_plot}.tv_diff
  let ti_diff = {$ti_diff_plot}.ti_diff
  let tv_cm = {$tv_cm_plot}.tv_cm
  let t_diff = (tv_diff * ti_diff - 1) / (tv_diff + ti_diff + 2)
  let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
  let tdb_diff = db(t_diff)
  let tdb_cm = db(t_cm)
  let tph_diff = 180 / pi * cph(t_diff)
  let tph_cm = 180 / pi * cph(t_cm)

  * unity-gain frequencies and margins
  meas ac ugf_diff_hz when tdb_diff=0 fall=1
  meas ac ugf_cm_hz when tdb_cm=0 fall=1
  meas ac phase_diff_deg find tph_diff at=ugf_diff_hz
  meas ac phase_cm_deg find tph_cm at=ugf_cm_hz
  meas ac dc_loop_diff_db find tdb_diff at=1k
  meas ac dc_loop_cm_db find tdb_cm at=1k
  let pm_diff = 180 + phase_diff_deg
  let pm_cm = 180 + phase_cm_deg
  let ugf_diff_mhz = ugf_diff_hz / 1e6
  let ugf_cm_mhz = ugf_cm_hz / 1e6
  echo "pm_diff_{$mode}_code{$code}_deg = $&pm_diff"
  echo "pm_cm_{$mode}_code{$code}_deg = $&pm_cm"
  echo "ugf_diff_{$mode}_code{$code}_mhz = $&ugf_diff_mhz"
  echo "ugf_cm_{$mode}_code{$code}_mhz = $&ugf_cm_mhz"
  echo "dc_loop_diff_{$mode}_code{$code}_db = $&dc_loop_diff_db"
  echo "dc_loop_cm_{$mode}_code{$code}_db = $&dc_loop_cm_db"

  * keep the worst
  if pm_diff < $pm_diff_worst
    set pm_diff_worst = "$&pm_diff"
  end
  if pm_cm < $pm_cm_worst
    set pm_cm_worst = "$&pm_cm"
  end
  if dc_loop_cm_db < $cm_gain_worst
    set cm_gain_worst = "$&dc_loop_cm_db"
  end

  * gain margins at the first -180 deg crossing above unity gain
  * A loop whose phase stays above -180 deg to the top of the sweep gets its
  * gain there, a lower bound of its margin, printed under a name of its own.
  foreach loop diff cm
    let loop_db = tdb_{$loop}
    let loop_phase = tph_{$loop}
    let unity_hz = ugf_{$loop}_hz
    let above_unity = real(frequency) gt unity_hz
    let lowest_phase = vecmin(loop_phase + 1e6 * (1 - above_unity))
    let top = length(loop_db) - 1
    if lowest_phase gt -180
      let gain_margin = -loop_db[top]
      echo "gain_margin_{$loop}_{$mode}_code{$code}_lower_bound_db = $&gain_margin"
    else
      meas ac cross_{$loop}_{$mode}_code{$code}_hz when loop_phase=-180 cross=1 from=$&unity_hz
      meas ac cross_{$loop}_{$mode}_code{$code}_db find loop_db at=cross_{$loop}_{$mode}_code{$code}_hz
      let gain_margin = -cross_{$loop}_{$mode}_code{$code}_db
      let crossover_mhz = cross_{$loop}_{$mode}_code{$code}_hz / 1e6
      echo "gain_margin_{$loop}_{$mode}_code{$code}_db = $&gain_margin"
      echo "phase_crossover_{$loop}_{$mode}_code{$code}_mhz = $&crossover_mhz"
    end
    if gain_margin lt $gain_margin_worst
      set gain_margin_worst = "$&gain_margin"
    end
  end
end
end
echo "pm_diff_deg = $pm_diff_worst"
echo "pm_cm_deg = $pm_cm_worst"
echo "cm_loop_gain_db = $cm_gain_worst"
echo "gain_margin_db = $gain_margin_worst"

.endc
.end
