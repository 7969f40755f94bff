Compression testbench: no operating point for code 31 with KLU
==============================================================

Symptom
-------

In the sign-off run of commit 445a495 the compression testbench at tt
stopped at code 31. Dynamic and true gmin stepping and source stepping
failed, and the transient operating point stopped on a too-small
timestep, so input_p1db had no value at tt. Codes 0 and 16 and the other
corners ran.

Cause
-----

The testbench used the KLU solver for speed. The same deck for code 31
alone found its operating point by dynamic gmin stepping with the default
sparse solver, and failed in the same way with KLU, with or without
noopiter.

Fix
---

The testbench uses the default sparse solver, as the other testbenches
do. In the sign-off run of commit be7c7e3 that gave -8.63 dBm at tt, but
at slow_cold code 16's transient then stopped on a too-small timestep at
17 ns in one of Q1's instances, where KLU had run. The design failure note
"Compression testbench: code 16 stopped on a too-small timestep at
slow_cold" gives the cause and the step control that runs every corner.
