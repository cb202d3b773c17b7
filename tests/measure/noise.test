package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
set script [file join $here .. .. measure noise.tcl]
set scratch [makeDirectory noise_scratch]

proc write_listing {folder lines} {
    file mkdir $folder
    set handle [open [file join $folder noise.txt] w]
    puts $handle [join $lines \n]
    close $handle
}

# Transimpedance 20 kOhm. vga_i: devices of 30 and 40 nV (50 nV, 2.5 pA);
# tia: one device of 120 nV (6 pA). Components must not count twice.
set good {
    {frequency = 1.0e+06}
    {inoise_spectrum = 6.5e-12}
    {onoise_spectrum = 1.3e-07}
    {onoise_n.xvga_i.xrs1.nr1 = 3.0e-08}
    {onoise_n.xvga_i.xrs1.nr1_body thermal noise = 3.0e-08}
    {onoise_n.xvga_i.xm1.nsg13_hv_nmos = 4.0e-08}
    {onoise_n.xvga_i.xm1.nsg13_hv_nmos_idid = 3.9e-08}
    {onoise_n.xvga_i.xm1.nsg13_hv_nmos_flicker = 0.5e-08}
    {onoise_n.xtia.xamp.xm1.nsg13_hv_nmos = 1.2e-07}
    {onoise_n.xtia.xamp.xm1.nsg13_hv_nmos_idid = 1.2e-07}
}

test noise-blocks {each block's share, referred to the input} -body {
    set folder [file join $scratch good]
    write_listing $folder $good
    lassign [synth::run_post $script $folder] code output
    list $code [synth::figure $output noise_tia_pa] [synth::figure $output noise_vga_i_pa]
} -result {0 6.000 2.500}

test noise-missing-device {a listing that lacks a device's total fails} -body {
    set folder [file join $scratch partial]
    write_listing $folder [lreplace $good 8 9]
    lassign [synth::run_post $script $folder] code output
    list $code [string match *add\ up* $output]
} -result {1 1}

test noise-missing {a missing listing fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    lassign [synth::run_post $script $folder] code output
    list $code [string match *cannot\ read* $output]
} -result {1 1}

test noise-garbled {a garbled line fails} -body {
    set folder [file join $scratch garbled]
    write_listing $folder [linsert $good 3 {onoise_n.xtia.xm9.nsg13_hv_pmos = n/a}]
    lassign [synth::run_post $script $folder] code output
    list $code [synth::figure $output noise_tia_pa]
} -result {1 {}}

test noise-no-total {a listing without the total fails} -body {
    set folder [file join $scratch nototal]
    write_listing $folder [lreplace $good 2 2]
    lassign [synth::run_post $script $folder] code output
    list $code [string match *onoise_spectrum* $output]
} -result {1 1}

cleanupTests
