moipong core hold step of each half at its first hold

* ============================================================================
* core_hold.sp  hold-pair step when each half's S_fb opens
* ============================================================================
* The whole amplifier runs with the sequencer, from the operating point with
* A1 online and A2 auto-zeroing, through one hold of each half (A2 at the
* first boundary, A1 at the second, after its first auto-zero of a whole
* period). Each hold pair's differential level is written out, and
* core_hold_post.py takes its step across the hold.

.include ip/moipong.spice
.include ip/output_stage.spice
.include ip/cm_output.spice
.include ip/bias.spice
.include ip/feedback.spice
.include benches/sequencer_cosim.spice

.param vdd    = 1.8
.param vcm    = 0.5
.param thalf  = {0.5 / 30k}
.param tfast  = 0.25u
.param tsync  = {0.5u + 4 * tfast}
.param tstop  = {tsync + 2 * thalf + 3u}

* control-language copies
.csparam tstop  = {tstop}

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
* Fast edges from 0.5 us clock the sequencer out of reset. Its whole-period
* record is unknown in simulation until the fourth, so the first boundary
* falls at the fifth, tsync. A1's first auto-zero then lets the edge at
* tsync + thalf pass.
vclk   clks  vss    pwl(0 0
+                       {0.5u} 0  {0.5u + 5n} {vdd}
+                       {0.5u + tfast} {vdd}  {0.5u + tfast + 5n} 0
+                       {0.5u + 2 * tfast} 0  {0.5u + 2 * tfast + 5n} {vdd}
+                       {0.5u + 3 * tfast} {vdd}  {0.5u + 3 * tfast + 5n} 0
+                       {tsync} 0  {tsync + 5n} {vdd}
+                       {tsync + thalf} {vdd}  {tsync + thalf + 5n} 0
+                       {tsync + 2 * thalf} 0  {tsync + 2 * thalf + 5n} {vdd})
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
set wr_singlescale
set wr_vecnames
save v(az1) v(az2) v(xdut.xcore.hp1) v(xdut.xcore.hn1) v(xdut.xcore.hp2) v(xdut.xcore.hn2)
* at most 100 ns between points, as in the offset bench; at tt without
* mismatch the steps moved by 0.0001 uV against a 10 ns ceiling
tran 10n $&tstop 0 100n
let hold_a1 = v(xdut.xcore.hp1) - v(xdut.xcore.hn1)
let hold_a2 = v(xdut.xcore.hp2) - v(xdut.xcore.hn2)
wrdata core_hold.txt v(az1) v(az2) hold_a1 hold_a2
.endc
.end
