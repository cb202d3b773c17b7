kilnull noise spectrum at the TIA node, both VGAs at full-scale weight

.include benches/noise_circuit.inc

.options noopiter

.control
* operating point checked as in the noise deck
op
let deviation = abs(v(outp) - v(vocm)) + abs(v(outn) - v(vocm))
let core = v(xbias.ns)
set settled = 0
if deviation < 0.05 & core > 0.07
  set settled = 1
end
* A swept analysis leaves its integrated totals as the current plot.
noise v(outp,outn) iin dec 10 10k 100meg
setplot previous
let in_pa = 1e12 * inoise_spectrum
if $settled = 1
  wrdata noise_spectrum.dat in_pa
  * ten points a decade from 10 kHz put 1 MHz at index 20
  let in_1meg_pa = in_pa[20]
  echo "in_1meg_pa = $&in_1meg_pa"
else
  echo "noise_spectrum: the operating point is not the running slice, so no spectrum is written"
end
.endc
.end
