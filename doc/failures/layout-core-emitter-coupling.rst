..  --------------------------------------------------------------------------
..  layout-core-emitter-coupling.rst    Q2's emitter rails coupled to OUT
..  --------------------------------------------------------------------------

Q2's emitter rails coupled to OUT
=================================

1. Failure
----------

The first drawn core had its three rails of each column side by side on
Metal2: base on the left, emitter in the middle, collector on the right.
It passed DRC and LVS, but on the extracted core the deepest state's phase
against the reference was 6.56 deg at worst over 10 to 15 GHz (4.79 deg at
12 GHz) at tt, against 2.83 deg for the schematic without wire loads and
2.97 deg with them. The bench then set the deepest state at dV = +76.7 mV
and used LE2 = LE3 = 15 pH (``signoff sim signoff/illstep_core.toml
core_phase --corner tt``).

2. Cause
--------

The extraction put 27 fF between E2 and OUT, from each emitter rail running
0.78 um from its collector rail over the whole column. In the deep states
Q2 carries a small share of the signal, so a direct path from its emitter
to OUT turns the output phase. With that capacitor alone removed from the
extracted netlist, the same run gave 2.07 deg. The base rails were the next
term. Capacitance from b3 to C3 and to GND adds to CX, and 32 fF from b3 to
C3 cost about 1.9 deg.

3. Fix
------

The emitter rails moved up to Metal3, with Via2 on each emitter pad, and
the pair's base rails to Metal4. The collector rails stay on Metal2, 1.7 um
from the emitter rail's edge, and run out to the cell edge, where they merge
with the mirrored neighbour's collector rail, which in the ABBA pattern is
always the same net. The base buses were narrowed to 1 um. E2 to OUT fell to
13 fF, of which about 7 fF is inside the kit's npn13G2 cell (0.14 fF each,
from Magic on one instance), and b3 to C3 to 9 fF. Before the base buses
were narrowed the same run gave 3.86 deg. With the bench in its final form
(the deepest state found 15.5 dB below the reference) and still 15 pH, the
narrow buses took the figure from 3.68 to 3.52 deg at tt.
