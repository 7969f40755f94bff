Wake-up: deep taps pulled SENSE below the hold buffer's range
=============================================================

Symptom
-------

In the first macro run of the HOLD buffer, code 0 reached its TAP level
only slowly: dV was 222.7 mV below final when FC ended and 6.6 mV below
30 ns after PD fell, against 0.3 mV for code 31 (``signoff sim
build/wake_work/private/illstep_private.toml wakeup --corner tt --samples
0``, first run). A plain deck showed SENSE still 2 V low 4 ns after PD fell
(``cd build/wake_work/q/r_fin_c0 && ngspice -b ../fin_c0.sp``).

Cause
-----

While TAP is low, the main tree draws its charging current through the
string above the selected tap, about 4 kOhm for code 0, and holds that
tap, and with it SENSE, near ground. The buffer's input pair then has no
headroom and HOLD does not rise.

Fix
---

A second follower (QLF) from FLOOR, 0.55 V below VCC, shares SENSE_LOW
with the sense follower, so the buffer lifts TAP to FLOOR at once and
SENSE recovers as the tree current falls. FLOOR lies at least 0.2 V under
every code's TAP level, where QLF carries under 0.1 % of the shifter
current.
