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

# Records of the desired-tone bench, sampled every 2 ns from 0: released at
# 2.0 us, range change at 4.4 us. outd is a sum of tone pieces
# {f mV phase begin end ?slope? ?tau?}, times in ns, each present from begin
# to end, its level rising by slope per us or decaying with tau ns from begin.
# Where a piece starts or stops, the record holds two samples at the same
# time, before and after the edge, so the trapezoidal sums of the script take
# a step exactly on either side. The weights follow piecewise-linear paths
# {{ns value} ...} with a 10 mV ripple at 1 MHz.
proc piece_value {piece t} {
    lassign $piece f level phase begin end slope tau
    set envelope [expr {1e-3 * $level}]
    if {$slope ne "" && $slope != 0} {
        set envelope [expr {$envelope * (1.0 + $slope * ($t - $begin) / 1000.0)}]
    }
    if {$tau ne "" && $tau != 0} {
        set envelope [expr {$envelope * exp(($begin - $t) / double($tau))}]
    }
    return [expr {$envelope * sin(2.0 * acos(-1) * $f * 1e-9 * $t + $phase)}]
}

proc path_value {points x} {
    if {$x <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x0 y0
        lassign $b x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    return [lindex $points end 1]
}

proc make_desired {folder pieces end args} {
    array set option {wi {{0 0.3}} wq {{0 -0.4}} core_settles 500 step 2}
    array set option $args
    file mkdir $folder
    set ripple_omega [expr {2.0 * acos(-1) * 1e6}]
    set rows {}
    for {set n 0} {$n <= $end} {incr n $option(step)} {
        set t [expr {$n * 1e-9}]
        set before 0.0
        set after 0.0
        set edge 0
        foreach piece $pieces {
            lassign $piece f level phase begin finish
            if {$n < $begin || $n > $finish} {
                continue
            }
            set value [piece_value $piece $n]
            if {$n > $begin} {
                set before [expr {$before + $value}]
            }
            if {$n < $finish} {
                set after [expr {$after + $value}]
            }
            if {$n == $begin || $n == $finish} {
                set edge 1
            }
        }
        set ripple [expr {0.01 * sin($ripple_omega * $t)}]
        set wi [expr {[path_value $option(wi) $n] + $ripple}]
        set wq [expr {[path_value $option(wq) $n] - $ripple}]
        set vcore [expr {$n < $option(core_settles) ? 0.14 * $n / $option(core_settles) : 0.14}]
        if {$edge} {
            lappend rows [list $t $before $wi $wq $vcore 2.2 0.012 0.0]
        }
        lappend rows [list $t $after $wi $wq $vcore 2.2 0.012 0.0]
    }
    synth::write_table [file join $folder slice.dat] {time outd wi wq vcore vwcm power gate} $rows
}

# Phasor at f of the pieces over [start, stop] in ns, with a rectangular or
# triangular weight and normalised as the script's windows, by Simpson's rule
# on 2 ns steps between the pieces' edges and the triangle's peak
proc reference_phasor {pieces f start stop {shape rectangle}} {
    set omega [expr {2.0 * acos(-1) * $f * 1e-9}]
    set centre [expr {0.5 * ($start + $stop)}]
    set half [expr {0.5 * ($stop - $start)}]
    set real 0.0
    set imaginary 0.0
    foreach piece $pieces {
        lassign $piece frequency level phase begin end
        set low [expr {max($begin, $start)}]
        set high [expr {min($end, $stop)}]
        if {$low >= $high} {
            continue
        }
        set edges [list $low]
        if {$shape eq "triangle" && $centre > $low && $centre < $high} {
            lappend edges $centre
        }
        lappend edges $high
        foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
            set count [expr {2 * int(ceil(($b - $a) / 4.0))}]
            set h [expr {($b - $a) / double($count)}]
            for {set i 0} {$i <= $count} {incr i} {
                set t [expr {$a + $i * $h}]
                set factor [expr {$i == 0 || $i == $count ? 1.0 : ($i % 2 ? 4.0 : 2.0)}]
                if {$shape eq "triangle"} {
                    set factor [expr {$factor * (1.0 - abs($t - $centre) / $half)}]
                }
                set v [expr {$factor * $h / 3.0 * [piece_value $piece $t]}]
                set real [expr {$real + $v * cos($omega * $t)}]
                set imaginary [expr {$imaginary + $v * sin($omega * $t)}]
            }
        }
    }
    set area [expr {$shape eq "triangle" ? $half : $stop - $start}]
    return [list [expr {2.0 * $real / $area}] [expr {2.0 * $imaginary / $area}]]
}

proc magnitude {phasor} {
    lassign $phasor real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc level_mv {cancel_db} {
    return [expr {640.0 / pow(10, $cancel_db / 20.0)}]
}

# The leakage at 640 mV before the release, falling with 100 ns to fast mV by
# the change, at track mV from the change to the return and at back mV after
# it, all in one phase; the desired tone at 64 mV throughout
proc standard_pieces {return_at args} {
    array set option [list fast 6.4 track [level_mv 30] back 6.4]
    array set option $args
    return [list \
        {5e6 640 0.4 -1 2000} \
        [list 5e6 $option(fast) 0.4 2000 4400] \
        [list 5e6 [expr {640 - $option(fast)}] 0.4 2000 4400 0 100] \
        [list 5e6 $option(track) 0.4 4400 $return_at] \
        [list 5e6 $option(back) 0.4 $return_at 1e9] \
        {4e6 64 1.1 -1 1e9}]
}

# Runs the script with stdout and stderr apart; returns {code stdout stderr}
proc run_apart {args} {
    global script scratch
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    set code 0
    if {[catch {exec tclsh $script {*}$args > $out 2> $err} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 1
        }
    }
    set result [list $code]
    foreach path [list $out $err] {
        set handle [open $path r]
        lappend result [string trim [read $handle]]
        close $handle
    }
    return $result
}

proc close_to {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

set desired_folder [file join $scratch desired]
make_desired $desired_folder [concat [standard_pieces 10400] [list \
    [list 5e6 [expr {64.0 - [level_mv 30]}] 0.4 5000 7500] \
    [list 5e6 [expr {[level_mv 36] - [level_mv 30]}] 0.4 8200 10400]]] 13400
lassign [synth::run_post $script -desired -release 2.0 -return 10.4 $desired_folder] desired_code desired_output

# The dip of 20 dB spans 5.0 to 7.5 us, so whole triangles lie inside it, and
# the last 2.2 us before the return sit at 36 dB.
test desired-cancel {leakage figures of a two-tone record} -body {
    set figures {}
    foreach name {uncancelled_mv desired_mv cancel_db switch_cancel_db track_cancel_db change_cost_db} {
        lappend figures [synth::figure $desired_output $name]
    }
    list $desired_code $figures
} -result {0 {640.000 64.000 40.00 20.00 36.00 20.00}}

test desired-figures-only {every line that reads as a figure is a known one} -body {
    set names {}
    foreach line [split $desired_output \n] {
        if {[string match "* = *" $line]} {
            lappend names [lindex $line 0]
        }
    }
    list $desired_code $names
} -result {0 {ready_vcore_error_pct ready_vwcm_error_pct uncancelled_mv desired_mv cancel_db switch_cancel_db change_cost_db switch_cancel_1us_db change_cost_1us_db track_cancel_db desired_loss_fast_db desired_loss_track_db image_fast_db image_track_db return_cancel_db return_weight_step_mv}}

# The desired tone falls by 3 dB at the release, to 1 dB below its first
# level at the change and to 6 dB below it 0.1 us after the return (7.9 us).
# Its image at 6 MHz changes level 0.1 us outside each 1 us window: 0.64 mV in
# the window that ends at the change and 6.4 mV in the one that ends at the
# return.
set moves_folder [file join $scratch desired_moves]
make_desired $moves_folder [concat [lrange [standard_pieces 7900] 0 end-1] [list \
    {4e6 64 1.1 -1 2000} \
    [list 4e6 [expr {64 * pow(10, -3 / 20.0)}] 1.1 2000 4400] \
    [list 4e6 [expr {64 * pow(10, -1 / 20.0)}] 1.1 4400 8000] \
    [list 4e6 [expr {64 * pow(10, -6 / 20.0)}] 1.1 8000 1e9] \
    {6e6 3.2 0.7 -1 3300} {6e6 0.64 0.7 3300 4500} {6e6 20 0.7 4500 6800} \
    {6e6 6.4 0.7 6800 8000} {6e6 32 0.7 8000 1e9}]] 10900
lassign [synth::run_post $script -desired -release 2.0 -return 7.9 $moves_folder] moves_code moves_output

test desired-tone {loss of the desired tone in each range} -body {
    list $moves_code [synth::figure $moves_output desired_loss_fast_db] [synth::figure $moves_output desired_loss_track_db]
} -result {0 3.00 1.00}

test desired-image {image below the desired tone at the change and at the return} -body {
    list $moves_code [synth::figure $moves_output image_fast_db] [synth::figure $moves_output image_track_db]
} -result {0 40.00 20.00}

# 1 mV of leakage beside 100 mV at 4 MHz rising by 20% per us from the
# release. The expected reading of the 1 us window that ends at the change
# is reference_phasor's Simpson integral of the pieces, 3.04 mV here. The
# triangle has double zeros at 4 and 6 MHz, so it rejects the rising tone
# and every triangle reads exactly 1 mV (56.12 dB).
foreach {name image} {4 {{4e6 100 2.9 -1 2000} {4e6 100 2.9 2000 1e9 0.2}} 6 {{4e6 100 2.9 -1 1e9} {6e6 100 1.4 -1 2000} {6e6 100 1.4 2000 1e9 0.2}}} {
    test desired-rising-$name "a rising tone at $name MHz beside 1 mV of leakage" -body {
        set pieces [concat {{5e6 640 0.4 -1 2000} {5e6 1 0.4 2000 1e9}} $image]
        set folder [file join $scratch desired_rising_$name]
        make_desired $folder $pieces 10900 step 1
        lassign [synth::run_post $script -desired -release 2.0 -return 7.9 $folder] code output
        set expected [magnitude [reference_phasor $pieces 5e6 3400 4400]]
        set measured [expr {1e-3 * [synth::figure $output uncancelled_mv] / pow(10, [synth::figure $output cancel_db] / 20.0)}]
        set triangles {}
        foreach figure {switch_cancel_db track_cancel_db return_cancel_db} {
            lappend triangles [close_to [synth::figure $output $figure] [expr {20 * log10(640.0)}] 0.02]
        }
        list $code [format %.2f [expr {1e3 * $expected}]] [expr {abs($measured / $expected - 1) <= 0.002}] $triangles
    } -result [list 0 [dict get {4 3.04 6 3.08} $name] 1 {1 1 1}]
}

# Reference phasors at 5 MHz of 2 us triangles from start in 50 ns steps, the
# last ending at stop (ns)
proc reference_triangles {pieces start stop} {
    set result {}
    set last [expr {$stop - 2000}]
    for {set begin $start} {$begin < $last} {set begin [expr {$begin + 50}]} {
        lappend result [reference_phasor $pieces 5e6 $begin [expr {$begin + 2000}] triangle]
    }
    lappend result [reference_phasor $pieces 5e6 $last $stop triangle]
    return $result
}

# Worst |a| and worst |a - b| of a list of phasors
proc worst_of {phasors fast} {
    lassign $fast fast_real fast_imaginary
    set largest 0.0
    set largest_shift 0.0
    foreach phasor $phasors {
        lassign $phasor real imaginary
        set largest [expr {max($largest, hypot($real, $imaginary))}]
        set largest_shift [expr {max($largest_shift, hypot($real - $fast_real, $imaginary - $fast_imaginary))}]
    }
    return [list $largest $largest_shift]
}

# At the change the leakage jumps to 30 dB and decays back to the fast
# residual with 150 ns. The expected figures come from Simpson integrals of
# the pieces on the script's triangles: about 38.3 and 1.7 dB, against a cost
# of 2.3 dB for a triangle centred on the change. The lowest 1 us window is the
# one from the change to 1 us after it, which holds the whole kick.
test desired-kick {a kick at the change that decays in 150 ns} -body {
    set kick [expr {[level_mv 30] - 6.4}]
    set pieces [list {5e6 640 0.4 -1 2000} {5e6 6.4 0.4 2000 1e9} {5e6 633.6 0.4 2000 4400 0 100} \
        [list 5e6 $kick 0.4 4400 1e9 0 150] {4e6 64 1.1 -1 1e9}]
    set folder [file join $scratch desired_kick]
    make_desired $folder $pieces 10900
    lassign [synth::run_post $script -desired -release 2.0 -return 7.9 $folder] code output
    set fast [reference_phasor $pieces 5e6 3400 4400]
    lassign [worst_of [reference_triangles $pieces 3900 7900] $fast] largest largest_shift
    set switch [expr {20 * log10(0.64 / $largest)}]
    set cost [expr {20 * log10(1 + $largest_shift / [magnitude $fast])}]
    set switch_1us [expr {20 * log10(0.64 / [magnitude [reference_phasor $pieces 5e6 4400 5400]])}]
    list $code [close_to [synth::figure $output switch_cancel_db] $switch 0.02] \
        [close_to [synth::figure $output change_cost_db] $cost 0.02] \
        [close_to [synth::figure $output switch_cancel_1us_db] $switch_1us 0.02] \
        [close_to [synth::figure $output change_cost_1us_db] [expr {40 - $switch_1us}] 0.02] \
        [format "%.1f %.1f" $switch $cost]
} -result {0 1 1 1 1 {38.3 1.7}}

# A triangle twice too long would read about 0.86 of the step.
test desired-long-step {a step of 2.5 us to 20 dB reads within 1%} -body {
    set folder [file join $scratch desired_long_step]
    make_desired $folder [concat [standard_pieces 8000 track 6.4] {{5e6 57.6 0.4 5000 7500}}] 11000
    lassign [synth::run_post $script -desired -release 2.0 -return 8.0 $folder] code output
    list $code [close_to [synth::figure $output switch_cancel_db] 20.0 [expr {20 * log10(1.01)}]]
} -result {0 1}

# The leakage turns from 6.4 mV to 20.24 mV (30 dB) in the opposite phase at
# the change, so |a - b| is 26.64 mV and the cost 20 log10(33.04 / 6.4).
test desired-step-at-change {a step at the change counts at its worst phase} -body {
    set folder [file join $scratch desired_change_step]
    make_desired $folder [list {5e6 640 0.4 -1 2000} {5e6 6.4 0.4 2000 4400} {5e6 633.6 0.4 2000 4400 0 100} \
        [list 5e6 [level_mv 30] [expr {0.4 + acos(-1)}] 4400 1e9] {4e6 64 1.1 -1 1e9}] 10900
    lassign [synth::run_post $script -desired -release 2.0 -return 7.9 $folder] code output
    set figures {}
    foreach name {cancel_db switch_cancel_db switch_cancel_1us_db change_cost_1us_db} {
        lappend figures [synth::figure $output $name]
    }
    set cost [expr {20 * log10((12.8 + [level_mv 30]) / 6.4)}]
    list $code $figures [format %.2f $cost] [close_to [synth::figure $output change_cost_db] $cost 0.02]
} -result {0 {40.00 30.00 30.00 10.00} 14.26 1}

# After the change the leakage is b plus 4 mV turned by 90, 180 and 270
# degrees in turn, 2.2 us each. Every turn moves it by 4 mV, so the cost is
# 20 log10(10.4 / 6.4), while the largest level is hypot(6.4, 4) mV.
test desired-worst-phase {the cost takes the shift at the worst phase} -body {
    set pieces [list {5e6 640 0.4 -1 2000} {5e6 6.4 0.4 2000 1e9} {5e6 633.6 0.4 2000 4400 0 100} {4e6 64 1.1 -1 1e9}]
    foreach quarter {1 2 3} begin {4400 6600 8800} {
        lappend pieces [list 5e6 4 [expr {0.4 + $quarter * acos(-1) / 2}] $begin [expr {$begin + 2200}]]
    }
    set folder [file join $scratch desired_phase]
    make_desired $folder $pieces 14000
    lassign [synth::run_post $script -desired -release 2.0 -return 11.0 $folder] code output
    list $code [synth::figure $output change_cost_db] [synth::figure $output switch_cancel_db] \
        [format "%.2f %.2f" [expr {20 * log10(10.4 / 6.4)}] [expr {20 * log10(640 / hypot(6.4, 4))}]]
} -result {0 4.22 38.57 {4.22 38.57}}

# Two dips after the change: 30 mV in the phase of the fast residual, the
# largest level, and 25 mV opposite to it, the largest shift (31.4 mV). They
# last 2.05 us and start between the points of a 200 ns grid, so only
# triangles that slide in 50 ns steps lie wholly inside them. Two after the
# return at 10.0 us: 40 and 25 mV. Each pair comes in both orders.
proc make_worst {folder first second early late} {
    set pieces [standard_pieces 10000]
    set track [level_mv 30]
    foreach level [list $first $second] begin {4950 7350} {
        lappend pieces [list 5e6 [expr {$level - $track}] 0.4 $begin [expr {$begin + 2050}]]
    }
    foreach level [list $early $late] begin {10000 12500} {
        lappend pieces [list 5e6 [expr {$level - 6.4}] 0.4 $begin [expr {$begin + 2100}]]
    }
    make_desired $folder $pieces 15000
}

test desired-worst-first {largest level and return dip first} -body {
    set folder [file join $scratch desired_first]
    make_worst $folder 30 -25 40 25
    lassign [synth::run_post $script -desired -release 2.0 -return 10.0 $folder] code output
    set figures {}
    foreach name {switch_cancel_db change_cost_db switch_cancel_1us_db change_cost_1us_db return_cancel_db} {
        lappend figures [synth::figure $output $name]
    }
    list $code $figures
} -result {0 {26.58 15.43 26.58 13.42 24.08}}

test desired-worst-last {largest level and return dip last, options in another order} -body {
    set folder [file join $scratch desired_last]
    make_worst $folder -25 30 25 40
    lassign [synth::run_post $script -return 10.0 -desired -release 2.0 $folder] code output
    set figures {}
    foreach name {switch_cancel_db change_cost_db switch_cancel_1us_db change_cost_1us_db return_cancel_db} {
        lappend figures [synth::figure $output $name]
    }
    list $code $figures
} -result {0 {26.58 15.43 26.58 13.42 24.08}}

# At the return (7.9 us) the leakage jumps to 20 dB and decays with 150 ns to
# the fast residual; the record ends 3.02 us later, so the last triangle is
# off the 50 ns grid. The weights are still from 6.9 us to the return, then
# move by 3 and -4 mV within 2 us of it.
test desired-return {dip and weight step at the return to the fast range} -body {
    set pieces [concat [lrange [standard_pieces 7900] 0 end-1] {{5e6 57.6 0.4 7900 1e9 0 150} {4e6 64 1.1 -1 1e9}}]
    set folder [file join $scratch desired_return]
    make_desired $folder $pieces 10920 \
        wi {{4400 0.29} {6900 0.3} {7900 0.3} {9900 0.303}} \
        wq {{4400 -0.39} {6900 -0.4} {7900 -0.4} {9900 -0.404}}
    lassign [synth::run_post $script -desired -release 2.0 -return 7.9 $folder] code output
    set largest [lindex [worst_of [reference_triangles $pieces 7400 10920] {0 0}] 0]
    set expected [expr {20 * log10(0.64 / $largest)}]
    list $code [close_to [synth::figure $output return_cancel_db] $expected 0.02] [synth::figure $output return_weight_step_mv] [format %.1f $expected]
} -result {0 1 5.000 33.3}

# ready at 1.0 us for this measure, 0.4 us later than for the plain one
test desired-not-ready {a core that settles after 1.0 us prints no figure} -body {
    set folder [file join $scratch desired_late]
    make_desired $folder [standard_pieces 10400] 13400 core_settles 1200
    lassign [synth::run_post $script -desired -release 2.0 -return 10.4 $folder] code output
    list $code [synth::figure $output cancel_db] [string match *not\ settled* $output]
} -result {1 {} 1}

test desired-short {a record that ends before the last window fails} -body {
    lassign [synth::run_post $script -desired -release 2.0 -return 10.4 $good] code output
    list $code [synth::figure $output cancel_db] [string match *outside\ the\ record* $output]
} -result {1 {} 1}

test desired-missing {a missing record fails} -body {
    set folder [file join $scratch desired_empty]
    file mkdir $folder
    lassign [synth::run_post $script -desired -release 2.0 -return 10.4 $folder] code output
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
    lassign [synth::run_post $script -desired -release 2.0 -return 10.4 $folder] code output
    list $code [synth::figure $output cancel_db] [string match *fields* $output]
} -result {1 {} 1}

test desired-with-track {the two measures exclude each other} -body {
    lassign [synth::run_post $script -desired -track -release 2.0 $desired_folder] code output
    list $code [synth::figure $output cancel_db]
} -result {2 {}}

# Failing records and options, each with its exit code and a pattern of its
# message. Nothing may reach stdout.
set columns {time outd wi wq vcore vwcm power gate}
foreach {folder names rows} [list \
    not_a_number $columns {{0 0 0 0 0 2.2 0.01 0} {1e-9 0.1 0 0 zero 2.2 0.01 0} {2e-9 0 0 0 0.14 2.2 0.01 0}} \
    ragged $columns {{0 0 0 0 0 2.2 0.01 0} {1e-9 0.1 0 0 0.14 2.2 0.01} {2e-9 0 0 0 0.14 2.2 0.01 0}} \
    no_column {time outd wi vcore vwcm power gate} {{0 0 0 0 2.2 0.01 0} {1e-9 0.1 0 0.14 2.2 0.01 0} {2e-9 0 0 0.14 2.2 0.01 0}}] {
    file mkdir [file join $scratch fails $folder]
    synth::write_table [file join $scratch fails $folder slice.dat] $names $rows
}
file mkdir [file join $scratch fails missing]
make_desired [file join $scratch fails short] [standard_pieces 7900] 10800

foreach {name options folder exit_code pattern} [list \
    missing {-desired -release 2.0 -return 7.9} [file join $scratch fails missing] 1 {*cannot read*} \
    not-a-number {-desired -release 2.0 -return 7.9} [file join $scratch fails not_a_number] 1 {*not a number*} \
    ragged {-desired -release 2.0 -return 7.9} [file join $scratch fails ragged] 1 {*fields*} \
    no-column {-desired -release 2.0 -return 7.9} [file join $scratch fails no_column] 1 {*column wq*} \
    short {-desired -release 2.0 -return 7.9} [file join $scratch fails short] 1 {*outside the record*} \
    no-return {-desired -release 2.0} $moves_folder 2 {*needs -return*} \
    return-alone {-release 2.0 -return 7.9} $moves_folder 2 {*only with -desired*} \
    return-garbled {-desired -release 2.0 -return late} $moves_folder 2 {*-return takes*} \
    return-early {-desired -release 2.0 -return 5.8} $moves_folder 2 {*1.5 us after the change*} \
    return-before {-return 3.0 -desired -release 2.0} $moves_folder 2 {*1.5 us after the change*}] {
    test desired-fails-$name "$name fails with no figure" -body {
        lassign [run_apart {*}$options $folder] code stdout stderr
        list $code $stdout [string match $pattern $stderr]
    } -result [list $exit_code {} 1]
}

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
