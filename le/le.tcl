# Logical-effort sizer (package zedet::le)
#
# A path lists its stages from input to output, each with its gate's logical effort g, parasitic
# delay p, the branching effort at its output node and, if the template sets one, its input
# capacitance at minimum widths. We take PE = G·B·F, give each of the N listed stages the same
# effort EF = PE^(1/N) and size backward from the load with Cin = Cout·g/EF.

package require Tcl 8.6
package provide zedet::le 0.1

namespace eval zedet::le {
    variable path_keys {cin cout stages pin}
    variable stage_keys {gate g p branch cmin}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Numbers

# Each part is read with scan, because expr would take a leading zero (010) as octal.
proc zedet::le::parse_number {text what} {
    variable number_pattern
    set text [string trim $text]
    set parts [split $text /]
    if {[llength $parts] ni {1 2}} {
        error "$what \"$text\" is not a number or a fraction a/b"
    }
    set values {}
    foreach part $parts {
        set part [string trim $part]
        if {![regexp $number_pattern $part] || [scan $part %g value] != 1} {
            error "$what \"$text\" is not a number or a fraction a/b"
        }
        if {abs($value) > 1e300} {
            error "$what \"$text\" is out of range"
        }
        lappend values $value
    }
    if {[llength $values] == 1} {
        return [expr {double([lindex $values 0])}]
    }
    lassign $values top bottom
    if {$bottom == 0} {
        error "$what \"$text\" divides by zero"
    }
    return [expr {double($top) / $bottom}]
}

proc zedet::le::format_number {value} {
    format %.6g $value
}

# Path file

proc zedet::le::read_path {file} {
    if {![file exists $file]} {
        error "path file $file does not exist"
    }
    if {![file isfile $file] || ![file readable $file]} {
        error "path file $file cannot be read"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return [parse_path $text "path file $file"]
}

# Whole-line comments are dropped before the text is read as a dict.
proc zedet::le::parse_path {text {source "path"}} {
    variable path_keys
    set kept {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend kept $line
        }
    }
    set text [join $kept \n]

    if {[string trim $text] eq ""} {
        error "$source is empty"
    }
    if {[catch {dict size $text} size]} {
        error "$source is not a Tcl dict of keys and values ($size)"
    }
    if {[llength $text] != 2 * $size} {
        error "$source gives a key more than once"
    }
    foreach key [dict keys $text] {
        if {$key ni $path_keys} {
            error "$source has unknown key \"$key\" (known: [join $path_keys {, }])"
        }
    }
    foreach key {cin cout stages} {
        if {![dict exists $text $key]} {
            error "$source has no $key"
        }
    }

    set path [dict create pin input]
    if {[dict exists $text pin]} {
        set pin [string trim [dict get $text pin]]
        if {![regexp {^[^\s{}"]+$} $pin]} {
            error "$source has a pin name that is empty or not one word"
        }
        dict set path pin $pin
    }
    foreach key {cin cout} {
        set value [parse_number [dict get $text $key] "$source: $key"]
        if {$value <= 0} {
            error "$source: $key must be above zero, not [dict get $text $key]"
        }
        dict set path $key $value
    }

    set stages {}
    if {[catch {llength [dict get $text stages]} count]} {
        error "$source: stages is not a list ($count)"
    }
    if {$count == 0} {
        error "$source lists no stages"
    }
    set index 0
    foreach stage [dict get $text stages] {
        incr index
        lappend stages [parse_stage $stage "$source: stage $index"]
    }
    dict set path stages $stages
    return $path
}

proc zedet::le::parse_stage {stage where} {
    variable stage_keys
    if {[catch {dict size $stage} size] || [llength $stage] != 2 * $size} {
        error "$where is not a list of keys and values"
    }
    foreach key [dict keys $stage] {
        if {$key ni $stage_keys} {
            error "$where has unknown key \"$key\" (known: [join $stage_keys {, }])"
        }
    }
    foreach key {g p} {
        if {![dict exists $stage $key]} {
            error "$where has no $key"
        }
    }

    set parsed [dict create gate [expr {[dict exists $stage gate] ? [dict get $stage gate] : "gate"}]]
    dict set parsed g [parse_number [dict get $stage g] "$where: g"]
    if {[dict get $parsed g] <= 0} {
        error "$where: g must be above zero, not [dict get $stage g]"
    }
    dict set parsed p [parse_number [dict get $stage p] "$where: p"]
    if {[dict get $parsed p] < 0} {
        error "$where: p must not be negative, not [dict get $stage p]"
    }
    dict set parsed branch 1.0
    if {[dict exists $stage branch]} {
        dict set parsed branch [parse_number [dict get $stage branch] "$where: branch"]
        if {[dict get $parsed branch] < 1} {
            error "$where: branch must be at least 1, not [dict get $stage branch]"
        }
    }
    if {[dict exists $stage cmin]} {
        dict set parsed cmin [parse_number [dict get $stage cmin] "$where: cmin"]
        if {[dict get $parsed cmin] <= 0} {
            error "$where: cmin must be above zero, not [dict get $stage cmin]"
        }
    }
    return $parsed
}

# Efforts

proc zedet::le::logical_effort {path} {
    set G 1.0
    foreach stage [dict get $path stages] {
        set G [expr {$G * [dict get $stage g]}]
    }
    return $G
}

proc zedet::le::branching_effort {path} {
    set B 1.0
    foreach stage [dict get $path stages] {
        set B [expr {$B * [dict get $stage branch]}]
    }
    return $B
}

proc zedet::le::electrical_effort {path} {
    expr {[dict get $path cout] / [dict get $path cin]}
}

proc zedet::le::path_effort {G B F} {
    expr {$G * $B * $F}
}

proc zedet::le::stage_count {path} {
    llength [dict get $path stages]
}

proc zedet::le::check_effort {PE} {
    variable number_pattern
    if {![regexp $number_pattern $PE] || $PE <= 0} {
        error "path effort must be a finite number above zero, not \"$PE\""
    }
}

proc zedet::le::stage_effort {PE N} {
    check_effort $PE
    if {![string is integer -strict $N] || $N < 1} {
        error "stage count must be a whole number of at least 1, not \"$N\""
    }
    expr {pow($PE, 1.0 / $N)}
}

proc zedet::le::input_cap {cout g EF} {
    expr {$cout * $g / $EF}
}

proc zedet::le::path_delay {N EF parasitics} {
    set D [expr {$N * $EF}]
    foreach p $parasitics {
        set D [expr {$D + $p}]
    }
    return $D
}

proc zedet::le::best_stage_count {PE} {
    check_effort $PE
    expr {log($PE) / log(4)}
}

# Output driver chain length, log4 PE rounded half up. log4 PE is a floating-point result that
# need not come out as exactly 3.5 at PE = 128, so we compare PE with the exact boundaries
# 4^(n+1/2) = 2^(2n+1) instead. A driver is never shorter than one stage.
proc zedet::le::driver_stages {PE} {
    check_effort $PE
    set n 0
    while {$PE >= 2.0 ** (2 * $n + 1)} {
        incr n
    }
    expr {max($n, 1)}
}

# Sizing

# Effort of stages 1..count alone when the last of them drives load.
proc zedet::le::front_effort {path count load} {
    set stages [lrange [dict get $path stages] 0 [expr {$count - 1}]]
    set effort [expr {double($load) / [dict get $path cin]}]
    foreach stage $stages {
        set effort [expr {$effort * [dict get $stage g]}]
    }
    foreach stage [lrange $stages 0 end-1] {
        set effort [expr {$effort * [dict get $stage branch]}]
    }
    return $effort
}

proc zedet::le::size {path} {
    set stages [dict get $path stages]
    set count [llength $stages]
    set cin [dict get $path cin]
    set G [logical_effort $path]
    set B [branching_effort $path]
    set F [electrical_effort $path]
    set PE [path_effort $G $B $F]
    set N [stage_count $path]
    set EF [stage_effort $PE $N]
    set parasitics {}
    foreach stage $stages {
        lappend parasitics [dict get $stage p]
    }

    # pin limit
    set first [lindex $stages 0]
    if {[dict exists $first cmin] && [dict get $first cmin] > $cin} {
        error "pin [dict get $path pin] is over its limit: stage 1 ([dict get $first gate])\
            has cin [format_number [dict get $first cmin]] at minimum widths and the pin\
            allows [format_number $cin]"
    }

    # backward sizing
    set effort $EF
    set load [expr {[dict get $path cout] * [dict get [lindex $stages end] branch]}]
    set sizes {}
    set clamps {}
    for {set i [expr {$count - 1}]} {$i > 0} {incr i -1} {
        set stage [lindex $stages $i]
        set size [input_cap $load [dict get $stage g] $effort]
        set branch [dict get [lindex $stages [expr {$i - 1}]] branch]
        if {[dict exists $stage cmin] && $size < [dict get $stage cmin]} {
            # The stages ahead of a clamp now drive a heavier load than planned, so they share
            # their new path effort again. This keeps stage 1 at the path's cin.
            lappend clamps [list [expr {$i + 1}] $size [dict get $stage cmin]]
            set size [dict get $stage cmin]
            set load [expr {$size * $branch}]
            set effort [stage_effort [front_effort $path $i $load] $i]
        } else {
            set load [expr {$size * $branch}]
        }
        set sizes [linsert $sizes 0 $size]
    }
    set sizes [linsert $sizes 0 $cin]

    # delay of the sizes as clamped
    set D_sized 0.0
    for {set i 0} {$i < $count} {incr i} {
        set stage [lindex $stages $i]
        if {$i + 1 < $count} {
            set cout [expr {[lindex $sizes [expr {$i + 1}]] * [dict get $stage branch]}]
        } else {
            set cout [expr {[dict get $path cout] * [dict get $stage branch]}]
        }
        set D_sized [expr {$D_sized + [dict get $stage g] * $cout / [lindex $sizes $i]\
            + [dict get $stage p]}]
    }

    dict create G $G B $B F $F PE $PE N $N EF $EF D [path_delay $N $EF $parasitics] \
        log4_PE [best_stage_count $PE] cins $sizes clamps $clamps D_sized $D_sized
}

# Report lines, name = value, then one line for each clamp.
proc zedet::le::report {result} {
    set lines {}
    foreach name {PE N EF D log4_PE} {
        lappend lines "$name = [format_number [dict get $result $name]]"
    }
    set index 0
    foreach size [dict get $result cins] {
        lappend lines "cin[incr index] = [format_number $size]"
    }
    foreach clamp [dict get $result clamps] {
        lassign $clamp stage from to
        lappend lines "clamp stage $stage cin [format_number $from] -> [format_number $to]"
    }
    if {[llength [dict get $result clamps]] > 0} {
        lappend lines "D_clamped = [format_number [dict get $result D_sized]]"
    }
    join $lines \n
}
