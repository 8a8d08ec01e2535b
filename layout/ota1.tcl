proc fail {message} {
    puts stderr "ota1.tcl: $message"
    exit 1
}

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set kit_script $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tcl
if {![file readable $kit_script]} {
    fail "kit file $kit_script not found"
}
if {[info commands sky130::sky130_fd_pr__nfet_01v8_draw] eq ""} {
    fail "sky130A device generators not loaded; run with -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
}

# device sizes and wiring
# w is the total width; fingers is the count drawn, which LVS merges back into one device.
# the generator staggers short gates' contacts to both ends when fingers > 1, which gate_bar
# would short to the columns, so the short-channel switches are drawn as one finger.
# side c is the centre group (left to right), l and r grow outwards from it and mirror each other.
# even and odd name the nets on the even and odd diffusion columns, counted from the left.
# the input chopper (row c0) keeps each gate net on one half, with the swap pair inside the swapb
# pair: the mirror then maps each clock onto itself, so each couples alike to gatep and gaten.
set devices {
    xtail  pfet_01v8       120    1     8  p1 c  ib    vdda  tail
    xib    pfet_01v8       30     1     2  p1 l  ib    vdda  ib
    xrp    pfet_01v8       30     1     2  p1 r  ib    vdda  vbn
    xtopp  pfet_01v8       30     1     2  p1 l  ib    vdda  srcp
    xtopn  pfet_01v8       30     1     2  p1 r  ib    vdda  srcn
    xcmp   pfet_01v8       30     1     2  p1 l  cmc   vdda  srcp
    xcmn   pfet_01v8       30     1     2  p1 r  cmc   vdda  srcn
    xnp    pfet_01v8       15     1     1  p1 l  ib    vcn   vdda
    xqa    pfet_01v8       30     1     2  p1 r  vb    vdda  qy

    xsgn   nfet_01v8       4      0.18  1  c0 c  swapb inn   gaten
    xsxp   nfet_01v8       4      0.18  1  c0 c  swap  inp   gaten
    xsxn   nfet_01v8       4      0.18  1  c0 c  swap  gatep inn
    xsgp   nfet_01v8       4      0.18  1  c0 c  swapb gatep inp

    xrcmcp pfet_01v8       1      0.15  1  p2 c  ph1b  rcm   cmc
    xcmcbp pfet_01v8       1      0.15  1  p2 c  rstb  cmc   vb
    xrcmbp pfet_01v8       1      0.15  1  p2 c  ph2b  vb    rcm
    xkcmc  pfet_01v8       0.42   0.5   1  p2 c  pdb   cmc   vdda
    xkvb   pfet_01v8       0.42   0.5   1  p2 c  pdb   vdda  vb
    xqd    pfet_01v8       22.5   1     3  p2 c  vcp   qy    vb
    xpd    pfet_01v8       11.25  1     2  p2 c  vcp   py    vcp
    xpc    pfet_01v8       1.5    1.4   1  p2 c  vcp   vdda  py
    xkvcp  pfet_01v8       0.42   0.5   1  p2 c  pdb   vcp   vdda
    xkib   pfet_01v8       0.42   0.5   1  p2 c  pdb   vdda  ib
    xpd1   pfet_01v8       0.42   1     1  p2 c  pd    pdb   vdda
    xpcasp pfet_01v8       45     1     6  p2 l  vcp   srcp  innerp
    xpcasn pfet_01v8       45     1     6  p2 r  vcp   srcn  innern
    xogpp  pfet_01v8_lvt   8      0.35  1  p2 l  swap  outp  innerp
    xognp  pfet_01v8_lvt   8      0.35  1  p2 r  swap  innern outn
    xoxpp  pfet_01v8_lvt   8      0.35  1  p2 l  swapb outn  innerp
    xoxnp  pfet_01v8_lvt   8      0.35  1  p2 r  swapb innern outp
    xsopap pfet_01v8_lvt   4      0.35  1  p2 l  rst   spa   outp
    xsonap pfet_01v8_lvt   4      0.35  1  p2 r  rst   outn  sna
    xsrpap pfet_01v8       2      0.15  1  p2 l  rstb  vrefp spa
    xsrnap pfet_01v8       2      0.15  1  p2 r  rstb  sna   vrefp
    xsopbp pfet_01v8_lvt   4      0.35  1  p2 l  rst   spb   outp
    xsonbp pfet_01v8_lvt   4      0.35  1  p2 r  rst   outn  snb
    xsrpbp pfet_01v8       2      0.15  1  p2 l  rstb  vrefn spb
    xsrnbp pfet_01v8       2      0.15  1  p2 r  rstb  snb   vrefn
    xropap pfet_01v8_lvt   4      0.35  1  p2 l  ph1b  rpa   outp
    xronap pfet_01v8_lvt   4      0.35  1  p2 r  ph1b  outn  rna
    xrrpap pfet_01v8       2      0.15  1  p2 l  ph2b  vrefp rpa
    xrrnap pfet_01v8       2      0.15  1  p2 r  ph2b  rna   vrefp
    xropbp pfet_01v8_lvt   4      0.35  1  p2 l  ph1b  rpb   outp
    xronbp pfet_01v8_lvt   4      0.35  1  p2 r  ph1b  outn  rnb
    xrrpbp pfet_01v8       2      0.15  1  p2 l  ph2b  vrefn rpb
    xrrnbp pfet_01v8       2      0.15  1  p2 r  ph2b  rnb   vrefn

    xrcmcn nfet_01v8       0.5    0.15  1  n1 c  ph1   rcm   cmc
    xcmcbn nfet_01v8       0.5    0.15  1  n1 c  rst   cmc   vb
    xrcmbn nfet_01v8       0.5    0.15  1  n1 c  ph2   vb    rcm
    xqc    nfet_01v8       12     1.5   2  n1 c  vcn   vb    qx
    xrc    nfet_01v8       12     1.5   2  n1 c  vcn   vbn   rx
    xnd    nfet_01v8       6      1.5   1  n1 c  vcn   vcn   ny
    xncasp nfet_01v8       24     1.5   4  n1 l  vcn   foldp innerp
    xncasn nfet_01v8       24     1.5   4  n1 r  vcn   foldn innern
    xogpn  nfet_01v8_lvt   4      0.25  1  n1 l  swapb outp  innerp
    xognn  nfet_01v8_lvt   4      0.25  1  n1 r  swapb innern outn
    xoxpn  nfet_01v8_lvt   4      0.25  1  n1 l  swap  outn  innerp
    xoxnn  nfet_01v8_lvt   4      0.25  1  n1 r  swap  innern outp
    xsopan nfet_01v8_lvt   2      0.25  1  n1 l  rstb  spa   outp
    xsonan nfet_01v8_lvt   2      0.25  1  n1 r  rstb  outn  sna
    xsrpan nfet_01v8       1      0.18  1  n1 l  rst   vrefp spa
    xsrnan nfet_01v8       1      0.18  1  n1 r  rst   sna   vrefp
    xsopbn nfet_01v8_lvt   2      0.25  1  n1 l  rstb  spb   outp
    xsonbn nfet_01v8_lvt   2      0.25  1  n1 r  rstb  outn  snb
    xsrpbn nfet_01v8       1      0.18  1  n1 l  rst   vrefn spb
    xsrnbn nfet_01v8       1      0.18  1  n1 r  rst   snb   vrefn
    xropan nfet_01v8_lvt   2      0.25  1  n1 l  ph1   rpa   outp
    xronan nfet_01v8_lvt   2      0.25  1  n1 r  ph1   outn  rna
    xrrpan nfet_01v8       1      0.18  1  n1 l  ph2   vrefp rpa
    xrrnan nfet_01v8       1      0.18  1  n1 r  ph2   rna   vrefp
    xropbn nfet_01v8_lvt   2      0.25  1  n1 l  ph1   rpb   outp
    xronbn nfet_01v8_lvt   2      0.25  1  n1 r  ph1   outn  rnb
    xrrpbn nfet_01v8       1      0.18  1  n1 l  ph2   vrefn rpb
    xrrnbn nfet_01v8       1      0.18  1  n1 r  ph2   rnb   vrefn

    xrb    nfet_01v8       16     2     2  n2 c  vbn   degr  rx
    xqb    nfet_01v8       16     2     2  n2 c  vbn   degr  qx
    xpn    nfet_01v8       8      2     1  n2 c  vbn   vcp   degr
    xnc    nfet_01v8       1      2     1  n2 c  vcn   ny    vss
    xkvbn  nfet_01v8       0.42   0.5   1  n2 c  pd    vbn   vss
    xkvcn  nfet_01v8       0.42   0.5   1  n2 c  pd    vcn   vss
    xpd2   nfet_01v8       0.42   1     1  n2 c  pd    pdb   vss
    xsinkp nfet_01v8       64     2     8  n2 l  vbn   degp  foldp
    xsinkn nfet_01v8       64     2     8  n2 r  vbn   degn  foldn
}

# input pair: xin1 (gatep, drain foldn) and xin2 (gaten, drain foldp)
set pair_model pfet_01v8_lvt
set pair_w 96
set pair_l 0.5
set pair_nf 16

# cmfb capacitors, inner to outer, each left one followed by its mirror: name side w l top bottom
set capacitors {
    xcspa l 5   5   cmc spa
    xcsna r 5   5   cmc sna
    xcspb l 5   5   cmc spb
    xcsnb r 5   5   cmc snb
    xcrpa l 8.8 8.8 rcm rpa
    xcrna r 8.8 8.8 rcm rna
    xcrpb l 8.8 8.8 rcm rpb
    xcrnb r 8.8 8.8 rcm rnb
    xcln  l 13.56 13.56 outn outp
    xclp  r 13.56 13.56 outp outn
}

# degeneration resistors, res_high_po in their own substrate ring: name side w l top bottom
set resistors {
    xdegr c 0.69 3.9 degr vss
    xdegp l 0.69 2   degp vss
    xdegn r 0.69 2   degn vss
}

# routing bands, each track listed top to bottom; nets sharing a track sit on opposite sides
# outp and outn cross the axis to the output chopper, so each has a track of its own in s2 and s5
set bands {
    g1 {ib cmc vb}
    s1 {vdda {srcp srcn} tail ib vbn vcn qy}
    g2 {swap swapb vcp pdb pd rst rstb ph1b ph2b}
    s2 {vdda {srcp srcn} outn outp ib vcp vb cmc pdb py qy rcm {spa sna} {spb snb} {rpa rna} {rpb rnb} vrefp vrefn {innerp innern}}
    g0 {vss swap swapb}
    s0 {{gaten gatep} vss inn inp}
    g3 {gaten gatep}
    s3 {tail foldp foldn}
    g4 {gatep gaten}
    s4 {foldp foldn tail}
    g5 {swap swapb vcn rst rstb ph1 ph2}
    s5 {outn outp {foldp foldn} vbn rx vcn ny vb qx cmc rcm {spa sna} {spb snb} {rpa rna} {rpb rnb} vrefp vrefn {innerp innern}}
    g6 {vbn vcn pd}
    s6 {vss {foldp foldn} rx qx vcp ny vbn vcn pdb degr {degp degn}}
    g7 {degr {degp degn}}
    s7 {vss}
}

# vertical metal3 lanes, in lane pitches from the axis; nets on one lane never overlap in height.
# only tail and bias lanes (0, 3 and 4) pass over the input chopper.
set lanes {
    tail 0   gaten -1   gatep 1   foldp -2  foldn 2   vcp -3   vcn 3
    vb -4    cmc 4      vbn -5    rcm 5     pd -6     pdb 6    rst -7   rstb 7
    vrefp -8   vrefn 8  innerp -9   innern 9
    ib -1    qy 1     srcp -2   srcn 2
    rx -1    qx 1     ny 0
    degp -1  degn 1   degr 0
}

# the gate lanes are drawn to one height, so that each crosses the other's tracks alike
set matched_lanes {gaten gatep}

# lanes outside the input pair's ring, from the ring outwards: a net on both sides, or a left
# and right pair. the chopper clocks run as a pair on each side so that each couples alike to
# both halves; vss shields them from the outputs, whose buses then cross no clock lane.
set outer_lanes {swap swapb vss {outn outp}}

set ports {vdda vss inp inn outp outn cmc ib pd rst rstb ph1 ph1b ph2 ph2b vrefp vrefn swap swapb}

# internal nets that testbenches probe or name
set labels {tail foldp foldn vb gatep gaten innerp innern}

# drawing rules
set grid 0.005
set device_gap 0.7
set row_gap 0.4
set group_gap 1.6
set ring_margin 0.7
set track_pitch 0.6
set track_width 0.32
set lane_pitch 0.8
set lane_width 0.4
set cap_gap 1.6
set bus_pitch 1.5
set resistor_gap 1.2
set bus_width 1.0
set stub_width 0.23
set contact_size [dict get $sky130::ruleset contact_size]
set diff_surround [dict get $sky130::ruleset diff_surround]
set sub_surround [dict get $sky130::ruleset sub_surround]

proc um {value} {
    global grid
    return [format %.3fum [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# bounding box in um of the given layers in the edit cell
proc layer_bbox {layers} {
    set scale [cif scale out]
    select top cell
    select clear
    select area $layers
    set found [select bbox]
    select clear
    set result {}
    foreach value $found {lappend result [expr {$value * $scale}]}
    return $result
}

proc cell_bbox {} {
    set scale [cif scale out]
    select top cell
    set result {}
    foreach value [box values] {lappend result [expr {$value * $scale}]}
    select clear
    return $result
}

# device cells
proc make_mos {name model w l nf} {
    global dev grid
    set finger [expr {round(double($w) / $nf / $grid) * $grid}]
    cellname create ota1_$name
    pushstack ota1_$name
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $finger l $l nf $nf guard 0 botc 0]]
    sky130::sky130_fd_pr__${model}_draw $parameters
    set diff_layer [expr {[string index $model 0] eq "n" ? "ndiff" : "pdiff"}]
    set dev($name,diff) [layer_bbox $diff_layer]
    set dev($name,poly_contact) [layer_bbox pc]
    set dev($name,cell) [cell_bbox]
    popstack
    set dev($name,nf) $nf
    set dev($name,cellname) ota1_$name
}

proc make_cap {name w l} {
    global dev
    cellname create ota1_$name
    pushstack ota1_$name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    set dev($name,plate) [layer_bbox mimcap]
    set dev($name,cell) [cell_bbox]
    popstack
    set dev($name,cellname) ota1_$name
}

proc make_res {name w l} {
    global dev
    set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    if {[info commands ${generator}_draw] eq ""} {
        error "no res_high_po generator for w=$w"
    }
    cellname create ota1_$name
    pushstack ota1_$name
    ${generator}_draw [dict merge [${generator}_defaults] [list w $w l $l guard 0]]
    set dev($name,ends) [layer_bbox metal1]
    set dev($name,cell) [cell_bbox]
    popstack
    set dev($name,cellname) ota1_$name
}

proc place {name x y {orientation {}}} {
    global dev
    box values 0 0 0 0
    getcell $dev($name,cellname) {*}$orientation child 0 0 parent [um $x] [um $y]
    set dev($name,origin) [list $x $y]
}

# absolute geometry of a placed transistor
proc device_geometry {name} {
    global dev contact_size diff_surround
    lassign $dev($name,origin) ox oy
    lassign $dev($name,diff) x0 y0 x1 y1
    set nf $dev($name,nf)
    set edge [expr {$contact_size / 2.0 + $diff_surround}]
    set dev($name,pitch) [expr {($x1 - $x0 - 2 * $edge) / $nf}]
    set dev($name,xc) [expr {$ox + ($x0 + $x1) / 2.0}]
    set dev($name,bottom) [expr {$oy + $y0}]
    set dev($name,top) [expr {$oy + $y1}]
    lassign $dev($name,poly_contact) px0 py0 px1 py1
    set dev($name,gate_y) [expr {$oy + ($py0 + $py1) / 2.0}]
    set dev($name,pad_half) [expr {($px1 - $px0 - ($nf - 1) * $dev($name,pitch)) / 2.0 + 0.06}]
    set dev($name,pad_height) [expr {$py1 - $py0 + 0.06}]
}

proc column_x {name j} {
    global dev
    return [expr {$dev($name,xc) + ($j - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
}

proc gate_x {name k} {
    global dev
    return [expr {$dev($name,xc) + ($k - ($dev($name,nf) - 1) / 2.0) * $dev($name,pitch)}]
}

# connection points are collected first and drawn once every track and lane is known
proc connect {band net x} {
    global points
    lappend points($band,$net) $x
}

proc track_y {band net} {
    global track
    if {![info exists track($band,$net)]} {
        error "net $net has no track in band $band"
    }
    return $track($band,$net)
}

# a vertical metal1 stub from a terminal to its track, with its via
proc stub {band net x y} {
    global stub_width vias1
    set ty [track_y $band $net]
    set half [expr {$stub_width / 2.0}]
    rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] $ty
    lappend vias1 [list $x $ty]
    connect $band $net $x
}

# a supply track ends on a guard ring's metal1 side
proc ring_tap {band net x} {
    global vias1
    lappend vias1 [list $x [track_y $band $net]]
    connect $band $net $x
}

# gate bar over the top poly contacts of fingers first..last, with a stub up to the gate track
proc gate_bar {name first last band net} {
    global dev
    set x0 [expr {[gate_x $name $first] - $dev($name,pad_half)}]
    set x1 [expr {[gate_x $name $last] + $dev($name,pad_half)}]
    set y $dev($name,gate_y)
    set half [expr {$dev($name,pad_height) / 2.0}]
    rect metal1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    stub $band $net [expr {($x0 + $x1) / 2.0}] $y
}

proc wire_device {name gate_band sd_band gate even odd} {
    global dev
    gate_bar $name 0 [expr {$dev($name,nf) - 1}] $gate_band $gate
    for {set j 0} {$j <= $dev($name,nf)} {incr j} {
        set net [expr {$j % 2 ? $odd : $even}]
        stub $sd_band $net [column_x $name $j] [expr {$dev($name,bottom) + 0.05}]
    }
}

# a band reserves one track per entry, top to bottom
proc band {name y} {
    global bands track track_pitch row_gap
    set slots [dict get $bands $name]
    set i 0
    foreach slot $slots {
        foreach net $slot {
            set track($name,$net) [expr {$y - ($i + 0.5) * $track_pitch}]
        }
        incr i
    }
    return [expr {$y - $i * $track_pitch - $row_gap}]
}

# places a cell with one side at x and its diffusion top at diff_top; returns its other side
proc place_in_row {device x diff_top direction} {
    global dev
    lassign $dev($device,diff) dx0 dy0 dx1 dy1
    lassign $dev($device,cell) cx0 cy0 cx1 cy1
    set origin_x [expr {$direction > 0 ? $x - $cx0 : $x - $cx1}]
    place $device $origin_x [expr {$diff_top - $dy1}]
    return [expr {$x + $direction * ($cx1 - $cx0)}]
}

# a row of devices with their diffusion tops aligned; returns the y below it
proc row {name y} {
    global devices dev device_gap row_gap row_members
    set groups {c {} l {} r {}}
    foreach {device model w l nf row side gate even odd} $devices {
        if {$row eq $name} {dict lappend groups $side $device}
    }
    set row_members($name) [concat {*}[dict values $groups]]
    set above 0
    set below 0
    set width [expr {-$device_gap}]
    foreach device $row_members($name) {
        lassign $dev($device,diff) dx0 dy0 dx1 dy1
        lassign $dev($device,cell) cx0 cy0 cx1 cy1
        set above [expr {max($above, $cy1 - $dy1)}]
        set below [expr {max($below, $dy1 - $cy0)}]
        if {$device in [dict get $groups c]} {
            set width [expr {$width + $cx1 - $cx0 + $device_gap}]
        }
    }
    set diff_top [expr {$y - $row_gap - $above}]

    set x [expr {-$width / 2.0}]
    set left [expr {$x - $device_gap}]
    foreach device [concat [dict get $groups c] [dict get $groups r]] {
        set x [expr {[place_in_row $device $x $diff_top 1] + $device_gap}]
    }
    foreach device [dict get $groups l] {
        set left [expr {[place_in_row $device $left $diff_top -1] - $device_gap}]
    }
    foreach device $row_members($name) {device_geometry $device}
    return [expr {$diff_top - $below - $row_gap}]
}

# half width of a group of rows, from the device cells
proc rows_half_width {names} {
    global dev row_members
    set half 0
    foreach name $names {
        foreach device $row_members($name) {
            lassign $dev($device,origin) ox oy
            lassign $dev($device,cell) cx0 cy0 cx1 cy1
            set half [expr {max($half, abs($ox + $cx0), abs($ox + $cx1))}]
        }
    }
    return $half
}

# guard ring on centre lines x0..x1, y0..y1, with metal1 down both sides
proc guard_ring {x0 y0 x1 y1 tap tap_contact well} {
    box values [um [expr {($x0 + $x1) / 2.0}]] [um [expr {($y0 + $y1) / 2.0}]] \
        [um [expr {($x0 + $x1) / 2.0}]] [um [expr {($y0 + $y1) / 2.0}]]
    set parameters [dict merge $sky130::ruleset [list plus_diff_type $tap \
        plus_contact_type $tap_contact sub_type $well viagl 100 viagr 100]]
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $parameters
}

# metal1 across the shared side of two stacked rings, whose side strips stop short of it
proc ring_joint {half y} {
    foreach x [list -$half $half] {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.6}] [expr {$x + 0.115}] [expr {$y + 0.6}]
    }
}

# distance from a ring's centre line to the outer edge of its well
proc ring_outer {} {
    global contact_size sub_surround
    return [expr {$contact_size / 2.0 + $sub_surround}]
}

# lowest and highest edge of a row's device cells
proc row_extent {name} {
    global dev row_members
    set y0 {}
    set y1 {}
    foreach device $row_members($name) {
        lassign $dev($device,origin) ox oy
        lassign $dev($device,cell) cx0 cy0 cx1 cy1
        lappend y0 [expr {$oy + $cy0}]
        lappend y1 [expr {$oy + $cy1}]
    }
    return [list [tcl::mathfunc::min {*}$y0] [tcl::mathfunc::max {*}$y1]]
}

proc build {} {
    global devices dev pair_model pair_w pair_l pair_nf capacitors resistors lanes lane_pitch \
        lane_width ports labels track points vias1 track_width ring_margin group_gap cap_gap \
        bus_width bus_pitch row_members row_gap matched_lanes outer_lanes

    set vias1 {}
    set vias2 {}
    load ota1 -silent

    # devices
    foreach {name model w l nf row side gate even odd} $devices {
        make_mos $name $model $w $l $nf
    }
    # each pair device gets pair_nf fingers in each of two rows, at half the finger width,
    # so that both rows together hold it in common centroid
    set fingers [expr {$pair_nf % 2 ? 2 * $pair_nf : $pair_nf}]
    set pair_fingers [expr {2 * $fingers + 2}]
    make_mos pair1 $pair_model [expr {$pair_w / 2.0 / $fingers * $pair_fingers}] $pair_l $pair_fingers
    foreach key {diff poly_contact cell nf cellname} {set dev(pair2,$key) $dev(pair1,$key)}
    foreach {name side w l top bottom} $capacitors {
        make_cap $name $w $l
    }
    foreach {name side w l top bottom} $resistors {
        make_res $name $w $l
    }

    # floorplan, top to bottom
    set y 0
    set p_top [expr {$y - [ring_outer]}]
    set y [expr {$p_top - $ring_margin}]
    set y [band g1 $y]
    set y [row p1 $y]
    set y [band s1 $y]
    set p_middle [expr {$y + $row_gap - $ring_margin}]
    set y [expr {$p_middle - $ring_margin}]
    set y [band g2 $y]
    set y [row p2 $y]
    set y [band s2 $y]
    set p_bottom [expr {$y - $ring_margin}]
    set zone_top [expr {$p_bottom - [ring_outer]}]

    set y [expr {$zone_top - $group_gap}]
    set c_top [expr {$y - [ring_outer]}]
    set y [expr {$c_top - $ring_margin}]
    set y [band g0 $y]
    set y [row c0 $y]
    set y [band s0 $y]
    set c_bottom [expr {$y - $ring_margin}]
    set y [expr {$c_bottom - [ring_outer] - $group_gap}]

    set i_top [expr {$y - [ring_outer]}]
    set y [expr {$i_top - $ring_margin}]
    set y [band g3 $y]
    set y [pair_row pair1 $y]
    set y [band s3 $y]
    set y [band g4 $y]
    set y [pair_row pair2 $y]
    set y [band s4 $y]
    set i_bottom [expr {$y - $ring_margin}]
    set y [expr {$i_bottom - [ring_outer] - $group_gap}]

    set cap_height 0
    foreach {name side w l top bottom} $capacitors {
        lassign $dev($name,cell) cx0 cy0 cx1 cy1
        set cap_height [expr {max($cap_height, $cy1 - $cy0)}]
    }
    set y [expr {min($y, $zone_top - $cap_height - 2 * $group_gap)}]
    set zone_bottom $y

    set n_top [expr {$y - [ring_outer]}]
    set y [expr {$n_top - $ring_margin}]
    set y [band g5 $y]
    set y [row n1 $y]
    set y [band s5 $y]
    set n_middle [expr {$y + $row_gap - $ring_margin}]
    set y [expr {$n_middle - $ring_margin}]
    set y [band g6 $y]
    set y [row n2 $y]
    set y [band s6 $y]
    set n_bottom [expr {$y - $ring_margin}]
    set y [expr {$n_bottom - $ring_margin}]
    set y [band g7 $y]
    set y [resistor_row n3 $y]
    set y [band s7 $y]
    set r_bottom [expr {$y - $ring_margin}]

    # transistor wiring
    set bands_of {p1 {g1 s1} p2 {g2 s2} c0 {g0 s0} n1 {g5 s5} n2 {g6 s6}}
    foreach {name model w l nf row side gate even odd} $devices {
        lassign [dict get $bands_of $row] gate_band sd_band
        wire_device $name $gate_band $sd_band $gate $even $odd
    }
    wire_pair pair1 g3 s3 0
    wire_pair pair2 g4 s4 1
    foreach {name side w l top bottom} $resistors {
        stub g7 $top $dev($name,x) [expr {$dev($name,end_top) - 0.1}]
        stub s7 $bottom $dev($name,x) [expr {$dev($name,end_bottom) + 0.1}]
    }

    # guard rings: vdda around each pmos row, vss around the input chopper, tail around the
    # input pair, vss around each nmos row and the resistors
    set half [expr {[rows_half_width {p1 p2}] + $ring_margin}]
    guard_ring -$half $p_middle $half $p_top nsd nsc nwell
    guard_ring -$half $p_bottom $half $p_middle nsd nsc nwell
    ring_joint $half $p_middle
    foreach band {s1 s2} {ring_tap $band vdda -$half; ring_tap $band vdda $half}
    set half [expr {[rows_half_width {c0}] + $ring_margin}]
    guard_ring -$half $c_bottom $half $c_top psd psc psub
    foreach band {g0 s0} {ring_tap $band vss -$half; ring_tap $band vss $half}

    # metal2 over the chopper row, tied to its ring, shields the gate nets from the lanes above
    lassign [row_extent c0] y0 y1
    rect metal2 [expr {-$half - 0.2}] $y0 [expr {$half + 0.2}] $y1
    for {set y [expr {$y0 + 0.4}]} {$y < $y1 - 0.3} {set y [expr {$y + 1.0}]} {
        lappend vias1 [list -$half $y] [list $half $y]
    }

    set half [expr {[rows_half_width {pair1}] + $ring_margin}]
    set i_half $half
    guard_ring -$half $i_bottom $half $i_top nsd nsc nwell
    foreach band {s3 s4} {ring_tap $band tail -$half; ring_tap $band tail $half}
    set half [expr {[rows_half_width {n1 n2 n3}] + $ring_margin}]
    guard_ring -$half $n_middle $half $n_top psd psc psub
    guard_ring -$half $n_bottom $half $n_middle psd psc psub
    guard_ring -$half $r_bottom $half $n_bottom psd psc psub
    ring_joint $half $n_middle
    ring_joint $half $n_bottom
    foreach band {s6 s7} {ring_tap $band vss -$half; ring_tap $band vss $half}

    # outer lanes start clear of the input pair's ring
    set lane_edge 0
    foreach {net lane} $lanes {set lane_edge [expr {max($lane_edge, abs($lane))}]}
    set lane [expr {int(ceil(($i_half + [ring_outer] + $lane_width / 2.0 + 0.3) / $lane_pitch))}]
    set lane [expr {max($lane, $lane_edge + 1)}]
    set all_lanes $lanes
    foreach nets $outer_lanes {
        lassign [concat $nets $nets] left right
        lappend all_lanes $left -$lane $right $lane
        set lane_edge $lane
        incr lane
    }

    # cmfb capacitors beside the input pair, the left ones mirrored
    set x [expr {max(($lane_edge + 0.5) * $lane_pitch, $i_half + [ring_outer]) + $cap_gap}]
    set zone_middle [expr {($zone_top + $zone_bottom) / 2.0}]
    set risers {}
    foreach {name side w l top bottom} $capacitors {
        lassign $dev($name,cell) cx0 cy0 cx1 cy1
        lassign $dev($name,plate) px0 py0 px1 py1
        set oy [expr {$zone_middle - ($cy0 + $cy1) / 2.0}]
        if {$side eq "r"} {
            set ox [expr {$x - $cx0}]
            place $name $ox $oy
            set x [expr {$x + $cx1 - $cx0 + $cap_gap}]
            set plate_x [expr {$ox + ($px0 + $px1) / 2.0}]
        } else {
            set ox [expr {-($x - $cx0)}]
            place $name $ox $oy h
            set plate_x [expr {$ox - ($px0 + $px1) / 2.0}]
        }
        set dev($name,plate_x) $plate_x
        set dev($name,plate_y0) [expr {$oy + $py0}]
        set dev($name,plate_y1) [expr {$oy + $py1}]
        lappend risers $bottom $plate_x
    }

    # metal3 lanes join a net's tracks across bands
    foreach {net lane} $all_lanes {lappend risers $net [expr {$lane * $lane_pitch}]}
    set matched_ys {}
    foreach net $matched_lanes {
        foreach key [array names track *,$net] {lappend matched_ys $track($key)}
    }
    set drawn {}
    foreach {net x} $risers {
        set ys {}
        foreach key [array names track *,$net] {
            set band [lindex [split $key ,] 0]
            if {[lsearch -exact $ys $track($key)] < 0} {lappend ys $track($key)}
            connect $band $net $x
        }
        if {[llength $ys] < 2} {error "lane for $net reaches fewer than two tracks"}
        set span $ys
        if {$net in $matched_lanes} {set span $matched_ys}
        set y0 [expr {[tcl::mathfunc::min {*}$span] - 0.2}]
        set y1 [expr {[tcl::mathfunc::max {*}$span] + 0.2}]
        foreach other $drawn {
            lassign $other other_net ox oy0 oy1
            if {abs($ox - $x) < $lane_width + 0.3 && $y0 < $oy1 + 0.3 && $oy0 < $y1 + 0.3} {
                error "lanes of $net and $other_net collide"
            }
        }
        lappend drawn [list $net $x $y0 $y1]
        set half [expr {$lane_width / 2.0}]
        rect metal3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
        set lane_x($net) $x
        set lane_top($net) $y1
        set lane_bottom($net) $y0
        foreach ty $ys {lappend vias2 [list $x $ty]}
    }

    # metal2 tracks from their outermost connections
    foreach key [array names points] {
        lassign [split $key ,] band net
        set xs $points($key)
        set ty [track_y $band $net]
        set half [expr {$track_width / 2.0}]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + $half}]
        set extent($key) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    foreach key [array names extent] {
        lassign [split $key ,] band net
        lassign $extent($key) a0 a1
        foreach other [array names extent $band,*] {
            if {$other eq $key} continue
            lassign [split $other ,] other_band other_net
            if {$track($key) != $track($other)} continue
            lassign $extent($other) b0 b1
            if {$a0 < $b1 + 0.8 && $b0 < $a1 + 0.8} {
                error "tracks of $net and $other_net overlap in band $band"
            }
        }
    }

    # capacitor top plates: sense and the load on outp to buses above, refresh and the load
    # on outn to buses below; the loads sit outermost so that no bus crosses another's drop
    set bus_y(cmc) [expr {$zone_top + $bus_pitch}]
    set bus_y(outp) [expr {$zone_top + 2 * $bus_pitch}]
    set bus_y(rcm) [expr {$zone_bottom - $bus_pitch}]
    set bus_y(outn) [expr {$zone_bottom - 2 * $bus_pitch}]
    foreach net [array names bus_y] {set bus_x($net) [list $lane_x($net)]}
    foreach {name side w l top bottom} $capacitors {
        set x $dev($name,plate_x)
        set plate_y [expr {($dev($name,plate_y0) + $dev($name,plate_y1)) / 2.0}]
        rect metal4 [expr {$x - $bus_width / 2.0}] $plate_y [expr {$x + $bus_width / 2.0}] $bus_y($top)
        lappend bus_x($top) $x
    }
    foreach net [array names bus_y] {
        set x0 [expr {[tcl::mathfunc::min {*}$bus_x($net)] - $bus_width / 2.0}]
        set x1 [expr {[tcl::mathfunc::max {*}$bus_x($net)] + $bus_width / 2.0}]
        rect metal4 $x0 [expr {$bus_y($net) - $bus_width / 2.0}] $x1 [expr {$bus_y($net) + $bus_width / 2.0}]
        if {$bus_y($net) > $lane_top($net) - 0.3 || $bus_y($net) < $lane_bottom($net) + 0.3} {
            error "the $net lane does not reach its bus"
        }
        square via3 $lane_x($net) $bus_y($net) 0.16
    }

    # vias last, so that no later paint splits them
    foreach via $vias1 {
        lassign $via x y
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        square via1 $x $y 0.13
    }
    foreach via $vias2 {
        lassign $via x y
        square via2 $x $y 0.14
    }

    # port labels
    foreach net $ports {
        if {[info exists lane_x($net)]} {
            set x $lane_x($net)
            set y [expr {($lane_top($net) + $lane_bottom($net)) / 2.0}]
            set layer metal3
        } else {
            # mid-track, equally far from the two switches on inp and on inn
            set key [lindex [lsort [array names extent *,$net]] 0]
            if {$key eq {}} {error "port $net has no metal to label"}
            set x [expr {([lindex $extent($key) 0] + [lindex $extent($key) 1]) / 2.0}]
            set y $track($key)
            set layer metal2
        }
        square $layer $x $y 0.1
        label $net c $layer
        port make
    }
    foreach net $labels {
        set x $lane_x($net)
        set y [expr {($lane_top($net) + $lane_bottom($net)) / 2.0}]
        square metal3 $x $y 0.1
        label $net c metal3
    }
}

# common-centroid input pair row: one dummy finger at each end, then two-finger units
# that share a drain; units follow ABBA and the second row swaps A and B
proc wire_pair {name gate_band sd_band swap} {
    global dev
    set nf $dev($name,nf)
    set units [expr {($nf - 2) / 2}]
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j % 2 || $j == 0 || $j == $nf} {
            set net tail
        } else {
            set unit [expr {$j / 2 - 1}]
            set a [expr {($unit % 4 == 0 || $unit % 4 == 3) != $swap}]
            set net [expr {$a ? "foldn" : "foldp"}]
        }
        stub $sd_band $net [column_x $name $j] [expr {$dev($name,bottom) + 0.05}]
    }
    for {set unit 0} {$unit < $units} {incr unit} {
        set a [expr {($unit % 4 == 0 || $unit % 4 == 3) != $swap}]
        set first [expr {2 * $unit + 1}]
        gate_bar $name $first [expr {$first + 1}] $gate_band [expr {$a ? "gatep" : "gaten"}]
    }

    # dummy gates tie to the outer tail columns
    set half [expr {$dev($name,pad_height) / 2.0}]
    set y $dev($name,gate_y)
    foreach {finger column} [list 0 0 [expr {$nf - 1}] $nf] {
        set x [column_x $name $column]
        set gx [gate_x $name $finger]
        set x0 [expr {min($x - 0.115, $gx - $dev($name,pad_half))}]
        set x1 [expr {max($x + 0.115, $gx + $dev($name,pad_half))}]
        rect metal1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        rect metal1 [expr {$x - 0.115}] [expr {$dev($name,top) - 0.05}] [expr {$x + 0.115}] $y
    }
}

# resistors stand upright with their tops aligned, the centre one on the axis and each
# left one mirrored by the right one after it
proc resistor_row {name y} {
    global resistors dev resistor_gap row_gap row_members
    set pitch 0
    set height 0
    foreach {device side w l top bottom} $resistors {
        lassign $dev($device,cell) cx0 cy0 cx1 cy1
        set pitch [expr {max($pitch, $cx1 - $cx0 + $resistor_gap)}]
        set height [expr {max($height, $cy1 - $cy0)}]
    }
    set cell_top [expr {$y - $row_gap}]
    set step 0
    set row_members($name) {}
    foreach {device side w l top bottom} $resistors {
        if {$side eq "l"} {incr step}
        set x [expr {[dict get {c 0 l -1 r 1} $side] * $step * $pitch}]
        lassign $dev($device,cell) cx0 cy0 cx1 cy1
        lassign $dev($device,ends) ex0 ey0 ex1 ey1
        set oy [expr {$cell_top - $cy1}]
        place $device [expr {$x - ($cx0 + $cx1) / 2.0}] $oy
        lappend row_members($name) $device
        set dev($device,x) $x
        set dev($device,end_top) [expr {$oy + $ey1}]
        set dev($device,end_bottom) [expr {$oy + $ey0}]
    }
    return [expr {$cell_top - $height - $row_gap}]
}

proc pair_row {name y} {
    global dev row_gap row_members
    lassign $dev($name,diff) dx0 dy0 dx1 dy1
    lassign $dev($name,cell) cx0 cy0 cx1 cy1
    set diff_top [expr {$y - $row_gap - ($cy1 - $dy1)}]
    place $name [expr {-($dx0 + $dx1) / 2.0}] [expr {$diff_top - $dy1}]
    set row_members($name) [list $name]
    device_geometry $name
    return [expr {$diff_top - ($dy1 - $cy0) - $row_gap}]
}

file delete -force build/gds/ota1.gds
if {[catch {
    build
    file mkdir build/gds
    gds write build/gds/ota1.gds
} message]} {
    fail $::errorInfo
}
if {![file exists build/gds/ota1.gds]} {
    fail "build/gds/ota1.gds was not written"
}
quit -noprompt
