# Illstep

Illstep is a 10 to 15 GHz low-noise variable gain amplifier hard macro for the receive channel of an X/Ku-band phased-array chip on IHP SG13G2. It gives 32 gain states in 0.5 dB steps from a 5-bit static code, keeps the insertion phase of every state close to the reference state by open-base phase compensation of its steering transistor, and has a power-down pin with a guaranteed wake-up time.

## 1. Design

A common-emitter input transistor Q1 drives a cascode Q2, and a steering transistor Q3 beside Q2 diverts part of Q1's signal current to a decoupled node below VCC. Q1's current never changes, so the input match and the noise figure are the same in every state. Q3's base is fed through a 1 kOhm rppd resistor and is not bypassed, which makes Q3's share of the signal nearly independent of the emitter-trace inductance and keeps the phase flat across the states (K. Altintas, "Bidirectional transceiver module for 8-28 GHz phased array applications and a novel method to reduce amplitude and phase errors in variable gain amplifiers", M.Sc. thesis, Sabanci University, 2022, section 2.2). The core is drawn in Magic, and every testbench of the macro simulates it extracted.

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
| PD | digital input | high powers the macro down |
| G[4:0] | digital input | gain code, 0 is the reference (highest) state, each count is 0.5 dB less |
| IREF | bias input | 100 uA into the pin |
| IPTAT | bias input | 50 uA at 27 C into the pin, PTAT |

## 3. Results

The figures come from two runs of the same netlists (commits 27e1e53, 1e5a86e and f2ee187 differ only in comments, documentation and tools). The column Figure comes from `make check` in `.ci/run` on a clean clone of commit 27e1e53 with an empty HOME (run "sign-off 27e1e53", 2026-12-21), where the core (illstep_core) is drawn and extracted with capacitance only and every testbench simulates it extracted, beside the schematic netlists of the other four cells. The column Schematic comes from `make schematic` on commit f2ee187 (runs/schematic.txt), which runs the same testbenches at tt on the schematic netlists of all five cells. Source is the label that signoff gives the figure: "configured" for the testbenches that run as their own command (sparam, compression, wakeup, stability), "schematic" for the deck testbenches (noise, supply, bias_loop), although those too simulate the extracted core in the sign-off run (their cells.spice holds Magic's extraction). That label stands on the pending list as a tool finding. The model is not built. The table gives each row at the typical corner (for the mismatch rows, the worst of the ten seeds at tt), written by `python -m illstep.results` from the two runs' spec/values.csv.

| Row | Limit | Figure | Unit | Source | Run | Schematic | Schematic run |
|---|---|---|---|---|---|---|---|
| ref_gain | at least 8 | 9.469 | dB | configured | sign-off 27e1e53 | 7.957 | make schematic f2ee187 |
| rms_phase_error | at most 5 | 3.656 | deg | configured | sign-off 27e1e53 | 4.9 | make schematic f2ee187 |
| rms_amplitude_error | at most 0.4 | 0.188 | dB | configured | sign-off 27e1e53 | 0.28 | make schematic f2ee187 |
| noise_figure | at most 5 | 3.15 | dB | schematic | sign-off 27e1e53 | 2.869 | make schematic f2ee187 |
| input_p1db | at least -15 | -8.632 | dBm | configured | sign-off 27e1e53 | -8.961 | make schematic f2ee187 |
| wakeup_time | at most 50 | 34.37 | ns | configured | sign-off 27e1e53 | 34.23 | make schematic f2ee187 |
| active_power | at most 30 | 27.59 | mW | schematic | sign-off 27e1e53 | 27.59 | make schematic f2ee187 |
| input_return_loss (stretch) | at most -10 | -10.92 | dB | configured | sign-off 27e1e53 | -10.69 | make schematic f2ee187 |
| pd_current (stretch) | at most 5 | 0.03663 | uA | schematic | sign-off 27e1e53 | 0.03662 | make schematic f2ee187 |
| function_typical | at least 31 | 31 | steps | configured | sign-off 27e1e53 | 31 | make schematic f2ee187 |
| function | at least 31 | 31 | steps | configured | sign-off 27e1e53 | 31 | make schematic f2ee187 |
| stability | at least 1 | 1.043 |  | configured | sign-off 27e1e53 | 1.052 | make schematic f2ee187 |
| bias_loop | at most 20 | 0.04976 | % | schematic | sign-off 27e1e53 | 0.04947 | make schematic f2ee187 |
| model_agreement | at most 1.5 | not measured | deg |  | sign-off 27e1e53 | not run | make schematic f2ee187 |
| rms_phase_error_mismatch | at most 5 | 4.045 | deg | configured | sign-off 27e1e53 | not run | make schematic f2ee187 |
| rms_amplitude_error_mismatch | at most 0.4 | 0.634 | dB | configured | sign-off 27e1e53 | not run | make schematic f2ee187 |

On the schematic the reference gain is 7.957 dB, lowest over the band, and misses its 8 dB row, 1.5 dB below the extracted core, and the rms phase error reads 4.90 deg against 3.66 deg. The drawn core adds about 60 fF at OUT (to GND, E2 and C3 in the extraction), which the 0.45 nH output inductor resonates with. No run has shown that this shift of the output tuning is the whole cause. The macro is designed and judged with its core drawn, so the Figure column is the one that signs off.

The second table is the run's own table (spec/table.md), with the worst figure over tt, slow_cold and fast_hot and signoff's status for each row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference-state S21, lowest over 10 to 15 GHz | at least 8 | 8.617 | dB | slow_cold | 8.617 | 9.469 | met |
| rms over the 32 states of each state's phase less the reference state's, highest over 10 to 15 GHz | at most 5 | 3.717 | deg | fast_hot | 3.564 | 3.717 | met |
| rms over the 32 states of each state's gain less the reference gain less 0.5 dB per code, highest over 10 to 15 GHz | at most 0.4 | 0.308 | dB | slow_cold | 0.188 | 0.308 | met |
| reference-state noise figure at 12 GHz, from .noise | at most 5 | 3.318 | dB | slow_cold | 2.91 | 3.318 | met on the schematic |
| input power at 12 GHz where the gain first departs 1 dB from its small-signal value either way, by swept-amplitude transient, lowest of the states swept | at least -15 | -8.999 | dBm | slow_cold | -8.999 | -8.126 | met |
| PD release to gain within 0.2 dB and phase within 2 deg of final under a 12 GHz tone, worst of codes 0 and 31 | at most 50 | 37.909 | ns | slow_cold | 32.279 | 37.909 | met |
| supply power while active, from a transient | at most 30 | 27.588 | mW | tt | 27.588 | 27.588 | met on the schematic |
| S11, highest over 10 to 15 GHz and all 32 states | at most -10 | -9.432 | dB | fast_hot | -12.369 | -9.432 | missed (stretch) |
| supply current with PD asserted, at 85 C | at most 5 | 0.041256 | uA | fast_hot temp=85 | 0.036628 | 0.041256 | met on the schematic (stretch) |
| whole circuit on transistors: code steps at 12 GHz whose gain falls by 0.25 to 0.75 dB | at least 31 | 31 | steps | tt | 31 | 31 | met |
| whole circuit on transistors: code steps at 12 GHz whose gain falls by 0.25 to 0.75 dB | at least 31 | 31 | steps | tt | 31 | 31 | met |
| Edwards-Sinsky mu, lowest over 1 to 40 GHz and all 32 states | at least 1 | 1.0413 |  | fast_hot | 1.0413 | 1.0452 | met |
| overshoot of the input transistor's collector current after a 10% step of the reference current | at most 20 | 0.10319 | % | fast_hot | 0.017453 | 0.10319 | met on the schematic |
| largest difference over 10 to 15 GHz between the model's and the transistors' rms phase error | at most 1.5 |  | deg |  |  |  | not measured |
| rms_phase_error_mismatch | at most 5 | 4.045 | deg | tt sample 5 | 3.486 | 4.045 | met |
| rms_amplitude_error_mismatch | at most 0.4 | 0.634 | dB | tt sample 3 | 0.225 | 0.634 | missed |

The macro's configuration ended SIGNOFF OPEN: every row that failed stands on the pending list. Four of the ten mismatch seeds miss the amplitude row (0.634 dB worst). By device group, the bias replica QR, one npn13G2 instance that sets Q1's current, gives most of that spread, and about 80 % of the law's change with Q1's current is the pair's base-current drop in R2 and R3, which the reference-fed beta replica does not follow (design note "Steering DAC and cascode-base bias", section 9). Four replicas, simulated as the third recorded attempt, still left four of nine seeds over the row at 34.1 mW, so the row stays pending with its figure. model_agreement has no bench yet. The input return loss at fast_hot (-9.43 dB) misses its stretch row. The core's own configuration, with its row for the deepest state's phase with the core alone (pending), is described in doc/core.rst and doc/layout.rst.

`make typical` (runs/typical.txt, netlists of f2ee187) gave 9.469 dB reference gain, 3.656 deg and 0.188 dB rms errors and a noise figure of 3.15 dB at tt, as the sign-off run, and the compression point of all 32 codes. The lowest is -9.338 dBm at code 30, 5.7 dB above the row, while the sign-off testbench, which sweeps codes 0, 16 and 31, reads -8.632 dBm at code 31. Its dwell check of codes 0 and 31 (204 periods on each level within 2 dB of the compression point) gave no figure: both runs hit their 45-minute time-outs on a machine loaded with about 20 ngspice processes, which stands on the pending list.

`make corners` on f2ee187 (runs/corners.txt) met every row at slow_cold and fast_hot but the stretch S11 at fast_hot (-9.43 dB), with the sign-off run's figures for sparam and noise. Its compression of all 32 codes at both corners passed, lowest -9.327 dBm at slow_cold code 30 (fast_hot -9.126 dBm, also code 30), and its ten mismatch seeds at tt repeat the sign-off run's, four of them over the amplitude row. The record counts that run as failed, because a row missed.

`make crossed` on the same netlists (runs/crossed.txt) met every row it measured with the hbt card at wcs alone and at bcs alone (rms amplitude error 0.342 and 0.281 dB, wake-up 37.0 and 32.7 ns), the wake-up at fast_cold (33.2 ns) and the bias loop and power-down current at all four crossings. Active power reads 31.8 mW at fast_cold, where the specification sets no limit. Four runs gave no figure: sparam at slow_hot and fast_cold and wakeup at slow_hot hit their time-outs on a machine loaded to about 13 processes, and steer_law at slow_hot ran past 30 minutes. Run alone afterwards with `signoff sim build/crossed.toml`, wakeup at slow_hot gave 38.08 ns, and sparam at fast_cold gave an rms amplitude error of 0.404 dB against 0.4 dB, rms phase error 4.84 deg and S11 -8.07 dB, while sparam at slow_hot was still solving code 28 after 18 minutes. The fast_cold amplitude error, the fast_cold power and the runs without a figure stand on the pending list.

`.ci/run` on that clean clone took 63 minutes (3780 s) on 8 cores, and the landing's CI of commit 1e5a86e 57 minutes (3430 s). The macro's specification check took 55 minutes and its planted fault 3 minutes, and the core's configuration (DRC, LVS, extraction, its row at three corners and its planted fault) about 2 minutes. The last runs of `make crossed` shared the machine for the first 13 minutes. The sparam, compression, wakeup and stability testbenches run their codes as separate ngspice processes (four, three, two and four at a time). Alone, the wakeup testbench took 12.7 minutes at tt and compression's longest code 12.0 minutes at slow_cold, but signoff starts several testbenches at once, which loaded the 8 cores with up to about 30 processes and stretched the wakeup run at fast_hot to about 35 minutes. Their time-outs (20 to 45 minutes, signoff/illstep.toml) allow for that.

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
| `make touchstone` | Touchstone files of all 32 states at tt, slow_cold and fast_hot under build/touchstone, from the stability testbench; never committed |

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
| runs | figures recorded by the long sweeps |
