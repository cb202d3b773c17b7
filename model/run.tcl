# Slice model run and its figures
# Usage: tclsh model/run.tcl -params FILE -work DIR ?-leak_ua 32? ?-leak_phase_deg 30?
#        ?-ref_vppd 0.4? ?-release_us 1.0? ?-fast_us 3.0? ?-stop_us 4.0? ?-dt_ps 250?

source [file join [file dirname [file normalize [info script]]] .. measure waves.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources [list \
        [file join $root model kilnull_slice_model.sv] \
        [file join $root model kilnull_slice_run.sv]]
    variable defaults {
        leak_ua 32 leak_phase_deg 30 ref_vppd 0.4
        release_us 1.0 fast_us 3.0 stop_us 4.0 dt_ps 250
    }
    variable tone 5e6
    variable step 10e-9
}

# Compile the model into work, unless a build there is newer than every source
proc model::build {work} {
    variable sources
    file mkdir $work
    set image [file join $work kilnull_slice_run.vvp]
    if {[file exists $image]} {
        set fresh 1
        foreach source $sources {
            if {[file mtime $source] >= [file mtime $image]} {
                set fresh 0
            }
        }
        if {$fresh} {
            return $image
        }
    }
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
        file delete -force $image
        error "model: compile failed\n$output"
    }
    if {![file exists $image]} {
        error "model: iverilog wrote no $image"
    }
    return $image
}

# Options with defaults filled in, every value a number
proc model::options {given} {
    variable defaults
    set options $defaults
    dict for {name value} $given {
        if {$name ni {params work} && ![dict exists $defaults $name]} {
            error "model: unknown option $name"
        }
        dict set options $name $value
    }
    foreach name {params work} {
        if {![dict exists $options $name] || [dict get $options $name] eq ""} {
            error "model: option $name is required"
        }
    }
    dict for {name value} $options {
        if {$name ni {params work} && ![string is double -strict $value]} {
            error "model: $name must be a number, not '$value'"
        }
    }
    if {![file readable [dict get $options params]]} {
        error "model: cannot read [dict get $options params]"
    }
    return $options
}

# vvp's arguments for a run that writes its record to the given path
proc model::arguments {options record} {
    set arguments [list +params=[file normalize [dict get $options params]] +record=$record]
    foreach name {leak_ua leak_phase_deg ref_vppd release_us fast_us stop_us dt_ps} {
        lappend arguments +$name=[dict get $options $name]
    }
    return $arguments
}

# Run the model once; returns the path of its record
proc model::simulate {options} {
    set work [dict get $options work]
    set image [model::build $work]
    set record [file join $work model.dat]
    file delete -force $record
    if {[catch {exec vvp -n $image {*}[model::arguments $options $record] 2>@1} output]} {
        error "model: the run failed\n$output"
    }
    if {![file exists $record]} {
        error "model: the run wrote no record\n$output"
    }
    return $record
}

# Start a run in the background, with its record named for it in the work
# folder, so that several runs can share one image; model::finish waits for it
proc model::start {name given} {
    set options [model::options $given]
    set work [dict get $options work]
    set image [model::build $work]
    set record [file join $work $name.dat]
    set log [file join $work $name.log]
    file delete -force $record $log
    set pipe [open |[list vvp -n $image {*}[model::arguments $options $record] >$log 2>@1] w]
    return [list $pipe $record $log $options]
}

# Wait for a run from model::start; returns its figures as model::run does
proc model::finish {handle} {
    lassign $handle pipe record log options
    set status [catch {close $pipe} message]
    set output ""
    if {[file readable $log]} {
        set in [open $log r]
        set output [read $in]
        close $in
    }
    if {$status} {
        error "model: the run failed\n$message\n$output"
    }
    if {![file exists $record]} {
        error "model: the run wrote no record\n$output"
    }
    return [model::figures $options $record]
}

# Figures of a run's record, from its options' release and stop times
proc model::figures {options record} {
    set release [expr {1e-6 * [dict get $options release_us]}]
    set stop [expr {1e-6 * [dict get $options stop_us]}]
    return [model::measure $record $release $stop]
}

# Figures of a record, in mV, dB and us
proc model::measure {record release stop} {
    variable tone
    variable step
    set period [expr {1.0 / $tone}]
    set table [waves::read_table $record]
    foreach name {time outd wi wq} {
        if {![dict exists $table $name]} {
            error "model: column $name is missing from $record"
        }
    }
    set times [dict get $table time]
    set outd [dict get $table outd]

    set uncancelled [waves::cycle_amplitude $times $outd $tone [expr {$release - 3 * $period}] $release]
    set residual [waves::cycle_amplitude $times $outd $tone [expr {$stop - 3 * $period}] $stop]
    if {!($uncancelled > 0) || !($residual > 0)} {
        error "model: zero amplitude (uncancelled $uncancelled V, residual $residual V)"
    }
    set figures [dict create \
        model_uncancelled_mv [expr {1e3 * $uncancelled}] \
        model_residual_mv [expr {1e3 * $residual}] \
        model_cancel_db [expr {20.0 * log10($uncancelled / $residual)}]]

    # A residual that has not settled by the end has no settling time.
    set track [waves::sliding_amplitude $times $outd $tone $release $stop $step]
    if {[catch {waves::settle_time $track $residual 1.0 $release} settle]} {
        if {![string match *never\ settles* $settle]} {
            error $settle
        }
    } else {
        dict set figures model_settle_us [expr {1e6 * $settle}]
    }
    return $figures
}

# One run with a dict of options (params and work, and any of the defaults);
# returns a dict of figures
proc model::run {given} {
    set options [model::options $given]
    return [model::figures $options [model::simulate $options]]
}

proc model::main {arguments} {
    if {[llength $arguments] % 2 != 0} {
        puts stderr "model: options come in pairs, such as -params FILE -work DIR"
        exit 2
    }
    set given [dict create]
    foreach {flag value} $arguments {
        if {![string match -* $flag]} {
            puts stderr "model: '$flag' is not an option"
            exit 2
        }
        dict set given [string range $flag 1 end] $value
    }
    if {[catch {model::run $given} figures]} {
        puts stderr $figures
        exit 1
    }
    foreach {name format} {
        model_uncancelled_mv %.3f model_residual_mv %.4f model_cancel_db %.2f model_settle_us %.3f
    } {
        if {[dict exists $figures $name]} {
            puts [format "%s = $format" $name [dict get $figures $name]]
        } else {
            puts "model: the residual does not settle within 1 dB by the end of the record, so $name is not printed"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model::main $argv
}
