kilnull noise at the TIA node, both VGAs at full-scale weight

.include benches/noise_circuit.inc

* Newton from the initial guess stalls on the extracted cells, and the
* transient fallback then took over 8 minutes at ss_cold; gmin stepping alone
* converges to the same point.
.options noopiter

.control
* Newton can fail from a zero start at -40 C, and ngspice then finds the
* operating point by a short transient. Check that the TIA outputs came up at
* vocm and the bias core runs before trusting the noise figure.
op
let deviation = abs(v(outp) - v(vocm)) + abs(v(outn) - v(vocm))
let core = v(xbias.ns)
set settled = 0
if deviation < 0.05 & core > 0.07
  set settled = 1
end
noise v(outp,outn) iin dec 1 1meg 1meg 1
let in_pa = 1e12 * inoise_spectrum
if $settled = 1
  echo "in_pa = $&in_pa"
  print all > noise.txt
else
  echo "noise: the operating point is not the running slice, so no figure is printed"
end
.endc
.end
