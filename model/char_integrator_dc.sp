kilnull model characterisation: integrator DC gain and offset in each range

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/kilnull_integrator.spice

vdd vdd 0 {vdd}
xbias vdd 0 ibvga vdd vdd vdd vdd ibfast ibtrack vocm vwcm kilnull_bias

* differential input about the mixer's output level, through 2 kOhm
* The bench feeds a fiftieth of each weight back to its input, so the
* open-loop gain has an operating point. The gain and the offset are read at
* the OTA's own inputs, where the feedback does not enter.
vcm cm 0 0.76
vdm dm 0 0
bfp srcfp cm v = v(dm)/2 - (v(wfp) - v(wfn))/100
bfn srcfn cm v = -v(dm)/2 + (v(wfp) - v(wfn))/100
btp srctp cm v = v(dm)/2 - (v(wtp) - v(wtn))/100
btn srctn cm v = -v(dm)/2 + (v(wtp) - v(wtn))/100
rfp srcfp infp 2k
rfn srcfn infn 2k
rtp srctp intp 2k
rtn srctn intn 2k

* controls
vclear clear 0 0
vfast fast 0 {vdd}
vtrack track 0 0

* one integrator in each range, loaded by a VGA's weight inputs
xfast vdd 0 infp infn wfp wfn vwcm fast clear ibfast kilnull_integrator
xtrack vdd 0 intp intn wtp wtn vwcm track clear ibtrack kilnull_integrator
vrefdc refdc 0 1.5
vsum sum 0 1.8
xloadf vdd 0 refdc refdc wfp wfn sum sum ibvga kilnull_vga
xloadt vdd 0 refdc refdc wtp wtn sum sum ibvga kilnull_vga

.options noopiter klu

.control
set num_threads=1
dc vdm -4m 4m 1m

* weight against the OTA's differential input, each range
let wf = v(wfp) - v(wfn)
let wt = v(wtp) - v(wtn)
let vf = v(xfast.vgp) - v(xfast.vgn)
let vt = v(xtrack.vgp) - v(xtrack.vgn)
let gain_fast = (wf[6] - wf[2]) / (vf[6] - vf[2])
let gain_track = (wt[6] - wt[2]) / (vt[6] - vt[2])
let offset_fast = vf[4] - wf[4] / gain_fast
let offset_track = vt[4] - wt[4] / gain_track
echo "int_dc fast $&gain_fast $&offset_fast"
echo "int_dc track $&gain_track $&offset_track"
.endc
.end
