#!/usr/bin/env tclsh

source [file join [file dirname [info script]] blocks.tcl]

proc fail {message} {
    puts stderr "dc: $message"
    exit 1
}

proc run {dir log args} {
    if {[catch {exec {*}$args > [file join $dir $log] 2>@1 } message]} {
        fail "[lindex $args 0] failed ($message), see [file join $dir $log]"
    }
}

proc figures {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DC_FS} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set root [pwd]
set dir [file normalize $::env(SIGNOFF_DIR)]
set input $::env(SIGNOFF_DC_FS)
if {[catch {chop_mode} chop]} {
    fail $chop
}
file mkdir $dir

# transistor deck: benches/dc.sp with the corner's models and cells in place of the include
set source [open benches/dc.sp]
set lines [split [read $source] "\n"]
close $source
set deck [open [file join $dir dc.sp] w]
puts $deck [lindex $lines 0]
puts $deck ".include $::env(SIGNOFF_HEADER)"
puts $deck ".include $::env(SIGNOFF_NETLIST)"
puts $deck ".include $root/analog/modulator.spice"
puts $deck ".param dc_fs=$input"
puts $deck ".param chop=$chop"
foreach line [lrange $lines 1 end] {
    if {![string match {.include*} $line]} {
        puts $deck $line
    }
}
close $deck
blocks::spiceinit $dir

set started [clock milliseconds]
cd $dir
run $dir dc.log ngspice -b dc.sp
cd $root
if {![file exists [file join $dir dc.dat]]} {
    fail "the transistor run wrote no dc.dat"
}
if {[catch {exec python3 -m measure.dcmean [file join $dir dc.dat] 2>@1} measured]} {
    fail "measure.dcmean: $measured"
}
puts $measured
set transistors [figures $measured]
if {![dict exists $transistors mean_fs]} {
    fail "measure.dcmean printed no mean_fs"
}
puts [format "transistor_run_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]

# ngspice's own account of the run: analysis cpu seconds, time points, newton iterations
set handle [open [file join $dir dc.log]]
set log [read $handle]
close $handle
foreach {pattern name} {
    {Total analysis time \(seconds\) = (\S+)} transistor_cpu_s
    {Accepted timepoints = (\d+)} transistor_points
    {Rejected timepoints = (\d+)} transistor_rejected
    {Transient iterations = (\d+)} transistor_iterations
} {
    if {![regexp $pattern $log -> value] || ![string is double -strict $value]} {
        fail "dc.log has no line matching '$pattern'"
    }
    puts "$name = $value"
}

# model: the same corner's block parameters, the same input and window
set started [clock milliseconds]
if {[catch {characterise [file join $dir blocks]} parameters]} {
    fail $parameters
}
if {$chop && [catch {merge_chop [file join $dir chop] $parameters} parameters]} {
    fail $parameters
}
if {[catch {run_model $dir $parameters 256 +cycles=256 +dc=$input +chop=$chop} bits]} {
    fail $bits
}
set ones [llength [lsearch -all -exact $bits 1]]
set model [expr {(2.0 * $ones - 256) / 256}]
puts [format "model_mean_fs = %.6f" $model]
# both means from counts of ones in the same 256 cycles, so equal bitstream means give 0 exactly
if {![dict exists $transistors ones] || ![string is integer -strict [dict get $transistors ones]]} {
    fail "measure.dcmean printed no count of ones"
}
puts [format "model_gap_pct = %.4f" [expr {abs($ones - [dict get $transistors ones]) * 2 * 100.0 / 256}]]
puts [format "model_run_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
