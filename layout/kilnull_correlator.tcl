# kilnull correlator layout from the kit's MOS generators, run by make layout from the project root

set cell kilnull_correlator
set output build/layout/$cell.gds

# Rows, bottom to top: the NMOS current sinks in one diffusion, the NMOS signal
# devices, the PMOS devices mirrored so that their gates face down, and the
# input coupling (rppd bank at the left, the two cap_cmim at the right). M2 is
# the generators' own layer plus the supply rails, M3 carries straps inside
# devices and horizontal tracks in the channels, M4 only the vertical stubs
# from a device to its track. M5 and TopMetal1 are the capacitor plates. Every
# M2, M3 and M4 shape drawn here is recorded with its net, and the script
# stops on any two nets closer than 0.21 um.

source [file join [file dirname [info script]] draw.tcl]
set space 0.21

# Top plate at x: a TopMetal1 tab from the plate's lower edge (yedge) down past
# the bottom plate, TopVia1 and Via4 there, and M4 to a channel track.
proc topplate {net x yedge ytrack} {
    global tracks
    set y [expr {$yedge - 1.6}]
    rect m6 "" [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$yedge + 1.0}]
    rect via5 "" [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5 "" [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    cut via4 "" $x $y
    rect m4 $net [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    cut via3 $net $x $ytrack
    rect m4 $net [expr {$x - 0.15}] [expr {$ytrack - 0.15}] [expr {$x + 0.15}] $y
    lappend tracks($net) $x
}

load $cell

# row 1: current sinks
# One diffusion of 98 fingers on one gate, sources on every even column:
# xmt2a 0-15, xmt1 16-31, xmbias 32-33, xmt2b 34-49, xmsp 50-73, xmsn 74-97.
device sink nmos 5 1 98 68.5 3.09 1
set sinks {tail2a 0 16 tail1 16 16 ibias 32 2 tail2b 34 16 folp 50 24 foln 74 24}
set vsscols {}
for {set i 0} {$i <= 98} {incr i 2} { lappend vsscols $i }
foreach {net first count} $sinks {
    set cols {}
    for {set i [expr {$first + 1}]} {$i < $first + $count} {incr i 2} { lappend cols $i }
    strap sink $net 0.9 $cols
}
strap sink vss -0.9 $vsscols
set all {}
for {set j 0} {$j < 98} {incr j} { lappend all $j }
gate3 sink ibias $all
set rail1 [ties sink vss 1 {-64 -48 -32 -16 0 16 32 48 64}]

# the diode's drain goes up to the gate bar
set x [colx sink 33]
cut via3 ibias $x [absy sink 0.9]
cut via3 ibias $x [absy sink [padrow sink]]
rect m4 ibias [expr {$x - 0.15}] [expr {[absy sink 0.9] - 0.15}] [expr {$x + 0.15}] [expr {[absy sink [padrow sink]] + 0.15}]

# row 2: signal NMOS, guard rings on one line at y = 12.6
set ring2 12.6
proc row2 {name w l nf cx} {
    global ring2
    device $name nmos $w $l $nf $cx [expr {$ring2 + $w / 2.0 + 0.59}] 1
}

# second-stage pair a: mir2a tail2a lim2a tail2a mir2a
row2 paira 4 1 4 3.92
strap paira mir2a 0.6 {0 4}
strap paira tail2a 0 {1 3}
strap paira lim2a -0.6 {2}
gate3 paira lim1p {0 3}
gate2 paira lim1n {1 2}

# first-stage pair, common centroid ABBA ABBA ABBA (A xml1p on refp, B xml1n on refn)
row2 pair1 8 2 14 25.66
strap pair1 lim1n 1.2 {0 1 5 9 13 14}
strap pair1 lim1p 0 {3 7 11}
strap pair1 tail1 -1.2 {2 4 6 8 10 12}
gate3 pair1 refp {1 4 5 8 9 12}
gate2 pair1 refn {2 3 6 7 10 11}
dummy pair1 lim1n 0 0
dummy pair1 lim1n 13 14

# second-stage pair b: mir2b tail2b lim2b tail2b mir2b
row2 pairb 4 1 4 47.4
strap pairb mir2b 0.6 {0 4}
strap pairb tail2b 0 {1 3}
strap pairb lim2b -0.6 {2}
gate3 pairb lim1n {0 3}
gate2 pairb lim1p {1 2}

# driver NMOS
row2 inv1an 0.5 2 1 53.67
strap inv1an drv_a 0 {0}
strap inv1an vss 0 {1}
gate2 inv1an lim2a {0}
row2 inv2an 1 0.45 1 57.6
strap inv2an chop 0 {0}
strap inv2an vss 0 {1}
gate2 inv2an drv_a {0} {0.6}
padbottom inv2an
row2 inv1bn 0.5 2 1 61.52
strap inv1bn drv_b 0 {0}
strap inv1bn vss 0 {1}
gate2 inv1bn lim2b {0}
row2 inv2bn 1 0.45 1 65.45
strap inv2bn chopb 0 {0}
strap inv2bn vss 0 {1}
gate2 inv2bn drv_b {0} {0.6}
padbottom inv2bn

# followers, common centroid ABBA x4 (A xmfp on gp, B xmfn on gn), drains on vdd
row2 fol 5 1 18 100
strap fol folp 0.9 {0 1 5 9 13 17 18}
strap fol vdd 0 {2 4 6 8 10 12 14 16}
strap fol foln -0.9 {3 7 11 15}
gate3 fol gp {1 4 5 8 9 12 13 16}
gate2 fol gn {2 3 6 7 10 11 14 15}
dummy fol folp 0 0
dummy fol folp 17 18

# mixer quad in one diffusion: xmx1 xmx3 xmx2 xmx4, edge dummies on folp
row2 mix 5 0.45 6 118
strap mix folp 0.9 {0 1 5 6}
strap mix outp 0.3 {2}
strap mix foln -0.3 {3}
strap mix outn -0.9 {4}
gate3 mix chop {1 3}
gate2 mix chopb {2 4}
dummy mix folp 0 0
dummy mix folp 5 6
padbottom mix

foreach {name xs} {paira {-2 2} pair1 {-15 -5 5 15} pairb {-2 2} inv1an {0} inv2an {0} inv1bn {0} inv2bn {0} fol {-11 -4 4 11} mix {-2 2}} {
    set rail2 [ties $name vss -1 $xs]
}

# row 3: PMOS, mirrored, guard rings on one line at y = 39.2
set ring3 39.2
proc row3 {name w l nf cx} {
    global ring3
    device $name pmos $w $l $nf $cx [expr {$ring3 - $w / 2.0 - 0.59}] -1
}

# mirror a: mir2a vdd lim2a vdd mir2a
row3 mira 8 1 4 5
strap mira mir2a 0.6 {0 4}
strap mira lim2a 0 {2}
strap mira vdd -0.6 {1 3}
gate2 mira mir2a {0 1 2 3}

# first-stage loads, ABBA (A xmld1p, B xmld1n)
row3 load 6 1.5 4 25.66
strap load lim1n 0.6 {0 4}
strap load lim1p 0 {2}
strap load vdd -0.6 {1 3}
gate3 load lim1n {0 3}
gate2 load lim1p {1 2}

# mirror b
row3 mirb 8 1 4 46
strap mirb mir2b 0.6 {0 4}
strap mirb lim2b 0 {2}
strap mirb vdd -0.6 {1 3}
gate2 mirb mir2b {0 1 2 3}

# driver PMOS
row3 inv1ap 3 0.4 2 71.5
strap inv1ap drv_a 0.3 {0 2}
strap inv1ap vdd -0.3 {1}
gate2 inv1ap lim2a {0 1}
padbottom inv1ap
row3 inv2ap 3 0.4 1 76.0
strap inv2ap chop 0 {0}
strap inv2ap vdd 0 {1}
gate2 inv2ap drv_a {0} {0.6}
padbottom inv2ap
row3 inv1bp 3 0.4 2 80.5
strap inv1bp drv_b 0.3 {0 2}
strap inv1bp vdd -0.3 {1}
gate2 inv1bp lim2b {0 1}
padbottom inv1bp
row3 inv2bp 3 0.4 1 84.9
strap inv2bp chopb 0 {0}
strap inv2bp vdd 0 {1}
gate2 inv2bp drv_b {0} {0.6}
padbottom inv2bp

foreach {name xs} {mira {-2 2} load {-3 3} mirb {-2 2} inv1ap {0} inv2ap {0} inv1bp {0} inv2bp {0}} {
    set rail3 [ties $name vdd -1 $xs]
}

# row 4: input coupling above channel 3
# xrb1 and xrb2 are 10 segments of 38.5 um each. The caps' top plates (gp, gn)
# come down to the channel on TopMetal1 tabs, and the bottom plates (inp, inn)
# carry the input pins on a patch of M5 over their rim.
set channel3 {vocm 40.7 gp 41.3 gn 41.9}
set y [dict create {*}$channel3]
set resbottom 44.0
set ends [bank 2.0 10 38.5 rb1 rb2]
foreach x $ends net {vocm gp vocm gn} {
    terminal $net $x [dict get $y $net]
}
set capy [expr {$resbottom + 18.85}]
set capedge [expr {$capy - 18.25}]
set caps {gp inp 80.0 gn inn 119.0}
foreach {top bottom x} $caps {
    capacitor $x $capy 36.5
    topplate $top [expr {$x - 10.0}] $capedge [dict get $y $top]
    rect m5 "" [expr {$x + 9.8}] [expr {$capedge - 0.4}] [expr {$x + 10.2}] [expr {$capedge - 0.2}]
}
gstub fol gp [fingx fol 4] [dict get $y gp]
gstub fol gn [fingx fol 13] [dict get $y gn]

# channel 1: sinks to the signal row
set channel1 {folp 7.7 foln 8.3 tail2b 8.9 tail1 9.5 tail2a 10.1}
set y [dict create {*}$channel1]
stub sink tail2a [colx sink 9] [dict get $y tail2a]
stub sink tail1 [colx sink 25] [dict get $y tail1]
stub sink tail2b [colx sink 41] [dict get $y tail2b]
stub sink folp [colx sink 71] [dict get $y folp]
stub sink foln [colx sink 77] [dict get $y foln]
foreach i {0 16 32 48 66 82 98} {
    stub sink vss [colx sink $i] $rail1 rail
}
stub paira tail2a [colx paira 1] [dict get $y tail2a]
stub pair1 tail1 [colx pair1 4] [dict get $y tail1]
stub pair1 tail1 [colx pair1 10] [dict get $y tail1]
stub pairb tail2b [colx pairb 3] [dict get $y tail2b]
stub fol folp [colx fol 5] [dict get $y folp]
stub fol folp [colx fol 13] [dict get $y folp]
stub fol foln [colx fol 7] [dict get $y foln]
stub fol foln [colx fol 11] [dict get $y foln]
stub mix folp [colx mix 0] [dict get $y folp]
stub mix folp [colx mix 6] [dict get $y folp]
stub mix foln [colx mix 3] [dict get $y foln]
foreach name {inv1an inv2an inv1bn inv2bn} {
    stub $name vss [colx $name 1] $rail2 rail
}

# channel 2: signal row to the PMOS row
set channel2 {chop 23.3 chopb 23.9 drv_a 24.5 drv_b 25.1 lim1p 25.7 lim1n 26.3 lim2a 26.9 lim2b 27.5 mir2a 28.1 mir2b 28.7}
set y [dict create {*}$channel2]
stub paira mir2a [colx paira 0] [dict get $y mir2a]
stub paira lim2a [colx paira 2] [dict get $y lim2a]
gstub paira lim1p [fingx paira 0] [dict get $y lim1p]
gstub paira lim1n [fingx paira 1] [dict get $y lim1n]
stub pair1 lim1n [colx pair1 1] [dict get $y lim1n]
stub pair1 lim1n [colx pair1 13] [dict get $y lim1n]
stub pair1 lim1p [colx pair1 7] [dict get $y lim1p]
stub pairb mir2b [colx pairb 4] [dict get $y mir2b]
stub pairb lim2b [colx pairb 2] [dict get $y lim2b]
gstub pairb lim1n [fingx pairb 3] [dict get $y lim1n]
gstub pairb lim1p [fingx pairb 2] [dict get $y lim1p]
stub inv1an drv_a [colx inv1an 0] [dict get $y drv_a]
gstub inv1an lim2a [fingx inv1an 0] [dict get $y lim2a]
stub inv2an chop [colx inv2an 0] [dict get $y chop]
gstub inv2an drv_a [expr {[fingx inv2an 0] + 0.6}] [dict get $y drv_a]
stub inv1bn drv_b [colx inv1bn 0] [dict get $y drv_b]
gstub inv1bn lim2b [fingx inv1bn 0] [dict get $y lim2b]
stub inv2bn chopb [colx inv2bn 0] [dict get $y chopb]
gstub inv2bn drv_b [expr {[fingx inv2bn 0] + 0.6}] [dict get $y drv_b]
gstub mix chop [fingx mix 1] [dict get $y chop]
gstub mix chopb [fingx mix 4] [dict get $y chopb]

stub mira mir2a [colx mira 4] [dict get $y mir2a]
gstub mira mir2a [fingx mira 3] [dict get $y mir2a]
stub mira lim2a [colx mira 2] [dict get $y lim2a]
stub load lim1n [colx load 0] [dict get $y lim1n]
gstub load lim1n [fingx load 3] [dict get $y lim1n]
stub load lim1p [colx load 2] [dict get $y lim1p]
gstub load lim1p [fingx load 1] [dict get $y lim1p]
stub mirb mir2b [colx mirb 0] [dict get $y mir2b]
gstub mirb mir2b [fingx mirb 0] [dict get $y mir2b]
stub mirb lim2b [colx mirb 2] [dict get $y lim2b]
stub inv1ap drv_a [colx inv1ap 0] [dict get $y drv_a]
gstub inv1ap lim2a [fingx inv1ap 1] [dict get $y lim2a]
stub inv2ap chop [colx inv2ap 0] [dict get $y chop]
gstub inv2ap drv_a [expr {[fingx inv2ap 0] + 0.6}] [dict get $y drv_a]
stub inv1bp drv_b [colx inv1bp 0] [dict get $y drv_b]
gstub inv1bp lim2b [fingx inv1bp 1] [dict get $y lim2b]
stub inv2bp chopb [colx inv2bp 0] [dict get $y chopb]
gstub inv2bp drv_b [expr {[fingx inv2bp 0] + 0.6}] [dict get $y drv_b]

# supplies of the PMOS row, and the follower drains on the same rail
foreach {name cols} {mira {1 3} load {1 3} mirb {1 3} inv1ap {1} inv2ap {1} inv1bp {1} inv2bp {1}} {
    foreach i $cols {
        stub $name vdd [colx $name $i] $rail3 rail
    }
}
foreach i {2 8 10 16} {
    stub fol vdd [colx fol $i] $rail3 rail
}

foreach {net y} [concat $channel1 $channel2 $channel3] {
    track $net $y
}

# supply rails; the two vss rails are joined at both ends
set left -1.0
set right 138.0
rect m2 vss $left [expr {$rail1 - 0.225}] $right [expr {$rail1 + 0.225}]
rect m2 vss $left [expr {$rail2 - 0.225}] $right [expr {$rail2 + 0.225}]
rect m2 vss $left [expr {$rail1 - 0.225}] [expr {$left + 0.5}] [expr {$rail2 + 0.225}]
rect m2 vss [expr {$right - 0.5}] [expr {$rail1 - 0.225}] $right [expr {$rail2 + 0.225}]
rect m2 vdd $left [expr {$rail3 - 0.225}] 115.0 [expr {$rail3 + 0.225}]

# ports
pin vdd m2 0 $rail3
pin vss m2 0 $rail2
pin ibias m3 [fingx sink 40] [absy sink [padrow sink]]
pin refp m3 [fingx pair1 1] [absy pair1 [padrow pair1]]
pin refn m2 [fingx pair1 2] [absy pair1 [barrow pair1]]
foreach {top bottom x} $caps {
    pin $bottom m5 [expr {$x + 10.0}] [expr {$capedge - 0.3}]
}
pin vocm m3 [lindex $tracks(vocm) 0] [dict get $channel3 vocm]
pin outp m3 [colx mix 2] [absy mix 0.3]
pin outn m3 [colx mix 4] [absy mix -0.9]

finish
