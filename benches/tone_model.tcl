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
set root [pwd]
set dir [file normalize $::env(SIGNOFF_DIR)]
file mkdir $dir

# the transistor tone run's record: 4,096 cycles, five periods, -6 dBFS; noise off to match it
if {[catch {characterise [file join $dir blocks]} parameters]} {
    fail $parameters
}
dict set parameters NOISE_WHITE 0.0
dict set parameters NOISE_FLICKER 0.0
write_defparams $parameters [file join $dir params.sv]
if {[catch {exec iverilog -g2012 -o [file join $dir model.vvp] model/biesd2.sv model/tone_tb.sv \
        [file join $dir params.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
cd $dir
if {[catch {exec vvp -n model.vvp +cycles=4096 +tone_bin=5 +amplitude=0.5 > model.log 2>@1} message]} {
    fail "vvp: $message"
}
cd $root
if {[catch {exec python3 -m measure.spectrum [file join $dir bits.txt] 2>@1} measured]} {
    fail "measure.spectrum: $measured"
}
puts $measured
