package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set cases [file join $root tests cases model]
source [file join $root model run.tcl]
set scratch [makeDirectory model_scratch]

# Run a program; returns {exit-code output}
proc run_program {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 1
        }
        return [list $code $output]
    }
    return [list 0 $output]
}

# The testbench is compiled once and its normal run is shared by the checks
proc bench_image {} {
    global root scratch
    set image [file join $scratch kilnull_model_check.vvp]
    if {![file exists $image]} {
        exec iverilog -g2012 -o $image \
            [file join $root model kilnull_slice_model.sv] \
            [file join $root tests model kilnull_model_check.sv] 2>@1
    }
    return $image
}

proc bench {args} {
    global cases
    return [run_program vvp -n [bench_image] +cases=$cases {*}$args]
}

set normal_run ""
proc normal_run {} {
    global normal_run
    if {$normal_run eq ""} {
        set normal_run [bench]
    }
    return $normal_run
}

proc check_result {name} {
    lassign [normal_run] code output
    if {![regexp -line "^check $name: (pass|fail)," $output -> result]} {
        return "not reported"
    }
    return $result
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "$name is not printed\n$output"
    }
    return $value
}

# normal run of the testbench

test bench-exit {the testbench passes and closes with its count} -body {
    lassign [normal_run] code output
    list $code [regexp -line {^kilnull_model_check: 7 passed, 0 failed$} $output]
} -result {0 1}

foreach name {
    settle_fast settle_track gain_floor reversed_weights_clamped reversed_residual_grows
    clear_weights_zero clear_residual_flat
} {
    test bench-$name "testbench check $name" -body [list check_result $name] -result pass
}

# runs that must stop

test fault-overflow {a state that overflows stops the run} -body {
    lassign [bench +fault=overflow] code output
    list [expr {$code != 0}] [string match {*is not finite*} $output]
} -result {1 1}

test fault-unknown-fast {an unknown fast input stops the run} -body {
    lassign [bench +fault=unknown_fast] code output
    list [expr {$code != 0}] [string match {*unknown control input*fast x*} $output]
} -result {1 1}

test fault-unknown-clear {a floating clear input stops the run} -body {
    lassign [bench +fault=unknown_clear] code output
    list [expr {$code != 0}] [string match {*unknown control input*clear z*} $output]
} -result {1 1}

foreach {name pattern} {
    missing_name     {*missing_name.params: tia_pole_hz is missing*}
    repeated_name    {*repeated_name.params:21: cor_delay_s repeated (first on line 19)*}
    unknown_name     {*unknown_name.params:26: unknown name 'int_gain_trak'*}
    garbled_line     {*garbled_line.params:16: '1.5e-9s' is not a number*}
    nonfinite_value  {*nonfinite_value.params:24: '5e999' is not a finite number*}
} {
    test parameters-$name "a parameter file with a fault ($name) is refused" -body {
        lassign [bench +fault=parameters +params=[file join $cases $name.params]] code output
        list [expr {$code != 0}] [string match $pattern $output]
    } -result {1 1}
}

test parameters-typical {the typical parameter file loads} -body {
    lassign [bench +fault=parameters +params=[file join $cases typical.params]] code output
    list $code [string match {*loaded without an error*} $output]
} -result {0 1}

# the run top and its runner

test run-missing-plusarg {a run without +record= fails} -body {
    set image [model::build [file join $scratch run]]
    lassign [run_program vvp -n $image +params=[file join $cases typical.params] +leak_ua=32 \
        +leak_phase_deg=30 +ref_vppd=0.4 +release_us=1 +fast_us=3 +stop_us=4 +dt_ps=250] code output
    list [expr {$code != 0}] [string match {*+record= is missing*} $output]
} -result {1 1}

test runner-typical {the runner prints four sane figures for the typical case} -body {
    lassign [run_program tclsh [file join $root model run.tcl] -params [file join $cases typical.params] \
        -work [file join $scratch run]] code output
    set uncancelled [figure $output model_uncancelled_mv]
    set residual [figure $output model_residual_mv]
    set cancel [figure $output model_cancel_db]
    set settle [figure $output model_settle_us]
    list $code [expr {abs($uncancelled - 637.8) < 5.0}] [expr {$residual > 0 && $residual < $uncancelled}] \
        [expr {abs($cancel - 20.0 * log10($uncancelled / $residual)) < 0.01 && $cancel > 40}] \
        [expr {$settle > 0 && $settle < 3.0}]
} -result {0 1 1 1 1}

test runner-procedure {model::run returns the figures as a dict} -body {
    set figures [model::run [dict create params [file join $cases typical.params] \
        work [file join $scratch run] dt_ps 500]]
    lsort [dict keys $figures]
} -result {model_cancel_db model_residual_mv model_settle_us model_uncancelled_mv}

test runner-side-by-side {two runs started together give the figures that model::run gives one at a time} -body {
    set given [dict create params [file join $cases typical.params] work [file join $scratch run] dt_ps 500]
    set alone [model::run $given]
    set first [model::start first $given]
    set second [model::start second [dict merge $given {leak_ua 3.2}]]
    set together [model::finish $first]
    set weak [model::finish $second]
    list [expr {$together eq $alone}] [file exists [file join $scratch run first.dat]] \
        [file exists [file join $scratch run second.dat]] \
        [expr {abs([dict get $weak model_uncancelled_mv] - 0.1 * [dict get $alone model_uncancelled_mv]) < 1.0}]
} -result {1 1 1 1}

test runner-side-by-side-fails {a background run that the model refuses fails when it is collected} -body {
    set handle [model::start bad [dict create params [file join $cases unknown_name.params] work [file join $scratch run]]]
    list [catch {model::finish $handle} message] [string match {*the run failed*unknown name*} $message]
} -result {1 1}

test runner-missing-file {the runner fails on a missing parameter file} -body {
    lassign [run_program tclsh [file join $root model run.tcl] -params [file join $cases none.params] \
        -work [file join $scratch run]] code output
    list [expr {$code != 0}] [string match {*cannot read*} $output]
} -result {1 1}

test runner-bad-parameters {the runner fails when the model refuses its parameters} -body {
    lassign [run_program tclsh [file join $root model run.tcl] -params [file join $cases unknown_name.params] \
        -work [file join $scratch run]] code output
    list [expr {$code != 0}] [string match {*unknown name*} $output]
} -result {1 1}

test runner-unsettled {a record that ends before the residual settles prints no settling time} -body {
    lassign [run_program tclsh [file join $root model run.tcl] -params [file join $cases typical.params] \
        -work [file join $scratch run] -fast_us 0.6 -stop_us 1.6] code output
    list $code [regexp -line {^model_cancel_db = } $output] [regexp -line {^model_settle_us = } $output] \
        [string match {*does not settle*} $output]
} -result {0 1 0 1}

cleanupTests
