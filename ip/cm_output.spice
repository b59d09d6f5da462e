* ============================================================================
* cm_output.spice  output common-mode loop driving the load gates
* ============================================================================

.subckt cm_output vdd vss outp outn sum_p sum_n sum_cm vcmfb ibias

* ----------------------------------------------------------------------------
* Output average
* ----------------------------------------------------------------------------

xaverage_p  outp    average vss  sky130_fd_pr__res_high_po  w=0.35 l=500.81  $ 500 kohm
xaverage_n  outn    average vss  sky130_fd_pr__res_high_po  w=0.35 l=500.81  $ 500 kohm
xspeedup_p  average outp         sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85    $ 0.2 pF
xspeedup_n  average outn         sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85    $ 0.2 pF

* ----------------------------------------------------------------------------
* Summing-node average
* ----------------------------------------------------------------------------
* The auto-zeroing half's gates rest on sum_cm through its S_sh, so it nulls
* its offset at the common mode it meets online, which follows the input.
* The pair loads the virtual ground with 2 Mohm across it, which adds about
* 4 nV/rtHz in power at the input and 5% to the noise gain. Charge from the
* S_sh switches reaches both summing nodes alike through it.

xsum_average_p  sum_p   sum_cm vss  sky130_fd_pr__res_high_po  w=0.35 l=1002.58  $ 1 Mohm
xsum_average_n  sum_n   sum_cm vss  sky130_fd_pr__res_high_po  w=0.35 l=1002.58  $ 1 Mohm

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------

* bias diode, four units of the tail
xbias1          ibias          ibias          vdd  vdd  sky130_fd_pr__pfet_01v8     w=9.55  l=2   as=2.7695  ad=2.7695  ps=19.68   pd=19.68
xbias2          ibias          ibias          vdd  vdd  sky130_fd_pr__pfet_01v8     w=9.55  l=2   as=2.7695  ad=2.7695  ps=19.68   pd=19.68
xbias3          ibias          ibias          vdd  vdd  sky130_fd_pr__pfet_01v8     w=9.55  l=2   as=2.7695  ad=2.7695  ps=19.68   pd=19.68
xbias4          ibias          ibias          vdd  vdd  sky130_fd_pr__pfet_01v8     w=9.55  l=2   as=2.7695  ad=2.7695  ps=19.68   pd=19.68
xtail           tail           ibias          vdd  vdd  sky130_fd_pr__pfet_01v8     w=9.55  l=2   as=2.7695  ad=2.7695  ps=19.68   pd=19.68  $ 2.5 uA

* sensing pair, reference side taken from the summing nodes without resistors
* The n-well is tied to the tail to remove body effect, which buys tail
* headroom at ss_cold with the input common mode at 0.70 V.
xsense1         fold_sense     average        tail tail sky130_fd_pr__pfet_01v8_lvt w=7.6   l=2   as=2.204   ad=2.204   ps=15.78   pd=15.78
xsense2         fold_sense     average        tail tail sky130_fd_pr__pfet_01v8_lvt w=7.6   l=2   as=2.204   ad=2.204   ps=15.78   pd=15.78
xreference_p    fold_reference sum_p          tail tail sky130_fd_pr__pfet_01v8_lvt w=7.6   l=2   as=2.204   ad=2.204   ps=15.78   pd=15.78
xreference_n    fold_reference sum_n          tail tail sky130_fd_pr__pfet_01v8_lvt w=7.6   l=2   as=2.204   ad=2.204   ps=15.78   pd=15.78

* folding mirror, gain of 2 into the vcmfb diode
xfold_sense     fold_sense     fold_sense     vss  vss  sky130_fd_pr__nfet_01v8     w=7.15  l=1   as=2.0735  ad=2.0735  ps=14.88   pd=14.88
xfold_reference fold_reference fold_reference vss  vss  sky130_fd_pr__nfet_01v8     w=7.15  l=1   as=2.0735  ad=2.0735  ps=14.88   pd=14.88
xpull1          vcmfb          fold_sense     vss  vss  sky130_fd_pr__nfet_01v8     w=7.15  l=1   as=2.0735  ad=2.0735  ps=14.88   pd=14.88
xpull2          vcmfb          fold_sense     vss  vss  sky130_fd_pr__nfet_01v8     w=7.15  l=1   as=2.0735  ad=2.0735  ps=14.88   pd=14.88

* vcmfb diode, one load unit of the output stage
xdiode          vcmfb          vcmfb          vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18

.ends cm_output
