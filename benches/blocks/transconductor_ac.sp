transconductor gain, noise, auto-zero loop and common-mode loop

* ============================================================================
* transconductor_ac.sp  small-signal figures of one transconductor half
* ============================================================================
* Two copies of the half run side by side. The online copy drives 1 pF of
* output-stage gate and 5 pF of Miller capacitance to a low-impedance output
* on each side. The auto-zeroing copy has its main inputs shorted and each
* output fed back to the opposite auxiliary input through 20 kohm onto a
* 10 pF hold capacitor. Ideal sources stand in for the bias block, the
* summing nodes and the held levels, resistors for the switches. Run from the
* repository root. Other corners change the four lines below.

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.80
.param reference=0.50

.include ip/cm_folded.spice
.include ip/transconductor.spice

* ----------------------------------------------------------------------------
* Supplies and bias stand-ins
* ----------------------------------------------------------------------------

vss        vss        0      0
vdd        vdd        vss    {supply}
vcmc       vcmc       vss    dc {reference} ac 0
iref_on    ibias_on   vss    10u
iref_az    ibias_az   vss    10u

* ----------------------------------------------------------------------------
* Online half
* ----------------------------------------------------------------------------

vgp_on     gp_on      vss    dc 0.50 ac 0
vgn_on     gn_on      vss    0.50
vhp_on     hp_on      vss    {reference}
vhn_on     hn_on      vss    {reference}

xonline    vdd vss gp_on gn_on hp_on hn_on yp_on yn_on vcmc ibias_on transconductor

* output-stage gate and Miller capacitor per side
cgate_p    yp_on      vss    1p
cgate_n    yn_on      vss    1p
cmiller_p  yp_on      vss    5p
cmiller_n  yn_on      vss    5p

* ----------------------------------------------------------------------------
* Auto-zeroing half
* ----------------------------------------------------------------------------
* The probes sit between each hold capacitor and its auxiliary gate, where the
* source impedance (10 pF) is far below the load (one gate).

vgp_az     gp_az      vss    0.50

xautozero  vdd vss gp_az gp_az hp_az hn_az yp_az yn_az vcmc ibias_az transconductor

rswitch_p  yp_az      hold_n 20k
rswitch_n  yn_az      hold_p 20k
chold_p    hold_p     vss    10p
chold_n    hold_n     vss    10p
vprobe_p   hp_az      hold_p dc 0 ac 0
vprobe_n   hn_az      hold_n dc 0 ac 0

.control
set num_threads=1

* ----------------------------------------------------------------------------
* First-stage gain, online
* ----------------------------------------------------------------------------

alter vgp_on acmag = 1
ac dec 20 0.1 1e9
let av1 = v(yp_on) - v(yn_on)
let av1_db_vector = db(av1)
let av1_db = av1_db_vector[0]
meas ac unity_hz when av1_db_vector = 0
let gbw_mhz = unity_hz / 1e6
echo "av1_db = $&av1_db"
echo "gbw_online_mhz = $&gbw_mhz"
alter vgp_on acmag = 0

* ----------------------------------------------------------------------------
* Common-mode loops, from the response to vcmc
* ----------------------------------------------------------------------------
* vcmc enters the same sensing pairs as the output level with opposite sign,
* so the closed-loop response is H = T/(1+T) and T = H/(1-H).

alter vcmc acmag = 1
ac dec 40 1e3 1e9
let h_on = (v(yp_on) + v(yn_on)) / 2 / v(vcmc)
let t_on = h_on / (1 - h_on)
let t_on_db = db(t_on)
let t_on_phase = 180 / pi * cph(t_on)
meas ac cm_online_hz when t_on_db = 0
meas ac cm_online_phase find t_on_phase when t_on_db = 0
let h_az = (v(yp_az) + v(yn_az)) / 2 / v(vcmc)
let t_az = h_az / (1 - h_az)
let t_az_db = db(t_az)
let t_az_phase = 180 / pi * cph(t_az)
meas ac cm_autozero_hz when t_az_db = 0
meas ac cm_autozero_phase find t_az_phase when t_az_db = 0
let cm_online_mhz = cm_online_hz / 1e6
let pm_cm_online_deg = 180 + cm_online_phase
let cm_autozero_mhz = cm_autozero_hz / 1e6
let pm_cm_autozero_deg = 180 + cm_autozero_phase
let cm_dc_gain_db = t_on_db[0]
echo "cm_dc_loop_gain_db = $&cm_dc_gain_db"
echo "cm_online_crossover_mhz = $&cm_online_mhz"
echo "pm_cm_online_deg = $&pm_cm_online_deg"
echo "cm_autozero_crossover_mhz = $&cm_autozero_mhz"
echo "pm_cm_autozero_deg = $&pm_cm_autozero_deg"
alter vcmc acmag = 0

* ----------------------------------------------------------------------------
* Auto-zero loop
* ----------------------------------------------------------------------------

alter vprobe_p acmag = 0.5
alter vprobe_p acphase = 180
alter vprobe_n acmag = 0.5
ac dec 40 1e2 1e9
let driven = v(hn_az) - v(hp_az)
let returned = v(hold_n) - v(hold_p)
let t_loop = -returned / driven
let t_loop_db = db(t_loop)
let t_loop_phase = 180 / pi * cph(t_loop)
meas ac az_hz when t_loop_db = 0
meas ac az_phase find t_loop_phase when t_loop_db = 0
let az_mhz = az_hz / 1e6
let pm_az_deg = 180 + az_phase
let az_dc_gain_db = t_loop_db[0]
echo "az_loop_gain_db = $&az_dc_gain_db"
echo "az_crossover_mhz = $&az_mhz"
echo "pm_az_deg = $&pm_az_deg"
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0

* ----------------------------------------------------------------------------
* Input-referred noise at 100 kHz, online
* ----------------------------------------------------------------------------
* Only the online copy reaches its own output, so the other adds nothing.

alter vgp_on acmag = 1
noise v(yp_on, yn_on) vgp_on dec 10 10e3 1e6
setplot previous
let vn_nv = -1
if abs(frequency[10] / 100e3 - 1) < 1e-6
  let vn_nv = inoise_spectrum[10] * 1e9
end
echo "vn_100k_nv = $&vn_nv"
.endc
.end
