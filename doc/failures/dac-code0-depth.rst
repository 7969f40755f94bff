..  --------------------------------------------------------------------------
..  dac-code0-depth.rst    code 0 placed inside the steering law
..  --------------------------------------------------------------------------

Code 0 too close to the steering law
====================================

1. Failure
----------

The first grading placed code 0 at dV = -70 mV, on the assumption that the
core's gain follows gm2/(gm2 + alpha·gm3) with alpha near 0.06, so that Q3
would be fully off there. The steer_law testbench at tt showed the gain at
-70 mV already 0.6 dB below the dV -> -infinity state, and 0.5 dB down at
-74 mV.

2. Cause
--------

The open-base Q3 with its 1 kOhm feed loads the star point far more than
alpha·gm3 at low current. Fitted to 20·log10(1 + w·exp(dV/VT)), the law gives
w of about 0.54 near dV = 0 and about 0.26 at code 31, instead of 0.06. The
reference state then lost gain, and the code 0 to code 1 step depended on
the slope of the law's tail.

3. Fix
------

Code 0 is placed at dV = -120 mV (``DV_CODE0_MV`` in ``illstep/steering.py``),
where the gain is 0.07 dB below the dV -> -infinity state. The string grows
from about 9 to 12 unit segments. Code 31 needs +76.8 mV at tt rather than the
+100 to +120 mV of the first estimate, which is inside the 95 mV that the
follower density ratio gives.
