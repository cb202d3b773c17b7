* kilnull slice: one receive path of the sign-data LMS canceller

.include kilnull_integrator.spice

.subckt kilnull_slice vdd vss refip refin refqp refqn rxp rxn outp outn fast clear

xbias vdd vss ib_vga_i ib_vga_q ib_tia ib_cor_i ib_cor_q ib_int_i ib_int_q vocm vwcm kilnull_bias

* weighted references into the summing node
* the VGA outputs cross into the TIA so the loop closes with negative feedback
xvga_i vdd vss refip refin wip win rxn rxp ib_vga_i kilnull_vga
xvga_q vdd vss refqp refqn wqp wqn rxn rxp ib_vga_q kilnull_vga

xtia vdd vss rxp rxn outp outn vocm ib_tia kilnull_tia

* chopper correlators
xcor_i vdd vss refip refin outp outn cip cin vocm ib_cor_i kilnull_correlator
xcor_q vdd vss refqp refqn outp outn cqp cqn vocm ib_cor_q kilnull_correlator

* weight integrators
xint_i vdd vss cip cin wip win vwcm fast clear ib_int_i kilnull_integrator
xint_q vdd vss cqp cqn wqp wqn vwcm fast clear ib_int_q kilnull_integrator

* wire loads, estimated
c1 rxp vss 60f
c2 rxn vss 60f
c3 outp vss 60f
c4 outn vss 60f
c5 wip vss 40f
c6 win vss 40f
c7 wqp vss 40f
c8 wqn vss 40f
c9 cip vss 30f
c10 cin vss 30f
c11 cqp vss 30f
c12 cqn vss 30f
.ends
