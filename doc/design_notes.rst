=======================================
moipong design notes
=======================================

1. Failures met while building
==============================

Each failure below was met in a simulation or a test of the first-cut
circuit. The cause and the fix are given with the run that showed it.
Notes 1.1 to 1.4 were met while the blocks were built on their own block
benches under benches/blocks/, whose failing runs were not kept, so their
figures are not repeated here.

1.1 Mirror ratios set by width
------------------------------

The first bias and transconductor netlists set current ratios by device
width. Kit devices of unequal width carry unequal current densities, so the
copies missed their ratios by several percent in the block operating point
benches. Every ratioed current is now a whole number of one unit device,
repeated as separate instances.

1.2 Output CM sensing pair squeezed at ff_hot
---------------------------------------------

The output CM loop's sensing pair ran out of drain headroom at ff_hot in
benches/blocks/output_stage_ac.sp, because its mirror load needed too much
gate voltage. The mirror now runs at a gm/ID of 22 with L = 1 um.

1.3 Low non-dominant pole of the output stage
---------------------------------------------

The non-dominant pole of the output stage sat too low for the differential
phase margin in the first block runs. The netlist's drive devices use
L = 0.5 um, which keeps their gate capacitance on cp and cn small, and its
load devices use L = 1 um. An earlier text of this note gave L = 0.5 um for
the loads, which the netlist does not have. With these lengths the
differential phase margin is 84.5 to 86.0 degrees at the five corners
(note 1.19).

1.4 Noisy folding sinks
-----------------------

The kit's NMOS has thermal noise of about 2.2 times 4kT gm and high flicker
noise, so bare folding sinks would have taken most of the noise budget. Each
sink unit now sits on 0.12 V of res_high_po degeneration.

1.5 Transconductor without its CM loop
--------------------------------------

The sign-off run reads the core's schematic and the files it includes. The
transconductor used cm_folded without including its file, so the pingpong
run stopped at once. ip/transconductor.spice now includes ip/cm_folded.spice.

1.6 Time reversal in the Icarus co-simulation
---------------------------------------------

With an output delay of 1 ps, d_cosim cut the analog step 0.3 ps after each
sequencer output. ngspice then often rejected that step and went back 2 ps
to 10 ps, behind Icarus's time, and the co-simulation library reported a time
reversal, which voids the run. The d_cosim model now has an output delay of
1 ns, so each output leaves exactly 1 ns after Icarus makes it and the gaps
between the phases are unchanged. The pingpong run at tt showed 45 reversals
before the change and none after.

1.7 No boundary inside the offset and droop runs
------------------------------------------------

The reset synchroniser needs two rising clock edges after release, and the
first boundary comes one edge later. With the 30 kHz clock from the start,
the first boundary fell 50 us into the run, after the offset run had ended,
and the droop run held the wrong half. Both benches now clock the sequencer
out of reset with four edges 0.25 us apart, as a tester may, and then run
at 30 kHz. The offset run lasts 36 us.

1.8 Loop gain rising at high frequency
--------------------------------------

Breaking the output CM loop with a series voltage source alone gave a loop
gain that rose again above 1 MHz and reached 5.9 at 100 MHz. The CM
amplifier's output impedance is not small against the output stage's gate
capacitance, so a voltage injection alone is not the loop gain there. Every
loop is now measured with a voltage and a current injection at the same
break, combined by Middlebrook's formula.

1.9 Transconductor CM loop at -180 degrees at DC
------------------------------------------------

With A1 online, opening A1's CM loop leaves the other common-mode loops
with a right-half-plane pole, so the loop gain starts at -180 degrees and
rises towards -90 degrees. The first phase-margin routine took this for
positive feedback. It now accepts that case when the phase never falls back
through -180 degrees before crossover, which is the Nyquist condition for
one open-loop pole in the right half plane, and prints a note. The pingpong
transient confirms that the closed loop is stable.

1.10 Hand-over kicks in the start-up window
-------------------------------------------

The start-up run lasted 100 us, and the third boundary at 95 us kicked the
transconductor outputs inside the last tenth of the run, where the final
values are taken. The bias and CM loops are now judged up to the first
boundary, and the first hold of each half is reported apart.

1.11 Held nodes lifted by gmin in the static benches
----------------------------------------------------

The static benches (loops and noise) hold the online half's hold nodes at
the level that its auto-zero leaves, through a clamp resistor. With a clamp
of 1 Tohm, ngspice's gmin of 1e-12 S on each junction was as strong as the
clamp, and A1's held nodes sat 0.2 V to 0.35 V above their auto-zero level
at every corner (0.808 V against 0.523 V at sf, 1.71 V, -20 C). A1's
auxiliary tail then lost its headroom, and the first crossings run showed a
saturation margin of -10.6 mV there. The clamp is now 1 Gohm, which holds
the nodes within 3 mV of the level found with gmin at 1e-15 S. The
saturation rows of the earlier sign-off (25.4 mV at ss_cold) were this
artefact on A1's auxiliary tail.

1.12 Hold step from the az port wire
------------------------------------

On the first extraction of the drawn core, each half's hold pair stepped by
about +23 uV when its S_fb opened, against 0 uV on the schematic, and the
core's hold_step row missed on 3 of 8 samples at tt. Bisecting the
extraction's coupling capacitors showed the cause in the az port net alone.
Its input riser to the az driver ran 5 um from the yp riser of the crossing
pin and 11 um from the yn riser, inside Magic's 8 um side halo on one side
only, so az1 coupled 0.338 fF into yp1 and 0.118 fF into yn1 (az1_bar 0.527
fF against 0.241 fF). The az edge arrives before S_fb opens, so its charge
reaches the hold capacitors through the closed switch and is then trapped.
The az driver of each half now sits beyond the yn pin, where both y risers
see it alike, and the sh driver moved out of the halo of S_in's gn riser
for the same reason. Without mismatch the step fell from +23.3 uV to
+0.12 uV (signoff sim signoff/core.toml core_hold, tt, samples 0). The
systematic step had also shown as a gain error of 0.31 % at tt in the
pingpong run, because the first window of A1 missed the offset that the
later windows carried. After the change the gain error at tt is 0.047 %
(signoff sim signoff/moipong.toml pingpong --corner tt at commit dfafcf8).

1.13 Unloaded open-loop gain in the model
-----------------------------------------

The first model took its open-loop gain A0 from the ratio of output to
summing-node voltage behind the series probe at the output, as the loops
bench reads a_open_db. With the probe in place the feedback network carries
almost no signal current, so that ratio is the unloaded gain, 114.5 dB at
tt, where the closed loop sees 113.0 dB. The model's gain error was then
-0.0039 % against the transistors' -0.0047 %. The model bench now takes A0
as the Middlebrook loop gain at 1 mHz times 1 + G0, and its gain error
agrees with the transistors' within 4e-5 pp at tt (signoff sim
signoff/moipong.toml model --corner tt at commit b49b31e). The loops
bench's a_open_db is still the unloaded figure.

1.14 A clock runt defeated the full-auto-zero rule
--------------------------------------------------

The cocotb bench of the sequencer counted 110 failures on the first
sequencer. In mode 01 held through a reset, the first boundary after
release starts A1's auto-zero. A rising clock runt more than one tap line
(16.5 ns) later found the line settled and moved the phase back, so A1's
auto-zero ended after about 12.5 ns, its flag was set, and A1 was held
online with that correction. The flag was set at any boundary that ended a
half's auto-zero, and the tap line was the logic's only time reference. An
auto-zero now counts as full only when it has spanned a whole clock period,
which means that a settled clock edge passed during it without a boundary.
Each boundary sets the ending half's flag to that record, so a later short
auto-zero clears an older flag, and a held half that is still auto-zeroing
lets one settled edge pass before it goes online. The hold after reset now
starts one half-period later (34.6 us instead of 17.9 us in signoff sim
signoff/moipong.toml droop --corner ff_hot --samples 0, before and after
the change). The bench counts 0 failures over its 2040 cases after the
change (make signoff at commit 42f5cc8). Two
successive runts can still defeat the rule, because the logic has no time
reference longer than its tap line, so the datasheet asks for a clock free
of runts while a held mode is entered.

1.15 Planted fault on A1's bias mirror
--------------------------------------

The planted fault fault_circuit_model draws the four sink units that mirror
the reference into A1's bias at half width, so every current of A1 halves.
The sign-off run catches it on the noise row, which read 38.9 nV/rtHz at
ff_hot against 30 nV/rtHz with A1 online (signoff run signoff/moipong.toml
--only faults at commit 64bbc9c). The model bench at tt gave the figures
below at commit b49b31e and on a copy of it with the patch applied, with
the feedback resistors included in the low-frequency noise.
The model rows themselves still pass under the fault, because the model
follows the measured gm_main and its gain error still agrees with the
transistors'.

======================  ===========  ===========
Model figure of A1      Without      With fault
======================  ===========  ===========
gm_main_a1_us           132.4        67.1
white_a1_nv             21.7         32.8
a0_a1_db                113.0        115.8
av1_a1_db               77.4         80.1
sampled_sigma_a1_uv     15.7         16.7
noise_lf_uv             0.964        1.009
gain_error_delta_pp     4.0e-05      6.3e-05
======================  ===========  ===========

1.16 Low-frequency noise against the stretch limit
--------------------------------------------------

The model's noise from 0.5 Hz to 100 Hz, feedback resistors included,
misses the 1 uV stretch limit at ss_hot (1.02 uV) and ff_hot (1.14 uV) in
make signoff at commit 42f5cc8. The noise sampled on the hold capacitors
at each hold dominates, 108 nV/rtHz at ff_hot, and its input-referred
variance scales as gm_aux / (gm_main C_H). Two changes were tried at ff_hot
on scratch copies of commit 2b69e5e with the schematic, and neither was
kept.

With the auxiliary tail at one unit instead of two, gm_aux halves, and the
noise fell to 0.89 uV (signoff sim signoff/moipong.toml model --corner
ff_hot --schematic). The offset rows then missed, with 74 uV for A1 and
86 uV for A2 at 3 sigma of 16 samples against 60 uV (offset bench, same
corner), because the auxiliary loop gain halves with gm_aux. With nine
hold units a node instead of six, C_H rose to 13.3 pF at ff_hot and the
noise fell to 0.990 uV, which meets the stretch limit by 1 %. That change
needs a larger hold array and a new drawing of the switch block, so it was
not made, and the stretch row stays missed.

1.17 Gain error of the switching circuit against the model
----------------------------------------------------------

The model's agreement row compared the model with the static deck that
also gave its open-loop gain, so it read near zero, while the pingpong
bench read 0.04 to 0.06 pp more gain error than the static loop. The
model bench now runs a ping-pong transient of its own, with the pingpong
bench's circuit and arithmetic, and reads each half over the settled last
fifth of its half-periods from the third boundary on. At tt that
transient and the static deck agree closely (`signoff sim
signoff/moipong.toml model --corner tt` at commit 6e48f55, and
`signoff sim signoff/moipong.toml pingpong --corner tt` at commit
0e9f521), as the table below shows.

===============================  ==============  ===================  =============
Figure at tt                     Static deck     Model's transient    Pingpong bench
===============================  ==============  ===================  =============
Rf / (Rin + Rs), V/V             19.9986         19.9986              20.005
Gain of A1 online, V/V           19.9976         19.9975              19.995
Gain error of A1, %              -0.0047         -0.0058              -0.047
===============================  ==============  ===================  =============

The pingpong bench's excess is its reading, not the switching. Its
positive window starts a half-period before the first boundary, where A1
has not yet been zeroed and nothing switches. There the summing nodes sit
73 uV higher in common mode (260 uV above the sources' against 187 uV
once switching runs, from the model's transient) and A1's output level is
4.3 uV away from its zeroed level. The arm voltages of that stretch do not
follow the steady state's resistor ratio, so the ratio reads 0.03 % high,
and A1's gain takes the unzeroed level. Windows that start after the
second long auto-zero remove both.

Three mechanisms were weighed in the model's transient at tt. Settling
within a window is not one of them. Each half's level over the last fifth
of its window differs from that over its last 64 % by 0.02 uV at the
output, alike at both signs. The kick at each boundary is nearly the same
at both signs (its area moves the whole-window level by -21.1 uV at +1 mV
and -20.4 uV at -1 mV), so it adds -0.0018 pp only to the gain taken over
whole half-periods (-0.0075 % against -0.0058 %). The third is the hold
pair of the half going online, which follows the output. Its fold nodes
step from the hold levels to the Miller inputs at hand-over, and the
capacitance across the open S_fb and the wiring carries a share of that
step onto the hold pair. The pair's differential while online moves by
k_h = -2.12 ppm of the output (hold_tracking_a1_ppm), and the output moves
by S_h = 4.20 times the pair's differential (hold_sensitivity_a1_vv, the
static deck with the hold clamp nudged by 100 uV, which is (1 + G0) times
gm_aux / gm_main). The gain is then G / (1 - S_h k_h), which lowers it by
0.00089 pp and brings the model to -0.00558 % against the transistors'
-0.00576 %, a difference of 0.00018 pp. The model carries this term, and
model_agreement is the largest difference over both halves.

The term accounts for the switching transient's excess over the static
deck at every corner, as the table below shows for A1 (the tt run above,
and `signoff sim signoff/moipong.toml model --corner
ss_cold,ss_hot,ff_hot,ff_cold -j 2` at commit 8e0bce6).

=======  ==================  ===============  =================
Corner   Transient - static  Tracking term    model_agreement
=======  ==================  ===============  =================
tt       -0.00103 pp         -0.00089 pp      0.00018 pp
ss_cold  -0.00075 pp         -0.00072 pp      0.00009 pp
ss_hot   -0.00078 pp         -0.00086 pp      0.00006 pp
ff_hot   -0.00116 pp         -0.00116 pp      0.00020 pp
ff_cold  -0.00102 pp         -0.00072 pp      0.00035 pp
=======  ==================  ===============  =================

1.18 First-stage gain limited by the NMOS side at 85 C
-------------------------------------------------------

The auto-zero loop of section 10 of the plan needs A_v1 gm_aux / gm_main of
at least 250, which at a gm ratio near 1/20 asks for about 74 dB of A_v1 at
every corner. The first drawn core had 66.3 dB at ss_hot and 65.4 dB at
ff_hot, against 77.3 dB at tt (signoff sim signoff/moipong.toml loops
--corner CORNER --schematic at commit 9f7ca23). An operating point of the
same deck at ff_hot showed where the output resistance went. The PMOS side
(top source under its L = 1 um cascode) gave about 13 Gohm, the NMOS side
about 15 Mohm. At 85 C the output common mode vcmc falls to 0.44 V to
0.47 V, and 0.11 V to 0.135 V of it sits on the sink resistors, so each NMOS
cascode kept 0.17 V of drain voltage and each folding sink 0.16 V. Both ran
in moderate inversion (w = 7.35 um, vdsat 0.11 V), where gds still falls
steeply with drain voltage. The cascode's gm/gds was 38 and the folding node
saw 2.8 uS, so resizing the PMOS cascodes could not help.

Single-device sweeps at 1.67 uA and 85 C showed gm/gds of the cascode at
0.2 V rising from 68 at w = 7.35 um to 111 at w = 29.4 um (deeper weak
inversion, vdsat 70 mV), while a longer L changed it by under 2 %. The sinks,
their replica, the CM loop's diodes and steering sinks, and the cascodes with
their replica are now 28.95 um wide (gm/ID 22 in the tables), and the CM
loop's control cascode 57.9 um. With vcn tracking the sink resistors (note
1.20) A_v1 is 77.8 dB at ss_hot and 76.0 dB at ff_hot (note 1.19). No device
was added for the gain.

1.19 Auto-zero loop inside 40 kHz to 60 kHz
-------------------------------------------

The loop's unity-gain frequency is f_az = gm_aux,eff / (2 pi C), with C the
hold capacitance of about 20 pF plus the auxiliary gate and wiring, about
22.6 pF at tt. Its spread over the corners must stay under 1.36 to 1, so that
a hold capacitance anywhere from 19 pF to 21 pF still lands inside the
window. res_high_po and cap_mim_m3_1 are high together at the slow corners
and low together at the fast ones, so a heavily degenerated pair, whose
gm_aux,eff follows 2 / R, spreads as 1 / (R C). Every trial below ran the
loops bench at tt, ss_hot, ff_hot, ff_cold and ss_cold with --schematic and
--at vcm=0.5, on scratch copies of the working tree with 12 hold units a node
and 29.4 um sinks and cascodes, and only the change named.

The trials are listed below, f_az in kHz. Sizes are W/L of the auxiliary
devices in um, the auxiliary tail, and the degeneration segments.

=======================================  ====  ======  ======  =======  =======  ======
Auxiliary pair                           tt    ss_hot  ff_hot  ff_cold  ss_cold  spread
=======================================  ====  ======  ======  =======  =======  ======
20.3/2, one unit, 4 x 60 um              41.4  32.4    48.5    34.3     35.4     1.50
20/8, one unit, 4 x 38 um                51.3  40.4    57.4    44.1     45.4     1.42
10.5/8, one unit, 4 x 31 um              52.7  41.6    57.7    46.3     47.6     1.39
10/8, tail l = 8, 2 x 36 um              48.4  37.9    49.6    45.6     46.4     1.31
10/8, tail w = 2.9, 2 x 36 um            54.1  42.3    56.4    50.6     51.0     1.33
10/8, tail l = 8, 11 main, 2 x 22 um     53.6  42.2    53.9    51.7     52.5     1.28
=======================================  ====  ======  ======  =======  =======  ======

Lower degeneration narrows the spread, and a gm of about 8 uS needs less
current, because at one unit (1.67 uA) a gm/ID under 7 leaves the auxiliary
tail too little source headroom at ss_cold (97 mV of margin at gm/ID 8). The
half-unit tails (w = 5.85 um, l = 8 um) alone left each folding node half a
unit short, which the CM loop made up by unbalancing its sensing pairs. The
outputs then sat 40 mV under vcmc at ss_hot and A_v1 fell to 72.6 dB. An
eleventh main tail unit restores 7 units into each folding node (5.5 main,
0.5 auxiliary, 1 output branch), and was kept with the lightly degenerated
pair (2 x 19.1 um, about 40 kohm, gm R / 2 about 0.17).

The kept circuit gave the figures below (signoff sim signoff/moipong.toml
loops --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --schematic at commit
1c83644). The gm ratio is gm_aux / (1 + gm_aux R / 2) over the sum of the
five main devices of one side, from the devices' operating points in the same
deck, and the residual is 2.5 mV / (1 + A_v1 gm_aux,eff / gm_main). The
sampled sigma is sqrt(S_in pi / 2 f_az) with S_in the online half's density at
100 kHz (signoff sim signoff/moipong.toml noise, same corners and commit).

========  =====  ======  ========  ========  ========  ========  ==========
Corner    f_az   A_v1    gm ratio  A_v1 x    residual  sigma     saturation
          kHz    dB                ratio     uV        uV        mV
========  =====  ======  ========  ========  ========  ========  ==========
tt        54.9   82.9    1/19.1    730       3.4       5.9       74.9
ss_cold   54.0   85.6    1/19.1    997       2.5       5.0       93.0
ss_hot    43.3   77.8    1/19.6    395       6.3       6.0       81.9
ff_hot    54.9   76.0    1/19.3    329       7.6       7.0       52.7
ff_cold   53.3   85.2    1/19.8    922       2.7       4.9       105.1
========  =====  ======  ========  ========  ========  ========  ==========

The saturation margins at 0.40 V and 0.70 V of input common mode were within
0.1 mV of these in the same run. The phase margins were 84.5 to 86.0 degrees
(differential), 93.9 to 100.6 (output CM), 73.1 to 83.0 (transconductor CM)
and 89.1 to 89.5 (auto-zero), and ugf_mhz was 2.74 MHz at ss_hot. The noise
at 100 kHz fell to 20.1 nV/rtHz at tt and 23.8 nV/rtHz at ff_hot from 22.5
and 26.7, because the auxiliary pair now adds gm_aux,eff of about 7 uS a side
where it added 27 uS.

1.20 vcn from a diode on vss
----------------------------

vcn came from a strong-inversion diode on vss (w = 0.6 um, l = 8 um), so the
folding node sat one diode level above the cascode's vgs whatever the sink
resistors dropped. At ff_cold the fast NMOS and the high poly left every
degenerated folding sink 1.2 mV from the edge of saturation (loops bench at
commit 9f7ca23). Its nearly flat vgs over temperature also lifted the folding
node by 60 mV at 85 C, where vcmc falls by 100 mV, and so took drain voltage
from the cascode when A_v1 needed it most.

vcn now comes from a copy of the cascode (28.95 um, one unit of current from
a unit PMOS source) over two res_high_po segments of 76.7 um, 2.15 times the
sink's resistor. The folding node then sits at 2.15 times the sink's I R at
every corner, because the diode and the cascode have the same density and
source level, and each sink keeps 1.15 times its I R of drain voltage. The
smallest sink margin is 52.7 mV at ff_hot and 105.1 mV at ff_cold (loops
bench at commit 1c83644).

1.21 Hand-over kick from the uneven charge split of S_in and S_sh
-----------------------------------------------------------------

Without mismatch the pingpong run showed a kick of 15.4 to 22.3 uV at the
input at every boundary (handover_kick_uv, computed by the
benches/pingpong_post.py of commit 13240ff from the waveforms of signoff sim
signoff/moipong.toml pingpong --corner CORNER --schematic --at vcm=0.5 at
commit 9f7ca23, five corners), and 21.8 uV at tt with the new auto-zero loop
of note 1.19 (commit 1c83644). A copy of the
pingpong deck that saved the summing nodes, the gate nodes and the phases
through one boundary at tt traced it. The phases moved in the sequencer's
order (az2, sh2, on2, on1, sh1, az1, 1.5 ns apart). S_sh2 opening left
sum_p 136 uV low and S_in2 closing left no net step, but S_in1 opening left
sum_n 0.86 mV high and gn1 1.14 mV low. Its channel charge split unevenly
between gn1 and sum_n, while each half-size dummy takes back exactly half.
S_sh1 then joined gn1 to sum_p, so gn1's share landed on sum_p with the
opposite sign, and the summing nodes carried about -1.0 mV of differential
error that the loop removed over 1 us to 3 us, an output dip of 0.5 mV.
The same happens at every boundary in both directions, and the p-side main
gates, wired to sum_p, have no switch whose charge could balance it.

The NMOS dummies of S_in and S_sh are now unequal, with the total kept, so
each side takes back what the switch leaves on it: S_in 4.80 um on gnK and
4.24 um on sum_n, S_sh 2.16 um on gnK and 2.36 um on sum_p. Moving 1.13 um
of S_in dummy width from sum_n to gnK moved sum_n by -2.9 mV in the traced
boundary, so the widths were interpolated and checked at five corners. The
kick is now 2.2 to 8.9 uV (pingpong at commit f91bd60, table below). Closing
a switch is unaffected, because its dummies release their charge after the
switch has joined the two nodes. No device, net or phase order changed.

The first widths tried, 4.79 um and 4.25 um, 2.15 um and 2.37 um, stopped
sample 12 of the offset bench at tt with ngspice's "timestep too small" at
the first boundary, in two runs of signoff sim signoff/moipong.toml offset
--corner tt --samples 16 --schematic at commit 04a9da0. The same deck with
the original or with the present widths ran through, and its offsets agreed
within 0.001 uV, so the stop was numerical. All 16 samples ran at tt with the
present widths (note 1.23).

The kick without mismatch is given below in uV at the input, from
handover_kick_uv.

========  ===========  ===========
Corner    9f7ca23      f91bd60
========  ===========  ===========
tt        19.7         4.2
ss_cold   16.0         6.9
ss_hot    15.4         5.6
ff_hot    22.3         2.2
ff_cold   18.7         8.9
========  ===========  ===========

The balance depends on the capacitance on gnK and on the summing nodes, so
the extracted core must be checked with the same run. It also moves with
the input common mode, since the channel charge does. At 0.40 V the kick is
4.1 uV at ss_cold and 1.1 uV at ff_hot, but at 0.70 V it is 16.3 uV at
ss_cold and 5.8 uV at ff_hot (signoff sim signoff/moipong.toml pingpong
--corner ss_cold,ff_hot --at vcm=0.4,0.7 --schematic at commit f91bd60), so
the 10 uV target holds at 0.5 V at every corner and not yet over the whole
input range. The late-phase PMOS dummies of note 1.22 gave 16.9 uV at
ss_cold and 0.70 V, so they are not the cure there.

1.22 Gate order of the PMOS dummies
-----------------------------------

The PMOS dummies of each transmission gate are driven by the true phase,
one inverter ahead of the PMOS switch's gate on the complement, so they turn
on while the PMOS switch still conducts. A scratch copy of commit 04a9da0
gave them a fourth inverter after the complement (late phase), which puts
them in the right order. At the switched nodes' 0.5 V the PMOS devices,
with their bodies at vdd, barely conduct, and the change moved the offset
without mismatch by under 0.001 uV (offset bench at tt, no samples, both
halves) and the hand-over kick from 3.9 uV to 5.9 uV (pingpong at tt, vcm
0.5). With mismatch the offset bench at tt with 4 samples gave 3 sigma
about the mean of 18.7 uV (A1) and -5.2 uV (A2) with the present order
(signoff sim signoff/moipong.toml offset --corner tt --samples 4 --schematic
at commit 04a9da0), and 13.0 uV and 20.3 uV with the late phase, every
sample between -3 uV and +10.1 uV in both. Neither figure comes near its limit
and the right order is not better on either, so the present order, which
needs no extra driver stage, was kept.

1.23 Specification rows with the new auto-zero loop
---------------------------------------------------

The rows below were run on the schematic of the core at commit f91bd60 with
signoff sim signoff/moipong.toml BENCH --corner CORNER --schematic, at 0.5 V
of input common mode unless stated. Offsets are the magnitude of the mean plus 3 sigma of 16
samples; the tt offsets ran at f91bd60, the other corners at 04a9da0, whose
switch dummies differ by 0.01 um (note 1.21).

==========================  =========  ========  ========  ========  ========  ========
Row                         Limit      tt        ss_cold   ss_hot    ff_hot    ff_cold
==========================  =========  ========  ========  ========  ========  ========
gain_error_pct              0.5        0.006     0.087     0.010     0.010     0.007
idd_ua                      400        172.5     163.3     171.6     176.0     173.8
ugf_mhz                     2          3.30      3.51      2.74      2.99      3.66
vn_100k_nv                  30         20.1      17.1      23.0      23.8      16.8
pm_diff_deg                 60         85.3      85.7      85.5      84.5      86.0
pm_cmout_deg                45         97.6      100.4     100.1     94.1      99.7
pm_cmgm_deg                 45         78.1      83.0      80.7      73.1      80.7
pm_az_deg                   45         89.3      89.4      89.4      89.1      89.5
settle_us                   50         13.2      14.6      13.3      12.6      14.0
offset A1, uV               60         18.8      17.4      43.6      24.4      19.5
offset A2, uV               60         10.7      11.1      11.4      12.6      11.2
droop_uv, 8 samples         50                                       0.65
handover_kick_uv            10         4.2       6.9       5.6       2.2       8.9
==========================  =========  ========  ========  ========  ========  ========

A1's offset spreads more than A2's (sigma 13.6 uV against 3.8 uV at ss_hot)
because the offset bench starts from the operating point, where A1's hold
nodes float, and A1's only auto-zero is one half-period long. At 43 kHz that
is 4.5 time constants, and the CM loop first has to pull the hold nodes'
common mode down from about 0.9 V. A first auto-zero of a whole period, as
the plan asks of the sequencer after reset, removes this term.

1.24 First auto-zero from no correction
---------------------------------------

The offset bench started from an operating point in which A2's hold pair
already held its correction, and the sequencer let A1's first auto-zero
after reset last one half-period. A loop of 40 kHz to 60 kHz cannot settle
a raw offset from no correction in a half-period, and no row would have
seen it. In normal mode the sequencer now holds the boundary that would
end a half's first auto-zero after reset until a settled clock edge has
passed during it, as it already did for a held half. A primed flag for
each half records that such an auto-zero has ended, and only reset clears
it. The cocotb bench's model and rule checks, the Icarus checker and the
cases follow, and a mutant without the wait is caught by tb_normal. The
offset bench now starts with each hold pair equal (an initial condition of
0.5 V on both nodes), lets A2 auto-zero for a whole period while the
sequencer is held, and clocks A1 through its own first auto-zero of a
whole period before it reads A1.

In simulation the sequencer's whole-period record is unknown until the
fourth clock edge after power-up, so a bench that clocks the part out of
reset quickly takes its first boundary at the fifth edge. The pingpong,
core_hold and offset benches use five fast edges for that reason, and the
startup bench's first holds fall near 79 us and 112 us. The longer offset
run (83 us against 36 us) takes a step ceiling of 100 ns instead of 10 ns.
At tt with two samples the offsets moved by 0.0003 uV between the two
ceilings, and the run took 20 s of CPU time instead of 54 s (signoff sim
signoff/moipong.toml offset --corner tt --samples 2, on the first drawn
core, with the sequencer of commit 4f85550). The core_hold bench takes the
same ceiling, and its steps moved by 0.0001 uV.

1.25 Folding sinks on the weak-inversion knee
---------------------------------------------

The saturation rows counted each device's margin from BSIM's vdsat. The
folding sinks are wide units in weak inversion, whose vdsat reads 72 mV at
85 C, while such a device leaves saturation some 4 kT/q above its source
(123.5 mV at 85 C, 103.5 mV at 27 C and 87.3 mV at -20 C). The loops bench
now counts each margin from the larger of vdsat and 4 kT/q at the corner's
temperature, and prints A_v1 of each half (av1_a1_db with A1 online,
av1_a2_db from the mirrored state with A2 online). At commit 71a438e the
sinks read 52.7 mV of margin at ff_hot from vdsat (vds 124.7 mV), which is
1.3 mV on the new edge, and 32.1 mV at tt.

The drain voltage of the sinks and that of the NMOS cascodes above them
share the output level less the sink's I R. Both hot corners need 4 kT/q
and 30 mV on each, yet their I R differs (133.5 mV at ss_hot with high
poly, 108.4 mV at ff_hot with low poly) and so does the output level (466
mV and 436 mV). A folding node set by a multiple of I R alone cannot serve
both. The attempts below ran the loops bench at five corners and at 0.40,
0.50 and 0.70 V (signoff sim signoff/moipong.toml loops --corner
tt,ss_cold,ss_hot,ff_hot,ff_cold --schematic) on working states of the
commits named. Margins are the smallest of any device, in mV. The first
row ran at tt, ff_hot and ff_cold only.

==========================================  =============  ==============  ==============
vcn diode and its resistor                  Margin         A_v1 ss_hot dB  A_v1 ff_hot dB
==========================================  =============  ==============  ==============
cascode density, 2.15 x I R (71a438e)       1.3 ff_hot     not run         76.0
cascode density, 2.5 x I R                  9.2 ss_hot     72.6            76.0
2.9 um (10 x density), 1.1 x I R            8.6 ff_hot     78.0            76.5
2.9 um (10 x density), 1.45 x I R           22.8 ss_hot    75.0            75.3
2.3 um (12.5 x density), 1.15 x I R         31.2 ff_hot    77.2            76.4
==========================================  =============  ==============  ==============

In the first two rows the cascode limits at ss_hot, because 2.5 times the
high I R leaves it 132.6 mV of drain voltage. A narrow diode adds a vgs
term that rises with temperature, as the edge itself does, so the folding
node follows 1.15 times I R plus about 110 mV at -20 C and 140 mV at 85 C.
Its source sits below the cascode's, so body effect takes about 30 mV off
the small-signal estimate, which is why the third row fell. The last row
(commit 60fcc06) meets the rows, and the top sources keep the headroom they
had (275 mV of margin or more). The residual bench of note 1.27 then read
10.5 uV at ss_hot, so the NMOS cascodes, their replica and the CM loop's
control cascode were made twice as wide (commit 3e7769b). Their gds at
170 mV and 85 C falls by 8 % and A_v1 rises by about 1 dB at both hot
corners. The vcn diode went to 3.3 um so that it keeps the same extra vgs
against the wider cascode (17.5 times its density).

The kept circuit gave the figures below (the same command at commit
3e7769b). Margins at 0.40 V and 0.70 V were within 0.1 mV of these, and the
smallest is a sink's at every corner. The cascodes keep 44.6 mV at ss_hot and
0.70 V and 47.3 mV at ff_hot.

========  ======  ======  ==========  ======  ======  ==========
Corner    A_v1    Margin  Cascode     f_az    UGF     PM diff
          dB      mV      margin mV   kHz     MHz     deg
========  ======  ======  ==========  ======  ======  ==========
tt        83.1    39.9    140.8       56.9    3.28    85.3
ss_cold   85.0    46.7    218.8       55.7    3.39    85.5
ss_hot    78.3    40.2    45.9        44.8    2.73    85.5
ff_hot    77.4    32.6    47.9        57.8    3.17    84.9
ff_cold   84.6    44.7    179.2       54.9    3.46    85.6
========  ======  ======  ==========  ======  ======  ==========

A_v1 of A2 equals that of A1 to 0.001 dB on the schematic. The CM loops'
phase margins were 97.5 to 101.0 degrees (output) and 76.7 to 81.5 degrees
(transconductors), and the auto-zero loop's 89.0 to 89.3 degrees.

1.26 Hand-over kick of the mirror-symmetric network
---------------------------------------------------

Both main gates of each half are now switched, gpK to sum_p and gnK to
sum_n by identical S_in, and joined to sum_cm by identical S_sh while the
half auto-zeroes (commit 71a438e). Every switching event on one summing node
then has a twin on the other, and the charge that note 1.21 balanced with
unequal dummies at one corner and one common mode is common mode. The
dummies are back at half size on both sides of every transmission gate.
The pingpong bench now gives the kick of each direction of hand-over
(handover_kick_a1_to_a2_uv, handover_kick_a2_to_a1_uv), the worse of the
two as handover_kick_uv, and the settling time to a band of 1 uV at the
input (handover_settle_us), and the row runs at 0.40 V, 0.50 V and 0.70 V
of input common mode at every corner.

The kick without mismatch is given below in uV at the input, the worse
direction at each point (signoff sim signoff/moipong.toml pingpong --corner
tt,ss_cold,ss_hot,ff_hot,ff_cold --schematic, at commit 3b35956 on the
netlists of 60fcc06, and at commit edf48f5). The two directions agree within
0.002 uV everywhere. No kick leaves the 1 uV band, so handover_settle_us
reads 0 at every point.

========  =======  =======  =======  =======  =======  =======
Corner    60fcc06  60fcc06  60fcc06  edf48f5  edf48f5  edf48f5
          0.40 V   0.50 V   0.70 V   0.40 V   0.50 V   0.70 V
========  =======  =======  =======  =======  =======  =======
tt        0.22     0.21     0.19     0.32     0.30     0.28
ss_cold   0.17     0.16     0.15     0.24     0.23     0.21
ss_hot    0.39     0.36     0.34     0.53     0.50     0.47
ff_hot    0.48     0.46     0.43     0.67     0.63     0.59
ff_cold   0.17     0.16     0.15     0.23     0.22     0.21
========  =======  =======  =======  =======  =======  =======

The kick rose by about 40 % with the twice-wide NMOS cascodes (note 1.25).
Its cause was not traced, and it stays below a tenth of the row's limit. These figures are from
the schematic core, whose two halves and whose p and n sides are exact
mirror images. The drawn core must show the same on its extraction, where
any difference between gpK and gnK or between the halves is left over.

The attempts on the kick are listed below, each with the largest kick over
0.40 V, 0.50 V and 0.70 V and both directions, in uV at the input. The
first drawing of the mirror-symmetric network kept a p and n asymmetry of
its phase lines, which note 2.8 traces and removes. The last column is the
.ci/run at commit f4ab8ad, every corner on the extracted core.

==========================================  =======  =======  =======  =======  =======
Attempt                                     tt       ss_cold  ss_hot   ff_hot   ff_cold
==========================================  =======  =======  =======  =======  =======
Unequal dummies, first core (note 1.21)     6.97     8.42     6.63     5.00     14.99
Mirror-symmetric network, schematic         0.32     0.24     0.53     0.67     0.23
Redrawn core, extraction (f7ad13c)          6.54                                7.56
Phase lines equalised, extraction           0.54     0.44     0.73     0.91     0.44
==========================================  =======  =======  =======  =======  =======

The first row ran at 0.50 V only (make signoff at commit 1f7fcfe). The
settling time to a band of 1 uV at the input reads 0 at every point of the
last run, since no kick leaves that band.

1.27 First auto-zero's residual
-------------------------------

No figure showed how much of a raw offset the first auto-zero from no
correction leaves, in the shortest whole period of the on-chip clock
(24 us). The hand calculation of note 1.19, 2.5 mV / (1 + A_v1 gm_aux /
gm_main), gave 7.6 uV at ff_hot, and left out the settling. The residual
bench (benches/residual.py) gives each half a raw offset of 2.5 mV, a
source in series with the gates of its five n-side main devices, so that
the half sees it online and while it auto-zeroes alike. A source between
sum_n and the half's S_in, as the tester bench places it, would be seen
online only, and the auto-zero could not null it. Both hold pairs start
equal, A2 auto-zeroes for a whole period while the sequencer sits in
reset, and A1's first auto-zero spans the whole period after A2 goes
online, at a 41.7 kHz clock. The same schedule runs again without the raw
offset, and each half's offset after its first auto-zero is compared
between the two runs, so the hold step and the kick drop out and the
figure is the part of 2.5 mV that is left (residual_a1_uv, residual_a2_uv,
and residual_uv, the larger magnitude). Each run also reads each half after
a second auto-zero of a half-period, and the bench splits the residual into
the settling of the first auto-zero (settling_a1_uv, the first read against
that settled read) and the finite loop gain (gain_residual_a1_uv).

The first run of the bench on the vcn change of note 1.25 (commit 60fcc06)
missed the row at ss_hot. The twice-wide cascodes of commit 3e7769b raised
A_v1 by about 1 dB at both hot corners and meet it, as the table below
shows in uV at the input (signoff sim signoff/moipong.toml residual --corner
tt,ss_cold,ss_hot,ff_hot,ff_cold --schematic at each commit). The halves
agree within 0.05 uV, and A1's figures are given.

========  ===========  ===========  ==========  ============
Corner    60fcc06      3e7769b      Settling    Finite gain
========  ===========  ===========  ==========  ============
tt        -3.92        -3.94        -0.32       -3.62
ss_cold   -3.25        -3.38        -0.47       -2.91
ss_hot    -10.51       -9.56        -2.22       -7.35
ff_hot    -8.31        -7.44        -0.10       -7.35
ff_cold   -3.60        -3.68        -0.54       -3.14
========  ===========  ===========  ==========  ============

The row holds by 0.44 uV at ss_hot on the schematic, where the auto-zero
loop is slowest (44.8 kHz, 6.8 time constants in 24 us) and A_v1 lowest
but one. Each run of the bench took 32 s to 37 s of CPU time for both
transients together, at one corner.

1.28 Specification rows after the new saturation edge
-----------------------------------------------------

The rows below were run on the schematic of the core with the netlists of
commit 3e7769b and the benches of commit edf48f5, with signoff sim
signoff/moipong.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot,ff_cold
--schematic, at 0.5 V of input common mode unless stated. The offsets ran
at tt and ff_hot only, with two samples each (--samples 2), and are the larger
magnitude of mean plus or minus 3 sigma of those two, so they show that the
bench runs rather than the spread. The drawn core does not match these netlists yet, so no figure here
comes from an extraction.

=========================  =========  ========  ========  ========  ========  ========
Row                        Limit      tt        ss_cold   ss_hot    ff_hot    ff_cold
=========================  =========  ========  ========  ========  ========  ========
gain_error_pct             0.5        0.004     0.003     0.008     0.009     0.003
idd_ua                     400        172.9     170.0     172.2     176.7     174.2
ugf_mhz                    2          3.28      3.39      2.73      3.17      3.46
vn_100k_nv                 30         20.9      17.9      24.0      24.6      17.6
noise_total_nv (model)     30         21.9      18.7      24.8      25.7      18.4
sampled_sigma_uv (model)   8          6.6       5.8       6.6       7.5       5.7
noise_lf_uv (model)        1          0.51      0.45      0.54      0.57      0.45
model_agreement, pp        0.1        0.00005   0.00004   0.00011   0.00012   0.00004
settle_us                  50         13.2      15.0      13.0      12.1      14.0
offset A1, 2 samples, uV   60         6.8                           10.5
offset A2, 2 samples, uV   60         21.3                          17.7
saturation_margin_mv       30         39.9      46.7      40.2      32.6      44.7
handover_kick_uv           10         0.32      0.24      0.53      0.67      0.23
residual_uv                10         3.94      3.38      9.56      7.45      3.68
=========================  =========  ========  ========  ========  ========  ========

The kick and the saturation margin are the worst over 0.40 V, 0.50 V and
0.70 V. The white noise rose by 0.8 nV/rtHz at tt and ff_hot against note
1.23, which includes the 1 Mohm sum_cm pair (about 4 nV/rtHz in power at
the input). The sampled sigma at ff_hot, 7.5 uV against 8 uV, is the row
closest to its limit after the residual.

The droop bench at ff_hot with two samples gave 0.68 uV at most (limit
50 uV), and the core's hold_step on the schematic (signoff sim
signoff/core.toml core_hold --corner tt --samples 2 --schematic) 4.9 uV at
most (limit 25 uV), both at commit 924a3c9.

1.29 Hold-pair tracking from the judged transient
-------------------------------------------------

The model bench took each half's tracking k_h (hold-pair differential per
output volt while online) from the same switching transient that its gain
error is judged against, so the comparison was not independent. On the
mirror-symmetric switch network at tt, schematic core, with no mismatch,
that transient gave -1.49e-9 for A1 and -7.03e-8 for A2, two halves that
are identical there. A k_h near 1e-9 moves the hold pair by tens of pV
between the two signs, which the transient does not resolve. The model
bench now takes k_h from each half's static deck, as the real part of the
hold-pair differential per output volt in a closed-loop AC run at 1 kHz
with the half's S_fb open, checked against the same reading at 300 Hz.
Both halves read -1.032e-9 at 1 kHz and -1.032e-9 at 300 Hz. A
quadrature part, -9.86e-9 at 1 kHz, rises in proportion to frequency and
follows the summing nodes' error, which is gone once the loop has
settled, so it is printed and not used. The model's gain error of A2
moved by 7.6e-6 pp and that of A1 by 5e-8 pp, and gain_error_delta_pp
reads 4.62e-5 pp against 4.63e-5 pp with the transient's k_h (signoff
sim signoff/moipong.toml model --corner tt --schematic at commit 287858c,
and before it at commit d5b5f5c with the bench's main p devices already
found on gpK). The transient's k_h stays printed as a cross-check.

1.30 Residual rows on the extracted core
----------------------------------------

The residual bench of note 1.27 gated the sum of the first auto-zero's
settling and the finite loop gain's residual, the first held offset of the
run with 2.5 mV of raw offset against the same schedule without it. On the
extracted core (signoff run signoff/moipong.toml at commit 5d6470e, the
redrawn core before the phase-line fix) that sum read 10.63 uV at ss_hot,
of which 2.96 uV was settling and 7.66 uV the finite gain.

The issue that asks for the bench defines its row as the held offset
against the same run's fully settled level, and the plan's section 10
gives the two effects separate budgets of 10 uV each, the first auto-zero
within 10 uV of settled and the finite-gain residual at most 10 uV for a
raw offset of 2.5 mV. The rows now follow them. autozero_residual takes the
first held offset against the same run's level after a second auto-zero,
and autozero_gain_residual takes that settled level against the run
without the raw offset. The sum is still printed (residual_uv) and given
in the README and the datasheet, and no row holds it.

The read after the second auto-zero is not fully settled. At ss_hot the
loop's time constant is 3.7 us (42.5 kHz), and the second auto-zero of
12 us leaves about 4 % of the first one's settling error, some 0.1 uV.

The table below gives the figures of the .ci/run at commit f4ab8ad, in uV
at the input, each the worse half (both halves agree within 0.05 uV).

========  ==============  =============  ========
Corner    Settling (row)  Finite gain    Sum
========  ==============  =============  ========
tt        0.46            3.93           4.39
ss_cold   0.63            3.22           3.85
ss_hot    2.98            7.66           10.63
ff_hot    0.20            7.52           7.72
ff_cold   0.72            3.44           4.16
========  ==============  =============  ========

The finite-gain residual is largest at the hot corners, where A_v1 is
78.5 dB (ss_hot) and 77.5 dB (ff_hot) on the extraction (loops bench, same
run). Lowering the sum below 10 uV at ss_hot would take about 0.6 dB more
of A_v1 or a faster first auto-zero, and was not attempted.

1.31 Auxiliary tails at half a unit
-----------------------------------

The review found that each auxiliary tail is a PMOS of the unit's width at
L = 8 um, mirrored from the reference at L = 4 um, against the rule of
whole units that the transconductor's netlist states. The tail was not
changed. A whole unit a side would double the auxiliary current and move
gm_aux, the degeneration's drop and the auto-zero loop's unity-gain
frequency that note 1.19 set inside 40 kHz to 60 kHz. One shared whole unit
for both sides would change the degeneration current in the same way, and
two half units in series would add four devices to the drawn core. The
half-unit tail carries 0.774 uA a side at tt on the schematic against the
0.833 uA of half a unit (loops bench, aux_a1_ua, commit 3e7769b), and the
loop's unity-gain frequency stays within its window at five corners (note
1.25 and the autozero_unity row).

1.32 Crossings outside the corners
----------------------------------

The crossings record (make crossings at commit e098ebb, extracted core,
doc/crossings.rst) misses at 18 of its 40 crossings, and no fix was made.
The auto-zero loop's unity-gain frequency is gm_aux / (2 pi C_H), so it
is highest where the auxiliary pair is cold and the MIM capacitance low.
It reads 64 kHz to 73 kHz at -20 C with low passives, at both supplies and
every process, while the configurations' cold corners take high passives
(ss_cold, ff_cold) and the only low-passive corner is hot (ff_hot, 54.4
kHz). It reads 39.9 kHz at fs, 1.71 V, 85 C with high passives. The
folding sinks' drain voltage is smallest where fast or skewed NMOS meets
the largest I R of the high-poly sink resistors at 85 C, and the margin
there reads 2.2 mV (sf, 1.89 V) to 29.9 mV (tt, 1.71 V), while ss_hot, the
configurations' hot corner with high poly, keeps 37.8 mV. Bringing both
inside their limits needs a loop frequency that follows the MIM spread and
a vcn that tracks the sink's threshold at 85 C as well as its I R, and was
not attempted in this circuit.

2. The drawn core
=================

The core is drawn by layout/core.py from two blocks. The transconductor
block (layout/transconductors.py, layout/half.py, layout/input_array.py) lies
below y = 0 and the switch block (layout/switch_block.py, layout/switches.py,
layout/hold_array.py) above y = 6 um. Every net between them crosses on one
straight met2 run at the x that layout/floorplan.py fixes for it. The main
gates gp1, gn1, gp2 and gn2 cross there, while sum_p, sum_n and sum_cm stay
in the switch block. A2 is the mirror image of A1 about x = 0 in both
blocks. Each distinct device comes from the kit's generator through
layout/devices.py, and every wire is a straight run on one row's net track
or a vertical riser between tracks. The rings of each half close on its
devices, and layout/core.py stops if the core's box grows past that of the
first drawn core (432.25 um by 413.46 um at commit 9f7ca23).

Each hold site stacks a cap_mim_m3_2 of 25.65 um by 30 um (met4 bottom
plate, met5 top plate) over a cap_mim_m3_1 of 28.7 um (met3 bottom plate,
met4 top plate). Both MIMs of a site share the hold node's met4, and their
other plates are on vss, so each node holds six units of each kind in the
footprint of the first core's six. Two trial cells through signoff's
drc and lvs checks on a scratch configuration showed that the stack passes
both DRC decks and LVS, and how a folded resistor is written in the
schematic. LVS merges series resistors and compares their total length, so
one snake resistor of the kit matches a chain of N series segments as well
as one device of the total length. The netlists keep the circuit's form,
N segments.

The four input switches of a half stand mirrored about one axis, S_in and
S_sh of gp on its left and those of gn on its right, so gp and gn see the
same devices and risers with sum_p and sum_n exchanged. The gate tracks lie
on the two outer levels of the signal band and the summing tracks on the
next two, mirrored about the band's centre, with sum_cm on both middle
levels. layout/switches.py asserts this mirror image and that every dummy's
gate takes its switch's complementary phase. layout/input_array.py asserts
that each main gate track lies between two vss tracks, and it draws every
gate stub and pin riser to the same reach, so each gate crosses the other
gates' tracks alike.

The matching of the drawing is listed below.

=========================  ====================================================================
Part                       Drawing
=========================  ====================================================================
Main input devices         40 fingers of 10.15 um in one row, A1p A2n A2p A1n A1n A2p A2n A1p
                           five times, two dummies at each end, one n-well with its tap ring
                           set back until the outer active fingers are as far from its sides
                           as every finger is from its top and bottom (11.9 um), an n-tap strip
                           on li just above and below the row; fingers alternate in
                           orientation, so neighbours face source to source or drain to drain
Input array tracks         gp1, gn1, gp2 and gn2 each between two vss tracks, all as long as
                           the active row; each half's strip group ordered vss, fold_n, tail,
                           fold_p, vss; every stub and riser of a group crosses all of its
                           tracks, so neither half's tracks see more of the other's stubs
Auxiliary pairs            beside the main array, mirrored about the centre line, each side two
                           5 um fingers of l = 8 um about a shared drain; both tails' tracks
                           equally long
Hold capacitors            8 x 6 grid of stacked sites, the 24 active sites in its middle 6 x 4,
                           with a ring of dummy sites; all four nodes on one centroid
Hold joiners               both of a half equally long, each node's tracks run out to the outer
                           joiner, a vss guard beyond it as far off as the sheet on the other side
Folding sinks              whole units of sink_p and sink_n laid p n n p twice, the fifth pair
                           split into fingers of 14.475 um laid p n n p, so both sides share
                           one centroid; a p-tap in every gap between fingers
Steering devices           whole units laid p n n p
Degeneration resistors     one snake of five folds under each whole unit's source, a dummy
                           snake at each end of the row; each split unit on two series halves
                           of four folds, one under each finger; the auxiliary chain and the
                           vcn resistor in the same row
Top sources                one whole unit each, side by side (note 2.9)
yp and yn                  gate tracks equally long, each between two vss tracks, yp's stubs
                           as long as yn's; strip tracks equally long and mirrored about
                           balance in both bands; switch-block tracks of equal length on
                           levels mirrored about the hold group
S_in and S_sh              gp and gn switches mirrored about one axis per half, half-size
                           dummies on both sides, n and p
S_fb of each half          mirror images with equal diffusion on both hold nodes, vss shields
                           above and below the hold tracks over a span derived from them
Switch drivers             sources on met2 rails of their own, which meet the supply only at
                           its pin riser, apart from the tap strips that bias the switches'
                           bodies
cp and cn                  swap levels where both have run equally beside on_true, trimmed
                           on the extraction (note 2.8); a vss shield on met4 over the near
                           track and one under the far track, so both run beside vss alike
Control lines              on met2 channels above and below the switch rows, joined to the
                           switches by met3 risers; the on and sh lines run past both ends of
                           the input switches, so both gate pins cross them; the drivers'
                           risers beyond the coupling halo of the summing risers
=========================  ====================================================================

The figures of the drawn core at commit 5387b44, which follows the netlist
of commit e6e548c (wider NMOS cascodes, a narrow vcn diode), are listed
below. The box and area are printed by python3 layout/core.py, the rest
comes from the run signoff run signoff/core.toml -j 2 at that commit, which
gave SIGNOFF PASS. The capacitances are summed from its extracted netlist.
The rows marked with commit 6134670 come from signoff extract
signoff/core.toml core at that commit (note 2.8), and the hold_step rows
from signoff run signoff/core.toml -j 2 on that drawing, which gave SIGNOFF
PASS. The phase-net row is the largest difference between a phase net's
coupling to the p and to the n member of sum_p and sum_n, cp and cn, and
each half's gp and gn, yp and yn, hp and hn.
The hold capacitance is the MIM units at the typical corner's 2 fF/um2 and
0.19 fF/um plus the extracted wiring of the node.

==================================  ==============================================
Figure                              Value
==================================  ==============================================
Box                                 432.25 um by 411.79 um
Area                                177,994 um2 (first drawn core 178,718 um2)
DRC errors                          0 in KLayout's deck, 0 in Magic's full rules
LVS                                 match, 364 devices, 16 ports (282 devices and
                                    116 nets after merging)
C(gp1, sum_p), C(gn1, sum_n)        4.630 fF, 4.630 fF
C(gp2, sum_p), C(gn2, sum_n)        4.630 fF, 4.630 fF
C(gp1, sum_n), C(gn1, sum_p)        0.317 fF, 0.325 fF
C(gp2, sum_n), C(gn2, sum_p)        0.317 fF, 0.325 fF
gp1, gn1, gp2, gn2 wiring           69.1 fF, 68.8 fF, 70.1 fF, 69.8 fF
Tails, A1 and A2 wiring             85.7 fF, 82.6 fF
fold_p, fold_n wiring, A1           155.3 fF, 155.7 fF
fold_p, fold_n wiring, A2           154.1 fF, 155.8 fF
fold_p, fold_n to the tail, A1      13.3 fF, 14.0 fF
fold_p, fold_n to the tail, A2      12.9 fF, 14.0 fF
yp1, yn1 wiring                     54.4 fF, 55.4 fF
tail_auxiliary_p, _n wiring (A1)    25.24 fF, 25.64 fF
Hold capacitance hp1, hn1           20.205 pF, 20.205 pF
Hold capacitance hp2, hn2           20.203 pF, 20.204 pF
Hold wiring hp1, hn1, hp2, hn2      829.0 fF, 829.4 fF, 826.7 fF, 827.5 fF
cp, cn to on1_true                  0.515 fF, 0.515 fF (commit 6134670)
cp, cn wiring                       47.0 fF, 46.6 fF (commit 6134670)
Phase nets, p against n members     0.003 fF at most (commit 6134670)
hold_step, 8 samples, tt            2.69 uV at most, limit 25 uV (commit 6134670)
hold_step, ss_cold, ss_hot          2.28 uV, 2.42 uV (commit 6134670)
hold_step, ff_hot, ff_cold          3.48 uV, 2.46 uV (commit 6134670)
==================================  ==============================================

tests/test_core_coupling.py makes the extraction with signoff extract
signoff/core.toml core and holds each gate's coupling to each summing node
within 0.5 fF of the other three gates' (own node and other node alike).
It also holds each phase net of both halves (the driver input, middle, true
and bar nets of on, sh and az) to the same coupling within 0.02 fF on the p
and n member of each of those pairs.
What the drawing still leaves unequal is listed here. A1's tail carries
3.1 fF more than A2's, to vdd, because the outer active fingers are A1p,
whose sources face the dummies. yn carries 1.0 fF more than yp, mostly to
vss and vdd. Only the fifth sink pair is split into fingers (note
2.7), and the steering devices are whole units, whose p n n p order
already gives both sides one centroid. The array keeps its 6 x 4 active
core and was not reshaped to the switch block's width. The mirror symmetry
that makes hp and hn of a half alike needs four active rows, a wider array
of three rows loses it, and one of fourteen columns leaves no room for the
joiners in the box's width.

With the core extracted at commit 5387b44 and the other blocks as
schematics, signoff sim signoff/moipong.toml pingpong --corner ff_cold -j 2
gave a hand-over kick of 7.50 uV at 0.50 V, 7.56 uV at 0.40 V and 7.39 uV
at 0.70 V, against 10 uV. At commit 8bb3484, on the netlist of commit
71a438e, the same run gave 7.49, 7.54 and 7.39 uV. The kick of each
direction of hand-over was not read, because the bench's post script in
this branch prints only the largest.

The core's own row in signoff/core.toml is hold_step, the larger step of
the two hold pairs across each half's first hold, with the whole amplifier
and the sequencer around the extracted core. It is the layout's share of
the residual offset. The offset budget allows 5 uV at the input for the
charge that S_fb leaves, which is 25 uV at the hold pair at the 1/5 ratio
of the auxiliary to the main pair, and every one of 8 mismatch samples at
each corner must stay within it. Without mismatch the figure measures only
what the drawing adds, because the schematic's two hold nodes of a half are
identical.

Each failure met while drawing the core for the stacked hold capacitors and
the new circuit is kept below with its cause and fix. The failing runs were
made on working states between the commits named, and were not kept.

2.1 Stacked MIM against the cap2m rules
---------------------------------------

In the first trial cell, a cap_mim_m3_2 of 28.7 um over a cap_mim_m3_1 of
the same size failed Magic's cap2m.11 (280 marks, cap2m closer than 1.34 um
to met4 of another net, here the lower MIM's vss strip) and cap2m.8 (35
marks, via4 over via3). LVS matched. In the core, the upper MIM's cap2m
edge then ran across the lower MIM's via3 array (cap2m.8, 48 marks), and
KLayout's deck flagged every met4 that touches a cap2m within 1.2 um of
another such met4 (cap2m.2b and cap2m.2b_a, 88 marks each), which the hold
tracks and the dummies' strips were. The upper MIM is now 25.65 um wide and
as far right as its met4 may go beside the strip, the lower MIM takes its
via3 over the middle 20 % of its plate and the upper one its via4 over the
right 30 %, tracks and shields stand 1.2 um off every plate and each other,
the dummies of the bottom and top rows are bridged into one piece, and the
dummies on the left keep their strips apart. Both decks then passed
(signoff run signoff/core.toml --only drc,lvs, commit 4b2889d).

2.2 Folded resistors shorter in the extraction
----------------------------------------------

Magic extracts a snake resistor as its folds' total length less a loss at
the corners. Four folds of 71.3 um came out 281.43 um against 285.2 um in
the schematic and four folds of 17.825 um came out 67.88 um against 71.3 um,
so LVS failed on size. The loss depends on the fold count alone. It is
3.77 um at four folds, 3.64 um at five, 2.86 um at eleven and 1.69 um at
twenty, each measured in a trial cell at two fold lengths. layout/half.py draws each fold
long enough to make up that loss, so the unit extracts as 71.36 um.

2.3 Latch-up rule on the wide sinks
-----------------------------------

The new folding sinks, cascodes and CM loads are single fingers of
28.95 um. Their middles lay more than 15 um from the ring's taps, and
Magic's LU.2 marked 90 places. A p-tap strip under the row left the same
90 marks, 15.1 um from both ends of each finger. A p-tap now runs up every
gap between the NMOS fingers on li, joined by the strip under the row to
the ring, and the single implant cover over the row gave way to each
device's own, as the taps' p implant sits between them.

2.4 Tap li short of the ring
----------------------------

The first tap strip under the NMOS row stopped its li 0.04 um short of the
ring's li at both ends, under the 0.17 um li spacing (li.3, 4 marks in
KLayout's deck, 40 in Magic's). The strip's li now runs the whole length
and merges with the ring's.

2.5 Met3 pads at the output swap
--------------------------------

Where cn drops to met2 and rises again at the swap of cp and cn, the met3
between its via2 and via3 was one cut's pad, 0.144 um2 against the minimum
area of 0.24 um2 (m3.6 in KLayout's deck, 4 marks; met3.6 in Magic's, 12).
Each pad is now 0.4 um by 0.7 um.

2.6 Latch-up rule across the input array's tracks
-------------------------------------------------

With ten gate tracks and ten strip tracks round the input row, the middle
of every input finger lay more than 15 um from the array ring's n-tap, and
Magic's LU.3 marked 74 places (signoff run signoff/core.toml --only drc,lvs,
working state before commit 5b7c3a9). An n-tap strip on li now runs just
above and just below the row from one side of the ring to the other, clear
of the gate contacts and of the p implant, and the stubs cross it on met1.

2.7 Every sink unit split in two fingers is too wide
----------------------------------------------------

Splitting all 19 degenerated units (sinks, steering devices, CM diodes and
the replica) into fingers of 14.475 um laid p n n p in the one NMOS row
made 43 devices of 6.33 um pitch, and the core came out 579.47 um wide
against the box's 432.25 um (python3 layout/core.py on a working state
after commit 743b5c1, DRC and LVS clean). The row holds about 33 devices
within the box. Whole units now stand p n n p, sink_p_1 sink_n_1 sink_n_2
sink_p_2 and again for units 3 and 4, steer_p_1 steer_n_1 steer_n_2
steer_p_2, and only the fifth sink pair is split into fingers laid p n n p.
Each finger weighs half a unit, so the p and n sinks still share one
centroid. The split unit's fingers have their sources joined, and its
resistor is two series halves of four folds, one under each finger, which
LVS merges back into the schematic's unit, so ip/ is unchanged. A split of
every unit into stacked fingers, two per column, would fit the width, but
each column's upper finger would need met3 to pass the lower one and a
second resistor row, which the height does not allow.

2.8 Phase lines coupled to sum_p and cp alone
---------------------------------------------

With the core extracted at commit f7ad13c, the pingpong bench gave a
hand-over kick of 6.4 uV to 7.5 uV at tt and ff_cold, of one sign for both
directions of hand-over, while the schematic core gave 0.3 uV. Summed over
the extracted netlist, each half's sh_bar coupled 0.301 fF to sum_p and
0.009 fF to sum_n. The sh driver stood left of the input switches, and its
sh_bar riser ran 7.6 um from the sum_p riser at the group's left end,
inside the extraction's 8 um coupling halo, while the sum_n riser at the
right end had no driver beside it. The sh driver now starts at x = -43 um
instead of -40 um, which puts that riser 10.6 um from sum_p's.

The same sum gave cp 0.064 fF from sh_true and 0.046 fF from sh_bar against
nothing for cn, and 0.696 fF from on_true against 0.727 fF for cn. The sh
lines run only over the stretch where cp is the output track next to the
phase channel. A vss shield on met4 now lies between that track and the
channel over the tracks' whole run, and it took the sh lines' coupling to
0.002 fF. With the shield, runs of equal length under the on_true line
still left cn 0.05 fF more of on_true than cp, a residue whose place was
not found. Moving the output swap 12 um toward the switches evens it, a
trim set from the extraction (SWAP_TRIM in layout/switches.py). The shield
alone gave cp 4.7 fF more to vss than cn, because cp then ran beside it
over twice cn's length. A second shield under the far track, with both
tracks starting at the same x, gives each track vss along one side over
the same length.

The extraction and the pingpong runs before and after the fix are listed
below. Each run is signoff sim signoff/moipong.toml pingpong --corner
tt,ff_cold -j 2 with the core extracted and the other blocks as schematics,
and the commit heads its column. Each kick is the largest over 0.40 V,
0.50 V and 0.70 V of input common mode, for the hand-over from A2 to A1 and
from A1 to A2 in turn.

==================================  ===============  ===============  ===============
Figure                              f7ad13c          83a0860          6134670
==================================  ===============  ===============  ===============
Output shields                      none             over near track  both sides
C(sum_p, sh1_bar), C(sum_n, ...)    0.301, 0.009 fF  0.009, 0.009 fF  0.009, 0.009 fF
C(cp, on1_true), C(cn, ...)         0.696, 0.727 fF  0.510, 0.512 fF  0.515, 0.515 fF
cp, cn wiring                       33.5, 33.0 fF    41.9, 37.3 fF    47.0, 46.6 fF
Largest phase-net pair difference   0.292 fF         0.003 fF         0.003 fF
Kick at tt, A2 to A1, A1 to A2      6.54, 6.48 uV    0.54, 0.52 uV    0.54, 0.52 uV
Kick at ff_cold, the same           7.56, 7.46 uV    0.45, 0.45 uV    0.44, 0.44 uV
handover_settle_us, tt              1.57 to 1.60     0                0
handover_settle_us, ff_cold         1.67 to 16.67    0                0
idd_ua at tt, ff_cold (0.50 V)      174.8, 176.2     174.8, 176.2     174.8, 176.2
==================================  ===============  ===============  ===============

Commit 6134670 is the drawing of this note. The top sources stay whole
5.85 um units, one device each, and the netlists in ip/ are unchanged. On
that drawing, signoff run signoff/core.toml -j 2 gave SIGNOFF PASS with
DRC clean, LVS matched (364 devices, 16 ports) and hold_step at most
3.48 uV (ff_hot) over 8 samples at each of the five corners, against 25 uV.

2.9 Top sources in half-width fingers
-------------------------------------

The first drawing for the mirror-symmetric network split each top source
into two fingers of 2.925 um, laid p n n p, so that the two sources would
share one centroid. LVS merged the fingers into the schematic's one unit
of 5.85 um, and every check passed. The extraction, however, simulates
each finger as a device of its own width, and a 2.925 um PMOS falls in
another width bin of the kit's model and carries more current per um at
the same gate. With the extracted core at commit 5387b44 the supply
current at tt was 200.6 uA against 172.9 uA on the schematic, the folded
outputs sat 15 mV above vcmc, and the output common mode 40 mV below the
input's, at the edge of the output CM loop's range. An operating point of
the schematic with only the two top sources split in the same way gave
196.6 uA and moved the folded outputs by 13.3 mV, while splitting the
fifth sink pair into fingers of 14.475 um moved them by 0.1 mV. Each top
source is drawn again as one whole unit of 5.85 um (commit f7ad13c), and
the pingpong bench on the extraction then gave 174.8 uA at tt
(signoff sim signoff/moipong.toml pingpong --corner tt at that commit).
The two top sources of a half stand side by side and are not interleaved,
because a common centroid needs two whole units a side, which would
double their current.
