Steering: the middle codes lagged with 96 Q3 instances
=====================================================

Symptom
-------

With Q3 grown to 96 instances and CX kept at 5 x 5 um, the steer_law
testbench on the extracted core at tt put the state 8 dB down 4.4 deg
behind the reference at 12 GHz and the state 15.5 dB down 2.7 deg behind,
against -1.0 and -1.6 deg with 48 instances. Without CX the lag grew to
-4.5 and -6.2 deg (schematic core).

Cause
-----

Q3's Cpi doubles with its instance count, so the open base divides Q3's
emitter admittance by a larger factor, and the phase of the states where
Q3 carries part of the current turns to a lag. More capacitance at Q3's
base moves the phase toward a lead, as the first circuit's CX sweep showed
in the other direction.

Fix
---

CX is 11 x 11 um (0.18 pF). The same testbench then gives -1.2 deg at
8 dB and +1.1 deg at 15.5 dB at 12 GHz, with the deep state leading by
3.5 deg at 15 GHz, and the whole macro's rms phase error at tt is 3.6 deg.
