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

Each sample's dV error over the 32 codes is, to within 0.05 to 0.17 mV
rms, an offset plus a slope in dV. Over the ten samples the offset at
dV = 0 spans -2.19 to +3.09 mV and the slope -3.07 to +0.73 %. The offset
is about twice the 0.70 mV at 1 sigma that the budget of "Steering DAC
and cascode-base bias", section 3, expects from the pair, the followers,
R3, the string top and the mirror, so a term is missing from the budget.
The sink currents of the two followers come from separate NMOS units of
the bias mirror, and their ratio sets VT·ln(N) directly. The slope is the
string current's error, which the IPTAT mirror and the testbench's own
IPTAT resistors (three rppd units) set. Neither has been confirmed by a
run that varies one term at a time.

Fix
---

Not made yet. A run per mismatch term (pair, followers, follower sinks,
mirror, IPTAT source) is needed first, then larger sinks or a common
sink for both followers, and a larger IPTAT mirror. The row stays on the
pending list with its figures.
