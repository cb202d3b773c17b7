kilnull tia loop stability

* injection levels, swapped between the two ac runs
.param vinj = 1 iinj = 0

vdd vdd 0 {vdd}

* TIA with its slice loads, broken at the op amp outputs
* polarity = -1 probes the differential loop, +1 the common-mode loop.
.subckt probed vdd polarity=-1 rsrc=2k cext=1f
* bias and vocm from the slice's own bias block; its unused outputs are tied off at vdd
xbias vdd 0 vdd vdd ibias vdd vdd vdd vdd vocm biaswcm kilnull_bias
xamp vdd 0 inp inn ap an vocm sense ibias kilnull_tia_opamp
vinjp outp ap dc 0 ac {vinj}
vinjn outn an dc 0 ac {vinj*polarity}
iinjp 0 outp dc 0 ac {iinj}
iinjn 0 outn dc 0 ac {iinj*polarity}
xfeedback 0 inp inn outp outn sense kilnull_tia_feedback

* receiver source, floating
rsrcp inp srcp {rsrc}
rsrcn inn srcn {rsrc}
vsrc srcp srcn dc 0

* VGA outputs (estimated) and external capacitance
cvgap inp 0 0.4p
cvgan inn 0 0.4p
cextp inp 0 {cext}
cextn inn 0 {cext}

* I and Q correlator inputs (estimated): coupling capacitor, bias resistor to
* vocm and follower gate. The bias resistors couple the output common mode into
* vocm, so vocm comes from the bias block and not from a source.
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

* wire load (estimated) and external load
cwirep outp 0 50f
cwiren outn 0 50f
cloadp outp 0 0.3p
cloadn outn 0 0.3p
.ends probed

xdm2k vdd probed polarity=-1 rsrc=2k cext=1f
xdmopen vdd probed polarity=-1 rsrc=1e12 cext=0.5p
xcm2k vdd probed polarity=1 rsrc=2k cext=1f
xcmopen vdd probed polarity=1 rsrc=1e12 cext=0.5p

* intact cell on an ideal current source, for the closed-loop peaking
* Its loads are those of the open-source copy, lumped.
xbiasintact vdd 0 vdd vdd ibintact vdd vdd vdd vdd intactocm intactwcm kilnull_bias
xintact vdd 0 inp inn outp outn intactocm ibintact kilnull_tia
iintact inn inp dc 0 ac 1
cintactp inp 0 0.9p
cintactn inn 0 0.9p
cintactoutp outp 0 0.5p
cintactoutn outn 0 0.5p

.control
set noaskquit

* Newton can fail from a zero start at -40 C, and ngspice then finds the operating
* point by a short transient, which is a power-up of the cell. Check that every
* copy came up at vocm before trusting its loop gain.
op
set settled = 1
let deviation = abs(v(outp) - v(intactocm)) + abs(v(outn) - v(intactocm))
if deviation > 0.2
  set settled = 0
  echo "tia_loop: the intact copy is not at its vocm, no margin printed"
end
foreach copy dm2k dmopen cm2k cmopen
  let deviation = abs(v(x{$copy}.outp) - v(x{$copy}.vocm)) + abs(v(x{$copy}.outn) - v(x{$copy}.vocm))
  if deviation > 0.2
    set settled = 0
    echo "tia_loop: copy $copy is not at its vocm, no margin printed"
  end
end

* Middlebrook's double injection: voltage run, then current run
* The first run also gives the intact cell's closed-loop peaking.
ac dec 40 1k 10g
let response = mag(v(outp) - v(outn))
let peaking = db(vecmax(response) / response[0])
if $settled = 1
  echo "peaking_open_db = $&peaking"
end
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 40 1k 10g

foreach mode dm cm
  strcmp differential $mode dm
  if $differential = 0
    set polarity = -1
  else
    set polarity = 1
  end
  foreach source 2k open
    set copy = {$mode}{$source}

    * Tv = -va/vb, Ti = ia/ib, T = (Tv Ti - 1)/(Tv + Ti + 2)
    * Both sides inject 1, so the network side takes ib = 2 - ia.
    setplot ac1
    let va = v(x{$copy}.ap) + $polarity * v(x{$copy}.an)
    let vb = v(x{$copy}.outp) + $polarity * v(x{$copy}.outn)
    let tv = -va / vb
    setplot ac2
    let ia = i(v.x{$copy}.vinjp) + $polarity * i(v.x{$copy}.vinjn)
    let ti = ia / (2 - ia)
    let tv = ac1.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)

    * first downward unity-gain crossing
    let gain = db(loop)
    let phase = cph(loop) * 180 / pi
    let freq = real(frequency)
    let n = length(gain)
    let k = 0
    let found = 0
    while k < n - 1
      if found = 0 & gain[k] >= 0 & gain[k+1] < 0
        let found = 1
        let x = gain[k] / (gain[k] - gain[k+1])
        let fc = freq[k] * (freq[k+1] / freq[k]) ^ x / 1e6
        let margin = 180 + phase[k] + x * (phase[k+1] - phase[k])
      end
      let k = k + 1
    end
    if found = 1 & $settled = 1
      echo "pm_{$mode}_deg = $&margin"
      echo "fc_mhz_$copy = $&fc"
    end
  end
end
.endc
.end
