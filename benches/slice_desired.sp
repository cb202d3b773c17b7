kilnull slice range change with a desired tone beside the strong leakage

.include ip/kilnull_slice.spice
.param leak_ua=32 desired_ua=3.2 desired_deg=0 release=1.2u fast_on=1 fast_end=3.6u return_at=21.6u
.include benches/slice_bench.inc

.control
set stop = 24.6u
* No KLU here: with it and the 2 ns limit a run at ff_hot stopped with
* "timestep too small" at refip after the return to the fast range.
.endc
.include benches/slice_control.inc
.end
