set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build decimator]
}
file mkdir $work

proc quit {message {log ""}} {
    puts stderr $message
    if {$log ne "" && [file exists $log]} {
        set channel [open $log]
        puts stderr [read $channel]
        close $channel
    }
    exit 1
}

# compile and run one bench, and return the value of its one figure line
proc simulate {name sources figure} {
    global root work
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }

    set log [file join $work $name.compile.log]
    if {[catch {exec iverilog -g2012 -o [file join $work $name.vvp] {*}$files >& $log}]} {
        quit "$name: iverilog failed" $log
    }

    set log [file join $work $name.log]
    cd $work
    set failed [catch {exec vvp -n $name.vvp >& $log}]
    cd $root
    if {$failed} {
        quit "$name: vvp failed" $log
    }

    set channel [open $log]
    set lines [split [read $channel] "\n"]
    close $channel
    set values [lsearch -all -inline -regexp $lines "^$figure = \[0-9\]+\$"]
    if {[llength $values] != 1} {
        quit "$name: expected one line '$figure = N', found [llength $values]" $log
    }
    return [lindex [split [lindex $values 0] " "] end]
}

set failures [simulate decimator_tb {model/biesd2.sv rtl/decimator.sv tb/decimator_tb.sv} failures]
set unknowns [simulate reset_tb {rtl/decimator.sv tb/reset_tb.sv} reset_unknowns]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
