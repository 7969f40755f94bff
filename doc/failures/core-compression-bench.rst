..  --------------------------------------------------------------------------
..  core-compression-bench.rst    code pins glitched at the transient start
..  --------------------------------------------------------------------------

Compression testbench: code pins glitched at the start
======================================================

1. Failure
----------

The first compression run at tt gave code 16 a small-signal gain of
11.6 dB, the same as code 0, and a gain that fell steadily with input power
from the first level on. The first record was also too long: 28 levels of
12 periods took more than 8 minutes for one code on the whole macro.

2. Cause
--------

The code sources were written as ``dc {vdd*b4} pwl(0 0 100p {vdd*b4})``.
The operating point used the DC level, but the transient started the PWL at
0 V, so every high bit fell to 0 V at time zero and rose again over 100 ps.
The DAC and the VB3 follower passed through code 0 and then recovered over
the whole record, which read as compression. The length came from the
simulator taking 40 to 70 time points per period on the whole macro.

3. Fix
------

The code sources now hold their level from time zero
(``pwl(0 {vdd*b4} 100p {vdd*b4})``), in the compression, S-parameter and
stability testbenches alike. The sweep runs from -20 to +4 dBm in 25 levels
of 6 periods and reads the last 3 periods of each, which settle to within
0.01 dB after a level step. Three codes then take about 19 minutes at tt
and slow_cold on a loaded machine. The top of the sweep was first +1 dBm,
which left code 16 at slow_cold without a 1 dB departure.
