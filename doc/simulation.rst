Simulation settings
===================

Every run uses gear integration with a relative tolerance of 1e-4, from the
[spice] options of the sign-off configurations. The slice decks (slice,
slice_weak and slice_track) lower it to 1e-3 in their control block, because
they dominate the sign-off run and their figures do not move with it.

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

The model bench's decks that start from an operating point use KLU, because
ngspice's default solver factors those circuits about ten times slower after
gmin stepping (Design failures, section Model characterisation). The
integrator and integrator_loop benches use it too: at tt the integrator bench
ran in 41 s instead of 124 s and one integrator_loop run in 50 s instead of
71 s of CPU time, with every printed figure the same. The slice decks, which
start from a supply ramp, ran only about 6% faster with KLU (170 against 181 s
of wall time for one tt run beside others) and moved the cancellation without
mismatch by 0.2 dB, so they keep the default solver, as does tia_loop, which
gained nothing.
