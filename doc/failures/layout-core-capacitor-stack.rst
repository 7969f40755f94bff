..  --------------------------------------------------------------------------
..  layout-core-capacitor-stack.rst    C2 and CX top plates left open
..  --------------------------------------------------------------------------

C2 and CX top plates left open
==============================

1. Failure
----------

In the first drawn core, LVS found the top plates of C2 and CX each on a
net of its own, and B2 and B3 without a capacitor (``signoff run
signoff/illstep_core.toml --only drc,lvs``). DRC was clean.

2. Cause
--------

Each top plate comes down on TopMetal1 to a via stack on its base bus,
which was 1.5 um wide. TopVia1 is kept 0.45 um inside the stack for its
TopMetal1 enclosure, and Magic places a TopVia1 cut only in a region of at
least 0.62 um (0.42 um cut, 0.1 um border). The 0.6 um left over held no
cut, so the stack stopped at Metal5.

3. Fix
------

Each base bus widens into a 2.5 um pad for its capacitor's stack, past the
end of the other bus, and stays 1 um wide over the array. LVS then matched
108 devices and 11 ports.
