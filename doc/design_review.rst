Design review
=============

The slice plan was reviewed before any circuit work by reviewers who had only
the specification and the plan. They worked concrete cases by hand at the
worst corner and reported only faults they could show. A second reading of the
plan and the specification later added two cases (S1 and S2), and a reading
of the first cut's netlists and sign-off records added cases 12 to 16. Every
finding of these first reviews was fixed, and no limit was eased. The reviews
of the signed-off slice, of the annealed range change and of the change on
its records, at the end, leave one row open.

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
     - model bench, model_agreement row, with model_cancel_no_hd3_db printed
       beside model_cancel_db. Exists. The VGA's third harmonic in the
       model bench's tables is -56 to -74 dBc over the weights and corners,
       far below the plan's -42 dBc, and removing it moved the
       model's cancellation by +0.4, +2.1 and -1.1 dB at tt, ss_cold and
       ff_hot, where the floor near 65 dB is set by the correlators' offset
       of about 0.1 mV (model bench in the clean-clone run of commit 387cb5f,
       extracted correlator and integrator).
   * - 4
     - The uncancelled level was taken while the bias could still be starting,
       so a slow start-up corrupted cancel_db and settle_us.
     - serious
     - Supply ramp of 0.2 us, window 2.4 to 3.0 us, release at 3.0 us, and a
       readiness check of bias current and V_wcm (within 1% of their final
       values) that suppresses every figure when it fails.
     - slice bench, printing ready_vcore_error_pct and ready_vwcm_error_pct.
       Exists. With the start-up device weakened to 0.5/320 um (the test
       input tests/cases/weak_startup.patch, applied to a copy), `signoff sim
       signoff/kilnull.toml slice --corner tt` printed ready_vcore_error_pct
       of 99.90 to 99.91 and ready_vwcm_error_pct of 93.1 to 93.3 in all four
       runs, and no other figure. The bias did arrive, at 3.12 to 3.16 us.
       That case was run with the readiness check at 2.4 us; slice_weak and
       slice_track now check at 1.2 us and release at 1.8 us, and were not run
       again with the weakened device (Simulation settings, section Record
       lengths).
   * - 5
     - On a 1 ms ramp the core settles long before the supply, so a start-up
       time measured after the ramp is negative and one measured from its
       start is about 500 us.
     - serious
     - start_us runs from vdd within 1% of final to the core current within
       2% of final, is 0 when the core settles first, and is not printed for a
       core below half its design current.
     - startup bench with both ramps, and the planted fault
       startup_gate_wrong_node. Exists.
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
     - integrator_loop bench in both ranges at -40, 27 and 85 C, and the
       slice_track bench (ringing_track). Exist.
   * - 9
     - The VGA noise line left out the split tails and the loads.
     - minor
     - Budget line raised to 3.9 pA for two VGAs, 4.7 pA in total.
     - noise bench, printing each block's share. Exists.
   * - 10
     - A whole sign-off run came to about 205 CPU-minutes.
     - minor
     - slice_track ends at 11 us, and both weight signs of the vga bench run
       in one deck. With the model bench and its planted fault added, the
       fast range of slice and slice_weak was cut to 2.4 us, slice_weak and
       slice_track release at 1.8 us and slice_track ends at 6.8 us, the
       integrator decks that start from an operating point use KLU, and
       `make check` runs the three configurations and the tests side by side
       (Simulation settings, section Record lengths).
     - the timed CI run recorded in the README. Exists.
   * - 11
     - In the fast range both bank halves sit on one common-mode copy, so a
       range change moves the weight by 0.75 of the OTA offset.
     - minor
     - The step is stated and left to the tracking loop. Finding 12 showed a
       step ten times larger, from another cause.
     - rows range_change_strong and range_change_weak. Exist.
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
   * - 12
     - Finding 11 was underestimated. In the first cut's sign-off records the
       range change at 6.0 us stepped the weights by 8 to 17 mV, the strong
       tone's one-cycle cancellation fell to 21.4 dB (ff_hot sample 2) and the
       weak tone's to about 1 dB, while the run without mismatch held 78 dB.
     - serious
     - The cause was the chopped TIA offset, frozen at the switching instant
       (Design failures, section Slice). The followers are AC coupled, the idle bank
       plates sit on the mean of the integrator's own inputs, and the range
       phases break before they make. Both a cap_cmim and an rppd value still
       switch. The remaining step is 0.75 of the OTA's offset.
     - rows range_change_strong and range_change_weak (lowest one-cycle
       cancellation from the change to the end, at least 25 and 12 dB) at
       every corner with samples, with weight_step_mv printed beside them.
       Exist.
   * - 13
     - The correlator, TIA and integrator block benches fed no row and scaled
       ideal bias currents from vdd.
     - minor
     - The TIA block bench is gone (tia_loop covers the TIA). The correlator
       and integrator benches take their bias from kilnull_bias and feed the
       rows of the drawn blocks' own configurations.
     - conversion_gain in signoff/kilnull_correlator.toml and the rate rows
       in signoff/kilnull_integrator.toml. Exist.
   * - 14
     - The startup row watched only the reference core, while the TIA had a
       latched state and the integrators' common-mode loops are self-biased
       too.
     - minor
     - The startup bench powers the bias, the TIA, an integrator and a VGA
       together and prints tia_cm_error_mv and integrator_cm_error_mv after
       both ramps. start_us is withheld when either is over 50 mV.
     - startup bench at every corner with samples. Exists.
   * - 15
     - The locked corners pair slow devices with a low supply and cold, and
       fast devices with a high supply and heat. A block could fail at a
       crossing that the specification's ranges allow (slow and hot, fast at
       a low supply, passives against transistors, skewed devices).
     - minor
     - Each block's shortest bench runs once at eight crossings from a
       configuration that CI does not run. Every row held; the lowest margin
       was the TIA's differential loop with an open source at ss devices,
       bcs passives, 3.0 V and -40 C (54.7 degrees).
     - `make crossed`, recorded with its figures in Crossed corners. Exists.
   * - 16
     - The correlator's and the integrator's offsets set the residual, and
       the schematic carried only estimated wire loads for them.
     - minor
     - Both are drawn in Magic with common-centroid pairs and matched
       capacitor and resistor arrays, pass DRC and LVS in their own
       configurations, and every row of the slice runs on their extracted
       netlists. Magic writes a transistor for every finger, which made the
       slice transient three times slower, so the slice simulates the same
       extraction with each transistor's fingers merged (layout/merge.tcl).
     - signoff/kilnull_correlator.toml and signoff/kilnull_integrator.toml
       (DRC, LVS, conversion_gain, the rate rows and the planted fault
       ota_pair_finger_swapped), and every row of signoff/kilnull.toml.
       Exist.

The reviewers' hand calculations held for the rest of the plan: power (about
12 mW against 24 mW), the tracking ratio over corners, the offset floors, the
phase budget, the R_F and op-amp noise lines, the follower swing, the DC
balance at the TIA node, the weight range in every quadrant and the clear
release. These are estimates from reading; the runs named above are what the
project measures.

Review of the range-change fix
------------------------------

The fix for case 12 changed the correlator's input and the integrator's
bank, so a reviewer who had no part in it read the change with the
specification and the plan before it was built, worked cases through it and
ran small simulations of its own on a copy. The change it read still had the
fixed C_i units on the shared idle node.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The correlator gained a vocm port, but the noise bench still
       instantiated it with nine nodes, so every noise run stopped in ngspice
       and the noise row was not measured.
     - serious
     - The noise bench connects vocm from its bias block. The reviewer's rerun
       read 4.07 to 4.09 pA/rtHz at tt and 4.59 to 4.60 at ff_hot, as before.
     - noise row at every corner with samples. Exists.
   * - R2
     - With the idle node a 50 kOhm tap instead of a diode, the output common
       mode lost most of its load. Common-mode margin in tracking fell to
       48.8 degrees at ff_hot (from 56.7), 3.8 degrees above the row.
     - minor
     - The fixed C_i units go to vss. integrator_loop on the schematic then
       read 55.8 degrees in tracking and 71 in the fast range at ff_hot and
       85 C, and 58.8 degrees at worst with the drawn cells in the sign-off
       run.
     - integrator_pm_cm in both ranges at -40, 27 and 85 C. Exists.
   * - R3
     - The run without mismatch at tt settled in 2.29 us instead of 1.03 us,
       with a 0.65 mV DC at the TIA output decaying with about 0.6 us. Only a
       sample above about 66 dB would fail the settle row.
     - minor
     - The coupling resistors went from 400 to 200 kOhm (0.4 us, about
       5 degrees of lead at 5 MHz). At tt without mismatch the slice then
       settled in 1.50 us on the schematic and in 1.28 us with the drawn
       blocks.
     - settle row with samples, and the nominal runs' settle_us. Exist.
   * - R4
     - tia_loop held vocm ideal and lumped the follower gates at 60 fF per
       side, while each correlator now presents about 73 fF through its
       coupling capacitor and couples the output common mode into vocm.
     - minor
     - tia_loop models both correlator inputs per side (2 pF, the bias
       resistor to vocm, 40 fF of gate) and takes vocm from its bias block.
       At ff_hot it read 56.4 degrees differential and 58.8 degrees common
       mode with 400 kOhm bias resistors.
     - tia_pm_dm and tia_pm_cm at -40, 27 and 85 C. Exist.
   * - R5
     - The shared idle node leaves 0.75 of the OTA's offset as a step. Each
       input's own mean carries its virtual ground's level, offset included.
     - minor
     - Per-side taps were built and dropped: the bank couples each weight's
       travel into its tap, which slowed settling (Design failures, section
       Slice). The shared tap stays, and the step is printed as
       weight_step_mv.
     - range_change_strong and range_change_weak with samples. Exist.

The reviewer's own simulations also showed the phase generator free of
overlap at tt, ss_cold and ff_hot (both phases low for 120 to 200 ps), a
0.3 ns glitch on fast swapping cleanly, and no phase above 0.24 V during
power-up with fast following the supply. By hand, the coupling corner sits at
163 to 236 kHz (1.9 to 2.7 degrees of lead at 5 MHz), the gate divider and
the heavier mixer load cost about 5% of loop gain (loop rate near 5.7e6 per
second against the 4.2e6 floor), and the idle node settles within 0.1 mV of
the virtual grounds' common mode by the change.


Review of the signed-off slice
------------------------------

The signed-off slice (commit ca36229) was then read beyond the
specification's benches, and the plan for the work after it was read by a
reviewer with no part in it. The cases below are numbered as in those two
readings, with a B in front to keep them apart from the cases above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B15
     - A range change with the receiver's own signal present. With a desired
       tone of 3.2 uA per side at 4 MHz in series with the strong leakage,
       the fast range notches it, the weights ripple at the 1 MHz offset, and
       the hard change froze that ripple as a weight error: the lowest 1 us
       window after the change read 23.12 dB against 65.80 dB before it, a
       cost of 42.69 dB (slice_desired at tt, network as at ca36229, without
       mismatch). The specification's range-change rows pass because their
       benches carry no desired signal.
     - serious
     - The range change anneals (Design failures, section Slice). The
       project's row range_change_desired (at most 10 dB of cost at every
       corner) is not met. In the clean-clone run of commit b0d4756 the change
       costs 20.02, 15.74 and 21.87 dB at tt, ss_cold and ff_hot (lowest
       windows of 45.35, 47.65 and 42.65 dB after it), and the row stays in
       signoff/pending after three recorded attempts.
     - slice_desired at every corner, row range_change_desired, and the
       plain slice's change_cost_db printed beside it. Exist.
   * - B16
     - CI time. A clean-clone run took 187 CPU-minutes, so a 2-core machine
       would need about 95 of its 120 minutes before anything was added.
     - serious
     - The slice decks run with KLU and a 2 ns step limit, which cut their
       CPU time by 35% with every figure of the mismatch samples within
       0.18 dB and 0.14 us (Simulation settings). The startup bench runs
       with KLU, and `make check` no longer starts three times as many runs
       as there are cores. The clean-clone run of commit b0d4756 took 24.8
       minutes and 154.6 CPU-minutes.
     - the clean-clone run recorded in the README, and each bench's CPU
       time in Simulation settings. Exist.
   * - B18
     - The range change also froze a 5 MHz weight ripple of 0.3 to 0.45 mV
       in the mismatch samples (the followers' offset, chopped by the
       mixer), beside the 0.75 of the OTA's offset from the shared idle node.
     - minor
     - After the join the loop still runs at the fast rate, so what the
       edge leaves is removed at that rate. In the clean-clone run of commit
       b0d4756 weight_step_mv read 0.03 to 0.17 mV in the mismatch samples
       (0.07 to 0.98 mV before), and the plain slice's change_cost_db 1.2
       to 1.7 dB with mismatch and 3.5 to 3.9 dB without.
     - slice and slice_weak, weight_step_mv and change_cost_db beside
       switch_cancel_db. Exist.
   * - B21
     - The 180 CPU-minute ceiling was already exceeded, and the work beyond
       the specification adds to every run.
     - serious
     - As B16. Solver settings were changed only after a comparison at every
       corner with the samples.
     - as B16. Exists.
   * - B23
     - The settling budget was sized for a 54 dB null, while the runs
       without mismatch reach 65 to 67 dB, where the 1 dB band is a few
       microvolts and numerically fragile.
     - minor
     - The settle row is judged on the mismatch samples, as the
       specification asks. In the solver comparison the samples' settling
       moved by 0.1 us at most, while the run without mismatch at tt moved
       from 1.27 to 1.88 us (Simulation settings).
     - settle row with samples. Exists.
   * - B26
     - A desired-tone source with 2 kOhm of its own per side would double the
       source resistance, halve the leakage and change the TIA's noise gain.
     - minor
     - The desired tone's voltage source is in series inside the leakage's
       Thevenin source, so slice_desired's uncancelled level (618.18 mV at
       tt) equals the slice bench's (618.17 mV), both in the clean-clone
       run of commit b0d4756.
     - slice_desired, uncancelled_mv. Exists.
   * - B37
     - The settling figure needs the leakage on before clear's release, and
       tia_loop's estimated loads overstate the slice's common-mode TIA
       margin.
     - minor
     - README and datasheet state both conditions.
     - Documents only.

Review of the annealed range change
-----------------------------------

The fix for B15 changes the integrator's architecture, so a reviewer with no
part in it read the proposal with the specification and the plan before it
was built. Having no netlist, it built the new path from the proposal's text
on copies of the extracted network and ran it at the three corners without
mismatch, beside a linear model of the loop with the same 1 us windows.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The anneal outlasts every record. The anneal node reached 1.5 V 6.2,
       8.2 and 4.7 us after the change at tt, ss_cold and ff_hot, while slice
       and slice_weak stop 1.8 us after it and the first slice_desired
       stopped 4 us after it, where the linear model puts the worst window
       5 to 6.4 us after the change.
     - serious
     - slice_desired tracks for 9 us after the change and ends at 13.4 us.
       slice and slice_weak keep their records and read the first 1.8 us of
       the anneal.
     - slice_desired at every corner. Exists.
   * - A2
     - Nothing watched the end of the anneal. A current source that never
       runs leaves the path joined and the loop at the fast rate after
       every change, and the slice rows would read better, not worse.
     - serious
     - The integrator configuration's bench integrator_anneal changes range
       at 1.2 us and reads the rate 10 us later, held to 9 to 12 by the row
       anneal_rc_ratio. The planted fault anneal_bias_on_ground (the
       network's bias pin on vss in the joining netlist) drops it to 1.09
       to 1.29.
     - anneal_rc_ratio at every corner and the fault. Exist.
   * - A3
     - benches/integrator_loop.sp places the network with ten pins, so with
       the new bias pin every run would stop and the integrator margin rows
       would print nothing.
     - serious
     - The bench connects the pin.
     - integrator_pm_dm and integrator_pm_cm. Exist.
   * - A4
     - The join was not constant-RC: the switch that makes up most of the
       new path measured 41 to 45 kOhm while R_i moved from 178 to 213 kOhm,
       so the rate stepped to 0.87 to 1.04 of the fast rate at the edge.
     - minor
     - The path was centred at tt (half a resistor segment and a 0.5/4.5 um
       switch, 54 kOhm). The linear model gave at most 1.5 dB for the spread.
     - slice_desired at every corner. Exists.
   * - A5
     - The current source mirrors 1/56 of the OTA's bias, not 1/28, and
       measured 150, 104 and 213 nA, so the anneal takes about 6.2, 8.2 and
       5 us rather than the proposal's 5, 6.4 and 3.8 us.
     - minor
     - Records were sized from the measured times, and the netlist says 1/56.
     - slice_desired and integrator_anneal. Exist.

The reviewer's runs also showed the current source holding its current
within 2% over the ramp, the anneal node at or below 34 mV with fast low and
at vdd with fast high through power-up and clear, a weight step at the edge
of 63 uV against 59 uV for the hard change (tt), the new path leaving vcm
alone and drawing at most about 5 uA from a follower, and 80.7 degrees of
differential and 69.6 degrees of common-mode margin in the joined state at
ff_hot and 85 C. The loop benches at the other corners, slice transients and
mismatch samples were not part of that reading.

Review of the range change on its records
-----------------------------------------

The annealed change (commit 3b9a2a9) was then read on its slice_desired
records with windows that reject a tone 1 MHz away whose level moves, and the
plan for the anneal and the residual floor was read by a reviewer with no part
in it. The cases below keep the numbers of those readings, with a B in front.
Cases 31 and 34 concern the residual floor and are not part of this change.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B27
     - The row range_change_desired read the strong tone on 1 us rectangular
       windows, which reject 4 and 6 MHz only at a constant level. Through the
       anneal the desired tone rises by about 2 dB and the weights' ripple
       shrinks, and the window read that as 5 MHz. On the records of the
       clean-clone run of commit 3b9a2a9 the lowest cancellation after the
       change read 45.5, 47.7 and 42.8 dB on 1 us windows, 58.1, 62.6 and
       53.9 dB on triangular 2 us windows and 60.9, 64.0 and 57.6 dB on three
       1 us windows convolved (tt, ss_cold, ff_hot).
     - serious
     - The strong tone after the change is read on triangles of two 1 us
       windows convolved, the first starting 0.5 us before the change, in
       50 ns steps up to the return to the fast range. The 1 us figures stay
       printed as switch_cancel_1us_db and change_cost_1us_db. A known answer
       (1 mV at 5 MHz beside 100 mV at 4 MHz rising by 20% per us reads
       3.04 mV on the 1 us window and 1.000 mV on the triangle) and its
       mirror at 6 MHz are among the tests.
     - slice_desired, change_cost_db; tests/measure/slice.test and
       waves.test. Exist.
   * - B28
     - On the triangles the anneal still cost most at ff_hot, where it was
       shortest (about 6, 8 and 5 us at tt, ss_cold and ff_hot), because its
       ramp current follows the bias core and rises there.
     - serious
     - 1 pF on the anneal node. The fade switch reaches 1% of its on
       conductance 12.1, 14.8 and 9.5 us after the change, and its gradual
       turn-off then ends the fade smoothly. What the anneal leaves after the
       first microsecond fell from 0.69 and 1.60 mV (tt, ff_hot, 0.5 pF) to
       0.27, 0.24 and 0.32 mV (Design failures, section Slice). The slowest
       corner anneals 1.56 times as long as the fastest, not the 1.3 aimed
       at. integrator_anneal reads the rate 18 us after the change, and
       anneal_rc_ratio and its planted fault hold.
     - slice_desired at every corner; integrator_anneal, anneal_rc_ratio
       and the fault anneal_bias_on_ground. Exist.
   * - B29
     - No bench returned from tracking to the fast range with a desired tone
       present.
     - minor
     - slice_desired returns to the fast range 18 us after the change and
       runs 3 us more. It prints return_cancel_db (lowest cancellation after
       the return, triangles from 0.5 us before it) and
       return_weight_step_mv (1 us means of the weights before the return
       and 2 to 3 us after it). No row.
     - slice_desired. Exists.
   * - B30
     - The loop mirrors the desired tone about the reference frequency. Which
       block made the I and Q loops' gains differ was not known.
     - minor
     - The VGA. Its output current against weight bends more at the strong
       tone's I weight than at its Q weight, most at ss_cold. In the model
       bench's VGA deck at ss_cold the in-phase output was 11.85, 16.54 and
       17.88 uA at 125, 187.5 and 250 mV of weight, and the slice's weights
       sat at 146 and -88 mV. With the leakage's phase moved from 30 to
       44 degrees, so that the weights sat at 119.7 and -119.6 mV, the
       image in the fast range fell from 26.7 to 64.9 dB below the desired
       tone at ss_cold, and at 46 degrees (115.5 and -123.6 mV) it read
       44.6 dB (trial decks on commit dbbb654). A VGA whose output is linear
       in the weight over the strong tone's range would remove it; the quad's
       overdrive is bounded by the IM3 and headroom budgets, and this was not
       tried. slice_desired prints image_fast_db and image_track_db, and the
       datasheet states them.
     - slice_desired. Exists.
   * - B32
     - A kick at the change that dies away in about 150 ns is read lightly
       by a triangle that starts at the change, so the row could pass with
       it.
     - serious
     - The triangles start 0.5 us before the change, and the plain slice's
       change_cost_db, on 1 us windows where they are exact, is held by the
       project's row range_change_cost at every corner with the samples (at
       most 10 dB). The kick is real with a desired tone present: the bank
       takes the virtual grounds' instantaneous ripple as charge at the join
       and the weights step by about 2 mV. With it range_change_desired
       reads 10.23, 13.67 and 7.66 dB (tt, ss_cold, ff_hot, clean-clone run
       of commit fb08e5a) and stays in signoff/pending after three recorded
       attempts (Design failures, section Slice).
     - range_change_desired and range_change_cost; tests of a 150 ns kick,
       a 2.5 us step and a step at the change. Exist.
   * - B33
     - What the change leaves turns with the desired tone's phase at the
       change and the fast range's residual does not, while the bench fixes
       one phase.
     - serious
     - The row takes the cost at the worst relative phase,
       20 log10((|b| + max |a - b|) / |b|), from the same record. At ff_hot
       with the desired tone at 0, 90 and 270 degrees the cost read 11.03,
       8.54 and 7.38 dB by this figure, while the triangles' own lowest
       cancellation after the change cost 5.30, 8.54 and 4.79 dB; at 180
       degrees the run stopped on "timestep too small" before the change,
       and at 181 degrees both read 12.7 dB (`signoff sim` of a copy of
       slice_desired without its desired_deg, `--corner ff_hot --at
       desired_deg=0,90,180,270` and then 180,181, on commit dbbb654). The
       figure bounds what the anneal leaves, whose size does not depend on
       the phase, but not the kick at the change (B32), whose size does, so
       the true worst of the kick can lie up to about 1.7 dB above the
       row's figure at ff_hot.
     - slice_desired, change_cost_db; the four-phase run is outside CI.
   * - B35
     - The CI budget was judged on the best of four clean-clone runs of the
       same work (142.8 CPU-minutes) while the worst took 168.8 CPU-minutes
       and 28.1 minutes, and the longer anneal adds to it.
     - serious
     - The README records the worst clean-clone run of this change. The
       saving was named before the longer records went in: every slice
       record now starts from an operating point with clear held high,
       after a comparison at every corner with the samples (Simulation
       settings), and integrator_anneal runs with a 5 ns step limit. The
       clean-clone runs of commits bd9fdbe and fb08e5a took 168.2 and
       166.4 CPU-minutes, under the ceiling, and 33.5 and 31.5 minutes on
       8 cores, over the 30 minutes aimed at (Design failures, section
       Benches). slice_desired's three runs, which signoff started last,
       now run in a configuration of their own beside the slice's, on the
       same netlists, and the model bench and the drawn blocks'
       configurations take less from the first runs. The clean-clone run of
       commit ccfba93 took 1355 s (22.6 minutes) and 164.4 CPU-minutes
       (Simulation settings, section Order of the runs).
     - the README's Simulation time and Simulation settings. Exist.
   * - B36
     - A lever on the residual floor that moves the notch's zeta (the TIA's
       transimpedance does, in proportion) would move the anneal's sizing.
     - minor
     - No such lever is used here: R_i, C_i and the TIA are unchanged, so
       the anneal was sized on the loop as it stands. Work on the floor that
       moves zeta must rescale R_i C_i and rerun slice_desired at every
       corner.
     - slice_desired. Exists.
