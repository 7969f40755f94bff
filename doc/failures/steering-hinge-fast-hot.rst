Steering: the beta hinge alone missed fast_hot
==============================================

Symptom
-------

With the beta hinge sized so that the replica's drop at the hinge tap
and the VB2 follower's drop in RO cancel for codes 0 to 2 (RO of 55
units), the whole macro met the amplitude row at tt (0.192 dB) and
slow_cold (0.306 dB) but missed it at fast_hot with 0.479 dB (sparam
testbench of the sign-off configuration, ``signoff sim
signoff/illstep.toml sparam --corner CORNER --samples 0``). This is the
second recorded attempt at the row over the corners; the first is the
plain PTAT string (design failure note "Steering: amplitude error at the
extreme corners").

Cause
-----

The deep codes got 2.5 to 2.8 mV too much dV at fast_hot and about 1 mV
too little at slow_cold. The same error appeared at typical process with
the hbt bcs card at 27 C (code 31 0.54 dB off) and not at typical process
at 85 C or with the supply at 2.375 V, so it is the HBT process corner.
The terms that carry it, RE and Q3's open-base admittance through CJE,
CJC and TF, have no replica in the circuit. In the card they move with the
base current, so beta is a measure of the corner that the circuit has.

Fix
---

RO grew to 88 units, so the VB2 follower's base current lowers VB2 by
about 6 mV more than the replica's drop at the hinge tap. That offset
follows 1/beta like the hinge, and against the PTAT part of dV it moves
the deep codes by +0.17 times 6 mV at slow_cold and -0.44 times 6 mV at
fast_hot, the directions that both corners need. After one more grading
the rows read 0.190 dB at tt, 0.316 dB at slow_cold and 0.307 dB at
fast_hot (same command). The crossings where beta and the other terms do
not move together (slow_hot, hbt wcs alone) are recorded by make crossed.
