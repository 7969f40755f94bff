.. ----------------------------------------------------------------------------
.. design_review.rst    findings against the plan and their fixes
.. ----------------------------------------------------------------------------

=========================
Illstep design review
=========================

1. Findings
===========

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
