# Post script of the slice benches: cancellation, settling, ringing and power
# from the table that the deck writes (slice.dat in the run folder).
# Usage: tclsh measure/slice.tcl ?-track|-desired -return US? ?-release US? ?folder?   (default: $SIGNOFF_DIR)

source [file join [file dirname [info script]] waves.tcl]

namespace eval slice {
    variable tone 5e6
    variable ready_at 2.4e-6
    variable release 3.0e-6
    variable fast_end 5.4e-6
    variable track_end 7.2e-6

    # window before the release, fast range and tracking after it
    variable ready_lead 0.6e-6
    variable fast_time 2.4e-6
    variable track_time 1.8e-6
    variable step 10e-9

    # tracking range from the release (slice_track)
    variable track_only_time 5.0e-6
    variable least_half_travel 0.4e-6
    variable least_fall_db 20.0

    # A 1 us window holds five cycles of the leakage and four of the desired
    # tone, so the two are orthogonal in it. The range change and the
    # desired-tone bench are measured on such windows.
    variable window 1.0e-6
    variable desired_tone 4e6
    variable image_tone 6e6

    # After the change the desired tone's level moves, which leaks into a
    # rectangular window, so the leakage is read on triangles of two 1 us
    # windows convolved. The first starts 0.5 us before the change, because a
    # triangle gives its first few hundred ns little weight.
    variable triangle 2.0e-6
    variable triangle_lead 0.5e-6
    variable triangle_step 50e-9

    # return to the fast range (-return), and the record after it
    variable return_time ""
    variable return_span 3.0e-6

    # printed in front of every figure name (the model bench's own slice run)
    variable prefix ""
}

# Moves the release, and the windows with it
proc slice::set_release {release} {
    variable ready_lead
    variable fast_time
    variable track_time
    set slice::release $release
    set slice::ready_at [expr {$release - $ready_lead}]
    set slice::fast_end [expr {$release + $fast_time}]
    set slice::track_end [expr {$slice::fast_end + $track_time}]
}

proc slice::report {name format value} {
    variable prefix
    puts [format "%s%s = $format" $prefix $name $value]
}

proc slice::ratio_db {numerator denominator} {
    if {!($numerator > 0) || !($denominator > 0)} {
        error "a level of $numerator V over $denominator V has no ratio in dB"
    }
    return [expr {20.0 * log10($numerator / $denominator)}]
}

# One-cycle means of a column, on windows ending at start + step ... stop
proc slice::sliding_mean {times values start stop} {
    variable tone
    variable step
    set period [expr {1.0 / $tone}]
    set result {}
    set count [expr {int(floor(($stop - $start) / $step + 1e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        set end [expr {$start + $k * $step}]
        lappend result [waves::window_mean $times $values [expr {$end - $period}] $end]
    }
    return $result
}

# Ringing of the weight vector over [start, stop] about its value at stop
proc slice::weight_ringing {times wi wq start stop} {
    variable tone
    set period [expr {1.0 / $tone}]
    set mean_i [slice::sliding_mean $times $wi $start $stop]
    set mean_q [slice::sliding_mean $times $wq $start $stop]
    set end_i [lindex $mean_i end]
    set end_q [lindex $mean_q end]
    set distances {}
    foreach a $mean_i b $mean_q {
        lappend distances [expr {hypot($a - $end_i, $b - $end_q)}]
    }
    return [waves::ringing $distances]
}

# Bias current and weight common mode within 1% of their end values
proc slice::check_ready {times table ready_at} {
    set ready 1
    foreach name {vcore vwcm} {
        set values [dict get $table $name]
        set early [waves::value_at $times $values $ready_at]
        set final [lindex $values end]
        set error [expr {abs($early - $final) / abs($final)}]
        slice::report ready_${name}_error_pct %.3f [expr {100.0 * $error}]
        if {$error > 0.01} {
            set ready 0
        }
    }
    if {!$ready} {
        error "bias or weight common mode not settled at [expr {$ready_at * 1e6}] us, no figure printed"
    }
}

proc slice::read_record {folder} {
    set table [waves::read_table [file join $folder slice.dat]]
    foreach name {time outd wi wq vcore vwcm power gate} {
        if {![dict exists $table $name]} {
            error "column $name is missing from slice.dat"
        }
    }
    return $table
}

# Record, readiness check and uncancelled level, common to both measures.
# Returns {table times outd uncancelled}.
proc slice::open_record {folder} {
    variable tone
    variable ready_at
    variable release
    set table [slice::read_record $folder]
    set times [dict get $table time]
    slice::check_ready $times $table $ready_at
    set outd [dict get $table outd]
    set uncancelled [waves::cycle_amplitude $times $outd $tone $ready_at $release]
    slice::report uncancelled_mv %.3f [expr {1e3 * $uncancelled}]
    return [list $table $times $outd $uncancelled]
}

# Time from start until the one-cycle mean of a weight first covers half of
# its travel to its value at stop
proc slice::half_travel {times values start stop} {
    variable step
    set means [slice::sliding_mean $times $values $start $stop]
    set first [lindex $means 0]
    set last [lindex $means end]
    set travel [expr {$last - $first}]
    if {$travel == 0} {
        error "a weight does not move"
    }
    set k 0
    foreach mean $means {
        if {($mean - $first) / $travel >= 0.5} {
            return [expr {$k * $step}]
        }
        incr k
    }
    error "a weight never covers half of its travel"
}

# Tracking range from the release. Ringing is printed only for a loop that
# really runs in the tracking range: each weight takes longer than
# least_half_travel to cover half its travel, and the residual falls by at
# least least_fall_db. Both are printed as figures too, so a range pin stuck
# in the fast range fails its own rows instead of passing the ringing row.
proc slice::measure_track {folder} {
    variable tone
    variable release
    variable track_only_time
    variable least_half_travel
    variable least_fall_db
    variable step

    set track_only_end [expr {$release + $track_only_time}]
    lassign [slice::open_record $folder] table times outd uncancelled
    set period [expr {1.0 / $tone}]
    set residual [waves::cycle_amplitude $times $outd $tone [expr {$track_only_end - 3 * $period}] $track_only_end]
    set cancel [expr {20.0 * log10($uncancelled / $residual)}]
    puts [format "cancel_db = %.2f" $cancel]

    # A residual still falling at the end has no settling time, and this
    # figure has no limit, so it is left out with a note.
    set track [waves::sliding_amplitude $times $outd $tone $release $track_only_end $step]
    if {[catch {waves::settle_time $track $residual 1.0 $release} settle]} {
        puts "slice: the residual is still falling at [expr {$track_only_end * 1e6}] us, so settle_us is not printed"
    } else {
        puts [format "settle_us = %.3f" [expr {1e6 * $settle}]]
    }

    set slow 1
    foreach name {wi wq} {
        set half [slice::half_travel $times [dict get $table $name] $release $track_only_end]
        puts [format "half_travel_us = %.3f" [expr {1e6 * $half}]]
        if {$half <= $least_half_travel} {
            set slow 0
        }
    }
    if {!$slow} {
        puts [format "slice: a weight covers half its travel within %.2f us, so the loop is not in the tracking range; no ringing printed" [expr {1e6 * $least_half_travel}]]
        return
    }
    if {$cancel < $least_fall_db} {
        puts [format "slice: the residual falls by only %.1f dB, so the loop has not acquired; no ringing printed" $cancel]
        return
    }
    set ringing [slice::weight_ringing $times [dict get $table wi] [dict get $table wq] $release $track_only_end]
    puts [format "ringing_pct = %.2f" $ringing]
}

# Fast range alone, as the model bench runs it: returns cancel_db and settle_us
proc slice::measure_fast {folder} {
    variable tone
    variable release
    variable fast_end
    variable step

    lassign [slice::open_record $folder] table times outd uncancelled
    set period [expr {1.0 / $tone}]
    set residual [waves::cycle_amplitude $times $outd $tone [expr {$fast_end - 3 * $period}] $fast_end]
    set figures [dict create cancel_db [expr {20.0 * log10($uncancelled / $residual)}]]
    slice::report residual_mv %.4f [expr {1e3 * $residual}]
    slice::report cancel_db %.2f [dict get $figures cancel_db]

    # Only the cancellation is compared, so a fast range that has not settled
    # by its end leaves settle_us out with a note.
    set track [waves::sliding_amplitude $times $outd $tone $release $fast_end $step]
    if {[catch {waves::settle_time $track $residual 1.0 $release} settle]} {
        if {![string match *never\ settles* $settle]} {
            error $settle
        }
        puts "slice: the residual does not settle by [expr {$fast_end * 1e6}] us, so settle_us is not printed"
    } else {
        dict set figures settle_us [expr {1e6 * $settle}]
        slice::report settle_us %.3f [dict get $figures settle_us]
    }
    return $figures
}

proc slice::measure {folder} {
    variable tone
    variable ready_at
    variable release
    variable fast_end
    variable track_end
    variable step
    variable window

    lassign [slice::open_record $folder] table times outd uncancelled
    set period [expr {1.0 / $tone}]
    set residual_fast [waves::cycle_amplitude $times $outd $tone [expr {$fast_end - 3 * $period}] $fast_end]
    set residual_track [waves::cycle_amplitude $times $outd $tone [expr {$track_end - 3 * $period}] $track_end]
    puts [format "residual_mv = %.4f" [expr {1e3 * $residual_fast}]]
    puts [format "cancel_db = %.2f" [expr {20.0 * log10($uncancelled / $residual_fast)}]]
    puts [format "track_cancel_db = %.2f" [expr {20.0 * log10($uncancelled / $residual_track)}]]

    # settling within 1 dB of the final fast-range residual
    set track [waves::sliding_amplitude $times $outd $tone $release $fast_end $step]
    set settle [waves::settle_time $track $residual_fast 1.0 $release]
    puts [format "settle_us = %.3f" [expr {1e6 * $settle}]]

    set ringing [slice::weight_ringing $times [dict get $table wi] [dict get $table wq] $release $fast_end]
    puts [format "ringing_pct = %.2f" $ringing]

    set power [waves::window_mean $times [dict get $table power] [expr {$track_end - 3 * $period}] $track_end]
    puts [format "power_mw = %.3f" [expr {1e3 * $power}]]

    # range change: the lowest one-cycle cancellation from the change to the
    # end of the record, and the step of the weight vector across it
    set after_change [waves::sliding_amplitude $times $outd $tone $fast_end $track_end $step]
    set worst [waves::largest_amplitude $after_change]
    puts [format "switch_cancel_db = %.2f" [expr {20.0 * log10($uncancelled / $worst)}]]
    set before_i [waves::window_mean $times [dict get $table wi] [expr {$fast_end - $period}] $fast_end]
    set before_q [waves::window_mean $times [dict get $table wq] [expr {$fast_end - $period}] $fast_end]
    set after_i [waves::window_mean $times [dict get $table wi] [expr {$fast_end + $period}] [expr {$fast_end + 2 * $period}]]
    set after_q [waves::window_mean $times [dict get $table wq] [expr {$fast_end + $period}] [expr {$fast_end + 2 * $period}]]
    puts [format "weight_step_mv = %.3f" [expr {1e3 * hypot($after_i - $before_i, $after_q - $before_q)}]]

    # change cost on 1 us windows
    set fast_window [waves::dft_amplitude $times $outd $tone [expr {$fast_end - $window}] $fast_end]
    set later_windows [waves::sliding_amplitude $times $outd $tone $fast_end $track_end $step $window]
    puts [format "change_cost_db = %.2f" [slice::ratio_db [waves::largest_amplitude $later_windows] $fast_window]]

    set gate [dict get $table gate]
    set first [waves::index_at $times $ready_at]
    set gates [lrange $gate $first end]
    puts [format "gate_low = %.3f" [tcl::mathfunc::min {*}$gates]]
    puts [format "gate_high = %.3f" [tcl::mathfunc::max {*}$gates]]
}

# Tone phasors of triangles from start, in steps of triangle_step, the last
# ending exactly at stop
proc slice::triangles {times values start stop} {
    variable tone
    variable triangle
    variable triangle_step
    set last_start [expr {$stop - $triangle}]
    if {$last_start < $start - 1e-3 * $triangle_step} {
        error "no [expr {1e6 * $triangle}] us triangle fits between [expr {1e6 * $start}] and [expr {1e6 * $stop}] us"
    }
    set starts {}
    for {set k 0} {$start + $k * $triangle_step < $last_start - 1e-3 * $triangle_step} {incr k} {
        lappend starts [expr {$start + $k * $triangle_step}]
    }
    lappend starts $last_start
    set phasors {}
    foreach begin $starts {
        lappend phasors [waves::triangle_phasor $times $values $tone $begin [expr {$begin + $triangle}]]
    }
    return $phasors
}

# Range change with a desired tone beside the leakage, and the return to the
# fast range
proc slice::measure_desired {folder} {
    variable tone
    variable desired_tone
    variable image_tone
    variable window
    variable release
    variable fast_end
    variable return_time
    variable return_span
    variable triangle_lead
    variable step

    # every window lies between the readiness check and the record's end
    set ready_at [expr {$release - $window}]
    set table [slice::read_record $folder]
    set times [dict get $table time]
    set record_end [lindex $times end]
    waves::check_window $times $ready_at [expr {$return_time + $return_span}]
    slice::check_ready $times $table $ready_at
    set outd [dict get $table outd]

    # levels before the release
    set uncancelled [waves::dft_amplitude $times $outd $tone $ready_at $release]
    set desired_before [waves::dft_amplitude $times $outd $desired_tone $ready_at $release]
    slice::report uncancelled_mv %.3f [expr {1e3 * $uncancelled}]
    slice::report desired_mv %.3f [expr {1e3 * $desired_before}]

    # Leakage across the change. The anneal's leftover error turns with the
    # desired tone's phase at the change and the fast residual does not, so
    # the cost takes the two at the worst relative phase.
    lassign [waves::dft_phasor $times $outd $tone [expr {$fast_end - $window}] $fast_end] fast_real fast_imaginary
    set fast_level [expr {hypot($fast_real, $fast_imaginary)}]
    set largest 0.0
    set largest_shift 0.0
    foreach phasor [slice::triangles $times $outd [expr {$fast_end - $triangle_lead}] $return_time] {
        lassign $phasor real imaginary
        set level [expr {hypot($real, $imaginary)}]
        set shift [expr {hypot($real - $fast_real, $imaginary - $fast_imaginary)}]
        set largest [expr {max($largest, $level)}]
        set largest_shift [expr {max($largest_shift, $shift)}]
    }
    set track_level $level
    set cancel [slice::ratio_db $uncancelled $fast_level]
    slice::report cancel_db %.2f $cancel
    slice::report switch_cancel_db %.2f [slice::ratio_db $uncancelled $largest]
    slice::report change_cost_db %.2f [slice::ratio_db [expr {$fast_level + $largest_shift}] $fast_level]

    # the same on 1 us windows
    set after_change [waves::sliding_amplitude $times $outd $tone $fast_end $return_time $step $window]
    set switch_cancel [slice::ratio_db $uncancelled [waves::largest_amplitude $after_change]]
    slice::report switch_cancel_1us_db %.2f $switch_cancel
    slice::report change_cost_1us_db %.2f [expr {$cancel - $switch_cancel}]
    slice::report track_cancel_db %.2f [slice::ratio_db $uncancelled $track_level]

    # Desired tone at the change and at the return against its level before
    # the release. A negative loss is a louder tone.
    set desired_fast [waves::dft_amplitude $times $outd $desired_tone [expr {$fast_end - $window}] $fast_end]
    set desired_track [waves::dft_amplitude $times $outd $desired_tone [expr {$return_time - $window}] $return_time]
    slice::report desired_loss_fast_db %.2f [slice::ratio_db $desired_before $desired_fast]
    slice::report desired_loss_track_db %.2f [slice::ratio_db $desired_before $desired_track]

    # image of the desired tone about the leakage, below the desired tone
    set image_fast [waves::dft_amplitude $times $outd $image_tone [expr {$fast_end - $window}] $fast_end]
    set image_track [waves::dft_amplitude $times $outd $image_tone [expr {$return_time - $window}] $return_time]
    slice::report image_fast_db %.2f [slice::ratio_db $desired_before $image_fast]
    slice::report image_track_db %.2f [slice::ratio_db $desired_before $image_track]

    # return to the fast range
    set largest 0.0
    foreach phasor [slice::triangles $times $outd [expr {$return_time - $triangle_lead}] $record_end] {
        lassign $phasor real imaginary
        set largest [expr {max($largest, hypot($real, $imaginary))}]
    }
    slice::report return_cancel_db %.2f [slice::ratio_db $uncancelled $largest]
    set settled_at [expr {$return_time + $return_span}]
    foreach name {wi wq} {
        set values [dict get $table $name]
        set before [waves::window_mean $times $values [expr {$return_time - $window}] $return_time]
        set after [waves::window_mean $times $values [expr {$settled_at - $window}] $settled_at]
        set move($name) [expr {$after - $before}]
    }
    slice::report return_weight_step_mv %.3f [expr {1e3 * hypot($move(wi), $move(wq))}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set procedure slice::measure
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option]
        switch -- $option {
            -track - -desired {
                if {$procedure ne "slice::measure"} {
                    puts stderr "slice: give only one of -track and -desired"
                    exit 2
                }
                set procedure slice::measure_[string range $option 1 end]
            }
            -release - -return {
                set argv [lassign $argv value]
                if {![string is double -strict $value] || $value <= 0} {
                    puts stderr "slice: $option takes a time in us, not '$value'"
                    exit 2
                }
                if {$option eq "-release"} {
                    slice::set_release [expr {1e-6 * $value}]
                } else {
                    set slice::return_time [expr {1e-6 * $value}]
                }
            }
            default {
                puts stderr "slice: unknown option $option"
                exit 2
            }
        }
    }

    # -return only with -desired, and late enough for a triangle after the change
    if {$procedure ne "slice::measure_desired"} {
        if {$slice::return_time ne ""} {
            puts stderr "slice: -return goes only with -desired"
            exit 2
        }
    } elseif {$slice::return_time eq ""} {
        puts stderr "slice: -desired needs -return"
        exit 2
    } else {
        set earliest [expr {$slice::fast_end - $slice::triangle_lead + $slice::triangle}]
        if {$slice::return_time < $earliest - 1e-12} {
            puts stderr [format "slice: -return must come at least %.1f us after the change at %.3f us" [expr {1e6 * ($earliest - $slice::fast_end)}] [expr {1e6 * $slice::fast_end}]]
            exit 2
        }
    }
    waves::main slice $procedure $argv
}
