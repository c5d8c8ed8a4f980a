robiq op-amp loop gain in the A2 integrator

* supplies and references
vsup vdd 0 {vdd}
vmeter vdd vddop 0
vterm vcmsrc 0 {0.4*vdd}
iref vdd iref 10u
xbias iref ibias1 ibias2 ibias3 vdd vdd vdd vdd vdd vdd
+ vcm vref1p vref1n vref2p vref2n vdd 0 bias

* trim bits
* The loop runs at codes 0 and 31, the extremes of the feedback factor. The
* start-up section stays at code 10000.
vbits bits 0 0
vbit4 b4 0 {vdd}
vbit0 b0 0 0

* mixer outputs, 500 ohm per side at vcm
vinp srcp 0 {0.4*vdd}
vinn srcn 0 {0.4*vdd}
rsrcp srcp ip 500
rsrcn srcn in 500

* input resistors R_A
xrap ip sn 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xran in sp 0 sky130_fd_pr__res_high_po_1p41 l=85.31

* cross-coupling R_IF from the other channel's outputs
* The Q outputs are low-impedance nodes at vcm for this loop.
xrifp vcmsrc sn 0 sky130_fd_pr__res_high_po_1p41 l=28.36
xrifn vcmsrc sp 0 sky130_fd_pr__res_high_po_1p41 l=28.36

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
xrbp outp sn 0 sky130_fd_pr__res_high_po_1p41 l=224.88
xrbn outn sp 0 sky130_fd_pr__res_high_po_1p41 l=224.88

* loads, next section's R_A and the Q channel's R_IF
* Both end on virtual grounds, modelled by the node held at vcm.
xloadap outp vcmsrc 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xloadan outn vcmsrc 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xloadifp outp vcmsrc 0 sky130_fd_pr__res_high_po_1p41 l=28.36
xloadifn outn vcmsrc 0 sky130_fd_pr__res_high_po_1p41 l=28.36

* wires and bank plates
cwsp sp 0 50f
cwsn sn 0 50f
cwoutp outp 0 230f
cwoutn outn 0 230f

* start-up section, A2 with both channels on whole op-amp cells
* Both channels' inputs and the next section's virtual grounds are held at vdd,
* then released to vcm. A CMFB that cannot pull the outputs down leaves
* every node near vdd here. These whole opamp instances also bring
* opamp_stages and opamp_cmfb into the run, so keep them.
vsup2 vdd2 0 {vdd}
vhold hold 0 dc {0.4*vdd} pwl(0 {vdd} 1u {vdd} 1.02u {0.4*vdd})
rsrcp2 hold ip2 500
rsrcn2 hold in2 500
rsrcp3 hold ip3 500
rsrcn3 hold in3 500
xrap2 ip2 sn2 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xran2 in2 sp2 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xrap3 ip3 sn3 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xran3 in3 sp3 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xrifp2 outp3 sn2 0 sky130_fd_pr__res_high_po_1p41 l=28.36
xrifn2 outn3 sp2 0 sky130_fd_pr__res_high_po_1p41 l=28.36
xrifp3 outn2 sn3 0 sky130_fd_pr__res_high_po_1p41 l=28.36
xrifn3 outp2 sp3 0 sky130_fd_pr__res_high_po_1p41 l=28.36
xstarti sp2 sn2 outp2 outn2 outp2 outn2 vcm ibias2 vdd2 0 opamp
xstartq sp3 sn3 outp3 outn3 outp3 outn3 vcm ibias3 vdd2 0 opamp
xbankp2 sn2 outp2 b0 b0 b0 b0 b4 0 cap_bank
xbankn2 sp2 outn2 b0 b0 b0 b0 b4 0 cap_bank
xbankp3 sn3 outp3 b0 b0 b0 b0 b4 0 cap_bank
xbankn3 sp3 outn3 b0 b0 b0 b0 b4 0 cap_bank
xrbp2 outp2 sn2 0 sky130_fd_pr__res_high_po_1p41 l=224.88
xrbn2 outn2 sp2 0 sky130_fd_pr__res_high_po_1p41 l=224.88
xrbp3 outp3 sn3 0 sky130_fd_pr__res_high_po_1p41 l=224.88
xrbn3 outn3 sp3 0 sky130_fd_pr__res_high_po_1p41 l=224.88
xloadap2 outp2 hold 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xloadan2 outn2 hold 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xloadap3 outp3 hold 0 sky130_fd_pr__res_high_po_1p41 l=85.31
xloadan3 outn3 hold 0 sky130_fd_pr__res_high_po_1p41 l=85.31
cwsp2 sp2 0 50f
cwsn2 sn2 0 50f
cwoutp2 outp2 0 230f
cwoutn2 outn2 0 230f
cwsp3 sp3 0 50f
cwsn3 sn3 0 50f
cwoutp3 outp3 0 230f
cwoutn3 outn3 0 230f

.control
set noaskquit

* worst margins over both extreme codes
set pm_diff_worst = 360
set pm_cm_worst = 360
set cm_gain_worst = 1000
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
  ac dec 20 1k 10g
  set tv_diff_plot = $curplot
  let tv_diff = -(v(outpa) - v(outna)) / (v(outp) - v(outn))

  * differential current injection
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  alter @iproben[acphase] = 180
  ac dec 20 1k 10g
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
  ac dec 20 1k 10g
  set tv_cm_plot = $curplot
  let tv_cm = -(v(outpa) + v(outna)) / (v(outp) + v(outn))

  * common-mode current injection
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  ac dec 20 1k 10g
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
  echo "pm_diff_code{$code}_deg = $&pm_diff"
  echo "pm_cm_code{$code}_deg = $&pm_cm"
  echo "ugf_diff_code{$code}_mhz = $&ugf_diff_mhz"
  echo "ugf_cm_code{$code}_mhz = $&ugf_cm_mhz"
  echo "dc_loop_diff_code{$code}_db = $&dc_loop_diff_db"
  echo "dc_loop_cm_code{$code}_db = $&dc_loop_cm_db"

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
end
echo "pm_diff_deg = $pm_diff_worst"
echo "pm_cm_deg = $pm_cm_worst"
echo "cm_loop_gain_db = $cm_gain_worst"

* start-up from inputs held at vdd
tran 2n 4u
let cm_out2 = (v(outp2) + v(outn2)) / 2 - v(vcm)
let cm_sum2 = (v(sp2) + v(sn2)) / 2 - v(vcm)
let diff_out2 = v(outp2) - v(outn2)
meas tran held_out_cm_v find cm_out2 at=0.9u
meas tran held_sum_cm_v find cm_sum2 at=0.9u
meas tran released_out_cm_v find cm_out2 at=4u
meas tran released_sum_cm_v find cm_sum2 at=4u
meas tran released_out_diff_v find diff_out2 at=4u
let startup_held_out_cm_mv = 1000 * held_out_cm_v
let startup_held_sum_cm_mv = 1000 * held_sum_cm_v
let startup_out_cm_mv = 1000 * released_out_cm_v
let startup_sum_cm_mv = 1000 * released_sum_cm_v
let startup_out_diff_mv = 1000 * released_out_diff_v
print startup_held_out_cm_mv startup_held_sum_cm_mv startup_out_cm_mv startup_sum_cm_mv startup_out_diff_mv
.endc
.end
