output stage with output CM loop and bias, operating point and loops

* ============================================================================
* output_stage_ac.sp  operating point, gain and loop margins of the output
* ============================================================================
* Ideal stand-ins: the cp/cn drive (a copy of vcmc, or a 120 uS, 20 Mohm
* transconductor), the two transconductor bias diodes on ibias1/ibias2, and
* 420 kohm from each output to the summing-node level for the feedback network.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.param vcm = 0.5

.include ip/bias.spice
.include ip/cm_output.spice
.include ip/output_stage.spice

* ----------------------------------------------------------------------------
* Supplies, one per block so that each current is measured alone
* ----------------------------------------------------------------------------

vss         vss       0     0
vdd_stage   vdd_stage vss   {vdd}
vdd_loop    vdd_loop  vss   {vdd}
vdd_bias    vdd_bias  vss   {vdd}
vdd_other   vdd_other vss   {vdd}
vdd_ref     vdd_ref   vss   {vdd}
iref        vdd_ref   iref  10u

* ----------------------------------------------------------------------------
* Bias, with ammeters on the three sinks
* ----------------------------------------------------------------------------

xbias       vdd_bias vss iref sink1 sink2 sink_cmo vcmc bias
vsink1      ibias1   sink1    0
vsink2      ibias2   sink2    0
vsink_cmo   ibias_cmo sink_cmo 0

* transconductor bias diodes, stand-ins of three 3.3 uA units each
xdiode1_1   ibias1 ibias1 vdd_other vdd_other sky130_fd_pr__pfet_01v8 w=11.7 l=4 as=3.393 ad=3.393 ps=23.98 pd=23.98
xdiode1_2   ibias1 ibias1 vdd_other vdd_other sky130_fd_pr__pfet_01v8 w=11.7 l=4 as=3.393 ad=3.393 ps=23.98 pd=23.98
xdiode1_3   ibias1 ibias1 vdd_other vdd_other sky130_fd_pr__pfet_01v8 w=11.7 l=4 as=3.393 ad=3.393 ps=23.98 pd=23.98
xdiode2_1   ibias2 ibias2 vdd_other vdd_other sky130_fd_pr__pfet_01v8 w=11.7 l=4 as=3.393 ad=3.393 ps=23.98 pd=23.98
xdiode2_2   ibias2 ibias2 vdd_other vdd_other sky130_fd_pr__pfet_01v8 w=11.7 l=4 as=3.393 ad=3.393 ps=23.98 pd=23.98
xdiode2_3   ibias2 ibias2 vdd_other vdd_other sky130_fd_pr__pfet_01v8 w=11.7 l=4 as=3.393 ad=3.393 ps=23.98 pd=23.98

* ----------------------------------------------------------------------------
* Summing nodes and feedback stand-in
* ----------------------------------------------------------------------------

vsum_p      sum_p  vss  {vcm}
vsum_n      sum_n  vss  {vcm}
vfeedback   fb     vss  {vcm}
rfeed_p     outp   fb   420k
rfeed_n     outn   fb   420k
cload_p     outp   vss  5p
cload_n     outn   vss  5p

* top-level wire loads
cwire_outp  outp      vss  80f
cwire_outn  outn      vss  80f
cwire_vcmc  vcmc      vss  50f
cwire_ib1   ibias1    vss  30f
cwire_ib2   ibias2    vss  30f
cwire_ibc   ibias_cmo vss  30f

* ----------------------------------------------------------------------------
* Drive of cp/cn
* ----------------------------------------------------------------------------
* rdrive is 1 ohm for the ideal drive and 20 Mohm for the first-stage stand-in,
* whose output capacitance is cfirst.

ecopy       copy   vss  vcmc vss 1
vdrive_p    drive_p copy dc 0 ac 0.5
vdrive_n    drive_n copy dc 0 ac 0.5 180
rdrive_p    drive_p cp   1
rdrive_n    drive_n cn   1
vin_p       in_p   vss  dc 0 ac 0
vin_n       in_n   vss  dc 0 ac 0
gfirst_p    vss    cp   in_p vss 120u
gfirst_n    vss    cn   in_n vss 120u
cfirst_p    cp     vss  0.2p
cfirst_n    cn     vss  0.2p

* ----------------------------------------------------------------------------
* Output CM loop, broken at vcmfb by a Tian probe
* ----------------------------------------------------------------------------
* One run injects a voltage and one a current, and the loop gain is
* (Tv Ti - 1) / (Tv + Ti + 2), which holds for a bilateral break point.

xloop       vdd_loop vss outp outn sum_p sum_n vcmfb_loop ibias_cmo cm_output
vprobe      vcmfb_loop vcmfb dc 0 ac 0
iprobe      vss    vcmfb dc 0 ac 0

xstage      vdd_stage vss cp cn outp outn vcmfb output_stage

.control
set num_threads=1
save v(outp) v(outn) v(cp) v(cn) v(in_p) v(in_n) v(vcmfb) v(vcmc) v(sum_p) v(sum_n) i(vprobe) i(vdd_stage) i(vdd_loop) i(vdd_bias) i(vsink1) i(vsink2) i(vsink_cmo)

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

op
let vcmc_v       = v(vcmc)
let vcmfb_v      = v(vcmfb)
let out_cm_v     = (v(outp) + v(outn)) / 2
let out_cm_err_mv = (out_cm_v - (v(sum_p) + v(sum_n)) / 2) * 1e3
let out_diff_mv  = (v(outp) - v(outn)) * 1e3
let idd_stage_ua = -i(vdd_stage) * 1e6
let idd_loop_ua  = -i(vdd_loop) * 1e6
let idd_bias_ua  = -i(vdd_bias) * 1e6
let isink1_ua    = i(vsink1) * 1e6
let isink2_ua    = i(vsink2) * 1e6
let isink_cmo_ua = i(vsink_cmo) * 1e6
let ibias_total_ua = idd_bias_ua + isink1_ua + isink2_ua + isink_cmo_ua
let idrive_ua    = 14 * @m.xstage.xdrive_a01.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "vcmc = $&vcmc_v"
echo "vcmfb = $&vcmfb_v"
echo "out_cm = $&out_cm_v"
echo "out_cm_error_mv = $&out_cm_err_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "idd_stage_ua = $&idd_stage_ua"
echo "idd_loop_ua = $&idd_loop_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "isink1_ua = $&isink1_ua"
echo "isink2_ua = $&isink2_ua"
echo "isink_cmo_ua = $&isink_cmo_ua"
echo "ibias_total_ua = $&ibias_total_ua"
echo "idrive_ua = $&idrive_ua"

* saturation margin |vds| - |vdsat| of every device, in mV
let worst = 1e4

set devices = ( xdrive_a01 xdrive_a02 xdrive_a03 xdrive_a04 xdrive_a05 xdrive_a06 xdrive_a07 xdrive_a08 xdrive_a09 xdrive_a10 xdrive_a11 xdrive_a12 xdrive_a13 xdrive_a14 xdrive_b01 xdrive_b02 xdrive_b03 xdrive_b04 xdrive_b05 xdrive_b06 xdrive_b07 xdrive_b08 xdrive_b09 xdrive_b10 xdrive_b11 xdrive_b12 xdrive_b13 xdrive_b14 )
foreach dev $devices
  set vds = @m.xstage.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  set vdsat = @m.xstage.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = (abs($vds) - abs($vdsat)) * 1e3
  echo "sat_mv_stage_$dev = $&margin"
  if margin < worst
    let worst = margin
  end
end

set devices = ( xload_a01 xload_a02 xload_a03 xload_a04 xload_a05 xload_a06 xload_a07 xload_a08 xload_a09 xload_a10 xload_a11 xload_a12 xload_a13 xload_a14 xload_b01 xload_b02 xload_b03 xload_b04 xload_b05 xload_b06 xload_b07 xload_b08 xload_b09 xload_b10 xload_b11 xload_b12 xload_b13 xload_b14 )
foreach dev $devices
  set vds = @m.xstage.{$dev}.msky130_fd_pr__pfet_01v8[vds]
  set vdsat = @m.xstage.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = (abs($vds) - abs($vdsat)) * 1e3
  echo "sat_mv_stage_$dev = $&margin"
  if margin < worst
    let worst = margin
  end
end

set devices = ( xfold_sense xfold_reference xpull1 xpull2 )
foreach dev $devices
  set vds = @m.xloop.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  set vdsat = @m.xloop.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = (abs($vds) - abs($vdsat)) * 1e3
  echo "sat_mv_loop_$dev = $&margin"
  if margin < worst
    let worst = margin
  end
end

set devices = ( xbias1 xbias2 xbias3 xbias4 xtail xdiode )
foreach dev $devices
  set vds = @m.xloop.{$dev}.msky130_fd_pr__pfet_01v8[vds]
  set vdsat = @m.xloop.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = (abs($vds) - abs($vdsat)) * 1e3
  echo "sat_mv_loop_$dev = $&margin"
  if margin < worst
    let worst = margin
  end
end

set devices = ( xsense1 xsense2 xreference_p xreference_n )
foreach dev $devices
  set vds = @m.xloop.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
  set vdsat = @m.xloop.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let margin = (abs($vds) - abs($vdsat)) * 1e3
  echo "sat_mv_loop_$dev = $&margin"
  if margin < worst
    let worst = margin
  end
end

set devices = ( xreference_1 xreference_2 xreference_3 xreference_4 xsink1_1 xsink1_2 xsink1_3 xsink1_4 xsink2_1 xsink2_2 xsink2_3 xsink2_4 xsink_cmo_1 xsink_cmo_2 xsink_cmo_3 xsink_cmo_4 xfeed xreplica1 xreplica2 )
foreach dev $devices
  set vds = @m.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  set vdsat = @m.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = (abs($vds) - abs($vdsat)) * 1e3
  echo "sat_mv_bias_$dev = $&margin"
  if margin < worst
    let worst = margin
  end
end

set devices = ( xfeed_diode xcopy1 xcopy2 )
foreach dev $devices
  set vds = @m.xbias.{$dev}.msky130_fd_pr__pfet_01v8[vds]
  set vdsat = @m.xbias.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = (abs($vds) - abs($vdsat)) * 1e3
  echo "sat_mv_bias_$dev = $&margin"
  if margin < worst
    let worst = margin
  end
end
echo "sat_worst_mv = $&worst"

* ----------------------------------------------------------------------------
* Stage gain, ideal drive
* ----------------------------------------------------------------------------

ac dec 20 10 1e9
let stage = (v(outp) - v(outn)) / (v(cp) - v(cn))
let stage_db_v = db(stage[0])
echo "stage_gain_db = $&stage_db_v"

* ----------------------------------------------------------------------------
* Output CM loop gain, Tian probe, ideal drive
* ----------------------------------------------------------------------------

alter @vdrive_p[acmag] = 0
alter @vdrive_n[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 20 10 1e9
let v_run = v(vcmfb)
set voltage_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1e9
let i_run = i(vprobe)
let tv = -({$voltage_plot}.v_run + 1) / {$voltage_plot}.v_run
let ti = -i_run / (1 + i_run)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac cm_ugf when loop_db = 0 fall = 1
let cm_dc_db = loop_db[0]
let cm_ugf_mhz = cm_ugf / 1e6
meas ac cm_phase find loop_deg at = cm_ugf
let cm_pm = 180 + cm_phase
echo "cm_loop_dc_db = $&cm_dc_db"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "pm_cmout_deg = $&cm_pm"

* ----------------------------------------------------------------------------
* Open loop with the first-stage stand-in
* ----------------------------------------------------------------------------

alter @iprobe[acmag] = 0
alter rdrive_p = 20e6
alter rdrive_n = 20e6
alter @vin_p[acmag] = 0.5
alter @vin_n[acmag] = 0.5
alter @vin_n[acphase] = 180
ac dec 40 10 1e9
let open = (v(outp) - v(outn)) / (v(in_p) - v(in_n))
let open_db = db(open)
let open_deg = 180 / pi * cph(open)
let open_dc_db = open_db[0]
meas ac ugf when open_db = 0 fall = 1
meas ac ugf_phase find open_deg at = ugf
meas ac p2 when open_deg = -135 fall = 1
let ugf_mhz = ugf / 1e6
let pm_unity = 180 + ugf_phase
let p2_mhz = p2 / 1e6
echo "open_loop_db = $&open_dc_db"
echo "open_ugf_mhz = $&ugf_mhz"
echo "open_pm_unity_deg = $&pm_unity"
echo "p2_mhz = $&p2_mhz"

* ----------------------------------------------------------------------------
* Output CM loop gain with cp/cn held only by the stand-in
* ----------------------------------------------------------------------------

alter @vin_p[acmag] = 0
alter @vin_n[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 20 10 1e9
let v_run = v(vcmfb)
set voltage_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1e9
let i_run = i(vprobe)
let tv = -({$voltage_plot}.v_run + 1) / {$voltage_plot}.v_run
let ti = -i_run / (1 + i_run)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac cm_ugf_held when loop_db = 0 fall = 1
meas ac cm_phase_held find loop_deg at = cm_ugf_held
let cm_pm_held = 180 + cm_phase_held
let cm_ugf_held_mhz = cm_ugf_held / 1e6
echo "cm_ugf_standin_mhz = $&cm_ugf_held_mhz"
echo "pm_cmout_standin_deg = $&cm_pm_held"
.endc
.end
