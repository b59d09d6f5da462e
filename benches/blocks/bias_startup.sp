bias start-up on a 10 us supply ramp with the reference present

* ============================================================================
* bias_startup.sp  settling of the bias sinks, vcmc and output CM loop
* ============================================================================
* Ideal stand-ins: the 10 uA reference, the two transconductor bias diodes on
* ibias1/ibias2, the cp/cn drive (a copy of vcmc) and the summing-node level.
* The output stage and its CM loop are the real blocks.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.param vcm = 0.5

.include ip/bias.spice
.include ip/cm_output.spice
.include ip/output_stage.spice

* ----------------------------------------------------------------------------
* Supply ramp and reference
* ----------------------------------------------------------------------------

vss         vss    0      0
vramp       vdd    vss    pwl(0 0 10u {vdd})
iref        vdd    iref   10u

* ----------------------------------------------------------------------------
* Bias, with ammeters on the three sinks
* ----------------------------------------------------------------------------

xbias       vdd vss iref sink1 sink2 sink_cmo vcmc bias
vsink1      ibias1    sink1    0
vsink2      ibias2    sink2    0
vsink_cmo   ibias_cmo sink_cmo 0

* transconductor bias diodes, stand-ins of three 3.3 uA units each
xdiode1_1   ibias1 ibias1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.7 l=4 as=3.393 ad=3.393 ps=23.98 pd=23.98
xdiode1_2   ibias1 ibias1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.7 l=4 as=3.393 ad=3.393 ps=23.98 pd=23.98
xdiode1_3   ibias1 ibias1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.7 l=4 as=3.393 ad=3.393 ps=23.98 pd=23.98
xdiode2_1   ibias2 ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=11.7 l=4 as=3.393 ad=3.393 ps=23.98 pd=23.98
xdiode2_2   ibias2 ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=11.7 l=4 as=3.393 ad=3.393 ps=23.98 pd=23.98
xdiode2_3   ibias2 ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=11.7 l=4 as=3.393 ad=3.393 ps=23.98 pd=23.98

* ----------------------------------------------------------------------------
* Output stage and its CM loop
* ----------------------------------------------------------------------------

vsum_p      sum_p  vss  {vcm}
vsum_n      sum_n  vss  {vcm}
rfeed_p     outp   sum_p 420k
rfeed_n     outn   sum_n 420k
cload_p     outp   vss  5p
cload_n     outn   vss  5p

* top-level wire loads
cwire_outp  outp      vss  80f
cwire_outn  outn      vss  80f
cwire_vcmc  vcmc      vss  50f
cwire_ib1   ibias1    vss  30f
cwire_ib2   ibias2    vss  30f
cwire_ibc   ibias_cmo vss  30f
ecopy_p     cp     vss  vcmc vss 1
ecopy_n     cn     vss  vcmc vss 1

xloop       vdd vss outp outn sum_p sum_n vcmfb ibias_cmo cm_output
xstage      vdd vss cp cn outp outn vcmfb output_stage

.control
set num_threads=1
save v(vcmc) v(outp) v(outn) i(vsink1) i(vsink2) i(vsink_cmo) v(vcmfb)
tran 5n 60u uic

* final values from the last 5 us
meas tran sink1_end avg i(vsink1) from = 55u to = 60u
meas tran sink2_end avg i(vsink2) from = 55u to = 60u
meas tran sink_cmo_end avg i(vsink_cmo) from = 55u to = 60u
meas tran vcmc_end avg v(vcmc) from = 55u to = 60u
let out_cm = (v(outp) + v(outn)) / 2
meas tran out_cm_end avg out_cm from = 55u to = 60u

* settled: last time outside 1% of the final value
let error1 = abs(i(vsink1) / sink1_end - 1)
let error2 = abs(i(vsink2) / sink2_end - 1)
let error_cmo = abs(i(vsink_cmo) / sink_cmo_end - 1)
let error_vcmc = abs(v(vcmc) / vcmc_end - 1)
let error_out = abs(out_cm / out_cm_end - 1)
meas tran t_sink1 when error1 = 0.01 cross = last
meas tran t_sink2 when error2 = 0.01 cross = last
meas tran t_sink_cmo when error_cmo = 0.01 cross = last
meas tran t_vcmc when error_vcmc = 0.01 cross = last
meas tran t_out when error_out = 0.01 cross = last

let sink1_ua = sink1_end * 1e6
let sink2_ua = sink2_end * 1e6
let sink_cmo_ua = sink_cmo_end * 1e6
let settle_sink1_us = t_sink1 * 1e6
let settle_sink2_us = t_sink2 * 1e6
let settle_sink_cmo_us = t_sink_cmo * 1e6
let settle_vcmc_us = t_vcmc * 1e6
let settle_out_cm_us = t_out * 1e6
let settle_us = max(vecmax(settle_sink1_us), max(settle_sink2_us, max(settle_sink_cmo_us, max(settle_vcmc_us, settle_out_cm_us))))
echo "sink1_ua = $&sink1_ua"
echo "sink2_ua = $&sink2_ua"
echo "sink_cmo_ua = $&sink_cmo_ua"
echo "vcmc = $&vcmc_end"
echo "out_cm = $&out_cm_end"
echo "settle_sink1_us = $&settle_sink1_us"
echo "settle_sink2_us = $&settle_sink2_us"
echo "settle_sink_cmo_us = $&settle_sink_cmo_us"
echo "settle_vcmc_us = $&settle_vcmc_us"
echo "settle_out_cm_us = $&settle_out_cm_us"
echo "settle_us = $&settle_us"
.endc
.end
