* noise bench circuit, shared by the noise and noise_spectrum decks

.include ip/kilnull_integrator.spice

* supply and full-scale weights held by the bench
vdd vdd 0 {vdd}
vwip wip 0 2.45
vwin win 0 1.95
vwqp wqp 0 2.45
vwqn wqn 0 1.95

* references at their common mode, 500 Ohm drivers kept silent
vref refsrc 0 1.5
rrip refsrc refip 500 noisy=0
rrin refsrc refin 500 noisy=0
rrqp refsrc refqp 500 noisy=0
rrqn refsrc refqn 500 noisy=0

* receiver source resistance, silent, so the figure is the IP's own
rsrcp rxp mid 2k noisy=0
rsrcn mid rxn 2k noisy=0
iin rxn rxp dc 0 ac 1

* the slice with its weights opened to the bench
xbias vdd 0 ib_vga_i ib_vga_q ib_tia ib_cor_i ib_cor_q ib_int_i ib_int_q vocm vwcm kilnull_bias
xvga_i vdd 0 refip refin wip win rxn rxp ib_vga_i kilnull_vga
xvga_q vdd 0 refqp refqn wqp wqn rxn rxp ib_vga_q kilnull_vga
xtia vdd 0 rxp rxn outp outn vocm ib_tia kilnull_tia
xcor_i vdd 0 refip refin outp outn cip cin vocm ib_cor_i kilnull_correlator
xcor_q vdd 0 refqp refqn outp outn cqp cqn vocm ib_cor_q kilnull_correlator
xint_i vdd 0 cip cin dip din vwcm vdd vdd ib_int_i kilnull_integrator
xint_q vdd 0 cqp cqn dqp dqn vwcm vdd vdd ib_int_q kilnull_integrator

* wire loads as in the slice, and the external output load
c1 rxp 0 60f
c2 rxn 0 60f
c3 outp 0 60f
c4 outn 0 60f
cloadp outp 0 0.3p
cloadn outn 0 0.3p
