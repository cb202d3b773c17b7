kilnull model characterisation: correlator gain, phase and offset behind the TIA

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/kilnull_integrator.spice

* supply ramp of 0.2 us
vdd vdd 0 pwl(0 0 0.2u {vdd})

* I and Q reference tones as in the slice bench, 500 Ohm per side
vrip rip 0 sin(1.5 0.1 5meg 0 0 0)
vrin rin 0 sin(1.5 -0.1 5meg 0 0 0)
vrqp rqp 0 sin(1.5 0.1 5meg 0 0 -90)
vrqn rqn 0 sin(1.5 -0.1 5meg 0 0 -90)
rrip rip refip 500
rrin rin refin 500
rrqp rqp refqp 500
rrqn rqn refqn 500

* residual: a tone through the receiver source, off until 2.0 us, then in
* phase with the I reference, then inverted from 2.8 us
vsign sign 0 pwl(0 0 2.0u 0 2.001u 1 2.8u 1 2.801u -1)
bleak leakp leakn v = 0.02*v(sign)*sin(2*pi*5e6*time)
rleakp leakp rxp 2k
rleakn leakn rxn 2k

* TIA, both correlators, and the integrators held in clear as their load
xbias vdd 0 vdd vdd ib_tia ib_cor_i ib_cor_q ib_int_i ib_int_q vocm vwcm kilnull_bias
xtia vdd 0 rxp rxn outp outn vocm ib_tia kilnull_tia
xcor_i vdd 0 refip refin outp outn cip cin vocm ib_cor_i kilnull_correlator
xcor_q vdd 0 refqp refqn outp outn cqp cqn vocm ib_cor_q kilnull_correlator
xint_i vdd 0 cip cin wip win vwcm vdd vdd ib_int_i kilnull_integrator
xint_q vdd 0 cqp cqn wqp wqn vwcm vdd vdd ib_int_q kilnull_integrator

* VGA outputs on the TIA node (estimated), wire loads as in the slice
cvgap rxp 0 0.28p
cvgan rxn 0 0.28p
c1 rxp 0 60f
c2 rxn 0 60f
c3 outp 0 60f
c4 outn 0 60f
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
set num_threads=1
save v(outp) v(outn) v(cip) v(cin) v(cqp) v(cqn) v(refip) v(refin) v(xcor_i.folp) v(xcor_i.foln)
option reltol=1e-3
* KLU alone, with the 0.5 ns limit kept (a 2 ns limit moved the offsets that
* this deck reads, Design failures): 132 s of CPU time against 163 s at tt,
* the offsets within 0.7 uV of the default solver's.
option klu
tran 0.25n 3.6u 0 0.5n uic

* each window: residual, I follower and I reference phasors, both outputs' means
* The offsets settle within about 1.2 us of the supply, and the tone windows
* start 0.2 us after each change of the tone.
let wt = 2*pi*5e6*time
let res = v(outp) - v(outn)
let fol = v(xcor_i.folp) - v(xcor_i.foln)
let ref = v(refip) - v(refin)
let cori = v(cip) - v(cin)
let corq = v(cqp) - v(cqn)
let p1 = res*sin(wt)
let p2 = res*cos(wt)
let p3 = fol*sin(wt)
let p4 = fol*cos(wt)
let p5 = ref*sin(wt)
let p6 = ref*cos(wt)
foreach window 1.4u 2.2u 3.0u
  let from = $window
  let to = from + 0.6u
  meas tran m1 avg p1 from=$&from to=$&to
  meas tran m2 avg p2 from=$&from to=$&to
  meas tran m3 avg p3 from=$&from to=$&to
  meas tran m4 avg p4 from=$&from to=$&to
  meas tran m5 avg p5 from=$&from to=$&to
  meas tran m6 avg p6 from=$&from to=$&to
  meas tran ci avg cori from=$&from to=$&to
  meas tran cq avg corq from=$&from to=$&to
  echo "cor_window $window $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 $&ci $&cq"
end
.endc
.end
