* kilnull_vga: Gilbert-cell VGA with rppd-degenerated reference pair

* refp above refn with wp above wn pushes current out of outp into the TIA node.

.subckt kilnull_vga vdd vss refp refn wp wn outp outn ibias

* bias diode
xmb ibias ibias sb vss sg13_hv_nmos w=20u l=1u ng=2 $ unit finger 10u of every 1u-long NMOS mirror
xrb sb vss vss rppd w=1u l=113u $ 29k, 0.29 V at 10 uA

* split tails, a quarter of each side's current
* The tail rppd is 3% shorter than a quarter of xrb because the tails sit at a lower V_DS than the diode.
xmt1 srcp ibias st1 vss sg13_hv_nmos w=80u l=1u ng=8 $ 4x xmb, 40 uA, V_DSsat 0.17 V at ff_hot
xrt1 st1 vss vss rppd w=4u l=109.6u $ largest drop that leaves ff_hot headroom, sets tail noise
xmt2 srcn ibias st2 vss sg13_hv_nmos w=80u l=1u ng=8 $ as xmt1
xrt2 st2 vss vss rppd w=4u l=109.6u $ as xrt1

* reference pair
xm1 dp refp srcp vss sg13_hv_nmos w=240u l=0.6u ng=24 $ wide for low V_GS (tail headroom) and low flicker noise
xm2 dn refn srcn vss sg13_hv_nmos w=240u l=0.6u ng=24 $ matches xm1

* degeneration, center tapped
* The center sink carries three quarters of the current. Its noise is common mode, so it
* gets by on 0.1 V of degeneration below the 0.2 V that the tap costs.
xrs1 srcp ctr vss rppd w=4u l=27.3u $ R_S/2 = 1.76k, I_FS = 40 uA at tt
xrs2 srcn ctr vss rppd w=4u l=27.3u $ as xrs1
xmc ctr gc sc vss sg13_hv_nmos w=480u l=1u ng=48 $ 24x xmcd, 240 uA, wide for 0.1 V of degeneration
xrc sc vss vss rppd w=6u l=9.3u $ xrcd/24, 3% short for DC balance at the outputs

* quad
xq1 outn wp dp vss sg13_hv_nmos w=40u l=0.5u ng=4 $ overdrive 0.17 V at ff_hot, u = 2.1 at full weight
xq2 outp wn dp vss sg13_hv_nmos w=40u l=0.5u ng=4 $ as xq1
xq3 outp wp dn vss sg13_hv_nmos w=40u l=0.5u ng=4 $ as xq1
xq4 outn wn dn vss sg13_hv_nmos w=40u l=0.5u ng=4 $ as xq1

* PMOS reference
xmr pg ibias sr vss sg13_hv_nmos w=20u l=1u ng=2 $ copy of xmb, 10 uA
xrr sr vss vss rppd w=1u l=113u $ copy of xrb
xmpd pg pg spd spd sg13_hv_pmos w=7.5u l=0.6u ng=1 $ unit finger of the loads
xrpd vdd spd vss rppd w=0.5u l=194.7u $ 99k, 1 V at 10 uA

* center sink reference
xmpc gc pg spc spc sg13_hv_pmos w=7.5u l=0.6u ng=1 $ copy of xmpd, 10 uA
xrpc vdd spc vss rppd w=0.5u l=194.7u $ copy of xrpd
xmcd gc gc scd vss sg13_hv_nmos w=20u l=1u ng=2 $ sets the center sink's matching
xrcd scd vss vss rppd w=1u l=38.9u $ 10k, 0.1 V at 10 uA

* loads
xmlp outp pg slp slp sg13_hv_pmos w=120u l=0.6u ng=16 $ 16x xmpd, 160 uA
xrlp vdd slp vss rppd w=2u l=48.1u $ 6.2k, largest that keeps the load saturated at ff_hot
xmln outn pg sln sln sg13_hv_pmos w=120u l=0.6u ng=16 $ as xmlp
xrln vdd sln vss rppd w=2u l=48.1u $ as xrlp

* wire load, estimated
cwop outp vss 30f
cwon outn vss 30f
cwdp dp vss 15f
cwdn dn vss 15f
cwsp srcp vss 15f
cwsn srcn vss 15f

.ends kilnull_vga
