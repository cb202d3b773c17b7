kilnull integrator loop stability in both ranges

* injection levels, swapped between the two ac runs
.param vinj = 1 iinj = 0

vdd vdd 0 {vdd}

* integrator with its slice loads, broken between the OTA's output stage and
* the network and common-mode sense. polarity = -1 probes the differential
* loop, +1 the common-mode loop; range = 1 is the fast range.
.subckt probed vdd polarity=-1 range=1
xbias vdd 0 ibvga vdd vdd ibcor vdd ibint vdd vocm vwcm kilnull_bias

* correlator as the source, its mixer held in one phase
vrefp rp 0 1.6
vrefn rn 0 1.4
rrefp rp refp 500
rrefn rn refn 500
xcor vdd 0 refp refn vocm vocm inp inn vocm ibcor kilnull_correlator
cwireinp inp 0 30f
cwireinn inn 0 30f

* integrator, probed at the OTA outputs
xota vdd 0 vgp vgn drvp drvn outp outn vwcm ibint kilnull_integrator_ota
vinjp outp drvp dc 0 ac {vinj}
vinjn outn drvn dc 0 ac {vinj*polarity}
iinjp 0 outp dc 0 ac {iinj}
iinjn 0 outn dc 0 ac {iinj*polarity}
vfast fast 0 {vdd*range}
vclear clear 0 0
xnetwork vdd 0 inp inn outp outn vgp vgn fast clear ibint kilnull_integrator_network

* The capacitive feedback leaves the differential DC point open, so 100 MOhm
* from each output to its virtual ground fixes it. Its pole near 1.6 kHz is
* three decades below the crossover.
rdcp outp vgp 100meg
rdcn outn vgn 100meg

* VGA weight inputs and wires
vrefdc refdc 0 1.5
vsum sum 0 1.8
xvga vdd 0 refdc refdc outp outn sum sum ibvga kilnull_vga
cwirep outp 0 40f
cwiren outn 0 40f
.ends probed

xdmfast vdd probed polarity=-1 range=1
xdmtrack vdd probed polarity=-1 range=0
xcmfast vdd probed polarity=1 range=1
xcmtrack vdd probed polarity=1 range=0

* Newton from the initial guess stalls on the extracted cells, and the
* transient fallback then takes minutes; gmin stepping alone converges.
* KLU gives the same figures about a third faster than the default solver.
.options noopiter klu

.control
set noaskquit

* A failed operating point becomes a short transient, so check that every
* copy has its outputs at the weight common mode before trusting its loop.
op
set settled = 1
foreach copy dmfast dmtrack cmfast cmtrack
  let deviation = abs(v(x{$copy}.outp) - v(x{$copy}.vwcm)) + abs(v(x{$copy}.outn) - v(x{$copy}.vwcm))
  if deviation > 0.2
    set settled = 0
    echo "integrator_loop: copy $copy is not at its operating point, no margin printed"
  end
end

* Middlebrook's double injection: voltage run, then current run
ac dec 40 10 10g
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 40 10 10g

foreach mode dm cm
  strcmp differential $mode dm
  if $differential = 0
    set polarity = -1
  else
    set polarity = 1
  end
  foreach range fast track
    set copy = {$mode}{$range}

    * Tv = -va/vb, Ti = ia/ib, T = (Tv Ti - 1)/(Tv + Ti + 2)
    * Both sides inject 1, so the network side takes ib = 2 - ia.
    setplot ac1
    let va = v(x{$copy}.drvp) + $polarity * v(x{$copy}.drvn)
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
