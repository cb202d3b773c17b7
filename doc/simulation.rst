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
