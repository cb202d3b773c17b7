# The slice's two configurations, signoff/kilnull.toml and
# signoff/kilnull_desired.toml, must judge the same netlists at the same
# corners. The desired-tone configuration cannot include the locked limits
# (their rows would run there too), so it keeps a copy of their corners.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root doc rows.tcl]
set scratch [makeDirectory configs_scratch]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Each [[corner]] block of a file as its key = value lines, sorted, without
# comments or blank lines
proc corner_blocks {path} {
    set blocks {}
    foreach body [toml_blocks $path corner] {
        set lines {}
        foreach line [split $body \n] {
            set line [string trim [regsub {#.*$} $line ""]]
            if {$line ne ""} {
                lappend lines [regsub -all {\s*=\s*} $line " = "]
            }
        }
        lappend blocks [lsort $lines]
    }
    return $blocks
}

# The include line of a configuration, as a list of paths
proc includes {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^include = (.*)$} $text -> value]} {
        return {}
    }
    return [regexp -all -inline {"[^"]*"} $value]
}

set limits [file join $root signoff kilnull.limits.toml]
set desired [file join $root signoff kilnull_desired.toml]

test corners-copied {the desired-tone configuration has the specification's corners, every key alike} -body {
    set theirs [corner_blocks $limits]
    list [llength $theirs] [expr {[corner_blocks $desired] eq $theirs}]
} -result {3 1}

test corners-differ {a corner copied with another supply is told apart} -body {
    set text [read [set handle [open $desired r]]]
    close $handle
    set path [file join $scratch changed.toml]
    write_file $path [regsub {vdd = 3.0} $text {vdd = 3.1}]
    expr {[corner_blocks $path] eq [corner_blocks $limits]}
} -result 0

test corners-missing {a configuration with a corner left out is told apart} -body {
    set text [read [set handle [open $desired r]]]
    close $handle
    set path [file join $scratch fewer.toml]
    set cut [string first {[[corner]]} $text [expr {[string first {name = "ss_cold"} $text] - 40}]]
    write_file $path [string replace $text $cut [expr {[string first {[[corner]]} $text [expr {$cut + 1}]] - 1}] ""]
    list [llength [corner_blocks $path]] [expr {[corner_blocks $path] eq [corner_blocks $limits]}]
} -result {2 0}

test same-cells {both configurations include the slice's cells file} -body {
    list [expr {{"signoff/slice/cells.toml"} in [includes [file join $root signoff kilnull.toml]]}] \
        [expr {{"signoff/slice/cells.toml"} in [includes $desired]}]
} -result {1 1}

cleanupTests
