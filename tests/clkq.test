package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases clkq]
lappend auto_path [file join $here .. char]
package require zedet::clkq

set cell zedet_sc_hd__detff_tg_1
set work [makeDirectory clkq_work]
set saved_netlists $zedet::char::netlist_folder

# Helpers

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

proc log_case {name {corner_name tt_027C_1v80}} {
    zedet::clkq::parse_log [file join $::cases $name ngspice.log] $corner_name
}

# The good log with one exact line replaced
proc edited_case {name old new} {
    set text [read_text [file join $::cases good ngspice.log]]
    set at [string first $old\n $text]
    if {$at < 0 || [string first $old\n $text [expr {$at + 1}]] >= 0} {
        error "test edit: \"$old\" is not exactly one line of the good case"
    }
    set path [file join $::work $name ngspice.log]
    write_text $path [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    zedet::clkq::parse_log $path tt_027C_1v80
}

# Netlists for the deck writer: the shaper with its ports, and the cell with
# its ports and, unless left out, the probed nets
proc stand_in_netlists {folder {left_out {}}} {
    file mkdir $folder
    write_text [file join $folder sky130_fd_sc_hd__inv_1.spice] \
        "* ports only\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends sky130_fd_sc_hd__inv_1\n"
    set nets {}
    foreach net {ckn ckp m mn db sr sf} {
        if {$net ni $left_out} { lappend nets $net }
    }
    write_text [file join $folder zedet_sc_hd__detff_tg_1.spice] \
        "* stand-in\n.subckt zedet_sc_hd__detff_tg_1 CLK D VGND VNB VPB VPWR Q\nCw0 [join $nets { }] 1f\n.ends zedet_sc_hd__detff_tg_1\n"
    return $folder
}

# A bisection as the deck runs it, against a cell whose hold at the pins is
# threshold_ps. D reaches its pin 10 ps later than the source offset says.
proc hold_case {threshold_ps bit} {
    set vdd 1.8
    set clock 8e-9
    set limit [expr {500e-12 * 1.1}]
    set old [expr {$bit ? 0.0 : $vdd}]
    set new [expr {$bit ? $vdd : 0.0}]
    set settled [dict create clock $clock q [expr {$clock + 500e-12}] before $old end $new]
    set low -256e-12
    set high 1024e-12
    set trials {}
    set offsets [list $low $high]
    for {set index 1} {$index <= 12} {incr index} {
        if {$index > 2} {
            if {[dict get $trials 1 pass] || ![dict get $trials 2 pass]} break
            set offset [expr {($low + $high) / 2.0}]
        } else {
            set offset [lindex $offsets $index-1]
        }
        set data [expr {$clock + $offset + 10e-12}]
        set pass [expr {($data - $clock) * 1e12 >= $threshold_ps}]
        set worst [expr {$pass ? ($bit ? 1.7 : 0.1) : ($bit ? 0.1 : 1.7)}]
        dict set trials $index [dict create offset $offset clock $clock data $data \
            from [expr {$clock + $limit}] before $old worst $worst \
            end [expr {$pass ? $new : $old}] pass $pass]
        if {$index > 2} {
            if {$pass} { set high $offset } else { set low $offset }
        }
    }
    return [list $settled $trials]
}

proc hold_of {case bit} {
    lassign $case settled trials
    zedet::clkq::hold_search $settled $trials $bit 1.8 {-256 1024} 10 0.10
}

proc hold_summary {result} {
    list [dict get $result hold_ps] [dict get $result below_ps] [dict get $result resolution_ps]
}

proc clock_record {times before after} {
    set record [dict create before $before after $after]
    foreach name {clk ckn ckp m mn q} value $times {
        dict set record times $name $value
    }
    return $record
}

# Run logs

test clkq-log-good {a clean log gives every delay, the skews and both holds} -body {
    set results [zedet::clkq::results [log_case good] tt_027C_1v80 $cell]
    list [dict get $results clock_to_q] [dict get $results skew] \
        [dict get $results hold_falling 0 hold_ps] [dict get $results hold_falling 1 hold_ps] \
        [dict get $results stages rise rise] [dict get $results data_to_store fall rise]
} -result {{rise {rise 443.3 fall 534.2} fall {rise 657.73 fall 469.6}} {rise 252.2 fall 168.7}\
 238.42 48.91 {clk_ckn 66.0 ckn_ckp 243.0 select ckn select_m 188.2 m_mn 68.6 mn_q 120.5}\
 {d_store 78.95 d_db 42.89 db_store 36.06}}

test clkq-log-missing {a missing log fails} -body {
    list [file exists [file join $cases missing ngspice.log]] [catch {log_case missing} message] \
        [string match {*no log*} $message]
} -result {0 1 1}

test clkq-log-empty {an empty log fails} -body {
    log_case empty
} -returnCodes error -match glob -result {*empty log*}

test clkq-log-garbled {a garbled crossing time fails} -body {
    log_case garbled
} -returnCodes error -match glob -result {*garbled value "2.03623E-O8"*}

test clkq-log-truncated {a log that stops inside the hold search fails} -body {
    log_case truncated
} -returnCodes error -match glob -result {*stopped before its last command}

test clkq-log-meas-failed {a failed measure fails the run and names its step} -body {
    log_case meas_failed
} -returnCodes error -result "ngspice run in [file join $cases meas_failed] failed:\
 Error: measure  c3q when(WHEN) : out of interval (step main)"

test clkq-log-timestep {Timestep too small in a hold trial fails the run} -body {
    log_case timestep
} -returnCodes error -match glob -result {*failed: doAnalyses: TRAN:  Timestep too small;*"xdut.sf" (step hold1)}

test clkq-log-other-corner {a log read as another corner fails} -body {
    log_case good ss_125C_1v60
} -returnCodes error -match glob -result {*line for another corner "tt_027C_1v80 clock fall rise*}

test clkq-log-duplicate {two lines for one clock event fail} -body {
    set line "zedet tt_027C_1v80 clock fall fall 2.40305E-08 2.4215E-08 2.43837E-08 2.433E-08 2.44291E-08 2.45001E-08 1.8 7.39973E-09"
    edited_case duplicate $line "$line\n$line"
} -returnCodes error -match glob -result {*two lines for clock fall fall}

test clkq-log-lost-event {a lost clock event fails} -body {
    edited_case lost "zedet tt_027C_1v80 clock fall fall 2.40305E-08 2.4215E-08 2.43837E-08 2.433E-08 2.44291E-08 2.45001E-08 1.8 7.39973E-09" ""
} -returnCodes error -match glob -result {*no clock-to-Q at the fall clock edge with Q fall*}

test clkq-log-short {a clock line missing a value fails} -body {
    edited_case short "zedet tt_027C_1v80 clock rise fall 1.20533E-08 1.21173E-08 1.23695E-08 1.24175E-08 1.25166E-08 1.25875E-08 1.8 8.11772E-09" \
        "zedet tt_027C_1v80 clock rise fall 1.20533E-08 1.21173E-08 1.23695E-08 1.24175E-08 1.25166E-08 1.8 8.11772E-09"
} -returnCodes error -match glob -result {*unparsed line "tt_027C_1v80 clock rise fall*}

test clkq-log-verdict-garbled {a hold verdict other than 0 or 1 fails} -body {
    edited_case verdict "zedet tt_027C_1v80 hold 0 trial 4 6.4E-11 8.03053E-09 8.11689E-09 8.54707E-09 1.8 1.80004 1.8 0" \
        "zedet tt_027C_1v80 hold 0 trial 4 6.4E-11 8.03053E-09 8.11689E-09 8.54707E-09 1.8 1.80004 1.8 0.0"
} -returnCodes error -match glob -result {*garbled verdict "0.0"*}

test clkq-log-lost-halving {a hold search missing its last halving fails} -body {
    set parsed [edited_case halving "zedet tt_027C_1v80 hold 1 trial 12 4.775E-11 8.03058E-09 8.07823E-09 8.75408E-09 -6.90104E-07 0.832336 1.8 0" ""]
    zedet::clkq::results $parsed tt_027C_1v80 $cell
} -returnCodes error -result {tt_027C_1v80 zedet_sc_hd__detff_tg_1: hold of a stored 1: the search stopped after 9 of 10 halvings}

test clkq-log-unsettled-q {Q short of its rail after an edge names the edge} -body {
    set parsed [edited_case unsettled "zedet tt_027C_1v80 clock rise rise 2.00533E-08 2.01193E-08 2.03623E-08 2.03075E-08 2.03761E-08 2.04966E-08 -2.80013E-07 1.8" \
        "zedet tt_027C_1v80 clock rise rise 2.00533E-08 2.01193E-08 2.03623E-08 2.03075E-08 2.03761E-08 2.04966E-08 -2.80013E-07 1.5"]
    zedet::clkq::results $parsed tt_027C_1v80 $cell
} -returnCodes error -match glob -result {*Q reached only 1.500 V after the rise clock edge*}

# Clock stages and skew

test clkq-stages-sum {the stages from CKN add up to clock-to-Q} -body {
    set stages [zedet::clkq::clock_stages [clock_record {1e-9 1.1e-9 1.3e-9 1.25e-9 1.32e-9 1.45e-9} 0 1.8] \
        rise rise ckn 1.8]
    list [dict get $stages clk_q] [expr {[dict get $stages clk_ckn] + [dict get $stages select_m]
        + [dict get $stages m_mn] + [dict get $stages mn_q]}] [dict get $stages select_m]
} -result {450.0 450.0 150.0}

test clkq-stages-select-ckp {a merge timed from CKP runs from CKP's crossing} -body {
    dict get [zedet::clkq::clock_stages [clock_record {1e-9 1.1e-9 1.3e-9 1.35e-9 1.42e-9 1.55e-9} 1.8 0] \
        rise fall ckp 1.8] select_m
} -result 50.0

test clkq-stages-before-inside {Q 0.179 V from the previous rail at the edge passes} -body {
    dict get [zedet::clkq::clock_stages [clock_record {1e-9 1.1e-9 1.3e-9 1.25e-9 1.32e-9 1.45e-9} 0.179 1.8] \
        rise rise ckn 1.8] clk_q
} -result 450.0

test clkq-stages-before-past {Q 0.181 V from the previous rail at the edge fails} -body {
    zedet::clkq::clock_stages [clock_record {1e-9 1.1e-9 1.3e-9 1.25e-9 1.32e-9 1.45e-9} 0.181 1.8] \
        rise rise ckn 1.8
} -returnCodes error -match glob -result {Q was at 0.181 V at the rise clock edge*}

test clkq-stages-after-inside {Q 1.621 V after a rising output passes} -body {
    dict get [zedet::clkq::clock_stages [clock_record {1e-9 1.1e-9 1.3e-9 1.25e-9 1.32e-9 1.45e-9} 0 1.621] \
        rise rise ckn 1.8] clk_q
} -result 450.0

test clkq-stages-after-past {Q 1.619 V after a rising output fails} -body {
    zedet::clkq::clock_stages [clock_record {1e-9 1.1e-9 1.3e-9 1.25e-9 1.32e-9 1.45e-9} 0 1.619] \
        rise rise ckn 1.8
} -returnCodes error -match glob -result {Q reached only 1.619 V*}

test clkq-stages-not-positive {Q crossing ahead of CLK fails} -body {
    zedet::clkq::clock_stages [clock_record {1e-9 1.1e-9 1.3e-9 1.25e-9 1.32e-9 0.99e-9} 0 1.8] \
        rise rise ckn 1.8
} -returnCodes error -match glob -result {clock-to-Q -10.0 ps*is not positive}

test clkq-skew-behind {CKP behind CKN gives a positive skew} -body {
    zedet::clkq::skew [clock_record {1e-9 1.1e-9 1.3e-9 1.25e-9 1.32e-9 1.45e-9} 0 1.8]
} -result 200.0

test clkq-skew-ahead {CKP ahead of CKN gives a negative skew} -body {
    zedet::clkq::skew [clock_record {1e-9 1.1e-9 1.07e-9 1.25e-9 1.32e-9 1.45e-9} 0 1.8]
} -result -30.0

test clkq-skew-worst-signs {the larger skew wins whatever its sign and place} -body {
    list [zedet::clkq::worst_skew {12.5 -30.0}] [zedet::clkq::worst_skew {-30.0 12.5}] \
        [zedet::clkq::worst_skew {30.0 -12.5}] [zedet::clkq::worst_skew {-12.5 30.0}]
} -result {-30.0 -30.0 30.0 30.0}

test clkq-skew-worst-same-sign {of two positive skews the larger wins in both orders} -body {
    list [zedet::clkq::worst_skew {168.7 252.2}] [zedet::clkq::worst_skew {252.2 168.7}]
} -result {252.2 252.2}

test clkq-data-rail-past {a storage net 1.619 V before D rises fails} -body {
    zedet::clkq::data_stages [dict create times {d 1e-9 db 1.05e-9 store 1.09e-9} before 1.619 after 0] \
        rise rise 1.8
} -returnCodes error -match glob -result {the storage net of the rise-edge latch went from 1.619 V to 0.000 V*}

test clkq-data-rail-inside {a storage net 1.621 V before D rises passes} -body {
    zedet::clkq::data_stages [dict create times {d 1e-9 db 1.05e-9 store 1.09e-9} before 1.621 after 0] \
        rise rise 1.8
} -result {d_store 90.0 d_db 50.0 db_store 40.0}

# Hold search

test clkq-hold-inside-upper {a hold just inside the upper bracket end is found} -body {
    hold_summary [hold_of [hold_case 1033.5 0] 0]
} -result {1034.0 1032.75 1.25}

test clkq-hold-past-upper {a hold just past the upper bracket end fails} -body {
    hold_of [hold_case 1034.5 0] 0
} -returnCodes error -result {hold of a stored 0 is past the bracket: D returning 1034.0 ps after the clock edge still disturbs Q}

test clkq-hold-inside-lower {a hold just inside the lower bracket end is found} -body {
    hold_summary [hold_of [hold_case -245.5 1] 1]
} -result {-244.75 -246.0 1.25}

test clkq-hold-past-lower {a hold just past the lower bracket end fails} -body {
    hold_of [hold_case -246.5 1] 1
} -returnCodes error -result {hold of a stored 1 is below the bracket: D returning -246.0 ps after the clock edge still passes}

test clkq-hold-middle {a hold between grid points is rounded up to the next passing point} -body {
    hold_summary [hold_of [hold_case 238.1 0] 0]
} -result {239.0 237.75 1.25}

test clkq-hold-limit {the window starts at the settled clock-to-Q plus 10%} -body {
    dict get [hold_of [hold_case 238.1 0] 0] limit_ps
} -result 550.0

test clkq-hold-verdict-disagrees {a log verdict that our rule does not give fails} -body {
    lassign [hold_case 238.1 0] settled trials
    dict set trials 5 pass [expr {![dict get $trials 5 pass]}]
    zedet::clkq::hold_search $settled $trials 0 1.8 {-256 1024} 10 0.10
} -returnCodes error -match glob -result {hold of a stored 0: trial 5 was judged * in the log but * here}

test clkq-hold-midpoint {a trial 0.1 ps off its midpoint fails} -body {
    lassign [hold_case 238.1 0] settled trials
    dict set trials 6 offset [expr {[dict get $trials 6 offset] + 0.1e-12}]
    dict set trials 6 data [expr {[dict get $trials 6 data] + 0.1e-12}]
    zedet::clkq::hold_search $settled $trials 0 1.8 {-256 1024} 10 0.10
} -returnCodes error -match glob -result {*trial 6 ran at * ps, not the midpoint * ps}

test clkq-hold-window-inside {a window 0.04 ps late passes} -body {
    lassign [hold_case 238.1 0] settled trials
    dict set trials 7 from [expr {[dict get $trials 7 from] + 0.04e-12}]
    dict get [zedet::clkq::hold_search $settled $trials 0 1.8 {-256 1024} 10 0.10] hold_ps
} -result 239.0

test clkq-hold-window-past {a window 0.06 ps late fails} -body {
    lassign [hold_case 238.1 0] settled trials
    dict set trials 7 from [expr {[dict get $trials 7 from] + 0.06e-12}]
    zedet::clkq::hold_search $settled $trials 0 1.8 {-256 1024} 10 0.10
} -returnCodes error -match glob -result {*trial 7 looked from *}

test clkq-hold-extra-trial {a trial past the halvings fails} -body {
    lassign [hold_case 238.1 0] settled trials
    dict set trials 13 [dict get $trials 12]
    zedet::clkq::hold_search $settled $trials 0 1.8 {-256 1024} 10 0.10
} -returnCodes error -result {hold of a stored 0: trial 13 is past the 10 halvings}

test clkq-hold-no-end {a search without its upper end fails} -body {
    lassign [hold_case 238.1 0] settled trials
    zedet::clkq::hold_search $settled [dict remove $trials 2] 0 1.8 {-256 1024} 10 0.10
} -returnCodes error -result {hold of a stored 0: trial 2, at the upper bracket end, is missing}

test clkq-hold-settled-uncaptured {a settled run that leaves Q at the old bit fails} -body {
    lassign [hold_case 238.1 1] settled trials
    dict set settled end 0.0
    zedet::clkq::hold_search $settled $trials 1 1.8 {-256 1024} 10 0.10
} -returnCodes error -match glob -result {*the settled run went from 0.000 V to 0.000 V, so the bit was not taken}

test clkq-trial-worst-stored-0 {for a stored 0, Q at most 0.899 V from the window on passes and 0.901 V fails} -body {
    lmap worst {0.899 0.901} {
        zedet::clkq::trial_passes [dict create worst $worst end 0.0] 0 1.8
    }
} -result {1 0}

test clkq-trial-worst-stored-1 {for a stored 1, Q at least 0.901 V passes and 0.899 V fails} -body {
    lmap worst {0.901 0.899} {
        zedet::clkq::trial_passes [dict create worst $worst end 1.8] 1 1.8
    }
} -result {1 0}

test clkq-trial-end {Q ending 0.179 V above ground passes and 0.181 V fails} -body {
    lmap end {0.179 0.181} {
        zedet::clkq::trial_passes [dict create worst 0.5 end $end] 0 1.8
    }
} -result {1 0}

# Deck writer

test clkq-deck-corner {the circuit carries the corner's models, temperature, supply, shapers and load} -setup {
    set zedet::char::netlist_folder [stand_in_netlists [file join $work nets]]
} -body {
    set folder [file join $work deck_ss]
    zedet::clkq::write_deck $folder ss_125C_1v60 $cell
    set text [read_text [file join $folder ss_125C_1v60.cir]]
    string map [list [zedet::char::model_library] MODELS] [list \
        [regexp -all -inline -line {^\.(?:lib|temp|param) .*$} $text] \
        [regexp -all -inline -line {^[XC]\S+ .*$} $text]]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {{{.lib MODELS ss} {.temp 125} {.param vdd=1.60 dfirst=0 dreturn=2n}}\
 {{Xck ck_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1} {Xd d_in 0 0 vdd vdd d sky130_fd_sc_hd__inv_1}\
 {Xdut clk d 0 0 vdd vdd q zedet_sc_hd__detff_tg_1} {Cq q 0 10f}}}

test clkq-deck-ramps {both shapers are fed 100 ps ramps, and the hold edge of D follows dreturn} -setup {
    set zedet::char::netlist_folder [stand_in_netlists [file join $work nets]]
} -body {
    set text [zedet::clkq::circuit tt_027C_1v80 $cell [file join $work deck_tt]]
    list [regexp -inline -line {^Vck .*$} $text] [regexp -inline -line {^Vd .*$} $text]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {{{Vck ck_in 0 pwl(0 {vdd} 3.95n {vdd} 4.05n 0 7.95n 0 8.05n {vdd} 11.95n {vdd} 12.05n 0 15.95n 0 16.05n {vdd} 19.95n {vdd} 20.05n 0 23.95n 0 24.05n {vdd})}}\
 {{Vd d_in 0 pwl(0 {vdd*(1-dfirst)} 5.95n {vdd*(1-dfirst)} 6.05n {vdd*dfirst} {7.95n+dreturn} {vdd*dfirst} {8.05n+dreturn} {vdd*(1-dfirst)} 17.95n {vdd*(1-dfirst)} 18.05n {vdd*dfirst} 21.95n {vdd*dfirst} 22.05n {vdd*(1-dfirst)})}}}

test clkq-deck-one-process {one thread, one sourced circuit and every transient in one control block} -setup {
    set zedet::char::netlist_folder [stand_in_netlists [file join $work nets]]
} -body {
    set folder [file join $work deck_tt]
    zedet::clkq::write_deck $folder tt_027C_1v80 $cell
    set run [read_text [file join $folder run.sp]]
    list [regexp -all -line {^set num_threads=1$} [read_text [file join $folder .spiceinit]]] \
        [regexp -all -line {^set num_threads=1$} $run] \
        [regexp -all -inline -line {^source \S+$} $run] \
        [regexp -all -line {^tran 1p 26n 0 5p$} $run] [regexp -all -line {^tran 1p 11.6n 0 5p$} $run] \
        [regexp -all -line {^reset$} $run] [regexp -all -line {^alterparam dreturn} $run] \
        [regexp -all -line {^echo "zedet end"$} $run]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {1 1 {{source tt_027C_1v80.cir}} 1 26 26 26 1}

test clkq-deck-halvings {each hold search runs its two bracket ends and ten halvings} -setup {
    set zedet::char::netlist_folder [stand_in_netlists [file join $work nets]]
} -body {
    set lines [zedet::clkq::hold_control tt_027C_1v80 $cell 0]
    list [llength [lsearch -all -regexp $lines {^echo "zedet \S+ hold 0 trial}]] \
        [lsearch -inline -regexp $lines {^let hbracket}] \
        [llength [lsearch -all -exact $lines "let hmiddle = (\$hlow + \$hhigh) / 2"]] \
        [lsearch -inline -regexp $lines {^set hlow}] [lsearch -inline -regexp $lines {^set hhigh}]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {12 {let hbracket = ($hlowpass eq 0) and ($hhighpass eq 1)} 10 {set hlow = -2.56e-10} {set hhigh = 1.024e-9}}

test clkq-nets-present {a cell with every probed net passes} -setup {
    set zedet::char::netlist_folder [stand_in_netlists [file join $work nets]]
} -body {
    zedet::clkq::check_nets $cell
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {}

test clkq-nets-missing {a cell without the falling-edge storage net fails} -setup {
    set zedet::char::netlist_folder [stand_in_netlists [file join $work nets_no_sf] sf]
} -body {
    zedet::clkq::check_nets $cell
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -returnCodes error -match glob -result {*has no net sf, which the clock-to-Q bench probes}

test clkq-cell-unknown {a cell with no probes fails} -body {
    zedet::clkq::probes_of zedet_sc_hd__nocell_1
} -returnCodes error -match glob -result {no clock-to-Q probes for zedet_sc_hd__nocell_1*}

test clkq-bracket-fit {a bracket reaching half a phase fails} -setup {
    set saved_bench $zedet::clkq::bench
} -body {
    set result [list [zedet::clkq::check_bracket]]
    dict set zedet::clkq::bench hold_bracket_ps {-256 2000}
    lappend result [catch {zedet::clkq::check_bracket} message] $message
} -cleanup {
    set zedet::clkq::bench $saved_bench
} -result {{} 1 {hold bracket -256 to 2000 ps does not fit the 4.0 ns phase}}

test clkq-bracket-own {Topology B brings its own hold bracket and Topology A keeps the bench's} -body {
    list [zedet::clkq::hold_bracket zedet_sc_hd__detff_c2mos_1] [zedet::clkq::hold_bracket $cell] \
        [zedet::clkq::check_bracket zedet_sc_hd__detff_c2mos_1]
} -result {{-768 1024} {-256 1024} {}}

test clkq-bracket-own-past-phase {a cell's own bracket reaching back half a phase fails} -setup {
    set saved_probes $zedet::clkq::probes
    dict set zedet::clkq::probes zedet_sc_hd__detff_c2mos_1 hold_bracket_ps {-2000 1024}
} -body {
    zedet::clkq::check_bracket zedet_sc_hd__detff_c2mos_1
} -cleanup {
    set zedet::clkq::probes $saved_probes
} -returnCodes error -result {hold bracket -2000 to 1024 ps does not fit the 4.0 ns phase}

test clkq-bracket-window-edge {a bracket one ramp past the search window's opening fits} -setup {
    set saved_probes $zedet::clkq::probes
    set ramp [zedet::char::sweep_get ramp_ps]
    dict set zedet::clkq::probes zedet_sc_hd__detff_c2mos_1 hold_bracket_ps [list [expr {-1000 + $ramp + 1}] 1024]
} -body {
    zedet::clkq::check_bracket zedet_sc_hd__detff_c2mos_1
} -cleanup {
    set zedet::clkq::probes $saved_probes
} -result {}

test clkq-bracket-before-window {a bracket starting one ramp or less past the window's opening fails} -setup {
    set saved_probes $zedet::clkq::probes
    set ramp [zedet::char::sweep_get ramp_ps]
    dict set zedet::clkq::probes zedet_sc_hd__detff_c2mos_1 hold_bracket_ps [list [expr {-1000 + $ramp}] 1024]
} -body {
    zedet::clkq::check_bracket zedet_sc_hd__detff_c2mos_1
} -cleanup {
    set zedet::clkq::probes $saved_probes
} -returnCodes error -match glob -result {hold bracket * ps starts before the search window, which opens 1000 ps ahead of the edge}

# Results files

test clkq-results-round-trip {a written results file reads back, first line first} -body {
    set results [zedet::clkq::results [log_case good] tt_027C_1v80 $cell]
    dict set results seconds 23.4
    set path [file join $work results tt_027C_1v80.tcl]
    zedet::clkq::write_results $path $results "Generated by a test"
    set back [zedet::clkq::read_results $path]
    list [lindex [split [read_text $path] \n] 0] [dict get $back clock_to_q fall] \
        [dict get $back hold_falling 0 hold_ps] [dict get $back seconds]
} -result {{# Generated by a test} {rise 657.73 fall 469.6} 238.42 23.4}

test clkq-results-missing {a missing results file fails} -body {
    zedet::clkq::read_results [file join $work nowhere.tcl]
} -returnCodes error -match glob -result {missing clock-to-Q results*}

test clkq-results-no-hold {a results file without a hold fails} -body {
    set path [file join $work results_no_hold.tcl]
    write_text $path "# test\ndict set clkq cell x\ndict set clkq corner tt_027C_1v80\ndict set clkq clock_to_q {rise {rise 1 fall 2} fall {rise 3 fall 4}}\ndict set clkq stages {}\ndict set clkq skew {}\ndict set clkq data_to_store {}\ndict set clkq hold_falling {0 {hold_ps 1}}\n"
    zedet::clkq::read_results $path
} -returnCodes error -match glob -result {*have no hold of a stored 1}

# Runner, with a stand-in ngspice that only logs where it ran

test clkq-run-corners {each corner runs in its own folder and process, and an empty log fails} -setup {
    set saved_path $::env(PATH)
    set saved_root $zedet::clkq::run_root
    set bin [file join $work fake_bin]
    file mkdir $bin
    set calls [file join $bin calls]
    write_text [file join $bin ngspice] "#!/bin/sh\npwd >> '$calls'\necho 'zedet end'\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set ::env(PATH) $bin:$::env(PATH)
    set zedet::clkq::run_root [file join $work runs]
    set zedet::char::netlist_folder [stand_in_netlists [file join $work nets]]
} -body {
    set failed [catch {zedet::clkq::run $cell {ss_125C_1v60 tt_027C_1v80 ff_n40C_1v95}} message]
    set folders [lsort [split [string trim [read_text $calls]] \n]]
    set circuits {}
    foreach folder $folders {
        lappend circuits [file tail $folder] [glob -directory $folder -tails *.cir]
    }
    list $failed [string match {*no clock-to-Q at the fall clock edge with Q rise (ss_125C_1v60)} $message] \
        [llength $folders] $circuits
} -cleanup {
    set ::env(PATH) $saved_path
    set zedet::clkq::run_root $saved_root
    set zedet::char::netlist_folder $saved_netlists
} -result {1 1 3 {ff_n40C_1v95 ff_n40C_1v95.cir ss_125C_1v60 ss_125C_1v60.cir tt_027C_1v80 tt_027C_1v80.cir}}

# One output inverter

set one zedet_sc_hd__detff_c2mos_1

# The good log with the mn crossing taken out of every clock line
proc one_inverter_case {name} {
    set lines {}
    foreach line [split [read_text [file join $::cases good ngspice.log]] \n] {
        if {[regexp {^zedet \S+ clock } $line]} {
            set line [join [lreplace [split $line] 9 9] " "]
        }
        lappend lines $line
    }
    set path [file join $::work $name ngspice.log]
    write_text $path [join $lines \n]
    return $path
}

test clkq-one-inverter-names {a cell with no merge_n is timed at M and Q, with M against Q} -body {
    list [zedet::clkq::clock_names $one] [zedet::clkq::clock_names $cell] \
        [zedet::clkq::merge_sense $one rise] [zedet::clkq::merge_sense $one fall] \
        [zedet::clkq::merge_sense $cell rise]
} -result {{clk ckn ckp m q} {clk ckn ckp m mn q} fall rise rise}

test clkq-one-inverter-log {five crossings a clock line give the stages up to M and M to Q} -body {
    set parsed [zedet::clkq::parse_log [one_inverter_case one] tt_027C_1v80 [zedet::clkq::clock_names $one]]
    zedet::clkq::clock_stages [dict get $parsed clock rise rise] rise rise ckp 1.8
} -result {clk_q 443.3 clk_ckn 66.0 ckn_ckp 243.0 select ckp select_m -54.8 m_q 189.1}

test clkq-one-inverter-six-crossings {a clock line with the mn crossing fails for a one-inverter cell} -body {
    zedet::clkq::parse_log [file join $cases good ngspice.log] tt_027C_1v80 [zedet::clkq::clock_names $one]
} -returnCodes error -match glob -result {*unparsed line "tt_027C_1v80 clock*}

test clkq-one-inverter-five-for-two {a clock line of five crossings fails for the two-inverter cell} -body {
    zedet::clkq::parse_log [one_inverter_case two] tt_027C_1v80 [zedet::clkq::clock_names $cell]
} -returnCodes error -match glob -result {*unparsed line "tt_027C_1v80 clock*}

test clkq-one-inverter-deck {the deck of a one-inverter cell saves and times no mn and takes M against Q} -setup {
    set zedet::char::netlist_folder [file join $work one_netlists]
    file mkdir $zedet::char::netlist_folder
    write_text [file join $zedet::char::netlist_folder sky130_fd_sc_hd__inv_1.spice] \
        "* ports only\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends sky130_fd_sc_hd__inv_1\n"
    write_text [file join $zedet::char::netlist_folder $one.spice] \
        "* stand-in\n.subckt $one CLK D VGND VNB VPB VPWR Q\nCw0 ckn ckp m db srb sfb 1f\n.ends $one\n"
} -body {
    set lines [zedet::clkq::main_control tt_027C_1v80 $one]
    list [string match *mn* [zedet::clkq::save_line $one]] \
        [llength [lsearch -all $lines {meas tran c2mn *}]] \
        [lindex [lsearch -inline $lines {meas tran c2m *}] 5]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {0 0 fall=1}

# Single edge

set single zedet_sc_hd__dff_ms_1

proc single_case {{path ""}} {
    if {$path eq ""} {
        set path [file join $::cases single ngspice.log]
    }
    zedet::clkq::parse_log $path tt_027C_1v80 [zedet::clkq::clock_names $::single] 1
}

# The single-edge good log with one exact line replaced
proc single_edited {name old new} {
    set text [read_text [file join $::cases single ngspice.log]]
    set at [string first $old\n $text]
    if {$at < 0 || [string first $old\n $text [expr {$at + 1}]] >= 0} {
        error "test edit: \"$old\" is not exactly one line of the single-edge case"
    }
    set path [file join $::work $name ngspice.log]
    write_text $path [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    return $path
}

proc single_netlists {folder {left_out {}}} {
    file mkdir $folder
    write_text [file join $folder sky130_fd_sc_hd__inv_1.spice] \
        "* ports only\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends sky130_fd_sc_hd__inv_1\n"
    set nets {}
    foreach net {ckn ckp ss ssb db sm} {
        if {$net ni $left_out} { lappend nets $net }
    }
    write_text [file join $folder $::single.spice] \
        "* stand-in\n.subckt $::single CLK D VGND VNB VPB VPWR Q\nCw0 [join $nets { }] 1f\n.ends $::single\n"
    return $folder
}

test clkq-single-edges {the single-edge reference captures at the rising edge and the DETFFs at both} -body {
    list [zedet::clkq::edges_of $single] [zedet::clkq::edges_of $cell] \
        [zedet::clkq::single_edge $single] [zedet::clkq::single_edge $one]
} -result {rise {rise fall} 1 0}

test clkq-single-mode-unknown {an entry capturing at the falling edge alone fails} -setup {
    set saved_probes $zedet::clkq::probes
    dict set zedet::clkq::probes $single edges {fall}
} -body {
    zedet::clkq::edges_of $single
} -cleanup {
    set zedet::clkq::probes $saved_probes
} -returnCodes error -result {clock-to-Q probes of zedet_sc_hd__dff_ms_1 give edges "fall", neither {rise fall} nor {rise}}

test clkq-single-probe-no-store {an entry with no rising-edge store fails before any deck is written} -setup {
    set saved_probes $zedet::clkq::probes
    dict set zedet::clkq::probes $single store {fall sm}
    set zedet::char::netlist_folder [single_netlists [file join $work single_nets]]
} -body {
    zedet::clkq::check_nets $single
} -cleanup {
    set zedet::clkq::probes $saved_probes
    set zedet::char::netlist_folder $saved_netlists
} -returnCodes error -result {clock-to-Q probes of zedet_sc_hd__dff_ms_1 have no rise-edge store}

test clkq-single-probe-no-select {an entry with no select for Q falling fails} -setup {
    set saved_probes $zedet::clkq::probes
    dict set zedet::clkq::probes $single select {rise {rise clock_n}}
} -body {
    zedet::clkq::check_probes $single
} -cleanup {
    set zedet::clkq::probes $saved_probes
} -returnCodes error -result {clock-to-Q probes of zedet_sc_hd__dff_ms_1 have no select for the rise edge with Q fall}

test clkq-single-net-missing {a netlist without the master's storage net fails} -setup {
    set zedet::char::netlist_folder [single_netlists [file join $work single_no_sm] sm]
} -body {
    zedet::clkq::check_nets $single
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -returnCodes error -match glob -result {*has no net sm, which the clock-to-Q bench probes}

test clkq-single-deck {the single-edge deck times the rising edges only, with no hold search} -setup {
    set zedet::char::netlist_folder [single_netlists [file join $work single_nets]]
} -body {
    set folder [file join $work single_deck]
    zedet::clkq::write_deck $folder tt_027C_1v80 $single
    set run [read_text [file join $folder run.sp]]
    set circuit [read_text [file join $folder tt_027C_1v80.cir]]
    list [regexp -all -inline -line {^echo "zedet \S+ (?:clock|data) \S+ \S+} $run] \
        [regexp -all -line {^alterparam} $run] [regexp -all -line {^tran } $run] \
        [regexp -inline -line {^save .*$} $run] [regexp -inline -line {^Vd .*$} $circuit]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {{{echo "zedet tt_027C_1v80 clock rise rise} {echo "zedet tt_027C_1v80 clock rise fall}\
 {echo "zedet tt_027C_1v80 data rise rise} {echo "zedet tt_027C_1v80 data rise fall}} 0 1\
 {{save v(clk) v(d) v(q) v(xdut.ckn) v(xdut.ckp) v(xdut.ss) v(xdut.ssb) v(xdut.db) v(xdut.sm)}}\
 {{Vd d_in 0 pwl(0 {vdd*(1-dfirst)} 9.95n {vdd*(1-dfirst)} 10.05n {vdd*dfirst} 17.95n {vdd*dfirst} 18.05n {vdd*(1-dfirst)})}}}

test clkq-single-results {a single-edge run gives the rising edge's figures and no hold} -body {
    set results [zedet::clkq::results [single_case] tt_027C_1v80 $single]
    list [dict get $results clock_to_q] [dict get $results stages rise fall] [dict get $results skew] \
        [dict keys [dict get $results data_to_store]] [dict exists $results hold_falling] [dict get $results edges]
} -result {{rise {rise 543.3 fall 534.2}} {clk_ckn 64.0 ckn_ckp 252.2 select ckp select_m 48.0 m_mn 99.1 mn_q 70.9} {rise 252.2} rise 0 rise}

test clkq-single-round-trip {single-edge results read back with their edges and without a hold} -body {
    set results [zedet::clkq::results [single_case] tt_027C_1v80 $single]
    set path [file join $work single_results tt_027C_1v80.tcl]
    zedet::clkq::write_results $path $results "Generated by a test"
    set back [zedet::clkq::read_results $path]
    list [dict get $back edges] [dict get $back clock_to_q] [dict exists $back hold_falling] \
        [llength [regexp -all -inline -line {^dict set clkq \S+ fall} [read_text $path]]]
} -result {rise {rise {rise 543.3 fall 534.2}} 0 0}

test clkq-single-results-edges-garbled {a results file giving edges fall alone fails} -body {
    set path [file join $work single_results_fall.tcl]
    write_text $path "# test\ndict set clkq cell x\ndict set clkq corner tt_027C_1v80\ndict set clkq edges fall\n"
    zedet::clkq::read_results $path
} -returnCodes error -match glob -result {*give edges "fall", not rise alone}

test clkq-single-results-no-rise-fall {a single-edge results file without Q falling fails} -body {
    set path [file join $work single_results_short.tcl]
    write_text $path "# test\ndict set clkq cell x\ndict set clkq corner tt_027C_1v80\ndict set clkq edges rise\ndict set clkq clock_to_q {rise {rise 1}}\ndict set clkq stages {}\ndict set clkq skew {}\ndict set clkq data_to_store {}\n"
    zedet::clkq::read_results $path
} -returnCodes error -match glob -result {*have no rise-edge delay for Q fall}

test clkq-single-log-missing-event {a single-edge log without the Q falling clock line fails} -body {
    single_case [single_edited no_fall \
        {zedet tt_027C_1v80 clock rise fall 2.00533E-08 2.01173E-08 2.03695E-08 2.04175E-08 2.05166E-08 2.05875E-08 1.8 8.11772E-09} \
        {zedet tt_027C_1v80 step main2}]
} -returnCodes error -match glob -result {*no clock-to-Q at the rise clock edge with Q fall (tt_027C_1v80)}

test clkq-single-log-hold {a hold line in a single-edge log fails} -body {
    single_case [single_edited with_hold {zedet end} \
        "zedet tt_027C_1v80 hold 0 settled 8.03052E-09 8.5001E-09 1.8 7.17374E-09\nzedet end"]
} -returnCodes error -match glob -result {*hold line "tt_027C_1v80 hold 0 settled*" in a single-edge run}

test clkq-single-log-garbled {a single-edge clock line one crossing short fails} -body {
    single_case [single_edited short \
        {zedet tt_027C_1v80 clock rise rise 1.20533E-08 1.21193E-08 1.23623E-08 1.24075E-08 1.24761E-08 1.25966E-08 -2.80013E-07 1.8} \
        {zedet tt_027C_1v80 clock rise rise 1.20533E-08 1.21193E-08 1.23623E-08 1.24075E-08 1.25966E-08 -2.80013E-07 1.8}]
} -returnCodes error -match glob -result {*unparsed line "tt_027C_1v80 clock rise rise*}

test clkq-single-log-empty {a missing single-edge log fails} -body {
    single_case [file join $work nowhere single ngspice.log]
} -returnCodes error -match glob -result {*no log */nowhere/single/ngspice.log}

# Merge selected by its own net (Topology C)

set aoi zedet_sc_hd__detff_aoi_1

proc select_record {times before after} {
    set record [dict create before $before after $after]
    foreach name {clk ckn ckp sel m q} value $times {
        dict set record times $name $value
    }
    return $record
}

test clkq-select-net-names {a cell with select nets times them between CKP and the merge} -body {
    list [zedet::clkq::clock_names $aoi] [zedet::clkq::clock_names $cell]
} -result {{clk ckn ckp sel m q} {clk ckn ckp m mn q}}

test clkq-select-net-stages {the merge runs from the select net's crossing, and CLK to it is its own stage} -body {
    set stages [zedet::clkq::clock_stages [select_record {1e-9 1.1e-9 1.3e-9 1.25e-9 1.4e-9 1.5e-9} 0 1.8] \
        rise rise sel 1.8]
    list [dict get $stages clk_q] [dict get $stages clk_sel] [dict get $stages select_m] [dict get $stages m_q]
} -result {500.0 250.0 150.0 100.0}

test clkq-select-net-later-than-ckp {a select net that crosses after CKP still times the merge from itself} -body {
    set stages [zedet::clkq::clock_stages [select_record {1e-9 1.1e-9 1.2e-9 1.35e-9 1.4e-9 1.5e-9} 1.8 0] \
        fall fall sel 1.8]
    list [dict get $stages clk_sel] [dict get $stages select_m]
} -result {350.0 50.0}

test clkq-select-net-missing-edge {a select_net entry with no net for the falling edge fails} -setup {
    set saved_probes $zedet::clkq::probes
    dict set zedet::clkq::probes $aoi select_net {rise selr}
} -body {
    zedet::clkq::check_probes $aoi
} -cleanup {
    set zedet::clkq::probes $saved_probes
} -returnCodes error -result {clock-to-Q probes of zedet_sc_hd__detff_aoi_1 have no select_net for the fall edge}

test clkq-select-net-garbled {a select naming no known net kind fails} -setup {
    set saved_probes $zedet::clkq::probes
    dict set zedet::clkq::probes $aoi select rise fall selr
} -body {
    zedet::clkq::check_probes $aoi
} -cleanup {
    set zedet::clkq::probes $saved_probes
} -returnCodes error -result {clock-to-Q probes of zedet_sc_hd__detff_aoi_1 have no select for the rise edge with Q fall}

test clkq-select-net-unknown-stage {a stage timed from an unknown net fails} -body {
    zedet::clkq::clock_stages [select_record {1e-9 1.1e-9 1.3e-9 1.25e-9 1.4e-9 1.5e-9} 0 1.8] rise rise m 1.8
} -returnCodes error -result {select net m is neither ckn, ckp nor sel}

test clkq-select-net-save {the select nets are saved with the storage nets} -body {
    zedet::clkq::save_line $aoi
} -match glob -result {save v(clk) v(d) v(q) * v(xdut.sr) v(xdut.sf) v(xdut.selr) v(xdut.self)}


cleanupTests
