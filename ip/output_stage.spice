* ============================================================================
* output_stage.spice  Miller-compensated common-source output stage
* ============================================================================

.subckt output_stage vdd vss cp cn outp outn vcmfb

* ----------------------------------------------------------------------------
* Half on cp, drain outn
* ----------------------------------------------------------------------------

* drive, 14 fingers of 2.5 uA in weak inversion
* The width keeps the gate, and so vcmc, under 0.60 V at ss_cold.
xdrive_a01 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_a02 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_a03 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_a04 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_a05 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_a06 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_a07 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_a08 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_a09 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_a10 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_a11 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_a12 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_a13 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_a14 outn  cp    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58

* load, 14 units like the vcmfb diode of the CM loop
xload_a01  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_a02  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_a03  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_a04  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_a05  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_a06  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_a07  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_a08  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_a09  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_a10  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_a11  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_a12  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_a13  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_a14  outn  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18

* Miller compensation, bottom plate on the output
xmiller_a  zero_a outn      sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85  $ 5 pF
xnull_a    zero_a cp   vss  sky130_fd_pr__res_high_po  w=1     l=6.25   $ 2.4 kohm, 2/gm

* ----------------------------------------------------------------------------
* Half on cn, drain outp
* ----------------------------------------------------------------------------

* drive, 14 fingers of 2.5 uA in weak inversion
* The width keeps the gate, and so vcmc, under 0.60 V at ss_cold.
xdrive_b01 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_b02 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_b03 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_b04 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_b05 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_b06 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_b07 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_b08 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_b09 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_b10 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_b11 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_b12 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_b13 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58
xdrive_b14 outp  cn    vss  vss  sky130_fd_pr__nfet_01v8     w=49    l=0.5 as=14.21   ad=14.21   ps=98.58   pd=98.58

* load, 14 units like the vcmfb diode of the CM loop
xload_b01  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_b02  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_b03  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_b04  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_b05  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_b06  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_b07  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_b08  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_b09  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_b10  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_b11  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_b12  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_b13  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18
xload_b14  outp  vcmfb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.3   l=1   as=0.377   ad=0.377   ps=3.18    pd=3.18

* Miller compensation, bottom plate on the output
xmiller_b  zero_b outp      sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85  $ 5 pF
xnull_b    zero_b cn   vss  sky130_fd_pr__res_high_po  w=1     l=6.25   $ 2.4 kohm, 2/gm

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* The output nets are loaded in the top cell.
cwire_cp    cp    vss  40f  $ 200 um from the core and along 14 gates
cwire_cn    cn    vss  40f  $ 200 um from the core and along 14 gates
cwire_vcmfb vcmfb vss  30f  $ 150 um from the CM loop and along 28 gates

.ends output_stage
