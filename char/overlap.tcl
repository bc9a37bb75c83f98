# Select-overlap bench of Topology C: how long both AOI22 selects stay above VDD/2 at each clock
# edge, and that they are never both below it

package require zedet::char

namespace eval ::zedet::overlap {
    namespace path ::zedet::char

    variable run_root build/char/overlap
    variable result_root build/overlap
    variable shaper sky130_fd_sc_hd__inv_1

    # Clock edges are phase_ns apart, rising at odd phases. Each edge is judged
    # over half a phase either side. The ngspice crossings must agree with the
    # sampled waveform within agree_ps, because both read one transient.
    variable bench [dict create \
        phase_ns  4.0 \
        edges     6 \
        load_fF   10 \
        step_ps   1 \
        max_step_ps 2 \
        agree_ps  2.0 \
    ]

    # The select that turns on at each edge, then the one that turns off
    variable selects [dict create \
        zedet_sc_hd__detff_aoi_1 {rise {selr self} fall {self selr}} \
    ]
}

proc ::zedet::overlap::bench_get {key} {
    variable bench
    dict get $bench $key
}

proc ::zedet::overlap::selects_of {cell} {
    variable selects
    if {![dict exists $selects $cell]} {
        error "overlap: $cell has no select nets (known: [join [dict keys $selects] {, }])"
    }
    dict get $selects $cell
}

# Edge at clock edge k (1 is the first rising edge) and its time in ns
proc ::zedet::overlap::edge_list {} {
    set phase [bench_get phase_ns]
    set list {}
    for {set k 1} {$k <= [bench_get edges]} {incr k} {
        lappend list [list $k [expr {$k % 2 ? "rise" : "fall"}] [expr {$k * $phase}]]
    }
    return $list
}

# Deck

proc ::zedet::overlap::circuit {corner_name cell folder} {
    variable shaper
    set lines [list "zedet select overlap $cell $corner_name"]
    lappend lines ".lib [model_library] [corner_get $corner_name process]"
    foreach part [list $shaper $cell] {
        lappend lines ".include [relative_path $folder [netlist_path $part]]"
    }
    lappend lines ".temp [corner_get $corner_name temp]" ".param vdd=[corner_get $corner_name vdd]"
    lappend lines "" "Vdd vdd 0 {vdd}"

    # The shaper inverts, so ck_in high first gives CLK low first.
    set steps [list {0 1}]
    foreach edge [edge_list] {
        lassign $edge k sense at
        lappend steps [list $at [expr {$sense eq "fall"}]]
    }
    lappend lines "Vck ck_in 0 [pwl $steps]" "Vd d_in 0 0"
    set shaper_ports [subckt_ports [netlist_path $shaper] $shaper]
    set rails {VGND 0 VNB 0 VPB vdd VPWR vdd}
    lappend lines "Xck [connect $shaper_ports [dict merge $rails {A ck_in Y clk}]] $shaper"
    lappend lines "Xd [connect $shaper_ports [dict merge $rails {A d_in Y d}]] $shaper"
    set cell_ports [subckt_ports [netlist_path $cell] $cell]
    lappend lines "Xdut [connect $cell_ports [dict merge $rails {CLK clk D d Q q}]] $cell"
    lappend lines "Cq q 0 [bench_get load_fF]f" "" ".end"
    return [join $lines \n]\n
}

proc ::zedet::overlap::connect {ports nodes} {
    lmap port $ports {
        if {![dict exists $nodes $port]} {
            error "overlap: port $port has no connection in the bench"
        }
        dict get $nodes $port
    }
}

proc ::zedet::overlap::write_deck {folder corner_name cell} {
    run_folder $folder
    set channel [open [file join $folder $corner_name.cir] w]
    puts -nonewline $channel [circuit $corner_name $cell $folder]
    close $channel

    set half [format %.4g [expr {[corner_get $corner_name vdd] / 2.0}]]
    set phase [bench_get phase_ns]
    set stop [expr {([bench_get edges] + 0.5) * $phase}]
    set sel [selects_of $cell]
    set control [list "set num_threads=1" "echo \"zedet $corner_name step source\"" \
        "source $corner_name.cir" "save v(clk) v(xdut.selr) v(xdut.self)" \
        "echo \"zedet $corner_name step tran\"" \
        "tran [bench_get step_ps]p [format_time $stop] 0 [bench_get max_step_ps]p"]
    foreach edge [edge_list] {
        lassign $edge k sense at
        lassign [dict get $sel $sense] on off
        set from [format_time [expr {$at - $phase / 2.0}]]
        lappend control "meas tran e${k}clk when v(clk)=$half $sense=1 td=$from" \
            "meas tran e${k}on when v(xdut.$on)=$half rise=1 td=$from" \
            "meas tran e${k}off when v(xdut.$off)=$half fall=1 td=$from" \
            "echo \"zedet $corner_name edge $k $sense \$&e${k}clk \$&e${k}on \$&e${k}off\""
    }
    lappend control "set wr_singlescale" "wrdata selects.dat v(xdut.selr) v(xdut.self)" "echo \"zedet end\""
    write_control_deck $folder "zedet select overlap control" $control
}

# Waveforms

# Samples of the wrdata file as {time selr self}, time rising
proc ::zedet::overlap::read_samples {path} {
    if {![file readable $path]} {
        error "overlap: no waveform file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set samples {}
    set last ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
            error "overlap: unparsed line \"$line\" in $path"
        }
        lassign $line time a b
        if {$last ne "" && $time <= $last} {
            error "overlap: time $time in $path does not follow $last"
        }
        set last $time
        lappend samples [list $time $a $b]
    }
    if {[llength $samples] < 2} {
        error "overlap: $path holds fewer than two samples"
    }
    return $samples
}

# Time within [from, to] in seconds during which both selects are above half,
# by linear interpolation between samples, and the lowest of the higher select
proc ::zedet::overlap::window {samples from to half} {
    set both 0.0
    set floor ""
    set seen 0
    set previous ""
    foreach sample $samples {
        lassign $sample time a b
        if {$time < $from} {
            set previous $sample
            continue
        }
        if {$time > $to} break
        incr seen
        set higher [expr {max($a, $b)}]
        if {$floor eq "" || $higher < $floor} {
            set floor $higher
        }
        if {$previous ne "" && [lindex $previous 0] >= $from} {
            set both [expr {$both + [above_both $previous $sample $half]}]
        }
        set previous $sample
    }
    if {$seen < 2} {
        error "overlap: fewer than two samples between [ps $from] and [ps $to] ps"
    }
    list $both $floor
}

# Time between two samples during which both selects are above half
proc ::zedet::overlap::above_both {first second half} {
    lassign $first t0 a0 b0
    lassign $second t1 a1 b1
    set span [expr {$t1 - $t0}]
    set low $t0
    set high $t1
    foreach v0 [list $a0 $b0] v1 [list $a1 $b1] {
        if {$v0 <= $half && $v1 <= $half} {
            return 0.0
        }
        if {$v0 > $half && $v1 > $half} continue
        set cross [expr {$t0 + $span * ($half - $v0) / ($v1 - $v0)}]
        if {$v1 > $half} {
            set low [expr {max($low, $cross)}]
        } else {
            set high [expr {min($high, $cross)}]
        }
    }
    expr {max(0.0, $high - $low)}
}

proc ::zedet::overlap::ps {seconds} {
    expr {round($seconds * 1e14) / 100.0}
}

# Log

# The crossing times of each edge: {k {sense clk on off}} in seconds
proc ::zedet::overlap::parse_log {path corner_name} {
    set edges [dict create]
    foreach words [read_placed $path] {
        if {[lindex $words 0] ne $corner_name || [lindex $words 1] ne "edge" || [llength $words] != 7
                || ![string is integer -strict [lindex $words 2]] || [lindex $words 3] ni {rise fall}} {
            error "overlap: unparsed line \"[join $words]\" in $path"
        }
        lassign [lrange $words 2 end] k sense clk on off
        foreach value [list $clk $on $off] {
            if {![string is double -strict $value] || $value <= 0} {
                error "overlap: edge $k of $path has no crossing time in \"[join $words]\""
            }
        }
        if {[dict exists $edges $k]} {
            error "overlap: two lines for edge $k in $path"
        }
        dict set edges $k [list $sense $clk $on $off]
    }
    foreach edge [edge_list] {
        lassign $edge k sense
        if {![dict exists $edges $k] || [lindex [dict get $edges $k] 0] ne $sense} {
            error "overlap: no $sense edge $k in $path"
        }
    }
    return $edges
}

# Figures of one corner. Each edge gives the overlap from the samples and from
# the crossings, which must agree, and the lowest level of the higher select
# over the edge's window, which must stay above half.
proc ::zedet::overlap::results {edges samples vdd} {
    set half [expr {$vdd / 2.0}]
    set phase [expr {[bench_get phase_ns] * 1e-9}]
    set results {}
    foreach k [lsort -integer [dict keys $edges]] {
        lassign [dict get $edges $k] sense clk on off
        set crossed [expr {$off - $on}]
        lassign [window $samples [expr {$clk - $phase / 2}] [expr {$clk + $phase / 2}] $half] sampled floor
        if {$floor <= $half} {
            error "overlap: both selects are below VDD/2 at the $sense edge $k\
                (the higher falls to [format %.3f $floor] V)"
        }
        if {$crossed <= 0 || $sampled <= 0} {
            error "overlap: the selects do not overlap at the $sense edge $k\
                ([ps $crossed] ps between the crossings)"
        }
        if {abs([ps $crossed] - [ps $sampled]) > [bench_get agree_ps]} {
            error "overlap: at the $sense edge $k the crossings give [ps $crossed] ps and the samples\
                [ps $sampled] ps"
        }
        dict set results $k [dict create edge $sense clk_on_ps [ps [expr {$on - $clk}]] \
            clk_off_ps [ps [expr {$off - $clk}]] overlap_ps [ps $crossed] sampled_ps [ps $sampled] \
            floor_v [format %.3f $floor]]
    }
    return $results
}

# Least overlap of each edge sense over the edges of one corner
proc ::zedet::overlap::least {results} {
    set least [dict create]
    dict for {k figures} $results {
        set sense [dict get $figures edge]
        set value [dict get $figures overlap_ps]
        if {![dict exists $least $sense] || $value < [dict get $least $sense]} {
            dict set least $sense $value
        }
    }
    foreach sense {rise fall} {
        if {![dict exists $least $sense]} {
            error "overlap: no $sense edge in the results"
        }
    }
    return $least
}

proc ::zedet::overlap::run {cell corners} {
    variable run_root
    variable result_root
    variable shaper
    selects_of $cell
    require_netlists [list $shaper $cell]
    set nets [netlist_nets [netlist_path $cell]]
    foreach net {selr self} {
        if {![dict exists $nets $net]} {
            error "overlap: netlist [netlist_path $cell] has no net $net"
        }
    }
    foreach corner_name $corners { corner_get $corner_name vdd }

    set folders {}
    foreach corner_name $corners {
        lappend folders [write_deck [file join $run_root $cell $corner_name] $corner_name $cell]
    }
    run_or_fail $folders
    foreach corner_name $corners folder $folders {
        set edges [parse_log [file join $folder ngspice.log] $corner_name]
        set samples [read_samples [file join $folder selects.dat]]
        set results [results $edges $samples [corner_get $corner_name vdd]]
        set least [least $results]
        set path [file join $result_root $cell $corner_name.tcl]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel "# Generated by tclsh char/main.tcl overlap $cell [join $corners] from [netlist_path $cell]"
        puts $channel [list dict set overlap edges $results]
        puts $channel [list dict set overlap least $least]
        close $channel
        puts [format "overlap %s %s: least %.1f ps at rising edges, %.1f ps at falling edges" \
            $cell $corner_name [dict get $least rise] [dict get $least fall]]
        puts "wrote $path"
    }
}

package provide zedet::overlap 0.1
