kilnull slice tracking-range acquisition of the strong tone

.include ip/kilnull_slice.spice
.param leak_ua=32 desired_ua=0 desired_deg=0 release=0.8u fast_on=0 fast_end=5u return_at=1
.include benches/slice_bench.inc

.control
set stop = 5.8u
option klu
.endc
.include benches/slice_control.inc
.end
