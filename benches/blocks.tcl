namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable timings {}
}

# cpu seconds of this process and its finished children, from /proc in ticks of 10 ms
proc blocks::cpu {} {
    set handle [open /proc/self/stat]
    set stat [read $handle]
    close $handle
    set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
    lassign [lrange $fields 11 14] user system children_user children_system
    return [expr {($user + $system + $children_user + $children_system) / 100.0}]
}

# a step's wall and cpu seconds, printed
proc took {name started cpu} {
    puts [format "step %s: %.1f s, cpu %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}] \
        [expr {[blocks::cpu] - $cpu}]]
}

proc blocks::step {name script} {
    variable timings
    set wall [clock milliseconds]
    set cpu [cpu]
    set result [uplevel 1 $script]
    lappend timings [list $name [expr {([clock milliseconds] - $wall) / 1000.0}] [expr {[cpu] - $cpu}]]
    return $result
}

# ngspice's settings for a run in dir: one thread, the kit's models unchecked, HSPICE
# compatibility. ngspice reads a .spiceinit in its folder first; signoff's own, with the same
# settings, holds where it has set SPICE_USERINIT_DIR.
proc blocks::spiceinit {dir} {
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set handle [open [file join $dir .spiceinit] w]
        puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
        close $handle
    }
}

# deck from benches/char with the run's models, cells and starting point in place, and
# another control section where one is given
proc blocks::deck {name dir {body {}} {output {}}} {
    variable root
    set handle [open [file join $root benches char $name.sp]]
    set text [read $handle]
    close $handle
    if {$body ne {}} {
        set text "[string range $text 0 [string first "\n.control" $text]]$body"
    }
    set text [string map [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) \
        @START@ [file join $dir start.inc]] $text]
    if {$output eq {}} {
        set output $name
    }
    set path [file join $dir $output.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ngspice in batch in dir; its log, or an error on any sign of a failed run
proc blocks::simulate {dir deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $dir
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck > $log 2>@1} message]
    cd $here
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$failed} {
        error "ngspice failed on [file tail $deck] ($message), see $log"
    }
    set pattern {^\s*(error|fatal)\y|error:|failed!|simulation\(s\) aborted|timestep too small|no such (command|vector|variable)|unable to open|undefined parameter|too (few|many) parameters}
    foreach line [split $text "\n"] {
        if {[regexp -nocase $pattern $line]} {
            error "ngspice on [file tail $deck]: [string trim $line], see $log"
        }
    }
    return $text
}

# a figure printed as "name = number"
proc blocks::value {text name source} {
    if {![regexp -line "^\\s*$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]
            || ![expr {$value == $value && abs($value) < 1e300}]} {
        error "$source printed no number for $name"
    }
    return [expr {double($value)}]
}

# a project measurement script, run from the project's root
proc blocks::measure {module args} {
    variable root
    set here [pwd]
    cd $root
    set failed [catch {exec env OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 python3 -m $module {*}$args 2>@1} output]
    cd $here
    if {$failed} {
        error "$module failed: $output"
    }
    return $output
}

# First pass of the held deck: an operating point with each ota's input offset taken up by
# a servo. The offsets become fixed sources of the later passes, and the node voltages their
# nodesets, so that every later operating point starts beside its solution.
proc blocks::start {dir} {
    set path [file join $dir start.inc]
    # Newton's starting point for OTA1's outputs and CMFB: with the chopper switches in the path,
    # gmin and source stepping failed at ss_cold and the transient operating point stopped with
    # both outputs near 0.1 V
    set handle [open $path w]
    puts $handle ".param servo=1 null1=0 null2=0"
    puts $handle ".nodeset v(cmc1)=0.43 v(cmc2)=0.43 v(y1p)=0.8 v(y1n)=0.8 v(y2p)=0.8 v(y2n)=0.8"
    puts $handle ".nodeset v(xota1.innerp)=0.8 v(xota1.innern)=0.8 v(xota1.foldp)=0.3 v(xota1.foldn)=0.3 v(xota1.tail)=1"
    close $handle
    file delete [file join $dir op.txt]
    simulate $dir [deck held $dir ".control\nset num_threads=1\nop\nprint all > op.txt\n.endc\n.end\n" held_op]
    set handle [open [file join $dir op.txt]]
    set lines [split [read $handle] "\n"]
    close $handle
    set volts [dict create]
    foreach line $lines {
        if {[regexp {^\s*([\w.]+) = (\S+)\s*$} $line -> node value] && [string is double -strict $value]} {
            dict set volts $node $value
        }
    }
    foreach node {g1 s1n g2 s2n} {
        if {![dict exists $volts $node]} {
            error "the operating point of the held deck printed no voltage at $node"
        }
    }
    set handle [open $path w]
    puts $handle "* generated by benches/blocks.tcl from op.txt, the operating point of held_op.sp"
    puts $handle [format ".param servo=0 null1=%.12g null2=%.12g" \
        [expr {[dict get $volts g1] - [dict get $volts s1n]}] [expr {[dict get $volts g2] - [dict get $volts s2n]}]]
    dict for {node value} $volts {
        puts $handle ".nodeset v($node)=$value"
    }
    close $handle
}

proc characterise {dir} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir [file normalize $dir]
    file mkdir $dir
    set blocks::timings {}

    blocks::spiceinit $dir

    # both integrators held in phase 2: gain, swing, noise, time constant and slew
    file delete [file join $dir inband1.txt] [file join $dir wake.dat]
    blocks::step start {
        blocks::start $dir
    }
    set held [blocks::step held {
        blocks::simulate $dir [blocks::deck held $dir]
    }]
    set flicker [blocks::step flicker {
        blocks::measure measure.noise [file join $dir inband1.txt] --name flicker_uv
    }]
    foreach stage {1 2} {
        set ota OTA$stage
        dict set params ${ota}_GAIN [blocks::value $held ota_gain$stage held.sp]
        dict set params ${ota}_TAU [blocks::value $held ota_tau$stage held.sp]
        dict set params ${ota}_SLEW [blocks::value $held ota_slew$stage held.sp]
        dict set params ${ota}_SWING [blocks::value $held ota_swing$stage held.sp]
    }
    set total [expr {[blocks::value $held inband_uv held.sp] * 1e-6}]
    set flicker [expr {[blocks::value $flicker flicker_uv measure.noise] * 1e-6}]
    if {$flicker > $total} {
        error "the 1/f part of the in-band noise ($flicker V) exceeds its total ($total V)"
    }
    dict set params NOISE_WHITE [expr {sqrt($total ** 2 - $flicker ** 2)}]
    dict set params NOISE_FLICKER $flicker

    # comparator alone
    set comparator [blocks::step comparator {
        blocks::simulate $dir [blocks::deck comparator $dir]
    }]
    dict set params CMP_OFFSET [blocks::value $comparator cmp_offset comparator.sp]
    dict set params CMP_DELAY [blocks::value $comparator cmp_delay comparator.sp]

    # bias and both integrators waking from power-down
    blocks::step wake {
        blocks::simulate $dir [blocks::deck wake $dir]
    }
    # a block that never settles within the record wakes no sooner than its end, 3.8 us after pd
    set wake [blocks::step wake_measure {
        blocks::measure measure.wake [file join $dir wake.dat] \
            --watch ib1,ib2,tail1,tail2,y1cm,y2cm --steady 3.5e-6 --unsettled 3.8e-6
    }]
    dict set params WAKE [expr {[blocks::value $wake wake_us measure.wake] * 1e-6}]

    return $params
}

# OTA1's offset unchopped and chopped, from benches/chop.sp with the run's models and cells. The
# corners have no mismatch, so a current into one folding node, inside the chopper, gives the
# offset that the chopper must remove.
proc characterise_chop {dir {inject 1e-6}} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set handle [open $::env(SIGNOFF_NETLIST)]
    set netlist [read $handle]
    close $handle
    foreach cell {bias sc1 ota1 sc2 ota2 clockgen} {
        if {![regexp -line -nocase "^\\s*\\.subckt\\s+$cell\\s" $netlist]} {
            error "$::env(SIGNOFF_NETLIST) holds no $cell, which the chop deck needs"
        }
    }
    set dir [file normalize $dir]
    file mkdir $dir
    blocks::spiceinit $dir

    # benches/chop.sp with the models and cells in place of its includes and the injection set
    set handle [open [file join $blocks::root benches chop.sp]]
    set lines [split [read $handle] "\n"]
    close $handle
    set path [file join $dir chop.sp]
    set deck [open $path w]
    puts $deck [lindex $lines 0]
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    set placed 0
    foreach line [lrange $lines 1 end] {
        if {[string match {.include*} $line]} {
            continue
        }
        if {[regsub {^(\.param chop=0) inject=\S+$} $line "\\1 inject=$inject" line]} {
            incr placed
        }
        puts $deck $line
    }
    close $deck
    if {$placed != 1} {
        error "benches/chop.sp has no line '.param chop=0 inject=...' to set the injection in"
    }

    set unchopped [file join $dir unchopped.dat]
    set chopped [file join $dir chopped.dat]
    file delete $unchopped $chopped
    blocks::step chop {
        blocks::simulate $dir $path
    }
    # the deck's window: 4 cycles after rst falls, then 16 cycles of drift
    set measured [blocks::step chop_measure {
        blocks::measure measure.chop drift $unchopped $chopped --skip 4 --cycles 16
    }]
    set plain [expr {[blocks::value $measured offset_unchopped_uv measure.chop] * 1e-6}]
    set residual [expr {[blocks::value $measured offset_chopped_uv measure.chop] * 1e-6}]
    if {$plain == 0} {
        error "measure.chop found no unchopped offset"
    }
    return [dict create CHOP_SUPPRESSION [expr {abs($residual / $plain)}] CHOP_RESIDUAL $residual]
}

# Icarus takes defparam only inside a module, so the lines stand in one of their own, which
# elaborates as a second root beside the testbench
proc write_defparams {params path} {
    set handle [open $path w]
    puts $handle "// generated by benches/blocks.tcl"
    puts $handle "module biesd2_params;"
    dict for {name value} $params {
        if {[string is integer -strict $value]} {
            puts $handle "defparam tb.dut.$name = $value;"
        } else {
            puts $handle "defparam tb.dut.$name = [expr {double($value)}];"
        }
    }
    puts $handle "endmodule"
    close $handle
}

# the model with these parameters, compiled with model/tone_tb.sv into dir/model.vvp
proc compile_model {dir params} {
    set root $blocks::root
    write_defparams $params [file join $dir params.sv]
    if {[catch {exec iverilog -g2012 -o [file join $dir model.vvp] [file join $root model biesd2.sv] \
            [file join $root model tone_tb.sv] [file join $dir params.sv] 2>@1} message]} {
        error "iverilog: $message"
    }
    return [file join $dir model.vvp]
}

# One record of the compiled model, run in folder with the given plusargs. Returns its bits,
# read from folder/bits.txt and checked to be count zeros and ones.
proc model_record {folder model count args} {
    file mkdir $folder
    file delete [file join $folder bits.txt]
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n $model {*}$args > model.log 2>@1} message]
    cd $here
    if {$failed} {
        error "vvp: $message, see [file join $folder model.log]"
    }
    if {![file exists [file join $folder bits.txt]]} {
        error "the model wrote no bits.txt, see [file join $folder model.log]"
    }
    set handle [open [file join $folder bits.txt]]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set bits {}
    foreach line $lines {
        set line [string trim $line]
        if {$line ni {0 1}} {
            error "[file join $folder bits.txt] holds '$line'"
        }
        lappend bits $line
    }
    if {[llength $bits] != $count} {
        error "the model wrote [llength $bits] bits, not $count"
    }
    return $bits
}

proc run_model {dir params count args} {
    return [model_record $dir [compile_model $dir $params] $count {*}$args]
}

# the row's chop parameter, 0 where it sets none
proc chop_mode {} {
    set chop 0
    if {[info exists ::env(SIGNOFF_CHOP)]} {
        set chop $::env(SIGNOFF_CHOP)
    }
    if {![string is double -strict $chop] || $chop ni {0 1 0.0 1.0}} {
        error "SIGNOFF_CHOP is '$chop', not 0 or 1"
    }
    return [expr {int($chop)}]
}

# params with the chopped mode's two figures from characterise_chop merged in, each checked
# to be a finite number and the share positive: a share of zero would take the 1/f noise out
# of the model altogether
proc merge_chop {dir params} {
    if {[catch {characterise_chop $dir} chopped]} {
        error "characterise_chop: $chopped"
    }
    foreach name {CHOP_SUPPRESSION CHOP_RESIDUAL} {
        if {[catch {dict get $chopped $name} value] || ![string is double -strict $value]
                || ![expr {$value == $value && abs($value) < 1e300}]} {
            error "characterise_chop gave no number for $name"
        }
        dict set params $name [expr {double($value)}]
    }
    if {[dict get $params CHOP_SUPPRESSION] <= 0.0} {
        error "characterise_chop gave a suppression of [dict get $params CHOP_SUPPRESSION]"
    }
    puts [format "chop_suppression = %.6g" [dict get $params CHOP_SUPPRESSION]]
    puts [format "chop_residual_uv = %.6g" [expr {[dict get $params CHOP_RESIDUAL] * 1e6}]]
    return $params
}
