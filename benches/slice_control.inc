* transient and record of the slice decks, which set the stop time

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(outp) v(outn) v(xdut.wip) v(xdut.win) v(xdut.wqp) v(xdut.wqn) v(xdut.xbias.ns) v(xdut.vwcm) v(xdut.xcor_i.chop)
* A relative tolerance of 1e-3, KLU and a 2 ns step limit moved no figure of
* the mismatch samples by more than 0.2 dB (Simulation settings), and the
* three together take the run to about 40% of its time at the defaults.
option reltol=1e-3
option klu
tran 0.5n $stop 0 2n uic
linearize
let outd = v(outp) - v(outn)
let wi = v(xdut.wip) - v(xdut.win)
let wq = v(xdut.wqp) - v(xdut.wqn)
let vcore = v(xdut.xbias.ns)
let vwcm = v(xdut.vwcm)
let power = -v(vdd) * i(vdd)
let gate = v(xdut.xcor_i.chop)
wrdata slice.dat outd wi wq vcore vwcm power gate
.endc
