* ============================================================================
* switches.spice  auto-zero transmission gates, dummies and local drivers
* ============================================================================

.subckt switches vdd vss sum_p sum_n sum_cm cp cn gp1 gn1 yp1 yn1 hp1 hn1
+ gp2 gn2 yp2 yn2 hp2 hn2 on1 sh1 az1 on2 sh2 az2

* Each switch is an NMOS sized alone for its on-resistance at ss_cold, an
* equal PMOS, and a half-size dummy of each on both sides, gate on the
* complement. The two S_fb of a half are identical, so that both hold nodes
* carry the same diffusion and leak alike.
*
* The network is mirror-symmetric. Each main gate has its own S_in to its
* summing node and its own S_sh to sum_cm, and the p and n switches of a
* half are identical and share one driver, so every switching event on
* sum_p has a twin on sum_n and only common mode and mismatch are left.
* sum_cm is the summing nodes' own average, so a half auto-zeroes at the
* level it meets when it goes online. No gate is ever joined to both
* summing nodes, since S_sh closes only after S_in has opened.

* ----------------------------------------------------------------------------
* Half 1
* ----------------------------------------------------------------------------

* The complement is taken from the true signal, one inverter later, so each
* NMOS switch opens before its dummies turn on and they take their charge
* from the isolated node.
* on1 driver, effort 4 into both S_in1 and both S_out1
xdrive_on1_a_n         on1_mid   on1       vss       vss  sky130_fd_pr__nfet_01v8 w=1.19  l=0.15  as=0.3451  ad=0.3451  ps=2.96    pd=2.96
xdrive_on1_a_p         on1_mid   on1       vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.38  l=0.15  as=0.6902  ad=0.6902  ps=5.34    pd=5.34
xdrive_on1_b_n         on1_true  on1_mid   vss       vss  sky130_fd_pr__nfet_01v8 w=4.74  l=0.15  as=1.3746  ad=1.3746  ps=10.06   pd=10.06
xdrive_on1_b_p         on1_true  on1_mid   vdd       vdd  sky130_fd_pr__pfet_01v8 w=9.48  l=0.15  as=2.7492  ad=2.7492  ps=19.54   pd=19.54
xdrive_on1_c_n         on1_bar   on1_true  vss       vss  sky130_fd_pr__nfet_01v8 w=3.79  l=0.15  as=1.0991  ad=1.0991  ps=8.16    pd=8.16
xdrive_on1_c_p         on1_bar   on1_true  vdd       vdd  sky130_fd_pr__pfet_01v8 w=7.58  l=0.15  as=2.1982  ad=2.1982  ps=15.74   pd=15.74

* sh1 driver, effort 4 into both S_sh1
xdrive_sh1_a_n         sh1_mid   sh1       vss       vss  sky130_fd_pr__nfet_01v8 w=0.55  l=0.15  as=0.1595  ad=0.1595  ps=1.68    pd=1.68
xdrive_sh1_a_p         sh1_mid   sh1       vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.1   l=0.15  as=0.319   ad=0.319   ps=2.78    pd=2.78
xdrive_sh1_b_n         sh1_true  sh1_mid   vss       vss  sky130_fd_pr__nfet_01v8 w=2.2   l=0.15  as=0.638   ad=0.638   ps=4.98    pd=4.98
xdrive_sh1_b_p         sh1_true  sh1_mid   vdd       vdd  sky130_fd_pr__pfet_01v8 w=4.4   l=0.15  as=1.276   ad=1.276   ps=9.38    pd=9.38
xdrive_sh1_c_n         sh1_bar   sh1_true  vss       vss  sky130_fd_pr__nfet_01v8 w=1.76  l=0.15  as=0.5104  ad=0.5104  ps=4.1     pd=4.1
xdrive_sh1_c_p         sh1_bar   sh1_true  vdd       vdd  sky130_fd_pr__pfet_01v8 w=3.52  l=0.15  as=1.0208  ad=1.0208  ps=7.62    pd=7.62

* az1 driver, effort 4 into both S_fb1
xdrive_az1_a_n         az1_mid   az1       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xdrive_az1_a_p         az1_mid   az1       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xdrive_az1_b_n         az1_true  az1_mid   vss       vss  sky130_fd_pr__nfet_01v8 w=0.66  l=0.15  as=0.1914  ad=0.1914  ps=1.9     pd=1.9
xdrive_az1_b_p         az1_true  az1_mid   vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.32  l=0.15  as=0.3828  ad=0.3828  ps=3.22    pd=3.22
xdrive_az1_c_n         az1_bar   az1_true  vss       vss  sky130_fd_pr__nfet_01v8 w=0.53  l=0.15  as=0.1537  ad=0.1537  ps=1.64    pd=1.64
xdrive_az1_c_p         az1_bar   az1_true  vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.06  l=0.15  as=0.3074  ad=0.3074  ps=2.7     pd=2.7

* S_in1, gp1 to sum_p, under 1 kohm up to 0.7 V
xin_p1_n               gp1       on1_true  sum_p     vss  sky130_fd_pr__nfet_01v8 w=9.04  l=0.15  as=2.6216  ad=2.6216  ps=18.66   pd=18.66
xin_p1_p               gp1       on1_bar   sum_p     vdd  sky130_fd_pr__pfet_01v8 w=9.04  l=0.15  as=2.6216  ad=2.6216  ps=18.66   pd=18.66
xin_p1_n_dummy_a       gp1       on1_bar   gp1       vss  sky130_fd_pr__nfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xin_p1_n_dummy_b       sum_p     on1_bar   sum_p     vss  sky130_fd_pr__nfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xin_p1_p_dummy_a       gp1       on1_true  gp1       vdd  sky130_fd_pr__pfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xin_p1_p_dummy_b       sum_p     on1_true  sum_p     vdd  sky130_fd_pr__pfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62

* S_in1, gn1 to sum_n, identical
xin_n1_n               gn1       on1_true  sum_n     vss  sky130_fd_pr__nfet_01v8 w=9.04  l=0.15  as=2.6216  ad=2.6216  ps=18.66   pd=18.66
xin_n1_p               gn1       on1_bar   sum_n     vdd  sky130_fd_pr__pfet_01v8 w=9.04  l=0.15  as=2.6216  ad=2.6216  ps=18.66   pd=18.66
xin_n1_n_dummy_a       gn1       on1_bar   gn1       vss  sky130_fd_pr__nfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xin_n1_n_dummy_b       sum_n     on1_bar   sum_n     vss  sky130_fd_pr__nfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xin_n1_p_dummy_a       gn1       on1_true  gn1       vdd  sky130_fd_pr__pfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xin_n1_p_dummy_b       sum_n     on1_true  sum_n     vdd  sky130_fd_pr__pfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62

* S_sh1, gp1 to sum_cm, under 2 kohm up to 0.7 V
xsh_p1_n               gp1       sh1_true  sum_cm    vss  sky130_fd_pr__nfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xsh_p1_p               gp1       sh1_bar   sum_cm    vdd  sky130_fd_pr__pfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xsh_p1_n_dummy_a       gp1       sh1_bar   gp1       vss  sky130_fd_pr__nfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1
xsh_p1_n_dummy_b       sum_cm    sh1_bar   sum_cm    vss  sky130_fd_pr__nfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1
xsh_p1_p_dummy_a       gp1       sh1_true  gp1       vdd  sky130_fd_pr__pfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1
xsh_p1_p_dummy_b       sum_cm    sh1_true  sum_cm    vdd  sky130_fd_pr__pfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1

* S_sh1, gn1 to sum_cm, identical
xsh_n1_n               gn1       sh1_true  sum_cm    vss  sky130_fd_pr__nfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xsh_n1_p               gn1       sh1_bar   sum_cm    vdd  sky130_fd_pr__pfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xsh_n1_n_dummy_a       gn1       sh1_bar   gn1       vss  sky130_fd_pr__nfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1
xsh_n1_n_dummy_b       sum_cm    sh1_bar   sum_cm    vss  sky130_fd_pr__nfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1
xsh_n1_p_dummy_a       gn1       sh1_true  gn1       vdd  sky130_fd_pr__pfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1
xsh_n1_p_dummy_b       sum_cm    sh1_true  sum_cm    vdd  sky130_fd_pr__pfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1

* S_out1, yp1 to cp, under 5 kohm, smallest with half-size dummies
xout_p1_n              yp1       on1_true  cp        vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xout_p1_p              yp1       on1_bar   cp        vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xout_p1_n_dummy_a      yp1       on1_bar   yp1       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xout_p1_n_dummy_b      cp        on1_bar   cp        vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xout_p1_p_dummy_a      yp1       on1_true  yp1       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xout_p1_p_dummy_b      cp        on1_true  cp        vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42

* S_out1, yn1 to cn
xout_n1_n              yn1       on1_true  cn        vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xout_n1_p              yn1       on1_bar   cn        vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xout_n1_n_dummy_a      yn1       on1_bar   yn1       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xout_n1_n_dummy_b      cn        on1_bar   cn        vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xout_n1_p_dummy_a      yn1       on1_true  yn1       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xout_n1_p_dummy_b      cn        on1_true  cn        vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42

* S_fb1, yp1 to hn1, smallest with half-size dummies
xfb_n1_n               yp1       az1_true  hn1       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xfb_n1_p               yp1       az1_bar   hn1       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xfb_n1_n_dummy_a       yp1       az1_bar   yp1       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xfb_n1_n_dummy_b       hn1       az1_bar   hn1       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xfb_n1_p_dummy_a       yp1       az1_true  yp1       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xfb_n1_p_dummy_b       hn1       az1_true  hn1       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42

* S_fb1, yn1 to hp1, identical
xfb_p1_n               yn1       az1_true  hp1       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xfb_p1_p               yn1       az1_bar   hp1       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xfb_p1_n_dummy_a       yn1       az1_bar   yn1       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xfb_p1_n_dummy_b       hp1       az1_bar   hp1       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xfb_p1_p_dummy_a       yn1       az1_true  yn1       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xfb_p1_p_dummy_b       hp1       az1_true  hp1       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42


* ----------------------------------------------------------------------------
* Half 2
* ----------------------------------------------------------------------------

* The complement is taken from the true signal, one inverter later, so each
* NMOS switch opens before its dummies turn on and they take their charge
* from the isolated node.
* on2 driver, effort 4 into both S_in2 and both S_out2
xdrive_on2_a_n         on2_mid   on2       vss       vss  sky130_fd_pr__nfet_01v8 w=1.19  l=0.15  as=0.3451  ad=0.3451  ps=2.96    pd=2.96
xdrive_on2_a_p         on2_mid   on2       vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.38  l=0.15  as=0.6902  ad=0.6902  ps=5.34    pd=5.34
xdrive_on2_b_n         on2_true  on2_mid   vss       vss  sky130_fd_pr__nfet_01v8 w=4.74  l=0.15  as=1.3746  ad=1.3746  ps=10.06   pd=10.06
xdrive_on2_b_p         on2_true  on2_mid   vdd       vdd  sky130_fd_pr__pfet_01v8 w=9.48  l=0.15  as=2.7492  ad=2.7492  ps=19.54   pd=19.54
xdrive_on2_c_n         on2_bar   on2_true  vss       vss  sky130_fd_pr__nfet_01v8 w=3.79  l=0.15  as=1.0991  ad=1.0991  ps=8.16    pd=8.16
xdrive_on2_c_p         on2_bar   on2_true  vdd       vdd  sky130_fd_pr__pfet_01v8 w=7.58  l=0.15  as=2.1982  ad=2.1982  ps=15.74   pd=15.74

* sh2 driver, effort 4 into both S_sh2
xdrive_sh2_a_n         sh2_mid   sh2       vss       vss  sky130_fd_pr__nfet_01v8 w=0.55  l=0.15  as=0.1595  ad=0.1595  ps=1.68    pd=1.68
xdrive_sh2_a_p         sh2_mid   sh2       vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.1   l=0.15  as=0.319   ad=0.319   ps=2.78    pd=2.78
xdrive_sh2_b_n         sh2_true  sh2_mid   vss       vss  sky130_fd_pr__nfet_01v8 w=2.2   l=0.15  as=0.638   ad=0.638   ps=4.98    pd=4.98
xdrive_sh2_b_p         sh2_true  sh2_mid   vdd       vdd  sky130_fd_pr__pfet_01v8 w=4.4   l=0.15  as=1.276   ad=1.276   ps=9.38    pd=9.38
xdrive_sh2_c_n         sh2_bar   sh2_true  vss       vss  sky130_fd_pr__nfet_01v8 w=1.76  l=0.15  as=0.5104  ad=0.5104  ps=4.1     pd=4.1
xdrive_sh2_c_p         sh2_bar   sh2_true  vdd       vdd  sky130_fd_pr__pfet_01v8 w=3.52  l=0.15  as=1.0208  ad=1.0208  ps=7.62    pd=7.62

* az2 driver, effort 4 into both S_fb2
xdrive_az2_a_n         az2_mid   az2       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xdrive_az2_a_p         az2_mid   az2       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xdrive_az2_b_n         az2_true  az2_mid   vss       vss  sky130_fd_pr__nfet_01v8 w=0.66  l=0.15  as=0.1914  ad=0.1914  ps=1.9     pd=1.9
xdrive_az2_b_p         az2_true  az2_mid   vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.32  l=0.15  as=0.3828  ad=0.3828  ps=3.22    pd=3.22
xdrive_az2_c_n         az2_bar   az2_true  vss       vss  sky130_fd_pr__nfet_01v8 w=0.53  l=0.15  as=0.1537  ad=0.1537  ps=1.64    pd=1.64
xdrive_az2_c_p         az2_bar   az2_true  vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.06  l=0.15  as=0.3074  ad=0.3074  ps=2.7     pd=2.7

* S_in2, gp2 to sum_p, under 1 kohm up to 0.7 V
xin_p2_n               gp2       on2_true  sum_p     vss  sky130_fd_pr__nfet_01v8 w=9.04  l=0.15  as=2.6216  ad=2.6216  ps=18.66   pd=18.66
xin_p2_p               gp2       on2_bar   sum_p     vdd  sky130_fd_pr__pfet_01v8 w=9.04  l=0.15  as=2.6216  ad=2.6216  ps=18.66   pd=18.66
xin_p2_n_dummy_a       gp2       on2_bar   gp2       vss  sky130_fd_pr__nfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xin_p2_n_dummy_b       sum_p     on2_bar   sum_p     vss  sky130_fd_pr__nfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xin_p2_p_dummy_a       gp2       on2_true  gp2       vdd  sky130_fd_pr__pfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xin_p2_p_dummy_b       sum_p     on2_true  sum_p     vdd  sky130_fd_pr__pfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62

* S_in2, gn2 to sum_n, identical
xin_n2_n               gn2       on2_true  sum_n     vss  sky130_fd_pr__nfet_01v8 w=9.04  l=0.15  as=2.6216  ad=2.6216  ps=18.66   pd=18.66
xin_n2_p               gn2       on2_bar   sum_n     vdd  sky130_fd_pr__pfet_01v8 w=9.04  l=0.15  as=2.6216  ad=2.6216  ps=18.66   pd=18.66
xin_n2_n_dummy_a       gn2       on2_bar   gn2       vss  sky130_fd_pr__nfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xin_n2_n_dummy_b       sum_n     on2_bar   sum_n     vss  sky130_fd_pr__nfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xin_n2_p_dummy_a       gn2       on2_true  gn2       vdd  sky130_fd_pr__pfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xin_n2_p_dummy_b       sum_n     on2_true  sum_n     vdd  sky130_fd_pr__pfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62

* S_sh2, gp2 to sum_cm, under 2 kohm up to 0.7 V
xsh_p2_n               gp2       sh2_true  sum_cm    vss  sky130_fd_pr__nfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xsh_p2_p               gp2       sh2_bar   sum_cm    vdd  sky130_fd_pr__pfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xsh_p2_n_dummy_a       gp2       sh2_bar   gp2       vss  sky130_fd_pr__nfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1
xsh_p2_n_dummy_b       sum_cm    sh2_bar   sum_cm    vss  sky130_fd_pr__nfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1
xsh_p2_p_dummy_a       gp2       sh2_true  gp2       vdd  sky130_fd_pr__pfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1
xsh_p2_p_dummy_b       sum_cm    sh2_true  sum_cm    vdd  sky130_fd_pr__pfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1

* S_sh2, gn2 to sum_cm, identical
xsh_n2_n               gn2       sh2_true  sum_cm    vss  sky130_fd_pr__nfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xsh_n2_p               gn2       sh2_bar   sum_cm    vdd  sky130_fd_pr__pfet_01v8 w=4.52  l=0.15  as=1.3108  ad=1.3108  ps=9.62    pd=9.62
xsh_n2_n_dummy_a       gn2       sh2_bar   gn2       vss  sky130_fd_pr__nfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1
xsh_n2_n_dummy_b       sum_cm    sh2_bar   sum_cm    vss  sky130_fd_pr__nfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1
xsh_n2_p_dummy_a       gn2       sh2_true  gn2       vdd  sky130_fd_pr__pfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1
xsh_n2_p_dummy_b       sum_cm    sh2_true  sum_cm    vdd  sky130_fd_pr__pfet_01v8 w=2.26  l=0.15  as=0.6554  ad=0.6554  ps=5.1     pd=5.1

* S_out2, yp2 to cp, under 5 kohm, smallest with half-size dummies
xout_p2_n              yp2       on2_true  cp        vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xout_p2_p              yp2       on2_bar   cp        vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xout_p2_n_dummy_a      yp2       on2_bar   yp2       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xout_p2_n_dummy_b      cp        on2_bar   cp        vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xout_p2_p_dummy_a      yp2       on2_true  yp2       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xout_p2_p_dummy_b      cp        on2_true  cp        vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42

* S_out2, yn2 to cn
xout_n2_n              yn2       on2_true  cn        vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xout_n2_p              yn2       on2_bar   cn        vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xout_n2_n_dummy_a      yn2       on2_bar   yn2       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xout_n2_n_dummy_b      cn        on2_bar   cn        vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xout_n2_p_dummy_a      yn2       on2_true  yn2       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xout_n2_p_dummy_b      cn        on2_true  cn        vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42

* S_fb2, yp2 to hn2, smallest with half-size dummies
xfb_n2_n               yp2       az2_true  hn2       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xfb_n2_p               yp2       az2_bar   hn2       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xfb_n2_n_dummy_a       yp2       az2_bar   yp2       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xfb_n2_n_dummy_b       hn2       az2_bar   hn2       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xfb_n2_p_dummy_a       yp2       az2_true  yp2       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xfb_n2_p_dummy_b       hn2       az2_true  hn2       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42

* S_fb2, yn2 to hp2, identical
xfb_p2_n               yn2       az2_true  hp2       vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xfb_p2_p               yn2       az2_bar   hp2       vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  as=0.2436  ad=0.2436  ps=2.26    pd=2.26
xfb_p2_n_dummy_a       yn2       az2_bar   yn2       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xfb_p2_n_dummy_b       hp2       az2_bar   hp2       vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xfb_p2_p_dummy_a       yn2       az2_true  yn2       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42
xfb_p2_p_dummy_b       hp2       az2_true  hp2       vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  as=0.1218  ad=0.1218  ps=1.42    pd=1.42


.ends switches
