package require tcltest 2.5
namespace import tcltest::*

namespace eval draw_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Runs the Magic driver and returns its exit status and the lines it printed with "draw:"
    proc draw {cell sizes} {
        variable root
        set rc $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
        set command [list env CELL=$cell]
        if {$sizes ne ""} { lappend command SIZES=$sizes }
        lappend command magic -dnull -noconsole -rcfile $rc cells/draw.tcl
        set status [catch {exec -ignorestderr {*}$command << "" 2>@1} output]
        set lines [lsearch -all -inline -regexp [split $output \n] {^draw: }]
        return [list [expr {$status != 0}] [lindex $lines 0]]
    }
}

if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
cd $draw_test::root

test draw-missing-sizes {a missing sizes file stops the driver and names the file} -body {
    draw_test::draw zedet_sc_hd__detff_tg_1 tests/cases/draw/no_such_sizes.tcl
} -result {1 {draw: tests/cases/draw/no_such_sizes.tcl is missing}}

test draw-garbled-sizes {a sizes file that does not parse stops the driver} -body {
    draw_test::draw zedet_sc_hd__detff_tg_1 tests/cases/draw/garbled_sizes.tcl
} -match glob -result {1 {draw: tests/cases/draw/garbled_sizes.tcl does not read:*}}

test draw-too-wide {a width the column cannot take stops the driver before any view is written} -body {
    draw_test::draw zedet_sc_hd__detff_tg_1 tests/cases/draw/wide_tg_sizes.tcl
} -match glob -result {1 {draw: hd: a n device of width 0.42 um leaves 0.130 um to the poly contact*}}

test draw-unknown-cell {a cell with no layout script stops the driver} -body {
    draw_test::draw zedet_sc_hd__nothing_1 ""
} -match glob -result {1 {draw: * is missing}}

cleanupTests
