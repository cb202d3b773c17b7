# kilnull integrator network layout from the kit's MOS, rppd and cap_cmim generators, run by make layout from the project root

set cell kilnull_integrator_network
set output build/layout/$cell.gds

# The control logic sits in two rows at the bottom left, NMOS below and PMOS
# mirrored above, with its own channel between them, and the range and clear
# switches continue the NMOS row to the right. The second channel runs above
# them through the gap between the two rows of the capacitor array, and the
# resistors stand on it at the left. The annealing path takes the free corner
# left of the array, with a third channel above its devices and its capacitor
# below the vss rail. M2 and M3 are used as in the correlator,
# M4 carries vertical stubs, M5 and TopMetal1 are the capacitor plates, and
# TopMetal2 joins the top plates. Every M2, M3 and M4 shape drawn here is
# recorded with its net, and the script stops on any two nets closer than
# 0.24 um.

source [file join [file dirname [info script]] draw.tcl]
set resbottom 31.8

# From a top plate or TopMetal2 down to M4: TopVia2 and TopVia1 on a 2 um
# TopMetal1 pad, which must stay 1.64 um from the plates, and M5 under it.
proc topstack {net x y} {
    rect m7 "" [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    rect via6 "" [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect m6 "" [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5 "" [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5 "" [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via4 "" [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m4 $net [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# TopVia2 onto a top plate
proc platevia {x y} {
    rect m7 "" [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    rect via6 "" [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# TopMetal2 path of 2 um through a list of points
proc tm2 {points} {
    foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
        if {$xb eq ""} break
        rect m7 "" [expr {min($xa, $xb) - 1.0}] [expr {min($ya, $yb) - 1.0}] [expr {max($xa, $xb) + 1.0}] [expr {max($ya, $yb) + 1.0}]
    }
}

# M4 from a point down or up to a channel track
proc drop {net x y ytrack} {
    global tracks
    cut via3 $net $x $ytrack
    rect m4 $net [expr {$x - 0.15}] [expr {min($y, $ytrack) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $ytrack) + 0.15}]
    lappend tracks($net) $x
}

# bottom plate through via4 at (x, y) to a channel track
proc bottomplate {net x y ytrack} {
    cut via4 "" $x $y
    rect m4 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    drop $net $x $y $ytrack
}

# M2 rail up to M5 at (x, y)
proc railstack {net x y} {
    cut via2 $net $x $y
    rect m3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut via3 $net $x $y
    rect m4 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    cut via4 $net $x $y
}

# top end of an rppd segment, jogged on M3 to an M4 drop beside it
proc topend {net x l out ytrack} {
    global resbottom
    set yp [expr {$resbottom + $l + 0.24}]
    rect m2 $net [expr {$x - 0.18}] [expr {$yp - 0.185}] [expr {$x + 0.18}] [expr {$yp + 0.3}]
    cut via2 $net $x $yp
    set xd [expr {$x + $out}]
    rect m3 $net [expr {min($x, $xd) - 0.25}] [expr {$yp - 0.15}] [expr {max($x, $xd) + 0.25}] [expr {$yp + 0.15}]
    cut via3 $net $xd $yp
    drop $net $xd $yp $ytrack
}

load $cell

# logic and switches

# Slots 4.4 um apart: an NMOS below and a PMOS above in each logic slot, the
# NMOS switches alone in the slots to the right, then the annealing switches
# with their PMOS pull-up between them.
set ringn 2.0
set ringp 21.5
proc slot {k} { return [expr {2.0 + 4.4 * $k}] }
proc nfet {name k w} {
    global ringn
    device $name nmos $w 0.45 1 [slot $k] [expr {$ringn + $w / 2.0 + 0.59}] 1
}
proc pfet {name k w} {
    global ringp
    device $name pmos $w 0.4 1 [slot $k] [expr {$ringp - $w / 2.0 - 0.59}] -1
}

# Logic transistors: output on the left column, supply on the right, gate
# reached 0.6 um right of the finger. Both columns of a series or pass
# device go to tracks, so its gate is reached 1.2 um right instead.
proc logic {name out supply gate {reach 0.6}} {
    strap $name $out 0 {0}
    strap $name $supply 0 {1}
    gate2 $name $gate {0} [list $reach]
    padbottom $name
}

set gates {
    xm1 0 fastn vss fast 0.6   xm2 0 fastn vdd fast 0.6
    xm3 1 fastb vss fastn 0.6  xm4 1 fastb vdd fastn 0.6
    xm5 2 clearn vss clear 0.6 xm6 2 clearn vdd clear 0.6
    xm7 3 clearb vss clearn 0.6 xm8 3 clearb vdd clearn 0.6
    xm52 4 fastnor vss fastn 0.6 xm50 4 fastnor fx fastn 1.2
    xm53 5 fastnor vss trackon 0.6 xm51 5 fx vdd trackon 0.6
    xm58 6 fastd vss fastnor 0.6 xm59 6 fastd vdd fastnor 0.6
    xm60 7 faston vss fastd 0.6 xm61 7 faston vdd fastd 0.6
    xm56 8 tracknor vss fastb 0.6 xm54 8 tracknor tx fastb 1.2
    xm57 9 tracknor vss faston 0.6 xm55 9 tx vdd faston 0.6
    xm62 10 trackd vss tracknor 0.6 xm63 10 trackd vdd tracknor 0.6
    xm64 11 trackon vss trackd 0.6 xm65 11 trackon vdd trackd 0.6
    xm27 12 outp outn clearn 0.6
    xm20 13 ap vgp faston 1.2 xm21 14 an vgn faston 1.2
    xm22 15 bankp vgp trackon 1.2 xm23 16 bankn vgn trackon 1.2
    xm24 17 bankp vcm faston 1.2 xm25 18 bankn vcm faston 1.2
    xm26 19 outp outn clearb 1.2 xm28 20 vgp vgn clearb 1.2
    xm70 21 yp hp trackon 1.2 xm71 22 yn hn trackon 1.2
    xm74 21.5 anneal vdd fastd 0.6
}
set pmos {xm2 xm4 xm6 xm8 xm50 xm51 xm59 xm61 xm54 xm55 xm63 xm65 xm27 xm74}
set width {xm50 4 xm51 4 xm54 4 xm55 4 xm27 4 xm74 1}
foreach {name k out supply gate reach} $gates {
    if {$name in $pmos} {
        set w [expr {[dict exists $width $name] ? [dict get $width $name] : 2}]
        pfet $name $k $w
    } elseif {$k >= 13 && $k <= 20} {
        nfet $name $k 2
    } else {
        nfet $name $k 1
    }
    logic $name $out $supply $gate $reach
}
foreach {name k out supply gate reach} $gates {
    if {$name in $pmos} {
        set railp [ties $name vdd -1 {0}]
    } else {
        set railn [ties $name vss -1 {0}]
    }
}

# channel 1: logic
set channel1 {fast 7.0 clear 7.6 fastn 8.2 fastb 8.8 clearn 9.4 clearb 10.0 fastnor 10.6 fx 11.2 fastd 11.8 faston 12.4 tracknor 13.0 tx 13.6 trackd 14.2 trackon 14.8}
# channel 2: resistors, switches and capacitors
set channel2 {inp 23.4 inn 24.0 ap 24.6 an 25.2 vgp 25.8 vgn 26.4 bankp 27.0 bankn 27.6 vcm 28.2 outp 28.8 outn 29.4 vss 30.0}
# channel 3: annealing path, above channel 1 right of the PMOS row
set channel3 {yp 15.4 yn 16.0 hp 16.6 hn 17.2 anneal 17.8}
# channel 4: bias of the current source, under it
set channel4 {ibias -3.1}
set y [dict create {*}$channel1 {*}$channel2 {*}$channel3 {*}$channel4]

foreach {name k out supply gate reach} $gates {
    stub $name $out [colx $name 0] [dict get $y $out]
    if {$supply eq "vss"} {
        stub $name vss [colx $name 1] $railn rail
    } elseif {$supply eq "vdd"} {
        stub $name vdd [colx $name 1] $railp rail
    } else {
        stub $name $supply [colx $name 1] [dict get $y $supply]
    }
    gstub $name $gate [expr {[fingx $name 0] + $reach}] [dict get $y $gate]
}

# resistors, common centroid p n n p (p on inp, n on inn)
# xr7/xr8 in 6 segments, xr1/xr3 in 12 and xr2/xr4 in 18, each about 32 um.
# Lengths are whole multiples of 10 nm, so that the segment ends stay on grid.
set ends [bank 1.0 6 32.08 tapp tapn]
foreach x $ends net {inp vcm inn vcm} {
    terminal $net $x [dict get $y $net]
}
set ends [bank 18.4 12 32.08 inputp inputn]
foreach x $ends net {inp ap inn an} {
    terminal $net $x [dict get $y $net]
}
set ends [bank 52.0 18 32.06 extrap extran]
foreach x $ends net {ap vgp an vgn} {
    terminal $net $x [dict get $y $net]
}

# R_z, p then n
set zp 104.0
set zn 106.0
set zy [expr {$resbottom + 19.0}]
segment $zp $zy 1 38
segment $zn $zy 1 38
terminal outp $zp [dict get $y outp]
terminal outn $zn [dict get $y outn]
set ztop [expr {$resbottom + 38.24}]

# annealing path

# xr9 and xr10, half segments right of R_z, ends on inp and inn at the bottom
set xr 108.4
foreach x [list $xr [expr {$xr + $pitch}]] net {inp inn} top {yp yn} out {-0.7 0.7} {
    segment $x [expr {$resbottom + 8.02}] 0.5 16.04
    terminal $net $x [dict get $y $net]
    topend $top $x 16.04 $out [dict get $y $top]
}

# xm72 and xm73 continue the NMOS row after the annealing switches
foreach {name x out supply} {xm72 104.4 hp vgp xm73 111.6 hn vgn} {
    device $name nmos 0.5 4.5 1 $x [expr {$ringn + 0.84}] 1
    strap $name $out 0 {0}
    strap $name $supply 0 {1}
    gate2 $name anneal {0}
    ties $name vss -1 {0}
    stub $name $out [colx $name 0] [dict get $y $out]
    stub $name $supply [colx $name 1] [dict get $y $supply]
    gstub $name anneal [fingx $name 0] [dict get $y anneal]
}

# The current source lies under the switches, below the vss rail and far
# enough from the NMOS row for the thick gate oxide spacing, so the rail is
# widened down to its ring ties. Its drain rises between slots 19 and 20.
set cs [expr {[slot 19.5] - 14.19}]
device xm75 nmos 0.5 28 1 $cs -0.8 -1
strap xm75 vss 0 {0}
strap xm75 anneal 0 {1}
gate2 xm75 ibias {0}
set low [ties xm75 vss -1 {-10 0 10}]
rect m2 vss [expr {$cs - 15.0}] [expr {$low - 0.225}] [expr {$cs + 15.0}] $railn
stub xm75 vss [colx xm75 0] $railn rail
stub xm75 anneal [colx xm75 1] [dict get $y anneal]
gstub xm75 ibias $cs [dict get $y ibias]

# xc12 below the annealing devices, its bottom plate up to the vss rail and
# its top plate on TopMetal2 to a stack under xm74's drain
set cx12 101.5
set cy12 [expr {$railn + 0.2 - 10.0}]
capacitor [expr {$cx12 + 3.5}] [expr {$cy12 - 3.5}] 25.8
railstack vss $cx12 $railn
set xa [colx xm74 0]
set ya [expr {$cy12 + 7.0}]
platevia $xa $ya
tm2 [list $xa $ya $xa 3.8]
topstack anneal $xa 3.8
drop anneal $xa 3.8 [dict get $y anneal]

# capacitor array, two rows of D B F C B B D, p side above the channel and
# n side below it (B bank, F fixed to vss, C C_i, D dummy)
set x0 120.0
set pitchx 31.0
set rowp 43.6
set rown 9.4
proc column {c} {
    global x0 pitchx
    return [expr {$x0 + 13.5 + $c * $pitchx}]
}
set order {D B F C B B D}
for {set c 0} {$c < 7} {incr c} {
    capacitor [column $c] $rowp 25.8
    capacitor [column $c] $rown 25.8
}

# bottom plates to the channel, p row from below, n row from above
foreach c {1 2 3 4 5} {
    set kind [lindex $order $c]
    set netp [dict get {B bankp F vss C vgp} $kind]
    set netn [dict get {B bankn F vss C vgn} $kind]
    bottomplate $netp [expr {[column $c] + 4.0}] 31.6 [dict get $y $netp]
    bottomplate $netn [expr {[column $c] - 4.0}] 21.4 [dict get $y $netn]
}

# top plates: outp and outn buses on TopMetal2 across each row
set busp 40.0
set busn 13.0
tm2 [list [column 1] $busp [column 5] $busp]
tm2 [list [column 1] $busn [column 5] $busn]
foreach c {1 2 4 5} {
    platevia [column $c] $busp
    platevia [column $c] $busn
}
set gapp [expr {[column 1] + 15.5}]
set gapn [expr {[column 4] + 15.5}]
topstack outp $gapp $busp
drop outp $gapp $busp [dict get $y outp]
topstack outn $gapn $busn
drop outn $gapn $busn [dict get $y outn]

# R_z to the C_i top plates: cp over the array, cn down its left side and
# under the n row's bus
set zpy [expr {$ztop + 7.0}]
set zny [expr {$ztop + 1.5}]
foreach x [list $zp $zn] yt [list $zpy $zny] net {cp cn} {
    set yp $ztop
    rect m2 $net [expr {$x - 0.25}] [expr {$yp - 0.15}] [expr {$x + 0.25}] [expr {$yt + 0.25}]
    cut via2 $net $x $yt
    rect m3 $net [expr {$x - 0.25}] [expr {$yt - 0.25}] [expr {$x + 0.25}] [expr {$yt + 0.25}]
    cut via3 $net $x $yt
    topstack $net $x $yt
}
tm2 [list $zp $zpy [column 3] $zpy [column 3] 50.0]
platevia [column 3] 50.0
set leftway [expr {$x0 - 7.0}]
tm2 [list $zn $zny $leftway $zny $leftway 2.0 [column 3] 2.0]
platevia [column 3] 2.0

# vcm capacitor to the right of the array, its bottom plate on vss
set edge [expr {[column 6] + 13.5}]
set cvcm [expr {$edge + 6.0 + 18.6}]
set yvcm 1.4
capacitor $cvcm $yvcm 36
topstack vcm $cvcm 26.0
drop vcm $cvcm 26.0 [dict get $y vcm]
tm2 [list $cvcm 26.0 $cvcm 10.0]
platevia $cvcm 10.0

# Dummies have both plates on vss: an M5 strip outside each end of the
# array, each strip tied to the vss rail, and TopMetal2 from a stack on the
# strip to the dummy's top plate.
rect m5 "" [expr {$x0 - 4.0}] -4.1 $x0 57.1
rect m5 "" $edge [expr {$yvcm - 18.6}] [expr {$edge + 6.0}] 57.1
foreach x [list [expr {$x0 - 2.2}] [expr {$edge + 3.0}]] c {0 6} {
    foreach row [list $rowp $rown] {
        topstack vss $x $row
        tm2 [list $x $row [column $c] $row]
        platevia [column $c] $row
    }
}
set railright [expr {$cvcm + 19.0}]
bottomplate vss [expr {$x0 - 1.0}] [dict get $y vss] [dict get $y vss]
bottomplate vss [expr {$edge + 1.0}] [dict get $y vss] [dict get $y vss]
railstack vss [expr {$x0 - 2.0}] $railn
railstack vss [expr {$edge + 3.0}] $railn

foreach {net yt} [concat $channel1 $channel2 $channel3 $channel4] {
    track $net $yt
}

# supply rails
rect m2 vss -1.0 [expr {$railn - 0.225}] $railright [expr {$railn + 0.225}]
rect m2 vdd -1.0 [expr {$railp - 0.225}] [expr {[slot 21.5] + 2.2}] [expr {$railp + 0.225}]

# ports
pin vdd m2 0 $railp
pin vss m2 0 $railn
foreach net {fast clear inp inn vgp vgn outp outn ibias} {
    pin $net m3 [lindex $tracks($net) 0] [dict get $y $net]
}

finish
