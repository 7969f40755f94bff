Wake-up: rectified push and pull on TAP rang
============================================

Symptom
-------

Adding a rectified pull (an NMOS mirror fed with the excess of the TAP
side's current) to the rectified push made TAP ring around its final
value at tt, code 31: +19.8 mV 9 ns after PD fell, -19.4 mV at 12 ns and
+1.9 mV at 18 ns (``cd build/wake_work/q/r_v8a && ngspice -b ../v8a.sp``).

Cause
-----

The pull's gate stayed at 0.94 V for 2 ns after TAP had crossed SENSE,
for the same reason as the push: near balance each rectifier's gate is
charged by a current proportional to the error.

Fix
---

As for the push alone, the HOLD buffer with its own feedback replaced
both rectifiers.
