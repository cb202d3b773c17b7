package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set script [file join $root doc datasheet.tcl]
source [file join $root doc rows.tcl]
set scratch [makeDirectory datasheet_scratch]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set abouts {}
set benches {}
foreach path [list [file join $root signoff kilnull.limits.toml] [file join $root signoff kilnull.toml] \
        [file join $root signoff kilnull_desired.toml]] {
    foreach row [read_rows $path] {
        dict set abouts [dict get $row name] [dict get $row about]
        dict set benches [dict get $row name] [lindex [split [dict get $row figure] .] 0]
    }
}

# slice deck as signoff writes it, reduced to what the conditions need
set slice_deck {* run at tt, 3.3 V, 27 C
.param vdd=3.3
.include cells.spice
.subckt kilnull_slice vdd vss refip refin refqp refqn rxp rxn outp outn fast clear
c1 rxp vss 60f
.ends
.param leak_ua=32 release=1.8u fast_on=1 fast_end=4.8u
vdd vdd 0 {vdd}
vrip rip 0 sin(1.5 0.1 5meg 0 0 0)
vrin rin 0 sin(1.5 -0.1 5meg 0 0 0)
vrqp rqp 0 sin(1.5 0.1 5meg 0 0 -90)
vrqn rqn 0 sin(1.5 -0.1 5meg 0 0 -90)
rrip rip refip 500
vleak leakp leakn sin(0 {4e-3*leak_ua} 5meg 0 0 30)
rleakp leakp rxp 2k
rleakn leakn rxn 2k
vclear clearsrc 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rclear clearsrc clear 100
xdut vdd 0 refip refin refqp refqn rxp rxn outp outn fast clear kilnull_slice
cloadp outp 0 0.3p
.control
set stop = 6.6u
.endc
.end
}

# slice_desired post logs, every figure different at every corner
set desired_logs {}
foreach corner {tt ss_cold ff_hot} offset {0 1 2} {
    set text "ready_vcore_error_pct = 0.002\nready_vwcm_error_pct = 0.005\nuncancelled_mv = 618.185\ndesired_mv = 61.968\n"
    foreach {name base} {cancel_db 65.37 switch_cancel_db 49.59 change_cost_db 18.22 switch_cancel_1us_db 40.45
            change_cost_1us_db 24.91 track_cancel_db 68.82 desired_loss_fast_db 1.08 desired_loss_track_db -0.01
            image_fast_db 33.76 image_track_db 47.18 return_cancel_db 40.36} {
        append text [format "%s = %.2f\n" $name [expr {$base + 1.11 * $offset}]]
    }
    append text [format "return_weight_step_mv = %.3f\n" [expr {0.346 + 0.101 * $offset}]]
    dict set desired_logs $corner $text
}

set extracted_cells "* The cells of bench slice\n* kilnull_correlator, extracted by the project\n* kilnull_correlator\n* kilnull_bias\n"
set schematic_cells "* The cells of bench vga\n* kilnull_bias\n* kilnull_vga\n"

# A run folder: values.csv, table.md with each row's status, the run
# folders' cells and the slice deck, for the slice configuration (spec) and
# the desired-tone configuration (desired_spec, slice_desired's rows); sweeps,
# pending list and pictures beside
proc write_run {name lines statuses} {
    global scratch abouts benches slice_deck extracted_cells schematic_cells desired_logs
    set spec [file join $scratch $name spec]
    set desired [file join $scratch $name desired_spec]
    file delete -force [file join $scratch $name]
    set tables {}
    foreach folder [list $spec $desired] {
        dict set tables $folder "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        dict set csvs $folder "row,where,value,unit,netlist\n"
    }
    dict for {row status} $statuses {
        set folder [expr {[dict get $benches $row] eq "slice_desired" ? $desired : $spec}]
        dict append tables $folder "| [dict get $abouts $row] | limit | 0 | unit | tt | 0 | 0 | $status |\n"
    }
    foreach line $lines {
        lassign [split $line ,] row where
        set bench [dict get $benches $row]
        set base [expr {$bench eq "slice_desired" ? $desired : $spec}]
        dict append csvs $base "$line\n"
        set folder [file join $base $bench [regsub -all {[^A-Za-z0-9_.+-]} $where _]]
        write_file [file join $folder cells.spice] [expr {$bench eq "vga" ? $schematic_cells : $extracted_cells}]
    }
    foreach folder [list $spec $desired] {
        write_file [file join $folder table.md] [dict get $tables $folder]
        write_file [file join $folder values.csv] [dict get $csvs $folder]
    }
    write_file [file join $spec slice tt run.sp] $slice_deck
    write_file [file join $spec slice tt cells.spice] $extracted_cells
    write_file [file join $spec slice_weak tt_sample_1 run.sp] [string map {leak_ua=32 leak_ua=3.2 release=3u release=1.8u fast_end=6u fast_end=4.8u} $slice_deck]
    write_file [file join $spec slice_weak tt_sample_1 cells.spice] $extracted_cells
    write_file [file join $spec slice_track tt run.sp] [string map {release=3u release=1.8u fast_on=1 fast_on=0} $slice_deck]
    write_file [file join $spec slice_track tt cells.spice] $extracted_cells
    write_file [file join $desired slice_desired tt run.sp] [string map {leak_ua=32 "leak_ua=32 desired_ua=3.2" release=1.8u release=2u
        fast_end=4.8u "fast_end=4.4u return_at=22.4u" 6.6u 25.4u} $slice_deck]
    write_file [file join $desired slice_desired tt cells.spice] $extracted_cells
    dict for {corner text} $desired_logs {
        write_file [file join $desired slice_desired $corner post.log] $text
    }
    write_file [file join $spec vga tt cells.spice] $schematic_cells
    write_file [file join $scratch $name noise_spec noise_spectrum tt_sample_2 cells.spice] $extracted_cells
    write_file [file join $scratch $name noise_spec noise_spectrum tt_sample_1 cells.spice] $extracted_cells
    set sweeps "corner,sweep,leak_ua,leak_phase_deg,ref_vppd,cancel_db,settle_us\n"
    foreach sweep {level phase amplitude} {
        append sweeps "tt,$sweep,32,30,0.4,61.5,1.1\ntt,$sweep,16,90,0.2,58.25,1.4\n"
    }
    write_file [file join $scratch $name sweeps.csv] $sweeps
    write_file [file join $scratch $name pending] "kilnull:spec:track_ratio  the model is not built yet\nmodel  the model is not built yet\n"
    foreach picture {acquisition vga_spectrum noise sweep_level sweep_phase sweep_amplitude correlator integrator} {
        write_file [file join $scratch $name doc kilnull_$picture.png] ""
    }
    return [file join $scratch $name]
}

# Run the generator on a run folder; returns {exit-code output datasheet}
proc generate {folder {values ""}} {
    global script
    if {$values eq ""} {
        set values [file join $folder spec values.csv]
    }
    set out [file join $folder doc datasheet.rst]
    file delete $out
    set status [catch {exec tclsh $script -values $values -desired [file join $folder desired_spec values.csv] \
        -sweeps [file join $folder sweeps.csv] \
        -pending [file join $folder pending] -noise [file join $folder noise_spec] -out $out 2>@1} output]
    set text [expr {[file exists $out] ? [read_file $out] : ""}]
    return [list $status $output $text]
}

# The cell of a row's table line under a column: Row Limit Runs tt ss_cold ff_hot ...
proc cell {text row column} {
    set lines [split $text \n]
    set start [lsearch -glob $lines "*(``$row``)"]
    if {$start < 0} {
        return "no row $row"
    }
    set item [lindex $lines [expr {$start + $column}]]
    return [string trim [string range $item [expr {[string first - $item] + 1}] end]]
}

set samples {
    cancel_strong,tt sample 1,52.32,dB,schematic
    cancel_strong,tt sample 2,46.54,dB,schematic
    cancel_strong,ss_cold sample 1,45.35,dB,schematic
    cancel_strong,ss_cold sample 2,49.1,dB,schematic
    settle,tt sample 1,0.79,us,schematic
    settle,tt sample 2,1.07,us,schematic
    vga_im3,tt sample 1,-68.40,dBc,schematic
    tia_pm_dm,tt temp=-40,58.2,deg,schematic
    tia_pm_dm,tt temp=27,61.57,deg,schematic
    tia_pm_dm,tt temp=85,60.1,deg,schematic
}
set samples [lmap line [split [string trim $samples] \n] {string trim $line}]
set statuses {cancel_strong {met on the schematic} settle {met on the schematic} vga_im3 {met on the schematic}
    tia_pm_dm {met on the schematic} track_ratio {not measured}}

test datasheet-value-and-margin {the worst sample at each corner and its margin} -body {
    lassign [generate [write_run good $samples $statuses]] code output text
    list $code [cell $text cancel_strong 3] [cell $text cancel_strong 4] [cell $text cancel_strong 5] [cell $text settle 3]
} -result {0 {46.54 (+21.54)} {45.35 (+20.35)} {not run} {1.07 (+0.93)}}

test datasheet-both-orders {the worst does not depend on the order of the samples} -body {
    lassign [generate [write_run reversed [lreverse $samples] $statuses]] code output text
    list $code [cell $text cancel_strong 3] [cell $text cancel_strong 6] [cell $text settle 3]
} -result {0 {46.54 (+21.54)} {ss_cold sample 1} {1.07 (+0.93)}}

test datasheet-conditions {a row run at several temperatures shows the worst of them} -body {
    lassign [generate [write_run temperatures $samples $statuses]] code output text
    list $code [cell $text tia_pm_dm 2] [cell $text tia_pm_dm 3] [cell $text tia_pm_dm 6]
} -result {0 {temp -40, 27, 85, no mismatch} {58.20 (+13.20)} {tt temp=-40}}

test datasheet-first-line {the datasheet says that it is generated} -body {
    lassign [generate [write_run first $samples $statuses]] code output text
    list $code [string match ".. Generated by doc/datasheet.tcl *Do not edit by hand*" [lindex [split $text \n] 0]]
} -result {0 1}

test datasheet-settle-conditions {the paragraph under the README's bench conditions stands after the specification rows} -body {
    lassign [generate [write_run settling $samples $statuses]] code output text
    regexp {\n## Default bench conditions\n.*?\n\n([^|\n][^\n]*)\n} [read_file [file join $root README.md]] -> paragraph
    set at [string first "\n$paragraph\n" $text]
    list $code [expr {[string length $paragraph] > 0}] \
        [expr {[string first "\nSpecification\n" $text] < $at && $at < [string first "\nTracking range and range change\n" $text]}]
} -result {0 1 1}

test datasheet-netlist-and-pending {netlists from the cells files, pending reasons and the deck's conditions} -body {
    lassign [generate [write_run details $samples $statuses]] code output text
    list $code [cell $text cancel_strong 7] [cell $text vga_im3 7] [cell $text track_ratio 8] \
        [string match "*32 uA per side, 30 degrees from I*" $text] [string match "*high until 1.8 us*" $text] \
        [string match "*noise_spectrum bench (*) at tt sample 1,*" $text] \
        [string match "*adds a tone of 3.2 uA per side at 4 MHz*releases clear at 2 us, ends the fast range at 4.4 us*" $text]
} -result {0 {extracted: correlator} schematic {not measured. Pending: the model is not built yet} 1 1 1 1}

test datasheet-missed {a row below its limit is shown as missed} -body {
    set lines [linsert $samples 0 {cancel_strong,ff_hot sample 1,21.5,dB,schematic}]
    lassign [generate [write_run missed $lines [dict replace $statuses cancel_strong missed]]] code output text
    list $code [cell $text cancel_strong 5] [cell $text cancel_strong 8]
} -result {0 {21.50 (-3.50)} missed}

test datasheet-desired-run {the desired-tone row comes from its own configuration's values, with its pending reason} -body {
    set lines [linsert $samples 0 {range_change_desired,tt,10.23,dB,schematic} {range_change_desired,ss_cold,13.67,dB,schematic}]
    set folder [write_run desiredrun $lines [dict replace $statuses range_change_desired missed]]
    write_file [file join $folder pending] "kilnull_desired:spec:range_change_desired  the kick at the join\nkilnull:spec:track_ratio  the model is not built yet\n"
    lassign [generate $folder] code output text
    list $code [cell $text range_change_desired 3] [cell $text range_change_desired 4] \
        [string match "*Pending: the kick at the join*" [regsub -all {\s+} $text " "]] \
        [file exists [file join $folder desired_spec values.csv]] \
        [string match "*range_change_desired*" [read_file [file join $folder spec values.csv]]]
} -result {0 {10.23 (-0.23)} {13.67 (-3.67)} 1 1 0}

test datasheet-desired-missing {a missing desired-tone values file fails} -body {
    set folder [write_run desiredmissing $samples $statuses]
    file delete [file join $folder desired_spec values.csv]
    lassign [generate $folder] code output text
    list $code [string match "*cannot read*desired_spec/values.csv*" $output] $text
} -result {1 1 {}}

test datasheet-missing {a missing values file fails} -body {
    set folder [write_run missing $samples $statuses]
    lassign [generate $folder [file join $folder spec none.csv]] code output text
    list $code [string match "*cannot read*none.csv*" $output] $text
} -result {1 1 {}}

test datasheet-garbled {a garbled line fails} -body {
    lassign [generate [write_run garbled [linsert $samples 2 {cancel_strong,tt sample 3,n/a,dB,schematic}] $statuses]] code output text
    list $code [string match "*line 4*n/a*" $output] $text
} -result {1 1 {}}

test datasheet-short-line {a line with a field missing fails} -body {
    lassign [generate [write_run short [linsert $samples 1 {cancel_strong,tt sample 3,47.0,dB}] $statuses]] code output text
    list $code [string match "*line 3 cannot be read*" $output]
} -result {1 1}

test datasheet-disagrees {a status that differs from table.md fails} -body {
    lassign [generate [write_run disagree $samples [dict replace $statuses settle missed]]] code output text
    list $code [string match "*settle is met here*" $output]
} -result {1 1}

test datasheet-no-deck {a run without the slice deck fails} -body {
    set folder [write_run nodeck $samples $statuses]
    file delete [file join $folder spec slice tt run.sp]
    lassign [generate $folder] code output text
    list $code [string match "*cannot read*run.sp*" $output]
} -result {1 1}

test datasheet-no-desired-tone {a desired-tone deck without its tone fails} -body {
    set folder [write_run nodesired $samples $statuses]
    write_file [file join $folder desired_spec slice_desired tt run.sp] $slice_deck
    lassign [generate $folder] code output text
    list $code [string match "*slice_desired deck sets no desired_ua*" $output]
} -result {1 1}

test datasheet-desired-figures {the desired-tone figures land under their corners, and the text gives the return} -body {
    lassign [generate [write_run desired $samples $statuses]] code output text
    list $code [cell $text cancel_db 1] [cell $text cancel_db 2] [cell $text change_cost_db 3] [cell $text desired_loss_track_db 2] \
        [cell $text image_track_db 4] [cell $text return_weight_step_mv 1] [cell $text return_weight_step_mv 4] \
        [string match "*returns to the fast range at 22.4 us and ends the record at 25.4 us.*" [regsub -all {\s+} $text " "]] \
        [string match "*Only ``change_cost_db`` is judged, by the row ``range_change_desired`` above*" [regsub -all {\s+} $text " "]]
} -result {0 dB 65.37 19.33 -0.01 49.40 mV 0.548 1 1}

test datasheet-desired-no-log {a corner without its post.log fails} -body {
    set folder [write_run nolog $samples $statuses]
    file delete [file join $folder desired_spec slice_desired ss_cold post.log]
    lassign [generate $folder] code output text
    list $code [string match "*cannot read *slice_desired/ss_cold/post.log*" $output] $text
} -result {1 1 {}}

test datasheet-desired-no-figure {a post.log without a figure fails} -body {
    set folder [write_run nofigure $samples $statuses]
    set path [file join $folder desired_spec slice_desired ff_hot post.log]
    write_file $path [regsub {image_track_db = [^\n]*\n} [read_file $path] ""]
    lassign [generate $folder] code output text
    list $code [string match "*slice_desired/ff_hot/post.log has no image_track_db*" $output] $text
} -result {1 1 {}}

test datasheet-desired-garbled {a post.log line that is not name = number fails} -body {
    set folder [write_run garbledlog $samples $statuses]
    set path [file join $folder desired_spec slice_desired tt post.log]
    write_file $path [string map {"image_fast_db = 33.76" "image_fast_db = n/a"} [read_file $path]]
    lassign [generate $folder] code output text
    list $code [string match "*slice_desired/tt/post.log line 13 cannot be read*image_fast_db = n/a*" $output] $text
} -result {1 1 {}}

test datasheet-desired-message {a message line in a post.log fails} -body {
    set folder [write_run messagelog $samples $statuses]
    set path [file join $folder desired_spec slice_desired ss_cold post.log]
    write_file $path "[read_file $path]slice: column wq is missing from slice.dat\n"
    lassign [generate $folder] code output text
    list $code [string match "*slice_desired/ss_cold/post.log line 17 cannot be read*" $output]
} -result {1 1}

test datasheet-desired-no-return {a desired-tone deck without its return fails} -body {
    set folder [write_run noreturn $samples $statuses]
    set path [file join $folder desired_spec slice_desired tt run.sp]
    write_file $path [string map {" return_at=22.4u" ""} [read_file $path]]
    lassign [generate $folder] code output text
    list $code [string match "*slice_desired deck sets no return_at*" $output]
} -result {1 1}

test datasheet-no-sweeps {missing sweeps fail} -body {
    set folder [write_run nosweeps $samples $statuses]
    file delete [file join $folder sweeps.csv]
    lassign [generate $folder] code output text
    list $code [string match "*cannot read*sweeps.csv*" $output]
} -result {1 1}

test datasheet-sweeps-unsettled {a sweep point that did not settle is counted, after a comment line} -body {
    set folder [write_run unsettled $samples $statuses]
    set sweeps "# generated by the sweeps\ncorner,sweep,leak_ua,leak_phase_deg,ref_vppd,cancel_db,settle_us\n"
    foreach sweep {level phase amplitude} {
        append sweeps "tt,$sweep,32,30,0.4,61.5,1.1\ntt,$sweep,16,90,0.2,58.25,none\n"
    }
    write_file [file join $folder sweeps.csv] $sweeps
    lassign [generate $folder] code output text
    list $code [string match "*1.10 to 1.10 us, 1 not settled*" $text]
} -result {0 1}

test datasheet-sweeps-garbled-settling {a settling time that is neither a number nor none fails} -body {
    set folder [write_run badsettle $samples $statuses]
    write_file [file join $folder sweeps.csv] "corner,sweep,leak_ua,leak_phase_deg,ref_vppd,cancel_db,settle_us\ntt,level,32,30,0.4,61.5,soon\n"
    lassign [generate $folder] code output text
    list $code [string match "*neither a settling time nor none*" $output]
} -result {1 1}

cleanupTests
