Wake-up: VB2 and VB3 charge paths stepped dV
============================================

Symptom
-------

The first wake cell charged VB2 and VB3 during FC with emitter
followers (QF2, QF3, 4 x Nx=1 each) from VREF through PMOS pass
switches. With 4 um switches VB3 rose only to 1.30 V in the 15 ns of
the fast charge (wakeup bench, tt, code 0). With 16 um switches it was
charged, but at code 0 it fell by 80 mV when FC ended, and VB2 fell by
about 2 mV, so the switch-off moved dV far more than 1 mV.

Cause
-----

A follower from VREF can only aim both nodes at one level near
VREF - VBE. VB3's final value depends on the code (dV runs from about
-120 mV at code 0 to +80 mV at code 31 at tt) and on the DAC's tap, so
no fixed level in the wake cell is its final value. The 4 um hv PMOS
pass also carried little more than the 200 uA the bias cell sinks from
VB3.

Fix
---

The VB2 path was removed, because VB2 is charged by its own 48-instance
follower array within 5 ns. Without any VB3 path, however, code 31
settled only after 81 ns at tt, because the DAC's follower array had to
lift VB3 from ground by itself. The VB3 follower now takes its base
from a divider at 0.88 VCC that is on only during FC, so it aims about
110 mV under the lowest final value of VB3 (code 0) at every corner.
It lifts VB3 most of the way and is already off when FC ends, so its
release moves neither VB3 nor dV, and the DAC's follower completes the
charge from below.
