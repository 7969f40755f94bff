Wake-up: a fast VB2B alone left the string's tail in dV
=======================================================

Symptom
-------

With VB2B forced to its final value from PD release until FC ended, and
nothing else changed, code 31 at slow_cold was still 9.2 mV off in dV 30 ns
after release and 0.56 mV off at 45 ns (against 17.9 mV and 1.39 mV
without the force). TAP was then 10.1 mV low at 30 ns. The force was an
ideal switch from a fixed source in a plain deck of the wakeup testbench
without the tone, so it only sized the problem (``cd build/wake2/q &&
ngspice -b sc31exp1.sp``, finals from ``sc31exp1_fin.sp``).

Cause
-----

The resistor string charges through its own resistance into the tap trees,
whose closed switches put about 2 pF of gate capacitance along it. Its tail
is about 6.5 ns at slow_cold, and the hold buffer copies the selected tap
onto TAP with that tail. Once VB2B no longer fell behind by a similar
amount, the string's tail alone remained in dV, with the sign that lowers
dV.

Fix
---

The string is charged from the same edge as VB2B. MPVB pulls VREF to
within a few mV of VCC until about 3.5 ns after FC, which lifts every tap
some 40 mV ahead of its final level while it charges. With an ideal VB2B
force, dV at code 31 was then within 0.5 mV from 35 ns on at slow_cold,
tt and fast_hot (``sc31exp2.sp``, ``tt31exp2.sp``, ``fh31exp2.sp`` in the
same folder). Section 4.3 of "Illstep bias and wake-up cells" gives the
circuit.
