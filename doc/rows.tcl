# [[spec]] rows and [[corner]] entries of a sign-off configuration

# Blocks of one kind, each cut at the next table header so that a later
# [[bench]] or [[fault]] cannot lend its keys to the row before it
proc toml_blocks {path kind} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set blocks {}
    foreach match [regexp -all -inline -indices "(?n)^\\\[\\\[$kind\\\]\\\]\$" $text] {
        set start [expr {[lindex $match 1] + 1}]
        set rest [string range $text $start end]
        if {[regexp -indices {(?n)^\[} $rest next]} {
            set rest [string range $rest 0 [expr {[lindex $next 0] - 1}]]
        }
        lappend blocks "\n$rest"
    }
    return $blocks
}

# name, figure, bounds, unit, about, stretch, samples, corners, reason
proc read_rows {path} {
    set rows {}
    foreach body [toml_blocks $path spec] {
        set row [dict create min "" max "" unit "" about "" reason "" stretch false samples 0 corners {}]
        foreach key {name figure about unit reason} {
            if {[regexp "\n$key = \"(\[^\"\]*)\"" $body -> value]} {
                dict set row $key $value
            }
        }
        foreach key {min max samples} {
            if {[regexp "\n$key = (\[-0-9.eE+\]+)" $body -> value]} {
                dict set row $key $value
            }
        }
        if {[regexp {\ncorners = \[([^\]]*)\]} $body -> list]} {
            dict set row corners [regexp -all -inline {[^\s",]+} $list]
        }
        if {[regexp {\nstretch = true} $body]} {
            dict set row stretch true
        }
        lappend rows $row
    }
    return $rows
}

# name, process, vdd, temp and the passives' corners where set
proc read_corners {path} {
    set corners {}
    foreach body [toml_blocks $path corner] {
        set corner [dict create res "" cap ""]
        foreach key {name process res cap} {
            if {[regexp "\n$key = \"(\[^\"\]*)\"" $body -> value]} {
                dict set corner $key $value
            }
        }
        foreach key {vdd temp} {
            if {[regexp "\n$key = (\[-0-9.eE+\]+)" $body -> value]} {
                dict set corner $key $value
            }
        }
        lappend corners $corner
    }
    return $corners
}
