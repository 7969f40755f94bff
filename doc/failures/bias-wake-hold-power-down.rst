Wake-up: hold buffer drew 140 uA in power-down
==============================================

Symptom
-------

With the first HOLD buffer, the macro drew 142 uA with PD asserted at tt
and 72.7 uA at 85 C, against the 5 uA stretch row (``signoff sim
build/wake_work/private/illstep_private.toml supply --corner tt --samples
0``, first run).

Cause
-----

In power-down the bias current stops and HOLD is grounded, but the gate of
the output PMOS (DRIVE) was left floating. It settled low, through the
Miller capacitor among others, and the PMOS fed the HOLD clamp.

Fix
---

MPDR pulls DRIVE and MPMR the mirror node to VCC while PD is high. The
same run then read 0.025 uA at tt and 0.031 uA at 85 C.
