Wake-up: rectified push on TAP overshot and lagged
==================================================

Symptom
-------

The first TAP fast charge compared a sensed copy of the selected string tap
(SENSE) with TAP and pushed current into TAP through a PMOS mirror only
while TAP was below SENSE. At tt, code 31, TAP passed its final value by
11.4 mV 16 ns after PD fell and came back only with the tree's 7.4 ns time
constant, and with the one-shot held on it rested 1.35 mV above final
(plain ngspice decks ``cd build/wake_work/q/r_v3f && ngspice -b ../v3f.sp``
and ``r_v3L``). Running the pair at 1 mA to speed it up saturated the
mirror diode's transistor and left TAP 26 mV high (``r_v4L``).

Cause
-----

The gate of the push transistor swings by about half a volt between
pushing and off, and near balance it is driven by a current that is
proportional to the small remaining error, so the push stops nanoseconds
after TAP has crossed SENSE. A push-only stage cannot take the overshoot
back. The mirror's output also sat 0.5 V from its diode's voltage, which
was worth about 1 mV of offset with 1 um channels.

Fix
---

TAP is now driven through a switch from a voltage buffer (HOLD) whose own
feedback comes from HOLD, so C_TAP is outside the buffer's loop and TAP
approaches HOLD as a plain RC in either direction.
