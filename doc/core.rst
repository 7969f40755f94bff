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
Q1's current and the input match stay nearly the same in every state. The
noise figure rises as the gain falls, and the datasheet gives it for every
state in section 6.

Q3's base is fed through a 1 kOhm rppd resistor and is left open at RF, so
Q3's emitter admittance is about alpha·gm3 with
alpha = (Cmu3 + CX)/(Cpi3 + Cmu3 + CX). The open base keeps the insertion
phase nearly independent of Q3's current in spite of the emitter trace
inductance (Altintas, "Bidirectional transceiver module for 8-28 GHz phased
array applications and a novel method to reduce amplitude and phase errors
in variable gain amplifiers", M.Sc. thesis, Sabanci University, 2022,
section 2.2). Q2's base is fed through 216 Ohm of rppd and decoupled behind
it by C2. The feed is kept small so that Q2's base current, which avalanche
reverses in the cold, moves dV by little.

The signal divides between Q2's emitter admittance (about gm2) and Q3's
(about alpha·gm3), so the gain follows gm2/(gm2 + alpha·gm3) and not the DC
ratio of the currents. The code-to-dV table is graded from the simulated
gain against dV of this core, moved onto the whole macro's gain at tt
(Steering DAC and cascode-base bias, section 6).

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
     - Q2 base feed, before R2 (216 Ohm)
   * - VB3
     - vb3
     - Q3 base feed, before R3 (1 kOhm)
   * - VCC
     - vcc
     - supply, not used inside the cell
   * - GND
     - gnd
     - ground, substrate and rppd body

The inner nets B2 and B3 (Q2's and Q3's bases behind the resistors) keep
their names, because the supply and steer_law testbenches probe them.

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
     - 0.875 mA each at 7 mA, near peak fT; the bias mirror replicates one
       instance
   * - Q2[47:0]
     - npn13G2
     - 48 x Nx=1
     - 146 uA each in code 0; with Q3 the pair's VBE mismatch is 0.46 mV
       at 1 sigma
   * - Q3[95:0]
     - npn13G2
     - 96 x Nx=1
     - twice Q2's count, which halves the emitter resistance where the law is
       steepest (code 31); its Cmu with CX sets alpha
   * - R2
     - rppd
     - w = 2 um, l = 1.4 um (216 Ohm)
     - Q2's base feed, small so that Q2's base current leaves the law
   * - R3
     - rppd
     - w = 2 um, l = 7.45 um (1.00 kOhm)
     - open-base feed of Q3; 2 um wide halves its mismatch
   * - C2
     - cap_cmim
     - 36 x 36 um (1.95 pF)
     - AC ground at Q2's bases, 8 Ohm at 10 GHz; 0.42 ns with R2
   * - CX
     - cap_cmim
     - 11 x 11 um (0.18 pF)
     - raises alpha and sets the phase of the middle codes, see section 5

The core is drawn (Illstep steering core: drawn layout), and every
testbench simulates it extracted, with capacitance only. The first core's
estimated wire loads CW1 to CW7 were removed with the drawing. The
extraction gives no inductance, so the emitter paths' inductance LE2 and
LE3 comes from the drawn traces (same document, section 4).

4. Operating point
==================

The operating point below is that of the first core (48 + 48 pair, both
feeds 1 kOhm, schematic with estimated wire loads) and has not been rerun
on the present core. It is from an op analysis of the whole macro at tt
(2.5 V, 27 C) with the bench references and the DAC, cbias, bias and wake
cells of that time on transistors. It was run in plain ngspice on the deck
that signoff wrote for the S-parameter testbench at tt, with the control
block cut down to an operating point at codes 0 and 31. Currents are taken
from the drops across the inductors' series resistance and from the emitter
traces.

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

The model's BVCEO is about 1.65 V at tt. Q2 ran 0.10 V under it and Q3
0.08 V under it in code 0, where Q3 carries almost no current. In the deep
codes VC3 drops by about 0.4 V and Q3 stays well clear of it. The present
grading places code 0 at dV = -138 mV (Steering DAC and cascode-base bias,
section 6), and the supply testbench prints the highest VCE of every HBT
group at each corner.

5. Steering: alpha and CX
=========================

Q3's base must stay open at RF, which asks for omega·(Cmu3 + CX)·R3 of at
least 4 at 10 GHz (Cmu3 + CX of at least 64 fF). The 96 Q3 instances give
Cmu3 of about 174 fF at 0.3 V of reverse bias (model card) and CX adds
0.18 pF, so the product is about 22 before the extracted base-rail
capacitance is added.

CX of the first core (48 Q3 instances) was chosen from an AC sweep of the
core at tt with ideal sources (VB2 = 1.65 V, VB3 = VB2 + dV, VC3 = 2.0 V,
Q1 biased by a replica at 7 mA), the first matching network, and dV
interpolated at 12 GHz for 0.5 dB per code. The table gives the phase of
codes 16 and 31 against code 0, the rms phase error over the 32 states, and
the TAIL swing at code 31 for a -15 dBm input (small-signal estimate), all
of the first core.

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
grounded-base device behind the emitter trace inductance.

Doubling Q3 for the steering correction doubled its Cpi, so the open base
divides Q3's emitter admittance by a larger factor and the states in which
Q3 carries part of the current turned to a lag. The steer_law testbench on
the extracted core at tt (``signoff sim signoff/illstep.toml steer_law
--corner tt --samples 0``) gave the phase at 12 GHz against the reference
below (design failure note "Steering: the middle codes lagged with 96 Q3
instances").

.. list-table::
   :header-rows: 1

   * - Q3, CX
     - State 8 dB down
     - State 15.5 dB down
   * - 48 instances, 5 x 5 um
     - -1.0 deg
     - -1.6 deg
   * - 96 instances, 5 x 5 um
     - -4.4 deg
     - -2.7 deg
   * - 96 instances, 11 x 11 um
     - -1.2 deg
     - +1.1 deg

With CX of 11 x 11 um the deep state leads by 3.5 deg at 15 GHz in the
same run. CX balances the middle codes against the deep codes in the whole
macro, whose matching networks take part in the phase. Driven alone from
50 Ohm into 50 Ohm, the same core leads in its deepest state beyond the core
row (section 9).

The larger Q3 and CX also lower the impedance at TAIL. Code 31's first
1 dB departure lies more than 5 dB above the -15 dBm row at the three
corners (section 8), so the rule of thumb of 25 mV of TAIL swing at
-15 dBm does not bind this pair.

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
     - 0.15 nH (1.13 Ohm at DC)
     - Q1 degeneration, E1 to ground
   * - XLCH
     - ind_q10
     - 4 nH (30.2 Ohm at DC)
     - bias choke, BQ1 to B1
   * - XLOUT
     - ind_q10
     - 0.45 nH (3.39 Ohm at DC)
     - output load, VCC to OUT
   * - XCOUT
     - cap_cmim
     - 12.9 x 12.9 um (0.25 pF)
     - RFOUT DC block, series arm of the output L section
   * - XRLF
     - rppd
     - w = 1 um, l = 7.45 um (2 kOhm)
     - RFOUT to ground, loss below the band

Q1 at full fT (about 250 GHz) would give a matched transconductance of about
0.2 S. XCBE trades that excess for linearity: the -15 dBm input must not
drive Q1's signal current near its bias, and in the deep codes the TAIL
swing grows in proportion to it. XCBE is a capacitor and adds no noise of
its own, but the collector shot noise referred to the input grows as
(f/fT)^2, which sets its upper limit. The bias mirror carries replicas of
the XLE and XLCH series resistances, so a change of either inductor must be
passed on to illstep_bias.

The input's real part is about wT·XLE, with wT Q1's transition frequency
as XCBE lowers it. With 0.2 nH it was 52 to 58 Ohm at slow_hot and 80 to
112 Ohm at fast_hot and fast_cold, where the reference gain at slow_hot
fell to 7.505 dB (design failure note "Crossing: reference gain at
slow_hot"). XLE is 0.15 nH: the sign-off run of 0e27687 gives a
reference gain of 10.674, 9.767 and 10.610 dB at tt, slow_cold and
fast_hot (9.469, 8.617 and 9.319 dB with 0.2 nH, sign-off run of b85ee05),
an input P1dB about 1 dB lower (-9.707 dBm at tt, -9.979 dBm at
slow_cold, codes 0, 16 and 31) and S11 -9.945 dB at fast_hot (-9.432 dB). The operating point at
slow_hot is fragile (design review D8): a trial at 0.17 nH found none for
code 0 there, while every code at 0.15 nH converged at every corner and
crossing of the S-parameter testbench.

Without XRLF the output port is almost lossless below the band, where the
output L section reflects nearly all the power and mu tends to 1/\|S22\|,
because S12 is negligible there. XRLF adds loss at those frequencies (the
figures are in section 9). In the band it costs about 0.1 dB of gain,
20·log10(1 + 50 Ohm / (2 · 2 kOhm)) by hand.

7. Figures
==========

The sign-off figures of the core and macro as built, at tt, slow_cold and
fast_hot, are given in the Illstep README, section 3. The first circuit's
figures (48 + 48 pair, both feeds 1 kOhm, CX of 5 x 5 um, estimated wire
loads, schematic) do not stand for the present core and are not repeated
here. The rms amplitude error of each steering attempt at the three
corners is given in Steering DAC and cascode-base bias, section 8.

8. Testbench notes
==================

The testbenches drive the whole macro through a 50 Ohm source and load,
with IREF and IPTAT from the bench references and every digital pin through
1 kOhm. The code is set by changing the DC level of the code sources, then
resetting, in a loop in the control block.

* The S-parameter testbench runs each code in its own ngspice process,
  four at a time, on the extracted core. Each code costs one operating
  point, which the AC analysis keeps (``.options keepopinfo``) and from
  which dV is read. A code whose run fails is run once more with
  ``.options noopiter``. The testbench writes ``gain_12ghz.csv`` (code,
  gain at 12 GHz, dV) in the run folder for the DAC grading.
* The stability testbench uses the ``sp`` analysis with two 50 Ohm ports,
  so each code costs one operating point. Besides the row's figure
  (``mu_min``, over 1 to 40 GHz), it prints the lowest mu inside 10 to
  15 GHz (``mu_band_*``) and outside (``mu_outside_*``), each with its
  frequency, code and S21.
* The noise testbench gives the port resistors ``noisy=0``, so the output
  noise is the amplifier's own and the noise figure refers to a 290 K
  source at every corner. It uses the default sparse solver, because KLU
  breaks .noise.
* The steer_law testbench runs an operating point at each dV step before
  its AC analysis and passes ten node voltages to the next step as
  .nodeset. Without them the steps from +124 mV up found no operating point
  at ss, wcs, 2.375 V and 85 C.

The compression testbench steps a 12 GHz tone in available power, reads
the gain of each level from the last 3 periods, and reports the first 1 dB
departure from the first level's gain, either way. Codes 0, 16 and 31 run
in one ngspice process, or one code alone where a sweep sets the parameter
``code``. The schedule is given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - levels
     - -20 to +8 dBm in 1 dB steps
   * - first level
     - rises over 6 periods, 48 periods in all
   * - other levels
     - ramped in over half a period, 6 periods
   * - held levels, code 0
     - -7 to 0 dBm, 24 periods each
   * - held levels, code 31
     - -12 to -7 dBm, 24 periods each
   * - time step
     - fixed 2 ps, trapezoidal, default sparse solver

The levels are held because the gain near the compression point settles
about 4 ns after each step (design failure note "Compression testbench:
gain read before the bias settles"). The post script fails when the point
of a held code leaves its held levels, and each run's schedule is written
beside its record (``compression_levels_CODE``).

The held windows were moved with the present core. Its points on
6-period levels, from ``signoff sim signoff/illstep.toml compression
--corner CORNER --samples 0 --at code=0,31 --at hold_from=50 --at
hold_to=50`` (no level held), are given below. Code 31 at tt was not run
unheld, and its figure is the one read on the previous held window.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - slow_cold
     - fast_hot
   * - 0
     - -3.50 dBm
     - -5.38 dBm
     - -1.18 dBm
   * - 31
     - -8.98 dBm
     - -9.68 dBm
     - -9.44 dBm

``make typical`` checks the held levels at codes 0 and 31 against a run
with the first level and the levels within 2 dB of the point held for 204
periods (17 ns). The move must stay under 0.2 dB. The trial of ``make
typical`` on the first core (schematic, before the wake cell's redesign,
record of commit 092bee4 with local changes) gave the moves below. On the
present core, ``make typical`` on the netlists of f2ee187
(runs/typical.txt) gave no move: both held runs hit their 45-minute
time-outs on a machine loaded with about 20 ngspice processes, and the
check stands on the pending list.

.. list-table::
   :header-rows: 1

   * - Code
     - Testbench
     - Held 204 periods
     - Move
   * - 0
     - -3.653 dBm
     - -3.545 dBm
     - +0.108 dB
   * - 31
     - -11.526 dBm
     - -11.503 dBm
     - +0.023 dB

In the first core code 16 peaked 0.98 dB above its small-signal gain near
0 dBm at tt and departed first at +6.1 dBm, so its point moves by more than
10 dB over the corners, and it is read on 6-period levels.

The long sweeps of the Makefile run their signoff sims side by side and
write a record in runs/ (command, date, commit and netlists, then all that
every run printed, failures too). They are listed below.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
     - Record
   * - ``make typical``
     - sparam and noise at tt, compression of all 32 codes at tt, one
       process a code, and the dwell check at codes 0 and 31
     - runs/typical.txt
   * - ``make corners``
     - the same at slow_cold and fast_hot, and sparam with 10 mismatch
       seeds at tt
     - runs/corners.txt
   * - ``make crossed``
     - sparam, wakeup, supply, bias_loop and steer_law at slow_hot,
       fast_cold, hbt_wcs and hbt_bcs, from build/crossed.toml
     - runs/crossed.txt
   * - ``make wakeup``
     - wakeup at tt, slow_cold and fast_hot
     - runs/wakeup.txt
   * - ``make schematic``
     - every testbench with a row at tt on the schematic netlists of all
       five cells
     - runs/schematic.txt

rppd thermal noise was checked with a single rppd of w = 1 um, l = 3.6 um
fed from a 1 TOhm noiseless resistor at 27 C. Its .noise output at 12 GHz
was 4.060 nV/sqrt(Hz), against 4.071 nV/sqrt(Hz) for 4kTR with 1 kOhm, so
the OSDI resistor model does contribute its thermal noise to .noise.

9. Limitations
==============

* mu stood on a passive edge below the band before XRLF was added:
  \|S22\| of 0.9991 and mu of 1.0009 at 1 GHz in code 1 at tt
  (``signoff sim signoff/illstep.toml stability --corner tt --samples
  0``). With XRLF the same command gives mu_min of 1.0428 at 37.5 GHz in
  code 0, and 1.3548 as the lowest inside the band. The stability
  testbench was not rerun at slow_cold and fast_hot after the change.
* The reference gain read 8.785 dB at slow_cold before XRLF was added
  (``signoff sim signoff/illstep.toml sparam --corner slow_cold --samples
  0``), 0.785 dB above the row. XRLF takes about 0.1 dB of it, and that
  run was not repeated after the change.
* S11 is -9.43 dB at fast_hot (``signoff sim signoff/illstep.toml sparam
  --corner fast_hot --samples 0``) against the -10 dB stretch row, which
  is still missed.
* The rms amplitude error at slow_cold and fast_hot, which the first core
  missed, is met by the steering correction (Steering DAC and
  cascode-base bias, sections 7 and 8). The ten mismatch seeds at tt have
  not been run on the present sizes. On the first circuit the worst seed
  read 0.418 dB against 0.4 dB (sign-off run of commit cd872b0).
* The core row deep_state_phase misses its 5 deg: 6.72 deg at tt on the
  extracted core (``signoff sim signoff/illstep_core.toml core_phase
  --corner tt --samples 0``). The row drives the core alone from 50 Ohm
  into 50 Ohm with ideal VB2 and VC3, where the CX that balances the macro
  makes the deepest state lead (design failure note "Drawn core: the deepest
  state's phase into 50 Ohm"). The row stands on the pending list.
* In code 0 Q2 ran at VCE 1.55 V at tt in the first core (section 4),
  against a BVCEO of about 1.65 V. The model's BVCEO falls to 1.52 V at
  fast_hot while VCC rises to 2.625 V, so Q2's margin there must be read
  from the supply testbench.
