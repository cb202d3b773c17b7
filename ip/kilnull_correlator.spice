* kilnull chopper correlator: limiter, gate drivers, followers and passive mixer

.subckt kilnull_correlator vdd vss refp refn inp inn outp outn vocm ibias

* bias
xmbias ibias ibias vss vss sg13_hv_nmos w=10u l=1u ng=2 $ unit mirror reference, 10 uA, near weak inversion for low V_GS

* limiter first stage
xmt1 tail1 ibias vss vss sg13_hv_nmos w=80u l=1u ng=16 $ 8x, 80 uA, sets the stage 1 pole near 100 MHz
xml1p lim1n refp tail1 vss sg13_hv_nmos w=48u l=2u ng=6 $ 96 um2 for about 1 mV pair offset, 0.1 ns pole with 500 Ohm
xml1n lim1p refn tail1 vss sg13_hv_nmos w=48u l=2u ng=6 $ matches xml1p
xmld1p lim1n lim1n vdd vdd sg13_hv_pmos w=12u l=1.5u ng=2 $ V_SG about 1.2 V puts stage 2 near vdd - 1.2 V, gain about 2.8
xmld1n lim1p lim1p vdd vdd sg13_hv_pmos w=12u l=1.5u ng=2 $ matches xmld1p

* limiter second stage, one comparator for each phase
xmt2a tail2a ibias vss vss sg13_hv_nmos w=80u l=1u ng=16 $ 8x, 80 uA, slews the 1.3 V output swing in under 1 ns
xml2ad mir2a lim1p tail2a vss sg13_hv_nmos w=8u l=1u ng=2 $ 8 um2, offset divided by the stage 1 gain
xml2ao lim2a lim1n tail2a vss sg13_hv_nmos w=8u l=1u ng=2 $ matches xml2ad
xmm2ad mir2a mir2a vdd vdd sg13_hv_pmos w=16u l=1u ng=2 $ balance level about vdd - 1.05 V, at the driver threshold
xmm2ao lim2a mir2a vdd vdd sg13_hv_pmos w=16u l=1u ng=2 $ matches xmm2ad

xmt2b tail2b ibias vss vss sg13_hv_nmos w=80u l=1u ng=16 $ as xmt2a
xml2bd mir2b lim1n tail2b vss sg13_hv_nmos w=8u l=1u ng=2 $ as xml2ad, inputs swapped
xml2bo lim2b lim1p tail2b vss sg13_hv_nmos w=8u l=1u ng=2 $ as xml2ao, inputs swapped
xmm2bd mir2b mir2b vdd vdd sg13_hv_pmos w=16u l=1u ng=2 $ as xmm2ad
xmm2bo lim2b mir2b vdd vdd sg13_hv_pmos w=16u l=1u ng=2 $ as xmm2ao

* gate drivers
* The comparator output only falls to its tail, about 1 V, so the first inverter is skewed
* to switch near vdd - 1.05 V. Its threshold and the comparator level both follow the PMOS V_T.
xmi1ap drv_a lim2a vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2 $ W/L 60 times the NMOS's, threshold near vdd - 1.05 V
xmi1an drv_a lim2a vss vss sg13_hv_nmos w=0.5u l=2u $ weak, under 3 uA of crowbar current at the low level
xmi2ap chop drv_a vdd vdd sg13_hv_pmos w=3u l=0.4u $ 0.2 ns edges into two switch gates
xmi2an chop drv_a vss vss sg13_hv_nmos w=1u l=0.45u $ balanced with xmi2ap

xmi1bp drv_b lim2b vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2 $ as xmi1ap
xmi1bn drv_b lim2b vss vss sg13_hv_nmos w=0.5u l=2u $ as xmi1an
xmi2bp chopb drv_b vdd vdd sg13_hv_pmos w=3u l=0.4u $ as xmi2ap
xmi2bn chopb drv_b vss vss sg13_hv_nmos w=1u l=0.45u $ as xmi2an

* input coupling
* The TIA output carries up to 0.1 V of DC offset from VGA mismatch. Chopped by
* the mixer it would become a 5 MHz square wave at the integrator and a weight
* ripple of tens of mV, which a range change freezes into a weight step. The
* coupling capacitors keep that offset out of the mixer.
xcc1 gp inp cap_cmim w=36.5u l=36.5u $ 2 pF, 40 to 1 over the gate load, bottom plate on the driven side
xcc2 gn inn cap_cmim w=36.5u l=36.5u $ as xcc1
xrb1 gp vocm vss rppd w=0.5u l=385u $ 200 kOhm, corner near 400 kHz, 5 deg of lead at 5 MHz
xrb2 gn vocm vss rppd w=0.5u l=385u $ as xrb1

* followers
xmfp vdd gp folp vss sg13_hv_nmos w=40u l=1u ng=8 $ V_GS about 1.05 V puts the output near 0.75 V, gain 0.80 with body effect
xmfn vdd gn foln vss sg13_hv_nmos w=40u l=1u ng=8 $ matches xmfp
xmsp folp ibias vss vss sg13_hv_nmos w=120u l=1u ng=24 $ 12x, 120 uA, V_DSsat of 0.12 to 0.2 V leaves 0.3 V margin at the 0.5 V low point
xmsn foln ibias vss vss sg13_hv_nmos w=120u l=1u ng=24 $ matches xmsp

* mixer quad
* chop is high while refp > refn and passes the followers straight through.
xmx1 outp chop folp vss sg13_hv_nmos w=5u l=0.45u $ under 0.7 kOhm at the 1.04 V high point, 0.7% of the 100 kOhm load
xmx2 outn chop foln vss sg13_hv_nmos w=5u l=0.45u $ matches xmx1
xmx3 outp chopb foln vss sg13_hv_nmos w=5u l=0.45u $ matches xmx1
xmx4 outn chopb folp vss sg13_hv_nmos w=5u l=0.45u $ matches xmx1

.ends kilnull_correlator
