# Runs every *.test file under tests/ and prints one closing line.
# A file that crashes or prints no tcltest summary counts as failed.

set root [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

foreach path [lsort [glob -nocomplain -directory $root -- */*.test]] {
    set name [file join [file tail [file dirname $path]] [file tail $path]]
    set status [catch {exec tclsh $path 2>@1} output]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        puts "$name: no summary, counted as failed"
        incr failed
        continue
    }
    if {$fail > 0} {
        puts $output
    }
    puts [format "%-28s %3d passed, %d failed" $name $pass $fail]
    incr passed $pass
    incr failed $fail
    incr skipped $skip
}

if {$passed + $failed == 0} {
    puts "tests: no test ran"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
