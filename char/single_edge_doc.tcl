# Table of our single-edge reference beside the kit's dfxtp_1: tclsh char/single_edge_doc.tcl OUT COMMIT CORNER ...

if {[info commands ::zedet::cells::read_data] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] cells schematic.tcl]
}

namespace eval ::zedet::single_edge {
    variable cells {zedet_sc_hd__dff_ms_1 sky130_fd_sc_hd__dfxtp_1}
    variable results_root build/char/results

    # dfxtp_1 is characterised on the kit's grids, which have no 0.15 ns point, so every table
    # is read by linear interpolation between its grid points. Our own cell's point is on its grid.
    variable slew_ns 0.15
    variable load_pf 0.005
    variable site_um2 [expr {0.46 * 2.72}]
}

proc ::zedet::single_edge::read_result {path} {
    zedet::cells::read_data results $path result
}

proc ::zedet::single_edge::need {result key path} {
    if {![dict exists $result {*}$key]} {
        error "$path has no [join $key { }]"
    }
    return [dict get $result {*}$key]
}

proc ::zedet::single_edge::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is \"$value\", not a number"
    }
    return $value
}

# Lower index and weight of value between two points of an ascending grid
proc ::zedet::single_edge::bracket {grid value what} {
    set count [llength $grid]
    if {$count < 2} {
        error "$what: the grid {$grid} has fewer than two points"
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set low [number [lindex $grid $i] "$what grid point"]
        set high [number [lindex $grid [expr {$i + 1}]] "$what grid point"]
        if {$high <= $low} {
            error "$what: the grid {$grid} does not ascend"
        }
        if {$value >= $low - 1e-12 && $value <= $high + 1e-12} {
            return [list $i [expr {max(0.0, min(1.0, ($value - $low) / ($high - $low)))}]]
        }
    }
    error "$what: $value lies outside the grid {$grid}"
}

# Table entry at (x, y), linear along each index
proc ::zedet::single_edge::interpolate {table rows columns x y what} {
    lassign [bracket $rows $x "$what index_1"] i u
    lassign [bracket $columns $y "$what index_2"] j v
    if {[llength $table] != [llength $rows]} {
        error "$what: [llength $table] rows for a grid of [llength $rows]"
    }
    set corners {}
    foreach di {0 1} {
        set row [lindex $table [expr {$i + $di}]]
        if {[llength $row] != [llength $columns]} {
            error "$what: a row of [llength $row] entries for a grid of [llength $columns]"
        }
        foreach dj {0 1} {
            lappend corners [number [lindex $row [expr {$j + $dj}]] "$what entry"]
        }
    }
    lassign $corners a b c d
    expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}
}

proc ::zedet::single_edge::arc {result pin related type path} {
    foreach arc [need $result arcs $path] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related] eq $related
                && [dict get $arc type] eq $type && ![dict exists $arc when]} {
            return $arc
        }
    }
    error "$path has no $type arc of $pin from $related"
}

# Figures of one cell at one corner: clock-to-Q rise and fall, setup and hold (the later of
# D rise and D fall), CLK capacitance (the greater of rise and fall) and area in sites
proc ::zedet::single_edge::figures {result path} {
    variable slew_ns
    variable load_pf
    variable site_um2
    set slews [need $result slews_ns $path]
    set loads [need $result loads_pf $path]
    set constraint_slews [need $result constraint_slews_ns $path]
    set figures [dict create]

    set arc [arc $result Q CLK rising_edge $path]
    foreach key {cell_rise cell_fall} {
        dict set figures $key [interpolate [need $arc $key "$path rising_edge"] $slews $loads \
            $slew_ns $load_pf "$path rising_edge $key"]
    }
    foreach type {setup_rising hold_rising} {
        set arc [arc $result D CLK $type $path]
        set values {}
        foreach key {rise_constraint fall_constraint} {
            lappend values [interpolate [need $arc $key "$path $type"] $constraint_slews \
                $constraint_slews $slew_ns $slew_ns "$path $type $key"]
        }
        dict set figures $type [tcl::mathfunc::max {*}$values]
    }

    set values {}
    foreach key {rise_capacitance_pf fall_capacitance_pf} {
        lappend values [number [need $result [list pins CLK $key] $path] "$path CLK $key"]
    }
    dict set figures clk_pf [tcl::mathfunc::max {*}$values]

    set area [number [need $result area_um2 $path] "$path area_um2"]
    set sites [expr {$area / $site_um2}]
    if {abs($sites - round($sites)) > 1e-3} {
        error "$path: area $area um2 is not a whole number of sites"
    }
    dict set figures sites [expr {int(round($sites))}]
    return $figures
}

proc ::zedet::single_edge::row {label values} {
    set cells [list [format %-26s $label]]
    foreach value $values {
        lappend cells [format %10s $value]
    }
    return [join $cells "  "]
}

proc ::zedet::single_edge::text {commit corners {root ""}} {
    variable cells
    variable results_root
    if {$root eq ""} {
        set root $results_root
    }
    set rule "[string repeat = 26][string repeat "  [string repeat = 10]" 6]"
    set lines [list ".. Generated by make characterise-dfxtp (char/single_edge_doc.tcl) at commit $commit" ""]
    lappend lines "Single-edge reference beside dfxtp_1" [string repeat = 36] ""
    lappend lines \
        "Both cells were characterised on their extracted netlists by char/main.tcl characterise," \
        "each on its own grids. Every figure is read at 0.15 ns input slews and 5 fF on Q, by linear" \
        "interpolation where a grid has no such point (dfxtp_1's delay slews are 0.122 and 0.282 ns" \
        "there, and its constraint slews 0.01 and 0.5 ns). Times are in ps and the CLK capacitance in" \
        "fF. Setup and hold are the later of D rise and D fall, and the capacitance the greater of" \
        "CLK rise and fall."
    foreach corner $corners {
        lappend lines "" $corner [string repeat - [string length $corner]] "" $rule
        lappend lines [row cell {"CLK-Q rise" "CLK-Q fall" setup hold "CLK cap" sites}] $rule
        foreach cell $cells {
            set path [file join $root $cell $corner.tcl]
            set result [read_result $path]
            foreach {key wanted} [list cell $cell corner $corner] {
                if {[need $result $key $path] ne $wanted} {
                    error "$path: $key is [dict get $result $key], expected $wanted"
                }
            }
            set figures [figures $result $path]
            set values {}
            foreach key {cell_rise cell_fall setup_rising hold_rising} {
                lappend values [format %.0f [expr {[dict get $figures $key] * 1000.0}]]
            }
            lappend values [format %.2f [expr {[dict get $figures clk_pf] * 1000.0}]] [dict get $figures sites]
            lappend lines [row $cell $values]
        }
        lappend lines $rule
    }
    return "[join $lines \n]\n"
}

proc ::zedet::single_edge::main {arguments} {
    if {[llength $arguments] < 3} {
        puts stderr "usage: tclsh char/single_edge_doc.tcl OUT COMMIT CORNER ..."
        return 2
    }
    set corners [lassign $arguments out commit]
    if {[catch {text $commit $corners} content]} {
        puts stderr "single_edge_doc: $content"
        return 1
    }
    set channel [open $out.partial w]
    puts -nonewline $channel $content
    close $channel
    file rename -force $out.partial $out
    puts "wrote $out"
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [::zedet::single_edge::main $::argv]
}
