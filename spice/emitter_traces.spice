* ----------------------------------------------------------------------------
* emitter_traces.spice    emitter trace inductance, planned estimate
* ----------------------------------------------------------------------------

* Estimate for the planned traces from the star point to the Q2 and Q3
* arrays, pending the drawn core. The layout's inductance script replaces
* this file once the core is drawn.
.subckt illstep_traces tail e2 e3
LE2  tail  e2  15p
LE3  tail  e3  15p
.ends illstep_traces
