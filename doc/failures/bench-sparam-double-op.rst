S-parameter testbench: 27 minutes a run
=======================================

Symptom
-------

With the 96-instance Q3, the beta replica and the drawn core, the sparam
testbench took about 27 minutes at tt, over the 20 minutes that any
testbench may take a run.

Cause
-----

Each code ran an operating point for dV and then an AC analysis, which
solves the operating point again. The whole macro's operating point needs
dynamic gmin stepping from ngspice's default start (about 1,300 to 2,800
Newton iterations on 6,600 equations, 10 to 30 s), because the direct
iteration does not converge, so each code paid it twice. A nodeset of the
main nodes and larger gmin factors did not help.

Fix
---

The testbench sets ``.options keepopinfo`` and reads dV from the operating
point that the AC analysis keeps as a plot, so each code solves one
operating point. The AC sweep uses 26 points (0.2 GHz apart), because the
responses are smooth over the band. The tt run then took about 10 minutes.
