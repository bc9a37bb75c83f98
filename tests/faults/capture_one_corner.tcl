# Capture bench at each study corner through signoff sim; fails with its verdict
# line only when ss_125C_1v60 alone misses for every cell of the bench, and
# passes when every corner captures

set corners {ss_125C_1v60 tt_027C_1v80 ff_n40C_1v95}
set config signoff/cells.toml
set names {rising_errors falling_errors glitch_errors}

# Each cell's figures of a finished corner as a dict, and the summed figures
# under the key "", or "" when a line is missing or garbled
proc bench_figures {corner_name {root build/signoff/cells.sim.capture}} {
    set path [file join $root spec capture $corner_name command.log]
    if {![file readable $path]} { return "" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures [dict create]
    set sums [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(rising_errors|falling_errors|glitch_errors) = (\d+)$} $line -> name value]} {
            dict set sums $name $value
        } elseif {[regexp {^capture (\S+) (\S+): rising_errors (\d+), falling_errors (\d+), glitch_errors (\d+),} \
                $line -> corner cell rising falling glitch]} {
            if {$corner ne $corner_name} { return "" }
            dict set figures $cell [dict create rising_errors $rising falling_errors $falling glitch_errors $glitch]
        }
    }
    if {[dict size $sums] != 3 || [dict size $figures] == 0} { return "" }
    foreach name $::names {
        set total 0
        dict for {cell values} $figures { incr total [dict get $values $name] }
        if {$total != [dict get $sums $name]} { return "" }
    }
    dict set figures "" $sums
    return $figures
}

proc errors {values} {
    return [tcl::mathop::+ {*}[dict values $values]]
}

# Verdict over every cell: "every" when all corners capture, "ss_alone" when
# each cell misses at ss_125C_1v60 and captures at the other two, else
# "other" with the cells that break the pattern
proc verdict {outcome} {
    set every_corner 1
    set ss_alone 1
    set others {}
    dict for {cell corner_outcomes} $outcome {
        if {[dict size $corner_outcomes] != [llength $::corners]} {
            error "capture of $cell did not run at every corner"
        }
        set verdicts [lmap corner_name $::corners { dict get $corner_outcomes $corner_name }]
        if {$verdicts ne {captures captures captures}} { set every_corner 0 }
        if {$verdicts ne {misses captures captures}} {
            set ss_alone 0
            lappend others "$cell ([join $verdicts {, }])"
        }
    }
    if {[dict size $outcome] == 0} { error "capture ran no cell" }
    if {$every_corner} { return every }
    if {$ss_alone} { return ss_alone }
    return [list other $others]
}

proc main {} {
    global corners config
    set outcome [dict create]
    foreach corner_name $corners {
        set started [clock milliseconds]
        set status [catch {exec signoff sim $config capture --corner $corner_name 2>@1} output]
        set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        set figures [bench_figures $corner_name]
        if {$figures eq ""} {
            puts $output
            puts "capture at $corner_name printed no figures or figures that do not add up, so the outcome is undecided"
            exit 1
        }
        set total [errors [dict get $figures ""]]
        if {($status == 0) != ($total == 0)} {
            puts $output
            puts "capture at $corner_name: signoff sim status and the bench's $total errors disagree"
            exit 1
        }
        dict for {cell values} $figures {
            if {$cell eq ""} continue
            dict set outcome $cell $corner_name [expr {[errors $values] == 0 ? "captures" : "misses"}]
            puts [format "capture %s %s: %s (%s)" $corner_name $cell [dict get $outcome $cell $corner_name] \
                [join [lmap {name value} $values { string cat $name " " $value }] {, }]]
        }
        puts [format "capture %s: %.1f s" $corner_name $seconds]
    }

    set result [verdict $outcome]
    if {$result eq "every"} {
        puts "capture passes at every corner"
        exit 0
    }
    if {$result eq "ss_alone"} {
        puts "capture misses at ss_125C_1v60 alone"
    } else {
        puts "capture is not a miss at ss_125C_1v60 alone for [join [lindex $result 1] {; }]"
    }
    exit 1
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts $message
        exit 1
    }
}
