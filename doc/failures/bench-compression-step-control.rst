..  --------------------------------------------------------------------------
..  bench-compression-step-control.rst    gear steps and start-up in the gain
..  --------------------------------------------------------------------------

Compression testbench: step control and start-up in the small-signal gain
=========================================================================

1. Failure
----------

The first run of the fixed-step testbench at tt found no 1 dB departure of
code 16 up to +4 dBm, where the gear testbench of the same netlists had read
-0.37 dBm. Code 31 read -11.80 dBm against -11.68 dBm and code 0 -3.30 dBm
against -2.53 dBm.

2. Cause
--------

The gear testbench made two errors of a few hundredths of a dB, which both
matter because code 16 peaks close to a 1 dB expansion.

* Gear under its own error control took about 60 accepted points a period
  at small signal and more at large signal, and lost gain in proportion to
  its step. Code 16 read 3.576 dB at -20 dBm and 4.607 dB at 0 dBm, against
  3.627 dB and 4.606 dB with fixed 2 ps steps, so the expansion at 0 dBm was
  read 0.05 dB too large (1.031 dB against 0.979 dB).
* The tone was switched on at full level, and the first level was read in
  its periods 4 to 6 while the input network still rang. Code 31 gave
  -3.66, -3.70 and -3.77 dB in those periods, where the gain settles near
  -3.74 dB, so its small-signal gain was read 0.03 dB high.

3. Fix
------

The testbench uses fixed trapezoidal steps of 2 ps. Halving them to 1 ps
moves no departure of code 16 by more than 0.007 dB. The tone rises from
zero over 6 periods and the first level lasts 48 periods. The sweep now runs
to +8 dBm, because code 16 expands by 0.98 dB at tt and returns through its
small-signal gain only at +4 dBm. A code at tt takes about 2 min 10 s on
25 levels, against about 6 min 40 s with gear.

4. Figure
---------

With these changes and no held levels, ``signoff sim signoff/illstep.toml
compression --corner tt --samples 0`` gives -11.798 dBm for code 31. Code 16
departs first at about +6.5 dBm at tt.
