..  --------------------------------------------------------------------------
..  model.rst    small-signal model of the gain states
..  --------------------------------------------------------------------------

==========================
Illstep gain-state model
==========================

1. Design
=========

The model builds S21 of every gain state from the node equations of the
macro's RF path (illstep/model.py). Each npn13G2 array of the core (Q1,
Q2 and Q3) is one hybrid-pi whose values are the sums over its instances
at the state's operating point: transconductance, B-E and B-C
conductances, the intrinsic and extrinsic B-E and B-C capacitances, the
overlap capacitances, the collector-substrate capacitance, and the base
and emitter resistances. Q1's transconductance drives TAIL, the two
emitter traces LE2 and LE3 split its current between Q2's emitter and
Q3's, and Q2's collector current flows into the output match. Q3's base
is left open behind R3 and CX, so Q3 takes about
gm3·(Cmu3 + CX)/(Cpi3 + Cmu3 + CX) of the split (Altintas, "Bidirectional
transceiver module for 8-28 GHz phased array applications and a novel
method to reduce amplitude and phase errors in variable gain amplifiers",
M.Sc. thesis, Sabanci University, 2022, section 2.2). R3's own
conductance is kept, which the thesis's equations leave out.

The circuit of the equations is given below, with the source of each
value.

.. list-table::
   :header-rows: 1

   * - Element
     - Source of its value
   * - Q1, Q2, Q3
     - operating point of every instance in the whole macro at the state's
       code (gm, go, gpi, gmu, gx and the VBIC capacitances), with the
       card's RE and RBX taken to the corner's temperature
   * - R2, R3, RC3, the 2 kOhm output shunt
     - the rppd instances' small-signal resistance at the operating point
   * - C2, CX, the input and output DC blocks, the B-E capacitor, VC3's
       decoupling
     - the cap_cmim instances' capacitance at the corner
   * - input, degeneration, choke and output inductors
     - the ind_q10 instances' inductance and series loss
   * - LE2, LE3
     - the emitter-trace include written from the drawn core
   * - wiring of the core
     - every capacitor of the extracted core, between its own nets

VB2, VB3 and BQ1 are held at AC ground, because their decoupling is a few
ohms at 12 GHz against the kilohms and nanohenries that feed from them.
Q3's collector node VC3 is not: its 7.2 pF carries the whole steered
current in the deep codes and swings by about a fifth of TAIL at code
31, which moves the deep states' phase by several degrees (design failure
note "Model: Q3's collector node as AC ground").

2. Testbench
============

The model testbench (benches/model.py, the ``model`` bench of
signoff/illstep.toml) runs the S-parameter deck of the whole macro, with
the core extracted, one ngspice process per code, four at a time. After
each code's AC analysis it prints the operating point of every HBT of the
core and the value of every passive of the RF path. The same run gives
the transistors' S21 of every state, so the model and the transistors
share their operating points exactly. The figure
``model.phase_agreement_deg`` is the largest difference over 10 to 15 GHz
between the two rms phase errors across the 32 states. A run takes about
2 minutes at each corner on an idle machine.

``make model`` runs the testbench and the noise testbench at tt,
slow_cold and fast_hot, and at the crossings slow_hot, fast_cold, hbt_wcs
and hbt_bcs, then records the model of every state over 10 to 15 GHz in
10 MHz steps, the noise budget, the dynamic range and the errors across
parts in runs/model.txt (illstep/model_record.py).

3. Results
==========

The figures in this section are those of ``make model`` (runs/model.txt),
whose header names the commit it ran on. The model agrees with the
transistors on the rms phase error within 0.16 deg at the three corners
and the four crossings, against the 1.5 deg of the specification, as the
table shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Agreement (deg)
     - Rms phase error, transistors / model (deg)
     - Rms amplitude error, transistors / model (dB)
     - Reference gain, transistors / model (dB)
   * - tt
     - 0.108
     - 3.621 / 3.714
     - 0.186 / 0.253
     - 10.674 / 10.838
   * - slow_cold
     - 0.121
     - 3.522 / 3.636
     - 0.305 / 0.387
     - 9.767 / 10.031
   * - fast_hot
     - 0.100
     - 3.691 / 3.768
     - 0.298 / 0.265
     - 10.610 / 10.739
   * - slow_hot
     - 0.126
     - 3.170 / 3.284
     - 0.389 / 0.468
     - 8.550 / 8.839
   * - fast_cold
     - 0.114
     - 4.809 / 4.911
     - 0.404 / 0.339
     - 11.520 / 11.637
   * - hbt_wcs
     - 0.158
     - 3.767 / 3.912
     - 0.336 / 0.427
     - 9.752 / 10.030
   * - hbt_bcs
     - 0.066
     - 3.381 / 3.433
     - 0.280 / 0.247
     - 10.998 / 11.123

The lowest reference gain is 8.550 dB, at slow_hot. On the netlists
before the degeneration inductor went from 0.2 to 0.15 nH it was 7.505 dB
there, below the 8 dB of the specification (design failure note
"Crossing: reference gain at slow_hot").

The gain falls at every code step at every corner, on the transistors'
0.2 GHz grid and on the model's 10 MHz grid. The smallest step of the
model is 0.409 dB at the locked corners (code 0 to 1 at 10 GHz, fast_hot)
and 0.403 dB at the crossings (the same step, hbt_bcs).

The model also shows what the drawn core's wiring does. Without the
extracted capacitors the model's reference gain at tt falls from
10.838 dB to 9.332 dB, and with only the 81 fF of the extraction at OUT it
is 10.794 dB. The output match was tuned with the drawn core in place, and
the capacitance at OUT is what the schematic core lacks.

The noise figure of the reference state at 12 GHz is given below, from
the noise testbench and from the model's budget.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise testbench (dB)
     - Model (dB)
     - Model, codes 0 to 31 (dB)
   * - tt
     - 3.077
     - 2.675
     - 2.68 to 9.56
   * - slow_cold
     - 3.246
     - 2.550
     - 2.55 to 9.47
   * - fast_hot
     - 2.837
     - 2.626
     - 2.63 to 9.52

The model's noise figure is 0.2 to 0.7 dB lower than the noise
testbench's. The model leaves out the bias circuits, whose noise reaches
B1 through the choke, and the HBTs' collector resistances. No run has
split the difference between them. At tt, Q1's base resistance gives
39 % of the model's added noise, Q1's collector shot noise 19 %, Q1's
emitter resistance 15 %, the input match 9 % and Q2's collector shot
noise 6 %.

The noise figure rises with the code, because the gain falls while the
noise of Q2, Q3 and the load does not. The dynamic range of a state is
taken as its input P1dB at 12 GHz (make typical and make corners, every
code) less the input noise floor over 10 to 15 GHz with the model's noise
figure of that state. It spans 58.3 dB (code 30) to 77.0 dB at tt, 58.4
to 74.1 dB at slow_cold and 58.6 to 77.8 dB at fast_hot. The compression
points that make model read are of the netlists with the 0.2 nH
degeneration (f2ee187 and 1e5a86e), because it ran before make typical on
the present netlists. There make typical now gives code 30's point at tt
as -10.526 dBm against -9.338 dBm before (runs/typical.txt), so the
spans at tt are about 1.2 dB too wide; slow_cold and fast_hot have not
been run on all codes again.

4. Errors across parts
======================

The model draws the mismatch of the groups that move the steering law
from the kit's statistics: each npn13G2 instance's area
(agauss(1, 0.1)), and each rppd's sheet (1.5 %/sqrt(area)), width and
length (0.01 um each). Each group's effect on dV follows from the circuit
as follows.

.. list-table::
   :header-rows: 1

   * - Group
     - Effect
   * - tail (Q1 and the bias replica QR)
     - Q1's current moves by the area difference, reduced by the external
       degeneration, and with it the pair's base-current drops in R3 and R2
   * - pair (Q2 and Q3)
     - an offset of VT times the relative area difference
   * - base feeds (R2, R3)
     - the base-current drops move with the resistors
   * - followers (VB2, VB3)
     - an offset of VT times the relative area difference
   * - string
     - every unit above the tap adds its own error to the drop
   * - mirror (IPTAT 16 to 8)
     - the string current moves by the HBT areas and the rppd degeneration
   * - references (testbench IREF and IPTAT resistors)
     - the tail current and the string current move with them

A sample's shift of the pair's dV moves every state along the nominal law
of the model, interpolated between the 32 states. The record draws 2000
samples at tt with a fixed seed and compares them with the ten transistor
seeds of make corners (runs/corners.txt, netlists of f2ee187 with the
0.2 nH degeneration). The wake cell, the switch tree,
RO and the hinge replica QB are left out.

The model's rms amplitude error across parts averages 0.350 dB, with 90 %
of the samples below 0.515 dB and 28.7 % over 0.4 dB. The ten transistor
seeds of make corners give 0.225 to 0.634 dB, four of them over 0.4 dB
(the sign-off run of 0e27687, with 0.15 nH, gives 0.219 to 0.633 dB with
four over), so the model
agrees that about a third of the parts miss the row. The spread of dV by
code follows the seeds at the shallow codes (2.93 mV against 3.05 mV at
code 0) and falls short of them at the deep codes (0.73 mV against
1.02 mV at code 31), where the groups left out act. By device group, the
rms departure of code 31's gain relative to code 0 at 12 GHz is given
below.

.. list-table::
   :header-rows: 1

   * - Group
     - Rms departure (dB)
   * - tail
     - 0.174
   * - pair
     - 0.102
   * - references
     - 0.090
   * - followers
     - 0.084
   * - string
     - 0.078
   * - mirror
     - 0.070
   * - base feeds
     - 0.011

The tail, through the pair's base-current drops, is the largest group, as
the transistors' split by device group found (Steering DAC and
cascode-base bias, section 9).

5. Planted fault
================

The second circuit fault of the sign-off draws CX ten times too large in
the schematic and the layout. The model follows it: at tt the model's
rms phase error goes from 3.75 to 11.81 deg and its rms amplitude error
from 0.26 to 2.78 dB, against 11.85 deg and 2.74 dB on the transistors,
and its steps within 0.25 to 0.75 dB from 31 to 26, so the function row
fails (model testbench at tt on the netlists of commit b85ee05 with the patch applied).

6. Limits of the model
======================

The model is linear. Compression and the wake-up come from the
transistors only. The hybrid-pi leaves out the VBIC cross-charges and the
collector resistance, and its rms amplitude error curve departs from the
transistors' by up to 0.09 dB while the rms phase error curve agrees
within 0.16 deg.
