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

set cycles 4096
set records 50

# block parameters at this corner; noise off to match the transistor run
set started [clock milliseconds]
set cpu [blocks::cpu]
if {[catch {characterise [file join $dir blocks]} parameters]} {
    fail $parameters
}
dict set parameters NOISE_WHITE 0.0
dict set parameters NOISE_FLICKER 0.0
took characterise $started $cpu

set started [clock milliseconds]
set cpu [blocks::cpu]
if {[catch {compile_model $dir $parameters} model]} {
    fail $model
}
took compile $started $cpu

# The transistor run's record, 4,096 cycles with five periods of a -6 dBFS tone, repeated with the
# tone's start delayed by k/50 of a clock period. Record 0 starts as the transistor deck does. The
# others part from it within the first hundred cycles, so the records differ only by chance.
set started [clock milliseconds]
set cpu [blocks::cpu]
set paths {}
for {set k 0} {$k < $records} {incr k} {
    set folder [file join $dir records [format %02d $k]]
    set offset [expr {double($k) / $records}]
    if {[catch {model_record $folder $model $cycles +cycles=$cycles +tone_bin=5 +amplitude=0.5 \
            +offset=$offset} message]} {
        fail $message
    }
    lappend paths [file join $folder bits.txt]
}
file copy -force [lindex $paths 0] [file join $dir bits.txt]
took records $started $cpu

set started [clock milliseconds]
set cpu [blocks::cpu]
if {[catch {blocks::measure measure.spectrum [file join $dir bits.txt]} measured]} {
    fail $measured
}
puts $measured
if {[catch {blocks::measure measure.spectrum --spread {*}$paths} spread]} {
    fail $spread
}
foreach {name figure} {
    sndr_median_db model_sndr_median_db
    sndr_p05_db model_sndr_p05_db
    sndr_p95_db model_sndr_p95_db
    hd2_floor_dbc hd2_floor_dbc
    hd3_floor_dbc hd3_floor_dbc
    records records
} {
    if {[catch {blocks::value $spread $name measure.spectrum} value]} {
        fail "$value\n$spread"
    }
    puts [format "%s = %.6g" $figure $value]
}
took spectrum $started $cpu
