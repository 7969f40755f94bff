Steering: amplitude error across mismatch seeds, four bias replicas
===================================================================

Symptom
-------

Four of the ten fixed-seed mismatch samples of the sparam testbench at tt
miss the 0.4 dB amplitude row (0.225 to 0.634 dB, samples 2, 3, 5 and 8;
sign-off runs of 445a495 and 27e1e53). The device-group split (design
note "Steering DAC and cascode-base bias", section 9) puts 64 % of the
variance of code 31's relative gain on the bias replica QR, one npn13G2
instance that sets Q1's 7 mA. This is the third recorded attempt at the
row.

Attempt
-------

QR was built as four instances at Q1's current density, so that its
share of the variance falls to a quarter: MPO four times wider (3.5 mA
into the replica), the cascode QC 24 instances, RER, the RR chain and
RRL at a quarter of their resistance, everything else as in commit
1e5a86e. The bias cell's netlist was edited on a copy of that commit's
netlists; the schematic was not changed. ``signoff sim
signoff/illstep.toml sparam --corner tt --samples 10`` on that copy, with
the core extracted, gave:

.. list-table::
   :header-rows: 1

   * - Run
     - Rms amplitude error
     - Rms phase error
     - Reference gain
   * - nominal
     - 0.232 dB
     - 3.65 deg
     - 9.47 dB
   * - samples 1 to 5
     - 0.420, 0.207, 0.421, 0.418, 0.318 dB
     - 3.62 to 3.98 deg
     - 9.35 to 9.68 dB
   * - sample 6
     - no figure
     - no figure
     - no figure
   * - samples 7 to 10
     - 0.276, 0.475, 0.297, 0.251 dB
     - 3.59 to 3.79 deg
     - 9.32 to 9.54 dB

Sample 6 hit the sparam testbench's 20-minute time-out, on a machine
loaded with about 15 other ngspice processes; the other nine gave
figures. Four of them miss the row (samples 1, 3, 4 and 8, worst 0.475 dB
against 0.634 dB with one replica). Each added instance takes a random
draw, so the samples are not the same draws as those of the built
circuit, and only the spread compares.

The larger replica draws 34.14 mW at tt (``signoff sim
signoff/illstep.toml supply --corner tt`` on the same copy), against
27.59 mW in the sign-off run of 27e1e53 and the 30 mW row.

Cause
-----

The other groups of section 9 still give about 0.2 dB at 1 sigma on code
31's relative gain, and the extra base current of four replicas and 24
cascodes on VB2 moves the nominal law (0.232 dB against 0.188 dB), so a
quarter of QR's variance does not bring the ten seeds within the row.
The replica's cost, 6.6 mW, also takes the active power past its row.

The change of the law with Q1's current is mostly DC. A source in series
with QR's emitter (``python -m illstep.mismatch_terms build/replica_offset
--replica-offset 0.5``, tt, schematic core, netlists of commit 1e5a86e)
moves dV at the pair's bases by 0.124 mV per mV of offset while dV at
the followers moves by 0.014 mV: the pair's base currents follow Q1's
actual current through R2 and R3, and the beta replica QB, which
corrects that drop, runs from the reference current. About 80 % of code
31's change comes from that DC shift.

Fix
---

Not made; the four replicas are not kept, because they miss both rows.
A fix at the cause holds dV at the pair's own bases rather than at the
followers, for example a loop that senses B2 and B3 through a second
resistor that carries no current, or takes the base-current correction
from Q1's own base current, which is the tail current over beta, instead
of from the reference. Either is an architecture
change that waits for its review. The row stays on the pending list
with its best figure after three recorded attempts.
