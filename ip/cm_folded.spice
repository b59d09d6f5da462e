* ============================================================================
* cm_folded.spice  common-mode loop of the folded transconductor output
* ============================================================================

.subckt cm_folded vdd vss yp yn vcmc vbp vcn fold_p fold_n

* ----------------------------------------------------------------------------
* Sensing pairs
* ----------------------------------------------------------------------------

* tails, 2 units each from the reference gate of the transconductor
xtail_p_1               tail_p          vbp      vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_p_2               tail_p          vbp      vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_n_1               tail_n          vbp      vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_n_2               tail_n          vbp      vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28

* one pair per output against vcmc, gm/ID 15
xsense_p                balance         yp       tail_p          vdd  sky130_fd_pr__pfet_01v8_lvt w=11     l=1     as=3.19     ad=3.19     ps=22.58    pd=22.58
xsense_pr               control         vcmc     tail_p          vdd  sky130_fd_pr__pfet_01v8_lvt w=11     l=1     as=3.19     ad=3.19     ps=22.58    pd=22.58
xsense_n                balance         yn       tail_n          vdd  sky130_fd_pr__pfet_01v8_lvt w=11     l=1     as=3.19     ad=3.19     ps=22.58    pd=22.58
xsense_nr               control         vcmc     tail_n          vdd  sky130_fd_pr__pfet_01v8_lvt w=11     l=1     as=3.19     ad=3.19     ps=22.58    pd=22.58

* ----------------------------------------------------------------------------
* Loads and steering sinks
* ----------------------------------------------------------------------------
* Control diode, balance diode and steering sinks are copies of the folding
* sink unit with its resistor, 2 units each, so the loop settles with both
* pairs balanced and yp, yn at vcmc.

* control diode on the vcmc side, cascoded like a folding sink so that its
* drains sit at the folding level
xcascode_control        control         vcn      mirror          vss  sky130_fd_pr__nfet_01v8     w=115.8  l=4     as=33.582   ad=33.582   ps=232.18   pd=232.18
xdiode_control_1        mirror          control  control_1       vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_control_1 control_1       vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xdiode_control_2        mirror          control  control_2       vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_control_2 control_2       vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3

* balance diode matches the drain levels of the sensing pairs
xdiode_balance_1        balance         balance  balance_1       vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_balance_1 balance_1       vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xdiode_balance_2        balance         balance  balance_2       vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_balance_2 balance_2       vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3

* steering sinks pull the folding nodes, so a high output level falls
xsteer_p_1              fold_p          control  steer_p_1       vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_steer_p_1 steer_p_1       vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsteer_p_2              fold_p          control  steer_p_2       vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_steer_p_2 steer_p_2       vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsteer_n_1              fold_n          control  steer_n_1       vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_steer_n_1 steer_n_1       vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsteer_n_2              fold_n          control  steer_n_2       vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_steer_n_2 steer_n_2       vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3

.ends cm_folded
