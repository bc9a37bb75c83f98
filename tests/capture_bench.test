package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. char]
package require zedet::capture

set work [makeDirectory capture_bench_work]
set cases [file join $here cases char capture]

# Helpers

# Q of a flop that takes each bit delay ns after its edge, edges every 10 ns
# from 10 ns. Taken is the bit Q goes to at each edge, start the bit before.
proc q_corners {start taken {delay 0.3} {rise 0.1}} {
    set corners [list 0 [expr {$start * 1.8}]]
    set level $start
    set edge 10.0
    foreach bit $taken {
        if {$bit != $level} {
            lappend corners [expr {$edge + $delay}] [expr {$level * 1.8}] \
                [expr {$edge + $delay + $rise}] [expr {$bit * 1.8}]
            set level $bit
        }
        set edge [expr {$edge + 10.0}]
    }
    return $corners
}

proc sampled {corners stop {step 0.02}} {
    set times {}
    set levels {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend levels [zedet::char::waveform_at $corners $time]
    }
    return [list $times $levels]
}

proc edges_of {bits} {
    set edges {}
    set time 10.0
    set index 0
    foreach bit $bits {
        lappend edges [list $time [expr {$index % 2 == 0 ? "rise" : "fall"}] $bit]
        set time [expr {$time + 10.0}]
        incr index
    }
    return $edges
}

proc count_of {times levels edges start until} {
    zedet::char::capture_count $times $levels $edges $start $until 1.8
}

proc count {corners bits {start 0}} {
    set until [expr {10.0 * ([llength $bits] + 1)}]
    lassign [sampled $corners $until] times levels
    set result [count_of $times $levels [edges_of $bits] $start $until]
    return $result
}

# Figures first, then each failure as its edge number and reason
proc figures {result} {
    list [dict get $result rising_errors] [dict get $result falling_errors] \
        [dict get $result glitch_errors] [lmap failure [dict get $result failures] {
            lrange $failure 0 2
        }]
}

# Rise, keep, fall, keep, rise and fall, in that order of edges
set bits {1 1 0 0 1 0}

# Counting

test capture-count-good {a flop that takes every bit 0.3 ns after its edge has no errors} -body {
    figures [count [q_corners 0 $bits] $bits]
} -result {0 0 0 {}}

test capture-count-wrong-rising {the last rising edge takes the wrong bit} -body {
    set pattern {1 1 0 0 1}
    figures [count [q_corners 0 {1 1 0 0 0}] $pattern]
} -result {1 0 0 {{5 rise untaken}}}

test capture-count-wrong-falling {the last falling edge takes the wrong bit} -body {
    figures [count [q_corners 0 {1 1 0 0 1 1}] $bits]
} -result {0 1 0 {{6 fall untaken}}}

test capture-count-wrong-kept {a kept bit that Q loses at a falling edge is a wrong capture there} -body {
    # Q is already at 0 when edge 3 takes a 0, so that edge fails as early too
    figures [count [q_corners 0 {1 0 0 0 1 0}] $bits]
} -result {1 1 0 {{2 fall wrong} {3 rise early}}}

test capture-count-glitch-past {Q dipping 0.181 V below its 1 while equal bits are taken is a glitch} -body {
    set corners [q_corners 0 $bits]
    # a dip from 24 to 26 ns, inside the kept edge 2 at 20 ns
    set corners [lsort -stride 2 -real -index 0 [concat $corners {24 1.8 25 1.619 26 1.8}]]
    figures [count $corners $bits]
} -result {0 0 1 {{2 fall glitch}}}

test capture-count-glitch-inside {a dip of 0.179 V is within the band} -body {
    set corners [lsort -stride 2 -real -index 0 [concat [q_corners 0 $bits] {24 1.8 25 1.621 26 1.8}]]
    figures [count $corners $bits]
} -result {0 0 0 {}}

test capture-count-glitch-low-past {a bump 0.181 V above a kept 0 is a glitch} -body {
    set corners [lsort -stride 2 -real -index 0 [concat [q_corners 0 $bits] {44 0 45 0.181 46 0}]]
    figures [count $corners $bits]
} -result {0 0 1 {{4 fall glitch}}}

test capture-count-late {Q reaching its 1 only after the deadline at the last edge is late} -body {
    set pattern {1 1 0 0 1}
    # Q passes half VDD at 59.5 ns but reaches 1.62 V only at 60.9 ns
    set corners [concat [lrange [q_corners 0 {1 1 0 0}] 0 end] {50.3 0 59.5 0.9 60.9 1.8}]
    figures [count $corners $pattern]
} -result {1 0 0 {{5 rise late}}}

test capture-count-late-cascade {a late capture at a middle edge also fails the next edge} -body {
    # edge 3 (rise, takes 0) reaches 0.18 V only at 40.5 ns, after edge 4
    set corners {0 0 10.3 0 10.4 1.8 30.3 1.8 39.5 0.9 40.5 0 50.3 0 50.4 1.8 60.3 1.8 60.4 0}
    figures [count $corners $bits]
} -result {1 0 1 {{3 rise late} {4 fall glitch}}}

test capture-count-transparent {Q following D half a period after each edge fails every taken edge} -body {
    # D for each edge is settled 5 ns ahead of it, and Q follows 0.3 ns later
    set corners {0 0 5.3 0 5.4 1.8 25.3 1.8 25.4 0 45.3 0 45.4 1.8 55.3 1.8 55.4 0}
    figures [count $corners $bits]
} -result {3 3 0 {{1 rise early} {2 fall wrong} {3 rise early} {4 fall wrong} {5 rise early} {6 fall early}}}

test capture-count-single-edge {a flop that takes only rising edges fails every falling edge that takes a new bit} -body {
    # each falling edge that Q misses leaves the next rising edge early as well
    figures [count [q_corners 0 {1 1 1 1}] {1 0 1 0}]
} -result {1 2 0 {{2 fall untaken} {3 rise early} {4 fall untaken}}}

test capture-count-first-edge {a flop that misses the first rising edge fails it and the falling edge after} -body {
    figures [count [q_corners 0 {0 0 1 0}] {1 0 1 0}]
} -result {1 1 0 {{1 rise untaken} {2 fall early}}}

# Malformed input

test capture-count-garbled-edge {an edge that is not a time, a sense and a bit is an error} -body {
    lassign [sampled [q_corners 0 {1}] 20] times levels
    count_of $times $levels {{10 up 1}} 0 20
} -returnCodes error -result {capture: edge "10 up 1" is not a time, rise or fall, and a bit}

test capture-count-garbled-start {a stored bit that is not 0 or 1 is an error} -body {
    lassign [sampled [q_corners 0 {1}] 20] times levels
    count_of $times $levels {{10 rise 1}} x 20
} -returnCodes error -result {capture: stored bit "x" is not 0 or 1}

test capture-count-uncovered {samples that end before the last edge's deadline are an error} -body {
    lassign [sampled [q_corners 0 {1 1}] 25] times levels
    count_of $times $levels {{10 rise 1} {20 fall 1}} 0 30
} -returnCodes error -result {capture: the samples do not cover 20 to 30}

test capture-count-no-edges {no edges is an error} -body {
    lassign [sampled [q_corners 0 {1}] 20] times levels
    count_of $times $levels {} 0 20
} -returnCodes error -result {capture: no clock edges}

# Pattern

test capture-pattern-prbs7 {the PRBS7 from state 0x7f repeats after 127 bits} -body {
    set bits [zedet::capture::prbs7 0x7f 254]
    set period [lrange $bits 0 126]
    list [expr {$period eq [lrange $bits 127 end]}] [llength [lsearch -all $period 1]] \
        [join [lrange $bits 0 15] ""]
} -result {1 64 0000001000001100}

test capture-pattern-coverage {the bench's pattern holds long runs and every kind of edge} -body {
    set bits [zedet::capture::pattern]
    set coverage [zedet::capture::coverage $bits [llength [zedet::capture::bench_get lead]]]
    list [llength $bits] [dict get $coverage longest] [dict get $coverage kinds]
} -result {129 7 {rise,0 13 rise,1 23 rise,kept 28 fall,0 18 fall,1 9 fall,kept 36}}

test capture-pattern-seed {a zero PRBS7 state is an error} -body {
    zedet::capture::prbs7 0 10
} -returnCodes error -result {capture: PRBS7 seed "0" is not a nonzero 7-bit state}

# Runs

# A waveform file of the bench for bits, with Q given as corners in ns
proc write_run {folder bits q {clock_edges ""} {stop ""} {short 0.0}} {
    set half [zedet::capture::bench_get half_ns]
    if {$stop eq ""} { set stop [zedet::capture::stop_ns $bits] }
    if {$clock_edges eq ""} { set clock_edges [llength $bits] }
    set clock {0 0}
    for {set index 1} {$index <= $clock_edges} {incr index} {
        set centre [expr {$index * $half}]
        lappend clock [expr {$centre - 0.05}] [expr {($index % 2 == 0) * 1.8}] \
            [expr {$centre + 0.05}] [expr {($index % 2) * 1.8}]
    }
    set data [list 0 [expr {[lindex $bits 0] * 1.8}]]
    for {set index 1} {$index < [llength $bits]} {incr index} {
        set middle [expr {($index + 0.5) * $half}]
        lappend data [expr {$middle - 0.05}] [expr {[lindex $bits $index-1] * 1.8}] \
            [expr {$middle + 0.05}] [expr {[lindex $bits $index] * 1.8}]
    }
    file mkdir $folder
    set channel [open [file join $folder capture.data] w]
    puts $channel " time v(clk) v(d) v(q)"
    set count [expr {int(round($stop / 0.01))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index == $count ? $index * 0.01 - $short : $index * 0.01}]
        puts $channel [format " %.10e %.6e %.6e %.6e" [expr {$time * 1e-9}] \
            [zedet::char::waveform_at $clock $time] [zedet::char::waveform_at $data $time] \
            [zedet::char::waveform_at $q $time]]
    }
    close $channel
}

proc with_log {folder name} {
    file copy -force [file join $::cases $name ngspice.log] [file join $folder ngspice.log]
}

# Q that takes each bit 0.4 ns after its edge, edges every 2.5 ns
proc run_q {bits {shift 0.4}} {
    set half [zedet::capture::bench_get half_ns]
    set corners [list 0 [expr {[lindex $bits 0] * 1.8}]]
    set level [lindex $bits 0]
    set index 1
    foreach bit $bits {
        if {$bit != $level} {
            set time [expr {$index * $half + $shift}]
            lappend corners $time [expr {$level * 1.8}] [expr {$time + 0.1}] [expr {$bit * 1.8}]
            set level $bit
        }
        incr index
    }
    return $corners
}

set run_bits {1 0 1 1 0 0 1 0}

test capture-run-good {a run that ended, with CLK and D as asked, gives its figures} -body {
    set folder [file join $work good]
    write_run $folder $run_bits [run_q $run_bits]
    with_log $folder good
    figures [zedet::capture::judge_run $folder $run_bits 1.8]
} -result {0 0 0 {}}

test capture-run-end-rounded {a waveform file that ends 0.5 fs short of the stop time is read to its end} -body {
    set folder [file join $work rounded]
    write_run $folder $run_bits [run_q $run_bits] "" "" 0.5e-6
    with_log $folder good
    figures [zedet::capture::judge_run $folder $run_bits 1.8]
} -result {0 0 0 {}}

test capture-run-end-short {a waveform file that ends 2 fs short of the stop time is an error} -body {
    set folder [file join $work rounded_short]
    write_run $folder $run_bits [run_q $run_bits] "" "" 2e-6
    with_log $folder good
    zedet::capture::judge_run $folder $run_bits 1.8
} -returnCodes error -match glob -result {capture: waveform file * ends at 22.500 ns, before 22.5 ns}

test capture-run-transparent {Q that follows D in a recorded run fails} -body {
    set folder [file join $work transparent]
    write_run $folder $run_bits [run_q $run_bits -1.0]
    with_log $folder good
    lrange [figures [zedet::capture::judge_run $folder $run_bits 1.8]] 0 2
} -result {3 3 0}

test capture-run-missing-log {a run with no log is an error} -body {
    set folder [file join $work nolog]
    write_run $folder $run_bits [run_q $run_bits]
    zedet::capture::judge_run $folder $run_bits 1.8
} -returnCodes error -match glob -result {ngspice run in *nolog: no log *nolog/ngspice.log}

test capture-run-truncated-log {a log that stops before its last command is an error} -body {
    set folder [file join $work truncated]
    write_run $folder $run_bits [run_q $run_bits]
    with_log $folder truncated
    zedet::capture::judge_run $folder $run_bits 1.8
} -returnCodes error -match glob -result {ngspice run in *truncated stopped before its last command}

test capture-run-timestep {a log with a fatal ngspice line is an error} -body {
    set folder [file join $work timestep]
    write_run $folder $run_bits [run_q $run_bits]
    with_log $folder timestep
    zedet::capture::judge_run $folder $run_bits 1.8
} -returnCodes error -match glob -result {ngspice run in *timestep failed: *Timestep too small*}

test capture-run-truncated-data {a waveform file that ends early is an error} -body {
    set folder [file join $work short]
    write_run $folder $run_bits [run_q $run_bits] "" 15.0
    with_log $folder good
    zedet::capture::judge_run $folder $run_bits 1.8
} -returnCodes error -match glob -result {capture: waveform file * ends at 15.000 ns, before 22.5 ns}

test capture-run-missing-data {a run with no waveform file is an error} -body {
    set folder [file join $work nodata]
    file mkdir $folder
    with_log $folder good
    zedet::capture::judge_run $folder $run_bits 1.8
} -returnCodes error -match glob -result {missing waveform file *nodata/capture.data}

test capture-run-missing-edge {a CLK with an edge missing at the cell is an error} -body {
    set folder [file join $work edge]
    write_run $folder $run_bits [run_q $run_bits] 7
    with_log $folder good
    zedet::capture::judge_run $folder $run_bits 1.8
} -returnCodes error -result {capture: CLK has 7 edges at the cell, not 8}

test capture-run-data-wrong {D not at the pattern's bit at an edge voids the run} -body {
    set folder [file join $work data]
    write_run $folder {1 0 1 1 0 1 1 0} [run_q $run_bits]
    with_log $folder good
    zedet::capture::judge_run $folder $run_bits 1.8
} -returnCodes error -result {capture: D is not at 0 at CLK edge 6 (15.000 ns)}

# Single-edge cells and several cells in one run

set saved_env [array get ::env SIGNOFF_*]
proc restore_env {} {
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $::saved_env
}

# Rising bits 1 0 0 1 as D levels and expected bits at every edge
set single_levels {1 0 0 0 0 1 1 1}
set single_expected {1 1 0 0 0 0 1 1}

test capture-schedule-single {a rising-edge flop holds each bit through the falling edge while D moves on} -body {
    lassign [zedet::capture::schedule {rise}] levels expected
    set rising [concat [lindex [zedet::capture::bench_get lead] 0] \
        [zedet::capture::prbs7 [zedet::capture::bench_get seed] [zedet::capture::bench_get length]]]
    set ok 1
    for {set index 0} {$index < [llength $rising] - 1} {incr index} {
        set bit [lindex $rising $index]
        set rise [expr {2 * $index}]
        if {[lrange $expected $rise $rise+1] ne [list $bit $bit]
                || [lindex $levels $rise] != $bit
                || [lindex $levels $rise+1] != [lindex $rising $index+1]} { set ok 0 }
    }
    list [llength $levels] [llength $expected] $ok
} -result {256 256 1}

test capture-schedule-detff {a DETFF takes the pattern at both edges} -body {
    lassign [zedet::capture::schedule {rise fall}] levels expected
    list [expr {$levels eq [zedet::capture::pattern]}] [expr {$expected eq $levels}]
} -result {1 1}

test capture-schedule-unknown {edges other than both or rising only are an error} -body {
    zedet::capture::schedule {fall}
} -returnCodes error -result {capture: capturing edges "fall" are neither {rise fall} nor {rise}}

test capture-run-single-good {a flop that takes only rising edges passes as a single-edge cell} -body {
    set folder [file join $work single_good]
    write_run $folder $single_levels [run_q $single_expected]
    with_log $folder good
    lrange [figures [zedet::capture::judge_run $folder $single_levels 1.8 $single_expected]] 0 2
} -result {0 0 0}

test capture-run-single-falling {a flop that also takes falling edges fails them as a single-edge cell} -body {
    set folder [file join $work single_falling]
    write_run $folder $single_levels [run_q $single_levels]
    with_log $folder good
    figures [zedet::capture::judge_run $folder $single_levels 1.8 $single_expected]
} -result {2 1 0 {{1 rise early} {4 fall wrong} {5 rise early}}}

test capture-run-expected-length {expected bits that do not match the edges are an error} -body {
    set folder [file join $work single_good]
    zedet::capture::judge_run $folder $single_levels 1.8 [lrange $single_expected 1 end]
} -returnCodes error -result {capture: 7 expected bits for 8 edges}

test capture-edges-unknown {a cell that is not a known flip-flop is an error} -body {
    zedet::capture::edges_of nokit_cell
} -returnCodes error -match glob -result {capture: nokit_cell is not a known flip-flop (known: *)}

test capture-netlists-missing {a second cell with no extracted netlist is an error} -setup {
    set saved [pwd]
    cd $work
    set ::env(SIGNOFF_NETLIST) [file join $work own.spice]
    close [open own.spice w]
} -body {
    zedet::capture::netlists {own_cell other_cell}
} -cleanup {
    cd $saved
    restore_env
} -returnCodes error -result {capture: no extracted netlist of other_cell at build/extracted/other_cell.spice}

test capture-netlists-stale {a second cell's netlist older than its layout is an error} -setup {
    set saved [pwd]
    set ::env(SIGNOFF_NETLIST) [file join $work own.spice]
    cd $work
    file mkdir build/extracted build/gds
    close [open build/extracted/other_cell.spice w]
    file mtime build/extracted/other_cell.spice [expr {[clock seconds] - 10}]
    close [open build/gds/other_cell.gds w]
} -body {
    zedet::capture::netlists {own_cell other_cell}
} -cleanup {
    cd $saved
    restore_env
} -returnCodes error -result {capture: build/extracted/other_cell.spice is older than build/gds/other_cell.gds; run signoff extract}

test capture-netlists-fresh {a netlist newer than its layout is read from build/extracted} -setup {
    set saved [pwd]
    set ::env(SIGNOFF_NETLIST) [file join $work own.spice]
    cd $work
    file mtime build/extracted/other_cell.spice [expr {[clock seconds] + 10}]
} -body {
    set paths [zedet::capture::netlists {own_cell other_cell}]
    list [file tail [dict get $paths own_cell]] [file tail [dict get $paths other_cell]]
} -cleanup {
    cd $saved
    restore_env
} -result {own.spice other_cell.spice}

test capture-main-repeated {a cell named twice is an error} -setup {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        set ::env($name) x
    }
} -body {
    zedet::capture::main {cell_a cell_a}
} -cleanup {
    restore_env
} -returnCodes error -result {capture: the cells "cell_a cell_a" are not a list of distinct names}

cleanupTests
