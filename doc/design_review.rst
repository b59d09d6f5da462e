=======================================
moipong design review
=======================================

1. Findings on the plan
=======================

The plan was reviewed before any design work by readers who had only the
requirements and the plan. Each finding below was shown with a failing case
and fixed in the plan. The last column names the run or test that covers it
in this project, and says plainly where that run is not built yet.

The findings of the first review are listed below.

====  ==========================================================  ========  ==================================================  =====================================================
No.   Failing case                                                Severity  Fix                                                 Covered by
====  ==========================================================  ========  ==================================================  =====================================================
R1    Plain PMOS input pairs need 1.1 V of gate drive at          serious   Input pairs in pfet_01v8_lvt, input common mode     loops bench prints the saturation margin of every
      ss_cold, which leaves no tail headroom at 1.71 V.                     0.5 V.                                              device; project row saturation holds it at 0 or
                                                                                                                                more at every corner
R2    Switches on nodes near 0.9 V sit in the transmission-gate   serious   Every switched node at or below 0.6 V at ss_cold,   loops bench prints ron_in_ohm and ron_fb_ohm;
      dead band and reach hundreds of kilohms.                              weak-inversion output NMOS, NMOS sized alone for    stability_autozero row
                                                                            on-resistance.
R3    Zero-delay kit delay cells in simulation move all six       serious   Tap-cell simulation model with the fast-corner      tests/test_sequencer.py and the sequencer bench
      phases at once, so no bench sees the real edge order.                 minimum delay; flow keeps the cells.                (sequencer_bench row) check order and minimum gap;
                                                                                                                                the flow bench prints the smallest tap at the fast
                                                                                                                                corner (2.04 ns against the model's 1.5 ns, .ci/run
                                                                                                                                at commit f4ab8ad)
R4    Reset puts an unzeroed half online, a held mode can hold    serious   p changes only when the line has settled, a flag    sequencer_bench row (2040 cases of reset, mode
      a raw offset, and a runt can close az on a floating node.             per half records an auto-zero that spanned a        change and clock stop in 0.5 ns steps) and
                                                                            whole clock period, held modes start only after     tests/test_sequencer.py; design note 1.14
                                                                            one (design note 1.14).
R5    An offset injected at the amplifier input is nulled by      serious   Inject in series with one half's online input in a  tester_readback row (both signs, both halves,
      whichever half is online, so swapped halves pass.                     copy of the core netlist.                           cross-reads of the other half's injection);
                                                                                                                                tests/test_tester.py
R6    At a 1/10 auxiliary ratio the held correction over A_v1     serious   W*L of at least 100 um^2 per main device,           offset_a1 and offset_a2 rows; loops bench prints
      gives 56 to 160 uV of residual offset.                                gm_aux/gm_main about 1/5, A_v1 at least 66 dB.      av1_db
R7    Droop arithmetic was off five times, and unequal hold-node  serious   10 pF per hold node, identical diffusion on both    droop row (8 samples at ff_hot); junction areas are
      diffusion makes differential leakage.                                 hold nodes, junction areas on every device.         enforced by tests/test_sizing.py
R8    Sampled auto-zero noise on C_H, invisible to .noise, gives  serious   (gm_aux/gm_main)/C_H lowered 2.5 times; the model   low_frequency_noise row (stretch) and the binding
      1.4 uV rms from 0.5 Hz to 100 Hz.                                     carries the term.                                   low_frequency_noise_bound, 0.44 uV to 0.553 uV
                                                                                                                                over five corners (.ci/run at commit f4ab8ad)
R9    CI did not fit: a switching droop run costs 23 minutes.     serious   Offset run of about 40 us from the operating        CPU time of each bench in the README
                                                                            point, static droop hold, convergence as a make
                                                                            target.
R10   Start-up cannot include the first hold of each half.        minor     settle_us covers bias and CM loops, first_hold_us   startup row; first_hold_us printed by the startup
                                                                            is reported apart.                                  bench
R11   UGF margin at ss_hot was about 6 %.                         minor     gm_main about 110 uS per side at tt.                unity_gain_frequency row
R12   The incoming half's held level kicks the Miller node at     minor     Offset read over the settled end of each online     offset rows
      each hand-over.                                                       window.
R13   Budget arithmetic errors in gain error and supply current.  minor     Budget table corrected.                             gain_error and supply_current rows
====  ==========================================================  ========  ==================================================  =====================================================

2. Cases from the second review
===============================

A second reading of the plan raised the cases below. Each was checked
against the built circuit and benches where they exist. The outcome column
says whether the case held for the plan and what covers it now.

====  ==========================================================  ==================================================  =====================================================
No.   Case                                                        Outcome                                             Covered by
====  ==========================================================  ==================================================  =====================================================
C1    Error figures with only an upper limit let a negative       Held for the plan. gain_error_pct is the largest    tests/test_measurements.py feeds a gain 3 % low and
      error pass.                                                 magnitude over the whole-period gain and each       unequal halves in both orders; droop_uv is printed
                                                                  half's gain. droop_uv is a magnitude. The model's   as a magnitude beside its signed value;
                                                                  gain_error_delta_pp and the tester's error_pct      tests/test_model.py and tests/test_tester.py pick
                                                                  are largest magnitudes too.                         the worst in both orders
C2    The datasheet range of 0.40 V to 0.70 V input common mode   Held for the plan. S_in and S_sh are sized for      project rows input_range_gain (pingpong at ss_cold
      is never simulated.                                         0.70 V and the tails are plain long-L sources.      and ff_hot), input_range_offset_a1 and _a2 (16
                                                                  At ss_cold and 0.70 V the loops bench of the        samples at ss_cold), input_range_saturation and
                                                                  .ci/run at commit f4ab8ad gives 410 ohm for S_in    input_range_stability (loops at every corner), all
                                                                  and 44.4 mV of smallest saturation margin on the    at 0.40 V and 0.70 V, and handover_kick at 0.40 V,
                                                                  extracted core, counted from the larger of vdsat    0.50 V and 0.70 V
                                                                  and 4 kT/q.
C3    Plain PMOS sensing pairs leave both CM loops without        Held for the plan. Both CM sensing pairs are        project row saturation (loops bench, every device
      headroom.                                                   pfet_01v8_lvt.                                      outside the switches, every corner)
C4    Static benches solve the operating point with the online    Held for the plan. The static benches solve the     benches/whole.py; loops bench prints aux_a1_ua and
      half's hold nodes floating.                                 auto-zero state first and hold the online half's    aux_a2_ua, 1.505 uA to 1.592 uA over the corners
                                                                  nodes there through 1 Gohm, since 1 Tohm was no     against 1.67 uA of two half units, both halves
                                                                  stiffer than gmin (design note 1.11).               within 0.1 nA (.ci/run at commit f4ab8ad)
====  ==========================================================  ==================================================  =====================================================

3. Findings on the first circuit and on the layout plan
=======================================================

The landed first circuit was read as a designer reads it and run from a
clean clone, and the plan of the layout, model, tester and logic was read
by one reviewer who had the specification, the plan and the netlists. The
findings are listed below.

====  ==========================================================  ==========  ==================================================  =====================================================
No.   Failing case                                                Severity    Fix                                                 Covered by
====  ==========================================================  ==========  ==================================================  =====================================================
L1    Device probes and subcircuit edits name devices that the    serious     Benches that read or cut inside the core find its   every whole-circuit row run on the extracted core
      extraction renumbers and flattens, so an ngspice error                  devices in the netlist they are given by model      by signoff run signoff/moipong.toml in CI; the
      voids every loop and noise figure on the drawn core.                    and terminal nets and move gate terminals onto      loops, noise and startup benches at tt on the
                                                                              probe nets; plain decks read net voltages only;     extraction; tests/test_netlist.py; the layout
                                                                              every probed net is labelled in the core's top      fault fault_layout of signoff/core.toml, caught
                                                                              cell.                                               by LVS
L2    Hold units of 35.2 um are clipped by the kit's generator    serious     Six 28.7 um cap_mim_m3_1 units per hold node        LVS of the core in signoff/core.toml (.ci/run
      to 30 um, so LVS sees 27 % less capacitance.                            (10.0 pF) in the schematic and the layout, later    at commit f4ab8ad), where each node's six
                                                                              stacked under six cap_mim_m3_2 units of 25.65 um    cap_mim_m3_1 and six cap_mim_m3_2 units match
                                                                              by 30 um.                                           the schematic's
L3    Estimated wire loads inside the core's schematic are ideal  serious     The core's cwire lines are removed; the             LVS of the core in signoff/core.toml
      capacitors, which fail LVS.                                             extraction supplies its loads.
L4    An asynchronous reset could clear the phase while the tap   serious     Plan text corrected; the built sequencer moves      sequencer_bench row: the cocotb bench steps rst_n
      line moves and leave runt pulses.                           (plan)      the phase only with the line settled.               across each boundary in 0.5 ns steps and its release
                                                                                                                                  across a rising edge, and checks runts and gaps
L5    The model's residual-offset term was five times low.        serious     V_res = V_os,raw / (1 + A_aux) + injection term.    test_residual_offset_of_raw_offset in
                                                                                                                                  tests/test_model.py (2.4 mV, 1/5, 66 dB gives
                                                                                                                                  6.0 uV and fails on a factor of 5)
L6    Ripple and sampled noise were placed at f_clk/2.            minor       Ripple at f_clk; sampled noise held for T/2.        test_sampled_noise_density_of_a_staircase and
                                                                                                                                  test_ripple_fundamental_is_the_clock in
                                                                                                                                  tests/test_model.py
L7    Five whole units per group cannot share one centroid in     minor       Each unit drawn as two 10.15 um fingers, 40 in      layout/input_array.py places A1p A2n A2p A1n A1n
      one row.                                                                one row.                                            A2p A2n A1p five times with end dummies; LVS of
                                                                                                                                  the core merges the fingers
L8    The CPU line of pingpong, startup, model and tester was     minor       Budgeted at 40 CPU minutes; the tester steps both   the tester bench steps both signs in each held
      too low.                                                                signs in one held window.                           window; CPU table of the README
L9    make demo stopped in a fresh clone, because nothing         serious     requirements.txt serves both README commands, and   .ci/run runs make demo and make check
      installed matplotlib.                                                   .ci/run installs it and runs both.
L10   The crossings run that closes the corners had not been      serious     make crossings runs each block's shortest bench at  doc/crossings.rst, written by make crossings
      run.                                                                    all 40 crossings outside CI.
====  ==========================================================  ==========  ==================================================  =====================================================

4. Findings on the signed-off amplifier
=======================================

The amplifier that passed its first whole sign-off was run from a clean
clone as a new user would, its held-out cases were rerun on the extracted
core, and its circuits, drawn core and documents were read side by side.
The plan of the slower auto-zero loop was then read by one reviewer who had
only the specification and the plan. The findings are listed below. M7
and M8 carry the plan's own numbers, and M7 was added here after the
quiet auto-zero. The rows named in the last column are the project's own rows added for these
findings, apart from model_agreement, saturation and hold_step, which were
already in place and now run as stated there.

====  ==========================================================  ==========  ==================================================  =====================================================
No.   Failing case                                                Severity    Fix                                                 Covered by
====  ==========================================================  ==========  ==================================================  =====================================================
M1    The noise row is a static .noise point, while each hold     serious     Auto-zero loop slowed to 40 kHz to 60 kHz with a    project rows sampled_sigma (at most 8 uV),
      samples the auto-zero loop's noise onto the hold                        whole-period first auto-zero; the model bench       noise_total (at most 30 nV/rtHz) and autozero_unity,
      capacitors. The model's own sampled term adds 15 to 18                  prints the sampled sigma per hold and the 100 kHz   at every corner
      nV/rtHz at 100 kHz, which puts the part at 30.6 nV/rtHz at              density with the sampled term added in power; the
      ss_hot and 32.6 nV/rtHz at ff_hot, and a single held-mode               datasheet gives the scatter of one read.
      read scatters by about 50 uV at 3 sigma.
M2    The model's agreement row took A0 from the same static      serious     The model bench runs its own ping-pong transient    model_agreement on the new comparison, at every
      deck that gave the transistors' gain error, so it could                 of the pingpong bench's circuit, reads it with the  corner
      only read near zero (2e-4 pp), while the switching circuit              pingpong bench's arithmetic and compares each
      read 0.04 to 0.06 pp more gain error than the static loop.              half's gain error with the model, which carries
                                                                              the hold pair's tracking of the output at
                                                                              hand-over.
M3    At ff, 1.89 V, -20 C with high passives every degenerated   serious     Sink gate bias from a diode with a scaled           saturation and input_range_saturation rows at five
      folding sink sat 1.2 mV from the edge of saturation,                    res_high_po in its source; that crossing a fifth    corners, at least 30 mV
      because the sinks' gate bias came from a diode on vss that              corner of both configurations; saturation rows
      does not follow the poly resistors' I R.                                raised to 30 mV.
M4    The drawn core's box was 41 % empty, and A1 and A2 were     serious     Core redrawn smaller and symmetric with the larger  core area figure; hold_step at every corner
      not mirror images in the input array's tracks (gn 54 fF     for area    hold capacitance, in a box no larger than before,
      against 61 fF, cross-half fold coupling 6.7 fF against 1.1              with the coordinates that checks depend on derived
      fF); the two fold nodes, the two Miller inputs and the two              from the drawn geometry and asserted.
      hold joiners of a half also differed.
M5    hold_step had samples and no corners, so it ran at tt       minor       Corners listed for the row.                         hold_step at every corner
      only, while two documents said four corners.
M6    The PMOS dummies of each transmission gate took their       minor       Dummies ordered after their switch, or a run that   offset rows; hold_step at every corner
      charge while the PMOS switch still conducted.                           shows no figure moves.
M7    The documents misstated runs: a no-limit row's worst        serious     Each corrected: the table generator gives a no-     README and datasheet, written from the .ci/run at
      figure (26.4 for 31.1 nV/rtHz), design note 1.3, the        for the     limit row's figure of largest magnitude with its    commit f4ab8ad; tests/test_datasheet_table.py holds
      static benches called co-simulated, a 1 ns step that is     documents   corner, note 1.3 rewritten, the static decks named  the no-limit row's figure and corner
      0.5 ns, a note number; antenna and density checks not run               as static, the step given as 0.5 ns, the note
      and the input-range claim's scope were not stated.                      number mended, and the skipped checks and the
                                                                              input-range scope stated.
M8    Every boundary kicked the output by 0.29 mV to 0.73 mV (15  serious     The pingpong bench prints the input-referred peak   project row handover_kick (at most 10 uV at the
      uV to 36 uV at the input) and took 2.5 us to 5.4 us to      for the     of the largest kick of each direction with its      input, 0.40 V, 0.50 V and 0.70 V, every corner);
      settle, and no row or datasheet section gave it. An         product     settling time to 1 uV; the switch network is        the datasheet's sections 5.1 and 5.3. Pin
      integrator also found no power-up sequence, clock                       mirror-symmetric (P1); the datasheet gives the      positions and views come with the drawn macro
      requirements, pin positions or views.                                   kick over the input range and the line from power-  (plan, section 13) and are not built
                                                                              up to the first corrected output.
N1    With the auto-zero loop near 45 kHz and a clock that        serious     The first auto-zero after reset and wake-up spans   offset rows from no correction
      shortens the period, the first auto-zero after power-up                 a whole period; the shortest whole period is at
      starts from no correction in a 12 us window and leaves                  least 24 us; the offset bench starts both halves
      about 84 uV at 3 sigma. A2 started from a solved operating              from no correction.
      point, so no row saw it.
====  ==========================================================  ==========  ==================================================  =====================================================


5. Findings on the quiet auto-zero
==================================

The landed quiet auto-zero was run from a clean clone with an empty HOME,
and three reviewers read its circuits and benches, its drawn core and its
documents. The findings are listed below with the run or test that covers
each in this circuit. The figures come from the .ci/run on a clean clone
at commit f4ab8ad, which ended SIGNOFF PASS for both configurations.

====  ==========================================================  ==========  ==================================================  =====================================================
No.   Failing case                                                Severity    Fix                                                 Covered by
====  ==========================================================  ==========  ==================================================  =====================================================
P1    Both halves' p-side gates sat on sum_p and only gnK was     serious     Mirror-symmetric switch network: gpK and gnK each   handover_kick at 0.40, 0.50 and 0.70 V at every
      switched, so each opening switch left its gate-side                     switched to its own summing node by identical       corner, 0.91 uV at most; design notes 1.26 and
      charge on one summing node. The kick had one sign at                    S_in, and joined to sum_cm, the summing nodes'      2.8 record the attempts
      every boundary, up to 15.1 uV at ff_cold and 16.0 uV at                 own average, by identical S_sh while the half
      ss_cold and 0.70 V.                                                     auto-zeroes; half-size dummies everywhere.
P2    gn1 and gn2 had different neighbours, C(gn1, sum_p) 11.35   serious     Identical neighbours for gp1, gn1, gp2 and gn2,     tests/test_core_coupling.py (each gate's coupling to
      fF against 6.12 fF, and the kick depended on the                        asserted by the layout scripts; every phase net     each summing node within 0.5 fF, every phase net's
      direction of the hand-over.                                             couples alike onto each p and n pair.               pairs within 0.02 fF); handover_kick of each
                                                                                                                                  direction (f4ab8ad)
P3    fold_n and fold_p saw different neighbours, the sinks and   serious     Groups vss, fold_n, tail, fold_p, vss alike in      offset rows with mismatch, hold_step at every
      steering devices sat p n five times, and both outer input               both halves; sinks and steering devices as whole    corner, LVS of the core (f4ab8ad); design notes 2.7
      fingers were A1p near the well edge.                                    units p n n p with the fifth sink pair split; two   and 2.9
                                                                              dummies at each end of the input row, the well
                                                                              set back to 11.9 um.
P4    Saturation margins counted from BSIM's vdsat, so the        serious     Margins from the larger of vdsat and 4 kT/q; vcn    saturation and input_range_saturation at 30 mV on
      weak-inversion sinks read 52.6 mV on the knee and A_v1 at               from a narrow diode over 1.15 times the sink's I R  the new edge, 30.4 mV at ff_hot; A_v1 of each half
      ff_hot was 76.03 dB.                                                    and wider NMOS cascodes.                            printed at every corner (design note 1.25)
P5    No figure showed the first auto-zero's settling or the      serious     Residual bench: 2.5 mV in series with each half's   autozero_residual and autozero_gain_residual at
      finite-gain residual.                                                   n-side main gates, both halves from no correction,  every corner, 2.98 and 7.66 uV; design notes 1.27
                                                                              24 us period, the first held offset against the     and 1.30
                                                                              same run's settled level.
P6    The kick row ran at 0.50 V only and its 20 uV band made     serious     Row over 0.40 to 0.70 V, settling to a 1 uV band    handover_kick at three common modes (f4ab8ad); the
      its settling time read 0.                                               that stops short of the next boundary.              datasheet's section 5.1
P7    The datasheet's table and the records were runs of older    serious     Tables regenerated from the last whole run and      doc/datasheet_results.rst from the run at f4ab8ad; the records'
      circuits.                                                   for the     the records rerun on the extracted core, or         own runs are named in doc/montecarlo.rst,
                                                                  documents   marked with their circuit.                          doc/crossings.rst and doc/model_records.rst
P8    The tester procedure read offset only, while the            serious     The procedure reads each half's droop rate from     tester_droop_readback at tt, 0.013 %;
      specification's test mode also reads the hold droop.                    two captures a known interval apart in its held     tests/test_tester.py; planted fault
                                                                              mode, and refuses bad captures.                     fault_tester_droop
P9    The model's k_h came from the switching transient that      minor       k_h from each half's static deck at 1 kHz with      model_agreement (f4ab8ad); tests/test_model.py;
      model_agreement judges.                                                 S_fb open; the transient only judges.               design note 1.29
P10   The README quoted a CPU time that CI did not measure, the   minor       README's CPU table from one named run and the CI    README section 5; tests/test_datasheet_table.py;
      review table lacked the plan's M7 and cited stale runs,                 time from .ci/run; M7 added and covers rewritten;   the auxiliary tails are recorded as not changed in
      a no-limit row's tt figure was given as its worst, and                  the table gives a no-limit row's figure of largest  design note 1.31
      the auxiliary tails are L = 8 um mirrored from L = 4 um.                magnitude with its corner.
P11   Datasheet and README gave the kick without mismatch as      serious     Figures marked without mismatch.                    No mismatch run measures it
      the part's. A joining half's output pair, at its raw        for the
      offset over the gm ratio, kicks far more.                   documents
====  ==========================================================  ==========  ==================================================  =====================================================
