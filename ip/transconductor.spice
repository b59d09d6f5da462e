* ============================================================================
* transconductor.spice  folded-cascode transconductor with auxiliary pair
* ============================================================================

.include cm_folded.spice

.subckt transconductor vdd vss gp gn hp hn yp yn vcmc ibias

* ----------------------------------------------------------------------------
* Reference and tails
* ----------------------------------------------------------------------------
* Ratioed currents are whole numbers of one PMOS unit (1.67 uA) and one NMOS
* unit, because kit devices of unequal width carry unequal current densities.

* reference diode, 6 units for the 10 uA that the bias block pulls out
xreference_1            ibias           ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xreference_2            ibias           ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xreference_3            ibias           ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xreference_4            ibias           ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xreference_5            ibias           ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xreference_6            ibias           ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28

* main tail 10 units, plain long-L source for headroom at ss_cold
xtail_1                 tail            ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_2                 tail            ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_3                 tail            ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_4                 tail            ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_5                 tail            ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_6                 tail            ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_7                 tail            ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_8                 tail            ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_9                 tail            ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_10                tail            ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28

* auxiliary tail, 2 units
xtail_auxiliary_1       tail_auxiliary  ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_auxiliary_2       tail_auxiliary  ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------
* Each drain goes to the opposite folding node, so yp rises with gp and hp.
* Bodies stay at vdd so that the input devices of both halves share one well.

* main pair, 5 units a side, gm/ID 15
xinput_p_1              fold_n          gp       tail            vdd  sky130_fd_pr__pfet_01v8_lvt w=20.3   l=2     as=5.887    ad=5.887    ps=41.18    pd=41.18
xinput_p_2              fold_n          gp       tail            vdd  sky130_fd_pr__pfet_01v8_lvt w=20.3   l=2     as=5.887    ad=5.887    ps=41.18    pd=41.18
xinput_p_3              fold_n          gp       tail            vdd  sky130_fd_pr__pfet_01v8_lvt w=20.3   l=2     as=5.887    ad=5.887    ps=41.18    pd=41.18
xinput_p_4              fold_n          gp       tail            vdd  sky130_fd_pr__pfet_01v8_lvt w=20.3   l=2     as=5.887    ad=5.887    ps=41.18    pd=41.18
xinput_p_5              fold_n          gp       tail            vdd  sky130_fd_pr__pfet_01v8_lvt w=20.3   l=2     as=5.887    ad=5.887    ps=41.18    pd=41.18
xinput_n_1              fold_p          gn       tail            vdd  sky130_fd_pr__pfet_01v8_lvt w=20.3   l=2     as=5.887    ad=5.887    ps=41.18    pd=41.18
xinput_n_2              fold_p          gn       tail            vdd  sky130_fd_pr__pfet_01v8_lvt w=20.3   l=2     as=5.887    ad=5.887    ps=41.18    pd=41.18
xinput_n_3              fold_p          gn       tail            vdd  sky130_fd_pr__pfet_01v8_lvt w=20.3   l=2     as=5.887    ad=5.887    ps=41.18    pd=41.18
xinput_n_4              fold_p          gn       tail            vdd  sky130_fd_pr__pfet_01v8_lvt w=20.3   l=2     as=5.887    ad=5.887    ps=41.18    pd=41.18
xinput_n_5              fold_p          gn       tail            vdd  sky130_fd_pr__pfet_01v8_lvt w=20.3   l=2     as=5.887    ad=5.887    ps=41.18    pd=41.18

* auxiliary pair, 1 unit a side for gm_aux/gm_main = 1/5
xauxiliary_p            fold_n          hp       tail_auxiliary  vdd  sky130_fd_pr__pfet_01v8_lvt w=20.3   l=2     as=5.887    ad=5.887    ps=41.18    pd=41.18
xauxiliary_n            fold_p          hn       tail_auxiliary  vdd  sky130_fd_pr__pfet_01v8_lvt w=20.3   l=2     as=5.887    ad=5.887    ps=41.18    pd=41.18

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
* The kit's NMOS is noisy (thermal noise about 2.2 times 4kT gm, and high
* flicker noise), so each sink unit sits on 0.12 V of res_high_po. Its own
* noise then falls by (1 + gm R)^2, about 13, and the resistor's 4kT/R is
* far below what an undegenerated sink of the same current would add.

* fixed folding sinks, 5 units a side; the CM loop steers 2 more
xsink_p_1               fold_p          nsink    sink_p_1        vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28
xdegeneration_p_1       sink_p_1        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_p_2               fold_p          nsink    sink_p_2        vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28
xdegeneration_p_2       sink_p_2        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_p_3               fold_p          nsink    sink_p_3        vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28
xdegeneration_p_3       sink_p_3        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_p_4               fold_p          nsink    sink_p_4        vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28
xdegeneration_p_4       sink_p_4        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_p_5               fold_p          nsink    sink_p_5        vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28
xdegeneration_p_5       sink_p_5        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_n_1               fold_n          nsink    sink_n_1        vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28
xdegeneration_n_1       sink_n_1        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_n_2               fold_n          nsink    sink_n_2        vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28
xdegeneration_n_2       sink_n_2        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_n_3               fold_n          nsink    sink_n_3        vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28
xdegeneration_n_3       sink_n_3        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_n_4               fold_n          nsink    sink_n_4        vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28
xdegeneration_n_4       sink_n_4        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_n_5               fold_n          nsink    sink_n_5        vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28
xdegeneration_n_5       sink_n_5        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3

* NMOS cascodes, weak inversion
xcascode_np             yp              vcn      fold_p          vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28
xcascode_nn             yn              vcn      fold_n          vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28

* top sources, 1 unit each
xsource_p               top_p           ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xsource_n               top_n           ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28

* PMOS cascodes
* Gates go to vss. The cascode's own vsg then leaves the top sources 0.4 V or
* more at every corner while the outputs sit near 0.5 V.
xcascode_pp             yp              vss      top_p           vdd  sky130_fd_pr__pfet_01v8     w=2.45   l=1     as=0.7105   ad=0.7105   ps=5.48     pd=5.48
xcascode_pn             yn              vss      top_n           vdd  sky130_fd_pr__pfet_01v8     w=2.45   l=1     as=0.7105   ad=0.7105   ps=5.48     pd=5.48

* ----------------------------------------------------------------------------
* Local bias
* ----------------------------------------------------------------------------

* sink gate from a cascoded replica of one sink unit
xcopy_sink              nsink           ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xreplica_cascode        nsink           vcn      replica         vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28
xreplica_sink           replica         nsink    replica_source  vss  sky130_fd_pr__nfet_01v8     w=7.35   l=4     as=2.1315   ad=2.1315   ps=15.28    pd=15.28
xdegeneration_replica   replica_source  vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3

* vcn diode in strong inversion, one folding level above the cascode vgs
xcopy_ncascode          vcn             ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=3.5    l=4     as=1.015    ad=1.015    ps=7.58     pd=7.58
xdiode_ncascode         vcn             vcn      vss             vss  sky130_fd_pr__nfet_01v8     w=0.6    l=8     as=0.174    ad=0.174    ps=1.78     pd=1.78

* ----------------------------------------------------------------------------
* Common-mode loop of yp and yn
* ----------------------------------------------------------------------------

xcm                     vdd vss yp yn vcmc ibias vcn fold_p fold_n cm_folded

.ends transconductor
