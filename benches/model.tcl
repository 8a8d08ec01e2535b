#!/usr/bin/env tclsh

source [file join [file dirname [info script]] blocks.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set dir [file normalize $::env(SIGNOFF_DIR)]
if {[catch {chop_mode} chop]} {
    fail $chop
}
file mkdir $dir

# block parameters at this corner and sample
set started [clock milliseconds]
set cpu [blocks::cpu]
if {[catch {characterise [file join $dir blocks]} params]} {
    fail $params
}
foreach timing $blocks::timings {
    puts [format "step %s: %.1f s, cpu %.1f s" {*}$timing]
}
took characterise $started $cpu

foreach {figure name scale} {
    ota1_gain_db OTA1_GAIN db
    ota1_tau_ns OTA1_TAU 1e9
    ota1_slew_vus OTA1_SLEW 1e-6
    ota1_swing_v OTA1_SWING 1
    ota2_gain_db OTA2_GAIN db
    ota2_tau_ns OTA2_TAU 1e9
    ota2_slew_vus OTA2_SLEW 1e-6
    ota2_swing_v OTA2_SWING 1
    noise_white_uv NOISE_WHITE 1e6
    noise_flicker_uv NOISE_FLICKER 1e6
    cmp_offset_mv CMP_OFFSET 1e3
    cmp_delay_ns CMP_DELAY 1e9
    wake_us WAKE 1e6
} {
    set value [dict get $params $name]
    if {$scale eq "db"} {
        set value [expr {20.0 * log10($value)}]
    } else {
        set value [expr {$value * $scale}]
    }
    puts [format "%s = %.6g" $figure $value]
}

# chopped first integrator: its residual share and offset from a transistor run
if {$chop} {
    set started [clock milliseconds]
    set cpu [blocks::cpu]
    if {[catch {merge_chop [file join $dir chop] $params} params]} {
        fail $params
    }
    took characterise_chop $started $cpu
}

# the model's own noise draw follows the mismatch sample
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    dict set params SEED $::env(SIGNOFF_SEED)
}

# -6 dBFS tone in bin 79 of 65,536 cycles: 2.411 kHz at 2 MHz
set started [clock milliseconds]
set cpu [blocks::cpu]
if {[catch {run_model $dir $params 65536 +cycles=65536 +tone_bin=79 +amplitude=0.5 +chop=$chop} message]} {
    fail $message
}
took model $started $cpu

set started [clock milliseconds]
set cpu [blocks::cpu]
if {[catch {exec env OPENBLAS_NUM_THREADS=1 python3 -m measure.spectrum [file join $dir bits.txt] 2>@1} measured]} {
    fail "measure.spectrum: $measured"
}
if {![regexp -line {^sndr_db = \S+$} $measured]} {
    fail "measure.spectrum printed no sndr_db"
}
puts $measured
took spectrum $started $cpu
