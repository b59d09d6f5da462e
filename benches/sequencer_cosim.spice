* ============================================================================
* sequencer_cosim.spice  sequencer in Icarus co-simulation for benches
* ============================================================================
* Built by 'make cosim'. The tap cells run at the minimum delay that timing
* guarantees at the fast corner, so benches see the shortest switch gaps.
* Only one Icarus co-simulation can run in an ngspice process, and it runs
* through one analysis only, so a deck holding it does a single tran (an op
* ahead of the tran hangs it).
* Pass vhigh = {vdd} to make the phase levels follow the supply.

.subckt sequencer_cosim vdd vss clk rst_n mode0 mode1 on1 sh1 az1 on2 sh2 az2 online
+ vhigh=1.8 rout=1k

* ----------------------------------------------------------------------------
* inputs, threshold at half the high level
* ----------------------------------------------------------------------------
ain    [%vd(clk vss) %vd(rst_n vss) %vd(mode0 vss) %vd(mode1 vss)]
+      [clk_d rst_d mode0_d mode1_d]  input_bridge
.model input_bridge adc_bridge in_low={vhigh/2} in_high={vhigh/2}
+      rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* logic
* ----------------------------------------------------------------------------
* on1, sh2 and az2 arrive inverted, so that the outputs start in the reset
* state before the first time step (see rtl/sim/sequencer_cosim.sv).
alogic [mode1_d mode0_d rst_d clk_d]
+      [~on1_d sh1_d az1_d on2_d ~sh2_d ~az2_d online_d]  null  sequencer_logic

* ----------------------------------------------------------------------------
* outputs, 2 ns edges through the driver's resistance
* ----------------------------------------------------------------------------
aout   [on1_d sh1_d az1_d on2_d sh2_d az2_d online_d]
+      [%vd(on1_s vss) %vd(sh1_s vss) %vd(az1_s vss) %vd(on2_s vss) %vd(sh2_s vss)
+       %vd(az2_s vss) %vd(online_s vss)]  output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vhigh} out_undef={vhigh/2}
+      t_rise=2n t_fall=2n

ron1    on1_s    on1     {rout}
rsh1    sh1_s    sh1     {rout}
raz1    az1_s    az1     {rout}
ron2    on2_s    on2     {rout}
rsh2    sh2_s    sh2     {rout}
raz2    az2_s    az2     {rout}
ronline online_s online  {rout}

.ends sequencer_cosim

* The sign-off command puts the project's root in place of $ROOT. A plain
* run defines its own copy of this model ahead of the include, because
* ngspice keeps the first definition of a model name. ngspice also lowers
* the case of this path, so the project's root must be in lower case.
* Every output leaves 1 ns after Icarus makes it, so the gaps between the
* phases stay exact. With a 1 ps delay d_cosim cut the analog step 0.3 ps
* past each output, ngspice rejected that step and went back past Icarus's
* time, and the shim reported a time reversal, which voids the run.
.model sequencer_logic d_cosim simulation="ivlng" delay=1n
+      sim_args=["$ROOT/build/cosim/sequencer_cosim.vvp"]
