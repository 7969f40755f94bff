..  --------------------------------------------------------------------------
..  core.rst    steering core, matching network and RF figures
..  --------------------------------------------------------------------------

====================================
Illstep RF core and matching network
====================================

1. Design
=========

Q1, a common-emitter stage of eight npn13G2 instances, drives the star point
TAIL. Q2, the cascode, carries the signal to OUT. Q3 sits beside Q2 and
returns its share of Q1's current to the decoupled node VC3, about 0.4 V
below VCC in the deep codes. The gain code moves only dV = VB3 - VB2, so
Q1's current, the input match and the noise figure stay the same in every
state.

Q3's base is fed through a 1 kOhm rppd resistor and is left open at RF, so
Q3's emitter admittance is about alpha·gm3 with
alpha = (Cmu3 + Cx)/(Cpi3 + Cmu3 + Cx). The open base keeps the insertion
phase nearly independent of Q3's current in spite of the emitter trace
inductance (Altintas, "Bidirectional transceiver module for 8-28 GHz phased
array applications and a novel method to reduce amplitude and phase errors
in variable gain amplifiers", M.Sc. thesis, Sabanci University, 2022,
section 2.2). Q2's base has the same 1 kOhm and is decoupled behind it.

The signal divides between Q2's emitter admittance (about gm2) and Q3's
(about alpha·gm3), so the gain follows gm2/(gm2 + alpha·gm3) and not the DC
ratio of the currents. The code-to-dV table is graded from the simulated
gain against dV of this core.

2. Ports
========

The cell illstep_core has the following ports, in netlist order.

.. list-table::
   :header-rows: 1

   * - Port
     - Net in the macro
     - Description
   * - B1
     - b1
     - bases of the eight Q1 instances
   * - E1
     - e1
     - emitters of Q1, to the degeneration inductor
   * - TAIL
     - tail
     - collectors of Q1, the star point
   * - E2
     - e2
     - emitter rail of Q2, joined to TAIL through LE2
   * - E3
     - e3
     - emitter rail of Q3, joined to TAIL through LE3
   * - OUT
     - out
     - collectors of Q2, to the output load
   * - C3
     - vc3
     - collectors of Q3, to the decoupled node from illstep_cbias
   * - VB2
     - vb2
     - Q2 base feed, before its 1 kOhm resistor
   * - VB3
     - vb3
     - Q3 base feed, before its 1 kOhm resistor
   * - VCC
     - vcc
     - supply, not used inside the cell
   * - GND
     - gnd
     - ground, substrate and rppd body

The inner nets B2 and B3 (Q2's and Q3's bases behind the resistors) keep
their names, because the supply testbench probes them.

3. Devices
==========

The core holds the devices below. Every HBT is a separately netlisted
npn13G2 instance of Nx=1, so the kit's per-instance area deviation averages
over the array.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Reason
   * - Q1[7:0]
     - npn13G2
     - 8 x Nx=1
     - 0.875 mA each at 7 mA, near peak fT; the bias mirror replicates one instance
   * - Q2[47:0]
     - npn13G2
     - 48 x Nx=1
     - 146 uA each in code 0; 48 draws bring the pair's VBE mismatch to about 0.5 mV
   * - Q3[47:0]
     - npn13G2
     - 48 x Nx=1
     - matched to Q2 in layout; its Cmu with CX sets alpha
   * - R2, R3
     - rppd
     - w = 1 um, l = 3.6 um (1.00 kOhm)
     - open-base feed of Q3, matched feed of Q2
   * - C2
     - cap_cmim
     - 36 x 36 um (1.95 pF)
     - AC ground at Q2's bases, 8 Ohm at 10 GHz; 2 ns with R2
   * - CX
     - cap_cmim
     - 5 x 5 um (38 fF)
     - raises alpha, see section 5
   * - CW1, CW2
     - cap_cmim
     - 4 x 4 um (25 fF)
     - wire load of the Q2 and Q3 base rails
   * - CW3, CW4
     - cap_cmim
     - 3 x 3 um (14 fF)
     - wire load of the Q2 and Q3 emitter rails
   * - CW5, CW6
     - cap_cmim
     - 5 x 5 um (38 fF)
     - wire load of the Q2 and Q3 collector rails
   * - CW7
     - cap_cmim
     - 3 x 3 um (14 fF)
     - wire load of the Q1 collector rail

The wire loads are estimates for the planned array and are replaced by the
extracted capacitance once the core is drawn.

4. Operating point
==================

The operating point below is from an op analysis of the whole macro at tt
(2.5 V, 27 C) with the bench references and the DAC, cbias, bias and wake
cells on transistors. It was run in plain ngspice on the deck that signoff
wrote for the S-parameter testbench at tt, with the control block cut down
to an operating point at codes 0 and 31. Currents are taken from the drops
across the inductors' series resistance and from the emitter traces.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Code 0
     - Code 31
   * - Q1 collector current
     - 6.98 mA
     - 7.04 mA
   * - Q2 emitter current
     - 6.87 mA
     - 0.55 mA
   * - Q3 emitter current
     - 0.10 mA
     - 6.48 mA
   * - VB3 - VB2
     - -120.1 mV
     - +76.7 mV
   * - TAIL
     - 0.923 V
     - 0.997 V
   * - VCE of Q1
     - 0.91 V
     - 0.99 V
   * - VCE of Q2
     - 1.55 V
     - 1.50 V
   * - VCE of Q3
     - 1.57 V
     - 1.07 V
   * - VC3
     - 2.49 V
     - 2.07 V
   * - total supply current
     - 8.91 mA
     - 8.97 mA

The model's BVCEO is about 1.65 V at tt. Q2 runs 0.10 V under it and Q3
0.08 V under it in code 0, where Q3 carries almost no current. In the deep
codes VC3 drops by about 0.4 V and Q3 stays well clear of it.

5. Steering: alpha and Cx
=========================

Q3's base must stay open at RF, which asks for omega·(Cmu3 + Cx)·R3 of at
least 4 at 10 GHz (Cmu3 + Cx of at least 64 fF). The 48 Q3 instances give
Cmu3 of about 87 fF at 0.3 V of reverse bias (model card), the base rail
adds 25 fF, and CX adds 38 fF, so the product is about 9.4.

CX was chosen from an AC sweep of the core at tt with ideal sources
(VB2 = 1.65 V, VB3 = VB2 + dV, VC3 = 2.0 V, Q1 biased by a replica at
7 mA), the final matching network, and dV interpolated at 12 GHz for
0.5 dB per code. The
table gives the phase of codes 16 and 31 against code 0, the rms phase error
over the 32 states, and the TAIL swing at code 31 for a -15 dBm input
(small-signal estimate).

.. list-table::
   :header-rows: 1

   * - CX
     - Code 16 at 10 / 15 GHz
     - Code 31 at 10 / 15 GHz
     - Rms phase, worst
     - TAIL swing, code 31
   * - none
     - -1.6 / +1.3 deg
     - +1.7 / +2.6 deg
     - 1.8 deg
     - 43 mV
   * - 5 x 5 um (38 fF)
     - -2.0 / +2.4 deg
     - +1.9 / +4.4 deg
     - 2.6 deg
     - 37 mV
   * - 8 x 8 um (97 fF)
     - -2.2 / +3.5 deg
     - +2.3 / +6.3 deg
     - 3.8 deg
     - 32 mV
   * - 12 x 12 um (218 fF)
     - -2.3 / +4.7 deg
     - +3.1 / +8.8 deg
     - 5.2 deg
     - 27 mV

A larger CX lowers the impedance at TAIL in the deep codes, but the deep
codes then lead the reference at 15 GHz, as Q3 comes closer to a
grounded-base device behind the emitter trace inductance. The 25 mV TAIL
rule of thumb would need more than 12 x 12 um and break the phase row. The
transient testbench shows that it is not needed: in the deep codes the gain
expands rather than compresses (Q2's mean current rises with the swing), and
the first 1 dB departure lies above -15 dBm with 37 mV of small-signal swing.
CX of 5 x 5 um keeps half the phase budget for the corners and mismatch.

6. Matching network
===================

The matching network sits in the macro outside the drawn core. The
inductors are the lumped ind_q10 model (Q of 10 at 12 GHz, fixed series
resistance).

.. list-table::
   :header-rows: 1

   * - Instance
     - Element
     - Value
     - Connection and purpose
   * - XCIN
     - cap_cmim
     - 36.5 x 36.5 um (2.0 pF)
     - RFIN DC block
   * - XLIN
     - ind_q10
     - 0.2 nH
     - series input match, to B1
   * - XCBE
     - cap_cmim
     - 14.1 x 14.1 um (0.30 pF)
     - B1 to E1, lowers Q1's effective fT to roughly three times the band centre
   * - XLE
     - ind_q10
     - 0.2 nH (1.51 Ohm at DC)
     - Q1 degeneration, E1 to ground
   * - XLCH
     - ind_q10
     - 4 nH (30.2 Ohm at DC)
     - bias choke, BQ1 to B1
   * - XLOUT
     - ind_q10
     - 0.5 nH (3.77 Ohm at DC)
     - output load, VCC to OUT
   * - XCOUT
     - cap_cmim
     - 12.9 x 12.9 um (0.25 pF)
     - RFOUT DC block, series arm of the output L section

Q1 at full fT (about 250 GHz) would give a matched transconductance of about
0.2 S. XCBE trades that excess for linearity: the -15 dBm input must not
drive Q1's signal current near its bias, and in the deep codes the TAIL
swing grows in proportion to it. XCBE is a capacitor and adds no noise of
its own, but the collector shot noise referred to the input grows as
(f/fT)^2, which sets its upper limit. The bias mirror carries replicas of
the XLE and XLCH series resistances, so a change of either inductor must be
passed on to illstep_bias.

7. Figures
==========

The figures below were printed by
``signoff sim signoff/illstep.toml BENCH --corner CORNER --samples 0`` on
the schematic netlists of all five cells. Only tt is judged at this stage,
and the corners show that every testbench runs and prints its figures there.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - sparam.ref_gain_db
     - 9.873
     - 8.923
     - 10.008
     - at least 8 dB
   * - sparam.rms_phase_error_deg
     - 3.966
     - 4.108
     - 3.823
     - at most 5 deg
   * - sparam.rms_amplitude_error_db
     - 0.148
     - 0.628
     - 0.908
     - at most 0.4 dB
   * - sparam.s11_db
     - -10.729
     - -12.252
     - -9.213
     - at most -10 dB (stretch)
   * - sparam.steps_ok
     - 31
     - 31
     - 31
     - 31
   * - noise.nf_db
     - 2.903
     - 2.996
     - 2.624
     - at most 5 dB
   * - compression.ip1db_dbm
     - -11.674
     - -11.234
     - -11.923
     - at least -15 dBm
   * - stability.mu_min
     - 1.0010
     - 1.0012
     - 1.0008
     - at least 1

The corner runs were made while the DAC, bias and wake cells were still
being revised, so each column reflects the cells of its own run. A first
fast_hot stability run, with the wake cell of that time, stopped at code 23,
where the operating point failed gmin and source stepping and fell back to a
transient operating point that did not finish. The rerun with the revised
cells completed all 32 codes and gives the figure above. The tt and
slow_cold compression runs used the final 25-level sweep (-20 to +4 dBm),
the fast_hot run the earlier 22-level sweep (-20 to +1 dBm) of the same
step and grid. The sign-off run of commit 0a79b8d gives every figure of the
final netlists at the three corners (Illstep README, section 3), where the
rms amplitude error reads 0.777 dB at slow_cold.

The phase of codes 16 and 31 against code 0, from the S-parameter
testbench, is given below.

.. list-table::
   :header-rows: 1

   * - Code
     - 10 GHz, tt
     - 15 GHz, tt
     - 10 GHz, fast_hot
     - 15 GHz, fast_hot
   * - 16
     - -4.80 deg
     - +0.39 deg
     - -4.67 deg
     - +0.82 deg
   * - 31
     - -3.05 deg
     - +1.02 deg
     - -2.46 deg
     - +2.00 deg

In the whole macro the middle codes lag the reference at 10 GHz by up to
4.9 deg, where the core sweep with ideal VB2, VB3 and VC3 sources gave
2.0 deg for code 16. The rms phase error is therefore highest at 10 GHz
(3.97 deg at tt) and falls below 0.5 deg above 13.5 GHz. The cause of the
difference is not yet resolved. The follower outputs VB2 and VB3 and the
decoupled VC3 node, which the sweep replaced with ideal sources, are the
first suspects.

The compression testbench steps a 12 GHz tone from -20 to +4 dBm of
available power. The gain of code 0 falls, while in code 31 it rises with
the drive, because the rectified swing at TAIL raises Q2's mean current.
The input power of the first 1 dB departure, either way, is given below.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - slow_cold
     - fast_hot
   * - 0
     - -2.57 dBm
     - -4.51 dBm
     - -1.30 dBm
   * - 16
     - -0.24 dBm
     - +1.81 dBm
     - -3.89 dBm
   * - 31
     - -11.67 dBm
     - -11.23 dBm
     - -11.92 dBm

Code 31 sets the figure at every corner, 3.3 dB or more above the -15 dBm
row. At tt its TAIL swing is 36 mV at -15 dBm and 52 mV at -12 dBm, so the
25 mV rule of thumb is conservative for this pair. At slow_cold code 16
expands by 0.4 dB up to -3 dBm and then compresses, so its first 1 dB
departure lies above +1 dBm, which is why the sweep runs to +4 dBm.

8. Testbench notes
==================

The testbenches drive the whole macro through a 50 Ohm source and load,
with IREF and IPTAT from the bench references and every digital pin through
1 kOhm. The code is set by changing the DC level of the code sources, then
resetting, in a loop in the control block.

* The S-parameter testbench runs an operating point for dV and an AC
  analysis for each code, and writes ``gain_12ghz.csv`` (code, gain at
  12 GHz, dV) in the run folder for the DAC grading.
* The stability testbench uses the ``sp`` analysis with two 50 Ohm ports,
  so each code costs one operating point.
* The noise testbench gives the port resistors ``noisy=0``, so the output
  noise is the amplifier's own and the noise figure refers to a 290 K
  source at every corner. It uses the default sparse solver, because KLU
  breaks .noise.
* The compression testbench lists its codes on the line
  ``set codes = ( 0 16 31 )``, which a long sweep may rewrite.

rppd thermal noise was checked with a single rppd of w = 1 um, l = 3.6 um
fed from a 1 TOhm noiseless resistor at 27 C. Its .noise output at 12 GHz
was 4.060 nV/sqrt(Hz), against 4.071 nV/sqrt(Hz) for 4kTR with 1 kOhm, so
the OSDI resistor model does contribute its thermal noise to .noise.

Run times on the shared 8-core machine, one ngspice process for each run,
are given below.

.. list-table::
   :header-rows: 1

   * - Testbench
     - tt
     - slow_cold
     - fast_hot
   * - sparam
     - 12 min 42 s
     - 14 min 54 s
     - 10 min 14 s
   * - noise
     - 1 min 25 s
     - 49 s
     - 35 s
   * - stability
     - 9 min 0 s
     - 5 min 20 s
     - 9 min 58 s
   * - compression, 22 levels
     - 12 min 1 s
     - 15 min 18 s
     - 12 min 55 s
   * - compression, 25 levels
     - 18 min 34 s
     - 19 min 33 s
     - not run

Most of the S-parameter and stability time is the operating point of the
whole macro, about 6 s for each code on an idle core, which the AC
analysis repeats. The compression transient takes 40 to 70 time points per
period on the whole macro.

9. Limitations
==============

* mu is lowest at 1 GHz in every state and at every corner (1.0008 to
  1.0012). There the output L section reflects almost all the power
  (\|S22\| of 0.999) and mu tends to 1/\|S22\|. The margin is small,
  but it is set by a passive reflection. Any negative output conductance of Q2 near its BVCEO would show
  there first.
* The reference gain is 8.9 dB at slow_cold, 0.9 dB above the row, and a
  band edge sets it at every corner.
* S11 is -9.2 dB at fast_hot against the -10 dB stretch row.
* The amplitude error at slow_cold and fast_hot (0.63 and 0.91 dB) misses
  the row. It depends on how the steering law and the DAC track over the
  corners, which is later work.
* In code 0 Q2 runs at VCE 1.55 V at tt against a BVCEO of about 1.65 V.
  The model's BVCEO falls to 1.52 V at fast_hot while VCC rises to
  2.625 V, so Q2's margin there must be read from the supply testbench.
