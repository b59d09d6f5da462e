transconductor operating point, currents, gm and saturation margins

* ============================================================================
* transconductor_op.sp  operating point of one transconductor half
* ============================================================================
* Ideal sources stand in for the bias block (10 uA sink on ibias, vcmc), for
* the summing nodes (gp, gn) and for the held auxiliary inputs (hp, hn).
* Run from the repository root. Other corners change the four lines below.

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.80
.param reference=0.50

.include ip/cm_folded.spice
.include ip/transconductor.spice

* ----------------------------------------------------------------------------
* Stand-ins
* ----------------------------------------------------------------------------

vss     vss    0      0
vdd     vdd    vss    {supply}
vcmc    vcmc   vss    {reference}
ibias   ibias  vss    10u

* summing nodes and held auxiliary inputs
vgp     gp     vss    0.50
vgn     gn     vss    0.50
vhp     hp     vss    {reference}
vhn     hn     vss    {reference}

xdut    vdd vss gp gn hp hn yp yn vcmc ibias transconductor

.control
set num_threads=1

* device lists by model, cm_folded devices under xcm
set plist = ( xreference_1 xreference_2 xreference_3 xreference_4 xreference_5 xreference_6 xtail_1 xtail_2 xtail_3 xtail_4 xtail_5 xtail_6 xtail_7 xtail_8 xtail_9 xtail_10 xtail_auxiliary_1 xtail_auxiliary_2 xsource_p xsource_n xcascode_pp xcascode_pn xcopy_sink xcopy_ncascode xcm.xtail_p_1 xcm.xtail_p_2 xcm.xtail_n_1 xcm.xtail_n_2 )
set llist = ( xinput_p_1 xinput_p_2 xinput_p_3 xinput_p_4 xinput_p_5 xinput_n_1 xinput_n_2 xinput_n_3 xinput_n_4 xinput_n_5 xauxiliary_p xauxiliary_n xcm.xsense_p xcm.xsense_pr xcm.xsense_n xcm.xsense_nr )
set nlist = ( xsink_p_1 xsink_p_2 xsink_p_3 xsink_p_4 xsink_p_5 xsink_n_1 xsink_n_2 xsink_n_3 xsink_n_4 xsink_n_5 xcascode_np xcascode_nn xreplica_cascode xreplica_sink xdiode_ncascode xcm.xcascode_control xcm.xdiode_control_1 xcm.xdiode_control_2 xcm.xdiode_balance_1 xcm.xdiode_balance_2 xcm.xsteer_p_1 xcm.xsteer_p_2 xcm.xsteer_n_1 xcm.xsteer_n_2 )

* ----------------------------------------------------------------------------
* Input common mode 0.50 V, full report
* ----------------------------------------------------------------------------
* A margin that cannot be evaluated keeps the sentinel -9999 and so fails.

op
let idd_ua = -i(vdd) * 1e6 - 10
let gm_main_us = 0
foreach device xinput_p_1 xinput_p_2 xinput_p_3 xinput_p_4 xinput_p_5
  let gm_main_us = gm_main_us + @m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
end
let gm_auxiliary_us = @m.xdut.xauxiliary_p.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let gm_ratio = gm_auxiliary_us / gm_main_us
let ycm_mv = 1000 * (v(yp) + v(yn)) / 2
let vcmc_mv = 1000 * v(vcmc)
let ycm_error_mv = ycm_mv - vcmc_mv
let fold_mv = 1000 * v(xdut.fold_p)
let tail_mv = 1000 * v(xdut.tail)
let vcn_mv = 1000 * v(xdut.vcn)
let steer_ua = @m.xdut.xcm.xsteer_p_1.msky130_fd_pr__nfet_01v8[id] * 1e6
let sink_ua = @m.xdut.xsink_p_1.msky130_fd_pr__nfet_01v8[id] * 1e6
let cascode_ua = @m.xdut.xcascode_np.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "idd_ua = $&idd_ua"
echo "gm_main_us = $&gm_main_us"
echo "gm_auxiliary_us = $&gm_auxiliary_us"
echo "gm_ratio = $&gm_ratio"
echo "vcmc_mv = $&vcmc_mv"
echo "ycm_mv = $&ycm_mv"
echo "ycm_error_mv = $&ycm_error_mv"
echo "fold_mv = $&fold_mv"
echo "tail_mv = $&tail_mv"
echo "vcn_mv = $&vcn_mv"
echo "sink_unit_ua = $&sink_ua"
echo "steer_ua = $&steer_ua"
echo "cascode_ua = $&cascode_ua"

let worst = 10000
foreach device $plist
  let margin = -9999
  let margin = 1000 * (abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_mv.$device = $&margin"
  if margin < worst
    let worst = margin
  end
end
foreach device $llist
  let margin = -9999
  let margin = 1000 * (abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "margin_mv.$device = $&margin"
  if margin < worst
    let worst = margin
  end
end
foreach device $nlist
  let margin = -9999
  let margin = 1000 * (abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "margin_mv.$device = $&margin"
  if margin < worst
    let worst = margin
  end
end
echo "margin_min_mv = $&worst"

* ----------------------------------------------------------------------------
* Input common mode at both ends of its range, worst margin only
* ----------------------------------------------------------------------------

foreach level 0.40 0.70
  alter vgp dc = $level
  alter vgn dc = $level
  op
  let worst = 10000
  foreach device $plist
    let margin = -9999
    let margin = 1000 * (abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin < worst
      let worst = margin
    end
  end
  foreach device $llist
    let margin = -9999
    let margin = 1000 * (abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if margin < worst
      let worst = margin
    end
  end
  foreach device $nlist
    let margin = -9999
    let margin = 1000 * (abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin < worst
      let worst = margin
    end
  end
  let tail_margin = -9999
  let tail_margin = 1000 * (abs(@m.xdut.xtail_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtail_1.msky130_fd_pr__pfet_01v8[vdsat]))
  let ycm_error_mv = 1000 * ((v(yp) + v(yn)) / 2 - v(vcmc))
  echo "margin_min_mv.common_$level = $&worst"
  echo "margin_tail_mv.common_$level = $&tail_margin"
  echo "ycm_error_mv.common_$level = $&ycm_error_mv"
end
.endc
.end
