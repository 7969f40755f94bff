Steering: amplitude error at the extreme corners
================================================

Symptom
-------

With the taps graded at tt, the sparam bench in the sign-off run of
commit cd872b0 meets the amplitude row at tt (0.148 dB) but misses it at
slow_cold (0.777 dB) and fast_hot (0.908 dB), while all 31 steps stay
within 0.25 to 0.75 dB. This is the first recorded attempt at the row
over the corners.

Cause
-----

The string makes dV proportional to VT, to within 1.4 mV across the
corners. The core's law is not: the dV for 15.5 dB is 2.96 VT at tt,
3.22 VT at slow_cold and 2.74 VT at fast_hot (steer_law bench), so the
deep codes come out about 6 mV short at slow_cold and 8.5 mV long at
fast_hot.

Fix
---

Not made yet. The part of the law that does not scale with VT is to be
carried by a non-PTAT part of the string current, and the VB3 follower's
sink made PTAT so that its density ratio falls as 1/T. The row stays on
the pending list with its best figure.
