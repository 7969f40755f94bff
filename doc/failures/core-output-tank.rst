..  --------------------------------------------------------------------------
..  core-output-tank.rst    output load tuned below the band
..  --------------------------------------------------------------------------

Output load tuned below the band
================================

1. Failure
----------

With a 0.8 nH load inductor and a 0.15 pF output DC block, the reference
gain in the core sweep at tt fell from 15.1 dB at 10 GHz to 7.4 dB at
15 GHz, and the band-edge gain missed the 8 dB row.

2. Cause
--------

The estimate of the OUT capacitance counted only Q2's base-collector
capacitance. The 48 Q2 instances add about 70 fF of collector-substrate
capacitance, and with the wire load and the transformed DC block the node
carries about 0.3 pF, which put the load's resonance near 10 GHz.

3. Fix
------

The load is 0.5 nH and the DC block 0.25 pF, which centre the output L
section in the band. The same sweep gives 10.3, 11.8 and 10.0 dB at 10, 12
and 15 GHz.
