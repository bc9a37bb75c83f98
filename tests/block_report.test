package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. block report.tcl]
set cases [file join $here cases block]

proc metrics_with {changes} {
    set text [viewFile [file join $::cases metrics.json]]
    foreach {from to} $changes {
        set text [string map [list $from $to] $text]
    }
    makeFile $text metrics_changed.json
}

# Metrics

test block-metrics-good {every figure is read from the final metrics} -body {
    set values [zedet::block::read_metrics [file join $cases metrics.json]]
    list [dict get $values setup_slack] [dict get $values hold_slack] [dict get $values cells] \
        [dict get $values utilisation]
} -result {1.25 -0.125 40 0.4}

test block-metrics-missing {a missing metrics file fails} -body {
    zedet::block::read_metrics [file join $cases no_such.json]
} -returnCodes error -match glob -result {block: no metrics file *no_such.json}

test block-metrics-garbled {a metrics file that is not JSON fails} -body {
    zedet::block::read_metrics [metrics_with {"\}" ""}]
} -returnCodes error -match glob -result {block: *metrics_changed.json is not JSON:*}

test block-metrics-key {a metrics file without the hold slack fails} -body {
    zedet::block::read_metrics [metrics_with {finish__timing__hold__ws finish__timing__hold__wx}]
} -returnCodes error -match glob -result {block: *metrics_changed.json has no finish__timing__hold__ws}

test block-metrics-number {a slack that is not a number fails} -body {
    zedet::block::read_metrics [metrics_with {1.25 "\"N/A\""}]
} -returnCodes error -match glob -result {block: finish__timing__setup__ws in * is "N/A", not a number}

# Netlist

test block-counts-good {instances are counted by cell, a port list across lines included} -body {
    lsort -stride 2 [zedet::block::cell_counts [file join $cases netlist.v] zedet_sc_hd__]
} -result {zedet_sc_hd__clkinv_1 1 zedet_sc_hd__detff_tg_1 2}

test block-counts-missing {a missing netlist fails} -body {
    zedet::block::cell_counts [file join $cases no_such.v] zedet_sc_hd__
} -returnCodes error -match glob -result {block: no routed netlist *no_such.v}

test block-counts-garbled {a netlist with no module fails} -body {
    zedet::block::cell_counts [makeFile "zedet_sc_hd__detff_tg_1 stage0 (.CLK(clk));" no_module.v] zedet_sc_hd__
} -returnCodes error -match glob -result {block: *no_module.v holds no module}

test block-main-absent {a library cell with no instance in the block fails and is named} -body {
    zedet::block::main [list [file join $cases metrics.json] [file join $cases netlist.v] \
        [file join [temporaryDirectory] block_figures.rst] abc1234 zedet_sc_hd__detff_tg_1 zedet_sc_hd__dff_ms_1]
} -returnCodes error -result {block: the routed netlist has no instance of zedet_sc_hd__dff_ms_1}

# Document

test block-doc-figures {a negative hold slack keeps its sign, and utilisation is in percent} -body {
    set values [zedet::block::read_metrics [file join $cases metrics.json]]
    set text [zedet::block::document $values {zedet_sc_hd__detff_tg_1 2} {zedet_sc_hd__detff_tg_1} abc1234]
    regexp -line {^worst hold slack \(ns\) +(\S+)$} $text -> hold
    regexp -line {^utilisation \(%\) +(\S+)$} $text -> utilisation
    regexp -line {^zedet_sc_hd__detff_tg_1 +(\S+)$} $text -> count
    list $hold $utilisation $count
} -result {-0.125 40.0 2}

test block-doc-utilisation-hand {the utilisation equals the cell area over the core area, 640 / 1600} -body {
    set values [zedet::block::read_metrics [file join $cases metrics.json]]
    expr {abs([dict get $values utilisation] - [dict get $values cell_area] / [dict get $values core_area]) < 1e-9}
} -result 1

# Flow log

test block-lef-clean {a log whose only warnings are the platform's has none of ours} -body {
    zedet::block::lef_warnings [file join $cases flow_clean.txt]
} -result {}

test block-lef-warning {the LEF parser's warning and one naming our cell are both found} -body {
    llength [zedet::block::lef_warnings [file join $cases flow_lef_warning.txt]]
} -result 2

test block-lef-missing {a missing flow log fails} -body {
    zedet::block::lef_warnings [file join $cases no_such.log]
} -returnCodes error -match glob -result {block: no flow log *no_such.log}

test block-lef-garbled {a log with no OpenROAD message fails} -body {
    zedet::block::lef_warnings [makeFile "make: nothing" garbled_flow.txt]
} -returnCodes error -match glob -result {block: *garbled_flow.txt holds no OpenROAD message}

test block-lef-main {the command fails when the flow warned about our LEF} -body {
    zedet::block::main [list lef-warnings [file join $cases flow_lef_warning.txt]]
} -returnCodes error -match glob -result {block: the flow warned about our LEF or cells:*LEFPARS-2008*}

cleanupTests
