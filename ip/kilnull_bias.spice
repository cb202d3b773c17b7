* kilnull bias: beta multiplier, start-up, mirrors, common-mode references
.subckt kilnull_bias vdd vss ib_vga_i ib_vga_q ib_tia ib_cor_i ib_cor_q ib_int_i ib_int_q vocm vwcm

* core
* I = 2 / (k' (W/L) R^2) (1 - 1/sqrt(4))^2, about 10 uA with 14 kOhm
xm1 vbn vbn vss vss sg13_hv_nmos w=4u l=2u $ W/L of 2, 0.26 V overdrive at 10 uA
xm2 vbp vbn ns vss sg13_hv_nmos w=16u l=2u ng=4 $ 4x xm1
xr1 ns vss vss rppd w=1u l=54u $ 14 kOhm sets the core current
xm3 vbn vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2 $ long, so the mirror ratio holds over 3.0 to 3.6 V
xm4 vbp vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2 $ as xm3

* start-up
* sx stays high until the core conducts, then xm8 pulls it down and xm9 lets go
xm7 sx vss vdd vdd sg13_hv_pmos w=0.5u l=20u $ weak pull-up, under 1 uA once running
xm8 sx vbn vss vss sg13_hv_nmos w=2u l=1u $ overpowers xm7 as soon as vbn rises
xm9 vbp sx vss vss sg13_hv_nmos w=1u l=1u $ pulls the PMOS gates down at power-up

* mirror outputs, 10 uA each
xm10 ib_vga_i vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2 $ copy of xm4
xm11 ib_vga_q vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2 $ copy of xm4
xm12 ib_tia vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2 $ copy of xm4
xm13 ib_cor_i vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2 $ copy of xm4
xm14 ib_cor_q vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2 $ copy of xm4
xm15 ib_int_i vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2 $ copy of xm4
xm16 ib_int_q vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2 $ copy of xm4

* output common mode, two stacked V_GS near 1.8 V
* It tracks the correlator follower's V_GS, so the follower output holds near 0.75 V.
xm17 vocm vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2 $ copy of xm4
xm18 vocm vocm om vss sg13_hv_nmos w=12u l=2u ng=2 $ upper V_GS about 1.07 V with body effect
xm19 om om vss vss sg13_hv_nmos w=8u l=2u ng=2 $ lower V_GS about 0.74 V
xc1 vocm vss cap_cmim w=10u l=10u $ 0.15 pF keeps the CMFB reference quiet

* weight common mode, two stacked V_GS near 2.2 V
* It tracks the VGA quad's V_GS, so the reference pair keeps its V_DS.
xm20 vwcm vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=2 $ copy of xm4
xm21 vwcm vwcm wm vss sg13_hv_nmos w=2u l=2u $ upper V_GS about 1.3 V with body effect
xm22 wm wm vss vss sg13_hv_nmos w=4u l=2u $ lower V_GS about 0.92 V
xc2 vwcm vss cap_cmim w=10u l=10u $ 0.15 pF keeps the CMFB reference quiet
.ends
