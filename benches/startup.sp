kilnull start-up of the bias and its self-biased loops, 1 us and 1 ms supply ramps

.include ip/kilnull_integrator.spice

* The self-biased part of the slice on its own supply ramp: the bias with its
* mirror loads, the TIA and the I integrator. Every level that the slice takes
* from on-chip circuits comes up with the same ramp.
.subckt powerup ramp=1u

* supply and levels
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vlevel level 0 pwl(0 0 {ramp} 0.75)
vref ref 0 pwl(0 0 {ramp} 1.5)

xbias vdd 0 ib_vga_i ib_vga_q ib_tia ib_cor_i ib_cor_q ib_int_i ib_int_q vocm vwcm kilnull_bias

* TIA with the receiver source, floating, 2 kOhm per side
xtia vdd 0 rxp rxn outp outn vocm ib_tia kilnull_tia
vsource sourcep sourcen dc 0
rsourcep sourcep rxp 2k
rsourcen sourcen rxn 2k

* TIA loads: the I VGA, the Q VGA (estimated), both correlator inputs through
* their coupling capacitors (estimated), wire and output
cvgap rxp 0 0.28p
cvgan rxn 0 0.28p
cwirep rxp 0 60f
cwiren rxn 0 60f
ccorrelatorp outp 0 150f
ccorrelatorn outn 0 150f
cwireoutp outp 0 60f
cwireoutn outn 0 60f
cloadp outp 0 0.3p
cloadn outn 0 0.3p

* I integrator, its inputs from the correlator's level through 2 kOhm
* clear and fast are tied high. Fed through 100 Ohm, the clear node stopped
* the transient (timestep too small) when a late bias woke up.
xint vdd 0 inp inn wip win vwcm vdd vdd ib_int_i kilnull_integrator
rinp level inp 2k
rinn level inn 2k
cwireinp inp 0 30f
cwireinn inn 0 30f
cwirewp wip 0 40f
cwirewn win 0 40f

* I VGA on the weights, into the TIA node as in the slice
rrefp ref refp 500
rrefn ref refn 500
xvga vdd 0 refp refn wip win rxn rxp ib_vga_i kilnull_vga

* mirror loads of the blocks left out, estimated
* Each is the block's bias diode with a device whose gate area equals that of
* the mirrors the block hangs on it.
xqvgadiode ib_vga_q ib_vga_q qvgasource 0 sg13_hv_nmos w=20u l=1u ng=2
xqvgaresistor qvgasource 0 0 rppd w=1u l=113u
xqvgagates 0 ib_vga_q 0 0 sg13_hv_nmos w=180u l=1u ng=18
xcoridiode ib_cor_i ib_cor_i 0 0 sg13_hv_nmos w=10u l=1u ng=2
xcorigates 0 ib_cor_i 0 0 sg13_hv_nmos w=480u l=1u ng=48
xcorqdiode ib_cor_q ib_cor_q 0 0 sg13_hv_nmos w=10u l=1u ng=2
xcorqgates 0 ib_cor_q 0 0 sg13_hv_nmos w=480u l=1u ng=48
xqintdiode ib_int_q ib_int_q 0 0 sg13_hv_nmos w=4u l=4u
xqintgates 0 ib_int_q 0 0 sg13_hv_nmos w=64u l=4u ng=4
.ends powerup

xfast powerup ramp=1u
xslow powerup ramp=1m

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* Both records end 4 us after their ramp. Past 5 us only the slow copy moves,
* and it moves slowly, so the step may grow to 0.5 us.
* The core current is read from the kit's resistor device inside xr1 (nr1 of
* rppd), because the bias block has no branch of its own to measure it in.
save v(xfast.vdd) @n.xfast.xbias.xr1.nr1[ibody] v(xfast.outp) v(xfast.outn) v(xfast.vocm) v(xfast.wip) v(xfast.win) v(xfast.vwcm)
save v(xslow.vdd) @n.xslow.xbias.xr1.nr1[ibody] v(xslow.outp) v(xslow.outn) v(xslow.vocm) v(xslow.wip) v(xslow.win) v(xslow.vwcm)
* KLU printed the same figures in a third of the time (Simulation settings).
option klu
tran 1n 1.004m 0 0.5u

foreach copy fast slow
  let supply_{$copy} = v(x{$copy}.vdd)
  let core_{$copy} = abs(@n.x{$copy}.xbias.xr1.nr1[ibody])
  let tia_{$copy} = (v(x{$copy}.outp) + v(x{$copy}.outn)) / 2 - v(x{$copy}.vocm)
  let integrator_{$copy} = (v(x{$copy}.wip) + v(x{$copy}.win)) / 2 - v(x{$copy}.vwcm)
end
wrdata startup.dat supply_fast core_fast tia_fast integrator_fast supply_slow core_slow tia_slow integrator_slow
.endc
.end
