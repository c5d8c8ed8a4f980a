robiq replica op-amp loop gain in reset and in the ramp

* supply and reference
vsup vdd 0 {vdd}
iref 0 iref 10u
xbias iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 vcm vref1p vref1n vref2p vref2n vdd 0 bias

* the other eight op-amps' bias pins
* A resistor of the PMOS diode's drop keeps each mirror output saturated.
rb1 vdd ib1 80k
rb2 vdd ib2 80k
rb3 vdd ib3 80k
rb4 vdd ib4 80k
rb5 vdd ib5 80k
rb6 vdd ib6 80k
rb7 vdd ib7 80k
rb8 vdd ib8 80k

* reset, preset and code lines
* Reset and preset rise together in the search, and the loops run with both
* high (reset) and both low (ramp), at codes 0 and 31.
vphase sphase 0 0
rrst sphase rst 100
rpre sphase preset 100
vbits bits 0 0

* charging taps
* In the ramp the loops are taken where the ramp crosses zero, with both
* outputs near vcm. R_ref then ends on the vcm tap, so that the loop has an
* operating point.
rchargep vref1p chargep 1m
rchargen vref1n chargen 1m
rcentrep vcm chargep 1g
rcentren vcm chargen 1g

* amplifier under test, split at its outputs
xamp sp sn outpa outna outp outn vcm ib9 vdd 0 opamp
xnet chargep chargen vref2p vref2n outp outn sp sn rst preset
+ bits bits bits bits bits vdd 0 replica_network

* loop-break probes
vprobep outpa outp dc 0 ac 0
vproben outna outn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* DC path in the ramp
* 1 Gohm across each integrator sets the operating point and adds a pole
* near 20 Hz, far below the loops' unity gain.
rdcp outp sn 1g
rdcn outn sp 1g

* unpowered whole replica
* It brings the replica and opamp cells into the run and draws nothing.
xkeep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 replica

* comparator load, held in reset
xcmp outp outn 0 cmp cmpb vdd 0 comparator

.control
set noaskquit
set pm_worst = 360
set cm_gain_worst = 1000
set gain_margin_worst = 1000

* sweep
* In the ramp the common-mode loop's phase crosses -180 deg only near 1 to
* 3 GHz, and in the loop bench near 15 GHz, so both sweep to 100 GHz.
set sweep = ( dec 20 1k 100g )

foreach reset_high 1 0
  let phase_level = {$reset_high} * @vsup[dc]
  set phase = reset
  if phase_level = 0
    set phase = ramp

    * ramp taps moved to vcm
    alter rchargep r = 1g
    alter rchargen r = 1g
    alter rcentrep r = 1m
    alter rcentren r = 1m
  end
  alter vphase dc = phase_level
  foreach code 0 31
    let bits_level = {$code} * @vsup[dc] / 31
    alter vbits dc = bits_level

    op
    let out_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
    let out_diff_mv = 1000 * (v(outp) - v(outn))
    echo "out_cm_{$phase}_code{$code}_mv = $&out_cm_mv"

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

    * margins
    meas ac ugf_diff_hz when tdb_diff=0 fall=1
    meas ac ugf_cm_hz when tdb_cm=0 fall=1
    meas ac phase_diff_deg find tph_diff at=ugf_diff_hz
    meas ac phase_cm_deg find tph_cm at=ugf_cm_hz
    meas ac dc_loop_cm_db find tdb_cm at=10k
    let pm_diff = 180 + phase_diff_deg
    let pm_cm = 180 + phase_cm_deg
    let ugf_diff_mhz = ugf_diff_hz / 1e6
    echo "pm_diff_{$phase}_code{$code}_deg = $&pm_diff"
    echo "pm_cm_{$phase}_code{$code}_deg = $&pm_cm"
    echo "ugf_diff_{$phase}_code{$code}_mhz = $&ugf_diff_mhz"
    echo "cm_loop_gain_{$phase}_code{$code}_db = $&dc_loop_cm_db"

    * keep the worst
    if pm_diff < $pm_worst
      set pm_worst = "$&pm_diff"
    end
    if pm_cm < $pm_worst
      set pm_worst = "$&pm_cm"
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
        echo "gain_margin_{$loop}_{$phase}_code{$code}_lower_bound_db = $&gain_margin"
      else
        meas ac cross_{$loop}_{$phase}_code{$code}_hz when loop_phase=-180 cross=1 from=$&unity_hz
        meas ac cross_{$loop}_{$phase}_code{$code}_db find loop_db at=cross_{$loop}_{$phase}_code{$code}_hz
        let gain_margin = -cross_{$loop}_{$phase}_code{$code}_db
        let crossover_mhz = cross_{$loop}_{$phase}_code{$code}_hz / 1e6
        echo "gain_margin_{$loop}_{$phase}_code{$code}_db = $&gain_margin"
        echo "phase_crossover_{$loop}_{$phase}_code{$code}_mhz = $&crossover_mhz"
      end
      if gain_margin lt $gain_margin_worst
        set gain_margin_worst = "$&gain_margin"
      end
    end
  end
end
echo "pm_deg = $pm_worst"
echo "cm_loop_gain_db = $cm_gain_worst"
echo "gain_margin_db = $gain_margin_worst"
.endc
.end
