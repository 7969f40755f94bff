Wake-up: VB3 charge follower drew 320 uA in power-down
======================================================

Symptom
-------

With PD asserted, the macro drew 324 uA at tt and 290 uA at 85 C
(supply bench), against the 5 uA stretch row.

Cause
-----

The divider that sets the base of the VB3 charge follower QF3 was
switched at its bottom. Outside the fast charge its tap rested at VCC,
so in power-down QF3 drove its emitter into MNE3, the NMOS that grounds
that emitter, and about 320 uA flowed from VCC through RC3.

Fix
---

The switch was moved to the top of the divider (MPT3, gated by FCB), so
the tap and QF3's base rest at ground whenever FC is low. The supply
bench then reads 0.015 uA in power-down at tt and 0.021 uA at 85 C.
