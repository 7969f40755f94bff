..  --------------------------------------------------------------------------
..  bench-compression-tone-start.rst    PWL written from an unset vector
..  --------------------------------------------------------------------------

Compression testbench: tone started at 1 V
==========================================

1. Failure
----------

The first run with the level schedule written by the control block gave
-16.75 dBm for code 31 at tt, 5 dB below the earlier testbench. The gain
over the first level was 2 dB low and recovered over several nanoseconds,
and TAIL started 50 mV below its operating point.

2. Cause
--------

ngspice's ``vector(n)`` holds 0 to n - 1, not zeros. The PWL was built in
such a vector, and its second entry, the EMF at time zero, was left at 1 V.
The tone therefore started as a +4 dBm burst that fell to -20 dBm over
0.5 ns and threw the bias off. The schedule check of compression.py reads
the EMF only in the measured window of each level, so it did not see this.

3. Fix
------

The PWL vector is cleared (``0*vector(...)``) before it is filled.

4. Figure
---------

``signoff sim signoff/illstep.toml compression --corner tt --samples 0 --at
code=31`` then gave -11.798 dBm.
