* kilnull integrator network: input resistors, integrating capacitors, range and clear switches

.subckt kilnull_integrator_network vdd vss inp inn outp outn vgp vgn fast clear ibias

* control buffers
xm1 fastn fast vss vss sg13_hv_nmos w=1u l=0.45u $ minimum inverter, drives gates only
xm2 fastn fast vdd vdd sg13_hv_pmos w=2u l=0.4u $ 2x for the PMOS mobility
xm3 fastb fastn vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm4 fastb fastn vdd vdd sg13_hv_pmos w=2u l=0.4u $ as xm2
xm5 clearn clear vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm6 clearn clear vdd vdd sg13_hv_pmos w=2u l=0.4u $ as xm2
xm7 clearb clearn vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm8 clearb clearn vdd vdd sg13_hv_pmos w=2u l=0.4u $ as xm2

* range phases, break before make
* Each NOR waits for the other phase to have left its switches, so the bank
* plates never join the virtual grounds to vcm, nor to each other.
xm50 fastnor fastn fx vdd sg13_hv_pmos w=4u l=0.4u $ series pair, 2x an inverter's PMOS
xm51 fx trackon vdd vdd sg13_hv_pmos w=4u l=0.4u $ as xm50
xm52 fastnor fastn vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm53 fastnor trackon vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm54 tracknor fastb tx vdd sg13_hv_pmos w=4u l=0.4u $ as xm50
xm55 tx faston vdd vdd sg13_hv_pmos w=4u l=0.4u $ as xm50
xm56 tracknor fastb vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm57 tracknor faston vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm58 fastd fastnor vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm59 fastd fastnor vdd vdd sg13_hv_pmos w=2u l=0.4u $ as xm2
xm60 faston fastd vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm61 faston fastd vdd vdd sg13_hv_pmos w=2u l=0.4u $ as xm2
xm62 trackd tracknor vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm63 trackd tracknor vdd vdd sg13_hv_pmos w=2u l=0.4u $ as xm2
xm64 trackon trackd vss vss sg13_hv_nmos w=1u l=0.45u $ as xm1
xm65 trackon trackd vdd vdd sg13_hv_pmos w=2u l=0.4u $ as xm2

* input common mode for the idle tracking bank
* The idle plates must sit at the virtual grounds' common-mode level, or a range
* change steps the OTA's input common mode. The virtual grounds draw no DC, so
* the mean of the two inputs is that level. One shared node still leaves 0.75
* of the OTA's offset as a step; a tap for each side slowed the settling.
xr7 inp vcm vss rppd w=0.5u l=192.5u $ 100 kOhm, 200 kOhm across the mixer, about 2% of its gain
xr8 inn vcm vss rppd w=0.5u l=192.5u $ as xr7
xc1 vcm vss cap_cmim w=36u l=36u $ 2 pF, with the bank's 6 pF settles in 0.5 us from clear

* input resistors, R_i fast and 2.5 R_i tracking
xr1 inp ap vss rppd w=0.5u l=385u $ R_i = 200 kOhm
xr2 ap vgp vss rppd w=0.5u l=577u $ 1.5 R_i, bypassed in the fast range
xr3 inn an vss rppd w=0.5u l=385u $ as xr1
xr4 an vgn vss rppd w=0.5u l=577u $ as xr2
xm20 ap faston vgp vss sg13_hv_nmos w=2u l=0.45u $ under 1 kOhm, 0.3% of what it bypasses
xm21 an faston vgn vss sg13_hv_nmos w=2u l=0.45u $ as xm20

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
xm22 bankp trackon vgp vss sg13_hv_nmos w=2u l=0.45u $ under 1 kOhm, small against 3 C_i at the loop rate
xm23 bankn trackon vgn vss sg13_hv_nmos w=2u l=0.45u $ as xm22
xm24 bankp faston vcm vss sg13_hv_nmos w=2u l=0.45u $ as xm22
xm25 bankn faston vcm vss sg13_hv_nmos w=2u l=0.45u $ as xm22
xc10 outp vss cap_cmim w=25.8u l=25.8u $ fixed C_i: OTA load within 4x between ranges, and common-mode load in both
xc11 outn vss cap_cmim w=25.8u l=25.8u $ as xc10

* annealing path
* At the change to tracking this path joins with the bank, so the input
* resistance falls to R_i/4 as the capacitance rises to 4 C_i and the loop
* rate does not move. Its resistance then grows while the anneal node falls,
* and the rate falls to the tracking rate over 10 to 15 us. A hard change
* would freeze the weights' ripple from a desired signal as a weight error,
* and a fast fade leaves part of it.
xr9 inp yp vss rppd w=0.5u l=16.04u $ half a segment of R_i; with xm70 and xm72 the path is 54 kOhm at tt, R_i/4 beside xr1 and xr2
xr10 inn yn vss rppd w=0.5u l=16.04u $ as xr9
xm70 yp trackon hp vss sg13_hv_nmos w=1u l=0.45u $ joins with the bank, about 2 kOhm
xm71 yn trackon hn vss sg13_hv_nmos w=1u l=0.45u $ as xm70
xm72 hp anneal vgp vss sg13_hv_nmos w=0.5u l=4.5u $ about 44 kOhm at 3.3 V, most of the path, so the path fades almost linearly with the gate
xm73 hn anneal vgn vss sg13_hv_nmos w=0.5u l=4.5u $ as xm72
xm74 anneal fastd vdd vdd sg13_hv_pmos w=1u l=0.4u $ holds the anneal node at vdd in the fast range
xm75 anneal ibias vss vss sg13_hv_nmos w=0.5u l=28u $ 1/56 of the OTA's 10 uA, about 0.15 V/us on xc12
xc12 anneal vss cap_cmim w=25.8u l=25.8u $ 1 pF, slow against xm72's turn-off, which then ends the fade smoothly

* clear switches
xm26 outp clearb outn vss sg13_hv_nmos w=2u l=0.45u $ with xm27, a transmission gate at the 2.2 V weight level
xm27 outp clearn outn vdd sg13_hv_pmos w=4u l=0.4u $ 2x xm26
xm28 vgp clearb vgn vss sg13_hv_nmos w=2u l=0.45u $ shorts the virtual grounds at 0.75 V
.ends kilnull_integrator_network
