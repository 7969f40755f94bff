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
   PD -----> [ illstep_wake ]  PD buffers, fast charge of BQ1 and TAP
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

The figures of this netlist come from its whole sign-off run, `signoff run signoff/illstep.toml` and `signoff run signoff/illstep_core.toml`, and are entered here from that run. The per-attempt figures of the steering correction are given in "Steering DAC and cascode-base bias", section 8.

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

## 5. Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| xschem | leaf cells and their symbols |
| spice | the macro, the lumped inductor model and the emitter-trace inductance (generated) |
| layout | the core's Magic script |
| benches | ngspice testbenches and their post scripts |
| illstep | Python package: measurement, corners, results, the steering grading, trace inductance, parallel runs and sweeps |
| tests | pytest, with tests/cases for the project's own inputs and tests/faults for planted faults |
| signoff | the configuration, the copy of the locked limits and the pending list |
| doc | design notes, the design review, design failures |
| runs | figures recorded by the long sweeps |
