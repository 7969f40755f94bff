..  --------------------------------------------------------------------------
..  bench-compression-dwell.rst    compression read on a lagging bias
..  --------------------------------------------------------------------------

Compression testbench: gain read before the bias settles
========================================================

1. Failure
----------

The compression points of codes 0 and 31 at tt moved by more than 0.2 dB
when the first level and the levels within 2 dB of each point were held for
204 periods (17 ns, three times the pair's 5.5 ns self-heating time
constant) instead of 6.

.. list-table::
   :header-rows: 1

   * - Code
     - 6-period levels
     - Held 204 periods
     - Move
   * - 0
     - -3.299 dBm
     - -3.585 dBm
     - -0.286 dB
   * - 31
     - -11.798 dBm
     - -11.503 dBm
     - +0.295 dB

2. Cause
--------

After each level step the gain near the compression point falls for about
4 ns and then stays, by 0.06 dB for code 31 at -13 dBm, which fits Q2's base
node (1 kOhm with 1.9 pF). The gain at 48 and at 204 periods differs by no
more than 0.002 dB, so self-heating adds no visible lag. On 6-period levels
the gain is read up to 0.1 dB high. Code 31 expands, so its point was read
early. Code 0 compresses, so its point was read late, which flattered it.

3. Fix
------

The testbench holds the levels about the points of codes 0 and 31 for 24
periods (-7 to -1 dBm and -13 to -10 dBm, wide enough for tt, slow_cold and
fast_hot) and the first level for 48. compression.py fails when a held
code's point leaves its held levels. ``make typical`` repeats the check at
every run with 204-period holds about each point.

4. Figure
---------

The trial of ``make typical`` with the schematic netlists before the wake
cell's redesign (runs/typical.txt) gives a move of +0.108 dB for code 0
(-3.653 dBm in the testbench, -3.545 dBm held) and +0.023 dB for code 31
(-11.526 dBm, -11.503 dBm).

5. Again, with the 0.15 nH degeneration
---------------------------------------

``make typical TYPICAL_J=6`` on the netlists of 0e27687 (runs/typical.txt),
where Q1's degeneration inductor is 0.15 nH, repeated the check. Code 0
moved by +0.114 dB (-5.195 dBm in the testbench, -5.081 dBm held), within
0.2 dB. Code 31 moved by +0.359 dB (-9.707 dBm in the testbench, -9.348 dBm
with -11 to -8 dBm held for 204 periods), and a held level's gain still
drifts by up to 0.273 dB after its first 6 periods. The testbench's
24-period holds now read code 31's point 0.36 dB low: the row is not
flattered, but the figure does not stand within 0.2 dB. The cause of the
longer lag with the smaller inductor has not been simulated, and the
testbench is unchanged. The check stands on the pending list under
make_typical.
