Drawn core: the deepest state's phase into 50 Ohm
=================================================

Symptom
-------

With the attempt-3 sizes (Q3 96 instances, R2 216 Ohm, CX 0.18 pF) the
core row deep_state_phase of the core's own configuration missed its 5 deg
at every corner: 6.88 deg at tt, 8.00 deg at slow_cold and 6.62 deg at
fast_hot on the extracted core (``signoff run signoff/illstep_core.toml``
on the core committed in 445a495). The whole macro's deepest state lies
within -1.9 to +3.6 deg of code 0 at tt over 10 to 15 GHz, and its rms
phase error is 3.66 deg (``signoff sim signoff/illstep.toml sparam
--corner tt --samples 0``).

The row's reference state is the first core's code 0, dV = -120.1 mV.
With the present code 0, -138 mV, the row read 6.72 deg at tt and 7.91 deg
at slow_cold in the sign-off run of commit 445a495, but at fast_hot one
operating point of the bisection fell back to a transient operating point
that had not finished after 13 minutes, so the reference stays at
-120.1 mV.

Cause
-----

CX was enlarged from 5x5 to 11x11 um, because in the macro Q3's open-base
lag turned the middle codes' phase (design failure note "Steering: the middle codes lagged with 96 Q3
instances"). The core row
drives the core from 50 Ohm into 50 Ohm with ideal VB2 and VC3, without the
macro's input and output networks, so the same CX that balances the macro
makes the deepest state lead there beyond the limit (+4.5 deg at 12 GHz on the schematic core at tt, first attempt below). With the former reference
of -120.1 mV, ``signoff sim signoff/illstep_core.toml core_phase
--schematic`` gave 1.2 to 1.8 deg less than the extracted core.

Attempt 1: CX resized
---------------------

The core row and the macro were run with CX of 7, 9, 11, 15 and 19 um a
side on the schematic core (the netlists of commit 1e5a86e with CX
changed, ``signoff sim signoff/illstep_core.toml core_phase --schematic
--corner tt`` and ``signoff sim signoff/illstep.toml sparam --schematic
--corner tt``):

.. list-table::
   :header-rows: 1

   * - CX
     - Core row, tt
     - Core, 12 GHz
     - Macro rms phase, tt
     - Macro rms amplitude, tt
   * - 7 x 7 um
     - 2.45 deg
     - 2.33 deg
     - 5.76 deg
     - 1.21 dB
   * - 9 x 9 um
     - 3.88 deg
     - 3.41 deg
     - not run
     - not run
   * - 11 x 11 um (built)
     - 5.31 deg
     - 4.50 deg
     - 4.90 deg
     - 0.28 dB
   * - 15 x 15 um
     - 7.88 deg
     - 6.50 deg
     - not run
     - not run
   * - 19 x 19 um
     - 9.93 deg
     - 8.12 deg
     - not run
     - not run

The core alone leads in its deepest state by about 0.6 deg for every um
of CX's side. A CX that meets the core row with the extraction's 1.6 deg
and slow_cold's 1.1 deg on top (7 um or less) turns the macro's middle
codes to a lag and breaks the graded law: the macro misses the rms phase
and amplitude rows at tt. Not kept.

A second run of the core row with the macro's own input and output
networks in place of the 50 Ohm source at B1, the grounded E1 and the
50 Ohm load (the same deck with XCIN, XLIN, XCBE, XLE, XLOUT and XCOUT
of the macro, CX 11 um, schematic, tt) gave 5.99 deg over the band and
3.27 deg at 12 GHz: the networks move the phase at 12 GHz but not the
largest departure, so the row's bench was left as it is.

Fix
---

None yet; this is the first recorded attempt. The row keeps its limit and
stands in signoff/pending with its figures. A CX split that balances both
the middle codes in the macro and the deepest state alone is the way left
open.
