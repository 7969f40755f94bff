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
RER            12 Ohm              8 x the 1.5 Ohm loss of the 0.2 nH degeneration
CBQ            cap_cmim 36x36 um   1.9 pF, 7 Ohm at 12 GHz
CD             cap_cmim 20x20 um   0.6 pF dominant pole on D
CWI            cap_cmim 4x4 um     IREF wire load
MSI, MSD, MSB  hv NMOS 2/0.45 um   power-down switches on IREF, D and BQ1
MSP            hv PMOS 2/0.45 um   holds the PMOS mirror off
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

===========  ==================  ============
Temperature  Unity-gain crossing  Phase margin
===========  ==================  ============
-40 C        1.73 GHz            69 deg
27 C         1.45 GHz            72 deg
85 C         1.24 GHz            74 deg
===========  ==================  ============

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
until an RC delay (RDL, 20.5 kOhm, and CDL, 1.0 pF) crosses the
threshold of the inverter I4, about 18 ns later at tt. FC is the NOR of
PD and the delayed, inverted PD, so it never fires on entry into
power-down. MPDL resets the delay node DL to VCC on entry into
power-down, so the one-shot has its full length after a short
power-down.

The cell ports are listed in the following table.

======  =========  ===================================================
Port    Direction  Function
======  =========  ===================================================
PDIN    in         PD pin of the macro, high = power-down
PD      out        buffered PD to the other cells
PDB     out        complement of PD
BQ1     inout      fast charge of Q1's bias node
VREF    inout      no connection (see 4.3)
VB2     inout      no connection (see 4.3)
VB3     inout      fast charge of VB3 (see 4.2)
VC3     inout      no connection (see 4.3)
VCC     supply
GND     ground
======  =========  ===================================================

4.1 Fast charge of BQ1
~~~~~~~~~~~~~~~~~~~~~~

The slowest part of the bias path is the chain from IREF through the
NMOS and PMOS mirrors to the diode node D, which brings the bias loop
up about 9 ns after PD falls. While FC is high, BQ1 is therefore held
by a replica diode DQ, which is one Nx=1 instance at 0.87 mA with the
same 12 Ohm emitter resistor as the bias cell's replica, through the
NMOS pass MNQ (about 300 Ohm, so under 1 ns with CBQ). DQ's VCE equals
its VBE, close to the replica's 0.9 V, so it also heats like one Q1
instance. The voltage it forces on BQ1 is within about 2 mV of what
the bias loop holds afterwards, and RS and CBQ absorb the hand-over in
about 1 ns. DQ is fed through MPQ and RQ only while FC is high, so it
draws no current outside the wake-up.

4.2 Fast charge of VB3
~~~~~~~~~~~~~~~~~~~~~~

VB3's final value depends on the code and on the DAC's tap, so no fixed
level in the wake cell is its final value, and a path released away
from it would step dV by tens of mV. The VB3 charge follower QF3
(4 x Nx=1) therefore takes its base from a divider at 0.88 VCC (RT3 and
RB3, switched at the top by MPT3, so the base rests at ground outside
FC) and aims about 110 mV under VB3's lowest final
value (code 0) at every corner, since both track VCC less one VBE. It
reaches VB3 through the PMOS pass MPS3 (16 um, because VB3 sits near
1.7 V where an NMOS pass has no gate drive) and lifts VB3 most of the
way from ground. It is already off when FC ends, so its release moves
neither VB3 nor dV, and the DAC's follower completes the charge from
below. MNE3 grounds the follower's isolated emitter in power-down.

4.3 Nodes without a charge path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The other bias and decoupling nodes are charged by their own drivers,
which are faster than any switched path that could be aimed at their
final values:

- VREF charges through the divider's 127 Ohm top leg and carries only
  0.6 pF, so it is within 15 mV of its final value 5 ns after PD falls.
  Its remaining rise follows the load of the DAC string and reaches VB2
  and VB3 alike.
- VB2 is charged by its own 48-instance follower array within 5 ns.
- VC3 rests at VCC through the 66 Ohm collector resistor in power-down
  and settles with a 0.5 ns time constant once Q3 conducts.
- The IREF node carries about 0.3 pF of NMOS gates besides the bench's
  own 0.2 pF, which IREF charges in about 5 ns. The bias cell has no FC
  input, so it cannot be switched.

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
  Starts from the active operating point, asserts PD at 1 ns and
  releases it at 41 ns, under a -30 dBm tone that starts at 37 ns. The
  final phasor of each code comes from a separate 12 ns run from the
  active operating point, over its last 6 ns. Settling is taken from
  PD release with a tolerance of 0.2 dB and 2 deg. The power-down
  operating point does not converge with the HBTs at zero current, which
  is why each wake-up run first enters power-down from the active state.
  Every run uses trapezoidal steps of a fixed 8 ps, so the wake and
  final runs share one discretisation and its error cancels in the
  ratio. Gear at the same steps loses 0.8 dB and 10 deg and lets the
  error vary with the step, and at its own error control it needs
  2.4 ps steps and about three times the run time.

bias_loop
  Steps IREF by 10 % at 20 ns (1.2 V to 1.32 V over the rppd string in
  100 ps) with the choke, DC block and decoupling in place, and takes
  Q1's collector current from the emitter traces. It also prints Q1's
  current, the mirror ratio to IREF and the size of the step.

6. Results
----------

Every figure below was made by ``signoff sim signoff/illstep.toml
BENCH --corner CORNER --samples 0`` on the schematic netlists of all
five cells. The supply bench also runs each corner again at 85 C for
the power-down row. The following table gives the supply figures with
the final netlists.

========================  ========  =========  ========
Figure                    tt        slow_cold  fast_hot
========================  ========  =========  ========
active_mw                 22.41     19.22      26.00
pd_ua (at the corner)     0.015     0.014      0.024
pd_ua (at 85 C)           0.021     0.022    0.024
vbe_reverse_max_v         0.54      0.38     0.71
vce_max_bias_replica_v    1.01      0.75      1.27
vce_max_bias_cascode_v    0.77      1.17      0.39
vce_max_bias_helper_v     2.50      2.38      2.63
vce_max_wake_diode_v      0.30      0.00      0.33
vce_max_wake_vb3_v        2.50      2.38      2.63
========================  ========  =========  ========

The VCE maxima of the helper and the VB3 charge follower are reached in
power-down, where their bases are grounded and they carry no current.
While active the helper sits near 1.0 V.

The bias loop figures are given in the following table.

========================  ========  =========  ========
Figure                    tt        slow_cold  fast_hot
========================  ========  =========  ========
iq1_ma                    6.969   6.321    7.655
mirror_ratio              70.25   69.06    70.80
overshoot_pct             0.093   0.029    0.189
========================  ========  =========  ========

The spread of Q1's current follows the bench's IREF, which is 1.2 V over
an rppd string and moves with the resistor corner. The mirror ratio
itself (70 by design) holds within 1.5 %.

The wake-up figures are given in the following table. They come from
the sign-off run of commit 0a79b8d on a clean clone (``signoff run
signoff/illstep.toml``), with the final netlists at every corner. The
wakeup bench takes about 17 minutes at each corner on this machine.

================  ========  =============  ========
Figure            tt        slow_cold      fast_hot
================  ========  =============  ========
settle_code00_ns  10.4      12.6           15.9
settle_code31_ns  80.7      99.95          66.4
settle_ns         80.7      99.95          66.4
================  ========  =============  ========

Code 0 settles in 10 to 16 ns. Code 31 is set by VB3, which follows
the DAC's tap. The tap is grounded in power-down and charges through
the string and the switch tree into the bases of the 96 Nx=10 VB3
followers, so VB3 at code 31 reaches its final value only 60 to 80 ns
after PD falls, and at slow_cold it settles only at the end of the
100 ns record. The wake cell
cannot reach the tap through its ports, so the wakeup_time row is not
met at any corner.

The wake-up budget compares with the tt run as follows.

=======================================  ======  ===============
Phase                                    Budget  Measured at tt
=======================================  ======  ===============
PD buffers and switches (FC rises)       2 ns    1 ns
fast charge (FC high)                    15 ns   18 ns
bias tails, self-heating, dV settling    25 ns   code 0 settled
                                                 at 10.4 ns
margin                                   8 ns
total                                    50 ns   80.7 ns (code 31)
=======================================  ======  ===============

7. Open items
-------------

- The wakeup_time row is missed at code 31 at every corner, because the
  DAC's tap settles in 60 to 80 ns after power-down.
- FC lasts 18 ns at tt against 15 ns in the budget. RDL can be shortened
  to about 17 kOhm once the tap no longer dominates.
- RER and RRL copy the series losses of the 0.2 nH degeneration
  inductor and the 4 nH choke as the macro models them, and must follow
  any change of those inductors.
- At fast_hot the replica's cascode QC runs at only 0.39 V of VCE,
  because D (two VBE) falls faster with temperature than VB2. The mirror
  ratio still holds there, but the margin is small.
- The loop stability figures of section 2 come from a scratch testbench
  at the tt process; the bias_loop bench shows the step response at
  every corner.
