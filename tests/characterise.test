package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases char detff]
lappend auto_path [file join $here .. char]
package require zedet::char

set cell zedet_sc_hd__detff_tg_1
set corner tt_027C_1v80
set work [makeDirectory characterise_work]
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

# Port-only netlists with the storage nets a flip-flop deck holds
proc stand_in_netlists {folder {nets {sr sf}}} {
    write_text [file join $folder zedet_sc_hd__detff_tg_1.spice] \
        "* stand-in\n.subckt zedet_sc_hd__detff_tg_1 CLK D VGND VNB VPB VPWR Q\nCw0 [join $nets { }] 1f\n.ends\n"
    return $folder
}

proc replay {seed window trials} {
    zedet::char::seeded_replay "search x" $seed $window $trials
}

proc summary {result} {
    list [dict get $result value_ps] [dict get $result below_ps] [dict get $result widened] [dict get $result trials]
}

# Trials of a plain bisection of 254 to 1278 ps against a threshold, as the
# deck runs them
proc bisection_trials {threshold} {
    set low 254.0
    set high 1278.0
    set trials [list [list $low [expr {$low >= $threshold}]] [list $high [expr {$high >= $threshold}]]]
    for {set step 0} {$step < 10} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set pass [expr {$middle >= $threshold}]
        lappend trials [list $middle $pass]
        if {$pass} { set high $middle } else { set low $middle }
    }
    return $trials
}

proc rail {bit} { expr {$bit ? 1.8 : 0.0} }

# A number as ngspice prints it, to six digits
proc g {value} { format %.6g $value }

# A log as the deck prints it at tt_027C_1v80, with every figure planted.
# Clock-to-Q is 300 ps plus 20 ps per slew step, 10 ps per load step, 100 ps
# on the falling edge and 5 ps when Q falls. Each search passes 10 ps above
# its seed. CLK draws most charge with D at 1 on a rising edge and at 0 on a
# falling one. Returns the log text and the constraint values in ps.
proc synthetic_log {} {
    set corner tt_027C_1v80
    set lines [list "zedet $corner step source"]
    foreach clock {0 1} {
        foreach data {0 1} {
            foreach bit {0 1} {
                set rise [rail [expr {$clock ? !$bit : !$data}]]
                set fall [rail [expr {$clock ? !$data : !$bit}]]
                set power [g [expr {(1 + 4 * $clock + 2 * $data + $bit) * 1e-11}]]
                lappend lines "zedet $corner leakage $clock $data $bit [rail $bit] $rise $fall $power"
            }
        }
    }
    set settled {}
    for {set load 0} {$load < 5} {incr load} {
        for {set slew 0} {$slew < 5} {incr slew} {
            foreach edge {rise fall} {
                foreach sense {rise fall} {
                    set bit [expr {$sense eq "rise"}]
                    set middle [expr {(300 + 20 * $slew + 10 * $load + ($edge eq "fall" ? 100 : 0)
                        + ($sense eq "fall" ? 5 : 0)) * 1e-12}]
                    if {$bit} {
                        set low [expr {$middle - 10e-12}]
                        set high [expr {$middle + 10e-12}]
                    } else {
                        set low [expr {$middle + 8e-12}]
                        set high [expr {$middle - 8e-12}]
                    }
                    set energy [expr {(50 + ($edge eq "fall" ? 5 : 0)) * 1e-15}]
                    lappend lines "zedet $corner delay $load $slew $edge $sense [rail [expr {!$bit}]]\
                        [g $low] [g $middle] [g $high] [rail $bit] [g $energy] 2e-09"
                    if {$load == 2} { dict set settled $edge $sense $slew $middle }
                }
            }
        }
    }
    for {set slew 0} {$slew < 5} {incr slew} {
        foreach state {0 1} {
            lappend lines "zedet $corner clock $slew rise $state [g [expr {(40 + $state) * 1e-15}]]\
                [g [expr {-(2.0 + 0.1 * $state) * 1e-15}]] [rail $state] [rail $state] 2e-09"
            lappend lines "zedet $corner clock $slew fall $state [g [expr {(45 + $state) * 1e-15}]]\
                [g [expr {(1.9 + 0.2 * (1 - $state)) * 1e-15}]] [rail $state] [rail $state] 2e-09"
            lappend lines "zedet $corner data $slew rise $state [g [expr {(20 + $state) * 1e-15}]]\
                [g [expr {-(1.7 + 0.1 * $state) * 1e-15}]] 0 0.001 2e-09"
            lappend lines "zedet $corner data $slew fall $state [g [expr {(21 + $state) * 1e-15}]]\
                [g [expr {(1.6 + 0.1 * (1 - $state)) * 1e-15}]] 0 0.001 2e-09"
        }
    }

    set values {}
    set all [zedet::char::detff::searches]
    set slews [zedet::char::grid_get constraint_slews_ns]
    foreach wave $zedet::char::detff::waves {
        foreach point $wave {
            dict for {id search} $all {
                if {[string range $id 3 4] ne [join $point {}]} continue
                set bit [dict get $search bit]
                set slew [zedet::char::detff::slew_index [lindex $slews [dict get $search clock]]]
                set delay [dict get $settled [dict get $search edge] [expr {$bit ? "rise" : "fall"}] $slew]
                set limit [format %.6g [expr {1.1 * $delay}]]
                set seed [zedet::char::detff::seed_value $id $values]
                set slot 0
                foreach {mode offset pass} {1 -32 0 2 32 1 5 0 0 5 16 1 5 8 0 5 12 1 5 10 1 5 9 0} {
                    incr slot
                    if {$pass} {
                        set tail "[g [expr {$limit / 2}]] [rail $bit] [rail $bit] 50 1"
                    } else {
                        set tail "-1 [rail [expr {!$bit}]] [rail [expr {!$bit}]] 50 0"
                    }
                    lappend lines "zedet $corner search $id $slot $mode [expr {$seed + $offset}] $limit\
                        [rail [expr {!$bit}]] $tail"
                }
                dict set values $id [expr {$seed + 10}]
            }
        }
    }
    lappend lines "zedet end"
    return [list [join $lines \n]\n $values]
}

# The synthetic log with one exact line replaced (or dropped when new is "")
proc edited_log {name old new} {
    lassign [synthetic_log] text
    set at [string first $old\n $text]
    if {$at < 0 || [string first $old\n $text [expr {$at + 1}]] >= 0} {
        error "test edit: \"$old\" is not exactly one line of the synthetic log"
    }
    set end [expr {$at + [string length $old] - ($new eq "" ? -1 : 1)}]
    set path [file join $::work $name ngspice.log]
    write_text $path [string replace $text $at $end $new]
    return $path
}

proc assembled {path {widths {h1 500 h0 600 l1 700 l0 650}}} {
    zedet::char::detff::assemble [zedet::char::detff::parse_log $path tt_027C_1v80] $widths \
        tt_027C_1v80 zedet_sc_hd__detff_tg_1
}

proc arc_of {result type} {
    foreach arc [dict get $result arcs] {
        if {[dict get $arc type] eq $type} { return $arc }
    }
    error "no $type arc"
}

lassign [synthetic_log] synthetic_text synthetic_values
write_text [file join $work synthetic ngspice.log] $synthetic_text
set synthetic [file join $work synthetic ngspice.log]

# Seeded searches

test char-seeded-inside {a search passing inside its first bracket halves six times to 1 ps} -body {
    summary [replay 0 {-500 500} {{low -32 0} {high 32 1} {halve 0 0} {halve 16 1} {halve 8 0}
        {halve 12 1} {halve 10 1} {halve 9 0}}]
} -result {10.0 9.0 0 8}

test char-seeded-bracket-edge {a search passing just inside its bracket's high end needs no widening} -body {
    summary [replay 0 {-500 500} {{low -32 0} {high 32 1} {halve 0 0} {halve 16 0} {halve 24 0}
        {halve 28 0} {halve 30 0} {halve 31 0}}]
} -result {32.0 31.0 0 8}

test char-seeded-past-high {a search passing just past its bracket widens upward once and halves once more} -body {
    summary [replay 0 {-500 500} {{low -32 0} {high 32 0} {up 160 1} {halve 96 1} {halve 64 1}
        {halve 48 1} {halve 40 1} {halve 36 1} {halve 34 1} {halve 33 1}}]
} -result {33.0 32.0 1 10}

test char-seeded-past-low {a search passing at its bracket's low end widens downward} -body {
    summary [replay 0 {-500 500} {{low -32 1} {high 32 1} {down -160 0} {halve -96 0} {halve -64 0}
        {halve -48 0} {halve -40 0} {halve -36 0} {halve -34 0} {halve -33 0}}]
} -result {-32.0 -33.0 1 10}

test char-seeded-widen-then-fail {a search that still fails after three widenings fails the point} -body {
    replay 0 {-2000 2000} {{low -32 0} {high 32 0} {up 160 0} {up 416 0} {up 928 0}}
} -returnCodes error -result {search x fails at 928.0 ps, the highest offset after 3 widenings, so it lies above the search}

test char-seeded-widen-below-fail {a search that still passes after three widenings downward fails the point} -body {
    replay 0 {-2000 2000} {{low -32 1} {high 32 1} {down -160 1} {down -416 1} {down -928 1}}
} -returnCodes error -result {search x passes at -928.0 ps, the lowest offset after 3 widenings, so it lies below the search}

test char-seeded-window-clamp {a widening stops at the bench's window, and the search still ends finer than 1 ps} -body {
    summary [replay 0 {-100 300} {{low -32 0} {high 32 0} {up 160 0} {up 300 1} {halve 230 1}
        {halve 195 0} {halve 212.5 1} {halve 203.75 1} {halve 199.375 0} {halve 201.5625 0}
        {halve 202.65625 0} {halve 203.203125 1}}]
} -result {203.203125 202.65625 2 12}

test char-seeded-window-end {a search that fails at the window's end fails the point} -body {
    replay 0 {-100 300} {{low -32 0} {high 32 0} {up 160 0} {up 300 0}}
} -returnCodes error -result {search x fails at 300.0 ps, the high end of the bench's window}

test char-seeded-seed-outside {a seed whose bracket leaves the window fails the point} -body {
    replay 290 {-100 300} {{low 258 0}}
} -returnCodes error -result {search x needs a trial at 322.0 ps, outside the bench's window of -100 to 300 ps}

test char-seeded-wrong-offset {a trial at another offset than the rule asks fails} -body {
    replay 0 {-500 500} {{low -32 0} {high 32 1} {halve 2 0}}
} -returnCodes error -result {search x: trial 3 was halve at 2 ps, not halve at 0.0 ps}

# Past 1 ns ngspice's six digits leave a trial up to 2e-5 of its offset from the exact midpoint.
proc late_trials {eighth} {
    list {low 968 0} {high 1032 0} {up 1160 0} {up 1300 1} {halve 1230 1} {halve 1195 0} \
        {halve 1212.5 1} {halve 1203.75 1} [list halve $eighth 0] {halve 1201.5625 0} \
        {halve 1202.65625 0} {halve 1203.203125 1}
}

test char-seeded-late-inside {a trial 0.015 ps from its midpoint at 1199.375 ps passes} -body {
    summary [replay 1000 {900 1300} [late_trials 1199.36]]
} -result {1203.203125 1202.65625 2 12}

test char-seeded-late-past {a trial 0.035 ps from its midpoint at 1199.375 ps fails} -body {
    replay 1000 {900 1300} [late_trials 1199.34]
} -returnCodes error -result {search x: trial 9 was halve at 1199.34 ps, not halve at 1199.375 ps}

test char-seeded-early-past {below 500 ps a trial 0.011 ps from its midpoint still fails} -body {
    replay 0 {-500 500} {{low -32 0} {high 32 1} {halve 0.011 0}}
} -returnCodes error -result {search x: trial 3 was halve at 0.011 ps, not halve at 0.0 ps}

test char-seeded-stopped {a search that stops before its last halving fails} -body {
    replay 0 {-500 500} {{low -32 0} {high 32 1} {halve 0 0} {halve 16 1}}
} -returnCodes error -result {search x stopped after 4 trials, before its halve trial at 8.0 ps}

test char-seeded-extra {a trial past the last halving fails} -body {
    replay 0 {-500 500} {{low -32 0} {high 32 1} {halve 0 0} {halve 16 1} {halve 8 0}
        {halve 12 1} {halve 10 1} {halve 9 0} {halve 9.5 1}}
} -returnCodes error -result {search x has 1 trials past its last halving}

test char-seeded-garbled-verdict {a verdict other than 0 or 1 fails} -body {
    replay 0 {-500 500} {{low -32 0} {high 32 yes}}
} -returnCodes error -result {search x: trial 2 has the verdict "yes"}

# The control lines run the same rule in ngspice, here on a threshold
# instead of a transient, and the replay must agree with every trial.
test char-seeded-ngspice {the ngspice state machine and the replay agree, widening, clamping and failing included} -body {
    set answers {a 137 b -20 c 700 d 33 e -1000 g 450}
    set windows {a {-950 950} b {-950 950} c {-950 950} d {-950 950} e {-950 950} g {-950 500}}
    set lines {"zedet search check" .control "set num_threads=1"}
    dict for {id answer} $answers {
        lappend lines {*}[zedet::char::seeded_init_lines $id 0 [dict get $windows $id]]
    }
    lappend lines "set slot = 1" "repeat [zedet::char::seeded_slots]" "let active = 0"
    dict for {id answer} $answers { lappend lines "let active = active + [zedet::char::seeded_active_term $id]" }
    lappend lines "if active gt 0"
    dict for {id answer} $answers {
        lappend lines {*}[zedet::char::seeded_choose_lines $id] \
            "let pv = (\$off_$id) ge $answer" "set ps_$id = \"\$&pv\"" \
            "if \$md_$id ne 0" "echo \"zedet $id \$md_$id \$off_$id \$ps_$id\"" end \
            {*}[zedet::char::seeded_update_lines $id]
    }
    lappend lines end "let sv = \$slot + 1" "set slot = \"\$&sv\"" end "echo \"zedet end\"" .endc .end
    set folder [zedet::char::run_folder [file join $work state_machine]]
    write_text [file join $folder run.sp] [join $lines \n]\n
    catch {exec ngspice -b [file join $folder run.sp] 2>@1} output
    set trials {}
    foreach line [split $output \n] {
        if {[regexp {^zedet (\w) (\d) (\S+) (\d)$} $line -> id mode offset pass]} {
            dict lappend trials $id [list [zedet::char::mode_name $mode] $offset $pass]
        }
    }
    set result {}
    dict for {id answer} $answers {
        if {[catch {zedet::char::seeded_replay $id 0 [dict get $windows $id] [dict get $trials $id]} replayed]} {
            lappend result $id $replayed
        } else {
            lappend result $id [format %.3f [dict get $replayed value_ps]]
        }
    }
    set result
} -result {a 137.000 b -20.000 c 700.000 d 33.000 e {e passes at -928.0 ps, the lowest offset after 3 widenings, so it lies below the search} g 450.125}

# Plain bisections

test char-bisection-inside {a width inside the bracket comes out to 1 ps after ten halvings} -body {
    zedet::char::bisection_replay pulse {254 1278} 10 [bisection_trials 700]
} -result {value 700.0 below 699.0}

test char-bisection-high-end {a width exactly at the bracket's high end still passes} -body {
    dict get [zedet::char::bisection_replay pulse {254 1278} 10 [bisection_trials 1278]] value
} -result 1278.0

test char-bisection-past-high {a width just past the bracket's high end fails} -body {
    zedet::char::bisection_replay pulse {254 1278} 10 [bisection_trials 1279]
} -returnCodes error -result {pulse lies above its bracket: it fails at the high end 1278.0}

test char-bisection-below {a low end that passes fails} -body {
    zedet::char::bisection_replay pulse {254 1278} 10 [bisection_trials 254]
} -returnCodes error -result {pulse lies below its bracket: it passes at the low end 254.0}

test char-bisection-wrong-middle {a trial away from the midpoint fails} -body {
    set trials [bisection_trials 700]
    lset trials 2 0 767.0
    zedet::char::bisection_replay pulse {254 1278} 10 $trials
} -returnCodes error -result {pulse: trial 3 ran at 767.0, not the midpoint 766.0}

test char-bisection-stopped {a bisection short of its halvings fails} -body {
    zedet::char::bisection_replay pulse {254 1278} 10 [lrange [bisection_trials 700] 0 8]
} -returnCodes error -result {pulse stopped after 7 of 10 halvings}

# Seeds

test char-seed-neighbours {seeds shift the centre at fast slews, continue its line at slow ones, and add up at corners} -body {
    set values {rsr11 100 rsr01 140 rsr10 60 rsr21 -21 rsr12 221}
    lmap id {rsr11 rsr01 rsr10 rsr21 rsr12 rsr22 rhr01} {
        if {[catch {zedet::char::detff::seed_value $id $values} seed]} { set seed error } else { set seed }
    }
} -result {0 147 53 -21.0 221.0 100 error}

test char-seed-missing {a seed whose neighbour has no result fails} -body {
    zedet::char::detff::seed_value rsr22 {rsr11 100 rsr21 -21}
} -returnCodes error -result {search rsr22 has no seed: rsr12 has no result}

# Picks and hand calculations

test char-greatest-first {the greatest value is picked when it comes first} -body {
    zedet::char::greatest {a 2.5 b 1.5}
} -result a

test char-greatest-last {the greatest value is picked when it comes last} -body {
    zedet::char::greatest {a 1.5 b 2.5}
} -result b

test char-greatest-garbled {a value that is not a number fails} -body {
    zedet::char::greatest {a 1.5 b 2,5}
} -returnCodes error -result {value "2,5" of b is not a number}

test char-pulse-wider-first {a clock high must capture both bits, so the wider width counts in either order} -body {
    list [zedet::char::detff::pulse_widths {h1 612 h0 500 l1 700 l0 701}] \
        [zedet::char::detff::pulse_widths {h1 500 h0 612 l1 701 l0 700}]
} -result {{high_ns 0.612 low_ns 0.701} {high_ns 0.612 low_ns 0.701}}

test char-pulse-missing {a pulse search without a result fails} -body {
    zedet::char::detff::pulse_widths {h1 612 h0 500 l1 700}
} -returnCodes error -result {no pulse width for l0}

test char-capacitance-greatest {pin capacitance is the greatest over the states, in either order} -body {
    list [zedet::char::detff::pin_capacitance {0 3.6e-15 1 3.42e-15} 1.8] \
        [zedet::char::detff::pin_capacitance {0 3.42e-15 1 3.6e-15} 1.8]
} -result {0.002000 0.002000}

test char-energy-rise {a rising output gives back C V^2 and the leakage over its window} -body {
    # 100 fJ drawn, 10 nW over 2 ns is 0.02 fJ, 10 fF at 1.8 V is 32.4 fJ
    format %.5f [zedet::char::internal_energy 100e-15 2e-9 10e-9 10e-15 1.8 1]
} -result 0.06758

test char-energy-fall {a falling output gives back only the leakage} -body {
    format %.5f [zedet::char::internal_energy 100e-15 2e-9 10e-9 10e-15 1.8 0]
} -result 0.09998

# Constraint trials and delay records

test char-trial-limit-inside {a crossing at the limit passes} -body {
    zedet::char::detff::trial_passes {limit 5e-10 crossing 5e-10 worst 1.7 end 1.8} 1 1.8
} -result 1

test char-trial-limit-past {a crossing just past the limit fails} -body {
    zedet::char::detff::trial_passes {limit 5e-10 crossing 5.001e-10 worst 1.7 end 1.8} 1 1.8
} -result 0

test char-trial-dips-back {Q dipping back past half VDD after its crossing fails} -body {
    list [zedet::char::detff::trial_passes {limit 5e-10 crossing 4e-10 worst 0.91 end 1.8} 1 1.8] \
        [zedet::char::detff::trial_passes {limit 5e-10 crossing 4e-10 worst 0.89 end 1.8} 1 1.8]
} -result {1 0}

test char-trial-end-band {Q must end within 10% of the new bit's rail} -body {
    list [zedet::char::detff::trial_passes {limit 5e-10 crossing 4e-10 worst 0.5 end 0.179} 0 1.8] \
        [zedet::char::detff::trial_passes {limit 5e-10 crossing 4e-10 worst 0.5 end 0.181} 0 1.8]
} -result {1 0}

test char-trial-no-crossing {a Q that never passed half VDD fails, and needs no crossing} -body {
    zedet::char::detff::trial_passes {limit 5e-10 crossing -1 worst 0.1 end 0.1} 1 1.8
} -result 0

test char-trial-garbled-crossing {a crossing logged for a Q that never passed half VDD is an error} -body {
    zedet::char::detff::trial_passes {limit 5e-10 crossing 4e-10 worst 0.1 end 0.1} 1 1.8
} -returnCodes error -result {a crossing at 400.00 ps is logged for a Q that never got past half VDD}

test char-delay-settled {Q 0.035 V from its rail as the clock ramp starts is settled, 0.037 V is not} -body {
    set record {before 0.035 low 1e-10 middle 1.1e-10 high 1.2e-10 end 1.8}
    set figures [zedet::char::detff::delay_figures $record rise 1.8]
    list [format "%.4f %.4f" [dict get $figures delay] [dict get $figures transition]] \
        [catch {zedet::char::detff::delay_figures [dict replace $record before 0.037] rise 1.8} message] $message
} -result {{0.1100 0.0200} 1 {Q was at 0.037 V as the clock ramp began, not settled at the old bit}}

test char-delay-end {Q 0.037 V short of its new rail at the end of its window fails} -body {
    zedet::char::detff::delay_figures {before 1.8 low 1.2e-10 middle 1.1e-10 high 1e-10 end 0.037} fall 1.8
} -returnCodes error -result {Q reached only 0.037 V by the end of its window, not settled at the new bit}

test char-delay-order {crossings out of order fail} -body {
    zedet::char::detff::delay_figures {before 0 low 1.2e-10 middle 1.1e-10 high 1e-10 end 1.8} rise 1.8
} -returnCodes error -result {Q crossed 20%, 50% and 80% of VDD out of order}

# Logs

test characterise-log-good {a clean log gives its lines by kind} -body {
    set parsed [zedet::char::detff::parse_log [file join $cases good ngspice.log] tt_027C_1v80]
    list [dict get $parsed leakage 0 0 1] [dict get $parsed delay 2 2 rise fall]
} -result {{q 1.8 rise 1.8 fall 0.0 power 8.52544e-11}\
 {before 1.8 low 4.22012e-10 middle 4.04979e-10 high 3.87922e-10 end 3.2e-5 energy 7.41e-14 window 1.19833e-9}}

test characterise-log-missing {a missing log fails} -body {
    zedet::char::detff::parse_log [file join $cases missing ngspice.log] tt_027C_1v80
} -returnCodes error -match glob -result {*no log*}

test characterise-log-empty {an empty log fails} -body {
    zedet::char::detff::parse_log [file join $cases empty ngspice.log] tt_027C_1v80
} -returnCodes error -match glob -result {*empty log*}

test characterise-log-garbled {a garbled value fails} -body {
    zedet::char::detff::parse_log [file join $cases garbled ngspice.log] tt_027C_1v80
} -returnCodes error -match glob -result {*garbled value "4.O4979E-10"*}

test characterise-log-timestep {an aborted transient fails and names its step} -body {
    zedet::char::detff::parse_log [file join $cases timestep ngspice.log] tt_027C_1v80
} -returnCodes error -match glob -result {*Timestep too small*(step delay 1)}

test characterise-log-non-increasing {a source whose times go back fails though ngspice only warns} -body {
    zedet::char::detff::parse_log [file join $cases non_increasing ngspice.log] tt_027C_1v80
} -returnCodes error -match glob -result {*non-increasing PWL time points. (step wave 2 slot 3)}

test characterise-log-unfinished {a run that stops before its last command fails} -body {
    zedet::char::detff::parse_log [file join $cases unfinished ngspice.log] tt_027C_1v80
} -returnCodes error -match glob -result {*stopped before its last command}

test characterise-log-other-corner {a line of another corner fails} -body {
    zedet::char::detff::parse_log [file join $cases good ngspice.log] ss_125C_1v60
} -returnCodes error -match glob -result {*line for another corner*}

test characterise-log-duplicate {two lines for one figure fail} -body {
    set path [edited_log duplicate "zedet tt_027C_1v80 leakage 0 0 1 1.8 1.8 0.0 2e-11" \
        "zedet tt_027C_1v80 leakage 0 0 1 1.8 1.8 0.0 2e-11\nzedet tt_027C_1v80 leakage 0 0 1 1.8 1.8 0.0 2e-11"]
    zedet::char::detff::parse_log $path tt_027C_1v80
} -returnCodes error -match glob -result {*two lines for leakage 0 0 1}

test characterise-log-short {a line with a value missing fails} -body {
    set path [edited_log short "zedet tt_027C_1v80 leakage 0 0 1 1.8 1.8 0.0 2e-11" \
        "zedet tt_027C_1v80 leakage 0 0 1 1.8 1.8 0.0"]
    zedet::char::detff::parse_log $path tt_027C_1v80
} -returnCodes error -match glob -result {*expected 7 values in*}

# Tables from a planted log

test char-assemble-delays {each edge and sense lands in its own table, rows by slew and columns by load} -body {
    set result [assembled $synthetic]
    set rising [arc_of $result rising_edge]
    set falling [arc_of $result falling_edge]
    list [lindex [dict get $rising cell_rise] 2 2] [lindex [dict get $rising cell_fall] 2 2] \
        [lindex [dict get $falling cell_rise] 2 2] [lindex [dict get $falling cell_fall] 4 0] \
        [lindex [dict get $rising rise_transition] 0 0] [lindex [dict get $rising fall_transition] 0 0]
} -result {0.36000 0.36500 0.46000 0.48500 0.02000 0.01600}

test char-assemble-constraints {constraint rows follow the clock slew and columns the data slew} -body {
    set result [assembled $synthetic]
    set expected {}
    set found {}
    foreach {type id} {setup_rising rsr20 setup_rising rsr02 hold_falling fhr21} {
        lassign [split [string range $id 3 4] {}] clock data
        lappend found [lindex [dict get [arc_of $result $type] rise_constraint] $clock $data]
        lappend expected [format %.3f [expr {[dict get $synthetic_values $id] / 1000.0}]]
    }
    list [expr {$found eq $expected}] [llength [lsort -unique $found]]
} -result {1 3}

test char-assemble-pins {pin capacitance is the greatest state, energy the mean, for CLK and D} -body {
    set result [assembled $synthetic]
    list [dict get $result pins] [lindex [dict get $result power] 1]
} -result {{CLK {direction input rise_capacitance_pf 0.001167 fall_capacitance_pf 0.001167}\
 D {direction input rise_capacitance_pf 0.001000 fall_capacitance_pf 0.000944} Q {direction output}}\
 {pin CLK related {} rise_power {0.040500 0.040500 0.040500 0.040500 0.040500}\
 fall_power {0.045500 0.045500 0.045500 0.045500 0.045500}}}

test char-assemble-q-energy {Q's energy is the mean of both clock edges less C V^2 and leakage} -body {
    # (50 + 55 fJ - 2 x 1.62 fJ - (3 + 7) 1e-11 W x 2 ns) / 2
    lindex [dict get [lindex [dict get [assembled $synthetic] power] 0] rise_power] 0 0
} -result 0.050880

test char-assemble-leakage {every state of CLK, D and the stored bit is listed} -body {
    lmap item [dict get [assembled $synthetic] leakage] { list [dict get $item when] [dict get $item value_nw] }
} -result {{!CLK&!D&!Q 0.01} {!CLK&!D&Q 0.02} {!CLK&D&!Q 0.03} {!CLK&D&Q 0.04} {CLK&!D&!Q 0.05}\
 {CLK&!D&Q 0.06} {CLK&D&!Q 0.07} {CLK&D&Q 0.08}}

test char-assemble-pulse {pulse widths take the wider bit} -body {
    dict get [assembled $synthetic {h1 500 h0 600 l1 700 l0 650}] pulse_width
} -result {CLK {high_ns 0.600 low_ns 0.700}}

test char-assemble-missing-delay {a clock-to-Q missing from the log fails, never a zero} -body {
    assembled [edited_log no_delay "zedet tt_027C_1v80 delay 2 2 rise rise 0.0 3.5e-10 3.6e-10 3.7e-10 1.8 5e-14 2e-09" ""]
} -returnCodes error -result {no clock-to-Q at the rise edge with Q rise, 0.15 ns and 0.005 pF in the log}

test char-assemble-unsettled {a Q that had not settled before a clock edge fails its point} -body {
    assembled [edited_log unsettled "zedet tt_027C_1v80 delay 0 0 fall rise 0.0 3.9e-10 4e-10 4.1e-10 1.8 5.5e-14 2e-09" \
        "zedet tt_027C_1v80 delay 0 0 fall rise 0.04 3.9e-10 4e-10 4.1e-10 1.8 5.5e-14 2e-09"]
} -returnCodes error -result {clock-to-Q at the fall edge with Q rise, 0.01 ns and 0.0005 pF: Q was at 0.040 V as the clock ramp began, not settled at the old bit}

test char-assemble-verdict {a search verdict that disagrees with its levels fails} -body {
    set line [lindex [regexp -all -inline -line {^zedet tt_027C_1v80 search rsr11 3 .*$} $synthetic_text] 0]
    assembled [edited_log verdict $line [string replace $line end end 1]]
} -returnCodes error -result {search rsr11: trial 3 was judged 1 in the log but 0 here}

test char-assemble-clock-moved-q {a clock edge that moves Q on the held-Q run fails} -body {
    assembled [edited_log moved "zedet tt_027C_1v80 clock 3 rise 1 4.1e-14 -2.1e-15 1.8 1.8 2e-09" \
        "zedet tt_027C_1v80 clock 3 rise 1 4.1e-14 -2.1e-15 1.2 1.8 2e-09"]
} -returnCodes error -result {CLK rise edge at 0.4 ns with D and Q at 1: Q moved to 1.200 to 1.800 V, out of the band of 1}

test char-assemble-leakage-state {a leakage state that did not hold fails} -body {
    assembled [edited_log leak "zedet tt_027C_1v80 leakage 1 0 1 1.8 0.0 1.8 6e-11" \
        "zedet tt_027C_1v80 leakage 1 0 1 0.2 0.0 1.8 6e-11"]
} -returnCodes error -result {leakage state CLK 1 D 0 Q 1 did not hold: Q 0.200 V, storage 0.000 and 1.800 V}

# Decks

test char-deck-one-process {one control script holds every table, one thread, fixed seed} -setup {
    set zedet::char::netlist_folder [stand_in_netlists [file join $work netlists]]
} -body {
    set folder [file join $work deck]
    zedet::char::detff::write_deck $folder $corner $cell
    set run [read_text [file join $folder run.sp]]
    set trans [regexp -all -line {^tran } $run]
    set destroyed [regexp -all -line {^destroy all\ntran } $run]
    list [lindex [split $run \n] 0] [regexp -all -line {^set num_threads=1$} $run] \
        [regexp -all -line {^set rndseed=1$} $run] [regexp -all -inline -line {^source \S+$} $run] \
        $trans [expr {$destroyed == $trans}] [regexp -all -line {^repeat } $run] \
        [lindex [split [string trim $run] \n] end-2] \
        [regexp -line {^set num_threads=1$} [read_text [file join $folder .spiceinit]]]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {{zedet characterisation control} 1 1 {{source tt_027C_1v80.cir}} 20 1 5 {echo "zedet end"} 1}

test char-deck-leakage-transient {each leakage state is read at the last sample of its own transient, never by op} -setup {
    zedet::char::detff::use_cell $cell
} -body {
    set lines [zedet::char::detff::leakage_lines $corner]
    list [llength [lsearch -all -exact $lines op]] [llength [lsearch -all -glob $lines {tran *}]] \
        [llength [lsearch -all -exact $lines {destroy all}]] \
        [llength [lsearch -all -exact $lines {let lrise = v(xdut.STORE_RISE)[last]}]]
} -result {0 8 8 8}

test char-deck-leakage-single-edge {the slave of a single-edge cell holds the inverse of Q in both clock phases} -setup {
    zedet::char::detff::use_cell zedet_sc_hd__dff_ms_1
} -body {
    set lines [zedet::char::detff::leakage_lines $corner]
    set falls {}
    foreach state {{0 0 1} {1 0 1} {1 1 0}} {
        set step [lsearch -exact $lines "echo \"zedet $corner step leakage [join $state]\""]
        lappend falls [lindex [lsearch -inline -glob [lrange $lines $step end] {alterparam nfall = *}] end]
    }
    set falls
} -cleanup {
    zedet::char::detff::use_cell $cell
} -result {0.0 0.0 1.8}

test char-deck-circuit {the circuit takes the kit's models, the corner and the storage nets by name} -setup {
    set zedet::char::netlist_folder [stand_in_netlists [file join $work netlists]]
} -body {
    set text [zedet::char::detff::circuit ss_125C_1v60 $cell [file join $work deck]]
    string map [list [zedet::char::model_library] MODELS] [list \
        [regexp -inline -line {^\.lib .*$} $text] [regexp -inline -line {^\.temp .*$} $text] \
        [regexp -inline -line {^Xdut .*$} $text] [regexp -inline -line {^\.ic .*$} $text]]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {{{.lib MODELS ss}} {{.temp 125}} {{Xdut clk d 0 0 vdd vdd q zedet_sc_hd__detff_tg_1}}\
 {{.ic v(xdut.sr)={nrise} v(xdut.sf)={nfall}}}}

test char-deck-storage-net {a netlist without a storage net fails} -setup {
    set zedet::char::netlist_folder [stand_in_netlists [file join $work netlists_sr] {sr}]
} -body {
    zedet::char::detff::circuit $corner $cell [file join $work deck]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -returnCodes error -match glob -result {netlist *zedet_sc_hd__detff_tg_1.spice has no net sf, which the leakage runs hold}

# Topology B holds SRB and SFB, with SR and SF set to the opposite rail
proc c2mos_stand_in {folder nets} {
    write_text [file join $folder zedet_sc_hd__detff_c2mos_1.spice] \
        "* stand-in\n.subckt zedet_sc_hd__detff_c2mos_1 CLK D VGND VNB VPB VPWR Q\nCw0 [join $nets { }] 1f\n.ends\n"
    return $folder
}

test char-deck-complements {the complements of the storage nets are set to the opposite rail} -setup {
    set zedet::char::netlist_folder [c2mos_stand_in [file join $work netlists_b] {srb sfb sr sf}]
} -body {
    set text [zedet::char::detff::circuit $corner zedet_sc_hd__detff_c2mos_1 [file join $work deck_b]]
    regexp -inline -line {^\.ic .*$} $text
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -result {{.ic v(xdut.srb)={nrise} v(xdut.sfb)={nfall} v(xdut.sr)={vdd-nrise} v(xdut.sf)={vdd-nfall}}}

test char-deck-complement-net {a netlist without a complement net fails} -setup {
    set zedet::char::netlist_folder [c2mos_stand_in [file join $work netlists_b_sf] {srb sfb sr}]
} -body {
    zedet::char::detff::circuit $corner zedet_sc_hd__detff_c2mos_1 [file join $work deck_b]
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -returnCodes error -match glob -result {netlist *zedet_sc_hd__detff_c2mos_1.spice has no net sf, which the leakage runs hold}

test char-deck-complement-edge {complements that name no net for one latch fail} -setup {
    set saved_cells $zedet::char::detff::cells
    dict set zedet::char::detff::cells zedet_sc_hd__detff_c2mos_1 complements {rise sr}
} -body {
    zedet::char::detff::storage_terms zedet_sc_hd__detff_c2mos_1
} -cleanup {
    set zedet::char::detff::cells $saved_cells
} -returnCodes error -result {complements of zedet_sc_hd__detff_c2mos_1 name no net for the fall latch}

test char-pulse-bracket-own {Topology B searches a pulse bracket twice as wide as Topology A's} -setup {
    set saved_current $zedet::char::detff::current
} -body {
    set brackets {}
    foreach flop {zedet_sc_hd__detff_c2mos_1 zedet_sc_hd__detff_tg_1} {
        zedet::char::detff::use_cell $flop
        lappend brackets [zedet::char::detff::pulse_bracket]
    }
    set brackets
} -cleanup {
    set zedet::char::detff::current $saved_current
} -result {{254 2302} {254 1278}}

test char-pace-own {Topology B brings its own pace and Topology A keeps the bench's} -setup {
    set saved_current $zedet::char::detff::current
} -body {
    set paces {}
    foreach flop {zedet_sc_hd__detff_c2mos_1 zedet_sc_hd__detff_tg_1} {
        zedet::char::detff::use_cell $flop
        lappend paces [zedet::char::detff::pace tt_027C_1v80]
    }
    set paces
} -cleanup {
    set zedet::char::detff::current $saved_current
} -result {1.8 1.0}

test char-deck-delay-edges {each slew of a delay run measures Q rising and falling on both clock edges} -body {
    set plan [zedet::char::detff::delay_plan $corner 0.005]
    set kinds {}
    set inside 1
    foreach edge [dict get $plan measured] {
        dict lappend kinds [dict get $edge slew] "[dict get $edge edge]/[dict get $edge sense]"
        if {!([dict get $edge start] < [dict get $edge time] && [dict get $edge time] < [dict get $edge end])} {
            set inside 0
        }
    }
    list [dict get $kinds 0] [dict get $kinds 4] $inside
} -result {{rise/rise fall/fall fall/rise rise/fall} {rise/rise fall/fall fall/rise rise/fall} 1}

test char-deck-pulse-slices {each pulse slice holds its edges in order, high pulses first} -body {
    lmap slice [dict get [zedet::char::detff::pulse_plan $corner] slices] {
        list [dict get $slice id] [expr {[dict get $slice e0] < [dict get $slice e1]
            && [dict get $slice e1] < [dict get $slice e3] && [dict get $slice e3] < [dict get $slice until]}]
    }
} -result {{h1 1} {h0 1} {l1 1} {l0 1}}

test char-deck-wave-order {searches at the slowest slews come first in a wave} -body {
    set plan [zedet::char::detff::wave_plan $corner {rsr01 rsr21 fhf10 fhf12}]
    lmap slice [dict get $plan slices] { dict get $slice id }
} -result {rsr21 fhf12 rsr01 fhf10}

test char-deck-window-ramps {a slow clock widens a setup window downward and a slow D a hold window} -body {
    list [zedet::char::detff::search_window $corner setup 0.15 0.15] \
        [zedet::char::detff::search_window $corner setup 1.0 0.15] \
        [zedet::char::detff::search_window $corner hold 0.15 1.0]
} -result {{-350 550} {-633 550} {-633 450}}

test char-waveform-order {a ramp that starts before the last one ends fails} -body {
    zedet::char::waveform 0.0 {{1.0 0.15 1.8} {1.1 0.15 0.0}}
} -returnCodes error -result {waveform times go back at 0.9750 ns (after 1.1250 ns)}

test char-waveform-ramp {a 0.15 ns transition is a 0.25 ns ramp centred on its 50% point} -body {
    zedet::char::waveform 0.0 {{1.0 0.15 1.8} {2.0 0.15 1.8}}
} -result {0.0 0.0 0.875 0.0 1.125 1.8}

# Runner and results files

test char-runner-unknown-kind {a cell with no characterisation kind fails} -setup {
    set zedet::char::netlist_folder [stand_in_netlists [file join $work netlists]]
    write_text [file join $work netlists zedet_sc_hd__nocell_1.spice] ".subckt zedet_sc_hd__nocell_1 A Y\n.ends\n"
} -body {
    zedet::char::characterise zedet_sc_hd__nocell_1 $corner test
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -returnCodes error -match glob -result {no characterisation kind for zedet_sc_hd__nocell_1 (known: *zedet_sc_hd__detff_tg_1*)}

test char-runner-missing-netlist {a missing netlist fails before any run} -setup {
    set zedet::char::netlist_folder [file join $work no_netlists]
} -body {
    zedet::char::characterise $cell $corner test
} -cleanup {
    set zedet::char::netlist_folder $saved_netlists
} -returnCodes error -match glob -result {missing netlist *zedet_sc_hd__detff_tg_1.spice (signoff extract writes them)}

test char-runner-unknown-corner {an unknown corner fails} -body {
    zedet::char::characterise $cell nokit_corner test
} -returnCodes error -match glob -result {unknown corner nokit_corner*}

test char-result-round-trip {a written result reads back in a safe interpreter} -body {
    set path [file join $work results tt.tcl]
    set result [assembled $synthetic]
    dict set result area_um2 36.285
    zedet::char::write_result $path $result "Generated by a test"
    set back [zedet::char::read_result $path]
    set same 1
    foreach key [dict keys $result] {
        if {[lrange [dict get $back $key] 0 end] ne [lrange [dict get $result $key] 0 end]} { set same 0 }
    }
    list [lindex [split [read_text $path] \n] 0] $same [expr {[dict size $back] == [dict size $result]}]
} -result {{# Generated by a test} 1 1}

test char-result-garbled {a result file that does not read fails} -body {
    set path [file join $work results garbled.tcl]
    write_text $path "# Generated by a test\ndict set result cell \{zedet\n"
    zedet::char::read_result $path
} -returnCodes error -match glob -result {characterisation result * cannot be read: *}

test char-result-missing-key {a result file without leakage fails} -body {
    set path [file join $work results short.tcl]
    write_text $path "# Generated by a test\ndict set result cell x\n"
    zedet::char::read_result $path
} -returnCodes error -match glob -result {characterisation result * has no corner}

test char-lef-area {area comes from the LEF SIZE, and a LEF without one fails} -body {
    write_text [file join $work a.lef] "MACRO a\n  SIZE 13.340 BY 2.720 ;\nEND a\n"
    write_text [file join $work b.lef] "MACRO b\nEND b\n"
    list [zedet::char::lef_area [file join $work a.lef] a] \
        [catch {zedet::char::lef_area [file join $work b.lef] b} message] $message
} -result [list 36.285 1 "LEF [file join $work b.lef] has no SIZE line for b"]

cleanupTests
