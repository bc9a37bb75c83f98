# ngspice runs: run folders, a pool of batch processes, and the log reader

namespace eval ::zedet::char {
    variable spiceinit {
        set ngbehavior=hsa
        set ng_nomodcheck
        set num_threads=1
    }

    # Any of these in a log fails the run, whatever the exit status says.
    variable fatal {
        {(?i)\merror\M}
        {(?i)timestep too small}
        {(?i)\mfailed\M}
        {(?i)\maborted\M}
        {(?i)simulation interrupted}
        {(?i)no such vector}
        {(?i)singular matrix}
    }
}

proc ::zedet::char::run_folder {folder} {
    variable spiceinit
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    foreach line [split [string trim $spiceinit] \n] {
        puts $channel [string trim $line]
    }
    close $channel
    return $folder
}

# Run each folder's run.sp in its own batch ngspice, at most $width at once
proc ::zedet::char::run_pool {folders {width 0}} {
    variable pool
    if {$width <= 0} { set width [processor_count] }
    set pool [dict create waiting $folders running 0 width $width done {}]
    pool_fill
    while {[dict get $pool running] > 0} {
        vwait ::zedet::char::pool
    }
    set done [dict get $pool done]
    unset pool
    return $done
}

proc ::zedet::char::processor_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc ::zedet::char::pool_fill {} {
    variable pool
    while {[dict get $pool running] < [dict get $pool width]
            && [llength [dict get $pool waiting]] > 0} {
        set folder [lindex [dict get $pool waiting] 0]
        dict set pool waiting [lrange [dict get $pool waiting] 1 end]
        set log [open [file join $folder ngspice.log] w]
        set here [pwd]
        cd $folder
        set failed [catch {open |[list ngspice -b run.sp 2>@1] r} channel]
        cd $here
        if {$failed} {
            close $log
            dict set pool done $folder [list status "could not start ngspice: $channel" seconds 0]
            continue
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ::zedet::char::pool_read $channel $log $folder [clock milliseconds]]
        dict incr pool running
    }
}

proc ::zedet::char::pool_read {channel log folder started} {
    variable pool
    puts -nonewline $log [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "ngspice exited with an error: [lindex [split $message \n] 0]"
    }
    close $log
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set pool done $folder [list status $status seconds $seconds]
    dict incr pool running -1
    pool_fill
}

# The zedet lines of a finished run, as lists of words
proc ::zedet::char::read_log {path} {
    variable fatal
    set folder [file dirname $path]
    if {![file exists $path]} {
        error "ngspice run in $folder: no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "ngspice run in $folder: empty log $path"
    }

    set lines {}
    set ended 0
    foreach line [split $text \n] {
        foreach pattern $fatal {
            if {[regexp $pattern $line]} {
                error "ngspice run in $folder failed: [string trim $line]"
            }
        }
        if {![regexp {^zedet\s} $line]} continue
        if {[catch {llength $line}]} {
            error "ngspice run in $folder: unparsed line \"$line\""
        }
        if {[string trim $line] eq "zedet end"} {
            set ended 1
        } else {
            lappend lines [lrange $line 1 end]
        }
    }
    if {!$ended} {
        error "ngspice run in $folder stopped before its last command"
    }
    return $lines
}
