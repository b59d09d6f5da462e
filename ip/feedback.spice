* ============================================================================
* feedback.spice  gain-setting network, Rf = 20 (Rin + 1 kohm)
* ============================================================================
* Both arms are strings of identical 20 kohm res_high_po units, so the ratio
* tracks. Rin is one unit and Rf is 21, which gives 20 V/V from a 1 kohm
* source. Bodies go to vss.

.subckt feedback vss inp inn sum_p sum_n outp outn

* ----------------------------------------------------------------------------
* input arms
* ----------------------------------------------------------------------------
xrin_p   inp    sum_p  vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrin_n   inn    sum_n  vss  sky130_fd_pr__res_high_po  w=1  l=60.31

* ----------------------------------------------------------------------------
* feedback arm, sum_p to outn, 21 units
* ----------------------------------------------------------------------------
xrf_p1   sum_p  fp1    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p2   fp1    fp2    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p3   fp2    fp3    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p4   fp3    fp4    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p5   fp4    fp5    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p6   fp5    fp6    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p7   fp6    fp7    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p8   fp7    fp8    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p9   fp8    fp9    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p10  fp9    fp10   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p11  fp10   fp11   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p12  fp11   fp12   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p13  fp12   fp13   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p14  fp13   fp14   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p15  fp14   fp15   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p16  fp15   fp16   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p17  fp16   fp17   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p18  fp17   fp18   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p19  fp18   fp19   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p20  fp19   fp20   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_p21  fp20   outn   vss  sky130_fd_pr__res_high_po  w=1  l=60.31

* ----------------------------------------------------------------------------
* feedback arm, sum_n to outp, 21 units
* ----------------------------------------------------------------------------
xrf_n1   sum_n  fn1    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n2   fn1    fn2    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n3   fn2    fn3    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n4   fn3    fn4    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n5   fn4    fn5    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n6   fn5    fn6    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n7   fn6    fn7    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n8   fn7    fn8    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n9   fn8    fn9    vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n10  fn9    fn10   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n11  fn10   fn11   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n12  fn11   fn12   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n13  fn12   fn13   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n14  fn13   fn14   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n15  fn14   fn15   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n16  fn15   fn16   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n17  fn16   fn17   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n18  fn17   fn18   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n19  fn18   fn19   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n20  fn19   fn20   vss  sky130_fd_pr__res_high_po  w=1  l=60.31
xrf_n21  fn20   outp   vss  sky130_fd_pr__res_high_po  w=1  l=60.31

.ends feedback
