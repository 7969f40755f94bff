Wake-up: the replica's turn-off stepped VREF
============================================

Symptom
-------

With the replica follower switched off when RAMP (the TAP switch's ramp)
crossed mid-rail, VREF rose by 0.85 mV about 44 ns after PD release at
slow_cold, and dV at code 31 was 0.9 mV high at 50 ns (``cd build/wake2/q
&& ngspice -b sc31v6.sp``). Switching it off with RAMP3B, the falling
complement of MSB's gate ramp, cut its current while MSB still conducted,
and VB2B was released 5 mV high (``sc31v7.sp``).

Cause
-----

The replica's base current, about 4 uA, flows from VREF through RVR and
lowers VREF by 0.7 mV through the divider's top leg. TAP follows a step of
VREF at once, and VB2B only through RO, so a late turn-off shows in dV
near the settling time. RAMP3B takes MNEV out of triode well before it
reaches MSB's turn-off level.

Fix
---

The replica has its own enable ramp (RAMP4, 43 kOhm and 0.3 pF), which
switches it off 12 to 16 ns after FC, some 6 ns after MSB has opened. The
VREF step then decays with VB2B's own tail well before the settling time.
