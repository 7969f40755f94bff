..  --------------------------------------------------------------------------
..  dac-powerdown-breakdown.rst    followers broke down in power-down
..  --------------------------------------------------------------------------

Follower breakdown in power-down
================================

1. Failure
----------

A DC run of both cells at fast_hot with PD asserted and the follower sinks
off (plain ngspice, bench IPTAT source, all code bits low) drew 1.14 mA from
VCC against the specification's 5 uA stretch limit. VB3 sat at 0.77 V, the
VB3 follower's base (TAP) at 1.35 V and VREF at 0.11 V.

2. Cause
--------

With PD asserted both followers see VCE close to VCC, above the model's BVCEO
of 1.52 V at fast_hot. The VB3 follower's base was held only through the tap
tree, whose PMOS switches turn off once their sources fall near their
threshold, so the base floated. Avalanche current out of the base charged
TAP until the follower conducted into the VB3 pull-down switch. TAP in turn
fed the string through the tree, which lifted VREF by 0.11 V across the
divider's 12.2 kOhm leg.

3. Fix
------

An sg13_hv_nmos (``MNTAP``, w=2u) holds TAP at ground while PD is asserted.
The same run then draws 7.6 nA from VCC, and VREF sits at 37 uV, because the
current that had lifted it came from TAP through the string.

A second switch that held VREF at ground was tried and removed. It shares its
gate with the divider's large top switch, and while the operating point was
being found the two fought through intermediate PD levels. The sparam
testbench at tt then stalled for over 6 minutes in gmin stepping at code 26,
against 11 s without that switch.
