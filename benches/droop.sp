moipong hold droop of A1 held online for 1 ms

* ============================================================================
* droop.sp  offset movement of a held half over 1 ms
* ============================================================================
* Mode 01 is set from reset. A1 is first auto-zeroed for a whole clock
* period, then held online with A2 auto-zeroing statically, so nothing
* switches for the millisecond and the time step can grow. As in the offset
* bench, four clock edges 0.25 us apart take the sequencer out of reset, and
* the clock then runs at 30 kHz.

.include ip/moipong.spice
.include benches/sequencer_cosim.spice

.param vdd    = 1.8
.param vcm    = 0.5
.param thalf  = {0.5 / 30k}
.param tfast  = 0.25u
.param tedge  = {0.5u + 3 * tfast}
.param thold  = 1m
.param window = 6u
.param noise_gain = 21.42    $ 1 + Rf / (Rin + 1 kohm) + Rf / 1 Mohm
.param tstop  = {tedge + 2 * thalf + thold + 20u}

* control-language copies
.csparam thalf      = {thalf}
.csparam tedge      = {tedge}
.csparam tstop      = {tstop}
.csparam window     = {window}
.csparam noise_gain = {noise_gain}
.csparam thold      = {thold}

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
* clock, reset and mode 01 (A1 held online)
* ----------------------------------------------------------------------------
* fast edges up to the first boundary at tedge, then 30 kHz in series
vfast  clks  clkm   pwl(0 0
+                       {0.5u} 0  {0.5u + 5n} {vdd}
+                       {0.5u + tfast} {vdd}  {0.5u + tfast + 5n} 0
+                       {0.5u + 2 * tfast} 0  {0.5u + 2 * tfast + 5n} {vdd}
+                       {tedge} {vdd}  {tedge + 5n} 0)
vclk   clkm  vss    pulse(0 {vdd} {tedge + thalf} 5n 5n {thalf - 5n} {2 * thalf})
rclk   clks  clk    50
vrst   rsts  vss    pwl(0 0 0.2u 0 0.205u {vdd})
rrst   rsts  rst_n  50
vmode0 mode0 vss    {vdd}
vmode1 mode1 vss    0

xseq   vdd vss clk rst_n mode0 mode1 on1 sh1 az1 on2 sh2 az2 online  sequencer_cosim

* ----------------------------------------------------------------------------
* amplifier and loads
* ----------------------------------------------------------------------------
xdut   vdd vss inp inn outp outn iref on1 sh1 az1 on2 sh2 az2  moipong
clp    outp  vss    5p
cln    outn  vss    5p

.control
set num_threads=1
save v(outp) v(outn) v(online) v(on1) v(az1)
tran 20n $&tstop

meas tran hold_start when v(az1)=0.9 fall=1
let end_from = tstop - 1u
meas tran online_end avg v(on1) from=$&end_from to=$&tstop
let vod = v(outp) - v(outn)
let first_from = hold_start + 10u
let first_to = first_from + window
let last_to = first_from + thold
let last_from = last_to - window
meas tran out_first avg vod from=$&first_from to=$&first_to
meas tran out_last  avg vod from=$&last_from to=$&last_to
let droop_signed_uv = (out_last - out_first) / noise_gain * 1e6
let droop_uv = abs(droop_signed_uv)
print droop_uv droop_signed_uv hold_start online_end
.endc
.end
