Wake-up: the VB2B hold switch released charge onto VB2B
=======================================================

Symptom
-------

Without a dummy, VB2B stood 2 to 3 mV above VBR as MSB (4 um) turned off,
and was released 4 mV above its final value at tt, code 31. dV was 5.0 mV
low 30 ns after PD release and 1.2 mV low at 40 ns (``cd build/wake2/q &&
ngspice -b tt31v8.sp``).

Cause
-----

VB2B carries only about 0.2 pF, the collector-base capacitance of the 96
VB2 followers, so the overlap charge that MSB's rising gate pushes into it
after turn-off moves it by millivolts. RO then takes it back with its own
tail.

Fix
---

The NMOS dummy MNDB (2.4 um) on VB2B takes the falling ramp RAMP3B, which
mirrors MSB's gate ramp, and cancels the overlap charge. A wider switch
with a dummy in proportion (8 um and 3.2 um) left VB2B 2.5 mV high at
30 ns (``tt31v12.sp``). With the cell as built, the same deck gives VB2B
within 0.25 mV of its final value from 35 ns on at tt (``tt31v13.sp``).
