..  --------------------------------------------------------------------------
..  bench-compression-slow-cold-step.rst    code 16 stopped at slow_cold
..  --------------------------------------------------------------------------

Compression testbench: code 16 stopped on a too-small timestep at slow_cold
===========================================================================

1. Failure
----------

With the default sparse solver and fixed trapezoidal steps of 2 ps
(trtol=50), the sign-off run of commit be7c7e3 stopped at slow_cold on a
too-small timestep at 17.04 ns, with trouble in ``xdut.xcore.x148``, so
input_p1db had no value at that corner. The failing transient was code
16's. Codes 0 and 31 had run through and read -5.57 and -9.00 dBm. Code 16
alone stops at the same time point in 7.2 minutes
(``signoff sim signoff/illstep.toml compression --corner slow_cold
--samples 0 --at code=16`` on the deck of commit a0c735e). At 17.04 ns the
tone had just begun its ramp from +6 to +7 dBm.

Note that x148 in the extracted core is one of Q1's eight instances
(collector TAIL, base B1, emitter E1), not one of Q3's.

2. Cause
--------

trtol=50 relaxes the truncation-error control so far that the step is cut
only when the Newton iteration fails. From -2 dBm on, most 2 ps steps no
longer converge under the drive in Q1, so the step is cut and regrown again
and again. TAIL then zigzags from one time point to the next on top of the
tone, which is the trapezoidal rule's ringing, until no step converges at
all. A larger iteration limit (itl4=50) stops at the same time point.

The table below gives the time points of code 16 on some levels at
slow_cold, in the failing run and with the fix of section 3.

.. list-table::
   :header-rows: 1

   * - Level
     - Points, trtol=50
     - Of them below 2 ps
     - Points, default trtol
   * - -10 dBm
     - 256
     - 10
     - 256
   * - -2 dBm
     - 258
     - 29
     - 375
   * - +2 dBm
     - 418
     - 289
     - 719
   * - +6 dBm
     - 492
     - 401
     - 969
   * - +8 dBm
     - not reached
     -
     - 1051

3. Fix
------

trtol is left at its default, so the steps are still at most 2 ps but are
shortened by the error control under large drive. Code 16 at slow_cold then
runs to +8 dBm in 11.1 minutes and reads +2.45 dBm. At tt the figures agree
with the fixed steps to within 0.04 dB (section 4).

Every code first runs with the KLU solver, and a code whose KLU run fails
runs once more with the default sparse solver. Only the linear solver
changes, so both read the same point. The decks of codes 0 and 31 that the
slow_cold run of section 4 wrote, run again by ngspice with ``.options
klu`` added and read by compression.py, gave code 0 at -5.536 dBm in 12.0
minutes and code 31 at -8.999 dBm in 4.7 minutes, the same points as the
sparse solver in 18.0 and 6.7 minutes. At tt,
code 31 finds no operating point with KLU within half a minute and is
then run with the sparse solver (design failure note "Compression
testbench: no operating point for code 31 with KLU").

Every code now runs as its own ngspice process, three at once, and the
table of a transient is written only when the record reaches its last
level, because ngspice exits 0 after an aborted transient. The sweep of a
held code ends one level above its held levels, since its point must lie
within them. That drops the most compressed levels, which take longest to
simulate, and leaves every figure as it was.

4. Figure
---------

The table below gives each code's point and the time of each code's
ngspice process from ``signoff sim signoff/illstep.toml compression
--corner CORNER --samples 0``, one corner at a time, on the netlists of
commit a0c735e with the changes above. The machine was shared with five to
eight other ngspice processes. The tt run still swept the held codes to
3 dB above their held levels.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
     - input_p1db
     - Process times, codes 0, 16 and 31
   * - tt
     - -3.868 dBm
     - +6.442 dBm
     - -8.632 dBm
     - -8.632 dBm
     - 15.3, 9.4 and 6.0 min
   * - slow_cold
     - -5.536 dBm
     - +2.446 dBm
     - -8.999 dBm
     - -8.999 dBm
     - 18.0, 13.4 and 6.7 min
   * - fast_hot
     - -1.717 dBm
     - +0.117 dBm
     - -8.126 dBm
     - -8.126 dBm
     - 18.3, 11.8 and 8.9 min

At tt the fixed steps of the sign-off run of commit be7c7e3 gave -3.908,
+6.467 and -8.632 dBm, so the error control moves the three points by
+0.040, -0.025 and 0.000 dB. At fast_hot they gave -1.564, +0.141 and
-8.127 dBm, so code 0 reads 0.15 dB lower with the error control there.

Code 0 is the longest process, because its eight held levels lie at the
largest drive, where the steps are shortest. The figures above were taken
with the sparse solver alone, where its 18.3 minutes at fast_hot left less
than 2 minutes to the 20 minutes that a testbench run may take. KLU first
takes about a third off that.
