# Post script of the startup bench: start-up time, core current and loop
# common modes for each supply ramp, from startup.dat in the run folder.
# Usage: tclsh measure/startup.tcl ?folder?   (default: $SIGNOFF_DIR)

source [file join [file dirname [info script]] waves.tcl]

namespace eval startup {
    # ramp name, ramp time and the end of its record, as in the deck
    variable ramps {fast 1e-6 5e-6 slow 1e-3 1.004e-3}

    # settling bands, as fractions of the final value
    variable supply_band 0.01
    variable core_band 0.02

    # half the 10 uA design current, and the distance at which a common mode
    # counts as arrived
    variable least_core 5e-6
    variable most_cm_error 0.05
}

# Time after which values stay within band (a fraction) of final. The time is
# interpolated to the band edge between the last sample outside and the next.
# Returns the first time when no sample lies outside.
proc startup::settle_time {times values final band} {
    set half_width [expr {abs($final) * $band}]
    set last_outside -1
    set i 0
    foreach v $values {
        if {abs($v - $final) > $half_width} {
            set last_outside $i
        }
        incr i
    }
    if {$last_outside < 0} {
        return [lindex $times 0]
    }
    if {$last_outside == [llength $values] - 1} {
        error "the record ends outside the band"
    }
    set t0 [lindex $times $last_outside]
    set t1 [lindex $times [expr {$last_outside + 1}]]
    set v0 [lindex $values $last_outside]
    set v1 [lindex $values [expr {$last_outside + 1}]]
    if {$v0 > $final} {
        set edge [expr {$final + $half_width}]
    } else {
        set edge [expr {$final - $half_width}]
    }
    return [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
}

# The first samples of a record, up to and including its end
proc startup::clip {times values stop} {
    set last [expr {[waves::index_at $times $stop] - 1}]
    return [lrange $values 0 $last]
}

# Figures of one ramp as a dict: core, tia, integrator (common-mode errors)
# and start. start is left out when the core or a loop has not arrived.
proc startup::measure_ramp {table name stop} {
    variable supply_band
    variable core_band
    variable least_core
    variable most_cm_error

    set times [dict get $table time]
    if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
        error "the record ends at [lindex $times end] s, before the $name ramp's end at $stop s"
    }
    foreach column {supply core tia integrator} {
        set final($column) [waves::value_at $times [dict get $table ${column}_$name] $stop]
    }

    # records end exactly at stop
    set clipped [startup::clip $times $times $stop]
    lappend clipped $stop
    foreach column {supply core} {
        set record($column) [startup::clip $times [dict get $table ${column}_$name] $stop]
        lappend record($column) $final($column)
    }

    if {$final(supply) <= 0} {
        error "the $name supply never rises"
    }

    set result [dict create core $final(core) tia [expr {abs($final(tia))}] \
        integrator [expr {abs($final(integrator))}]]
    if {$final(core) < $least_core} {
        dict set result reason [format "the core carries %.2f uA, under half its design current" [expr {1e6 * $final(core)}]]
        return $result
    }
    foreach loop {tia integrator} {
        if {[dict get $result $loop] > $most_cm_error} {
            dict set result reason [format "the %s output common mode is %.0f mV from its reference" \
                $loop [expr {1e3 * [dict get $result $loop]}]]
            return $result
        }
    }

    set supply_ready [startup::settle_time $clipped $record(supply) $final(supply) $supply_band]
    set core_ready [startup::settle_time $clipped $record(core) $final(core) $core_band]
    dict set result start [expr {max(0.0, $core_ready - $supply_ready)}]
    return $result
}

# signoff notices a run without start_us, not one with a value fewer, so a
# ramp that has not started withholds start_us for both ramps.
proc startup::measure {folder} {
    variable ramps
    set table [waves::read_table [file join $folder startup.dat]]
    foreach column {time supply_fast core_fast tia_fast integrator_fast supply_slow core_slow tia_slow integrator_slow} {
        if {![dict exists $table $column]} {
            error "column $column is missing from startup.dat"
        }
    }

    set started 1
    set results {}
    foreach {name ramp stop} $ramps {
        set result [startup::measure_ramp $table $name $stop]
        lappend results $ramp $result
        if {![dict exists $result start]} {
            set started 0
        }
    }

    foreach {ramp result} $results {
        puts [format "startup: ramp of %g us" [expr {1e6 * $ramp}]]
        if {[dict exists $result reason]} {
            puts "startup: [dict get $result reason], so start_us is not printed"
        } elseif {$started} {
            puts [format "start_us = %.3f" [expr {1e6 * [dict get $result start]}]]
        } else {
            puts "startup: the other ramp has not started, so start_us is not printed"
        }
        puts [format "core_ua = %.4f" [expr {1e6 * [dict get $result core]}]]
        puts [format "tia_cm_error_mv = %.2f" [expr {1e3 * [dict get $result tia]}]]
        puts [format "integrator_cm_error_mv = %.2f" [expr {1e3 * [dict get $result integrator]}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    waves::main startup startup::measure $argv
}
