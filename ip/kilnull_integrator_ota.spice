* kilnull integrator OTA: folded cascode with common-mode feedback

* The output stage drives drvp and drvn, and the common-mode loop senses outp
* and outn. kilnull_integrator joins them, and the loop testbench breaks both
* loops between them.
.subckt kilnull_integrator_ota vdd vss vgp vgn drvp drvn outp outn vwcm ibias

* bias
xm10 ibias ibias vss vss sg13_hv_nmos w=4u l=4u $ unit of the NMOS mirrors, long for matching
xm11 bp1 ibias vss vss sg13_hv_nmos w=4u l=4u $ 10 uA into the PMOS diode
xm12 bp1 bp1 vdd vdd sg13_hv_pmos w=8u l=4u $ unit of the PMOS mirrors
xm13 bn2 bp1 vdd vdd sg13_hv_pmos w=8u l=4u $ 10 uA into the cascode diode
xm14 bn2 bn2 vss vss sg13_hv_nmos w=0.5u l=3u $ weak, sets the NMOS cascode gate about 0.5 V above the folding nodes
xm15 bp2 ibias vss vss sg13_hv_nmos w=4u l=4u $ 10 uA into the cascode diode
xm16 bp2 bp2 vdd vdd sg13_hv_pmos w=3u l=2u $ weak, leaves the top sources about 0.3 V

* OTA tail
xm30 ts bp1 vdd vdd sg13_hv_pmos w=64u l=4u ng=8 $ 80 uA, about 9 MHz of GBW into the 6 pF output load
* input pair
xm31 fp vgp ts vdd sg13_hv_pmos w=96u l=2u ng=8 $ weak inversion for gm, 192 um^2 for 1 mV offset
xm32 fn vgn ts vdd sg13_hv_pmos w=96u l=2u ng=8 $ as xm31
* folding sources
xm33 fp ibias vss vss sg13_hv_nmos w=24u l=4u ng=6 $ 60 uA, long and strongly inverted so little mismatch reaches the input
xm34 fn ibias vss vss sg13_hv_nmos w=24u l=4u ng=6 $ as xm33
xm35 drvp bn2 fp vss sg13_hv_nmos w=4u l=1u $ cascode, 20 uA
xm36 drvn bn2 fn vss sg13_hv_nmos w=4u l=1u $ as xm35
* top sources
xm37 tp cmfb vdd vdd sg13_hv_pmos w=48u l=2u ng=4 $ 20 uA at 0.2 V overdrive, headroom at 3.0 V and full-scale weight
xm38 tn cmfb vdd vdd sg13_hv_pmos w=48u l=2u ng=4 $ as xm37
xm39 drvp bp2 tp vdd sg13_hv_pmos w=24u l=1u ng=2 $ cascode, 0.2 V overdrive
xm40 drvn bp2 tn vdd sg13_hv_pmos w=24u l=1u ng=2 $ as xm39

* common-mode feedback, difference pairs against vwcm
xm41 vdd outp cs1 vss sg13_hv_nmos w=4u l=2u $ senses outp without loading it
xm42 cmfb vwcm cs1 vss sg13_hv_nmos w=4u l=2u $ matches xm41
xm43 vdd outn cs2 vss sg13_hv_nmos w=4u l=2u $ as xm41
xm44 cmfb vwcm cs2 vss sg13_hv_nmos w=4u l=2u $ as xm42
xm45 cs1 ibias vss vss sg13_hv_nmos w=4u l=4u $ 10 uA
xm46 cs2 ibias vss vss sg13_hv_nmos w=4u l=4u $ 10 uA
xm47 cmfb cmfb vdd vdd sg13_hv_pmos w=24u l=2u ng=2 $ half of xm37, which then carries 20 uA at balance
.ends kilnull_integrator_ota
