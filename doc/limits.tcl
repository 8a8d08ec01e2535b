# the specification's rows, read from the signoff limits files, and a run's values.csv;
# sourced by doc/characteristics.tcl and crossed/table.tcl

# name -> dict of figure, min, max (each "" where the row has none) and stretch (0 or 1)
proc spec_rows {paths} {
    set rows [dict create]
    foreach path $paths {
        set handle [open $path]
        set text [read $handle]
        close $handle
        foreach block [split [regsub -all {\[\[spec\]\]} $text "\x01"] "\x01"] {
            if {![regexp -line {^name = "([^"]+)"} $block -> name]} continue
            if {![regexp -line {^figure = "([^"]+)"} $block -> figure]} continue
            set low {}
            set high {}
            regexp -line {^min = ([-0-9.eE]+)} $block -> low
            regexp -line {^max = ([-0-9.eE]+)} $block -> high
            dict set rows $name [dict create figure $figure min $low max $high \
                stretch [regexp -line {^stretch = true} $block]]
        }
    }
    return $rows
}

# one list of row, corner, value, unit and netlist for each line of a run's values.csv
proc read_values {path} {
    set records {}
    set handle [open $path]
    gets $handle header
    if {$header ne "row,where,value,unit,netlist"} {
        close $handle
        error "$path: unexpected header $header"
    }
    while {[gets $handle line] >= 0} {
        if {$line eq ""} continue
        lassign [split $line ,] row where value unit netlist
        if {![string is double -strict $value]} {
            close $handle
            error "$path: $row at $where has no number"
        }
        lappend records [list $row [lindex [split $where " "] 0] $value $unit $netlist]
    }
    close $handle
    return $records
}
