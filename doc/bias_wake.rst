..  --------------------------------------------------------------------------
..  bias_wake.rst    bias mirror, wake cell and their results
..  --------------------------------------------------------------------------

Illstep bias and wake-up cells
==============================

1. Bias mirror (illstep_bias)
-----------------------------

The bias cell sets the input transistor Q1 at 7 mA from the 100 uA
reference current IREF, sinks the currents of the two base followers,
and switches everything off in power-down.

Q1 is eight separately netlisted npn13G2 instances of Nx=1 at about
0.875 mA each. A mirror that compares one Nx=1 device at 100 uA with
Q1's instances at 0.875 mA does not hold its ratio, because an Nx=1
device carries 28.5 Ohm of emitter resistance and about 11 K/mW of
thermal resistance, so its VBE at 0.875 mA is 80 mV above its VBE at
100 uA instead of the 56 mV of an ideal junction. The reference device
QR is therefore a full replica of one Q1 instance: one Nx=1 device at
0.875 mA whose VCE follows Q1's VCE, with the same series losses in its
emitter and base paths scaled by eight.

IREF enters an NMOS diode of four 25 uA units. The same units, each a
separate instance, sink 400 uA from VB2 (16 units), 200 uA from VB3
(8 units), and 100 uA from a PMOS diode (4 units). The PMOS mirror
returns 35 units (875 uA) into the diode node D of the beta-helper
mirror. The NMOS sinks take the whole VB2 and VB3 swing without the
breakdown limit an HBT sink would have at VCE near 1.7 V.

The replica QR sits under a cascode QC of six Nx=1 instances whose
bases are on VB2. QC runs at the density of one Q2 instance at code 0
(875 uA over six, against 7 mA over 48), so QR's collector lands at
VB2 less one VBE, which is Q1's collector voltage TAIL. QR then
dissipates what one Q1 instance dissipates at every corner and supply,
and its self-heating cancels in the ratio.

The helper QH drives the node H. A 12 kOhm bleed (RBL) holds the
helper at about 75 uA, so its emitter impedance stays low whatever the
base currents. RS (500 Ohm) joins H to BQ1, which is decoupled by CBQ
(1.9 pF) and feeds Q1 through the macro's 4 nH bias choke. The
reference side carries eight RS units in series (RR0 to RR7), so QR
sees the same base-current drop as the eight Q1 instances. RRL and RER
add eight times the choke's and the degeneration inductor's series
losses, as the macro models them, to the reference base and emitter.

The cell ports are listed in the following table.

======  =========  ===================================================
Port    Direction  Function
======  =========  ===================================================
IREF    in         100 uA reference, into the pin
BQ1     out        Q1 base bias, decoupled, to the bias choke
VB2     sink       400 uA follower sink
VB3     sink       200 uA follower sink
QBE     sink       1.45 mA sink of the DAC's beta replica QB
PD      in         high in power-down
PDB     in         complement of PD
VCC     supply     2.375 to 2.625 V
GND     ground
======  =========  ===================================================

1.1 Device sizes
~~~~~~~~~~~~~~~~

The sizes and their reasons are listed in the following table. MOS
junction areas are left to the PDK subcircuit.

=============  ==================  =============================================
Device         Size                Reason
=============  ==================  =============================================
MNR, MN2,      hv NMOS 2/1 um,     25 uA units, VGS about 1.0 V; 2 um keeps the
MN3, MNP       4, 16, 8, 4 units   IREF node near 0.3 pF for a quick wake-up
MPR, MPO       hv PMOS 5/0.5 um,   25 uA units, VSG about 1.0 V, so D keeps
               4 and 35 units      0.5 V of compliance at slow_cold
QR             npn13G2 Nx=1        replica of one Q1 instance
QC             6 x Nx=1            cascode at Q2's density
QH             npn13G2 Nx=1        beta helper
RHC            5 kOhm              holds the helper's VCE near 1 V
RBL            12 kOhm             75 uA bleed
RS             500 Ohm             isolates CBQ and the choke from the loop
RR0 to RR7     8 x 500 Ohm         base-current drop matched to RS
RRL            241 Ohm             8 x the choke's 30 Ohm series loss
RER            9.04 Ohm            8 x the 1.13 Ohm loss of the 0.15 nH degeneration
CBQ            cap_cmim 36x36 um   1.9 pF, 7 Ohm at 12 GHz
CD             cap_cmim 20x20 um   0.6 pF dominant pole on D
CWI            cap_cmim 4x4 um     IREF wire load
MSI, MSD, MSB  hv NMOS 2/0.45 um   power-down switches on IREF, D and BQ1
MSP            hv PMOS 2/0.45 um   holds the PMOS mirror off
MNQB           hv NMOS 116/1 um    58 fingers of the 25 uA unit, 1.45 mA, so the
               ng=58               replica's sink follows Q1's tail over the
                                   resistor corner
=============  ==================  =============================================

1.2 Operating point
~~~~~~~~~~~~~~~~~~~

The operating point at tt, code 0, is given in the following table. The
first four rows are from the whole macro, the last three from a cell
testbench with VB2 held at 1.65 V and VB3 at 1.60 V.

=====================  =========
Quantity               Value
=====================  =========
Q1 collector current   6.97 mA
BQ1                    0.881 V
H                      0.886 V
D                      1.672 V
VB2 sink               0.42 mA
VB3 sink               0.21 mA
Bias cell from VCC     1.09 mA
=====================  =========

2. Loop stability
-----------------

The loop runs from D through the helper, the reference base path and
QR's collector back to D. Its dominant pole is set by CD and the
capacitance of the PMOS drains on D, and its unity-gain frequency by
QR's transconductance at 0.875 mA. RS keeps CBQ and the choke out of the
loop, since H sees only a resistive load above RS·CBQ. The bleed keeps
the helper's transconductance high, so the pole at H stays well above
the crossover.

The loop gain was broken at the helper's base (a series AC source
between D and QH) in a scratch testbench with a stand-in Q1, the 4 nH
choke and a 50 Ohm source through 1 pF on Q1's base. The results are
given in the following table.

===========  ===================  ============
Temperature  Unity-gain crossing  Phase margin
===========  ===================  ============
-40 C        1.73 GHz             69 deg
27 C         1.45 GHz             72 deg
85 C         1.24 GHz             74 deg
===========  ===================  ============

3. Power-down
-------------

In power-down MSI shunts IREF to ground, which turns off every NMOS
unit, MSP pulls the PMOS gates to VCC, MSD grounds D and MSB grounds
BQ1, which also discharges H through RS. No bias-cell path draws supply
current in power-down. While H falls, the helper's base-emitter junction
is briefly reversed by up to 0.6 V, well inside the 1.6 V rating.

4. Wake-up (illstep_wake)
-------------------------

The wake cell buffers the PD pin into PD and PDB for the other cells
with three hv CMOS inverters. A one-shot FC is high from PD falling
until an RC delay (RDL, 16 kOhm, and CDL, 1.0 pF) crosses the threshold
of the inverter I4, 15.5 ns later at tt, 18.4 ns at slow_cold and
13.4 ns at fast_hot. FC is the NOR of PD and the delayed, inverted PD,
so it never fires on entry into power-down. MPDL resets the delay node
DL to VCC on entry into power-down, so the one-shot has its full length
after a short power-down.

The cell charges four nodes on wake. BQ1 is held by a replica diode
while FC is high, and TAP, the base node of the VB3 follower array, is
held at a copy of the selected string tap from PD falling until about
30 ns after FC ends. VREF is pulled up to VCC until about 3.5 ns after
FC, so the resistor string charges ahead of its final level, and VB2B,
the VB2 follower's base, is held at a replica of its final value until
about 7 ns after FC. The other bias nodes are charged by their own drivers
(4.6).

The cell ports are listed in the following table.

======  =========  ===================================================
Port    Direction  Function
======  =========  ===================================================
PDIN    in         PD pin of the macro, high = power-down
PD      out        buffered PD to the other cells
PDB     out        complement of PD
BQ1     inout      fast charge of Q1's bias node
VB3     inout      3 pF of decoupling, grounded in power-down
TAP     inout      fast charge of the VB3 follower's base
SENSE   in         the DAC's sense-tree output (4.4)
VREF    inout      boost of the string's top, replica reference
VB2B    inout      fast charge of the VB2 follower's base
VCC     supply
GND     ground
======  =========  ===================================================

4.1 Fast charge of BQ1
~~~~~~~~~~~~~~~~~~~~~~

The slowest part of the bias path is the chain from IREF through the
NMOS and PMOS mirrors to the diode node D, which brings the bias loop
up about 9 ns after PD falls. While FC is high, BQ1 is therefore held
by a replica diode DQ, which is one Nx=1 instance at 0.87 mA with the
same 9.04 Ohm emitter resistor as the bias cell's replica, through the
NMOS pass MNQ (about 300 Ohm, so under 1 ns with CBQ). DQ's VCE equals
its VBE, close to the replica's 0.9 V, so it also heats like one Q1
instance. The voltage it forces on BQ1 is within about 2 mV of what
the bias loop holds afterwards, and RS and CBQ absorb the hand-over in
about 1 ns. DQ is fed through MPQ and RQ only while FC is high, so it
draws no current outside the wake-up.

4.2 Fast charge of TAP
~~~~~~~~~~~~~~~~~~~~~~

TAP's final value is the selected string tap less the drop of the VB3
follower's base current (about 0.3 uA at tt) across the five switches
of the tap tree, 1.1 mV at tt. Only the DAC's own path holds that
level, and through that path TAP recharges from ground with the tree's
time constant, 7.4 ns at tt for code 31 with the first string at the
full IPTAT current and about twice that with the present string at half the
current, and far longer for the deeper codes (design review, finding W2). VB3 follows TAP less one VBE,
and dV at code 31 moves the gain by about 0.25 dB per mV. The wake cell
therefore takes the selected tap from a second, lightly loaded tree in
the DAC (4.4) and copies it onto TAP through a switch.

- The sense tree passes the selected tap to SENSE. SENSE carries only
  the base current of the sense shifter QLS, and the sense tree's
  switches are a fifth of the main tree's width, so SENSE lies below the
  tap by about the main tree's drop, which is TAP's own final value.
- A buffer copies SENSE to HOLD. Matched NPN followers (QLS and QLH)
  shift both inputs down by one VBE, an NPN pair with a PMOS mirror load
  (QPS, QPH, MPM1 and MPM2) drives the output PMOS MPO, and MNO sinks a
  fixed 240 uA. The feedback comes from HOLD alone and the Miller
  capacitor CCM sets the bandwidth, so TAP's capacitance is outside the
  loop. HOLD follows SENSE to within 0.3 mV from 2.14 V to 35 mV below
  VCC at tt, from 2.02 V to 25 mV below VCC at slow_cold and from 2.28 V
  to 50 mV below VCC at fast_hot (plain DC runs of the cell,
  ``build/wake_work/q/cm2_CORNER.sp``).
- The PMOS switch MSW joins HOLD to TAP, and MNRP closes it within 1 ns
  of PD falling. MPO gives about 3 mA while TAP is low, and TAP then
  settles onto HOLD through the switch's 350 Ohm. The switch is not
  made wider, because its lower resistance makes the buffer ring with
  TAP's capacitance.
- When FC ends, RRP and CRP raise the switch's gate slowly, and it opens
  about 30 ns later. The charge that the rising gate releases returns to
  HOLD through the switch while it conducts. The NMOS dummy MND on TAP,
  which never conducts at TAP's level, takes the opposite ramp from FC
  through RRPB and CRPB and cancels the overlap charge. HOLD is then
  within a fraction of a millivolt of TAP's final value, so the switch
  carries almost no current when it opens, and the DAC's own path holds
  TAP from then on.
- While TAP is low, the main tree draws its charging current through the
  string above the selected tap, about 4 kOhm for code 0, and pulls that
  tap and SENSE towards ground, out of the buffer's range. A second
  follower (QLF) from FLOOR, about 0.45 V below VCC, shares SENSE_LOW with
  QLS, so the buffer first lifts TAP to FLOOR and then follows SENSE as
  the tree current falls. FLOOR is 0.19 V to 0.21 V under code 0's TAP
  level at the three corners, where QLF carries under 0.1 % of the
  shifter current.
- CVB3 (3 pF) keeps the VB3 follower array conducting while TAP rises.
  Without it, VB3 follows TAP through the array's base-emitter
  capacitance with the followers off, and the 200 uA sink then takes
  several nanoseconds to bring VB3 down, dragging TAP with it.

The buffer is biased whenever PD is low and draws 0.66 mA from VCC at
tt (0.55 mA at slow_cold and 0.78 mA at fast_hot), which counts in the
active power. With PD high, MPR removes its bias, MPDR and MPMR hold the
PMOS gates at VCC, and MNSE, MNHO and MNV3 ground SENSE, HOLD and VB3,
so no follower's base floats at VCE = VCC.

4.3 Boost of VREF and hold of VB2B
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The string and VB2B both hang from VREF and both start from ground. The
string charges through its own resistance into the closed switches of
the two tap trees, about 2 pF of gate capacitance, and VB2B charges
through RO into the collector-base capacitance of the 96 VB2 followers,
about 0.2 pF. Both tails are about 6 ns at slow_cold, but VB2B starts
much further behind, and dV at code 31 was 17.9 mV high 30 ns after PD
release there. A fast VB2B alone leaves the string's tail in dV (design
failure note "Wake-up: a fast VB2B alone left the string's tail in dV"),
so the cell charges both from the same edge, each towards its own final
value.

- MPVB, a 200 um PMOS from VCC, pulls VREF to within a few mV of VCC
  until RAMP2 has risen, about 3.5 ns after FC. Every tap then charges
  towards a level about 40 mV above its final value, which the string
  nears at the end of FC. When VREF falls back, the string is within a
  few mV of its final level at code 31.
- VBR, the base of a replica of the VB2 follower, lies below VREF by the
  replica's base current across RVR. The replica is 16 npn13G2 at 200 uA
  each, eight times the follower array's current, and RVR (4 kOhm) is
  about an eighth of RO less the replica's higher beta. VBR then lies
  within 2.5 mV of VB2B's final value at the three corners (table below).
- MSB joins VBR to VB2B from PD falling. During the boost both sit about
  40 mV high, and they come back with VREF through MSB and RVR within a
  few ns. RAMP3 (18 kOhm and 0.3 pF) opens MSB about 7 ns after FC, and
  RO takes VB2B the rest of the way with its own tail, which removes the
  replica's error well before the settling time.
- VB2B carries only 0.2 pF, so the overlap charge of MSB's rising gate
  would move it by millivolts. The NMOS dummy MNDB on VB2B takes RAMP3B,
  which falls as RAMP3 rises, and cancels it (design failure note
  "Wake-up: the VB2B hold switch released charge onto VB2B").
- MNEV switches the replica's 3 mA on from PD falling until RAMP4
  (43 kOhm and 0.3 pF) crosses mid-rail, 12 to 16 ns after FC. That is
  1.0 to 2.1 ns before RAMP3 reaches 90 % of its final level, where the
  testbench ends the hold, but MSB's conductance is then already small,
  and VBR's jump of 15 to 33 mV at the turn-off leaves no step on VB2B at
  any of the three corners, slow_hot or fast_cold (design review, section
  5). The replica's base current lowers VREF by 0.7 mV at tt and 1.7 mV at
  slow_hot while it flows, and TAP follows a step of VREF at once while
  VB2B follows it through RO, so the turn-off is placed well before the
  settling time (design failure note "Wake-up: the replica's turn-off
  stepped VREF").
- FCD and FCE are buffered copies of FC and FCB that drive the new ramps,
  so FC, FCB and the TAP switch's ramps keep their former load.

The replica's current is set by RVR and REV from VBR less one VBE, while
the follower array's sink follows IREF, so the replica's drop moves with
VBE over the corners. The following table compares the replica's drop
with RO's from operating points at code 31 (``cd build/wake2/q && ngspice
-b rep_CORNER.sp`` for the replica, and the final points of the plain
decks for RO).

=========  =============  ==============  =============
Corner     VREF less VBR  VREF less VB2B  VBR less VB2B
=========  =============  ==============  =============
tt         15.6 mV        16.1 mV         +0.5 mV
slow_cold  13.1 mV        15.6 mV         +2.4 mV
fast_hot   13.3 mV        12.0 mV         -1.3 mV
=========  =============  ==============  =============

Everything added here draws current only from PD falling until RAMP4
crosses mid-rail, about 3.2 mA in the replica and up to 2 mA in MPVB. In
power-down and once the wake-up is over, FCE holds RAMP2, RAMP3 and RAMP4
at VCC and FCD holds RAMP3B at ground, so MPVB, MSB and MNEV are off and
no resistor of the ramps carries current.

4.4 Sense tree in the DAC
~~~~~~~~~~~~~~~~~~~~~~~~~

The sense tree in illstep_dac is a second tap tree beside the main one.
Each of its 62 switches MS<k>_<j> is an sg13_hv_pmos (w=2u l=0.45u ng=1)
with the gate and string tap of the main switch MT<k>_<j> and its body at
VCC, and its output is the DAC's port SENSE. The sense width sets the copy
of the main tree's drop from QLS's base current, and it must follow any
change of the main switches' width, QLS's current (60 uA) or the VB3
follower's (200 uA). QLS's base current flows through the
selected tap, which lowers every tap by that current times the string
above it (0.66 mV at code 0 at tt), and the string's grading includes it
(section 6 of "Steering DAC and cascode-base bias").

4.5 Device sizes
~~~~~~~~~~~~~~~~

The sizes of the TAP, VREF and VB2B paths and their reasons are listed
in the following table. The bias reference gives units of about 30 uA at tt.

==========  =====================  ==============================================
Device      Size                   Reason
==========  =====================  ==============================================
QLS, QLH    4 x npn13G2 Nx=1 each  matched shifters, 60 uA each
QLF         npn13G2 Nx=1           floor follower, off at every final value
QPS, QPH    4 x npn13G2 Nx=1 each  input pair, 120 uA tail
MPM1, MPM2  hv PMOS 20/1 um        mirror load, 1 um for a small offset
MPO         hv PMOS 100/0.45 um    3 mA while TAP is low
MNO         8 x hv NMOS 2/1 um     240 uA, pulls HOLD down after an overshoot
CCM         cap_cmim 5x5 um        40 fF Miller capacitor
MSW         hv PMOS 20/0.45 um     350 Ohm from HOLD to TAP
MND         hv NMOS 20/0.45 um     cancels MSW's overlap charge
RRP, RRPB   rppd 0.5x130 um        67 kOhm, with CRP and CRPB (0.3 pF) the switch
                                   opens 30 ns after FC
RF          rppd 1x44 um           FLOOR about 0.45 V below VCC
CVB3        cap_cmim 45x45 um      3 pF on VB3
MPVB        hv PMOS 200/0.45 um    about 30 Ohm, VREF near VCC during the boost
QVR         16 x npn13G2 Nx=1      replica follower, 200 uA each
RVR         rppd 1x15 um           4 kOhm, the replica's base-current drop
REV         rppd 8x15 um           500 Ohm, 3.2 mA in the replica at tt
MNEV        hv NMOS 80/0.45 um     replica enable
MSB         hv PMOS 4/0.45 um      about 1 kOhm from VBR to VB2B
MNDB        hv NMOS 2.4/0.45 um    cancels MSB's overlap charge
RRP2        rppd 0.5x9 um          4.7 kOhm, with MPVB's gate the boost ends
                                   about 3.5 ns after FC
RRP3        rppd 0.5x35 um         18 kOhm, with CRP3 (0.3 pF) MSB opens about
                                   7 ns after FC; RRP3B and CRP3B alike
RRP4        rppd 0.5x84 um         43 kOhm, with CRP4 (0.3 pF) the replica is
                                   off 12 to 16 ns after FC
==========  =====================  ==============================================

4.6 Nodes without a charge path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The other bias and decoupling nodes are charged by their own drivers:

- VB2 is charged by its 96-instance follower array and follows VB2B less
  one VBE.
- VB3 follows TAP less one VBE through the VB3 follower array.
- VC3 rests at VCC through the 66 Ohm collector resistor in power-down
  and settles with a 0.5 ns time constant once Q3 conducts.
- The IREF node carries about 0.3 pF of NMOS gates besides the bench's
  own 0.2 pF, which IREF charges in about 5 ns. The bias cell has no FC
  input, so it cannot be switched.

A PMOS across RO, closed while FC is high, charged VB2 at once but left
dV further from its final value, because the string's tail remained
(design failure note "Wake-up: a bypass of RO that unbalanced dV"). The
boost of VREF (4.3) now charges the string from the same edge.

5. Testbenches
--------------

Every testbench drives the whole macro through ``spice/illstep.spice``
with ``bench_iref`` and ``bench_iptat`` (the step bench builds its own
stepped reference the same way), PD and the code pins through 1 kOhm
and 50 Ohm source and load.

supply
  Starts from the active operating point at code 0, steps to code 31 at
  60 ns and asserts PD at 120 ns. Active power is the higher of the two
  code windows (40 to 60 ns and 100 to 120 ns) and the power-down current
  is averaged over 400 to 500 ns. The worst reverse VBE is taken after
  the PD assertion, and the highest VCE of each HBT group over the whole
  run.

wakeup
  Starts from a fully discharged macro with PD asserted (every node at
  0 V, uic) and releases PD at 41 ns, under a -30 dBm tone that starts at
  37 ns. The
  final phasor of each code comes from a separate 12 ns run from the
  active operating point, over its last 6 ns. Settling is taken from
  PD release with a tolerance of 0.2 dB and 2 deg. The power-down
  operating point does not converge with the HBTs at zero current, which
  is why each wake-up run starts from initial conditions. A release 40 ns
  after a PD assertion from the active state found VREF still at 0.42 V,
  which flattered the wake-up (design review, finding W3).
  Every run uses trapezoidal steps of a fixed 8 ps, so the wake and
  final runs share one discretisation and its error cancels in the
  ratio. Gear at the same steps loses 0.8 dB and 10 deg and lets the
  error vary with the step, and at its own error control it needs
  2.4 ps steps and about three times the run time. The same runs give
  each bias node's departure from its final value 30 ns after PD
  release, averaged over 12 tone periods, with the final value averaged
  over the last 6 ns of the separate run. They also give the length of
  FC, dV's departure when FC ends and its largest departure from then
  to the end of the record.

bias_loop
  Steps IREF by 10 % at 20 ns (1.2 V to 1.32 V over the rppd string in
  100 ps) with the choke, DC block and decoupling in place, and takes
  Q1's collector current from the emitter traces. It also prints Q1's
  current, the mirror ratio to IREF and the size of the step.

6. Results
----------

The sign-off figures of the bias and wake cells (active power, power-down
current, bias loop and wake-up time at every corner) are given in the
Illstep README, section 3.

The following table gives the wakeup testbench's figures with the boost of
VREF and the hold of VB2B, from the fully discharged start, from ``signoff
sim signoff/illstep.toml wakeup --corner CORNER --samples 0``. The
departures are taken 30 ns after PD release, each less the node's final
value. The testbench also gives the end of the VB2B hold, where MSB's gate
ramp RAMP3 reaches 90 % of its final level and MSB is off at every corner,
and the largest departure of dV from then on, both from the post script
as committed. At slow_cold and tt it was run again on the
records of those runs (``SIGNOFF_DIR=RUN/spec/wakeup/CORNER python3
benches/wakeup.py``) after the hold's end was moved to 90 % of RAMP3's
final level, which leaves every other figure as it was.

===========================  ========  =========  ========
Figure                       tt        slow_cold  fast_hot
===========================  ========  =========  ========
settle_code31_ns             34.37     37.91      32.28
settle_code00_ns             12.86     15.00      11.15
departure_code31_vb2b_mv     0.44      4.17       -0.17
departure_code31_vb2_mv      0.72      4.78       -0.10
departure_code31_tap_mv      -0.98     0.69       -0.78
departure_code31_dv_mv       -1.79     -4.13      -0.83
fast_charge_code31_ns        15.54     18.39      12.99
hold_end_code31_ns           30.78     36.32      25.81
dv_after_hold_code31_mv      -1.32     0.72       -3.68
===========================  ========  =========  ========

Before the boost and the hold, the same testbench gave 35.86 ns at tt,
50.36 ns at slow_cold and 37.65 ns at fast_hot (sign-off run of commit
445a495), and dV at code 31 was 17.93 mV high 30 ns after release at
slow_cold, with VB2 29.7 mV and TAP 11.0 mV low (``signoff sim
signoff/illstep.toml wakeup --corner slow_cold --samples 0`` on that
netlist). dV now departs with the same sign at the three corners, by
0.8 mV at fast_hot, 1.8 mV at tt and 4.1 mV at slow_cold, which is mostly
VB2B's remaining tail after the hold.

The hold of VB2B ends while VB2B is still coming back from the boost. A
plain deck of the testbench without the tone, run once as built and once
with MSB held closed and the replica left on, gives the release's effect
on VB2B and dV at code 31 in the following table (``cd build/wake2/q &&
ngspice -b tt31v13.sp``, ``tt31v13h.sp``, ``sc31v13.sp`` and
``sc31v13h.sp``, with ``python3 step.py tt31v13 tt31v13h`` and the same
for slow_cold).

=================================  ========  =========
Difference, released less held     tt        slow_cold
=================================  ========  =========
VB2B, largest                      +14.8 mV  +11.8 mV
dV, largest                        -11.6 mV  -9.4 mV
dV, 30 ns after PD release         -0.6 mV   -3.0 mV
=================================  ========  =========

MSB's gate ramp lowers its conductance while VB2B still follows VBR down
from the boost, so the release is gradual rather than a step, and RO
removes the difference with its own tail. Late in the record the held
deck's own errors dominate the difference (the replica's 0.7 mV on VREF
and, at slow_cold, VBR's 2.4 mV).

A whole-macro mismatch sample of the wakeup testbench (``--samples 2``) did
not finish within signoff's 60 minutes on the loaded machine before the
boost was added, so no mismatch figure exists.

7. Open items
-------------

The wake path's open findings are those of the design review's sections 4
and 5, and each stands in signoff/pending. W4 (VB2's and the string's
tails over the corners) was closed by the boost and the VB2B hold. In
short:

- The hold buffer's offset is not trimmed. About 2.6 mV at 1 sigma (hand
  estimate) reaches dV at code 31 while MSW conducts, and beyond about
  1.3 mV code 31 settles after 50 ns at tt (W1). The VB2B hold has no
  such term, since it ends about 7 ns after FC and RO takes VB2B the rest
  of the way.
- Codes between 0 and 31 settle more slowly, because TAP hangs on up to
  4.5 kOhm of tree and string once MSW opens (W2). The wakeup row names
  codes 0 and 31 only. With the boost, dV at tt is 2.45 mV low at code 8
  and 1.31 mV low at code 16 50 ns after release, against 5.34 mV and
  3.06 mV before (plain decks without the tone, ``cd build/wake2/q &&
  ngspice -b tt8v13.sp``, ``tt16v13.sp``, ``tt8base.sp`` and
  ``tt16base.sp``, finals from the matching ``_fin.sp`` decks), so code 8
  is still about 0.27 dB off there. At slow_cold code 8 is 2.81 mV (about
  0.33 dB) low 50 ns after release and within 0.2 dB only from about
  68 ns, and code 16 from about 71 ns (design review, section 5, V1). The
  error is in the string and its tap trees, which the boost of VREF does
  not reach.
- VB2B leaves its hold while it still follows VBR back from the boost,
  up to 15 mV above its held course at tt (section 6). MSB's ramp needs a
  delayed edge of its own, buffered from RAMP2, so that MSB is fully on
  until the boost has ended (design failure note "Wake-up: starting MSB's
  ramp from the boost's ramp ended the boost late").
- The replica's current follows VBR less one VBE rather than IREF, so VBR
  lies 2.4 mV above VB2B's final value at slow_cold and 1.3 mV below it at
  fast_hot (section 4.3). A replica sink mirrored from IREF would remove
  most of this, at the cost of gate capacitance on IREF.
- MSW's release moves TAP by up to +0.4 mV 40 to 50 ns after PD release
  at slow_cold (W7), which is now the largest departure of dV after the
  VB2B hold there. MND was widened from 16 to 20 um, which brought it from
  +0.5 mV (plain decks ``sc31v11.sp`` and ``sc31v11m.sp``).
- A PD pulse shorter than about 6 ns gives no fast charge (W5), and FC does
  not fire on a supply ramp with PD low (W6).
- RER and RRL copy the series losses of the 0.15 nH degeneration inductor
  and the 4 nH choke as the macro models them, and must follow any change
  of those inductors.
- At fast_hot the replica's cascode QC runs at only 0.39 V of VCE,
  because D (two VBE) falls faster with temperature than VB2. The mirror
  ratio still holds there, but the margin is small.
- The loop stability figures of section 2 come from a scratch testbench
  at the tt process; the bias_loop testbench shows the step response at
  every corner.
