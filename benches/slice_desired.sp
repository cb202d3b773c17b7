kilnull slice range change with a desired tone beside the strong leakage

.include ip/kilnull_slice.spice
.param leak_ua=32 desired_ua=3.2 desired_deg=0 release=2u fast_on=1 fast_end=4.4u return_at=22.4u
.include benches/slice_bench.inc

.control
set stop = 25.4u
.endc
.include benches/slice_control.inc
.end
