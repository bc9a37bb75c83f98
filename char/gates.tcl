# Gates of the fanout sweep, one record per pin under test

namespace eval ::zedet::char {
    # Per pin: the pin's level before its first edge, the other inputs, the
    # sense, and which of the pin's four edges gives the measured output rise
    # and fall. A side input is a level, ! for the exact complement of the pin
    # under test, or five levels, one per phase between the pin's edges.
    # Clkinv_1 from CLK is the unusual one. Its Y is three-state, so both
    # output edges are taken on the enabling CLK edge, and A changes in the
    # middle of each CLK low phase so that Y has something to switch to.
    variable gate {
        sky130_fd_sc_hd__inv_1 {
            output Y
            pins {
                A {start 0 side {} sense negative rise 4 fall 3}
            }
        }
        sky130_fd_sc_hd__nand2_1 {
            output Y
            pins {
                A {start 0 side {B 1} sense negative rise 4 fall 3}
            }
        }
        sky130_fd_sc_hd__nor2_1 {
            output Y
            pins {
                A {start 0 side {B 0} sense negative rise 4 fall 3}
            }
        }
        sky130_fd_sc_hd__a22oi_1 {
            output Y
            pins {
                A1 {start 0 side {A2 1 B1 0 B2 0} sense negative rise 4 fall 3}
            }
        }
        zedet_sc_hd__clkinv_1 {
            output Y
            pins {
                A {start 0 side {CLK 1 CLK_N 0} sense negative rise 4 fall 3}
                CLK {start 1 side {CLK_N ! A {1 0 0 1 1}} sense enable rise 2 fall 4}
            }
        }
        zedet_sc_hd__tgmux2i_1 {
            output Y
            pins {
                A0 {start 0 side {S 0 S_N 1 A1 0} sense negative rise 4 fall 3}
                S {start 0 side {S_N ! A0 1 A1 0} sense positive rise 3 fall 4}
            }
        }
    }

    variable supply {VGND 0 VNB 0 VPWR vdd VPB vdd}
    variable reference_gate sky130_fd_sc_hd__inv_1
}

proc ::zedet::char::gate_names {} {
    variable gate
    return [dict keys $gate]
}

proc ::zedet::char::gate_pins {cell} {
    variable gate
    if {![dict exists $gate $cell]} {
        error "unknown gate $cell (known: [join [dict keys $gate] {, }])"
    }
    return [dict keys [dict get $gate $cell pins]]
}

proc ::zedet::char::gate_record {cell pin} {
    variable gate
    if {![dict exists $gate $cell pins $pin]} {
        error "no record for gate $cell pin $pin"
    }
    return [dict merge [dict get $gate $cell pins $pin] \
        [list cell $cell pin $pin output [dict get $gate $cell output]]]
}

# Pin direction at edge 1 to 4
proc ::zedet::char::edge_direction {start edge} {
    set rising [expr {($start == 0) == ($edge % 2 == 1)}]
    return [expr {$rising ? "rise" : "fall"}]
}

proc ::zedet::char::check_record {record} {
    dict with record {}
    foreach key {rise fall} {
        set edge [dict get $record $key]
        if {$edge ni {2 3 4}} {
            error "$cell $pin: $key is taken at edge $edge, which must be 2, 3 or 4"
        }
    }
    if {$rise == $fall} {
        error "$cell $pin: rise and fall are both taken at edge $rise"
    }
    set in_rise [edge_direction $start $rise]
    set in_fall [edge_direction $start $fall]
    set wanted [dict get {
        negative {fall rise}
        positive {rise fall}
        enable {rise rise}
    } $sense]
    if {[list $in_rise $in_fall] ne $wanted} {
        error "$cell $pin: a $sense pin cannot give the output rise on a pin $in_rise\
            and the fall on a pin $in_fall"
    }
    dict for {name level} $side {
        if {$level eq "!"} continue
        set bad [expr {[llength $level] ni {1 5}}]
        foreach bit $level {
            if {$bit ni {0 1}} { set bad 1 }
        }
        if {$bad} {
            error "$cell $pin: side input $name has level \"$level\""
        }
    }
    return $record
}

# Gates of a run in table order; the reference inverter is always swept,
# because every fit is in units of its tau
proc ::zedet::char::gates_of_run {names} {
    variable reference_gate
    foreach name $names { gate_pins $name }
    set chosen {}
    foreach name [gate_names] {
        if {$name eq $reference_gate || $name in $names} { lappend chosen $name }
    }
    return $chosen
}
