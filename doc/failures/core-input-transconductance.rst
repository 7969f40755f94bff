..  --------------------------------------------------------------------------
..  core-input-transconductance.rst    Q1 matched at full fT overdrives TAIL
..  --------------------------------------------------------------------------

Input stage matched at full fT overdrives TAIL
==============================================

1. Failure
----------

The first input network was a plain inductively degenerated match (2 pF DC
block, 0.2 nH degeneration, 3 nH choke) on the eight Q1 instances. In the
core sweep with ideal VB2 and VB3 sources at tt, the reference gain was
15.3 dB at 12 GHz and S11 was -2.2 dB, and the TAIL swing at code 31 for a
-15 dBm input was 49 mV, twice the 25 mV that keeps Q2 out of compression
in the deep codes.

2. Cause
--------

Q1 runs at about 250 GHz fT, so a matched input gives a transconductance of
roughly fT/(2·f·Rs), about 0.2 S at 12 GHz. A -15 dBm input then asks Q1 for
a signal current near its 7 mA bias, and TAIL, which sees only about 10 Ohm
at code 31, swings by several VT. The real part of the input impedance
(fT times the degeneration) was also far above 50 Ohm at the matched
reactance, so S11 was poor.

3. Fix
------

A cap_cmim of 0.30 pF from B1 to E1 (XCBE in the macro) lowers the
effective fT to about three times the band centre. The match keeps its
0.2 nH degeneration and gains a 0.2 nH series inductor, and the choke grows
to 4 nH to cut its loss. A 1 pF capacitor was tried first and gave a noise
figure of 9.2 dB, because the collector shot noise referred to the input
grows as (f/fT)^2. At 0.30 pF the sweep gives 11.9 dB at 12 GHz, NF 3.0 dB,
S11 -10.7 dB and 37 mV of TAIL swing, and the deep codes then reach an
input P1dB above -15 dBm (the compression testbench).
