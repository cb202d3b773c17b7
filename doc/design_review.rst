Design review
=============

The slice plan was reviewed before any circuit work by reviewers who had only
the specification and the plan. They worked concrete cases by hand at the
worst corner and reported only faults they could show. A second reading of the
plan and the specification later added two cases (S1 and S2). Every finding
below was fixed in the plan, and no limit was eased.

The last column says which run covers each finding and whether that run exists
in the project now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Settling was budgeted with the favourable 1 dB factor (decay at right
       angles to the final residual) and with the VGA slope at zero weight.
       The finite-gain residual is aligned with the decay and the slope at the
       strong tone's weight is lower, so a sample near 50 dB took 2.2 to 2.5 us.
     - serious
     - Loop rate budgeted at the operating weight with the ss_cold passives
       and the phase error: at least 4.2e6 per second at every corner.
     - slice bench, settle row at every corner with samples, printing the
       final cancellation beside settle_us. Exists.
   * - 2
     - A 0.4 V quad overdrive left the bottom pair 0.06 V from triode at the
       reference peak and the quad partly steered at the two-tone peak (IM3
       near -41 dBc).
     - serious
     - Quad overdrive at most 0.2 V, weight common mode 2.2 V, full scale
       0.25 V per side.
     - vga bench, printing vds_margin and im3_dbc for both weight signs.
       Exists. The weight sweep from 0.8 to 1.2 of full scale was run only by
       hand on the block.
   * - 3
     - The square-wave reference weights the residual's third harmonic by
       -1/3, so VGA third harmonic sets a cancellation floor that a model
       built from 5 MHz parameters alone misses by several dB.
     - serious
     - The model carries VGA third-harmonic current, the TIA at 15 MHz and a
       true square wave.
     - model bench, model_agreement row. Not built yet (pending).
   * - 4
     - The uncancelled level was taken while the bias could still be starting,
       so a slow start-up corrupted cancel_db and settle_us.
     - serious
     - Supply ramp of 0.2 us, window 2.4 to 3.0 us, release at 3.0 us, and a
       readiness check of bias current and V_wcm (within 1% of their final
       values) that suppresses every figure when it fails.
     - slice bench, printing ready_vcore_error_pct and ready_vwcm_error_pct.
       Exists. A run with a weakened start-up device is not made yet.
   * - 5
     - On a 1 ms ramp the core settles long before the supply, so a start-up
       time measured after the ramp is negative and one measured from its
       start is about 500 us.
     - serious
     - start_us runs from vdd within 1% of final to the core current within
       2% of final, is 0 when the core settles first, and is not printed for a
       core below half its design current.
     - startup bench with both ramps. Not built yet (pending).
   * - 6
     - An NMOS pair cannot pull its output below its tail, so mixer switches
       meant to be off conducted and the chopper gain halved at ff_hot.
     - serious
     - CMOS inverter drivers between the limiter and the mixer gates.
     - slice bench, printing gate_low and gate_high. Exists. The correlator
       bench prints the gate levels and the DC gain against (2/pi) a_f. Exists.
   * - 7
     - The beta multiplier moves by 0.6 to 1.6 times over the corners, so a
       tail biased for 40% modulation at typical ran at 63% at ss_cold.
     - serious
     - Tails of about 160 uA per side at typical, every level set by V_GS or
       ratios.
     - vga bench, printing itail_ua beside im3_dbc at every corner with
       samples. Exists.
   * - 8
     - In the fast range the tracking bank loads the OTA output and in
       tracking it becomes feedback, so the OTA load fell ninefold and its
       margin dropped to about 35 degrees.
     - serious
     - A fixed cap_cmim of C_i from each weight to the common-mode copy, and
       the OTA compensated for tracking at ff_hot.
     - integrator_loop bench in both ranges. Not built yet (pending). The
       slice_track bench (ringing_track) exists.
   * - 9
     - The VGA noise line left out the split tails and the loads.
     - minor
     - Budget line raised to 3.9 pA for two VGAs, 4.7 pA in total.
     - noise bench, printing each block's share. Exists.
   * - 10
     - A whole sign-off run came to about 205 CPU-minutes.
     - minor
     - slice_track ends at 11 us, and both weight signs of the vga bench run
       in one deck.
     - the timed CI run recorded in the README. Exists.
   * - 11
     - In the fast range both bank halves sit on one common-mode copy, so a
       range change moves the weight by 0.75 of the OTA offset.
     - minor
     - The step is stated and left to the tracking loop.
     - slice bench, printing track_cancel_db beside cancel_db. Exists.
   * - S1
     - A fast pin wired to vdd inside the slice keeps the loop in the fast
       range. The slice bench still passes, slice_track settles at the fast
       rate and passes its ringing row, and nothing else sees it.
     - serious
     - slice_track prints each weight's half-travel time and the residual's
       fall, held by the project's rows track_half_travel (over 0.4 us) and
       track_fall (at least 20 dB). It prints ringing_pct only when both
       hold. In signoff run (slice_track, schematic, all three corners) the
       half-travel time was 0.76 to 1.07 us, and 0.20 to 0.22 us under the
       planted fault.
     - slice_track bench with those rows, and the planted fault
       fast_pin_tied_high. Exists.
   * - S2
     - The TIA's stability relied on the 2 kOhm receiver source. With a
       high-impedance source R_F alone sets the feedback pole near 32 MHz and
       the margin drops to about 24 degrees.
     - serious
     - The port table allows sources from 2 kOhm per side to open, with up to
       0.5 pF per side. A 0.15 pF feedback capacitor and a large R_z in the
       Miller branch hold the margin at both ends.
     - tia_loop bench, printing pm_dm_deg and pm_cm_deg for both source ends
       at -40, 27 and 85 C. Exists.

The reviewers' hand calculations held for the rest of the plan: power (about
12 mW against 24 mW), the tracking ratio over corners, the offset floors, the
phase budget, the R_F and op-amp noise lines, the follower swing, the DC
balance at the TIA node, the weight range in every quadrant and the clear
release. These are estimates from reading; the runs named above are what the
project measures.
