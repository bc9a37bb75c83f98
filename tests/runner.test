package require tcltest 2.5
namespace import tcltest::*

namespace eval runner_test {
    variable here [file dirname [file normalize [info script]]]

    # Runs tests/all.tcl on another test folder; returns its exit status and closing line
    proc run {folder} {
        variable here
        set log [file join [pwd] build runner_$folder.out]
        set status [catch {exec env ZEDET_TEST_LOG=$log tclsh [file join $here all.tcl] \
            -testdir [file join $here cases runner $folder] 2>@1} output]
        set closing [lsearch -all -inline -regexp [split $output \n] {^tcltest: }]
        return [list [expr {$status != 0}] [lindex $closing end]]
    }
}

test runner-file-error {a test file that stops with an error fails the run} -body {
    runner_test::run broken
} -result {1 {tcltest: 1 passed, 0 failed}}

test runner-no-tests {a folder with no test file fails the run} -body {
    runner_test::run empty
} -result {1 {tcltest: 0 passed, 0 failed}}

cleanupTests
