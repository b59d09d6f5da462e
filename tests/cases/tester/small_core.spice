* ============================================================================
* small_core.spice  switch structure of both halves, for the netlist edit
* ============================================================================
* S_in2's n-side NMOS has its ends the other way round, as an extraction
* may give.

.subckt core vdd vss sum_p sum_n sum_cm cp on1_true on1_bar on2_true on2_bar sh1_true sh1_bar sh2_true sh2_bar

* main inputs of the two halves
xmain_p1         tail1   gp1       fold_n1  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.15 l=2
xmain_n1         tail1   gn1       fold_p1  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.15 l=2
xmain_p2         tail2   gp2       fold_n2  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.15 l=2
xmain_n2         tail2   gn2       fold_p2  vdd  sky130_fd_pr__pfet_01v8_lvt w=10.15 l=2

* S_in1, gp1 to sum_p and gn1 to sum_n, with dummies
xin_p1_n         gp1     on1_true  sum_p    vss  sky130_fd_pr__nfet_01v8 w=9.04 l=0.15
xin_p1_p         gp1     on1_bar   sum_p    vdd  sky130_fd_pr__pfet_01v8 w=9.04 l=0.15
xin_p1_n_dummy_b sum_p   on1_bar   sum_p    vss  sky130_fd_pr__nfet_01v8 w=4.52 l=0.15
xin_n1_n         gn1     on1_true  sum_n    vss  sky130_fd_pr__nfet_01v8 w=9.04 l=0.15
xin_n1_p         gn1     on1_bar   sum_n    vdd  sky130_fd_pr__pfet_01v8 w=9.04 l=0.15
xin_n1_n_dummy_a gn1     on1_bar   gn1      vss  sky130_fd_pr__nfet_01v8 w=4.52 l=0.15
xin_n1_n_dummy_b sum_n   on1_bar   sum_n    vss  sky130_fd_pr__nfet_01v8 w=4.52 l=0.15

* S_in2, gp2 to sum_p and gn2 to sum_n, with dummies
xin_p2_n         sum_p   on2_true  gp2      vss  sky130_fd_pr__nfet_01v8 w=9.04 l=0.15
xin_p2_p         gp2     on2_bar   sum_p    vdd  sky130_fd_pr__pfet_01v8 w=9.04 l=0.15
xin_n2_n         sum_n   on2_true  gn2      vss  sky130_fd_pr__nfet_01v8 w=9.04 l=0.15
xin_n2_p         gn2     on2_bar   sum_n    vdd  sky130_fd_pr__pfet_01v8 w=9.04 l=0.15
xin_n2_n_dummy_b sum_n   on2_bar   sum_n    vss  sky130_fd_pr__nfet_01v8 w=4.52 l=0.15

* S_sh of both halves, every main gate to sum_cm
xsh_p1_n         gp1     sh1_true  sum_cm   vss  sky130_fd_pr__nfet_01v8 w=4.52 l=0.15
xsh_p1_p         gp1     sh1_bar   sum_cm   vdd  sky130_fd_pr__pfet_01v8 w=4.52 l=0.15
xsh_n1_n         gn1     sh1_true  sum_cm   vss  sky130_fd_pr__nfet_01v8 w=4.52 l=0.15
xsh_n1_p         gn1     sh1_bar   sum_cm   vdd  sky130_fd_pr__pfet_01v8 w=4.52 l=0.15
xsh_p2_n         gp2     sh2_true  sum_cm   vss  sky130_fd_pr__nfet_01v8 w=4.52 l=0.15
xsh_p2_p         gp2     sh2_bar   sum_cm   vdd  sky130_fd_pr__pfet_01v8 w=4.52 l=0.15
xsh_n2_n         gn2     sh2_true  sum_cm   vss  sky130_fd_pr__nfet_01v8 w=4.52 l=0.15
xsh_n2_p         gn2     sh2_bar   sum_cm   vdd  sky130_fd_pr__pfet_01v8 w=4.52 l=0.15

* another channel on sum_n, the common-mode pair, and wire loads
xclamp           sum_n   cp        vss      vss  sky130_fd_pr__nfet_01v8 w=1 l=1
rcm_p            sum_p   sum_cm    1meg
rcm_n            sum_n   sum_cm    1meg
cw1              gn1     sum_n     5f
cw2              gn2     sum_n     5f

.ends core
