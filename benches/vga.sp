kilnull vga two-tone linearity

* supply ramp of 0.2 us, so every block powers up as in the slice
vdd vdd 0 pwl(0 0 0.2u {vdd})

* two tones of 200 mVppd differential each
vt1p t1p 0 sin(1.5 50m 4.9meg)
vt2p refp t1p sin(0 50m 5.1meg)
vt1n t1n 0 sin(1.5 -50m 4.9meg)
vt2n refn t1n sin(0 -50m 5.1meg)

* weights at plus and minus full scale
vwhigh whigh 0 2.45
vwlow wlow 0 1.95

* one VGA into the TIA, with its own bias block and the receiver source
* VGA vss and bias are sensed for the tail current.
.subckt vga_stage vdd refp refn wp wn outp outn
xbias vdd 0 ibvga vdd ibtia vdd vdd vdd vdd vocm vwcm kilnull_bias
vibias ibvga ibsense 0
vvss vgavss 0 0
rrefp refp gatep 500
rrefn refn gaten 500
xvga vdd vgavss gatep gaten wp wn rxn rxp ibsense kilnull_vga
xtia vdd 0 rxp rxn outp outn vocm ibtia kilnull_tia
rsrcp rxp mid 2k
rsrcn mid rxn 2k
* other VGA, follower gates and wire, estimated
cvgap rxp 0 0.28p
cvgan rxn 0 0.28p
cfolp outp 0 110f
cfoln outn 0 110f
cloadp outp 0 0.3p
cloadn outn 0 0.3p
.ends

xplus vdd refp refn whigh wlow outpp outpn vga_stage
xminus vdd refp refn wlow whigh outmp outmn vga_stage

.control
save v(outpp) v(outpn) v(outmp) v(outmn) i(v.xplus.vvss) i(v.xplus.vibias)
save v(xplus.gatep) v(xplus.gaten) v(xminus.gatep) v(xminus.gaten)
save v(xplus.xvga.dp) v(xplus.xvga.dn) v(xminus.xvga.dp) v(xminus.xvga.dn)
tran 1n 12u 2u uic

* bottom-pair headroom at the reference peak
* V_DS - V_DSsat = V_DG + V_th. We take V_th = 0.70 V, the lowest bottom-pair
* threshold with body effect over the three corners (ff_hot), so the margin is
* a lower bound at tt and ss_cold.
let dgpp = vecmin(v(xplus.xvga.dp) - v(xplus.gatep))
let dgpn = vecmin(v(xplus.xvga.dn) - v(xplus.gaten))
let dgmp = vecmin(v(xminus.xvga.dp) - v(xminus.gatep))
let dgmn = vecmin(v(xminus.xvga.dn) - v(xminus.gaten))
let dgplus = (dgpp + dgpn - abs(dgpp - dgpn)) / 2
let dgminus = (dgmp + dgmn - abs(dgmp - dgmn)) / 2
let vds_margin = (dgplus + dgminus - abs(dgplus - dgminus)) / 2 + 0.70
echo "vds_margin = $&vds_margin"

* current per side of the reference pair, split tail plus half the center sink
* vss also carries three reference branches of one bias current each.
meas tran ivss avg i(v.xplus.vvss)
meas tran ibias avg i(v.xplus.vibias)
let itail_ua = (ivss - 3 * ibias) / 2 * 1e6
echo "itail_ua = $&itail_ua"

* TIA output offset from the VGA's DC imbalance
meas tran dcplus avg v(outpp)
meas tran dcplusn avg v(outpn)
let dc_out_mv = 1e3 * (dcplus - dcplusn)
echo "dc_out_mv = $&dc_out_mv"

* differential TIA outputs on a uniform grid
linearize v(outpp) v(outpn) v(outmp) v(outmn)
let plus = v(outpp) - v(outpn)
let minus = v(outmp) - v(outmn)
set wr_singlescale
set wr_vecnames
wrdata vga.dat plus minus
.endc

.end
