# Illstep

Illstep is a 10 to 15 GHz low-noise variable gain amplifier hard macro for the receive channel of an X/Ku-band phased-array chip on IHP SG13G2. It gives 32 gain states in 0.5 dB steps from a 5-bit static code, keeps the insertion phase of every state close to the reference state by open-base phase compensation of its steering transistor, and has a power-down pin with a guaranteed wake-up time.

## 1. Design

A common-emitter input transistor Q1 drives a cascode Q2, and a steering transistor Q3 beside Q2 diverts part of Q1's signal current to a decoupled node below VCC. Q1's current stays nearly the same in every state, and so does the input match. The noise figure rises as the gain falls, from 2.675 dB in code 0 to 9.557 dB in code 31 in the model at tt (make model 0e27687), and the datasheet's section 6 gives it for every state. Q3's base is fed through a 1 kOhm rppd resistor and is not bypassed, which makes Q3's share of the signal nearly independent of the emitter-trace inductance and keeps the phase flat across the states (K. Altintas, "Bidirectional transceiver module for 8-28 GHz phased array applications and a novel method to reduce amplitude and phase errors in variable gain amplifiers", M.Sc. thesis, Sabanci University, 2022, section 2.2). The core is drawn in Magic, and every testbench of the macro simulates it extracted.

The steering voltage dV = VB3 - VB2 comes from a graded rppd string fed by a PTAT current, so dV tracks VT. Q3's base current through its feed shifts the law by a term that follows beta over the HBT corner, and a beta replica on the string and the VB2 follower's own base current through RO reproduce it. The VB3 follower runs at a lower current density than the VB2 follower, which makes the deep codes' dV positive without costing headroom.

The block diagram shows the five leaf cells and the macro's pins.

```
              VCC                                      VCC
               |                                        |
   RFIN --||--L--+-- B1 [ illstep_core ] OUT --+--L-----+
                 |      Q1 -> TAIL -> Q2 (VB2)  +--||-- RFOUT
                 L choke         \-> Q3 (VB3) -> VC3
                 |
   IREF ---> [ illstep_bias ]  BQ1, follower and replica sinks
   IPTAT --> [ illstep_dac  ]  string, beta replica, tap trees on G[4:0], VB3 follower
             [ illstep_cbias]  VREF, VB2 follower, VC3
   PD -----> [ illstep_wake ]  PD buffers, fast charge of BQ1, TAP, VREF and VB2B
```

## 2. Pins

The macro's pins are listed in the following table.

| Pin | Kind | Description |
|---|---|---|
| RFIN | RF input | 50 Ohm, AC-coupled on the macro |
| RFOUT | RF output | 50 Ohm, AC-coupled on the macro |
| VCC | supply | 2.375 to 2.625 V |
| GND | ground | RF, substrate and bias ground |
| PD | digital input | CMOS levels from 0 to VCC, high powers the macro down. A 1.2 V high level powers it down but draws more than the 5 uA power-down limit |
| G[4:0] | digital input | gain code, CMOS levels from 0 to VCC. Code 0 is the reference (highest) state, and each count is 0.5 dB less. A 1.2 V high level sets wrong gain states |
| IREF | bias input | current into the pin from a source that follows the rppd corner, as the testbenches' bench_iref builds it (1.2 V across 37 rppd units of w=1u l=1u, beside 1 MOhm and 0.2 pF to ground). A fixed 100 uA fails the rms amplitude error row at slow_hot (ss with every card at wcs, 2.375 V, 85 C) |
| IPTAT | bias input | current into the pin from ln(8)·VT across three rppd units of w=1u l=1u, as the testbenches' bench_iptat builds it (beside 1 MOhm and 0.2 pF to ground). It must follow the rppd unit, because the gain law is graded at exactly this current. A source of the same law that gives 50 uA at 27 C fails the rms amplitude error row |

## 3. Results

The figures come from three runs of the same netlists, those of commit 0e27687, in which Q1's degeneration inductor is 0.15 nH. The column Figure comes from `make check` in `.ci/run` on a clean clone of commit 0e27687 with an empty HOME (run "sign-off 0e27687", 2026-12-22), whose values are kept in runs/signoff_values.csv. There the core (illstep_core) is drawn and extracted with capacitance only, and every testbench simulates it extracted, beside the schematic netlists of the other four cells. The column Schematic comes from `make schematic` on the netlists of 0e27687 (runs/schematic.txt), which runs the same testbenches at tt on the schematic netlists of all five cells. The column Model comes from `make model` on the netlists of 0e27687 (runs/model.txt), in which the gain-state model takes every operating point from the whole macro with the core extracted. The headers of those two records read 0e27687-dirty: their working tree differed from the commit in documents and the pending list, not in a netlist. Source is the label that signoff gives the figure: "configured" for the testbenches that run as their own command (sparam, compression, wakeup, stability, model), "schematic" for the deck testbenches (noise, supply, bias_loop), although those too simulate the extracted core in the sign-off run. That label stands on the pending list as a tool finding. The table gives each row at the typical corner, and for the mismatch rows the worst of the ten seeds at tt.

| Row | Limit | Figure (sign-off 0e27687) | Unit | Source | Schematic (make schematic 0e27687) | Model (make model 0e27687) |
|---|---|---|---|---|---|---|
| ref_gain | at least 8 | 10.674 | dB | configured | 9.178 | 10.838 |
| rms_phase_error | at most 5 | 3.621 | deg | configured | 4.874 | 3.714 |
| rms_amplitude_error | at most 0.4 | 0.186 | dB | configured | 0.277 | 0.253 |
| noise_figure | at most 5 | 3.077 | dB | schematic | 2.83 | 2.675 |
| input_p1db | at least -15 | -9.707 | dBm | configured | -10.027 | not modelled |
| wakeup_time | at most 50 | 34.41 | ns | configured | 34.23 | not modelled |
| active_power | at most 30 | 27.59 | mW | schematic | 27.59 | not modelled |
| input_return_loss (stretch) | at most -10 | -10.904 | dB | configured | -10.876 | not modelled |
| pd_current (stretch) | at most 5 | 0.03663 | uA | schematic | 0.03662 | not modelled |
| function_typical | at least 31 | 31 | steps | configured | 31 | 31 |
| function | at least 31 | 31 | steps | configured | 31 | 31 |
| stability | at least 1 | 1.043 |  | configured | 1.052 | not modelled |
| bias_loop | at most 20 | 0.05316 | % | schematic | 0.05288 | not modelled |
| model_agreement | at most 1.5 | 0.108 | deg | configured | not run | 0.108 |
| rms_phase_error_mismatch | at most 5 | 4.018 | deg | configured | not run | 3.805 (highest of 2000 samples) |
| rms_amplitude_error_mismatch | at most 0.4 | 0.633 | dB | configured | not run | 28.7 % of 2000 samples over 0.4 |

Q1's degeneration inductor went from 0.2 to 0.15 nH in 0e27687, because with 0.2 nH the reference gain at the crossing slow_hot was 7.505 dB, below its 8 dB row (design failure note "Crossing: reference gain at slow_hot"). The input's real part is about Q1's transition frequency times that inductance, so the smaller inductor raises the gain at every corner and brings the input closer to 50 Ohm at the fast ones. Against the sign-off run of b85ee05 (0.2 nH), the reference gain rose from 9.469 to 10.674 dB at tt and from 8.617 to 9.767 dB at slow_cold, the noise figure fell from 3.15 to 3.077 dB at tt, S11 at fast_hot improved from -9.432 to -9.945 dB, and the input P1dB fell by about 1 dB (-8.632 to -9.707 dBm at tt, lowest of codes 0, 16 and 31). The bias replica's and the wake diode's emitter resistors, which copy eight times the inductor's series loss, went from 12 to 9.04 Ohm with it. On the schematic the reference gain is 9.178 dB, and every row at tt is met there; with 0.2 nH it was 7.957 dB, below the row.

The model agrees with the transistors' rms phase error within 0.108, 0.121 and 0.100 deg at tt, slow_cold and fast_hot in the sign-off run, and within 0.16 deg at the four crossings in make model, against 1.5 deg. Its noise figure is 0.2 to 0.7 dB below the noise testbench's, because it leaves out the bias circuits. Its errors across parts, drawn from the kit's mismatch statistics, put 28.7 % of parts over the 0.4 dB amplitude row, where the ten transistor seeds of the sign-off run put four. The model, its noise budget, its dynamic range per state and its mismatch split are described in doc/model.rst, and the datasheet (doc/datasheet.rst) gives every row's extracted, schematic and model figures side by side with its plots.

`make typical TYPICAL_J=6` on the netlists of 0e27687 (runs/typical.txt) gave the sign-off run's figures at tt for sparam and noise and the compression point of all 32 codes there, lowest -10.526 dBm at code 30, 4.5 dB above the row, while the sign-off testbench, which sweeps codes 0, 16 and 31, reads -9.707 dBm at code 31. Its dwell check (204 periods on each level within 2 dB of the compression point) moved code 0's point by +0.114 dB and code 31's by +0.359 dB, against 0.2 dB: the CI testbench reads code 31's point 0.36 dB lower than the held levels do, so the row is not flattered, but the check failed and stands on the pending list (design failure note "Compression testbench: gain read before the bias settles", section 5). `make corners` has not run on these netlists and stands on the pending list too: its record (runs/corners.txt) is of the 0.2 nH netlists of f2ee187, where all 32 codes' compression passed at slow_cold and fast_hot, lowest -9.327 dBm at slow_cold code 30. On 0e27687 the sign-off run's lowest is -9.979 dBm (slow_cold, code 31), and at tt code 30 lies 0.82 dB below code 31. The datasheet's compression plot takes slow_cold and fast_hot from that older record, and the model's dynamic range in runs/model.txt took all three corners from the 0.2 nH records, because make model ran before make typical.

`make crossed` on the netlists of 0e27687 (runs/crossed.txt) ran 17 of its 20 runs to a pass. At slow_hot (ss with every card at wcs, 2.375 V, 85 C) every row of the S-parameter testbench is met: reference gain 8.55 dB, rms errors 3.17 deg and 0.389 dB, S11 -10.942 dB. The wake-up is met at all four crossings (38.04 ns at slow_hot, 33.28 ns at fast_cold, 36.94 and 32.66 ns with the hbt card at wcs and at bcs), and so are the bias loop and the power-down current. Three runs failed. At fast_cold (ff with every card at bcs, 2.625 V, -40 C) the rms amplitude error is 0.404 dB against 0.4 dB, as with 0.2 nH, and S11 -9.233 dB misses its stretch row; the active power there is 31.88 mW, where the specification sets its 30 mW at the typical corner. The steer_law testbench at slow_hot had not finished after its 30-minute time-out: the operating point of a step near dV = +118 mV fell back to a transient operating point (design failure note "Steer_law operating point at slow_hot", section 5). All three stand on the pending list.

`.ci/run` on the clean clone of 0e27687 took 33 minutes (2000 s) on 8 cores with no other job on the machine: the macro's specification check 29 minutes (1731 s), its two planted faults 130 s, and the core's configuration (DRC, LVS, extraction, its row at three corners and its planted fault) about 1 minute. Earlier clean-clone runs of the same testbenches took 36 minutes (b85ee05) and 45 minutes (30753f3), both alone on the machine, so the time varies by about a quarter from run to run; those of 27e1e53 and 59eed8b took 63 and 60 minutes, the first with make crossed beside it for 13 minutes. The sparam, model, compression, wakeup and stability testbenches run their codes as separate ngspice processes (four, four, three, two and four at a time), and signoff starts several testbenches at once, which loaded the 8 cores with up to about 30 processes. Their time-outs (20 to 45 minutes, signoff/illstep.toml) allow for that.

The release view gives every row's worst figure over tt, slow_cold and fast_hot (and the ten seeds) in the sign-off run 0e27687, its margin there and its state, written by `python -m illstep.results runs/signoff_values.csv --run "sign-off 0e27687" --release signoff/pending`.

| Row | Limit | Worst figure | Unit | Where | Margin | State |
|---|---|---|---|---|---|---|
| ref_gain | at least 8 | 9.767 | dB | slow_cold | +1.767 | met |
| rms_phase_error | at most 5 | 3.691 | deg | fast_hot | +1.309 | met |
| rms_amplitude_error | at most 0.4 | 0.305 | dB | slow_cold | +0.095 | met |
| noise_figure | at most 5 | 3.246 | dB | slow_cold | +1.754 | met |
| input_p1db | at least -15 | -9.979 | dBm | slow_cold | +5.021 | met |
| wakeup_time | at most 50 | 37.91 | ns | slow_cold | +12.09 | met |
| active_power | at most 30 | 27.59 | mW | tt | +2.406 | met |
| input_return_loss (stretch) | at most -10 | -9.945 | dB | fast_hot | -0.055 | missed, stretch |
| pd_current (stretch) | at most 5 | 0.04126 | uA | fast_hot temp=85 | +4.959 | met |
| function_typical | at least 31 | 31 | steps | tt | +0 | met |
| function | at least 31 | 31 | steps | tt | +0 | met |
| stability | at least 1 | 1.042 |  | fast_hot | +0.0415 | met |
| bias_loop | at most 20 | 0.09643 | % | fast_hot | +19.9 | met |
| model_agreement | at most 1.5 | 0.121 | deg | slow_cold | +1.379 | met |
| rms_phase_error_mismatch | at most 5 | 4.018 | deg | tt sample 5 | +0.982 | met |
| rms_amplitude_error_mismatch | at most 0.4 | 0.633 | dB | tt sample 3 | -0.233 | missed, pending |

Both configurations ended SIGNOFF OPEN: every row that failed stands on the pending list, and both planted circuit faults (two DAC tree leaves swapped, CX drawn ten times too large) and the layout fault (an open Q3 emitter strap) were caught. The pending list, which CI prints, holds the following items as this release view stands.

| Item | What is open |
|---|---|
| illstep:spec:rms_amplitude_error_mismatch | four of the ten seeds over 0.4 dB (0.633 dB worst in the sign-off run of 0e27687) after three recorded attempts; the steering correction follows IREF while the pair's drop follows Q1's own current |
| illstep_core:spec:deep_state_phase | the core alone into 50 Ohm leads by 6.6 to 8.0 deg in its deepest state, against 5 deg (one recorded attempt) |
| make_typical | on 0e27687 the dwell check moved code 31's compression point by +0.359 dB against 0.2 dB (code 0 +0.114 dB) |
| make_corners | not run on the netlists of 0e27687: the compression of the 29 codes that the sign-off run does not sweep has no figure at slow_cold and fast_hot on them |
| make_crossed | 17 of 20 runs passed on 0e27687; steer_law at slow_hot timed out, and the two fast_cold misses below |
| crossed_fast_cold_amplitude | rms amplitude error 0.404 dB at fast_cold, with S11 -9.233 dB there |
| crossed_fast_cold_power | 31.88 mW at fast_cold, where the specification sets no limit |
| wake_hold_offset, wake_middle_codes, wake_short_pd, wake_supply_ramp | findings W1, W2, W5 and W6 of the wake path's reviews |
| tool_deck_netlist_label | tool: signoff labels the deck testbenches' extracted figures "schematic" |

## 4. Use

The project needs the `signoff` command of this machine, ngspice, xschem, Magic and the IHP SG13G2 kit under `$PDK_ROOT`, and the Python packages of requirements.txt (KLayout's Python module among them). `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

The two commands below set everything up on a fresh machine.

| Command | What it does |
|---|---|
| `make typical` | the main job: S-parameters, noise and compression over all 32 codes at the typical corner, one process a code, and the dwell check of codes 0 and 31, recorded in runs/typical.txt |
| `make check` | the tests: netlists from xschem, the drawn core, pytest, then every configuration in signoff/ run whole, and the pending list |

CI runs `.ci/run`, which installs what the project uses and calls `make check`. The other targets are listed below.

| Command | What it does |
|---|---|
| `make layout` | draws the core with layout/illstep_core.tcl and writes the emitter-trace inductance, spice/emitter_traces.spice |
| `make corners` | sparam, noise and all 32 codes' compression at slow_cold and fast_hot, and the ten mismatch seeds, recorded in runs/corners.txt |
| `make crossed` | the shortest testbench of each block at slow_hot, fast_cold and the hbt card at wcs and at bcs, recorded in runs/crossed.txt |
| `make wakeup` | the wake-up at every corner, recorded in runs/wakeup.txt |
| `make schematic` | every testbench with a row at tt on the schematic netlists of all five cells, recorded in runs/schematic.txt, for the schematic column of the results |
| `make mismatch_terms` | the gain law's mismatch at tt with one device group drawing its mismatch at a time, eight seeds each, recorded in runs/mismatch_terms.txt |
| `make model` | the model and noise testbenches at tt, slow_cold, fast_hot and the four crossings, then every state of the model over the band, the noise budget, the dynamic range and the errors across parts, recorded in runs/model.txt |
| `make datasheet` | doc/datasheet.rst and its plots, from the sign-off figures kept in runs/signoff_values.csv, the records in runs/ and the model |
| `make touchstone` | Touchstone files of all 32 states at tt, slow_cold and fast_hot under build/touchstone, from the stability testbench, never committed; the runs are recorded in runs/touchstone.txt |

## 5. Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| xschem | leaf cells and their symbols |
| spice | the macro, the lumped inductor model and the emitter-trace inductance (generated) |
| layout | the core's Magic script |
| benches | ngspice testbenches and their post scripts |
| illstep | Python package: measurement, corners, results, the steering grading, trace inductance, parallel runs, sweeps, the mismatch split, the gain-state model and its record, the datasheet and the Touchstone view |
| tests | pytest, with tests/cases for the project's own inputs and tests/faults for planted faults |
| signoff | the configuration, the copy of the locked limits and the pending list |
| doc | the datasheet and its plots, design notes, the design review, design failures |
| runs | figures recorded by the long sweeps, and the sign-off run's values (runs/signoff_values.csv, kept by `python -m illstep.results VALUES --run NAME --keep runs/signoff_values.csv`) |
