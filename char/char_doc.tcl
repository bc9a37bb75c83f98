# Figure tables of doc/characterisation.rst from the characterisation results

namespace eval ::zedet::char {
    # Every table is read at the middle of its grid, the point signoff's arcs check also
    # re-simulates first: 0.15 ns on the inputs and 0.005 pF on the output.
    variable doc_slew_ns 0.15
    variable doc_load_pf 0.005
}

# Position of value in a grid, exactly as the results give it
proc ::zedet::char::grid_position {grid value what} {
    set position -1
    for {set i 0} {$i < [llength $grid]} {incr i} {
        if {abs([lindex $grid $i] - $value) <= 1e-9} {
            set position $i
        }
    }
    if {$position < 0} {
        error "$what: the grid {$grid} has no point at $value"
    }
    return $position
}

proc ::zedet::char::doc_arc {result pin related type path} {
    foreach arc [dict get $result arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related] eq $related
                && [dict get $arc type] eq $type && ![dict exists $arc when]} {
            return $arc
        }
    }
    error "$path has no $type arc of $pin from $related"
}

proc ::zedet::char::doc_entry {arc key row column path} {
    if {![dict exists $arc $key]} {
        error "$path: arc [dict get $arc type] of [dict get $arc pin] has no $key"
    }
    set value [lindex [dict get $arc $key] $row $column]
    if {![string is double -strict $value]} {
        error "$path: arc [dict get $arc type] of [dict get $arc pin] has no $key entry at $row, $column"
    }
    return $value
}

proc ::zedet::char::doc_ps {ns} {
    format %.0f [expr {$ns * 1000.0}]
}

# Rows of one DETFF result: figure, unit, value
proc ::zedet::char::detff_rows {result path} {
    variable doc_slew_ns
    variable doc_load_pf
    set slew [grid_position [dict get $result slews_ns] $doc_slew_ns "$path slews_ns"]
    set load [grid_position [dict get $result loads_pf] $doc_load_pf "$path loads_pf"]
    set clock [grid_position [dict get $result constraint_slews_ns] $doc_slew_ns "$path constraint_slews_ns"]
    set rows {}

    foreach type {rising_edge falling_edge} {
        set arc [doc_arc $result Q CLK $type $path]
        foreach {key label} {cell_rise "Q rise" cell_fall "Q fall"} {
            lappend rows [list "CLK to Q, $type, $label" ps [doc_ps [doc_entry $arc $key $slew $load $path]]]
        }
    }
    foreach type {setup_rising hold_rising setup_falling hold_falling} {
        set arc [doc_arc $result D CLK $type $path]
        foreach {key label} {rise_constraint "D rise" fall_constraint "D fall"} {
            lappend rows [list "$type, $label" ps [doc_ps [doc_entry $arc $key $clock $clock $path]]]
        }
    }

    if {![dict exists $result pulse_width CLK high_ns] || ![dict exists $result pulse_width CLK low_ns]} {
        error "$path has no pulse widths of CLK"
    }
    lappend rows [list "min_pulse_width high" ps [doc_ps [dict get $result pulse_width CLK high_ns]]]
    lappend rows [list "min_pulse_width low" ps [doc_ps [dict get $result pulse_width CLK low_ns]]]
    foreach pin {CLK D} {
        set figures [dict get $result pins $pin]
        foreach key {rise_capacitance_pf fall_capacitance_pf} {
            if {![dict exists $figures $key]} {
                error "$path: pin $pin has no $key"
            }
        }
        set greater [expr {max([dict get $figures rise_capacitance_pf], [dict get $figures fall_capacitance_pf])}]
        lappend rows [list "$pin capacitance, greater of rise and fall" fF [format %.3f [expr {$greater * 1000.0}]]]
    }
    set leakage [lmap state [dict get $result leakage] {dict get $state value_nw}]
    if {[llength $leakage] == 0} {
        error "$path has no leakage states"
    }
    lappend rows [list "leakage, least to greatest state" nW \
        [format "%.3f to %.3f" [tcl::mathfunc::min {*}$leakage] [tcl::mathfunc::max {*}$leakage]]]
    lappend rows [list "ngspice time of the run" s [format %.0f [dict get $result seconds]]]
    return $rows
}

# Rows of one leaf-gate result: each unconditional delay arc at the middle point, then pins
proc ::zedet::char::leaf_rows {result path} {
    variable doc_slew_ns
    variable doc_load_pf
    set slew [grid_position [dict get $result slews_ns] $doc_slew_ns "$path slews_ns"]
    set load [grid_position [dict get $result loads_pf] $doc_load_pf "$path loads_pf"]
    set rows {}
    foreach arc [dict get $result arcs] {
        set type [dict get $arc type]
        if {$type ni {combinational three_state_enable three_state_disable}} continue
        set name "[dict get $arc related] to [dict get $arc pin], $type"
        if {[dict exists $arc when]} {
            append name " when [dict get $arc when]"
        }
        set rise [doc_ps [doc_entry $arc cell_rise $slew $load $path]]
        set fall [doc_ps [doc_entry $arc cell_fall $slew $load $path]]
        lappend rows [list $name ps "$rise / $fall"]
    }
    dict for {pin figures} [dict get $result pins] {
        if {[dict exists $figures rise_capacitance_pf]} {
            set greater [expr {max([dict get $figures rise_capacitance_pf], [dict get $figures fall_capacitance_pf])}]
            lappend rows [list "$pin capacitance" fF [format %.3f [expr {$greater * 1000.0}]]]
        } elseif {[dict exists $figures capacitance_pf]} {
            lappend rows [list "$pin capacitance, driver off" fF [format %.3f [expr {[dict get $figures capacitance_pf] * 1000.0}]]]
        }
    }
    lappend rows [list "ngspice time of the run" s [format %.0f [dict get $result seconds]]]
    return $rows
}

# One table a cell, a column a corner
proc ::zedet::char::doc_table {cell corners root} {
    set columns {}
    set names {}
    set units {}
    foreach corner $corners {
        set path [file join $root $cell $corner.tcl]
        set result [read_result $path]
        if {[dict get $result cell] ne $cell || [dict get $result corner] ne $corner} {
            error "$path holds [dict get $result cell] at [dict get $result corner]"
        }
        set rows [expr {[dict exists $result pulse_width] ? [detff_rows $result $path] : [leaf_rows $result $path]}]
        set column {}
        foreach row $rows {
            lassign $row name unit value
            if {$name ni $names} {
                lappend names $name
                dict set units $name $unit
            }
            dict set column $name $value
        }
        lappend columns $column
    }
    set table {}
    foreach name $names {
        set line [list $name [dict get $units $name]]
        foreach column $columns {
            if {![dict exists $column $name]} {
                error "$cell: \"$name\" is missing at one corner"
            }
            lappend line [dict get $column $name]
        }
        lappend table $line
    }
    return $table
}

proc ::zedet::char::write_char_doc {out cells corners root commit} {
    set lines [list ".. Generated by make char-doc (char/main.tcl char-doc) from $root/CELL/CORNER.tcl" ""]
    lappend lines "Figures from make characterise and make characterise-leaf at commit $commit, read at\
        the middle of each grid (0.15 ns on the inputs, 0.005 pF on the output)." ""
    foreach cell $cells {
        lappend lines $cell [string repeat ~ [string length $cell]] ""
        lappend lines {*}[rst_table [concat figure unit $corners] [doc_table $cell $corners $root]] ""
    }
    set partial $out.partial
    set channel [open $partial w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $partial $out
}
