# Command bench of the model: characterises the blocks at the corner, runs the
# model and the transistor slice, and prints settle_ratio and cancel_error_db.
# Run by signoff in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST set; any failed simulation exits non-zero.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model run.tcl]
source [file join $root measure slice.tcl]

namespace eval char {
    variable running {}
    variable tone 5e6
    variable pi 3.141592653589793
}

# Stops a deck still running in the background before leaving
proc char::fail {message} {
    variable running
    foreach process $running {
        catch {exec kill $process}
    }
    puts stderr "model: $message"
    exit 1
}

proc char::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        char::fail "$name is not set"
    }
    return $env($name)
}

# ngspice start-up file with the kit's compiled device models
proc char::write_spiceinit {folder} {
    set osdi [lsort [glob -nocomplain -directory [file join [char::setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi] *.osdi]]
    if {[llength $osdi] == 0} {
        char::fail "no compiled device models under \$PDK_ROOT"
    }
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ng_nomodcheck"
    puts $out "set numdgt=10"
    foreach path $osdi {
        puts $out "osdi $path"
    }
    close $out
}

# Copy a deck into the run folder with its includes filled in, run it, and
# return its output
# Copy a deck into the run folder with its includes filled in and start it.
# Returns a handle for char::finish.
proc char::start {name text} {
    global root
    set folder [char::setting SIGNOFF_DIR]
    set text [string map [list @HEADER@ [char::setting SIGNOFF_HEADER] \
        @NETLIST@ [char::setting SIGNOFF_NETLIST] @ROOT@ $root] $text]
    set deck [file join $folder $name.sp]
    set out [open $deck w]
    puts -nonewline $out $text
    close $out
    set log [file join $folder $name.log]
    set pipe [open "|ngspice -b $deck >$log 2>@1" w]
    lappend char::running {*}[pid $pipe]
    return [list $name $pipe $log]
}

# Wait for a deck and return its output
proc char::finish {handle} {
    lassign $handle name pipe log
    set processes [pid $pipe]
    set status [catch {close $pipe} message]
    foreach process $processes {
        set char::running [lsearch -all -inline -not -exact $char::running $process]
    }
    set output [read [set in [open $log]]]
    close $in
    if {$status} {
        char::fail "$name.sp failed: $message (log in $log)"
    }
    if {[regexp -line {^(char: .*)$} $output -> complaint]} {
        char::fail "$name.sp: $complaint"
    }
    return $output
}

proc char::start_deck {name} {
    global root
    set in [open [file join $root model $name.sp]]
    set text [read $in]
    close $in
    return [char::start $name $text]
}

proc char::deck {name} {
    return [char::finish [char::start_deck $name]]
}

# Lines "key field ..." of an output, each field after the first words a number
proc char::lines {output key count {words 0}} {
    set found {}
    foreach line [split $output \n] {
        if {[lindex $line 0] ne $key} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] != $count} {
            char::fail "garbled line '$line'"
        }
        foreach field [lrange $fields $words end] {
            if {![string is double -strict $field]} {
                char::fail "garbled line '$line'"
            }
        }
        lappend found $fields
    }
    if {[llength $found] == 0} {
        char::fail "no '$key' line in the output"
    }
    return $found
}

# complex numbers as {re im}
proc char::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc char::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc char::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc char::carg {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0])}]
}

proc char::cexp {phase} {
    return [list [expr {cos($phase)}] [expr {sin($phase)}]]
}

# A tone x sin(wt + phi) has the phasor x exp(j phi), so its sine part is the
# real part and its cosine part the imaginary part.
proc char::phasor {sine cosine} {
    return [list [expr {2.0 * $sine}] [expr {2.0 * $cosine}]]
}

# VGA table against weight, delays of its fundamental and third harmonic,
# and the TIA's single-pole fit at 5 and 15 MHz
proc char::vga_and_tia {output} {
    variable tone
    set w [expr {2.0 * $char::pi * $tone}]

    lassign [lindex [char::lines $output tia_z 4] 0] z5r z5i z15r z15i
    set z5 [list $z5r $z5i]
    set z15 [list $z15r $z15i]
    set sign [expr {$z5r < 0 ? -1.0 : 1.0}]
    set ratio [expr {([char::cabs $z5] / [char::cabs $z15]) ** 2}]
    if {$ratio > 1.0} {
        set x [expr {($ratio - 1.0) / (9.0 - $ratio)}]
        set pole [expr {$tone / sqrt($x)}]
    } else {
        set x 0.0
        set pole 1e12
    }
    set z0 [expr {$sign * [char::cabs $z5] * sqrt(1.0 + $x)}]
    set lag [expr {-[char::carg [char::cmul $z5 [list $sign 0.0]]]}]
    set delay [expr {($lag - atan(sqrt($x))) / $w}]
    if {$delay < 0} {
        set delay 0.0
    }
    set lag15 [expr {-[char::carg [char::cmul $z15 [list $sign 0.0]]]}]
    set fit15 [expr {atan(3.0 * sqrt($x)) + 3.0 * $w * $delay}]
    dict set params tia_z_ohm $z0
    dict set params tia_pole_hz $pole
    dict set params tia_delay_s $delay
    dict set notes tia "TIA |Z| [format %.0f [char::cabs $z5]] Ohm at 5 MHz and [format %.0f [char::cabs $z15]] Ohm at 15 MHz, phase at 15 MHz [format %.2f [expr {$lag15 * 180 / $char::pi}]] deg lag against [format %.2f [expr {$fit15 * 180 / $char::pi}]] deg from the fit"

    # each weight: complex gain of the fundamental, and of the cube at 3 w
    set runs [char::lines $output vga_run 7]
    set rows {}
    set delay_sum 0.0
    set delay_weight 0.0
    foreach run $runs {
        lassign $run weight m1 m2 m3 m4 m5 m6
        set ref [char::phasor $m5 $m6]
        set amplitude [char::cabs $ref]
        if {$amplitude < 0.01} {
            char::fail "char_vga: no reference tone in the window of weight $weight"
        }
        set y1 [char::cdiv [char::phasor $m1 $m2] $ref]
        set cube [char::cmul [list [expr {-$amplitude ** 3 / 4.0}] 0.0] [char::cexp [expr {3.0 * [char::carg $ref]}]]]
        set y3 [char::cdiv [char::phasor $m3 $m4] $cube]
        lappend rows [list $weight $y1 $y3]
        set size [char::cabs $y1]
        if {$size > 0} {
            set aligned [expr {[lindex $y1 0] < 0 ? [char::cmul $y1 {-1.0 0.0}] : $y1}]
            set delay_sum [expr {$delay_sum - $size * [char::carg $aligned] / $w}]
            set delay_weight [expr {$delay_weight + $size}]
        }
    }
    if {$delay_weight <= 0} {
        char::fail "the VGA gives no current at any weight"
    }
    set delay1 [expr {$delay_sum / $delay_weight}]

    # third harmonic: its own delay, weighted by its size, about the fundamental's
    set shift_sum 0.0
    set shift_weight 0.0
    foreach row $rows {
        set z [char::cmul [lindex $row 2] [char::cexp [expr {3.0 * $w * $delay1}]]]
        set size [char::cabs $z]
        if {$size > 0} {
            if {[lindex $z 0] < 0} {
                set z [char::cmul $z {-1.0 0.0}]
            }
            set shift_sum [expr {$shift_sum - $size * [char::carg $z] / (3.0 * $w)}]
            set shift_weight [expr {$shift_weight + $size}]
        }
    }
    set delay3 $delay1
    if {$shift_weight > 0} {
        set delay3 [expr {$delay1 + $shift_sum / $shift_weight}]
    }

    # The model's delays are causal. A third harmonic that leads its reference
    # by a fraction of a nanosecond (about 1 degree at 15 MHz) is taken as
    # undelayed.
    if {$delay3 < 0} {
        dict set notes vga3 [format "third-harmonic delay %.3f ns, taken as 0" [expr {1e9 * $delay3}]]
        set delay3 0.0
    }
    if {$delay1 < 0} {
        dict set notes vga1 [format "fundamental delay %.3f ns, taken as 0" [expr {1e9 * $delay1}]]
        set delay1 0.0
    }

    set points {}
    foreach row $rows {
        lassign $row weight y1 y3
        set g3 [lindex [char::cmul $y3 [char::cexp [expr {3.0 * $w * $delay3}]]] 0]
        set g1 [expr {[lindex [char::cmul $y1 [char::cexp [expr {$w * $delay1}]]] 0] - 0.75 * $g3 * $amplitude ** 2}]
        lappend points [list $weight $g1 $g3]
    }
    dict set params vga_points $points
    dict set params vga_delay_s $delay1
    dict set params vga3_delay_s $delay3
    dict set params reference_amplitude $amplitude
    return [list $params $notes]
}

# Follower gain and high-pass corner, square-wave delay and offset of the
# correlators behind the TIA
proc char::correlator {output} {
    variable tone
    set w [expr {2.0 * $char::pi * $tone}]
    set windows [char::lines $output cor_window 9 1]
    if {[llength $windows] != 3} {
        char::fail "char_correlator printed [llength $windows] windows, not 3"
    }
    lassign $windows quiet plus minus
    foreach name {plus minus quiet} {
        lassign [set $name] at m1 m2 m3 m4 m5 m6 ci cq
        dict set window $name residual [char::phasor $m1 $m2]
        dict set window $name follower [char::phasor $m3 $m4]
        dict set window $name reference [char::phasor $m5 $m6]
        dict set window $name cori $ci
        dict set window $name corq $cq
    }

    # differences of the two signs hold no offset
    set residual [char::cmul [list 0.5 0.0] [list \
        [expr {[lindex [dict get $window plus residual] 0] - [lindex [dict get $window minus residual] 0]}] \
        [expr {[lindex [dict get $window plus residual] 1] - [lindex [dict get $window minus residual] 1]}]]]
    set follower [char::cmul [list 0.5 0.0] [list \
        [expr {[lindex [dict get $window plus follower] 0] - [lindex [dict get $window minus follower] 0]}] \
        [expr {[lindex [dict get $window plus follower] 1] - [lindex [dict get $window minus follower] 1]}]]]
    set di [expr {([dict get $window plus cori] - [dict get $window minus cori]) / 2.0}]
    set dq [expr {([dict get $window plus corq] - [dict get $window minus corq]) / 2.0}]

    # The follower's lead at the tone is its coupling high-pass.
    set coupling [char::cdiv $follower $residual]
    set lead [char::carg $coupling]
    set corner 0.0
    set lead_used 0.0
    if {$lead > 0} {
        set corner [expr {$tone * tan($lead)}]
        set lead_used $lead
    }
    set highpass_gain [expr {cos($lead_used)}]

    # I output: K |R| cos(phi), Q output (reference 90 deg later): -K |R| sin(phi)
    set conversion [expr {hypot($di, $dq) / [char::cabs $residual]}]
    set phi [expr {atan2(-$dq, $di)}]
    set reference_phase [char::carg [dict get $window plus reference]]
    set delay [expr {($phi - [char::carg $residual] - $lead_used + $reference_phase) / $w}]
    set period [expr {1.0 / $tone}]
    while {$delay < -0.25 * $period} {
        set delay [expr {$delay + $period}]
    }
    while {$delay > 0.75 * $period} {
        set delay [expr {$delay - $period}]
    }

    dict set params cor_follower_gain [expr {$conversion * $char::pi / 2.0 / $highpass_gain}]
    dict set params cor_delay_s $delay
    dict set params cor_offset_v [expr {([dict get $window quiet cori] + [dict get $window quiet corq]) / 2.0}]
    dict set params cor_highpass_hz $corner
    dict set notes correlator [format "correlator offsets %.1f uV (I) and %.1f uV (Q) with no tone, follower gain %.4f at the tone" \
        [expr {1e6 * [dict get $window quiet cori]}] [expr {1e6 * [dict get $window quiet corq]}] [char::cabs $coupling]]
    return [list $params $notes]
}

# DC gain and offset from the OTA's own inputs, rate from a step
proc char::integrator {dc_output rate_output} {
    foreach line [char::lines $dc_output int_dc 3 1] {
        lassign $line range gain offset
        dict set dc $range [list $gain $offset]
    }
    foreach line [char::lines $rate_output int_rate 2 1] {
        lassign $line range rate
        dict set rates $range $rate
    }
    foreach range {fast track} {
        if {![dict exists $dc $range] || ![dict exists $rates $range]} {
            char::fail "no $range range figures from the integrator decks"
        }
        lassign [dict get $dc $range] gain offset
        set rate [dict get $rates $range]
        if {$gain * $rate <= 0} {
            char::fail "the $range integrator's DC gain ($gain) and rate ($rate) differ in sign"
        }
        dict set params int_rate_$range $rate
        dict set params int_gain_$range [expr {abs($gain)}]
        dict set params int_offset_${range}_v $offset
    }
    return $params
}

proc char::write_params {path params notes} {
    set out [open $path w]
    puts $out "# kilnull model parameters at corner [char::setting SIGNOFF_CORNER], written by model/characterise.tcl"
    dict for {name note} $notes {
        puts $out "# $note"
    }
    puts $out ""
    puts $out "# weight V, g1 A/V, g3 A/V^3"
    foreach point [dict get $params vga_points] {
        puts $out [format "vga_point %10.6f %14.6e %14.6e" {*}$point]
    }
    foreach name {vga_delay_s vga3_delay_s tia_z_ohm tia_pole_hz tia_delay_s
        cor_follower_gain cor_delay_s cor_offset_v cor_highpass_hz
        int_rate_fast int_rate_track int_gain_fast int_gain_track
        int_offset_fast_v int_offset_track_v weight_limit_v} {
        puts $out [format "%-20s %.6e" $name [dict get $params $name]]
    }
    close $out
}

# The transistor slice at this corner, without mismatch, to the end of the
# fast range. It runs beside the characterisation decks, one ngspice each.
proc char::start_slice {} {
    set text "kilnull slice fast-range acquisition for the model's agreement\n\n"
    append text ".include @HEADER@\n.include @NETLIST@\n.include @ROOT@/ip/kilnull_slice.spice\n"
    append text ".param leak_ua=32 desired_ua=0 desired_deg=0 release=[expr {$slice::release}] fast_on=1 fast_end=[expr {$slice::fast_end}] return_at=1\n"
    append text ".include @ROOT@/benches/slice_bench.inc\n\n"
    append text ".control\nset stop = [expr {$slice::fast_end}]\noption klu\n.endc\n"
    append text ".include @ROOT@/benches/slice_control.inc\n.end\n"
    return [char::start slice_fast $text]
}

proc char::finish_slice {handle} {
    char::finish $handle
    set slice::prefix slice_
    if {[catch {slice::measure_fast [char::setting SIGNOFF_DIR]} figures]} {
        char::fail "slice: $figures"
    }
    return $figures
}

proc char::main {} {
    set folder [char::setting SIGNOFF_DIR]
    char::setting SIGNOFF_CORNER
    cd $folder
    char::write_spiceinit $folder

    # the slice bench's release, and its windows with it
    slice::set_release 0.8e-6

    # The slice and the correlator deck, the two longest, run beside the
    # others: at most three ngspice runs at a time, each on one thread.
    set slice_run [char::start_slice]
    set correlator_run [char::start_deck char_correlator]
    lassign [char::vga_and_tia [char::deck char_vga]] params notes
    set integrator [char::integrator [char::deck char_integrator_dc] [char::deck char_integrator_rate]]
    lassign [char::correlator [char::finish $correlator_run]] more more_notes
    set params [dict merge $params $more $integrator]
    set notes [dict merge $notes $more_notes]
    # The OTA swings about 0.8 V a side from its 2.2 V common mode, so the
    # weight is clamped at 1.6 V; the VGA table ends at 0.5 V.
    dict set params weight_limit_v 1.6
    set path [file join $folder model.params]
    char::write_params $path $params $notes

    # model: the fast range as long as the slice's, with and without the
    # third-harmonic current, for the agreement; then 25 us in each range
    # from the release, for the settling times of the ratio
    set fast_us [expr {1e6 * ($slice::fast_end - $slice::release)}]
    set long_us 25.0
    set work [file join $folder model]
    set base [dict create params $path work $work leak_ua 32 leak_phase_deg 30 \
        ref_vppd [expr {2.0 * [dict get $params reference_amplitude]}] release_us 1.0]
    set plain [dict remove $params vga_points]
    set linear {}
    foreach point [dict get $params vga_points] {
        lappend linear [list [lindex $point 0] [lindex $point 1] 0.0]
    }
    dict set plain vga_points $linear
    set plain_path [file join $folder model_no_hd3.params]
    char::write_params $plain_path $plain [dict create note "as model.params with the third-harmonic current removed"]
    # the four runs side by side, each writing its own record, so that the
    # bench ends about 30 s sooner (Simulation settings)
    set runs {}
    foreach {name given} [list \
        fast [list fast_us $fast_us stop_us [expr {1.0 + $fast_us}]] \
        fast_long [list fast_us $long_us stop_us [expr {1.0 + $long_us}]] \
        track [list fast_us 0.0 stop_us [expr {1.0 + $long_us}]] \
        no_hd3 [list params $plain_path fast_us $fast_us stop_us [expr {1.0 + $fast_us}]]] {
        if {[catch {model::start $name [dict merge $base $given]} handle]} {
            char::fail $handle
        }
        lappend char::running {*}[pid [lindex $handle 0]]
        dict set runs $name $handle
    }
    dict for {name handle} $runs {
        set processes [pid [lindex $handle 0]]
        if {[catch {model::finish $handle} figures]} {
            char::fail $figures
        }
        foreach process $processes {
            set char::running [lsearch -all -inline -not -exact $char::running $process]
        }
        set $name $figures
    }

    set slice [char::finish_slice $slice_run]
    foreach {name run} [list "fast range" $fast_long "tracking range" $track] {
        if {![dict exists $run model_settle_us]} {
            char::fail "the model's $name does not settle within $long_us us"
        }
    }
    set fast_settle [dict get $fast_long model_settle_us]
    if {$fast_settle <= 0} {
        char::fail "the model's fast range settles in no time"
    }
    puts [format "model_cancel_db = %.2f" [dict get $fast model_cancel_db]]
    puts [format "model_cancel_no_hd3_db = %.2f" [dict get $no_hd3 model_cancel_db]]
    puts [format "model_settle_fast_us = %.3f" $fast_settle]
    puts [format "model_settle_track_us = %.3f" [dict get $track model_settle_us]]
    puts [format "settle_ratio = %.2f" [expr {[dict get $track model_settle_us] / $fast_settle}]]
    puts [format "cancel_error_db = %.2f" [expr {abs([dict get $fast model_cancel_db] - [dict get $slice cancel_db])}]]
}

char::main
