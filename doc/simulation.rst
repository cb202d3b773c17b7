Simulation settings
===================

Every run uses gear integration with a relative tolerance of 1e-4, from the
[spice] options of the sign-off configurations. The slice decks (slice,
slice_weak, slice_track, slice_desired and the model bench's own slice run)
lower it to 1e-3 and add a 2 ns step limit in their control block
(benches/slice_control.inc), and all but slice_desired add KLU (Design
failures, section Slice, entry KLU with a 2 ns step stopped a desired-tone
run), because they dominate the sign-off run and the figures of their
mismatch samples do not move with these settings.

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

Operating point in place of the power-up
----------------------------------------

The slice decks used to ramp the supply over 0.2 us with uic and hold clear
until 3.0 us, so the first 3 us of every record only powered the slice up,
which the startup bench already shows. They now start from a DC operating
point, with a constant supply, clear high and fast at its deck's level from
time zero, and release clear at 0.8 us (slice_desired at 1.2 us). The fast
range and tracking keep their lengths.

The operating point comes from dynamic gmin stepping, then from source
stepping, and ngspice's transient fallback is switched off (optran), so a run
without an operating point stops with an ngspice error and gives no value.
Every tone starts 16.7 ns into its cycle, where the leakage crosses zero,
with every phase between the tones kept. The operating point then leaves the
followers' coupling capacitors at the TIA output's mean, and neither limiter
starts exactly balanced, which had left the I integrator's inputs without a
DC path (Design failures, section Benches). A 1 pS shunt from every node to
ground (gshunt) took two runs through that had stopped at refip. The record
holds the TIA output common mode (outcm), and the deck writes no record unless
it stays within 0.3 V of 1.8 V over the whole transient, which rules out the
TIA's latched state with both outputs at vss. No sign-off bench now powers the
whole slice up with its tones present. The startup bench powers the
self-biased blocks up alone, and the last records of the whole slice's
power-up, with and without a desired tone, are those of the clean-clone run of
commit 3b9a2a9.

The change was compared with `signoff sim signoff/kilnull.toml slice
slice_weak slice_track slice_desired --samples 3`, once on the netlists and
decks of commit 3b9a2a9 and once with the decks of commit bd9fdbe (slice_desired
then still with KLU, and so not compared). The two netlists differ only in the
anneal node's capacitor, which the fast range does not see, so the fast-range
figures compare the decks, while the range-change figures also carry the
slower anneal. The table gives the largest change of each figure.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Figure
     - mismatch samples
     - runs without mismatch
   * - cancel_db of slice and slice_weak
     - +0.08 dB (slice_weak, ff_hot sample 2, 30.28 to 30.36 dB)
     - -0.35 dB (slice, tt, 66.18 to 65.83 dB)
   * - settle_us
     - +0.10 us (slice, tt sample 2, 0.99 to 1.09 us)
     - +0.29 us (slice, ss_cold, 1.38 to 1.67 us)
   * - track_cancel_db of slice and slice_weak
     - -0.13 dB (slice_weak, tt sample 2)
     - -0.34 dB (slice, ss_cold)
   * - switch_cancel_db of slice and slice_weak
     - -0.41 dB (slice, ff_hot sample 2, 45.13 to 44.72 dB)
     - +0.90 dB (slice, ss_cold)
   * - ringing_pct
     - +1.38 % (slice_weak, ss_cold sample 3, 1.00 to 2.38 %, no row);
       slice +0.12 %
     - +0.05 %
   * - power_mw, weight_step_mv
     - 0.002 mW, 0.05 mV
     - 0.001 mW, 0.011 mV
   * - slice_track cancel_db
     - -1.68 dB (tt sample 1, 34.00 to 32.32 dB)
     - -1.01 dB (ff_hot, 36.45 to 35.44 dB)
   * - slice_track half_travel_us
     - +0.03 us
     - +0.03 us

Every row keeps its verdict. The worst figures of the rows judged on the
samples moved by at most 0.26 dB and settling from 1.02 to 1.09 us against
2 us. The rows judged without mismatch moved by at most 0.35 dB but for the
fall in tracking (28.16 to 27.55 dB against 20 dB). The run without mismatch
at ss_cold still settles 0.29 us later. Its residual sits near -65 dB, where
the 1 dB band is a few microvolts (section KLU and the 2 ns step limit), and
no row judges settling on it. A first version that started the tones at the
I reference's zero crossing, as the power-up decks did, left the coupling
capacitors at the leakage's value at time zero, and the samples' worst
settling moved from 1.02 to 1.28 us (Design failures, section Benches).

Measured from /proc beside other work, a slice run took 116 s of CPU time on
average against 153 s from the power-up, slice_weak 112 against 123 s and
slice_track 130 against 146 s.

Record lengths
--------------

slice and slice_weak release clear at 0.8 us, run the fast range for 2.4 us
until 3.2 us and track until 5.0 us. The fast range of slice and slice_weak
was 3.0 us long at first. The worst settling time in the sign-off runs was
1.28 us (ss_cold sample 3, from the power-up), and on the records of the
longer fast range the one-cycle residual without mismatch moved by less than
0.1 dB between 2.4 and 3.0 us after the release (0.2909 and 0.2913 mV at tt,
0.3205 and 0.3172 mV at ss_cold, read from the slice bench's records of
`signoff sim`). slice_track tracks for 5 us from its release and ends at
5.8 us. The readiness check sits 0.6 us before the release in these decks,
and the post script takes the release from its -release option.

slice_desired reads the levels before the release over a 1 us window, and it
releases at 1.2 us so that the window starts 0.2 us after the transient. The
fast range runs 2.4 us to the change at 3.6 us. Tracking runs 18 us, to
21.6 us, because the fade switch falls below 0.1% of its on conductance about
13, 16 and 10 us after the change at tt, ss_cold and ff_hot, and the record
ends 3 us after the return to the fast range, at 24.6 us. slice and
slice_weak read the first 1.8 us of the anneal and not the tracking range at
rest, which slice_track and integrator_anneal read.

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

The table gives each bench's and each planted fault's ngspice CPU time in the
clean-clone .ci/run of commit ccfba93 (164.4 CPU-minutes of user time by GNU
time, 22.6 minutes on 8 cores). It was read from /proc while that run ran, by
adding up the CPU time of every ngspice process by the run folder that it
worked in, so the model bench's Icarus runs and the post scripts are not in
it. The table adds up to 154.3 minutes. The rest, about 10 minutes, went to
those, the tests, signoff's own processes, DRC, LVS and the extraction of the
drawn cells.

.. list-table::
   :header-rows: 1
   :widths: 24 46 10 20

   * - Configuration
     - Bench or planted fault
     - Runs
     - CPU minutes
   * - kilnull_desired
     - slice_desired
     - 3
     - 33.0
   * - kilnull
     - slice
     - 12
     - 23.1
   * - kilnull
     - slice_weak
     - 9
     - 17.2
   * - kilnull
     - model
     - 3
     - 15.7
   * - kilnull
     - fault range_switch_wrong_phase (model)
     - 3
     - 13.0
   * - kilnull
     - integrator_loop
     - 9
     - 9.6
   * - kilnull
     - vga
     - 12
     - 9.1
   * - kilnull
     - slice_track
     - 3
     - 5.8
   * - kilnull
     - tia_loop
     - 9
     - 5.7
   * - kilnull
     - fault fast_pin_tied_high (slice_track)
     - 3
     - 5.5
   * - kilnull
     - startup
     - 9
     - 5.1
   * - kilnull
     - fault startup_gate_wrong_node (startup)
     - 9
     - 3.4
   * - kilnull_integrator
     - integrator
     - 3
     - 2.3
   * - kilnull_correlator
     - correlator
     - 3
     - 2.2
   * - kilnull
     - noise
     - 9
     - 1.7
   * - kilnull_integrator
     - integrator_anneal
     - 3
     - 1.0
   * - kilnull_integrator
     - fault anneal_bias_on_ground (integrator_anneal)
     - 3
     - 0.9

slice_desired's record grew from 13.4 to 24.6 us for the longer anneal and
the return to the fast range, and without KLU each run takes about
10 CPU-minutes, 11 beside the slice configuration's runs. The operating point in place of the power-up cut the other
slice decks by 10 to 25%. The clean-clone run of commit b34c86b, with the
three configurations each on every core, had taken a quarter more CPU time
for the same benches, so `make check` gives each drawn block's
configuration one core.

Order of the runs
-----------------

signoff starts a configuration's runs in the order of its rows, and starts as
many at once as it has jobs. The rows of the locked limits come first,
whatever the order of the included files: with the project's rows moved into
a file included before the limits (commit bbcbb2c), the clean-clone run still
started the sample runs of the locked rows first, and it was stopped after
9 minutes. In the clean-clone run of commit fb08e5a (read from the run
folders' file times) the slice configuration's rows' stage took 1472 s on
8 cores. slice_desired's three runs, the longest at about 10 minutes each,
started 793 s in, and from 835 s on they were the only runs left, so five
cores stood idle for the last 636 s. The runs of that stage add up to 8370 s
of run time (each run's first to last file time), 1046 s on 8 cores if none
waited. The planted faults run after the rows, in 400 s, as long as the
model bench's three runs under the fault range_switch_wrong_phase.

Three changes shorten what comes before and after slice_desired's runs:

- The model bench's correlator deck, the longest of its four
  characterisation decks, runs with KLU and keeps its 0.5 ns step limit:
  132 s of CPU time against 163 s at tt (`ngspice -b` on the deck that the
  sign-off run of fb08e5a wrote, alone on the machine), with the offsets that
  it reads within 0.7 uV of the default solver's. With KLU and a 2 ns limit
  the offsets had moved by 16 uV (Design failures). At every corner
  (`signoff sim signoff/kilnull.toml model -j 3`) track_ratio read 9.38, 9.31
  and 9.50 and model_agreement 0.09, 0.15 and 0.57 dB at tt, ss_cold and
  ff_hot, against 9.36, 9.36 and 9.48 and 0.13, 0.20 and 0.34 dB in the
  sign-off run of fb08e5a.
- The model bench then runs its four model runs side by side, each writing
  its own record, instead of one after another. Alone on the machine at tt
  the bench took 149 s against 178 s (`signoff sim signoff/kilnull.toml model
  --corner tt`), with every printed figure the same. The planted fault
  range_switch_wrong_phase runs this bench at every corner, and its three
  runs had ended the faults' stage.
- `make check` runs the tests and the two drawn blocks' configurations at
  niceness 5, so that they take less from the slice configuration's first
  runs and more of the cores that it leaves idle at its end. At normal
  priority, in the clean-clone run of commit bbcbb2c, the tests ended after
  1.5 minutes and the correlator's and integrator's configurations after 4
  and 8, each on one core; at niceness 5 they still end well before it: in the
  clean-clone run of commit ccfba93 the correlator's configuration ended
  after 15 minutes (its DRC took 713 s there, against 66 s at normal
  priority in the run of fb08e5a) and the integrator's after 20 minutes.

These three changes cut the wait before slice_desired's runs and the
faults' stage. In the clean-clone run of commit c341cda they started
706 to 742 s in, the rows' stage took 1457 s and the faults' stage 319 s,
and the whole run 1787 s, 13 s inside the 30 minutes aimed at. The runs
themselves, 670 s at ff_hot alone on the machine, still ended the stage.

slice_desired and its row range_change_desired therefore moved into a
configuration of their own, signoff/kilnull_desired.toml, which `make check`
runs with three jobs beside the slice configuration from the start. It
simulates the same netlists: both configurations include the slice's cells
from signoff/slice/cells.toml, and its corners are a copy of the locked
ones, which tests/config/configs.test holds equal. In the clean-clone run of
commit ccfba93 the three runs took 33.0 CPU-minutes and ended after 1100 s,
the slice configuration's rows' stage took 1040 s and its faults' stage
304 s, and the whole run 1355 s and 164.4 CPU-minutes, against 160.7 for
c341cda: the runs side by side cost a little more CPU time each.

slice_desired itself stays without KLU. In 5 minutes, six runs side by side,
KLU with a 1.5 ns limit reached 11.0 to 11.9 us at the three corners and KLU
with 1 ns 9.5 to 9.6 us, where the default solver with 2 ns averages 10.9 us
(678 s for 24.6 us at tt), so neither is cheaper, and a 4 ns limit without
KLU took as long as 2 ns at ss_cold (661 s) and stopped at tt and ff_hot with
"timestep too small" at refip (trial runs on the decks of the sign-off run of
fb08e5a, 0 degrees). With
the trapezoidal rule and the 2 ns limit the runs took 40% less CPU time, but
the fast range's residual without mismatch moved from 0.31 to 0.57 mV at
ff_hot (cancel_db 66.10 to 60.77 dB), and with it the row's figure, so the
decks keep gear integration.

integrator_anneal step limit
----------------------------

integrator_anneal reads the tracking rate 18 us after the change, where it
read it 10 us after before the anneal node grew to 1 pF. Its 1 ns step limit
was raised to 5 ns, which the bench's slow waveforms allow: anneal_rc_ratio
read 10.473, 10.433 and 10.469 at tt, ss_cold and ff_hot with either limit,
and the three runs took 78 s of CPU time with 5 ns against 348 s with 1 ns
(`signoff sim signoff/kilnull_integrator.toml integrator_anneal` on commit
dbbb654, beside other work).

Clean-clone runs
----------------

Each change is judged on the worst of its clean-clone runs (`.ci/run` in a
fresh clone with an empty HOME and ../shared beside it, timed by GNU time on
the 8-core development machine, CPU time as user time). The README gives the
latest.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Commit
     - Wall time
     - CPU time
     - What changed
   * - ca36229
     - 1546 s
     - 187 min
     - the signed-off specification, before the range-change work
   * - b34c86b
     - 1917 s
     - 193.4 min
     - slice_desired and the annealed change, every configuration on all
       cores
   * - b0d4756
     - 1491 s
     - 154.6 min
     - the slice configuration on all cores but one and each drawn block's
       on one
   * - deced4c
     - 1650 s
     - 162.6 min
     - documentation only, same values as b0d4756
   * - 5b1c9a9
     - 1684 s
     - 168.8 min
     - documentation only, same values as b0d4756
   * - 3b9a2a9
     - 1428 s
     - 142.8 min
     - README only
   * - bd9fdbe
     - 2008 s
     - 168.2 min
     - the range change on triangular windows, the 1 pF anneal, slice
       records from an operating point, the slice configuration on seven
       cores
   * - fb08e5a
     - 1892 s
     - 166.4 min
     - the slice configuration on every core and range_change_desired first
       among the project's rows, same values as bd9fdbe
   * - f8ed0f8
     - 2363 s
     - 183.1 min
     - documents only after fb08e5a, same verdicts; every stage slower
   * - c341cda
     - 1787 s
     - 160.7 min
     - the model bench's correlator deck with KLU and its model runs side by
       side, the tests and the drawn blocks' configurations at niceness 5;
       same values as fb08e5a but for the two model rows
   * - ccfba93
     - 1355 s
     - 164.4 min
     - slice_desired in a configuration of its own beside the slice's, with
       the same values as c341cda
   * - 3a1d673
     - 1188 s
     - 141.0 min
     - documents only after ccfba93, same values and verdicts
   * - 23260c9
     - 1343 s
     - 161.6 min
     - a variable renamed in the datasheet generator, same values and
       verdicts
   * - c64b769
     - 1203 s
     - 147.4 min
     - comments, documents and model::figures shared by the model's runner,
       same values and verdicts
   * - 0694fa1
     - 1179 s
     - 144.0 min
     - documents, and the datasheet generator's settling paragraph with its
       test, same verdicts and the same figures in every datasheet table
   * - 4016d52
     - 1263 s
     - 152.6 min
     - documents only after 0694fa1, same verdicts and the same figures in
       every datasheet table

The same work varied by about 15% from run to run on this machine. With the
drawn cells each transistor a finger, a slice run at tt was about three times
slower than on the merged extraction, which is why the slice simulates the
merged extraction.
