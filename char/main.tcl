# Command line of the characterisation: sweep, check, doc, clkq, characterise, characterise-leaf, char-doc, capture and overlap

lappend auto_path [file dirname [file normalize [info script]]]
package require zedet::char
package require zedet::clkq
package require zedet::leaf
package require zedet::capture
package require zedet::overlap

proc usage {} {
    puts stderr "usage: tclsh char/main.tcl sweep --target NAME --gates CELLS CORNER ...\n\
       tclsh char/main.tcl check --gates CELLS\n\
       tclsh char/main.tcl doc\n\
       tclsh char/main.tcl clkq CELL CORNER ...\n\
       tclsh char/main.tcl characterise CELL ... CORNER ...\n\
       tclsh char/main.tcl characterise-leaf CELL ... CORNER ...\n\
       tclsh char/main.tcl char-doc OUT COMMIT CELL ... CORNER ...\n\
       tclsh char/main.tcl capture CELL... (as a signoff command bench)\n\
       tclsh char/main.tcl overlap CELL CORNER ..."
    exit 2
}

# Arguments that name a corner are corners, the rest cells
proc cells_and_corners {arguments} {
    set cells {}
    set corners {}
    foreach argument $arguments {
        if {[catch {zedet::char::corner_get $argument vdd}]} {
            lappend cells $argument
        } else {
            lappend corners $argument
        }
    }
    if {[llength $cells] == 0 || [llength $corners] == 0} usage
    list $cells $corners
}

set arguments $argv
set command [lindex $arguments 0]
set arguments [lrange $arguments 1 end]
set options [dict create --target "" --gates [zedet::char::gate_names]]
while {[string match --* [lindex $arguments 0]]} {
    set name [lindex $arguments 0]
    if {![dict exists $options $name] || [llength $arguments] < 2} usage
    dict set options $name [lindex $arguments 1]
    set arguments [lrange $arguments 2 end]
}

set started [clock milliseconds]
set failed [catch {
    switch -- $command {
        sweep {
            if {[dict get $options --target] eq "" || [llength $arguments] == 0} usage
            zedet::char::run_sweep [dict get $options --target] $arguments [dict get $options --gates]
        }
        check {
            zedet::char::run_check [dict get $options --gates]
        }
        doc {
            zedet::char::write_doc
        }
        clkq {
            if {[llength $arguments] < 2} usage
            zedet::clkq::run [lindex $arguments 0] [lrange $arguments 1 end]
        }
        characterise {
            lassign [cells_and_corners $arguments] cells corners
            zedet::char::characterise $cells $corners "tclsh char/main.tcl characterise [join $arguments]"
        }
        characterise-leaf {
            lassign [cells_and_corners $arguments] cells corners
            zedet::leaf::run $cells $corners
        }
        char-doc {
            if {[llength $arguments] < 3} usage
            lassign $arguments out commit
            lassign [cells_and_corners [lrange $arguments 2 end]] cells corners
            zedet::char::write_char_doc $out $cells $corners build/char/results $commit
        }
        overlap {
            if {[llength $arguments] < 2} usage
            zedet::overlap::run [lindex $arguments 0] [lrange $arguments 1 end]
        }
        capture {
            if {[llength $arguments] < 1} usage
            zedet::capture::main $arguments
        }
        default usage
    }
} message]
if {$failed} {
    puts stderr "char: $message"
    exit 1
}
puts [format "char %s: %.1f s" $command [expr {([clock milliseconds] - $started) / 1000.0}]]
