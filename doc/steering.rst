..  --------------------------------------------------------------------------
..  steering.rst    steering DAC, cascode-base bias and the code law
..  --------------------------------------------------------------------------

Steering DAC and cascode-base bias
==================================

1. Design
---------

The gain code sets the steering voltage dV = VB3 - VB2 between the bases of
the cascode Q2 and the steering transistor Q3. The VB2 follower in
``illstep_cbias`` takes its base from VREF through RO. The VB3 follower in
``illstep_dac`` takes its base from a tap of a resistor string that hangs from
VREF and carries half of the PTAT bench current. The VB3 follower runs at
1/N of the VB2 follower's current density, so that at a tap d unit segments
below VREF

    dV = VT·ln(N) - I_string·R_unit·d + I_h·R_unit·max(0, d_j - d) + V_b

where d_j is the depth of the hinge tap (code 2's). The last two terms
follow 1/beta. QB, 22 npn13G2 at Q3's current per instance in code 31,
draws its base current I_h from the hinge tap, so the string above the
hinge carries I_h more and every tap above it falls by I_h·R_unit·d. The
VB2 follower's own base current flows through RO and lowers VB2 by
I_h·R_unit·d_j + V_b, with V_b about 6 mV at tt. The deep codes therefore
see a rise that follows 1/beta, and every code sees the offset V_b, which
also follows 1/beta.

The reason is the core's law. Q3's base current flows through its 1 kOhm
feed, which shifts the split of Q1's current by R3·I3/beta, about 8 mV of dV
in code 31 at tt. That drop follows beta over process and temperature and
not VT, while the string follows VT. The hinge grows with I3 above the
hinge tap, as R3·I3/beta does, and it follows beta because QB is the same
device at the same current density. The offset V_b stands for the terms of
the HBT corner that have no replica in the circuit, Q3's emitter resistance
and its open-base admittance through CJE, CJC and TF, which the HBT card
moves together with the base current (section 7).

The string and RO are built only from the unit segment rppd w=1u l=1u, the
unit of the bench's IPTAT resistor, so the sheet and contact corners cancel
in dV. Positive dV for the deep codes costs no headroom, because the offset
VT·ln(N) comes from the density ratio.

2. Cells and ports
------------------

The three cells connect to the macro as follows.

=============  ==================================================
Cell           Ports, in order
=============  ==================================================
illstep_dac    G4 G3 G2 G1 G0 IPTAT VREF VB3 TAP VB2B QBE PD PDB VCC GND
illstep_cbias  VREF VB2B VB2 VB3 VC3 PD PDB VCC GND
illstep_bias   IREF BQ1 VB2 VB3 QBE PD PDB VCC GND
=============  ==================================================

VB2B is the VB2 follower's base at the bottom of RO, QBE the replica's
emitter, sunk by 1.45 mA from the IREF mirror in ``illstep_bias`` (MNQB, 58
fingers of the 25 uA unit). QB's sink follows Q1's tail over the resistor
corner, as the pair's base currents do.

3. Sizes
--------

The sizes were set in one budget against the mismatch, the ceiling of dV,
the wake-up and Q1's headroom, before the taps were graded. The table gives
each choice and its reason.

=====================  ===========================  ==========================================
Device                 Size                         Reason
=====================  ===========================  ==========================================
Q2                     48 x npn13G2 Nx=1            146 uA each in code 0
Q3                     96 x npn13G2 Nx=1            RE of the array halves where the law is
                                                    steepest; with Q2 0.46 mV at 1 sigma
R2                     rppd 2u x 1.4u, 216 Ohm      Q2's base current leaves the law
R3                     rppd 2u x 7.45u, 1.00 kOhm   2 um wide halves its mismatch
CX                     cap_cmim 11 x 11 um          phase of the middle codes (section 7)
VB2 follower           96 x Nx=1 at 400 uA          followers 0.37 mV at 1 sigma
VB3 follower           96 x Nx=10 at 200 uA         N = 20, VT·ln N = 77.5 mV at 27 C
QB                     22 x Nx=1 at 1.45 mA         Q3's current density in code 31
RO                     88 units in series           I_bf2·RO = I_h·R_unit·d_j + V_b
IPTAT mirror           16 in, 8 out, 2:1            string current 27 uA keeps QB's sink small
=====================  ===========================  ==========================================

The ceiling of dV is VT·ln(N) plus the hinge's rise at the top of the
string. Code 31 needs 48 mV at tt and 38 mV at slow_cold, against a
ceiling of 77.5 mV and 60 mV there.

The mismatch budget of dV at code 31, 1 sigma, from the kit's per-instance
draws (10 % area for each npn13G2, 1.74 % for each w=1u l=1u rppd unit) is given below.

==================================  ==========
Term                                1 sigma
==================================  ==========
pair, 48 + 96 instances             0.46 mV
followers, 96 + 96 instances        0.37 mV
R3, 2u x 7.45u                      0.07 mV
string above code 31, 4 units       0.31 mV
RO and the hinge replica            0.05 mV
IPTAT mirror, 16:8                  0.20 mV
total (rms)                         0.70 mV
==================================  ==========

The ten mismatch seeds show about twice this spread (section 8), because
the budget leaves out the terms that move the law without moving dV. The
split measured by device group is given in section 9.

The string's parallel groups are single rppd instances with m units. The
kit's r3_cmc model scales an instance's mismatch by 1/sqrt(m), so such a
group has the spread of m separate units: 200 draws of a w=1u l=1u unit gave
1.74 % at m=1 and 0.83 % at m=4 (plain ngspice, res_typ_mismatch, seed 7).
The HBT card ignores m, so the arrays stay separate instances.

4. String, mirror and tap tree
------------------------------

A 2:1 mirror copies half of IPTAT (27 uA at 27 C) into the string. It has
16 separately netlisted npn13G2 (Nx=1) at the input and 8 at the output, a
beta helper with a 46 kOhm bleed, and about 200 mV of rppd degeneration on
each side, REIN on the input and two REIN units in series on the output.
Two 7.9 kOhm rppd below the last tap hold the output's VCE near the input's
1.5 V, below BVCEO. With PD asserted, one sg13_hv_nmos shunts IPTAT to
ground and another holds the VB3 follower's base (TAP) at ground.

Each segment between two taps is a series chain of whole units and up to
three groups of p units in parallel, chosen by ``illstep/steering.py`` so
that every tap lies within 0.002 unit of its target, with the error of one
tap absorbed by the next. A five-level tree of sg13_hv_pmos switches passes
the selected tap to the VB3 follower. Level k passes its odd input when G<k>
is high, and five sg13_hv CMOS inverters in the cell make the complements.

5. Cascode-base cell
--------------------

An rppd divider (165 Ohm over 12.2 kOhm, 200 uA) sets VREF about 50 mV below
VCC. The divider's top switch ``MPT`` opens with PD asserted, and the
12.2 kOhm leg then pulls VREF to ground. The VB2 follower drives 4.9 pF of
cap_cmim. Two sg13_hv_nmos switches pull VB2 and VB3 to ground with PD
asserted, so that neither follower's base-emitter junction is held in
reverse. Q3's collectors return to VC3, fed from VCC through 66 Ohm of rppd
and decoupled by 7.3 pF of cap_cmim, so VC3 falls with Q3's current and
Q3's VCE and dissipation drop in the deep codes.

6. Code-to-dV table
-------------------

The table is graded in three steps, each reproducible from committed files.

1. The core's law, gain against dV at 10, 12 and 15 GHz, comes from the
   steer_law testbench at tt on the extracted core (``signoff sim
   signoff/illstep.toml steer_law --corner tt --samples 0``) and is kept as
   ``tests/cases/steer_law_tt.txt``.
2. The whole macro's law differs from the core's, because the matching
   networks see Q2's output change with the code. A whole-macro AC run at
   tt on a first grading gives each code's gain against code 0. Because
   that gain moves over the band, most at 10 GHz, each code's point is the
   middle of its range over 10 to 15 GHz, which balances the band edges.
   The points are kept as ``tests/cases/steer_macro_tt.txt``, and the core's
   law is moved onto them.
3. The target dV of each code is where this law is 0.5 dB per code below
   code 0, which is placed at dV = -138 mV. Tap depths follow from the
   string's line, fitted to the dV that the macro measured at every code:
   offset 83.850 mV, 8.8175 mV per unit below the hinge tap and 9.3132 mV
   per unit above it.

The command ``python3 -m illstep.steering tests/cases/steer_law_tt.txt
--macro tests/cases/steer_macro_tt.txt --schematic xschem/illstep_dac.sch``
prints the segments and writes the string and RO into the schematic, and a
test checks that the schematic holds exactly these.

7. The law over the corners
---------------------------

The steer_law testbench drives the core alone from ideal VB2 and VB3
sources with Q1 at 7 mA. Run on the first core (48 + 48 pair, both feeds
1 kOhm) with one HBT card parameter at a time set to its wcs value, it
gives the following change of the dV that each code needs, at 27 C.

=====================  =======  =======  =======  =======
Card change            Code 1   Code 8   Code 16  Code 31
=====================  =======  =======  =======  =======
IBEI x 1.33            -2.20    +0.07    +1.50    +2.41
CJE x 1.17             +1.79    +2.07    +1.62    +1.22
TF x 1.11              +0.01    +0.30    +0.38    +0.37
CJC x 1.13             -0.74    -0.94    -0.77    -0.61
RE x 1.27              -1.45    -0.13    +0.83    +1.36
whole wcs card         -5.38    +1.85    +5.94    +8.21
=====================  =======  =======  =======  =======

All figures are in mV. IBEI and RE leave the DC split of Q1's current at a
given gain unchanged and act through the drops in R2, R3 and the emitters.
CJE, CJC and TF change the split through Q3's open-base admittance. With
the whole card the base-current term is 5.8 mV of code 31's 8.2 mV,
because IS falls as IBEI rises and beta falls 1.78 times. At slow_cold the
pair's base currents are those of tt, since the cold raises beta as much as
the card lowers it, and the shift of 5.3 mV at code 31 beyond VT scaling
comes from the ohmic terms, which do not scale with VT while the PTAT
string scales the whole grading, from RE (1.41 times) and from the RF
terms. At typical process and -40 C the ohmic terms and the RF terms change
in opposite ways and the law follows VT to within 1.3 mV.

The correction therefore reproduces the largest term that has a circuit
replica, Q3's base current, and makes the terms without one smaller: Q2's
feed is 216 Ohm, so Q2's base current (which avalanche reverses at -40 C)
leaves the law, and Q3's 96 instances halve its emitter resistance.

The hinge alone left the deep codes 2.5 to 2.8 mV high at fast_hot and
about 1 mV low at slow_cold, the same at the hbt bcs card alone at 27 C,
because RE and the RF terms have no replica. The offset V_b follows 1/beta
and adds to the deep codes, against the PTAT part of dV, 0.17 V_b at
slow_cold and -0.44 V_b at fast_hot, which is what both corners need. It
relies on the card moving beta, RE and CJE together over the HBT corner.
Where temperature moves beta without the others (slow_hot, fast_cold) or
the corner moves only part of them, the result is recorded by make crossed
(runs/crossed.txt).

8. Results over the corners
---------------------------

The amplitude row was attempted three times, each recorded as a design
failure note. The figures are the sparam testbench's rms amplitude error,
largest over 10 to 15 GHz, from ``signoff sim signoff/illstep.toml sparam
--corner CORNER --samples 0`` on the netlists of each attempt, and from
the third attempt on with the drawn core extracted.

========================================  ========  =========  ========
Attempt                                   tt        slow_cold  fast_hot
========================================  ========  =========  ========
1, PTAT string alone                      0.148 dB  0.777 dB   0.908 dB
2, beta hinge, RO of 55 units             0.192 dB  0.306 dB   0.479 dB
3, hinge and offset V_b, RO of 88 units   0.190 dB  0.316 dB   0.307 dB
========================================  ========  =========  ========

The wake cell's sense tree draws the sense shifter's base current through
the selected tap, which lowers every tap by that current times the string
above it (0.66 mV at code 0). With the sense tree added, the third attempt
read 0.220 dB at tt, and the string was graded once more against the line
that this run measured (section 6). The graded netlist then read 0.313 dB
at slow_cold and 0.300 dB at fast_hot (same command). With the 2 kOhm
shunt at RFOUT added, the sign-off run of commit 445a495 gives 0.188 dB at
tt, 0.308 dB at slow_cold and 0.297 dB at fast_hot.

The ten mismatch seeds of that run give 0.225 to 0.634 dB at tt, and four
miss the row. Each seed's dV error over the codes is an offset (-2.19 to
+3.09 mV at dV = 0) plus a slope (-3.07 to +0.73 %), so the spread is
about twice the budget of section 3 and a term is missing from it
(design failure note "Steering: amplitude error across mismatch seeds,
corrected law"), and section 9 gives the split by device group.

At the crossings, ``make crossed`` on commit 27e1e53 (runs/crossed.txt)
gives 0.342 dB with the hbt card at wcs alone and 0.281 dB at bcs alone,
with 31 good steps at both. Its sparam runs at slow_hot and fast_cold hit
their time-outs on the loaded machine. Run alone afterwards (``signoff sim
build/crossed.toml sparam --corner fast_cold --samples 0``), fast_cold
gives 0.404 dB, just over the row, with 31 good steps, while slow_hot was
still solving code 28 after 18 minutes. fast_cold is one of the crossings
that section 7 expects to be weakest, where temperature moves beta apart
from the other terms, but no run has isolated the cause there.

9. Mismatch by device group
---------------------------

The kit draws an npn13G2 instance's area with 10 % at 1 sigma whatever
its size, an rppd instance's sheet, width and length, and a MOSFET's
threshold and dimensions. ``python -m illstep.mismatch_terms`` (the
``make mismatch_terms`` target) switches the draw off (mm_ok=0) on every
device but one group, runs the whole macro at tt on the schematic core
for eight seeds, and gives the rms over the seeds of five departures from
the nominal circuit: the 12 GHz gain of codes 16 and 31 relative to code
0 (e16, e31), the reference gain, and dV at codes 16 and 31. Because a
device without its draw takes no random number, the draws of the others
move along, so each group's seeds are samples of that group alone. A
muted rppd sits at the mean of the kit's draws, which is one sigma of
sheet resistance above the nominal card, so every ratio of resistors is
kept.

The table below gives the groups that move the law, from the run of that
command with eight seeds on the netlists of commit a0c735e. Every other
group (the core's capacitors, the cascode-base cell but for the VB2
follower, QB, the DAC's switches, the wake cell and the macro's
passives) stays below 0.025 dB.

================================  ========  ========  =========  =========
Group                             e16       e31       Reference  dV31
================================  ========  ========  =========  =========
bias replica QR, one instance     0.063 dB  0.254 dB  0.132 dB   0.08 mV
pair Q2, Q3 with R2, R3           0.052 dB  0.098 dB  0.039 dB   0.00 mV
testbench IREF and IPTAT          0.079 dB  0.069 dB  0.011 dB   0.32 mV
string                            0.041 dB  0.070 dB  0.003 dB   0.30 mV
IPTAT mirror                      0.075 dB  0.065 dB  0.008 dB   0.31 mV
input transistor Q1               0.016 dB  0.063 dB  0.078 dB   0.02 mV
follower sinks MN2, MN3           0.038 dB  0.061 dB  0.008 dB   0.28 mV
VB3 follower                      0.030 dB  0.050 dB  0.001 dB   0.21 mV
VB2 follower                      0.029 dB  0.049 dB  0.001 dB   0.21 mV
rest of the bias cell             0.006 dB  0.023 dB  0.013 dB   0.01 mV
================================  ========  ========  =========  =========

The sum of squares gives 0.32 dB at 1 sigma for code 31's error, and the
bias replica QR alone gives 64 % of its variance. QR is one npn13G2
instance that sets Q1's 7 mA through the 1:8 replica mirror. A source in
series with QR's emitter (``python -m illstep.mismatch_terms
build/replica_offset --replica-offset 0.5``, tt, schematic core, netlists of
commit 1e5a86e) gives the law's change per mV of QR's base-emitter offset: the
reference gain moves by 0.026 dB and code 31's gain relative to code 0 by
0.048 dB, while dV at the followers moves by only 0.014 mV. dV at the
pair's own bases, after R2 and R3, moves by 0.124 mV, because the pair's
base currents follow Q1's actual current, while the beta replica QB that
corrects their drop runs from the reference current and does not see
Q1's own error. The DC split of that shift, with twice as many Q3 as Q2
instances, gives 0.038 dB, about 80 % of code 31's change, and the rest
is the 12 GHz split's own dependence on the tail current. The eight seeds of the group (0.132 and 0.254 dB rms) read
as about 5 mV of offset, twice the 2.4 mV that a 10 % change of QR's
saturation current alone would give; eight seeds give an rms to about
25 %, and the difference is not resolved. The hand budget of section 3
counts only dV at the followers and leaves this term out. The pair itself
and Q1's own area draws move the law in the same way.

QR's share falls with the square root of the replica's instance count at
Q1's current density. Four replicas would halve it, for 2.6 mA more
supply current (6.6 mW), against 2.4 mW left under the active-power row
at tt. Running Q1 and QR at half the density (16 and 2 instances) would
halve its variance at the same current, at the cost of Q1's capacitance and fT and
a new input match. Four replicas were simulated on a copy of the netlists
of commit 1e5a86e (design failure note "Steering: amplitude error across
mismatch seeds, four bias replicas"): four of nine seeds still missed the
row, worst 0.475 dB, at 34.1 mW. They are not kept. Since about 80 % of
code 31's change with Q1's current is the DC drop of the pair's base
currents in R2 and R3, the fix left open holds dV at the pair's own bases,
or draws the base-current correction from Q1's own base current; either
is an architecture change that waits for its review.
