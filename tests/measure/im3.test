package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
set script [file join $here .. .. measure im3.tcl]
set scratch [makeDirectory im3_scratch]

# Two instances: plus with the lower product larger, minus with the upper
# product larger and unequal fundamentals.
proc make_vga {folder plus minus} {
    file mkdir $folder
    set times [synth::times 0 12e-6 1e-9]
    set columns {}
    foreach spec [list $plus $minus] {
        lassign $spec f1 f2 p1 p2
        lappend columns [synth::add [synth::tone $times $f1 4.9e6] [synth::tone $times $f2 5.1e6 1.0] \
            [synth::tone $times $p1 4.7e6 0.3] [synth::tone $times $p2 5.3e6 2.0] [synth::constant $times 1e-6]]
    }
    set rows {}
    foreach t $times a [lindex $columns 0] b [lindex $columns 1] {
        lappend rows [list $t $a $b]
    }
    synth::write_table [file join $folder vga.dat] {time plus minus} $rows
}

test im3-known {IM3 of two known records, worst product over the larger tone} -body {
    set folder [file join $scratch known]
    make_vga $folder {40e-6 40e-6 0.4e-6 0.2e-6} {40e-6 30e-6 0.2e-6 0.56e-6}
    lassign [synth::run_post $script $folder] code output
    list $code [synth::figure $output im3_dbc]
} -result {0 {-40.00 -37.08}}

test im3-swapped {the same records with both orders swapped} -body {
    set folder [file join $scratch swapped]
    make_vga $folder {40e-6 40e-6 0.2e-6 0.4e-6} {30e-6 40e-6 0.56e-6 0.2e-6}
    lassign [synth::run_post $script $folder] code output
    list $code [synth::figure $output im3_dbc]
} -result {0 {-40.00 -37.08}}

test im3-missing {a missing record fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    lassign [synth::run_post $script $folder] code output
    list $code [synth::figure $output im3_dbc]
} -result {1 {}}

test im3-garbled {a garbled record fails} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    set handle [open [file join $folder vga.dat] w]
    puts $handle "time plus minus"
    puts $handle "0 1 2"
    puts $handle "1e-9 1 -"
    close $handle
    lassign [synth::run_post $script $folder] code output
    list $code [synth::figure $output im3_dbc]
} -result {1 {}}

test im3-short {a record shorter than the window fails} -body {
    set folder [file join $scratch short]
    make_vga $folder {40e-6 40e-6 0.4e-6 0.2e-6} {40e-6 30e-6 0.2e-6 0.56e-6}
    set handle [open [file join $folder vga.dat] r]
    set lines [lrange [split [read $handle] \n] 0 5000]
    close $handle
    set handle [open [file join $folder vga.dat] w]
    puts $handle [join $lines \n]
    close $handle
    lassign [synth::run_post $script $folder] code output
    list $code [string match *outside* $output]
} -result {1 1}

cleanupTests
