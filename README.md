# moipong

moipong is a fully differential gain stage of 20 V/V for the biopotential
front end of a wearable ECG and EEG chip on SKY130. It runs from 1.71 V to
1.89 V between -20 C and 85 C and holds its input offset to 60 uV without
trim by ping-pong auto-zeroing. Two matched folded-cascode transconductors
take turns. One drives the shared Miller output stage while the other nulls
its own offset through an auxiliary input pair and holds the correction on
MIM capacitors. A SystemVerilog sequencer makes the switch phases from a
30 kHz clock and four tester modes.

## 1. Block diagram

The diagram below shows the signal path with A1 online and A2 auto-zeroing.
At each clock edge the halves change places.

```
             Rin                     S_in1p         +-----------+  S_out1
  inp  ---/\/\/\---+------ sum_p -----o o-- gp1 ----|    A1     |---o o---+
                   |                                |  online   |         |   +--------------+
  inn  ---/\/\/\---|-+---- sum_n -----o o-- gn1 ----| hp1, hn1  |         +---| output stage |--- outp
                   | |               S_in1n         +-----------+             | Miller, 5 pF |--- outn
                   | |                                                        +--------------+
                   | +-- 1 Mohm --+                 +-----------+                   ^ vcmfb
                   |              +- sum_cm --o o---| gp2, gn2  |  S_fb2 closed     |
                   +---- 1 Mohm --+     S_sh2p,n    |    A2     |  (auto-zero)   cm_output
                                                    +-----------+
  Rf = 21 x 20 kohm in res_high_po, from sum_p to outn and from sum_n to outp

  clk, rst_n, mode[1:0] --> sequencer --> on1 sh1 az1 on2 sh2 az2 online
  iref 10 uA --> bias --> ibias1, ibias2, ibias_cmo, vcmc
```

The blocks and their files are listed in the table below.

| Block | File | Function |
|---|---|---|
| transconductor | ip/transconductor.spice | lvt main pair, degenerated auxiliary pair at 1/19 of its gm, folded cascode |
| cm_folded | ip/cm_folded.spice | differential-pair CM loop of each transconductor |
| switches | ip/switches.spice | 16 transmission gates in a mirror-symmetric network, half-size dummies, local drivers |
| core | ip/core.spice | A1, A2, switches and four hold nodes of 20 pF, six stacked MIM sites each |
| output_stage | ip/output_stage.spice | Miller stage with weak-inversion NMOS input |
| cm_output | ip/cm_output.spice | resistor-averaging output CM loop against the summing nodes, and sum_cm, their own average |
| bias | ip/bias.spice | currents and vcmc from the 10 uA reference |
| feedback | ip/feedback.spice | Rin and Rf in res_high_po, Rf = 20 (Rin + 1 kohm) |
| moipong | ip/moipong.spice | top cell |
| sequencer | rtl/sequencer.sv | phases, six-tap delay line, four modes |

The core is drawn. layout/core.py joins the transconductor block
(layout/transconductors.py, layout/half.py, layout/input_array.py) and the
switch block (layout/switch_block.py, layout/switches.py,
layout/hold_array.py) and writes build/gds/core.gds, with every device from
the kit's generator through layout/devices.py. Its matching is described
in section 2 of the design notes, and doc/core_layout.png, written by
layout/plot_core.py in `make layout`, shows it.

![Drawn core](doc/core_layout.png)

## 2. Results

The datasheet, doc/datasheet.rst, is the part's reference. The figures below
come from `.ci/run` on a clean clone at commit f4ab8ad on 2026-12-23 with an
empty HOME, which ran `make demo` and `make check` and ended SIGNOFF PASS
for signoff/core.toml and for signoff/moipong.toml, with nothing in
signoff/pending. Both configurations ran at five corners, the
specification's tt, ss_cold, ss_hot and ff_hot, and the project's ff_cold
(ff, 1.89 V, -20 C, high poly and MIM). The core is simulated from its
Magic extraction (capacitance only), the other blocks from their
schematics with estimated wire loads, which is why the sign-off labels the
rows "met on the schematic". Each figure is the worst over the corners
that its row names (spec/table.md of build/signoff/moipong in that run).
The commits after f4ab8ad split the tester bench into its offset and droop
read-outs, mend the crossings report and change documents, and `.ci/run`
at d109224 ended SIGNOFF PASS for both configurations again (section 5).

The pingpong, offset, droop, startup, residual, tester and model benches
are transients with the sequencer acting through Icarus co-simulation. The
loops and noise benches, and the static decks of the model bench, are
static. Their switches stand in one fixed state with one half online, and
the online half's hold nodes are clamped through 1 Gohm to the levels that
its own auto-zero leaves, so no switching enters the loop, saturation and
noise figures. Both offsets are taken after a first auto-zero from no
correction (design notes, note 1.24).

| Row | Worst figure | Limit | Worst corner |
|---|---|---|---|
| function_tt | 19.998 V/V | 19 to 21 | tt |
| function | 19.88 to 20.131 V/V | 19 to 21 | ss_hot |
| gain_error | 0.0097 % | at most 0.5 | ff_hot |
| supply_current | 174.8 uA | at most 400 | tt |
| offset_a1 | 13.8 uV (3 sigma, 16 samples) | -60 to 60 | ff_hot |
| offset_a2 | 17.3 uV (3 sigma, 16 samples) | -60 to 60 | ff_hot |
| droop | 0.67 uV (worst of 8 samples) | at most 50 | ff_hot |
| unity_gain_frequency | 2.65 MHz | at least 2 | ss_hot |
| noise (estimate from .noise) | 24.6 nV/rtHz | at most 30 | ff_hot |
| feedback_noise (estimate from .noise) | 31.1 nV/rtHz | none | ss_hot |
| stability_differential | 84.4 deg | at least 60 | ff_hot |
| stability_output_cm | 97.2 deg | at least 45 | ff_cold |
| stability_transconductor_cm | 76.7 deg | at least 45 | ff_hot |
| stability_autozero | 89.0 deg | at least 45 | ff_hot |
| startup | 15.6 us | at most 50 | ss_cold |
| model_agreement | 0.00025 pp | at most 0.1 | ss_hot |
| low_frequency_noise (stretch, model) | 0.553 uV | at most 1 | ff_hot |
| tester_readback | 0.010 % | at most 10 | tt |

The project's own rows from the same run are listed below. The five
input-range rows and the kick row are all that the datasheet's input
common-mode range of 0.40 V to 0.70 V rests on. Every other row ran at
0.50 V only, among them noise, droop, startup, the residual rows, the
unity-gain frequency and the stability of the CM and auto-zero loops.

| Row | Worst figure | Limit | Worst corner |
|---|---|---|---|
| input_range_gain | 0.0103 % | at most 0.5 | ff_hot, 0.40 V |
| input_range_offset_a1 | 10.6 uV (3 sigma, 16 samples) | -60 to 60 | ss_cold, 0.40 V |
| input_range_offset_a2 | 13.9 uV (3 sigma, 16 samples) | -60 to 60 | ss_cold, 0.70 V |
| input_range_saturation | 30.4 mV, from the larger of vdsat and 4 kT/q | at least 30 | ff_hot, 0.70 V |
| input_range_stability | 84.3 deg | at least 60 | ff_hot, 0.40 V |
| saturation | 30.4 mV, from the larger of vdsat and 4 kT/q | at least 30 | ff_hot |
| autozero_unity | 42.5 kHz to 54.4 kHz | 40 to 60 kHz | ss_hot |
| sampled_sigma (model) | 7.24 uV | at most 8 | ff_hot |
| noise_total (estimate from .noise and the model) | 25.6 nV/rtHz | at most 30 | ff_hot |
| handover_kick, both directions, 0.40, 0.50 and 0.70 V, without mismatch | 0.91 uV | at most 10 | ff_hot, 0.40 V |
| autozero_residual, first auto-zero against the settled level | 2.98 uV | at most 10 | ss_hot |
| autozero_gain_residual, finite loop gain | 7.66 uV | at most 10 | ss_hot |
| low_frequency_noise_bound (model) | 0.553 uV | at most 1 | ff_hot |
| offset_a1_ff_cold | 11.3 uV (3 sigma, 16 samples) | -60 to 60 | ff_cold |
| offset_a2_ff_cold | 14.5 uV (3 sigma, 16 samples) | -60 to 60 | ff_cold |
| tester_droop_readback | 0.013 % | at most 10 | tt |

The residual bench also prints the sum of its two parts, the first held
offset after a 2.5 mV raw offset against the same schedule without it. It
is 10.6 uV at ss_hot and 3.8 uV to 7.7 uV at the other corners, and no row
holds it (design notes, note 1.30).

The drawn core's own configuration, signoff/core.toml, gave the results
below in the same run.

| Check or row | Result | Limit |
|---|---|---|
| DRC, KLayout's sky130A deck and Magic's full rules | 0 errors | 0 |
| LVS against ip/core.spice | match, 364 devices and 16 ports | match |
| hold_step, hold-pair step across each half's first hold | 3.48 uV (worst of 8 samples at each of five corners, ff_hot) | at most 25 |
| area | 432.25 um x 411.79 um, 177,994 um2 (printed by layout/core.py) | at most 178,720 um2 |

Antenna rules are not run on any part, and density rules are not run on
the core, so neither check stands behind the DRC line above.

### 2.1 Mismatch and crossings

`make crossings` ran the pingpong, loops and startup benches at all 40
crossings of process, supply, temperature and passives on 2026-12-23 at
commit e098ebb, on the extracted core, with the kick row and the
saturation edge at the larger of vdsat and 4 kT/q (doc/crossings.rst). 18
of the 40 crossings miss a limit. The auto-zero loop's unity-gain
frequency reads 64 kHz to 73 kHz at -20 C with low passives, at both
supplies and every process, because gm_aux rises in the cold while the MIM
capacitance is low, and 39.9 kHz at fs, 1.71 V, 85 C with high passives,
against 40 kHz to 60 kHz. The saturation margin reads 29.1 mV and 29.9 mV
at tt, 9.4 mV and 10.2 mV at ff and 2.2 mV and 2.9 mV at sf, all at 85 C
with high passives, and 29.85 mV at sf, 1.71 V, 85 C with low passives,
against 30 mV. These crossings pair fast devices with high poly, which no
corner of the configurations does apart from ff_cold at -20 C. The kick
without mismatch stays at or under 1.04 uV, the gain error under 0.016 %,
every phase margin above 75 degrees and the settling under 16 us at every
crossing.
These misses stand open and are listed as a comment in signoff/pending,
since no row runs at a crossing.

`make montecarlo` ran 200 fixed-seed mismatch samples of the offset bench
at tt, 24 of the droop bench at ff_hot and the same 200 offset samples at
-20 C and 85 C for each sample's drift, on 2026-12-23 with the circuit
files of ip/ as of commit 3e7769b and the extracted core of commit
e098ebb (doc/montecarlo.rst). Mean plus 3 sigma is 10.9 uV for A1 and
11.3 uV for A2, the worst droop sample 0.90 uV, and the drift from -20 C to
85 C 0.059 uV/C for A1 and 0.054 uV/C for A2 at mean plus 3 sigma. The
three stages ran as the record's own signoff sim commands, started by hand
side by side rather than one after another by `make montecarlo`, and
`python3 benches/montecarlo.py report` then wrote the record. The commands
in the record are those that made its figures.

## 3. Commands

The amplifier runs at tt and writes a small plot of its output
(doc/pingpong_tt.png) with the first command. The second builds everything
from source (the gm/ID tables, the sequencer's co-simulation image and the
core's layout), passes the tests, prints signoff/pending and runs the whole
sign-off of signoff/core.toml and signoff/moipong.toml.

```
make demo
make check
```

`make layout` writes build/gds/core.gds and doc/core_layout.png alone.
`make crossings` and `make montecarlo` run outside CI and write
doc/crossings.rst and doc/montecarlo.rst (section 2.1). `make
model-records` runs the model bench at the four corners and writes
doc/model_records.rst and doc/model_noise_clock.png (noise from 0.5 Hz to
100 Hz at each corner and against clock frequency, and the static
linearity). `make datasheet-curves` writes the datasheet's gain and noise
plots from a model run at tt, and `make datasheet-table RUN="..."` writes
doc/datasheet_results.rst from the last `make signoff`. `make flow` runs
the sequencer's OpenROAD flow alone.

`make converge` reruns the micro-volt benches with reltol and vntol at a
tenth of the sign-off's, two samples a corner, and fails if a figure moves
by more than 1 uV or a run fails. Its run on 2026-12-23 at commit e3614e3,
on the extracted core of that time, compared 16 offset figures at the four
corners and 2 droop figures at ff_hot, and the largest difference was
0.002 uV. It has not been run on the mirror-symmetric switch network.
abstol is kept at the sign-off's value, because in a run of 2026-12-22 on
the schematic with a tenth of it, two runs (offset at tt and 0.70 V, droop
at ff_hot) stopped with a time step too small at the first boundary.

doc/pingpong_tt.png, written by `make demo`, shows the output of the
pingpong bench at tt for a 1 mV step that reverses at 72 us, with the
online signal of the sequencer below it.

## 4. Tools

The project needs `signoff`, the sign-off command of this machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is on the pending list. The other tools are ngspice 45
with its XSPICE d_cosim model and the ivlng library, Icarus Verilog 13,
Magic with the kit's device generator, netgen and KLayout (which signoff
runs for DRC, LVS and extraction), OpenROAD with Yosys and the stock flow
scripts at FLOW_HOME (platform sky130hd), the sky130A kit under PDK_ROOT,
GNU make and Python 3 with the packages of requirements.txt (numpy, scipy,
pytest, matplotlib, gdstk and cocotb, which runs the sequencer's bench on
Icarus). .ci/run installs the Python packages and make, runs `make demo`
and then `make check`.

## 5. CPU time

`.ci/run` on a clean clone with an empty HOME at commit d109224, whose
code is that of this README, took 19 min 50 s of wall time on 8 cores and
130 minutes of CPU time, with nothing else running on the machine. It
passed 341 tests and ended SIGNOFF PASS for both
configurations, the amplifier's spec check taking 860 s and its planted
faults 65 s. The run at f4ab8ad, before the tester bench was split into
its offset and droop read-outs, took 20 min 11 s, and its planted faults
102 s. The margin to the 20 minutes that CI aims at is 10 s.

The table below gives the time of each bench in the `.ci/run` at commit
d109224. Each simulation runs one ngspice thread in a folder of its own,
and its time is the span from the folder's first file to its last, on a
machine with all eight cores busy. It is written by benches/cpu_table.py
from build/signoff/core and build/signoff/moipong of that run. The core
configuration's spec check took 96 s of wall time, and the amplifier's
spec check 860 s and its planted faults 65 s.

| Configuration or fault | Bench | Runs | Core time | Longest run |
|---|---|---|---|---|
| core | core_hold | 40 | 11.0 min | 24 s |
| fault fault_circuit | loops | 5 | 1.6 min | 22 s |
| fault fault_circuit_model | noise | 5 | 0.4 min | 6 s |
| fault fault_logic | sequencer | 1 | 0.2 min | 13 s |
| fault fault_tester_droop | tester_droop | 1 | 0.4 min | 27 s |
| moipong | droop | 8 | 27.8 min | 234 s |
| moipong | flow | 1 | 1.3 min | 81 s |
| moipong | loops | 15 | 5.0 min | 27 s |
| moipong | model | 5 | 14.1 min | 174 s |
| moipong | noise | 5 | 0.5 min | 9 s |
| moipong | offset | 112 | 31.9 min | 25 s |
| moipong | pingpong | 20 | 20.2 min | 72 s |
| moipong | residual | 5 | 4.8 min | 60 s |
| moipong | sequencer | 1 | 0.2 min | 12 s |
| moipong | startup | 5 | 3.5 min | 46 s |
| moipong | tester | 1 | 1.2 min | 75 s |
| moipong | tester_droop | 1 | 0.5 min | 27 s |
| all | | 231 | 124.7 min | |

Most of the time is the droop bench's millisecond of hold at ff_hot with
the clock running, the 112 offset runs of the eight offset rows and the
model bench's own ping-pong transient. The tester bench's offset and droop
read-outs are two benches, so that the planted droop fault reruns the
droop run alone.
