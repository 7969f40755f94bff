Steering: amplitude error across mismatch seeds, corrected law
==============================================================

Symptom
-------

With the steering correction (Q3 96 instances, followers of 96 and 96,
beta replica and RO), the ten fixed-seed mismatch samples of the sparam
testbench at tt give rms amplitude errors from 0.225 to 0.634 dB in the
sign-off run of commit 445a495, and four of them (samples 2, 3, 5 and 8)
miss the 0.4 dB row. The nominal circuit gives 0.188 dB. This is the
second recorded attempt at the row.

Cause
-----

Each sample's error over the 32 codes reads, to within 0.05 to 0.17 mV
rms, as an offset plus a slope in equivalent dV. Over the ten samples the
offset at dV = 0 spans -2.19 to +3.09 mV and the slope -3.07 to +0.73 %,
about twice the 0.70 mV at 1 sigma of the hand budget in "Steering DAC
and cascode-base bias", section 3.

A run with one device group drawing its mismatch at a time
(``python -m illstep.mismatch_terms`` with eight seeds a group, on the
netlists of commit a0c735e; section 9 of the same document) found the
missing term. The bias replica QR, a single npn13G2 instance that sets
Q1's 7 mA through the 1:8 mirror, gives 0.254 dB rms on code 31's gain
relative to code 0 and 0.132 dB on the reference gain, while dV moves by
only 0.08 mV. The deep codes follow Q1's current. A source in series
with QR's emitter (``python -m illstep.mismatch_terms build/replica_offset
--replica-offset 0.5``, tt, schematic core, netlists of commit 1e5a86e)
shows how. Each mV of QR offset moves the reference gain by 0.026 dB and
code 31's relative gain by 0.048 dB, while dV at the followers moves by
0.014 mV and dV at the pair's own bases by 0.124 mV. The pair's base
currents, which follow Q1's actual current, drop across R2 and R3, but
the beta replica QB that corrects that drop runs from the reference
current and does not see Q1's own error. The DC split of that shifted
dV, with twice as many Q3 as Q2 instances, gives 0.038 dB of the
0.048 dB, about 80 %, and the rest is the 12 GHz split's own dependence
on the tail current. QR carries 64 % of the variance of code 31's error (0.32 dB at 1 sigma in
all). The pair (0.098 dB), the testbench's reference resistors, the
string, the IPTAT mirror, Q1's own area, the follower sinks (each 0.06
to 0.08 dB) and the two followers (0.05 dB each) make up the rest.

Fix
---

Not made in this attempt. QR's share falls with the square root of the
replica's instance count at Q1's current density, so halving it takes
four replicas and 6.6 mW, more than the 2.4 mW left under the active-power
row at tt, or Q1 and QR at half the density with a new input match. The
sinks, the mirror and the string each gave less than a fifth of the
variance, so resizing them alone cannot bring the worst of ten seeds
within the row. The row stays on the pending list with its figures.
