# Drawing procedures shared by the layout scripts in this folder. Each script
# sets cell and output, sources this file, and may change space.

set grid 0.005
set space 0.24
set shapes {}
set extblock {}
set pitch 1.4

proc snap {v} {
    global grid
    return [expr {round($v / $grid) * $grid}]
}

proc rect {layer net x1 y1 x2 y2} {
    global shapes
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
    if {$net ne ""} {
        lappend shapes [list $layer $net $xa $ya $xb $yb]
    }
}

proc cut {via net x y} {
    rect $via $net [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Each device is a generator cell centred on (cx, cy); flip -1 mirrors it top
# to bottom. Local y is measured in the generator's frame.
proc device {name type w l nf cx cy flip} {
    global dev cell
    set params [list w $w l $l nf $nf guard 1 doports 0]
    set gen [magic::gencell_makecell sg13g2::sg13_hv_$type {*}$params]
    load $cell
    if {$flip > 0} {
        getcell $gen child 0 0 parent ${cx}um ${cy}um
    } else {
        getcell $gen v child 0 0 parent ${cx}um ${cy}um
    }
    set dev($name) [dict create w $w l $l nf $nf cx $cx cy $cy flip $flip \
        dx [expr {$l + 0.38}] pad [expr {$l >= 0.42 ? ($l - 0.22) / 2.0 : ($l - 0.14) / 2.0}]]
}

proc param {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc colx {name i} {
    return [expr {[param $name cx] + ($i - [param $name nf] / 2.0) * [param $name dx]}]
}

proc fingx {name j} {
    return [expr {[param $name cx] + ($j + 0.5 - [param $name nf] / 2.0) * [param $name dx]}]
}

proc absy {name y} {
    return [expr {[param $name cy] + [param $name flip] * $y}]
}

# y of the top gate contacts, of the M2 gate bar and of the guard ring, local
proc padrow {name} { return [expr {[param $name w] / 2.0 + 0.22}] }

proc barrow {name} { return [expr {[param $name w] / 2.0 + 1.15}] }

proc ringrow {name} { return [expr {[param $name w] / 2.0 + 0.59}] }

# Contact pads under 0.144 um2 of M2 fail M2.d, so short gates get their pads
# lengthened away from the diffusion.
proc shortgate {name} {
    return [expr {2.0 * [param $name pad] * 0.29 < 0.144}]
}

# source and drain straps: via2 on every column of the net
proc strap {name net y columns} {
    set xs {}
    foreach i $columns {
        set x [colx $name $i]
        cut via2 $net $x [absy $name $y]
        if {[param $name w] < 1} {
            set out [expr {$x < [param $name cx] ? -0.4 : 0.4}]
            rect m2 $net [expr {$x - 0.1 * ($out < 0 ? -1 : 1)}] [absy $name -0.22] [expr {$x + $out}] [absy $name 0.22]
        }
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$x2 - $x1 < 0.5} {
        set mid [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$mid - 0.25}]
        set x2 [expr {$mid + 0.25}]
    }
    rect m3 $net $x1 [absy $name [expr {$y - 0.15}]] $x2 [absy $name [expr {$y + 0.15}]]
    global access
    set access($name,$net) [list m3 [absy $name $y]]
}

# gates on the M3 bar along the top contacts
proc gate3 {name net fingers} {
    set yp [padrow $name]
    set xs {}
    foreach j $fingers {
        set x [fingx $name $j]
        cut via2 $net $x [absy $name $yp]
        if {[shortgate $name]} {
            set p [param $name pad]
            rect m2 $net [expr {$x - $p}] [absy $name $yp] [expr {$x + $p}] [absy $name [expr {$yp + 0.495}]]
        }
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$x2 - $x1 < 0.5} {
        set mid [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$mid - 0.25}]
        set x2 [expr {$mid + 0.25}]
    }
    rect m3 $net $x1 [absy $name [expr {$yp - 0.15}]] $x2 [absy $name [expr {$yp + 0.15}]]
    global access
    set access($name,$net,gate) [list m3 [absy $name $yp]]
}

# gates on an M2 bar above the guard ring, each contact pad raised to it
proc gate2 {name net fingers {reach {}}} {
    set yp [padrow $name]
    set yb [barrow $name]
    set half [expr {min([param $name pad], 0.15)}]
    set xs {}
    foreach x $reach {
        lappend xs [expr {[param $name cx] + $x}]
    }
    foreach j $fingers {
        set x [fingx $name $j]
        rect m2 $net [expr {$x - $half}] [absy $name $yp] [expr {$x + $half}] [absy $name $yb]
        lappend xs $x
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    rect m2 $net $x1 [absy $name [expr {$yb - 0.15}]] $x2 [absy $name [expr {$yb + 0.15}]]
    global access
    set access($name,$net,gate) [list m2 [absy $name $yb]]
}

# unused bottom contacts of short gates
proc padbottom {name} {
    if {![shortgate $name]} return
    set yp [padrow $name]
    set p [param $name pad]
    for {set j 0} {$j < [param $name nf]} {incr j} {
        set x [fingx $name $j]
        rect m2 "" [expr {$x - $p}] [absy $name [expr {-$yp}]] [expr {$x + $p}] [absy $name [expr {-$yp - 0.495}]]
    }
}

# edge dummy: gate tied to its outer source or drain
proc dummy {name net j column} {
    set yp [padrow $name]
    set w [param $name w]
    set xc [colx $name $column]
    set xg [fingx $name $j]
    rect m2 $net [expr {$xc - 0.1}] [absy $name [expr {$w / 2.0 - 0.3}]] [expr {$xc + 0.1}] [absy $name [expr {$yp + 0.145}]]
    rect m2 $net $xc [absy $name [expr {$yp - 0.145}]] $xg [absy $name [expr {$yp + 0.145}]]
}

# guard ring ties: M1 from the ring to via1 on the supply rail
proc ties {name net side xs} {
    set r [expr {$side * [ringrow $name]}]
    set rail [expr {$r + $side * 0.585}]
    foreach x $xs {
        set x [expr {[param $name cx] + $x}]
        rect m1 "" [expr {$x - 0.2}] [absy $name [expr {$r - $side * 0.08}]] [expr {$x + 0.2}] [absy $name [expr {$r + $side * 0.86}]]
        cut via1 $net $x [absy $name $rail]
    }
    return [absy $name $rail]
}

# M4 from a device's strap up or down to a channel track (M3) or a supply
# rail (M2); gstub starts from the device's gate bar instead
proc stub {name net x ytarget {target track} {from ""}} {
    global access tracks
    lassign $access($name,$net$from) layer y
    if {$layer eq "m2"} {
        cut via2 $net $x $y
        rect m3 $net [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    cut via3 $net $x $y
    cut via3 $net $x $ytarget
    if {$target eq "rail"} {
        rect m3 $net [expr {$x - 0.15}] [expr {$ytarget - 0.25}] [expr {$x + 0.15}] [expr {$ytarget + 0.25}]
        cut via2 $net $x $ytarget
    } else {
        lappend tracks($net) $x
    }
    set y1 [expr {min($y, $ytarget) - 0.15}]
    set y2 [expr {max($y, $ytarget) + 0.15}]
    rect m4 $net [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc gstub {name net x ytarget} {
    stub $name $net $x $ytarget track ,gate
}

proc track {net y} {
    global tracks
    set x1 [expr {[tcl::mathfunc::min {*}$tracks($net)] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$tracks($net)] + 0.25}]
    rect m3 $net $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    return [list $x1 $x2]
}

proc pin {net layer x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
    port make
}

# two shapes of different nets on one layer closer than the metal space
proc check {} {
    global shapes space
    set n [llength $shapes]
    set bad 0
    for {set a 0} {$a < $n} {incr a} {
        lassign [lindex $shapes $a] la na ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
            lassign [lindex $shapes $b] lb nb bx1 by1 bx2 by2
            if {$la ne $lb || $na eq $nb} continue
            set gx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set gy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$gx < $space - 1e-6 && $gy < $space - 1e-6} {
                puts stderr "conflict on $la: $na ($ax1 $ay1 $ax2 $ay2) and $nb ($bx1 $by1 $bx2 $by2)"
                incr bad
            }
        }
    }
    return $bad
}

# rppd segment centred on (x, y), upright, with its extent kept for the
# EXTBlock that Magic does not write
proc segment {x y w l} {
    global cell extblock
    set gen [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0 doports 0]
    load $cell
    getcell $gen child 0 0 parent ${x}um ${y}um
    set dx [expr {$w / 2.0 + 0.18}]
    set dy [expr {$l / 2.0 + 0.61}]
    lappend extblock [list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
}

# Two resistors of equal segments interleaved p n n p, repeated, each side in
# series and joined alternately at the top and the bottom, so that all four
# ends are at the bottom. Neighbours are joined on M2 at their pads; a join
# across two segments of the other side goes out 0.9 um on M2 and crosses on
# M3. Returns the x of the ends: p first, p last, n first, n last.
proc bank {x0 count l netp netn} {
    global pitch resbottom
    set y [expr {$resbottom + $l / 2.0}]
    set top [expr {$resbottom + $l + 0.24}]
    set bottom [expr {$resbottom - 0.24}]
    set sides {}
    for {set k 0} {$k < 2 * $count} {incr k} {
        segment [expr {$x0 + $k * $pitch}] $y 0.5 $l
        lappend sides [expr {($k % 4 == 0 || $k % 4 == 3) ? "p" : "n"}]
    }
    set result {}
    foreach side {p n} net [list $netp $netn] {
        set positions [lsearch -all $sides $side]
        for {set i 0} {$i < [llength $positions] - 1} {incr i} {
            set a [lindex $positions $i]
            set b [lindex $positions [expr {$i + 1}]]
            set xa [expr {$x0 + $a * $pitch}]
            set xb [expr {$x0 + $b * $pitch}]
            set yp [expr {$i % 2 == 0 ? $top : $bottom}]
            set out [expr {$i % 2 == 0 ? 0.9 : -0.9}]
            set name $net.$i
            if {$b - $a == 1} {
                rect m2 $name [expr {$xa - 0.18}] [expr {$yp - 0.185}] [expr {$xb + 0.18}] [expr {$yp + 0.185}]
                continue
            }
            set ye [expr {$yp + $out}]
            foreach xe [list $xa $xb] {
                rect m2 $name [expr {$xe - 0.18}] $yp [expr {$xe + 0.18}] [expr {$ye + ($out > 0 ? 0.1 : -0.1)}]
                rect m2 $name [expr {$xe - 0.18}] [expr {$ye - 0.15}] [expr {$xe + 0.18}] [expr {$ye + 0.15}]
                cut via2 $name $xe $ye
            }
            rect m3 $name [expr {$xa - 0.25}] [expr {$ye - 0.15}] [expr {$xb + 0.25}] [expr {$ye + 0.15}]
        }
        foreach k [list [lindex $positions 0] [lindex $positions end]] {
            lappend result [expr {$x0 + $k * $pitch}]
        }
    }
    return $result
}

# resistor end at the bottom of the bank, down to a channel track on M4
proc terminal {net x ytrack} {
    global resbottom tracks
    set yp [expr {$resbottom - 0.24}]
    rect m2 $net [expr {$x - 0.18}] [expr {$yp - 0.3}] [expr {$x + 0.18}] [expr {$yp + 0.185}]
    cut via2 $net $x $yp
    rect m3 $net [expr {$x - 0.15}] [expr {$yp - 0.25}] [expr {$x + 0.15}] [expr {$yp + 0.25}]
    cut via3 $net $x $yp
    cut via3 $net $x $ytrack
    rect m4 $net [expr {$x - 0.15}] [expr {$ytrack - 0.15}] [expr {$x + 0.15}] [expr {$yp + 0.15}]
    lappend tracks($net) $x
}

# cap_cmim centred on (x, y)
proc capacitor {x y size} {
    global cell
    set gen [magic::gencell_makecell sg13g2::cap_cmim w $size l $size doports 0]
    load $cell
    getcell $gen child 0 0 parent ${x}um ${y}um
}

# spacing check, GDS, and EXTBlock over every rppd segment, which Magic leaves
# out of the GDS
proc finish {} {
    global output extblock env
    set conflicts [check]
    if {$conflicts > 0} {
        puts stderr "$conflicts spacing conflicts between nets"
        exit 1
    }
    file mkdir [file dirname $output]
    gds write $output
    if {[llength $extblock] > 0} {
        set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
        set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
shapes = layout.top_cell().shapes(layout.layer(111, 0))
for box in sys.argv[2:]:
    shapes.insert(db.DBox(*(float(v) for v in box.split(","))))
layout.write(sys.argv[1])
}
        set boxes {}
        foreach box $extblock {
            lappend boxes [join $box ,]
        }
        exec $python -c $script $output {*}$boxes
    }
    quit -noprompt
}
