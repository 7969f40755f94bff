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

The extraction adds about 80 fF at OUT (to GND, E2, C3 and the bases),
which the 0.45 nH output inductor resonates with, so the output network
was tuned with the drawn core in place and the schematic core sees it
detuned. The gain-state model (make model, runs/model.txt) confirms it.
With every extracted capacitor removed the model's reference gain at tt
falls from 9.627 dB to 8.105 dB, a drop of 1.52 dB against the
transistors' 1.51 dB, and with only the capacitors at OUT kept it is
9.566 dB.

Fix
---

None made. The rows are judged on the extracted core, which meets them,
so the schematic figure stands in the README beside the extracted one.
