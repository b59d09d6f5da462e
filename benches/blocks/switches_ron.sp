switch network on-resistance and S_fb charge injection at ss_cold

* ============================================================================
* switches_ron.sp  on-resistance of each switch kind, S_fb injection
* ============================================================================
* Ideal sources stand in for the transconductors and the summing nodes, and
* ideal 10 pF capacitors for the core's hold capacitors.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -20
.include ip/switches.spice

.option reltol=1e-5 vntol=1e-10 abstol=1e-15

.param vdd   = 1.71
.param vnode = 0.6
.param dv    = 1m
.param on1   = 1
.param sh1   = 0
.param az1   = 1
.param on2   = 0
.param sh2   = 1
.param az2   = 1

vss    vss   0      0
vdd    vdd   vss    {vdd}

* ----------------------------------------------------------------------------
* on-resistance, every terminal forced
* ----------------------------------------------------------------------------
* State 1 closes S_in1, S_out1, S_fb1, S_sh2 and S_fb2, state 2 closes S_in2,
* S_out2 and S_sh1. Each measured terminal reaches one closed switch only,
* and is raised by dv over the far end.
vsum_p rsum_p vss  {vnode}
vsum_n rsum_n vss  {vnode}
vsum_cm rsum_cm vss {vnode}
vcp    rcp    vss  {vnode + dv}
vcn    rcn    vss  {vnode + dv}
vgp1   rgp1   vss  {vnode + dv}
vgn1   rgn1   vss  {vnode + dv}
vyp1   ryp1   vss  {vnode}
vyn1   ryn1   vss  {vnode}
vhp1   rhp1   vss  {vnode + dv}
vhn1   rhn1   vss  {vnode + dv}
vgp2   rgp2   vss  {vnode + dv}
vgn2   rgn2   vss  {vnode + dv}
vyp2   ryp2   vss  {vnode}
vyn2   ryn2   vss  {vnode}
vhp2   rhp2   vss  {vnode + dv}
vhn2   rhn2   vss  {vnode + dv}
von1   ron1   vss  {on1 * vdd}
vsh1   rsh1   vss  {sh1 * vdd}
vaz1   raz1   vss  {az1 * vdd}
von2   ron2   vss  {on2 * vdd}
vsh2   rsh2   vss  {sh2 * vdd}
vaz2   raz2   vss  {az2 * vdd}

xron   vdd vss rsum_p rsum_n rsum_cm rcp rcn rgp1 rgn1 ryp1 ryn1 rhp1 rhn1 rgp2 rgn2 ryp2 ryn2 rhp2 rhn2
+      ron1 rsh1 raz1 ron2 rsh2 raz2  switches

* ----------------------------------------------------------------------------
* S_fb charge injection, A1 leaving auto-zero
* ----------------------------------------------------------------------------
* az1 falls with a 3 ns edge while sh1 is still closed and A2 is online.
vip    isum_p vss  0.5
vin    isum_n vss  0.5
vicm   isum_cm vss 0.5
vicp   icp    vss  0.6
vicn   icn    vss  0.6
vigp2  igp2   vss  0.5
vign2  ign2   vss  0.5
viyp1  iyp1   vss  0.6
viyn1  iyn1   vss  0.6
viyp2  iyp2   vss  0.6
viyn2  iyn2   vss  0.6
vihp2  ihp2   vss  0.6
vihn2  ihn2   vss  0.6
chp1   ihp1   vss  10p
chn1   ihn1   vss  10p
vion1  ion1   vss  0
visw1  ish1   vss  {vdd}
viaz1  iaz1   vss  pwl(0 {vdd} 20n {vdd} 23n 0)
vion2  ion2   vss  {vdd}
vish2  ish2   vss  0
viaz2  iaz2   vss  0

* gp1 and gn1 reach isum_cm through the closed S_sh1
xinj   vdd vss isum_p isum_n isum_cm icp icn igp1 ign1 iyp1 iyn1 ihp1 ihn1 igp2 ign2 iyp2 iyn2 ihp2 ihn2
+      ion1 ish1 iaz1 ion2 ish2 iaz2  switches

.control
set num_threads=1

* on-resistance at both levels, worst of the two halves and both sides
* Each op makes a new plot, so results are kept as variables.
define larger(a, b) (a >= b) * a + (a < b) * b
foreach tag 060 070
  if $tag = 060
    alterparam vnode = 0.6
  else
    alterparam vnode = 0.7
  end
  alterparam on1 = 1
  alterparam sh1 = 0
  alterparam on2 = 0
  alterparam sh2 = 1
  reset
  op
  let r_in   = 1m / larger(abs(i(vgp1)), abs(i(vgn1)))
  let r_sh   = 1m / larger(abs(i(vgp2)), abs(i(vgn2)))
  let r_out  = 1m / larger(abs(i(vcp)), abs(i(vcn)))
  let r_fb   = 1m / larger(larger(abs(i(vhp1)), abs(i(vhn1))), larger(abs(i(vhp2)), abs(i(vhn2))))
  set in_a_$tag  = $&r_in
  set sh_a_$tag  = $&r_sh
  set out_a_$tag = $&r_out
  set fb_a_$tag  = $&r_fb
  alterparam on1 = 0
  alterparam sh1 = 1
  alterparam on2 = 1
  alterparam sh2 = 0
  reset
  op
  let r_in   = 1m / larger(abs(i(vgp2)), abs(i(vgn2)))
  let r_sh   = 1m / larger(abs(i(vgp1)), abs(i(vgn1)))
  let r_out  = 1m / larger(abs(i(vcp)), abs(i(vcn)))
  set in_b_$tag  = $&r_in
  set sh_b_$tag  = $&r_sh
  set out_b_$tag = $&r_out
end

* The smallest current of a kind gives its worst resistance. Limits hold at
* the highest level each node reaches.
define worse(a, b) (a >= b) * a + (a < b) * b
let ron_in_ohm      = worse($in_a_070, $in_b_070)
let ron_sh_ohm      = worse($sh_a_070, $sh_b_070)
let ron_out_ohm     = worse($out_a_060, $out_b_060)
let ron_fb_ohm      = $fb_a_060
let ron_in_060_ohm  = worse($in_a_060, $in_b_060)
let ron_sh_060_ohm  = worse($sh_a_060, $sh_b_060)
let ron_out_070_ohm = worse($out_a_070, $out_b_070)
let ron_fb_070_ohm  = $fb_a_070
echo "ron_in_ohm = $&ron_in_ohm"
echo "ron_sh_ohm = $&ron_sh_ohm"
echo "ron_out_ohm = $&ron_out_ohm"
echo "ron_fb_ohm = $&ron_fb_ohm"
echo "ron_in_060_ohm = $&ron_in_060_ohm"
echo "ron_sh_060_ohm = $&ron_sh_060_ohm"
echo "ron_out_070_ohm = $&ron_out_070_ohm"
echo "ron_fb_070_ohm = $&ron_fb_070_ohm"

* injection onto each hold node of half 1
alterparam vnode = 0.6
reset
save v(ihp1) v(ihn1) v(xinj.az1_true) v(xinj.az1_bar)
tran 0.01n 80n 0 0.02n
meas tran vhp_before find v(ihp1) at=15n
meas tran vhn_before find v(ihn1) at=15n
meas tran vhp_after  find v(ihp1) at=75n
meas tran vhn_after  find v(ihn1) at=75n
meas tran gate_fall  trig v(xinj.az1_true) val=1.539 fall=1 targ v(xinj.az1_true) val=0.171 fall=1
let q_fb_hp_fc    = 1e15 * 10p * (vhp_after - vhp_before)
let q_fb_hn_fc    = 1e15 * 10p * (vhn_after - vhn_before)
let q_fb_diff_fc  = q_fb_hn_fc - q_fb_hp_fc
let dv_hold_uv    = 1e6 * (vhn_after - vhn_before)
let gate_fall_ns  = 1e9 * gate_fall
echo "q_fb_hp_fc = $&q_fb_hp_fc"
echo "q_fb_hn_fc = $&q_fb_hn_fc"
echo "q_fb_diff_fc = $&q_fb_diff_fc"
echo "dv_hold_uv = $&dv_hold_uv"
echo "gate_fall_ns = $&gate_fall_ns"
.endc
.end
