kilnull integrator rate in both ranges against R_i C_i

.include ip/kilnull_bias.spice
.include ip/kilnull_vga.spice
.include ip/kilnull_integrator.spice

vdd vdd 0 {vdd}
xbias vdd 0 ibvga vdd vdd vdd vdd ibfast ibtrack vocm vwcm kilnull_bias

* 10 mV differential step at 1.5 us through 2 kOhm, about the mixer's output impedance
vinp srcp 0 pwl(0 0.76 1.5u 0.76 1.501u 0.765)
vinn srcn 0 pwl(0 0.76 1.5u 0.76 1.501u 0.755)
rsp srcp inp 2k
rsn srcn inn 2k

* controls through 100 Ohm: clear until 1 us
vclear clearsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rclear clearsrc clear 100
vfast fast 0 {vdd}
vtrack track 0 0

* fast and tracking range, each loaded by a VGA's weight inputs
xfast vdd 0 inp inn wfp wfn vwcm fast clear ibfast kilnull_integrator
xtrack vdd 0 inp inn wtp wtn vwcm track clear ibtrack kilnull_integrator
vrefdc refdc 0 1.5
vsum sum 0 1.8
xloadf vdd 0 refdc refdc wfp wfn sum sum ibvga kilnull_vga
xloadt vdd 0 refdc refdc wtp wtn sum sum ibvga kilnull_vga

* copies of one R_i and one C_i unit at this corner
vrtest rtop 0 1
xrtest rtop rbot 0 rppd w=0.5u l=385u
vrsense rbot 0 0
vctest ctop 0 pwl(0 0 4u 1)
xctest ctop cbot cap_cmim w=25.8u l=25.8u
vcsense cbot 0 0

* Newton from the initial guess stalls on the extracted cells, and the
* transient fallback then takes minutes; gmin stepping alone converges.
* KLU gives the same figures in a third of the default solver's time.
.options noopiter klu

.control
save v(wfp) v(wfn) v(wtp) v(wtn) i(vrsense) i(vcsense)
tran 1n 4u 0 1n
let wf = v(wfp) - v(wfn)
let wt = v(wtp) - v(wtn)
meas tran wf1 find wf at=2.0u
meas tran wf2 find wf at=2.4u
meas tran wt1 find wt at=2.0u
meas tran wt2 find wt at=3.5u
meas tran ir find i(vrsense) at=3u
meas tran ic find i(vcsense) at=3u

* slope of a 10 mV step, and the unit R C at this corner
let tau_fast = -0.01 * 0.4e-6 / (wf2 - wf1)
let tau_track = -0.01 * 1.5e-6 / (wt2 - wt1)
let unit_rc = (1 / abs(ir)) * abs(ic) / 0.25e6
let fast_ratio = tau_fast / unit_rc
let track_ratio = tau_track / unit_rc
let unit_rc_ns = 1e9 * unit_rc
echo "unit_rc_ns = $&unit_rc_ns"
echo "fast_rc_ratio = $&fast_ratio"
echo "track_rc_ratio = $&track_ratio"
.endc
.end
