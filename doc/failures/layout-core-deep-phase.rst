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
lags the deepest state there beyond the limit. With the former reference
of -120.1 mV, ``signoff sim signoff/illstep_core.toml core_phase
--schematic`` gave 1.2 to 1.8 deg less than the extracted core.

Fix
---

None yet. The row keeps its limit and stands in signoff/pending with its
figures. A core testbench that carries the macro's own matching networks,
or a CX split that balances both, are the two ways open.
