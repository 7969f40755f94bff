Model: Q3's collector node as AC ground
=======================================

Symptom
-------

The first two cuts of the gain-state model missed the 1.5 deg agreement
with the transistors at tt. Both took their operating points from the
model testbench's run at tt (the whole macro, core extracted), and both
held VB2, VB3, BQ1 and Q3's collector node VC3 at AC ground.

.. list-table::
   :header-rows: 1

   * - Cut
     - Agreement at tt
     - Model's rms phase error
   * - closed-form split (Q1's two-port, each emitter admittance with its
       base feed, the traces, Q2's common-base current gain, the output
       match), extracted capacitors lumped on the nearest node
     - 2.54 deg
     - 1.11 to 1.64 deg, flat over the band
   * - node equations of the whole RF path with every extracted capacitor
       between its own nets
     - 1.91 deg
     - 2.07 to 3.38 deg
   * - the same with VC3's decoupling and feed resistor in place
     - 0.11 deg
     - 1.22 to 3.75 deg

The transistors' rms phase error falls from 3.66 deg at 10 GHz to 1.22
deg near 14 GHz.

Cause
-----

The closed form left out the coupling from OUT back into Q2's base and
emitter (Q2's Cmu across a base that C2 decouples to about 7 Ohm at
12 GHz, and the extracted 13 fF from E2 to OUT), which turns the relative
phase of the middle codes with frequency. The node equations carry it,
but still grounded VC3. An AC run of the macro at code 31 (the model
testbench's deck with the node voltages written out) showed VC3 at about
a fifth of TAIL's swing: its 7.2 pF carries the whole steered current in
the deep codes, and that swing reaches Q3's base through Cmu3 and the
extracted C3 to B3 capacitance.

Fix
---

The model writes the node equations of the whole RF path and keeps VC3
as a node with RC3 and its decoupling, whose values it reads from the
operating point like every other passive. VB2 and VB3 stay at AC ground,
where the same AC run showed under 0.2 % of TAIL's swing, and so does
BQ1, which swings by about 3 % of B1 and so moves the choke's small
current alike in every state.
