* ============================================================================
* core.spice  ping-pong transconductor pair with switches and hold
* ============================================================================

.include transconductor.spice
.include switches.spice

.subckt core vdd vss sum_p sum_n sum_cm cp cn vcmc ibias1 ibias2 on1 sh1 az1 on2 sh2 az2

* ----------------------------------------------------------------------------
* transconductors
* ----------------------------------------------------------------------------
* Both main gates of each half are switched, gpK to sum_p and gnK to sum_n.
xa1  vdd vss gp1 gn1 hp1 hn1 yp1 yn1 vcmc ibias1  transconductor
xa2  vdd vss gp2 gn2 hp2 hn2 yp2 yn2 vcmc ibias2  transconductor

* ----------------------------------------------------------------------------
* switch network
* ----------------------------------------------------------------------------
xsw  vdd vss sum_p sum_n sum_cm cp cn gp1 gn1 yp1 yn1 hp1 hn1
+    gp2 gn2 yp2 yn2 hp2 hn2 on1 sh1 az1 on2 sh2 az2  switches

* ----------------------------------------------------------------------------
* hold capacitors, 6 x 1.67 pF and 6 x 1.56 pF per node
* ----------------------------------------------------------------------------
* Each site stacks a cap_mim_m3_2 (met4 bottom, met5 top) over a
* cap_mim_m3_1 (met3 bottom, met4 top), so a node holds 19.4 pF in the
* footprint of six units. Both MIMs of a site share the hold node's met4:
* the lower one's top plate and the upper one's bottom plate. The other
* plates are on vss, so the node sees no substrate capacitance of its own
* and both nodes of a half stay alike. The upper MIM is 25.65 um wide
* because its cap2m keeps 1.34 um from the lower MIM's vss strips. Units
* stay under the generator's 30 um limit. Top plate first.
* half 1
xchp1_1   hp1  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchp1_2   hp1  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchp1_3   hp1  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchp1_4   hp1  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchp1_5   hp1  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchp1_6   hp1  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchp1_7   vss   hp1  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchp1_8   vss   hp1  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchp1_9   vss   hp1  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchp1_10  vss   hp1  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchp1_11  vss   hp1  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchp1_12  vss   hp1  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchn1_1   hn1  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchn1_2   hn1  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchn1_3   hn1  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchn1_4   hn1  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchn1_5   hn1  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchn1_6   hn1  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchn1_7   vss   hn1  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchn1_8   vss   hn1  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchn1_9   vss   hn1  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchn1_10  vss   hn1  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchn1_11  vss   hn1  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchn1_12  vss   hn1  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30

* half 2
xchp2_1   hp2  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchp2_2   hp2  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchp2_3   hp2  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchp2_4   hp2  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchp2_5   hp2  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchp2_6   hp2  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchp2_7   vss   hp2  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchp2_8   vss   hp2  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchp2_9   vss   hp2  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchp2_10  vss   hp2  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchp2_11  vss   hp2  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchp2_12  vss   hp2  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchn2_1   hn2  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchn2_2   hn2  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchn2_3   hn2  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchn2_4   hn2  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchn2_5   hn2  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchn2_6   hn2  vss   sky130_fd_pr__cap_mim_m3_1  w=28.7   l=28.7
xchn2_7   vss   hn2  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchn2_8   vss   hn2  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchn2_9   vss   hn2  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchn2_10  vss   hn2  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchn2_11  vss   hn2  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30
xchn2_12  vss   hn2  sky130_fd_pr__cap_mim_m3_2  w=25.65  l=30

.ends core
