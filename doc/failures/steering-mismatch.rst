Steering: amplitude error across mismatch seeds
===============================================

Symptom
-------

In the sign-off run of commit cd872b0 the ten fixed-seed mismatch samples
of the sparam bench at tt give rms amplitude errors from 0.127 to 0.418 dB,
and seed 6 misses the 0.4 dB row. The nominal circuit gives 0.148 dB. This
is the first recorded attempt at the row.

Cause
-----

The spread of dV at code 31 is estimated at 0.73 mV at 1 sigma, against
the 0.5 mV budget of the pair and followers. The string elements that are
built as one instance with m share one mismatch draw, so the string does
not average its own errors, and the grading leaves little margin at tt.

Fix
---

Not made yet. The string's parallel units are to be drawn as separate
instances, and the nominal amplitude error reduced by grading against
the band rather than 12 GHz alone. The row stays on the pending list with
its best figure.
