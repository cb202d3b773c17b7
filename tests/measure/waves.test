package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. measure waves.tcl]
source [file join $here synth.tcl]
set scratch [makeDirectory waves_scratch]

test read-table-columns {a table reads back by column name} -body {
    set path [file join $scratch good.dat]
    synth::write_table $path {time a b} {{0 1 2} {1e-9 3 4} {2e-9 5 6}}
    set table [waves::read_table $path]
    list [dict get $table a] [dict get $table b]
} -result {{1 3 5} {2 4 6}}

test read-table-missing {a missing file fails} -body {
    waves::read_table [file join $scratch none.dat]
} -returnCodes error -match glob -result {*cannot read*}

test read-table-garbled {a value that is not a number fails} -body {
    set path [file join $scratch garbled.dat]
    synth::write_table $path {time a} {{0 1} {1e-9 nan?} {2e-9 3}}
    waves::read_table $path
} -returnCodes error -match glob -result {*not a number*}

test read-table-ragged {a short row fails} -body {
    set path [file join $scratch ragged.dat]
    synth::write_table $path {time a b} {{0 1 2} {1e-9 3} {2e-9 5 6}}
    waves::read_table $path
} -returnCodes error -match glob -result {*fields*}

test read-table-no-header {a table without names fails} -body {
    set path [file join $scratch bare.dat]
    synth::write_table $path {0 1} {{1e-9 3} {2e-9 5}}
    waves::read_table $path
} -returnCodes error -match glob -result {*header*}

test dft-amplitude {the 5 MHz amplitude of a tone with DC and a third harmonic} -body {
    set times [synth::times 0 1e-6 1e-9]
    set values [synth::add [synth::tone $times 0.3 5e6 0.7] [synth::tone $times 0.1 15e6] [synth::constant $times 1.8]]
    format %.4f [waves::dft_amplitude $times $values 5e6 0.2e-6 0.8e-6]
} -result 0.3000

test dft-third-harmonic {the 15 MHz bin sees only the harmonic} -body {
    set times [synth::times 0 1e-6 1e-9]
    set values [synth::add [synth::tone $times 0.3 5e6 0.7] [synth::tone $times 0.1 15e6]]
    format %.4f [waves::dft_amplitude $times $values 15e6 0.2e-6 0.8e-6]
} -result 0.1000

test dft-outside {a window outside the record fails} -body {
    set times [synth::times 0 1e-6 1e-9]
    waves::dft_amplitude $times [synth::tone $times 1 5e6] 5e6 0.8e-6 1.2e-6
} -returnCodes error -match glob -result {*outside the record*}

test cycle-amplitude-whole {cycle windows must be whole} -body {
    set times [synth::times 0 1e-6 1e-9]
    waves::cycle_amplitude $times [synth::tone $times 1 5e6] 5e6 0 0.5e-6
} -returnCodes error -match glob -result {*whole number of cycles*}

test window-mean {the mean of a tone over whole cycles is its offset} -body {
    set times [synth::times 0 1e-6 1e-9]
    set values [synth::add [synth::tone $times 0.5 5e6] [synth::constant $times 0.25]]
    format %.4f [waves::window_mean $times $values 0.2e-6 0.6e-6]
} -result 0.2500

test sliding-one-cycle {windows are one cycle long by default, and those before the record are left out} -body {
    set times [synth::times 0 1e-6 1e-9]
    set track [waves::sliding_amplitude $times [synth::tone $times 0.3 5e6 0.7] 5e6 0 0.4e-6 0.1e-6]
    set result {}
    foreach pair $track {
        lassign $pair end amplitude
        lappend result [format "%.1f %.4f" [expr {1e6 * $end}] $amplitude]
    }
    set result
} -result {{0.2 0.3000} {0.3 0.3000} {0.4 0.3000}}

# A 4 MHz tone leaks into a single 5 MHz cycle, but not into 1 us
test sliding-length {1 us windows separate a 5 MHz tone from a 4 MHz one} -body {
    set times [synth::times 0 2e-6 1e-9]
    set values [synth::add [synth::tone $times 0.3 5e6 0.7] [synth::tone $times 0.2 4e6 1.9]]
    set long {}
    foreach pair [waves::sliding_amplitude $times $values 5e6 1.0e-6 1.4e-6 0.2e-6 1e-6] {
        lappend long [format %.4f [lindex $pair 1]]
    }
    set short [lindex [waves::sliding_amplitude $times $values 5e6 1.0e-6 1.4e-6 0.2e-6] 0 1]
    list $long [expr {abs($short - 0.3) > 0.01}]
} -result {{0.3000 0.3000} 1}

# 0.3 sin(wt + 0.7) has the phasor 0.3 (sin 0.7, cos 0.7) in both windows
test triangle-steady {a triangle reads a steady tone as the rectangle does, phase included} -body {
    set times [synth::times 0 3e-6 1e-9]
    set values [synth::add [synth::tone $times 0.3 5e6 0.7] [synth::constant $times 1.8]]
    set result {}
    foreach value [concat [waves::triangle_phasor $times $values 5e6 0.4e-6 2.4e-6] [waves::dft_phasor $times $values 5e6 1.4e-6 2.4e-6]] {
        lappend result [format %.4f $value]
    }
    set result
} -result {0.1933 0.2295 0.1933 0.2295}

# A level that rises by 20 mV per us leaks a few mV into a 1 us rectangle,
# and nothing into a triangle of two of them.
test triangle-rising {a triangle rejects tones 1 MHz away whose level rises linearly} -body {
    set times [synth::times 0 3e-6 1e-9]
    set values [synth::tone $times 0.001 5e6 0.4]
    foreach f {4e6 6e6} {
        set rising {}
        foreach t $times v [synth::tone $times 0.1 $f 2.9] {
            lappend rising [expr {$v * (1.0 + 0.2e6 * $t)}]
        }
        set values [synth::add $values $rising]
    }
    set rectangle [waves::dft_amplitude $times $values 5e6 1.4e-6 2.4e-6]
    lassign [waves::triangle_phasor $times $values 5e6 0.4e-6 2.4e-6] real imaginary
    list [expr {$rectangle > 0.002}] [format %.4f [expr {1e3 * hypot($real, $imaginary)}]]
} -result {1 1.0000}

test triangle-outside {a triangle outside the record fails} -body {
    set times [synth::times 0 1e-6 1e-9]
    waves::triangle_phasor $times [synth::tone $times 1 5e6] 5e6 0.5e-6 2.5e-6
} -returnCodes error -match glob -result {*outside the record*}

# settling: an amplitude that falls to its final value as 1 + 10 exp(-t/tau)
# leaves the 1 dB band for the last time at tau ln(10 / (10^(1/20) - 1))
test settle-from-above {settling from above} -body {
    set tau 0.2e-6
    set track {}
    for {set k 1} {$k <= 600} {incr k} {
        set t [expr {$k * 5e-9}]
        lappend track [list [expr {1e-6 + $t}] [expr {0.01 * (1 + 10 * exp(-$t / $tau))}]]
    }
    set expected [expr {$tau * log(10 / (pow(10, 0.05) - 1))}]
    set measured [waves::settle_time $track 0.01 1.0 1e-6]
    expr {abs($measured - $expected) < 6e-9}
} -result 1

test settle-from-below {settling from below, 1 - 0.9 exp(-t/tau)} -body {
    set tau 0.2e-6
    set track {}
    for {set k 1} {$k <= 600} {incr k} {
        set t [expr {$k * 5e-9}]
        lappend track [list [expr {1e-6 + $t}] [expr {0.01 * (1 - 0.9 * exp(-$t / $tau))}]]
    }
    set expected [expr {$tau * log(0.9 / (1 - pow(10, -0.05)))}]
    set measured [waves::settle_time $track 0.01 1.0 1e-6]
    expr {abs($measured - $expected) < 6e-9}
} -result 1

test settle-never {an amplitude that never settles fails} -body {
    set track {}
    for {set k 1} {$k <= 10} {incr k} {
        lappend track [list [expr {$k * 1e-7}] [expr {$k % 2 ? 1.0 : 2.0}]]
    }
    waves::settle_time $track 1.0 1.0 0
} -returnCodes error -match glob -result {*never settles*}

test ringing-larger-first {the larger rebound is found when it comes first} -body {
    format %.2f [waves::ringing {1.0 0.2 0.45 0.1 0.2 0.0}]
} -result 25.00

test ringing-larger-last {the larger rebound is found when it comes last} -body {
    format %.2f [waves::ringing {1.0 0.2 0.3 0.05 0.3 0.0}]
} -result 25.00

test ringing-monotonic {a distance that only falls has no ringing} -body {
    format %.2f [waves::ringing {1.0 0.5 0.25 0.1 0.0}]
} -result 0.00

test ringing-zero-start {a zero starting distance fails} -body {
    waves::ringing {0.0 0.1 0.0}
} -returnCodes error -match glob -result {*starting distance*}

cleanupTests
