Compression testbench: dwell runs past their time-out
=====================================================

Symptom
-------

In ``make typical`` on the netlists of f2ee187 (runs/typical.txt) both
dwell runs, codes 0 and 31 with 204 periods (17 ns) on the first level
and on every level within 2 dB of the compression point, hit the
compression testbench's 45-minute time-out. The machine carried about 20
ngspice processes at the time. The swept runs of the same codes passed
in 4.5 to 11 minutes.

Cause
-----

A held run simulates about nine times the transient of a swept one (an
estimate from the level schedule, not timed alone), so on a loaded
machine it does not finish within 45 minutes.

Fix
---

None made yet. The check (design review C4) stays on the pending list
until the dwell runs are made on a machine without other runs.
