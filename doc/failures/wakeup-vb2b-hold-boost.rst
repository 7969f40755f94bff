Wake-up: the VB2B hold followed the VREF boost
==============================================

Symptom
-------

In the first circuit with kit devices, the VB2B hold copied VBR, the base
of a replica follower hung from VREF, and its switch MSB and the boost
MPVB were timed from FCB. At slow_cold, code 31, VB2B was 36 to 40 mV
above its final value from 18 to 22 ns after PD release, and 9.3 mV above
at 30 ns, so dV was 10.7 mV low at 30 ns (plain deck without the tone,
``cd build/wake2/q && ngspice -b sc31v1.sp`` on ``cells_v1.spice``).

Cause
-----

VBR lies a fixed drop below VREF, so it rose with the boost. MPVB's 0.2 pF
gate on FCB slowed FCB's edge, which kept the boost on about 3 ns past FC,
and MSB opened before VBR and VB2B had come back down.

Fix
---

MSB now has its own gate ramp (RAMP3, 18 kOhm and 0.3 pF) and opens about
3 ns after the boost ends, and the boost's gate is driven through RRP2 from
its own buffer. The ramps hang from FCD and FCE, buffered copies of FC and
FCB, so the one-shot's own nodes and the TAP switch's ramps keep their
load. VB2B then follows VBR back from the boost for the most part before
MSB opens, but not all of the way (design failure note "Wake-up: starting
MSB's ramp from the boost's ramp ended the boost late").
