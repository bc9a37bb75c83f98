package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. char]
package require zedet::overlap

set cases [file join $here cases overlap]
set work [makeDirectory overlap_work]

# Helpers

# Samples every step of the two selects, each given as {time_ns level}
# corners joined by straight lines, from 2 to 6 ns around an edge at 4 ns
proc selects {selr self {step 0.001}} {
    set samples {}
    set count [expr {int(round(4.0 / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {2.0 + $index * $step}]
        lappend samples [list [expr {$time * 1e-9}] [level $selr $time] [level $self $time]]
    }
    return $samples
}

proc level {corners time} {
    set previous [lindex $corners 0]
    foreach corner [lrange $corners 1 end] {
        lassign $previous t0 v0
        lassign $corner t1 v1
        if {$time <= $t1} {
            return [expr {$time <= $t0 ? $v0 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $corner
    }
    lindex $previous 1
}

# A rising edge at 4 ns: SELR rises from 4.10 to 4.20 ns (crossing 4.15), SELF
# falls over 100 ps from start_ns (crossing 50 ps later)
proc rising {start_ns} {
    set end [expr {$start_ns + 0.1}]
    selects {{0 0} {4.1 0} {4.2 1.8}} [list {0 1.8} [list $start_ns 1.8] [list $end 0]]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Hand reading: SELR crosses 0.9 V at 4.15 ns and SELF at 4.40 ns, so both
# are above it for 250 ps.

test overlap-hand {the sampled overlap of a hand-read edge is 250 ps} -body {
    lassign [zedet::overlap::window [rising 4.35] 2e-9 6e-9 0.9] both floor
    list [zedet::overlap::ps $both] [format %.3f $floor]
} -result {250.0 1.800}

test overlap-hand-results {the crossings and the samples of the hand-read edge agree} -body {
    dict get [zedet::overlap::results {1 {rise 4.0e-9 4.15e-9 4.40e-9}} [rising 4.35] 1.8] 1
} -result {edge rise clk_on_ps 150.0 clk_off_ps 400.0 overlap_ps 250.0 sampled_ps 250.0 floor_v 1.800}

# Limits

test overlap-one-ps {selects that overlap by 1 ps pass} -body {
    dict get [zedet::overlap::results {1 {rise 4.0e-9 4.15e-9 4.151e-9}} [rising 4.101] 1.8] 1 overlap_ps
} -result 1.0

test overlap-gap-one-ps {selects both below VDD/2 for 1 ps fail} -body {
    zedet::overlap::results {1 {rise 4.0e-9 4.15e-9 4.149e-9}} [rising 4.099] 1.8
} -returnCodes error -match glob -result {overlap: both selects are below VDD/2 at the rise edge 1*}

test overlap-touching {selects that cross VDD/2 together fail} -body {
    zedet::overlap::results {1 {rise 4.0e-9 4.15e-9 4.15e-9}} [rising 4.10] 1.8
} -returnCodes error -match glob -result {overlap: * at the rise edge 1*}

test overlap-disagree {crossings 3 ps from the samples fail} -body {
    zedet::overlap::results {1 {rise 4.0e-9 4.15e-9 4.403e-9}} [rising 4.35] 1.8
} -returnCodes error -result {overlap: at the rise edge 1 the crossings give 253.0 ps and the samples 250.0 ps}

test overlap-agree-2ps {crossings 2 ps from the samples pass} -body {
    dict get [zedet::overlap::results {1 {rise 4.0e-9 4.15e-9 4.402e-9}} [rising 4.35] 1.8] 1 overlap_ps
} -result 252.0

test overlap-falling-edge {at a falling edge SELF turns on and SELR off} -body {
    set samples [selects {{0 1.8} {4.30 1.8} {4.40 0}} {{0 0} {4.1 0} {4.2 1.8}}]
    dict get [zedet::overlap::results {2 {fall 4.0e-9 4.15e-9 4.35e-9}} $samples 1.8] 2
} -result {edge fall clk_on_ps 150.0 clk_off_ps 350.0 overlap_ps 200.0 sampled_ps 200.0 floor_v 1.800}

# Least overlap, in both orders

test overlap-least-first {the least overlap is found when it comes first} -body {
    zedet::overlap::least {1 {edge rise overlap_ps 150.0} 2 {edge fall overlap_ps 90.0}
        3 {edge rise overlap_ps 200.0} 4 {edge fall overlap_ps 120.0}}
} -result {rise 150.0 fall 90.0}

test overlap-least-last {the least overlap is found when it comes last} -body {
    zedet::overlap::least {1 {edge rise overlap_ps 200.0} 2 {edge fall overlap_ps 120.0}
        3 {edge rise overlap_ps 150.0} 4 {edge fall overlap_ps 90.0}}
} -result {rise 150.0 fall 90.0}

test overlap-least-no-fall {results with no falling edge fail} -body {
    zedet::overlap::least {1 {edge rise overlap_ps 200.0}}
} -returnCodes error -result {overlap: no fall edge in the results}

# Inputs

test overlap-samples-missing {a missing waveform file fails} -body {
    zedet::overlap::read_samples [file join $work nowhere.dat]
} -returnCodes error -match glob -result {overlap: no waveform file *nowhere.dat}

test overlap-samples-garbled {a garbled waveform line fails} -body {
    zedet::overlap::read_samples [file join $cases garbled.dat]
} -returnCodes error -match glob -result {overlap: unparsed line * in *garbled.dat}

test overlap-samples-backwards {a waveform whose time goes back fails} -body {
    zedet::overlap::read_samples [file join $cases backwards.dat]
} -returnCodes error -match glob -result {overlap: time 1.999000e-09 in * does not follow 2.000000e-09}

test overlap-samples-empty {an empty waveform file fails} -body {
    zedet::overlap::read_samples [write_text [file join $work empty.dat] ""]
} -returnCodes error -match glob -result {overlap: * holds fewer than two samples}

test overlap-window-empty {an edge window with no samples fails} -body {
    zedet::overlap::window [rising 4.35] 7e-9 8e-9 0.9
} -returnCodes error -result {overlap: fewer than two samples between 7000.0 and 8000.0 ps}

test overlap-log-good {a clean log gives every edge} -body {
    set edges [zedet::overlap::parse_log [file join $cases good.log] tt_027C_1v80]
    list [dict keys $edges] [dict get $edges 2]
} -result {{1 2 3 4 5 6} {fall 8.05e-09 8.40e-09 8.52e-09}}

test overlap-log-no-edge {a log without the fourth edge fails} -body {
    zedet::overlap::parse_log [file join $cases no_edge.log] tt_027C_1v80
} -returnCodes error -match glob -result {overlap: no fall edge 4 in *}

test overlap-log-failed-meas {a crossing that ngspice did not find fails} -body {
    zedet::overlap::parse_log [file join $cases failed_meas.log] tt_027C_1v80
} -returnCodes error -match glob -result {*edge 3 rise 1.205e-08 failed 1.247e-08*}

test overlap-log-garbled-time {a crossing time that is no number fails} -body {
    set text [string map {{8.40e-09} {8.40e-0x}} [read_text [file join $cases good.log]]]
    zedet::overlap::parse_log [write_text [file join $work garbled.log] $text] tt_027C_1v80
} -returnCodes error -match glob -result {overlap: edge 2 of * has no crossing time in *}

test overlap-log-other-corner {a log of another corner fails} -body {
    zedet::overlap::parse_log [file join $cases good.log] ss_125C_1v60
} -returnCodes error -match glob -result {overlap: unparsed line "tt_027C_1v80 edge 1 *}

test overlap-log-missing {a missing log fails} -body {
    zedet::overlap::parse_log [file join $work nowhere.log] tt_027C_1v80
} -returnCodes error -match glob -result {*nowhere.log*}

test overlap-unknown-cell {a cell with no select nets fails} -body {
    zedet::overlap::selects_of zedet_sc_hd__detff_tg_1
} -returnCodes error -result {overlap: zedet_sc_hd__detff_tg_1 has no select nets (known: zedet_sc_hd__detff_aoi_1)}

test overlap-deck {the deck drives CLK low first and times both selects at each edge} -body {
    set folder [zedet::overlap::write_deck [file join $work deck] tt_027C_1v80 zedet_sc_hd__detff_aoi_1]
    set channel [open [file join $folder run.sp]]
    set text [read $channel]
    close $channel
    list [regexp {meas tran e1on when v\(xdut.selr\)=0.9 rise=1 td=2n} $text] \
        [regexp {meas tran e2on when v\(xdut.self\)=0.9 rise=1 td=6n} $text] \
        [regexp {meas tran e2off when v\(xdut.selr\)=0.9 fall=1 td=6n} $text] \
        [regexp {wrdata selects.dat v\(xdut.selr\) v\(xdut.self\)} $text]
} -result {1 1 1 1}

cleanupTests
