Steering: a beta hinge alone left slow_cold short
================================================

Symptom
-------

The first plan of the steering correction kept the 48 + 48 pair (or grew
it to 64 + 64), cut R2 to about 100 Ohm and added the beta hinge of
"Steering DAC and cascode-base bias", section 1. Evaluated on the law testbench data (core alone, gain at
12 GHz, the hinge's beta taken from a replica at each corner), it left
slow_cold at 0.416 dB rms (64 + 64) and 0.52 dB (48 + 48), against the
0.4 dB row, with code 1 about 2 mV low and code 31 about 2 mV high in dV.

Cause
-----

At slow_cold the pair's base currents equal those of tt, because the cold
raises beta about as much as the wcs card lowers it, so the hinge barely
moves there. What moves the law is the emitter resistance RE (1.27 times
at wcs and 1.11 times at -40 C) in a term RE·(I3 - I2) that does not scale
with VT, and the HBT card's CJE, CJC and TF, which change Q3's open-base
admittance by about 1 mV of dV. A replica that follows RE needs tens of
instances at the pair's density to get below the kit's 2.6 mV VBE draw,
which the power budget does not allow. A temperature-independent share of
string current that fixed slow_cold broke fast_cold (0.39 to 0.82 dB).

Fix
---

Q3 has 96 instances against Q2's 48, which halves RE·I3 where the law is
steepest, and the temperature-independent share was dropped. The same
model then gave 0.25 dB at slow_cold, and the whole macro in the sign-off
configuration gives the figures of the README.
