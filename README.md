# Illstep

Illstep is a 10 to 15 GHz low-noise variable gain amplifier hard macro for the receive channel of an X/Ku-band phased-array chip on IHP SG13G2. It gives 32 gain states in 0.5 dB steps from a 5-bit static code, keeps the insertion phase of every state close to the reference state by open-base phase compensation of its steering transistor, and has a power-down pin with a guaranteed wake-up time.

## 1. Design

A common-emitter input transistor Q1 drives a cascode Q2, and a steering transistor Q3 beside Q2 diverts part of Q1's signal current to a decoupled node below VCC. Q1's current never changes, so the input match and the noise figure are the same in every state. Q3's base is fed through a 1 kOhm rppd resistor and is not bypassed, which makes Q3's share of the signal nearly independent of the emitter-trace inductance and keeps the phase flat across the states (K. Altintas, "Bidirectional transceiver module for 8-28 GHz phased array applications and a novel method to reduce amplitude and phase errors in variable gain amplifiers", M.Sc. thesis, Sabanci University, 2022, section 2.2).

The steering voltage dV = VB3 - VB2 comes from a graded rppd string fed by a PTAT current, so dV tracks VT. The taps are graded from the core's simulated gain against dV. The VB3 follower runs at a lower current density than the VB2 follower, which makes the deep codes' dV positive without costing headroom.

The block diagram shows the five leaf cells and the macro's pins.

```
              VCC                                      VCC
               |                                        |
   RFIN --||--L--+-- B1 [ illstep_core ] OUT --+--L-----+
                 |      Q1 -> TAIL -> Q2 (VB2)  +--||-- RFOUT
                 L choke         \-> Q3 (VB3) -> VC3
                 |
   IREF ---> [ illstep_bias ]  BQ1, follower sinks
   IPTAT --> [ illstep_dac  ]  string, tap tree on G[4:0], VB3 follower
             [ illstep_cbias]  VREF, VB2 follower, VC3
   PD -----> [ illstep_wake ]  PD buffers, fast charge of every bias node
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

Every figure below comes from the schematic netlists of the five cells, simulated whole in ngspice by `signoff run signoff/illstep.toml` on a clean clone of commit cd872b0 (run "sign-off cd872b0", 2026-12-20). Nothing is drawn or extracted yet, and the model is not built, so no figure comes from an extracted layout or the model. The first table gives each row at the typical corner (for the mismatch rows, the worst of the ten seeds at tt). It was written by `python -m illstep.results` from that run's spec/values.csv.

| Row | Limit | Figure | Unit | Source | Run |
|---|---|---|---|---|---|
| ref_gain | at least 8 | 9.873 | dB | schematic | sign-off cd872b0 |
| rms_phase_error | at most 5 | 3.966 | deg | schematic | sign-off cd872b0 |
| rms_amplitude_error | at most 0.4 | 0.148 | dB | schematic | sign-off cd872b0 |
| noise_figure | at most 5 | 2.842 | dB | schematic | sign-off cd872b0 |
| input_p1db | at least -15 | -11.67 | dBm | schematic | sign-off cd872b0 |
| wakeup_time | at most 50 | 80.73 | ns | schematic | sign-off cd872b0 |
| active_power | at most 30 | 22.41 | mW | schematic | sign-off cd872b0 |
| input_return_loss (stretch) | at most -10 | -10.73 | dB | schematic | sign-off cd872b0 |
| pd_current (stretch) | at most 5 | 0.02459 | uA | schematic | sign-off cd872b0 |
| function_typical | at least 31 | 31 | steps | schematic | sign-off cd872b0 |
| function | at least 31 | 31 | steps | schematic | sign-off cd872b0 |
| stability | at least 1 | 1.001 |  | schematic | sign-off cd872b0 |
| bias_loop | at most 20 | 0.09284 | % | schematic | sign-off cd872b0 |
| model_agreement | at most 1.5 | not measured | deg |  | sign-off cd872b0 |
| rms_phase_error_mismatch | at most 5 | 4.165 | deg | schematic | sign-off cd872b0 |
| rms_amplitude_error_mismatch | at most 0.4 | 0.418 | dB | schematic | sign-off cd872b0 |

The second table is the run's own table (spec/table.md), with the worst figure over tt, slow_cold and fast_hot and signoff's status for each row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference-state S21, lowest over 10 to 15 GHz | at least 8 | 8.923 | dB | slow_cold | 8.923 | 10.008 | met on the schematic |
| rms over the 32 states of each state's phase less the reference state's, highest over 10 to 15 GHz | at most 5 | 4.07 | deg | slow_cold | 3.823 | 4.07 | met on the schematic |
| rms over the 32 states of each state's gain less the reference gain less 0.5 dB per code, highest over 10 to 15 GHz | at most 0.4 | 0.908 | dB | fast_hot | 0.148 | 0.908 | missed on the schematic |
| reference-state noise figure at 12 GHz, from .noise | at most 5 | 2.995 | dB | slow_cold | 2.624 | 2.995 | met on the schematic |
| input power at 12 GHz where the gain first departs 1 dB from its small-signal value either way, by swept-amplitude transient, lowest of the states swept | at least -15 | -11.923 | dBm | fast_hot | -11.923 | -11.234 | met on the schematic |
| PD release to gain within 0.2 dB and phase within 2 deg of final under a 12 GHz tone, worst of codes 0 and 31 | at most 50 | 99.951 | ns | slow_cold | 66.44 | 99.951 | missed on the schematic |
| supply power while active, from a transient | at most 30 | 22.405 | mW | tt | 22.405 | 22.405 | met on the schematic |
| S11, highest over 10 to 15 GHz and all 32 states | at most -10 | -9.213 | dB | fast_hot | -12.252 | -9.213 | missed on the schematic (stretch) |
| supply current with PD asserted, at 85 C | at most 5 | 0.02735 | uA | fast_hot temp=85 | 0.024588 | 0.02735 | met on the schematic (stretch) |
| whole circuit on transistors: code steps at 12 GHz whose gain falls by 0.25 to 0.75 dB | at least 31 | 31 | steps | tt | 31 | 31 | met on the schematic |
| whole circuit on transistors: code steps at 12 GHz whose gain falls by 0.25 to 0.75 dB | at least 31 | 31 | steps | tt | 31 | 31 | met on the schematic |
| Edwards-Sinsky mu, lowest over 1 to 40 GHz and all 32 states | at least 1 | 1.0008 |  | fast_hot | 1.0008 | 1.0012 | met on the schematic |
| overshoot of the input transistor's collector current after a 10% step of the reference current | at most 20 | 0.1885 | % | fast_hot | 0.029035 | 0.1885 | met on the schematic |
| largest difference over 10 to 15 GHz between the model's and the transistors' rms phase error | at most 1.5 |  | deg |  |  |  | not measured |
| rms_phase_error_mismatch | at most 5 | 4.165 | deg | tt sample 1 | 3.758 | 4.165 | met on the schematic |
| rms_amplitude_error_mismatch | at most 0.4 | 0.418 | dB | tt sample 6 | 0.127 | 0.418 | missed on the schematic |

The rows missed in that run are on the pending list with their best figures: rms_amplitude_error at slow_cold and fast_hot, rms_amplitude_error_mismatch (one seed of ten), wakeup_time (code 31) and model_agreement (no model yet). The main function, 31 good code steps at 12 GHz, is met at all three corners.

The whole sign-off run took about 48 minutes for the specification check and 21 more for the planted fault on 8 cores, about 70 minutes in all against an aim of 30 minutes. Most of it is the sparam bench, which solves the whole macro's operating point for each of the 32 codes (about 13 minutes a run, thirteen runs with the mismatch seeds).

## 4. Use

The project needs the `signoff` command of this machine, ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

The two commands below set everything up on a fresh machine.

| Command | What it does |
|---|---|
| `make typical` | the main job: S-parameters, noise and compression over all 32 codes at the typical corner, recorded in runs/typical.txt |
| `make check` | the tests: netlists from xschem, pytest, then `signoff run signoff/illstep.toml` whole, and the pending list |

CI runs `.ci/run`, which installs what the project uses and calls `make check`. `make wakeup` times the wake-up at every corner and records it in runs/wakeup.txt.

Neither long sweep has been recorded for this version yet. The compression sweep of `make typical` runs all 32 codes in one ngspice process, about 3 hours at the present bench speed, and runs/ holds no record until it has been run. `make corners`, `make layout`, `make model` and `make datasheet` are not built yet and stand on the pending list.

## 5. Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| xschem | leaf cells and their symbols |
| spice | the macro, the lumped inductor model and the emitter-trace estimate |
| benches | ngspice testbenches and their post scripts |
| illstep | Python package: measurement, corners and results |
| tests | pytest, with tests/cases for the project's own inputs and tests/faults for planted faults |
| signoff | the configuration, the copy of the locked limits and the pending list |
| doc | design notes, the design review, design failures |
| runs | figures recorded by the long sweeps |
