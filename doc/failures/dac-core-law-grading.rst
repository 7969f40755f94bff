..  --------------------------------------------------------------------------
..  dac-core-law-grading.rst    taps graded on the core alone missed
..  --------------------------------------------------------------------------

Taps graded on the core alone
=============================

1. Failure
----------

The first string was graded from the core's law alone, with the tap line
taken as VT·ln(40) - IPTAT·R. The sparam testbench at tt gave 31 good steps
but an rms amplitude error of 0.94 dB. After the line was fitted to the
macro's own dV, every code landed within 0.2 mV of its target and the error
was still 0.41 dB, against the specification's 0.4 dB.

2. Cause
--------

Two effects added. The tap line was 3 % steeper than the built string,
mainly because the bench's 1 MOhm at the IPTAT pin takes 1.6 uA of the 54 uA
at the pin's 1.64 V. The larger part is that the whole macro's gain falls
faster with dV than the core's alone, by up to 0.56 dB at 12 GHz in codes 8
to 11, because the matching networks see Q2's output change with its current.

3. Fix
------

The tap line is fitted to the macro's dV of codes 8 to 31 (95.486 mV and
17.365 mV per unit), and the core's law is moved onto the macro's band-mean
gain at the 32 measured points before the taps are graded
(``tests/cases/steer_macro_tt.txt``). The third string gives an rms amplitude
error of 0.148 dB and steps of 0.491 to 0.526 dB at 12 GHz in the sparam
testbench at tt.
