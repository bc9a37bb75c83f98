# Verilog models of the cells, written from a Liberty file

namespace eval ::zedet::verilog {
    variable home [file dirname [file normalize [info script]]]
}

# Liberty reader

# Tokens with their line numbers. Anything between tokens other than white
# space is an error, so a garbled file cannot slip through.
proc ::zedet::verilog::tokens {text path} {
    set text [regsub -all {\\\n} $text " \n"]
    set tokens {}
    set position 0
    set line 1
    set pattern {"[^"]*"|[-+A-Za-z0-9_.!&|^'*]+|[(){}:;,]|/\*(?:[^*]|\*+[^*/])*\*+/}
    foreach range [regexp -all -inline -indices $pattern $text] {
        lassign $range first last
        set between [string range $text $position [expr {$first - 1}]]
        if {[string trim $between] ne ""} {
            error "Liberty file $path line $line: cannot read \"[string trim $between]\""
        }
        incr line [regexp -all {\n} $between]
        set token [string range $text $first $last]
        set position [expr {$last + 1}]
        if {[string match /\\** $token]} {
            incr line [regexp -all {\n} $token]
            continue
        }
        lappend tokens [list $token $line]
    }
    if {[string trim [string range $text $position end]] ne ""} {
        error "Liberty file $path line $line: cannot read the end of the file"
    }
    return $tokens
}

proc ::zedet::verilog::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# A group is a dict of kind, names, simple (key and value pairs), complex (key
# and its list of values) and groups.
proc ::zedet::verilog::parse_liberty {path} {
    if {![file isfile $path]} {
        error "Liberty file $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set tokens [tokens $text $path]
    set index 0
    set library [parse_statement $tokens index $path]
    if {$index != [llength $tokens]} {
        error "Liberty file $path line [lindex $tokens $index 1]: text after the library group"
    }
    if {[dict get $library kind] ne "library"} {
        error "Liberty file $path holds no library group"
    }
    return $library
}

proc ::zedet::verilog::next_token {tokens index_name path {wanted ""}} {
    upvar $index_name index
    if {$index >= [llength $tokens]} {
        error "Liberty file $path ends early"
    }
    lassign [lindex $tokens $index] token line
    if {$wanted ne "" && $token ne $wanted} {
        error "Liberty file $path line $line: expected \"$wanted\", found \"$token\""
    }
    incr index
    return $token
}

# One statement: a simple attribute, a complex attribute or a group
proc ::zedet::verilog::parse_statement {tokens index_name path} {
    upvar $index_name index
    set name [next_token $tokens index $path]
    set separator [next_token $tokens index $path]
    if {$separator eq ":"} {
        set value [unquote [next_token $tokens index $path]]
        next_token $tokens index $path ";"
        return [dict create form simple kind $name value $value]
    }
    if {$separator ne "("} {
        error "Liberty file $path line [lindex $tokens [expr {$index - 1}] 1]: expected \":\" or \"(\" after $name"
    }
    set values {}
    while 1 {
        set token [next_token $tokens index $path]
        if {$token eq ")"} break
        if {$token eq ","} continue
        lappend values [unquote $token]
    }
    set token [next_token $tokens index $path]
    if {$token eq ";"} {
        return [dict create form complex kind $name value $values]
    }
    if {$token ne "\{"} {
        error "Liberty file $path line [lindex $tokens [expr {$index - 1}] 1]: expected \";\" or \"\{\" after $name"
    }
    set group [dict create form group kind $name names $values simple {} complex {} groups {}]
    while 1 {
        if {$index >= [llength $tokens]} {
            error "Liberty file $path ends inside group $name"
        }
        if {[lindex $tokens $index 0] eq "\}"} {
            incr index
            break
        }
        set child [parse_statement $tokens index $path]
        switch -- [dict get $child form] {
            simple - complex {
                dict lappend group [dict get $child form] [dict get $child kind] [dict get $child value]
            }
            group {
                dict lappend group groups $child
            }
        }
    }
    return $group
}

proc ::zedet::verilog::children {group kind} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind} {
            lappend found $child
        }
    }
    return $found
}

proc ::zedet::verilog::attribute {group key {default ""}} {
    foreach {name value} [dict get $group simple] {
        if {$name eq $key} {
            return $value
        }
    }
    return $default
}

proc ::zedet::verilog::complex_values {group key} {
    foreach {name values} [dict get $group complex] {
        if {$name eq $key} {
            return $values
        }
    }
    return ""
}

# Tables

# Rows of a table group: index_1 runs down, index_2 across
proc ::zedet::verilog::table_rows {group what} {
    set rows {}
    foreach text [complex_values $group values] {
        set row {}
        foreach value [split $text ,] {
            set value [string trim $value]
            if {![string is double -strict $value]} {
                error "$what holds \"$value\""
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$what has no values"
    }
    set width [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $width} {
            error "$what has rows of unequal length"
        }
    }
    return $rows
}

proc ::zedet::verilog::axis {group number} {
    set text [lindex [complex_values $group index_$number] 0]
    return [lmap value [split $text ,] {string trim $value}]
}

# Every delay, setup and hold is the centre entry of its table (the lower of
# the two middle rows or columns for an even count), returned with the index
# values it sits at.
proc ::zedet::verilog::pick {group what} {
    set rows [table_rows $group $what]
    set row [expr {([llength $rows] - 1) / 2}]
    set column [expr {([llength [lindex $rows 0]] - 1) / 2}]
    set where {}
    foreach number {1 2} position [list $row $column] {
        set values [axis $group $number]
        if {[llength $values] > 0} {
            lappend where [lindex $values $position]
        }
    }
    return [list [lindex $rows $row $column] $where]
}

proc ::zedet::verilog::timing_table {timing key what} {
    foreach child [dict get $timing groups] {
        if {[dict get $child kind] eq $key} {
            return $child
        }
    }
    error "$what has no $key"
}

# Function text from Liberty to Verilog
proc ::zedet::verilog::expression {text what} {
    if {![regexp {^[A-Za-z0-9_ !&|^()]+$} $text] || [regexp {[A-Za-z0-9_)]\s+[A-Za-z0-9_(!]} $text]} {
        error "$what \"$text\" is not a function this writer translates"
    }
    return [string map {! ~} $text]
}

# Behaviour

# A statetable of one node that takes a data pin at both edges of a clock and
# holds otherwise. Returns clock and data, or an error for any other table.
proc ::zedet::verilog::dual_edge {statetable what} {
    lassign [dict get $statetable names] inputs node
    if {[llength $node] != 1 || [llength $inputs] != 2} {
        error "$what: only a one-node statetable on a clock and a data pin is translated"
    }
    set rows [lmap row [split [attribute $statetable table] ,] {string trim $row}]
    set found {}
    foreach row $rows {
        if {![regexp {^(\S+)\s+(\S+)\s*:\s*(\S+)\s*:\s*(\S+)$} $row all first second current next]} {
            error "$what: cannot read statetable row \"$row\""
        }
        lappend found [list $first $second $current $next]
    }
    foreach clock_column {0 1} {
        set data_column [expr {1 - $clock_column}]
        set takes {}
        set holds {}
        set other 0
        foreach row $found {
            set clock [lindex $row $clock_column]
            set data [lindex $row $data_column]
            lassign [lrange $row 2 3] current next
            if {$clock in {R F} && $data in {L H} && $current eq "-" && $next eq $data} {
                dict lappend takes $clock $data
            } elseif {$clock in {L H} && $data eq "-" && $current eq "-" && $next eq "N"} {
                lappend holds $clock
            } else {
                set other 1
            }
        }
        if {!$other && [dict size $takes] == 2
                && [lsort [dict get $takes R]] eq {H L} && [lsort [dict get $takes F]] eq {H L}
                && [lsort $holds] eq {H L}} {
            return [list [lindex $inputs $clock_column] [lindex $inputs $data_column] $node]
        }
    }
    error "$what: the statetable is not a dual-edge register"
}

# An ff group of one clock edge and one data pin. Returns clock, edge, data,
# node and inverted node, or an error for any other register.
proc ::zedet::verilog::edge_register {ff what} {
    lassign [dict get $ff names] node inverted
    if {[llength [dict get $ff names]] != 2} {
        error "$what: an ff group must name its node and inverted node"
    }
    set clocked_on [attribute $ff clocked_on]
    set next_state [attribute $ff next_state]
    if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $clocked_on all negate clock]} {
        error "$what: ff clocked_on \"$clocked_on\" is not one pin or its inverse"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $next_state]} {
        error "$what: ff next_state \"$next_state\" is not one pin"
    }
    foreach key {clear preset} {
        if {[attribute $ff $key] ne ""} {
            error "$what: an ff with $key is not translated"
        }
    }
    set edge [expr {$negate eq "" ? "posedge" : "negedge"}]
    list $clock $edge $next_state $node $inverted
}

# Writer

proc ::zedet::verilog::find_cell {library cell path} {
    foreach group [children $library cell] {
        if {[lindex [dict get $group names] 0] eq $cell} {
            return $group
        }
    }
    error "Liberty file $path has no cell $cell"
}

proc ::zedet::verilog::pin_groups {cell_group} {
    set pins {}
    foreach group [children $cell_group pin] {
        dict set pins [lindex [dict get $group names] 0] $group
    }
    return $pins
}

proc ::zedet::verilog::place {where} {
    return [join $where " ns, "]
}

# Specify lines for one output pin
proc ::zedet::verilog::path_lines {cell pin group data_of} {
    set lines {}
    set by_related {}
    foreach timing [children $group timing] {
        dict lappend by_related [attribute $timing related_pin] $timing
    }
    dict for {related timings} $by_related {
        # Conditional combinational arcs (a mux select, one per data level) share one path,
        # which takes the slower of their figures.
        set types {}
        set conditional {}
        foreach timing $timings {
            set type [attribute $timing timing_type combinational]
            if {[dict exists $types $type]} {
                if {$type ne "combinational" || [attribute $timing when ""] eq ""
                        || [attribute [dict get $types $type] when ""] eq ""} {
                    error "$cell: more than one $type arc of $pin from $related"
                }
                lappend conditional $timing
                continue
            }
            dict set types $type $timing
            lappend conditional $timing
        }
        set what "$cell $pin from $related"
        foreach type [dict keys $types] {
            if {$type ni {combinational rising_edge falling_edge three_state_enable three_state_disable}} {
                error "$what: timing_type $type is not translated"
            }
        }
        foreach type {combinational rising_edge falling_edge} {
            if {![dict exists $types $type]} continue
            set group [expr {$type eq "combinational" ? $conditional : [list [dict get $types $type]]}]
            set rise {}
            set fall {}
            foreach timing $group {
                lassign [pick [timing_table $timing cell_rise "$what $type"] "$what $type cell_rise"] value where
                if {$rise eq "" || $value > $rise} { set rise $value }
                lassign [pick [timing_table $timing cell_fall "$what $type"] "$what $type cell_fall"] value
                if {$fall eq "" || $value > $fall} { set fall $value }
            }
            set name [string tolower ${related}_${pin}_$type]
            set slower [expr {[llength $group] > 1 ? ", the slower of [llength $group] conditional arcs" : ""}]
            lappend lines "        // $type cell_rise and cell_fall at [place $where] pF$slower" \
                "        specparam ${name}_rise = [zedet::liberty::figure $rise];" \
                "        specparam ${name}_fall = [zedet::liberty::figure $fall];"
            switch -- $type {
                combinational { set head "($related => $pin)" }
                rising_edge { set head "(posedge $related => ($pin +: [dict get $data_of $related]))" }
                falling_edge { set head "(negedge $related => ($pin +: [dict get $data_of $related]))" }
            }
            lappend lines "        $head = (${name}_rise, ${name}_fall);"
        }
        set enable [dict exists $types three_state_enable]
        set disable [dict exists $types three_state_disable]
        if {$enable != $disable} {
            error "$what: a three-state pin needs both an enable and a disable arc"
        }
        if {$enable} {
            if {[dict exists $types combinational]} {
                error "$what: both a combinational and a three-state arc"
            }
            set name [string tolower ${related}_$pin]
            set values {}
            foreach {type key label} {
                three_state_enable cell_rise enable_rise
                three_state_enable cell_fall enable_fall
                three_state_disable cell_rise disable_rise
                three_state_disable cell_fall disable_fall
            } {
                lassign [pick [timing_table [dict get $types $type] $key "$what $type"] "$what $type $key"] \
                    value where
                dict set values $label $value
            }
            lappend lines "        // three_state_enable and three_state_disable cell_rise and cell_fall at\
                [place $where] pF" 
            dict for {label value} $values {
                lappend lines "        specparam ${name}_$label = [zedet::liberty::figure $value];"
            }
            # Verilog order is 01, 10, 0z, z1, 1z, z0. Liberty's disable cell_rise
            # is the 0 to z change and cell_fall the 1 to z change.
            lappend lines "        ($related => $pin) = (${name}_enable_rise, ${name}_enable_fall,\
                ${name}_disable_rise, ${name}_enable_rise, ${name}_disable_fall, ${name}_enable_fall);"
        }
    }
    return $lines
}

# Setup and hold lines of one input pin
proc ::zedet::verilog::check_lines {cell pin group} {
    set lines {}
    set limits {}
    foreach timing [children $group timing] {
        set type [attribute $timing timing_type]
        if {![regexp {^(setup|hold)_(rising|falling)$} $type all kind edge]} continue
        set related [attribute $timing related_pin]
        foreach key {rise_constraint fall_constraint} data_edge {posedge negedge} {
            set what "$cell $pin $type"
            lassign [pick [timing_table $timing $key $what] "$what $key"] value where
            if {[dict exists $limits $related $edge $data_edge $kind]} {
                error "$what: given twice"
            }
            dict set limits $related $edge $data_edge $kind [list $value $where]
        }
    }
    dict for {related edges} $limits {
        foreach edge {rising falling} clock_edge {posedge negedge} {
            if {![dict exists $edges $edge]} continue
            foreach data_edge {posedge negedge} key {rise_constraint fall_constraint} {
                set pair [dict get $edges $edge $data_edge]
                foreach kind {setup hold} {
                    if {![dict exists $pair $kind]} {
                        error "$cell $pin: ${kind}_$edge against $related is missing"
                    }
                }
                lassign [dict get $pair setup] setup where
                lassign [dict get $pair hold] hold
                set name [string tolower ${pin}_${related}_${edge}_[expr {$data_edge eq "posedge" ? "rise" : "fall"}]]
                lappend lines "        // setup_$edge and hold_$edge $key at [place $where] ns" \
                    "        specparam ${name}_setup = [zedet::liberty::figure $setup];" \
                    "        specparam ${name}_hold = [zedet::liberty::figure $hold];" \
                    "        \$setuphold($clock_edge $related, $data_edge $pin, ${name}_setup, ${name}_hold);"
            }
        }
    }
    return $lines
}

proc ::zedet::verilog::module_text {library cell path command} {
    set cell_group [find_cell $library $cell $path]
    set pins [pin_groups $cell_group]
    set inputs {}
    set outputs {}
    dict for {name group} $pins {
        switch -- [attribute $group direction] {
            input { lappend inputs $name }
            output { lappend outputs $name }
            internal {}
            default { error "$cell pin $name has direction [attribute $group direction]" }
        }
    }
    set supplies [lmap group [children $cell_group pg_pin] {lindex [dict get $group names] 0}]

    # behaviour
    set body {}
    set data_of {}
    set statetables [children $cell_group statetable]
    set ffs [children $cell_group ff]
    if {[llength $statetables] + [llength $ffs] > 1} {
        error "$cell: more than one statetable or ff group"
    }
    if {[llength $statetables] == 1} {
        lassign [dual_edge [lindex $statetables 0] $cell] clock data node
        dict set data_of $clock $data
        lappend body "    reg $node;" "" "    always @(posedge $clock or negedge $clock)" \
            "        $node <= $data;"
    }
    if {[llength $ffs] == 1} {
        lassign [edge_register [lindex $ffs 0] $cell] clock edge data node inverted
        dict set data_of $clock $data
        lappend body "    reg $node;" "    wire $inverted = ~$node;" "" "    always @($edge $clock)" \
            "        $node <= $data;"
    }
    foreach pin $outputs {
        set group [dict get $pins $pin]
        set function [attribute $group function [attribute $group state_function]]
        if {$function eq ""} {
            error "$cell pin $pin has no function"
        }
        set value [expression $function "$cell pin $pin function"]
        set three_state [attribute $group three_state]
        if {$three_state ne ""} {
            set value "([expression $three_state "$cell pin $pin three_state"]) ? 1'bz : $value"
        }
        lappend body "" "    assign $pin = $value;"
    }

    # timing
    set specify {}
    foreach pin $outputs {
        lappend specify {*}[path_lines $cell $pin [dict get $pins $pin] $data_of]
    }
    foreach pin $inputs {
        lappend specify {*}[check_lines $cell $pin [dict get $pins $pin]]
    }

    set lines [list "// Generated by $command from $path" "`timescale 1ns/1ps" ""]
    set ports [concat $outputs $inputs]
    lappend lines "module $cell ([join $ports {, }]"
    if {[llength $supplies] > 0} {
        lappend lines "`ifdef USE_POWER_PINS" "    , [join $supplies {, }]" "`endif"
    }
    lappend lines ");"
    foreach pin $outputs { lappend lines "    output $pin;" }
    foreach pin $inputs { lappend lines "    input $pin;" }
    if {[llength $supplies] > 0} {
        lappend lines "`ifdef USE_POWER_PINS"
        foreach supply $supplies { lappend lines "    input $supply;" }
        lappend lines "`endif"
    }
    lappend lines {*}$body
    if {[llength $specify] > 0} {
        lappend lines "" "    specify" {*}$specify "    endspecify"
    }
    lappend lines "endmodule"
    return [join $lines \n]
}

proc ::zedet::verilog::write {liberty cell output command} {
    set library [parse_liberty $liberty]
    set text [module_text $library $cell $liberty $command]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel $text
    close $channel
    return $output
}

# Command line: LIBERTY CELL OUTPUT
proc ::zedet::verilog::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh char/verilog.tcl LIBERTY CELL OUTPUT"
        return 2
    }
    lassign $arguments liberty cell output
    if {[catch {write $liberty $cell $output "tclsh char/verilog.tcl $liberty $cell $output"} message]} {
        file delete $output
        puts stderr "verilog: $message"
        return 1
    }
    puts "wrote $output"
    return 0
}

if {[info commands ::zedet::liberty::figure] eq ""} {
    source [file join $::zedet::verilog::home liberty.tcl]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [zedet::verilog::main $::argv]
}
