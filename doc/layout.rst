..  --------------------------------------------------------------------------
..  layout.rst    drawn steering core, emitter paths and sign-off
..  --------------------------------------------------------------------------

=====================================
Illstep steering core: drawn layout
=====================================

1. Floorplan
============

The core ``illstep_core`` is drawn in Magic by ``layout/illstep_core.tcl``
from the kit's fixed npn13G2 cell (Nx=1), the kit's rppd generator with
``bar 0`` and MIM capacitors painted as the kit's cap_cmim generator draws
them. ``make layout`` runs the script, which writes
``build/layout/illstep_core.gds``. Q1 is placed at the bottom, the star
point and the two emitter buses above it, then the Q2 and Q3 array with its
base and collector buses, R2 and R3 at the left end of the buses, and C2 and
CX at the top. A contacted ptap ring on Metal1 surrounds the cell and
carries GND, with Metal5 straps to the capacitors' bottom plates.

.. figure:: core_layout.png
   :width: 60%

   illstep_core as drawn, Q1 at the bottom, C2 at the top left and CX at
   the top right. Metals, MIM, PolyRes, Activ and EmWind are shown, vias and
   implants are hidden.

The blocks of the cell are placed as in the following table, in um, x from
the star point's centre line and y from Q1's emitters. The extents were
measured on ``build/layout/illstep_core.gds`` with the klayout module.

.. list-table::
   :header-rows: 1

   * - Block
     - Extent x
     - Extent y
     - Contents
   * - Cell
     - -73.3 to 65.3
     - -11.1 to 145.5
     - 138.7 by 156.5 um, 21703 um2
   * - Q1
     - -26.8 to 26.8
     - -3.3 to 3.8
     - one row of 8, B1 and E1 buses below, tail bus above
   * - Star point
     - -6.0 to 6.0
     - 9.4 to 26.5
     - TAIL, E2 and E3 pads, the emitter traces up to their buses
   * - Emitter buses
     - -59.7 to 59.7
     - 19.9 to 26.5
     - E3 below E2, Metal4, 3 um wide
   * - Q2 and Q3
     - -60.3 to 60.3
     - 27.1 to 84.0
     - 8 rows of 18 columns at 6.7 by 7.11 um, 48 Q2 and 96 Q3
   * - Buses
     - -71.3 to 63.3
     - 84.6 to 94.4
     - B2, B3, OUT and C3 on Metal3
   * - R2, R3
     - -68.4 to -61.6
     - 95.0 to 103.6
     - rppd 2 um wide, 1.4 um (R2) and 7.45 um (R3) long, centres 4 um apart
   * - C2, CX
     - -70.7 to 62.7
     - 106.8 to 142.8
     - 36 by 36 um (1.95 pF) and 11 by 11 um (0.18 pF)

The counts, sizes and the column pattern are variables at the head of the
script. The script stops with an error unless the pattern has an even
number of columns, reads the same from either end, and gives both columns
that face each other across a collector rail (1 and 2, 3 and 4, and so on)
to one array.

2. Centroid pattern and rails
=============================

The columns follow the variable ``pair_pattern``, which is set to
``A B B B B A A B B B B A A B B B B A``, A for a Q2 column and B for a Q3
column. It is mirror-symmetric, so both arrays share the array's centre in
x and every row in y. Q2 takes 6 columns and Q3 12, each of 8 instances.
The columns are given below, numbered from the left.

.. list-table::
   :header-rows: 1

   * - Columns
     - Array
   * - 0
     - Q2
   * - 1 to 4
     - Q3
   * - 5, 6
     - Q2
   * - 7 to 10
     - Q3
   * - 11, 12
     - Q2
   * - 13 to 16
     - Q3
   * - 17
     - Q2

Every column carries three rails, and neighbouring columns are mirrored, so
each collector rail meets the collector rail of a column of the same array
and the two merge into one rail 1.5 um wide. Columns 0 and 17 have their
collector rails at the array's outer edges. The rails are given below, in um
from the emitter's centre.

.. list-table::
   :header-rows: 1

   * - Rail
     - Layer
     - Offset
     - Joins
   * - Emitter
     - Metal3, Via2 on each emitter pad
     - -0.925 to 0.925
     - E2 or E3 bus (Metal4) through Via3 below the array
   * - Base (Q2, Q3)
     - Metal4, stacked vias from the B bar
     - 1.15 to 1.65
     - B2 or B3 bus (Metal3) through Via3 above the array
   * - Base (Q1)
     - Metal2
     - 1.15 to 1.65
     - B1 bus (Metal3)
   * - Collector
     - Metal2
     - 2.6 to the column edge (3.35)
     - OUT, C3 or the tail bus (Metal3)

The emitter and collector rails lie on different metals 1.7 um apart,
because capacitance from Q2's emitter to OUT turns the phase of the deep
states. The pair's base rails are lifted to Metal4, because capacitance
from b3 to C3 or GND adds to CX. The base buses are 1 um wide over the
array for the same reason, and each widens into a 2.5 um pad for its
capacitor's via stack past the other bus's end.

3. Ports
========

Every port is labelled on metal in the top cell, as in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - B1, E1
     - Metal3
     - left ends of the Q1 buses
   * - TAIL, E2, E3
     - TopMetal1
     - star pads side by side, E3 3.6 um below E2
   * - OUT, C3
     - Metal3
     - right ends of the collector buses
   * - VB2, VB3
     - Metal2
     - far ends of R2 and R3
   * - VCC
     - Metal3
     - pad at the top right, no device
   * - GND
     - Metal1
     - the ptap ring

4. Emitter paths and inductance
===============================

Each emitter path runs from its star pad along a TopMetal1 trace to its
bus, and along the bus and the column rails into the array. The two traces
are equal, 12 um long and 3 um wide. The script writes every segment to
``build/layout/illstep_core_traces.txt``, and ``make layout`` then runs
``python -m illstep.inductance build/layout/illstep_core_traces.txt``,
which writes ``spice/emitter_traces.spice``. The macro and the core's bench
include that file.

Each segment's partial self-inductance is the straight-bar formula of
F. W. Grover, "Inductance Calculations",

   L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l],

with t from the kit's KLayout 2.5D view of the back end (Metal3 and Metal4
0.49 um, TopMetal1 2.0 um). A bus or rail that collects its current along
its length adds a third of its partial inductance, and n equal segments in
parallel a 1/n share. A bus is taken as two halves as long as its farther
reach from the trace. Mutual inductance is left out. The two paths carry
current the same way, so it mostly adds to the path that every state
shares, and leaving it out overstates the phase error.

The segments of ``build/layout/illstep_core_traces.txt`` and the shares
that the inductance script gives them are listed below.

.. list-table::
   :header-rows: 1

   * - Path
     - Segment
     - Layer
     - Length
     - Width
     - Parallel, feed
     - Share
   * - E2
     - trace
     - TopMetal1
     - 12.0 um
     - 3.0 um
     - 1, end
     - 5.19 pH
   * - E2
     - bus
     - Metal4
     - 61.45 um
     - 3.0 um
     - 2, along
     - 8.35 pH
   * - E2
     - column rails
     - Metal3
     - 55.2 um
     - 1.85 um
     - 6, along
     - 2.68 pH
   * - E3
     - trace
     - TopMetal1
     - 12.0 um
     - 3.0 um
     - 1, end
     - 5.19 pH
   * - E3
     - bus
     - Metal4
     - 54.75 um
     - 3.0 um
     - 2, along
     - 7.23 pH
   * - E3
     - column rails
     - Metal3
     - 58.8 um
     - 1.85 um
     - 12, along
     - 1.45 pH

LE2 is 16.21 pH and LE3 13.86 pH. The E2 bus reaches further because the
pattern puts Q2 in the outer columns (56.95 um from the centre line against
50.25 um for Q3's outermost). The E3 rails are longer, because the E3 bus
lies one bus pitch lower, but twelve of them share the current.

5. DRC, LVS and extraction
==========================

``PYTHON_EXE=/work/main/.venv/bin/python signoff run
signoff/illstep_core.toml -j 2`` on the working tree over commit 092bee4
gave SIGNOFF FAIL in 198 s on two cores. It compares the layout with
``build/xschem/illstep_core.spice`` directly. Its checks are listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout decks, 45 s (density and antenna
       rules not run)
   * - lvs
     - 156 devices and 11 ports match, port order as configured, 4.5 s
   * - pex
     - 542.5 fF of wiring capacitance, no resistance, 4.2 s
   * - spec
     - deep_state_phase failed at tt, slow_cold and fast_hot, 181 s
   * - faults
     - core_open_q3_emitter caught by lvs, 14 s

The extracted capacitance of each net, from
``build/signoff/illstep_core/netlists/illstep_core.spice`` of the same
run, is given in the following table. A total counts every capacitor on the
net. The schematic's estimated wire loads (CW1 to CW7) were removed once
the core was drawn, and the extraction takes their place.

.. list-table::
   :header-rows: 1

   * - Net
     - To GND
     - Total
     - Largest coupling
   * - b2
     - 41.9 fF
     - 90.7 fF
     - E2 27.5 fF, b3 10.5 fF
   * - b3
     - 53.1 fF
     - 146.3 fF
     - E3 54.9 fF, C3 17.6 fF
   * - E2
     - 32.7 fF
     - 97.2 fF
     - E3 23.4 fF, OUT 13.0 fF
   * - E3
     - 59.1 fF
     - 164.7 fF
     - C3 26.4 fF
   * - OUT
     - 37.7 fF
     - 80.6 fF
     - E2 13.0 fF, C3 11.9 fF
   * - C3
     - 67.9 fF
     - 125.6 fF
     - E3 26.4 fF, b3 17.6 fF
   * - TAIL
     - 12.0 fF
     - 14.0 fF
     - E1 1.4 fF
   * - B1
     - 9.2 fF
     - 18.0 fF
     - E1 8.5 fF
   * - E1
     - 7.2 fF
     - 17.2 fF
     - B1 8.5 fF

VB2, VB3 and VCC carry about 1 fF each. Magic gives the bodies of R2 and
R3 nodes of their own, which hold 0.4 fF and 2.0 fF to GND and are tied to
ground through 1e15 Ohm in the extracted netlist.

6. Core row
===========

The row holds the deepest state's phase against the reference within
5 deg, largest over 10 to 15 GHz. The core is driven alone from 50 Ohm into
50 Ohm by ``benches/core_phase.sp``, with ideal VB2 (1.65 V), VC3
(VCC - 0.45 V) and a servo that holds Q1 at 7 mA. The reference state has
dV = -120.1 mV, and the deepest state is found by bisection on dV 15.5 dB
below it at 12 GHz. Both netlists use the generated LE2 and LE3.

The figures of the extracted core come from the sign-off run of section 5.
Those of the schematic come from ``PYTHON_EXE=/work/main/.venv/bin/python
signoff sim signoff/illstep_core.toml core_phase --schematic -j 2 --out
build/layout_doc/schematic``. Both are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - extracted core, largest phase
     - 6.88 deg
     - 8.00 deg
     - 6.62 deg
   * - extracted core, phase at 12 GHz
     - 5.26 deg
     - 6.24 deg
     - 5.04 deg
   * - extracted core, dV of the deepest state
     - 48.4 mV
     - 41.0 mV
     - 52.8 mV
   * - extracted core, reference S21 at 12 GHz
     - 18.55 dB
     - 18.22 dB
     - 18.79 dB
   * - schematic, largest phase
     - 5.31 deg
     - 6.77 deg
     - 4.81 deg

The extracted core misses the row at every corner, by 1.6 to 3.0 deg. The
schematic alone misses it at tt and slow_cold, and the extraction adds 1.2
to 1.8 deg to the schematic's figure at each corner. The sign-off run's
three corners took 181 s on two cores, and the schematic run 230 s.

The whole macro is judged by ``signoff/illstep.toml``, which lists the
core with its layout and ``parasitics = "c"``, so the macro's benches
simulate the extracted core, and its sparam bench names the core as its
cell.

7. Limitations
==============

* The extraction gives capacitance only, so the rails' and buses'
  resistance is not simulated.
* b3 carries about 91 fF of wiring to GND, C3, b2 and OUT beside the
  0.18 pF of CX, and the schematic has no wire load in its place.
* The core's bench keeps the reference state at dV = -120.1 mV, while the
  code table of "Steering DAC and cascode-base bias" (section 6) places
  code 0 at dV = -138 mV.
* The merged collector rails are 1.5 um wide and carry up to 2.3 mA
  (16 of Q2's 48 instances when Q2 takes the whole 7 mA). Current density
  is not checked by signoff.
* The array has no dummy columns at its edges.
* The bodies of R2 and R3 are extracted as floating nodes, so their 2.4 fF
  to GND is not shared between the resistors' ends.
