Steering: grading to the band mean left 10 GHz high
===================================================

Symptom
-------

The taps graded to each code's gain averaged over 10 to 15 GHz gave the
whole macro at tt an rms amplitude error of 0.02 dB at 12 GHz but 0.26 dB
at 10 GHz, with every code from about code 6 on 0.3 dB too high there.

Cause
-----

The reference state's gain at 10 GHz sits lower than the others', because
the output match sees Q2's output change with its current. Every state's
gain against code 0 therefore moves over the band, most at 10 GHz, and the
mean weights the middle of the band where the error is small.

Fix
---

Each code's macro point is the middle of its range over the band
(``illstep.steering.macro_points``), which balances the band edges. The
next grading gave 0.16 dB at the worst frequency.
