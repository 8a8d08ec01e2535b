set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set build [file join $work orfs]
set results [file join $build results sky130hd decimator base]
set logs [file join $build logs sky130hd decimator base]

proc quit {message {log ""}} {
    puts stderr $message
    if {$log ne "" && [file exists $log]} {
        set channel [open $log]
        puts stderr [join [lrange [split [read $channel] "\n"] end-40 end] "\n"]
        close $channel
    }
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} {
        quit "$path was not written"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {![info exists env(FLOW_HOME)]} {
    quit "FLOW_HOME is not set"
}

# abc hangs where TMPDIR is long
set env(TMPDIR) /tmp

# stock flow, from a clean folder
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$build]
file delete -force $build
file mkdir $build
set log [file join $build flow.log]
if {[catch {exec {*}$make finish >& $log}]} {
    quit "the flow failed" $log
}

# last count of the detailed router
set violations [regexp -all -inline {Number of violations = ([0-9]+)} [slurp [file join $logs 5_2_route.log]]]
if {$violations eq ""} {
    quit "no violation count in 5_2_route.log"
}
set route_violations [lindex $violations end]

# routed parasitics at the flow's own corners, derates from the constraints
if {[catch {exec -ignorestderr {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES} printed]
        || ![regexp -line {^SLOW_LIB_FILES: (\S+)$} $printed -> slow_lib]
        || ![regexp -line {^FAST_LIB_FILES: (\S+)$} $printed -> fast_lib]} {
    quit "no corner libraries from the flow: $printed"
}
set odb [file join $results 6_final.odb]
set sdc [file join $root flow constraint.sdc]
set spef [file join $results 6_final.spef]

# openroad reads this from stdin, where an error would not stop it without the catch
set timing [subst -nocommands {
    if {[catch {
        define_corners slow fast
        read_liberty -corner slow $slow_lib
        read_liberty -corner fast $fast_lib
        read_db $odb
        read_sdc $sdc
        set_propagated_clock [all_clocks]
        read_spef $spef
        puts "setup [sta::worst_slack -max]"
        puts "hold [sta::worst_slack -min]"
    } message]} {
        puts "timing failed: \$message"
        exit 1
    }
}]

set log [file join $build timing.log]
if {[catch {exec openroad -no_init -threads 1 -exit << $timing >& $log}]} {
    quit "timing failed" $log
}
set text [slurp $log]
if {[regexp {Error|ERROR} $text]
        || ![regexp -line {^setup (-?[0-9.eE+-]+)$} $text -> setup]
        || ![regexp -line {^hold (-?[0-9.eE+-]+)$} $text -> hold]} {
    quit "no slack in timing.log" $log
}

puts "route_violations = $route_violations"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
