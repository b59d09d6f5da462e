moipong input offset of each half after one auto-zero and hold

* ============================================================================
* offset.sp  residual offset per half, zero input, one cycle each
* ============================================================================
* Both halves start from no correction, as reset leaves them: each hold pair
* starts equal, with A1 online and A2 auto-zeroing. A2 auto-zeroes for one
* whole clock period while the sequencer is held, then five edges 0.25 us
* apart take the sequencer out of reset, as a tester may clock the part, and
* A2 goes online at the fifth, tsync. A1's first auto-zero spans the whole
* period to tsync + 2 * thalf, where A1 goes online. Offsets are read over
* the settled end of each half's window and referred to the input by the
* noise gain, 1 + Rf / (Rin + 1 kohm) + Rf / 1 Mohm = 21.42, since each
* summing node also sees 1 Mohm to sum_cm.
*
* The sequencer's whole-period record is unknown in simulation until the
* fourth fast edge, so no boundary falls before the fifth.

.include ip/moipong.spice
.include benches/sequencer_cosim.spice

.param vdd    = 1.8
.param vcm    = 0.5
.param thalf  = {0.5 / 30k}
.param tfast  = 0.25u
.param tsync  = {2 * thalf}
.param tstop  = {tsync + 3 * thalf - 0.2u}
.param window = 6u
.param vhold  = 0.5
.param noise_gain = 21.42

* control-language copies
.csparam thalf      = {thalf}
.csparam tsync      = {tsync}
.csparam tstop      = {tstop}
.csparam window     = {window}
.csparam noise_gain = {noise_gain}

* ----------------------------------------------------------------------------
* supplies, reference and input
* ----------------------------------------------------------------------------
vss    vss   0      0
vdd    vdd   vss    {vdd}
vrefs  refs  vss    {vdd}
iref   refs  iref   10u
vsrc   src   vss    {vcm}
rsp    src   inp    1k
rsn    src   inn    1k

* ----------------------------------------------------------------------------
* clock, reset and mode
* ----------------------------------------------------------------------------
* fast edges up to tsync, then 30 kHz
vclk   clks  vss    pwl(0 0
+                       {tsync - 4 * tfast} 0  {tsync - 4 * tfast + 5n} {vdd}
+                       {tsync - 3 * tfast} {vdd}  {tsync - 3 * tfast + 5n} 0
+                       {tsync - 2 * tfast} 0  {tsync - 2 * tfast + 5n} {vdd}
+                       {tsync - tfast} {vdd}  {tsync - tfast + 5n} 0
+                       {tsync} 0  {tsync + 5n} {vdd}
+                       {tsync + thalf} {vdd}  {tsync + thalf + 5n} 0
+                       {tsync + 2 * thalf} 0  {tsync + 2 * thalf + 5n} {vdd}
+                       {tsync + 3 * thalf} {vdd}  {tsync + 3 * thalf + 5n} 0)
rclk   clks  clk    50
vrst   rsts  vss    pwl(0 0 0.2u 0 0.205u {vdd})
rrst   rsts  rst_n  50
vmode  mode  vss    0

xseq   vdd vss clk rst_n mode mode on1 sh1 az1 on2 sh2 az2 online  sequencer_cosim

* ----------------------------------------------------------------------------
* amplifier and loads
* ----------------------------------------------------------------------------
xdut   vdd vss inp inn outp outn iref on1 sh1 az1 on2 sh2 az2  moipong
clp    outp  vss    5p
cln    outn  vss    5p

* no correction on either hold pair, near a transconductor's output level
.ic v(xdut.xcore.hp1)={vhold} v(xdut.xcore.hn1)={vhold}
+   v(xdut.xcore.hp2)={vhold} v(xdut.xcore.hn2)={vhold}

.control
set num_threads=1
save v(outp) v(outn) v(online)
* The step is left to the error control, with at most 100 ns between
* points; at tt with two samples the figures moved by 0.0003 uV against a
* 10 ns ceiling, for 2.6 times less CPU time.
tran 10n $&tstop 0 100n

meas tran boundary_a2 when v(online)=0.9 rise=1
meas tran boundary_a1 when v(online)=0.9 fall=1
let vod = v(outp) - v(outn)
let a2_from = boundary_a1 - window
let a2_to = boundary_a1 - 0.1u
let a1_from = tstop - window
let a1_to = tstop
meas tran out_a2 avg vod from=$&a2_from to=$&a2_to
meas tran out_a1 avg vod from=$&a1_from to=$&a1_to
meas tran online_a2 avg v(online) from=$&a2_from to=$&a2_to
meas tran online_a1 avg v(online) from=$&a1_from to=$&a1_to
let vos_a1_uv = out_a1 / noise_gain * 1e6
let vos_a2_uv = out_a2 / noise_gain * 1e6
print vos_a1_uv vos_a2_uv online_a1 online_a2 boundary_a2 boundary_a1
.endc
.end
