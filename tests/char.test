package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases char]
lappend auto_path [file join $here .. char]
package require zedet::char

# Helpers

# Delays of an exact line tau (g h + p) over h = 1 to 8, plus an offset per point
proc line_delays {tau g p {offsets {0 0 0 0 0 0 0 0}}} {
    set delays {}
    foreach h {1 2 3 4 5 6 7 8} offset $offsets {
        dict set delays $h [expr {$tau * ($g * $h + $p + $offset)}]
    }
    return $delays
}

proc edge_delays {tau rise fall} {
    set delays {}
    foreach h {1 2 3 4 5 6 7 8} {
        dict set delays $h rise [expr {$tau * ([lindex $rise 0] * $h + [lindex $rise 1])}]
        dict set delays $h fall [expr {$tau * ([lindex $fall 0] * $h + [lindex $fall 1])}]
    }
    return $delays
}

# Second differences (1, -2, 1) are orthogonal to 1 and h, so they leave the
# fitted line alone and come back exactly as residuals: -2a at h = 2 and -2b
# at h = 7 are the largest.
proc bent {a b} {
    return [list $a [expr {-2 * $a}] $a 0 0 $b [expr {-2 * $b}] $b]
}

proc round4 {value} { format %.4f $value }

proc fit_summary {fit} {
    list [round4 [dict get $fit g]] [round4 [dict get $fit p]] \
        [round4 [dict get $fit residual]] [dict get $fit worst_at]
}

proc inverter_records {} {
    zedet::char::records_of sky130_fd_sc_hd__inv_1
}

proc parse_case {name} {
    zedet::char::sweep_results [file join $::cases $name ngspice.log] \
        tt_027C_1v80 [inverter_records] {1 2 3}
}

# Port-only netlists, enough for the deck writer
proc port_netlists {folder} {
    file mkdir $folder
    foreach {cell ports} {
        sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y}
        sky130_fd_sc_hd__nand2_1 {A B VGND VNB VPB VPWR Y}
        zedet_sc_hd__clkinv_1 {A CLK CLK_N VGND VNB VPB VPWR Y}
        zedet_sc_hd__tgmux2i_1 {A0 A1 S S_N VGND VNB VPB VPWR Y}
    } {
        set channel [open [file join $folder $cell.spice] w]
        puts $channel "* ports only\n.subckt $cell $ports\n.ends $cell"
        close $channel
    }
    return $folder
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The shared case: benches of inv_1, nand2_1 and nor2_1 in one circuit per
# corner, ss then tt, at h = 1 to 3
proc shared_records {} {
    zedet::char::records_of {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}
}

proc shared_text {} {
    read_text [file join $::cases shared ngspice.log]
}

proc shared_parse {name text} {
    set path [file join $::work $name ngspice.log]
    write_text $path $text
    zedet::char::sweep_results $path {ss_125C_1v60 tt_027C_1v80} [shared_records] {1 2 3}
}

# The shared log with one exact line replaced, inserted after or deleted
proc shared_edit {name old new} {
    set text [shared_text]
    set at [string first $old\n $text]
    if {$at < 0 || [string first $old\n $text [expr {$at + 1}]] >= 0} {
        error "test edit: \"$old\" is not exactly one line of the shared case"
    }
    set end [expr {$at + [string length $old] - 1}]
    shared_parse $name [string replace $text $at $end $new]
}

set saved_netlists $zedet::char::netlist_folder
set work [makeDirectory char_work]

# Fitter

test char-fit-exact {an exact line gives back g and p with no residual} -body {
    set tau 12e-12
    set fit [zedet::char::fit_series exact {1 2 3 4 5 6 7 8} [dict values [line_delays $tau 1.5 2.25]] $tau]
    list [round4 [dict get $fit g]] [round4 [dict get $fit p]] [round4 [dict get $fit residual]]
} -result {1.5000 2.2500 0.0000}

test char-fit-reference {tau is the slope of the inverter's mean delay} -body {
    set delays [edge_delays 15e-12 {1.3 2.1} {0.7 1.9}]
    format %.4f [expr {[zedet::char::fit_reference inv $delays] * 1e12}]
} -result 15.0000

test char-fit-reference-flat {a delay that does not grow with h gives no tau} -body {
    zedet::char::fit_reference inv [edge_delays 15e-12 {0 2} {0 2}]
} -returnCodes error -match glob -result {*tau cannot be taken*}

test char-fit-residual-inside {a worst residual of 0.199 tau passes} -body {
    set tau 10e-12
    fit_summary [zedet::char::fit_series inside {1 2 3 4 5 6 7 8} \
        [dict values [line_delays $tau 1.2 2.5 [bent -0.0995 0.02]]] $tau]
} -result {1.2000 2.5000 0.1990 2}

test char-fit-residual-past {a worst residual of 0.201 tau fails} -body {
    set tau 10e-12
    zedet::char::fit_series past {1 2 3 4 5 6 7 8} \
        [dict values [line_delays $tau 1.2 2.5 [bent -0.1005 0.02]]] $tau
} -returnCodes error -result {past: worst residual +0.201 tau at h = 2 is past the 0.200 tau limit}

test char-fit-residual-past-negative {the limit holds below the line too} -body {
    set tau 10e-12
    zedet::char::fit_series below {1 2 3 4 5 6 7 8} \
        [dict values [line_delays $tau 1.2 2.5 [bent 0.02 0.1005]]] $tau
} -returnCodes error -result {below: worst residual -0.201 tau at h = 7 is past the 0.200 tau limit}

test char-fit-worst-first {the larger residual is picked when it comes first} -body {
    set tau 10e-12
    lrange [fit_summary [zedet::char::fit_series first {1 2 3 4 5 6 7 8} \
        [dict values [line_delays $tau 1.2 2.5 [bent 0.075 0.05]]] $tau]] 2 3
} -result {-0.1500 2}

test char-fit-worst-last {the larger residual is picked when it comes last} -body {
    set tau 10e-12
    lrange [fit_summary [zedet::char::fit_series last {1 2 3 4 5 6 7 8} \
        [dict values [line_delays $tau 1.2 2.5 [bent 0.05 0.075]]] $tau]] 2 3
} -result {-0.1500 7}

test char-fit-rise-slower {rise and fall keep their own fits when rise is slower} -body {
    set tau 10e-12
    set fit [zedet::char::fit_gate gate [edge_delays $tau {2.0 3.0} {1.0 1.0}] $tau]
    list [round4 [dict get $fit g]] [round4 [dict get $fit p]] \
        [round4 [dict get $fit rise g]] [round4 [dict get $fit rise p]] \
        [round4 [dict get $fit fall g]] [round4 [dict get $fit fall p]]
} -result {1.5000 2.0000 2.0000 3.0000 1.0000 1.0000}

test char-fit-fall-slower {rise and fall keep their own fits when fall is slower} -body {
    set tau 10e-12
    set fit [zedet::char::fit_gate gate [edge_delays $tau {1.0 1.0} {2.0 3.0}] $tau]
    list [round4 [dict get $fit g]] [round4 [dict get $fit p]] \
        [round4 [dict get $fit rise g]] [round4 [dict get $fit rise p]] \
        [round4 [dict get $fit fall g]] [round4 [dict get $fit fall p]]
} -result {1.5000 2.0000 1.0000 1.0000 2.0000 3.0000}

test char-fit-corner {tau, p_inv and g come out in units of the inverter} -body {
    set tau 14e-12
    set measured [list \
        [dict create cell sky130_fd_sc_hd__inv_1 pin A cin 2.4e-15 \
            delays [edge_delays $tau {1.4 2.1} {0.6 1.9}]] \
        [dict create cell sky130_fd_sc_hd__nand2_1 pin A cin 2.5e-15 \
            delays [edge_delays $tau {1.5 2.6} {1.1 2.4}]]]
    set fits [zedet::char::fit_corner tt_027C_1v80 $measured]
    list [round4 [dict get $fits tau_ps]] [round4 [dict get $fits p_inv]] \
        [round4 [dict get $fits cin_inv_fF]] \
        [round4 [dict get $fits gate sky130_fd_sc_hd__nand2_1 A g]] \
        [round4 [dict get $fits gate sky130_fd_sc_hd__nand2_1 A p]]
} -result {14.0000 2.0000 2.4000 1.3000 2.5000}

test char-fit-corner-no-inverter {fits need the inverter's sweep} -body {
    zedet::char::fit_corner tt_027C_1v80 [list [dict create cell sky130_fd_sc_hd__nand2_1 \
        pin A cin 2.5e-15 delays [edge_delays 14e-12 {1.5 2.6} {1.1 2.4}]]]
} -returnCodes error -match glob -result {*no sweep of sky130_fd_sc_hd__inv_1*}

test char-fit-too-few {two points leave no residual to judge} -body {
    zedet::char::line_fit {1 2} {1e-11 2e-11}
} -returnCodes error -match glob -result {*at least 3*}

test char-fit-garbled {a delay that is not a number fails} -body {
    zedet::char::line_fit {1 2 3} {1e-11 2e-11 x}
} -returnCodes error -result {line fit: "x" is not a number}

test char-fit-one-fanout {points at one fanout give no line} -body {
    zedet::char::line_fit {4 4 4} {1e-11 2e-11 3e-11}
} -returnCodes error -match glob -result {*same fanout*}

test char-fit-missing-edge {a fanout without its fall delay fails} -body {
    zedet::char::fit_gate gate {1 {rise 1e-11 fall 1e-11} 2 {rise 2e-11} 3 {rise 3e-11 fall 3e-11}} 1e-11
} -returnCodes error -result {no fall delay at h = 2}

# ngspice log reader

test char-log-good {a clean log gives input capacitance and both edges} -body {
    set results [parse_case good]
    list [dict get $results tt_027C_1v80 1 cin] [dict get $results tt_027C_1v80 1 2]
} -result {2.42486e-15 {rise 6.47014e-11 fall 4.24101e-11}}

test char-log-missing {a missing log fails} -body {
    zedet::char::sweep_results [file join $work nowhere ngspice.log] tt_027C_1v80 [inverter_records] {1}
} -returnCodes error -match glob -result {*no log*}

test char-log-empty {an empty log fails} -body {
    parse_case empty
} -returnCodes error -match glob -result {*empty log*}

test char-log-error {an ngspice error line fails the run and names its folder} -body {
    parse_case error
} -returnCodes error -match glob -result "ngspice run in [file join $cases error] failed: Error: measure  d1r*"

test char-log-timestep {Timestep too small fails the run} -body {
    parse_case timestep
} -returnCodes error -match glob -result {*failed: doAnalyses: TRAN:  Timestep too small*}

test char-log-garbled {a garbled measurement fails} -body {
    parse_case garbled
} -returnCodes error -match glob -result {*garbled value "6.47O14E-11"*}

test char-log-short {a measurement line missing a value fails} -body {
    parse_case short
} -returnCodes error -match glob -result {*unparsed line "tt_027C_1v80 1 sky130_fd_sc_hd__inv_1 A h2 fall 1.8 1.42209E-08"*}

test char-log-unfinished {a run that stops before its last command fails} -body {
    parse_case unfinished
} -returnCodes error -match glob -result {*stopped before its last command*}

test char-log-other-circuit {a circuit of another corner fails} -body {
    parse_case othercircuit
} -returnCodes error -match glob -result {*ran as tt_027C_1v80*}

test char-log-missing-fanout {a fanout that was never run fails} -body {
    zedet::char::sweep_results [file join $cases good ngspice.log] tt_027C_1v80 [inverter_records] {1 2 3 4}
} -returnCodes error -match glob -result {*no rise delay for tt_027C_1v80 sky130_fd_sc_hd__inv_1 A at h = 4*}

test char-log-unsettled {an output that ends 0.01 V short of the settle band fails} -body {
    parse_case unsettled
} -returnCodes error -match glob -result {*at h = 3, output rise went from 0.000 V to 1.610 V, not rail to rail*}

test char-log-settled-edge {an output 0.005 V inside the settle band passes} -body {
    set folder [file join $work settled]
    file mkdir $folder
    set text [string map {"h3 rise 8.29418E-11 4.65938E-09 1.79999" "h3 rise 8.29418E-11 4.65938E-09 1.625"} \
        [read_text [file join $cases good ngspice.log]]]
    set channel [open [file join $folder ngspice.log] w]
    puts -nonewline $channel $text
    close $channel
    dict get [zedet::char::sweep_results [file join $folder ngspice.log] tt_027C_1v80 \
        [inverter_records] {1 2 3}] tt_027C_1v80 1 3 rise
} -result 8.29418e-11

test char-log-floating {a floating output coupled past its rail still counts as low} -body {
    dict get [parse_case floating] tt_027C_1v80 1 1 rise
} -result 4.61886e-11

# Logs of a shared circuit: a failure in one bench of one circuit

test char-shared-good {each bench's lines are credited to its own corner and gate} -body {
    set results [shared_parse shared_good [shared_text]]
    list [dict get $results tt_027C_1v80 2 2 fall] [dict get $results ss_125C_1v60 2 2 fall] \
        [dict get $results tt_027C_1v80 3 cin] [dict get $results ss_125C_1v60 1 3 rise]
} -result {6.07371e-11 1.00878e-10 2.44595e-15 1.12255e-10}

test char-shared-meas-failed {a failed measure in bench 2 of tt names the corner, h and gate} -body {
    shared_edit shared_meas "zedet tt_027C_1v80 step h2" \
        "zedet tt_027C_1v80 step h2\nError: measure  d2f  (TRIG) : out of interval\n"
} -returnCodes error -result "ngspice run in [file join $work shared_meas] failed: Error: measure  d2f \
 (TRIG) : out of interval (tt_027C_1v80 run at h = 2, bench 2 sky130_fd_sc_hd__nand2_1 A)"

test char-shared-no-variable {a measure value that was never made names its bench} -body {
    shared_edit shared_variable "zedet ss_125C_1v60 step h3" \
        "zedet ss_125C_1v60 step h3\nError: &z3r: no such variable.\n"
} -returnCodes error -match glob \
    -result {*failed: Error: &z3r: no such variable. (ss_125C_1v60 run at h = 3, bench 3 sky130_fd_sc_hd__nor2_1 A)}

test char-shared-timestep {Timestep too small in one bench's node names that bench} -body {
    shared_edit shared_timestep "zedet ss_125C_1v60 step h1" "zedet ss_125C_1v60 step h1\ndoAnalyses:\
        TRAN:  Timestep too small; time = 1.60012e-08, timestep = 1.25e-22: trouble with node \"x3.xn\"\n"
} -returnCodes error -match glob \
    -result {*Timestep too small*"x3.xn" (ss_125C_1v60 run at h = 1, bench 3 sky130_fd_sc_hd__nor2_1 A)}

test char-shared-cin-run {an error in the input capacitance run names that run} -body {
    shared_edit shared_cin "zedet tt_027C_1v80 step cin" \
        "zedet tt_027C_1v80 step cin\nError: measure  q1s3  : out of interval\n"
} -returnCodes error -match glob \
    -result {*(tt_027C_1v80 input capacitance run, bench 1 sky130_fd_sc_hd__inv_1 A)}

test char-shared-source {an error while sourcing names the circuit and no bench} -body {
    shared_edit shared_source "zedet tt_027C_1v80 step source" \
        "zedet tt_027C_1v80 step source\nError: unknown subckt: x2 i2 0 vdd2 y2 sky130_fd_sc_hd__nand2_1\n"
} -returnCodes error -match glob -result {*unknown subckt*(sourcing tt_027C_1v80)}

test char-shared-bench-past-deck {a message naming a bench the deck does not have names none} -body {
    shared_edit shared_past "zedet tt_027C_1v80 step h2" \
        "zedet tt_027C_1v80 step h2\nError: measure  d9f  (TRIG) : out of interval\n"
} -returnCodes error -match glob -result {*out of interval (tt_027C_1v80 run at h = 2)}

test char-shared-missing-value {a value missing in bench 3 of tt fails on that line} -body {
    shared_edit shared_value \
        "zedet tt_027C_1v80 3 sky130_fd_sc_hd__nor2_1 A h1 rise 9.85068E-11 1.68129E-05 1.8" \
        "zedet tt_027C_1v80 3 sky130_fd_sc_hd__nor2_1 A h1 rise  1.68129E-05 1.8"
} -returnCodes error -match glob \
    -result {*unparsed line "tt_027C_1v80 3 sky130_fd_sc_hd__nor2_1 A h1 rise 1.68129E-05 1.8"}

test char-shared-missing-line {a lost line of bench 2 at ss names the gate and h} -body {
    shared_edit shared_line \
        "zedet ss_125C_1v60 2 sky130_fd_sc_hd__nand2_1 A h3 fall 1.23997E-10 1.6 6.68198E-08" ""
} -returnCodes error -match glob -result {*no fall delay for ss_125C_1v60 sky130_fd_sc_hd__nand2_1 A at h = 3}

test char-shared-missing-cin {a lost input capacitance of bench 1 at tt fails} -body {
    shared_edit shared_cin_line "zedet tt_027C_1v80 1 sky130_fd_sc_hd__inv_1 A cin 2.42485E-15" ""
} -returnCodes error -match glob -result {*no input capacitance for tt_027C_1v80 sky130_fd_sc_hd__inv_1 A}

test char-shared-wrong-bench {a line whose gate is not the deck's bench fails} -body {
    shared_edit shared_bench "zedet tt_027C_1v80 2 sky130_fd_sc_hd__nand2_1 A cin 2.48544E-15" \
        "zedet tt_027C_1v80 2 sky130_fd_sc_hd__nor2_1 A cin 2.48544E-15"
} -returnCodes error -match glob -result {*bench 2 of tt_027C_1v80 reported as "sky130_fd_sc_hd__nor2_1 A",\
 but the deck placed sky130_fd_sc_hd__nand2_1 A there}

test char-shared-wrong-pin {a line with the right gate but another pin fails} -body {
    shared_edit shared_pin "zedet ss_125C_1v60 1 sky130_fd_sc_hd__inv_1 A h2 rise 8.84262E-11 4.12491E-08 1.6" \
        "zedet ss_125C_1v60 1 sky130_fd_sc_hd__inv_1 B h2 rise 8.84262E-11 4.12491E-08 1.6"
} -returnCodes error -match glob -result {*bench 1 of ss_125C_1v60 reported as "sky130_fd_sc_hd__inv_1 B"*}

test char-shared-extra-bench {a line for a bench past the deck fails} -body {
    shared_edit shared_extra "zedet ss_125C_1v60 3 sky130_fd_sc_hd__nor2_1 A cin 2.41858E-15" \
        "zedet ss_125C_1v60 3 sky130_fd_sc_hd__nor2_1 A cin 2.41858E-15\nzedet ss_125C_1v60 4 sky130_fd_sc_hd__nor2_1 A cin 2.41858E-15"
} -returnCodes error -match glob -result {*unparsed line "ss_125C_1v60 4 sky130_fd_sc_hd__nor2_1 A cin 2.41858E-15"}

test char-shared-duplicate {two lines for one bench, h and edge fail} -body {
    set line "zedet tt_027C_1v80 1 sky130_fd_sc_hd__inv_1 A h2 rise 6.46909E-11 4.65925E-09 1.8"
    shared_edit shared_duplicate $line "$line\n$line"
} -returnCodes error -match glob -result {*two lines for tt_027C_1v80 bench 1 (sky130_fd_sc_hd__inv_1 A) 2 rise}

test char-shared-extra-fanout {a line for a fanout the run does not sweep fails} -body {
    shared_edit shared_fanout "zedet tt_027C_1v80 1 sky130_fd_sc_hd__inv_1 A h3 rise 8.2903E-11 4.65925E-09 1.8" \
        "zedet tt_027C_1v80 1 sky130_fd_sc_hd__inv_1 A h4 rise 8.2903E-11 4.65925E-09 1.8"
} -returnCodes error -match glob -result {*line for h = 4, which the run does not sweep}

test char-shared-unsettled {an unsettled output in bench 2 at ss names that gate} -body {
    shared_edit shared_unsettled \
        "zedet ss_125C_1v60 2 sky130_fd_sc_hd__nand2_1 A h2 rise 9.55477E-11 6.67657E-08 1.6" \
        "zedet ss_125C_1v60 2 sky130_fd_sc_hd__nand2_1 A h2 rise 9.55477E-11 6.67657E-08 1.43"
} -returnCodes error -match glob \
    -result {*ss_125C_1v60 sky130_fd_sc_hd__nand2_1 A at h = 2, output rise went from 0.000 V to 1.430 V, not rail to rail}

test char-shared-wrong-circuit {a second circuit that ran as the first fails} -body {
    shared_edit shared_circuit "zedet tt_027C_1v80 title zedet fanout tt_027c_1v80" \
        "zedet tt_027C_1v80 title zedet fanout ss_125c_1v60"
} -returnCodes error -match glob -result {*circuit "zedet fanout ss_125c_1v60" ran as tt_027C_1v80}

test char-shared-circuit-twice {the first circuit sourced twice fails} -body {
    shared_edit shared_twice "zedet tt_027C_1v80 title zedet fanout tt_027c_1v80" \
        "zedet ss_125C_1v60 title zedet fanout ss_125c_1v60"
} -returnCodes error -match glob -result {*circuit ss_125C_1v60 ran twice}

test char-shared-second-missing {a log that ends after the first circuit fails on the second} -body {
    set text [shared_text]
    set from [string first "zedet tt_027C_1v80 step source" $text]
    set to [string first "zedet end" $text]
    shared_parse shared_second [string replace $text $from [expr {$to - 1}]]
} -returnCodes error -match glob -result {*no results for tt_027C_1v80}

test char-message-bench {measure, vector, device and node names give their bench} -body {
    lmap line {
        {Error: measure  d12r  (TRIG) : out of interval}
        {Error: measure  q3e4  : out of interval}
        {Error: &a5f: no such variable.}
        {Error: cinv2: no such vector}
        {Error: no such device cl7}
        {trouble with node "x2.xp"}
        {trouble with node "xs4.x0"}
        {trouble with node "y6"}
        {trouble with node "vdd7"}
        {trouble with node "s1_clk_n"}
        {Note: Simulation executed from .control section}
        {Error: measure  d1r trouble with node "y3"}
        {trouble with node "y3" Error: measure  d1r}
    } {zedet::char::bench_in_message $line}
} -result {12 3 5 2 7 2 4 6 7 1 {} 1 1}

# Gate records

test char-record-table {every record in the table is consistent} -body {
    llength [zedet::char::records_of [zedet::char::gate_names]]
} -result 8

test char-record-enable-edges {a negative pin may not give both edges on a rising input} -body {
    zedet::char::check_record {cell x pin A output Y start 0 side {} sense negative rise 3 fall 3}
} -returnCodes error -match glob -result {*rise and fall are both taken at edge 3*}

test char-record-sense {a positive pin taken like a negative one fails} -body {
    zedet::char::check_record {cell x pin S output Y start 0 side {} sense positive rise 4 fall 3}
} -returnCodes error -match glob -result {*a positive pin cannot give the output rise on a pin fall*}

test char-record-first-edge {the first edge is never measured} -body {
    zedet::char::check_record {cell x pin A output Y start 0 side {} sense negative rise 2 fall 1}
} -returnCodes error -match glob -result {*edge 1, which must be 2, 3 or 4*}

test char-record-level {a side level other than 0 or 1 fails} -body {
    zedet::char::check_record {cell x pin A output Y start 0 side {B 2} sense negative rise 4 fall 3}
} -returnCodes error -match glob -result {*side input B has level "2"*}

test char-gates-order {the inverter always leads, and the table sets the order} -body {
    zedet::char::gates_of_run {zedet_sc_hd__tgmux2i_1 sky130_fd_sc_hd__nand2_1}
} -result {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 zedet_sc_hd__tgmux2i_1}

test char-gates-unknown {an unknown gate fails} -body {
    zedet::char::gates_of_run nokit__inv_1
} -returnCodes error -match glob -result {unknown gate nokit__inv_1*}

test char-corner-unknown {an unknown corner fails} -body {
    zedet::char::corner_get nokit_corner vdd
} -returnCodes error -match glob -result {unknown corner nokit_corner*}

# Deck writer

test char-deck-two-corners {ss and tt are two circuits of one session, one thread} -setup {
    set zedet::char::netlist_folder [port_netlists [file join $work ports]]
} -body {
    set folder [file join $work deck_fits]
    zedet::char::write_sweep $folder {ss_125C_1v60 tt_027C_1v80} \
        [zedet::char::records_of {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1}] {1 2} fanout
    set run [read_text [file join $folder run.sp]]
    list [regexp -all -line {^set num_threads=1$} $run] \
        [regexp -all -line {^set num_threads=1$} [read_text [file join $folder .spiceinit]]] \
        [regexp -all -inline -line {^source \S+$} $run] \
        [regexp -all -line {^tran 1p 18n 0 5p$} $run]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {1 1 {{source ss_125C_1v60.cir} {source tt_027C_1v80.cir}} 6}

test char-deck-corner-lines {each circuit carries its own models, temperature and supply} -setup {
    set zedet::char::netlist_folder [port_netlists [file join $work ports]]
} -body {
    set result {}
    foreach {folder corners} {deck_fits {ss_125C_1v60 tt_027C_1v80} deck_ff ff_n40C_1v95} {
        set folder [file join $work $folder]
        zedet::char::write_sweep $folder $corners [inverter_records] {1 2} fanout
        foreach corner_name $corners {
            set text [read_text [file join $folder $corner_name.cir]]
            lappend result [lindex [split $text \n] 0] \
                [regexp -inline -line {^\.lib \S+sky130\.lib\.spice \w+$} $text] \
                [regexp -inline -line {^\.temp .*$} $text] \
                [regexp -inline -line {^\.param vdd=.*$} $text]
        }
    }
    string map [list [zedet::char::model_library] MODELS] $result
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {{zedet fanout ss_125C_1v60} {{.lib MODELS ss}} {{.temp 125}} {{.param vdd=1.60}}\
 {zedet fanout tt_027C_1v80} {{.lib MODELS tt}} {{.temp 27}} {{.param vdd=1.80}}\
 {zedet fanout ff_n40C_1v95} {{.lib MODELS ff}} {{.temp -40}} {{.param vdd=1.95}}}

test char-deck-relative {netlists are included by paths relative to the run folder} -setup {
    set zedet::char::netlist_folder [port_netlists [file join $work ports]]
} -body {
    set folder [file join $work deck_relative]
    zedet::char::write_sweep $folder tt_027C_1v80 [inverter_records] {1} fanout
    set include [regexp -inline -line {^\.include (\S+)$} [read_text [file join $folder tt_027C_1v80.cir]]]
    list [file pathtype [lindex $include 1]] [file exists [file join $folder [lindex $include 1]]]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {relative 1}

test char-deck-clock-bench {CLK_N is the exact complement and A moves only while CLK is low} -setup {
    set zedet::char::netlist_folder [port_netlists [file join $work ports]]
} -body {
    set bench [zedet::char::bench 2 [zedet::char::gate_record zedet_sc_hd__clkinv_1 CLK] \
        {A VGND VNB VPB VPWR Y}]
    list [regexp -inline -line {^E2_CLK_N .*$} $bench] \
        [regexp -inline -line {^V2_A .*$} $bench] \
        [regexp -inline -line {^X2 .*$} $bench]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {{{E2_CLK_N s2_CLK_N 0 vdd2 i2 1}} {{V2_A s2_A 0 pwl(0 {vdd} 5.95n {vdd} 6.05n 0 13.95n 0 14.05n {vdd})}} {{X2 s2_A i2 s2_CLK_N 0 0 vdd2 vdd2 y2 zedet_sc_hd__clkinv_1}}}

test char-deck-mux-bench {the mux select bench holds A0 high, A1 low and drives S_N as !S} -setup {
    set zedet::char::netlist_folder [port_netlists [file join $work ports]]
} -body {
    set bench [zedet::char::bench 1 [zedet::char::gate_record zedet_sc_hd__tgmux2i_1 S] \
        {A VGND VNB VPB VPWR Y}]
    regexp -inline -line {^X1 .*$} $bench
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {{X1 vdd1 0 i1 s1_S_N 0 0 vdd1 vdd1 y1 zedet_sc_hd__tgmux2i_1}}

test char-deck-missing-netlist {a missing netlist is an error, never a skip} -setup {
    set zedet::char::netlist_folder [file join $work no_netlists]
} -body {
    zedet::char::require_netlists {sky130_fd_sc_hd__inv_1 zedet_sc_hd__clkinv_1}
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -returnCodes error -match glob -result "missing netlists [file join $work no_netlists sky130_fd_sc_hd__inv_1.spice], *"

test char-deck-unconnected-port {a port the record does not name fails} -setup {
    set zedet::char::netlist_folder [port_netlists [file join $work ports]]
} -body {
    zedet::char::bench 1 {cell sky130_fd_sc_hd__nand2_1 pin A output Y start 0 side {}
        sense negative rise 4 fall 3} {A VGND VNB VPB VPWR Y}
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -returnCodes error -result {sky130_fd_sc_hd__nand2_1 port B has no connection in the record for pin A}

test char-deck-shared-circuit {one circuit per corner holds every bench with its own driver, supply and load} -setup {
    set zedet::char::netlist_folder [port_netlists [file join $work ports]]
} -body {
    set folder [file join $work deck_shared]
    set records [zedet::char::records_of {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
        zedet_sc_hd__clkinv_1 zedet_sc_hd__tgmux2i_1}]
    zedet::char::write_sweep $folder {ss_125C_1v60 tt_027C_1v80} $records {1 2 3} fanout
    set result [llength $records]
    foreach corner_name {ss_125C_1v60 tt_027C_1v80} {
        set text [read_text [file join $folder $corner_name.cir]]
        set counts {}
        foreach pattern {{^X\d+ } {^Xs\d+ } {^Vr\d+ } {^Vdd\d+ vdd\d+ 0 } {^Cl\d+ y\d+ 0 }} {
            lappend counts [regexp -all -line $pattern $text]
        }
        lappend result $counts [lsort -unique [regexp -all -inline -line {^Vdd\d+ } $text]]
    }
    list {*}$result [llength [glob -directory $folder -tails *.cir]]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {6 {6 6 6 6 6} {{Vdd1 } {Vdd2 } {Vdd3 } {Vdd4 } {Vdd5 } {Vdd6 }}\
 {6 6 6 6 6} {{Vdd1 } {Vdd2 } {Vdd3 } {Vdd4 } {Vdd5 } {Vdd6 }} 2}

test char-deck-one-tran-per-h {every load is altered and one transient runs per h, ss before tt} -setup {
    set zedet::char::netlist_folder [port_netlists [file join $work ports]]
} -body {
    set folder [file join $work deck_shared]
    set records [zedet::char::records_of {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
        zedet_sc_hd__clkinv_1 zedet_sc_hd__tgmux2i_1}]
    zedet::char::write_sweep $folder {ss_125C_1v60 tt_027C_1v80} $records {1 2 3} fanout
    set parts {}
    set part {}
    foreach line [split [read_text [file join $folder run.sp]] \n] {
        if {[regexp {^echo "zedet (\S+) step (\S+)"$} $line -> corner_name step]} {
            set part "$corner_name $step"
            dict set parts $part {}
        } elseif {$part ne ""} {
            if {[regexp {^(tran|alter|source|meas) } $line -> word]} {
                dict update parts $part counts { dict incr counts $word }
            }
        }
    }
    set result {}
    dict for {part counts} $parts {
        lappend result $part [lsort -stride 2 $counts]
    }
    set result
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {{ss_125C_1v60 source} {source 1} {ss_125C_1v60 cin} {meas 24 tran 1}\
 {ss_125C_1v60 h1} {alter 6 meas 36 tran 1} {ss_125C_1v60 h2} {alter 6 meas 36 tran 1}\
 {ss_125C_1v60 h3} {alter 6 meas 36 tran 1} {tt_027C_1v80 source} {source 1}\
 {tt_027C_1v80 cin} {meas 24 tran 1} {tt_027C_1v80 h1} {alter 6 meas 36 tran 1}\
 {tt_027C_1v80 h2} {alter 6 meas 36 tran 1} {tt_027C_1v80 h3} {alter 6 meas 36 tran 1}}

# Fits files and the h = 5 comparison

test char-fits-round-trip {a written fits file reads back} -body {
    set path [file join $work fits_round_trip.tcl]
    set fits [dict create corner tt_027C_1v80 tau_ps 13.2 p_inv 2.05 cin_inv_fF 2.42 gate {
        sky130_fd_sc_hd__nand2_1 {A {g 1.2 p 2.5 residual -0.05 residual_pct 1.3 cin_fF 2.48
            rise {g 1.4 p 2.4 residual -0.04 residual_pct 1.0}
            fall {g 1.0 p 2.6 residual -0.06 residual_pct 1.7}}}}]
    zedet::char::write_fits $path $fits "Generated by a test"
    set back [zedet::char::read_fits $path]
    list [lindex [split [read_text $path] \n] 0] [dict get $back tau_ps] \
        [dict get $back gate sky130_fd_sc_hd__nand2_1 A g] \
        [dict get $back gate sky130_fd_sc_hd__nand2_1 A fall p]
} -result {{# Generated by a test} 13.2000 1.2000 2.6000}

test char-fits-missing {a missing fits file fails} -body {
    zedet::char::read_fits [file join $work nowhere.tcl]
} -returnCodes error -match glob -result {missing fits file*}

test char-fits-garbled {a fits file with a garbled g fails} -body {
    set path [file join $work fits_garbled.tcl]
    set channel [open $path w]
    puts $channel "# test\ndict set fits corner tt_027C_1v80\ndict set fits tau_ps 13.2"
    puts $channel "dict set fits p_inv 2.0\ndict set fits cin_inv_fF 2.4"
    puts $channel "dict set fits gate sky130_fd_sc_hd__nand2_1 A {g 1.2x p 2.5 residual 0 cin_fF 2.4\
        rise {g 1 p 2} fall {g 1 p 2}}"
    close $channel
    zedet::char::read_fits $path
} -returnCodes error -result "fits file [file join $work fits_garbled.tcl]: sky130_fd_sc_hd__nand2_1 A g is \"1.2x\""

test char-fits-no-tau {a fits file without tau fails} -body {
    set path [file join $work fits_no_tau.tcl]
    set channel [open $path w]
    puts $channel "dict set fits corner tt_027C_1v80\ndict set fits p_inv 2.0\ndict set fits cin_inv_fF 2.4\ndict set fits gate {}"
    close $channel
    zedet::char::read_fits $path
} -returnCodes error -match glob -result {*has no tau_ps}

test char-check-inside {2% above and below the direct delay pass} -body {
    list [dict get [zedet::char::compare 100.0 101.99 0.02] pass] \
        [dict get [zedet::char::compare 100.0 98.01 0.02] pass]
} -result {1 1}

test char-check-past {just past 2% above or below fails} -body {
    list [dict get [zedet::char::compare 100.0 102.01 0.02] pass] \
        [dict get [zedet::char::compare 100.0 97.99 0.02] pass]
} -result {0 0}

test char-check-doubled-g {a doubled g fails the comparison at h = 5} -body {
    set fits {tau_ps 10 gate {x {A {g 1.3 p 2.8 rise {g 1.3 p 2.6} fall {g 1.3 p 3.0}}}}}
    set direct [dict get [zedet::char::predicted $fits x A 5] mean]
    dict set fits gate x A g 2.6
    dict get [zedet::char::compare $direct [dict get [zedet::char::predicted $fits x A 5] mean] 0.02] pass
} -result 0

test char-check-swapped {swapped rise and fall fail where the edges differ} -body {
    set fits {tau_ps 10 gate {x {A {g 1.5 p 2.0 rise {g 2.0 p 3.0} fall {g 1.0 p 1.0}}}}}
    set direct [zedet::char::predicted $fits x A 5]
    set swapped [dict create rise [dict get $direct fall] fall [dict get $direct rise]]
    list [dict get [zedet::char::compare [dict get $direct rise] [dict get $swapped rise] 0.02] pass] \
        [dict get [zedet::char::compare [dict get $direct fall] [dict get $swapped fall] 0.02] pass]
} -result {0 0}

test char-doc-no-check {the report needs the check results} -setup {
    set saved_root $zedet::char::run_root
    set zedet::char::run_root [file join $work no_runs]
} -body {
    zedet::char::write_doc
} -cleanup {
    set zedet::char::run_root $saved_root
} -returnCodes error -match glob -result {missing check results*}

# Session counts, with a stand-in ngspice that only logs where it ran

proc fake_ngspice {folder} {
    file mkdir $folder
    set calls [file join $folder calls]
    set script [file join $folder ngspice]
    write_text $script "#!/bin/sh\npwd >> '$calls'\necho 'zedet end'\n"
    file attributes $script -permissions 0755
    return $calls
}

proc session_setup {name} {
    set ::saved_path $::env(PATH)
    set ::saved_root $zedet::char::run_root
    set ::saved_build $zedet::char::fits_build
    set ::saved_views $zedet::char::fits_views
    set bin [file join $::work $name bin]
    set ::calls [fake_ngspice $bin]
    set ::env(PATH) $bin:$::env(PATH)
    set zedet::char::run_root [file join $::work $name runs]
    set zedet::char::fits_build [file join $::work $name fits]
    set zedet::char::fits_views [file join $::here .. views fits]
    set zedet::char::netlist_folder [port_netlists [file join $::work ports]]
}

proc session_cleanup {} {
    set ::env(PATH) $::saved_path
    set zedet::char::run_root $::saved_root
    set zedet::char::fits_build $::saved_build
    set zedet::char::fits_views $::saved_views
    set zedet::char::netlist_folder $::saved_netlists
}

test char-session-fits {make fits runs every gate at ss and tt in one ngspice session} -setup {
    session_setup session_fits
} -body {
    set failed [catch {zedet::char::run_sweep fits {ss_125C_1v60 tt_027C_1v80} \
        {sky130_fd_sc_hd__nand2_1 zedet_sc_hd__clkinv_1 zedet_sc_hd__tgmux2i_1}} message]
    set folders [split [string trim [read_text $::calls]] \n]
    set folder [lindex $folders 0]
    list $failed [string match {*no results for ss_125C_1v60} $message] \
        [llength $folders] [file tail $folder] \
        [lsort [glob -directory $folder -tails *.cir]] \
        [regexp -all -line {^X\d+ } [read_text [file join $folder tt_027C_1v80.cir]]]
} -cleanup {
    session_cleanup
} -result {1 1 1 fits {ss_125C_1v60.cir tt_027C_1v80.cir} 6}

test char-session-ff {make ff runs every gate in one ngspice session with one circuit} -setup {
    session_setup session_ff
} -body {
    catch {zedet::char::run_sweep ff ff_n40C_1v95 {sky130_fd_sc_hd__nand2_1 zedet_sc_hd__clkinv_1}}
    set folders [split [string trim [read_text $::calls]] \n]
    list [llength $folders] [file tail [lindex $folders 0]] \
        [glob -directory [lindex $folders 0] -tails *.cir]
} -cleanup {
    session_cleanup
} -result {1 ff ff_n40C_1v95.cir}

test char-session-check {make check-fits runs one fresh session per corner} -setup {
    session_setup session_check
} -body {
    set failed [catch {zedet::char::run_check {sky130_fd_sc_hd__nand2_1 zedet_sc_hd__clkinv_1}} message]
    set folders [lsort [split [string trim [read_text $::calls]] \n]]
    set circuits {}
    foreach folder $folders {
        lappend circuits [glob -directory $folder -tails *.cir]
    }
    list $failed [string match {*no results for *} $message] [llength $folders] $circuits
} -cleanup {
    session_cleanup
} -result {1 1 3 {ff_n40C_1v95.cir ss_125C_1v60.cir tt_027C_1v80.cir}}

# One real ngspice run: the clock and select sequences on stand-in cells

test char-run-stand-ins {clkinv CLK and tgmux S switch Y on the planned edges} -setup {
    set folder [file join $work stand_ins]
    file mkdir $folder
    foreach cell {zedet_sc_hd__clkinv_1 zedet_sc_hd__tgmux2i_1} {
        file copy -force [file join $cases $cell.spice] $folder
    }
    set channel [open [file join $folder sky130_fd_sc_hd__inv_1.spice] w]
    puts $channel "* Stand-in inverter for this test only
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends sky130_fd_sc_hd__inv_1"
    close $channel
    set zedet::char::netlist_folder $folder
} -body {
    set records [list [zedet::char::gate_record zedet_sc_hd__clkinv_1 CLK] \
        [zedet::char::gate_record zedet_sc_hd__tgmux2i_1 S]]
    set run [file join $work stand_in_run]
    zedet::char::write_sweep $run tt_027C_1v80 $records {1 4} fanout
    set status [dict get [zedet::char::run_pool [list $run] 1] $run status]
    set results [zedet::char::sweep_results [file join $run ngspice.log] tt_027C_1v80 $records {1 4}]
    set grows {}
    foreach b {1 2} {
        foreach edge {rise fall} {
            lappend grows [expr {[dict get $results tt_027C_1v80 $b 4 $edge]
                > [dict get $results tt_027C_1v80 $b 1 $edge]}]
        }
    }
    list $status $grows
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {ok {1 1 1 1}}

cleanupTests
