# Dual-edge flip-flop characterisation: the deck of one cell at one corner, and its results

namespace eval ::zedet::char::detff {
    namespace path ::zedet::char

    # Times scale with the corner's pace, about its clock-to-Q at a light load
    # with margin, and every phase adds the ramps it holds. Each edge checks
    # that Q had settled, so a pace that is too short fails the run rather
    # than bending a figure. Rooms are shares of the pace: settle_room (plus
    # load_room per pF) after an edge that moved Q, judge_room likewise in a
    # constraint search, whose load is light, quiet_room after an edge that
    # left Q alone, setup_room before an edge for a preparing D change,
    # hold_room after a preparing edge, observe_room for a hold trial's
    # disturbance to reach Q. Constraint windows are shares of the pace too.
    # Maximum steps are odd values on purpose: a step that divides the
    # distance between stimulus corners can land a hair short of the next
    # one, and ngspice then stops with "Timestep too small" (seen at 4 ps).
    # Delay runs need steps under a tenth of Q's transition: 8 ps moved a
    # 74 ps transition by 0.3 ps against a 1 ps step, 24 ps by 2.9 ps.
    variable bench [dict create \
        pace_ns             {ss_125C_1v60 1.4 tt_027C_1v80 1.0 ff_n40C_1v95 0.8
                             ss_100C_1v60 1.4 tt_025C_1v80 1.0} \
        settle              0.02 \
        leakage_step_ps     10 \
        leakage_stop_ns     1 \
        growth              0.10 \
        prep_slew_ns        0.01 \
        settle_room         0.8 \
        judge_room          0.6 \
        load_room           25 \
        quiet_room          0.2 \
        setup_room          0.4 \
        hold_room           0.3 \
        observe_room        0.5 \
        margin_ns           0.005 \
        setup_window        {-0.3 0.5} \
        hold_window         {-0.3 0.4} \
        window_ramp         0.2 \
        delay_max_step_ps   {3.937 3.937 3.937 5.903 7.919} \
        max_step_ps         19.87 \
        seed_slope          0.2 \
        seed_share          0.5 \
        capacitance_slew_ns 0.15 \
        pulse_slew_ns       0.15 \
        pulse_bracket_ps    1024 \
        pulse_halvings      10 \
    ]

    # Each cell: the clock edges that capture, and the storage nets of the
    # latches that close at the rising and at the falling clock edge, as named
    # in the extracted netlist, each holding its bit inverted. In the kit's
    # single-edge dfxtp_1 these are the master and the slave. Our dff_ms_1
    # slave writes SS with Q's own sense, so its inverted net SSB is given.
    # Topology B's SR and SF hold the bit true, so its keepers' data nets SRB and SFB are named,
    # and SR and SF are listed as complements. A nodeset on SRB alone once let
    # the operating point settle in the other state of latch F at ff_n40C_1v95,
    # so each complement is set to the opposite rail as well. Even so, at
    # ff_n40C_1v95 the operating point with CLK high and latch R holding a 1
    # did not converge from the nodeset, and ngspice's gmin stepping then
    # settled latch R at 0, although a transient holds that state for 2 us.
    # Leakage states are therefore held by .ic and read at the end of a short
    # transient, for every cell.
    # Topology B's output inverter is at the template minimum, and at 0.03 pF
    # Q had not settled within the 1.0 ns pace at tt_027C_1v80, so it brings
    # longer paces. Its D path is slow too: in a pulse the new bit arrives half
    # the width after the first edge, and the low pulse taking a 0 still failed
    # at 1278 ps at ss_125C_1v60, the end of the bench's pulse bracket, so it
    # searches a bracket twice as wide.
    #
    # Topology C's latch opens at the clock edge while the AOI22 still selects
    # it until the other select has risen, so D must hold past that: its
    # falling-edge hold was past 400 ps at tt_027C_1v80, outside the window of
    # the default pace, and its low pulse taking a 0 failed at the end of the
    # default bracket at ss_125C_1v60. It takes Topology B's paces and bracket,
    # except at ss_125C_1v60, where its falling-edge hold at the slowest clock
    # and D slews needed a trial at 1316 ps against the 1293 ps that a 2.4 ns
    # pace allows.
    #
    # A cell may bring its own grid and bench entries. dfxtp_1 takes the kit's
    # index grids, with 0.5 ns and 5 fF added to the delay grid because the
    # kit's constraint slews and our constraint load must lie on it.
    variable cells {
        zedet_sc_hd__detff_tg_1 {
            edges {rise fall}
            storage {rise sr fall sf}
        }
        zedet_sc_hd__detff_aoi_1 {
            edges {rise fall}
            storage {rise sr fall sf}
            bench {
                pace_ns {ss_125C_1v60 3.0 tt_027C_1v80 1.8 ff_n40C_1v95 1.4}
                pulse_bracket_ps 2048
            }
        }
        zedet_sc_hd__detff_c2mos_1 {
            edges {rise fall}
            storage {rise srb fall sfb}
            complements {rise sr fall sf}
            bench {
                pace_ns {ss_125C_1v60 2.4 tt_027C_1v80 1.8 ff_n40C_1v95 1.4}
                pulse_bracket_ps 2048
            }
        }
        zedet_sc_hd__dff_ms_1 {
            edges {rise}
            storage {rise sm fall ssb}
        }
        sky130_fd_sc_hd__dfxtp_1 {
            edges {rise}
            storage {rise a_466_413 fall a_1059_315}
            grid {
                slews_ns {0.01 0.0230506 0.0531329 0.122474 0.282311 0.5 0.650743 1.5}
                loads_pf {0.0005 0.00131045 0.00343455 0.005 0.00900162 0.0235923 0.0618331 0.162058}
                constraint_slews_ns {0.01 0.5 1.5}
                constraint_load_pf 0.005
            }
            bench {
                delay_max_step_ps {3.937 3.937 3.937 3.937 3.937 5.903 7.919 7.919}
                capacitance_slew_ns 0.122474
            }
        }
    }

    # The cell whose deck is written or whose results are read. With none
    # set, the grid and bench are those of our own flip-flops.
    variable current ""

    # Grid points of the constraint tables in waves, every table's wave in
    # the same transients: the centre from a fixed seed, its neighbours at
    # the fastest slews from it, those at the slowest slews from the centre
    # and the fast neighbour, then the corners from the sum of their two
    # neighbours less the centre.
    variable waves {
        {{1 1}}
        {{0 1} {1 0}}
        {{2 1} {1 2}}
        {{0 0} {0 2} {2 0} {2 2}}
    }
    variable first_seed_ps 0

    dict set ::zedet::char::kinds zedet_sc_hd__detff_tg_1 detff
    dict set ::zedet::char::kinds zedet_sc_hd__detff_c2mos_1 detff
    dict set ::zedet::char::kinds zedet_sc_hd__detff_aoi_1 detff
    dict set ::zedet::char::kinds zedet_sc_hd__dff_ms_1 detff
    dict set ::zedet::char::kinds sky130_fd_sc_hd__dfxtp_1 detff
}

proc ::zedet::char::detff::use_cell {cell} {
    variable cells
    variable current
    if {![dict exists $cells $cell]} {
        error "no flip-flop description of $cell (known: [join [dict keys $cells] {, }])"
    }
    set current $cell
}

proc ::zedet::char::detff::cell_entry {key} {
    variable cells
    variable current
    if {$current ne "" && [dict exists $cells $current $key]} {
        return [dict get $cells $current $key]
    }
    return {}
}

proc ::zedet::char::detff::bench_get {key} {
    variable bench
    set own [cell_entry bench]
    if {[dict exists $own $key]} {
        return [dict get $own $key]
    }
    return [dict get $bench $key]
}

proc ::zedet::char::detff::grid_get {key} {
    set own [cell_entry grid]
    if {[dict exists $own $key]} {
        return [dict get $own $key]
    }
    return [::zedet::char::grid_get $key]
}

# Capturing clock edges of the current cell
proc ::zedet::char::detff::edges {} {
    set own [cell_entry edges]
    if {$own eq ""} {
        return {rise fall}
    }
    return $own
}

proc ::zedet::char::detff::single_edge {} {
    return [expr {[llength [edges]] == 1}]
}

# Inverted bit held by the latch that closes at the falling edge. In a DETFF
# it follows D while the clock is high, and a slave always holds Q's bit.
proc ::zedet::char::detff::fall_latch_bit {clock data bit} {
    if {[single_edge]} {
        return [expr {!$bit}]
    }
    return [expr {$clock ? !$data : !$bit}]
}

proc ::zedet::char::detff::pace {corner_name} {
    set paces [bench_get pace_ns]
    if {![dict exists $paces $corner_name]} {
        error "no pace for corner $corner_name"
    }
    return [dict get $paces $corner_name]
}

proc ::zedet::char::detff::storage_of {cell} {
    variable cells
    if {![dict exists $cells $cell storage]} {
        error "no storage nets for $cell (known: [join [dict keys $cells] {, }])"
    }
    return [dict get $cells $cell storage]
}

proc ::zedet::char::detff::opposite {edge} {
    return [dict get {rise fall fall rise} $edge]
}

proc ::zedet::char::detff::rail {bit vdd} {
    return [expr {$bit ? double($vdd) : 0.0}]
}

proc ::zedet::char::detff::sense_of {bit} {
    return [expr {$bit ? "rise" : "fall"}]
}

# Level within share of VDD of the bit's rail
proc ::zedet::char::detff::near {level bit vdd share} {
    set margin [expr {$share * $vdd}]
    if {$bit} { return [expr {$level >= $vdd - $margin}] }
    return [expr {$level <= $margin}]
}

proc ::zedet::char::detff::slew_index {slew} {
    set index [lsearch -real [grid_get slews_ns] $slew]
    if {$index < 0} {
        error "transition $slew ns is not on the delay grid ([grid_get slews_ns])"
    }
    return $index
}

proc ::zedet::char::detff::load_index {load} {
    set index [lsearch -real [grid_get loads_pf] $load]
    if {$index < 0} {
        error "load $load pF is not on the delay grid ([grid_get loads_pf])"
    }
    return $index
}

proc ::zedet::char::detff::number {value} {
    return [format %.6g $value]
}

# Circuit

# Nodeset of the storage nets at the nrise and nfall parameters, and of any
# complements at the opposite rail
proc ::zedet::char::detff::storage_terms {cell} {
    variable cells
    set storage [storage_of $cell]
    set terms [list "v(xdut.[dict get $storage rise])={nrise}" "v(xdut.[dict get $storage fall])={nfall}"]
    if {[dict exists $cells $cell complements]} {
        set complements [dict get $cells $cell complements]
        foreach edge {rise fall} {
            if {![dict exists $complements $edge]} {
                error "complements of $cell name no net for the $edge latch"
            }
            lappend terms "v(xdut.[dict get $complements $edge])={vdd-n$edge}"
        }
    }
    return [join $terms " "]
}

proc ::zedet::char::detff::circuit {corner_name cell folder} {
    set path [netlist_path $cell]
    set nets [netlist_nets $path]
    set held [dict values [storage_of $cell]]
    if {[dict exists $::zedet::char::detff::cells $cell complements]} {
        lappend held {*}[dict values [dict get $::zedet::char::detff::cells $cell complements]]
    }
    foreach net $held {
        if {![dict exists $nets $net]} {
            error "netlist $path has no net $net, which the leakage runs hold"
        }
    }
    set nodes {CLK clk D d Q q VGND 0 VNB 0 VPB vdd VPWR vdd}
    set connections {}
    foreach port [subckt_ports $path $cell] {
        if {![dict exists $nodes $port]} {
            error "$cell port $port has no connection in the flip-flop testbench"
        }
        lappend connections [dict get $nodes $port]
    }
    set storage [storage_of $cell]
    return [join [list \
        "zedet characterisation $cell $corner_name" \
        ".lib [model_library] [corner_get $corner_name process]" \
        ".include [relative_path $folder $path]" \
        ".temp [corner_get $corner_name temp]" \
        ".param vdd=[corner_get $corner_name vdd] lclk=0 ldata=0 nrise=0 nfall=0" \
        "Vdd vdd 0 {vdd}" \
        "Vclk clk 0 pwl(0 {lclk} 1n {lclk})" \
        "Vd d 0 pwl(0 {ldata} 1n {ldata})" \
        "Xdut $connections $cell" \
        "Cload q 0 5f" \
        ".ic [storage_terms $cell]" \
        ".end"] \n]\n
}

# Timelines of clock and data ramps {middle_ns slew_ns level ?tag?}

proc ::zedet::char::detff::line_new {} {
    return [dict create clock {} data {} data_level 0]
}

proc ::zedet::char::detff::line_clock {lineVar middle slew level} {
    upvar 1 $lineVar line
    dict lappend line clock [list $middle $slew $level]
}

# A D ramp, left out when D already holds the level
proc ::zedet::char::detff::line_data {lineVar middle slew level {tag ""}} {
    upvar 1 $lineVar line
    if {$level == [dict get $line data_level]} {
        if {$tag ne ""} { error "tested D ramp $tag does not change D" }
        return
    }
    dict lappend line data [list $middle $slew $level {*}[expr {$tag eq "" ? {} : [list $tag]}]]
    dict set line data_level $level
}

# Start of the first ramp of either input after time, or stop
proc ::zedet::char::detff::next_ramp {line after stop} {
    set next $stop
    foreach key {clock data} {
        foreach ramp [dict get $line $key] {
            set start [expr {[lindex $ramp 0] - [ramp_ns [lindex $ramp 1]] / 2.0}]
            if {$start > $after && $start < $next} { set next $start }
        }
    }
    return $next
}

# Clock edges in order, each {slew_index edge bit}, with D set up for each
# bit. A phase holds the ramps on both sides, the setup room and, after an
# edge that moved Q, room for Q to settle; slew_index -1 is a preparing edge.
proc ::zedet::char::detff::clocked_line {corner_name edges load} {
    set vdd [corner_get $corner_name vdd]
    set pace [pace $corner_name]
    set prep [bench_get prep_slew_ns]
    set setup [expr {[bench_get setup_room] * $pace}]
    set quiet [expr {[bench_get quiet_room] * $pace}]
    set settle [room $corner_name $load]
    set slews [grid_get slews_ns]

    set line [line_new]
    set time [expr {0.1 + [ramp_ns $prep] + $setup}]
    set previous 0.0
    set moved 1
    set q ""
    set placed {}
    foreach item $edges {
        lassign $item slew_index edge bit
        set slew [expr {$slew_index < 0 ? $prep : [lindex $slews $slew_index]}]
        set ramp [ramp_ns $slew]
        set time [expr {$time + $previous / 2.0 + $ramp / 2.0 + $setup + ($moved ? $settle : $quiet)}]
        line_data line [expr {$time - $ramp / 2.0 - $setup}] $prep [rail $bit $vdd]
        line_clock line $time $slew [rail [expr {$edge eq "rise"}] $vdd]
        lappend placed [list $slew_index $edge $bit $time $ramp]
        set previous $ramp
        set moved [expr {$bit ne $q}]
        set q $bit
    }
    dict set line stop [expr {$time + $previous / 2.0 + $settle}]
    dict set line placed $placed
    return $line
}

proc ::zedet::char::detff::room {corner_name load {key settle_room}} {
    return [expr {[pace $corner_name] * ([bench_get $key] + [bench_get load_room] * $load)}]
}

# Delay tables: one transient per load holding every slew. Each slew runs six
# edges taking 1 0 0 1 0 0, so Q rises and falls once on each clock edge. A
# single-edge cell takes 1 1 0 0 on rise fall rise fall instead.
proc ::zedet::char::detff::delay_plan {corner_name load} {
    set edges {{-1 rise 0} {-1 fall 0}}
    set pattern {rise fall rise fall rise fall}
    set bits {1 0 0 1 0 0}
    if {[single_edge]} {
        set pattern {rise fall rise fall}
        set bits {1 1 0 0}
    }
    for {set index 0} {$index < [llength [grid_get slews_ns]]} {incr index} {
        foreach edge $pattern bit $bits {
            lappend edges [list $index $edge $bit]
        }
    }
    set line [clocked_line $corner_name $edges $load]
    set margin [bench_get margin_ns]
    set stop [dict get $line stop]
    set measured {}
    set q 0
    foreach item [dict get $line placed] {
        lassign $item slew_index edge bit time ramp
        if {$slew_index >= 0 && $bit != $q} {
            lappend measured [dict create slew $slew_index edge $edge sense [sense_of $bit] time $time \
                start [expr {$time - $ramp / 2.0 - $margin}] \
                end [expr {[next_ramp $line $time $stop] - $margin}]]
        }
        set q $bit
    }
    return [dict create clock [waveform 0.0 [dict get $line clock]] \
        data [waveform 0.0 [dict get $line data]] stop $stop measured $measured]
}

# Clock energy with Q held: a rising and a falling edge per slew with D and Q
# at 0, then the same at 1
proc ::zedet::char::detff::clock_plan {corner_name} {
    set edges {{-1 rise 0} {-1 fall 0}}
    foreach bit {0 1} {
        if {$bit} { lappend edges {-1 rise 1} {-1 fall 1} }
        for {set index 0} {$index < [llength [grid_get slews_ns]]} {incr index} {
            lappend edges [list $index rise $bit] [list $index fall $bit]
        }
    }
    set line [clocked_line $corner_name $edges [grid_get constraint_load_pf]]
    set margin [bench_get margin_ns]
    set stop [dict get $line stop]
    set measured {}
    foreach item [dict get $line placed] {
        lassign $item slew_index edge bit time ramp
        if {$slew_index < 0} continue
        lappend measured [dict create slew $slew_index edge $edge bit $bit time $time \
            start [expr {$time - $ramp / 2.0 - $margin}] \
            end [expr {[next_ramp $line $time $stop] - $margin}]]
    }
    return [dict create clock [waveform 0.0 [dict get $line clock]] \
        data [waveform 0.0 [dict get $line data]] stop $stop measured $measured]
}

# Data energy with the clock held: D rises and falls at each slew while CLK
# is low, then again while CLK is high. Q stays at 0.
proc ::zedet::char::detff::data_plan {corner_name} {
    set vdd [corner_get $corner_name vdd]
    set prep [bench_get prep_slew_ns]
    set prep_ramp [ramp_ns $prep]
    set room [room $corner_name [grid_get constraint_load_pf]]
    set margin [bench_get margin_ns]
    set slews [grid_get slews_ns]

    set line [line_new]
    set time [expr {0.1 + $prep_ramp}]
    foreach level [list $vdd 0.0] {
        set time [expr {$time + $prep_ramp + $room}]
        line_clock line $time $prep $level
    }
    set previous $prep_ramp
    set placed {}
    foreach clock {0 1} {
        if {$clock} {
            set time [expr {$time + $previous / 2.0 + $prep_ramp / 2.0 + $room}]
            line_clock line $time $prep $vdd
            set previous $prep_ramp
        }
        set index 0
        foreach slew $slews {
            set ramp [ramp_ns $slew]
            foreach sense {rise fall} {
                set time [expr {$time + $previous / 2.0 + $ramp / 2.0 + $room}]
                line_data line $time $slew [rail [expr {$sense eq "rise"}] $vdd]
                lappend placed [list $index $sense $clock $time $ramp]
                set previous $ramp
            }
            incr index
        }
    }
    set stop [expr {$time + $previous / 2.0 + $room}]
    set measured {}
    foreach item $placed {
        lassign $item slew_index sense clock time ramp
        lappend measured [dict create slew $slew_index sense $sense clock $clock time $time \
            start [expr {$time - $ramp / 2.0 - $margin}] \
            end [expr {[next_ramp $line $time $stop] - $margin}]]
    }
    return [dict create clock [waveform 0.0 [dict get $line clock]] \
        data [waveform 0.0 [dict get $line data]] stop $stop measured $measured]
}

# Constraint searches

# Every search: id, clock edge, kind (setup or hold), data sense, clock and
# data slew indices on the constraint grid, and the bit the tested edge takes.
# A hold trial's D moves away from the taken bit, so D rising tests a 0.
proc ::zedet::char::detff::searches {} {
    set result {}
    foreach edge [edges] {
        foreach kind {setup hold} {
            foreach sense {rise fall} {
                for {set clock 0} {$clock < 3} {incr clock} {
                    for {set data 0} {$data < 3} {incr data} {
                        set bit [expr {$kind eq "setup" ? $sense eq "rise" : $sense eq "fall"}]
                        dict set result [table_id $edge $kind $sense]$clock$data [dict create \
                            edge $edge kind $kind sense $sense clock $clock data $data bit $bit]
                    }
                }
            }
        }
    }
    return $result
}

proc ::zedet::char::detff::table_id {edge kind sense} {
    return [string index $edge 0][string index $kind 0][string index $sense 0]
}

# Offsets a search may try, in whole ps. A slow clock closes the latch late
# and a slow D reaches it late, so the window grows with each ramp on its
# side: setups go negative with the clock ramp and holds with the D ramp.
proc ::zedet::char::detff::search_window {corner_name kind clock_slew data_slew} {
    set pace [pace $corner_name]
    lassign [bench_get ${kind}_window] low high
    set clock [expr {[bench_get window_ramp] * [ramp_ns $clock_slew]}]
    set data [expr {[bench_get window_ramp] * [ramp_ns $data_slew]}]
    if {$kind eq "setup"} {
        set low [expr {$low * $pace - $clock}]
        set high [expr {$high * $pace + $data}]
    } else {
        set low [expr {$low * $pace - $data}]
        set high [expr {$high * $pace + $clock}]
    }
    return [list [expr {round($low * 1000)}] [expr {round($high * 1000)}]]
}

proc ::zedet::char::detff::window_of {corner_name search} {
    set slews [grid_get constraint_slews_ns]
    return [search_window $corner_name [dict get $search kind] \
        [lindex $slews [dict get $search clock]] [lindex $slews [dict get $search data]]]
}

# Seed of a search as an ngspice expression, and the same from finished
# results (a dict of id and value_ps)
# Seeds in ps. A neighbour at a faster slew is the centre shifted by
# seed_slope times the change of that input's ramp, in the direction a slower
# input moves the constraint. A neighbour at a slower slew continues the line
# from the fast neighbour through the centre, at seed_share of its slope,
# because the constraint bends over as the ramp grows. A corner is the sum of
# its two neighbours less the centre.
proc ::zedet::char::detff::seed_parts {id} {
    set search [dict get [searches] $id]
    set table [string range $id 0 2]
    set clock [dict get $search clock]
    set data [dict get $search data]
    set setup [expr {[dict get $search kind] eq "setup"}]
    set ramps {}
    foreach slew [grid_get constraint_slews_ns] { lappend ramps [ramp_ns $slew] }
    if {$clock == 1 && $data == 1} {
        return [list first]
    }
    if {$clock != 1 && $data != 1} {
        return [list corner ${table}${clock}1 ${table}1${data} ${table}11]
    }
    set key [expr {$clock != 1 ? "clock" : "data"}]
    set index [expr {$clock != 1 ? $clock : $data}]
    if {$index == 0} {
        set sign [expr {($key eq "clock") == $setup ? -1 : 1}]
        set change [expr {[lindex $ramps 0] - [lindex $ramps 1]}]
        return [list fast ${table}11 [expr {round($sign * [bench_get seed_slope] * $change * 1000)}]]
    }
    set fast [expr {$key eq "clock" ? "${table}01" : "${table}10"}]
    set ratio [expr {([lindex $ramps 2] - [lindex $ramps 1]) / ([lindex $ramps 1] - [lindex $ramps 0])}]
    return [list slow ${table}11 $fast [expr {[bench_get seed_share] * $ratio}]]
}

proc ::zedet::char::detff::seed_expression {id} {
    variable first_seed_ps
    set parts [seed_parts $id]
    switch -- [lindex $parts 0] {
        first { return $first_seed_ps }
        fast { return "(\$hi_[lindex $parts 1]) + ([lindex $parts 2])" }
        slow {
            lassign $parts - centre fast factor
            return "floor((\$hi_$centre) + [format %.6f $factor] * ((\$hi_$centre) - (\$hi_$fast)) + 0.5)"
        }
        corner {
            lassign $parts - first second centre
            return "(\$hi_$first) + (\$hi_$second) - (\$hi_$centre)"
        }
    }
}

proc ::zedet::char::detff::seed_value {id values} {
    variable first_seed_ps
    set parts [seed_parts $id]
    set kind [lindex $parts 0]
    foreach name [lrange $parts 1 [expr {$kind eq "corner" ? 3 : ($kind eq "slow" ? 2 : 1)}]] {
        if {![dict exists $values $name]} {
            error "search $id has no seed: $name has no result"
        }
    }
    switch -- $kind {
        first { return $first_seed_ps }
        fast { return [expr {[dict get $values [lindex $parts 1]] + [lindex $parts 2]}] }
        slow {
            lassign $parts - centre fast factor
            set factor [format %.6f $factor]
            set centre [dict get $values $centre]
            return [expr {floor($centre + $factor * ($centre - [dict get $values $fast]) + 0.5)}]
        }
        corner {
            lassign $parts - first second centre
            return [expr {[dict get $values $first] + [dict get $values $second] - [dict get $values $centre]}]
        }
    }
}

# One wave's stimulus. A slice is a preparing edge, which leaves Q at the bit
# opposite to the one under test, and the tested edge. Its judging window
# ends at the next slice's preparing edge, before Q can move again. Tested D
# ramps sit at zero offset and carry their search's id as tag.
proc ::zedet::char::detff::wave_plan {corner_name ids} {
    set vdd [corner_get $corner_name vdd]
    set pace [pace $corner_name]
    set prep [bench_get prep_slew_ns]
    set prep_ramp [ramp_ns $prep]
    set setup [expr {[bench_get setup_room] * $pace}]
    set hold [expr {[bench_get hold_room] * $pace}]
    set settle [room $corner_name [grid_get constraint_load_pf] judge_room]
    set observe [expr {[bench_get observe_room] * $pace}]
    set margin [bench_get margin_ns]
    set slews [grid_get constraint_slews_ns]
    set all [searches]

    # searches at the slowest slews come first, so that the late slots,
    # where mostly they still run, can stop the transient early
    set ordered {}
    foreach slow {1 0} {
        foreach edge [edges] {
            foreach id $ids {
                if {![dict exists $all $id]} { error "unknown constraint search $id" }
                set search [dict get $all $id]
                set last [expr {[llength $slews] - 1}]
                if {[dict get $search edge] eq $edge
                        && ([dict get $search clock] == $last || [dict get $search data] == $last) == $slow} {
                    lappend ordered $id
                }
            }
        }
    }

    set line [line_new]
    set time 0.1
    set last fall
    set slices {}
    foreach id $ordered {
        set search [dict get $all $id]
        set edge [dict get $search edge]
        set kind [dict get $search kind]
        set bit [dict get $search bit]
        set old [expr {!$bit}]
        set clock_slew [lindex $slews [dict get $search clock]]
        set data_slew [lindex $slews [dict get $search data]]
        set clock_ramp [ramp_ns $clock_slew]
        set data_ramp [ramp_ns $data_slew]
        lassign [window_of $corner_name $search] low high
        set low [expr {$low / 1000.0}]
        set high [expr {$high / 1000.0}]

        # preparing edge, after a filler edge when the clock already sits
        # there. A single-edge cell is prepared by the tested edge itself, and
        # a release edge after it opens the master again.
        set prepare [expr {[single_edge] ? $edge : [opposite $edge]}]
        if {$last eq $prepare} {
            set time [expr {$time + $prep_ramp + $setup}]
            line_clock line $time $prep [rail [expr {$prepare ne "rise"}] $vdd]
            set time [expr {$time + $prep_ramp + $settle}]
        } elseif {$time < 0.2 + $prep_ramp + $setup} {
            set time [expr {0.2 + $prep_ramp + $setup}]
        }
        line_data line [expr {$time - $prep_ramp / 2.0 - $setup}] $prep [rail $old $vdd]
        line_clock line $time $prep [rail [expr {$prepare eq "rise"}] $vdd]
        set prepared $time
        set free [expr {$prepared + $prep_ramp / 2.0 + $hold}]
        if {[single_edge]} {
            set released [expr {$prepared + $prep_ramp + $settle}]
            line_clock line $released $prep [rail [expr {$edge ne "rise"}] $vdd]
            set free [expr {max($free, $released + $prep_ramp / 2.0)}]
        }

        # tested edge
        set span [expr {$prep_ramp / 2.0 + $settle + $clock_ramp / 2.0}]
        if {[single_edge]} {
            set span [expr {max($span, $free - $prepared + $prep_ramp + $setup + $clock_ramp / 2.0)}]
        }
        if {$kind eq "setup"} {
            set span [expr {max($span, $free - $prepared + $high + $data_ramp / 2.0 + $margin)}]
        } else {
            set span [expr {max($span, $free - $prepared + $prep_ramp + $setup + $clock_ramp / 2.0,
                $free - $prepared + $prep_ramp + $margin - $low + $data_ramp / 2.0)}]
            line_data line [expr {$free + $prep_ramp / 2.0}] $prep [rail $bit $vdd]
        }
        set tested [expr {$prepared + $span}]
        line_clock line $tested $clock_slew [rail [expr {$edge eq "rise"}] $vdd]

        # tested D ramp and the judging window, which leaves room for the next
        # slice's D to be set up before its preparing edge
        set after [expr {$clock_ramp / 2.0 + $settle}]
        if {$kind eq "setup"} {
            line_data line $tested $data_slew [rail $bit $vdd] $id
            set after [expr {max($after, -$low + $data_ramp / 2.0 + $margin + $setup + $prep_ramp)}]
        } else {
            line_data line $tested $data_slew [rail $old $vdd] $id
            set after [expr {max($after, $high + $data_ramp / 2.0 + $observe + $setup + $prep_ramp)}]
        }
        set end [expr {$tested + $after}]
        lappend slices [dict create id $id prepared $prepared tested $tested end $end \
            sign [expr {$kind eq "setup" ? -1 : 1}] low $low high $high]
        set time $end
        set last $edge
    }
    set stop [expr {$time + $prep_ramp + $settle}]

    # every tested ramp anywhere in its window keeps the waveform in order
    set base [tagged_waveform 0.0 [dict get $line data]]
    foreach side {low high} {
        set points [dict get $base points]
        foreach slice $slices {
            lassign [dict get $base tags [dict get $slice id]] first second
            set shift [expr {[dict get $slice sign] * [dict get $slice $side]}]
            foreach index [list $first $second] {
                lset points [expr {2 * $index}] [expr {[lindex $points [expr {2 * $index}]] + $shift}]
            }
        }
        if {[catch {check_waveform $points} message]} {
            error "constraint wave at $corner_name: a search at its $side offsets breaks the D waveform: $message"
        }
    }
    return [dict create clock [waveform 0.0 [dict get $line clock]] data [dict get $base points] \
        tags [dict get $base tags] slices $slices stop $stop]
}

# Pulse width: four slices, a clock high taking 1 and 0, then a clock low
# taking 1 and 0. A slice is a preparing edge E0 that leaves Q unchanged,
# the pulse from E1 to E2, a closing edge E3 and a last phase before the
# next slice. D moves to each bit halfway between the edges around it, so
# within the pulse it moves at its middle.
proc ::zedet::char::detff::pulse_bracket {} {
    set ramp [expr {ceil([ramp_ns [bench_get pulse_slew_ns]] * 1000)}]
    set low [expr {int($ramp) + 4}]
    return [list $low [expr {$low + [bench_get pulse_bracket_ps]}]]
}

proc ::zedet::char::detff::pulse_plan {corner_name} {
    set vdd [corner_get $corner_name vdd]
    set prep [bench_get prep_slew_ns]
    set slew [bench_get pulse_slew_ns]
    set ramp [ramp_ns $slew]
    set phase [expr {$ramp + [room $corner_name [grid_get constraint_load_pf]]}]
    lassign [pulse_bracket] low high
    set widest [expr {$high / 1000.0}]

    set line [line_new]
    set time [expr {0.2 + $phase}]
    line_clock line $time $slew $vdd
    set last rise
    set slices {}
    foreach {kind bit} {high 1 high 0 low 1 low 0} {
        set first [expr {$kind eq "high" ? "rise" : "fall"}]
        set prepare [opposite $first]
        if {$last eq $prepare} {
            set time [expr {$time + $phase}]
            line_clock line $time $slew [rail [expr {$first eq "rise"}] $vdd]
        }
        set e0 [expr {$time + $phase}]
        set e1 [expr {$e0 + $phase}]
        set e3 [expr {$e1 + $widest + $phase}]
        set until [expr {$e3 + $phase}]
        line_data line [expr {$e0 - $phase / 2.0}] $prep [rail [expr {!$bit}] $vdd]
        line_clock line $e0 $slew [rail [expr {$prepare eq "rise"}] $vdd]
        line_data line [expr {($e0 + $e1) / 2.0}] $prep [rail $bit $vdd]
        line_clock line $e1 $slew [rail [expr {$first eq "rise"}] $vdd]
        set id [string index $kind 0]$bit
        line_data line [expr {$e1 + $low / 2000.0}] $prep [rail [expr {!$bit}] $vdd] d$id
        dict lappend line clock [list [expr {$e1 + $low / 1000.0}] $slew \
            [rail [expr {$prepare eq "rise"}] $vdd] c$id]
        line_data line [expr {$e1 + $widest + $phase / 2.0}] $prep [rail $bit $vdd]
        line_clock line $e3 $slew [rail [expr {$first eq "rise"}] $vdd]
        lappend slices [dict create id $id kind $kind bit $bit e0 $e0 e1 $e1 e3 $e3 until $until]
        set time $e3
        set last $first
    }
    set stop [expr {$time + 2 * $phase}]
    set clock [tagged_waveform 0.0 [dict get $line clock]]
    set data [tagged_waveform 0.0 [dict get $line data]]

    # the widest pulse keeps both waveforms in order too
    foreach {name wave unit} [list clock $clock 1000.0 data $data 2000.0] {
        set points [dict get $wave points]
        foreach slice $slices {
            lassign [dict get $wave tags [string index $name 0][dict get $slice id]] first second
            foreach index [list $first $second] {
                lset points [expr {2 * $index}] \
                    [expr {[lindex $points [expr {2 * $index}]] + ($high - $low) / $unit}]
            }
        }
        if {[catch {check_waveform $points} message]} {
            error "pulse slices at $corner_name: the widest pulse breaks the $name waveform: $message"
        }
    }
    return [dict create clock $clock data $data slices $slices stop $stop ramp $ramp]
}

# Control lines

# Earlier plots are dropped before each transient. Every vector lookup
# walks them, which made the later slots of a wave several times slower.
proc ::zedet::char::detff::tran_lines {stop max_step} {
    return [list "destroy all" "tran 1p $stop 0 ${max_step}p"]
}

proc ::zedet::char::detff::power_line {vdd} {
    return "let p = -($vdd * i(vdd)) - v(clk) * i(vclk) - v(d) * i(vd)"
}

proc ::zedet::char::detff::stimulus_lines {name clock data} {
    return [list "setplot const" [compose_line ck$name $clock] [compose_line dt$name $data] \
        "alter @vclk\[pwl\] = ck$name" "alter @vd\[pwl\] = dt$name"]
}

# A level test as an ngspice expression: within share of VDD of the bit's rail
proc ::zedet::char::detff::near_expression {vector bit vdd share} {
    if {$bit} {
        return "($vector ge [number [expr {$vdd * (1 - $share)}]])"
    }
    return "($vector le [number [expr {$vdd * $share}]])"
}

# Leakage in each state of CLK, D and the stored bit, at the end of a short
# transient. The latch that is open follows D, and the closed one is set by
# .ic, which holds its storage net through the initial operating point and
# then lets go. We do not use op with .nodeset, because at ff_n40C_1v95 the
# operating point often fails to converge from the nodesets, and the gmin
# stepping that follows drops them and may settle in the other state.
proc ::zedet::char::detff::leakage_lines {corner_name} {
    set vdd [corner_get $corner_name vdd]
    set lines {}
    foreach clock {0 1} {
        foreach data {0 1} {
            foreach bit {0 1} {
                set rise [rail [expr {$clock ? !$bit : !$data}] $vdd]
                set fall [rail [fall_latch_bit $clock $data $bit] $vdd]
                lappend lines "echo \"zedet $corner_name step leakage $clock $data $bit\"" \
                    "alterparam lclk = [rail $clock $vdd]" "alterparam ldata = [rail $data $vdd]" \
                    "alterparam nrise = $rise" "alterparam nfall = $fall" reset \
                    {*}[tran_lines [seconds [bench_get leakage_stop_ns]] [bench_get leakage_step_ps]] \
                    "let last = length(v(q)) - 1" \
                    "let lq = v(q)\[last\]" "let lrise = v(xdut.STORE_RISE)\[last\]" \
                    "let lfall = v(xdut.STORE_FALL)\[last\]" \
                    "let lpower = -($vdd * i(vdd)\[last\]) - [rail $clock $vdd] * i(vclk)\[last\] - [rail $data $vdd] * i(vd)\[last\]" \
                    "echo \"zedet $corner_name leakage $clock $data $bit \$&lq \$&lrise \$&lfall \$&lpower\""
            }
        }
    }
    return $lines
}

proc ::zedet::char::detff::delay_lines {corner_name} {
    set vdd [corner_get $corner_name vdd]
    set lines {}
    set constraint_load [load_index [grid_get constraint_load_pf]]
    set constraint_slews {}
    foreach slew [grid_get constraint_slews_ns] { lappend constraint_slews [slew_index $slew] }
    set load_index 0
    foreach load [grid_get loads_pf] max_step [bench_get delay_max_step_ps] {
        set plan [delay_plan $corner_name $load]
        lappend lines "echo \"zedet $corner_name step delay $load_index\"" \
            {*}[stimulus_lines d$load_index [dict get $plan clock] [dict get $plan data]] \
            "alter cload = [format %.4e [expr {$load * 1e-12}]]" \
            {*}[tran_lines [seconds [dict get $plan stop]] $max_step] [power_line $vdd]
        set n 0
        foreach item [dict get $plan measured] {
            incr n
            dict with item {}
            set direction [expr {$sense eq "rise" ? "rise" : "fall"}]
            set names {}
            foreach share {0.2 0.5 0.8} key {l m h} {
                lappend lines "meas tran $key$n when v(q)=[number [expr {$share * $vdd}]] $direction=1\
                    td=[seconds $start]" "let r$key$n = $key$n - [seconds $time]"
                lappend names "\$&r$key$n"
            }
            lappend lines "meas tran b$n find v(q) at=[seconds $start]" \
                "meas tran z$n find v(q) at=[seconds $end]" \
                "meas tran e$n integ p from=[seconds $start] to=[seconds $end]" \
                "echo \"zedet $corner_name delay $load_index $slew $edge $sense \$&b$n [join $names { }]\
                    \$&z$n \$&e$n [seconds [expr {$end - $start}]]\""
            if {$load_index == $constraint_load && $slew in $constraint_slews} {
                lappend lines "set settled_[string index $edge 0][string index $sense 0]$slew = \"\$&rm$n\""
            }
        }
        incr load_index
    }
    return $lines
}

# Energy, source charge and the range of Q over each measured window of a plan. source is the
# input whose charge is taken, and fields are the plan keys that the echo line names.
proc ::zedet::char::detff::window_lines {corner_name step source fields plan} {
    set n 0
    set lines {}
    foreach item [dict get $plan measured] {
        incr n
        set window "from=[seconds [dict get $item start]] to=[seconds [dict get $item end]]"
        set names [join [lmap field $fields {dict get $item $field}]]
        lappend lines "meas tran e$n integ p $window" "meas tran c$n integ i($source) $window" \
            "meas tran lo$n min v(q) $window" "meas tran hi$n max v(q) $window" \
            "echo \"zedet $corner_name $step $names \$&e$n \$&c$n \$&lo$n \$&hi$n\
                [seconds [expr {[dict get $item end] - [dict get $item start]}]]\""
    }
    return $lines
}

proc ::zedet::char::detff::clock_lines {corner_name} {
    set vdd [corner_get $corner_name vdd]
    set plan [clock_plan $corner_name]
    set lines [list "echo \"zedet $corner_name step clock\"" \
        {*}[stimulus_lines c [dict get $plan clock] [dict get $plan data]] \
        "alter cload = [format %.4e [expr {[grid_get constraint_load_pf] * 1e-12}]]" \
        {*}[tran_lines [seconds [dict get $plan stop]] [bench_get max_step_ps]] [power_line $vdd]]
    lappend lines {*}[window_lines $corner_name clock vclk {slew edge bit} $plan]
    return $lines
}

proc ::zedet::char::detff::data_lines {corner_name} {
    set vdd [corner_get $corner_name vdd]
    set plan [data_plan $corner_name]
    set lines [list "echo \"zedet $corner_name step data\"" \
        {*}[stimulus_lines a [dict get $plan clock] [dict get $plan data]] \
        {*}[tran_lines [seconds [dict get $plan stop]] [bench_get max_step_ps]] [power_line $vdd]]
    lappend lines {*}[window_lines $corner_name data vd {slew sense clock} $plan]
    return $lines
}

# Judge of one constraint trial: Q crosses half VDD towards the new bit
# within the settled clock-to-Q plus growth, stays past it, and ends in the
# capture band. The crossing is interpolated, and the stay is a mask on the
# time vector, because a time printed into a measure keeps six digits, which
# is 1 ps this far into the transient.
proc ::zedet::char::detff::trial_lines {corner_name id search slice} {
    set vdd [corner_get $corner_name vdd]
    set half [number [expr {$vdd / 2.0}]]
    set bit [dict get $search bit]
    set tested [seconds [dict get $slice tested]]
    set end [seconds [dict get $slice end]]
    set slew [slew_index [lindex [grid_get constraint_slews_ns] [dict get $search clock]]]
    set settled settled_[string index [dict get $search edge] 0][string index [sense_of $bit] 0]$slew
    set past [expr {$bit ? "gt" : "lt"}]
    set lines [list \
        "let lim$id = [expr {1 + [bench_get growth]}] * \$$settled" \
        "meas tran qb$id find v(q) at=$tested" \
        "meas tran qe$id find v(q) at=$end" \
        "let far$id = qe$id $past $half" \
        "let cr$id = -1" \
        "if far$id" \
        "meas tran qx$id when v(q)=$half [sense_of $bit]=1 td=$tested" \
        "let cr$id = qx$id - $tested" \
        end \
        "let mk$id = (time gt ($tested + cr$id)) and (time lt $end)" \
        "let nk$id = mean(mk$id) * length(mk$id)"]
    if {$bit} {
        lappend lines "let qw$id = vecmin(v(q) + (1 - mk$id) * 10)"
    } else {
        lappend lines "let qw$id = vecmax(v(q) - (1 - mk$id) * 10)"
    }
    lappend lines \
        "let pv = far$id and (cr$id le lim$id) and (qw$id $past $half)\
            and [near_expression qe$id $bit $vdd $::zedet::char::capture_band]" \
        "set ps_$id = \"\$&pv\"" \
        "echo \"zedet $corner_name search $id \$slot \$md_$id \$off_$id \$&lim$id \$&qb$id \$&cr$id \$&qw$id\
            \$&qe$id \$&nk$id \$ps_$id\""
    return $lines
}

proc ::zedet::char::detff::wave_lines {corner_name number points} {
    set all [searches]
    set ids {}
    foreach edge [edges] {
        foreach kind {setup hold} {
            foreach sense {rise fall} {
                foreach point $points {
                    lappend ids [table_id $edge $kind $sense][join $point {}]
                }
            }
        }
    }
    set plan [wave_plan $corner_name $ids]
    set name w$number
    set lines [list "echo \"zedet $corner_name step wave $number\"" \
        {*}[stimulus_lines $name [dict get $plan clock] [dict get $plan data]] \
        "alter cload = [format %.4e [expr {[grid_get constraint_load_pf] * 1e-12}]]"]
    foreach id $ids {
        lappend lines {*}[seeded_init_lines $id [seed_expression $id] [window_of $corner_name [dict get $all $id]]]
    }
    set slices {}
    foreach slice [dict get $plan slices] { dict set slices [dict get $slice id] $slice }

    lappend lines "set slot = 1" "repeat [seeded_slots]" "let active = 0"
    foreach id $ids { lappend lines "let active = active + [seeded_active_term $id]" }
    lappend lines "if active gt 0" \
        "echo \"zedet $corner_name step wave $number slot \$slot\"" "setplot const"
    foreach id $ids {
        lappend lines {*}[seeded_choose_lines $id]
        set slice [dict get $slices $id]
        foreach index [dict get $plan tags $id] {
            set base [lindex [dict get $plan data] [expr {2 * $index}]]
            lappend lines "let dt$name\[[expr {2 * $index}]\] = [seconds $base]\
                + [dict get $slice sign]e-12 * (\$off_$id)"
        }
    }
    # the transient stops after the last slice that still has a trial
    lappend lines "alter @vd\[pwl\] = dt$name" "let stop = 0"
    foreach slice [dict get $plan slices] {
        lappend lines "if \$md_[dict get $slice id] ne 0" \
            "let stop = [seconds [expr {[dict get $slice end] + [bench_get margin_ns]}]]" end
    }
    lappend lines {*}[tran_lines "\$&stop" [bench_get max_step_ps]]
    foreach id $ids {
        lappend lines "if \$md_$id ne 0" {*}[trial_lines $corner_name $id [dict get $all $id] [dict get $slices $id]] end
        lappend lines {*}[seeded_update_lines $id]
    }
    lappend lines end "let sv = \$slot + 1" "set slot = \"\$&sv\"" end
    return $lines
}

# Judge of one pulse trial by the capture rule. Levels between two times are
# taken over the samples strictly between them, as masks on the time vector,
# because a measure over a window that holds no sample gives 0.
proc ::zedet::char::detff::pulse_judge_lines {corner_name slice} {
    set vdd [corner_get $corner_name vdd]
    set band $::zedet::char::capture_band
    set id [dict get $slice id]
    set bit [dict get $slice bit]
    set times [list [seconds [dict get $slice e1]] e2$id [seconds [dict get $slice e3]] \
        [seconds [dict get $slice until]]]
    set lines [list "let e2$id = [seconds [dict get $slice e1]] + 1e-12 * (\$pw_$id)" "let ok$id = 1"]
    set n 0
    foreach time $times {
        incr n
        lappend lines "meas tran at$id$n find v(q) at=[expr {$n == 2 ? "\$&e2$id" : $time}]"
    }
    set held_from [seconds [dict get $slice e0]]
    set new $bit
    for {set n 1} {$n <= 4} {incr n} {
        set time [lindex $times $n-1]
        set old [expr {!$new}]
        lappend lines "let mk$id = (time gt ($held_from)) and (time lt ($time))"
        if {$old} {
            lappend lines "let hd$id$n = vecmin(v(q) + (1 - mk$id) * 10)"
        } else {
            lappend lines "let hd$id$n = vecmax(v(q) - (1 - mk$id) * 10)"
        }
        lappend lines "let ok$id = ok$id * [near_expression at$id$n $old $vdd $band]\
            * [near_expression hd$id$n $old $vdd $band]"
        if {$n == 4} break

        set next [lindex $times $n]
        set level [number [expr {$new ? $vdd * (1 - $band) : $vdd * $band}]]
        lappend lines "let mk$id = (time gt ($time)) and (time lt ($next))"
        if {$new} {
            lappend lines "let bt$id$n = vecmax(v(q) - (1 - mk$id) * 10)"
        } else {
            lappend lines "let bt$id$n = vecmin(v(q) + (1 - mk$id) * 10)"
        }
        lappend lines \
            "let rc$id$n = ([near_expression bt$id$n $new $vdd $band] or [near_expression at$id[expr {$n + 1}] $new $vdd $band])\
                * [near_expression at$id$n $old $vdd $band]" \
            "let ok$id = ok$id * rc$id$n" \
            "let ar$id$n = 0" \
            "if rc$id$n" \
            "meas tran ar$id$n when v(q)=$level [expr {$new ? "rise" : "fall"}]=1 td=[expr {$n == 2 ? "\$&e2$id" : $time}]" \
            end
        set held_from ar$id$n
        set new $old
    }
    return $lines
}

proc ::zedet::char::detff::pulse_lines {corner_name} {
    set plan [pulse_plan $corner_name]
    lassign [pulse_bracket] low high
    set halvings [bench_get pulse_halvings]
    set lines [list "echo \"zedet $corner_name step pulse\"" \
        {*}[stimulus_lines p [dict get $plan clock points] [dict get $plan data points]] \
        "alter cload = [format %.4e [expr {[grid_get constraint_load_pf] * 1e-12}]]" \
        "set wr_singlescale" "set wr_vecnames"]
    foreach slice [dict get $plan slices] {
        set id [dict get $slice id]
        lappend lines "set plo_$id = $low" "set phi_$id = $high"
    }
    lappend lines "set slot = 1" "repeat [expr {$halvings + 2}]" \
        "echo \"zedet $corner_name step pulse slot \$slot\"" "setplot const"
    foreach slice [dict get $plan slices] {
        set id [dict get $slice id]
        lappend lines "if \$slot eq 1" "set pw_$id = \$plo_$id" else "if \$slot eq 2" "set pw_$id = \$phi_$id" \
            else "let sv = ((\$plo_$id) + (\$phi_$id)) / 2" "set pw_$id = \"\$&sv\"" end end
        foreach {wave key scale} [list clock c$id 1e-12 data d$id 0.5e-12] {
            set vector [expr {$wave eq "clock" ? "ckp" : "dtp"}]
            set points [dict get $plan $wave points]
            foreach index [dict get $plan $wave tags $key] {
                set base [expr {[lindex $points [expr {2 * $index}]] - $low / ($wave eq "clock" ? 1000.0 : 2000.0)}]
                lappend lines "let $vector\[[expr {2 * $index}]\] = [seconds $base] + $scale * (\$pw_$id)"
            }
        }
    }
    lappend lines "alter @vclk\[pwl\] = ckp" "alter @vd\[pwl\] = dtp" \
        {*}[tran_lines [seconds [dict get $plan stop]] [bench_get max_step_ps]] "wrdata pulse\$slot v(q) v(clk)"
    foreach slice [dict get $plan slices] {
        set id [dict get $slice id]
        lappend lines {*}[pulse_judge_lines $corner_name $slice] \
            "set pp_$id = \"\$&ok$id\"" \
            "echo \"zedet $corner_name pulse $id \$slot \$pw_$id \$pp_$id\"" \
            "if \$slot gt 2" "if \$pp_$id eq 1" "set phi_$id = \$pw_$id" else "set plo_$id = \$pw_$id" end end
    }
    lappend lines "let sv = \$slot + 1" "set slot = \"\$&sv\"" end
    return $lines
}

proc ::zedet::char::detff::write_deck {folder corner_name cell} {
    variable waves
    use_cell $cell
    run_folder $folder
    set channel [open [file join $folder $corner_name.cir] w]
    puts -nonewline $channel [circuit $corner_name $cell $folder]
    close $channel

    set storage [storage_of $cell]
    set control [list "set num_threads=1" "set rndseed=1" \
        "echo \"zedet $corner_name step source\"" "source $corner_name.cir"]
    foreach line [leakage_lines $corner_name] {
        lappend control [string map [list STORE_RISE [dict get $storage rise] \
            STORE_FALL [dict get $storage fall]] $line]
    }
    lappend control "save v(clk) v(d) v(q) i(vdd) i(vclk) i(vd)"
    lappend control {*}[delay_lines $corner_name] {*}[clock_lines $corner_name] {*}[data_lines $corner_name]
    set number 0
    foreach points $waves {
        incr number
        lappend control {*}[wave_lines $corner_name $number $points]
    }
    # Pulse width follows the dual-edge capture rule, so a single-edge cell has none.
    if {![single_edge]} {
        lappend control {*}[pulse_lines $corner_name]
    }
    lappend control "echo \"zedet end\""

    write_control_deck $folder "zedet characterisation control" $control
}

# Results

# Log lines of one run sorted by kind, each a dict
proc ::zedet::char::detff::parse_log {path corner_name} {
    set folder [file dirname $path]
    set parsed [dict create leakage {} delay {} clock {} data {} search {} pulse {}]
    foreach line [read_char_log $path] {
        if {[lindex $line 0] ne $corner_name} {
            error "ngspice run in $folder: line for another corner \"[join $line]\""
        }
        set kind [lindex $line 1]
        switch -- $kind {
            step continue
            leakage {
                lassign [log_numbers $line 2 7 $folder] clock data bit q rise fall power
                set key [list [expr {int($clock)}] [expr {int($data)}] [expr {int($bit)}]]
                set record [dict create q $q rise $rise fall $fall power $power]
            }
            delay {
                if {[lindex $line 4] ni {rise fall} || [lindex $line 5] ni {rise fall}} {
                    error "ngspice run in $folder: unparsed line \"[join $line]\""
                }
                lassign [log_numbers [lreplace $line 4 5] 2 9 $folder] load slew before low middle high end energy window
                set key [list [expr {int($load)}] [expr {int($slew)}] [lindex $line 4] [lindex $line 5]]
                set record [dict create before $before low $low middle $middle high $high end $end \
                    energy $energy window $window]
            }
            clock - data {
                if {[lindex $line 3] ni {rise fall}} {
                    error "ngspice run in $folder: unparsed line \"[join $line]\""
                }
                lassign [log_numbers [lreplace $line 3 3] 2 7 $folder] slew state energy charge low high window
                set key [list [expr {int($slew)}] [lindex $line 3] [expr {int($state)}]]
                set record [dict create energy $energy charge $charge low $low high $high window $window]
            }
            search {
                set id [lindex $line 2]
                if {![dict exists [searches] $id]} {
                    error "ngspice run in $folder: unknown search in \"[join $line]\""
                }
                lassign [log_numbers [lrange [lreplace $line 2 2] 0 end-1] 2 9 $folder] \
                    slot mode offset limit before crossing worst end count
                set pass [lindex $line end]
                if {$pass ni {0 1}} {
                    error "ngspice run in $folder: garbled verdict \"$pass\" in \"[join $line]\""
                }
                set key [list $id [expr {int($slot)}]]
                set record [dict create mode [expr {int($mode)}] offset $offset limit $limit before $before \
                    crossing $crossing worst $worst end $end count $count pass $pass]
            }
            pulse {
                set id [lindex $line 2]
                if {$id ni {h1 h0 l1 l0}} {
                    error "ngspice run in $folder: unknown pulse in \"[join $line]\""
                }
                lassign [log_numbers [lrange [lreplace $line 2 2] 0 end-1] 2 2 $folder] slot width
                set pass [lindex $line end]
                if {$pass ni {0 1}} {
                    error "ngspice run in $folder: garbled verdict \"$pass\" in \"[join $line]\""
                }
                set key [list $id [expr {int($slot)}]]
                set record [dict create width $width pass $pass]
            }
            default {
                error "ngspice run in $folder: unparsed line \"[join $line]\""
            }
        }
        if {[dict exists $parsed $kind {*}$key]} {
            error "ngspice run in $folder: two lines for $kind [join $key]"
        }
        dict set parsed $kind {*}$key $record
    }
    return $parsed
}

# Delay, transition and energy of one measured edge, in ns and J
proc ::zedet::char::detff::delay_figures {record sense vdd} {
    set settle [bench_get settle]
    set bit [expr {$sense eq "rise"}]
    dict with record {}
    if {![near $before [expr {!$bit}] $vdd $settle]} {
        error "Q was at [format %.3f $before] V as the clock ramp began, not settled at the old bit"
    }
    if {![near $end $bit $vdd $settle]} {
        error "Q reached only [format %.3f $end] V by the end of its window, not settled at the new bit"
    }
    if {$bit ? !($low < $middle && $middle < $high) : !($high < $middle && $middle < $low)} {
        error "Q crossed 20%, 50% and 80% of VDD out of order"
    }
    if {$middle <= 0} {
        error "clock-to-Q [format %.1f [expr {$middle * 1e12}]] ps is not positive"
    }
    return [dict create delay [expr {$middle * 1e9}] transition [expr {abs($high - $low) * 1e9}]]
}

proc ::zedet::char::detff::table {values format} {
    set rows {}
    foreach row $values {
        set formatted {}
        foreach value $row { lappend formatted [format $format $value] }
        lappend rows $formatted
    }
    return $rows
}

# Leakage by state key {clock data bit}, in W, with the state checked
proc ::zedet::char::detff::leakage_figures {parsed vdd} {
    set settle [bench_get settle]
    set result {}
    foreach clock {0 1} {
        foreach data {0 1} {
            foreach bit {0 1} {
                set key [list $clock $data $bit]
                if {![dict exists $parsed leakage {*}$key]} {
                    error "no leakage for CLK $clock D $data Q $bit"
                }
                dict with parsed leakage {*}$key {}
                set rise_bit [expr {$clock ? !$bit : !$data}]
                set fall_bit [fall_latch_bit $clock $data $bit]
                if {![near $q $bit $vdd $settle] || ![near $rise $rise_bit $vdd $settle]
                        || ![near $fall $fall_bit $vdd $settle]} {
                    error "leakage state CLK $clock D $data Q $bit did not hold: Q [format %.3f $q] V,\
                        storage [format %.3f $rise] and [format %.3f $fall] V"
                }
                if {$power <= 0} {
                    error "leakage in state CLK $clock D $data Q $bit is [format %.3g $power] W, not positive"
                }
                dict set result $key $power
            }
        }
    }
    return $result
}

proc ::zedet::char::detff::when {clock data bit} {
    set terms {}
    foreach name {CLK D Q} value [list $clock $data $bit] {
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms &]
}

# Verdict of a constraint trial from its crossing and levels. A trial whose
# Q never got past half VDD logs its crossing as -1.
proc ::zedet::char::detff::trial_passes {record bit vdd} {
    set half [expr {$vdd / 2.0}]
    dict with record {}
    set far [expr {$bit ? $end > $half : $end < $half}]
    if {!$far} {
        if {$crossing != -1} {
            error "a crossing at [format %.2f [expr {$crossing * 1e12}]] ps is logged for a Q that never got past half VDD"
        }
        return 0
    }
    if {$crossing < 0} {
        error "Q got past half VDD but its crossing is logged at [format %.3g $crossing] s"
    }
    set stays [expr {$bit ? $worst > $half : $worst < $half}]
    return [expr {$crossing <= $limit && $stays && [in_band $end $bit $vdd]}]
}

# One search's value in ps, after checking every trial against the rule
proc ::zedet::char::detff::search_value {id search slots seed window limit vdd} {
    set name "search $id"
    set trials {}
    dict for {slot record} $slots {
        if {[dict get $record mode] == 0} continue
        if {![near [dict get $record before] [expr {![dict get $search bit]}] $vdd [bench_get settle]]} {
            error "$name: Q was at [format %.3f [dict get $record before]] V at the tested edge of\
                trial $slot, not settled at the old bit"
        }
        if {abs([dict get $record limit] - $limit) > 1e-5 * $limit} {
            error "$name: trial $slot judged from [format %.2f [expr {[dict get $record limit] * 1e12}]] ps\
                after the edge, not [format %.2f [expr {$limit * 1e12}]] ps"
        }
        if {[dict get $record count] < 1} {
            error "$name: trial $slot had no samples in its judging window"
        }
        if {[catch {trial_passes [dict replace $record limit $limit] [dict get $search bit] $vdd} pass]} {
            error "$name: trial $slot: $pass"
        }
        if {$pass != [dict get $record pass]} {
            error "$name: trial $slot was judged [dict get $record pass] in the log but $pass here"
        }
        lappend trials [list [mode_name [dict get $record mode]] [dict get $record offset] $pass]
    }
    return [seeded_replay $name $seed $window $trials]
}

# Verdict of each pulse trial by the capture rule on its recorded waveform,
# and the least passing width in ps
proc ::zedet::char::detff::pulse_value {folder plan id slots vdd} {
    set slice {}
    foreach candidate [dict get $plan slices] {
        if {[dict get $candidate id] eq $id} { set slice $candidate }
    }
    if {$slice eq ""} {
        error "no pulse slice $id"
    }
    set bit [dict get $slice bit]
    set e1 [expr {[dict get $slice e1] * 1e-9}]
    set trials {}
    foreach slot [lsort -integer [dict keys $slots]] {
        set width [dict get $slots $slot width]
        set path [file join $folder pulse$slot]
        set samples [read_samples $path]
        if {![dict exists $samples v(q)]} {
            error "waveform file $path has no v(q)"
        }
        set edges [list [list $e1 $bit] [list [expr {$e1 + $width * 1e-12}] [expr {!$bit}]] \
            [list [expr {[dict get $slice e3] * 1e-9}] $bit]]
        set verdict [capture_judge [dict get $samples time] [dict get $samples v(q)] $edges \
            [expr {[dict get $slice until] * 1e-9}] $vdd [expr {[dict get $slice e0] * 1e-9}]]
        if {[dict get $verdict pass] != [dict get $slots $slot pass]} {
            error "pulse $id: trial $slot at $width ps was judged [dict get $slots $slot pass] in the log\
                but [dict get $verdict pass] by the capture rule ([dict get $verdict reason] at edge\
                [dict get $verdict edge])"
        }
        lappend trials [list $width [dict get $verdict pass]]
    }
    return [dict get [bisection_replay "pulse $id" [pulse_bracket] [bench_get pulse_halvings] $trials] value]
}

# Pulse widths in ns from the least passing width of each pulse (h1 h0 l1 l0,
# in ps): a clock high or low must capture both bits, so the wider counts
proc ::zedet::char::detff::pulse_widths {values} {
    set result {}
    foreach kind {high low} {
        set candidates {}
        foreach bit {1 0} {
            set id [string index $kind 0]$bit
            if {![dict exists $values $id]} {
                error "no pulse width for $id"
            }
            dict set candidates $bit [dict get $values $id]
        }
        dict set result ${kind}_ns [format %.3f [expr {[dict get $candidates [greatest $candidates]] / 1000.0}]]
    }
    return $result
}

# Pin capacitance in pF, the greatest over the states, from the charge each
# state drew (C) on an edge
proc ::zedet::char::detff::pin_capacitance {charges vdd} {
    set values {}
    dict for {state charge} $charges {
        dict set values $state [expr {$charge / $vdd * 1e12}]
    }
    return [format %.6f [dict get $values [greatest $values]]]
}

proc ::zedet::char::detff::mean_table {first second} {
    set rows {}
    foreach row_a $first row_b $second {
        set row {}
        foreach a $row_a b $row_b { lappend row [expr {($a + $b) / 2.0}] }
        lappend rows $row
    }
    return $rows
}

proc ::zedet::char::detff::results {folder corner_name cell} {
    use_cell $cell
    set vdd [corner_get $corner_name vdd]
    set parsed [parse_log [file join $folder ngspice.log] $corner_name]
    set widths {}
    if {[single_edge]} {
        return [assemble $parsed $widths $corner_name $cell]
    }
    set plan [pulse_plan $corner_name]
    foreach id {h1 h0 l1 l0} {
        if {![dict exists $parsed pulse $id]} {
            error "pulse $id has no trials in the log"
        }
        dict set widths $id [pulse_value $folder $plan $id [dict get $parsed pulse $id] $vdd]
    }
    return [assemble $parsed $widths $corner_name $cell]
}

# The result dict from the parsed log and the pulse widths
proc ::zedet::char::detff::assemble {parsed widths corner_name cell} {
    variable waves
    set vdd [corner_get $corner_name vdd]
    set slews [grid_get slews_ns]
    set loads [grid_get loads_pf]
    set leakage [leakage_figures $parsed $vdd]

    # clock to Q, by clock edge and Q sense
    set figures {}
    foreach edge [edges] {
        foreach sense {rise fall} {
            set tables {delay {} transition {} energy {}}
            for {set slew 0} {$slew < [llength $slews]} {incr slew} {
                set rows {delay {} transition {} energy {}}
                for {set load 0} {$load < [llength $loads]} {incr load} {
                    set where "clock-to-Q at the $edge edge with Q $sense, [lindex $slews $slew] ns and\
                        [lindex $loads $load] pF"
                    set key [list $load $slew $edge $sense]
                    if {![dict exists $parsed delay {*}$key]} {
                        error "no $where in the log"
                    }
                    set record [dict get $parsed delay {*}$key]
                    if {[catch {delay_figures $record $sense $vdd} figure]} {
                        error "$where: $figure"
                    }
                    set bit [expr {$sense eq "rise"}]
                    set before [list [expr {$edge eq "fall"}] $bit [expr {!$bit}]]
                    dict lappend rows delay [dict get $figure delay]
                    dict lappend rows transition [dict get $figure transition]
                    dict lappend rows energy [internal_energy [dict get $record energy] [dict get $record window] \
                        [dict get $leakage $before] [expr {[lindex $loads $load] * 1e-12}] $vdd $bit]
                }
                dict for {key row} $rows { dict lappend tables $key $row }
            }
            dict set figures $edge $sense $tables
        }
    }
    set arcs {}
    foreach edge [edges] {
        set type [dict get {rise rising_edge fall falling_edge} $edge]
        lappend arcs [dict create pin Q related CLK type $type sense non_unate \
            cell_rise [table [dict get $figures $edge rise delay] %.5f] \
            rise_transition [table [dict get $figures $edge rise transition] %.5f] \
            cell_fall [table [dict get $figures $edge fall delay] %.5f] \
            fall_transition [table [dict get $figures $edge fall transition] %.5f]]
    }

    # constraints, wave by wave because each seeds the next
    set all [searches]
    set constraint_load [load_index [grid_get constraint_load_pf]]
    set values {}
    foreach wave $waves {
        foreach point $wave {
            dict for {id search} $all {
                if {[string range $id 3 4] ne [join $point {}]} continue
                if {![dict exists $parsed search $id]} {
                    error "search $id has no trials in the log"
                }
                set slew [slew_index [lindex [grid_get constraint_slews_ns] [dict get $search clock]]]
                set settled [lindex [dict get $figures [dict get $search edge] [sense_of [dict get $search bit]] \
                    delay] $slew $constraint_load]
                # the run took the settled delay from the log's six digits
                set limit [expr {(1 + [bench_get growth]) * [format %.6g [expr {$settled * 1e-9}]]}]
                set result [search_value $id $search [dict get $parsed search $id] [seed_value $id $values] \
                    [window_of $corner_name $search] $limit $vdd]
                dict set values $id [dict get $result value_ps]
            }
        }
    }
    foreach edge [edges] {
        set edge_name [dict get {rise rising fall falling} $edge]
        foreach kind {setup hold} {
            set arc [dict create pin D related CLK type ${kind}_$edge_name]
            foreach sense {rise fall} {
                set rows {}
                for {set clock 0} {$clock < 3} {incr clock} {
                    set row {}
                    for {set data 0} {$data < 3} {incr data} {
                        set value [dict get $values [table_id $edge $kind $sense]$clock$data]
                        lappend row [format %.3f [expr {$value / 1000.0}]]
                    }
                    lappend rows $row
                }
                dict set arc ${sense}_constraint $rows
            }
            lappend arcs $arc
        }
    }

    # energy of the Q arcs, the mean of the clock edges that capture
    set energy {}
    foreach sense {rise fall} {
        set mean [dict get $figures [lindex [edges] 0] $sense energy]
        if {![single_edge]} {
            set mean [mean_table $mean [dict get $figures fall $sense energy]]
        }
        dict set energy $sense [table $mean %.6f]
    }
    set power [list [dict create pin Q related CLK rise_power [dict get $energy rise] \
        fall_power [dict get $energy fall]]]

    # clock and data pins: energy as the mean over the states, capacitance
    # as the greatest, at the capacitance slew
    set capacitance_slew [slew_index [bench_get capacitance_slew_ns]]
    set pins {}
    foreach pin {CLK D} kind {clock data} {
        set energy {rise {} fall {}}
        set charges {rise {} fall {}}
        for {set slew 0} {$slew < [llength $slews]} {incr slew} {
            foreach direction {rise fall} {
                set per_state {}
                foreach state {0 1} {
                    set where "$pin $direction edge at [lindex $slews $slew] ns with\
                        [expr {$kind eq "clock" ? "D and Q" : "CLK"}] at $state"
                    set key [list $slew $direction $state]
                    if {![dict exists $parsed $kind {*}$key]} {
                        error "no $where in the log"
                    }
                    set record [dict get $parsed $kind {*}$key]
                    set held [expr {$kind eq "clock" ? $state : 0}]
                    if {![in_band [dict get $record low] $held $vdd] || ![in_band [dict get $record high] $held $vdd]} {
                        error "$where: Q moved to [format %.3f [dict get $record low]] to\
                            [format %.3f [dict get $record high]] V, out of the band of $held"
                    }
                    if {$kind eq "clock"} {
                        set before [list [expr {$direction eq "fall"}] $state $state]
                    } else {
                        set before [list $state [expr {$direction eq "fall"}] 0]
                    }
                    dict set per_state $state [internal_energy [dict get $record energy] [dict get $record window] \
                        [dict get $leakage $before] 0 $vdd 0]
                    if {$slew == $capacitance_slew} {
                        set charge [dict get $record charge]
                        if {$direction eq "rise" ? $charge >= 0 : $charge <= 0} {
                            error "$where: the source took [format %.3g $charge] C, the wrong way"
                        }
                        dict set charges $direction $state [expr {abs($charge)}]
                    }
                }
                dict lappend energy $direction [format %.6f [mean [dict values $per_state]]]
            }
        }
        lappend power [dict create pin $pin related {} rise_power [dict get $energy rise] \
            fall_power [dict get $energy fall]]
        dict set pins $pin [dict create direction input \
            rise_capacitance_pf [pin_capacitance [dict get $charges rise] $vdd] \
            fall_capacitance_pf [pin_capacitance [dict get $charges fall] $vdd]]
    }
    dict set pins Q {direction output}

    set leakage_list {}
    dict for {key value} $leakage {
        lappend leakage_list [dict create when [when {*}$key] value_nw [format %.6g [expr {$value * 1e9}]]]
    }

    set result [dict create cell $cell corner $corner_name vdd [format %.2f $vdd] \
        temp [corner_get $corner_name temp] slews_ns $slews loads_pf $loads \
        constraint_slews_ns [grid_get constraint_slews_ns] pins $pins arcs $arcs \
        power $power leakage $leakage_list]
    if {![single_edge]} {
        dict set result pulse_width [dict create CLK [pulse_widths $widths]]
    }
    return $result
}
