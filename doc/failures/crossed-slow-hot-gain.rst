Crossing: reference gain at slow_hot
====================================

Symptom
-------

``make model`` on a clean clone of commit b85ee05 (runs/model.txt) ran the
S-parameter deck of the whole macro, core extracted, at the crossing
slow_hot (ss, wcs, 2.375 V, 85 C) to the end for the first time. The
reference gain there is 7.505 dB, lowest over 10 to 15 GHz, against the
8 dB of the specification (8.617 dB at slow_cold, 9.469 dB at tt). The
rms amplitude error is 0.388 dB and the rms phase error 3.204 deg. The
crossing is not a locked corner.

Cause
-----

The model of the same run puts the loss on the two HBT stages of the
signal path. At slow_hot Q1 carries 6.43 mA with a transconductance of
0.160 S, against 6.32 mA and 0.247 S at slow_cold and 6.97 mA and 0.205 S
at tt: the wcs card at 85 C and the lower supply leave Q1 with less
current and less transconductance per mA. In the model, Q1's operating
point from slow_cold lifts the slow_hot reference gain from 7.777 dB to
8.481 dB, and Q2's lifts it to 8.195 dB. The passives of the match move
it by under 0.01 dB.

Fix
---

None made. The item stands in signoff/pending as crossed_slow_hot_gain
with its figure, for the work that closes the crossed corners.
