..  --------------------------------------------------------------------------
..  layout-core-emitter-path.rst    emitter inductance counted on the traces alone
..  --------------------------------------------------------------------------

Emitter inductance counted on the traces alone
==============================================

1. Failure
----------

The first inductance estimate took only the drawn star traces, 20 um of
TopMetal1 3 um wide, and gave LE2 = LE3 = 10.54 pH. With that include the
core's row read 2.02 deg at tt and 2.64 deg at fast_hot, well inside its
5 deg. The figure was too kind: the same run with 18 pH read 4.98 deg at
fast_hot, and with 22 pH 5.87 deg at tt (the run decks of ``signoff run
signoff/illstep_core.toml`` rerun in plain ngspice with LE2 and LE3
changed). The deepest state's phase moves by about 0.3 deg for each pH.

2. Cause
--------

Each array's emitter current also flows along its Metal4 bus and its six
Metal3 column rails before it reaches the trace. Fed along their length,
these add about a third of their partial self-inductance, 5 pH for the bus
and 3 pH for the rails, so the whole path was near 18 pH.

3. Fix
------

The layout script writes the whole path of each side into its table, with
the number of equal segments in parallel and how each is fed, and the
inductance script sums their shares. The star traces were shortened to
12 um. The paths now come to LE2 = 12.94 pH and LE3 = 12.14 pH, and the row
reads 2.52 deg at tt and 3.12 deg at fast_hot. Mutual inductance between
the E2 and E3 paths is left out, which overstates the phase error: a
coupling factor of 0.34 on 15 pH took the fast_hot figure from 4.04 to
2.44 deg.
