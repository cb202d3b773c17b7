Simulation settings
===================

Every run uses gear integration with a relative tolerance of 1e-4, from the
[spice] options of the sign-off configurations. The slice decks (slice,
slice_weak, slice_track, slice_desired and the model bench's own slice run)
lower it to 1e-3 and add KLU and a 2 ns step limit in their control block
(benches/slice_control.inc), because they dominate the sign-off run and the
figures of their mismatch samples do not move with these settings.

The comparison below was run on the slice bench at tt with two mismatch
samples, the correlator and the integrator simulated from their extracted and
merged netlists, once as committed and once with the slice decks at 1e-4
(`signoff sim signoff/kilnull.toml slice --corner tt --samples 2`).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Figure
     - reltol 1e-4
     - reltol 1e-3
   * - cancel_db, samples
     - 46.50 and 52.25 dB
     - 46.54 and 52.32 dB
   * - switch_cancel_db, samples
     - 40.33 and 45.50 dB
     - 40.35 and 45.60 dB
   * - weight_step_mv, samples
     - 0.533 and 0.881 mV
     - 0.531 and 0.879 mV
   * - settle_us, samples
     - 0.79 and 1.07 us
     - 0.79 and 1.07 us
   * - cancel_db, no mismatch
     - 67.12 dB
     - 66.38 dB
   * - track_cancel_db, no mismatch
     - 64.66 dB
     - 64.23 dB
   * - switch_cancel_db, no mismatch
     - 59.77 dB
     - 59.68 dB
   * - settle_us, no mismatch
     - 1.27 us
     - 1.28 us
   * - power_mw, no mismatch
     - 11.108 mW
     - 11.110 mW

With mismatch no figure moved by more than 0.1 dB. Without mismatch the
cancellation sits near 66 dB, where 0.7 dB is a residual of a few microvolts,
and every row on those runs keeps a margin of over 30 dB. The run without
mismatch took 450 s of CPU time at 1e-4 and 265 s at 1e-3 (`time ngspice -b`
on the two decks that signoff wrote, run side by side on a loaded machine).

The vga and noise benches, which resolve small distortion and noise, keep
1e-4. So do the loop and start-up benches, which are short.

KLU and the 2 ns step limit
---------------------------

The two settings were compared on the slice decks at every corner with the
three mismatch samples, on the netlists of commit ca36229 (correlator and
integrator extracted and merged), once as they stood and once with both
settings: `signoff sim signoff/kilnull.toml slice slice_weak slice_track
--samples 3 -j 3` in two clones side by side, 27 runs each. The table gives
the largest change of each figure.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Figure
     - 21 mismatch samples
     - 9 runs without mismatch
   * - cancel_db
     - +0.18 dB (slice_weak, ff_hot sample 2, 32.96 to 33.14 dB)
     - -0.84 dB (slice, tt, 66.59 to 65.75 dB)
   * - switch_cancel_db
     - +0.16 dB (slice_weak, ff_hot sample 2)
     - -0.39 dB (slice, tt, 59.60 to 59.21 dB)
   * - track_cancel_db
     - +0.15 dB (slice_weak, ff_hot sample 2)
     - -0.35 dB (slice, tt, 64.01 to 63.66 dB)
   * - settle_us
     - +0.14 us (slice_weak, ss_cold sample 3, 1.42 to 1.56 us); slice's
       own samples, which the settle row judges, moved by 0.10 us at most
       and their worst stayed at 1.28 us
     - +0.61 us (slice, tt, 1.27 to 1.88 us)
   * - weight_step_mv
     - 0.007 mV
     - 0.006 mV
   * - half_travel_us, ringing_pct, power_mw
     - 0.01 us, 0.01 %, 0.002 mW
     - 0.01 us, 0.01 %, 0.002 mW

Every row keeps its verdict and its worst figure within 0.2 dB. The runs
without mismatch move more, because their final residual sits near -66 dB,
where 1 dB is a few microvolts and the settling time depends on where that
band is first entered for good. No row judges settling on those runs. The 27
runs took 5260 s of CPU time as they stood and 3423 s with both settings, 35%
less.

KLU in the startup bench
------------------------

The startup bench solves two copies of the self-biased blocks over a 1 ms
ramp. With KLU its nine mismatch runs (three corners, three samples) printed
the same start_us, core_ua, tia_cm_error_mv and integrator_cm_error_mv as
without, to the last printed digit but for core_ua at ss_cold, which moved by
0.0001 uA, and took 279 s of CPU time against 850 s in the sign-off run of
commit 3a4ea3a (`signoff sim signoff/kilnull.toml startup --samples 3`, run
beside other work, so the ratio is approximate).

Record lengths
--------------

The slice deck releases clear at 3.0 us, runs the fast range until 5.4 us
and tracks until 7.2 us. The fast range of slice and slice_weak was 3.0 us
long at first.
The worst settling time in the sign-off runs is 1.28 us (ss_cold sample 3),
and on the records of the longer fast range the one-cycle residual without
mismatch moved by less than 0.1 dB between 2.4 and 3.0 us after the release
(0.2909 and 0.2913 mV at tt, 0.3205 and 0.3172 mV at ss_cold, read from
the slice bench's records of `signoff sim`). Ending the fast range at 5.4 us
saves about 8% of every slice run.

Clear stays high until 3.0 us in the slice bench, which holds the settling
row. Releasing it at 1.8 us, when the bias core and V_wcm were already within
1% of their final values, lengthened the settling time without mismatch from
1.38 to 1.81 us at ss_cold (Design failures, section Benches). The two decks
without a settling row release at 1.8 us. slice_weak keeps the same 2.4 us of
fast range and 1.8 us of tracking, so it ends at 6.0 us. slice_track tracks
for 5 us from its release and ends at 6.8 us instead of 11 us. The half-travel
times are about 1 us, and after 5 us of tracking the residual had fallen by
28.2 dB at ss_cold, against a 20 dB row (slice_track in the sign-off run of
the clean-clone .ci/run of commit 387cb5f).
The readiness check moves with the release in both (1.2 us), and the post
script takes the release from its -release option.

slice_desired releases clear at 2.0 us and reads the levels before it over
the 1 us window from 1.0 us, so the readiness check moves to 1.0 us. The fast
range runs 2.4 us to the change at 4.4 us, as in slice_weak, and tracking
runs 9 us to 13.4 us, because the anneal after the change lasts about 6, 8
and 5 us at tt, ss_cold and ff_hot (the anneal node at 1.5 V, from the
design review of the annealed change). slice and slice_weak keep their
records, so they read the first 1.8 us of the anneal and not the tracking
range at rest, which slice_track and integrator_anneal read.

The model bench's decks that start from an operating point use KLU, because
ngspice's default solver factors those circuits about ten times slower after
gmin stepping (Design failures, section Model characterisation). The
integrator and integrator_loop benches use it too: at tt the integrator bench
ran in 41 s instead of 124 s and one integrator_loop run in 50 s instead of
71 s of CPU time, with every printed figure the same, and so does
integrator_anneal. A first trial of KLU alone on one slice run at tt gained
only about 6% (170 against 181 s of wall time beside other runs); with the
2 ns step limit the slice decks now gain 35% (section KLU and the 2 ns step
limit). tia_loop gained nothing and keeps the default solver.

CPU time of each bench
----------------------

The table gives each bench's and each planted fault's CPU time in the
clean-clone .ci/run of commit b0d4756 (154.6 CPU-minutes by GNU time, 24.8
minutes on 8 cores). It was read from /proc while that run ran, by adding up
the CPU time of every simulator, post script and model process by the run
folder that it worked in, so a process shorter than the half-second poll is
missed. The table adds up to 151.1 minutes. The tests and signoff's own
processes took about 1.2 more, and the rest of the 154.6, about 2.3 minutes,
went to DRC, LVS, the extraction of the drawn cells and what the poll missed.

.. list-table::
   :header-rows: 1
   :widths: 24 46 10 20

   * - Configuration
     - Bench or planted fault
     - Runs
     - CPU minutes
   * - kilnull
     - slice
     - 12
     - 32.7
   * - kilnull
     - model
     - 3
     - 21.8
   * - kilnull
     - slice_weak
     - 9
     - 18.7
   * - kilnull
     - fault range_switch_wrong_phase (model)
     - 3
     - 16.2
   * - kilnull
     - slice_desired
     - 3
     - 9.5
   * - kilnull
     - vga
     - 12
     - 9.4
   * - kilnull
     - integrator_loop
     - 9
     - 7.0
   * - kilnull
     - slice_track
     - 3
     - 5.9
   * - kilnull
     - fault fast_pin_tied_high (slice_track)
     - 3
     - 5.8
   * - kilnull
     - tia_loop
     - 9
     - 4.5
   * - kilnull
     - startup
     - 9
     - 4.4
   * - kilnull
     - fault startup_gate_wrong_node (startup)
     - 9
     - 2.3
   * - kilnull
     - noise
     - 9
     - 1.8
   * - kilnull_integrator
     - fault anneal_bias_on_ground (integrator_anneal)
     - 3
     - 3.5
   * - kilnull_integrator
     - integrator_anneal
     - 3
     - 3.0
   * - kilnull_integrator
     - integrator
     - 3
     - 2.4
   * - kilnull_correlator
     - correlator
     - 3
     - 2.2

A clean-clone run of commit b34c86b, with the three configurations each on
every core, took 193.4 CPU-minutes: the slice bench alone 35.2 minutes
against 32.7 here, and integrator_loop 11.5 against 7.0, because three times
as many runs as cores shared the machine. `make check` now gives the slice
configuration all cores but one and each drawn block's configuration one.
