# kilnull integrator OTA layout from the kit's MOS generators, run by make layout from the project root

set cell kilnull_integrator_ota
set output build/layout/$cell.gds

# Two rows: the NMOS devices with their gates up, and the PMOS devices mirrored
# so that their gates face down into the one channel between them. M2 is the
# generators' own layer plus the supply rails, M3 carries straps inside devices
# and the channel tracks, M4 only the vertical stubs. Every M2, M3 and M4 shape
# drawn here is recorded with its net, and the script stops on any two nets
# closer than 0.24 um.

source [file join [file dirname [info script]] draw.tcl]

load $cell

# Devices are placed left to right, 1 um apart outside their thick-oxide or
# well edges (0.93 um beyond the outer columns of an NMOS, 1.28 um of a PMOS).
proc halfwidth {type l nf} {
    return [expr {$nf * ($l + 0.38) / 2.0 + ($type eq "nmos" ? 0.93 : 1.28)}]
}

set ringn 2.0
set ringp 31.4
set next 0.0
proc place {name type w l nf} {
    global ringn ringp next
    set half [halfwidth $type $l $nf]
    set cx [expr {$next + $half}]
    set next [expr {$cx + $half + 1.0}]
    if {$type eq "nmos"} {
        device $name nmos $w $l $nf $cx [expr {$ringn + $w / 2.0 + 0.59}] 1
    } else {
        device $name pmos $w $l $nf $cx [expr {$ringp - $w / 2.0 - 0.59}] -1
    }
}

# NMOS row

# common-mode sense pairs: dummy xm41 xm42 xm44 xm43 dummy
place cmfb nmos 4 2 6
strap cmfb vdd 0.9 {0 1 5 6}
strap cmfb cs1 0 {2}
strap cmfb cs2 0 {4}
strap cmfb cmfb -0.9 {3}
gate3 cmfb vwcm {2 3}
gate2 cmfb outp {1}
gate2 cmfb outn {4}
dummy cmfb vdd 0 0
dummy cmfb vdd 5 6

# NMOS cascodes
place ncasp nmos 4 1 1
strap ncasp drvp 0.9 {0}
strap ncasp fp -0.9 {1}
gate2 ncasp bn2 {0} {-1.4}
place ncasn nmos 4 1 1
strap ncasn drvn 0.9 {1}
strap ncasn fn -0.9 {0}
gate2 ncasn bn2 {0} {1.4}

# folding sources, common centroid ABBA ABBA ABBA (A xm33 on fp, B xm34 on fn)
place fold nmos 4 4 14
strap fold fp 0.9 {0 1 5 9 13 14}
strap fold fn 0 {3 7 11}
strap fold vss -0.9 {2 4 6 8 10 12}
gate3 fold ibias {1 2 3 4 5 6 7 8 9 10 11 12}
dummy fold fp 0 0
dummy fold fp 13 14

# mirror units: bp1 vss ibias (xm11, xm10)
place nbias nmos 4 4 2
strap nbias bp1 0.9 {0}
strap nbias ibias 0 {2}
strap nbias vss -0.9 {1}
gate3 nbias ibias {0 1}

# sense pair tails: cs1 vss cs2 (xm45, xm46)
place ntail nmos 4 4 2
strap ntail cs1 0.9 {0}
strap ntail cs2 0 {2}
strap ntail vss -0.9 {1}
gate3 ntail ibias {0 1}

# cascode diode feed: bp2 vss (xm15)
place nfeed nmos 4 4 1
strap nfeed bp2 0.9 {0}
strap nfeed vss -0.9 {1}
gate3 nfeed ibias {0}

# cascode bias diode (xm14)
place ndiode nmos 0.5 3 1
strap ndiode bn2 0 {0}
strap ndiode vss 0 {1}
gate2 ndiode bn2 {0}
set right [expr {$next - 1.0}]

foreach {name xs} {cmfb {-4 4} ncasp {0} ncasn {0} fold {-24 -12 0 12 24} nbias {-3 3} ntail {-3 3} nfeed {0} ndiode {0}} {
    set railn [ties $name vss -1 $xs]
}

# PMOS row
set next 0.0

# top sources, xm47 at both ends: cmfb vdd tp vdd tn vdd tn vdd tp vdd cmfb
place top pmos 12 2 10
strap top cmfb 2 {0 10}
strap top tp 0 {2 8}
strap top tn -2 {4 6}
strap top vdd -4 {1 3 5 7 9}
gate3 top cmfb {0 1 2 3 4 5 6 7 8 9}

# PMOS cascodes
place casp pmos 12 1 2
strap casp drvp 2 {0 2}
strap casp tp -2 {1}
gate3 casp bp2 {0 1}
place casn pmos 12 1 2
strap casn drvn 2 {0 2}
strap casn tn -2 {1}
gate3 casn bp2 {0 1}

# input pair, common centroid ABBA x4 (A xm31 on vgp, B xm32 on vgn)
place pair pmos 12 2 18
strap pair fp 2 {0 1 5 9 13 17 18}
strap pair fn 0 {3 7 11 15}
strap pair ts -2 {2 4 6 8 10 12 14 16}
gate3 pair vgp {1 4 5 8 9 12 13 16}
gate2 pair vgn {2 3 6 7 10 11 14 15}
dummy pair fp 0 0
dummy pair fp 17 18

# tail (xm30)
place tail pmos 8 4 8
strap tail ts 1.5 {1 3 5 7}
strap tail vdd -1.5 {0 2 4 6 8}
gate3 tail bp1 {0 1 2 3 4 5 6 7}

# PMOS mirror units: bp1 vdd bn2 (xm12, xm13)
place pbias pmos 8 4 2
strap pbias bp1 1.5 {0}
strap pbias bn2 0 {2}
strap pbias vdd -1.5 {1}
gate3 pbias bp1 {0 1}

# cascode bias diode (xm16)
place pdiode pmos 3 2 1
strap pdiode bp2 0.6 {0}
strap pdiode vdd -0.6 {1}
gate3 pdiode bp2 {0}
set right [expr {max($right, $next - 1.0)}]

foreach {name xs} {top {-10 0 10} casp {0} casn {0} pair {-20 -10 0 10 20} tail {-15 0 15} pbias {-3 3} pdiode {0}} {
    set railp [ties $name vdd -1 $xs]
}

# channel
set channel {cmfb 9.0 cs1 9.6 cs2 10.2 vdd 10.8 drvp 11.4 drvn 12.0 fp 12.6 fn 13.2 bn2 13.8 bp2 14.4 ibias 15.0 bp1 15.6 ts 16.2 tp 16.8 tn 17.4}
set y [dict create {*}$channel]

stub cmfb cs1 [colx cmfb 2] [dict get $y cs1]
stub cmfb cs2 [colx cmfb 4] [dict get $y cs2]
stub cmfb cmfb [colx cmfb 3] [dict get $y cmfb]
stub cmfb vdd [colx cmfb 1] [dict get $y vdd]
stub cmfb vdd [colx cmfb 5] [dict get $y vdd]
stub ncasp drvp [colx ncasp 0] [dict get $y drvp]
stub ncasp fp [colx ncasp 1] [dict get $y fp]
gstub ncasp bn2 [expr {[fingx ncasp 0] - 1.4}] [dict get $y bn2]
stub ncasn drvn [colx ncasn 1] [dict get $y drvn]
stub ncasn fn [colx ncasn 0] [dict get $y fn]
gstub ncasn bn2 [expr {[fingx ncasn 0] + 1.4}] [dict get $y bn2]
foreach i {1 5 9 13} {
    stub fold fp [colx fold $i] [dict get $y fp]
}
foreach i {3 7 11} {
    stub fold fn [colx fold $i] [dict get $y fn]
}
gstub fold ibias [fingx fold 6] [dict get $y ibias]
stub nbias bp1 [colx nbias 0] [dict get $y bp1]
stub nbias ibias [colx nbias 2] [dict get $y ibias]
gstub nbias ibias [fingx nbias 1] [dict get $y ibias]
stub ntail cs1 [colx ntail 0] [dict get $y cs1]
stub ntail cs2 [colx ntail 2] [dict get $y cs2]
stub nfeed bp2 [colx nfeed 0] [dict get $y bp2]
gstub ntail ibias [fingx ntail 1] [dict get $y ibias]
gstub nfeed ibias [fingx nfeed 0] [dict get $y ibias]
stub ndiode bn2 [colx ndiode 0] [dict get $y bn2]
gstub ndiode bn2 [fingx ndiode 0] [dict get $y bn2]
foreach {name cols} {fold {2 4 6 8 10 12} nbias {1} ntail {1} nfeed {1} ndiode {1}} {
    foreach i $cols {
        stub $name vss [colx $name $i] $railn rail
    }
}

stub top cmfb [colx top 0] [dict get $y cmfb]
stub top cmfb [colx top 10] [dict get $y cmfb]
gstub top cmfb [fingx top 0] [dict get $y cmfb]
stub top tp [colx top 2] [dict get $y tp]
stub top tp [colx top 8] [dict get $y tp]
stub top tn [colx top 4] [dict get $y tn]
stub top tn [colx top 6] [dict get $y tn]
stub top vdd [colx top 3] [dict get $y vdd]
stub casp drvp [colx casp 0] [dict get $y drvp]
stub casp tp [colx casp 1] [dict get $y tp]
gstub casp bp2 [fingx casp 1] [dict get $y bp2]
stub casn drvn [colx casn 2] [dict get $y drvn]
stub casn tn [colx casn 1] [dict get $y tn]
gstub casn bp2 [fingx casn 0] [dict get $y bp2]
foreach i {1 5 9 13 17} {
    stub pair fp [colx pair $i] [dict get $y fp]
}
foreach i {3 7 11 15} {
    stub pair fn [colx pair $i] [dict get $y fn]
}
stub pair ts [colx pair 16] [dict get $y ts]
foreach i {1 5} {
    stub tail ts [colx tail $i] [dict get $y ts]
}
gstub tail bp1 [fingx tail 4] [dict get $y bp1]
stub pbias bp1 [colx pbias 0] [dict get $y bp1]
gstub pbias bp1 [fingx pbias 1] [dict get $y bp1]
stub pbias bn2 [colx pbias 2] [dict get $y bn2]
stub pdiode bp2 [colx pdiode 0] [dict get $y bp2]
gstub pdiode bp2 [fingx pdiode 0] [dict get $y bp2]
foreach {name cols} {top {1 3 5 7 9} tail {0 2 4 6 8} pbias {1} pdiode {1}} {
    foreach i $cols {
        stub $name vdd [colx $name $i] $railp rail
    }
}

foreach {net yt} $channel {
    track $net $yt
}

# supply rails
set left -1.0
set right [expr {$right + 1.0}]
rect m2 vss $left [expr {$railn - 0.225}] $right [expr {$railn + 0.225}]
rect m2 vdd $left [expr {$railp - 0.225}] $right [expr {$railp + 0.225}]

# ports
pin vdd m2 0 $railp
pin vss m2 0 $railn
pin vgp m3 [fingx pair 1] [absy pair [padrow pair]]
pin vgn m2 [fingx pair 2] [absy pair [barrow pair]]
pin drvp m3 [colx ncasp 0] [dict get $y drvp]
pin drvn m3 [colx ncasn 1] [dict get $y drvn]
pin outp m2 [fingx cmfb 1] [absy cmfb [barrow cmfb]]
pin outn m2 [fingx cmfb 4] [absy cmfb [barrow cmfb]]
pin vwcm m3 [fingx cmfb 2] [absy cmfb [padrow cmfb]]
pin ibias m3 [colx nbias 2] [dict get $y ibias]

finish
