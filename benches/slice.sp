kilnull slice fast-range acquisition and tracking of the strong tone

.include ip/kilnull_slice.spice
.param leak_ua=32 desired_ua=0 desired_deg=0 release=3u fast_on=1 fast_end=5.4u return_at=1
.include benches/slice_bench.inc

.control
set stop = 7.2u
.endc
.include benches/slice_control.inc
.end
