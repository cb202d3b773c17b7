kilnull model characterisation: VGA current against weight and TIA transimpedance

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}

* I and Q reference tones as in the slice bench, 500 Ohm per side
vrip rip 0 sin(1.5 0.1 5meg 0 0 0)
vrin rin 0 sin(1.5 -0.1 5meg 0 0 0)
vrqp rqp 0 sin(1.5 0.1 5meg 0 0 -90)
vrqn rqn 0 sin(1.5 -0.1 5meg 0 0 -90)
rrip rip refip 500
rrin rin refin 500
rrqp rqp refqp 500
rrqn rqn refqn 500

* weights held by the bench about the integrators' output common mode
* The I weight steps through 15 values, one every 0.3 us from 0.4 us, so one
* operating point serves them all.
vwcm wcm 0 2.2
vwi wi 0 pwl(0 -0.5 0.40u -0.5 0.41u -0.375 0.70u -0.375 0.71u -0.25 1.00u
+ -0.25 1.01u -0.1875 1.30u -0.1875 1.31u -0.125 1.60u -0.125 1.61u -0.0833
+ 1.90u -0.0833 1.91u -0.0417 2.20u -0.0417 2.21u 0 2.50u 0 2.51u 0.0417 2.80u
+ 0.0417 2.81u 0.0833 3.10u 0.0833 3.11u 0.125 3.40u 0.125 3.41u 0.1875 3.70u
+ 0.1875 3.71u 0.25 4.00u 0.25 4.01u 0.375 4.30u 0.375 4.31u 0.5)
ewip wip wcm wi 0 0.5
ewin win wcm wi 0 -0.5
vwqp wqp 0 2.2
vwqn wqn 0 2.2

* receiver source with no leakage, and the current probe for the TIA
rsrcp rxp mid 2k
rsrcn mid rxn 2k
iin rxn rxp dc 0 ac 1

* VGAs into the TIA, a current meter on each I output
xbias vdd 0 ib_vga_i ib_vga_q ib_tia vdd vdd vdd vdd vocm vwcm kilnull_bias
xvga_i vdd 0 refip refin wip win vin vip ib_vga_i kilnull_vga
xvga_q vdd 0 refqp refqn wqp wqn rxn rxp ib_vga_q kilnull_vga
vmip vip rxp 0
vmin vin rxn 0
xtia vdd 0 rxp rxn outp outn vocm ib_tia kilnull_tia

* I and Q correlator inputs (estimated as in the TIA loop bench)
ccouplepi outp gatepi 2p
ccouplepq outp gatepq 2p
ccouplene outn gateni 2p
ccouplenq outn gatenq 2p
rbiaspi gatepi vocm 200k
rbiaspq gatepq vocm 200k
rbiasni gateni vocm 200k
rbiasnq gatenq vocm 200k
cgatepi gatepi 0 40f
cgatepq gatepq 0 40f
cgateni gateni 0 40f
cgatenq gatenq 0 40f

* wire loads as in the slice, and the external output load
c1 rxp 0 60f
c2 rxn 0 60f
c3 outp 0 60f
c4 outn 0 60f
cloadp outp 0 0.3p
cloadn outn 0 0.3p

* After an operating point, ngspice's default solver factors this circuit
* about ten times slower than KLU does.
.options klu

.control
set num_threads=1

* transimpedance at the tone and at its third harmonic, at the first weights
op
let deviation = abs(v(outp) - v(vocm)) + abs(v(outn) - v(vocm))
if deviation > 0.05
  echo "char: the TIA outputs are not at vocm, no figure printed"
  quit 1
end
ac lin 3 5meg 15meg
let z = v(outp) - v(outn)
let z5r = real(z[0])
let z5i = imag(z[0])
let z15r = real(z[2])
let z15i = imag(z[2])
echo "tia_z $&z5r $&z5i $&z15r $&z15i"
destroy all

* each I weight: sine and cosine parts of the I VGA's output current and of
* its reference, at the tone and at three times it, over one cycle
tran 0.25n 4.6u 0 0.25n
let wt = 2*pi*5e6*time
let cur = (i(vmip) - i(vmin))/2
let ref = v(refip) - v(refin)
let p1 = cur*sin(wt)
let p2 = cur*cos(wt)
let p3 = cur*sin(3*wt)
let p4 = cur*cos(3*wt)
let p5 = ref*sin(wt)
let p6 = ref*cos(wt)
let k = 0
while k < 15
  let from = 0.2u
  if k > 0
    let from = 0.4u + 0.3u*(k - 1) + 0.1u
  end
  let to = from + 0.2u
  meas tran weight find v(wi) at=$&from
  meas tran m1 avg p1 from=$&from to=$&to
  meas tran m2 avg p2 from=$&from to=$&to
  meas tran m3 avg p3 from=$&from to=$&to
  meas tran m4 avg p4 from=$&from to=$&to
  meas tran m5 avg p5 from=$&from to=$&to
  meas tran m6 avg p6 from=$&from to=$&to
  echo "vga_run $&weight $&m1 $&m2 $&m3 $&m4 $&m5 $&m6"
  let k = k + 1
end
.endc
.end
