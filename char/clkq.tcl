# Clock-to-Q bench of a DETFF on its extracted netlist

package require zedet::char

namespace eval ::zedet::clkq {
    namespace path ::zedet::char

    # Clock edges are phase_ns apart. Crossings are searched from a share before
    # of a phase ahead of each event, and levels are checked a share after of a
    # phase past it, where a settled node is within settle times VDD of its rail.
    # Hold offsets run from the falling clock edge to the return of D, taken at
    # the ramp sources for the search and reported at the pins.
    variable bench [dict create \
        phase_ns        4.0 \
        load_fF         10 \
        before          0.25 \
        after           0.45 \
        settle          0.10 \
        growth          0.10 \
        hold_bracket_ps {-256 1024} \
        halvings        10 \
        hold_stop       0.9 \
        hold_far        1.5 \
    ]

    # Internal nets of each cell, as named in its extracted netlist. The merge
    # stage is timed from the clock net at the gate of the mux device that passes
    # the new level of M well: the pfet for a rising M, the nfet for a falling one.
    # A cell with no merge_n drives Q from M through one inverter, so M moves
    # against Q. The store nets hold the bit inverted, as SRB and SFB do in
    # Topology B. A merge selected by its own net rather than a clock (Topology
    # C's AOI22) names in select_net the net that turns on at each edge, and is
    # timed from it. A cell may bring its own hold bracket: Topology B's D path is
    # slower than its clock path, and at ss_125C_1v60 a stored 0 still held with
    # D returning 232 ps ahead of the edge, below the bench's bracket. At
    # -1024 ps the return fell before the search window opens, so it starts at
    # -768 ps. The kit's dfxtp_1 is the same master-slave flip-flop as our
    # dff_ms_1, with its slave's transmission gate as the merge.
    variable probes [dict create \
        zedet_sc_hd__detff_tg_1 {
            clock_n ckn clock_p ckp merge m merge_n mn data_n db
            store {rise sr fall sf}
            select {rise {rise clock_n fall clock_p} fall {rise clock_p fall clock_n}}
        } \
        zedet_sc_hd__detff_aoi_1 {
            clock_n ckn clock_p ckp merge y data_n db
            store {rise sr fall sf}
            select_net {rise selr fall self}
            select {rise {rise select_net fall select_net} fall {rise select_net fall select_net}}
        } \
        zedet_sc_hd__detff_c2mos_1 {
            clock_n ckn clock_p ckp merge m data_n db
            store {rise srb fall sfb}
            select {rise {rise clock_p fall clock_n} fall {rise clock_n fall clock_p}}
            hold_bracket_ps {-768 1024}
        } \
        zedet_sc_hd__dff_ms_1 {
            edges {rise}
            clock_n ckn clock_p ckp merge ss merge_n ssb data_n db
            store {rise sm}
            select {rise {rise clock_n fall clock_p}}
        } \
        sky130_fd_sc_hd__dfxtp_1 {
            edges {rise}
            clock_n a_27_47 clock_p a_193_47 merge a_891_413 merge_n a_1059_315 data_n a_381_47
            store {rise a_466_413}
            select {rise {rise clock_n fall clock_p}}
        } \
    ]

    # Main run: the bit taken at each clock edge, edge 1 rising. D changes half
    # a phase ahead of an edge, while the latch that takes it is transparent.
    # Edge 1 only sets the state and edge 4 does not move Q.
    variable bits {0 1 0 0 1 0}
    variable clock_events {{2 fall rise} {3 rise fall} {5 rise rise} {6 fall fall}}
    variable data_events {{2 fall rise} {3 rise fall} {5 rise rise} {6 fall fall}}

    # A cell with edges {rise} takes D at the rising edges only. D rises half a
    # phase ahead of edge 3 and falls half a phase ahead of edge 5, while the
    # master is transparent, and there is no falling-edge hold search. Its bits
    # are Q after each edge.
    variable single_bits {0 0 1 1 0 0}
    variable single_events {{3 rise rise} {5 rise fall}}

    variable run_root build/char/clkq
    variable result_root build/clkq
    variable shaper sky130_fd_sc_hd__inv_1
}

proc ::zedet::clkq::bench_get {key} {
    variable bench
    return [dict get $bench $key]
}

proc ::zedet::clkq::probes_of {cell} {
    variable probes
    if {![dict exists $probes $cell]} {
        error "no clock-to-Q probes for $cell (known: [join [dict keys $probes] {, }])"
    }
    return [dict get $probes $cell]
}

# Clock edges that capture: {rise fall} unless the cell's entry names its own
proc ::zedet::clkq::edges_of {cell} {
    set probe [probes_of $cell]
    if {![dict exists $probe edges]} {
        return {rise fall}
    }
    set edges [dict get $probe edges]
    if {$edges ni {{rise fall} {rise}}} {
        error "clock-to-Q probes of $cell give edges \"$edges\", neither {rise fall} nor {rise}"
    }
    return $edges
}

proc ::zedet::clkq::single_edge {cell} {
    return [expr {[edges_of $cell] eq "rise"}]
}

# Bits and events of a cell's main run
proc ::zedet::clkq::pattern {cell} {
    variable bits
    variable clock_events
    variable data_events
    variable single_bits
    variable single_events
    if {[single_edge $cell]} {
        return [list $single_bits $single_events $single_events]
    }
    return [list $bits $clock_events $data_events]
}

proc ::zedet::clkq::opposite {edge} {
    return [dict get {rise fall fall rise} $edge]
}

# Nets timed at a clock event, from CLK to Q
proc ::zedet::clkq::clock_names {cell} {
    set probe [probes_of $cell]
    set names {clk ckn ckp}
    if {[dict exists $probe select_net]} {
        lappend names sel
    }
    lappend names m
    if {[dict exists $probe merge_n]} {
        lappend names mn
    }
    lappend names q
}

# Edge of M when Q moves with sense
proc ::zedet::clkq::merge_sense {cell sense} {
    if {[dict exists [probes_of $cell] merge_n]} {
        return $sense
    }
    return [opposite $sense]
}

proc ::zedet::clkq::phase {} {
    return [bench_get phase_ns]
}

proc ::zedet::clkq::hold_bracket {cell} {
    set probe [probes_of $cell]
    if {[dict exists $probe hold_bracket_ps]} {
        return [dict get $probe hold_bracket_ps]
    }
    return [bench_get hold_bracket_ps]
}

# An entry must name every net the bench times, and a storage net and select
# for each edge that captures.
proc ::zedet::clkq::check_probes {cell} {
    set probe [probes_of $cell]
    foreach key {clock_n clock_p merge data_n store select} {
        if {![dict exists $probe $key]} {
            error "clock-to-Q probes of $cell have no $key"
        }
    }
    foreach edge [edges_of $cell] {
        if {![dict exists $probe store $edge]} {
            error "clock-to-Q probes of $cell have no $edge-edge store"
        }
        foreach sense {rise fall} {
            if {![dict exists $probe select $edge $sense]
                    || [dict get $probe select $edge $sense] ni {clock_n clock_p select_net}} {
                error "clock-to-Q probes of $cell have no select for the $edge edge with Q $sense"
            }
            if {[dict get $probe select $edge $sense] eq "select_net" && ![dict exists $probe select_net $edge]} {
                error "clock-to-Q probes of $cell have no select_net for the $edge edge"
            }
        }
    }
}

# Every probed net must be a net of the extracted cell, so a renamed net fails
# here and not as a measure of an empty vector.
proc ::zedet::clkq::check_nets {cell} {
    check_probes $cell
    set path [netlist_path $cell]
    subckt_ports $path $cell
    set nets [netlist_nets $path]
    set probe [probes_of $cell]
    set wanted [list {*}[dict values [dict remove $probe store select select_net hold_bracket_ps edges]] \
        {*}[dict values [dict get $probe store]]]
    if {[dict exists $probe select_net]} {
        lappend wanted {*}[dict values [dict get $probe select_net]]
    }
    foreach net $wanted {
        if {![dict exists $nets $net]} {
            error "netlist $path has no net $net, which the clock-to-Q bench probes"
        }
    }
}

# Hold offsets must keep the D ramp in order and leave time for Q to settle,
# and D's return must fall after the search window opens.
proc ::zedet::clkq::check_bracket {{cell ""}} {
    lassign [expr {$cell eq "" ? [bench_get hold_bracket_ps] : [hold_bracket $cell]}] low high
    set phase [expr {[phase] * 1000.0}]
    set ramp [sweep_get ramp_ps]
    if {!($low < $high)} {
        error "hold bracket $low to $high ps is empty"
    }
    if {$low <= -0.5 * $phase + $ramp || $high >= 0.5 * $phase} {
        error "hold bracket $low to $high ps does not fit the [phase] ns phase"
    }
    set opens [expr {-[bench_get before] * $phase}]
    if {$low <= $opens + $ramp} {
        error "hold bracket $low to $high ps starts before the search window, which opens\
            [format %.0f [expr {-$opens}]] ps ahead of the edge"
    }
}

# Deck

proc ::zedet::clkq::connect {ports nodes what} {
    set connections {}
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            error "$what port $port has no connection in the clock-to-Q bench"
        }
        lappend connections [dict get $nodes $port]
    }
    return $connections
}

# The D ramp source, inverted by its shaper. D starts at dfirst, changes at
# 1.5 phases, returns at 2 phases plus dreturn, and changes again at 4.5 and
# 5.5 phases. The main run takes dfirst = 0 with dreturn half a phase, and each
# hold trial sets both.
proc ::zedet::clkq::data_source {{single 0}} {
    set phase [phase]
    set half [expr {[sweep_get ramp_ps] / 2000.0}]
    set first {{vdd*(1-dfirst)}}
    set other {{vdd*dfirst}}
    set points [list 0 $first]
    if {$single} {
        foreach {centre level next} [list 2.5 $first $other 4.5 $other $first] {
            lappend points [format_time [expr {$centre * $phase - $half}]] $level \
                [format_time [expr {$centre * $phase + $half}]] $next
        }
        return "pwl([join $points { }])"
    }
    foreach {centre level next} [list 1.5 $first $other 2.0 $other $first 4.5 $first $other 5.5 $other $first] {
        set start [expr {$centre * $phase - $half}]
        set end [expr {$centre * $phase + $half}]
        if {$centre == 2.0} {
            lappend points "{[format %.4g $start]n+dreturn}" $level "{[format %.4g $end]n+dreturn}" $next
        } else {
            lappend points [format_time $start] $level [format_time $end] $next
        }
    }
    return "pwl([join $points { }])"
}

proc ::zedet::clkq::circuit {corner_name cell folder} {
    variable shaper
    set process [corner_get $corner_name process]
    set vdd [corner_get $corner_name vdd]
    set temp [corner_get $corner_name temp]

    set lines [list "zedet clock-to-Q $cell $corner_name"]
    lappend lines ".lib [model_library] $process"
    foreach part [list $shaper $cell] {
        lappend lines ".include [relative_path $folder [netlist_path $part]]"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd dfirst=0 dreturn=[format_time [expr {0.5 * [phase]}]]"
    lappend lines "" "Vdd vdd 0 {vdd}"

    # clock low first and rising at odd phases, through an inverting shaper
    set steps [list {0 1}]
    foreach edge {1 2 3 4 5 6} {
        lappend steps [list [expr {$edge * [phase]}] [expr {$edge % 2 == 0}]]
    }
    lappend lines "Vck ck_in 0 [pwl $steps]" "Vd d_in 0 [data_source [single_edge $cell]]"

    set shaper_ports [subckt_ports [netlist_path $shaper] $shaper]
    set rails {VGND 0 VNB 0 VPB vdd VPWR vdd}
    lappend lines "Xck [connect $shaper_ports [dict merge $rails {A ck_in Y clk}] $shaper] $shaper"
    lappend lines "Xd [connect $shaper_ports [dict merge $rails {A d_in Y d}] $shaper] $shaper"
    set cell_ports [subckt_ports [netlist_path $cell] $cell]
    lappend lines "Xdut [connect $cell_ports [dict merge $rails {CLK clk D d Q q}] $cell] $cell"
    lappend lines "Cq q 0 [bench_get load_fF]f" "" ".end"
    return [join $lines \n]\n
}

proc ::zedet::clkq::node {net} {
    return "v(xdut.$net)"
}

proc ::zedet::clkq::half {corner_name} {
    return [format %.4g [expr {[corner_get $corner_name vdd] / 2.0}]]
}

proc ::zedet::clkq::crossing {name vector edge from half} {
    return "meas tran $name when $vector=$half $edge=1 td=[format_time $from]"
}

proc ::zedet::clkq::save_line {cell} {
    set probe [probes_of $cell]
    set vectors {v(clk) v(d) v(q)}
    foreach key {clock_n clock_p merge merge_n data_n} {
        if {$key eq "merge_n" && ![dict exists $probe $key]} continue
        lappend vectors [node [dict get $probe $key]]
    }
    foreach net [lmap edge [edges_of $cell] {dict get $probe store $edge}] {
        lappend vectors [node $net]
    }
    if {[dict exists $probe select_net]} {
        foreach edge [edges_of $cell] {
            lappend vectors [node [dict get $probe select_net $edge]]
        }
    }
    return "save [join $vectors { }]"
}

proc ::zedet::clkq::tran {stop} {
    return "tran [sweep_get step_ps]p [format_time $stop] 0 [sweep_get max_step_ps]p"
}

# An event at an edge must move Q or the storage net to that edge's bit
proc ::zedet::clkq::check_event {event bits} {
    lassign $event index edge sense
    if {[lindex $bits $index-1] != ($sense eq "rise") || [lindex $bits $index-2] != ($sense eq "fall")
            || ($index % 2 == 1) != ($edge eq "rise")} {
        error "event $event does not match the bit pattern $bits"
    }
}

# Main run: every clock and data event in one transient
proc ::zedet::clkq::main_control {corner_name cell} {
    lassign [pattern $cell] bits clock_events data_events
    set probe [probes_of $cell]
    set half [half $corner_name]
    set phase [phase]
    set before [expr {[bench_get before] * $phase}]
    set after [expr {[bench_get after] * $phase}]

    set lines [list "echo \"zedet $corner_name step main\"" [tran [expr {6.5 * $phase}]]]
    foreach event $clock_events {
        lassign $event index edge sense
        check_event $event $bits
        set at [expr {$index * $phase}]
        set from [expr {$at - $before}]
        set names {}
        set crossings [list \
            clk v(clk) $edge \
            ckn [node [dict get $probe clock_n]] [opposite $edge] \
            ckp [node [dict get $probe clock_p]] $edge]
        if {[dict exists $probe select_net]} {
            lappend crossings sel [node [dict get $probe select_net $edge]] rise
        }
        lappend crossings m [node [dict get $probe merge]] [merge_sense $cell $sense]
        if {[dict exists $probe merge_n]} {
            lappend crossings mn [node [dict get $probe merge_n]] [opposite $sense]
        }
        lappend crossings q v(q) $sense
        foreach {key vector direction} $crossings {
            lappend lines [crossing c$index$key $vector $direction $from $half]
            lappend names "\$&c$index$key"
        }
        lappend lines "meas tran c${index}qb find v(q) at=[format_time $at]"
        lappend lines "meas tran c${index}qa find v(q) at=[format_time [expr {$at + $after}]]"
        lappend lines "echo \"zedet $corner_name clock $edge $sense [join $names { }]\
            \$&c${index}qb \$&c${index}qa\""
    }
    foreach event $data_events {
        lassign $event index edge sense
        check_event $event $bits
        set at [expr {($index - 0.5) * $phase}]
        set from [expr {$at - $before}]
        set store [node [dict get $probe store $edge]]
        set names {}
        foreach {key vector direction} [list \
                d v(d) $sense \
                db [node [dict get $probe data_n]] [opposite $sense] \
                s $store [opposite $sense]] {
            lappend lines [crossing d$index$key $vector $direction $from $half]
            lappend names "\$&d$index$key"
        }
        lappend lines "meas tran d${index}sb find $store at=[format_time $from]"
        lappend lines "meas tran d${index}sa find $store at=[format_time [expr {$at + $after}]]"
        lappend lines "echo \"zedet $corner_name data $edge $sense [join $names { }]\
            \$&d${index}sb \$&d${index}sa\""
    }
    return $lines
}

# One hold trial at the source offset in variable hoffset. The trial passes when
# Q stays past half VDD on the new bit's side from the settled clock-to-Q plus
# growth onward, and ends within the settle band of that rail.
proc ::zedet::clkq::hold_trial {corner_name cell bit trial} {
    set phase [phase]
    set vdd [corner_get $corner_name vdd]
    set half [half $corner_name]
    set edge [expr {2 * $phase}]
    set stop [expr {$edge + [bench_get hold_stop] * $phase}]
    set from [expr {$edge - [bench_get before] * $phase}]
    set margin [expr {[bench_get settle] * $vdd}]
    set return [expr {$bit ? "fall" : "rise"}]
    if {$bit} {
        set worst "min"
        set verdict "(hworst gt $half) and (hend gt [format %.4g [expr {$vdd - $margin}]])"
    } else {
        set worst "max"
        set verdict "(hworst lt $half) and (hend lt [format %.4g $margin])"
    }
    return [list \
        "alterparam dreturn = \$hoffset" \
        reset \
        [save_line $cell] \
        [tran $stop] \
        [crossing hclock v(clk) fall $from $half] \
        [crossing hdata v(d) $return $from $half] \
        "let hfrom = hclock + \$hlimit" \
        "meas tran hworst $worst v(q) from=\$&hfrom to=[format_time $stop]" \
        "meas tran hbefore find v(q) at=[format_time $edge]" \
        "meas tran hend find v(q) at=[format_time $stop]" \
        "let hpass = $verdict" \
        "echo \"zedet $corner_name hold $bit trial $trial \$hoffset \$&hclock \$&hdata \$&hfrom\
            \$&hbefore \$&hworst \$&hend \$&hpass\""]
}

# Falling-edge hold of a stored bit: a settled run with D returning after the
# stop, both ends of the bracket, then a fixed count of halvings. Values that
# outlive a transient are kept in variables, because a vector belongs to its
# plot. The halvings are skipped when the bracket misses, which fails the search.
proc ::zedet::clkq::hold_control {corner_name cell bit} {
    set phase [phase]
    set half [half $corner_name]
    set edge [expr {2 * $phase}]
    set stop [expr {$edge + [bench_get hold_stop] * $phase}]
    set from [expr {$edge - [bench_get before] * $phase}]
    set sense [expr {$bit ? "rise" : "fall"}]
    lassign [hold_bracket $cell] low high

    set lines [list "echo \"zedet $corner_name step hold$bit\"" \
        "alterparam dfirst = [expr {!$bit}]" \
        "alterparam dreturn = [format_time [expr {[bench_get hold_far] * $phase}]]" \
        reset [save_line $cell] [tran $stop] \
        [crossing sclock v(clk) fall $from $half] \
        [crossing sq v(q) $sense $from $half] \
        "meas tran sbefore find v(q) at=[format_time $edge]" \
        "meas tran send find v(q) at=[format_time $stop]" \
        "let slimit = (sq - sclock) * [expr {1 + [bench_get growth]}]" \
        "set hlimit = \"\$&slimit\"" \
        "echo \"zedet $corner_name hold $bit settled \$&sclock \$&sq \$&sbefore \$&send\""]

    lappend lines "set hlow = [expr {$low * 1e-12}]" "set hhigh = [expr {$high * 1e-12}]"
    lappend lines "set hoffset = \$hlow"
    lappend lines {*}[hold_trial $corner_name $cell $bit 1] "set hlowpass = \"\$&hpass\""
    lappend lines "set hoffset = \$hhigh"
    lappend lines {*}[hold_trial $corner_name $cell $bit 2] "set hhighpass = \"\$&hpass\""
    lappend lines "let hbracket = (\$hlowpass eq 0) and (\$hhighpass eq 1)" "if hbracket"
    for {set step 1} {$step <= [bench_get halvings]} {incr step} {
        lappend lines "let hmiddle = (\$hlow + \$hhigh) / 2" "set hoffset = \"\$&hmiddle\""
        lappend lines {*}[hold_trial $corner_name $cell $bit [expr {$step + 2}]]
        lappend lines "if hpass" "set hhigh = \$hoffset" else "set hlow = \$hoffset" end
    }
    lappend lines end
    return $lines
}

proc ::zedet::clkq::write_deck {folder corner_name cell} {
    run_folder $folder
    set channel [open [file join $folder $corner_name.cir] w]
    puts -nonewline $channel [circuit $corner_name $cell $folder]
    close $channel

    set control [list "set num_threads=1" \
        "echo \"zedet $corner_name step source\"" "source $corner_name.cir" [save_line $cell]]
    lappend control {*}[main_control $corner_name $cell]
    if {![single_edge $cell]} {
        foreach bit {0 1} {
            lappend control {*}[hold_control $corner_name $cell $bit]
        }
    }
    lappend control "echo \"zedet end\""

    write_control_deck $folder "zedet clock-to-Q control" $control
}

# Log

# Words of a log line from first on as numbers, exactly count of them
proc ::zedet::clkq::values {words first count folder} {
    set part [lrange $words $first end]
    if {[llength $part] != $count} {
        error "ngspice run in $folder: unparsed line \"[join $words]\""
    }
    set numbers {}
    foreach word $part {
        lappend numbers [number $word $folder $words]
    }
    return $numbers
}

# Raw crossings and levels of one run, in seconds and volts. names are the
# nets that a clock line times, from CLK to Q. A single-edge run has its own
# events and no hold lines.
proc ::zedet::clkq::parse_log {path corner_name {names {clk ckn ckp m mn q}} {single 0}} {
    variable clock_events
    variable data_events
    variable single_events
    if {$single} {
        set clock_events $single_events
        set data_events $single_events
    }
    set folder [file dirname $path]
    set parsed [dict create]
    foreach words [read_placed $path] {
        if {[lindex $words 0] ne $corner_name} {
            error "ngspice run in $folder: line for another corner \"[join $words]\""
        }
        set kind [lindex $words 1]
        set rest [lrange $words 2 end]
        if {$kind in {clock data} && [lindex $rest 0] in {rise fall} && [lindex $rest 1] in {rise fall}} {
            set key [list $kind {*}[lrange $rest 0 1]]
            if {$kind eq "clock"} {
                set numbers [values $words 4 [expr {[llength $names] + 2}] $folder]
                set timed $names
            } else {
                set numbers [values $words 4 5 $folder]
                set timed {d db store}
            }
            set record [dict create before [lindex $numbers end-1] after [lindex $numbers end]]
            foreach name $timed value [lrange $numbers 0 end-2] {
                dict set record times $name $value
            }
        } elseif {$single && $kind eq "hold"} {
            error "ngspice run in $folder: hold line \"[join $words]\" in a single-edge run"
        } elseif {$kind eq "hold" && [lindex $rest 0] in {0 1} && [lindex $rest 1] eq "settled"} {
            set key [list hold [lindex $rest 0] settled]
            lassign [values $words 4 4 $folder] clock q before end
            set record [dict create clock $clock q $q before $before end $end]
        } elseif {$kind eq "hold" && [lindex $rest 0] in {0 1} && [lindex $rest 1] eq "trial"
                && [string is integer -strict [lindex $rest 2]] && [lindex $rest 2] >= 1} {
            set key [list hold [lindex $rest 0] trial [lindex $rest 2]]
            lassign [values $words 5 8 $folder] offset clock data from before worst end
            set pass [lindex $rest end]
            if {$pass ni {0 1}} {
                error "ngspice run in $folder: garbled verdict \"$pass\" in \"[join $words]\""
            }
            set record [dict create offset $offset clock $clock data $data from $from \
                before $before worst $worst end $end pass $pass]
        } else {
            error "ngspice run in $folder: unparsed line \"[join $words]\""
        }
        if {[dict exists $parsed {*}$key]} {
            error "ngspice run in $folder: two lines for [join $key]"
        }
        dict set parsed {*}$key $record
    }

    foreach event $clock_events {
        lassign $event index edge sense
        if {![dict exists $parsed clock $edge $sense]} {
            error "ngspice run in $folder: no clock-to-Q at the $edge clock edge with Q $sense ($corner_name)"
        }
    }
    foreach event $data_events {
        lassign $event index edge sense
        if {![dict exists $parsed data $edge $sense]} {
            error "ngspice run in $folder: no D to storage for the $edge-edge latch with D $sense ($corner_name)"
        }
    }
    foreach bit [expr {$single ? {} : {0 1}}] {
        if {![dict exists $parsed hold $bit settled]} {
            error "ngspice run in $folder: no settled run of the hold search for a stored $bit ($corner_name)"
        }
        if {![dict exists $parsed hold $bit trial]} {
            error "ngspice run in $folder: no trial of the hold search for a stored $bit ($corner_name)"
        }
    }
    return $parsed
}

# Measurement

proc ::zedet::clkq::near_rail {level high vdd} {
    set margin [expr {[bench_get settle] * $vdd}]
    if {$high} {
        return [expr {$level >= $vdd - $margin}]
    }
    return [expr {$level <= $margin}]
}

proc ::zedet::clkq::ps {seconds} {
    return [expr {round($seconds * 1e14) / 100.0}]
}

# Stage delays of one clock event, in ps
proc ::zedet::clkq::clock_stages {record edge sense select vdd} {
    set times [dict get $record times]
    set new [expr {$sense eq "rise"}]
    if {![near_rail [dict get $record before] [expr {!$new}] $vdd]} {
        error "Q was at [format %.3f [dict get $record before]] V at the $edge clock edge,\
            not settled at the previous bit"
    }
    if {![near_rail [dict get $record after] $new $vdd]} {
        error "Q reached only [format %.3f [dict get $record after]] V after the $edge clock edge,\
            not the new bit's rail"
    }
    if {$select ni {ckn ckp sel}} {
        error "select net $select is neither ckn, ckp nor sel"
    }
    set delay [expr {[dict get $times q] - [dict get $times clk]}]
    if {$delay <= 0} {
        error "clock-to-Q [ps $delay] ps at the $edge clock edge, Q $sense, is not positive"
    }
    set stages [dict create \
        clk_q [ps $delay] \
        clk_ckn [ps [expr {[dict get $times ckn] - [dict get $times clk]}]] \
        ckn_ckp [ps [expr {[dict get $times ckp] - [dict get $times ckn]}]] \
        select $select \
        select_m [ps [expr {[dict get $times m] - [dict get $times $select]}]]]
    if {$select eq "sel"} {
        dict set stages clk_sel [ps [expr {[dict get $times sel] - [dict get $times clk]}]]
    }
    if {![dict exists $times mn]} {
        return [dict set stages m_q [ps [expr {[dict get $times q] - [dict get $times m]}]]]
    }
    dict set stages m_mn [ps [expr {[dict get $times mn] - [dict get $times m]}]]
    dict set stages mn_q [ps [expr {[dict get $times q] - [dict get $times mn]}]]
    return $stages
}

# CKP's crossing less CKN's, in ps, so a positive skew is CKP behind
proc ::zedet::clkq::skew {record} {
    set times [dict get $record times]
    return [ps [expr {[dict get $times ckp] - [dict get $times ckn]}]]
}

# The skew of greatest size, sign kept
proc ::zedet::clkq::worst_skew {skews} {
    set worst [lindex $skews 0]
    foreach skew [lrange $skews 1 end] {
        if {abs($skew) > abs($worst)} { set worst $skew }
    }
    return $worst
}

# D to the storage net of a transparent latch, in ps; the storage net is !D
proc ::zedet::clkq::data_stages {record latch sense vdd} {
    set times [dict get $record times]
    set new [expr {$sense ne "rise"}]
    if {![near_rail [dict get $record before] [expr {!$new}] $vdd]
            || ![near_rail [dict get $record after] $new $vdd]} {
        error "the storage net of the $latch-edge latch went from [format %.3f [dict get $record before]] V\
            to [format %.3f [dict get $record after]] V with D $sense, not rail to rail"
    }
    set delay [expr {[dict get $times store] - [dict get $times d]}]
    if {$delay <= 0} {
        error "D to storage [ps $delay] ps in the $latch-edge latch, D $sense, is not positive"
    }
    return [dict create \
        d_store [ps $delay] \
        d_db [ps [expr {[dict get $times db] - [dict get $times d]}]] \
        db_store [ps [expr {[dict get $times store] - [dict get $times db]}]]]
}

# Verdict of one hold trial from its levels: Q stays on the new bit's side of
# half VDD from the window start and ends within the settle band
proc ::zedet::clkq::trial_passes {trial bit vdd} {
    set half [expr {$vdd / 2.0}]
    if {$bit} {
        return [expr {[dict get $trial worst] > $half && [near_rail [dict get $trial end] 1 $vdd]}]
    }
    return [expr {[dict get $trial worst] < $half && [near_rail [dict get $trial end] 0 $vdd]}]
}

# Falling-edge hold of a stored bit from the settled run and the trials. The
# log's own verdicts and midpoints are checked against ours, and the bracket
# must hold the answer. Figures are in ps, and hold_ps is the pin offset of the
# least passing trial.
proc ::zedet::clkq::hold_search {settled trials bit vdd bracket halvings growth} {
    set name "hold of a stored $bit"
    set tolerance 5e-14
    lassign $bracket low high
    set low [expr {$low * 1e-12}]
    set high [expr {$high * 1e-12}]

    set delay [expr {[dict get $settled q] - [dict get $settled clock]}]
    if {$delay <= 0} {
        error "$name: settled clock-to-Q [ps $delay] ps is not positive"
    }
    if {![near_rail [dict get $settled before] [expr {!$bit}] $vdd]
            || ![near_rail [dict get $settled end] $bit $vdd]} {
        error "$name: the settled run went from [format %.3f [dict get $settled before]] V\
            to [format %.3f [dict get $settled end]] V, so the bit was not taken"
    }
    set limit [expr {$delay * (1 + $growth)}]

    set count [expr {$halvings + 2}]
    foreach index {1 2} {
        if {![dict exists $trials $index]} {
            error "$name: trial $index, at the [lindex {{} lower upper} $index] bracket end, is missing"
        }
    }
    dict for {index trial} $trials {
        if {$index > $count} {
            error "$name: trial $index is past the $halvings halvings"
        }
        set pass [trial_passes $trial $bit $vdd]
        if {$pass != [dict get $trial pass]} {
            error "$name: trial $index was judged [dict get $trial pass] in the log but $pass here"
        }
        if {![near_rail [dict get $trial before] [expr {!$bit}] $vdd]} {
            error "$name: Q was at [format %.3f [dict get $trial before]] V at the edge in trial $index,\
                not at the previous bit"
        }
        set from [expr {[dict get $trial clock] + $limit}]
        if {abs([dict get $trial from] - $from) > $tolerance} {
            error "$name: trial $index looked from [ps [dict get $trial from]] ps, not from\
                [ps $from] ps (clock edge plus [ps $limit] ps)"
        }
    }

    # bracket ends
    foreach index {1 2} expected [list $low $high] {
        if {abs([dict get $trials $index offset] - $expected) > $tolerance} {
            error "$name: trial $index ran at [ps [dict get $trials $index offset]] ps, not the bracket\
                end [ps $expected] ps"
        }
    }
    set first [dict get $trials 1]
    set last [dict get $trials 2]
    if {[dict get $first pass]} {
        error "$name is below the bracket: D returning [ps [expr {[dict get $first data] - [dict get $first clock]}]] ps\
            after the clock edge still passes"
    }
    if {![dict get $last pass]} {
        error "$name is past the bracket: D returning [ps [expr {[dict get $last data] - [dict get $last clock]}]] ps\
            after the clock edge still disturbs Q"
    }

    # halvings
    set passing $last
    set failing $first
    for {set index 3} {$index <= $count} {incr index} {
        if {![dict exists $trials $index]} {
            error "$name: the search stopped after [expr {$index - 3}] of $halvings halvings"
        }
        set trial [dict get $trials $index]
        set middle [expr {([dict get $failing offset] + [dict get $passing offset]) / 2.0}]
        if {abs([dict get $trial offset] - $middle) > $tolerance} {
            error "$name: trial $index ran at [ps [dict get $trial offset]] ps, not the midpoint [ps $middle] ps"
        }
        if {[dict get $trial pass]} {
            set passing $trial
        } else {
            set failing $trial
        }
    }

    return [dict create \
        hold_ps [ps [expr {[dict get $passing data] - [dict get $passing clock]}]] \
        below_ps [ps [expr {[dict get $failing data] - [dict get $failing clock]}]] \
        settled_ps [ps $delay] \
        limit_ps [ps $limit] \
        resolution_ps [ps [expr {($high - $low) / 2 ** $halvings}]] \
        bracket_ps [list [lindex $bracket 0] [lindex $bracket 1]] \
        halvings $halvings]
}

# Figures of one corner, delays in ps
proc ::zedet::clkq::results {parsed corner_name cell} {
    lassign [pattern $cell] bits clock_events data_events
    set edges [edges_of $cell]
    set vdd [corner_get $corner_name vdd]
    set probe [probes_of $cell]
    set results [dict create cell $cell corner $corner_name vdd $vdd \
        temp [corner_get $corner_name temp] load_fF [bench_get load_fF] ramp_ps [sweep_get ramp_ps]]

    foreach event $clock_events {
        lassign $event index edge sense
        set record [dict get $parsed clock $edge $sense]
        set select [dict get {clock_n ckn clock_p ckp select_net sel} [dict get $probe select $edge $sense]]
        if {[catch {clock_stages $record $edge $sense $select $vdd} stages]} {
            error "$corner_name $cell: $stages"
        }
        dict set results clock_to_q $edge $sense [dict get $stages clk_q]
        dict set results stages $edge $sense [dict remove $stages clk_q]
        dict lappend skews $edge [skew $record]
    }
    foreach edge $edges {
        dict set results skew $edge [worst_skew [dict get $skews $edge]]
    }
    foreach key {clock_to_q stages} {
        dict set results $key [ordered [dict get $results $key] $edges]
    }

    foreach event $data_events {
        lassign $event index latch sense
        if {[catch {data_stages [dict get $parsed data $latch $sense] $latch $sense $vdd} stages]} {
            error "$corner_name $cell: $stages"
        }
        dict set results data_to_store $latch $sense $stages
    }

    if {$edges eq "rise"} {
        dict set results data_to_store [ordered [dict get $results data_to_store] $edges]
        dict set results edges $edges
        return $results
    }
    foreach bit {0 1} {
        if {[catch {hold_search [dict get $parsed hold $bit settled] [dict get $parsed hold $bit trial] \
                $bit $vdd [hold_bracket $cell] [bench_get halvings] [bench_get growth]} hold]} {
            error "$corner_name $cell: $hold"
        }
        dict set results hold_falling $bit $hold
    }
    dict set results data_to_store [ordered [dict get $results data_to_store]]
    return $results
}

# Edge and sense keys in rise, fall order
proc ::zedet::clkq::ordered {values {edges {rise fall}}} {
    set result {}
    foreach edge $edges {
        foreach sense {rise fall} {
            dict set result $edge $sense [dict get $values $edge $sense]
        }
    }
    return $result
}

# Results files

proc ::zedet::clkq::result_path {cell corner_name} {
    variable result_root
    return [file join $result_root $cell $corner_name.tcl]
}

proc ::zedet::clkq::write_results {path results header} {
    set lines [list "# $header"]
    set edges [expr {[dict exists $results edges] ? [dict get $results edges] : {rise fall}}]
    foreach key {cell corner vdd temp load_fF ramp_ps seconds edges} {
        if {[dict exists $results $key]} {
            lappend lines [list dict set clkq $key [dict get $results $key]]
        }
    }
    foreach edge $edges {
        lappend lines [list dict set clkq clock_to_q $edge [dict get $results clock_to_q $edge]]
    }
    foreach edge $edges {
        lappend lines [list dict set clkq skew $edge [dict get $results skew $edge]]
    }
    foreach key {stages data_to_store} {
        foreach edge $edges {
            foreach sense {rise fall} {
                lappend lines [list dict set clkq $key $edge $sense [dict get $results $key $edge $sense]]
            }
        }
    }
    if {"fall" in $edges} {
        foreach bit {0 1} {
            lappend lines [list dict set clkq hold_falling $bit [dict get $results hold_falling $bit]]
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::zedet::clkq::read_results {path} {
    set results [read_dict_file $path clkq "clock-to-Q results" " (make clkq writes them)"]
    set edges {rise fall}
    if {[dict exists $results edges]} {
        set edges [dict get $results edges]
        if {$edges ne "rise"} {
            error "clock-to-Q results $path give edges \"$edges\", not rise alone"
        }
    }
    set keys {cell corner clock_to_q stages skew data_to_store}
    if {"fall" in $edges} {
        lappend keys hold_falling
    }
    foreach key $keys {
        if {![dict exists $results $key]} {
            error "clock-to-Q results $path have no $key"
        }
    }
    foreach edge $edges {
        foreach sense {rise fall} {
            if {![dict exists $results clock_to_q $edge $sense]
                    || ![string is double -strict [dict get $results clock_to_q $edge $sense]]} {
                error "clock-to-Q results $path have no $edge-edge delay for Q $sense"
            }
        }
    }
    foreach bit [expr {"fall" in $edges ? {0 1} : {}}] {
        if {![dict exists $results hold_falling $bit hold_ps]
                || ![string is double -strict [dict get $results hold_falling $bit hold_ps]]} {
            error "clock-to-Q results $path have no hold of a stored $bit"
        }
    }
    return $results
}

# Runner

proc ::zedet::clkq::run {cell corners} {
    variable run_root
    variable shaper
    require_netlists [list $shaper $cell]
    check_nets $cell
    check_bracket $cell
    foreach corner_name $corners { corner_get $corner_name vdd }

    set folders {}
    foreach corner_name $corners {
        lappend folders [write_deck [file join $run_root $corner_name] $corner_name $cell]
    }
    set done [run_or_fail $folders]

    set sources [list [netlist_path $cell] [netlist_path $shaper]]
    foreach corner_name $corners folder $folders {
        set parsed [parse_log [file join $folder ngspice.log] $corner_name [clock_names $cell] [single_edge $cell]]
        set results [results $parsed $corner_name $cell]
        dict set results seconds [dict get $done $folder seconds]
        set path [result_path $cell $corner_name]
        write_results $path $results "Generated by tclsh char/main.tcl clkq $cell [join $corners]\
            from [join $sources {, }]"
        if {[single_edge $cell]} {
            puts [format "clkq %s %s: CLK rise to Q %.1f/%.1f ps (Q rise/fall), ngspice %.1f s" \
                $cell $corner_name [dict get $results clock_to_q rise rise] \
                [dict get $results clock_to_q rise fall] [dict get $results seconds]]
            puts "wrote $path"
            continue
        }
        puts [format "clkq %s %s: CLK rise to Q %.1f/%.1f ps, CLK fall to Q %.1f/%.1f ps (Q rise/fall),\
            hold of 0/1 %.1f/%.1f ps, ngspice %.1f s" $cell $corner_name \
            [dict get $results clock_to_q rise rise] [dict get $results clock_to_q rise fall] \
            [dict get $results clock_to_q fall rise] [dict get $results clock_to_q fall fall] \
            [dict get $results hold_falling 0 hold_ps] [dict get $results hold_falling 1 hold_ps] \
            [dict get $results seconds]]
        puts "wrote $path"
    }
}

package provide zedet::clkq 0.1
