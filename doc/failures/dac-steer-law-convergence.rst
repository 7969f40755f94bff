..  --------------------------------------------------------------------------
..  dac-steer-law-convergence.rst    steer_law stalls at fast_hot
..  --------------------------------------------------------------------------

Steer_law operating point at fast_hot
=====================================

1. Failure
----------

The steer_law testbench ran at tt and slow_cold but stalled at fast_hot.
At dV = -32 mV the operating point failed dynamic gmin stepping, true gmin
stepping and source stepping, and fell back to a transient operating point
that ran for many minutes. The same step converged when approached from
another dV, and the whole sweep took about 35 minutes.

2. Cause
--------

The failure is numerical. The Q2 and Q3 arrays sit near the model's BVCEO at
fast_hot (VCE of 1.42 V and 1.31 V against 1.52 V) and their self-heating
nodes make the Newton matrix nearly singular at isolated bias points. The
log names the collector node of one Q3 instance and the thermal node of the
Q2 base resistor.

3. Fix
------

The testbench sets ``option rshunt=1e12``, which converged the failing step in
2 s and moves no figure. The sweep now ends at +130 mV (31 dB down) and takes
the operating point every 20 mV only. The whole fast_hot run then took
8 minutes on the shared machine and gave the same law as before.
