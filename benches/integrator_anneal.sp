kilnull integrator tracking rate after a change from the fast range

.include ip/kilnull_bias.spice
.include ip/kilnull_vga.spice
.include ip/kilnull_integrator.spice

vdd vdd 0 {vdd}
xbias vdd 0 ibvga vdd vdd vdd vdd ibint vdd vocm vwcm kilnull_bias

* 10 mV differential step at 19.2 us through 2 kOhm, 18 us after the change
vinp srcp 0 pwl(0 0.76 19.2u 0.76 19.201u 0.765)
vinn srcn 0 pwl(0 0.76 19.2u 0.76 19.201u 0.755)
rsp srcp inp 2k
rsn srcn inn 2k

* controls through 100 Ohm: clear until 1 us, fast range until 1.2 us
vclear clearsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rclear clearsrc clear 100
vfast fastsrc 0 pwl(0 {vdd} 1.2u {vdd} 1.201u 0)
rfast fastsrc fast 100

* integrator loaded by a VGA's weight inputs
xint vdd 0 inp inn wp wn vwcm fast clear ibint kilnull_integrator
vrefdc refdc 0 1.5
vsum sum 0 1.8
xload vdd 0 refdc refdc wp wn sum sum ibvga kilnull_vga

* copies of one R_i and one C_i unit at this corner
vrtest rtop 0 1
xrtest rtop rbot 0 rppd w=0.5u l=385u
vrsense rbot 0 0
vctest ctop 0 pwl(0 0 4u 1)
xctest ctop cbot cap_cmim w=25.8u l=25.8u
vcsense cbot 0 0

* as the integrator bench: gmin stepping, then KLU
.options noopiter klu

.control
save v(wp) v(wn) i(vrsense) i(vcsense)
tran 1n 21.2u 0 5n
let w = v(wp) - v(wn)
meas tran w1 find w at=19.7u
meas tran w2 find w at=21.2u
meas tran ir find i(vrsense) at=3u
meas tran ic find i(vcsense) at=3u

* slope of the step 0.5 to 2 us after it, against the unit R C
let tau = -0.01 * 1.5e-6 / (w2 - w1)
let unit_rc = (1 / abs(ir)) * abs(ic) / 0.25e6
let ratio = tau / unit_rc
echo "anneal_rc_ratio = $&ratio"
.endc
.end
