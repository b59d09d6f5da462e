* ============================================================================
* core.spice  ping-pong transconductor pair with switches and hold
* ============================================================================

.include transconductor.spice
.include switches.spice

.subckt core vdd vss sum_p sum_n cp cn vcmc ibias1 ibias2 on1 sh1 az1 on2 sh2 az2

* ----------------------------------------------------------------------------
* transconductors
* ----------------------------------------------------------------------------
* The p-side main gates of both halves sit on sum_p, so only gnK is switched.
xa1  vdd vss sum_p gn1 hp1 hn1 yp1 yn1 vcmc ibias1  transconductor
xa2  vdd vss sum_p gn2 hp2 hn2 yp2 yn2 vcmc ibias2  transconductor

* ----------------------------------------------------------------------------
* switch network
* ----------------------------------------------------------------------------
xsw  vdd vss sum_p sum_n cp cn gn1 yp1 yn1 hp1 hn1 gn2 yp2 yn2 hp2 hn2
+    on1 sh1 az1 on2 sh2 az2  switches

* ----------------------------------------------------------------------------
* hold capacitors, 12 x 1.67 pF per node
* ----------------------------------------------------------------------------
* Top plate on the hold node, bottom plate on vss, so the node sees no
* substrate capacitance of its own and both nodes of a half stay alike.
* Units of 28.7 um stay under the generator's 30 um limit.
* half 1
xchp1_1  hp1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp1_2  hp1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp1_3  hp1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp1_4  hp1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp1_5  hp1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp1_6  hp1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp1_7  hp1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp1_8  hp1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp1_9  hp1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp1_10 hp1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp1_11 hp1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp1_12 hp1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn1_1  hn1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn1_2  hn1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn1_3  hn1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn1_4  hn1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn1_5  hn1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn1_6  hn1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn1_7  hn1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn1_8  hn1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn1_9  hn1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn1_10 hn1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn1_11 hn1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn1_12 hn1  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7

* half 2
xchp2_1  hp2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp2_2  hp2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp2_3  hp2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp2_4  hp2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp2_5  hp2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp2_6  hp2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp2_7  hp2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp2_8  hp2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp2_9  hp2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp2_10 hp2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp2_11 hp2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchp2_12 hp2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn2_1  hn2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn2_2  hn2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn2_3  hn2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn2_4  hn2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn2_5  hn2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn2_6  hn2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn2_7  hn2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn2_8  hn2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn2_9  hn2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn2_10 hn2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn2_11 hn2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7
xchn2_12 hn2  vss  sky130_fd_pr__cap_mim_m3_1  w=28.7  l=28.7

.ends core
