if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "sc1: PDK_ROOT is not set"
    exit 1
}
set kit_tcl [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tcl]
if {![file exists $kit_tcl]} {
    puts stderr "sc1: kit file $kit_tcl not found"
    exit 1
}
if {[info commands sky130::sky130_fd_pr__cap_mim_m3_1_draw] eq ""} {
    puts stderr "sc1: the sky130A device generators are not loaded (run magic with the kit's sky130A.magicrc)"
    exit 1
}

snap internal
set scale [cif scale out]

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# vertical and horizontal wires by centre line
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}
proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# one via of the kit's minimum size, centred
proc via {kind x y} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc m1_to_m3 {x y} {
    via via1 $x $y
    via via2 $x $y
}

proc bbox_of {layer} {
    global scale
    select clear
    box values -200000 -200000 200000 200000
    select area $layer
    set result {}
    foreach value [select bbox] { lappend result [expr {$value * $scale}] }
    select clear
    return $result
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# device cells
set gate_layer {
    sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__nfet_01v8_lvt nfetlvt
    sky130_fd_pr__pfet_01v8 pfet sky130_fd_pr__pfet_01v8_lvt pfetlvt
}

proc device_cell {model w l} {
    global gate_layer cell_geometry
    set cell [string map {sky130_fd_pr__ sc1_ . p} "${model}_w${w}_l${l}"]
    if {![info exists cell_geometry($cell)]} {
        cellname create $cell
        load $cell
        set params [dict merge [sky130::${model}_defaults] \
            [dict create w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]]
        sky130::${model}_draw $params
        set cell_geometry($cell) [list [bbox_of [dict get $gate_layer $model]] [bbox_of pc]]
        load sc1
    }
    return $cell
}

# transistor with its gate contact up (orient 0) or down (v); returns the
# centres of its two diffusion strips, the diffusion edge away from the gate
# and the gate pad centre
proc transistor {name model w l x y orient} {
    global cell_geometry
    set cell [device_cell $model $w $l]
    box values [um $x] [um $y] [um $x] [um $y]
    set instance [getcell $cell $orient child 0 0 parent [um $x] [um $y]]
    select cell $instance
    identify $name
    select clear
    lassign $cell_geometry($cell) channel pad
    lassign $channel cx1 cy1 cx2 cy2
    lassign $pad px1 py1 px2 py2
    set sign [expr {$orient eq "v" ? -1 : 1}]
    return [dict create \
        left [expr {$x + $cx1 - 0.145}] right [expr {$x + $cx2 + 0.145}] \
        edge [expr {$y + $sign * $cy1}] pad [expr {$y + $sign * ($py1 + $py2) / 2.0}]]
}

proc mim_cell {} {
    global mim_offset
    set cell sc1_cap_mim_m3_1_w15p66_l15p66
    if {![info exists mim_offset]} {
        cellname create $cell
        load $cell
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
            [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 15.66 l 15.66}]
        lassign [bbox_of mimcap] x1 y1 x2 y2
        set mim_offset [list [expr {-($x1 + $x2) / 2.0}] [expr {-($y1 + $y2) / 2.0}]]
        load sc1
    }
    return $cell
}

# unit capacitor placed by the centre of its mim layer
proc unit {name cx cy} {
    global mim_offset
    set cell [mim_cell]
    lassign $mim_offset ox oy
    set x [expr {$cx + $ox}]
    set y [expr {$cy + $oy}]
    set instance [getcell $cell 0 child 0 0 parent [um $x] [um $y]]
    select cell $instance
    identify $name
    select clear
}

proc guard {kind x1 y1 x2 y2 via_side} {
    if {$kind eq "ptap"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set params [dict merge $sky130::ruleset $types [dict create full_metal 1 $via_side 100]]
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box values [um $x] [um $y] [um $x] [um $y]
    sky130::guard_ring [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}] $params
}

proc build {} {
    cellname create sc1
    load sc1
    mim_cell

    # capacitor array
    # the integrating units of each side sit point-symmetric about the array
    # centre and the two sampling units mirror each other across it, so both
    # sides see the same linear gradients
    set pitch 19.0
    set row_y {top 31.0 r1 11.2 r0 -11.2 bottom -31.0}
    set core {
        r1 {-2 cip -1 cin 0 csp 1 cip 2 cin}
        r0 {-2 cin -1 cip 0 csn 1 cin 2 cip}
    }
    set plates {cip {sump outp} cin {sumn outn} csp {tp bp} csn {tn bn}}
    set top_bus {tp 1.6 sump 0.8 sumn -0.8 tn -1.6}
    set bottom_bus {r1 {outp 19.8 bp 20.6 outn 21.4} r0 {outn -19.8 bn -20.6 outp -21.4}}

    set count [dict create cip 0 cin 0 csp 0 csn 0]
    set names {cip xcip cin xcin csp xcsp csn xcsn}
    foreach row {r1 r0} {
        set cy [dict get $row_y $row]
        set sign [expr {$cy > 0 ? 1 : -1}]
        foreach {column kind} [dict get $core $row] {
            set cx [expr {$column * $pitch}]
            dict incr count $kind
            unit "[dict get $names $kind][dict get $count $kind]" $cx $cy
            lassign [dict get $plates $kind] top bottom

            # top plate in a metal4 stub to the centre bus
            set bus [dict get $top_bus $top]
            set x [expr {$cx - 3.0 * $sign}]
            vwire m4 $x [expr {$cy - $sign * 7.2}] [expr {$bus + $sign * 0.16}] 0.6
            via via3 $x $bus

            # bottom plate out a metal3 stub to the plate bus
            set bus [dict get $bottom_bus $row $bottom]
            vwire m3 $cx [expr {$cy + $sign * 7.6}] [expr {$bus + $sign * 0.2}] 0.8
            via via3 $cx $bus
        }
    }

    # dummies: both plates to the metal3 ring, which is tied to vss
    set dummy 0
    foreach {row cy} $row_y {
        for {set column -3} {$column <= 3} {incr column} {
            if {$row in {r1 r0} && abs($column) < 3} continue
            set cx [expr {$column * $pitch}]
            unit "xdummy[incr dummy]" $cx $cy
            rect m4 [expr {$cx + 7.0}] [expr {$cy - 3.0}] [expr {$cx + 9.3}] [expr {$cy + 3.0}]
            if {$row in {top bottom} && $column < 3} {
                rect m3 [expr {$cx + 9.0}] [expr {$cy - 8.03}] [expr {$cx + $pitch - 7.6}] [expr {$cy + 8.03}]
            }
        }
    }
    foreach {column y1 y2} {-3 19.0 23.0  -3 -3.5 3.5  -3 -23.0 -19.0  3 19.0 23.0  3 -23.0 -19.0} {
        set cx [expr {$column * $pitch}]
        rect m3 [expr {$cx - 8.03}] $y1 [expr {$cx + 9.49}] $y2
    }

    # summing and top-plate buses
    hwire m3 1.6 -3.3 73.0 0.4
    hwire m3 -1.6 -3.3 73.0 0.4
    hwire m3 0.8 -41.3 74.7 0.4
    hwire m3 -0.8 -41.3 74.7 0.4

    # plate buses, the sampling plate between the two outputs
    foreach sign {1 -1} {
        hwire m4 [expr {$sign * 19.8}] [expr {$sign > 0 ? -68.4 : -70.4}] 68.2 0.4
        hwire m4 [expr {$sign * 20.6}] -0.3 68.2 0.4
        hwire m4 [expr {$sign * 21.4}] [expr {$sign > 0 ? -70.4 : -68.4}] 68.2 0.4
        foreach y {19.8 20.6 21.4} { via via3 67.9 [expr {$sign * $y}] }
    }

    # outputs of the two rows joined round the left side
    vwire m3 -68.0 -21.6 20.0 0.8
    vwire m3 -70.0 -20.0 21.6 0.8
    foreach {x y} {-68.0 19.8 -68.0 -21.4 -70.0 21.4 -70.0 -19.8} { via via3 $x $y }

    # switches
    # row a holds the top-plate and summing-node switches next to the centre
    # channel, row b the input, dac and reset switches; the n half mirrors
    # the p half about y = 0 with the dac phases exchanged
    set gate_bus_p {ph2 5.0 ph1 5.8 rst 6.6 ph1d 7.4 dacp 8.2 dacn 9.0 ph1db 9.8 dacpb 10.6 dacnb 11.4}
    set gate_bus_n {ph2 5.0 ph1 5.8 rst 6.6 ph1d 7.4 dacn 8.2 dacp 9.0 ph1db 9.8 dacnb 10.6 dacpb 11.4 rstb 12.2}
    set plate_bus_p {vrefp 18.2 vrefn 19.0 outp 19.8 bp 20.6 outn 21.4 vinp 22.2}
    set plate_bus_n {vrefp 18.2 vrefn 19.0 outn 19.8 bn 20.6 outp 21.4 vinn 22.2}
    set centre_bus_p {tp 1.6 sump 0.8 vrefn 0.0}
    set centre_bus_n {tn 1.6 sumn 0.8 vrefn 0.0}

    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set row_a {
        p {xm1 70.6 vrefn ph1 tp  xm3 72.6 tp ph2 sump  xm17 74.6 sump rst vrefn}
        n {xm2 70.6 vrefn ph1 tn  xm4 72.6 tn ph2 sumn  xm18 74.6 sumn rst vrefn}
    }
    set row_b {
        p {xm19 70.6 nlvt 1 0.25 outp rst outn  xm5 72.6 nlvt 3 0.25 bp ph1d vinp
           xm9 74.6 nfet 2 0.18 bp dacp vrefp  xm13 76.6 nfet 2 0.18 bp dacn vrefn
           xm6 81.8 plvt 4 0.35 bp ph1db vinp  xm10 83.8 pfet 4 0.15 bp dacpb vrefp
           xm14 85.8 pfet 4 0.15 bp dacnb vrefn}
        n {xm7 72.6 nlvt 3 0.25 bn ph1d vinn
           xm15 74.6 nfet 2 0.18 bn dacn vrefp  xm11 76.6 nfet 2 0.18 bn dacp vrefn
           xm8 81.8 plvt 4 0.35 bn ph1db vinn  xm16 83.8 pfet 4 0.15 bn dacnb vrefp
           xm12 85.8 pfet 4 0.15 bn dacpb vrefn  xm20 87.8 plvt 2 0.35 outn rstb outp}
    }

    set users [dict create]
    foreach half {p n} sign {1 -1} {
        set gate_bus [set gate_bus_$half]
        set plate_bus [set plate_bus_$half]
        set centre_bus [set centre_bus_$half]

        # row a: gates outward, sources and drains to the centre channel
        foreach {name x left gate right} [dict get $row_a $half] {
            foreach net [list $left $gate $right] { dict lappend users $half$net $x }
            set orient [expr {$sign > 0 ? "0" : "v"}]
            lassign [lindex $::cell_geometry([device_cell $nfet 1 0.18]) 0] cx1 cy1
            set y [expr {$sign * (2.8 - $cy1)}]
            set t [transistor $name $nfet 1 0.18 $x $y $orient]
            foreach side {left right} net [list $left $right] {
                set bus [expr {$sign * [dict get $centre_bus $net]}]
                vwire m1 [dict get $t $side] [dict get $t edge] $bus 0.23
                m1_to_m3 [dict get $t $side] $bus
            }
            set bus [expr {$sign * [dict get $gate_bus $gate]}]
            vwire m1 $x [dict get $t pad] $bus 0.29
            m1_to_m3 $x $bus
        }

        # row b: gates inward with their pads on one line, sources and drains to the outer channel
        foreach {name x type w l left gate right} [dict get $row_b $half] {
            foreach net [list $left $gate $right] { dict lappend users $half$net $x }
            set orient [expr {$sign > 0 ? "v" : "0"}]
            set model [set $type]
            set cell [device_cell $model $w $l]
            lassign [lindex $::cell_geometry($cell) 1] px1 py1 px2 py2
            set y [expr {$sign * (12.9 + ($py1 + $py2) / 2.0)}]
            set t [transistor $name $model $w $l $x $y $orient]
            foreach side {left right} net [list $left $right] {
                set bus [expr {$sign * [dict get $plate_bus $net]}]
                vwire m1 [dict get $t $side] [dict get $t edge] $bus 0.23
                m1_to_m3 [dict get $t $side] $bus
            }
            set bus [expr {$sign * [dict get $gate_bus $gate]}]
            vwire m1 $x [dict get $t pad] $bus 0.29
            m1_to_m3 $x $bus
        }
    }

    # guard rings: substrate taps round the nmos, an n-well ring round each pmos group
    guard ptap 68.6 -16.9 78.4 16.9 viagl
    foreach sign {1 -1} {
        rect nwell 79.5 [expr {$sign * 11.7}] 90.5 [expr {$sign * 18.4}]
        guard ntap 80.2 [expr {$sign * 12.2}] 89.8 [expr {$sign * 17.9}] viagr
    }

    # dummy ring to the substrate taps
    foreach sign {1 -1} {
        set y [expr {$sign * 10.0}]
        hwire m3 $y 66.0 68.8 0.6
        m1_to_m3 68.6 $y
    }

    # straps joining the halves, one per port, at the right edge
    # ph1b, ph2b, ph2d and ph2db drive nothing in this cell and get only a pad
    set straps {vrefp vrefn vdda ph2 ph1 rst ph1d dacp dacn ph1db dacpb dacnb rstb ph1b ph2b ph2d ph2db}
    set strap_x [dict create]
    foreach net $straps {
        set x [expr {91.5 + [dict size $strap_x]}]
        dict set strap_x $net $x
        set bottom [expr {$net in {ph1b ph2b ph2d ph2db} ? 21.6 : -22.6}]
        vwire m4 $x $bottom 22.6 0.5
        label_port $net m4 [expr {$x - 0.25}] 21.6 [expr {$x + 0.25}] 22.6
    }

    # switch buses, each from its leftmost device to its strap
    foreach half {p n} sign {1 -1} {
        foreach {net y} [concat [set gate_bus_$half] {vrefp 18.2 vrefn 19.0 vrefn 0.0}] {
            set x [dict get $strap_x $net]
            set start [expr {[tcl::mathfunc::min {*}[dict get $users $half$net]] - 0.6}]
            hwire m3 [expr {$sign * $y}] $start [expr {$x + 0.25}] 0.4
            via via3 $x [expr {$sign * $y}]
        }
        set input [dict get {p vinp n vinn} $half]
        set output_end [expr {$half eq "p" ? 71.2 : 88.4}]
        hwire m3 [expr {$sign * 19.8}] 67.7 $output_end 0.4
        hwire m3 [expr {$sign * 20.6}] 67.7 86.3 0.4
        hwire m3 [expr {$sign * 21.4}] 67.7 $output_end 0.4
        hwire m3 [expr {$sign * 22.2}] 72.0 90.8 0.4
        label_port $input m3 90.0 [expr {$sign * 22.2 - 0.2}] 90.8 [expr {$sign * 22.2 + 0.2}]

        # pmos wells to vdda
        set y [expr {$sign * 15.0}]
        m1_to_m3 89.8 $y
        hwire m3 $y 89.6 [expr {[dict get $strap_x vdda] + 0.25}] 0.4
        via via3 [dict get $strap_x vdda] $y
    }

    # remaining port labels
    label_port vss m1 68.5 12.0 68.7 14.0
    label_port sump m3 60.0 0.6 61.0 1.0
    label_port sumn m3 60.0 -1.0 61.0 -0.6
    label_port outp m3 68.0 19.6 69.0 20.0
    label_port outn m3 68.0 21.2 69.0 21.6
    return
}

if {[catch {
    file delete build/gds/sc1.gds
    build
    file mkdir build/gds
    gds write build/gds/sc1.gds
} message]} {
    puts stderr "sc1: $message"
    exit 1
}
quit -noprompt
