Wake-up: starting MSB's ramp from the boost's ramp ended the boost late
=======================================================================

Symptom
-------

MSB's gate ramp starts when FC ends, while VB2B is still coming back from
the boost, so MSB opens with VB2B some 12 to 15 mV above where it would
stand if held (plain decks with MSB held closed and the replica left on,
``cd build/wake2/q && ngspice -b tt31v13h.sp`` against ``tt31v13.sp``, and
``sc31v13h.sp`` against ``sc31v13.sp``). Feeding RRP3 and RRP4 from RAMP2
instead of FCE, so that MSB's ramp would start after the boost, left dV at
code 31 at tt 1.53 mV low at 30 ns and 0.58 mV high at 40 ns, against
1.77 mV and 0.46 mV before (``tt31v14.sp`` on ``cells_v14.spice``).

Cause
-----

RRP3 and RRP4 loaded RAMP2 through 18 and 43 kOhm, so RAMP2 rose slowly,
the boost ended over about 6 ns instead of 2 ns and the string overshot by
8 mV at code 31. RAMP3 still began to rise with RAMP2, not after it.

Fix
---

Not kept: the cell went back to ramps fed from FCE. A delayed edge of its
own for MSB's ramp, buffered from RAMP2, is the next step, so that MSB is
fully on until VB2B has followed VBR back from the boost.
