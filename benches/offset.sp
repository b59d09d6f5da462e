moipong input offset of each half after one auto-zero and hold

* ============================================================================
* offset.sp  residual offset per half, zero input, one cycle each
* ============================================================================
* The run starts from the operating point with A1 online and A2 auto-zeroing.
* A2 goes online at the first boundary and A1 at the second, each after one
* full auto-zero. Offsets are read over the settled end of each window and
* referred to the input by the noise gain, 1 + Rf / (Rin + 1 kohm) = 21.
*
* The reset synchroniser needs two rising clock edges after release, and the
* first boundary comes one edge later. Those four edges run 0.25 us apart,
* as a tester may clock the part out of reset, so the run lasts about 36 us
* instead of three half-periods more.

.include ip/moipong.spice
.include benches/sequencer_cosim.spice

.param vdd    = 1.8
.param vcm    = 0.5
.param thalf  = {0.5 / 30k}
.param tfast  = 0.25u
.param tedge  = {0.5u + 3 * tfast}
.param tstop  = {tedge + 2 * thalf - 0.2u}
.param window = 6u
.param noise_gain = 21

* control-language copies
.csparam thalf      = {thalf}
.csparam tedge      = {tedge}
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
* fast edges at 0.5, 0.75 and 1.0 us, first boundary at tedge, then 30 kHz
vclk   clks  vss    pwl(0 0
+                       {0.5u} 0  {0.5u + 5n} {vdd}
+                       {0.5u + tfast} {vdd}  {0.5u + tfast + 5n} 0
+                       {0.5u + 2 * tfast} 0  {0.5u + 2 * tfast + 5n} {vdd}
+                       {tedge} {vdd}  {tedge + 5n} 0
+                       {tedge + thalf} 0  {tedge + thalf + 5n} {vdd}
+                       {tedge + 2 * thalf} {vdd}  {tedge + 2 * thalf + 5n} 0)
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

.control
set num_threads=1
save v(outp) v(outn) v(online)
tran 10n $&tstop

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
