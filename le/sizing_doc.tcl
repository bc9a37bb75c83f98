# doc/sizing.rst from the sizer, the fits and the clock-to-Q bench. From the repository root:
#   tclsh le/sizing_doc.tcl OUT SIZE_CORNER CORNERS CELL:TOPOLOGY ... [overlap:CELL ...]

source [file join [file dirname [file normalize [info script]]] size_cell.tcl]
lappend auto_path [file join $zedet::le::root char]
package require zedet::clkq

namespace eval zedet::sizing {
    variable results_root build/clkq
    variable extracted_root build/extracted
    variable sized_root build/sizes
    variable drawn_root views/sizes
    variable fits_root views/fits

    # The bench rounds every figure to 0.01 ps, so the five stages and the total
    # carry six roundings between them.
    variable sum_tolerance_ps 0.05

    variable models {
        mean        {label mean edges 0 wiring 0}
        edge        {label edge edges 1 wiring 0}
        mean_wiring {label "mean + wiring" edges 0 wiring 1}
        edge_wiring {label "edge + wiring" edges 1 wiring 1}
    }
    variable shown {mean edge edge_wiring}

    variable example {cell zedet_sc_hd__detff_tg_1 corner tt_027C_1v80 input rise output fall model edge}

    # Our cell and the kit cell that the bench measures beside it
    variable kit_pairs {zedet_sc_hd__dff_ms_1 sky130_fd_sc_hd__dfxtp_1}

    # Select-overlap bench results (make select-overlap), and the samples around VDD/2 of one edge,
    # copied from the bench's sampled selects (selects.dat of the run that make select-overlap makes, at commit d0c9b8a): SELR
    # crosses 0.9 V between the samples at 4.257 ns (0.89959 V) and 4.259 ns (0.91553 V), SELF
    # between 4.479 ns (0.91462 V) and 4.481 ns (0.89559 V).
    variable overlap_root build/overlap
    variable overlap_hand {
        cell zedet_sc_hd__detff_aoi_1 corner tt_027C_1v80 edge 1 commit d0c9b8a
        on {4.257 0.89959 4.259 0.91553} off {4.479 0.91462 4.481 0.89559} half 0.9
    }
    variable overlap_agree_ps 0.5

    # Topology A at the fixed widths of its first drawing, measured by make clkq at commit 5b771d0, in ps
    variable reference {
        zedet_sc_hd__detff_tg_1 {
            commit 5b771d0
            corners {
                ss_125C_1v60 {
                    clock_to_q {rise {rise 769.4 fall 979.5} fall {rise 1119.2 fall 850.8}}
                    skew {rise 433.4 fall 307.1} hold {0 341.8 1 -144.8}
                }
                tt_027C_1v80 {
                    clock_to_q {rise {rise 443.3 fall 534.2} fall {rise 657.7 fall 469.6}}
                    skew {rise 252.2 fall 168.7} hold {0 238.4 1 48.9}
                }
                ff_n40C_1v95 {
                    clock_to_q {rise {rise 308.7 fall 349.7} fall {rise 454.4 fall 312.0}}
                    skew {rise 177.3 fall 101.6} hold {0 178.9 1 46.5}
                }
            }
        }
    }
}

# Formatting

# The bench writes 0.01 ps, and a figure such as 178.85 is stored just under its half, so a
# small nudge away from zero rounds it to 178.9 as the decimal figure reads.
proc zedet::sizing::ps {value} {
    format %.1f [expr {round($value * 10.0 + ($value < 0 ? -1e-6 : 1e-6)) / 10.0}]
}

proc zedet::sizing::fF {value} { format %.3f $value }

proc zedet::sizing::pct {value} {
    set text [format %+.1f $value]
    if {$text eq "-0.0"} {
        return +0.0
    }
    return $text
}

proc zedet::sizing::error_pct {predicted measured} {
    expr {100.0 * ($predicted - $measured) / $measured}
}

# The value of greatest size, sign kept, and the index of the greatest value. Ties keep the first.
proc zedet::sizing::worst {values} {
    set result [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

proc zedet::sizing::greatest_index {values} {
    set result 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $result]} {
            set result $index
        }
    }
    return $result
}

proc zedet::sizing::count_word {count} {
    expr {$count < 10 ? [lindex {no one two three four five six seven eight nine} $count] : $count}
}

proc zedet::sizing::arrow {from to} { return "$from \u2192 $to" }

proc zedet::sizing::sense_word {edge} {
    dict get {rise rising fall falling} $edge
}

proc zedet::sizing::latch_word {edge} {
    dict get {rise rising-edge fall falling-edge} $edge
}

# A simple RST table. Every cell must hold text, so a missing figure stops the writer here.
proc zedet::sizing::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != [llength $header]} {
            error "table row $number has [llength $row] cells for [llength $header] columns: $row"
        }
        set index 0
        foreach cell $row {
            if {[string trim $cell] eq ""} {
                error "table row $number has an empty cell under \"[lindex $header $index]\""
            }
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [linsert $rows 0 $header] {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] "  "]]
        if {$row eq $header} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return $lines
}

proc zedet::sizing::heading {text mark} {
    list $text [string repeat $mark [string length $text]] ""
}

# Paragraph text from a template: whitespace runs become single spaces.
proc zedet::sizing::para {text} {
    list [regsub -all {\s+} [string trim $text] " "] ""
}

# Reading

proc zedet::sizing::number {data keys what} {
    if {![dict exists $data {*}$keys]} {
        error "$what have no [join $keys]"
    }
    set value [dict get $data {*}$keys]
    if {![string is double -strict $value]} {
        error "$what: [join $keys] is \"$value\", not a number"
    }
    return $value
}

# Measured figures of one cell at one corner. The merge is timed again from CKP, as the model
# times it: where the bench timed it from CKN, CKN to CKP is taken off. The stages must add up to
# the clock-to-Q delay within the bench's rounding.
proc zedet::sizing::read_measured {cell corner} {
    variable results_root
    variable sum_tolerance_ps
    set path [file join $results_root $cell $corner.tcl]
    set results [zedet::clkq::read_results $path]
    set what "clock-to-Q results $path"
    foreach key {cell corner} expected [list $cell $corner] {
        if {[dict get $results $key] ne $expected} {
            error "$what are for $key [dict get $results $key], not $expected"
        }
    }

    set edges [zedet::clkq::edges_of $cell]
    set written [expr {[dict exists $results edges] ? [dict get $results edges] : {rise fall}}]
    if {$written ne $edges} {
        error "$what are for clock edges [join $written { and }], not [join $edges { and }]"
    }
    set keys [list clk_ckn ckn_ckp select_m {*}[output_keys $cell]]
    set measured [dict create path $path load_fF [number $results load_fF $what] edges $edges]
    foreach edge $edges {
        foreach sense {rise fall} {
            set total [number $results [list clock_to_q $edge $sense] $what]
            if {$total <= 0} {
                error "$what: clock_to_q $edge $sense is $total ps, not above zero"
            }
            set values {}
            foreach key $keys {
                dict set values $key [number $results [list stages $edge $sense $key] $what]
            }
            if {![dict exists $results stages $edge $sense select]} {
                error "$what have no stages $edge $sense select"
            }
            set select [dict get $results stages $edge $sense select]
            if {$select eq "ckp"} {
                set merge [dict get $values select_m]
            } elseif {$select eq "ckn"} {
                set merge [expr {[dict get $values select_m] - [dict get $values ckn_ckp]}]
            } else {
                error "$what: stages $edge $sense select is \"$select\", neither ckn nor ckp"
            }
            set stages [list [dict get $values clk_ckn] [dict get $values ckn_ckp] $merge \
                {*}[lmap key [output_keys $cell] {dict get $values $key}]]
            set sum [tcl::mathop::+ {*}$stages]
            if {abs($sum - $total) > $sum_tolerance_ps} {
                error "$what: the stages at CLK $edge, Q $sense add up to [format %.2f $sum] ps,\
                    not the clock-to-Q [format %.2f $total] ps"
            }
            dict set measured clock $edge $sense [dict create total $total stages $stages \
                select $select select_m [dict get $values select_m]]
        }
        dict set measured skew $edge [number $results [list skew $edge] $what]
    }
    foreach latch $edges {
        foreach sense {rise fall} {
            set values {}
            foreach key {d_store d_db db_store} {
                dict set values $key [number $results [list data_to_store $latch $sense $key] $what]
            }
            if {[dict get $values d_store] <= 0} {
                error "$what: data_to_store $latch $sense d_store is [dict get $values d_store] ps,\
                    not above zero"
            }
            dict set measured data $latch $sense $values
        }
    }
    if {"fall" in $edges} {
        foreach bit {0 1} {
            dict set measured hold $bit [number $results [list hold_falling $bit hold_ps] $what]
        }
    }
    return $measured
}

# Bench stages after the merge: M to MN to Q, or M to Q through one output inverter
proc zedet::sizing::output_keys {cell} {
    if {[dict exists [zedet::clkq::probes_of $cell] merge_n]} {
        return {m_mn mn_q}
    }
    return {m_q}
}

proc zedet::sizing::edges_of {data} {
    zedet::clkq::edges_of [dict get $data cell]
}

proc zedet::sizing::single_edge {data} {
    expr {[edges_of $data] eq "rise"}
}

# Capacitance value of a SPICE line in fF: a plain number of farads or one with a f, p, n or u scale
proc zedet::sizing::parse_farads {text where} {
    if {![regexp -nocase {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnu]?)$} $text -> value unit]} {
        error "$where: capacitance \"$text\" is not a number"
    }
    set scale [dict get {"" 1e15 f 1.0 p 1e3 n 1e6 u 1e9} [string tolower $unit]]
    expr {double($value) * $scale}
}

# Wiring capacitance per net of an extracted netlist, in fF, with net names in lower case. Each
# capacitor counts in full on both of its nets.
proc zedet::sizing::read_wiring {path cell} {
    if {![file isfile $path]} {
        error "missing extracted netlist $path (signoff extract writes it)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\.subckt\\s+[string map {. \\.} $cell](\\s|\$)" $text]} {
        error "extracted netlist $path has no subcircuit $cell"
    }
    set wiring {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4} {
            error "extracted netlist $path, line $number: capacitor \"[string trim $line]\" has no value"
        }
        lassign $words name first second value
        set capacitance [parse_farads $value "extracted netlist $path, line $number"]
        foreach net [lsort -unique [list [string tolower $first] [string tolower $second]]] {
            dict set wiring $net [expr {([dict exists $wiring $net] ? [dict get $wiring $net] : 0.0) + $capacitance}]
        }
    }
    return $wiring
}

proc zedet::sizing::net_wiring {wiring net path} {
    set key [string tolower $net]
    if {![dict exists $wiring $key]} {
        error "extracted netlist $path has no capacitor on net $net"
    }
    dict get $wiring $key
}

# Models

# Stage rows with the wiring of each output net added to its load
proc zedet::sizing::wired_rows {rows wiring path} {
    set result {}
    foreach row $rows {
        set extra [net_wiring $wiring [dict get $row to] $path]
        set cout [expr {[dict get $row cout_fF] + $extra}]
        dict set row wiring_fF $extra
        dict set row cout_fF $cout
        dict set row h [expr {$cout / [dict get $row cin_fF]}]
        lappend result $row
    }
    return $result
}

# Stage delays in ps under a model, with edges the output edge of each stage
proc zedet::sizing::stage_delays {rows wired model edges} {
    variable models
    if {![dict exists $models $model]} {
        error "unknown model \"$model\" (known: [join [dict keys $models] {, }])"
    }
    set spec [dict get $models $model]
    set used [expr {[dict get $spec wiring] ? $wired : $rows}]
    if {[llength $edges] != [llength $used]} {
        error "[llength $edges] edges for [llength $used] stages"
    }
    set delays {}
    foreach row $used edge $edges {
        lappend delays [zedet::le::stage_delay $row [expr {[dict get $spec edges] ? $edge : "mean"}]]
    }
    return $delays
}

proc zedet::sizing::predict {rows wired model edges} {
    tcl::mathop::+ {*}[stage_delays $rows $wired $model $edges]
}

# Output edge of every stage of a clock path for a CLK edge and Q sense
proc zedet::sizing::clock_edges {path input output} {
    zedet::le::stage_edges [llength [dict get $path stages]] [dict get $path merge] $input $output
}

# Output edge of every stage of a plain path for an input edge
proc zedet::sizing::data_edges {path input} {
    zedet::le::stage_edges [llength [dict get $path stages]] 0 $input rise
}

# What the bench measures of a path: {clock} for CLK to Q through the probed clock pair, merge and
# output stages, {data LATCH} for D into a latch's storage net in one stage, or {untimed NET} for a
# D path that ends at a net the bench does not time. A CLK path that matches nothing fails.
proc zedet::sizing::bench_kind {cell name path} {
    set probe [zedet::clkq::probes_of $cell]
    set nodes [lmap stage [dict get $path stages] {string tolower [dict get $stage to]}]
    if {[dict get $path merge] > 0} {
        set expected [list [dict get $probe clock_n] [dict get $probe clock_p] [dict get $probe merge]]
        if {[dict exists $probe merge_n]} {
            lappend expected [dict get $probe merge_n]
        }
        lappend expected q
        if {[dict get $path pin] eq "CLK" && [dict get $path merge] == 3 && $nodes eq $expected} {
            return clock
        }
    } elseif {[dict get $path pin] eq "D"} {
        if {[llength $nodes] == 1} {
            dict for {latch net} [dict get $probe store] {
                if {$net eq [lindex $nodes 0]} {
                    return [list data $latch]
                }
            }
        }
        return [list untimed [lindex $nodes end]]
    }
    error "path $name of $cell ([dict get $path pin] to [lindex $nodes end]) matches no\
        measurement of the clock-to-Q bench"
}

# Sizer

# The sizer's result as make sizes computes it, with the pin limits from the kit's Liberty
proc zedet::sizing::sizer_result {topology topology_file corner leaves} {
    variable fits_root
    set fits [zedet::le::read_fits [file join $fits_root $corner.tcl]]
    set check [zedet::le::read_fits [file join $fits_root $zedet::le::check_corner.tcl]]
    if {![dict exists $topology pin_limit cell] || ![dict exists $topology pin_limit factor]} {
        error "topology file $topology_file gives no pin_limit cell and factor"
    }
    set reference [dict get $topology pin_limit cell]
    set factor [dict get $topology pin_limit factor]
    set limits {}
    dict for {name path} [dict get $topology paths] {
        set pin [dict get $path pin]
        set kit [zedet::le::liberty_pin_cap [zedet::le::expand $zedet::le::kit_liberty] $reference $pin]
        dict set limits $pin [expr {$factor * $kit}]
    }
    set result [zedet::le::size_cell $topology $fits $leaves $limits $check]
    dict set result limits $limits
    dict set result corner $corner
    dict set result cin_inv [dict get $fits cin_inv_fF]
    return $result
}

# Widths of a sizes file against another set, as the size keys that differ
proc zedet::sizing::differing {sizes widths} {
    set keys {}
    dict for {key width} $widths {
        if {![dict exists $sizes width $key] || abs([dict get $sizes width $key] - $width) > 1e-9} {
            lappend keys $key
        }
    }
    return $keys
}

# Cell data

proc zedet::sizing::cell_data {cell topology_file corners size_corner} {
    variable drawn_root
    variable sized_root
    variable fits_root
    variable extracted_root

    set topology [zedet::cells::load_topology $topology_file]
    set paths [zedet::le::check_paths $topology]
    lassign [zedet::le::read_leaves $topology] leaves leaf_files
    set drawn_path [file join $drawn_root $cell.tcl]
    set drawn [zedet::cells::load_sizes $drawn_path]

    set sizer [sizer_result $topology $topology_file $size_corner $leaves]
    set sized_path [file join $sized_root $cell.tcl]
    set sized [zedet::cells::load_sizes $sized_path]
    set stale [differing $sized [dict get $sizer widths]]
    if {[llength $stale] > 0} {
        error "$sized_path does not hold the sizer's widths ([join $stale {, }] differ), so it is\
            older than its inputs (make sizes writes it)"
    }

    set netlist [file join $extracted_root $cell.spice]
    set wiring [read_wiring $netlist $cell]

    set kinds {}
    set coupling 0.0
    dict for {name path} $paths {
        set kind [bench_kind $cell $name $path]
        dict set kinds $name $kind
        if {$kind eq "clock"} {
            set stages [dict get $path stages]
            set coupling [read_coupling $netlist [dict get [lindex $stages 0] to] \
                [dict get [lindex $stages 1] to]]
        }
    }

    set at {}
    foreach corner $corners {
        set fits [zedet::le::read_fits [file join $fits_root $corner.tcl]]
        set table [zedet::le::stage_table [zedet::le::without_wire $topology] $drawn $fits $leaves]
        set wired {}
        dict for {name rows} $table {
            dict set wired $name [wired_rows $rows $wiring $netlist]
        }
        dict set at $corner [dict create fits $fits table $table wired $wired \
            sized_table [zedet::le::stage_table [zedet::le::without_wire $topology] $sized $fits $leaves] \
            sizer_table [zedet::le::stage_table $topology $drawn $fits $leaves] \
            measured [read_measured $cell $corner]]
    }

    dict create cell $cell topology_file $topology_file topology $topology paths $paths \
        leaves $leaves drawn_path $drawn_path drawn $drawn sized_path $sized_path sized $sized \
        sizer $sizer netlist $netlist wiring $wiring coupling $coupling kinds $kinds \
        corners $corners at $at
}

# Predictions of one clock path at one corner: per CLK edge and Q sense the edges, the measured
# total and stages, and per model the stage delays.
proc zedet::sizing::clock_cases {data name corner} {
    variable models
    set path [dict get $data paths $name]
    set rows [dict get $data at $corner table $name]
    set wired [dict get $data at $corner wired $name]
    set cases {}
    foreach input [edges_of $data] {
        foreach output {rise fall} {
            set edges [clock_edges $path $input $output]
            set case [dict create edges $edges \
                measured [dict get $data at $corner measured clock $input $output]]
            foreach model [dict keys $models] {
                dict set case model $model [stage_delays $rows $wired $model $edges]
            }
            dict set cases "$input $output" $case
        }
    }
    return $cases
}

proc zedet::sizing::data_cases {data name corner latch} {
    variable models
    set path [dict get $data paths $name]
    set rows [dict get $data at $corner table $name]
    set wired [dict get $data at $corner wired $name]
    set cases {}
    foreach input {rise fall} {
        set edges [data_edges $path $input]
        set case [dict create edges $edges \
            measured [dict get $data at $corner measured data $latch $input]]
        foreach model [dict keys $models] {
            dict set case model $model [stage_delays $rows $wired $model $edges]
        }
        dict set cases $input $case
    }
    return $cases
}

proc zedet::sizing::total {case model} {
    tcl::mathop::+ {*}[dict get $case model $model]
}

# Sections

proc zedet::sizing::stage_names {path} {
    lmap stage [dict get $path stages] {arrow [dict get $stage from] [dict get $stage to]}
}

proc zedet::sizing::chain {path} {
    join [concat [list [dict get $path pin]] [lmap stage [dict get $path stages] {dict get $stage to}]] " \u2192 "
}

proc zedet::sizing::widths_note {data} {
    set cell [dict get $data cell]
    set drawn [dict get $data drawn]
    set differ [differing $drawn [dict get $data sizer widths]]
    set status [dict get $drawn status]
    set where [dict get $data drawn_path]
    if {[llength $differ] == 0} {
        return [para "The measured cell is drawn from $where (status $status), which holds exactly the\
            sizer's widths, so the predictions below are for the sizer's own cell."]
    }
    set kind [expr {$status eq "initial" ? "the initial hand-chosen widths" : "widths of status $status"}]
    para "The measured cell is drawn from $where, which holds $kind. They differ from the sizer's\
        widths in [llength $differ] of [dict size [dict get $data sizer widths]] size keys, so the\
        predictions below are for the cell as drawn, not for the sizer's cell. The last table of\
        this section gives the prediction for the sizer's widths, which nothing has measured yet."
}

proc zedet::sizing::sizing_section {data} {
    set sizer [dict get $data sizer]
    set cin_inv [dict get $sizer cin_inv]
    set corner [dict get $sizer corner]
    set lines [heading "Sizing" ~]
    lappend lines {*}[para "The sizer works at $corner in units of the kit inv_1 input, [fF $cin_inv] fF\
        there. The pin limits are [join [lmap {pin limit} [dict get $sizer limits] {format "%s %.3f fF" $pin $limit}] { and }]\
        ([dict get $data topology pin_limit factor] times the [dict get $data topology pin_limit cell]\
        pins in the kit's tt Liberty). D is the path delay in tau at equal stage effort and\
        as the clamps leave it."]

    set rows {}
    set fixed_count {}
    dict for {name path} [dict get $data paths] {
        set result [dict get $sizer results $name]
        set GBF [expr {[dict get $result G] * [dict get $result B] * [dict get $result F]}]
        lappend rows [list $name [chain $path] [format %.2f [dict get $result PE]] [format %.2f $GBF] \
            [dict get $result N] [format %.2f [dict get $result log4_PE]] \
            [format %.3f [dict get $result EF]] [format %.2f [dict get $result D]] \
            [format %.2f [dict get $result D_sized]]]
        set best [zedet::le::driver_stages [dict get $result PE]]
        if {$best != [dict get $result N]} {
            lappend fixed_count [format "%s has N = %d where log4 PE = %.2f rounds to %d" \
                $name [dict get $result N] [dict get $result log4_PE] $best]
        }
    }
    lappend lines {*}[table {path stages PE "G\u00b7B\u00b7F" N "log4 PE" EF "D (tau)" "D as sized (tau)"} $rows] ""
    lappend lines {*}[para "PE is larger than G\u00b7B\u00b7F wherever a stage carries a fixed load, because the\
        sizer finds the equal stage effort that carries it and counts PE as EF^N."]
    set faster {}
    dict for {name result} [dict get $sizer results] {
        if {[dict get $result D_sized] < [dict get $result D]} {
            lappend faster $name
        }
    }
    if {[llength $faster] > 0} {
        lappend lines {*}[para "With fixed loads, equal stage effort is no longer the least delay, so a\
            clamped path can come out faster than D at equal effort, as [join $faster { and }] does here."]
    }
    set least {}
    dict for {name result} [dict get $sizer results] {
        if {[dict exists $result rule] && [dict get $result rule] eq "minimum_delay"} {
            lappend least $name
        }
    }
    if {[llength $least] > 0} {
        lappend lines {*}[para "[join $least { and }] is sized for least delay between its clamps (rule\
            minimum_delay). Equal effort decides the clamps, and each stretch between them then takes\
            the sizes that minimise the sum of stage efforts, which sets each stage's effort towards\
            the next stage alone equal to the next stage's whole effort. This matters for the clock\
            pair, whose nets carry as much wiring as gate load.[expr {[dict get $data cell] eq "zedet_sc_hd__detff_tg_1" ? " In Topology A, equal effort there left the second clock inverter at about a third of its least-delay size, and CKP trailed CKN by a whole loaded stage." : ""}]"]
    }
    if {[llength $fixed_count] > 0} {
        lappend lines {*}[para "[join $fixed_count {, and }]. Every stage of a path is a gate that the\
            logic needs (the two clock phases, the merge and the stages that drive Q), so the sizer\
            keeps the listed count and uses log4 PE only as a check on it."]
    }

    dict for {name path} [dict get $data paths] {
        set result [dict get $sizer results $name]
        set clamped {}
        foreach clamp [dict get $result clamps] {
            lassign $clamp stage from to
            dict set clamped $stage "from [fF [expr {$from * $cin_inv}]] fF"
        }
        set rows {}
        set index 0
        foreach stage [dict get $path stages] size [dict get $result cins] \
                cout [dict get $result couts] effort [dict get $result efforts] {
            incr index
            lappend rows [list $index [arrow [dict get $stage from] [dict get $stage to]] \
                "[dict get $stage gate] [dict get $stage pin]" [format %.4f $size] \
                [fF [expr {$size * $cin_inv}]] [fF [expr {$cout * $cin_inv}]] [format %.3f $effort] \
                [expr {[dict exists $clamped $index] ? [dict get $clamped $index] : "none"}]]
        }
        lappend lines "Path $name at $corner:" ""
        lappend lines {*}[table {stage nodes "gate pin" "Cin (units)" "Cin (fF)" "Cout (fF)" effort clamp} $rows] ""
        foreach clamp [dict get $result clamps] {
            lassign $clamp stage from to
            set gate [dict get [lindex [dict get $path stages] [expr {$stage - 1}]] gate]
            lappend lines {*}[para "Stage $stage ($gate) would be [fF [expr {$from * $cin_inv}]] fF at\
                equal effort, under its [fF [expr {$to * $cin_inv}]] fF at the template minimum, so it is\
                clamped there. The stages before it are sized for the heavier load and the stages after\
                it share their own effort, which is why the efforts above differ."]
        }
        foreach release [dict get $result released] {
            lassign $release stage from to
            lappend lines {*}[para "Stage $stage was clamped at [fF [expr {$from * $cin_inv}]] fF in an\
                earlier round and released when a later clamp sized it at [fF [expr {$to * $cin_inv}]] fF."]
        }
    }

    # widths
    set topology [dict get $data topology]
    set rows {}
    dict for {key type} [zedet::le::size_keys $topology] {
        set written [dict get $data sized width $key]
        set drawn [dict get $data drawn width $key]
        lassign [zedet::cells::fold $type $written $key] count finger model
        lappend rows [list $key $type [format %.4f [dict get $sizer exact $key]] \
            [zedet::cells::short $written] "$count x $finger" [string map {sky130_fd_pr__ ""} $model] \
            [zedet::cells::short $drawn]]
    }
    lappend lines {*}[para "Widths in um: the sizer's exact width, the width it writes to\
        [dict get $data sized_path] with its fingers and the model Magic extracts for them, and the\
        width the measured cell is drawn with ([dict get $data drawn_path])."]
    lappend lines {*}[table {key type sized written fingers model drawn} $rows] ""
    set notes [dict get $sizer notes]
    lappend notes {*}[zedet::cells::fold_notes $topology [dict get $data sized]]
    if {[llength $notes] > 0} {
        lappend lines "The sizer's raises and folds:" ""
        foreach note $notes {
            lappend lines "- $note"
        }
        lappend lines ""
    }
    return $lines
}

proc zedet::sizing::clock_section {data name} {
    variable models
    variable shown
    variable reference
    set cell [dict get $data cell]
    set path [dict get $data paths $name]
    set lines [heading "Clock to Q" ~]
    set count [expr {2 * [llength [edges_of $data]]}]

    if {[single_edge $data]} {
        lappend lines {*}[para "$cell takes D at the rising CLK edge only, so it has two cases, Q rising\
            and Q falling, and no falling-edge figures."]
    }
    lappend lines {*}[para "Path $name runs [chain $path]. The output edge of each stage follows from\
        the CLK edge and the Q sense:"]
    set rows {}
    foreach input [edges_of $data] {
        foreach output {rise fall} {
            lappend rows [list $input $output {*}[clock_edges $path $input $output]]
        }
    }
    lappend lines {*}[table [list CLK Q {*}[stage_names $path]] $rows] ""

    set rows {}
    set summary {}
    foreach corner [dict get $data corners] {
        set errors {}
        dict for {key case} [clock_cases $data $name $corner] {
            lassign $key input output
            set measured [dict get $case measured total]
            set row [list $corner $input $output [ps $measured]]
            foreach model [dict keys $models] {
                set predicted [total $case $model]
                set error [error_pct $predicted $measured]
                dict lappend errors $model $error
                if {$model in $shown} {
                    lappend row [ps $predicted] [pct $error]
                }
            }
            lappend rows $row
        }
        dict for {model list} $errors {
            set worst [worst $list]
            set average [expr {[tcl::mathop::+ {*}[lmap error $list {expr {abs($error)}}]] / [llength $list]}]
            dict set summary $model $corner [list $average $worst]
        }
    }
    set header {corner CLK Q measured}
    foreach model $shown {
        lappend header [dict get $models $model label] "error (%)"
    }
    lappend lines {*}[table $header $rows] ""

    lappend lines {*}[para "Averaged over the [count_word $count] CLK edge and Q sense cases, the models stand as\
        follows. The worst error is the one of greatest size, with its sign."]
    set rows {}
    dict for {model corners} $summary {
        dict for {corner figures} $corners {
            lassign $figures average worst
            lappend rows [list [dict get $models $model label] $corner [format %.1f $average] [pct $worst]]
        }
    }
    lappend lines {*}[table {model corner "mean |error| (%)" "worst error (%)"} $rows] ""

    if {[dict exists $reference $cell]} {
        set commit [dict get $reference $cell commit]
        lappend lines {*}[para "Before it was sized by logical effort, $cell was drawn at the fixed\
            widths of its first sizes file and measured by make clkq at commit $commit. Those figures are kept here as its reference."]
        set rows {}
        foreach corner [dict get $data corners] {
            if {![dict exists $reference $cell corners $corner]} {
                error "the $commit reference has no figures for $cell at $corner"
            }
            foreach input [edges_of $data] {
                foreach output {rise fall} {
                    set before [dict get $reference $cell corners $corner clock_to_q $input $output]
                    set now [dict get $data at $corner measured clock $input $output total]
                    lappend rows [list $corner $input $output [ps $before] [ps $now] \
                        [pct [expr {100.0 * ($now - $before) / $before}]]]
                }
            }
        }
        lappend lines {*}[table [list corner CLK Q "first drawing, $commit" now "change (%)"] $rows] ""
    }
    return $lines
}

proc zedet::sizing::stage_section {data name} {
    variable models
    variable shown
    set path [dict get $data paths $name]
    set names [stage_names $path]
    set merge [dict get $path merge]
    set lines [heading "Stage by stage" ~]

    set from_n {}
    foreach input [edges_of $data] {
        foreach output {rise fall} {
            set select [dict get $data at [lindex [dict get $data corners] 0] measured clock $input $output select]
            if {$select eq "ckn"} {
                lappend from_n "CLK $input with Q $output"
            }
        }
    }
    set merge_name [lindex $names [expr {$merge - 1}]]
    set merge_net [dict get [lindex [dict get $path stages] [expr {$merge - 1}]] to]
    set count [count_word [llength $names]]
    set cases [count_word [expr {2 * [llength [edges_of $data]]}]]
    if {[llength $from_n] > 0} {
        set from_ckn "For [join $from_n { and }] that is CKN, and we take the measured CKN \u2192 CKP\
            off it, so the merge row ($merge_name) is timed from CKP as the model times it and the $count\
            stages add up to the clock-to-Q delay."
    } else {
        set from_ckn "That is CKP in every case, so the $count stages add up to the clock-to-Q delay."
    }
    lappend lines {*}[para "The bench times the merge from the clock net at the device that passes\
        the new level of $merge_net well. $from_ckn A negative merge delay means that $merge_net crossed\
        half VDD before CKP did."]

    set gaps {}
    foreach corner [dict get $data corners] {
        set rows {}
        dict for {key case} [clock_cases $data $name $corner] {
            lassign $key input output
            set index 0
            foreach stage $names edge [dict get $case edges] measured [dict get $case measured stages] {
                set row [list $input $output $stage $edge [ps $measured]]
                foreach model $shown {
                    lappend row [ps [lindex [dict get $case model $model] $index]]
                }
                lappend rows $row
                foreach model {edge edge_wiring} {
                    dict lappend gaps [list $corner $model $index] \
                        [expr {$measured - [lindex [dict get $case model $model] $index]}]
                }
                incr index
            }
        }
        lappend lines "At $corner (ps):" ""
        set header {CLK Q stage "output edge" measured}
        foreach model $shown {
            lappend header [dict get $models $model label]
        }
        lappend lines {*}[table $header $rows] ""
    }

    lappend lines {*}[para "The gap is the measured stage delay less the predicted one, averaged over\
        the $cases CLK edge and Q sense cases, so a positive gap is a stage the model makes too fast."]
    set rows {}
    foreach corner [dict get $data corners] {
        set totals {edge 0.0 edge_wiring 0.0}
        set index 0
        foreach stage $names {
            set row [list $corner $stage]
            foreach model {edge edge_wiring} {
                set list [dict get $gaps [list $corner $model $index]]
                set average [expr {[tcl::mathop::+ {*}$list] / [llength $list]}]
                dict set totals $model [expr {[dict get $totals $model] + $average}]
                lappend row [ps $average]
            }
            lappend rows $row
            incr index
        }
        lappend rows [list $corner "whole path" [ps [dict get $totals edge]] [ps [dict get $totals edge_wiring]]]
    }
    lappend lines {*}[table {corner stage "gap, edge (ps)" "gap, edge + wiring (ps)"} $rows] ""
    return $lines
}

proc zedet::sizing::data_section {data name latch} {
    variable models
    variable shown
    set path [dict get $data paths $name]
    set lines [heading "D to storage" ~]
    set store [dict get [lindex [dict get $path stages] end] to]
    set fits [lmap stage [dict get $path stages] {format "%s %s" [dict get $stage gate] [dict get $stage pin]}]
    set inner [string toupper [dict get [zedet::clkq::probes_of [dict get $data cell]] data_n]]
    set count [llength [dict get $path stages]]
    lappend lines {*}[para "The model takes path $name as [count_word $count] [expr {$count == 1 ? "stage" : "stages"}]\
        ([join $fits {, }]), and the bench splits it at $inner, the inverted D inside the mux stage.\
        $store is the storage net of the [latch_word $latch] latch and moves against D. $inner carries\
        [format %.2f [net_wiring [dict get $data wiring] $inner [dict get $data netlist]]] fF of wiring\
        in the extracted netlist, which no model here counts because the node is inside a stage."]
    set rows {}
    foreach corner [dict get $data corners] {
        dict for {input case} [data_cases $data $name $corner $latch] {
            set measured [dict get $case measured]
            set total [dict get $measured d_store]
            set row [list $corner $input [lindex [dict get $case edges] end] [ps [dict get $measured d_db]] \
                [ps [dict get $measured db_store]] [ps $total]]
            foreach model $shown {
                set predicted [total $case $model]
                lappend row [ps $predicted] [pct [error_pct $predicted $total]]
            }
            lappend rows $row
        }
    }
    set header [list corner D "$store edge" "D \u2192 DB" "DB \u2192 $store" measured]
    foreach model $shown {
        lappend header [dict get $models $model label] "error (%)"
    }
    lappend lines {*}[table $header $rows] ""
    return $lines
}

# D path that ends at a net the bench does not time
proc zedet::sizing::untimed_section {data name net} {
    set path [dict get $data paths $name]
    set probe [zedet::clkq::probes_of [dict get $data cell]]
    set stores [join [lmap edge [edges_of $data] {string toupper [dict get $probe store $edge]}] " and "]
    set lines [heading "D to storage" ~]
    lappend lines {*}[para "Path $name runs [chain $path]. The bench times D into $stores, the nets\
        that hold the bit inverted, and not into [string toupper $net], so this path has no measured\
        delay here. Its predictions stand in the sizing tables above."]
    return $lines
}

proc zedet::sizing::skew_section {data} {
    variable reference
    set cell [dict get $data cell]
    set single [single_edge $data]
    set lines [heading [expr {$single ? "Clock skew" : "Clock skew and hold"}] ~]
    set has_reference [dict exists $reference $cell]
    set header {corner figure now}
    if {$has_reference} {
        lappend header "first drawing, [dict get $reference $cell commit]"
    }
    if {$single} {
        lappend lines {*}[para "Skew is CKP's crossing less CKN's, the larger of the two events at the\
            rising CLK edge, so a positive skew is CKP behind. The bench runs no hold search for a\
            single-edge cell."]
        set labels {"skew, CLK rise"}
        set figures {{skew rise}}
    } else {
        lappend lines {*}[para "Skew is CKP's crossing less CKN's, the larger of the two events per clock\
            edge, so a positive skew is CKP behind. Hold is the least time after the falling CLK edge\
            for which D must keep the bit that the falling-edge latch takes."]
        set labels {"skew, CLK rise" "skew, CLK fall" "hold of a stored 0" "hold of a stored 1"}
        set figures {{skew rise} {skew fall} {hold 0} {hold 1}}
    }
    set rows {}
    foreach corner [dict get $data corners] {
        set measured [dict get $data at $corner measured]
        foreach label $labels keys $figures {
            set row [list $corner $label [ps [dict get $measured {*}$keys]]]
            if {$has_reference} {
                lappend row [ps [dict get $reference $cell corners $corner {*}$keys]]
            }
            lappend rows $row
        }
    }
    lappend lines {*}[table $header $rows] ""
    return $lines
}

proc zedet::sizing::sized_section {data} {
    set lines {}
    if {[llength [differing [dict get $data drawn] [dict get $data sizer widths]]] == 0} {
        return $lines
    }
    lappend lines {*}[heading "Prediction for the sizer's widths" ~]
    lappend lines {*}[para "These are for the widths in [dict get $data sized_path], which no layout\
        holds yet, so there is no measurement and no wiring to add. Each table gives the mean model\
        and then the edge model for every input edge and output sense."]
    dict for {name path} [dict get $data paths] {
        set clock [expr {[lindex [dict get $data kinds $name] 0] eq "clock"}]
        set rows {}
        foreach corner [dict get $data corners] {
            set rows_at [dict get $data at $corner sized_table $name]
            set row [list $corner [ps [zedet::le::predict_path $rows_at]]]
            foreach input [expr {$clock ? [edges_of $data] : {rise fall}}] {
                if {$clock} {
                    foreach output {rise fall} {
                        lappend row [ps [zedet::le::predict_path $rows_at [clock_edges $path $input $output]]]
                    }
                } else {
                    lappend row [ps [zedet::le::predict_path $rows_at [data_edges $path $input]]]
                }
            }
            lappend rows $row
        }
        set pin [dict get $path pin]
        set end [dict get [lindex [dict get $path stages] end] to]
        if {$clock} {
            set header [list corner mean]
            foreach input [edges_of $data] {
                foreach output {rise fall} {
                    lappend header "$pin $input, $end $output"
                }
            }
        } else {
            set header [list corner mean "$pin rise" "$pin fall"]
        }
        lappend lines "Path $name (ps):" ""
        lappend lines {*}[table $header $rows] ""
    }
    return $lines
}

# Average over the cases of a corner of one figure per stage, as a list
proc zedet::sizing::stage_averages {cases script} {
    set sums {}
    dict for {key case} $cases {
        set values [apply [list case $script] $case]
        if {[llength $sums] == 0} {
            set sums [lrepeat [llength $values] 0.0]
        }
        set index 0
        foreach value $values {
            lset sums $index [expr {[lindex $sums $index] + $value}]
            incr index
        }
    }
    lmap sum $sums {expr {$sum / [dict size $cases]}}
}

# Measured less predicted per stage of one case under a model
proc zedet::sizing::stage_gaps {case model} {
    lmap measured [dict get $case measured stages] predicted [dict get $case model $model] {
        expr {$measured - $predicted}
    }
}

# Drawn and leaf p to n width ratio of a stage's input devices
proc zedet::sizing::pn_ratios {data stage} {
    set widths [zedet::le::drawn_widths [dict get $data topology] [dict get $data drawn width]]
    set drawn {nfet 0.0 pfet 0.0}
    set leaf {nfet 0.0 pfet 0.0}
    foreach {device type drain gate source key} [dict get $data topology devices] {
        if {$device in [dict get $stage input]} {
            dict set drawn $type [expr {[dict get $drawn $type] + [dict get $widths $key]}]
            dict set leaf $type [expr {[dict get $leaf $type] + [zedet::le::leaf_width [dict get $data leaves] \
                [dict get $stage gate] [dict get $stage sets $key]]}]
        }
    }
    foreach sums [list $drawn $leaf] {
        if {[dict get $sums nfet] <= 0 || [dict get $sums pfet] <= 0} {
            return {}
        }
    }
    list [expr {[dict get $drawn pfet] / [dict get $drawn nfet]}] [expr {[dict get $leaf pfet] / [dict get $leaf nfet]}]
}

# The gap explained, with the figures of the cell's clock path
proc zedet::sizing::analysis_section {data name} {
    set path [dict get $data paths $name]
    set stages [dict get $path stages]
    set names [stage_names $path]
    set corners [dict get $data corners]
    set middle [lindex $corners [expr {[llength $corners] / 2}]]
    set netlist [dict get $data netlist]
    set wiring [dict get $data wiring]
    set n_net [dict get [lindex $stages 0] to]
    set p_net [dict get [lindex $stages 1] to]
    set merge_stage [lindex $stages [expr {[dict get $path merge] - 1}]]
    set merge_net [dict get $merge_stage to]
    set merge_fit "[dict get $merge_stage gate] [dict get $merge_stage pin]"
    set single [single_edge $data]
    set lines [heading "Where the gap comes from" ~]

    set cases_at {}
    set gaps_at {}
    set wired_at {}
    foreach corner $corners {
        set cases [clock_cases $data $name $corner]
        dict set cases_at $corner $cases
        dict set gaps_at $corner [stage_averages $cases {zedet::sizing::stage_gaps $case edge}]
        dict set wired_at $corner [stage_averages $cases {zedet::sizing::stage_gaps $case edge_wiring}]
    }

    # where the gap sits
    set largest_at {}
    foreach corner $corners {
        dict set largest_at $corner [greatest_index [dict get $gaps_at $corner]]
    }
    set gaps [dict get $gaps_at $middle]
    set largest [dict get $largest_at $middle]
    set others [lsort -unique [dict values $largest_at]]
    if {[llength $others] == 1} {
        set rest "It is the largest at every corner."
    } else {
        set rest "The largest differs by corner: [join [lmap corner $corners {format "%s at %s" \
            [lindex $names [dict get $largest_at $corner]] $corner}] {, }]."
    }
    lappend lines {*}[para "At $middle the edge model is [ps [tcl::mathop::+ {*}$gaps]] ps short of the\
        measured clock-to-Q on average, and the clock pair ([lindex $names 0] and [lindex $names 1])\
        makes [ps [expr {[lindex $gaps 0] + [lindex $gaps 1]}]] ps of that. The largest single gap is\
        [lindex $names $largest], at [ps [lindex $gaps $largest]] ps. $rest"]

    # wiring on the clock nets
    set table [dict get $data at $middle table $name]
    set clock_nets {}
    foreach index {0 1} {
        set row [lindex $table $index]
        set net [dict get $row to]
        lappend clock_nets [format "%s carries %.2f fF of wiring beside %.2f fF of gates" \
            $net [net_wiring $wiring $net $netlist] [dict get $row cout_fF]]
    }
    set summary {}
    set slow 0
    set count 0
    set slow_at {}
    foreach corner $corners {
        set before 0.0
        set after 0.0
        set cases [dict get $cases_at $corner]
        dict for {key case} $cases {
            set measured [dict get $case measured total]
            set before [expr {$before + abs([error_pct [total $case edge] $measured])}]
            set after [expr {$after + abs([error_pct [total $case edge_wiring] $measured])}]
            if {[total $case edge_wiring] > $measured} {
                incr slow
                dict incr slow_at $corner
            }
            incr count
        }
        lappend summary [format "%.1f%% to %.1f%% at %s" [expr {$before / [dict size $cases]}] \
            [expr {$after / [dict size $cases]}] $corner]
    }
    set most ""
    if {$slow > 0} {
        set most [lindex [dict keys $slow_at] [greatest_index [dict values $slow_at]]]
        set most " The edge + wiring model overshoots in $slow of the $count cases, most at $most,\
            so there it is slower than the cell."
    }
    set helped 0
    foreach corner $corners {
        set gain 0.0
        dict for {key case} [dict get $cases_at $corner] {
            set measured [dict get $case measured total]
            set gain [expr {$gain + abs([total $case edge] - $measured) - abs([total $case edge_wiring] - $measured)}]
        }
        if {$gain > 0} {
            incr helped
        }
    }
    if {2 * $helped > [llength $corners]} {
        set lead "Wiring is the largest cause we can name."
    } else {
        set lead "Wiring does not explain the gap here, although it is large."
    }
    lappend lines {*}[para "$lead Both clock nets reach every clocked device of the\
        cell's latches and its merge, and at $middle\
        [join $clock_nets {, and }]. No fit covers this wiring, because each fit was made on a single\
        leaf gate. The sizer counts it from the wire loads in the topology file, read off an earlier\
        extraction, while the mean and edge models here leave those out to show what the gates alone\
        predict. [coupling_sentence $data $n_net $p_net] Counting the wiring of every output net as\
        a fixed load (the edge + wiring model) takes the mean clock-to-Q error from\
        [join [lrange $summary 0 end-1] {, }] and [lindex $summary end].$most"]

    # what is left after the wiring
    set wired [dict get $wired_at $middle]
    set short {}
    set over {}
    foreach gap $wired stage $names {
        if {$gap > 0} {
            lappend short "$stage by [ps $gap] ps"
        } elseif {$gap < 0} {
            lappend over "$stage by [ps [expr {-$gap}]] ps"
        }
    }
    set left "With the wiring counted at $middle, "
    if {[llength $short] > 0 && [llength $over] > 0} {
        append left "the model is still fast on [join $short {, }], and slow on [join $over {, }]."
    } elseif {[llength $short] > 0} {
        append left "the model is still fast on [join $short {, }]."
    } elseif {[llength $over] > 0} {
        append left "the model is slow on [join $over {, }]."
    } else {
        append left "every stage matches its measurement on average."
    }
    set spread [tcl::mathop::+ {*}[lmap gap $wired {expr {abs($gap)}}]]
    set path_gap [tcl::mathop::+ {*}$wired]
    append left " The stage gaps come to [ps $spread] ps in size, against [ps $path_gap] ps over the\
        whole path, so the path figure hides part of them."
    set ratios {}
    foreach stage $stages label $names {
        set pair [pn_ratios $data $stage]
        if {[llength $pair] == 2 && abs([lindex $pair 0] - [lindex $pair 1]) > 0.02 * [lindex $pair 1]} {
            lappend ratios [format "%s %.2f against %.2f" $label {*}$pair]
        }
    }
    set ratio_sentence ""
    if {[llength $ratios] > 0} {
        set ratio_sentence "The drawn widths also move the p to n width ratio of some stages away from\
            their leaf's ([join $ratios {, }]), which shifts the switching threshold and the balance of\
            rise and fall, while the model scales only the total width."
    }
    lappend lines {*}[para "$left Effects that the model leaves out remain, and we have not measured\
        any of them on its own here. Every fit was made with an inv_1 driving the pin, while the\
        inverter that makes $p_net is driven by the slow edge of the loaded $n_net, and the merge by\
        the slow edge of $p_net. The clocked devices on the clock nets have a gate capacitance that\
        depends on the levels at their source and drain, which the $merge_fit fit took at one set of\
        levels. $ratio_sentence"]

    # select skew and the merge
    set merge [expr {[dict get $path merge] - 1}]
    set groups {ckn {} ckp {}}
    dict for {key case} [dict get $cases_at $middle] {
        dict lappend groups [dict get $case measured select] \
            [list [lindex [dict get $case measured stages] $merge] [lindex [dict get $case model edge_wiring] $merge]]
    }
    set skews [dict get $data at $middle measured skew]
    if {[llength [dict get $groups ckn]] > 0 && [llength [dict get $groups ckp]] > 0} {
        set averages {}
        foreach select {ckn ckp} {
            set pairs [dict get $groups $select]
            dict set averages $select [list \
                [expr {[tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 0}]] / [llength $pairs]}] \
                [expr {[tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 1}]] / [llength $pairs]}]]
        }
        lassign [dict get $averages ckn] early_measured early_model
        lassign [dict get $averages ckp] late_measured late_model
        if {$early_measured < 0} {
            set early "crosses half VDD [ps [expr {-$early_measured}]] ps before $p_net does on average"
        } else {
            set early "crosses half VDD [ps $early_measured] ps after $p_net on average"
        }
        set conclusion ""
        if {$early_measured < $early_model} {
            set conclusion "So the skew does not lengthen the merge itself. It costs clock-to-Q through the\
                $n_net \u2192 $p_net stage, which the model already has in series."
            if {!$single} {
                append conclusion " It shows most in the hold below."
            }
        }
        if {$single} {
            set lag "[ps [dict get $skews rise]] ps at a rising CLK ($middle)"
        } else {
            set lag "[ps [dict get $skews rise]] ps at a rising CLK and [ps [dict get $skews fall]] ps at a\
                falling one ($middle)"
        }
        lappend lines {*}[para "Next is the select skew of the merge. $p_net lags $n_net by $lag. The\
            $merge_fit fit drives its two clock phases as exact complements, so in the fit one branch\
            turns off as the other turns on, while in the cell both conduct for the length of the\
            skew. Where the new level passes the device gated by $n_net, $merge_net starts to move\
            at $n_net and $early, where the edge + wiring model has [ps $early_model] ps from $p_net.\
            Where it passes the device gated by $p_net, $merge_net waits for $p_net and the merge takes\
            [ps $late_measured] ps against [ps $late_model] ps. $conclusion"]
    }

    # edge against mean
    set path_better 0
    set path_count 0
    set stage_better 0
    set stage_count 0
    foreach corner $corners {
        dict for {key case} [dict get $cases_at $corner] {
            set measured [dict get $case measured total]
            if {abs([total $case edge] - $measured) < abs([total $case mean] - $measured)} {
                incr path_better
            }
            incr path_count
            foreach value [dict get $case measured stages] edge [dict get $case model edge] \
                    mean [dict get $case model mean] {
                if {abs($edge - $value) < abs($mean - $value)} {
                    incr stage_better
                }
                incr stage_count
            }
        }
    }
    set inv [dict get $data at $middle fits gate sky130_fd_sc_hd__inv_1 A]
    if {2 * $stage_better > $stage_count} {
        set lead "Mean g and p are a smaller cause."
    } else {
        set lead "Mean g and p are not a cause that the data show."
    }
    lappend lines {*}[para "$lead Each stage's output edge is known from the\
        CLK edge and the Q sense, and the rise and fall fits differ widely (inv_1 at $middle has\
        g = [format %.3f [dict get $inv rise g]] rising and [format %.3f [dict get $inv fall g]]\
        falling). Stage by stage the edge model is closer than the mean model in $stage_better of\
        $stage_count cases, but over the whole path only in $path_better of $path_count, because\
        every path has rising and falling stages and their differences partly cancel."]

    # keepers
    set keeper_loads {}
    set keeper_total 0.0
    set widths [zedet::le::drawn_widths [dict get $data topology] [dict get $data drawn width]]
    foreach index {0 1} {
        set stage [lindex $stages $index]
        set gates {}
        foreach entry [dict get $stage fixed] {
            if {[lindex $entry 0] eq "gate"} {
                lappend gates $entry
            }
        }
        set load [zedet::le::loads_fF $gates [dict get $data topology] $widths \
            [dict get $data at $middle fits] [dict get $data leaves]]
        lappend keeper_loads [format "%.2f fF on %s" $load [dict get $stage to]]
        set keeper_total [expr {$keeper_total + $load}]
    }
    if {$keeper_total > 0} {
        lappend lines {*}[para "The clock gates off the path, the keepers' among them, are in the fixed\
            loads of both clock stages already ([join $keeper_loads { and }] at $middle), so they are not\
            behind the gap."]
    }

    # hold
    if {$single} {
        return $lines
    }
    set measured [dict get $data at $middle measured]
    set rise_n [expr {([lindex [dict get $measured clock fall rise stages] 0] \
        + [lindex [dict get $measured clock fall fall stages] 0]) / 2.0}]
    set fall_p [expr {([lindex [dict get $measured clock fall rise stages] 1] \
        + [lindex [dict get $measured clock fall fall stages] 1]) / 2.0}]
    set hold0 [dict get $measured hold 0]
    set hold1 [dict get $measured hold 1]
    set data_gates {}
    dict for {other kind} [dict get $data kinds] {
        if {[lindex $kind 0] eq "data"} {
            lappend data_gates [dict get [lindex [dict get $data paths $other stages] 0] gate]
        }
    }
    set gated [expr {[llength $data_gates] > 0 && [lsort -unique $data_gates] eq "zedet_sc_hd__tgmux2i_1"}]
    if {$hold0 > $hold1 && $gated} {
        set bits "A stored 0 is lost when D returns high, DB falls and the still open nfet passes the\
            low, which an nfet does well, so it needs [ps $hold0] ps of hold. A stored 1 would need the\
            same nfet to pass a rising DB, which it does poorly, so it needs [ps $hold1] ps."
    } else {
        set bits "A stored 0 needs [ps $hold0] ps of hold and a stored 1 needs [ps $hold1] ps."
    }
    if {$gated} {
        lappend lines {*}[para "The skew sets the falling-edge hold. At a falling CLK the falling-edge latch\
            turns off its pfet when $n_net rises, [ps $rise_n] ps after CLK at $middle, but its nfet only\
            when $p_net falls, [ps [expr {$rise_n + $fall_p}]] ps after CLK. $bits"]
    } else {
        lappend lines {*}[para "At a falling CLK, $n_net rises [ps $rise_n] ps after CLK at $middle and\
            $p_net falls [ps [expr {$rise_n + $fall_p}]] ps after CLK, and the falling-edge latch closes\
            between the two. $bits"]
    }
    return $lines
}

# Coupling between the two clock nets in the extracted netlist, named if the netlist has it
proc zedet::sizing::coupling_sentence {data first second} {
    set value [dict get $data coupling]
    if {$value <= 0} {
        return ""
    }
    format "The wiring of each includes %.2f fF of coupling between %s and %s, which switch the\
        opposite way one stage apart, and we count it once on each net as if it went to ground." \
        $value $first $second
}

# Coupling capacitance between two nets of an extracted netlist, in fF
proc zedet::sizing::read_coupling {path first second} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pair [lsort [list [string tolower $first] [string tolower $second]]]
    set total 0.0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]] || [llength $words] < 4} {
            continue
        }
        if {[lsort [list [string tolower [lindex $words 1]] [string tolower [lindex $words 2]]]] eq $pair} {
            set total [expr {$total + [parse_farads [lindex $words 3] "extracted netlist $path, line $number"]}]
        }
    }
    return $total
}

# Worked example

# The drawn and leaf widths of a stage's input devices, in um
proc zedet::sizing::input_widths {data stage} {
    set widths [zedet::le::drawn_widths [dict get $data topology] [dict get $data drawn width]]
    set drawn {}
    set leaf {}
    foreach {device type drain gate source key} [dict get $data topology devices] {
        if {$device in [dict get $stage input]} {
            lappend drawn [dict get $widths $key]
            lappend leaf [zedet::le::leaf_width [dict get $data leaves] [dict get $stage gate] \
                [dict get $stage sets $key]]
        }
    }
    list $drawn $leaf
}

proc zedet::sizing::example_section {data name} {
    variable example
    variable models
    set corner [dict get $example corner]
    set input [dict get $example input]
    set output [dict get $example output]
    set model [dict get $example model]
    if {$corner ni [dict get $data corners]} {
        error "the worked example is at $corner, which is not among the corners [join [dict get $data corners] {, }]"
    }
    set path [dict get $data paths $name]
    set rows [dict get $data at $corner table $name]
    set edges [clock_edges $path $input $output]
    set delays [stage_delays $rows [dict get $data at $corner wired $name] $model $edges]
    set tau [dict get $data at $corner fits tau_ps]
    set first [lindex $rows 0]
    set first_stage [lindex [dict get $path stages] 0]
    set edge [lindex $edges 0]
    lassign [input_widths $data $first_stage] drawn leaf
    set fit [dict get $data at $corner fits gate [dict get $first gate] [dict get $first pin]]
    set cell [dict get $data cell]
    if {[dict exists [zedet::clkq::probes_of $cell] merge_n]} {
        set follow "The merge and the output pair take Q's sense, and the clock pair alternates from CLK."
    } else {
        set follow "The merge moves against Q and the output inverter takes Q's sense, and the clock\
            pair alternates from CLK."
    }

    set lines [heading "Worked example" -]
    lappend lines {*}[para "We work one prediction through step by step: $cell, path $name at $corner, CLK\
        [sense_word $input] and Q [sense_word $output], under the [dict get $models $model label] model.\
        tau is [format %.2f $tau] ps. Each stage's input capacitance is its leaf's fitted pin\
        capacitance scaled by the drawn width of the devices on that pin. For\
        [arrow [dict get $first from] [dict get $first to]], the [dict get $first gate] [dict get $first pin] pin takes\
        [fF [dict get $fit cin_fF]] fF on [join [lmap width $leaf {zedet::cells::short $width}] { + }] um,\
        and our stage is drawn at [join [lmap width $drawn {zedet::cells::short $width}] { + }] um, so Cin = [fF [dict get $fit cin_fF]] \u00d7 [format %.3f [tcl::mathop::+ {*}$drawn]] /\
        [format %.3f [tcl::mathop::+ {*}$leaf]] = [fF [dict get $first cin_fF]] fF. Its output net\
        carries the next stage's input and the stage's fixed loads, [fF [dict get $first cout_fF]] fF in all,\
        so h = [format %.3f [dict get $first h]]. CLK [sense_word $input] makes\
        [dict get $first to] $edge, so the $edge fit applies (g = [format %.3f [dict get $first g_$edge]],\
        p = [format %.3f [dict get $first p_$edge]]), and d = [format %.2f $tau] \u00d7 ([format %.3f [dict get $first g_$edge]] \u00d7\
        [format %.3f [dict get $first h]] + [format %.3f [dict get $first p_$edge]]) = [ps [lindex $delays 0]] ps.\
        $follow The other stages follow in the same way:"]
    set table_rows {}
    set index 0
    foreach row $rows edge $edges delay $delays {
        incr index
        lappend table_rows [list $index [arrow [dict get $row from] [dict get $row to]] $edge \
            [fF [dict get $row cin_fF]] [fF [dict get $row cout_fF]] [format %.3f [dict get $row h]] \
            [format %.3f [dict get $row g_$edge]] [format %.3f [dict get $row p_$edge]] [ps $delay]]
    }
    lappend lines {*}[table {stage nodes edge "Cin (fF)" "Cout (fF)" h g p "d (ps)"} $table_rows] ""
    set measured [dict get $data at $corner measured clock $input $output total]
    set sum [tcl::mathop::+ {*}$delays]
    lappend lines {*}[para "The path sums to [ps $sum] ps, against [ps $measured] ps measured\
        ([pct [error_pct $sum $measured]]%). A test recomputes every figure of this table from the\
        fits and sizes files with plain arithmetic."]
    return $lines
}

# Kit comparison

# Our single-edge cell beside the kit's flip-flop on the same bench. Both are read with the same
# checks, so a kit result that is missing or garbled stops the document.
proc zedet::sizing::kit_section {cells} {
    variable kit_pairs
    set lines {}
    foreach data $cells {
        set cell [dict get $data cell]
        if {![dict exists $kit_pairs $cell]} {
            continue
        }
        set kit [dict get $kit_pairs $cell]
        set corners [dict get $data corners]
        set middle [lindex $corners [expr {[llength $corners] / 2}]]
        set edges [edges_of $data]
        set at {}
        foreach corner $corners {
            dict set at $corner [read_measured $kit $corner]
        }
        set probe [zedet::clkq::probes_of $kit]
        set ours [zedet::clkq::probes_of $cell]

        lappend lines {*}[heading "$cell beside $kit" -]
        lappend lines {*}[para "$kit is the kit's master-slave flip-flop, and we run the same clock-to-Q\
            bench on its extracted layout, with the same shaped CLK and D and the same load on Q. Its\
            nets are named by the extraction, so the bench probes\
            [dict get $probe clock_n] and [dict get $probe clock_p] for CKN and CKP,\
            [dict get $probe merge] and [dict get $probe merge_n] for\
            [string toupper [dict get $ours merge]] and [string toupper [dict get $ours merge_n]], and\
            [dict get $probe store rise] for the master's [string toupper [dict get $ours store rise]].\
            Both cells take D at the rising CLK edge only."]
        set rows {}
        foreach corner $corners {
            foreach input $edges {
                foreach output {rise fall} {
                    set now [dict get $data at $corner measured clock $input $output total]
                    set other [dict get $at $corner clock $input $output total]
                    lappend rows [list $corner $output [ps $now] [ps $other] \
                        [pct [expr {100.0 * ($now - $other) / $other}]]]
                }
            }
        }
        lappend lines {*}[table [list corner Q $cell $kit "difference (%)"] $rows] ""

        set path_name ""
        dict for {name kind} [dict get $data kinds] {
            if {$kind eq "clock"} {
                set path_name $name
            }
        }
        if {$path_name eq ""} {
            error "$cell has no clock path to set beside $kit"
        }
        set names [stage_names [dict get $data paths $path_name]]
        set rows {}
        foreach input $edges {
            foreach output {rise fall} {
                foreach stage $names mine [dict get $data at $middle measured clock $input $output stages] \
                        theirs [dict get $at $middle clock $input $output stages] {
                    lappend rows [list $output $stage [ps $mine] [ps $theirs]]
                }
            }
        }
        lappend lines {*}[para "Stage by stage at $middle, with the merge timed from CKP as above and\
            each kit stage in the row of the stage it matches:"]
        lappend lines {*}[table [list Q stage $cell $kit] $rows] ""
    }
    return $lines
}

# Document

proc zedet::sizing::cell_section {data} {
    set cell [dict get $data cell]
    set lines [heading $cell -]
    lappend lines {*}[widths_note $data]
    lappend lines {*}[sizing_section $data]
    set clock {}
    dict for {name kind} [dict get $data kinds] {
        if {[lindex $kind 0] eq "clock"} {
            lappend clock $name
            lappend lines {*}[clock_section $data $name]
            lappend lines {*}[stage_section $data $name]
        }
    }
    dict for {name kind} [dict get $data kinds] {
        if {[lindex $kind 0] eq "data"} {
            lappend lines {*}[data_section $data $name [lindex $kind 1]]
        } elseif {[lindex $kind 0] eq "untimed"} {
            lappend lines {*}[untimed_section $data $name [lindex $kind 1]]
        }
    }
    lappend lines {*}[skew_section $data]
    foreach name $clock {
        lappend lines {*}[analysis_section $data $name]
    }
    lappend lines {*}[sized_section $data]
    return $lines
}

proc zedet::sizing::document {cells sources commit {overlap_cells {}}} {
    variable example
    set lines [list ".. Generated by make sizing-doc (le/sizing_doc.tcl) from [join $sources {, }]" ""]
    lappend lines {*}[heading "Sizing and predicted delay" =]
    set first [lindex $cells 0]
    set corners [dict get $first corners]
    set names [lmap data $cells {format "%s (%s)" [dict get $data cell] [dict get $data topology_file]}]
    set listed [expr {[llength $names] > 1 ? "[join [lrange $names 0 end-1] {, }] and [lindex $names end]" : [lindex $names 0]}]
    lappend lines {*}[para "This covers $listed."]
    lappend lines {*}[para "The sizer (le/size_cell.tcl, make sizes) sizes every path of a cell's\
        topology by logical effort at [dict get $first sizer corner], from the fits in views/fits. Here we\
        set the delays it predicts beside the clock-to-Q bench (make clkq) on the extracted layout,\
        at [join [lrange $corners 0 end-1] {, }] and [lindex $corners end]. The comparison is reported and is never a pass mark."]
    lappend lines {*}[para "A prediction means something only for the widths the measured cell was\
        drawn with, so every predicted delay below is for the widths in views/sizes. The sizer's own\
        widths appear in the sizing tables, and in a prediction of their own where they differ.\
        Delays are in ps, with the bench's [dict get $first at [lindex $corners 0] measured load_fF] fF\
        on Q."]
    lappend lines {*}[para "make sizing-doc wrote this at commit $commit. It runs make sizes and make\
        clkq first wherever their outputs are older than their inputs. An error is (predicted \u2212\
        measured) / measured, so a negative error is a model that is too fast."]

    lappend lines {*}[heading "Models" -]
    lappend lines {*}[para "Every prediction is a sum of stage delays d = tau (g h + p), with h the\
        stage's load over its input capacitance, both from the drawn widths and the fitted pin\
        capacitances. We give three of them, and the summary tables add mean + wiring to separate\
        the two changes. The sizer's own prediction adds the wire loads of the topology file to the\
        mean model, so it sits close to mean + wiring:"]
    lappend lines {*}[table {model "g and p" load} {
        {mean "mean of the rise and fall fits, as the sizer uses them" "next stage's input and the listed gate loads"}
        {edge "rise or fall fit by the stage's output edge" "as for mean"}
        {"edge + wiring" "as for edge" "as for mean, plus the wiring of the output net"}
    }] ""
    lappend lines {*}[para "The output edge of each stage follows from the CLK edge and the Q sense.\
        Every fitted gate inverts, so the clock pair alternates from CLK (a rising CLK makes CKN fall\
        and CKP rise). The merge is entered at its select and passes the stored level, so the stages\
        from the merge on follow Q instead. Where two inverters drive Q the merge moves with Q, and\
        where one does (Topology B) it moves against Q. Each cell's clock-to-Q section lists the edges\
        of its own stages."]
    lappend lines {*}[para "The wiring of a net is the sum of every capacitor on it in the extracted\
        netlist that signoff extract writes, coupling capacitors included, and it is added to the\
        stage as a fixed load. A coupling capacitor is thus taken as grounded. The wiring of nets\
        inside a stage (DB in the mux stages of Topology A and dff_ms_1, SRB and SFB in Topology B) is not counted, and part of the counted wiring is the gate\
        poly that the fitted pin capacitances already hold, so the figure is a little high."]

    set chosen $first
    foreach data $cells {
        if {[dict get $data cell] eq [dict get $example cell]} {
            set chosen $data
        }
    }
    dict for {name kind} [dict get $chosen kinds] {
        if {[lindex $kind 0] eq "clock"} {
            lappend lines {*}[example_section $chosen $name]
            break
        }
    }
    foreach data $cells {
        lappend lines {*}[cell_section $data]
    }
    lappend lines {*}[kit_section $cells]
    foreach cell $overlap_cells {
        lappend lines {*}[overlap_section $cell $corners]
    }
    while {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return "[join $lines \n]\n"
}

# Select overlap

# One corner's select-overlap results: the edges and the least overlap of each edge sense
proc zedet::sizing::read_overlap {cell corner} {
    variable overlap_root
    set path [file join $overlap_root $cell $corner.tcl]
    set what "select-overlap results $path"
    set overlap [zedet::cells::read_data "select-overlap results" $path overlap]
    foreach key {edges least} {
        if {![dict exists $overlap $key]} {
            error "$what have no $key"
        }
    }
    foreach sense {rise fall} {
        number $overlap [list least $sense] $what
    }
    set floor ""
    dict for {k figures} [dict get $overlap edges] {
        foreach key {overlap_ps clk_on_ps clk_off_ps floor_v} {
            number $figures $key "$what at edge $k"
        }
        if {$floor eq "" || [dict get $figures floor_v] < $floor} {
            set floor [dict get $figures floor_v]
        }
    }
    if {$floor eq ""} {
        error "$what have no edges"
    }
    dict set overlap floor_v $floor
    dict set overlap path $path
    return $overlap
}

# Crossing of half by linear interpolation between two samples {t0 v0 t1 v1}, in ns
proc zedet::sizing::hand_crossing {samples half} {
    lassign $samples t0 v0 t1 v1
    if {($v0 - $half) * ($v1 - $half) > 0 || $v0 == $v1} {
        error "the hand samples $samples do not straddle $half V"
    }
    expr {$t0 + ($t1 - $t0) * ($half - $v0) / ($v1 - $v0)}
}

# The hand reading's overlap in ps, checked against the bench's figure for that edge
proc zedet::sizing::hand_overlap {overlaps} {
    variable overlap_hand
    variable overlap_agree_ps
    set corner [dict get $overlap_hand corner]
    set edge [dict get $overlap_hand edge]
    if {![dict exists $overlaps $corner edges $edge overlap_ps]} {
        error "the select-overlap results at $corner have no edge $edge for the hand reading"
    }
    set half [dict get $overlap_hand half]
    set on [hand_crossing [dict get $overlap_hand on] $half]
    set off [hand_crossing [dict get $overlap_hand off] $half]
    set hand [expr {($off - $on) * 1000.0}]
    set bench [dict get $overlaps $corner edges $edge overlap_ps]
    if {abs($hand - $bench) > $overlap_agree_ps} {
        error "the hand reading gives [format %.2f $hand] ps of overlap at $corner edge $edge and\
            the bench [format %.2f $bench] ps"
    }
    list $on $off $hand $bench
}

proc zedet::sizing::overlap_section {cell corners} {
    variable overlap_hand
    set overlaps [dict create]
    foreach corner $corners {
        dict set overlaps $corner [read_overlap $cell $corner]
    }
    set lines [heading "Select overlap of $cell" -]
    lappend lines {*}[para "Topology C merges its latches in an AOI22 whose selects come from a\
        cross-coupled NAND2 pair, SELR = NAND(CKN, SELF) and SELF = NAND(CKP, SELR). At each clock\
        edge the select that turns on rises first, and the other falls only after it, so both are\
        high for a while and Q cannot dip between equal bits. make select-overlap runs the\
        extracted cell with D low through six clock edges and measures, at each edge, how long both\
        selects are above VDD/2, from ngspice's crossings and again from the sampled waveforms,\
        which must agree within 2 ps. It fails when the selects do not overlap or are both below\
        VDD/2 at any sample. The table gives the least overlap of each edge sense over the edges, and\
        the lowest level that the higher select reached."]
    set rows {}
    foreach corner $corners {
        set overlap [dict get $overlaps $corner]
        set first [dict get $overlap edges 1]
        lappend rows [list $corner [ps [dict get $overlap least rise]] [ps [dict get $overlap least fall]] \
            [format %.3f [dict get $overlap floor_v]] [ps [dict get $first clk_on_ps]] [ps [dict get $first clk_off_ps]]]
    }
    lappend lines {*}[table {corner "rising edges" "falling edges" "higher select (V)" "CLK to SELR (ps)" "CLK to SELF (ps)"} $rows] ""
    lappend lines {*}[para "The last two columns are the first rising edge. The select that turns\
        off lags the clock by the overlap as well, and a Q that must fall at a rising edge waits for\
        SELF, so Topology C's clock-to-Q is longer with Q falling than with Q rising. A latch opens at the clock edge while the AOI22 still selects it, so D must also
        hold until that latch's select has fallen."]
    lassign [hand_overlap $overlaps] on off hand bench
    lappend lines {*}[para "As a check we took the samples around VDD/2 at the first rising edge at\
        [dict get $overlap_hand corner] from the bench's sampled selects (tclsh char/main.tcl\
        overlap, as make select-overlap runs it, at commit [dict get $overlap_hand commit]) and\
        interpolated each crossing linearly between its two samples: SELR crosses at [format %.5f $on] ns and SELF at [format %.5f $off] ns, so both are\
        high for [format %.2f $hand] ps, against [format %.2f $bench] ps from the bench."]
    return $lines
}

# Inputs read for one cell, for the first line of the document
proc zedet::sizing::sources {data} {
    variable fits_root
    variable results_root
    set cell [dict get $data cell]
    list [dict get $data topology_file] [dict get $data drawn_path] [dict get $data sized_path] \
        [file join $fits_root *.tcl] [file join $results_root $cell *.tcl] [dict get $data netlist]
}

proc zedet::sizing::commit {} {
    if {[catch {exec git rev-parse --short HEAD} head]} {
        error "git cannot name the commit: $head"
    }
    if {[catch {exec git status --porcelain -- cells le char views signoff Makefile} changes]} {
        error "git cannot list changes: $changes"
    }
    set files {}
    foreach line [split $changes \n] {
        if {[string length $line] > 3} {
            lappend files [string range $line 3 end]
        }
    }
    if {[llength $files] > 0} {
        return "$head with uncommitted changes to [join $files {, }]"
    }
    return $head
}

proc zedet::sizing::main {arguments} {
    variable kit_pairs
    variable results_root
    if {[llength $arguments] < 4} {
        puts stderr "usage: tclsh le/sizing_doc.tcl OUT SIZE_CORNER CORNERS CELL:TOPOLOGY ... \[overlap:CELL ...\]"
        return 2
    }
    lassign $arguments out size_corner corners
    if {[catch {
        set cells {}
        set sources {}
        set overlap_cells {}
        foreach pair [lrange $arguments 3 end] {
            if {[regexp {^overlap:(.+)$} $pair -> cell]} {
                lappend overlap_cells $cell
                lappend sources [file join $zedet::sizing::overlap_root $cell *.tcl]
                continue
            }
            if {![regexp {^([^:]+):(.+)$} $pair -> cell topology_file]} {
                error "\"$pair\" is not CELL:TOPOLOGY"
            }
            set data [cell_data $cell $topology_file $corners $size_corner]
            lappend cells $data
            lappend sources {*}[sources $data]
            if {[dict exists $kit_pairs $cell]} {
                set kit [dict get $kit_pairs $cell]
                lappend sources [file join $results_root $kit *.tcl]
            }
        }
        set text [document $cells [lsort -unique $sources] [commit] $overlap_cells]
        file mkdir [file dirname $out]
        set channel [open $out.partial w]
        fconfigure $channel -encoding utf-8
        puts -nonewline $channel $text
        close $channel
        file rename -force $out.partial $out
    } message]} {
        puts stderr "sizing_doc: $message"
        return 1
    }
    puts "wrote $out"
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [zedet::sizing::main $::argv]
}
