Wake-up: switched divider copy pulled VREF down
===============================================

Symptom
-------

With the first wake cell, VREF sat 12 mV low while FC was high and
stepped up by 11 mV when FC ended, about 19 ns after PD fell (wakeup
bench, tt, code 0). Both followers carried the step onto VB2 and VB3
just as the bias loop was taking over.

Cause
-----

VREF was charged by a switched copy of the divider (MPV, RVT, RVB and
MNV) in parallel with the one in the cascode-base bias cell. The copy's
ratio did not include the loads on VREF during the wake-up (the string,
the follower base currents and the charging of VB2 and VB3), so it held
VREF away from its own final value, and releasing it was a step.

Fix
---

The copy was removed. The divider's own 127 Ohm top leg charges VREF to
within 15 mV of its final value in 5 ns, because VREF carries only
0.6 pF. The remaining slow rise of VREF (about 13 mV between 10 ns and
50 ns) follows the load of the DAC string and reaches VB2 and VB3 alike.
