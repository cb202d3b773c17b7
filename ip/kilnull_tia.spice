* kilnull_tia: fully differential summing TIA

* The cell is split into the op amp and its feedback network so that the loop
* testbench can break both loops at the op amp outputs. kilnull_tia joins them.

.subckt kilnull_tia_opamp vdd vss inp inn outp outn vocm sense ibias

* bias
xmbias ibias ibias vss vss sg13_hv_nmos w=2u l=1u $ 2 um finger of every NMOS mirror, 0.25 V overdrive at 10 uA

* input pair
xmtail tail ibias vss vss sg13_hv_nmos w=68u l=1u ng=34 $ 340 uA, tail sits near 0.85 V
xm1 midn inp tail vss sg13_hv_nmos w=64u l=0.8u ng=8 $ 1.6 mS at 170 uA, area for flicker noise at 1 MHz
xm2 midp inn tail vss sg13_hv_nmos w=64u l=0.8u ng=8 $ as xm1

* first-stage loads
* The loads take all of their current from the common-mode loop, and the small
* pull-downs turn the output stage on when the input pair is off. Without them
* the amplifier can latch with both outputs, and so both inputs, near vss.
xml1 midp cmcontrol degenp vdd sg13_hv_pmos w=45u l=0.6u ng=9 $ 3x the control diode, short to keep the control node light
xml2 midn cmcontrol degenn vdd sg13_hv_pmos w=45u l=0.6u ng=9 $ as xml1
xrl1 vdd degenp vss rppd w=2u l=7.5u $ 1 kOhm: cuts the load noise, 0.25 V left to saturation at ff_hot
xrl2 vdd degenn vss rppd w=2u l=7.5u $ as xrl1
xmpull1 midp ibias vss vss sg13_hv_nmos w=2u l=4u $ 2.5 uA, long and quiet
xmpull2 midn ibias vss vss sg13_hv_nmos w=2u l=4u $ as xmpull1

* output stage
xm5 outp midp vdd vdd sg13_hv_pmos w=80u l=0.4u ng=16 $ 2.2 mS at 370 uA, minimum length for the second pole
xm6 outn midn vdd vdd sg13_hv_pmos w=80u l=0.4u ng=16 $ as xm5
xm7 outp ibias vss vss sg13_hv_nmos w=70u l=1u ng=35 $ 35 fingers: 370 uA, over 10x the 32 uA that R_F draws at full swing
xm8 outn ibias vss vss sg13_hv_nmos w=70u l=1u ng=35 $ as xm7

* Miller compensation
* R_z is well above 1/gm of the output stage on purpose. Its left-half-plane zero
* gives the phase lead that holds the margin with an open source.
xrzp midp millerp vss rppd w=2u l=22u $ 2.9 kOhm, zero near 130 MHz
xrzn midn millern vss rppd w=2u l=22u $ as xrzp
xccp millerp outp cap_cmim w=18u l=18u $ 0.49 pF: about 430 MHz gain-bandwidth
xccn millern outn cap_cmim w=18u l=18u $ as xccp

* common-mode error amplifier
xmctail cmtail ibias vss vss sg13_hv_nmos w=24u l=1u ng=12 $ 120 uA
xme1 cmcontrol sense cmtail vss sg13_hv_nmos w=6u l=1u $ wide enough to keep cmtail out of triode at ff_hot
xme2 cmreference vocm cmtail vss sg13_hv_nmos w=6u l=1u $ as xme1
xmd1 cmcontrol cmcontrol cmdegen vdd sg13_hv_pmos w=15u l=0.6u ng=3 $ 1/3 of a load, so the control node stays fast
xmd2 cmreference cmreference refdegen vdd sg13_hv_pmos w=15u l=0.6u ng=3 $ as xmd1
xrd1 vdd cmdegen vss rppd w=1u l=11.2u $ 3 kOhm, 3x the load degeneration
xrd2 vdd refdegen vss rppd w=1u l=11.2u $ as xrd1

* wire loads, estimated
cwiremidp midp vss 10f
cwiremidn midn vss 10f

.ends kilnull_tia_opamp

.subckt kilnull_tia_feedback vss inp inn outp outn sense

* feedback
xrfp inp outp vss rsil w=0.5u l=728u $ R_F = 10 kOhm, narrow to keep its end capacitance near 35 fF
xrfn inn outn vss rsil w=0.5u l=728u $ as xrfp
xcfp inp outp cap_cmim w=10u l=10u $ C_F = 0.15 pF: 55 deg with an open source, 5 MHz phase under 8 deg
xcfn inn outn cap_cmim w=10u l=10u $ as xcfp

* common-mode sense
xrsp outp sense vss rppd w=1u l=192u $ 50 kOhm, light next to R_F
xrsn outn sense vss rppd w=1u l=192u $ as xrsp
xcsp sense outp cap_cmim w=7u l=7u $ 75 fF, so the sense node follows the outputs above the loop crossover
xcsn sense outn cap_cmim w=7u l=7u $ as xcsp

* wire loads, estimated
cwireinp inp vss 20f
cwireinn inn vss 20f

.ends kilnull_tia_feedback

.subckt kilnull_tia vdd vss inp inn outp outn vocm ibias
xamp vdd vss inp inn outp outn vocm sense ibias kilnull_tia_opamp
xfeedback vss inp inn outp outn sense kilnull_tia_feedback
.ends kilnull_tia
