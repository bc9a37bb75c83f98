# Seeded searches and bisections: the control lines that run them in ngspice and their replay from the log

namespace eval ::zedet::char {
    # A seeded search tries seed - bracket/2 and seed + bracket/2. While the
    # passing offset lies outside, it moves the bracket outward next to the
    # tried end, doubling its width, at most widenings times and never past
    # the bench's window of offsets. Each widening adds a halving, so every
    # search ends at bracket / 2^halvings or finer.
    variable seeded [dict create bracket_ps 64 widenings 3 halvings 6]

    # Trial modes as the log numbers them
    variable modes {idle 0 low 1 high 2 down 3 up 4 halve 5}
}

proc ::zedet::char::seeded_get {key} {
    variable seeded
    return [dict get $seeded $key]
}

proc ::zedet::char::mode_number {name} {
    variable modes
    return [dict get $modes $name]
}

proc ::zedet::char::mode_name {number} {
    variable modes
    dict for {name value} $modes {
        if {$value == $number} { return $name }
    }
    error "unknown trial mode \"$number\""
}

# Most trials a seeded search can take
proc ::zedet::char::seeded_slots {} {
    return [expr {2 + 2 * [seeded_get widenings] + [seeded_get halvings]}]
}

# Replay

# The next trial of a seeded search from its state, as {mode offset}, or
# {done {}}; a search that cannot go on is an error
proc ::zedet::char::seeded_next {state name} {
    dict with state {}
    if {$tried < 2} {
        return [list [expr {$tried == 0 ? "low" : "high"}] [expr {$tried == 0 ? $low : $high}]]
    }
    if {!$low_fails} {
        if {$widened >= [seeded_get widenings]} {
            error "$name passes at $low ps, the lowest offset after $widened widenings, so it lies below the search"
        }
        if {$low <= $window_low} {
            error "$name passes at $low ps, the low end of the bench's window"
        }
        return [list down [expr {max($low - $width, $window_low)}]]
    }
    if {!$high_passes} {
        if {$widened >= [seeded_get widenings]} {
            error "$name fails at $high ps, the highest offset after $widened widenings, so it lies above the search"
        }
        if {$high >= $window_high} {
            error "$name fails at $high ps, the high end of the bench's window"
        }
        return [list up [expr {min($high + $width, $window_high)}]]
    }
    if {$halved < [seeded_get halvings] + $widened} {
        return [list halve [expr {($low + $high) / 2.0}]]
    }
    return {done {}}
}

proc ::zedet::char::seeded_step {state mode offset pass} {
    dict incr state tried
    switch -- $mode {
        low { dict set state low_fails [expr {!$pass}] }
        high { dict set state high_passes $pass }
        down {
            dict set state high [dict get $state low]
            dict set state high_passes 1
            dict set state low $offset
            dict set state low_fails [expr {!$pass}]
        }
        up {
            dict set state low [dict get $state high]
            dict set state low_fails 1
            dict set state high $offset
            dict set state high_passes $pass
        }
        halve {
            dict set state [expr {$pass ? "high" : "low"}] $offset
            dict incr state halved
        }
    }
    if {$mode in {down up}} {
        dict incr state widened
        dict set state width [expr {2 * [dict get $state width]}]
    }
    return $state
}

# Replay a seeded search from its trials, each {mode offset pass} in ps. Every
# trial must be the one the rule asks for, inside the bench's window of
# offsets, and the search must run to its last halving. The result is the
# least passing offset (value_ps) and the greatest failing one.
proc ::zedet::char::seeded_replay {name seed window trials} {
    set tolerance 0.01
    # ngspice logs six significant digits, and the deck halves between logged
    # offsets, so past 1 ns a trial can sit 0.011 ps from the exact midpoint
    # (Topology C's falling-edge hold at ss_125C_1v60). Trials are compared to
    # 2e-5 of their offset there.
    set relative 2e-5
    lassign $window window_low window_high
    set bracket [seeded_get bracket_ps]
    set state [dict create low [expr {$seed - $bracket / 2.0}] high [expr {$seed + $bracket / 2.0}] \
        low_fails 0 high_passes 0 widened 0 halved 0 width [expr {2 * $bracket}] tried 0 \
        window_low [expr {double($window_low)}] window_high [expr {double($window_high)}]]
    set index 0
    while 1 {
        lassign [seeded_next $state $name] mode offset
        if {$mode eq "done"} break
        if {$offset < $window_low - $tolerance || $offset > $window_high + $tolerance} {
            error "$name needs a trial at $offset ps, outside the bench's window of $window_low to $window_high ps"
        }
        if {$index >= [llength $trials]} {
            error "$name stopped after $index trials, before its $mode trial at $offset ps"
        }
        set trial [lindex $trials $index]
        if {[llength $trial] != 3} {
            error "$name: trial [expr {$index + 1}] \"$trial\" is not a mode, an offset and a verdict"
        }
        lassign $trial logged_mode logged_offset pass
        if {$logged_mode ne $mode || ![string is double -strict $logged_offset]
                || abs($logged_offset - $offset) > max($tolerance, $relative * abs($offset))} {
            error "$name: trial [expr {$index + 1}] was $logged_mode at $logged_offset ps, not $mode at $offset ps"
        }
        if {$pass ni {0 1}} {
            error "$name: trial [expr {$index + 1}] has the verdict \"$pass\""
        }
        set state [seeded_step $state $mode $offset $pass]
        incr index
    }
    if {$index < [llength $trials]} {
        error "$name has [expr {[llength $trials] - $index}] trials past its last halving"
    }
    return [dict create value_ps [dict get $state high] below_ps [dict get $state low] \
        widened [dict get $state widened] trials $index]
}

# Replay a plain bisection of bracket {low high} with a fixed count of
# halvings. The low end must fail and the high end pass. Trials are
# {offset pass} in the bracket's unit.
proc ::zedet::char::bisection_replay {name bracket halvings trials} {
    set tolerance 1e-6
    lassign $bracket low high
    if {![string is double -strict $low] || ![string is double -strict $high] || !($low < $high)} {
        error "$name: bracket $low to $high is empty"
    }
    set low [expr {double($low)}]
    set high [expr {double($high)}]
    if {[llength $trials] < 2} {
        error "$name stopped before both ends of its bracket were tried"
    }
    set expected [list $low $high]
    set count [expr {$halvings + 2}]
    if {[llength $trials] > $count} {
        error "$name has [expr {[llength $trials] - $count}] trials past its $halvings halvings"
    }
    set number 0
    foreach trial $trials {
        incr number
        if {[llength $trial] != 2 || ![string is double -strict [lindex $trial 0]] || [lindex $trial 1] ni {0 1}} {
            error "$name: trial $number \"$trial\" is not an offset and a verdict"
        }
    }
    lassign [lindex $trials 0] offset pass
    if {abs($offset - $low) > $tolerance} {
        error "$name: trial 1 ran at $offset, not the bracket's low end $low"
    }
    if {$pass} {
        error "$name lies below its bracket: it passes at the low end $low"
    }
    lassign [lindex $trials 1] offset pass
    if {abs($offset - $high) > $tolerance} {
        error "$name: trial 2 ran at $offset, not the bracket's high end $high"
    }
    if {!$pass} {
        error "$name lies above its bracket: it fails at the high end $high"
    }
    for {set index 2} {$index < $count} {incr index} {
        if {$index >= [llength $trials]} {
            error "$name stopped after [expr {$index - 2}] of $halvings halvings"
        }
        lassign [lindex $trials $index] offset pass
        set middle [expr {($low + $high) / 2.0}]
        if {abs($offset - $middle) > $tolerance} {
            error "$name: trial [expr {$index + 1}] ran at $offset, not the midpoint $middle"
        }
        if {$pass} { set high $offset } else { set low $offset }
    }
    return [dict create value $high below $low]
}

# Control lines. Every search keeps its state in ngspice variables named
# after it, offsets in ps. Variables hold six digits, so offsets stay whole
# ps well under 10^5.

# Start a search at seed, an ngspice expression in ps
proc ::zedet::char::seeded_init_lines {id seed window} {
    lassign $window low high
    set half [expr {[seeded_get bracket_ps] / 2}]
    return [list \
        "let sv = ($seed)" \
        "set seed_$id = \"\$&sv\"" \
        "let sv = ($seed) - $half" "set lo_$id = \"\$&sv\"" \
        "let sv = ($seed) + $half" "set hi_$id = \"\$&sv\"" \
        "set lf_$id = 0" "set hp_$id = 0" "set nw_$id = 0" "set nh_$id = 0" \
        "set wd_$id = [expr {2 * [seeded_get bracket_ps]}]" \
        "set st_$id = 1" "set md_$id = 0" "set off_$id = \$lo_$id" \
        "set wlo_$id = $low" "set whi_$id = $high"]
}

# Choose this slot's trial: mode md and offset off, from the slot number in
# the variable slot. A search that cannot go on or leaves the window stops
# with st = -1, a finished one with st = 0. A stopped search parks its
# stimulus at the window's low end, which the bench keeps in order.
proc ::zedet::char::seeded_choose_lines {id} {
    set W [seeded_get widenings]
    set H [seeded_get halvings]
    return [list \
        "set md_$id = 0" \
        "if \$slot eq 1" \
        "set md_$id = [mode_number low]" "set off_$id = \$lo_$id" \
        else \
        "if \$slot eq 2" \
        "set md_$id = [mode_number high]" "set off_$id = \$hi_$id" \
        else \
        "if \$st_$id eq 1" \
        "if \$lf_$id eq 0" \
        "let sv = (\$nw_$id lt $W) and ((\$lo_$id) gt (\$wlo_$id))" \
        "if sv" \
        "let sv = (\$lo_$id) - (\$wd_$id)" \
        "if sv lt (\$wlo_$id)" "let sv = \$wlo_$id" end \
        "set off_$id = \"\$&sv\"" "set md_$id = [mode_number down]" \
        else "set st_$id = -1" end \
        else \
        "if \$hp_$id eq 0" \
        "let sv = (\$nw_$id lt $W) and ((\$hi_$id) lt (\$whi_$id))" \
        "if sv" \
        "let sv = (\$hi_$id) + (\$wd_$id)" \
        "if sv gt (\$whi_$id)" "let sv = \$whi_$id" end \
        "set off_$id = \"\$&sv\"" "set md_$id = [mode_number up]" \
        else "set st_$id = -1" end \
        else \
        "let sv = (\$nh_$id) lt ($H + \$nw_$id)" \
        "if sv" \
        "let sv = ((\$lo_$id) + (\$hi_$id)) / 2" "set off_$id = \"\$&sv\"" "set md_$id = [mode_number halve]" \
        else "set st_$id = 0" end \
        end \
        end \
        end \
        end \
        end \
        "let sv = ((\$off_$id) lt (\$wlo_$id)) or ((\$off_$id) gt (\$whi_$id))" \
        "if sv" "set st_$id = -1" end \
        "if \$st_$id eq -1" "set md_$id = 0" "set off_$id = \$wlo_$id" end]
}

# Take this slot's verdict from the variable ps_ID
proc ::zedet::char::seeded_update_lines {id} {
    return [list \
        "if \$md_$id eq [mode_number low]" "let sv = 1 - \$ps_$id" "set lf_$id = \"\$&sv\"" end \
        "if \$md_$id eq [mode_number high]" "set hp_$id = \$ps_$id" end \
        "if \$md_$id eq [mode_number down]" \
        "set hi_$id = \$lo_$id" "set hp_$id = 1" "set lo_$id = \$off_$id" \
        "let sv = 1 - \$ps_$id" "set lf_$id = \"\$&sv\"" end \
        "if \$md_$id eq [mode_number up]" \
        "set lo_$id = \$hi_$id" "set lf_$id = 1" "set hi_$id = \$off_$id" "set hp_$id = \$ps_$id" end \
        "let sv = (\$md_$id eq [mode_number down]) or (\$md_$id eq [mode_number up])" \
        "if sv" \
        "let sv = \$nw_$id + 1" "set nw_$id = \"\$&sv\"" \
        "let sv = 2 * \$wd_$id" "set wd_$id = \"\$&sv\"" end \
        "if \$md_$id eq [mode_number halve]" \
        "if \$ps_$id eq 1" "set hi_$id = \$off_$id" else "set lo_$id = \$off_$id" end \
        "let sv = \$nh_$id + 1" "set nh_$id = \"\$&sv\"" end]
}

# An expression that is 1 while the search still has a trial to run
proc ::zedet::char::seeded_active_term {id} {
    set W [seeded_get widenings]
    set H [seeded_get halvings]
    return "((\$st_$id eq 1) * ((\$lf_$id eq 0) * (\$nw_$id lt $W) * ((\$lo_$id) gt (\$wlo_$id))\
        + (\$lf_$id eq 1) * (\$hp_$id eq 0) * (\$nw_$id lt $W) * ((\$hi_$id) lt (\$whi_$id))\
        + (\$lf_$id eq 1) * (\$hp_$id eq 1) * (\$nh_$id lt ($H + \$nw_$id))))"
}
