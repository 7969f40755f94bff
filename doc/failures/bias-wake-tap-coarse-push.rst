Wake-up: coarse push on TAP ran past its stop
=============================================

Symptom
-------

A coarse push (an NPN pair with a 1:16 emitter area ratio, loaded by
3.25 kOhm and driving a 100 um PMOS into TAP) was meant to stop about
70 mV below SENSE and leave the rest to a fine stage. At tt, code 31, TAP
went 32 mV above final 11 ns after PD fell with 0.4 kOhm of emitter
degeneration in the pair (``cd build/wake_work/q/r_v5b && ngspice -b
../v5b.sp``), and 22 mV above without it (``r_v7a``).

Cause
-----

Degeneration cancels most of the area-ratio offset, so the push was still
on at balance. Without it, the gate node of the 100 um PMOS (about 0.5 ns)
turned the push off only after TAP, rising at about 1 V/ns, had run past
the stop.

Fix
---

The coarse stage was dropped. The HOLD buffer's output transistor gives
about 3 mA while TAP is low and needs no separate stop.
