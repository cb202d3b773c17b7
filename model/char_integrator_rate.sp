kilnull model characterisation: integrator rate in each range

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/kilnull_integrator.spice

vdd vdd 0 {vdd}
xbias vdd 0 ibvga vdd vdd vdd vdd ibfast ibtrack vocm vwcm kilnull_bias

* a 10 mV differential step at 1.5 us about the mixer's output level, through 2 kOhm
vcm cm 0 0.76
vdm dm 0 pwl(0 0 1.5u 0 1.501u 10m)
einp srcp cm dm 0 0.5
einn srcn cm dm 0 -0.5
rsp srcp inp 2k
rsn srcn inn 2k

* controls through 100 Ohm, clear until 1 us
vclear clearsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rclear clearsrc clear 100
vfast fast 0 {vdd}
vtrack track 0 0

* one integrator in each range, loaded by a VGA's weight inputs
xfast vdd 0 inp inn wfp wfn vwcm fast clear ibfast kilnull_integrator
xtrack vdd 0 inp inn wtp wtn vwcm track clear ibtrack kilnull_integrator
vrefdc refdc 0 1.5
vsum sum 0 1.8
xloadf vdd 0 refdc refdc wfp wfn sum sum ibvga kilnull_vga
xloadt vdd 0 refdc refdc wtp wtn sum sum ibvga kilnull_vga

* The operating point needs ngspice's transient fallback here. Starting from
* a supply ramp instead left the tracking bank's charge moving at the release
* and misread the tracking rate by a fifth.
.options noopiter klu

.control
set num_threads=1

* slopes after the step less the offset's drift before it
tran 1n 4u 0 1n
let wf = v(wfp) - v(wfn)
let wt = v(wtp) - v(wtn)
let vin = v(inp) - v(inn)
meas tran fast_before_1 find wf at=1.1u
meas tran fast_before_2 find wf at=1.45u
meas tran fast_after_1 find wf at=2.0u
meas tran fast_after_2 find wf at=2.4u
meas tran track_before_1 find wt at=1.1u
meas tran track_before_2 find wt at=1.45u
meas tran track_after_1 find wt at=2.0u
meas tran track_after_2 find wt at=3.5u
meas tran vin_before avg vin from=1.1u to=1.45u
meas tran vin_after_fast avg vin from=2.0u to=2.4u
meas tran vin_after_track avg vin from=2.0u to=3.5u
let fast_slope = (fast_after_2 - fast_after_1) / 0.4u - (fast_before_2 - fast_before_1) / 0.35u
let track_slope = (track_after_2 - track_after_1) / 1.5u - (track_before_2 - track_before_1) / 0.35u
let fast_rate = fast_slope / (vin_after_fast - vin_before)
let track_rate = track_slope / (vin_after_track - vin_before)
echo "int_rate fast $&fast_rate"
echo "int_rate track $&track_rate"
.endc
.end
