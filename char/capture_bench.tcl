# Capture bench of a DETFF over a fixed pseudo-random pattern, run by signoff

package require zedet::char

namespace eval ::zedet::capture {
    namespace path ::zedet::char

    # One bit per clock edge, half_ns apart. D moves halfway between edges.
    # The pattern is one full period of PRBS7 (x^7 + x^6 + 1) from the register
    # state seed, which holds a run of seven ones, a run of six zeros and
    # alternating stretches, so opposite and equal bits meet both clock edges.
    # Two lead edges set the stored bit and are not judged.
    variable bench [dict create \
        half_ns     2.5 \
        load_fF     10 \
        ramp_ps     100 \
        step_ps     1 \
        max_step_ps 5 \
        seed        0x7f \
        length      127 \
        lead        {1 0} \
    ]
    variable shaper sky130_fd_sc_hd__inv_1
    variable data_file capture.data
}

proc ::zedet::capture::bench_get {key} {
    variable bench
    return [dict get $bench $key]
}

# Pattern

proc ::zedet::capture::prbs7 {seed length} {
    if {![string is integer -strict $seed] || $seed <= 0 || $seed > 0x7f} {
        error "capture: PRBS7 seed \"$seed\" is not a nonzero 7-bit state"
    }
    set state $seed
    set bits {}
    for {set index 0} {$index < $length} {incr index} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Bits of every edge, lead edges first
proc ::zedet::capture::pattern {} {
    return [concat [bench_get lead] [prbs7 [bench_get seed] [bench_get length]]]
}

# Level of D at every clock edge and the bit Q must hold after it, as
# {levels expected}. A DETFF takes the pattern's bit at each edge. A rising-edge
# flip-flop takes one pattern bit per period, and D moves to the next bit
# between the rising and the falling edge, so at each falling edge D is
# already the next bit while Q must keep the one taken at the rise.
proc ::zedet::capture::schedule {edges} {
    switch -- $edges {
        {rise fall} {
            set bits [pattern]
            return [list $bits $bits]
        }
        {rise} {
            set rising [concat [lindex [bench_get lead] 0] [prbs7 [bench_get seed] [bench_get length]]]
            set levels {}
            set expected {}
            set count [llength $rising]
            for {set index 0} {$index < $count} {incr index} {
                set bit [lindex $rising $index]
                set next [expr {$index + 1 < $count ? [lindex $rising $index+1] : $bit}]
                lappend levels $bit $next
                lappend expected $bit $bit
            }
            return [list $levels $expected]
        }
        default {
            error "capture: capturing edges \"$edges\" are neither {rise fall} nor {rise}"
        }
    }
}

# Longest run of equal bits and the count of each kind of judged edge, keyed
# by edge and by the new bit taken (0 or 1) or the bit kept
proc ::zedet::capture::coverage {bits lead} {
    set kinds [dict create rise,0 0 rise,1 0 rise,kept 0 fall,0 0 fall,1 0 fall,kept 0]
    set longest 1
    set run 1
    for {set index $lead} {$index < [llength $bits]} {incr index} {
        set edge [expr {$index % 2 == 0 ? "rise" : "fall"}]
        set same [expr {[lindex $bits $index] == [lindex $bits $index-1]}]
        dict incr kinds $edge,[expr {$same ? "kept" : [lindex $bits $index]}]
        set run [expr {$same ? $run + 1 : 1}]
        if {$run > $longest} { set longest $run }
    }
    return [dict create longest $longest kinds $kinds]
}

# Deck

# Times past 100 ns need more digits than format_time gives, or the ramp ends meet.
proc ::zedet::capture::ns {nanoseconds} {
    return [format %.5fn $nanoseconds]
}

# Edge n (from 1) of the clock at the source is at n half-periods, and the
# shaper inverts it, so the DUT's CLK rises at odd edges.
proc ::zedet::capture::sources {bits} {
    set half [bench_get half_ns]
    set ramp [expr {[bench_get ramp_ps] / 1000.0}]
    set clock [list 0 {{vdd}}]
    set data [list 0 [expr {[lindex $bits 0] ? 0 : "{vdd}"}]]
    set count [llength $bits]
    for {set index 1} {$index <= $count} {incr index} {
        set centre [expr {$index * $half}]
        set from [expr {$index % 2 ? "{vdd}" : 0}]
        set to [expr {$index % 2 ? 0 : "{vdd}"}]
        lappend clock [ns [expr {$centre - $ramp / 2}]] $from \
            [ns [expr {$centre + $ramp / 2}]] $to
        if {$index < $count} {
            set old [lindex $bits $index-1]
            set new [lindex $bits $index]
            if {$new != $old} {
                set middle [expr {$centre + $half / 2}]
                lappend data [ns [expr {$middle - $ramp / 2}]] [expr {$old ? 0 : "{vdd}"}] \
                    [ns [expr {$middle + $ramp / 2}]] [expr {$new ? 0 : "{vdd}"}]
            }
        }
    }
    return [list "pwl([join $clock { }])" "pwl([join $data { }])"]
}

proc ::zedet::capture::connect {ports nodes cell} {
    set connections {}
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            error "capture: port $port of $cell has no connection"
        }
        lappend connections [dict get $nodes $port]
    }
    return $connections
}

proc ::zedet::capture::stop_ns {bits} {
    return [expr {([llength $bits] + 1) * [bench_get half_ns]}]
}

proc ::zedet::capture::deck {cell header netlist shaper_netlist bits} {
    variable shaper
    variable data_file
    lassign [sources $bits] clock data
    set rails {VGND 0 VNB 0 VPB vdd VPWR vdd}
    set shaper_ports [subckt_ports $shaper_netlist $shaper]
    set cell_ports [subckt_ports $netlist $cell]

    set lines [list "* zedet capture bench $cell" ".include $header" ".include $netlist" \
        ".include $shaper_netlist" "" "Vpwr vdd 0 {vdd}" "Vck ck_in 0 $clock" "Vd d_in 0 $data"]
    lappend lines "Xck [connect $shaper_ports [dict merge $rails {A ck_in Y clk}] $shaper] $shaper"
    lappend lines "Xd [connect $shaper_ports [dict merge $rails {A d_in Y d}] $shaper] $shaper"
    lappend lines "Xdut [connect $cell_ports [dict merge $rails {CLK clk D d Q q}] $cell] $cell"
    lappend lines "Cq q 0 [bench_get load_fF]f" ""
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "echo \"zedet capture step tran\"" \
        "tran [bench_get step_ps]p [ns [stop_ns $bits]] 0 [bench_get max_step_ps]p" \
        "wrdata $data_file v(clk) v(d) v(q)" "echo \"zedet end\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Judgement

# Times of the crossings of half VDD, each as {time rise|fall}
proc ::zedet::capture::crossings {times levels vdd} {
    set half [expr {$vdd / 2.0}]
    set found {}
    set t0 [lindex $times 0]
    set l0 [lindex $levels 0]
    foreach t1 [lrange $times 1 end] l1 [lrange $levels 1 end] {
        if {($l0 < $half) != ($l1 < $half)} {
            set time [expr {$t0 + ($t1 - $t0) * ($half - $l0) / ($l1 - $l0)}]
            lappend found [list $time [expr {$l1 >= $half ? "rise" : "fall"}]]
        }
        set t0 $t1
        set l0 $l1
    }
    return $found
}

# Figures of one run from its folder: the log must have ended, and CLK and D
# at the cell's pins must be what the pattern asks, or the run is void. bits
# are D's levels at the edges and expected the bits Q must take, the same
# list for a DETFF.
proc ::zedet::capture::judge_run {folder bits vdd {expected ""}} {
    if {$expected eq ""} { set expected $bits }
    if {[llength $expected] != [llength $bits]} {
        error "capture: [llength $expected] expected bits for [llength $bits] edges"
    }
    variable data_file
    read_log [file join $folder ngspice.log]
    set samples [read_samples [file join $folder $data_file]]
    foreach name {v(clk) v(d) v(q)} {
        if {![dict exists $samples $name]} {
            error "capture: waveform file [file join $folder $data_file] has no $name"
        }
    }
    set times [lmap time [dict get $samples time] { expr {$time * 1e9} }]
    set stop [stop_ns $bits]
    if {[lindex $times end] < $stop - 1e-6} {
        error "capture: waveform file [file join $folder $data_file] ends at\
            [format %.3f [lindex $times end]] ns, before $stop ns"
    }

    set edges [crossings $times [dict get $samples v(clk)] $vdd]
    if {[llength $edges] != [llength $bits]} {
        error "capture: CLK has [llength $edges] edges at the cell, not [llength $bits]"
    }
    set lead [llength [bench_get lead]]
    set judged {}
    set index 0
    foreach edge $edges bit $bits taken $expected {
        lassign $edge time sense
        if {$sense ne [expr {$index % 2 == 0 ? "rise" : "fall"}]} {
            error "capture: CLK edge [expr {$index + 1}] at [format %.3f $time] ns is a $sense"
        }
        if {![in_band [sample_at $times [dict get $samples v(d)] $time] $bit $vdd]} {
            error "capture: D is not at $bit at CLK edge [expr {$index + 1}] ([format %.3f $time] ns)"
        }
        if {$index >= $lead} { lappend judged [list $time $sense $taken] }
        incr index
    }
    # ngspice can end a femtosecond short of the stop time it was given
    set until [expr {min($stop, [lindex $times end])}]
    return [capture_count $times [dict get $samples v(q)] $judged [lindex $expected $lead-1] $until $vdd]
}

# Netlist of each cell. signoff gives the bench's own cell only, so the others
# are read from build/extracted, where signoff extract writes the same netlist,
# and must be newer than their layout.
proc ::zedet::capture::netlists {cells} {
    set paths [dict create [lindex $cells 0] $::env(SIGNOFF_NETLIST)]
    foreach cell [lrange $cells 1 end] {
        set path [file join build extracted $cell.spice]
        set layout [file join build gds $cell.gds]
        if {![file readable $path]} {
            error "capture: no extracted netlist of $cell at $path"
        }
        if {[file exists $layout] && [file mtime $layout] > [file mtime $path]} {
            error "capture: $path is older than $layout; run signoff extract"
        }
        dict set paths $cell [file normalize $path]
    }
    if {![file readable [dict get $paths [lindex $cells 0]]]} {
        error "capture: no netlist of [lindex $cells 0] at [dict get $paths [lindex $cells 0]]"
    }
    return $paths
}

# Capturing edges of a cell, from the flip-flop registry
proc ::zedet::capture::edges_of {cell} {
    set cells $::zedet::char::detff::cells
    if {![dict exists $cells $cell edges]} {
        error "capture: $cell is not a known flip-flop (known: [join [dict keys $cells] {, }])"
    }
    return [dict get $cells $cell edges]
}

# Signoff's command bench: one ngspice process per cell in its own folder
# under SIGNOFF_DIR at the corner that signoff set, all run at once. Each cell
# prints its own line and the three figures are the sums over the cells.
proc ::zedet::capture::main {cells} {
    variable shaper
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "capture: $name is not set (signoff runs this bench)"
        }
    }
    if {[llength $cells] == 0 || [llength [lsort -unique $cells]] != [llength $cells]} {
        error "capture: the cells \"$cells\" are not a list of distinct names"
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "capture: SIGNOFF_VDD \"$vdd\" is not a positive number"
    }
    set corner $::env(SIGNOFF_CORNER)
    set shaper_netlist [file normalize [netlist_path $shaper]]
    require_netlists [list $shaper]
    set paths [netlists $cells]

    set runs [dict create]
    foreach cell $cells {
        lassign [schedule [edges_of $cell]] levels expected
        set folder [file join $::env(SIGNOFF_DIR) $cell]
        file mkdir $folder
        set channel [open [file join $folder run.sp] w]
        puts -nonewline $channel [deck $cell $::env(SIGNOFF_HEADER) [dict get $paths $cell] \
            $shaper_netlist $levels]
        close $channel
        set channel [open [file join $folder .spiceinit] w]
        foreach line [split [string trim $::zedet::char::spiceinit] \n] {
            puts $channel [string trim $line]
        }
        close $channel
        dict set runs $folder [list $cell $levels $expected]
    }

    set done [run_pool [dict keys $runs] [llength $cells]]
    set totals [dict create rising_errors 0 falling_errors 0 glitch_errors 0]
    dict for {folder run} $runs {
        lassign $run cell levels expected
        set status [dict get $done $folder status]
        if {$status ne "ok"} {
            catch {read_log [file join $folder ngspice.log]} message
            error "capture: $cell: $status ($message)"
        }
        set figures [judge_run $folder $levels $vdd $expected]
        foreach failure [dict get $figures failures] {
            lassign $failure number edge reason at
            puts [format "capture %s %s: edge %d (%s) %s at %.3f ns" $corner $cell $number $edge $reason $at]
        }
        puts [format "capture %s %s: rising_errors %d, falling_errors %d, glitch_errors %d,\
            %d judged edges, ngspice %.1f s" $corner $cell [dict get $figures rising_errors] \
            [dict get $figures falling_errors] [dict get $figures glitch_errors] \
            [expr {[llength $levels] - [llength [bench_get lead]]}] [dict get $done $folder seconds]]
        foreach name [dict keys $totals] {
            dict incr totals $name [dict get $figures $name]
        }
    }
    dict for {name value} $totals {
        puts "$name = $value"
    }
}

package provide zedet::capture 0.1
