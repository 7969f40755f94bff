Drawn core: reference gain on the schematic netlists
====================================================

Symptom
-------

``make schematic`` on commit f2ee187 (runs/schematic.txt), which runs the
testbenches at tt on the schematic netlists of all five cells, reads a
reference gain of 7.957 dB, lowest over 10 to 15 GHz, below the 8 dB row.
The sign-off run of 27e1e53, on the same netlists with the core
extracted, reads 9.469 dB. The rms phase error reads 4.90 deg against
3.66 deg.

Cause
-----

Not isolated by a run. The extraction adds about 60 fF at OUT (to GND, E2
and C3), which the 0.45 nH output inductor resonates with, so the output
network was tuned with the drawn core in place and the schematic core
sees it detuned.

Fix
---

None made. The rows are judged on the extracted core, which meets them,
so the schematic figure stands in the README beside the extracted one.
A run with 60 fF added at OUT on the schematic core would confirm or
clear the cause.
