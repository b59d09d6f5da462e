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
come from `make signoff` at commit 1f7fcfe on 2026-12-23, which ran both
configurations at five corners: the specification's tt, ss_cold, ss_hot
and ff_hot, and the project's ff_cold (ff, 1.89 V, -20 C, high poly and
MIM). The core is simulated from its Magic extraction (capacitance only),
the other blocks from their schematics with estimated wire loads, which is
why the sign-off labels the rows "met on the schematic". Each figure is the
worst over the corners that its row names (spec/table.md of
build/signoff/moipong). signoff/core.toml ended SIGNOFF PASS. signoff/moipong.toml
failed in that run on the hand-over kick alone, which now stands in
signoff/pending, so it ends SIGNOFF OPEN.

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
| function | 19.88 to 20.13 V/V | 19 to 21 | ss_hot |
| gain_error | 0.0096 % | at most 0.5 | ff_hot |
| supply_current | 172.9 uA | at most 400 | tt |
| offset_a1 | 16.4 uV (3 sigma, 16 samples) | -60 to 60 | ff_hot |
| offset_a2 | 13.0 uV (3 sigma, 16 samples) | -60 to 60 | ff_hot |
| droop | 0.52 uV (worst of 8 samples) | at most 50 | ff_hot |
| unity_gain_frequency | 2.68 MHz | at least 2 | ss_hot |
| noise (estimate from .noise) | 23.8 nV/rtHz | at most 30 | ff_hot |
| feedback_noise (estimate from .noise) | 31.1 nV/rtHz | none | ss_hot |
| stability_differential | 84.0 deg | at least 60 | ff_hot |
| stability_output_cm | 94.3 deg | at least 45 | ff_hot |
| stability_transconductor_cm | 73.1 deg | at least 45 | ff_hot |
| stability_autozero | 89.1 deg | at least 45 | ff_hot |
| startup | 15.0 us | at most 50 | ss_cold |
| model_agreement | 5.9e-5 pp | at most 0.1 | ff_hot |
| low_frequency_noise (stretch, model) | 0.545 uV | at most 1 | ff_hot |
| tester_readback | 0.010 % | at most 10 | tt |

The project's own rows from the same run are listed below. The five
input-range rows are all that the datasheet's input common-mode range of
0.40 V to 0.70 V rests on. Every other row ran at 0.50 V only, among them
noise, droop, startup, the unity-gain frequency, the hand-over kick and the
stability of the CM and auto-zero loops.

| Row | Worst figure | Limit | Worst corner |
|---|---|---|---|
| input_range_gain | 0.0103 % | at most 0.5 | ff_hot, 0.40 V |
| input_range_offset_a1 | 7.2 uV (3 sigma, 16 samples) | -60 to 60 | ss_cold, 0.40 V |
| input_range_offset_a2 | 5.8 uV (3 sigma, 16 samples) | -60 to 60 | ss_cold, 0.70 V |
| input_range_saturation | 52.6 mV | at least 30 | ff_hot, 0.70 V |
| input_range_stability | 84.0 deg | at least 60 | ff_hot, 0.40 V |
| saturation | 52.6 mV | at least 30 | ff_hot |
| autozero_unity | 42.4 kHz to 53.5 kHz | 40 to 60 kHz | ss_hot |
| sampled_sigma (model) | 7.13 uV | at most 8 | ff_hot |
| noise_total (estimate from .noise and the model) | 24.8 nV/rtHz | at most 30 | ff_hot |
| handover_kick | 14.99 uV, missed (5.0 to 8.4 uV at the other corners) | at most 10 | ff_cold |
| low_frequency_noise_bound (model) | 0.545 uV | at most 1 | ff_hot |
| offset_a1_ff_cold | 7.8 uV (3 sigma, 16 samples) | -60 to 60 | ff_cold |
| offset_a2_ff_cold | 6.1 uV (3 sigma, 16 samples) | -60 to 60 | ff_cold |

The drawn core's own configuration, signoff/core.toml, gave the results
below in the same run.

| Check or row | Result | Limit |
|---|---|---|
| DRC, KLayout's sky130A deck and Magic's full rules | 0 errors | 0 |
| LVS against ip/core.spice | match | match |
| hold_step, hold-pair step across each half's first hold | 5.85 uV (worst of 8 samples at each of five corners, ff_hot) | at most 25 |
| area | 432.25 um x 401.79 um, 173,672 um2 (printed by layout/core.py) | at most 178,720 um2 |

Antenna rules are not run on any part, and density rules are not run on
the core, so neither check stands behind the DRC line above.

### 2.1 Mismatch and crossings

`make montecarlo` and `make crossings` were not rerun on the new core, so
doc/montecarlo.rst and doc/crossings.rst still hold the runs of commit
1e06b3c (the first circuit, schematic core). The offset drift that `make
montecarlo` now reports from -20 C to 85 C at the same seeds has not been
run yet.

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
on the extracted core, compared 16 offset figures at the four corners and
2 droop figures at ff_hot, and the largest difference was 0.002 uV.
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

The `make signoff` run of both configurations at commit 1f7fcfe took
31 min of wall time on 8 cores and 231 minutes of CPU time. That is more
than the 20 minutes that CI aims at. Most of it is the fifth corner, the
model bench's switching transient (about 250 s of CPU a corner) and the
offset bench's longer run from no correction (83 us, about 20 s of CPU a
sample with a 100 ns step ceiling). The CPU time of each bench has not been
taken apart on the new core. The residual bench, added later, runs two
transients of 83.8 us at each corner and took 32 s to 37 s of CPU a corner
on the schematic core (signoff sim signoff/moipong.toml residual at five
corners, netlists of commit 3e7769b).
