# Merges the fingers of a Magic-extracted netlist for the slice simulations.
# Usage: tclsh layout/merge.tcl extracted.spice merged.spice
#
# Magic writes every drawn finger as a transistor of its own, which made the
# slice transient about three times slower. Fingers with the same terminals,
# model and length become one transistor with their widths, junctions and
# finger counts summed, which is how the schematic writes them and how the
# kit's mismatch model scales. Capacitors, resistors and every other line are
# kept as they are.

proc value_of {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number unit]} {
        if {$unit eq ""} {
            return $number
        }
        return [expr {$number * [dict get $scale $unit]}]
    }
    error "merge: '$text' is not a number"
}

proc read_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc merge {source target} {
    set output {}
    set order {}
    set mos_models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    set merged 0
    set kept 0

    foreach line [read_lines $source] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6 || ![string match -nocase x* [lindex $fields 0]]
                || [lsearch -exact $mos_models [lindex $fields 5]] < 0} {
            lappend output [list line $line]
            continue
        }
        lassign $fields name drain gate source bulk model
        set params [dict create ng 1 ad 0 as 0 pd 0 ps 0]
        foreach pair [lrange $fields 6 end] {
            if {![regexp {^([^=]+)=(.*)$} $pair -> key text]} {
                error "merge: cannot read '$pair' in $name"
            }
            dict set params [string tolower $key] $text
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "merge: $name has no $key"
            }
        }
        if {[dict exists $params m]} {
            error "merge: $name has a multiplier, which the merge does not expect"
        }
        set extra {}
        dict for {param text} $params {
            if {$param ni {w l ng ad as pd ps}} {
                lappend extra "$param=$text"
            }
        }

        # drain and source are interchangeable between fingers
        set ends [lsort [list $drain $source]]
        set key [list $ends $gate $bulk $model [value_of [dict get $params l]]]
        if {![info exists group($key)]} {
            set group($key) [dict create name $name drain $drain source $source gate $gate \
                bulk $bulk model $model l [dict get $params l] w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0 \
                extra $extra]
            lappend output [list group $key]
            incr kept
        } else {
            incr merged
        }
        foreach field {w ad as pd ps} {
            dict set group($key) $field [expr {[dict get $group($key) $field] + [value_of [dict get $params $field]]}]
        }
        dict set group($key) ng [expr {[dict get $group($key) ng] + int([value_of [dict get $params ng]])}]
    }

    set handle [open $target w]
    puts $handle "* fingers merged by layout/merge.tcl from [file tail $source]"
    foreach entry $output {
        lassign $entry kind content
        if {$kind eq "line"} {
            puts $handle $content
            continue
        }
        set device $group($content)
        set text [format "%s %s %s %s %s %s w=%g l=%s ng=%d ad=%g as=%g pd=%g ps=%g" \
            [dict get $device name] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device bulk] [dict get $device model] \
            [dict get $device w] [dict get $device l] [dict get $device ng] \
            [dict get $device ad] [dict get $device as] [dict get $device pd] [dict get $device ps]]
        puts $handle [join [concat [list $text] [dict get $device extra]] " "]
    }
    close $handle
    puts "merge: $target holds $kept transistors, $merged fingers merged into them"
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/merge.tcl extracted.spice merged.spice"
    exit 2
}
if {[catch {merge {*}$argv} message]} {
    puts stderr $message
    exit 1
}
