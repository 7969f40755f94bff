Wake-up: slow_cold misses from a fully discharged macro
=======================================================

Symptom
-------

With the hold buffer copying the sense tree's tap onto TAP, code 31 met
the wakeup_time row at all three corners on the former testbench, which
released PD 40 ns after asserting it from the active state (30.3 ns at
tt, 46.7 ns at slow_cold, 37.9 ns at fast_hot). That start left VREF at
0.42 V and flattered the result (design review, finding W3). From a fully
discharged macro, the sign-off run of commit 445a495 gives 35.9 ns at tt
and 50.36 ns at slow_cold against 50 ns. This is the third recorded
attempt at the row, after the first wake cell (design failure note
"Wake-up: code 31 settles in 81 ns") and the bypass of RO (design failure
note "Wake-up: a bypass of RO that unbalanced dV").

Cause
-----

30 ns after PD release at slow_cold, VB2 is still 29.7 mV low and TAP
11.0 mV low, so dV at code 31 is 17.9 mV high. VB2's base takes VREF
through RO (88 string units), whose tail with the followers'
collector-base capacitance is slower than the string's own at the cold,
resistive corner, and both start from ground.

Fix
---

None within this attempt. The row stays on the pending list with its best
figure. VB2B and the string need a fast charge aimed at their final
values together, or a string at the full IPTAT current with half the
resistance (a new grading), as findings W1 to W4 of the design review
also ask.

The boost of VREF and the hold of VB2B that followed ("Illstep bias and
wake-up cells", section 4.3) charge the string and VB2B from the same
edge, and the sign-off run of commit 27e1e53 gives 34.37 ns at tt,
37.91 ns at slow_cold and 32.28 ns at fast_hot.
