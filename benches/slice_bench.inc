* slice testbench circuit, shared by the slice decks
* The deck sets leak_ua, desired_ua, desired_deg, release, fast_on, fast_end and return_at.

* supply, on from the operating point
vdd vdd 0 {vdd}

* I and Q reference tones, 400 mVppd, Q 90 degrees after I, 500 Ohm per side
* Every tone starts 16.7 ns into its cycle as the leakage crosses zero, so the
* operating point leaves the followers' coupling capacitors at the output's
* mean rather than at the leakage's peak, and neither limiter starts balanced.
vrip rip 0 sin(1.5 0.1 5meg 0 0 -30)
vrin rin 0 sin(1.5 -0.1 5meg 0 0 -30)
vrqp rqp 0 sin(1.5 0.1 5meg 0 0 -120)
vrqn rqn 0 sin(1.5 -0.1 5meg 0 0 -120)
rrip rip refip 500
rrin rin refin 500
rrqp rqp refqp 500
rrqn rqn refqn 500

* leakage: floating Thevenin source, 30 degrees from I, 2 kOhm per side
vleak leakp desired sin(0 {4e-3*leak_ua} 5meg 0 0 0)
rleakp leakp rxp 2k
rleakn leakn rxn 2k

* desired tone at 4 MHz, in series with the leakage
vdesired desired leakn sin(0 {4e-3*desired_ua} 4meg 0 0 {desired_deg-24})

* controls with 1 ns edges through 100 Ohm, at their levels from the operating point
vclear clearsrc 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
vfast fastsrc 0 pwl(0 {vdd*fast_on} {fast_end} {vdd*fast_on} {fast_end+1n} 0 {return_at} 0 {return_at+1n} {vdd*fast_on})
rclear clearsrc clear 100
rfast fastsrc fast 100

xdut vdd 0 refip refin refqp refqn rxp rxn outp outn fast clear kilnull_slice

* external load on the outputs
cloadp outp 0 0.3p
cloadn outn 0 0.3p
