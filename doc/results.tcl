# Writes the README's table of results at typical, for the locked rows and the
# project's own, from the values of the last `signoff run` of
# signoff/kilnull.toml and of signoff/kilnull_desired.toml
# (build/signoff/kilnull/spec/values.csv and
# build/signoff/kilnull_desired/spec/values.csv).
# Usage: tclsh doc/results.tcl ?values.csv? ?desired values.csv?

package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
set values_paths [list \
    [file join $root build signoff kilnull spec values.csv] \
    [file join $root build signoff kilnull_desired spec values.csv]]
if {[llength $argv] > 2} {
    puts stderr "usage: tclsh doc/results.tcl ?values.csv? ?desired values.csv?"
    exit 1
}
foreach path $argv index {0 1} {
    if {$path ne ""} {
        lset values_paths $index $path
    }
}

source [file join $root doc rows.tcl]

# each row's values, and the spec folder of the run that gave them
foreach values_path $values_paths {
    if {![file readable $values_path]} {
        puts stderr "results: cannot read $values_path; run signoff first"
        exit 1
    }
    set handle [open $values_path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        puts stderr "results: $values_path has an unexpected header"
        exit 1
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit netlist
        lappend by_row($row) [list $where $value $netlist]
        set folder_of_row($row) [file dirname $values_path]
    }
}

# rows that share a figure share its runs (a stretch row runs without
# mismatch where its specification row runs with samples only)
set rows [concat [read_rows [file join $root signoff kilnull.limits.toml]] [read_rows [file join $root signoff kilnull.toml]] \
    [read_rows [file join $root signoff kilnull_desired.toml]]]
foreach row $rows {
    set figure [dict get $row figure]
    if {[info exists by_row([dict get $row name])]} {
        foreach entry $by_row([dict get $row name]) {
            if {![info exists seen($figure,$entry)]} {
                set seen($figure,$entry) 1
                lappend values($figure) $entry
            }
        }
    }
}

# Which cells a bench simulated from their extraction, from the cells file
# that the run wrote for it at tt
proc extracted_cells {spec bench} {
    set names {}
    set paths [lsort [glob -nocomplain -directory [file join $spec $bench] -- tt*/cells.spice]]
    if {[llength $paths] == 0} {
        puts stderr "results: no cells file of bench $bench under $spec"
        exit 1
    }
    foreach path $paths {
        set handle [open $path r]
        foreach line [split [read $handle] \n] {
            if {[regexp {^\* kilnull_(\S+), extracted by } $line -> name]} {
                lappend names $name
            }
        }
        close $handle
        break
    }
    if {[llength $names] == 0} {
        return schematic
    }
    return "extracted: [join [lsort -unique $names] {, }]"
}
set table {}
lappend table "| Row | Limit | Typical | Worst of samples at typical | Bench | Netlist |"
lappend table "|---|---|---|---|---|---|"
foreach row $rows {
    set figure [dict get $row figure]
    set bench [lindex [split [dict get $row figure] .] 0]
    set unit [dict get $row unit]
    set limit [expr {[dict get $row min] ne "" ? "at least [dict get $row min]" : ""}]
    if {[dict get $row max] ne ""} {
        set limit [string trim "$limit at most [dict get $row max]"]
    }
    set limit [string trim "$limit $unit"]
    if {[dict get $row stretch]} {
        set limit "$limit (stretch)"
    }
    set nominal {}
    set sampled {}
    if {[info exists values($figure)]} {
        foreach entry $values($figure) {
            lassign $entry where value netlist
            if {![regexp {^tt( |$)} $where]} {
                continue
            }
            if {[string match "*sample*" $where]} {
                lappend sampled $value
            } else {
                lappend nominal $value
            }
        }
    }
    if {[llength $nominal] == 0 && [llength $sampled] == 0} {
        lappend table "| [dict get $row about] | $limit | not measured | | $bench | |"
        continue
    }
    set pick [expr {[dict get $row min] ne "" ? "min" : "max"}]
    set typical [expr {[llength $nominal] ? [tcl::mathfunc::$pick {*}$nominal] : ""}]
    set worst [expr {[llength $sampled] ? [tcl::mathfunc::$pick {*}$sampled] : ""}]
    set typical [expr {$typical eq "" ? "" : [format "%.2f %s" $typical $unit]}]
    set worst [expr {$worst eq "" ? "" : [format "%.2f %s" $worst $unit]}]
    set netlist [extracted_cells $folder_of_row([dict get $row name]) $bench]
    if {$bench eq "model"} {
        set netlist "model, characterised on $netlist"
    }
    lappend table "| [dict get $row about] | $limit | $typical | $worst | $bench | $netlist |"
}

# splice between the markers
set readme [file join $root README.md]
set handle [open $readme r]
set text [read $handle]
close $handle
set begin "<!-- results: generated by doc/results.tcl from signoff run signoff/kilnull.toml -->"
set end "<!-- end of results -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    puts stderr "results: README.md has no results markers"
    exit 1
}
set text "[string range $text 0 [expr {$first + [string length $begin]}]][join $table \n]\n[string range $text $last end]"
set handle [open $readme w]
puts -nonewline $handle $text
close $handle
puts "results: [expr {[llength $table] - 2}] rows written to README.md"
