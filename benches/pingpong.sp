moipong closed-loop gain and supply current with ping-pong running

* ============================================================================
* pingpong.sp  gain, gain error and supply current, sequencer acting
* ============================================================================

.include ip/moipong.spice
.include benches/sequencer_cosim.spice

* ----------------------------------------------------------------------------
* timing
* ----------------------------------------------------------------------------
* Five edges 0.25 us apart take the sequencer out of reset, as a tester may
* clock the part, and the 30 kHz clock then runs on from the last of them
* at tsync, so edge n falls at tsync + n * thalf. A2 goes online at tsync
* and A1 at edge 2, after its first auto-zero of a whole period. +1 mV is
* read over edges 2 to 4 and -1 mV over edges 5 to 7.
.param vdd    = 1.8
.param vcm    = 0.5
.param rsource = 1k     $ per side, part of the gain
.param thalf  = {0.5 / 30k}
.param tfast  = 0.25u
.param tsync  = {0.5u + 4 * tfast}
.param tstep  = {tsync + 4.15 * thalf}
.param tstop  = {tsync + 7 * thalf + 1u}

* control-language copies
.csparam thalf      = {thalf}
.csparam tsync      = {tsync}
.csparam tstop      = {tstop}

* ----------------------------------------------------------------------------
* supplies and reference
* ----------------------------------------------------------------------------
* The reference has a supply of its own, so vdd carries no reference current.
vss    vss   0      0
vdd    vdd   vss    {vdd}
vrefs  refs  vss    {vdd}
iref   refs  iref   10u

* ----------------------------------------------------------------------------
* input, +1 mV then -1 mV, rsource per side
* ----------------------------------------------------------------------------
vsp    srcp  vss    pwl(0 {vcm + 0.5m} {tstep} {vcm + 0.5m} {tstep + 100n} {vcm - 0.5m})
vsn    srcn  vss    pwl(0 {vcm - 0.5m} {tstep} {vcm - 0.5m} {tstep + 100n} {vcm + 0.5m})
rsp    srcp  inp    {rsource}
rsn    srcn  inn    {rsource}

* ----------------------------------------------------------------------------
* clock, reset and mode, 5 ns edges through 50 ohm
* ----------------------------------------------------------------------------
* The sequencer's whole-period record is unknown in simulation until the
* fourth edge, so the first boundary falls at the fifth.
vfast  clks  clkm   pwl(0 0
+                       {0.5u} 0  {0.5u + 5n} {vdd}
+                       {0.5u + tfast} {vdd}  {0.5u + tfast + 5n} 0
+                       {0.5u + 2 * tfast} 0  {0.5u + 2 * tfast + 5n} {vdd}
+                       {0.5u + 3 * tfast} {vdd}  {0.5u + 3 * tfast + 5n} 0
+                       {tsync} 0  {tsync + 5n} {vdd})
vclk   clkm  vss    pulse(0 {-vdd} {tsync + thalf} 5n 5n {thalf - 5n} {2 * thalf})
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
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n) v(online) i(vdd)
tran 20n $&tstop

* whole periods and the settled end of each half's window
let e3 = tsync + 2 * thalf
let e4 = tsync + 3 * thalf
let e5 = tsync + 4 * thalf
let e6 = tsync + 5 * thalf
let e7 = tsync + 6 * thalf
let e8 = tsync + 7 * thalf
let settle = 6u
let vod = v(outp) - v(outn)
let vid = v(srcp) - v(srcn)
let fbp = v(outn) - v(xdut.sum_p)
let inp_arm = v(xdut.sum_p) - v(srcp)
let fbn = v(outp) - v(xdut.sum_n)
let inn_arm = v(xdut.sum_n) - v(srcn)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata pingpong_wave.txt vod vid v(online)

meas tran od_plus   avg vod     from=$&e3 to=$&e5
meas tran od_minus  avg vod     from=$&e6 to=$&e8
meas tran id_plus   avg vid     from=$&e3 to=$&e5
meas tran id_minus  avg vid     from=$&e6 to=$&e8
meas tran fp_plus   avg fbp     from=$&e3 to=$&e5
meas tran fp_minus  avg fbp     from=$&e6 to=$&e8
meas tran ap_plus   avg inp_arm from=$&e3 to=$&e5
meas tran ap_minus  avg inp_arm from=$&e6 to=$&e8
meas tran fn_plus   avg fbn     from=$&e3 to=$&e5
meas tran fn_minus  avg fbn     from=$&e6 to=$&e8
meas tran an_plus   avg inn_arm from=$&e3 to=$&e5
meas tran an_minus  avg inn_arm from=$&e6 to=$&e8
meas tran idd_avg   avg idd     from=$&e3 to=$&e5

* each half alone, settled end of its windows
let x1 = e3 + settle
let y1 = e4 + settle
let x2 = e6 + settle
let y2 = e7 + settle
meas tran hx_plus   avg vod     from=$&x1 to=$&e4
meas tran hy_plus   avg vod     from=$&y1 to=$&e5
meas tran hy_minus  avg vod     from=$&x2 to=$&e7
meas tran hx_minus  avg vod     from=$&y2 to=$&e8
meas tran hx_online avg v(online) from=$&x1 to=$&e4
meas tran hy_online avg v(online) from=$&y1 to=$&e5

let idd_ua = idd_avg * 1e6
print od_plus od_minus id_plus id_minus fp_plus fp_minus ap_plus ap_minus
print fn_plus fn_minus an_plus an_minus hx_plus hx_minus hy_plus hy_minus
print hx_online hy_online idd_ua
.endc
.end
