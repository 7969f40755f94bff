..  --------------------------------------------------------------------------
..  dac-divider-switch.rst    VREF too low behind the divider switch
..  --------------------------------------------------------------------------

Divider switch too small for VREF
=================================

1. Failure
----------

In the first cut of ``illstep_cbias`` the divider's top switch ``MPT`` was an
``sg13_hv_pmos`` of w=20u, l=0.45u. A DC run of the cascode-base cell and the
DAC at tt (plain ngspice, 400 uA and 200 uA ideal sinks on VB2 and VB3)
put VREF at 2.385 V, 115 mV below VCC, against the 50 mV that Q1's headroom
allows at slow_cold.

2. Cause
--------

The switch carries the divider's 200 uA and the string's 54 uA. With the gate
at 0 V its on-resistance was about 320 Ohm, several times the 127 Ohm top leg
it was meant to sit beside. The thick-oxide device has far less drive per
micron than estimated.

3. Fix
------

``MPT`` is now w=200u in 20 fingers (about 32 Ohm) and the top leg ``RT`` is
rppd w=2u l=1u (165 Ohm). The same run gives VREF = 2.449 V, 51 mV below
VCC, of which 8 mV is across the switch.
