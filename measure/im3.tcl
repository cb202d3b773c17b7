# Post script of the vga bench: two-tone IM3 of each instance's TIA output
# from the table that the deck writes (vga.dat in the run folder).
# Usage: tclsh measure/im3.tcl ?folder?   (default: $SIGNOFF_DIR)

source [file join [file dirname [info script]] waves.tcl]

namespace eval im3 {
    variable low_tone 4.9e6
    variable high_tone 5.1e6
    variable start 2e-6
    variable stop 12e-6
}

# IM3 in dBc: the larger third-order product over the larger fundamental
proc im3::im3_dbc {times values} {
    variable low_tone
    variable high_tone
    variable start
    variable stop
    set spacing [expr {$high_tone - $low_tone}]
    set fundamental 0.0
    foreach f [list $low_tone $high_tone] {
        set amplitude [waves::dft_amplitude $times $values $f $start $stop]
        if {$amplitude > $fundamental} {
            set fundamental $amplitude
        }
    }
    set product 0.0
    foreach f [list [expr {$low_tone - $spacing}] [expr {$high_tone + $spacing}]] {
        set amplitude [waves::dft_amplitude $times $values $f $start $stop]
        if {$amplitude > $product} {
            set product $amplitude
        }
    }
    if {$fundamental <= 0} {
        error "im3: no fundamental in the output"
    }
    if {$product <= 0} {
        error "im3: third-order product is exactly zero, so the record cannot be right"
    }
    return [expr {20.0 * log10($product / $fundamental)}]
}

proc im3::measure {folder} {
    set table [waves::read_table [file join $folder vga.dat]]
    foreach name {time plus minus} {
        if {![dict exists $table $name]} {
            error "im3: column $name is missing from vga.dat"
        }
    }
    set times [dict get $table time]
    foreach name {plus minus} {
        puts [format "im3_dbc = %.2f" [im3::im3_dbc $times [dict get $table $name]]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waves::main im3 im3::measure $argv
}
