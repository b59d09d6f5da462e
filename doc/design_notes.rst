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

With L = 1 um in the output stage's load devices the non-dominant pole sat
too low for the differential phase margin. The loads now use L = 0.5 um.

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
