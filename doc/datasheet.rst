=========================================
moipong auto-zeroed gain stage, datasheet
=========================================

1. Description
==============

moipong is a fully differential gain stage of 20 V/V for the biopotential
front end of a wearable ECG and EEG chip on SKY130. It sits behind the
electrode input buffer, runs from one supply of 1.71 V to 1.89 V between
-20 C and 85 C, and holds its input offset under 60 uV without trim.

Two matched folded-cascode transconductors, A1 and A2, take turns. While
one drives the shared Miller output stage, the other has its main inputs
shorted and nulls its own offset through an auxiliary input pair, whose
correction is held on four 20 pF MIM capacitors (ping-pong auto-zero). The
specification names cap_mim_m3_1 hold capacitors. Each hold node here is
six sites of a cap_mim_m3_2 stacked over a cap_mim_m3_1 of the same
footprint, so that 20 pF fits where the cap_mim_m3_1 units alone give
10 pF, and the node's met4 is shared by both MIMs of a site. At
each change-over the incoming half joins the output before the outgoing
half leaves, so the signal path is never broken. A sequencer in
sky130_fd_sc_hd cells turns a 30 kHz clock into six ordered switch phases
and holds four tester modes, in which a production tester reads the
residual offset of each half on its own.

2. Block diagram
================

The diagram below shows the signal path with A1 online and A2
auto-zeroing. At each clock edge the halves change places.

::

               Rin                     S_in1p         +-----------+  S_out1
    inp  ---/\/\/\---+------ sum_p -----o o-- gp1 ----|    A1     |---o o---+
                     |                                |  online   |         |   +--------------+
    inn  ---/\/\/\---|-+---- sum_n -----o o-- gn1 ----| hp1, hn1  |         +---| output stage |--- outp
                     | |               S_in1n         +-----------+             | Miller, CM   |--- outn
                     | |                                                        +--------------+
                     | +-- 1 Mohm --+                 +-----------+
                     |              +- sum_cm --o o---| gp2, gn2  |  S_fb2 closed
                     +---- 1 Mohm --+     S_sh2p,n    |    A2     |  (auto-zero)
                                                      +-----------+
    Rf = 21 x 20 kohm from sum_p to outn and from sum_n to outp

    clk, rst_n, mode[1:0] --> sequencer --> on1 sh1 az1 on2 sh2 az2 online
    iref 10 uA --> bias --> currents to A1, A2, output stage and CM loops, vcmc

The switch network is mirror-symmetric. Each half has two identical S_in
switches, gpK to sum_p and gnK to sum_n, and while it auto-zeroes both of
its main gates are joined to sum_cm through two identical S_sh switches.
sum_cm is the mid-point of a 1 Mohm pair across the summing nodes, so a
half nulls its offset at the common mode that it meets online, and every
switching event on sum_p has a twin on sum_n. S_sh closes only after S_in
has opened, so no gate is ever joined to both summing nodes. The output
common mode follows the summing-node common mode, so no DC current flows
in Rin and Rf.

3. Pins
=======

The analog cell moipong has the pins listed below.

============================  =========  =============================================
Pin                           Direction  Function
============================  =========  =============================================
vdd, vss                      supply     1.71 V to 1.89 V
inp, inn                      input      amplifier inputs, through the on-chip Rin
outp, outn                    output     differential output, 5 pF per side
iref                          input      10 uA reference current into the bias block
on1, sh1, az1, on2, sh2, az2  input      switch phases from the sequencer, 1.8 V logic
============================  =========  =============================================

The sequencer has the pins listed below.

==================  =========  ==================================================
Pin                 Direction  Function
==================  =========  ==================================================
clk                 input      30 kHz phase clock, boundaries on both edges
rst_n               input      reset, asserted low, released through two flip-flops
mode[1:0]           input      tester mode, synchronised by two flip-flops
on1, sh1, az1       output     close both S_in1 and both S_out1, both S_sh1, both S_fb1
on2, sh2, az2       output     close both S_in2 and both S_out2, both S_sh2, both S_fb2
online              output     0 while A1 is online, 1 while A2 is
==================  =========  ==================================================

4. Operating conditions
=======================

The part is specified over the conditions below. Every figure of section 7
holds over supply and temperature at the corners that its row names, and
over the input common mode as stated after the table.

=============================  ==================  ========================================
Quantity                       Range               Note
=============================  ==================  ========================================
Supply                         1.71 V to 1.89 V    one supply for analog and sequencer
Temperature                    -20 C to 85 C
Input common mode              0.40 V to 0.70 V    0.50 V in the specification's benches
Output common mode             equal to the input
Reference current              10 uA               into iref, from its own supply
Phase clock                    30 kHz              each half online for 16.7 us
Source resistance              1 kohm per side     part of the gain, 20 (Rin + 1 kohm) = Rf, section 4.1
Load                           5 pF per output
=============================  ==================  ========================================

The input common-mode range of 0.40 V to 0.70 V rests on five rows of the
project's own, which run at both ends of it: input_range_gain (pingpong
bench at ss_cold and ff_hot), input_range_offset_a1 and
input_range_offset_a2 (16 mismatch samples at ss_cold),
input_range_saturation and input_range_stability (loops bench at every
corner). Every other row ran at 0.50 V only, among them noise, droop,
startup, the unity-gain frequency and the stability of the CM and
auto-zero loops.

4.1 Gain with another source
----------------------------

The gain is set by Rf / (Rin + Rs), with Rin one 20 kohm unit and Rf 21
units, so the source resistance Rs of each side is part of it and 1 kohm
gives 20 V/V. The table below gives the gain at tt for other sources, from
the pingpong bench with rsource set (signoff sim signoff/moipong.toml
pingpong --corner tt --at rsource=1m,500,2k,5k --at vcm=0.5, at commit
e098ebb, core extracted). Its gain error is taken against the same run's
resistor ratio, as the gain_error row takes it. The specification's 19 to
21 V/V holds from 0 to about 2.1 kohm, and the resistors' own spread over
the corners moves Rf and Rin together, not Rs.

=====================  ============  ======================  ============
Source per side        Gain          Rf / (Rin + Rs), run    Gain error
=====================  ============  ======================  ============
0 (1 milliohm in run)  20.999 V/V    21.000                  0.0051 %
500 ohm                20.486 V/V    20.487                  0.0050 %
1 kohm                 19.998 V/V    19.999                  0.0049 %
2 kohm                 19.087 V/V    19.088                  0.0047 %
5 kohm                 16.794 V/V    16.795                  0.0041 %
=====================  ============  ======================  ============

The 1 kohm line is the tt figure of the .ci/run at commit f4ab8ad.

5. Operation and modes
======================

5.1 Switch phases
-----------------

A tapped line of kit delay cells inside the sequencer orders the six
phases. When A2 goes online, its feedback switch opens first (the sampling
instant of its correction), then its short opens, then it joins the
output, and only then does A1 leave the output and start its own
auto-zero. The same order holds with the halves exchanged. Each tap is six
cells, at least 1.5 ns at the fast corner, and the phase register moves
only when the whole line has settled, so no switch pulse is ever shorter
than one tap.

At each boundary the output kicks while the incoming half takes over and
the outgoing half starts its auto-zero, and the closed loop settles it.
Since the switch network is mirror-symmetric, every switching event on
sum_p has a twin on sum_n. Device mismatch is not cancelled. While a
half auto-zeroes, its output pair rests at about 20 times its raw offset
(the inverse of the auxiliary-to-main gm ratio, 1/19.1 to 1/19.8 on the
schematic at commit 1c83644, design notes, note 1.19), and S_out shares
that charge onto the output stage when the half joins. On a part with
mismatch each kick is therefore far larger than the table below and than
the project's 10 uV row.

The table below is for a part without device mismatch. It gives the
largest kick after both halves have been zeroed, referred to the input,
over both directions of hand-over, at each corner and input common mode
(handover_kick_uv of the pingpong bench in the .ci/run at commit f4ab8ad,
core extracted). Without mismatch the output stays within 1 uV (at the
input) of its settled level throughout at every point (handover_settle_us
reads 0), and the two directions differ by at most 0.03 uV.

========  ===========  ===========  ===========
Corner    0.40 V       0.50 V       0.70 V
========  ===========  ===========  ===========
tt        0.54 uV      0.52 uV      0.49 uV
ss_cold   0.44 uV      0.42 uV      0.42 uV
ss_hot    0.73 uV      0.70 uV      0.68 uV
ff_hot    0.91 uV      0.86 uV      0.81 uV
ff_cold   0.44 uV      0.42 uV      0.40 uV
========  ===========  ===========  ===========

The project's row holds this kick to 10 uV. The model's ripple at the
clock takes this kick without mismatch, so it leaves out the larger kick
of a part with mismatch.

5.2 Modes
---------

The four modes are selected on mode[1:0] as listed below. A held mode
takes effect only at a boundary that ends an auto-zero of the half to be
held lasting a whole clock period, that is, one during which a clock edge
passed without a boundary. A half that is auto-zeroing when its held mode
is selected therefore stays off the output for one more half-period before
it goes online and holds.

=========  ================  =================================================================
mode[1:0]  Name              Behaviour
=========  ================  =================================================================
00         normal            the halves change places at every clock edge
01         A1 held online    A1 stays online after a whole-period auto-zero, A2 keeps auto-zeroing
10         A2 held online    A2 stays online after a whole-period auto-zero, A1 keeps auto-zeroing
11         freeze            every switch is held as it stands, with the clock stopped
=========  ================  =================================================================

After reset A1 is online and A2 auto-zeroes. In normal mode the first
auto-zero of each half after reset starts from no correction and spans a
whole clock period, because the sequencer holds the boundary that would
end it until a settled clock edge has passed during it. A1 is online
without a correction until A2's first auto-zero ends, and A2 then stays
online for a whole period while A1 makes its own, so the output carries
both halves' corrections from the second boundary after reset on. Every
later auto-zero lasts one half-period. A2's first auto-zero counts the
clock edges made while reset is asserted, so a host that clocks the part
quickly out of reset must hold reset for a whole period first. The phase
moves under reset only at a clock edge with the tap line settled. The logic has no time
reference longer than its 16.5 ns tap line, so it tells a clock runt from a
real edge only by that line. One runt while a held mode is entered is
tolerated, but two successive runts can end an auto-zero early, so the
clock must be free of runts while a held mode is entered.

5.3 From power-up to a corrected output
---------------------------------------

The sequence below runs from the supply ramp to the first output that
carries both halves' corrections, with the 30 kHz clock. The figures come
from the startup bench in the .ci/run at commit f4ab8ad, where the supply
ramps over 10 us with the reference present and the clock starts at
12 us.

================================================  ==========================================
Event                                             Time
================================================  ==========================================
supply at its final value                         10 us
bias and both CM loops within 1 %                 12.4 us to 15.6 us after the ramp (startup)
A1 online without a correction                    from the release of reset
A2's first auto-zero ends, A2 online corrected    one whole clock period after the release
A1's first auto-zero ends, both halves corrected  one more whole clock period
================================================  ==========================================

After reset the first auto-zero of each half starts from no correction and
spans a whole clock period, so at 30 kHz A2 holds 33.3 us after the
release and A1 66.7 us after it, and from then on every half that goes
online carries its correction. In the startup bench the sequencer's record
of a whole period is unknown in simulation until the fourth clock edge, so
A2 first holds at 78.7 us and A1 at 112 us (first_hold_a2_us and
first_hold_a1_us at every corner). The first held offset of each half
lies within 3.0 uV of the level that later auto-zeroes settle to, and the
auto-zero loop's finite gain leaves at most 7.7 uV of a raw offset of
2.5 mV, both at the shortest whole period of 24 us (autozero_residual and
autozero_gain_residual, residual bench, every corner).

6. Production test
==================

The residual offset of each half is read in the two held modes with both
inputs at the common mode. The tester sets mode 01, waits for A1 to be
held online, and captures the differential output; it then does the same
in mode 10 for A2. The procedure in tester/procedure.py takes the two
captures and returns each half's offset with its sign, referred to the
input by the noise gain of 21.42, which is 1 + Rf / (Rin + 1 kohm) with
the summing nodes' 1 Mohm tie to sum_cm added. A missing capture, a capture in the wrong
mode, one that is too short, non-numeric or saturated raises an error and
returns nothing.

A capture is the differential output (outp minus outn, in volts) sampled
at a fixed interval from the moment the held half is online and its input
is steady. The procedure skips the first 8 us of each capture, which is
nine time constants of the closed loop, averages the next 4 us and divides
by 21.42. It needs at least 8 samples in the averaged stretch, so a digitiser
of 2 MS/s or faster, and it refuses a capture with any sample beyond
0.5 V, where the output leaves its linear range at 0.40 V of common mode.
The tester may clock reset and the mode change with a burst of fast edges,
because the synchronisers need only edges, but the held half's auto-zero
must then run for a whole period of the 30 kHz clock before the hold.

One read carries the white noise of the online path averaged over the
4 us stretch, and the noise that the held half sampled onto its hold
capacitors at its last hold, which no averaging within one hold removes.
With e_n the white density of the online path (noise row) and sigma_s the
sampled sigma per hold at the input (sampled_sigma, model bench), one
held-mode read scatters by

::

    sigma_read = sqrt(sigma_s^2 + e_n^2 / (2 x 4 us))   rms, referred to the input

At tt the model bench gives sigma_s = 6.34 uV and e_n = 20.9 nV/rtHz at
100 kHz (sampled_sigma_uv and noise_online_a1_nv of the model bench in
the .ci/run at commit f4ab8ad), which makes sigma_read 9.7 uV rms.

The procedure was checked by the tester bench on the transistor circuit
with the extracted core and the sequencer in co-simulation. The bench puts
1 mV of each sign in series with one half's online input only, behind its
S_in switch, so the half's own auto-zero cannot remove it, and reads both
halves in one run. The largest read-back error over both signs and both
halves is given in section 7 (tester_readback), and the other half's read
moves by less than 0.002 % of the injected step.

The droop of each half's hold capacitors is read in the same held modes.
The tester takes two captures in each held mode a known time apart, 1 ms
as in the droop row, and gives each capture the tester's time of its
first sample (a start line in the capture file). The procedure returns
each half's droop rate referred to the input, with its sign, as the change
of the settled level between the two captures divided by 21.42 and by the
time between the two averaged stretches. It needs exactly two captures of
each held mode, in the order taken and not overlapping, and a capture
without a start time, too short, non-numeric or saturated raises an
error. Both captures of one hold carry the same sampled noise, which drops
out of the difference, so the white noise of the online path leaves
sqrt(2) e_n / sqrt(8 us) on the change, 10 uV rms at tt with the figures
above, which is 10 uV/ms over 1 ms. The flicker noise of the held half
between the captures adds to it and was not estimated.

The droop read-out was checked by the tester bench's droop run on the
extracted core (tester_droop_readback in the .ci/run at commit f4ab8ad,
tt). The bench drives 2 nA into hp1 while A1 is held, which ramps the hold
pair at 97.8 mV/ms (20.4 pF a node) and A1's input offset at 4.932 mV/ms,
and the procedure reads 4.931 mV/ms from captures 100 us apart, 0.013 %
low. The reference is the same run's output slope in simulator time
divided by the output per input volt of a 1 mV step on A1's series source,
21.42 V/V, so that no constant of the procedure enters it. A2's read in
the same run is -0.10 uV/ms against its own reference of -0.02 uV/ms. The
injected rate is a hundred times the droop row's limit, so that it stands
far above the bench's numerical floor over the short interval that keeps
the run at about 25 s of CPU.

7. Characteristics
==================

The tables below give the worst figure of every row over the corners that
it names, from one whole sign-off run of both configurations, the .ci/run
on a clean clone at commit f4ab8ad on 2026-12-23, which ended SIGNOFF PASS
for both with nothing in signoff/pending. They run at five corners, the
specification's four and the project's ff_cold. The tables are written
from that run's spec tables by benches/datasheet_table.py, and each row
says where its worst figure fell and where the figure came from. Figures
of the transistor benches come from the whole amplifier, where the core is
simulated from its Magic extraction (capacitance only) and the other
blocks from their schematics with estimated wire loads. The pingpong,
offset, droop, startup, residual, core_hold and tester benches are
transients with the sequencer acting in co-simulation. The loops and noise
benches are static decks, whose switches stand in one fixed state with the
online half's hold nodes clamped through 1 Gohm to the levels that its
auto-zero leaves, so no switching enters their figures. The sign-off
command's status for the rows of signoff/moipong.toml reads "on the
schematic" because those blocks are schematics, while each run's cell
netlist opens with the extracted core. Model figures come from the
behavioural model, whose parameters are simulated at the same corner on
the same netlists. The model's gain error is held against each half's gain
error in a ping-pong transient of the whole amplifier that the model bench
runs itself, and never against the static deck that gives its open-loop
gain or the hold pair's tracking. The sequencer's rows come from its RTL
in Icarus and from the OpenROAD flow. Noise figures are estimates from
.noise in a static state, because ngspice has no periodic noise analysis.

.. include:: datasheet_results.rst

The white density of the noise row is that of the online path at 100 kHz.
The noise that each hold samples onto the hold capacitors is held for a
half-period, so below the clock it adds a low-frequency density of
sigma_s / sqrt(f_clk), 31.5 to 41.8 nV/rtHz over the five corners
(sampled_density_nv of the model bench, same run), beside the 17.6 to
24.6 nV/rtHz of the online path at 100 kHz. Added in power at 100 kHz, where
the sampled term has fallen by the sinc of its hold, it gives the
noise_total row, at most 25.6 nV/rtHz. The stretch row low_frequency_noise
gates nothing. Its model figure includes the feedback resistors and is
0.44 uV to 0.553 uV from 0.5 Hz to 100 Hz over the five corners, and the
project's row low_frequency_noise_bound holds it to 1 uV.

The residual bench's sum of the first auto-zero's settling and the finite
loop gain's residual, the first held offset after a raw offset of 2.5 mV,
is 10.6 uV at ss_hot and 3.8 uV to 7.7 uV at the other corners (residual_uv,
same run). No row holds the sum, since the plan gives each part its own
budget (design notes, note 1.30).

The sequencer's flow in the same run also gave the smallest tap of the
delay line at the fast corner, 2.04 ns against the 1.5 ns that the
simulation model of the tap cells assumes, and the whole line's largest
delay at the slow corner, 79.0 ns, which is far inside the 16.7 us
half-period. The hold slack at the fast corner is the smallest margin of
the flow, 0.085 ns.

The records too long for CI come from the model and are given in the model
records, sections 1 to 3, made by `make model-records` on 2026-12-23 at
commit 426e017 on the extracted core. At tt the noise from 0.5 Hz to 100 Hz
falls from 1.20 uV at a 3 kHz clock to 0.49 uV at 30 kHz and 0.35 uV at
300 kHz, and the static closed loop deviates from a straight line by
3.9e-5 % of a 1.2 V output range. The offset histogram of section 8 comes
from 200 fixed-seed samples at tt on the extracted core (README, section
2.1), with a mean plus 3 sigma of 10.9 uV for A1 and 11.3 uV for A2.

8. Typical curves
=================

The closed-loop gain below is that of the static circuit at tt with each
half online, from the model bench's run at tt on the extracted core
(`make datasheet-curves` on 2026-12-23 at commit 426e017, written by
benches/plot_datasheet.py). The gain is 26.0 dB (20 V/V), flat to about
100 kHz.

.. image:: gain_frequency.png
   :width: 80%

The input-referred noise density below comes from the same run. The solid
curve is .noise of the static circuit with A1 online, without the
feedback resistors. The dashed curve is the model of the running part,
where auto-zero removes the flicker noise below the clock and the noise
sampled on the hold capacitors at each hold adds to the online path's
white noise, for a floor of about 42 nV/rtHz up to 15 kHz (36.6 nV/rtHz of
sampled density at tt, model records, section 1).

.. image:: noise_density.png
   :width: 80%

The histogram below gives the offsets of both halves after one auto-zero
and hold, 200 fixed-seed mismatch samples at tt on the extracted core
(the commands of `make montecarlo` on 2026-12-23 at commit e098ebb,
written by benches/montecarlo.py). Mean plus 3 sigma is 10.9 uV for A1 and 11.3 uV
for A2, and the offset drifts by at most 0.059 uV/C at mean plus 3 sigma
from -20 C to 85 C.

.. image:: offset_histogram.png
   :width: 80%

The model's noise from 0.5 Hz to 100 Hz against the phase clock is shown
below (`make model-records` on 2026-12-23 at commit 426e017, written by
model/records.py). The part runs at 30 kHz.

.. image:: model_noise_clock.png
   :width: 80%

9. Layout of the core
=====================

The core holds A1, A2, the switch network and the hold capacitors. Its 40
main input fingers lie in one common-centroid row with two dummies at each
end inside one n-well and its guard ring. The 24 hold sites (each a
cap_mim_m3_2 stacked over a cap_mim_m3_1, six for each node of about
20 pF) lie in one common-centroid array with a ring of dummy units, and
both S_fb switches of a half are mirror images, so both hold nodes carry
the same diffusion. The four input switches of a half stand mirrored about
one axis, so gpK and gnK see the same devices with sum_p and sum_n
exchanged, and every phase line couples alike onto the p and n member of
each signal pair within 0.003 fF in the extraction
(tests/test_core_coupling.py). Its area is 177,994 um2 (432.25 um by
411.79 um, printed by layout/core.py at commit f4ab8ad). DRC and LVS of
the core ran in the .ci/run at that commit. Antenna rules are not run on
any part, and density rules are not run on the core. The picture below is
written by layout/plot_core.py.

.. image:: core_layout.png
   :width: 100%
