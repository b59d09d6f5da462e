* ============================================================================
* bias.spice  reference mirror, bias sinks and vcmc replica
* ============================================================================

.subckt bias vdd vss iref ibias1 ibias2 ibias_cmo vcmc

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------

* The sinks are not cascoded. Each receiving pfet_01v8 diode sits near
* vdd - 1.3 V at ss_cold, which leaves room for one vdsat only.

* iref, four units
xreference_1 iref      iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78
xreference_2 iref      iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78
xreference_3 iref      iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78
xreference_4 iref      iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78

* ibias1, four units
xsink1_1     ibias1    iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78
xsink1_2     ibias1    iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78
xsink1_3     ibias1    iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78
xsink1_4     ibias1    iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78

* ibias2, four units
xsink2_1     ibias2    iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78
xsink2_2     ibias2    iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78
xsink2_3     ibias2    iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78
xsink2_4     ibias2    iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78

* ibias_cmo, four units
xsink_cmo_1  ibias_cmo iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78
xsink_cmo_2  ibias_cmo iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78
xsink_cmo_3  ibias_cmo iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78
xsink_cmo_4  ibias_cmo iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78

* ----------------------------------------------------------------------------
* vcmc replica
* ----------------------------------------------------------------------------

* PMOS mirror, 2.5 uA in, 5 uA out
xfeed        feed      iref  vss  vss  sky130_fd_pr__nfet_01v8     w=3.1   l=4   as=0.899   ad=0.899   ps=6.78    pd=6.78
xfeed_diode  feed      feed  vdd  vdd  sky130_fd_pr__pfet_01v8     w=9.55  l=2   as=2.7695  ad=2.7695  ps=19.68   pd=19.68
xcopy1       vcmc      feed  vdd  vdd  sky130_fd_pr__pfet_01v8     w=9.55  l=2   as=2.7695  ad=2.7695  ps=19.68   pd=19.68
xcopy2       vcmc      feed  vdd  vdd  sky130_fd_pr__pfet_01v8     w=9.55  l=2   as=2.7695  ad=2.7695  ps=19.68   pd=19.68

* two output-stage drive fingers at their own 2.5 uA each
xreplica1    vcmc      vcmc  vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xreplica2    vcmc      vcmc  vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* The outputs to other blocks are loaded in the top cell.
cwire_iref  iref  vss  30f  $ 150 um from the pad and along 17 gates

.ends bias
