package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here faults capture_one_corner.tcl]
set logs [file join $here cases capture_one_corner]

# Figures

test one-corner-figures {each cell's line and the sums are read} -body {
    set figures [bench_figures ss_125C_1v60 $logs]
    list [dict keys $figures] [dict get $figures cell_b] [dict get $figures "" falling_errors]
} -result {{cell_a cell_b {}} {rising_errors 2 falling_errors 0 glitch_errors 1} 1}

test one-corner-figures-missing {a corner with no log has no figures} -body {
    bench_figures ff_n40C_1v95 $logs
} -result {}

test one-corner-figures-garbled {a cell line that does not parse leaves no cell, so no figures} -body {
    bench_figures garbled $logs
} -result {}

test one-corner-figures-unequal {sums that differ from the cells' lines are no figures} -body {
    bench_figures unequal $logs
} -result {}

# Verdict

proc outcome {args} {
    set outcome [dict create]
    foreach {cell verdicts} $args {
        foreach corner_name $::corners verdict $verdicts {
            dict set outcome $cell $corner_name $verdict
        }
    }
    return $outcome
}

test one-corner-every {every cell capturing at every corner passes} -body {
    verdict [outcome cell_a {captures captures captures} cell_b {captures captures captures}]
} -result every

test one-corner-ss-alone {every cell missing at ss alone is the fault's catch} -body {
    verdict [outcome cell_a {misses captures captures} cell_b {misses captures captures}]
} -result ss_alone

test one-corner-tt-too {a cell that also misses at tt breaks it, in either order of cells} -body {
    list [verdict [outcome cell_a {misses captures captures} cell_b {misses misses captures}]] \
        [verdict [outcome cell_b {misses misses captures} cell_a {misses captures captures}]]
} -result {{other {{cell_b (misses, misses, captures)}}} {other {{cell_b (misses, misses, captures)}}}}

test one-corner-one-cell-captures {a cell that captures everywhere while another misses at ss is no catch} -body {
    verdict [outcome cell_a {misses captures captures} cell_b {captures captures captures}]
} -result {other {{cell_b (captures, captures, captures)}}}

test one-corner-ff-alone {a miss at ff alone is not the fault's catch} -body {
    verdict [outcome cell_a {captures captures misses}]
} -result {other {{cell_a (captures, captures, misses)}}}

test one-corner-short {a cell missing a corner is an error} -body {
    verdict [dict create cell_a {ss_125C_1v60 misses tt_027C_1v80 captures}]
} -returnCodes error -result {capture of cell_a did not run at every corner}

test one-corner-none {no cell is an error} -body {
    verdict {}
} -returnCodes error -result {capture ran no cell}

cleanupTests
