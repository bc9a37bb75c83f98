# Liberty writer: one library per corner from the characterisation results

namespace eval ::zedet::liberty {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}
if {[info commands ::zedet::cells::read_data] eq ""} {
    source [file join $::zedet::liberty::root cells schematic.tcl]
}
if {[info commands ::zedet::char::corner_get] eq ""} {
    source [file join $::zedet::liberty::home corners.tcl]
}

namespace eval ::zedet::liberty {
    variable library_prefix zedet_sc_hd

    # Every DETFF: a statetable with a row for each clock edge, and arcs on both edges
    variable detff {
        inputs {CLK D}
        outputs {Q}
        clock CLK
        node IQ
        statetable {
            "R L : - : L"
            "R H : - : H"
            "F L : - : L"
            "F H : - : H"
            "L - : - : N"
            "H - : - : N"
        }
        functions {Q {state_function IQ}}
        arcs {
            {Q CLK rising_edge} {Q CLK falling_edge}
            {D CLK setup_rising} {D CLK hold_rising}
            {D CLK setup_falling} {D CLK hold_falling}
        }
        power {{Q CLK} {CLK {}}}
        pulse CLK
        states {CLK D Q}
        legal 1
    }

    # What each cell must bring: its pins, the arcs and power entries the
    # results must hold, and the input states that leakage covers. legal is
    # an expr over those states; the leaf gates take their select pairs as
    # complements only.
    variable cells [dict create \
        zedet_sc_hd__detff_tg_1 $detff \
        zedet_sc_hd__detff_c2mos_1 $detff \
        zedet_sc_hd__detff_aoi_1 $detff \
        zedet_sc_hd__clkinv_1 {
            inputs {A CLK CLK_N}
            outputs {Y}
            functions {Y {function !A three_state !CLK}}
            arcs {{Y A combinational} {Y CLK three_state_enable} {Y CLK three_state_disable}}
            power {{Y A}}
            states {A CLK CLK_N}
            legal {$CLK != $CLK_N}
        } \
        zedet_sc_hd__tgmux2i_1 {
            inputs {A0 A1 S S_N}
            outputs {Y}
            functions {Y {function "!((S&A1) | (!S&A0))"}}
            arcs {{Y A0 combinational} {Y A1 combinational} {Y S combinational}}
            power {{Y A0} {Y A1} {Y S}}
            states {A0 A1 S S_N}
            legal {$S != $S_N}
        } \
        zedet_sc_hd__dff_ms_1 {
            inputs {CLK D}
            outputs {Q}
            clock CLK
            ff {node IQ inverted IQ_N clocked_on CLK next_state D}
            functions {Q {function IQ}}
            arcs {{Q CLK rising_edge} {D CLK setup_rising} {D CLK hold_rising}}
            power {{Q CLK} {CLK {}}}
            states {CLK D Q}
            legal 1
        } \
        sky130_fd_sc_hd__dfxtp_1 {
            inputs {CLK D}
            outputs {Q}
            clock CLK
            ff {node IQ inverted IQ_N clocked_on CLK next_state D}
            functions {Q {function IQ}}
            arcs {{Q CLK rising_edge} {D CLK setup_rising} {D CLK hold_rising}}
            power {{Q CLK} {CLK {}}}
            states {CLK D Q}
            legal 1
        } \
        sky130_fd_sc_hd__inv_1 {
            inputs {A}
            outputs {Y}
            functions {Y {function !A}}
            arcs {{Y A combinational}}
            power {{Y A}}
            states {A}
            legal 1
        } \
    ]

    variable delay_types {rising_edge falling_edge combinational three_state_enable three_state_disable}
    variable constraint_types {setup_rising hold_rising setup_falling hold_falling}
    variable senses {positive_unate negative_unate non_unate}

    # Power pins as the kit's hd cells state them
    variable pg_pins {
        VGND {pg_type primary_ground related_bias_pin VNB}
        VNB  {pg_type pwell physical_connection device_layer}
        VPB  {pg_type nwell physical_connection device_layer}
        VPWR {pg_type primary_power related_bias_pin VPB}
    }
}

# Checks on the results

proc ::zedet::liberty::fail {path message} {
    error "results file $path: $message"
}

proc ::zedet::liberty::need {path data args} {
    if {![dict exists $data {*}$args]} {
        fail $path "no \"[join $args { }]\" key"
    }
    return [dict get $data {*}$args]
}

# Plain decimal only: hex, NaN and Inf are refused.
proc ::zedet::liberty::number {path what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || abs(double($value)) > 1e30} {
        fail $path "$what is \"$value\", not a number"
    }
    return $value
}

proc ::zedet::liberty::positive {path what value} {
    number $path $what $value
    if {$value <= 0} {
        fail $path "$what is $value, and it must be above zero"
    }
    return $value
}

# An index must rise strictly. Loads may start at zero, slews may not.
proc ::zedet::liberty::grid {path what values {least_ok 0}} {
    if {[catch {llength $values} count] || $count == 0} {
        fail $path "$what is empty or not a list"
    }
    set previous {}
    foreach value $values {
        number $path $what $value
        if {$previous eq "" && ($value < 0 || ($value == 0 && !$least_ok))} {
            fail $path "$what starts at $value"
        }
        if {$previous ne "" && $value <= $previous} {
            fail $path "$what does not rise at $value"
        }
        set previous $value
    }
    return $values
}

proc ::zedet::liberty::vector {path what values count {sign any}} {
    if {[catch {llength $values} found] || $found != $count} {
        fail $path "$what has [expr {[catch {llength $values} found] ? "garbled" : $found}] values, expected $count"
    }
    foreach value $values {
        if {$sign eq "positive"} {
            positive $path $what $value
        } else {
            number $path $what $value
        }
    }
    return $values
}

proc ::zedet::liberty::table {path what rows row_count column_count {sign any}} {
    if {[catch {llength $rows} found] || $found != $row_count} {
        fail $path "$what has [expr {[catch {llength $rows} found] ? "garbled" : $found}] rows, expected $row_count"
    }
    set index 0
    foreach row $rows {
        incr index
        vector $path "$what row $index" $row $column_count $sign
    }
    return $rows
}

proc ::zedet::liberty::arc_name {arc} {
    set name "[dict get $arc pin] from [dict get $arc related] [dict get $arc type]"
    if {[dict exists $arc when]} {
        append name " when [dict get $arc when]"
    }
    return $name
}

proc ::zedet::liberty::when_states {path what when names} {
    set states {}
    foreach term [split $when &] {
        set term [string trim $term]
        set level [expr {[string index $term 0] ne "!"}]
        set name [string trimleft $term !]
        if {$name ni $names || [dict exists $states $name]} {
            fail $path "$what \"$when\" is not one state of [join $names { }]"
        }
        dict set states $name $level
    }
    if {[dict size $states] != [llength $names]} {
        fail $path "$what \"$when\" does not name every one of [join $names { }]"
    }
    return $states
}

# A when condition on an arc or energy may name only the cell's pins.
proc ::zedet::liberty::check_when {path what when pins} {
    if {![regexp {^[!&|() A-Za-z0-9_]+$} $when]} {
        fail $path "$what has the condition \"$when\""
    }
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $when] {
        if {$name ni $pins} {
            fail $path "$what has the condition \"$when\", which names $name"
        }
    }
}

proc ::zedet::liberty::legal_state {spec states} {
    set test [dict get $spec legal]
    dict with states {}
    return [expr $test]
}

# Read one results file and check it against its cell. Returns the result
# dict with the figures as read.
proc ::zedet::liberty::read_results {path cell corner} {
    variable cells
    variable delay_types
    variable constraint_types
    variable senses

    if {![dict exists $cells $cell]} {
        error "no Liberty description of cell $cell (known: [join [dict keys $cells] {, }])"
    }
    set spec [dict get $cells $cell]
    set result [zedet::cells::read_data results $path result]

    # identity and corner
    foreach {key wanted} [list cell $cell corner $corner] {
        if {[need $path $result $key] ne $wanted} {
            fail $path "$key is [dict get $result $key], expected $wanted"
        }
    }
    foreach {key corner_key} {vdd vdd temp temp} {
        set value [number $path $key [need $path $result $key]]
        set wanted [zedet::char::corner_get $corner $corner_key]
        if {abs($value - $wanted) > 1e-6} {
            fail $path "$key is $value, and corner $corner has $wanted"
        }
    }
    positive $path area_um2 [need $path $result area_um2]

    # grids
    set slews [grid $path slews_ns [need $path $result slews_ns]]
    set loads [grid $path loads_pf [need $path $result loads_pf] 1]
    set needs_constraints [expr {[lsearch -index 2 [dict get $spec arcs] *_rising] >= 0
        || [lsearch -index 2 [dict get $spec arcs] *_falling] >= 0}]
    if {$needs_constraints} {
        set constraint_slews [grid $path constraint_slews_ns [need $path $result constraint_slews_ns]]
    }

    # pins
    set pins [need $path $result pins]
    if {[catch {dict size $pins}]} {
        fail $path "pins is not a dict"
    }
    set expected [concat [dict get $spec inputs] [dict get $spec outputs]]
    if {[lsort [dict keys $pins]] ne [lsort $expected]} {
        fail $path "pins are [lsort [dict keys $pins]], expected [lsort $expected]"
    }
    foreach pin [dict get $spec inputs] {
        if {[need $path $pins $pin direction] ne "input"} {
            fail $path "pin $pin is [dict get $pins $pin direction], expected input"
        }
        foreach key {rise_capacitance_pf fall_capacitance_pf} {
            positive $path "pin $pin $key" [need $path $pins $pin $key]
        }
    }
    foreach pin [dict get $spec outputs] {
        if {[need $path $pins $pin direction] ne "output"} {
            fail $path "pin $pin is [dict get $pins $pin direction], expected output"
        }
        set three_state [dict exists [dict get $spec functions] $pin three_state]
        set stated [expr {[dict exists $pins $pin three_state] && [dict get $pins $pin three_state]}]
        if {$three_state != $stated} {
            fail $path "pin $pin is [expr {$stated ? "" : "not "}]three-state in the results, and the\
                cell's $pin [expr {$three_state ? "is" : "is not"}]"
        }
        if {$three_state} {
            positive $path "pin $pin capacitance_pf" [need $path $pins $pin capacitance_pf]
        }
    }

    # timing arcs
    set arcs [need $path $result arcs]
    if {[catch {llength $arcs}]} {
        fail $path "arcs is not a list"
    }
    set seen {}
    foreach arc $arcs {
        if {[catch {dict size $arc}]} {
            fail $path "an arc is not a dict: [string range $arc 0 60]"
        }
        foreach key {pin related type} { need $path $arc $key }
        set name [arc_name $arc]
        if {[dict exists $seen $name]} {
            fail $path "arc $name is given twice"
        }
        dict set seen $name 1
        if {[dict exists $arc when]} {
            check_when $path "arc $name" [dict get $arc when] $expected
        }
        set type [dict get $arc type]
        if {[dict get $arc pin] ni $expected || [dict get $arc related] ni [dict get $spec inputs]} {
            fail $path "arc $name names a pin the cell does not have"
        }
        if {$type in $delay_types} {
            if {[dict get $arc pin] ni [dict get $spec outputs]} {
                fail $path "arc $name ends on an input"
            }
            if {[need $path $arc sense] ni $senses} {
                fail $path "arc $name has sense [dict get $arc sense]"
            }
            # A released output has no edge of its own, so a disable arc carries delays only.
            set keys {cell_rise cell_fall rise_transition fall_transition}
            if {$type eq "three_state_disable"} {
                set keys {cell_rise cell_fall}
            }
            foreach key $keys {
                set sign [expr {[string match *transition $key] ? "positive" : "any"}]
                table $path "arc $name $key" [need $path $arc $key] [llength $slews] [llength $loads] $sign
            }
        } elseif {$type in $constraint_types} {
            if {[dict get $arc pin] ni [dict get $spec inputs]} {
                fail $path "arc $name constrains an output"
            }
            if {!$needs_constraints} {
                fail $path "arc $name is a constraint, and the cell has none"
            }
            foreach key {rise_constraint fall_constraint} {
                table $path "arc $name $key" [need $path $arc $key] \
                    [llength $constraint_slews] [llength $constraint_slews]
            }
        } else {
            fail $path "arc $name has an unknown type"
        }
    }
    foreach required [dict get $spec arcs] {
        lassign $required pin related type
        arc_for $path $arcs $pin $related $type
    }

    # pulse width
    if {[dict exists $spec pulse]} {
        set clock [dict get $spec pulse]
        foreach key {high_ns low_ns} {
            positive $path "pulse_width $clock $key" [need $path $result pulse_width $clock $key]
        }
    }

    # internal energy
    set power [need $path $result power]
    if {[catch {llength $power}]} {
        fail $path "power is not a list"
    }
    set seen {}
    foreach entry $power {
        if {[catch {dict size $entry}]} {
            fail $path "a power entry is not a dict: [string range $entry 0 60]"
        }
        set pin [need $path $entry pin]
        set related [need $path $entry related]
        set name "power of $pin from [expr {$related eq "" ? "itself" : $related}]"
        if {[dict exists $entry when]} { append name " when [dict get $entry when]" }
        if {[dict exists $seen $name]} {
            fail $path "$name is given twice"
        }
        dict set seen $name 1
        if {[dict exists $entry when]} {
            check_when $path $name [dict get $entry when] $expected
        }
        if {$pin ni $expected || ($related ne "" && $related ni [dict get $spec inputs])} {
            fail $path "$name names a pin the cell does not have"
        }
        foreach key {rise_power fall_power} {
            if {$related eq ""} {
                vector $path "$name $key" [need $path $entry $key] [llength $slews]
            } else {
                table $path "$name $key" [need $path $entry $key] [llength $slews] [llength $loads]
            }
        }
    }
    foreach required [dict get $spec power] {
        lassign $required pin related
        if {[lsearch -exact [lmap entry $power {list [dict get $entry pin] [dict get $entry related]}] \
                [list $pin $related]] < 0} {
            fail $path "no power entry for $pin[expr {$related eq "" ? "" : " from $related"}]"
        }
    }

    # leakage per state
    set leakage [need $path $result leakage]
    if {[catch {llength $leakage}]} {
        fail $path "leakage is not a list"
    }
    set names [dict get $spec states]
    set covered {}
    foreach entry $leakage {
        if {[catch {dict size $entry}]} {
            fail $path "a leakage entry is not a dict: [string range $entry 0 60]"
        }
        set when [need $path $entry when]
        number $path "leakage when $when" [need $path $entry value_nw]
        set states [when_states $path "leakage when" $when $names]
        set key [lmap name $names {dict get $states $name}]
        if {[dict exists $covered $key]} {
            fail $path "leakage state $when is given twice"
        }
        dict set covered $key 1
    }
    set count [llength $names]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set states {}
        set key {}
        set position $count
        foreach name $names {
            set level [expr {($code >> [incr position -1]) & 1}]
            dict set states $name $level
            lappend key $level
        }
        if {[legal_state $spec $states] && ![dict exists $covered $key]} {
            set when [join [lmap name $names {expr {[dict get $states $name] ? $name : "!$name"}}] &]
            fail $path "no leakage for state $when"
        }
    }
    return $result
}

# The arcs of a pin from its related pin, by type: the one with no when condition, or else
# every conditional one (a three-state inverter's data arc holds only while it is enabled, and a
# mux select arc has one sense for each level of the data inputs)
proc ::zedet::liberty::arc_for {path arcs pin related type} {
    set conditional {}
    foreach arc $arcs {
        if {[dict get $arc pin] ne $pin || [dict get $arc related] ne $related
                || [dict get $arc type] ne $type} {
            continue
        }
        if {![dict exists $arc when]} {
            return [list $arc]
        }
        lappend conditional $arc
    }
    if {[llength $conditional] == 0} {
        fail $path "no $type arc of $pin from $related"
    }
    return $conditional
}

# Formatting

# Six significant figures in fixed point, since not every Liberty reader takes exponents
proc ::zedet::liberty::figure {value} {
    if {$value == 0} {
        return 0
    }
    set places [expr {6 - int(ceil(log10(abs($value) * 1.0000001)))}]
    set places [expr {max(0, min(12, $places))}]
    set text [format %.${places}f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc ::zedet::liberty::quoted {values} {
    return "\"[join [lmap value $values {figure $value}] {, }]\""
}

# Templates

# One template per distinct grid, named by kind and size. A second grid of the
# same size gets a numbered name.
proc ::zedet::liberty::template {templates_name kind axes} {
    upvar $templates_name templates
    set size [join [lmap axis $axes {llength $axis}] x]
    set serial 1
    while 1 {
        set name ${kind}_$size[expr {$serial > 1 ? "_$serial" : ""}]
        if {![dict exists $templates $name]} {
            dict set templates $name [list $kind $axes]
            return $name
        }
        if {[lindex [dict get $templates $name] 1] eq $axes} {
            return $name
        }
        incr serial
    }
}

proc ::zedet::liberty::template_lines {templates} {
    set lines {}
    set variables {
        delay {input_net_transition total_output_net_capacitance}
        constraint {related_pin_transition constrained_pin_transition}
        power_outputs {input_transition_time total_output_net_capacitance}
        power_inputs {input_transition_time}
    }
    foreach name [lsort [dict keys $templates]] {
        lassign [dict get $templates $name] kind axes
        set group [expr {[string match power_* $kind] ? "power_lut_template" : "lu_table_template"}]
        lappend lines "    $group (\"$name\") \{"
        foreach variable [dict get $variables $kind] axis $axes number {1 2} {
            if {$axis eq ""} continue
            lappend lines "        variable_$number : \"$variable\";"
        }
        foreach axis $axes number {1 2} {
            if {$axis eq ""} continue
            lappend lines "        index_$number ([quoted $axis]);"
        }
        lappend lines "    \}"
    }
    return $lines
}

# Tables

proc ::zedet::liberty::table_lines {depth group template axes rows} {
    set lines {}
    set pad [string repeat {    } $depth]
    lappend lines "$pad$group (\"$template\") \{"
    foreach axis $axes number {1 2} {
        if {$axis eq ""} continue
        lappend lines "$pad    index_$number ([quoted $axis]);"
    }
    if {[llength $axes] == 1} {
        lappend lines "$pad    values ([quoted $rows]);"
    } else {
        set quoted [lmap row $rows {quoted $row}]
        lappend lines "$pad    values ([join $quoted ", \\\n$pad        "]);"
    }
    lappend lines "$pad\}"
    return $lines
}

# Cell

proc ::zedet::liberty::cell_lines {result templates_name} {
    variable cells
    variable pg_pins
    upvar $templates_name templates

    set cell [dict get $result cell]
    set spec [dict get $cells $cell]
    set slews [dict get $result slews_ns]
    set loads [dict get $result loads_pf]
    set delay_axes [list $slews $loads]
    set delay [template templates delay $delay_axes]
    if {[dict exists $result constraint_slews_ns]} {
        set constraint_slews [dict get $result constraint_slews_ns]
        set constraint_axes [list $constraint_slews $constraint_slews]
    }
    set arcs [dict get $result arcs]
    set lines {}

    lappend lines "    cell (\"$cell\") \{"

    # leakage
    set total 0.0
    foreach entry [dict get $result leakage] {
        lappend lines "        leakage_power () \{" \
            "            value : [figure [dict get $entry value_nw]];" \
            "            when : \"[dict get $entry when]\";" \
            "        \}"
        set total [expr {$total + [dict get $entry value_nw]}]
    }
    lappend lines "        area : [figure [dict get $result area_um2]];"
    # The cell figure is the plain mean over the stated states.
    lappend lines "        cell_leakage_power : [figure [expr {$total / [llength [dict get $result leakage]]}]];"

    # storage
    if {[dict exists $spec statetable]} {
        set node [dict get $spec node]
        lappend lines "        statetable (\"[join [dict get $spec inputs] { }]\", \"$node\") \{" \
            "            table : \"[join [dict get $spec statetable] {, }]\";" \
            "        \}" \
            "        pin (\"$node\") \{" \
            "            direction : \"internal\";" \
            "            internal_node : \"$node\";" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";" \
            "        \}"
    }

    if {[dict exists $spec ff]} {
        set ff [dict get $spec ff]
        lappend lines "        ff (\"[dict get $ff node]\",\"[dict get $ff inverted]\") \{" \
            "            clocked_on : \"[dict get $ff clocked_on]\";" \
            "            next_state : \"[dict get $ff next_state]\";" \
            "        \}"
    }

    # power pins
    foreach {name attributes} $pg_pins {
        lappend lines "        pg_pin (\"$name\") \{"
        dict for {key value} [dict merge $attributes [list voltage_name $name]] {
            lappend lines "            $key : \"$value\";"
        }
        lappend lines "        \}"
    }

    # inputs
    foreach pin [dict get $spec inputs] {
        set figures [dict get $result pins $pin]
        set rise [dict get $figures rise_capacitance_pf]
        set fall [dict get $figures fall_capacitance_pf]
        lappend lines "        pin (\"$pin\") \{" "            direction : \"input\";"
        if {[dict exists $spec clock] && [dict get $spec clock] eq $pin} {
            lappend lines "            clock : \"true\";"
        }
        lappend lines "            capacitance : [figure [expr {($rise + $fall) / 2.0}]];" \
            "            rise_capacitance : [figure $rise];" \
            "            fall_capacitance : [figure $fall];" \
            "            max_transition : [figure [lindex $slews end]];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";"
        foreach entry [dict get $result power] {
            if {[dict get $entry pin] ne $pin || [dict get $entry related] ne ""} continue
            set name [template templates power_inputs [list $slews]]
            lappend lines "            internal_power () \{"
            if {[dict exists $entry when]} {
                lappend lines "                when : \"[dict get $entry when]\";"
            }
            foreach key {rise_power fall_power} {
                lappend lines {*}[table_lines 4 $key $name [list $slews] [dict get $entry $key]]
            }
            lappend lines "            \}"
        }
        if {[dict exists $spec pulse] && [dict get $spec pulse] eq $pin} {
            lappend lines "            timing () \{" \
                "                related_pin : \"$pin\";" \
                "                timing_type : \"min_pulse_width\";" \
                "                rise_constraint (\"scalar\") \{" \
                "                    values (\"[figure [dict get $result pulse_width $pin high_ns]]\");" \
                "                \}" \
                "                fall_constraint (\"scalar\") \{" \
                "                    values (\"[figure [dict get $result pulse_width $pin low_ns]]\");" \
                "                \}" \
                "            \}"
        }
        foreach arc [pin_arcs $spec $arcs $pin] {
            set name [template templates constraint $constraint_axes]
            lappend lines {*}[timing_lines $arc {} $name $constraint_axes {rise_constraint fall_constraint}]
        }
        lappend lines "        \}"
    }

    # outputs
    foreach pin [dict get $spec outputs] {
        set function [dict get $spec functions $pin]
        lappend lines "        pin (\"$pin\") \{" "            direction : \"output\";"
        dict for {key value} $function {
            lappend lines "            $key : \"$value\";"
        }
        if {[dict exists $function three_state]} {
            lappend lines "            capacitance : [figure [dict get $result pins $pin capacitance_pf]];"
        }
        lappend lines "            max_capacitance : [figure [lindex $loads end]];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";"
        foreach entry [dict get $result power] {
            if {[dict get $entry pin] ne $pin || [dict get $entry related] eq ""} continue
            set name [template templates power_outputs $delay_axes]
            lappend lines "            internal_power () \{" \
                "                related_pin : \"[dict get $entry related]\";"
            if {[dict exists $entry when]} {
                lappend lines "                when : \"[dict get $entry when]\";"
            }
            foreach key {rise_power fall_power} {
                lappend lines {*}[table_lines 4 $key $name $delay_axes [dict get $entry $key]]
            }
            lappend lines "            \}"
        }
        foreach arc [pin_arcs $spec $arcs $pin] {
            set keys {cell_rise cell_fall rise_transition fall_transition}
            lappend lines {*}[timing_lines $arc [dict get $arc sense] $delay $delay_axes $keys]
        }
        lappend lines "        \}"
    }

    lappend lines "    \}"
    return $lines
}

# The pin's arcs: the cell's own list first, then any others in results order
proc ::zedet::liberty::pin_arcs {spec arcs pin} {
    set chosen {}
    foreach required [dict get $spec arcs] {
        lassign $required arc_pin related type
        if {$arc_pin eq $pin} {
            lappend chosen {*}[arc_for "" $arcs $pin $related $type]
        }
    }
    foreach arc $arcs {
        if {[dict get $arc pin] eq $pin && $arc ni $chosen} {
            lappend chosen $arc
        }
    }
    return $chosen
}

proc ::zedet::liberty::timing_lines {arc sense template axes keys} {
    set lines [list "            timing () \{" "                related_pin : \"[dict get $arc related]\";"]
    lappend lines "                timing_type : \"[dict get $arc type]\";"
    if {$sense ne ""} {
        lappend lines "                timing_sense : \"$sense\";"
    }
    if {[dict exists $arc when]} {
        lappend lines "                when : \"[dict get $arc when]\";"
    }
    foreach key $keys {
        if {[dict exists $arc $key]} {
            lappend lines {*}[table_lines 4 $key $template $axes [dict get $arc $key]]
        }
    }

    # OpenSTA warns when a disable arc has no transition. The output floats after the arc, so its
    # transition is a scalar 0, as the kit writes it for its own three-state cells.
    if {[dict get $arc type] eq "three_state_disable"} {
        foreach key {rise_transition fall_transition} {
            lappend lines "                $key (\"scalar\") \{" \
                "                    values (\"0\");" \
                "                \}"
        }
    }
    lappend lines "            \}"
    return $lines
}

# Library

proc ::zedet::liberty::write {corner output results_root cells_wanted command {library_prefix ""}} {
    if {$library_prefix eq ""} {
        set library_prefix $::zedet::liberty::library_prefix
    }

    if {[llength $cells_wanted] == 0} {
        error "no cells to write"
    }
    set results {}
    set paths {}
    foreach cell $cells_wanted {
        set path [file join $results_root $cell $corner.tcl]
        lappend paths $path
        lappend results [read_results $path $cell $corner]
    }
    set vdd [zedet::char::corner_get $corner vdd]
    set temp [zedet::char::corner_get $corner temp]

    # cells first, so the templates they use are known for the header
    set templates {}
    set body {}
    set slews {}
    foreach result $results {
        lappend body "" {*}[cell_lines $result templates]
        lappend slews {*}[dict get $result slews_ns]
        if {[dict exists $result constraint_slews_ns]} {
            lappend slews {*}[dict get $result constraint_slews_ns]
        }
    }
    set slews [lsort -real -unique $slews]

    set name ${library_prefix}__$corner
    set lines {}
    lappend lines "/* Generated by $command from [join $paths {, }] */"
    lappend lines "library (\"$name\") \{"
    foreach line {
        {technology ("cmos");}
        {delay_model : "table_lookup";}
        {time_unit : "1ns";}
        {voltage_unit : "1V";}
        {current_unit : "1mA";}
        {leakage_power_unit : "1nW";}
        {pulling_resistance_unit : "1kohm";}
        {capacitive_load_unit (1, "pf");}
        {input_threshold_pct_rise : 50;}
        {input_threshold_pct_fall : 50;}
        {output_threshold_pct_rise : 50;}
        {output_threshold_pct_fall : 50;}
        {slew_lower_threshold_pct_rise : 20;}
        {slew_lower_threshold_pct_fall : 20;}
        {slew_upper_threshold_pct_rise : 80;}
        {slew_upper_threshold_pct_fall : 80;}
        {slew_derate_from_library : 1;}
        {nom_process : 1;}
    } {
        lappend lines "    $line"
    }
    lappend lines "    nom_voltage : [figure $vdd];" \
        "    nom_temperature : [figure $temp];" \
        "    operating_conditions (\"$corner\") \{" \
        "        process : 1;" \
        "        voltage : [figure $vdd];" \
        "        temperature : [figure $temp];" \
        "    \}" \
        "    default_operating_conditions : \"$corner\";"
    foreach {supply volts} [list VPWR $vdd VPB $vdd VGND 0 VNB 0] {
        lappend lines "    voltage_map (\"$supply\", [figure $volts]);"
    }
    lappend lines {*}[template_lines $templates]

    # Inputs are driven as a straight ramp from rail to rail in slew / 0.6,
    # which puts exactly the slew between 20% and 80%.
    lappend lines "    lu_table_template (\"driver_waveform_template\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"normalized_voltage\";" \
        "        index_1 (\"1, 2\");" \
        "        index_2 (\"1, 2\");" \
        "    \}" \
        "    normalized_driver_waveform (\"driver_waveform_template\") \{" \
        "        index_1 ([quoted $slews]);" \
        "        index_2 (\"0, 0.5, 1\");"
    set rows {}
    foreach slew $slews {
        set full [expr {$slew / 0.6}]
        lappend rows [quoted [list 0 [expr {$full / 2.0}] $full]]
    }
    lappend lines "        values ([join $rows ", \\\n            "]);" "    \}"

    lappend lines {*}$body "\}"

    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
    return $output
}

# Command line: ?--library PREFIX? CORNER OUTPUT RESULTS_ROOT CELL...
proc ::zedet::liberty::main {arguments} {
    set prefix ""
    set option ""
    if {[lindex $arguments 0] eq "--library"} {
        set prefix [lindex $arguments 1]
        set option "--library $prefix "
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 4 || ($option ne "" && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $prefix])} {
        puts stderr "usage: tclsh char/liberty.tcl ?--library PREFIX? CORNER OUTPUT RESULTS_ROOT CELL ..."
        return 2
    }
    lassign $arguments corner output results_root
    set cells_wanted [lrange $arguments 3 end]
    set command "tclsh char/liberty.tcl $option$corner $output $results_root"
    if {[catch {write $corner $output $results_root $cells_wanted $command $prefix} message]} {
        file delete $output
        puts stderr "liberty: $message"
        return 1
    }
    puts "wrote $output ([llength $cells_wanted] cells)"
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [zedet::liberty::main $::argv]
}
