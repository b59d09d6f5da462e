moipong power-up settling of bias and common-mode loops

* ============================================================================
* startup.sp  10 us supply ramp with the reference present
* ============================================================================
* The sequencer is released at the end of the ramp and runs normally, so
* the first hold of each half is reported beside the settling time. The
* sequencer's whole-period record is unknown in simulation until the fourth
* clock edge, so A2 first holds at the fifth, near 79 us, and A1 a whole
* period later, after its first auto-zero, near 112 us.

.include ip/moipong.spice
.include benches/sequencer_cosim.spice

.param vdd    = 1.8
.param vcm    = 0.5
.param thalf  = {0.5 / 30k}
.param tramp  = 10u
.param tedge  = 12u
.param tstop  = 120u

* control-language copies
.csparam tstop  = {tstop}
.csparam tramp  = {tramp}

* ----------------------------------------------------------------------------
* supplies, reference and input
* ----------------------------------------------------------------------------
* The input common mode comes from the electrode buffer, which is taken as
* already up. The reference has its own supply.
vss    vss   0      0
vdd    vdd   vss    pwl(0 0 {tramp} {vdd})
vrefs  refs  vss    {vdd}
iref   refs  iref   10u
vsrc   src   vss    {vcm}
rsp    src   inp    1k
rsn    src   inn    1k

* ----------------------------------------------------------------------------
* clock, reset and mode
* ----------------------------------------------------------------------------
vclk   clks  vss    pulse(0 {vdd} {tedge} 5n 5n {thalf - 5n} {2 * thalf})
rclk   clks  clk    50
vrst   rsts  vss    pwl(0 0 {tramp} 0 {tramp + 5n} {vdd})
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
save v(outp) v(outn) v(xdut.vcmc) v(xdut.cp) v(xdut.cn) v(az1) v(az2)
save v(xdut.xcore.yp1) v(xdut.xcore.yn1) v(xdut.xcore.yp2) v(xdut.xcore.yn2)
save v(vdd) v(xdut.ibias1) v(xdut.ibias2)
tran 20n $&tstop uic
* Each bias current is read as the gate drive of its diode, since a device
* probe finds no device in the extracted core.
let bias_a1 = v(vdd) - v(xdut.ibias1)
let bias_a2 = v(vdd) - v(xdut.ibias2)
let vcmc = v(xdut.vcmc)
let cm_out = (v(outp) + v(outn)) / 2
let cm_core = (v(xdut.cp) + v(xdut.cn)) / 2
let cm_a1 = (v(xdut.xcore.yp1) + v(xdut.xcore.yn1)) / 2
let cm_a2 = (v(xdut.xcore.yp2) + v(xdut.xcore.yn2)) / 2
wrdata startup.txt bias_a1 bias_a2 vcmc cm_out cm_core cm_a1 cm_a2 v(az1) v(az2)
.endc
.end
