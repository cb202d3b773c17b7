* transient and record of the slice decks, which set the stop time

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(outp) v(outn) v(xdut.wip) v(xdut.win) v(xdut.wqp) v(xdut.wqn) v(xdut.xbias.ns) v(xdut.vwcm) v(xdut.xcor_i.chop)
* A relative tolerance of 1e-3, KLU and a 2 ns step limit moved no figure of
* the mismatch samples by more than 0.2 dB (Simulation settings), and the
* three together take the run to about 40% of its time at the defaults. Each
* deck chooses KLU in its own control block.
option reltol=1e-3

* KLU with the 2 ns limit can stop with "timestep too small" at refip on an
* edge of the I limiter (two of 33 runs at ss_cold from the operating point).
* 1 pS from every node to ground took both through. It moves the operating
* point by under 30 uV but at the midpoints of the range-phase NORs' series
* pairs, which only leakage sets while both devices are off.
option gshunt=1e-12

* Operating point by gmin stepping, then by source stepping if that fails.
* Newton from the initial guess stalls at ss_cold, and ngspice's transient
* fallback leaves the self-biased loops wherever a short power-up takes them.
* optran's fields here skip Newton, keep both steppings and set the fallback's
* step to 0, which switches it off, so a missing operating point stops the run.
optran 0 1 1 0 1u 0
tran 0.5n $stop 0 2n
linearize
let outd = v(outp) - v(outn)
let outcm = (v(outp) + v(outn)) / 2
let wi = v(xdut.wip) - v(xdut.win)
let wq = v(xdut.wqp) - v(xdut.wqn)
let vcore = v(xdut.xbias.ns)
let vwcm = v(xdut.vwcm)
let power = -v(vdd) * i(vdd)
let gate = v(xdut.xcor_i.chop)

* The TIA has a latched state with both outputs at vss. The record is written
* only when the output common mode stays within 0.3 V of 1.8 V over the whole
* transient (vocm is 1.72 V at ff_hot and 1.93 V at ss_cold), so a latched TIA
* or a missing transient leaves the post script without a record.
set settled = 0
let cm_error = vecmax(abs(outcm - 1.8))
if cm_error < 0.3
  set settled = 1
end
if $settled = 1
  wrdata slice.dat outd wi wq vcore vwcm power gate outcm
else
  echo "slice: no transient, or the TIA output common mode is more than 0.3 V from 1.8 V; no record written"
end
.endc
