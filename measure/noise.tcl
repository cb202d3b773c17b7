# Post script of the noise bench: each block's share of the input-referred
# noise current, from the contributions that the deck prints to noise.txt.
# Usage: tclsh measure/noise.tcl ?folder?   (default: $SIGNOFF_DIR)

source [file join [file dirname [info script]] waves.tcl]

namespace eval noise {}

# Read "name = value" lines into a dict. Names may hold spaces.
proc noise::read_listing {path} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set listing [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(.+?)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "noise: $path line $row is not 'name = number': $line"
        }
        dict set listing $name $value
    }
    return $listing
}

# Output noise of each block, RSS over its devices. A device's total is a
# name that is not another name with a suffix after an underscore.
proc noise::block_totals {listing} {
    set names [dict keys [dict filter $listing key onoise_*.*]]
    array set present {}
    foreach name $names {
        set present($name) 1
    }
    set totals [dict create]
    foreach name $names {
        set component 0
        set cut [string length $name]
        while {[set cut [string last _ $name [expr {$cut - 1}]]] > 0} {
            if {[info exists present([string range $name 0 [expr {$cut - 1}]])]} {
                set component 1
                break
            }
        }
        if {$component} {
            continue
        }
        set block [string trimleft [lindex [split $name .] 1] x]
        set value [dict get $listing $name]
        dict set totals $block [expr {[expr {[dict exists $totals $block] ? [dict get $totals $block] : 0.0}] + $value * $value}]
    }
    dict for {block square} $totals {
        dict set totals $block [expr {sqrt($square)}]
    }
    return $totals
}

proc noise::measure {folder} {
    set listing [noise::read_listing [file join $folder noise.txt]]
    foreach name {onoise_spectrum inoise_spectrum} {
        if {![dict exists $listing $name]} {
            error "noise: $name is missing from noise.txt"
        }
    }
    set output [dict get $listing onoise_spectrum]
    set input [dict get $listing inoise_spectrum]
    if {$output <= 0 || $input <= 0} {
        error "noise: the total noise is not positive"
    }
    set transimpedance [expr {$output / $input}]

    set totals [noise::block_totals $listing]
    if {[dict size $totals] == 0} {
        error "noise: no device contributions in noise.txt"
    }
    set square 0.0
    foreach block [lsort [dict keys $totals]] {
        set value [dict get $totals $block]
        set square [expr {$square + $value * $value}]
        puts [format "noise_%s_pa = %.3f" $block [expr {1e12 * $value / $transimpedance}]]
    }

    # the contributions must add up to the total, or some were missed
    set sum [expr {sqrt($square)}]
    if {abs($sum - $output) > 0.01 * $output} {
        error [format "noise: contributions add up to %.4g V/rtHz but the total is %.4g" $sum $output]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waves::main noise noise::measure $argv
}
