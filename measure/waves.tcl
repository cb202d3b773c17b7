# Waveform arithmetic shared by the bench post scripts

namespace eval waves {
    namespace export read_table dft_amplitude cycle_mean settle_time ringing window_mean
}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.
# Returns a dict of column name to list of values. Fails on a missing file,
# a missing header, a ragged row or a value that is not a number.
proc waves::read_table {path} {
    if {![file readable $path]} {
        error "waves: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waves: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "waves: $path has no header line"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "waves: $path has no header line"
        }
        set columns($name) {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "waves: $path line $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "waves: $path line $row: '$value' is not a number"
            }
            lappend columns($name) $value
        }
    }

    set table [dict create]
    foreach name $names {
        dict set table $name $columns($name)
    }
    return $table
}

# Index of the first sample at or after time t
proc waves::index_at {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t > [lindex $times $high]} {
        return [expr {$high + 1}]
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Check that [start, stop] lies inside the record
proc waves::check_window {times start stop} {
    set first [lindex $times 0]
    set last [lindex $times end]
    set tolerance [expr {1e-6 * ($last - $first)}]
    if {$start < $first - $tolerance || $stop > $last + $tolerance || $stop <= $start} {
        error "waves: window $start to $stop lies outside the record ($first to $last)"
    }
}

# First and last sample of [start, stop], both ends included
proc waves::window_indices {times start stop} {
    check_window $times $start $stop
    set slack [expr {1e-6 * ($stop - $start)}]
    set first [index_at $times [expr {$start - $slack}]]
    set last [expr {[index_at $times [expr {$stop + $slack}]] - 1}]
    if {$last < $first + 1} {
        error "waves: fewer than two samples between $start and $stop"
    }
    return [list $first $last]
}

# Amplitude of the component at frequency f over [start, stop], by a
# trapezoidal single-bin DFT. The window should hold whole cycles.
proc waves::dft_phasor {times values f start stop} {
    lassign [window_indices $times $start $stop] first last
    set omega [expr {2.0 * acos(-1) * $f}]
    set real 0.0
    set imaginary 0.0
    set previous_t [lindex $times $first]
    set previous_v [lindex $values $first]
    set previous_c [expr {$previous_v * cos($omega * $previous_t)}]
    set previous_s [expr {$previous_v * sin($omega * $previous_t)}]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set t [lindex $times $i]
        set v [lindex $values $i]
        set c [expr {$v * cos($omega * $t)}]
        set s [expr {$v * sin($omega * $t)}]
        set step [expr {$t - $previous_t}]
        set real [expr {$real + 0.5 * $step * ($c + $previous_c)}]
        set imaginary [expr {$imaginary + 0.5 * $step * ($s + $previous_s)}]
        set previous_t $t
        set previous_c $c
        set previous_s $s
    }
    set span [expr {[lindex $times $last] - [lindex $times $first]}]
    return [list [expr {2.0 * $real / $span}] [expr {2.0 * $imaginary / $span}]]
}

# Phasor at frequency f over [start, stop] with a triangular weight that
# peaks at the centre, normalised and referred to time as dft_phasor is. A
# triangle of two rectangles convolved, each holding whole cycles of an
# offset, has double zeros there, so it also rejects a tone at that offset
# whose level moves linearly inside the window.
proc waves::triangle_phasor {times values f start stop} {
    lassign [window_indices $times $start $stop] first last
    set omega [expr {2.0 * acos(-1) * $f}]
    set centre [expr {0.5 * ($start + $stop)}]
    set half [expr {0.5 * ($stop - $start)}]
    set real 0.0
    set imaginary 0.0
    set area 0.0
    set previous_t ""
    foreach t [lrange $times $first $last] v [lrange $values $first $last] {
        set w [expr {max(0.0, 1.0 - abs($t - $centre) / $half)}]
        set c [expr {$w * $v * cos($omega * $t)}]
        set s [expr {$w * $v * sin($omega * $t)}]
        if {$previous_t ne ""} {
            set step [expr {0.5 * ($t - $previous_t)}]
            set real [expr {$real + $step * ($c + $previous_c)}]
            set imaginary [expr {$imaginary + $step * ($s + $previous_s)}]
            set area [expr {$area + $step * ($w + $previous_w)}]
        }
        set previous_t $t
        set previous_w $w
        set previous_c $c
        set previous_s $s
    }
    if {!($area > 0)} {
        error "waves: no weight between $start and $stop"
    }
    return [list [expr {2.0 * $real / $area}] [expr {2.0 * $imaginary / $area}]]
}

proc waves::dft_amplitude {times values f start stop} {
    lassign [dft_phasor $times $values $f $start $stop] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# Mean of the one-cycle amplitudes of the cycles that tile [start, stop]
proc waves::cycle_amplitude {times values f start stop} {
    set period [expr {1.0 / $f}]
    set count [expr {int(round(($stop - $start) / $period))}]
    if {$count < 1 || abs($count * $period - ($stop - $start)) > 0.01 * $period} {
        error "waves: $start to $stop is not a whole number of cycles at $f Hz"
    }
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set begin [expr {$start + $k * $period}]
        set sum [expr {$sum + [dft_amplitude $times $values $f $begin [expr {$begin + $period}]]}]
    }
    return [expr {$sum / $count}]
}

# Mean value over [start, stop]
proc waves::window_mean {times values start stop} {
    lassign [window_indices $times $start $stop] first last
    set area 0.0
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set step [expr {[lindex $times $i] - [lindex $times [expr {$i - 1}]]}]
        set area [expr {$area + 0.5 * $step * ([lindex $values $i] + [lindex $values [expr {$i - 1}]])}]
    }
    return [expr {$area / ([lindex $times $last] - [lindex $times $first])}]
}

# Sample at time t, by linear interpolation
proc waves::value_at {times values t} {
    set i [index_at $times $t]
    if {$i <= 0} {
        return [lindex $values 0]
    }
    if {$i >= [llength $times]} {
        return [lindex $values end]
    }
    set t0 [lindex $times [expr {$i - 1}]]
    set t1 [lindex $times $i]
    set v0 [lindex $values [expr {$i - 1}]]
    set v1 [lindex $values $i]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Amplitude at frequency f for windows ending at start + step,
# start + 2 step, ... up to stop. The windows are one cycle long unless a
# length is given. Returns a list of {end amplitude} pairs.
proc waves::sliding_amplitude {times values f start stop step {length ""}} {
    if {$length eq ""} {
        set length [expr {1.0 / $f}]
    }
    set result {}
    set count [expr {int(floor(($stop - $start) / $step + 1e-9))}]
    for {set k 1} {$k <= $count} {incr k} {
        set end [expr {$start + $k * $step}]
        if {$end - $length < [lindex $times 0]} {
            continue
        }
        lappend result [list $end [dft_amplitude $times $values $f [expr {$end - $length}] $end]]
    }
    return $result
}

# Largest amplitude of a sliding_amplitude list
proc waves::largest_amplitude {track} {
    if {[llength $track] == 0} {
        error "waves: no amplitudes to compare"
    }
    set largest ""
    foreach pair $track {
        set amplitude [lindex $pair 1]
        if {$largest eq "" || $amplitude > $largest} {
            set largest $amplitude
        }
    }
    if {$largest <= 0} {
        error "waves: the largest amplitude must be positive"
    }
    return $largest
}

# Time from start after which every one-cycle amplitude stays within
# tolerance_db of final. Returns 0 when it never leaves that band.
proc waves::settle_time {track final tolerance_db start} {
    if {$final <= 0} {
        error "waves: final amplitude must be positive"
    }
    set last_outside ""
    foreach pair $track {
        lassign $pair end amplitude
        if {$amplitude <= 0 || abs(20.0 * log10($amplitude / $final)) > $tolerance_db} {
            set last_outside $end
        }
    }
    if {$last_outside eq ""} {
        return 0.0
    }
    if {$last_outside >= [lindex $track end 0]} {
        error "waves: the amplitude never settles within $tolerance_db dB"
    }
    return [expr {$last_outside - $start}]
}

# Largest rise of a distance after it has fallen, in percent of its first value.
proc waves::ringing {distances} {
    if {[llength $distances] < 2} {
        error "waves: too few points for ringing"
    }
    set first [lindex $distances 0]
    if {$first <= 0} {
        error "waves: the starting distance must be positive"
    }
    set lowest $first
    set rise 0.0
    foreach d $distances {
        if {$d < $lowest} {
            set lowest $d
        }
        if {$d - $lowest > $rise} {
            set rise [expr {$d - $lowest}]
        }
    }
    return [expr {100.0 * $rise / $first}]
}

# Main program of a post script: runs procedure on the run folder given as
# the last argument, or on $SIGNOFF_DIR. Any error exits non-zero with the
# script's name in front of the message.
proc waves::main {name procedure arguments} {
    global env
    if {[llength $arguments] > 0} {
        set folder [lindex $arguments end]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "$name: no run folder given and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {$procedure $folder} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
