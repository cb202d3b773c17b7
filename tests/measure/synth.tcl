# Synthetic waveforms with known answers for the measurement tests

namespace eval synth {}

# Write a wrdata-style table: header of names, then one row per sample
proc synth::write_table {path names rows} {
    set handle [open $path w]
    puts $handle [join $names " "]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc synth::times {start stop step} {
    set result {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [expr {$start + $i * $step}]
    }
    return $result
}

proc synth::tone {times amplitude f {phase 0.0}} {
    set omega [expr {2.0 * acos(-1) * $f}]
    set result {}
    foreach t $times {
        lappend result [expr {$amplitude * sin($omega * $t + $phase)}]
    }
    return $result
}

proc synth::add {args} {
    set result [lindex $args 0]
    foreach other [lrange $args 1 end] {
        set sum {}
        foreach a $result b $other {
            lappend sum [expr {$a + $b}]
        }
        set result $sum
    }
    return $result
}

proc synth::constant {times value} {
    return [lrepeat [llength $times] $value]
}

# Run a post script with its arguments, the run folder last;
# returns {exit-code output}
proc synth::run_post {script args} {
    set status [catch {exec tclsh $script {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 1
        }
        return [list $code $output]
    }
    return [list 0 $output]
}

proc synth::figure {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)\$" [string trim $line] -> value]} {
            lappend values $value
        }
    }
    return $values
}
