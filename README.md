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
| core | ip/core.spice | A1, A2, switches and four 10 pF hold capacitors |
| output_stage | ip/output_stage.spice | Miller stage with weak-inversion NMOS input |
| cm_output | ip/cm_output.spice | resistor-averaging output CM loop against the summing nodes |
| bias | ip/bias.spice | currents and vcmc from the 10 uA reference |
| feedback | ip/feedback.spice | Rin and Rf in res_high_po, Rf = 20 (Rin + 1 kohm) |
| moipong | ip/moipong.spice | top cell |
| sequencer | rtl/sequencer.sv | phases, six-tap delay line, four modes |

## 2. Results

Every figure below comes from the schematic with transistors, junction areas
and estimated wire loads, with the sequencer acting through Icarus
co-simulation. Each is the worst over the corners that its row names, and
all come from one whole `signoff run signoff/moipong.toml` by .ci/run in a
clean clone on 2026-12-22 (spec/table.md of that run).

| Row | Figure | Limit | Worst corner | Source |
|---|---|---|---|---|
| function_tt | 20.00 V/V | 19 to 21 | tt | schematic |
| function | 19.88 to 20.13 V/V | 19 to 21 | ff_hot, ss_hot | schematic |
| gain_error | 0.050 % | at most 0.5 | ff_hot | schematic |
| supply_current | 175 uA | at most 400 | tt | schematic |
| offset_a1 | 16.5 uV (3 sigma, 16 samples) | -60 to 60 | ff_hot | schematic |
| offset_a2 | 17.1 uV (3 sigma, 16 samples) | -60 to 60 | ff_hot | schematic |
| droop | 1.38 uV (worst of 8 samples) | at most 50 | ff_hot | schematic |
| unity_gain_frequency | 2.73 MHz | at least 2 | ss_hot | schematic |
| noise (estimate from .noise) | 26.7 nV/rtHz | at most 30 | ff_hot | schematic |
| feedback_noise (estimate from .noise) | 31.1 nV/rtHz | none | ss_hot | schematic |
| stability_differential | 86.7 deg | at least 60 | ss_cold | schematic |
| stability_output_cm | 105.6 deg | at least 45 | tt | schematic |
| stability_transconductor_cm | 79.8 deg | at least 45 | ff_hot | schematic |
| stability_autozero | 88.0 deg | at least 45 | ff_hot | schematic |
| startup | 10.8 us | at most 50 | ff_hot | schematic |

The project adds rows of its own for the ends of the input common-mode
range (0.40 V and 0.70 V) and for the saturation margin of every device
outside the switches. Their results from the same run are given below.

| Row | Figure | Limit | Worst corner | Source |
|---|---|---|---|---|
| input_range_gain | 0.056 % | at most 0.5 | ss_cold, 0.40 V | schematic |
| input_range_offset_a1 | 14.1 uV (3 sigma, 16 samples) | -60 to 60 | ss_cold, 0.40 V | schematic |
| input_range_offset_a2 | 15.2 uV (3 sigma, 16 samples) | -60 to 60 | ss_cold, 0.40 V | schematic |
| input_range_saturation | 25.3 mV | at least 0 | ss_cold, 0.40 V | schematic |
| input_range_stability | 86.7 deg | at least 60 | ss_cold, 0.40 V | schematic |
| saturation | 25.4 mV | at least 0 | ss_cold | schematic |

The loops bench also prints the on-resistance of the closed input switch
and feedback switch, the first-stage gain with its auto-zero loads (av1_db)
and the auxiliary pair currents. At ss_cold and 0.50 V they are 155 ohm,
2.9 kohm, 81 dB and 3.15 uA (signoff sim loops at each corner). The startup
bench reports the first hold of A2 at 62 us and of A1 at 79 us after the
start of the supply ramp, apart from the startup row (signoff sim startup,
tt and ff_hot alike).

The rows of the model, the tester procedure, the sequencer's cocotb bench,
its reset bench and its flow are not built yet. They stand in
signoff/pending with the other parts not built yet, so the whole run ends
SIGNOFF OPEN, which is not a sign-off.

## 3. Commands

The amplifier runs at tt and writes a small plot of its output
(doc/pingpong_tt.png) with the first command. The second builds everything
from source, passes the tests, prints signoff/pending and runs the whole
sign-off.

```
make demo
make check
```

`make converge` reruns the micro-volt benches with reltol and vntol at a
tenth of the sign-off's, two samples a corner, and fails if a figure moves
by more than 1 uV or a run fails. Its run on 2026-12-22 compared 16 offset
figures at the four corners and 2 droop figures at ff_hot, and the largest
difference was below 0.001 uV. abstol is kept at the sign-off's value,
because with a tenth of it two runs (offset at tt and 0.70 V, droop at
ff_hot) stopped with a time step too small at the first boundary.

doc/pingpong_tt.png, written by `make demo`, shows the output of the
pingpong bench at tt for a 1 mV step that reverses at 72 us, with the
online signal of the sequencer below it.

## 4. Tools

The project needs `signoff`, the sign-off command of this machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is on the pending list. The other tools are ngspice 45
with its XSPICE d_cosim model and the ivlng library, Icarus Verilog 13, the
sky130A kit under PDK_ROOT, GNU make and Python 3 with numpy, scipy and
pytest. .ci/run installs what is missing and runs `make check`.

## 5. CPU time

Each bench's CPU time at tt, for one run of the deck or script, is given
below. Each was taken as the user time of `signoff sim signoff/moipong.toml
BENCH --corner tt` on 2026-12-22. The sign-off runs every corner and sample
of a bench in parallel.

| Bench | CPU time of one run | Runs in the whole sign-off |
|---|---|---|
| pingpong | 24 s | 4 corners, and 4 more for the input range |
| offset | 29 s (a 36 us transient) | 16 samples at 4 corners, and 32 for the input range |
| droop | 200 s (1 ms hold, nothing switching) | 8 samples at ff_hot |
| loops | 10 s | 4 corners, and 8 more for the input range |
| noise | 4 s | 4 corners |
| startup | 19 s | 4 corners |

The offset figure is the user time of 16 parallel samples divided by 16.
The droop figure likewise divides 8 samples. The whole of .ci/run took
14 min 40 s on 8 cores and 89 minutes of CPU time in its final run on
2026-12-22.
