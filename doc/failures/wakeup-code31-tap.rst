Wake-up: code 31 settles in 81 ns
=================================

Symptom
-------

In the sign-off run of commit cd872b0 the wakeup bench settles code 0 in
about 10 ns at tt but code 31 in 80.7 ns, and code 31 in 99.95 ns at
slow_cold, against the 50 ns of the wakeup_time row. This is the first
recorded attempt at the row.

Cause
-----

In power-down the DAC holds the VB3 follower's base node (TAP) at ground.
On wake that node recharges from the string through the five series
PMOS switches of the tap tree. It carries the bases of the 96 low-density
follower instances, so its time constant is tens of nanoseconds, and the
fast charge of VB3 in the wake cell cannot reach it: VB3 follows TAP
once the charge path lets go.

Fix
---

Not made yet. TAP needs its own fast-charge path during the one-shot,
aimed at its final value for the selected code, or a lower capacitance
on TAP (fewer or smaller follower instances, with part of the density
ratio carried by the sink current). The row stays on the pending list
with its best figure.
