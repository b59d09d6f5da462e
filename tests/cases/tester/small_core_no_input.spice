* ============================================================================
* small_core_no_input.spice  S_in1 on sum_p, for the netlist edit
* ============================================================================
* S_in1's devices reach sum_p instead of sum_n, so they cannot be found.

.subckt core vdd vss sum_p sum_n cp on1_true on1_bar on2_true on2_bar sh1_true sh2_true

* inputs of the two halves
xmain1   tail1  gn1    fold1  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.15 l=2
xmain2   tail2  gn2    fold2  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.15 l=2

* S_in1 with its dummies
xin1_n         gn1    on1_true  sum_p  vss  sky130_fd_pr__nfet_01v8 w=9.04 l=0.15
xin1_p         gn1    on1_bar   sum_p  vdd  sky130_fd_pr__pfet_01v8 w=9.04 l=0.15
xin1_n_dummy_a gn1    on1_bar   gn1    vss  sky130_fd_pr__nfet_01v8 w=4.52 l=0.15
xin1_n_dummy_b sum_n  on1_bar   sum_n  vss  sky130_fd_pr__nfet_01v8 w=4.52 l=0.15

* S_in2 with its dummies
xin2_n         sum_n  on2_true  gn2    vss  sky130_fd_pr__nfet_01v8 w=9.04 l=0.15
xin2_p         gn2    on2_bar   sum_n  vdd  sky130_fd_pr__pfet_01v8 w=9.04 l=0.15
xin2_n_dummy_b sum_n  on2_bar   sum_n  vss  sky130_fd_pr__nfet_01v8 w=4.52 l=0.15

* S_sh of both halves
xsh1_n   gn1    sh1_true  sum_p  vss  sky130_fd_pr__nfet_01v8 w=4.52 l=0.15
xsh2_n   gn2    sh2_true  sum_p  vss  sky130_fd_pr__nfet_01v8 w=4.52 l=0.15

* another channel on sum_n, and wire loads
xclamp   sum_n  cp     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1
cw1      gn1    sum_n  5f
cw2      gn2    sum_n  5f

.ends core
