package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
set script [file join $here .. .. measure slice.tcl]
set scratch [makeDirectory slice_scratch]

# Distance of the weight vector from its final value, piecewise linear with
# plateaus, so its one-cycle mean rises by exactly 0.15 after falling to 0.2.
proc distance_at {x} {
    set points {{0 1.0} {1.0e-6 0.2} {1.3e-6 0.2} {1.5e-6 0.35} {1.8e-6 0.35} {2.2e-6 0.0} {10e-6 0.0}}
    if {$x <= 0} {
        return 1.0
    }
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x0 d0
        lassign $b x1 d1
        if {$x <= $x1} {
            return [expr {$d0 + ($d1 - $d0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return 0.0
}

# A slice record: 0.64 V uncancelled, exponential approach with tau to the
# fast residual (cancel_fast dB) from the release (3.0 us), then the tracking
# residual from 2.4 us after it.
proc make_slice {folder args} {
    array set option {cancel_fast 40.0 cancel_track 30.0 tau 0.2e-6 core_settles 0.5e-6 bumps {} step_i 0.0 step_q 0.0 release 3e-6}
    array set option $args
    file mkdir $folder
    set uncancelled 0.64
    set fast [expr {$uncancelled / pow(10, $option(cancel_fast) / 20.0)}]
    set tracked [expr {$uncancelled / pow(10, $option(cancel_track) / 20.0)}]
    set omega [expr {2.0 * acos(-1) * 5e6}]
    set rows {}
    set release $option(release)
    foreach t [synth::times 0 [expr {$release + 4.2e-6}] 1e-9] {
        if {$t < $release} {
            set amplitude $uncancelled
        } elseif {$t < $release + 2.4e-6} {
            set amplitude [expr {$fast + ($uncancelled - $fast) * exp(-($t - $release) / $option(tau))}]
        } else {
            set amplitude $tracked
            foreach bump $option(bumps) {
                lassign $bump begin end level_db
                if {$t >= $begin && $t < $end} {
                    set amplitude [expr {$uncancelled / pow(10, $level_db / 20.0)}]
                }
            }
        }
        set outd [expr {$amplitude * sin($omega * $t + 0.4)}]
        set d [distance_at [expr {$t - $release}]]
        set ripple [expr {0.01 * sin(2.0 * $omega * $t)}]
        set wi [expr {0.3 * (1.0 - $d) + $ripple}]
        set wq [expr {-0.4 * (1.0 - $d) - $ripple}]
        if {$t >= $release + 2.45e-6} {
            set wi [expr {$wi + $option(step_i)}]
            set wq [expr {$wq + $option(step_q)}]
        }
        if {$t < $option(core_settles)} {
            set vcore [expr {0.14 * $t / $option(core_settles)}]
        } else {
            set vcore 0.14
        }
        set power [expr {0.012 + 0.001 * sin($omega * $t)}]
        set gate [expr {sin($omega * $t) > 0 ? 3.3 : 0.0}]
        lappend rows [list $t $outd $wi $wq $vcore 2.2 $power $gate]
    }
    synth::write_table [file join $folder slice.dat] {time outd wi wq vcore vwcm power gate} $rows
}

set good [file join $scratch good]
make_slice $good

# The fast window ends 2.4 us after the release, where the decay with tau of
# 0.2 us still adds 0.025 mV to the 6.4 mV residual: 39.97 dB.
test slice-cancel {cancellation figures of a known record} -body {
    lassign [synth::run_post $script $good] code output
    set cancel [synth::figure $output cancel_db]
    set tracked [synth::figure $output track_cancel_db]
    list $code [expr {abs($cancel - 39.97) <= 0.02}] [expr {abs($tracked - 30.0) <= 0.02}]
} -result {0 1 1}

test slice-settle {settling of a known exponential, 1.34 us plus half a cycle} -body {
    lassign [synth::run_post $script $good] code output
    set settle [synth::figure $output settle_us]
    expr {abs($settle - 1.44) <= 0.02}
} -result 1

test slice-ringing {ringing of a known weight path} -body {
    lassign [synth::run_post $script $good] code output
    synth::figure $output ringing_pct
} -result 15.00

test slice-fast {the model bench's fast-range measure names its figures as the slice's} -body {
    namespace eval :: [list source $script]
    set slice::prefix slice_
    set figures [slice::measure_fast $good]
    set slice::prefix ""
    list [expr {abs([dict get $figures cancel_db] - 39.97) <= 0.02}] [expr {abs([dict get $figures settle_us] - 1.44) <= 0.02}]
} -match regexp -output {slice_uncancelled_mv = 640\.0.*slice_settle_us = } -result {1 1}

test slice-early-release {a record released at 1.8 us, read with -release 1.8} -body {
    set folder [file join $scratch early]
    make_slice $folder release 1.8e-6
    lassign [synth::run_post $script -release 1.8 $folder] code output
    list $code [expr {abs([synth::figure $output cancel_db] - 39.97) <= 0.02}] [synth::figure $output track_cancel_db] [expr {abs([synth::figure $output settle_us] - 1.44) <= 0.02}]
} -result {0 1 30.00 1}

test slice-early-release-default {the same record read with the default windows fails, as it ends at 6.0 us} -body {
    lassign [synth::run_post $script [file join $scratch early]] code output
    list $code [synth::figure $output cancel_db]
} -result {1 {}}

test slice-release-garbled {a release that is not a time fails} -body {
    lassign [synth::run_post $script -release soon $good] code output
    list $code [string match *-release* $output]
} -result {2 1}

test slice-power-gates {power and mixer gate levels} -body {
    lassign [synth::run_post $script $good] code output
    list [synth::figure $output power_mw] [synth::figure $output gate_low] [synth::figure $output gate_high]
} -result {12.000 0.000 3.300}

# Windows that straddle the change mix the fast and tracking residuals in
# phase, so none exceeds the tracking residual.
test slice-switch-steady {a change that costs nothing reads the tracking cancellation} -body {
    lassign [synth::run_post $script $good] code output
    list $code [synth::figure $output switch_cancel_db] [synth::figure $output weight_step_mv]
} -result {0 30.00 0.000}

# The bump lies between the fast window (4.8 to 5.4 us) and the tracking
# window (6.6 to 7.2 us), so only the range-change figure sees it.
test slice-switch-dip {a dip between the windows} -body {
    set folder [file join $scratch dip]
    make_slice $folder bumps {{5.7e-6 6.1e-6 20.0}}
    lassign [synth::run_post $script $folder] code output
    set cancel [synth::figure $output cancel_db]
    list $code [expr {abs($cancel - 39.97) <= 0.02}] [synth::figure $output track_cancel_db] [synth::figure $output switch_cancel_db]
} -result {0 1 30.00 20.00}

test slice-switch-worst-first {of two dips the deeper one counts, deeper first} -body {
    set folder [file join $scratch dips_first]
    make_slice $folder bumps {{5.6e-6 6.0e-6 14.0} {6.2e-6 6.5e-6 22.0}}
    lassign [synth::run_post $script $folder] code output
    synth::figure $output switch_cancel_db
} -result 14.00

test slice-switch-worst-last {of two dips the deeper one counts, deeper last} -body {
    set folder [file join $scratch dips_last]
    make_slice $folder bumps {{5.6e-6 6.0e-6 22.0} {6.2e-6 6.5e-6 14.0}}
    lassign [synth::run_post $script $folder] code output
    synth::figure $output switch_cancel_db
} -result 14.00

# A fast residual settled well before 5.4 us, and a 1.2 us dip of 20 dB
# after the change, so whole 1 us windows lie inside it.
test slice-change-cost {cost of the range change on 1 us windows} -body {
    set folder [file join $scratch change_cost]
    make_slice $folder tau 0.05e-6 bumps {{5.7e-6 6.9e-6 20.0}}
    lassign [synth::run_post $script $folder] code output
    set cost [synth::figure $output change_cost_db]
    list $code [synth::figure $output switch_cancel_db] [expr {abs($cost - 20.0) <= 0.02}]
} -result {0 20.00 1}

test slice-weight-step {a step of 3 and -4 mV at the change} -body {
    set folder [file join $scratch step]
    make_slice $folder step_i 0.003 step_q -0.004
    lassign [synth::run_post $script $folder] code output
    synth::figure $output weight_step_mv
} -result 5.000

# with tau of 0.3 us the final window (1.8 to 2.4 us after the release) still
# averages 0.68 mV of decay, so the final residual is 7.08 mV and the 1 dB
# point moves to 0.3 ln(633.6 / 1.543) = 1.81 us, plus half a cycle
test slice-slow-settle {a slower loop settles later} -body {
    set folder [file join $scratch slow]
    make_slice $folder tau 0.3e-6
    lassign [synth::run_post $script $folder] code output
    set settle [synth::figure $output settle_us]
    expr {abs($settle - 1.91) <= 0.03}
} -result 1

test slice-not-ready {a core that settles late prints no figure} -body {
    set folder [file join $scratch late]
    make_slice $folder core_settles 2.6e-6
    lassign [synth::run_post $script $folder] code output
    list $code [synth::figure $output cancel_db] [string match *not\ settled* $output]
} -result {1 {} 1}

test slice-missing {a missing record fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    lassign [synth::run_post $script $folder] code output
    list $code [string match *cannot\ read* $output]
} -result {1 1}

test slice-garbled {a garbled record fails} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    set handle [open [file join $folder slice.dat] w]
    puts $handle "time outd wi wq vcore vwcm power gate"
    puts $handle "0 0 0 0 0 2.2 0.01 0"
    puts $handle "1e-9 0 0 0 x 2.2 0.01 0"
    close $handle
    lassign [synth::run_post $script $folder] code output
    list $code [synth::figure $output cancel_db]
} -result {1 {}}

test slice-missing-column {a record without the weights fails} -body {
    set folder [file join $scratch nocolumn]
    file mkdir $folder
    synth::write_table [file join $folder slice.dat] {time outd} {{0 0} {1e-9 0} {2e-9 0}}
    lassign [synth::run_post $script $folder] code output
    list $code [string match *column* $output]
} -result {1 1}

# A record of the desired-tone bench, in whole ns: released at 2.0 us, range
# change at 4.4 us, end at 13.4 us. The leakage falls to cancel_fast dB by the
# change, sits at cancel_track dB after it and at cancel_last dB over the
# last 1 us, with dips of {begin end dB} in ns. The 4 MHz desired tone moves
# by desired_fast_db after the release and by desired_last_db after the change.
proc make_desired {folder args} {
    array set option {cancel_fast 40.0 cancel_track 30.0 cancel_last 36.0 dips {} desired_fast_db -3.0 desired_last_db -1.0 core_settles 0.5e-6}
    array set option $args
    file mkdir $folder
    set uncancelled 0.64
    set desired 0.064
    set level [expr {$uncancelled / pow(10, $option(cancel_fast) / 20.0)}]
    set omega [expr {2.0 * acos(-1) * 5e6}]
    set omega_desired [expr {2.0 * acos(-1) * 4e6}]
    set rows {}
    for {set n 0} {$n <= 13400} {incr n} {
        set t [expr {$n * 1e-9}]
        if {$n <= 2000} {
            set amplitude $uncancelled
            set desired_amplitude $desired
        } elseif {$n <= 4400} {
            set amplitude [expr {$level + ($uncancelled - $level) * exp(-($n - 2000) / 100.0)}]
            set desired_amplitude [expr {$desired * pow(10, $option(desired_fast_db) / 20.0)}]
        } else {
            set cancel [expr {$n > 12400 ? $option(cancel_last) : $option(cancel_track)}]
            foreach dip $option(dips) {
                lassign $dip begin end dip_db
                if {$n > $begin && $n <= $end} {
                    set cancel $dip_db
                }
            }
            set amplitude [expr {$uncancelled / pow(10, $cancel / 20.0)}]
            set desired_amplitude [expr {$desired * pow(10, $option(desired_last_db) / 20.0)}]
        }
        set outd [expr {$amplitude * sin($omega * $t + 0.4) + $desired_amplitude * sin($omega_desired * $t + 1.1)}]
        if {$t < $option(core_settles)} {
            set vcore [expr {0.14 * $t / $option(core_settles)}]
        } else {
            set vcore 0.14
        }
        lappend rows [list $t $outd 0.0 0.0 $vcore 2.2 0.012 0.0]
    }
    synth::write_table [file join $folder slice.dat] {time outd wi wq vcore vwcm power gate} $rows
}

set desired_folder [file join $scratch desired]
make_desired $desired_folder dips {{5000 6200 20.0}}
lassign [synth::run_post $script -desired -release 2.0 $desired_folder] desired_code desired_output

# The dip spans 5.0 to 6.2 us, between the window that ends at the change
# and the last one, so only the sliding windows see it.
test desired-cancel {leakage figures of a two-tone record} -body {
    set figures {}
    foreach name {uncancelled_mv desired_mv cancel_db switch_cancel_db track_cancel_db change_cost_db} {
        lappend figures [synth::figure $desired_output $name]
    }
    list $desired_code $figures
} -result {0 {640.000 64.000 40.00 20.00 36.00 20.00}}

test desired-tone {loss of the desired tone in each range} -body {
    list $desired_code [synth::figure $desired_output desired_loss_fast_db] [synth::figure $desired_output desired_loss_track_db]
} -result {0 3.00 1.00}

test desired-figures-only {every line that reads as a figure is a known one} -body {
    set names {}
    foreach line [split $desired_output \n] {
        if {[string match "* = *" $line]} {
            lappend names [lindex $line 0]
        }
    }
    list $desired_code $names
} -result {0 {ready_vcore_error_pct ready_vwcm_error_pct uncancelled_mv desired_mv cancel_db switch_cancel_db track_cancel_db change_cost_db desired_loss_fast_db desired_loss_track_db}}

test desired-worst-first {of two dips the deeper one counts, deeper first} -body {
    set folder [file join $scratch desired_first]
    make_desired $folder dips {{4600 5700 14.0} {6000 7100 22.0}}
    lassign [synth::run_post $script -desired -release 2.0 $folder] code output
    list $code [synth::figure $output switch_cancel_db] [synth::figure $output change_cost_db]
} -result {0 14.00 26.00}

test desired-worst-last {of two dips the deeper one counts, deeper last, options swapped} -body {
    set folder [file join $scratch desired_last]
    make_desired $folder dips {{4600 5700 22.0} {6000 7100 14.0}}
    lassign [synth::run_post $script -release 2.0 -desired $folder] code output
    list $code [synth::figure $output switch_cancel_db] [synth::figure $output change_cost_db]
} -result {0 14.00 26.00}

# ready at 1.0 us for this measure, 0.4 us later than for the plain one
test desired-not-ready {a core that settles after 1.0 us prints no figure} -body {
    set folder [file join $scratch desired_late]
    make_desired $folder core_settles 1.2e-6
    lassign [synth::run_post $script -desired -release 2.0 $folder] code output
    list $code [synth::figure $output cancel_db] [string match *not\ settled* $output]
} -result {1 {} 1}

test desired-short {a record that ends before the last window fails} -body {
    lassign [synth::run_post $script -desired -release 2.0 $good] code output
    list $code [synth::figure $output cancel_db] [string match *outside\ the\ record* $output]
} -result {1 {} 1}

test desired-missing {a missing record fails} -body {
    set folder [file join $scratch desired_empty]
    file mkdir $folder
    lassign [synth::run_post $script -desired -release 2.0 $folder] code output
    list $code [string match *cannot\ read* $output]
} -result {1 1}

test desired-garbled {a garbled record fails} -body {
    set folder [file join $scratch desired_garbled]
    file mkdir $folder
    set handle [open [file join $folder slice.dat] w]
    puts $handle "time outd wi wq vcore vwcm power gate"
    puts $handle "0 0 0 0 0 2.2 0.01 0"
    puts $handle "1e-9 0.1 0 0 0.14 2.2 0.01"
    close $handle
    lassign [synth::run_post $script -desired -release 2.0 $folder] code output
    list $code [synth::figure $output cancel_db] [string match *fields* $output]
} -result {1 {} 1}

test desired-with-track {the two measures exclude each other} -body {
    lassign [synth::run_post $script -desired -track -release 2.0 $desired_folder] code output
    list $code [synth::figure $output cancel_db]
} -result {2 {}}

# A tracking-range record: weights approach their final values with time
# constants tau_i and tau_q, the residual falls by cancel dB with tau.
proc make_track {folder args} {
    array set option {tau_i 1.0e-6 tau_q 1.2e-6 tau 1.0e-6 cancel 40.0}
    array set option $args
    file mkdir $folder
    set uncancelled 0.64
    set final [expr {$uncancelled / pow(10, $option(cancel) / 20.0)}]
    set omega [expr {2.0 * acos(-1) * 5e6}]
    set rows {}
    foreach t [synth::times 0 6.8e-6 1e-9] {
        set x [expr {$t - 1.8e-6}]
        if {$x < 0} {
            set amplitude $uncancelled
            set wi 0.0
            set wq 0.0
        } else {
            set amplitude [expr {$final + ($uncancelled - $final) * exp(-$x / $option(tau))}]
            set wi [expr {0.3 * (1.0 - exp(-$x / $option(tau_i)))}]
            set wq [expr {-0.2 * (1.0 - exp(-$x / $option(tau_q)))}]
        }
        set outd [expr {$amplitude * sin($omega * $t)}]
        lappend rows [list $t $outd $wi $wq 0.14 2.2 0.012 0.0]
    }
    synth::write_table [file join $folder slice.dat] {time outd wi wq vcore vwcm power gate} $rows
}

# half travel of a one-cycle mean lags tau ln 2 by half a cycle
test track-slow {a loop in the tracking range prints its ringing} -body {
    set folder [file join $scratch track]
    make_track $folder
    lassign [synth::run_post $script -track -release 1.8 $folder] code output
    lassign [synth::figure $output half_travel_us] half_i half_q
    list $code [expr {abs($half_i - (log(2.0) + 0.1)) <= 0.02}] [expr {abs($half_q - (1.2 * log(2.0) + 0.1)) <= 0.02}] [synth::figure $output ringing_pct]
} -result {0 1 1 0.00}

test track-fast-i {a fast I weight means the range pin did not select tracking} -body {
    set folder [file join $scratch fast_i]
    make_track $folder tau_i 0.1e-6
    lassign [synth::run_post $script -track -release 1.8 $folder] code output
    list $code [llength [synth::figure $output half_travel_us]] [synth::figure $output ringing_pct] [string match *not\ in\ the\ tracking\ range* $output]
} -result {0 2 {} 1}

test track-fast-q {the same with the Q weight fast} -body {
    set folder [file join $scratch fast_q]
    make_track $folder tau_q 0.1e-6
    lassign [synth::run_post $script -track -release 1.8 $folder] code output
    list $code [llength [synth::figure $output half_travel_us]] [synth::figure $output ringing_pct] [string match *not\ in\ the\ tracking\ range* $output]
} -result {0 2 {} 1}

test track-still-falling {a residual still falling at the end has no settling time but keeps its ringing} -body {
    set folder [file join $scratch still_falling]
    make_track $folder cancel 80.0
    lassign [synth::run_post $script -track -release 1.8 $folder] code output
    list $code [synth::figure $output settle_us] [synth::figure $output ringing_pct] [string match *still\ falling* $output]
} -result {0 {} 0.00 1}

test track-no-fall {a residual that falls by less than 20 dB prints no ringing} -body {
    set folder [file join $scratch no_fall]
    make_track $folder cancel 15.0 tau 0.5e-6
    lassign [synth::run_post $script -track -release 1.8 $folder] code output
    set cancel [synth::figure $output cancel_db]
    list $code [expr {abs($cancel - 15.0) <= 0.05}] [synth::figure $output ringing_pct] [string match *has\ not\ acquired* $output]
} -result {0 1 {} 1}

cleanupTests
