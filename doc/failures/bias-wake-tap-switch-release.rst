Wake-up: TAP switch released charge onto TAP
============================================

Symptom
-------

When the PMOS switch between HOLD and TAP was opened by an RC ramp on its
gate, TAP moved away from HOLD while the ramp ran: 1.4 mV at 40 ns after
PD fell with a 15 ns ramp (``cd build/wake_work/q/r_v11a && ngspice -b
../v11a.sp``) and 1.2 mV with a 4.6 ns ramp and an NMOS dummy
(``r_v12a``), at tt, code 31, against 0.3 mV or less with the switch
held closed (``r_v11c``).

Cause
-----

The rising gate pushes overlap and channel charge into TAP. While the
switch conducts, that current returns to HOLD through the switch's
resistance, which grows towards turn-off, so TAP stands off by the
product. Once the switch is off, the rest of the gate swing couples
through the overlap capacitance alone. A wider switch does not help,
since its charge grows as its resistance falls.

Fix
---

The ramp is slow (67 kOhm with 0.3 pF, so the switch opens about 30 ns
after FC ends) and an NMOS dummy (MND, 16 um, never conducting at TAP's
level) on TAP takes a ramp of the opposite sense from FC. The departure
during the release stays within 0.5 mV at tt (``r_v14``).
