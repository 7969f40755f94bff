..  --------------------------------------------------------------------------
..  bench-steer-law-slow-hot.rst    steer_law operating point at slow_hot
..  --------------------------------------------------------------------------

Steer_law operating point at slow_hot
=====================================

1. Failure
----------

At the crossing slow_hot (ss, res, cap and hbt wcs, 2.375 V, 85 C) the
steer_law testbench converged from dV = -150 mV to +122 mV and stopped at
+124 mV. There the operating point failed dynamic gmin stepping, true gmin
stepping and source stepping, and the transient fallback did not finish
within 5 minutes. The log names the inner base of a Q2 instance and its
self-heating node.

2. Cause
--------

Every step started its operating point from ngspice's default start. At
+124 mV, 19.6 dB below the reference state, Q2 is nearly off, and from
that start Newton does not find the solution. Started from the converged +122 mV solution, the same step
converges.

3. Fix
------

Each step now runs an operating point first and passes ten of its node
voltages (VREF, the follower outputs, VC3, both pair bases, TAIL, OUT and
Q1's base) to the next step as .nodeset. The first step, at -150 mV, starts
from the default, because rough levels as .nodeset stopped it at tt. The
circuit and the swept range are unchanged.

4. Figure
---------

``signoff sim build/crossed.toml steer_law --corner slow_hot --samples 0``
ran all 141 steps in 12 min 34 s on a loaded machine and gives dV of
104.11 mV for 15.5 dB below the reference state, against 76.47 mV at tt.
At tt the law is the same as before to the printed digits (dV of 76.47 mV
for 15.5 dB, -74.66 mV for 0.5 dB), and the run takes 34 s against
about 2 min, because the seeded operating points converge without gmin
stepping.

5. Again, with the 0.15 nH degeneration
---------------------------------------

``make crossed`` on the netlists of 0e27687, where Q1's degeneration
inductor is 0.15 nH instead of 0.2 nH (runs/crossed.txt), stopped the
testbench at slow_hot after its 30-minute time-out. The run log holds the
operating points and AC analyses of about 134 of the 141 steps, so the
step that stalled lies near dV = +118 mV. There dynamic gmin stepping,
true gmin stepping and source stepping failed, naming the inner base of
a Q2 instance, and the transient fallback did not finish. The seeded
start of section 3 no longer carries that step. No fix is made yet; the
run stands on the pending list under make_crossed, and the law at
slow_hot has no figure on these netlists. At fast_cold, hbt_wcs and
hbt_bcs the testbench ran to the end in under a minute each.
