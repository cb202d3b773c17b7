kilnull tia closed-loop response

* The bias block's current follows the corner, so the bench current does too.
* Nothing else in the deck knows the corner, and vdd tells the three apart.
.param ibscale = {vdd < 3.15 ? 0.6 : (vdd > 3.45 ? 1.6 : 1)}

* strong tone: 32 uA per side through the 2 kOhm source resistors
.param rsrc = 2k
.param vtone = {32u * 2 * rsrc}
.csparam rsrc = {rsrc}

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vocm vocm 0 1.8
ib vbias ibias {10u*ibscale}

xdut vdd 0 inp inn outp outn vocm ibias kilnull_tia

* receiver source, floating and balanced
* Its resistors are noiseless because vn_nv is the op amp's own noise.
vsrc srcp srcn dc 0 ac 1 sin(0 {vtone} 5meg)
rsrcp srcp inp {rsrc} noisy=0
rsrcn srcn inn {rsrc} noisy=0

* VGA outputs, estimated
cvgap inp 0 0.4p
cvgan inn 0 0.4p

* follower gates (estimated), wire load (estimated) and external load
cfolp outp 0 60f
cfoln outn 0 60f
cwirep outp 0 50f
cwiren outn 0 50f
cloadp outp 0 0.3p
cloadn outn 0 0.3p

.control
set noaskquit

* operating point
* Newton can fail from a zero start at -40 C, and ngspice then finds the operating
* point by a short transient, which is a power-up of the cell. A cell that did
* not come up at vocm gets no figures.
op
let deviation = abs(v(outp) - 1.8) + abs(v(outn) - 1.8)
if deviation > 0.2
  echo "outputs not at vocm, no figures"
  quit
end
let idd = -vdd#branch * 1000
let outcm = (v(outp) + v(outn)) / 2
let offset = (v(outp) - v(outn)) * 1000
echo "idd_ma = $&idd"
echo "out_cm_v = $&outcm"
echo "offset_mv = $&offset"

* Transimpedance over the source's per-side Norton current, which is how the
* VGA currents see the TIA. Phase is taken from the ideal inversion, lag negative.
ac dec 50 1k 1g
let current = (v(srcp) - v(srcn)) / (2 * rsrc)
let zt = -(v(outp) - v(outn)) / current
let ztmag = mag(zt)
let ztphase = cph(zt) * 180 / pi
meas ac zt5 find ztmag at=5meg
meas ac phase5 find ztphase at=5meg
meas ac phase15 find ztphase at=15meg
meas ac zt1 find ztmag at=1meg
let ztkohm = zt5 / 1000
echo "zt_kohm = $&ztkohm"
echo "phase_5mhz_deg = $&phase5"
echo "phase_15mhz_deg = $&phase15"

* -3 dB bandwidth, printed only if the response crosses it
let freq = real(frequency)
let edge = ztmag[0] / sqrt(2)
let n = length(ztmag)
let k = 0
let found = 0
while k < n - 1
  if found = 0 & ztmag[k] >= edge & ztmag[k+1] < edge
    let found = 1
    let x = (ztmag[k] - edge) / (ztmag[k] - ztmag[k+1])
    let bw = freq[k] * (freq[k+1] / freq[k]) ^ x / 1e6
  end
  let k = k + 1
end
if found = 1
  echo "bw_mhz = $&bw"
end

* Op amp noise is what is left of the output noise after R_F, over the noise
* gain 1 + R_F/R_src (with the closed-loop error taken from zt at 1 MHz).
let ztlow = ztmag[0]
let gain = (1 + ztlow / (2 * rsrc)) * zt1 / ztlow
noise v(outp,outn) vsrc lin 1 1meg 1meg 1
setplot noise1
let rfp = onoise_n.xdut.xfeedback.xrfp.nr1
let rfn = onoise_n.xdut.xfeedback.xrfn.nr1
let vn = sqrt(onoise_spectrum^2 - rfp^2 - rfn^2) / ac1.gain * 1e9
echo "vn_nv = $&vn"

* strong tone, ten cycles after settling
* The last sample repeats the first phase, so it is dropped before the DFT.
save v(outp) v(outn)
tran 0.5n 4u 2u
linearize v(outp) v(outn)
let last = length(time) - 2
let vout = v(outp) - v(outn)
let vout = vout[0,last]
let wt = 2 * pi * 5e6 * time
let wt = wt[0,last]
let first = 2 * sqrt(mean(vout * cos(wt))^2 + mean(vout * sin(wt))^2)
let third = 2 * sqrt(mean(vout * cos(3 * wt))^2 + mean(vout * sin(3 * wt))^2)
let hd3 = 20 * log10(third / first)
let swing = first / 2 * 1000
echo "hd3_dbc = $&hd3"
echo "swing_mv = $&swing"
.endc
.end
