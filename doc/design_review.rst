.. ----------------------------------------------------------------------------
.. design_review.rst    findings against the plan and their fixes
.. ----------------------------------------------------------------------------

=========================
Illstep design review
=========================

1. Review of the plan
=====================

The plan was broken by hand calculation with the kit's model cards before any
circuit was drawn, and again by a second reading of the benches. Every finding
below was shown with a failing case. The table gives the fix that the design
carries and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every tap of a string hung from the VB2 follower's base node lies at or
       below VB2, so dV cannot go positive. Codes 12 to 31 need positive dV,
       so 19 of the 31 steps are missing at every corner.
     - serious
     - The VB3 follower runs at 1/N of the VB2 follower's current density,
       which adds VT·ln N without using headroom.
     - function_typical at tt, and dv_code00_mv to dv_code31_mv printed by
       the sparam bench
   * - R2
     - Grading the taps by 20·log10 of the DC current split ignores the open
       base. The signal divides as gm2/(gm2 + alpha·gm3), so the DC law puts
       code 31 near -2 dB instead of -15.5 dB.
     - serious
     - The code-to-dV table is taken from the core's simulated gain against
       dV (steering law bench), with a non-PTAT part of the string current
       where the law needs it.
     - steps_ok and rms_amplitude_error at tt, then at every corner
   * - R3
     - With a small Q3, omega·Cmu3·Rb is about 1 at 12 GHz, so the 1 kOhm
       does not open the base. Code 31 then leads the reference by 20 to 26
       deg, and the rms phase error is 14 to 18 deg.
     - serious
     - omega·(Cmu3 + Cx)·Rb of at least 4 at 10 GHz, by Q3's size or a small
       capacitor from Q3's base to ground. The model keeps 1/Rb.
     - rms_phase_error at tt with the phase of codes 16 and 31 at 10 and 15
       GHz printed, and model_agreement
   * - R4
     - In the deep codes TAIL sees about 51 Ohm, so a -15 dBm input swings
       Q2's VBE by nearly 3 VT. Codes 16 and 31 depart 1 dB 7 to 9 dB below
       the limit.
     - serious
     - Alpha is chosen to hold the TAIL swing at -15 dBm under about 25 mV
       at code 31 while the phase row holds. The compression bench reports
       the first departure either way.
     - input_p1db at codes 0, 16 and 31, all 32 codes in make typical
   * - R5
     - The kit draws a 10 % area deviation for every npn13G2 instance, about
       2.5 mV of VBE, and copies made with m share one draw. Four single
       devices set dV, so the median worst of ten seeds is about 1.5 dB.
     - serious
     - Q2, Q3 and both followers are arrays of separately netlisted
       instances, and the IPTAT mirror is held under 0.5 % ratio error.
     - rms_amplitude_error_mismatch and rms_phase_error_mismatch, ten seeds
       at tt
   * - R6
     - Q3 runs 5 to 14 K hotter than Q2 at code 31. The taps absorb it at tt,
       but the PTAT string scales it with temperature, which leaves 1 to
       4 mV of dV at -40 C and 85 C.
     - serious
     - Q3's collectors return to the decoupled node VC3 below VCC, and the
       arrays spread the heat. Self-heating is budgeted per corner.
     - rms_amplitude_error at slow_cold and fast_hot
   * - R7
     - The pair sits near the model's BVCEO (1.72, 1.65 and 1.52 V), where
       weak avalanche current is as large as the base current and reverses
       the net current in the 1 kOhm resistors at fast_hot.
     - serious
     - Q3's VCE is lowered through VC3. A correction current, if any, comes
       from a replica at the pair's VCE, density and dissipation. The
       supply bench prints the highest VCE of every HBT group.
     - rms_amplitude_error at every corner, vce_max figures of the supply
       bench
   * - R8
     - Cutting the divider in power-down while VB2 holds its charge reverse
       biases the VB2 follower's base-emitter junction by 1.65 to 1.84 V for
       the whole power-down interval, above the card's 1.6 V.
     - serious
     - VB2 and VB3 are pulled to ground in power-down and recharged by the
       fast charge on wake.
     - supply bench after a PD assertion (vbe_reverse_max_v), wakeup_time
   * - R9
     - The beta-helper loop has 8 to 32 deg of phase margin with the choke
       and 1 to 3 pF on the helper's emitter, overshoots 38 to 81 % and
       rings for up to 80 ns.
     - serious
     - A helper bleed and an rppd resistor between the helper's emitter and
       Q1's decoupled bias node, matched on the reference side.
     - bias_loop at every corner, wakeup_time
   * - R10
     - The steering errors were summed as if independent, and the rppd
       contact resistance (35 Ohm·um) is a third of a short segment, so the
       string's ratio to a long reference resistor moves by +1.2 % and
       -0.7 % over the corners.
     - serious
     - Systematic terms are budgeted linearly per corner. The string and the
       IPTAT reference resistor are built from one unit segment.
     - rms_amplitude_error at every corner
   * - S1
     - A wake-up bench that takes the final gain and phase from the end of
       its own 100 ns record passes a slow tail. With a 2 mV dV error that
       decays in 200 ns at code 31, the gain at 50 ns lies 0.1 dB from the
       record's end but 0.47 dB from its true final value.
     - serious
     - The final gain and phase come from a separate run of the same code
       and tone that starts with PD low, and settling is measured against
       them.
     - wakeup bench, and the slow-tail case of the settling tests
   * - S2
     - A noise figure computed against the source resistor's own noise in
       ngspice uses the corner's temperature. At 85 C an amplifier with a
       true 5.4 dB reads 4.8 dB and passes the 5 dB row.
     - serious
     - The source and load resistors are made noiseless, and F is 1 plus the
       rest of the output noise over that of a 290 K source.
     - noise bench, and the noise-figure tests of a matched pad at 85 C

The power budget, Q1's VCE at slow_cold, the thermal time constant, the
decoupling of Q2's base behind 1 kOhm, the noise-figure margin and the
cancellation of the rppd sheet corner between IPTAT and the string were
checked in the same reading and found sound. No block is self-biased, so no
start-up state exists to be shown.

2. Review of the first circuit
==============================

The first circuit was reviewed from its netlists, its sign-off run and the
steering-law testbench rerun at single and crossed corners. The table gives
each finding, the fix that the design carries and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The steering law departs from VT scaling with the HBT process corner,
       not with temperature: with the hbt wcs card at 27 C code 31 needs
       8.2 mV more dV and code 1 5.4 mV less. A fix that depends on
       temperature alone moves the crossed corners the wrong way.
     - serious
     - Cause measured per card parameter (section 3). A beta replica
       reproduces Q3's base-current drop, Q2's feed is cut to 216 Ohm, and
       Q3 has 96 instances to halve its emitter resistance. Reviewed as in
       section 3.
     - rms_amplitude_error at tt, slow_cold and fast_hot: 0.188, 0.308
       and 0.297 dB in the sign-off run of 27e1e53; make crossed on
       27e1e53 (runs/crossed.txt): 0.342 and 0.281 dB with the hbt card
       at wcs and bcs alone, 0.404 dB at fast_cold run alone (pending),
       no figure at slow_hot (pending)
   * - C2
     - The fast charge lifted VB3 only to 0.15 to 0.3 V, and TAP recharged
       through the string, so code 31 settled in 80.7 ns at tt.
     - serious
     - TAP is charged to the selected code's level within the fast charge
       (Illstep bias and wake-up cells, section 4).
     - wakeup_time at every corner: 34.37, 37.91 and 32.28 ns in the
       sign-off run of 27e1e53; the middle codes at slow_cold stay open
       (section 5, V1)
   * - C3
     - The dV spread at code 31 was 0.73 mV at 1 sigma against 0.5 mV, and
       the sizes, the density ratio and the wake-up were not settled in one
       budget.
     - serious
     - One budget table (Steering DAC and cascode-base bias, section 3). The string's groups
       with m units already average as separate units do, because the
       kit's r3_cmc model scales an instance's mismatch by 1/sqrt(m).
     - rms_amplitude_error_mismatch, ten seeds at tt: four seeds miss in
       the sign-off run of 27e1e53 (worst 0.634 dB); not closed after
       three recorded attempts (design failure note "Steering: amplitude
       error across mismatch seeds, four bias replicas")
   * - C4
     - Each compression level lasted 0.5 ns while Q2's base node and the
       self-heating lag by 1.9 and 5.5 ns.
     - moderate
     - Checked with long dwells at codes 0 and 31 (Illstep RF core and matching network, section 8).
     - make typical, runs/typical.txt: recorded, but both dwell runs hit
       their time-outs, so the check has no figure yet (pending)
   * - C5
     - mu_min was 1.0010 at 1 GHz, on the passive edge.
     - moderate
     - In-band and out-of-band minima printed apart, and low-frequency loss
       added at the output (Illstep RF core and matching network, section 6).
     - stability at every corner: mu 1.0428, 1.0452 and 1.0413 in the
       sign-off run of 27e1e53
   * - C6
     - The steering-law testbench found no operating point at slow_hot.
     - serious
     - The testbench approaches each dV from a converged neighbour
       (design failure note "Steer_law operating point at slow_hot").
     - make crossed, runs/crossed.txt on 27e1e53: not closed, the
       operating point still takes gmin stepping at every point and the
       run passed 30 minutes at slow_hot (pending)
   * - C7
     - The check took 25 minutes on 8 cores before the layout, the sparam
       testbench up to 13 minutes a run, and a drawn core adds extraction
       and reruns.
     - moderate
     - Each sparam code runs in its own process, four at a time, with one
       operating point a code; the compression sweep was cut
       (design failure note "S-parameter testbench: 27 minutes a run").
     - CI time in the README: 63 minutes for the clean clone of 27e1e53,
       57 minutes for the landing of 1e5a86e, 36 minutes for the clean
       clone of b85ee05 with the model testbench at three corners and a
       second circuit fault (45 minutes for 30753f3)
   * - C8
     - A swapped Q2 and Q3 instance is invisible to LVS, so a layout fault
       of that kind fails nothing.
     - moderate
     - The planted fault opens every Q3 emitter strap, which LVS catches.
     - the layout fault of signoff/illstep_core.toml, caught in the
       sign-off run of 27e1e53

3. Review of the steering correction
====================================

The correction's first plan (a beta hinge with R2 at 100 Ohm, a 64 + 64
pair, half the string current and a temperature-independent share as a
fallback) was given with the requirements to a reviewer who had no part in
it, who worked the cases below from the steering-law data and replica runs
at nine corners. The plan was then changed as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The hinge does not carry the slow_cold shift: with a 64 + 64 pair
       slow_cold stays at 0.416 dB at 12 GHz, because RE (1.41 times) and
       the RF terms move the law there while beta does not.
     - serious
     - Q3 has 96 instances, which halves RE·I3 where the law is steepest.
       A replica that follows RE would need tens of instances at the pair's
       density and was not built.
     - rms_amplitude_error at slow_cold
   * - H2
     - The temperature-independent fallback fixes slow_cold only by
       breaking fast_cold (0.39 to 0.82 dB) and shifting both 85 C corners.
     - serious
     - Dropped.
     - make crossed
   * - H3
     - slow_hot cannot be judged, and there the beta terms are 2.5 times
       tt's, so a 4 % tracking error is about 1 mV.
     - serious
     - The steering-law testbench converges there now; the crossing is
       recorded.
     - make crossed, runs/crossed.txt
   * - H4
     - With hbt wcs alone at 27 C a near-uniform error of -1.5 to -2.9 mV
       remains (RE, RF, the VB3 follower's base current).
     - moderate
     - Reduced with H1's fix and recorded; no temperature term can reach it.
     - make crossed
   * - H5
     - With half the string current the VB3 follower's base current drops
       across a string resistance 2 to 6 times higher.
     - moderate
     - Kept and included in the measured law; the grading absorbs it at tt.
     - rms_amplitude_error at every corner
   * - H6
     - QB sits at a VCE of about 1.05 V, Q3 at 1.43 to 1.59 V in the middle
       codes, where Q3's avalanche cancels part of its base current in the
       cold.
     - moderate
     - Budgeted; no single replica follows every code.
     - rms_amplitude_error at slow_cold
   * - H7
     - The dV spread at code 31 is about 0.67 mV at 1 sigma, with RO as one
       rppd element adding 0.17 to 0.20 mV.
     - moderate
     - RO is 88 string units in series; followers of 96 and 96 instances.
     - rms_amplitude_error_mismatch
   * - H8
     - The hinge's misfit to Q3's drop (up to 0.8 mV at code 4) returns at
       the corners multiplied by the replica's beta ratio less the string's
       scale.
     - minor
     - Accepted.
     - rms_amplitude_error at every corner
   * - H9
     - TAP's resistance to VREF rises 2 to 6 times with the half string
       current, so its time constant in codes 4 to 8 reaches 11 to 13 ns.
     - minor
     - Left to the wake path, whose fast charge brings TAP to its level.
     - wakeup_time
   * - H10
     - The law testbench holds Q1 at exactly 7 mA, which overstates the RE
       drop by 10 % at the res-wcs corners.
     - minor
     - Accepted; the sparam testbench feeds Q1 from IREF.
     - sparam at every corner

4. Review of the wake path
==========================

The wake path as built (the hold buffer that copies the sense tree's tap
onto TAP, section 4 of "Illstep bias and wake-up cells") was given with the
requirements to a reviewer who had no part in it, after the steering
correction had doubled the string's resistance and added RO. The reviewer
worked the cases below from the netlists, the wakeup testbench's runs at
tt, slow_cold and fast_hot, and scratch decks of the testbench. The wake
path was built before this review, so its findings are open items.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The hold buffer's offset (about 2.6 mV at 1 sigma from four
       instances a side, hand estimate) reaches dV at code 31 1.3 times
       larger and is held until the switch opens, 30 ns after FC. In a
       tt transient, offsets beyond about 1.3 mV take code 31 past 50 ns,
       roughly half of all parts.
     - serious
     - Open. Auto-zero the buffer while FC is high, or end the hold early
       with a defined edge on a faster DAC path.
     - wakeup with mismatch samples
   * - W2
     - Middle codes settle slower than codes 0 and 31, which the row
       names. At tt code 8 is 5.0 mV (about 0.55 dB) and code 16 2.9 mV
       off 50 ns after release, with 25 to 27 ns tails, because TAP then
       hangs on about 4.5 kOhm of tree and string.
     - serious
     - Open. A lower impedance from the string to TAP, or a hold that
       lasts until the DAC path alone holds TAP.
     - wakeup over more codes
   * - W3
     - The testbench releases PD 40 ns after asserting it, when VREF is
       still at 0.42 V. After 200 ns of power-down code 31 settles at
       38.2 ns at tt instead of 29.8 ns (reviewer's deck, dV within
       0.8 mV), and slow_cold is estimated at about 52 ns.
     - serious
     - The testbench starts its wake runs from a fully discharged macro
       (section 5 of "Illstep bias and wake-up cells").
     - wakeup_time at every corner
   * - W4
     - VB2's tail (RO with the follower's collector-base capacitance) and
       the string's tail do not track over the corners. dV at code 31 30 ns
       after release is +0.7 mV at tt, +7.9 mV at slow_cold, -2.5 mV at
       fast_hot and +8.6 mV at slow_hot.
     - moderate
     - Open, with W3. Charge VB2B and the string quickly together rather
       than rely on two slow tails.
     - make crossed, runs/crossed.txt
   * - W5
     - A PD pulse shorter than about 6 ns gives no fast charge, because
       MPDL resets the one-shot's delay node with a 6 ns time constant.
     - moderate
     - Open. A wider MPDL or a latched one-shot; until then the datasheet
       must give a minimum PD width.
     - wakeup with short PD pulses
   * - W6
     - With PD held low through the supply ramp, FC never fires and TAP
       charges through the tree alone.
     - minor
     - Open. PD must be high during the supply ramp.
     - supply ramp testbench, not built
   * - W7
     - The charge that MSW releases is cancelled by MND's overlap only
       while it depletes, which depends on the code and corner. dV dips by
       0.3 to 0.5 mV 10 to 20 ns after FC.
     - minor
     - Accepted.
     - dv_after_fc of the wakeup testbench
   * - W8
     - At slow_hot the floor follower's margin under code 0's TAP shrinks to
       about 0.09 V, so QLF carries about 1 % and TAP moves about 1 mV at
       code 0 (hand estimate).
     - minor
     - Accepted; code 0's gain barely moves with dV.
     - make crossed
   * - W9
     - Figures of the wake document predated the new string.
     - minor
     - Brought up to date.
     - none

5. Review of the VREF boost and the VB2B hold
=============================================

The boost of VREF and the hold of VB2B (section 4.3 of "Illstep bias and
wake-up cells") were given with the requirements to a reviewer who had no
part in them, after they were built. The reviewer worked the cases below
from the netlists and plain decks of the wakeup testbench without the
tone, counting a code as settled once dV stays within 0.8 mV of its final
value, which reads 2 to 3.5 ns earlier than the testbench at code 31.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Middle codes at slow_cold from the discharged start. Code 8 is
       2.81 mV (about 0.33 dB) low 50 ns after PD release and within
       0.2 dB only from about 68 ns; code 16 is 1.21 mV (0.23 dB) low at
       50 ns and within 0.2 dB from about 71 ns. Code 24 settles. At
       50 ns VREF and VB2B are within 0.33 mV and TAP is 3.14 mV low,
       because every tap of the string lags. This is W2 at the cold
       corner.
     - serious
     - Open. A lower impedance from the string to TAP, or the string at
       the full IPTAT current with half the resistance. Until then the
       datasheet must give a longer wake-up for the middle codes.
     - wakeup over codes 8 and 16, not built
   * - V2
     - The replica's enable crosses mid-rail 1.0 to 2.1 ns before RAMP3
       reaches 90 % of its final level, not 6 ns after MSB opens as the
       cell's description said, and its base current lowers VREF by
       1.7 mV at slow_hot, not 0.7 mV. VB2B showed no step at any
       corner or crossing.
     - minor
     - The description was corrected.
     - none

The reviewer found no fault in these cases:

- The release of VB2B and VREF at code 31 against their final values, at
  the three corners, slow_hot and fast_cold. At the hold's end VB2B is
  within 1.4 mV and VREF within 1.3 mV, and RO's tail is about 3.2 ns.
- Code 31 at the crossings, 36.6 ns at slow_hot, 28.8 ns at fast_cold,
  34.4 ns with the hbt card at wcs and 30.1 ns at bcs.
- A wake after 50 ns and after 200 ns of power-down from the active
  state, code 31, at tt and slow_cold, within 0.5 ns of the discharged
  start.
- The replica's mismatch against the VB2 follower and RO, about 0.5 mV
  at 1 sigma on dV at code 31 (hand estimate), gone within about 10 ns
  of the release.
- MPVB's gate edge, with no node of the change above VCC and at most
  14.7 mA of supply current during the wake-up.
- The reverse VBE of the replica in power-down (1.00 V at most against
  1.6 V), the new devices' leakage at fast_hot (under 0.01 uA), and their
  loading of VREF and VB2B in the active state (under 0.3 uV).

Not covered by the review: tone runs of the middle codes, PD pulses
between 6 and 50 ns, a short power-down at fast_hot, a whole-macro
power-down transient at fast_hot, and any mismatch simulation.
