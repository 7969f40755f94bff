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

The input's real part is about wT·Le, Q1's transition frequency (lowered
by XCBE) times its degeneration inductance. At slow_hot the 0.2 nH
degeneration gave 52 to 58 Ohm over the band, and at fast_hot and
fast_cold 80 to 112 Ohm (plain copies of the S-parameter deck, code 0, on
the netlists of 12c8460), so the degeneration both cut the gain and
mismatched the input at the fast corners. Trials on code 0 alone: a
smaller XCBE (12 um a side) lifted slow_hot by 1 dB but left S11 at
-7.1 dB at fast_hot; a 0.24 nH series inductor and a 0.42 nH output
inductor moved the gain at 15 GHz by 0.3 dB at most; 0.17 nH with RER at
l = 0.52 um left code 0 at slow_hot without an operating point (gmin
stepping, source stepping and the transient fallback all failed, design
review D8).

XLE is now 0.15 nH. The bias replica's RER and the wake cell's RDE, which
copy eight times its series loss, are 9.04 Ohm (rppd w = 25 um,
l = 0.6 um, 8 x 1.13 Ohm). The S-parameter testbench on the netlists of
0e27687 (signoff sim, one corner a run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference gain (dB)
     - rms phase error (deg)
     - rms amplitude error (dB)
     - S11 (dB)
   * - tt
     - 10.674 (9.469)
     - 3.621 (3.656)
     - 0.186 (0.188)
     - -10.904 (-10.92)
   * - slow_hot
     - 8.55 (7.505)
     - 3.17 (3.204)
     - 0.389 (0.388)
     - -10.942 (-13.11)
   * - fast_cold
     - 11.52
     - 4.809 (4.84)
     - 0.404 (0.404)
     - -9.233 (-8.07)

The figures in brackets are those of 12c8460 (sign-off run of b85ee05 at
tt, make model and the run of the sparam testbench alone at the
crossings). The stability testbench at fast_hot gives mu 1.0415, as
before (1.0413).

The sign-off run of 0e27687 on a clean clone then met every binding row
at tt, slow_cold and fast_hot that it met before: the lowest reference
gain is 9.767 dB (slow_cold, 8.617 dB before), the lowest input P1dB
-9.979 dBm (slow_cold, -8.999 dBm before, codes 0, 16 and 31 only), the
noise figure 3.077 dB at tt (3.15 dB) and S11 at fast_hot -9.945 dB
(-9.432 dB), still short of its stretch row. ``make crossed`` on the
same netlists repeats the slow_hot figures above. The fast_cold rms
amplitude error (0.404 dB) and its S11 (-9.233 dB) still miss there and
stay on the pending list.
