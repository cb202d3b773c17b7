# Writes doc/datasheet.rst from the last `signoff run` of signoff/kilnull.toml
# and of signoff/kilnull_desired.toml.
# Usage: tclsh doc/datasheet.tcl ?-values values.csv? ?-desired values.csv? ?-sweeps sweeps.csv? ?-pending file? ?-noise spec folder? ?-run words? ?-out datasheet.rst?

package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc rows.tcl]

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path] || [file isdirectory $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc is_number {value} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        return 0
    }
    return [expr {![catch {expr {$value - $value == 0}} same] && $same}]
}

# options
set options [dict create \
    -values [file join $root build signoff kilnull spec values.csv] \
    -desired [file join $root build signoff kilnull_desired spec values.csv] \
    -sweeps [file join $root doc sweeps.csv] \
    -pending [file join $root signoff pending] \
    -noise [file join $root build datasheet spec] \
    -run "the last ``signoff run`` of signoff/kilnull.toml and signoff/kilnull_desired.toml" \
    -out [file join $root doc datasheet.rst]]
if {[llength $argv] % 2} {
    fail "usage: tclsh doc/datasheet.tcl ?-values values.csv? ?-desired values.csv? ?-sweeps sweeps.csv? ?-pending file? ?-noise spec folder? ?-run words? ?-out datasheet.rst?"
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        fail "unknown option $name"
    }
    dict set options $name $value
}
set values_path [file normalize [dict get $options -values]]
set spec_folder [file dirname $values_path]
set desired_values_path [file normalize [dict get $options -desired]]
set desired_spec_folder [file dirname $desired_values_path]
set out_path [file normalize [dict get $options -out]]

# rows and corners
set limits_path [file join $root signoff kilnull.limits.toml]
set config_path [file join $root signoff kilnull.toml]
set desired_config_path [file join $root signoff kilnull_desired.toml]
foreach path [list $limits_path $config_path $desired_config_path] {
    read_text $path
}
set corners [read_corners $limits_path]
if {[llength $corners] == 0} {
    fail "$limits_path has no \[\[corner\]\]"
}
foreach corner $corners {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            fail "a corner of $limits_path has no $key"
        }
    }
    lappend corner_names [dict get $corner name]
}
set rows {}
foreach path [list $limits_path $config_path $desired_config_path] source {locked project project} \
    config {kilnull kilnull kilnull_desired} {
    foreach row [read_rows $path] {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            fail "a \[\[spec\]\] row of $path has no name or figure"
        }
        set name [dict get $row name]
        if {[info exists row_of($name)]} {
            fail "row $name is written twice"
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        if {[dict get $row stretch]} {
            set group stretch
        } elseif {$bench eq "model"} {
            set group model
        } else {
            set group $source
        }
        dict set row group $group
        dict set row bench $bench
        dict set row config $config
        set row_of($name) $row
        lappend rows $name
    }
}

# values of the two runs: row,where,value,unit,netlist; table.md beside each
# says which rows that run had
foreach run_values [list $values_path $desired_values_path] {
    set lines [split [string trim [read_text $run_values]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$run_values has an unexpected header"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            fail "$run_values line $number cannot be read: $line"
        }
        lassign $fields name where value unit netlist
        if {![info exists row_of($name)]} {
            fail "$run_values line $number names row $name, which no configuration has"
        }
        if {![is_number $value]} {
            fail "$run_values line $number: '$value' is not a finite number"
        }
        if {$unit ne [dict get $row_of($name) unit]} {
            fail "$run_values line $number gives $name in '$unit', and the row is in '[dict get $row_of($name) unit]'"
        }
        if {![regexp {^([^ ,]+)( |,|$)} $where -> corner] || $corner ni $corner_names} {
            fail "$run_values line $number: '$where' is at no corner of $limits_path"
        }
        if {$netlist ni {schematic configured layout}} {
            fail "$run_values line $number: unknown netlist '$netlist'"
        }
        lappend values($name) [list $value $where]
    }

    set table_path [file join [file dirname $run_values] table.md]
    set lines [split [string trim [read_text $table_path]] \n]
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        fail "$table_path has an unexpected header"
    }
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [split [string map {"\\|" \x01} $line] |]
        if {[llength $cells] != 10 || [string trim [lindex $cells 0]] ne "" || [string trim [lindex $cells end]] ne ""} {
            fail "$table_path line $number cannot be read: $line"
        }
        set about [string map {\x01 |} [string trim [lindex $cells 1]]]
        set status_in_run($about) [string trim [lindex $cells 8]]
    }
}

# pending rows: NAME:spec:ROW  reason
set pending_path [dict get $options -pending]
set number 0
foreach line [split [read_text $pending_path] \n] {
    incr number
    if {[string trim $line] eq ""} {
        continue
    }
    if {![regexp {^(\S+)\s\s+(\S.*)$} $line -> key reason]} {
        fail "$pending_path line $number cannot be read: $line"
    }
    set parts [split $key :]
    if {[llength $parts] < 2 || [lindex $parts 1] ne "spec"} {
        continue
    }
    foreach name $rows {
        if {![string match [lindex $parts 0] [dict get $row_of($name) config]]} {
            continue
        }
        if {[llength $parts] == 2 || [string match [lindex [split [lindex $parts 2] /] 0] $name]} {
            if {![info exists pending($name)]} {
                set pending($name) $reason
            }
        }
    }
}

# Netlists

# Drawn blocks that a run simulated from their extraction
proc extracted_blocks {folder} {
    set blocks {}
    foreach line [split [read_text [file join $folder cells.spice]] \n] {
        if {[regexp {^\* kilnull_(\S+), extracted by } $line -> name]} {
            lappend blocks $name
        }
    }
    return [lsort -unique $blocks]
}

proc netlist_text {blocks} {
    if {[llength $blocks] == 0} {
        return schematic
    }
    return "extracted: [join $blocks {, }]"
}

proc netlist_words {blocks} {
    if {[llength $blocks] == 0} {
        return "every block from its schematic"
    }
    set names [join [lrange $blocks 0 end-1] ", "]
    set names [expr {$names eq "" ? [lindex $blocks 0] : "$names and [lindex $blocks end]"}]
    return "$names extracted and the other blocks from their schematics"
}

# The spec folder of a bench's runs: slice_desired runs in its own configuration
proc bench_folder {bench} {
    if {$bench eq "slice_desired"} {
        return $::desired_spec_folder
    }
    return $::spec_folder
}

proc where_folder {bench where} {
    return [file join [bench_folder $bench] $bench [regsub -all {[^A-Za-z0-9_.+-]} $where _]]
}

proc row_netlist {name} {
    global row_of values
    set bench [dict get $row_of($name) bench]
    set found {}
    foreach entry $values($name) {
        lappend found [netlist_text [extracted_blocks [where_folder $bench [lindex $entry 1]]]]
    }
    set found [join [lsort -unique $found] "; "]
    if {$bench eq "model"} {
        return "model, characterised on $found"
    }
    return $found
}

# Judging

proc margin {name value} {
    global row_of
    set low [dict get $row_of($name) min]
    set high [dict get $row_of($name) max]
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The entry {value where} of least margin
proc worst_of {name entries} {
    set worst [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[margin $name [lindex $entry 0]] < [margin $name [lindex $worst 0]]} {
            set worst $entry
        }
    }
    return $worst
}

# Numbers keep the decimals that the bench printed
proc decimals {value} {
    if {[regexp {^[-+]?\d+\.(\d+)$} $value -> fraction]} {
        return [string length $fraction]
    }
    if {[regexp {^[-+]?\d+$} $value]} {
        return 0
    }
    return -1
}

proc shown {value places {sign ""}} {
    if {$places < 0} {
        return [format "%${sign}.4g" $value]
    }
    return [format "%${sign}.${places}f" $value]
}

proc limit_text {name} {
    global row_of
    set row $row_of($name)
    set unit [dict get $row unit]
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} {
        set text "$low to $high"
    } elseif {$low ne ""} {
        set text "at least $low"
    } else {
        set text "at most $high"
    }
    return [string trim "$text $unit"]
}

proc status_of {name} {
    global row_of values status_in_run pending
    set row $row_of($name)
    set about [expr {[dict get $row about] ne "" ? [dict get $row about] : $name}]
    if {[info exists values($name)]} {
        set worst [worst_of $name $values($name)]
        set status [expr {[margin $name [lindex $worst 0]] >= 0 ? "met" : "missed"}]
        if {![info exists status_in_run($about)]} {
            fail "row $name has values but is missing from the run's table.md"
        }
    } elseif {[info exists status_in_run($about)]} {
        set status "not measured"
    } else {
        set status "not in this run"
    }
    if {[info exists status_in_run($about)] && ![string match "$status*" $status_in_run($about)]} {
        fail "row $name is $status here and '$status_in_run($about)' in the run's table.md"
    }
    return $status
}

# Samples and conditions of a row's runs, in words
proc runs_text {name} {
    global values
    set samples {}
    set conditions {}
    foreach entry $values($name) {
        set where [lindex $entry 1]
        if {[regexp {sample (\d+)} $where -> sample]} {
            lappend samples $sample
        }
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $where] {
            dict lappend conditions $key $value
        }
    }
    set words {}
    dict for {key list} $conditions {
        lappend words "$key [join [lsort -unique -real $list] {, }]"
    }
    set samples [lsort -unique $samples]
    if {[llength $samples]} {
        lappend words "[llength $samples] samples"
    } else {
        lappend words "no mismatch"
    }
    return [join $words ", "]
}

# RST list-table

proc list_table {widths header body} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths]" ""]
    foreach cells [linsert $body 0 $header] {
        set first 1
        foreach cell $cells {
            lappend lines [string trimright "   [expr {$first ? "*" : " "}] - $cell"]
            set first 0
        }
    }
    lappend lines ""
    return [join $lines \n]
}

proc row_table {group} {
    global rows row_of values corner_names pending
    set body {}
    foreach name $rows {
        set row $row_of($name)
        if {[dict get $row group] ne $group} {
            continue
        }
        set status [status_of $name]
        set cells [list "[dict get $row about] (``$name``)" [limit_text $name]]
        if {[info exists values($name)]} {
            set places [decimals [lindex $values($name) 0 0]]
            foreach entry $values($name) {
                set places [expr {max($places, [decimals [lindex $entry 0]])}]
            }
            lappend cells [runs_text $name]
            foreach corner $corner_names {
                set here {}
                foreach entry $values($name) {
                    if {[regexp "^$corner\( |,|\$\)" [lindex $entry 1]]} {
                        lappend here $entry
                    }
                }
                if {[llength $here] == 0} {
                    lappend cells "not run"
                    continue
                }
                set value [lindex [worst_of $name $here] 0]
                lappend cells "[shown $value $places] ([shown [margin $name $value] $places +])"
            }
            lappend cells [lindex [worst_of $name $values($name)] 1] [row_netlist $name]
        } else {
            lappend cells "" {*}[lrepeat [llength $corner_names] ""] "" ""
        }
        if {[llength [dict get $row corners]] && [dict get $row reason] ne ""} {
            append status " ([dict get $row reason])"
        }
        if {[info exists pending($name)]} {
            append status ". Pending: $pending($name)"
        }
        lappend cells $status
        lappend body $cells
    }
    if {[llength $body] == 0} {
        fail "no row of group $group"
    }
    set header [list Row Limit Runs {*}$corner_names "Worst run" Netlist Status]
    set widths [list 24 9 10 {*}[lrepeat [llength $corner_names] 9] 9 14 14]
    return [list_table $widths $header $body]
}

# Slice testbench conditions

proc spice_value {text params} {
    set text [string tolower [string trim $text "{} "]]
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set expression ""
    while {$text ne ""} {
        if {[regexp {^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*} $text token mantissa suffix]} {
            append expression [expr {$mantissa * ($suffix eq "" ? 1.0 : [dict get $scales $suffix])}]
        } elseif {[regexp {^[a-z_]\w*} $text token]} {
            if {![dict exists $params $token]} {
                fail "the slice deck uses $token, which it does not set"
            }
            append expression [spice_value [dict get $params $token] $params]
        } elseif {[regexp {^[-+*/() ]} $text token]} {
            append expression $token
        } else {
            fail "cannot read '$text' in the slice deck"
        }
        set text [string range $text [string length $token] end]
    }
    if {[catch {expr $expression} number]} {
        fail "cannot evaluate '$expression' from the slice deck"
    }
    return $number
}

# Top-level elements, .param values and the stop time of a run deck
proc read_deck {path} {
    set elements [dict create]
    set params [dict create]
    set depth 0
    set control 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        set word [string tolower [lindex [split $line] 0]]
        if {$word eq ".control"} {
            set control 1
        } elseif {$word eq ".endc"} {
            set control 0
        } elseif {$control} {
            if {[regexp -nocase {^set\s+stop\s*=\s*(\S+)} $line -> stop]} {
                dict set params stop $stop
            }
        } elseif {$word eq ".subckt"} {
            incr depth
        } elseif {$word eq ".ends"} {
            incr depth -1
        } elseif {$depth > 0} {
            continue
        } elseif {$word eq ".param"} {
            foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} [string range $line 6 end]] {
                dict set params [string tolower $name] $value
            }
        } elseif {[regexp {^[a-z]} $word] && ![dict exists $elements $word]} {
            dict set elements $word $line
        }
    }
    return [list $elements $params]
}

# Arguments of an element's sin or pwl source, or else its value
proc element_fields {elements name path} {
    if {![dict exists $elements $name]} {
        fail "$path has no element $name"
    }
    set line [dict get $elements $name]
    if {[regexp -nocase {\m(sin|pwl)\s*\(?([^)]*)\)?\s*$} $line -> kind arguments]} {
        return [regexp -all -inline {\S+} $arguments]
    }
    return [list [lindex $line end]]
}

proc deck_conditions {folder} {
    set path [file join $folder run.sp]
    lassign [read_deck $path] elements params
    foreach key {release fast_end stop} {
        if {![dict exists $params $key]} {
            fail "$path sets no $key"
        }
        set $key [spice_value [dict get $params $key] $params]
    }
    foreach name {vdd vrip vrin vrqp vleak vclear rrip rleakp rleakn rclear cloadp} {
        set field($name) [element_fields $elements $name $path]
    }
    foreach name {rrip rleakp rleakn rclear cloadp} {
        set $name [spice_value [lindex $field($name) 0] $params]
    }

    # references and leakage
    lassign $field(vrip) i_mean i_amplitude frequency - - i_phase
    lassign $field(vrin) - n_amplitude
    lassign $field(vrqp) - - - - - q_phase
    lassign $field(vleak) - leak_amplitude - - - leak_phase
    foreach name {i_mean i_amplitude frequency i_phase n_amplitude q_phase leak_amplitude leak_phase} {
        if {[set $name] eq ""} {
            fail "$path: a sine source lacks its [string map {_ " "} $name]"
        }
        set $name [spice_value [set $name] $params]
    }
    set swing [expr {2.0 * abs($i_amplitude - $n_amplitude)}]
    set lag [expr {$i_phase - $q_phase}]
    set leak_current [expr {$leak_amplitude / ($rleakp + $rleakn)}]

    # constant supply and control edge
    if {[llength $field(vdd)] != 1} {
        fail "$path: the supply is not constant"
    }
    lassign [lrange $field(vclear) end-3 end] edge_start - edge_end
    set edge [expr {[spice_value $edge_end $params] - [spice_value $edge_start $params]}]

    set table {}
    lappend table [list "reference tones (refip, refin and refqp, refqn)" \
        [format "%g MHz, %g mVppd differential, %g V common mode, Q %g degrees %s I" \
            [expr {$frequency / 1e6}] [expr {$swing * 1e3}] $i_mean [expr {abs($lag)}] [expr {$lag >= 0 ? "after" : "before"}]]]
    lappend table [list "reference source" [format "%g Ohm per side" $rrip]]
    lappend table [list "leakage (strong tone)" \
        [format "%g uA per side, %g degrees from I, floating Thevenin source between rxp and rxn" \
            [expr {$leak_current * 1e6}] [expr {$leak_phase - $i_phase}]]]
    lappend table [list "receiver source resistance" [format "%g kOhm per side" [expr {$rleakp / 1e3}]]]
    lappend table [list "supply" "constant, the record starts from the operating point with clear high"]
    lappend table [list "clear" [format "high until %g us" [expr {$release * 1e6}]]]
    lappend table [list "fast" [format "high until %g us, then tracking to the end of the record at %g us" \
        [expr {$fast_end * 1e6}] [expr {$stop * 1e6}]]]
    lappend table [list "control edges" [format "%g ns through %g Ohm" [expr {$edge * 1e9}] $rclear]]
    lappend table [list "output load" [format "%g pF per side" [expr {$cloadp * 1e12}]]]
    return [list $table $release $fast_end]
}

# Release, end of the fast range and end of the record of another slice deck
proc deck_timing {folder} {
    set path [file join $folder run.sp]
    lassign [read_deck $path] elements params
    set timing {}
    foreach key {release fast_end stop leak_ua fast_on} {
        if {![dict exists $params $key]} {
            fail "$path sets no $key"
        }
        dict set timing $key [spice_value [dict get $params $key] $params]
    }
    return $timing
}

# Desired-tone figures from the post logs

set desired_figures {
    cancel_db dB "cancellation of the strong tone before the change, last 1 us of the fast range"
    switch_cancel_db dB "lowest cancellation of the strong tone from the change to the return, triangular 2 us windows"
    change_cost_db dB "cost of the change to that cancellation at the desired tone's worst phase, the row's figure"
    change_cost_1us_db dB "cost of the same change read on rectangular 1 us windows, for comparison"
    desired_loss_fast_db dB "loss of the desired tone in the last 1 us of the fast range against its level before the release, negative when louder"
    desired_loss_track_db dB "loss of the desired tone in the last 1 us of tracking against its level before the release, negative when louder"
    image_fast_db dB "how far the desired tone's image at 6 MHz lies below the desired tone, last 1 us of the fast range"
    image_track_db dB "how far the desired tone's image at 6 MHz lies below the desired tone, last 1 us of tracking"
    return_cancel_db dB "lowest cancellation of the strong tone after the return to the fast range, triangular 2 us windows"
    return_weight_step_mv mV "step of the weights (I and Q together) across the return, from their 1 us mean before it to their mean 2 to 3 us after it"
}

# The desired-tone post script prints nothing but figures, so any other line
# (an error message, for one) fails here rather than being skipped.
proc read_post_log {path names} {
    set figures [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value] || ![is_number $value]} {
            fail "$path line $number cannot be read as name = number: $line"
        }
        if {[dict exists $figures $name]} {
            fail "$path gives $name twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$path has no $name"
        }
    }
    return $figures
}

proc desired_table {} {
    global corner_names desired_figures
    set names {}
    foreach {name unit words} $desired_figures {
        lappend names $name
    }
    foreach corner $corner_names {
        set log($corner) [read_post_log [file join [where_folder slice_desired $corner] post.log] $names]
    }
    set body {}
    foreach {name unit words} $desired_figures {
        set cells [list "$words (``$name``)" $unit]
        foreach corner $corner_names {
            lappend cells [shown [dict get $log($corner) $name] [expr {$unit eq "mV" ? 3 : 2}]]
        }
        lappend body $cells
    }
    set widths [list 52 8 {*}[lrepeat [llength $corner_names] 12]]
    return [list_table $widths [list Figure Unit {*}$corner_names] $body]
}

# A README section's table and the paragraphs under it: the pins, and the
# conditions of the settling figure

proc readme_section {heading} {
    global root
    set path [file join $root README.md]
    if {![regexp "\n## $heading\n(.*?)\n## " [read_text $path] -> section]} {
        fail "$path has no section $heading"
    }
    set table {}
    set text {}
    foreach line [split [string trim $section] \n] {
        if {[string match |* $line]} {
            set cells {}
            foreach cell [lrange [split $line |] 1 end-1] {
                lappend cells [string trim $cell]
            }
            if {![regexp {^-+$} [lindex $cells 0]]} {
                lappend table $cells
            }
        } elseif {[string trim $line] ne ""} {
            lappend text [string trim $line]
        }
    }
    if {[llength $table] < 2 || [llength $text] == 0} {
        fail "$path: the section $heading has no table or no text"
    }
    return [list $table [join $text "\n\n"]]
}

# Model sweeps

proc read_sweeps {path} {
    set lines [lsearch -all -inline -not -glob [split [string trim [read_text $path]] \n] #*]
    if {[lindex $lines 0] ne "corner,sweep,leak_ua,leak_phase_deg,ref_vppd,cancel_db,settle_us"} {
        fail "$path has an unexpected header"
    }
    set sweeps [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 7 || [lindex $fields 1] ni {level phase amplitude}} {
            fail "$path line $number cannot be read: $line"
        }
        # a settling time of "none": the residual did not settle within the record
        foreach value [lrange $fields 2 end-1] {
            if {![is_number $value]} {
                fail "$path line $number: '$value' is not a finite number"
            }
        }
        if {[lindex $fields end] ne "none" && ![is_number [lindex $fields end]]} {
            fail "$path line $number: '[lindex $fields end]' is neither a settling time nor none"
        }
        dict lappend sweeps [lrange $fields 0 1] [lrange $fields 2 end]
    }
    return $sweeps
}

proc sweep_table {sweeps} {
    set axes {level {0 "leakage level" "uA per side"} phase {1 "leakage phase" "degrees from I"} amplitude {2 "reference amplitude" "Vppd"}}
    set body {}
    foreach sweep {level phase amplitude} {
        lassign [dict get $axes $sweep] column words unit
        set found 0
        dict for {key points} $sweeps {
            lassign $key corner kind
            if {$kind ne $sweep} {
                continue
            }
            set found 1
            set swept {}
            set cancel {}
            set settle {}
            foreach point $points {
                lappend swept [lindex $point $column]
                lappend cancel [lindex $point 3]
                lappend settle [lindex $point 4]
            }
            set lowest [lindex $points [lsearch -real -exact $cancel [tcl::mathfunc::min {*}$cancel]]]
            set settled [lsearch -all -inline -not -exact $settle none]
            set unsettled [expr {[llength $settle] - [llength $settled]}]
            if {[llength $settled]} {
                set settling [format "%.2f to %.2f us" [tcl::mathfunc::min {*}$settled] [tcl::mathfunc::max {*}$settled]]
            } else {
                set settling "none settled"
            }
            if {$unsettled} {
                append settling ", $unsettled not settled"
            }
            lappend body [list $words $corner \
                "[tcl::mathfunc::min {*}$swept] to [tcl::mathfunc::max {*}$swept] $unit ([llength $points] points)" \
                [format "%.2f dB at %s %s" [lindex $lowest 3] [lindex $lowest $column] $unit] \
                $settling]
        }
        if {!$found} {
            fail "the sweeps have no $sweep sweep"
        }
    }
    return [list_table {16 10 26 26 22} {Sweep Corner Range "Lowest cancellation" Settling} $body]
}

# Plot runs: tt without mismatch, or the first sample where there is none

proc plot_run {bench {spec_folder ""}} {
    if {$spec_folder eq ""} {
        set spec_folder [bench_folder $bench]
    }
    if {[file isdirectory [file join $spec_folder $bench tt]]} {
        return [list [file join $spec_folder $bench tt] "tt without mismatch"]
    }
    set samples [glob -nocomplain -directory [file join $spec_folder $bench] -types d tt_sample_*]
    if {[llength $samples] == 0} {
        fail "no run of bench $bench at tt under $spec_folder"
    }
    set first [lindex [lsort -command {apply {{a b} {
        expr {[lindex [split $a _] end] - [lindex [split $b _] end]}
    }}} $samples] 0]
    return [list $first "tt sample [lindex [split $first _] end]"]
}

proc figure {image caption} {
    global out_path
    if {![file exists [file join [file dirname $out_path] $image]]} {
        fail "$image is missing beside $out_path, so run doc/plots.py first"
    }
    return ".. figure:: $image\n   :width: 100%\n\n   $caption\n"
}

# Gather

lassign [readme_section "Ports of kilnull_slice"] pin_table pin_text
set settle_text [lindex [readme_section "Default bench conditions"] 1]
lassign [deck_conditions [where_folder slice tt]] conditions release fast_end
set sweeps [read_sweeps [dict get $options -sweeps]]

set report [file join [file dirname $spec_folder] report.json]
set desired_report [file join [file dirname $desired_spec_folder] report.json]
if {[file exists $report] && [file exists $desired_report]} {
    foreach path [list $report $desired_report] {
        if {![regexp {"verdict":\s*"(\w+)"} [read_text $path] -> verdict]} {
            fail "$path has no verdict"
        }
        lappend verdicts $verdict
    }
    set source "The figures below are from [dict get $options -run], which ended with SIGNOFF [lindex $verdicts 0] for signoff/kilnull.toml and SIGNOFF [lindex $verdicts 1] for signoff/kilnull_desired.toml."
} elseif {[file exists $report] || [file exists $desired_report]} {
    fail "one of $report and $desired_report is missing: the two configurations' runs go together"
} else {
    set source "The figures below are from single benches run with ``signoff sim``, not from a whole sign-off run, so some rows are marked as not in this run."
}

set binding 0
set met 0
set open {}
foreach name $rows {
    if {[dict get $row_of($name) group] eq "stretch"} {
        continue
    }
    incr binding
    if {[status_of $name] eq "met"} {
        incr met
    } else {
        lappend open "``$name`` ([status_of $name])"
    }
}
if {[llength $open]} {
    set tally "$met of $binding binding rows are met. The others are [join $open {, }]."
} else {
    set tally "All $binding binding rows are met."
}

set corner_body {}
foreach corner $corners {
    set passives [expr {[dict get $corner res] eq "" ? "typical" : "resistors [dict get $corner res], capacitors [dict get $corner cap]"}]
    lappend corner_body [list [dict get $corner name] [dict get $corner process] "[dict get $corner vdd] V" "[dict get $corner temp] C" $passives]
}

lassign [plot_run slice] slice_folder slice_where
lassign [plot_run vga] vga_folder vga_where
lassign [plot_run noise_spectrum [file normalize [dict get $options -noise]]] noise_folder noise_where
if {$slice_where ne "tt without mismatch"} {
    fail "the slice bench has no run without mismatch at tt"
}

# Document

set document {}
lappend document ".. Generated by doc/datasheet.tcl from the values of the last sign-off run. Do not edit by hand, run make datasheet."
lappend document {
kilnull datasheet
=================

kilnull is one receive path of an analog sign-data LMS canceller for IHP
SG13G2 full-duplex receivers. It removes the transmitter's leakage at the
receiver's baseband summing node, the virtual ground of the TIA. The circuit
is hand-written SPICE on the kit's sg13_hv devices.

How the loop works
------------------

The leakage reaches the TIA's virtual ground (rxp, rxn) through the receiver's
source resistance. Two Gilbert-cell VGAs take the I and Q reference tones,
which are copies of what the transmitter sends, scale them by the weights wi
and wq and inject their currents into the same node. What the TIA then puts
out on outp and outn is the residual, the part of the leakage that the VGAs
have not cancelled.

Each weight is held on an OTA-C integrator, and a chopper correlator drives
it. The correlator's limiter squares the reference, and the square wave drives
a passive mixer. The residual reaches the mixer through a coupling capacitor
and a source follower, so the mixer output is the residual multiplied by the
sign of the reference. The integrator moves its weight for as long as that
product has a mean, and it comes to rest when the residual holds nothing in
phase with its reference. With both loops at rest the leakage is nulled in I
and in Q. Because only the sign of the reference is used, the loop gain grows
with the reference amplitude rather than with its square.

Two CMOS inputs control the loop. While clear is high both weights are held at
zero. With fast high the integrators run in the fast range, which is used for
acquisition. With fast low they switch in larger capacitor and resistor values
and the loop tracks at a much lower rate. A change of range must keep what the
fast range acquired, and the rows under Tracking range and range change check
this. A change to tracking anneals: the rate falls to the tracking rate over
several microseconds, so that the ripple which a desired signal puts on the
weights in the fast range is not frozen into a weight error.

The correlator and the integrator's two cells (kilnull_integrator_ota and
kilnull_integrator_network) are drawn in Magic and simulated from their
extraction, with the fingers of each transistor merged. The bias block, the
VGAs and the TIA are simulated from their schematics.

Pins
----
}
lappend document [list_table {14 10 36 40} [lindex $pin_table 0] [lrange $pin_table 1 end]]
lappend document $pin_text
lappend document {
Operating conditions
--------------------

The rows run at these corners, except where a row's corner column says
not run.
}
lappend document [list_table {14 12 12 14 48} {Corner Process Supply Temperature Passives} $corner_body]
set weak [deck_timing [lindex [plot_run slice_weak] 0]]
set track [deck_timing [lindex [plot_run slice_track] 0]]
if {[dict get $track fast_on] != 0} {
    fail "the slice_track deck does not hold fast low"
}
set desired_folder [lindex [plot_run slice_desired] 0]
set desired [deck_timing $desired_folder]
lassign [read_deck [file join $desired_folder run.sp]] desired_elements desired_params
if {![dict exists $desired_params desired_ua]} {
    fail "the slice_desired deck sets no desired_ua"
}
set desired_ua [spice_value [dict get $desired_params desired_ua] $desired_params]
if {$desired_ua <= 0 || [dict get $desired leak_ua] <= 0} {
    fail "the slice_desired deck has no leakage or no desired tone"
}
if {![dict exists $desired_params return_at]} {
    fail "the slice_desired deck sets no return_at"
}
set return_at [spice_value [dict get $desired_params return_at] $desired_params]
if {$return_at <= [dict get $desired fast_end] || $return_at >= [dict get $desired stop]} {
    fail "the slice_desired deck returns to the fast range at [format %g [expr {$return_at * 1e6}]] us, outside its tracking range or its record"
}
lappend document [format {The slice testbenches drive the slice as below. The values are read from the
slice bench's deck as it ran at tt. The weak-tone bench (slice_weak) has %g uA
of leakage, releases clear at %g us, ends the fast range at %g us and the
record at %g us. The tracking bench (slice_track) holds fast low throughout,
releases clear at %g us and ends at %g us. The desired-tone bench
(slice_desired) is described with its figures under Range change with a
desired tone.
} [dict get $weak leak_ua] [expr {[dict get $weak release] * 1e6}] [expr {[dict get $weak fast_end] * 1e6}] \
    [expr {[dict get $weak stop] * 1e6}] [expr {[dict get $track release] * 1e6}] [expr {[dict get $track stop] * 1e6}]]
lappend document [list_table {30 70} {Condition Value} $conditions]
lappend document "
Results
-------

$source

Each corner column gives the worst run at that corner and, in brackets, its
margin to the limit in the limit's unit. A positive margin means that the limit
is met. Rows with samples were run with fixed-seed mismatch, and rows with
temperatures were run at each of them, so the corner shows the worst of those
runs. The Netlist column names the blocks that ran from their extraction, and
every other block ran from its schematic.

$tally

Specification
~~~~~~~~~~~~~
"
lappend document [row_table locked]
lappend document "$settle_text\n"
lappend document {Tracking range and range change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These rows are the project's own. The first two make sure that the tracking
range is really selected, and the last two that a range change keeps the
cancellation that the fast range reached.
}
lappend document [row_table project]

# the text says that one row judges change_cost_db and none the others
set judges {}
foreach name $rows {
    set figure [dict get $row_of($name) figure]
    if {[dict get $row_of($name) bench] ne "slice_desired"} {
        continue
    }
    if {$figure ne "slice_desired.change_cost_db"} {
        fail "row $name judges $figure, and the datasheet prints it for the record only"
    }
    lappend judges "``$name``"
}
if {[llength $judges] != 1} {
    fail "[llength $judges] rows judge slice_desired.change_cost_db, and the datasheet expects one"
}
lappend document [format {Range change with a desired tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The desired-tone bench (slice_desired) adds a tone of %g uA per side at 4 MHz
in series with the leakage, %.0f dB below it, and runs at each corner without
mismatch. It releases clear at %g us, ends the fast range at %g us, returns
to the fast range at %g us and ends the record at %g us. The change to
tracking anneals, and the loop then tracks until the return. The bench's post
script prints the figures below. Only ``change_cost_db`` is judged, by the row
%s above, and the others are printed for the record.
} $desired_ua [expr {20.0 * log10([dict get $desired leak_ua] / $desired_ua)}] \
    [expr {[dict get $desired release] * 1e6}] [expr {[dict get $desired fast_end] * 1e6}] \
    [expr {$return_at * 1e6}] [expr {[dict get $desired stop] * 1e6}] [lindex $judges 0]]
lappend document [desired_table]
lappend document {With a desired tone beside the leakage, the two-weight notch mirrors the
desired tone about the reference frequency (4 MHz to 6 MHz) unless the I and Q
loops have equal gain. In this slice the gains differ because the VGA's output
current is not linear in the weight. Its curve bends more at the strong tone's
I weight than at its Q weight, and most at ss_cold. The runs that show this
are in the design review, section Review of the range change on its records.
}
lappend document {Stretch goals
~~~~~~~~~~~~~

Stretch rows are printed and gate nothing.
}
lappend document [row_table stretch]
lappend document {Model
~~~~~

The real-number model takes its parameters from block testbenches at each
corner. Its rows compare the tracking range with the fast range and the model
with the transistors.
}
lappend document [row_table model]
lappend document {The model also sweeps the leakage level, the leakage phase and the reference
amplitude at each corner, far beyond what the transistor benches can afford.
The cancellation and settling below are in the fast range.
}
lappend document [sweep_table $sweeps]
set sweep_corners {}
foreach key [dict keys $sweeps] {
    if {[lindex $key 0] ni $sweep_corners} {
        lappend sweep_corners [lindex $key 0]
    }
}
set sweep_corners [expr {[llength $sweep_corners] > 1 ? "[join [lrange $sweep_corners 0 end-1] {, }] and [lindex $sweep_corners end]" : $sweep_corners}]
foreach sweep {level phase amplitude} words {"leakage level" "leakage phase" "reference amplitude"} {
    lappend document [figure kilnull_sweep_$sweep.png \
        "Fast-range cancellation and settling against the $words, from the real-number model at $sweep_corners, one line per corner."]
}
lappend document "Waveforms and spectra
---------------------
"
lappend document [figure kilnull_acquisition.png \
    "Residual and weights of the slice bench at $slice_where, with [netlist_words [extracted_blocks $slice_folder]]. clear is released at [format %g [expr {$release * 1e6}]] us and the fast range ends at [format %g [expr {$fast_end * 1e6}]] us. The residual is the one-cycle amplitude of the differential TIA output at the reference frequency."]
lappend document [figure kilnull_vga_spectrum.png \
    "Two-tone spectrum at the TIA output of one VGA at plus and at minus full-scale weight, from the vga bench at $vga_where, with [netlist_words [extracted_blocks $vga_folder]]. Levels are relative to the larger tone."]
lappend document [figure kilnull_noise.png \
    "Input-referred differential noise current at the TIA node with both weights at full scale, from the noise_spectrum bench (signoff/datasheet/kilnull_datasheet.toml, the noise bench's circuit with a swept analysis) at $noise_where, with [netlist_words [extracted_blocks $noise_folder]]. It is an estimate from .noise at the DC operating point, where the correlators do not switch."]
lappend document "Layout
------
"
lappend document [figure kilnull_correlator.png "The correlator (kilnull_correlator), drawn in Magic."]
lappend document [figure kilnull_integrator.png "The integrator's two cells, kilnull_integrator_ota and kilnull_integrator_network, drawn in Magic."]

set handle [open $out_path w]
puts -nonewline $handle "[string trimright [join $document \n]]\n"
close $handle
puts "datasheet: [llength $rows] rows written to $out_path"
