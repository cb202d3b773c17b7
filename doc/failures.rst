Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
went in. The figures are from block testbenches run by hand on the schematic,
at the corner named in each heading. Most of those were scratch decks outside
the project, so their runs are not kept; the figures of the fixed design are
in the README, from the sign-off run.

Bias
----

Beta multiplier held at 2.6 uA (tt)
  The PMOS mirror's diode sat on the wrong branch, behind an extra NMOS
  cascode, so the loop had almost no gain. The diode was moved onto the branch
  of the degenerated NMOS, which gives the usual beta multiplier, and the core
  came up at 10.2 uA.

V_GS multiplier starved its own device (tt)
  The first common-mode references were V_GS multipliers on rppd dividers.
  The dividers drew 13 uA from a 10 uA branch, so the device ran in weak
  inversion and V_ocm came out at 1.30 V instead of 1.8 V. Both references
  became two stacked diode-connected NMOS devices, sized for 1.81 V and 2.21 V.

Integrator
----------

PMOS cascode in triode (tt)
  The cascode gate diode was too weak, so the top cascode kept only 0.39 V of
  V_SD against 0.41 V of overdrive. The OTA gain collapsed to about 3 and the
  virtual ground followed the input. The diode was widened so the top sources
  keep about 0.3 V and the cascode is well into saturation.

OTA too slow for the loop (tt)
  With a 20 uA tail the OTA had about 3 MHz of gain-bandwidth into its 6 pF
  load, so the integrator lost 20 degrees at 1 MHz and the fast-range time
  constant came out 46% long. The tail went to 80 uA and the input pair to
  96/2 um in weak inversion. The integrator now loses 7 degrees at 1 MHz and
  the rate is within 9% of R_i C_i.

Common-mode margin of 48 degrees in tracking (ff_hot)
  The first integrator_loop runs gave 48 degrees of common-mode margin in the
  tracking range at ff_hot. The fixed C_i units went from the outputs to the
  shared idle node, which for the common mode is a floating 2 pF, and in
  tracking the bank joins the virtual grounds, whose common mode no node
  holds. The output common mode was then lightly loaded and its loop crossed
  near 13 MHz. The fixed units now go to vss, which changes nothing for the
  differential signal and gave 55.8 degrees in tracking and 71 degrees in
  the fast range at ff_hot and 85 C on the schematic.

VGA
---

Full-scale current 14% low (tt)
  Body effect lowers the bottom pair's gain as a source follower, so 0.2 V
  peak across R_S gave 34.7 uA instead of 40 uA. R_S was cut from 4.17 kOhm
  to 3.52 kOhm.

DC imbalance of 3 to 7 uA per side into the TIA node (tt)
  The load mirror's diodes ran at about 0.8 V of V_DS while the tails and the
  centre sink ran at about 0.37 V, so the loads delivered more than the quad
  drew. The tail and sink rppd were shortened by 3%.

Mismatch DC up to 6.5 uA (ff_hot, samples)
  The centre sink's diode was small (10 um^2) with only 0.08 V of
  degeneration. A 20 um^2 diode and a 480 um wide sink with 0.1 V of
  degeneration brought the worst of 12 samples to 3.9 uA.

Tails near triode (ff_hot)
  The tails kept 0.28 V of V_DS against 0.26 V of V_DSsat. They were widened.

Noise above its budget line (ff_hot, 85 C)
  The plan allows about 2.7 pA/rtHz for one VGA at full scale. Split tails
  alone gave 3.3 pA because tail headroom at ff_hot caps the tail rppd at
  1.7 kOhm. A centre-tapped R_S with a common sink, whose noise is common
  mode, gave 2.85 pA, and a larger bottom pair gave 2.83 pA. Body effect
  raises the R_S noise by about 1.22, and the load rppd is capped by headroom,
  so the block stays 5% over its budget line. The specification's noise row
  (10 pA at the TIA node) keeps a wide margin.

TIA
---

Start-up latch (ss_cold)
  At the first operating point both outputs sat at vss, which pulled the
  inputs down through R_F and starved the input pair. The first-stage loads
  now take all their current from the common-mode loop, and 2.5 uA pull-downs
  turn the output stage on. From the latched state the cell recovers within
  0.5 us, where without the pull-downs it stayed at 0.14 V.

Differential margin of 26 to 30 degrees with an open source (tt)
  With C_F = 0.12 pF and R_z near 1/gm of the output stage, R_F alone set
  the feedback pole. Raising C_F to 0.38 pF restored 53 degrees but cost
  15 degrees of phase at 5 MHz. The fix was a large R_z (2.9 kOhm, zero near
  130 MHz) with C_c = 0.49 pF and C_F = 0.15 pF: at least 56 degrees with an
  open source at every corner, and 8 degrees at 5 MHz.

5 MHz phase read too low (tt)
  The bench first divided by the current through the 2 kOhm source, which
  hid the op amp's lag (-3.7 degrees). It now divides by the Norton current,
  which is what the VGA currents see, and reads -6.5 degrees.

Op-amp noise of 8.7 nV/rtHz (tt)
  Input-pair flicker noise and the PMOS loads dominated. The input pair went
  to 64/0.8 um and the loads got 1 kOhm of rppd degeneration: 6.6 nV/rtHz.

First-stage loads in triode (ff_hot)
  2 kOhm of load degeneration dropped too much at 1.6 times the bias current.
  It became 1 kOhm, which leaves 0.28 V of margin.

Output common mode 1.84 V (ff_hot)
  The common-mode loop had too little gain, and its 2/1 um error pair put its
  tail node in triode. Widening the pair alone cut the common-mode margin to
  45 degrees. The error amplifier's diodes now carry twice the current, with
  a load-to-diode ratio of 3: output common mode within 10 mV of vocm and at
  least 54.9 degrees of margin.

Operating point at -40 C
  Newton iteration fails from a zero start and ngspice falls back to a short
  transient, which is a power-up of the cell. The TIA benches check that the
  outputs came up at vocm and print no figure otherwise.

HD3 floor of -70 dBc in a scratch check
  The DFT window repeated its last sample, which set a false floor. The last
  sample is dropped, and the result agrees with ngspice's fourier.

Correlator
----------

Limiter offset of 3 mV sigma per phase (tt)
  The PMOS diode loads (4 um^2) and second-stage pairs (2 um^2) were small
  behind a first stage with a gain of only 2.8. Loads of 18 um^2 and second
  pairs of 8 um^2 with 16 um^2 mirrors brought it to 1.7 to 2.0 mV.

Delay of 11.4 ns (ss_cold)
  The larger devices slowed the first stage's output pole and the second
  stage, which must swing 1.3 V after each zero crossing. Both stages now run
  80 uA, and the followers went from 150 to 120 uA to hold the block near
  0.5 mA. The delay is 6.4 ns at ss_cold.

Phases switching 1.2 mV apart (tt)
  The second stage's balance point (vdd - 1.22 V) sat below the first
  inverter's threshold. Doubling the mirror PMOS moved it to vdd - 1.05 V,
  which left 0.3 mV at tt and 0.9 mV at ff_hot.

Slice
-----

Range change stepped the weights by 8 to 17 mV (every corner, samples)
  A diagnostic rerun of the slice at tt (sample 1, inner integrator nodes
  saved) showed why. VGA DC mismatch left -89 mV of differential DC at the
  TIA output. The DC-coupled correlator chopped it into a 5 MHz square wave of
  about 70 mV at the integrator input, so in the fast range each weight
  carried a 35 mV peak-to-peak triangle around its mean. When the bank joins
  the virtual ground, charge conservation makes the new mean weight equal to
  the weight at that instant. The I weight was 8.8 mV below its mean at
  6.0 us and settled 8.7 mV low, and the lowest one-cycle cancellation after
  the change was 24.4 dB. The step depends on the offset and the ripple's
  phase, not on the tone, which is why the weak tone stepped as far. The
  13 mV common-mode step at the virtual grounds (the diode copy sat below
  their level) was real but did not move the weights. The followers are now
  AC coupled (2 pF, first with 400 kOhm to vocm), the idle bank plates sit on
  the mean of the integrator's own inputs, and the range phases break before
  they make. In the same rerun the step fell to 0.53 mV and the lowest
  cancellation after the change rose to 44.2 dB.

Slow settling without mismatch after the coupling (tt)
  With 400 kOhm behind the 2 pF coupling capacitors the run without mismatch
  settled in 2.29 us. Its record held a 0.65 mV DC at the TIA output that
  decayed with about 0.6 us, close to the coupling's 0.8 us, and the
  residual wandered by 0.03 mV until past 6 us. The cause was not proven
  further. With 200 kOhm the same run settled in 1.50 us.

Per-side idle taps made a slow settling tail (tt)
  A shared idle node still leaves 0.75 of the OTA's offset as a step, so each
  bank plate was given its own tap (100 kOhm and 2 pF) from its own input,
  whose mean includes the offset. The step fell to 0.2 mV, but in the fast
  range the bank couples each weight's travel into its tap, and that charge
  flows back into the integrator input with the tap's 0.5 us time constant.
  The residual then decayed with a 0.6 us tail, settle_us rose to 1.85 us with
  mismatch, and the run without mismatch never settled within 1 dB. A 25 kOhm
  and 0.3 pF tap settled faster but fed the chopped input through the bank
  into the weights (ringing_pct 0.74 to 0.87). Both were dropped for the
  shared tap, whose bank currents cancel on the one node.

Range change froze a desired tone's ripple (slice_desired, tt)
  A receiver's own signal 1 MHz from the leakage sits inside the fast
  range's notch, so the weights follow it (the Q weight by about 18 mV of
  1 MHz ripple). The hard change kept the integrator's charge, so tracking
  started from whatever instant of that ripple it met and removed the error
  only at the tracking rate. In slice_desired at tt (network as at ca36229,
  without mismatch) the lowest 1 us window after the change read 23.12 dB
  against 65.80 dB before it, and 4 us later 45.0 dB. The change now anneals.
  At the edge a third input path (half a segment of R_i and two switches,
  54 kOhm) joins together with the bank, so the input resistance falls to
  R_i/4 as the capacitance rises to 4 C_i, R C does not move and nothing is
  frozen. The path's last switch is then turned off by its gate, which a
  1/56 copy of the OTA's bias discharges from 0.5 pF at about 0.3 V/us, so
  the rate falls to the tracking rate over about 6 us at tt.

Annealed change still costs about 20 dB (three attempts, slice_desired, tt)
  The project's row asks for a cost of at most 10 dB. The attempts, each a
  slice_desired run at tt without mismatch with the correlator and OTA
  extracted:

  1. A whole segment of R_i and a 0.5/4 um switch, anneal of about 6 us,
     network from its schematic: 22.86 dB.
  2. The same with 1.06 pF on the anneal node, anneal of about 12 us, record
     to 19.4 us: 15.85 dB.
  3. Half a segment and a 0.5/4.9 um switch, so the switch is a larger part
     of the path and it fades more linearly, network from its schematic:
     22.26 dB. Centred at tt with a
     0.5/4.5 um switch and drawn, this is the design, at 20.02 dB (15.74
     and 21.87 dB at ss_cold and ff_hot, clean-clone run of commit b0d4756).

  The residual that the anneal adds falls roughly as the inverse of the
  anneal's length, and a linear model of the loop read with the same windows
  says the same. While the notch narrows, the desired tone at the output
  rises by about 1.6 dB (from 1.1 dB of loss in the fast range to 0.5 dB of
  gain at the end) and the weights' 1 MHz ripple shrinks, and a 1 us
  rectangular window reads a tone whose level moves within it partly as
  5 MHz. Scaled from attempts 1 and 2, on top of the 3.9 dB that the change
  costs at tt without a desired tone, 10 dB would need an anneal of about
  40 us, with slice_desired records near 50 us at every corner, so the row
  stays in signoff/pending with its best figure.

Desired tone lifted during the anneal (slice_desired, every corner)
  Read window by window, the 4 MHz tone of slice_desired rises while the
  anneal passes through the intermediate rates, to 1.35, 1.30 and 1.44 dB
  above its level before the release at tt, ss_cold and ff_hot, about 5 to
  6 us after the change, and ends 0.53, 0.47 and 0.58 dB above it (clean-clone
  run of commit b0d4756). With the hard change it ended about 0.5 dB above as
  well. The loop lifts a tone 1 MHz below the reference instead of notching
  it at those rates. This was not worked on.

One-microsecond windows read the desired tone's movement as leakage (slice_desired, every corner)
  The row range_change_desired first read the strong tone after the change on
  1 us rectangular windows. Such a window holds whole cycles of 4, 5 and
  6 MHz, so it rejects the desired tone and its image only while their levels
  stand still. Through the anneal the desired tone at the output rises by
  about 1.6 dB and the weights' 1 MHz ripple shrinks, and the window read that
  movement as 5 MHz. On the same records (network of commit 3b9a2a9 with
  0.5 pF on the anneal node, slice_desired with the return to the fast range)
  the lowest cancellation after the change read 45.35 and 42.65 dB on 1 us
  windows and 58.06 and 53.86 dB on triangular 2 us windows at tt and ff_hot.
  The strong tone after the change is now read on the triangles, two 1 us
  windows convolved, whose double zeros at 4 and 6 MHz reject a tone whose
  level moves linearly inside them, and the row takes the cost at the worst
  phase of the desired tone. The 1 us figures are still printed beside them.

Anneal shortest at ff_hot (slice_desired, ff_hot)
  Read on the triangles, what the anneal left after the change's first
  microsecond reached 0.69 mV at tt and 1.60 mV at ff_hot (largest
  difference from the residual before the change, same runs as above), a
  cost of 14.64 dB at ff_hot. The anneal node was discharged by a 1/56 copy
  of the OTA's bias, which follows the bias core and rises at ff_hot, into
  0.5 pF of MIM, which falls there, so the ramp ran at 0.27, 0.17 and
  0.43 V/us at tt, ss_cold and ff_hot and the fade was shortest at ff_hot. A
  first-order model of the loop, with the fade switch's measured conductance
  against its gate, showed that what the fade leaves falls faster than the
  inverse of its length once the ramp is slow against the switch's own
  turn-off, which spreads from 30% to 1% of its on conductance over about
  0.55 V of gate and so ends the fade smoothly. The anneal node now has
  1 pF. The ramp runs at 0.147, 0.093 and 0.232 V/us, the switch falls to 1%
  of its on conductance 12.1, 14.8 and 9.5 us after the change (network
  alone, schematic), and what the anneal leaves fell to 0.27, 0.24 and
  0.32 mV (slice_desired at every corner on commit dbbb654). The slowest
  corner anneals 1.56 times as long as the fastest, more than the 1.3 aimed
  at. A ramp current set by a resistor from vdd would come to about 1.3 by
  hand, but it was not built, because the cost is now set by the kick at
  the change below, and it would add a reference and some 0.5 mm of rppd to
  each network.

Kick at the change with a desired tone (three attempts, slice_desired, every corner)
  The desired tone reaches the integrator inputs chopped (about 40 mV), and
  the OTA, which drives the fixed C_i, the idle bank and the VGA gates, then
  leaves about 3 mV of differential ripple on its virtual grounds, against
  0.03 mV without the tone. At the change the bank's plates leave vcm for the
  virtual grounds, 3 C_i takes the instantaneous difference as charge, and
  the weights step by about 2 mV, which the joined path removes at the fast
  rate in about 150 ns. A triangle centred on the change reads 1.25 mV of
  5 MHz from it and the first triangle 0.85 mV, against 0.16 mV without the
  tone (trial deck at tt on commit dbbb654, saving the virtual grounds). This
  sets the row's cost. The attempts, each a slice_desired run without
  mismatch:

  1. The slower anneal above. What the anneal leaves fell by 2.5 to 5 times
     and the kick stayed, so the cost moved from 11.10 and 14.64 dB at tt and
     ff_hot to 11.33, 9.80 and 11.03 dB at tt, ss_cold and ff_hot (commit
     dbbb654). This is the design.
  2. 50 kOhm of rppd in series with each bank join switch, so that the plate
     takes a low-passed copy of the ripple rather than its instant value:
     18.22 dB at tt. The error after the join grew to 2.4 mV and lasted about
     1 us, most likely because the bank then joins more slowly than the input
     path, so the rate runs ahead of R_i C_i for a while.
  3. 200 kOhm in the same place: 20.30 dB at tt, with an error of 3.0 mV
     lasting about 2 us, and the tracking range's notch of the desired tone
     changed from 0.53 dB of lift to 0.58 dB of loss.

  The kick's size follows the ripple's value at the change, so it depends on
  the desired tone's phase there: at ff_hot the triangles read a cost of
  12.7 dB with the tone at 181 degrees, against 11.03 dB for the row's
  figure at the bench's phase (Design review, B33). On the decks that start
  from an operating point, where the change meets the desired tone at
  another phase, the row reads 10.23, 13.67 and 7.66 dB at tt, ss_cold and
  ff_hot (clean-clone run of commit fb08e5a). There the kick reads 0.73 and
  1.26 mV on the first triangle at tt and ss_cold, and what the anneal leaves
  0.32, 0.19 and 0.44 mV, 4.0 to 7.6 dB. The row stays in signoff/pending
  with its best figure. Removing the kick needs a join that moves the bank's
  plates from vcm to the virtual grounds over a time long against the 1 MHz
  offset, with the input path joining in step so that R C holds. That
  changes the integrator's architecture and needs its own review before it
  is built.

Mismatch samples moved when the network grew (every corner)
  After the annealing path was added, the fast-range cancellation of the
  mismatch samples read 41.5 to 49.7 dB for the strong tone and 20.5 to
  30.3 dB for the weak one in the clean-clone run of commit b0d4756, against
  45.3 to 58.3 and 25.5 to 38.1 dB on the netlists of commit ca36229 (the
  solver comparison of Simulation settings, as committed), while the runs
  without mismatch kept 64.9 to 66.2 dB. The fast range does
  not see the path, whose join switch is open there. The new devices take
  their own draws from the fixed seeds, so the devices after them, the
  integrators among them, now get other draws. With the same draws and the
  path's join switches held open, a schematic run gave the same fast-range
  cancellation (41.92 dB, tt sample 2, with and without the path). The
  rows keep margins of 16.5 and 8.5 dB.

Layout
------

These were met while drawing the correlator in Magic and running the kit's
KLayout rules and LVS on it.

Gate bar too close to the contact strips
  With conn_gates set, the generator's Metal2 gate bar sits 0.15 um from the
  source and drain strips (M2.b). The gates are joined by hand instead, on a
  Metal3 bar over the contacts or a Metal2 bar above the guard ring.

Guard ring too close to a gate without its bottom contact
  Dropping the bottom gate contact brings the guard ring close enough to the
  gate poly to fail pSD.i and pSD.j inside the thick-oxide marker. Both gate
  contacts are kept.

Guard-ring vias against the gate contacts
  The ring's Metal2 from viagb came 0.08 um from the bottom gate contacts
  (M2.b). The rings are tied by Metal1 tabs to a separate Metal2 rail.

Small Metal2 pads
  The gate pads of 0.4 and 0.45 um devices and the contact strips of the
  0.5 um wide driver NMOS are under the 0.144 um^2 Metal2 area (M2.d). They
  are lengthened away from the diffusion or joined to a bar.

Magic exits 0 on a script error
  A Tcl error in a batch script still ends Magic with status 0. The layout
  rule deletes the GDS first and fails when it was not written again.

Resistor ends off the grid (integrator network)
  Segment lengths such as 32.055 um put the resistor ends off the 5 nm grid
  and failed Rppd.d. Segment lengths are now multiples of 10 nm.

Small shapes in the integrator network
  Lone resistor end pads and zero-length M4 landings were under the minimum
  areas of M2 and M4, a via2 at the very end of an M2 wire lacked its end
  enclosure, and two M4 stubs of one net met on one track and left a notch.
  The pads were enlarged to 0.5 um, the wire was extended and one stub moved.

Correlator picture over its size budget
  With the stippled capacitor contact arrays and the resistor bank the
  picture came out at 175 kB. The picture script draws a picture that is over
  its budget again without stipples (50 kB).

Slice three times slower on the extracted cells (tt)
  Magic writes a transistor for every drawn finger, so the correlator came
  out with 166 transistors against 36 in its schematic, and the slice
  transient at tt ran about three times longer. layout/merge.tcl merges the
  fingers of each transistor back into one with their widths, junctions and
  finger counts summed, which keeps every capacitance and the kit's mismatch
  scaling, and signoff/kilnull.toml simulates that netlist.

Benches
-------

Operating points found only by ngspice's transient fallback (ss_cold)
  The slice and vga benches started their transients from an operating point
  that Newton could not find at -40 C, so ngspice fell back to a short
  transient and the starting state was not defined by the deck. Both benches
  then ramped the supply from zero with uic, which is the power-up the slice
  sees, and the noise bench checks that the TIA outputs sit at vocm and the
  bias core runs before it prints a figure. The vga bench still ramps. The
  slice decks later went back to an operating point, found by gmin stepping
  with the fallback switched off (the entries No operating point without
  mismatch and after it, and Simulation settings).

A range pin stuck in the fast range was not caught (all corners)
  The first slice_track post script refused to print ringing when a weight
  moved at the fast rate, and exited non-zero. The sign-off run counts a run
  that gives no value as an error, not as a failed row, so the planted fault
  fast_pin_tied_high was not caught. The half-travel times and the residual's
  fall are now printed as figures and held by the project's rows
  track_half_travel and track_fall, and ringing is still left out when either
  fails.

Half-travel bound too close to a stuck pin (all corners)
  The first bound on the half-travel time was 0.25 us. Under the planted
  fault the stuck weight took 0.20 to 0.22 us, because the one-cycle mean
  lags by half a cycle and the Q loop still runs slowly, so the fault was
  caught with little margin. The bound moved to 0.4 us, midway between that
  and the 0.76 us of the fastest tracking corner.

vga record started off the time grid (tt)
  The vga deck wrote the raw transient points from 2.00028 us, so the IM3
  window from 2 us fell outside the record and the post script refused it.
  The deck now linearizes the outputs onto the 1 ns grid before writing them.

startup bench stopped at the clear node (ff_hot, tt)
  With clear and fast fed through 100 Ohm from the copy's supply, the
  transient sometimes stopped with "timestep too small" at the integrator's
  clear node, at the moment a late or dead bias woke up (ff_hot sample 1
  under the planted start-up fault, tt sample 1 with the weakened start-up
  device). A shorter stop time passed, and 10 fF on the node did not help.
  Both pins are now tied straight to the copy's supply, which the slice holds
  high through power-up anyway, and every run since has completed.

One ramp's missing start-up time went unnoticed
  The sign-off run fails a row on a run that prints no value under its
  figure, but not on a run that prints one value fewer than another. The
  startup bench prints start_us once per ramp, so a ramp that has not started
  now withholds start_us for both ramps.

tia_loop printed no margin at three crossed corners
  Once vocm came from the bias block, the bench's operating-point check still
  compared the TIA outputs with 1.8 V, and at ss_cold_high, ss_bcs_cold_low
  and ff_wcs_hot_high the outputs sat more than 0.2 V from it, so every copy
  counted as unsettled. Each copy is now compared with its own vocm, and the
  bench says which copy failed.

integrator_loop stalled in the operating point (extracted cells)
  On the extracted integrator Newton's method fails from its first guess, and
  ngspice's gmin and source stepping fail too, so the operating point came
  from the transient fallback. That took 1.5 to 13 minutes a run and more
  than 16 minutes at two crossed corners. Starting from gmin stepping
  (.options noopiter) converged in about 6 s on the same deck. The
  integrator block bench uses the same option.

integrator bench read the tracking rate 10 to 40% slow from a power-up
  To avoid the slow operating point on the extracted cells, the integrator
  block bench was first run from a supply ramp with uic. The tracking copy
  then read track_rc_ratio of 14.7 at tt, and 11.3 to 11.8 when it powered up
  in the fast range, because its virtual grounds' common mode was still
  settling through 2.5 R_i when the slope was taken. The bench went back to
  an operating point, found by gmin stepping, and reads 10.7 to 10.8.

Release at 1.8 us lengthened fast-range settling (tt, ss_cold)
  To shorten the slice runs, clear was released at 1.8 us instead of 3.0 us,
  with the readiness check at 1.2 us, because the bias core and V_wcm are
  within 1% of their final values by 0.5 us at tt and ss_cold. The check
  passed, but the residual then approached its floor with a slow tail: 1.4
  us after the release it was 0.44 mV at ss_cold against 0.34 mV with the
  release at 3.0 us, and settle_us without mismatch rose from 1.28 to 1.56 us
  at tt and from 1.38 to 1.81 us at ss_cold, against a 2 us limit (slice
  bench by `signoff sim` with the release at 3.0 us, and the model bench's own
  slice run with it at 1.8 us, both on the merged extraction). Something
  slower than the bias core, most likely the followers' coupling and the
  integrators' common-mode tap, is still settling at 1.8 us. The release
  stayed at 3.0 us until the slice decks started from an operating point,
  where it moved to 0.8 us (Simulation settings).

KLU with a 2 ns step stopped on the schematic (tt)
  Two slice runs at tt with every cell from its schematic, as `signoff sim
  --schematic` gives them, stopped with "timestep too small" at the
  reference input refip once the slice decks used KLU and the 2 ns step
  limit together (one of the nominal runs and one of three samples in each
  of two copies). With either setting alone the nominal run completed. The
  sign-off configuration simulates the drawn cells from their merged
  extraction, where all 65 slice runs with both settings completed (the 27
  of the solver comparison, 36 in the sign-off run of commit 3a4ea3a with
  its faults and the model bench, and two at tt), so the decks keep both.
  A schematic run of the slice decks should drop one of them. A trial with a
  4 ns limit stopped the same way on the extraction at tt, so the limit stays
  at 2 ns.

KLU with a 2 ns step stopped a desired-tone run (ff_hot)
  A copy of slice_desired with the desired tone at 180 degrees stopped with
  "timestep too small" at the reference input refip at 4.105 us, in the fast
  range, twice in the same place, on the merged extraction (trial runs of
  the worst-phase check on commit dbbb654). At 181 degrees and at 0, 90 and
  270 degrees it completed, and so did every slice_desired run at the three
  corners. It is the failure seen before on the schematic. A run that stops
  gives no figure, and its row fails.
  Once the slice decks started from an operating point, the sign-off deck
  itself stopped the same way at ff_hot with the desired tone at 0 degrees,
  at 23.17 us, after the return to the fast range, with the step at
  2.5e-21 s. Rerun on the decks that the clean-clone sign-off run of commit
  fb08e5a wrote (`option klu` added) it stopped at the same time, while tt
  and ss_cold completed in 566 and 537 s of CPU time, against 678 s at tt
  without KLU. Without KLU but with a 4 ns step limit the same decks stopped
  the same way at tt (2.17 us) and ff_hot (0.32 us). slice_desired runs
  without KLU and with the 2 ns limit, and the other slice decks, every
  sign-off run of which has completed, keep KLU.

KLU and a 2 ns step in the correlator deck moved the model (tt)
  To cut the model bench's time, its correlator deck was tried with the
  slice decks' KLU and 2 ns step limit. The correlator offset that it reads
  went from 99.7 to 116.0 uV at tt, and the model's cancellation moved by
  1.3 dB, so cancel_error_db rose from 0.38 to 1.64 dB against a 2 dB row
  (`signoff sim signoff/kilnull.toml model` at every corner, against the
  clean-clone run of commit b34c86b).
  The deck keeps its 0.5 ns limit and the default solver.

CI over its CPU ceiling (clean-clone run of commit b34c86b)
  With slice_desired and integrator_anneal added, the clean-clone .ci/run
  took 1917 s and 193.4 CPU-minutes, against a ceiling of 180, although the
  slice decks had become 35% cheaper. `make check` started the three
  configurations side by side, each on every core, so three times as many
  runs as cores shared the machine, and the same benches took about a
  quarter more CPU time in all (integrator_loop 11.5 CPU-minutes against 7.0,
  Simulation settings). The slice configuration now runs on all cores but
  one and each drawn block's configuration on one, and the next clean-clone
  run (commit b0d4756) took 1491 s and 154.6 CPU-minutes.

CI over its 30-minute aim and its CPU ceiling (clean-clone runs of commits bd9fdbe, fb08e5a and f8ed0f8; fixed)
  With slice_desired's record at 24.6 us, the clean-clone .ci/run took
  2008 s, 33.5 minutes on 8 cores, within the 180 CPU-minute ceiling
  (168.2). The rows' stage of the slice configuration took 1528 s. Its runs
  with mismatch samples start first, and slice_desired's three runs, about
  10 CPU-minutes each, started some 800 s into it and ended it, while the
  drawn blocks' configurations had freed a core after a few minutes. The
  slice configuration now takes every core and range_change_desired is the
  first of the project's rows, and the next run (commit fb08e5a) took 1892 s
  (31.5 minutes), still over the aim. A third run, of commit f8ed0f8 with
  documents changed only, took 2363 s and 183.1 CPU-minutes, over the CPU
  ceiling too, on the same work. A shorter record needs a shorter
  anneal at ss_cold, which anneals 1.56 times as long as ff_hot (section
  Slice), or KLU back in slice_desired once its stops are understood.
  The project's rows moved into a file included before the locked limits
  did not move slice_desired's runs forward (commit bbcbb2c; the run was
  stopped after 9 minutes with the sample runs of the locked rows first), as
  signoff starts the locked rows' runs first. KLU in slice_desired stopped
  again at ff_hot and, with a shorter step limit, cost as much as the
  default solver; the trapezoidal rule moved the residual (Simulation
  settings, section Order of the runs). With the model bench and the drawn
  blocks' configurations made to take less from the first runs, the next
  run (commit c341cda) took 1787 s and 160.7 CPU-minutes, 13 s inside the
  aim. slice_desired and its row then moved into a configuration of their
  own, run beside the slice's from the start on the same netlists, and the
  run of commit ccfba93 took 1355 s and 164.4 CPU-minutes.

No operating point without mismatch (tt, ss_cold)
  The first slice decks that started from an operating point, by gmin
  stepping with ngspice's transient fallback switched off, found none in
  three of 33 runs (slice and slice_desired at ss_cold and slice_track at tt,
  all without mismatch), and those runs printed no figure. The I reference
  started at its zero crossing, so without mismatch the I limiter was exactly
  balanced, both I mixer phases were open and the I integrator's inputs,
  virtual grounds and bank tap had no DC path. Where gmin stepping did
  converge, that network sat at 0.14 to 0.87 V instead of the followers'
  0.73 to 0.84 V. An .ic on the I mixer's gates during the operating point
  got every run through. The decks now start every tone 16.7 ns into its
  cycle, at the leakage's zero crossing, so neither limiter starts balanced
  and the .ic is not needed (entry Settling 0.26 us longer from an
  operating point at the leakage's peak).

Timestep too small at refip from the operating point (ss_cold)
  With the I mixer held, two of 33 runs stopped with "timestep too small" at
  refip on an edge of the I limiter (slice without mismatch at 3.006 us and
  slice_weak sample 2 at 0.505 us), as the schematic runs had with KLU and
  the 2 ns limit. Both ran through with a 1 pS shunt from every node to
  ground (option gshunt), which moves the operating point by under 30 uV but
  for the midpoints of the range-phase NORs' series pairs. The sample also
  ran through with a 1.9 ns limit or a trtol of 1, so the shunt may only move
  the steps off the trouble, and the cause was not found.

Settling 0.26 us longer from an operating point at the leakage's peak (ss_cold)
  With the tones starting as before (I at its zero crossing, the leakage 30
  degrees later), the operating point charged the followers' 2 pF coupling
  capacitors to the TIA output's value at time zero, about 0.27 V from its
  mean, which decays with their 0.4 us time constant and left 63 mV at a
  release at 0.8 us (tt without mismatch). The readiness check watches the
  bias core and V_wcm, which sit at their final values from the operating
  point on, so it could not see this. The slice bench's worst settling time
  moved from 1.02 to 1.28 us (ss_cold sample 2) and its run without mismatch
  at ss_cold from 1.38 to 1.87 us, and a release at 1.6 us gave 1.17 us on
  the same sample (slice bench by `signoff sim --samples 3` on the netlists of
  commit 3b9a2a9). Every tone now starts 16.7 ns into its cycle, where the
  leakage crosses zero, with every phase between the tones kept, so the
  coupling capacitors start at the output's mean. With the shift the samples'
  worst settling time is 1.09 us (tt sample 2) against 1.02 us from the
  power-up. The run without mismatch at ss_cold settles in 1.67 us against
  1.38 us, which no row judges (Simulation settings).

Model characterisation
----------------------

These were met while writing the model bench's decks in model/, run by hand
at tt on the merged extraction.

One deck for the whole opened slice ran ten minutes a microsecond (tt)
  The first characterisation deck held both weights from the bench and ran
  the VGAs, TIA, correlators and integrators together. After its operating
  point (gmin stepping), ngspice's default solver took about 16 ms a matrix
  factor against 1.2 ms in the slice transient, which starts from a supply
  ramp, so 0.3 us took 49 s. The deck was split into a VGA and TIA deck, a
  correlator deck that ramps the supply as the slice does, and two integrator
  decks, and the decks that start from an operating point use KLU, which ran
  the same 0.3 us in 12 s.

Tracking rate misread by a fifth from a supply ramp (tt)
  Started from a supply ramp with clear released at 1 us, the integrator rate
  deck read -6.08e5 per volt-second in tracking where the deck started from
  its operating point read -5.02e5, because the idle bank's charge was still
  moving at the release. The rate deck starts from its operating point.

Correlator offset read while still settling (tt)
  A window of no tone from 1.0 to 1.6 us after the supply ramp read the Q
  correlator's offset as 93 uV, where later windows from 1.6 us on read 98
  to 107 uV. The window now starts at 1.4 us.

VGA deck stopped at one weight (ss_cold)
  The first VGA deck found a new operating point for each of its weights and
  ran a short transient from it. At ss_cold the transient for the weight of
  0.375 V stopped at its first time point ("timestep too small" at the TIA's
  common-mode node), and the run printed zeros for that weight. The deck now
  steps the weight through all 15 values in one transient from one operating
  point, and the bench fails on a window with no reference tone.

Planted range-switch fault not caught (every corner)
  With the range switch driven by the wrong phase, the fast range is 2.5
  times slower, and the model's fast-range run of 3 us and the transistor
  slice's fast range both ended before the residual settled. The model bench
  then stopped on the missing settling time and printed no figure, which the
  sign-off run counts as no value, not as a failed row. The tracking ratio now
  comes from two model runs of 25 us, one in each range, the fast-range run
  for the agreement prints no settling time when there is none, and the bench
  needs only the slice's cancellation. The fault now gives a ratio of 1.6.

Model run at twice the reference amplitude (every corner)
  The first model bench passed the model 0.8 Vppd where the slice has 0.4
  Vppd, from four times the peak amplitude instead of two. The loop ran
  twice as fast, the VGA's third harmonic grew eightfold, and the model
  printed 60.6 dB against 66.1 dB on transistors at tt and a tracking ratio of
  4.2. With 0.4 Vppd the model gave 65.3 dB and 9.3.
