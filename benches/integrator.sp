kilnull integrator rate in both ranges

* supply, bias and references
vdd vdd 0 {vdd}
ibf vdd ibf 10u
ibt vdd ibt 10u
vwcm vwcm 0 2.2
vref refp 0 1.5
vrefn refn 0 1.5

* 10 mV differential step at 1.5 us through 2 kOhm, about the correlator's output impedance
vinp srcp 0 pwl(0 0.75 1.5u 0.75 1.501u 0.755)
vinn srcn 0 pwl(0 0.75 1.5u 0.75 1.501u 0.745)
rsp srcp inp 2k
rsn srcn inn 2k

* controls: clear until 1 us
vclear clear 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vfast fast 0 {vdd}
vtrack track 0 0

* fast and tracking range, each loaded by a VGA's weight inputs
xfast vdd 0 inp inn wfp wfn vwcm fast clear ibf kilnull_integrator
xtrack vdd 0 inp inn wtp wtn vwcm track clear ibt kilnull_integrator
xloadf vdd 0 refp refn wfp wfn sumfp sumfn ibloadf kilnull_vga
xloadt vdd 0 refp refn wtp wtn sumtp sumtn ibloadt kilnull_vga
ibloadf vdd ibloadf 10u
ibloadt vdd ibloadt 10u
vsumfp sumfp 0 1.8
vsumfn sumfn 0 1.8
vsumtp sumtp 0 1.8
vsumtn sumtn 0 1.8

.control
save v(wfp) v(wfn) v(wtp) v(wtn)
tran 1n 4u 0 1n
let wf = v(wfp) - v(wfn)
let wt = v(wtp) - v(wtn)
meas tran wf1 find wf at=2.0u
meas tran wf2 find wf at=2.4u
meas tran wt1 find wt at=2.0u
meas tran wt2 find wt at=3.5u
meas tran wcm find v(wfp) at=1.4u
let tau_fast = -0.01 * 0.4e-6 / (wf2 - wf1)
let tau_track = -0.01 * 1.5e-6 / (wt2 - wt1)
let tau_fast_ns = 1e9 * tau_fast
let tau_track_ns = 1e9 * tau_track
let ratio = tau_track / tau_fast
echo "tau_fast_ns = $&tau_fast_ns"
echo "tau_track_ns = $&tau_track_ns"
echo "ratio = $&ratio"
echo "weight_cm = $&wcm"
.endc
.end
