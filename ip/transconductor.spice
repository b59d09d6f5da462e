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

* main tail 11 units, plain long-L source for headroom at ss_cold
* The eleventh unit gives each side 5.5 units, which with the half-unit
* auxiliary tail keeps 7 units into each folding node.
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
xtail_11                tail            ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28

* auxiliary tails, one half unit a side
* L = 8 um halves the unit current, so the auxiliary devices reach gm/ID 10
* with little degeneration and keep their source headroom at ss_cold.
xtail_auxiliary_p       tail_auxiliary_p ibias   vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=8     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xtail_auxiliary_n       tail_auxiliary_n ibias   vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=8     as=1.6965   ad=1.6965   ps=12.28    pd=12.28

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

* auxiliary pair, gm/ID 10, gm_aux/gm_main about 1/20
* The hold capacitance and gm_aux set the auto-zero loop near 50 kHz. Light
* degeneration (gm R / 2 about 0.2) keeps f_az inside 40 kHz to 60 kHz over
* the corners, because res_high_po and cap_mim_m3_1 move together and a
* heavily degenerated pair would follow 1 / (R C).
xauxiliary_p            fold_n          hp       tail_auxiliary_p vdd sky130_fd_pr__pfet_01v8_lvt w=10     l=8     as=2.9      ad=2.9      ps=20.58    pd=20.58
xauxiliary_n            fold_p          hn       tail_auxiliary_n vdd sky130_fd_pr__pfet_01v8_lvt w=10     l=8     as=2.9      ad=2.9      ps=20.58    pd=20.58

* degeneration, 2 segments in series, drawn as one folded resistor
xdegeneration_auxiliary_1 tail_auxiliary_p auxiliary_middle vss       sky130_fd_pr__res_high_po   w=0.35   l=19.1
xdegeneration_auxiliary_2 auxiliary_middle tail_auxiliary_n vss       sky130_fd_pr__res_high_po   w=0.35   l=19.1

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
* The kit's NMOS is noisy (thermal noise about 2.2 times 4kT gm, and high
* flicker noise), so each sink unit sits on 0.12 V of res_high_po. Its own
* noise then falls by (1 + gm R)^2, about 13, and the resistor's 4kT/R is
* far below what an undegenerated sink of the same current would add.

* fixed folding sinks, 5 units a side; the CM loop steers 2 more
* Wide units sit in weak inversion, so their vdsat stays near 70 mV at 85 C
* and the cascode above them gets the headroom. Both limit A_v1 at the hot
* corners, where every mV of drain voltage lowers their gds.
xsink_p_1               fold_p          nsink    sink_p_1        vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_p_1       sink_p_1        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_p_2               fold_p          nsink    sink_p_2        vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_p_2       sink_p_2        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_p_3               fold_p          nsink    sink_p_3        vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_p_3       sink_p_3        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_p_4               fold_p          nsink    sink_p_4        vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_p_4       sink_p_4        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_p_5               fold_p          nsink    sink_p_5        vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_p_5       sink_p_5        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_n_1               fold_n          nsink    sink_n_1        vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_n_1       sink_n_1        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_n_2               fold_n          nsink    sink_n_2        vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_n_2       sink_n_2        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_n_3               fold_n          nsink    sink_n_3        vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_n_3       sink_n_3        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_n_4               fold_n          nsink    sink_n_4        vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_n_4       sink_n_4        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3
xsink_n_5               fold_n          nsink    sink_n_5        vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_n_5       sink_n_5        vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3

* NMOS cascodes, twice the sink width, deep weak inversion for gm/gds
* Their gm/gds sets A_v1 at the hot corners, where the fold node sees the
* main devices' own gds as much as the sinks'. Twice the width lowers gds by
* 8 % at 170 mV and 85 C, so A_v1 rises by about 1 dB there.
xcascode_np             yp              vcn      fold_p          vss  sky130_fd_pr__nfet_01v8     w=57.9   l=4     as=16.791   ad=16.791   ps=116.38   pd=116.38
xcascode_nn             yn              vcn      fold_n          vss  sky130_fd_pr__nfet_01v8     w=57.9   l=4     as=16.791   ad=16.791   ps=116.38   pd=116.38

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
xreplica_cascode        nsink           vcn      replica         vss  sky130_fd_pr__nfet_01v8     w=57.9   l=4     as=16.791   ad=16.791   ps=116.38   pd=116.38
xreplica_sink           replica         nsink    replica_source  vss  sky130_fd_pr__nfet_01v8     w=28.95  l=4     as=8.3955   ad=8.3955   ps=58.48    pd=58.48
xdegeneration_replica   replica_source  vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=71.3

* vcn from a narrow copy of the cascode over a scaled sink resistor
* The folding node sits at 1.15 times the sink's I R plus the diode's extra
* vgs at 17.5 times the cascode's density, about 110 mV at -20 C and 140 mV
* at 85 C. The I R share follows the poly corner and the vgs share rises
* with kT/q, as a weak-inversion device's saturation edge (4 kT/q) does, so
* the sinks below and the cascodes above both clear that edge by 30 mV at
* every corner. A higher folding node costs A_v1 at ff_hot, where the
* cascode's drain voltage sets it.
xcopy_ncascode          vcn             ibias    vdd             vdd  sky130_fd_pr__pfet_01v8     w=5.85   l=4     as=1.6965   ad=1.6965   ps=12.28    pd=12.28
xdiode_ncascode         vcn             vcn      vcn_source      vss  sky130_fd_pr__nfet_01v8     w=3.3    l=4     as=0.957    ad=0.957    ps=7.18     pd=7.18
xdegeneration_ncascode_1 vcn_source     vcn_middle vss                 sky130_fd_pr__res_high_po   w=0.35   l=40.6
xdegeneration_ncascode_2 vcn_middle     vss      vss                  sky130_fd_pr__res_high_po   w=0.35   l=40.6

* ----------------------------------------------------------------------------
* Common-mode loop of yp and yn
* ----------------------------------------------------------------------------

xcm                     vdd vss yp yn vcmc ibias vcn fold_p fold_n cm_folded

.ends transconductor
