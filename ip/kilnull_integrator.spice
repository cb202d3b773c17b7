* kilnull integrator: fully differential OTA-C weight integrator with range and clear switches
.subckt kilnull_integrator vdd vss inp inn outp outn vwcm fast clear ibias

* control buffers
xm1 fastn fast vss vss sg13_hv_nmos w=1u l=0.45u $ minimum inverter, drives switch gates only
xm2 fastn fast vdd vdd sg13_hv_pmos w=2u l=0.4u $ 2x for the PMOS mobility
xm3 fastb fastn vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm4 fastb fastn vdd vdd sg13_hv_pmos w=2u l=0.4u $ as xm2
xm5 clearn clear vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm6 clearn clear vdd vdd sg13_hv_pmos w=2u l=0.4u $ as xm2
xm7 clearb clearn vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm8 clearb clearn vdd vdd sg13_hv_pmos w=2u l=0.4u $ as xm2

* bias
xm10 ibias ibias vss vss sg13_hv_nmos w=4u l=4u $ unit of the NMOS mirrors, long for matching
xm11 bp1 ibias vss vss sg13_hv_nmos w=4u l=4u $ 10 uA into the PMOS diode
xm12 bp1 bp1 vdd vdd sg13_hv_pmos w=8u l=4u $ unit of the PMOS mirrors
xm13 bn2 bp1 vdd vdd sg13_hv_pmos w=8u l=4u $ 10 uA into the cascode diode
xm14 bn2 bn2 vss vss sg13_hv_nmos w=0.5u l=3u $ weak, sets the NMOS cascode gate about 0.5 V above the folding nodes
xm15 bp2 ibias vss vss sg13_hv_nmos w=4u l=4u $ 10 uA into the cascode diode
xm16 bp2 bp2 vdd vdd sg13_hv_pmos w=3u l=2u $ weak, leaves the top sources about 0.3 V

* input common-mode copy for the idle tracking bank
xm17 vcm bp1 vdd vdd sg13_hv_pmos w=8u l=4u $ 10 uA
xm18 vcm vcm vss vss sg13_hv_nmos w=16u l=2u ng=2 $ V_GS near 0.75 V, the follower output level
xc1 vcm vss cap_cmim w=36u l=36u $ 2 pF holds vcm against the bank's common-mode charge

* input resistors, R_i fast and 2.5 R_i tracking
xr1 inp ap vss rppd w=0.5u l=385u $ R_i = 200 kOhm
xr2 ap vgp vss rppd w=0.5u l=577u $ 1.5 R_i, bypassed in the fast range
xr3 inn an vss rppd w=0.5u l=385u $ as xr1
xr4 an vgn vss rppd w=0.5u l=577u $ as xr2
xm20 ap fastb vgp vss sg13_hv_nmos w=2u l=0.45u $ under 1 kOhm, 0.3% of what it bypasses
xm21 an fastb vgn vss sg13_hv_nmos w=2u l=0.45u $ as xm20

* integrating capacitors, C_i with zero-cancelling R_z
xc2 cp vgp cap_cmim w=25.8u l=25.8u $ C_i = 1 pF, R_i C_i = 200 ns
xr5 outp cp vss rppd w=1u l=38u $ R_z = 10 kOhm, zero near 16 MHz
xc3 cn vgn cap_cmim w=25.8u l=25.8u $ as xc2
xr6 outn cn vss rppd w=1u l=38u $ as xr5

* tracking bank, 3 C_i from unit cells
* In the fast range the bank's input plate sits on vcm, so the bank keeps its
* charge across a range change.
xc4 outp bankp cap_cmim w=25.8u l=25.8u $ unit of C_i, for the ratio
xc5 outp bankp cap_cmim w=25.8u l=25.8u $ unit of C_i
xc6 outp bankp cap_cmim w=25.8u l=25.8u $ unit of C_i
xc7 outn bankn cap_cmim w=25.8u l=25.8u $ unit of C_i
xc8 outn bankn cap_cmim w=25.8u l=25.8u $ unit of C_i
xc9 outn bankn cap_cmim w=25.8u l=25.8u $ unit of C_i
xm22 bankp fastn vgp vss sg13_hv_nmos w=2u l=0.45u $ under 1 kOhm, small against 3 C_i at the loop rate
xm23 bankn fastn vgn vss sg13_hv_nmos w=2u l=0.45u $ as xm22
xm24 bankp fastb vcm vss sg13_hv_nmos w=2u l=0.45u $ as xm22
xm25 bankn fastb vcm vss sg13_hv_nmos w=2u l=0.45u $ as xm22
xc10 outp vcm cap_cmim w=25.8u l=25.8u $ fixed C_i keeps the OTA load within 4x between ranges
xc11 outn vcm cap_cmim w=25.8u l=25.8u $ as xc10

* clear switches
xm26 outp clearb outn vss sg13_hv_nmos w=2u l=0.45u $ with xm27, a transmission gate at the 2.2 V weight level
xm27 outp clearn outn vdd sg13_hv_pmos w=4u l=0.4u $ 2x xm26
xm28 vgp clearb vgn vss sg13_hv_nmos w=2u l=0.45u $ shorts the virtual grounds at 0.75 V

* OTA tail
xm30 ts bp1 vdd vdd sg13_hv_pmos w=64u l=4u ng=8 $ 80 uA, about 9 MHz of GBW into the 6 pF output load
* input pair
xm31 fp vgp ts vdd sg13_hv_pmos w=96u l=2u ng=8 $ weak inversion for gm, 192 um^2 for 1 mV offset
xm32 fn vgn ts vdd sg13_hv_pmos w=96u l=2u ng=8 $ as xm31
* folding sources
xm33 fp ibias vss vss sg13_hv_nmos w=24u l=4u ng=6 $ 60 uA, long and strongly inverted so little mismatch reaches the input
xm34 fn ibias vss vss sg13_hv_nmos w=24u l=4u ng=6 $ as xm33
xm35 outp bn2 fp vss sg13_hv_nmos w=4u l=1u $ cascode, 20 uA
xm36 outn bn2 fn vss sg13_hv_nmos w=4u l=1u $ as xm35
* top sources
xm37 tp cmfb vdd vdd sg13_hv_pmos w=48u l=2u ng=4 $ 20 uA at 0.2 V overdrive, headroom at 3.0 V and full-scale weight
xm38 tn cmfb vdd vdd sg13_hv_pmos w=48u l=2u ng=4 $ as xm37
xm39 outp bp2 tp vdd sg13_hv_pmos w=24u l=1u ng=2 $ cascode, 0.2 V overdrive
xm40 outn bp2 tn vdd sg13_hv_pmos w=24u l=1u ng=2 $ as xm39

* common-mode feedback, difference pairs against vwcm
xm41 vdd outp cs1 vss sg13_hv_nmos w=4u l=2u $ senses outp without loading it
xm42 cmfb vwcm cs1 vss sg13_hv_nmos w=4u l=2u $ matches xm41
xm43 vdd outn cs2 vss sg13_hv_nmos w=4u l=2u $ as xm41
xm44 cmfb vwcm cs2 vss sg13_hv_nmos w=4u l=2u $ as xm42
xm45 cs1 ibias vss vss sg13_hv_nmos w=4u l=4u $ 10 uA
xm46 cs2 ibias vss vss sg13_hv_nmos w=4u l=4u $ 10 uA
xm47 cmfb cmfb vdd vdd sg13_hv_pmos w=24u l=2u ng=2 $ half of xm37, which then carries 20 uA at balance

* wire load, estimated
c1 outp vss 30f
c2 outn vss 30f
.ends
