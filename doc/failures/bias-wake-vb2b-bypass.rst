Wake-up: a bypass of RO that unbalanced dV
==========================================

Symptom
-------

With the steering correction, VB2's follower takes its base from VREF
through RO (88 string units, about 29 kOhm). In the wakeup testbench at tt
(``signoff sim signoff/illstep.toml wakeup --corner tt --samples 0``) VB2
was still 8.7 mV low 30 ns after PD release, yet code 31 settled in
30.3 ns, because TAP and VB3 were low by 7.4 and 8.0 mV at the same time
and dV was off by only 0.73 mV.

A PMOS (w=2u l=0.45u) across RO, closed while FC is high, was tried to
charge VB2 at once. In a plain deck of the same testbench at tt, code 31,
VB2 then settled within 0.2 mV 40 ns after release, but dV was 8.4 mV low
30 ns after release and 3.1 mV low at 35 ns, against 1.0 and 0.2 mV
without the bypass (the testbench's own run deck for code 31, with more
nodes saved, run with and without the bypass).

Cause
-----

TAP follows the string's top taps, and the string charges through its own
resistance into the tap trees' junction capacitance, with a time constant
of about 5.5 ns since the string carries half the IPTAT current on twice
the resistance. RO and the follower's collector-base capacitance give VB2
a time constant of the same size at tt, so the errors of VB2 and VB3
cancelled in dV there to within a millivolt. The bypass removed only one
of them.

Fix
---

The bypass was removed. The cancellation is not designed and does not
hold over the corners: 30 ns after release dV at code 31 is +7.9 mV off
at slow_cold and -2.5 mV at fast_hot (wakeup testbench at each corner),
and the design review's finding W4 keeps it open. Charging VB2B and the
string quickly together, or a string at the full IPTAT current (half the
resistance, with a new grading), are the fixes left.
