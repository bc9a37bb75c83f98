package require tcltest 2.5
namespace import tcltest::*

set lib_here [file dirname [file normalize [info script]]]
set lib_root [file dirname $lib_here]
set lib_cases [file join $lib_here cases lib]
source [file join $lib_root char liberty.tcl]
source [file join $lib_root char verilog.tcl]

set lib_detff zedet_sc_hd__detff_tg_1
set lib_corner tt_027C_1v80

# helpers

set lib_work [makeDirectory liberty_work]

proc lib_scratch {} {
    return $::lib_work
}

# Writes the library of a case folder and returns its path
proc lib_write {case {cells {}} {corner tt_027C_1v80}} {
    if {$cells eq ""} { set cells [list $::lib_detff] }
    set output [file join [lib_scratch] $case.$corner.lib]
    file delete $output
    zedet::liberty::write $corner $output [file join $::lib_cases $case] $cells "liberty.test"
    return $output
}

proc lib_results {case {cell zedet_sc_hd__detff_tg_1}} {
    zedet::cells::read_data results [file join $::lib_cases $case $cell tt_027C_1v80.tcl] result
}

# A copy of a case's results with one change, as a results folder of its own
proc lib_variant {case cell script} {
    set result [lib_results $case $cell]
    eval $script
    set root [file join [lib_scratch] variant]
    file delete -force $root
    file mkdir [file join $root $cell]
    set channel [open [file join $root $cell tt_027C_1v80.tcl] w]
    puts $channel "# variant of $case for liberty.test"
    puts $channel [list set result $result]
    close $channel
    return $root
}

proc lib_write_root {root cell} {
    set output [file join [lib_scratch] variant.lib]
    zedet::liberty::write tt_027C_1v80 $output $root [list $cell] "liberty.test"
    return $output
}

proc lib_cell {path cell} {
    zedet::verilog::find_cell [zedet::verilog::parse_liberty $path] $cell $path
}

proc lib_pin {cell_group pin} {
    dict get [zedet::verilog::pin_groups $cell_group] $pin
}

# The timing group of a pin with this timing_type
proc lib_timing {cell_group pin type} {
    set found {}
    foreach timing [zedet::verilog::children [lib_pin $cell_group $pin] timing] {
        if {[zedet::verilog::attribute $timing timing_type] eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "$pin has [llength $found] $type arcs"
    }
    return [lindex $found 0]
}

proc lib_table {timing key} {
    zedet::verilog::table_rows [zedet::verilog::timing_table $timing $key $key] $key
}

# The arc of the results file itself, looked up here rather than by the writer
proc lib_result_arc {result pin type} {
    foreach arc [dict get $result arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc related] eq "CLK" && [dict get $arc type] eq $type} {
            return $arc
        }
    }
    error "the results have no $type arc of $pin"
}

proc lib_same {written expected} {
    if {[llength $written] != [llength $expected]} { return 0 }
    foreach row $written want $expected {
        if {[llength $row] != [llength $want]} { return 0 }
        foreach value $row other $want {
            if {abs($value - $other) > 1e-9} { return 0 }
        }
    }
    return 1
}

# Tables of the arcs of one type in the written file that differ from the results
proc lib_arc_misses {case types keys} {
    set cell [lib_cell [lib_write $case] $::lib_detff]
    set result [lib_results $case]
    set misses {}
    foreach type $types {
        set arc [lib_result_arc $result [expr {[string match *edge $type] ? "Q" : "D"}] $type]
        set timing [lib_timing $cell [dict get $arc pin] $type]
        foreach key $keys {
            if {![lib_same [lib_table $timing $key] [dict get $arc $key]]} {
                lappend misses "$type $key"
            }
        }
    }
    return $misses
}

# 1 when every entry of the first table exceeds the same entry of the second
proc lib_above {first second} {
    foreach row $first other $second {
        foreach value $row below $other {
            if {$value <= $below} { return 0 }
        }
    }
    return 1
}

proc lib_edge_order {case type_a type_b key} {
    set cell [lib_cell [lib_write $case] $::lib_detff]
    set pin [expr {[string match *edge $type_a] ? "Q" : "D"}]
    lib_above [lib_table [lib_timing $cell $pin $type_a] $key] [lib_table [lib_timing $cell $pin $type_b] $key]
}

proc lib_fails {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# clock to Q on both edges

test liberty-clock-to-q-rising-slower {rising-edge figures stay on the rising_edge arc when that edge is slower} -body {
    list [lib_arc_misses rise_slow {rising_edge falling_edge} {cell_rise cell_fall rise_transition fall_transition}] \
        [lib_edge_order rise_slow rising_edge falling_edge cell_rise] \
        [lib_edge_order rise_slow rising_edge falling_edge cell_fall]
} -result {{} 1 1}

test liberty-clock-to-q-falling-slower {falling-edge figures stay on the falling_edge arc when that edge is slower} -body {
    list [lib_arc_misses fall_slow {rising_edge falling_edge} {cell_rise cell_fall rise_transition fall_transition}] \
        [lib_edge_order fall_slow falling_edge rising_edge cell_rise] \
        [lib_edge_order fall_slow falling_edge rising_edge cell_fall]
} -result {{} 1 1}

# setup and hold on both edges

test liberty-setup-rising-larger {setup_rising keeps its own tables when it is the larger} -body {
    list [lib_arc_misses rise_slow {setup_rising setup_falling} {rise_constraint fall_constraint}] \
        [lib_edge_order rise_slow setup_rising setup_falling rise_constraint] \
        [lib_edge_order rise_slow setup_rising setup_falling fall_constraint]
} -result {{} 1 1}

test liberty-setup-falling-larger {setup_falling keeps its own tables when it is the larger} -body {
    list [lib_arc_misses fall_slow {setup_rising setup_falling} {rise_constraint fall_constraint}] \
        [lib_edge_order fall_slow setup_falling setup_rising rise_constraint] \
        [lib_edge_order fall_slow setup_falling setup_rising fall_constraint]
} -result {{} 1 1}

test liberty-hold-rising-larger {hold_rising keeps its own tables when it is the larger} -body {
    list [lib_arc_misses rise_slow {hold_rising hold_falling} {rise_constraint fall_constraint}] \
        [lib_edge_order rise_slow hold_rising hold_falling rise_constraint] \
        [lib_edge_order rise_slow hold_rising hold_falling fall_constraint]
} -result {{} 1 1}

test liberty-hold-falling-larger {hold_falling keeps its own tables when it is the larger} -body {
    list [lib_arc_misses fall_slow {hold_rising hold_falling} {rise_constraint fall_constraint}] \
        [lib_edge_order fall_slow hold_falling hold_rising rise_constraint] \
        [lib_edge_order fall_slow hold_falling hold_rising fall_constraint]
} -result {{} 1 1}

# pulse width, high above low and then low above high

test liberty-pulse-width {high width is the rise_constraint and low the fall_constraint, in both orders} -body {
    set widths {}
    foreach case {rise_slow fall_slow} {
        set timing [lib_timing [lib_cell [lib_write $case] $::lib_detff] CLK min_pulse_width]
        lappend widths [lib_table $timing rise_constraint] [lib_table $timing fall_constraint]
    }
    set widths
} -result {0.52 0.48 0.47 0.55}

# the other cells

test liberty-three-state {clkinv_1 Y is three-state on !CLK with its off capacitance and both enable arcs} -body {
    set cell [lib_cell [lib_write rise_slow zedet_sc_hd__clkinv_1] zedet_sc_hd__clkinv_1]
    set pin [lib_pin $cell Y]
    list [zedet::verilog::attribute $pin function] [zedet::verilog::attribute $pin three_state] \
        [zedet::verilog::attribute $pin capacitance] \
        [zedet::verilog::attribute [lib_timing $cell Y three_state_enable] timing_sense] \
        [zedet::verilog::attribute [lib_timing $cell Y three_state_disable] timing_sense]
} -result {!A !CLK 0.00093 positive_unate negative_unate}

test liberty-all-cells {the three cells go into one library with the corner's conditions} -body {
    set library [zedet::verilog::parse_liberty [lib_write rise_slow \
        {zedet_sc_hd__detff_tg_1 zedet_sc_hd__clkinv_1 zedet_sc_hd__tgmux2i_1}]]
    list [lmap cell [zedet::verilog::children $library cell] {lindex [dict get $cell names] 0}] \
        [zedet::verilog::attribute $library nom_voltage] [zedet::verilog::attribute $library nom_temperature]
} -result {{zedet_sc_hd__detff_tg_1 zedet_sc_hd__clkinv_1 zedet_sc_hd__tgmux2i_1} 1.8 27}

test liberty-single-edge {dfxtp_1 is an ff group on CLK with Q = IQ, a rising_edge arc and rising constraints only} -body {
    set path [lib_write kit sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80]
    set cell [lib_cell $path sky130_fd_sc_hd__dfxtp_1]
    set ff [lindex [zedet::verilog::children $cell ff] 0]
    set types {}
    foreach pin {Q D} {
        foreach timing [zedet::verilog::children [lib_pin $cell $pin] timing] {
            lappend types [zedet::verilog::attribute $timing timing_type]
        }
    }
    list [dict get $ff names] [zedet::verilog::attribute $ff clocked_on] [zedet::verilog::attribute $ff next_state] \
        [llength [zedet::verilog::children $cell statetable]] \
        [zedet::verilog::attribute [lib_pin $cell Q] function] $types \
        [llength [zedet::verilog::children [lib_pin $cell CLK] timing]]
} -result {{IQ IQ_N} CLK D 0 IQ {rising_edge setup_rising hold_rising} 0}

test liberty-single-edge-no-hold {a single-edge flip-flop without its hold arc fails the writer} -body {
    lib_fails { lib_write kit_no_hold sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80 }
} -match glob -result {*hold_rising*}

test liberty-library-prefix {the kit reference library takes its own name} -body {
    set output [file join [lib_scratch] prefix.lib]
    zedet::liberty::write tt_025C_1v80 $output [file join $::lib_cases kit] sky130_fd_sc_hd__dfxtp_1 \
        liberty.test zedet_kit_reference
    lindex [dict get [zedet::verilog::parse_liberty $output] names] 0
} -result zedet_kit_reference__tt_025C_1v80

# inputs that must fail

test liberty-missing-file {a results file that does not exist fails the writer} -body {
    lib_fails { lib_write rise_slow {} ss_125C_1v60 }
} -match glob -result {results file */rise_slow/zedet_sc_hd__detff_tg_1/ss_125C_1v60.tcl does not exist}

# The index of an arc of the results by its type
proc lib_arc_index {arcs type} {
    set index [lsearch -exact [lmap arc $arcs {dict get $arc type}] $type]
    if {$index < 0} { error "no $type arc in the test results" }
    return $index
}

test liberty-missing-key {results without pulse_width fail the writer} -body {
    set root [lib_variant rise_slow $lib_detff { dict unset result pulse_width }]
    lib_fails { lib_write_root $root $lib_detff }
} -match glob -result {results file * no "pulse_width CLK high_ns" key}

test liberty-wrong-shape {a table row one entry short fails the writer} -body {
    set root [lib_variant rise_slow $lib_detff {
        set arcs [dict get $result arcs]
        set index [lib_arc_index $arcs falling_edge]
        set arc [lindex $arcs $index]
        set table [dict get $arc cell_rise]
        lset table 2 [lrange [lindex $table 2] 0 end-1]
        dict set result arcs [lreplace $arcs $index $index [dict replace $arc cell_rise $table]]
    }]
    lib_fails { lib_write_root $root $lib_detff }
} -match glob -result {*falling_edge cell_rise row 3 has 4 values, expected 5}

test liberty-garbled {a results file cut off mid-table fails the writer} -body {
    set text [read [set channel [open [file join $lib_cases rise_slow $lib_detff tt_027C_1v80.tcl]]]][close $channel]
    set root [file join [lib_scratch] cut]
    file delete -force $root
    file mkdir [file join $root $lib_detff]
    set channel [open [file join $root $lib_detff tt_027C_1v80.tcl] w]
    puts $channel [join [lrange [split $text \n] 0 39] \n]
    close $channel
    lib_fails { lib_write_root $root $lib_detff }
} -match glob -result {results file * is not valid: *}

test liberty-not-number {a letter in a table fails the writer} -body {
    set root [lib_variant rise_slow $lib_detff {
        set arcs [dict get $result arcs]
        set index [lib_arc_index $arcs rising_edge]
        set arc [lindex $arcs $index]
        set table [dict get $arc cell_rise]
        lset table 0 1 0.4O92
        dict set result arcs [lreplace $arcs $index $index [dict replace $arc cell_rise $table]]
    }]
    lib_fails { lib_write_root $root $lib_detff }
} -match glob -result {*rising_edge cell_rise row 1 is "0.4O92", not a number}

test liberty-row-missing {a table one row short fails the writer} -body {
    set root [lib_variant rise_slow $lib_detff {
        set arcs [dict get $result arcs]
        set arc [lindex $arcs 2]
        dict set arc rise_constraint [lrange [dict get $arc rise_constraint] 0 end-1]
        dict set result arcs [lreplace $arcs 2 2 $arc]
    }]
    lib_fails { lib_write_root $root $lib_detff }
} -match glob -result {*setup_rising rise_constraint has 2 rows, expected 3}

test liberty-transition-zero {a transition of zero fails the writer} -body {
    set root [lib_variant rise_slow $lib_detff {
        set arcs [dict get $result arcs]
        set arc [lindex $arcs 1]
        dict set arc fall_transition [lreplace [dict get $arc fall_transition] 0 0 {0 0.03 0.04 0.05 0.1}]
        dict set result arcs [lreplace $arcs 1 1 $arc]
    }]
    lib_fails { lib_write_root $root $lib_detff }
} -match glob -result {*falling_edge fall_transition row 1 is 0, and it must be above zero}

test liberty-transition-small {a transition just above zero is written} -body {
    set root [lib_variant rise_slow $lib_detff {
        set arcs [dict get $result arcs]
        set arc [lindex $arcs 1]
        dict set arc fall_transition [lreplace [dict get $arc fall_transition] 0 0 {0.0001 0.03 0.04 0.05 0.1}]
        dict set result arcs [lreplace $arcs 1 1 $arc]
    }]
    lindex [lib_table [lib_timing [lib_cell [lib_write_root $root $lib_detff] $lib_detff] Q falling_edge] \
        fall_transition] 0 0
} -result 0.0001

test liberty-vdd-past {a supply 2 uV off the corner fails the writer} -body {
    set root [lib_variant rise_slow $lib_detff { dict set result vdd 1.800002 }]
    lib_fails { lib_write_root $root $lib_detff }
} -match glob -result {*vdd is 1.800002, and corner tt_027C_1v80 has 1.80}

test liberty-vdd-inside {a supply 0.5 uV off the corner is taken as the corner's} -body {
    set root [lib_variant rise_slow $lib_detff { dict set result vdd 1.8000005 }]
    zedet::verilog::attribute [zedet::verilog::parse_liberty [lib_write_root $root $lib_detff]] nom_voltage
} -result 1.8

test liberty-wrong-corner {results of another corner fail the writer} -body {
    set root [lib_variant rise_slow $lib_detff { dict set result corner ss_125C_1v60 }]
    lib_fails { lib_write_root $root $lib_detff }
} -match glob -result {*corner is ss_125C_1v60, expected tt_027C_1v80}

test liberty-edge-missing {results without the falling_edge arc fail the writer} -body {
    set root [lib_variant rise_slow $lib_detff {
        dict set result arcs [lreplace [dict get $result arcs] 1 1]
    }]
    lib_fails { lib_write_root $root $lib_detff }
} -match glob -result {*no falling_edge arc of Q from CLK}

test liberty-arc-twice {an arc given twice fails the writer} -body {
    set root [lib_variant rise_slow $lib_detff {
        set arcs [dict get $result arcs]
        dict set result arcs [linsert $arcs 0 [lindex $arcs 1]]
    }]
    lib_fails { lib_write_root $root $lib_detff }
} -match glob -result {*arc Q from CLK falling_edge is given twice}

test liberty-leakage-state-missing {a stored state with no leakage fails the writer} -body {
    set root [lib_variant rise_slow $lib_detff {
        dict set result leakage [lrange [dict get $result leakage] 0 end-1]
    }]
    lib_fails { lib_write_root $root $lib_detff }
} -match glob -result {*no leakage for state CLK&D&Q}

test liberty-loads-not-rising {a load index that does not rise fails the writer} -body {
    set root [lib_variant rise_slow $lib_detff { dict set result loads_pf {0.0005 0.002 0.005 0.005 0.03} }]
    lib_fails { lib_write_root $root $lib_detff }
} -match glob -result {*loads_pf does not rise at 0.005}

test liberty-three-state-no-capacitance {a three-state output without its capacitance fails the writer} -body {
    set root [lib_variant rise_slow zedet_sc_hd__clkinv_1 {
        dict set result pins Y {direction output three_state 1}
    }]
    lib_fails { lib_write_root $root zedet_sc_hd__clkinv_1 }
} -match glob -result {*no "Y capacitance_pf" key}

test liberty-disable-no-delay {a disable arc without its delay table fails the writer} -body {
    set root [lib_variant rise_slow zedet_sc_hd__clkinv_1 {
        set arcs [dict get $result arcs]
        dict set result arcs [lreplace $arcs 2 2 [dict remove [lindex $arcs 2] cell_rise]]
    }]
    lib_fails { lib_write_root $root zedet_sc_hd__clkinv_1 }
} -match glob -result {*no "cell_rise" key}

test liberty-disable-scalar-transition {a disable arc is written with scalar zero transitions, whatever the results hold} -body {
    set root [lib_variant rise_slow zedet_sc_hd__clkinv_1 {
        set arcs [dict get $result arcs]
        dict set result arcs [lreplace $arcs 2 2 [dict remove [lindex $arcs 2] rise_transition fall_transition]]
    }]
    set text [read [set channel [open [lib_write_root $root zedet_sc_hd__clkinv_1]]]][close $channel]
    set start [string first {timing_type : "three_state_disable";} $text]
    set end [string first "timing ()" $text $start]
    if {$end < 0} { set end [string length $text] }
    set arc [string range $text $start $end]
    list [regexp -all {rise_transition \("scalar"\) \{\s*values \("0"\);} $arc] \
        [regexp -all {fall_transition \("scalar"\) \{\s*values \("0"\);} $arc]
} -result {1 1}

test liberty-conditional-only {a data arc given only with a when condition is written with it} -body {
    set root [lib_variant rise_slow zedet_sc_hd__clkinv_1 {
        set arcs {}
        foreach arc [dict get $result arcs] {
            if {[dict get $arc related] eq "A"} { dict set arc when "CLK&!CLK_N" }
            lappend arcs $arc
        }
        dict set result arcs $arcs
    }]
    set text [read [set channel [open [lib_write_root $root zedet_sc_hd__clkinv_1]]]][close $channel]
    regexp -all {related_pin : "A";\s*timing_type : "combinational";\s*timing_sense : "negative_unate";\s*when : "CLK&!CLK_N";} $text
} -result 1

test liberty-when-unknown-pin {a condition naming a pin the cell lacks fails the writer} -body {
    set root [lib_variant rise_slow $lib_detff {
        set power [dict get $result power]
        dict set result power [lreplace $power 0 0 [dict merge [lindex $power 0] {when "!E"}]]
    }]
    lib_fails { lib_write_root $root $lib_detff }
} -match glob -result {*power of Q from CLK when !E has the condition "!E", which names E}

test liberty-when-written {a condition on a cell pin goes into the energy group} -body {
    set root [lib_variant rise_slow $lib_detff {
        set power [dict get $result power]
        dict set result power [lreplace $power 0 0 [dict merge [lindex $power 0] {when "!D"}]]
    }]
    set pin [lib_pin [lib_cell [lib_write_root $root $lib_detff] $lib_detff] Q]
    zedet::verilog::attribute [lindex [zedet::verilog::children $pin internal_power] 0] when
} -result {!D}

test liberty-command-line {the command line leaves no file behind when it fails} -body {
    set output [file join [lib_scratch] command.lib]
    set good [exec [info nameofexecutable] [file join $lib_root char liberty.tcl] tt_027C_1v80 $output \
        [file join $lib_cases rise_slow] $lib_detff]
    set made [file exists $output]
    set broken [lib_variant rise_slow $lib_detff { dict unset result pulse_width }]
    set failed [catch {exec [info nameofexecutable] [file join $lib_root char liberty.tcl] tt_027C_1v80 \
        $output $broken $lib_detff} message]
    list $made $failed [file exists $output] [string match "liberty: results file *" $message]
} -result {1 1 0 1}

# Verilog models

proc lib_verilog {case cell} {
    set liberty [lib_write $case [list $cell]]
    set output [file join [lib_scratch] $case.$cell.v]
    zedet::verilog::write $liberty $cell $output "liberty.test"
    set channel [open $output]
    set text [read $channel]
    close $channel
    return $text
}

# The specparam values of a model by name
proc lib_specparams {text} {
    set values {}
    foreach {all name value} [regexp -all -inline -line {^\s*specparam (\w+) = (\S+);} $text] {
        dict set values $name $value
    }
    return $values
}

# Names of the two delays of an edge-sensitive path
proc lib_path_delays {text edge} {
    if {![regexp -line "^\\s*\\($edge CLK => \\(Q \\+: D\\)\\) = \\((\\w+), (\\w+)\\);" $text all rise fall]} {
        error "no $edge path"
    }
    list $rise $fall
}

proc lib_centre {arc key} {
    set rows [dict get $arc $key]
    lindex $rows [expr {([llength $rows] - 1) / 2}] [expr {([llength [lindex $rows 0]] - 1) / 2}]
}

# For each clock edge: the path's rise and fall delays against the centre of its own arc
proc lib_verilog_misses {case} {
    set text [lib_verilog $case $::lib_detff]
    set values [lib_specparams $text]
    set result [lib_results $case]
    set misses {}
    foreach edge {posedge negedge} type {rising_edge falling_edge} {
        set arc [lib_result_arc $result Q $type]
        foreach name [lib_path_delays $text $edge] key {cell_rise cell_fall} {
            if {abs([dict get $values $name] - [lib_centre $arc $key]) > 1e-9} {
                lappend misses "$edge $key"
            }
        }
    }
    return $misses
}

proc lib_edge_delay {case edge which} {
    set text [lib_verilog $case $::lib_detff]
    dict get [lib_specparams $text] [lindex [lib_path_delays $text $edge] $which]
}

test verilog-posedge-slower {posedge and negedge delays come from their own arcs when the rising edge is slower} -body {
    list [lib_verilog_misses rise_slow] \
        [expr {[lib_edge_delay rise_slow posedge 0] > [lib_edge_delay rise_slow negedge 0]}]
} -result {{} 1}

test verilog-negedge-slower {posedge and negedge delays come from their own arcs when the falling edge is slower} -body {
    list [lib_verilog_misses fall_slow] \
        [expr {[lib_edge_delay fall_slow negedge 0] > [lib_edge_delay fall_slow posedge 0]}]
} -result {{} 1}

test verilog-setuphold-edges {each $setuphold takes the setup and hold of its own clock edge and data edge} -body {
    set misses {}
    foreach case {rise_slow fall_slow} {
        set text [lib_verilog $case $lib_detff]
        set values [lib_specparams $text]
        set result [lib_results $case]
        foreach {all clock data setup hold} [regexp -all -inline -line \
                {^\s*\$setuphold\((\w+) CLK, (\w+) D, (\w+), (\w+)\);} $text] {
            set edge [expr {$clock eq "posedge" ? "rising" : "falling"}]
            set key [expr {$data eq "posedge" ? "rise_constraint" : "fall_constraint"}]
            foreach kind {setup hold} name [list $setup $hold] {
                set arc [lib_result_arc $result D ${kind}_$edge]
                if {abs([dict get $values $name] - [lib_centre $arc $key]) > 1e-9} {
                    lappend misses "$case $clock $data $kind"
                }
            }
        }
        if {[regexp -all {\$setuphold} $text] != 4} {
            lappend misses "$case has [regexp -all {\$setuphold} $text] checks"
        }
    }
    set misses
} -result {}

test verilog-three-state {clkinv_1 drives z while CLK is low, with both enable and disable delays} -body {
    set text [lib_verilog rise_slow zedet_sc_hd__clkinv_1]
    list [regexp -line {^\s*assign Y = \(~CLK\) \? 1'bz : ~A;$} $text] \
        [regexp -line {^\s*\(CLK => Y\) = \(clk_y_enable_rise, clk_y_enable_fall, clk_y_disable_rise, clk_y_enable_rise, clk_y_disable_fall, clk_y_enable_fall\);$} $text]
} -result {1 1}

# Two conditional select arcs, each slower on one edge, in both orders
proc lib_conditional_s {first second} {
    set root [lib_variant rise_slow zedet_sc_hd__tgmux2i_1 [string map [list FIRST $first SECOND $second] {
        set kept {}
        foreach arc [dict get $result arcs] {
            if {[dict get $arc related] ne "S"} { lappend kept $arc; continue }
            foreach when {A0&!A1 !A0&A1} scale [list {FIRST} {SECOND}] sense {positive_unate negative_unate} {
                set copy [dict merge $arc [list when $when sense $sense]]
                lassign $scale rise fall
                dict set copy cell_rise [lmap row [dict get $arc cell_rise] {lmap v $row {expr {$v * $rise}}}]
                dict set copy cell_fall [lmap row [dict get $arc cell_fall] {lmap v $row {expr {$v * $fall}}}]
                lappend kept $copy
            }
        }
        dict set result arcs $kept
    }]]
    set liberty [lib_write_root $root zedet_sc_hd__tgmux2i_1]
    set output [file join [lib_scratch] conditional.v]
    zedet::verilog::write $liberty zedet_sc_hd__tgmux2i_1 $output "liberty.test"
    set values [lib_specparams [read [set channel [open $output]]][close $channel]]
    foreach arc [dict get [lib_results rise_slow zedet_sc_hd__tgmux2i_1] arcs] {
        if {[dict get $arc related] eq "S"} break
    }
    list [expr {[dict get $values s_y_combinational_rise] / [lib_centre $arc cell_rise]}] \
        [expr {[dict get $values s_y_combinational_fall] / [lib_centre $arc cell_fall]}]
}

test verilog-conditional-slower {a select path with two conditional arcs takes the slower rise and the slower fall} -body {
    lmap ratio [lib_conditional_s {2.0 1.0} {1.0 3.0}] {format %.3f $ratio}
} -result {2.000 3.000}

test verilog-conditional-other-order {the same with the slower arcs given the other way round} -body {
    lmap ratio [lib_conditional_s {1.0 3.0} {2.0 1.0}] {format %.3f $ratio}
} -result {2.000 3.000}

test verilog-unterminated {a Liberty file that ends inside a group fails the Verilog writer} -body {
    lib_fails { zedet::verilog::parse_liberty [file join $lib_cases verilog unterminated.lib] }
} -match glob -result {Liberty file * ends inside group library}

test verilog-single-edge {a statetable that takes D on one edge only is refused} -body {
    set path [file join $lib_cases verilog single_edge.lib]
    lib_fails { zedet::verilog::module_text [zedet::verilog::parse_liberty $path] $lib_detff $path test }
} -result {zedet_sc_hd__detff_tg_1: the statetable is not a dual-edge register}

test verilog-missing-cell {a cell that the Liberty file lacks fails the Verilog writer} -body {
    set path [lib_write rise_slow]
    lib_fails { zedet::verilog::module_text [zedet::verilog::parse_liberty $path] zedet_sc_hd__clkinv_1 $path test }
} -match glob -result {Liberty file * has no cell zedet_sc_hd__clkinv_1}

# Single-edge models from an ff group

# The kit case's dfxtp_1 Liberty with one attribute line replaced
proc lib_ff_variant {from to} {
    set path [lib_write kit sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80]
    set text [read [set channel [open $path]]][close $channel]
    if {[string first $from $text] < 0} {
        error "the kit case's Liberty has no \"$from\""
    }
    set output [file join [lib_scratch] ff_variant.lib]
    set channel [open $output w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $output
}

proc lib_ff_module {path} {
    zedet::verilog::module_text [zedet::verilog::parse_liberty $path] sky130_fd_sc_hd__dfxtp_1 $path test
}

test verilog-ff-rising {an ff group on CLK becomes a register taken at posedge CLK with Q = IQ} -body {
    set lines [split [lib_ff_module [lib_write kit sky130_fd_sc_hd__dfxtp_1 tt_025C_1v80]] \n]
    set found {}
    foreach pattern {{^    reg IQ;$} {^    wire IQ_N = ~IQ;$} {^    always @\(posedge CLK\)$} {^        IQ <= D;$}
            {^    assign Q = IQ;$} {^        \(posedge CLK => \(Q \+: D\)\) = } {^        \$setuphold\(posedge CLK, posedge D,}
            {^        \$setuphold\(posedge CLK, negedge D,} {negedge CLK}} {
        lappend found [llength [lsearch -all -regexp $lines $pattern]]
    }
    set found
} -result {1 1 1 1 1 1 1 1 0}

test verilog-ff-falling {an ff group on !CLK is taken at negedge CLK} -body {
    set text [lib_ff_module [lib_ff_variant {clocked_on : "CLK";} {clocked_on : "!CLK";}]]
    regexp -line {^    always @\(negedge CLK\)$} $text
} -result 1

test verilog-ff-clock-expression {an ff clocked on an expression is refused} -body {
    lib_fails { lib_ff_module [lib_ff_variant {clocked_on : "CLK";} {clocked_on : "CLK&D";}] }
} -result {sky130_fd_sc_hd__dfxtp_1: ff clocked_on "CLK&D" is not one pin or its inverse}

test verilog-ff-next-expression {an ff whose next state is an expression is refused} -body {
    lib_fails { lib_ff_module [lib_ff_variant {next_state : "D";} {next_state : "!D";}] }
} -result {sky130_fd_sc_hd__dfxtp_1: ff next_state "!D" is not one pin}

test verilog-ff-clear {an ff with a clear is refused} -body {
    lib_fails { lib_ff_module [lib_ff_variant {next_state : "D";} {next_state : "D"; clear : "D";}] }
} -result {sky130_fd_sc_hd__dfxtp_1: an ff with clear is not translated}

removeDirectory liberty_work
cleanupTests
