kilnull correlator conversion gain against the follower gain

.include ip/kilnull_bias.spice

* supply and bias
* The bias block's other mirror outputs are tied off at vdd.
vdd vdd 0 {vdd}
xbias vdd 0 vdd vdd vdd ibias vdd vdd vdd biasocm biaswcm kilnull_bias

* reference, 400 mVppd at 1.5 V through 500 Ohm per side
vrefp refsp 0 sin(1.5 0.1 5e6)
vrefn refsn 0 sin(1.5 -0.1 5e6)
rrefp refsp refp 500
rrefn refsn refn 500

* residual, 100 mV peak differential at 1.8 V through 300 Ohm per side
* The tone is in phase with the reference until 1.8 us and inverted after it,
* so the difference of the two output averages holds no offset.
vsign sign 0 pwl(0 1 1.8u 1 1.801u -1)
bresp ressp 0 v = 1.8 + 0.05*v(sign)*sin(2*pi*5e6*time)
bresn ressn 0 v = 1.8 - 0.05*v(sign)*sin(2*pi*5e6*time)
rresp ressp inp 300
rresn ressn inn 300

xdut vdd 0 refp refn inp inn outp outn biasocm ibias kilnull_correlator

* integrator input, 200 kOhm per side into its virtual ground
rintp outp vgnd 200k
rintn outn vgnd 200k
vgnd vgnd 0 0.75

.control
set num_threads=1
save refp refn inp inn outp outn ibias xdut.folp xdut.foln xdut.chop xdut.chopb
tran 0.2n 2.6u 0 1n

* input and follower amplitudes, one-bin DFTs over three cycles
let wt = 2*pi*5e6*time
let indiff = v(inp) - v(inn)
let foldiff = v(xdut.folp) - v(xdut.foln)
let incos = indiff*cos(wt)
let insin = indiff*sin(wt)
let folcos = foldiff*cos(wt)
let folsin = foldiff*sin(wt)
meas tran incosavg avg incos from=1.2u to=1.8u
meas tran insinavg avg insin from=1.2u to=1.8u
meas tran folcosavg avg folcos from=1.2u to=1.8u
meas tran folsinavg avg folsin from=1.2u to=1.8u
let amp = 2*sqrt(incosavg^2 + insinavg^2)
let follower_gain = sqrt(folcosavg^2 + folsinavg^2)/sqrt(incosavg^2 + insinavg^2)

* chopped output, tone in phase and inverted
let outdiff = v(outp) - v(outn)
meas tran avgin avg outdiff from=1.2u to=1.8u
meas tran avginv avg outdiff from=2.0u to=2.6u
let gain = (avgin - avginv)/(2*amp)
let gain_ratio = gain/(2/pi*follower_gain)
let offset_mv = 1000*(avgin + avginv)/2

* mixer gate levels
meas tran chopmin min v(xdut.chop) from=1.2u to=2.6u
meas tran chopmax max v(xdut.chop) from=1.2u to=2.6u
meas tran chopbmin min v(xdut.chopb) from=1.2u to=2.6u
meas tran chopbmax max v(xdut.chopb) from=1.2u to=2.6u
let gate_low = max(chopmin, chopbmin)
let gate_high = min(chopmax, chopbmax)

* mirror gate, to show that the bias block came up
meas tran ibiasavg avg v(ibias) from=1.2u to=2.6u
let ibias_v = ibiasavg

echo "gain_ratio = $&gain_ratio"
echo "gain = $&gain"
echo "follower_gain = $&follower_gain"
echo "gate_low = $&gate_low"
echo "gate_high = $&gate_high"
echo "offset_mv = $&offset_mv"
echo "ibias_v = $&ibias_v"
.endc
.end
