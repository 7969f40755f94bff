..  --------------------------------------------------------------------------
..  steering.rst    steering DAC, cascode-base bias and the code law
..  --------------------------------------------------------------------------

Steering DAC and cascode-base bias
==================================

1. Design
---------

The gain code sets the steering voltage dV = VB3 - VB2 between the bases of
the cascode Q2 and the steering transistor Q3. Two emitter followers make it.
The VB2 follower in ``illstep_cbias`` is driven from VREF. The VB3 follower in
``illstep_dac`` is driven from a tap of a resistor string that hangs from the
same VREF and carries a copy of the PTAT bench current. The VB3 follower runs
at 1/N of the VB2 follower's current density, so

    dV = VT·ln(N) - I_string·R_tap

where R_tap is the string resistance from VREF down to the selected tap. The
string current is IPTAT = ln(8)·VT/(3·R_unit), and both terms scale with VT.
The string is built only from the unit segment rppd w=1u l=1u, the same unit
as the bench's IPTAT resistor, so the sheet and contact corners cancel and
each tap's dV is a fixed multiple of VT. Positive dV for the deep codes costs
no headroom, because the offset VT·ln(N) comes from the density ratio.

2. Cells and ports
------------------

The two cells connect to the macro as follows.

=============  ==================================================
Cell           Ports, in order
=============  ==================================================
illstep_dac    G4 G3 G2 G1 G0 IPTAT VREF VB3 PD PDB VCC GND
illstep_cbias  VREF VB2 VB3 VC3 PD PDB VCC GND
=============  ==================================================

The node levels below come from plain ngspice DC runs of both cells and the
core with the followers' 400 uA and 200 uA as ideal sinks, at tt (2.5 V,
27 C) and slow_cold (2.375 V, -40 C).

=========================  ===========  ===========  =====================
Node                       tt           slow_cold    Note
=========================  ===========  ===========  =====================
VREF                       2.449 V      2.329 V      46 to 51 mV below VCC
VB2                        1.728 V      1.522 V      all codes
Q1 collector (TAIL)        0.92 V       0.65 V       code 0, Q1 emitter at 0 V
VC3                        2.49 V       2.37 V       code 0
VC3                        2.07 V       1.95 V       code 31 (code 24 at slow_cold)
IPTAT pin                  1.636 V      1.753 V      mirror input with helper
=========================  ===========  ===========  =====================

The two cells draw the following currents at tt, excluding Q3's collector
current through VC3.

==========================  =========  ==================================
Branch                      Current    Path
==========================  =========  ==================================
divider                     200 uA     VCC to ground through VREF
string                      54 uA      VREF to the mirror output
VB2 follower                400 uA     VCC to the sink in illstep_bias
VB3 follower                200 uA     VCC to the sink in illstep_bias
helper bleed                19 uA      VCC to ground
mirror input                54 uA      IPTAT pin, not from VCC
==========================  =========  ==================================

The total from VCC is 0.875 mA (2.19 mW at 2.5 V).

3. Followers and density ratio
------------------------------

The followers' currents are sunk in ``illstep_bias`` from one mirror with an
exact 2:1 ratio, which makes N independent of the reference current.

==========  ========================  ========  ===================  ==========
Follower    Devices                   Current   Per unit emitter     Cell
==========  ========================  ========  ===================  ==========
VB2         48 x npn13G2 Nx=1         400 uA    8.3 uA per Nx        cbias
VB3         96 x npn13G2 Nx=10        200 uA    0.21 uA per Nx       dac
==========  ========================  ========  ===================  ==========

The density ratio is N = 40 and VT·ln(N) is 95.4 mV at 27 C. Each follower
is an array of separately netlisted instances, so the kit's per-instance area
draw averages down. The VB3 follower's output resistance (about 130 Ohm)
adds to Q3's 1 kOhm base feed.

4. String, mirror and tap tree
------------------------------

A 1:1 mirror copies IPTAT (54 uA at 27 C) into the string. It has 16
separately netlisted npn13G2 (Nx=1) on each side, a beta helper with a 46 kOhm
bleed, and 3.7 kOhm of rppd degeneration per side (about 200 mV). With the
kit's 2.5 mV VBE draw per instance this gives an estimated 0.4 % ratio error
(1 sigma), and the degeneration resistors add about 0.25 %. A 7.9 kOhm rppd
below the last tap holds the output's VCE near the input's 1.5 V, below
BVCEO. With PD asserted, one sg13_hv_nmos shunts IPTAT to ground and another
holds the VB3 follower's base (TAP) at ground.

The string holds 686 unit segments. Each segment between two taps is a series
chain of whole units and up to three groups of p units in parallel (an rppd
with m=p), chosen by ``illstep/steering.py`` so that every tap lies within
0.002 unit (0.035 mV) of its target, with the error of one tap absorbed by
the next. At 17.4 mV per unit, the deep codes' segments of 1.7 to 2.5 mV are
resolved to about 2 %.

A five-level tree of sg13_hv_pmos switches (w=10u, l=0.45u, 2 fingers, body
at VCC) passes the selected tap to the VB3 follower. Level k passes its odd
input when G<k> is high. Five sg13_hv CMOS inverters inside the cell make the
complements. The follower's base current (about 1 uA) through five switches
in series drops well under 1 mV, and this drop is inside the whole-macro
calibration below.

5. Cascode-base cell
--------------------

An rppd divider (165 Ohm over 12.2 kOhm, 200 uA) sets VREF about 50 mV below
VCC. The divider's top switch ``MPT`` (sg13_hv_pmos, w=200u in 20 fingers)
opens with PD asserted, and the 12.2 kOhm leg then pulls VREF to ground.
The VB2 follower drives 4.9 pF of cap_cmim. Two sg13_hv_nmos switches pull
VB2 and VB3 to ground with PD asserted, so that neither follower's
base-emitter junction is held in reverse. In power-down both followers see
VCE close to VCC, above BVCEO, so their bases must not float. The two cells
then draw 7.6 nA from VCC at fast_hot (plain ngspice DC run, follower sinks
off).

Q3's collectors return to VC3, fed from VCC through 66 Ohm of rppd and
decoupled by 7.3 pF of cap_cmim (about 2 Ohm at 12 GHz). VC3 falls with Q3's
current, to about 0.43 V below VCC at code 31, so Q3's VCE and dissipation
drop in the deep codes where its current is largest. At fast_hot and low
codes Q3's VCE is about 1.31 V against a BVCEO of 1.52 V.

6. Code-to-dV table
-------------------

The table is graded in three steps, each reproducible from committed files.

1. The core's law, gain against dV at 10, 12 and 15 GHz, comes from the
   steer_law testbench at tt (``signoff sim signoff/illstep.toml steer_law
   --corner tt --samples 0``) and is kept as ``tests/cases/steer_law_tt.txt``.
   The core is driven from 50 Ohm into 50 Ohm with VB2 fixed and VB3 swept by
   ideal sources.
2. The whole macro differs from the core alone by up to 0.5 dB in the middle
   codes, because its matching networks see Q2's output change with the code.
   The sparam testbench at tt on a first grading gives the macro's band-mean
   gain at 32 dV values, kept as ``tests/cases/steer_macro_tt.txt``. The core's
   law is moved onto those points, and its shape is kept between them.
3. The target dV of each code is where this law is 0.5 dB per code below code
   0, which is placed at dV = -120 mV (0.07 dB below the dV -> -infinity
   state). Tap depths follow from dV = 95.486 mV - 17.365 mV·depth, a line
   fitted to the macro's dV of codes 8 to 31. The fit is 0.2 mV above VT·ln(N)
   and 3 % below IPTAT times one unit, mainly through the 1 MOhm at the
   IPTAT pin and the helper's base current.

The command ``python3 -m illstep.steering tests/cases/steer_law_tt.txt --macro
tests/cases/steer_macro_tt.txt`` prints the segments, and a test checks that
``xschem/illstep_dac.sch`` holds exactly these. The table below lists the
target, the dV that the built string gives on the fitted line, the dV and the
gain at 12 GHz that the sparam testbench measured on the whole macro at tt, and
each segment in units (1/p is p units in parallel).

====  ==============  =============  =============  ============  ===========================
Code  Target dV (mV)  Built dV (mV)  Macro dV (mV)  Gain (dB)     Segment above the tap
====  ==============  =============  =============  ============  ===========================
   0         -120.00        -119.98        -120.22         11.72  1 + 1 + 1/5 + 1/7 + 1/7
   1          -76.80         -76.81         -76.74         11.21  1 + 1/11
   2          -57.86         -57.87         -57.70         10.69  1/2 + 1/7 + 1/9
   3          -44.79         -44.78         -44.58         10.17  1/3 + 1/5 + 1/14
   4          -34.26         -34.27         -34.08          9.66  1/4 + 1/5 + 1/14
   5          -25.19         -25.22         -25.04          9.15  1/4 + 1/8 + 1/11
   6          -17.11         -17.13         -16.97          8.64  1/3 + 1/11
   7           -9.77          -9.76          -9.64          8.13  1/3 + 1/19
   8           -3.04          -3.06          -2.96          7.63  1/7 + 1/8 + 1/11
   9            3.15           3.17           3.24          7.13  1/4 + 1/13
  10            8.87           8.85           8.89          6.63  1/4 + 1/18
  11           14.17          14.15          14.18          6.13  1/5 + 1/12
  12           19.09          19.07          19.08          5.63  1/6 + 1/10
  13           23.67          23.70          23.70          5.13  1/7 + 1/10
  14           27.95          27.92          27.90          4.64  1/6 + 1/15
  15           31.96          31.97          31.95          4.14  1/8 + 1/11
  16           35.73          35.72          35.69          3.64  1/7 + 1/16
  17           39.28          39.29          39.25          3.14  1/9 + 1/12
  18           42.64          42.66          42.63          2.64  1/10 + 1/12
  19           45.85          45.85          45.81          2.15  1/10 + 1/13
  20           48.89          48.92          48.89          1.65  1/6
  21           51.82          51.81          51.79          1.15  1/12 + 1/13
  22           54.62          54.60          54.57          0.66  1/11 + 1/15
  23           57.31          57.33          57.32          0.15  1/12 + 1/15
  24           59.92          59.94          59.93         -0.35  1/7
  25           62.43          62.42          62.42         -0.85  1/13 + 1/16
  26           64.86          64.84          64.84         -1.34  1/13 + 1/17
  27           67.22          67.20          67.21         -1.84  1/14 + 1/16
  28           69.53          69.52          69.54         -2.35  1/14 + 1/17
  29           71.77          71.79          71.82         -2.85  1/8
  30           73.97          73.96          74.00         -3.35  1/15 + 1/18
  31           76.11          76.08          76.13         -3.84  1 + 1/17 + 1/17
====  ==============  =============  =============  ============  ===========================

With this table the sparam testbench at tt (``signoff sim
signoff/illstep.toml sparam --corner tt --samples 0``) gives 31 steps between 0.491 and
0.526 dB at 12 GHz, an rms amplitude error of 0.148 dB (highest at 10 GHz),
an rms phase error of 3.97 degrees and a reference gain of 9.87 dB.

7. Corners
----------

The string scales dV with VT, but the core's law does not scale exactly.
The steer_law testbench gives the dV that the core alone needs for 15.5 dB
below the dV -> -infinity state, and the DAC's dV comes from a DC run of the
core and both cells with ideal follower sinks.

The figures are for code 31, with code 0 placed at -120 mV scaled with VT.

==========  ========  ================  ===============  ================
Corner      VT (mV)   Core needs (mV)   Needs in VT      DAC alone (mV)
==========  ========  ================  ===============  ================
tt          25.86     76.81             2.970            77.21
slow_cold   20.09     65.09             3.240            59.12
fast_hot    30.86     84.53             2.739            93.52
==========  ========  ================  ===============  ================

The core's law needs 0.27 VT more at slow_cold and 0.23 VT less at fast_hot
than at tt, so a dV table that scales with VT alone leaves code 31 about
6 mV short at slow_cold and 8 mV over at fast_hot. The middle codes move less
(code 16 needs 1.710, 1.493 and 1.311 VT, code 8 needs 0.194, 0.109 and 0.029
VT). The DAC itself follows VT to within 1.4 mV at code 31. The core's law at
each corner comes from ``signoff sim signoff/illstep.toml steer_law --corner
CORNER --samples 0``. The DAC's dV comes from a plain ngspice DC run of both
cells with ideal 400 uA and 200 uA follower sinks and the bench IPTAT source,
without the core.

Two changes should hold the deep codes over the corners. A VB3 follower
current that is PTAT, against a VB2 follower current that is not, makes N
fall as 1/T and adds VT·ln(T_tt/T) to every code (+5.1 mV at slow_cold,
-5.5 mV at fast_hot). A share of about 15 % of temperature-independent
current in the string then trims the middle codes, where the needed change is
smaller.

8. Budget at code 31
--------------------

The first per-corner budget of dV at code 31 is given below. Systematic terms
add linearly, and the mismatch is the 1 sigma estimate from the kit's
per-instance draws (2.5 mV of VBE for each npn13G2, 1.5 % for each rppd
element).

=====================================  =========  ======  =========
Term at code 31 (mV, DAC less need)    slow_cold  tt      fast_hot
=====================================  =========  ======  =========
core law departs from VT scaling       -5.4       0       +7.1
DAC departs from VT scaling            -0.9       0       +1.4
follower loading, change from tt       +0.3       0       n/a
grading residual                       0.03       0.03    0.03
systematic total                       -6.0       0.03    +8.5
mismatch, 1 sigma                      0.73       0.73    0.73
=====================================  =========  ======  =========

The tt column is zero by construction, because the grading and the line fit
come from the whole macro at tt. The DAC term holds the followers, the IPTAT
mirror, the 1 MOhm at the IPTAT pin and the string. The loading term is the
change of the Q2 and Q3 base currents' effect on the followers, taken at
code 24 where the slow_cold run converged. Self-heating and avalanche of the pair are
inside the core's law at each corner and so inside the first row. The
mismatch estimate is 0.51 mV from the 48 + 48 pair instances, 0.44 mV from the
48 + 96 follower instances, 0.27 mV from the single unit at the top of the
string and 0.09 mV from the IPTAT mirror, combined in rms. It exceeds the
plan's 0.5 mV, mostly because the string elements with m parallel units share
one draw. The follower-loading term at fast_hot was not obtained, because the
DC run of the whole path did not converge in the time allowed.

The code-31 slope of the law is 0.24 dB/mV at tt and 0.31 dB/mV at slow_cold,
so each mV of budget is worth 0.24 to 0.31 dB in that code.
