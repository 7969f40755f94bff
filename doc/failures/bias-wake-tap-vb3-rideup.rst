Wake-up: VB3 rode up on the follower array's base-emitter capacitance
=====================================================================

Symptom
-------

With twice the VB3 follower array (192 x Nx=10), a fast charge of TAP left
it 300 mV low for 6 ns at tt, code 31: TAP stayed at 2.13 V from 11 to 16
ns after PD fell while VB3 fell from 1.79 V to 1.55 V (``cd
build/wake_work/q/r_v3b_ddbg && ngspice -b ../v3b_ddbg.sp``).

Cause
-----

VB3 carries little capacitance of its own, so while TAP rose at about
1 V/ns VB3 followed it through the array's base-emitter capacitance with
the followers off, and ended about 0.3 V above TAP less one VBE. The
200 uA sink then discharged VB3 and, through the same capacitance,
dragged TAP down faster than the charge path could feed it.

Fix
---

A 3 pF cap_cmim (CVB3) from VB3 to ground keeps the followers conducting
while TAP rises, so VB3 tracks TAP less one VBE. Thirty nanoseconds
after release VB3's departure is within 0.01 mV of TAP's at tt, code 31
(0.238 and 0.243 mV, ``signoff sim
build/wake_work/private/illstep_private.toml wakeup --corner tt
--samples 0``). MNV3 discharges it in power-down.
