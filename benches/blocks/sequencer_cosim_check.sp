sequencer co-simulation switch order around two boundaries

* ============================================================================
* sequencer_cosim_check.sp  switch edge times from the co-simulated sequencer
* ============================================================================
* Run from the project's root after 'make cosim'. Ideal sources stand in for
* the clock, reset and mode drivers.

* Plain runs name the image by a path from the root. This copy comes ahead
* of the include, and ngspice keeps the first definition of a model name.
.model sequencer_logic d_cosim simulation="ivlng" delay=1n
+      sim_args=["build/cosim/sequencer_cosim.vvp"]

.include benches/sequencer_cosim.spice

.param vdd   = 1.8
.param thalf = {0.5 / 30k}
.param tstop = 200u
.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* supplies, clock, reset and mode
* ----------------------------------------------------------------------------
vss    vss   0      0
vdd    vdd   vss    {vdd}
vclk   clks  vss    pulse(0 {vdd} 1u 5n 5n {thalf - 5n} {2 * thalf})
rclk   clks  clk    50
vrst   rsts  vss    pwl(0 0 5u 0 5.005u {vdd})
rrst   rsts  rst_n  50
vmode  mode  vss    0

xseq   vdd vss clk rst_n mode mode on1 sh1 az1 on2 sh2 az2 online  sequencer_cosim vhigh={vdd}

* gate loads of the switch drivers
con1   on1   vss    5f
csh1   sh1   vss    5f
caz1   az1   vss    5f
con2   on2   vss    5f
csh2   sh2   vss    5f
caz2   az2   vss    5f

.control
set num_threads=1
save v(clk) v(rst_n) v(on1) v(sh1) v(az1) v(on2) v(sh2) v(az2) v(online)
tran 20n $&tstop

* A failed measure keeps its old value, so each starts at -1 and a time
* left negative counts as an order error below.
foreach name t_a2 t_a1 t_clk_a2 t_clk_a1 e_az2_fall e_sh2_fall e_on2_rise e_on1_fall e_sh1_rise e_az1_rise e_az1_fall e_sh1_fall e_on1_rise e_on2_fall e_sh2_rise e_az2_rise t_last
  let $name = -1
end

* the first boundary toward A2 and the one after it
meas tran t_a2 when v(online)=0.9 rise=1
meas tran t_a1 when v(online)=0.9 fall=1
meas tran t_clk_a2 when v(clk)=0.9 cross=LAST from=0 to=t_a2
meas tran t_clk_a1 when v(clk)=0.9 cross=LAST from=t_a2 to=t_a1

meas tran e_az2_fall when v(az2)=0.9 fall=1 from=t_clk_a2
meas tran e_sh2_fall when v(sh2)=0.9 fall=1 from=t_clk_a2
meas tran e_on2_rise when v(on2)=0.9 rise=1 from=t_clk_a2
meas tran e_on1_fall when v(on1)=0.9 fall=1 from=t_clk_a2
meas tran e_sh1_rise when v(sh1)=0.9 rise=1 from=t_clk_a2
meas tran e_az1_rise when v(az1)=0.9 rise=1 from=t_clk_a2

meas tran e_az1_fall when v(az1)=0.9 fall=1 from=t_clk_a1
meas tran e_sh1_fall when v(sh1)=0.9 fall=1 from=t_clk_a1
meas tran e_on1_rise when v(on1)=0.9 rise=1 from=t_clk_a1
meas tran e_on2_fall when v(on2)=0.9 fall=1 from=t_clk_a1
meas tran e_sh2_rise when v(sh2)=0.9 rise=1 from=t_clk_a1
meas tran e_az2_rise when v(az2)=0.9 rise=1 from=t_clk_a1

* the last boundary of the run
meas tran t_last when v(online)=0.9 cross=LAST

* edge times from the clock edge that started each boundary
let toward_a2 = vector(6) * 0
let toward_a2[0] = 1e9 * (e_az2_fall - t_clk_a2)
let toward_a2[1] = 1e9 * (e_sh2_fall - t_clk_a2)
let toward_a2[2] = 1e9 * (e_on2_rise - t_clk_a2)
let toward_a2[3] = 1e9 * (e_on1_fall - t_clk_a2)
let toward_a2[4] = 1e9 * (e_sh1_rise - t_clk_a2)
let toward_a2[5] = 1e9 * (e_az1_rise - t_clk_a2)
let toward_a1 = vector(6) * 0
let toward_a1[0] = 1e9 * (e_az1_fall - t_clk_a1)
let toward_a1[1] = 1e9 * (e_sh1_fall - t_clk_a1)
let toward_a1[2] = 1e9 * (e_on1_rise - t_clk_a1)
let toward_a1[3] = 1e9 * (e_on2_fall - t_clk_a1)
let toward_a1[4] = 1e9 * (e_sh2_rise - t_clk_a1)
let toward_a1[5] = 1e9 * (e_az2_rise - t_clk_a1)

* successive edges in the listed order, no closer than one tap (1.5 ns)
let order_errors = 0
let gap_min_ns = 1e9
if t_clk_a2 < 0 | t_clk_a1 < 0 | t_last < 0
  let order_errors = order_errors + 1
end
let i = 0
while i < 6
  if toward_a2[i] < 0 | toward_a1[i] < 0
    let order_errors = order_errors + 1
  end
  let i = i + 1
end
let i = 1
while i < 6
  let gap = toward_a2[i] - toward_a2[i - 1]
  if gap < 1.5 - 0.01
    let order_errors = order_errors + 1
  end
  if gap < gap_min_ns
    let gap_min_ns = gap
  end
  let gap = toward_a1[i] - toward_a1[i - 1]
  if gap < 1.5 - 0.01
    let order_errors = order_errors + 1
  end
  if gap < gap_min_ns
    let gap_min_ns = gap
  end
  let i = i + 1
end

let t_az2_fall_ns = toward_a2[0]
let t_sh2_fall_ns = toward_a2[1]
let t_on2_rise_ns = toward_a2[2]
let t_on1_fall_ns = toward_a2[3]
let t_sh1_rise_ns = toward_a2[4]
let t_az1_rise_ns = toward_a2[5]
let t_az1_fall_ns = toward_a1[0]
let t_sh1_fall_ns = toward_a1[1]
let t_on1_rise_ns = toward_a1[2]
let t_on2_fall_ns = toward_a1[3]
let t_sh2_rise_ns = toward_a1[4]
let t_az2_rise_ns = toward_a1[5]
let first_boundary_us = 1e6 * t_clk_a2

echo "t_az2_fall_ns = $&t_az2_fall_ns"
echo "t_sh2_fall_ns = $&t_sh2_fall_ns"
echo "t_on2_rise_ns = $&t_on2_rise_ns"
echo "t_on1_fall_ns = $&t_on1_fall_ns"
echo "t_sh1_rise_ns = $&t_sh1_rise_ns"
echo "t_az1_rise_ns = $&t_az1_rise_ns"
echo "t_az1_fall_ns = $&t_az1_fall_ns"
echo "t_sh1_fall_ns = $&t_sh1_fall_ns"
echo "t_on1_rise_ns = $&t_on1_rise_ns"
echo "t_on2_fall_ns = $&t_on2_fall_ns"
echo "t_sh2_rise_ns = $&t_sh2_rise_ns"
echo "t_az2_rise_ns = $&t_az2_rise_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "order_errors = $&order_errors"
echo "first_boundary_us = $&first_boundary_us"
let last_boundary_us = 1e6 * t_last
echo "last_boundary_us = $&last_boundary_us"
.endc
.end
