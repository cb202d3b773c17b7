package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
set script [file join $here .. .. measure startup.tcl]
set scratch [makeDirectory startup_scratch]

# Piecewise-linear waveform through {time value} points, flat outside them
proc pwl {points t} {
    if {$t <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a t0 v0
        lassign $b t1 v1
        if {$t <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end 1]
}

# Every corner of the waveforms below lies on this grid, so linear
# interpolation between samples gives exact answers.
set grid [concat [synth::times 0 5e-6 10e-9] [lrange [synth::times 0 1.004e-3 1e-6] 6 end]]

# A startup record. By default the fast core rises from 1.0 to 1.5 us, so it
# enters the 2% band at 1.49 us, and 0.5 us after the supply enters its 1%
# band at 0.99 us. The slow core is up long before its supply.
proc make_startup {folder args} {
    global grid
    array set option {
        fast_core {{1.0e-6 0} {1.5e-6 10e-6}}
        slow_core {{0.2e-3 0} {0.3e-3 9e-6}}
        fast_tia -0.012 fast_integrator 0.008
        slow_tia 0.004 slow_integrator -0.015
        stop 1.004e-3
    }
    array set option $args
    file mkdir $folder
    set rows {}
    foreach t $grid {
        if {$t > $option(stop) * (1 + 1e-9)} {
            break
        }
        set row [list $t]
        foreach {name ramp} {fast 1e-6 slow 1e-3} {
            lappend row [pwl [list {0 0} [list $ramp 3.3]] $t]
            lappend row [pwl $option(${name}_core) $t]
            lappend row $option(${name}_tia) $option(${name}_integrator)
        }
        lappend rows $row
    }
    synth::write_table [file join $folder startup.dat] \
        {time supply_fast core_fast tia_fast integrator_fast supply_slow core_slow tia_slow integrator_slow} $rows
}

proc run_startup {name args} {
    global scratch script
    set folder [file join $scratch $name]
    make_startup $folder {*}$args
    return [synth::run_post $script $folder]
}

test startup-known {start-up time, current and common modes of a known record} -body {
    lassign [run_startup known] code output
    list $code [synth::figure $output start_us] [synth::figure $output core_ua] \
        [synth::figure $output tia_cm_error_mv] [synth::figure $output integrator_cm_error_mv]
} -result {0 {0.500 0.000} {10.0000 9.0000} {12.00 4.00} {8.00 15.00}}

# the core overshoots to 12 uA and falls back into the band at 2.1 us
test startup-overshoot {a core that settles from above} -body {
    lassign [run_startup overshoot fast_core {{1.0e-6 0} {1.2e-6 12e-6} {2.2e-6 10e-6}}] code output
    list $code [synth::figure $output start_us]
} -result {0 {1.110 0.000}}

# settled at 1.5 us, then a dip of 5% that is back in the band at 3.08 us
test startup-dip {the core must stay in the band, not only enter it} -body {
    lassign [run_startup dip fast_core {{1.0e-6 0} {1.5e-6 10e-6} {3.0e-6 10e-6} {3.05e-6 9.5e-6} {3.1e-6 10e-6}}] code output
    list $code [synth::figure $output start_us]
} -result {0 {2.090 0.000}}

# the final current is taken at the end of the ramp's own record (5 us),
# not at the end of the transient
test startup-record-end {a fast core that drifts after its record ends} -body {
    lassign [run_startup drift fast_core {{1.0e-6 0} {1.5e-6 10e-6} {5.0e-6 10e-6} {1.0e-3 13e-6}}] code output
    list $code [synth::figure $output start_us] [synth::figure $output core_ua]
} -result {0 {0.500 0.000} {10.0000 9.0000}}

# 0.99 ms for the supply, 1.00196 ms for the core
test startup-slow-late {a slow-ramp core that settles after its supply} -body {
    lassign [run_startup slowlate slow_core {{1.0e-3 0} {1.002e-3 9e-6}}] code output
    list $code [synth::figure $output start_us]
} -result {0 {0.500 11.960}}

test startup-fast-early {a fast-ramp core that settles before its supply} -body {
    lassign [run_startup fastearly fast_core {{0.5e-6 0} {0.8e-6 10e-6}}] code output
    list $code [synth::figure $output start_us]
} -result {0 {0.000 0.000}}

test startup-never {a core that never starts prints no start-up time} -body {
    lassign [run_startup never fast_core {{0 0} {1.0e-3 0}} slow_core {{0 0} {1.0e-3 0}}] code output
    list $code [synth::figure $output start_us] [synth::figure $output core_ua] \
        [string match {*under half its design current*} $output]
} -result {0 {} {0.0000 0.0000} 1}

# 4 uA is under half of the 10 uA design current, 6 uA is over it
test startup-low-core {a core stuck at a low current} -body {
    set low [lindex [run_startup low fast_core {{1.0e-6 0} {1.5e-6 4e-6}}] 1]
    set enough [lindex [run_startup enough fast_core {{1.0e-6 0} {1.5e-6 6e-6}}] 1]
    list [synth::figure $low start_us] [synth::figure $enough start_us]
} -result {{} {0.500 0.000}}

# A ramp that has not started withholds start_us for both ramps, whichever it is
test startup-fast-dead {a dead fast-ramp core withholds both start-up times} -body {
    lassign [run_startup fastdead fast_core {{0 0} {1.0e-3 0}}] code output
    list $code [synth::figure $output start_us] [synth::figure $output core_ua]
} -result {0 {} {0.0000 9.0000}}

test startup-slow-dead {a dead slow-ramp core withholds both start-up times} -body {
    lassign [run_startup slowdead slow_core {{0 0} {1.0e-3 0}}] code output
    list $code [synth::figure $output start_us] [synth::figure $output core_ua]
} -result {0 {} {10.0000 0.0000}}

test startup-tia-away {a TIA common mode 60 mV away withholds both start-up times} -body {
    lassign [run_startup tiaaway slow_tia -0.06] code output
    list $code [synth::figure $output start_us] [synth::figure $output tia_cm_error_mv] \
        [string match {*tia output common mode is 60 mV*} $output]
} -result {0 {} {12.00 60.00} 1}

test startup-integrator-away {an integrator common mode 60 mV away withholds both start-up times} -body {
    lassign [run_startup integratoraway fast_integrator 0.06] code output
    list $code [synth::figure $output start_us] [synth::figure $output integrator_cm_error_mv]
} -result {0 {} {60.00 15.00}}

test startup-cm-bound {common modes 40 mV away still count as arrived} -body {
    lassign [run_startup near fast_tia 0.04 slow_integrator -0.04] code output
    list $code [synth::figure $output start_us]
} -result {0 {0.500 0.000}}

test startup-short {a record that stops before the slow ramp ends fails} -body {
    lassign [run_startup short stop 0.9e-3] code output
    list $code [synth::figure $output start_us] [string match {*before the slow ramp's end*} $output]
} -result {1 {} 1}

test startup-dead-supply {a record whose supply never rises fails} -body {
    set folder [file join $scratch nosupply]
    file mkdir $folder
    set rows {}
    foreach t {0 1e-6 5e-6 1e-3 1.004e-3} {
        lappend rows [list $t 0 0 0 0 0 0 0 0]
    }
    synth::write_table [file join $folder startup.dat] \
        {time supply_fast core_fast tia_fast integrator_fast supply_slow core_slow tia_slow integrator_slow} $rows
    lassign [synth::run_post $script $folder] code output
    list $code [synth::figure $output start_us] [string match {*supply never rises*} $output]
} -result {1 {} 1}

test startup-missing {a missing record fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    lassign [synth::run_post $script $folder] code output
    list $code [string match *cannot\ read* $output]
} -result {1 1}

test startup-garbled {a garbled record fails} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    set handle [open [file join $folder startup.dat] w]
    puts $handle "time supply_fast core_fast tia_fast integrator_fast supply_slow core_slow tia_slow integrator_slow"
    puts $handle "0 0 0 0 0 0 0 0 0"
    puts $handle "1e-9 0.0033 0 0 0 3.3e-6 nan 0 0"
    close $handle
    lassign [synth::run_post $script $folder] code output
    list $code [synth::figure $output start_us]
} -result {1 {}}

test startup-missing-column {a record without the slow copy fails} -body {
    set folder [file join $scratch nocolumn]
    file mkdir $folder
    synth::write_table [file join $folder startup.dat] {time supply_fast core_fast tia_fast integrator_fast} \
        {{0 0 0 0 0} {1e-6 3.3 10e-6 0 0} {5e-6 3.3 10e-6 0 0}}
    lassign [synth::run_post $script $folder] code output
    list $code [string match *column* $output]
} -result {1 1}

cleanupTests
