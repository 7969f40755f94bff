Bias mirror: Q1 low by 15 % from the degeneration loss
======================================================

Symptom
-------

The first netlisted bias cell set Q1 at 5.92 mA instead of 7 mA at tt, 27 C
(full macro operating point), and at 6.06 mA at 85 C.

Cause
-----

The macro models Q1's 0.2 nH degeneration inductor with a fixed series
resistance of 1.5 Ohm (a Q of 10 at 12 GHz), which is also present at DC.
At 7 mA it drops 10.5 mV, about a fifth of the incremental emitter
resistance of the eight Q1 instances, while the replica QR had its emitter
on ground.

Fix
---

QR's emitter returns through RER (12 Ohm, eight times the inductor's loss)
and the reference base path holds RRL (241 Ohm, eight times the 4 nH
choke's loss), so both sides of the mirror see the same drops. Q1 then
reads 6.97 mA at tt. The two resistors follow the inductor values in the
macro and must be resized when those change.
