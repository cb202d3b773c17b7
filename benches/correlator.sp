kilnull correlator gain and offset

* The bias block's beta multiplier runs at about 0.6x (ss_cold) and 1.6x (ff_hot) of 10 uA.
* We key that scale to the corner's supply because vdd is the only corner parameter a deck sees.
.param ibscale = {vdd < 3.15 ? 0.6 : (vdd > 3.45 ? 1.6 : 1)}
.param refamp = 0.1
.param resamp = 0.1

* integrator stand-in, 100k rppd into 10 pF on each side
.subckt integrator_standin outp outn
xrp outp avgp 0 rppd w=1u l=389u
xrn outn avgn 0 rppd w=1u l=389u
xcp avgp 0 cap_cmim w=81.6u l=81.6u
xcn avgn 0 cap_cmim w=81.6u l=81.6u
.ends

* supplies and bias
vsup vdd 0 {vdd}
vsupdut vdddut 0 {vdd}
ibdut vdd ibiasdut {10u*ibscale}
ibzero vdd ibiaszero {10u*ibscale}
ibquad vdd ibiasquad {10u*ibscale}
ibharm vdd ibiasharm {10u*ibscale}
ibharmq vdd ibiasharmq {10u*ibscale}

* reference tone in cosine phase, 500 Ohm per side into each correlator
vrefp refsp 0 sin(1.5 {refamp} 5e6 0 0 90)
vrefn refsn 0 sin(1.5 {refamp} 5e6 0 0 270)
rrefpdut refsp refpdut 500
rrefndut refsn refndut 500
rrefpzero refsp refpzero 500
rrefnzero refsn refnzero 500
rrefpquad refsp refpquad 500
rrefnquad refsn refnquad 500
rrefpharm refsp refpharm 500
rrefnharm refsn refnharm 500
rrefpharmq refsp refpharmq 500
rrefnharmq refsn refnharmq 500

* residual drives
* 100 Ohm per side stands in for the TIA's closed-loop output.
vresp ressp 0 sin(1.8 {resamp} 5e6 0 0 90)
vresn ressn 0 sin(1.8 {resamp} 5e6 0 0 270)
vresquadp resquadsp 0 sin(1.8 {resamp} 5e6 0 0 0)
vresquadn resquadsn 0 sin(1.8 {resamp} 5e6 0 0 180)
vresharmp resharmsp 0 sin(1.8 {resamp} 15e6 0 0 90)
vresharmn resharmsn 0 sin(1.8 {resamp} 15e6 0 0 270)
vresharmqp resharmqsp 0 sin(1.8 {resamp} 15e6 0 0 0)
vresharmqn resharmqsn 0 sin(1.8 {resamp} 15e6 0 0 180)
vreszero reszero 0 1.8
rinpdut ressp inpdut 100
rinndut ressn inndut 100
rinpzero reszero inpzero 100
rinnzero reszero innzero 100
rinpquad resquadsp inpquad 100
rinnquad resquadsn innquad 100
rinpharm resharmsp inpharm 100
rinnharm resharmsn innharm 100
rinpharmq resharmqsp inpharmq 100
rinnharmq resharmqsn innharmq 100

* correlators and loads
xdut vdddut 0 refpdut refndut inpdut inndut outpdut outndut ibiasdut kilnull_correlator
xzero vdd 0 refpzero refnzero inpzero innzero outpzero outnzero ibiaszero kilnull_correlator
xquad vdd 0 refpquad refnquad inpquad innquad outpquad outnquad ibiasquad kilnull_correlator
xharm vdd 0 refpharm refnharm inpharm innharm outpharm outnharm ibiasharm kilnull_correlator
xharmq vdd 0 refpharmq refnharmq inpharmq innharmq outpharmq outnharmq ibiasharmq kilnull_correlator
xloaddut outpdut outndut integrator_standin
xloadzero outpzero outnzero integrator_standin
xloadquad outpquad outnquad integrator_standin
xloadharm outpharm outnharm integrator_standin
xloadharmq outpharmq outnharmq integrator_standin

.control
set num_threads=1
save vdd i(vsupdut) refsp refpdut refndut inpdut inndut outpdut outndut
+ xdut.folp xdut.foln xdut.chop xdut.chopb
+ outpzero outnzero outpquad outnquad outpharm outnharm outpharmq outnharmq
tran 0.2n 8u 0 1n

* input amplitude and follower gain, one-bin DFTs over the last five cycles
let wt = 2*pi*5e6*time
let indiff = v(inpdut) - v(inndut)
let foldiff = v(xdut.folp) - v(xdut.foln)
let incos = indiff*cos(wt)
let insin = indiff*sin(wt)
let folcos = foldiff*cos(wt)
let folsin = foldiff*sin(wt)
meas tran incosavg avg incos from=7u to=8u
meas tran insinavg avg insin from=7u to=8u
meas tran folcosavg avg folcos from=7u to=8u
meas tran folsinavg avg folsin from=7u to=8u
let follower_gain = sqrt(folcosavg^2 + folsinavg^2)/sqrt(incosavg^2 + insinavg^2)
let amp = 2*sqrt(incosavg^2 + insinavg^2)

* chopped output averages
let outdut = v(outpdut) - v(outndut)
let outzero = v(outpzero) - v(outnzero)
let outquad = v(outpquad) - v(outnquad)
let outharm = v(outpharm) - v(outnharm)
let outharmq = v(outpharmq) - v(outnharmq)
meas tran avgdut avg outdut from=7u to=8u
meas tran avgzero avg outzero from=7u to=8u
meas tran avgquad avg outquad from=7u to=8u
meas tran avgharm avg outharm from=7u to=8u
meas tran avgharmq avg outharmq from=7u to=8u
let gain = avgdut/amp
let gain_quad = avgquad/amp
let phase_deg = 180/pi*atan(gain_quad/gain)
let gain_h3 = avgharm/amp
let gain_h3_quad = avgharmq/amp
let h3_ratio = -sqrt(gain_h3^2 + gain_h3_quad^2)/sqrt(gain^2 + gain_quad^2)
let offset_mv = 1000*avgzero

* mixer gate levels
meas tran chopmin min v(xdut.chop) from=7u to=8u
meas tran chopmax max v(xdut.chop) from=7u to=8u
meas tran chopbmin min v(xdut.chopb) from=7u to=8u
meas tran chopbmax max v(xdut.chopb) from=7u to=8u
let gate_low = min(chopmin, chopbmin)
let gate_high = max(chopmax, chopbmax)

* limiter and driver delay, worst of both edges of both phases
let refdiff = v(refpdut) - v(refndut)
let chopmid = v(xdut.chop) - 0.5*v(vdd)
let chopbmid = v(xdut.chopb) - 0.5*v(vdd)
meas tran chop_rise trig refdiff val=0 td=7u rise=1 targ chopmid val=0 td=7u rise=1
meas tran chop_fall trig refdiff val=0 td=7u fall=1 targ chopmid val=0 td=7u fall=1
meas tran chopb_rise trig refdiff val=0 td=7u fall=1 targ chopbmid val=0 td=7u rise=1
meas tran chopb_fall trig refdiff val=0 td=7u rise=1 targ chopbmid val=0 td=7u fall=1
let delay_ns = 1e9*max(max(chop_rise, chop_fall), max(chopb_rise, chopb_fall))

* follower low point and kickback onto the reference
meas tran folpmin min v(xdut.folp) from=7u to=8u
meas tran folnmin min v(xdut.foln) from=7u to=8u
let follower_low = min(folpmin, folnmin)
let kick = v(refpdut) - v(refsp)
meas tran kickmax max kick from=7u to=8u
meas tran kickmin min kick from=7u to=8u
let ref_kick_mv = 1000*max(kickmax, -kickmin)

* supply current of one correlator, bias input excluded
let idut = -i(vsupdut)
meas tran idd avg idut from=7u to=8u
let idd_ua = 1e6*idd

echo "gain = $&gain"
echo "follower_gain = $&follower_gain"
echo "offset_mv = $&offset_mv"
echo "gate_low = $&gate_low"
echo "gate_high = $&gate_high"
echo "delay_ns = $&delay_ns"
echo "gain_quad = $&gain_quad"
echo "phase_deg = $&phase_deg"
echo "gain_h3 = $&gain_h3"
echo "gain_h3_quad = $&gain_h3_quad"
echo "h3_ratio = $&h3_ratio"
echo "follower_low = $&follower_low"
echo "ref_kick_mv = $&ref_kick_mv"
echo "idd_ua = $&idd_ua"
.endc

.end
