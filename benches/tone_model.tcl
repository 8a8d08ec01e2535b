#!/usr/bin/env tclsh

source [file join [file dirname [info script]] blocks.tcl]

proc fail {message} {
    puts stderr "tone_model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
file mkdir $dir

# the transistor tone run's record: 4,096 cycles, five periods, -6 dBFS; noise off to match it
if {[catch {characterise [file join $dir blocks]} parameters]} {
    fail $parameters
}
dict set parameters NOISE_WHITE 0.0
dict set parameters NOISE_FLICKER 0.0
if {[catch {run_model $dir $parameters 4096 +cycles=4096 +tone_bin=5 +amplitude=0.5} message]} {
    fail $message
}
if {[catch {exec python3 -m measure.spectrum [file join $dir bits.txt] 2>@1} measured]} {
    fail "measure.spectrum: $measured"
}
puts $measured
