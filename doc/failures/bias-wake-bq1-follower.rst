Wake-up: BQ1 charge follower ended far below its target
========================================================

Symptom
-------

In the first wake cell, BQ1 reached only 0.74 V 5 ns after PD fell and
0.85 V after 10 ns, against a final 0.881 V (wakeup bench, tt, code 0).
Code 0 settled in 12.4 ns, most of it spent waiting for Q1's bias.

Cause
-----

BQ1 was charged by an emitter follower (QFQ) from a two-diode stack at
100 uA. A follower that charges a capacitor approaches its target
logarithmically, since its current falls exponentially with the
remaining voltage, and its final VBE depends on a load current that is
not known. The target itself (two VBE at 100 uA less one at the
follower's current) sat about 100 mV under Q1's bias.

Fix
---

The stack and the follower were replaced by a replica diode DQ (one Nx=1
instance at about 0.85 mA, with the same 12 Ohm emitter resistor as the
bias cell's replica) that is fed only while FC is high and is switched
onto BQ1 by an NMOS pass transistor (MNQ). BQ1 then settles on a low
source impedance, with a time constant under 1 ns, to within a few mV
of the value the bias loop holds afterwards.
