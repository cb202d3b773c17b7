* kilnull integrator: fully differential OTA-C weight integrator with range and clear switches

.subckt kilnull_integrator vdd vss inp inn outp outn vwcm fast clear ibias
xota vdd vss vgp vgn outp outn outp outn vwcm ibias kilnull_integrator_ota
xnetwork vdd vss inp inn outp outn vgp vgn fast clear ibias kilnull_integrator_network

* wire load between the two cells, estimated
c1 outp vss 5f
c2 outn vss 5f
c3 vgp vss 5f
c4 vgn vss 5f
.ends kilnull_integrator
