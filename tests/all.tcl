# Runs every tests/*.test in one process. A failing case named in tests/misses
# is reported as a listed miss and does not fail the run.

package require tcltest 2.5

set ::all_here [file dirname [file normalize [info script]]]
set ::all_log [file join [pwd] build tests.out]
if {[info exists ::env(ZEDET_TEST_LOG)]} {
    set ::all_log $::env(ZEDET_TEST_LOG)
}
file mkdir [file dirname $::all_log]
file delete $::all_log

# Scratch files of the suites go under build, never into the checkout
set ::all_scratch [file join [pwd] build tcltest]
file mkdir $::all_scratch
tcltest::configure -testdir $::all_here -tmpdir $::all_scratch -singleproc 1 \
    -verbose {start pass fail error} -outfile $::all_log {*}$argv
tcltest::runAllTests

set text [read [set in [open $::all_log]]][close $in]
puts -nonewline $text

# listed misses
set listed {}
set misses_file [file join $::all_here misses]
if {[file exists $misses_file]} {
    foreach line [split [read [set in [open $misses_file]]][close $in] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend listed [lindex $line 0]
    }
}

# tcltest can echo a result line twice, so cases are counted by name
set passed [llength [lsort -unique [regexp -all -inline -line {^\+\+\+\+ \S+ PASSED} $text]]]
set failed {}
foreach {all name} [regexp -all -inline -line {^==== (\S+) .*FAILED} $text] {
    lappend failed $name
}
set failed [lsort -unique $failed]
set unlisted {}
set missed {}
foreach name $failed {
    if {$name in $listed} { lappend missed $name } else { lappend unlisted $name }
}
foreach name $listed {
    if {$name ni $failed} { puts "listed miss now passes: $name" }
}
foreach name $missed { puts "listed miss: $name" }
foreach name $unlisted { puts "FAILED: $name" }
if {[regexp -line {^Test files exiting with errors:} $text] || [regexp -line {^Test file error:} $text]
        || [regexp {Error in \S+\.test} $text]} {
    puts "a test file stopped with an error"
    lappend unlisted file-error
}
if {$passed + [llength $failed] == 0} {
    puts "no test case ran"
    lappend unlisted no-tests
}
puts "tcltest: $passed passed, [llength $failed] failed"
exit [expr {[llength $unlisted] > 0}]
