* ============================================================================
* moipong.spice  ping-pong auto-zeroed differential gain stage, 20 V/V
* ============================================================================
* The leaf blocks (core, output_stage, cm_output, bias, feedback) are supplied
* beside this file by the bench or the sign-off run.

.subckt moipong vdd vss inp inn outp outn iref on1 sh1 az1 on2 sh2 az2

* ----------------------------------------------------------------------------
* blocks
* ----------------------------------------------------------------------------
xcore  vdd vss sum_p sum_n sum_cm cp cn vcmc ibias1 ibias2 on1 sh1 az1 on2 sh2 az2  core
xout   vdd vss cp cn outp outn vcmfb                                         output_stage
xcmo   vdd vss outp outn sum_p sum_n sum_cm vcmfb ibias_cmo                  cm_output
xbias  vdd vss iref ibias1 ibias2 ibias_cmo vcmc                             bias
xfb    vss inp inn sum_p sum_n outp outn                                     feedback

* ----------------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------------
cwire_outp   outp   vss  80f    $ output stage to pads and Rf
cwire_outn   outn   vss  80f
cwire_vcmc   vcmc   vss  50f    $ bias to both halves
cwire_ib1    ibias1 vss  30f
cwire_ib2    ibias2 vss  30f
cwire_ibc    ibias_cmo vss 30f

.ends moipong
