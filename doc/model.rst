Slice model
===========

The slice model (model/kilnull_slice_model.sv) is a real-number SystemVerilog
description of the loop, stepped every 0.25 ns in Icarus Verilog. It carries
the records that are too long for transistors: tracking-range acquisition,
which takes ten times the fast range, and the sweeps of leakage level, phase
and reference amplitude. Every parameter comes from transistor runs of the
blocks at the corner in question, made by the model bench in the same
sign-off run.

Equations
---------

For each channel k (I and Q), with v_k the channel's reference tone:

.. code-block:: text

   i_k    = g1(w_k) v_k(t - tau_1) + g3(w_k) v_k(t - tau_3)^3      VGA
   i      = i_leak + i_I + i_Q                                     summing node
   dy/dt  = 2 pi f_p (Z i - y),  r(t) = y(t - tau_tia)             TIA
   r_hp   = high-pass of r at f_hp                                 follower coupling
   c_k    = a_f r_hp sgn(v_k(t - tau_c)) + V_off                   chopper correlator
   dw_k/dt = K_m (c_k - V_os,m) - |K_m| w_k / A_m                  integrator, range m

g1 and g3 are interpolated linearly in a table against the differential
weight. Because the correlator multiplies by a true square wave, the VGA's
third-harmonic current reaches the weights through the square wave's third
harmonic, weighted by 1/3, as it does on transistors. Clear holds both weights
at exactly zero, and a range change keeps them. The model changes its rate at
once, where the circuit anneals for 10 to 15 us after a change to tracking, so
the model's records after a change are not the circuit's (slice_desired
carries those). The model stops with an error
on any unknown control input and on any value that is not finite.

Characterisation
----------------

The model bench (model/characterise.tcl, bench ``model`` in
signoff/kilnull.toml) runs four decks at its corner through the header and
netlist that signoff supplies, so the correlator and the integrator are the
merged extraction of their layouts, as in the slice benches.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Deck
     - Circuit
     - Parameters
   * - model/char_vga.sp
     - bias, both VGAs with the I weight held by the bench, TIA with the
       receiver source and estimated correlator inputs
     - g1 and g3 at 15 weights from -0.5 to 0.5 V, tau_1, tau_3, and Z, f_p
       and tau_tia fitted to the transimpedance at 5 and 15 MHz
   * - model/char_correlator.sp
     - bias, TIA, both correlators, integrators held in clear as the load,
       supply ramp of 0.2 us
     - a_f, f_hp and tau_c from a tone in phase and inverted, V_off with no
       tone
   * - model/char_integrator_dc.sp
     - bias, one integrator in each range with a VGA's weight inputs as load,
       a fiftieth of the weight fed back by the bench
     - A and V_os per range, read at the OTA's own inputs
   * - model/char_integrator_rate.sp
     - as above, a 10 mV input step through 2 kOhm
     - K per range, from the slope less the drift before the step

The parameters land in model.params in the run folder. The bench then runs
the model at the slice bench's input (32 uA at 30 degrees from I, 400 mVppd):
a fast-range acquisition as long as the slice bench's fast range (2.4 us),
with and without g3, for the agreement, and 25 us from the release in each
range, for the two settling times of the ratio. Beside the characterisation
decks it runs the transistor slice without mismatch to the end of the fast
range. It prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - settle_ratio
     - model: tracking-range settling time over fast-range settling time
   * - cancel_error_db
     - model against transistors: difference of the fast-range cancellation
   * - model_cancel_db
     - model: fast-range cancellation
   * - model_cancel_no_hd3_db
     - model: the same with the VGA's third-harmonic current removed
   * - model_settle_fast_us, model_settle_track_us
     - model: settling to within 1 dB of the final residual, from the release
   * - slice_cancel_db, slice_settle_us
     - transistors: the slice's own figures in the same run

Cancellation and settling are measured on the model's record with the same
Tcl procedures as the slice's (measure/waves.tcl).

Running the model by hand
-------------------------

``tclsh model/run.tcl -params FILE -work DIR`` runs one acquisition and
prints model_cancel_db and model_settle_us. Its options set the leakage level
(-leak_ua) and phase (-leak_phase_deg), the reference amplitude (-ref_vppd),
the release, the time in the fast range and the stop time. ``make sweeps``
runs the model at every corner from the parameters of the last sign-off run
and writes doc/sweeps.rst and doc/sweeps.csv.

In the sweeps of the clean-clone run of commit 387cb5f, every point that
misses a limit lies where the leakage's I component approaches the VGA's
full-scale current, which scales with the reference amplitude (about 39 uA
per side at 400 mVppd at tt): leakage of 40 uA and more at 400 mVppd, and the
strong tone with references of 300 mVppd and less. At the strong tone's level
the model cancels by 61.6 dB or more at every leakage phase and corner. Below
it the cancellation falls with the level, because the residual floor that the
correlators' offset sets is fixed, down to 26.7 dB at 0.4 uA (40 dB below full
scale), where no row of the specification applies.

The model's own testbench, tests/model/kilnull_model_check.sv, is run by
``make test``. It checks the decay rate against the loop's rate in both
ranges, the finite-gain floor against the integrator gain, that a reversed
loop sign diverges, that clear holds both weights at zero, and that unknown
controls, values that are not finite and malformed parameter files stop a run.
