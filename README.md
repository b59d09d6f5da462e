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
             Rin                      S_in1      +-----------+  S_out1
  inp  ---/\/\/\---+--- sum_p ---+---o o---gn1---|    A1     |---o o---+
                   |             |               | aux pair  |         |   +--------------+
                   |             +---------------|  hp1 hn1  |         +---| output stage |--+-- outp
                   |                             +-----------+             |  Miller, 5 pF|  |
                   |                                hold 10 pF             +--------------+  |
                   |                                                          ^   vcmfb      |
                   |              S_sh2, S_fb2   +-----------+                |              |
                   |             (auto-zero)  ---|    A2     |   cm_output  --+   res_high_po |
                   |                             | aux pair  |   averages out against sum   |
                   |                             +-----------+                               |
                   +------------------------ Rf (21 x 20 kohm) -----------------------------+
  (mirror image for inn, sum_n and outn)

  clk, rst_n, mode[1:0] --> sequencer --> on1 sh1 az1 on2 sh2 az2 online
  iref 10 uA --> bias --> ibias1, ibias2, ibias_cmo, vcmc
```

The blocks and their files are listed in the table below.

| Block | File | Function |
|---|---|---|
| transconductor | ip/transconductor.spice | lvt main and auxiliary pairs, folded cascode |
| cm_folded | ip/cm_folded.spice | differential-pair CM loop of each transconductor |
| switches | ip/switches.spice | 12 transmission gates, half-size dummies, local drivers |
| core | ip/core.spice | A1, A2, switches and four hold capacitors of six 1.67 pF units |
| output_stage | ip/output_stage.spice | Miller stage with weak-inversion NMOS input |
| cm_output | ip/cm_output.spice | resistor-averaging output CM loop against the summing nodes |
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

## 2. Results

The datasheet, doc/datasheet.rst, is the part's reference. Its section 7
lists every row of the specification and of the project from the last
whole sign-off run, each with the corner of its worst figure, whether it
came from the model, the schematic or the extracted layout, and the run
that made it. The tables below compare the extracted core with its
schematic for the transistor rows, from two earlier runs.

Every figure below comes from transistors with junction areas and is the
worst over the corners that its row names. The pingpong, offset, droop and
startup benches are transients with the sequencer acting through Icarus
co-simulation. The loops and noise benches are static decks. Their
switches stand in one fixed state with one half online, and the online
half's hold nodes are clamped through 1 Gohm to the levels that its own
auto-zero leaves, so no switching enters the loop, saturation and noise
figures. Two runs on 2026-12-23 made them. The
extracted column comes from `make signoff` at commit a30d9b2, where the
core is simulated from its Magic extraction (capacitance only) and the
other blocks from their schematics with estimated wire loads (spec/table.md
of build/signoff/moipong). The schematic column comes from `signoff sim
signoff/moipong.toml pingpong offset droop loops noise startup --schematic`
at the same commit, where the core's schematic carries no wire loads since
its layout supplies them (build/schematic/spec/table.md). The sign-off
judges the extracted figures.

| Row | Extracted core | Schematic | Limit | Worst corner (extracted) |
|---|---|---|---|---|
| function_tt | 20.00 V/V | 20.00 V/V | 19 to 21 | tt |
| function | 19.88 to 20.13 V/V | 19.88 to 20.14 V/V | 19 to 21 | ff_hot, ss_hot |
| gain_error | 0.063 % | 0.057 % | at most 0.5 | ss_cold |
| supply_current | 175 uA | 175 uA | at most 400 | tt |
| offset_a1 | 14.3 uV (3 sigma, 16 samples) | 18.9 uV | -60 to 60 | ff_hot |
| offset_a2 | 12.3 uV (3 sigma, 16 samples) | 18.6 uV | -60 to 60 | ff_hot |
| droop | 1.24 uV (worst of 8 samples) | 1.39 uV | at most 50 | ff_hot |
| unity_gain_frequency | 2.69 MHz | 2.74 MHz | at least 2 | ss_hot |
| noise (estimate from .noise) | 26.7 nV/rtHz | 26.7 nV/rtHz | at most 30 | ff_hot |
| feedback_noise (estimate from .noise) | 31.1 nV/rtHz | 31.1 nV/rtHz | none | ss_hot |
| stability_differential | 86.5 deg | 86.9 deg | at least 60 | ff_hot |
| stability_output_cm | 105.3 deg | 105.3 deg | at least 45 | tt |
| stability_transconductor_cm | 80.1 deg | 79.7 deg | at least 45 | ff_hot |
| stability_autozero | 87.8 deg | 88.0 deg | at least 45 | ff_hot |
| startup | 11.0 us | 10.8 us | at most 50 | ss_cold |

The project adds rows of its own for the ends of the input common-mode
range (0.40 V and 0.70 V) and for the saturation margin of every device
outside the switches. Their results from the same two runs are given below.

| Row | Extracted core | Schematic | Limit | Worst corner (extracted) |
|---|---|---|---|---|
| input_range_gain | 0.069 % | 0.061 % | at most 0.5 | ss_cold, 0.40 V |
| input_range_offset_a1 | 11.5 uV (3 sigma, 16 samples) | 14.5 uV | -60 to 60 | ss_cold, 0.70 V |
| input_range_offset_a2 | 9.2 uV (3 sigma, 16 samples) | 10.9 uV | -60 to 60 | ss_cold, 0.70 V |
| input_range_saturation | 44.9 mV | 44.9 mV | at least 0 | ss_cold, 0.70 V |
| input_range_stability | 86.5 deg | 86.9 deg | at least 60 | ss_cold, 0.40 V |
| saturation | 44.9 mV | 44.9 mV | at least 0 | ss_cold |

These five input-range rows are all that the datasheet's input
common-mode range of 0.40 V to 0.70 V rests on. Every other row ran at
0.50 V only, among them noise, droop, startup, the unity-gain frequency and
the stability of the CM and auto-zero loops.

The saturation margins of the run of 2026-12-22 (25.4 mV) were an artefact
of the static benches, which let gmin lift A1's held nodes (the design notes,
note 1.11). The drawn core has a configuration of its own, signoff/core.toml,
whose results from the same `make signoff` run are given below.

| Check or row | Result | Limit |
|---|---|---|
| DRC, KLayout's sky130A deck and Magic's full rules | 0 errors | 0 |
| LVS against ip/core.spice | match, 306 devices and 15 ports | match |
| hold_step, hold-pair step across each half's first hold | 5.7 uV (worst of 8 samples, tt) | at most 25 |
| area | 178,720 um2 | none |

Antenna rules are not run on any part, and density rules are not run on
the core, so neither check stands behind the DRC line above.

The loops bench also prints the on-resistance of the closed input switch
and feedback switch, the first-stage gain with its auto-zero loads (av1_db)
and the auxiliary pair currents. At ss_cold and 0.50 V on the extracted
core they are 155 ohm, 2.9 kohm, 80.8 dB and 3.25 uA for each half (loops
run of the same `make signoff`). The startup bench reports the first hold
of A2 at 62 us and of A1 at 79 us after the start of the supply ramp,
apart from the startup row, at every corner of the same run.

The model, the tester procedure, the sequencer's cocotb bench, its reset
test and its flow were built after those runs. Their figures are in the
datasheet, section 7. The whole run that made them, `make signoff` at
commit 42f5cc8, ended SIGNOFF PASS for both configurations with nothing in
signoff/pending, and the CI run of .ci/run at commit 87286a5 in a clean
clone with an empty HOME passed in 10 min 8 s (64 CPU minutes). The model's
low-frequency noise, a stretch row that gates nothing, misses its 1 uV at
ss_hot and ff_hot, which the datasheet states with its figures.

### 2.1 Mismatch and crossings

`make montecarlo` ran 200 fixed-seed mismatch samples of the offset bench
at tt and 24 of the droop bench at ff_hot on 2026-12-23, on the schematic
with ip/ as of commit 1e06b3c (before the core was drawn, with its wire
loads). Its results, written by the target to doc/montecarlo.rst, are
given below. doc/offset_histogram.png shows the offsets of both halves.
The target now also runs the 200 offset samples at tt at -20 C and 85 C
with the same seeds and reports each sample's offset drift in uV/C beside
the 0.2 uV/C of the High Temperature Precision Amplifier paper. That part
has not been run yet, so the table below has no drift rows.

| Figure | Corner | Samples | Mean | Sigma | Mean magnitude + 3 sigma | Worst sample |
|---|---|---|---|---|---|---|
| vos_a1_uv | tt | 200 | -0.46 uV | 3.77 uV | 11.77 uV | -20.05 uV |
| vos_a2_uv | tt | 200 | 0.07 uV | 3.46 uV | 10.44 uV | 13.39 uV |
| droop_uv | ff_hot | 24 | 0.82 uV | 0.53 uV | 2.42 uV | 2.17 uV |

`make crossings` ran the loops, pingpong and startup benches at all 40
crossings of process (tt, ss, ff, sf, fs), supply (1.71 V and 1.89 V),
temperature (-20 C and 85 C) and passives (low and high) on 2026-12-23, on
the schematic with ip/ as of commit 1e06b3c, and wrote doc/crossings.rst.
No crossing missed a limit. The least margins were a saturation margin of
1.2 mV on A1's folding sinks at ff, 1.89 V, -20 C with high passives, and a
gain error of 0.24 % at sf, 1.71 V, -20 C with high passives. Neither run
has been repeated on the extracted core.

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

Each bench's CPU time at tt on the extracted core is given below. Each was
taken on 2026-12-23 as the user time of `signoff sim CONFIG BENCH --corner
tt` at commit a30d9b2, divided by the runs that the call made (with
--corner tt, the input-range rows add runs at 0.40 V and 0.70 V). The
sign-off runs every corner and sample of a bench in parallel.

| Bench | CPU time of one run | Runs in the whole sign-off |
|---|---|---|
| pingpong | 36 s | 4 corners, and 4 more for the input range |
| offset | 19 s (a 36 us transient) | 16 samples at 4 corners, and 32 for the input range |
| droop | 101 s on the schematic (1 ms hold, nothing switching), from the make montecarlo run | 8 samples at ff_hot |
| loops | 15 s | 4 corners, and 8 more for the input range |
| noise | 7 s | 4 corners |
| startup | 32 s | 4 corners |
| core_hold | 16 s | 8 samples at tt only in that run (the row now runs at five corners) |
| model | 257 s (two static decks and a 303 us switching transient) | every corner |
| tester | 38 s (a 115 us transient, 132 us since design note 1.14) | tt only |
| sequencer | 10 s (2040 cocotb cases and the reset test) | once |
| flow | 105 s (82 s on 2 cores) | once |

The tester, sequencer and flow figures come from the `signoff sim` runs
of each bench at tt made while it was built on 2026-12-23, at the commits
that added it (0a91eb8, 9aaa045 and 8b479d2), not from commit a30d9b2. The
model figure comes from `signoff sim signoff/moipong.toml model --corner
tt` at commit 6e48f55, after the bench gained its own switching transient;
before that it took 38 s to 45 s (commit 9bacf89).

The offset figure is the user time of 16 samples divided by 16, and the
core_hold figure divides 8. The `make signoff` run of both configurations
at commit a30d9b2 took 7 min 50 s on 8 cores and 56 minutes of CPU time.
With the model, tester, sequencer and flow benches and four planted
faults, the `make signoff` run at commit 42f5cc8 took 12 min 33 s on 8
cores and 91 minutes of CPU time, which is within the 30 minutes that CI
aims at.
