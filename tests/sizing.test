package require tcltest 2.5
namespace import tcltest::*

set sizing_root [file dirname [file dirname [file normalize [info script]]]]
set sizing_cases [file join $sizing_root tests cases sizing]
source [file join $sizing_root le sizing_doc.tcl]

set cell zedet_sc_hd__detff_tg_1
set corners {ss_125C_1v60 tt_027C_1v80 ff_n40C_1v95}
set topology_file [file join $sizing_root cells topology detff_tg.tcl]
set sizing_scratch [file join $sizing_root build tests sizing]
file delete -force $sizing_scratch
file mkdir $sizing_scratch

# Helpers

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc use_roots {results extracted sized} {
    set zedet::sizing::results_root $results
    set zedet::sizing::extracted_root $extracted
    set zedet::sizing::sized_root $sized
    set zedet::sizing::drawn_root $::sizing_cases
    set zedet::sizing::fits_root [file join $::sizing_root views fits]
}

# The tt results fixture with one exact text replaced, in a results tree of its own
proc edited_results {name old new} {
    set text [read_text [file join $::sizing_cases clkq $::cell tt_027C_1v80.tcl]]
    if {[string first $old $text] < 0 || [string first $old $text [expr {[string first $old $text] + 1}]] >= 0} {
        error "test edit: \"$old\" is not in the fixture exactly once"
    }
    set root [file join $::sizing_scratch $name]
    write_text [file join $root $::cell tt_027C_1v80.tcl] [string map [list $old $new] $text]
    set zedet::sizing::results_root $root
    zedet::sizing::read_measured $::cell tt_027C_1v80
}

# Sizes as the sizer writes them, for the cell data
set sized_root [file join $sizing_scratch sizes]
use_roots [file join $sizing_cases clkq] [file join $sizing_cases extracted] $sized_root
set topology [zedet::cells::load_topology $topology_file]
set sizer [zedet::sizing::sizer_result $topology $topology_file ss_125C_1v60 \
    [lindex [zedet::le::read_leaves $topology] 0]]
write_text [file join $sized_root $cell.tcl] \
    [zedet::le::sizes_text "sizes for tests/sizing.test" $topology [dict get $sizer widths]]

proc fixture_data {} {
    use_roots [file join $::sizing_cases clkq] [file join $::sizing_cases extracted] $::sized_root
    zedet::sizing::cell_data $::cell $::topology_file $::corners ss_125C_1v60
}

# Stage rows with unequal rise and fall, each stage a power of two so that a sum shows which
# edge every stage took: stage i has h 1, p 0, g_rise 2^(2i) and g_fall 2^(2i+1).
proc edge_rows {count} {
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [dict create to N$i cin_fF 1.0 cout_fF 1.0 h 1.0 tau_ps 1.0 g 0.0 p 0.0 \
            g_rise [expr {2 ** (2 * $i)}] p_rise 0.0 g_fall [expr {2 ** (2 * $i + 1)}] p_fall 0.0]
    }
    return $rows
}

# Table

test sizing-table {a table pads each column to its widest cell} -body {
    zedet::sizing::table {a bb} {{1 2} {333 4}}
} -result {{===  ==} {a    bb} {===  ==} {1    2} {333  4} {===  ==}}

test sizing-table-empty-cell {an empty cell stops the writer, naming its column} -body {
    zedet::sizing::table {corner measured} {{tt {}}}
} -returnCodes error -result {table row 1 has an empty cell under "measured"}

test sizing-table-short-row {a row with a cell missing stops the writer} -body {
    zedet::sizing::table {corner measured} {{tt 1.0} {ss}}
} -returnCodes error -result {table row 2 has 1 cells for 2 columns: ss}

# Worst and greatest

test sizing-worst-both-orders {the error of greatest size keeps its sign, whichever comes first} -body {
    list [zedet::sizing::worst {-5.0 3.0}] [zedet::sizing::worst {3.0 -5.0}] \
        [zedet::sizing::worst {5.0 -3.0}] [zedet::sizing::worst {-3.0 5.0}]
} -result {-5.0 -5.0 5.0 5.0}

test sizing-worst-just-past {an error 0.01 larger in size is the worst} -body {
    list [zedet::sizing::worst {2.00 -2.01}] [zedet::sizing::worst {-2.01 2.00}] \
        [zedet::sizing::worst {2.01 -2.00}]
} -result {-2.01 -2.01 2.01}

test sizing-greatest-both-orders {the greatest gap is found whichever comes first, and a negative one never wins} -body {
    list [zedet::sizing::greatest_index {1.0 2.0}] [zedet::sizing::greatest_index {2.0 1.0}] \
        [zedet::sizing::greatest_index {-9.0 0.5 0.4}] [zedet::sizing::greatest_index {0.4 0.5 -9.0}]
} -result {1 0 1 1}

# Rounding

test sizing-ps-half {178.85 ps from the bench prints as 178.9 and -144.85 as -144.9, though both are stored under the half} -body {
    list [zedet::sizing::ps 178.85] [zedet::sizing::ps -144.85] [zedet::sizing::ps 178.84] [zedet::sizing::ps 0.04]
} -result {178.9 -144.9 178.8 0.0}

test sizing-pct-zero {a change that rounds to zero prints as +0.0, never -0.0} -body {
    list [zedet::sizing::pct -0.003] [zedet::sizing::pct -0.06] [zedet::sizing::pct 0.06]
} -result {+0.0 -0.1 +0.1}

# Wiring

test sizing-wiring {every capacitor counts on both its nets, in fF, with f and p scales, and net names in any case} -body {
    set wiring [zedet::sizing::read_wiring [file join $sizing_cases extracted $cell.spice] $cell]
    lmap net {ckn ckp m mn q sr db vgnd} {format %.4f [dict get $wiring $net]}
} -result {3.5000 3.0000 0.5000 0.3750 0.1250 0.7500 2.0000 5.7500}

test sizing-wiring-net-case {a topology node in upper case finds its lower-case net} -body {
    set path [file join $sizing_cases extracted $cell.spice]
    zedet::sizing::net_wiring [zedet::sizing::read_wiring $path $cell] CKN $path
} -result 3.5

test sizing-wiring-missing {a missing extracted netlist fails, naming it} -body {
    zedet::sizing::read_wiring [file join $sizing_scratch nothere.spice] $cell
} -returnCodes error -result "missing extracted netlist [file join $sizing_scratch nothere.spice] (signoff extract writes it)"

test sizing-wiring-garbled-value {a capacitor whose value is not a number fails, naming the line} -body {
    set path [file join $sizing_scratch garbled_value.spice]
    write_text $path ".subckt $cell CLK D Q\nCw0 ckn VGND 2.5x\n.ends\n"
    zedet::sizing::read_wiring $path $cell
} -returnCodes error -result "extracted netlist [file join $sizing_scratch garbled_value.spice], line 2: capacitance \"2.5x\" is not a number"

test sizing-wiring-no-value {a capacitor line cut short fails} -body {
    set path [file join $sizing_scratch short.spice]
    write_text $path ".subckt $cell CLK D Q\nCw0 ckn VGND\n.ends\n"
    zedet::sizing::read_wiring $path $cell
} -returnCodes error -result "extracted netlist [file join $sizing_scratch short.spice], line 2: capacitor \"Cw0 ckn VGND\" has no value"

test sizing-wiring-no-subckt {a netlist of another cell fails} -body {
    set path [file join $sizing_scratch other.spice]
    write_text $path ".subckt ${cell}x CLK D Q\nCw0 ckn VGND 1f\n.ends\n"
    zedet::sizing::read_wiring $path $cell
} -returnCodes error -result "extracted netlist [file join $sizing_scratch other.spice] has no subcircuit $cell"

test sizing-wiring-no-net {a net that no capacitor touches fails rather than counting zero} -body {
    set path [file join $sizing_cases extracted $cell.spice]
    zedet::sizing::net_wiring [zedet::sizing::read_wiring $path $cell] SF $path
} -returnCodes error -result "extracted netlist [file join $sizing_cases extracted $cell.spice] has no capacitor on net SF"

test sizing-coupling {the coupling between CKN and CKP is the capacitor between them alone, in either order} -body {
    set path [file join $sizing_cases extracted $cell.spice]
    list [zedet::sizing::read_coupling $path CKN CKP] [zedet::sizing::read_coupling $path ckp ckn]
} -result {1.0 1.0}

test sizing-wired-rows {the wiring of the output net adds to Cout, and h follows} -body {
    set path [file join $sizing_cases extracted $cell.spice]
    set rows [zedet::sizing::wired_rows {{to CKN cin_fF 2.0 cout_fF 5.0 h 2.5}} \
        [zedet::sizing::read_wiring $path $cell] $path]
    set row [lindex $rows 0]
    list [dict get $row wiring_fF] [dict get $row cout_fF] [dict get $row h]
} -result {3.5 8.5 4.25}

# Measured results

test sizing-measured {the merge is timed from CKP: from CKN less CKN to CKP where select is ckn, as is where it is ckp} -body {
    use_roots [file join $sizing_cases clkq] [file join $sizing_cases extracted] $sized_root
    set measured [zedet::sizing::read_measured $cell tt_027C_1v80]
    list [dict get $measured clock rise rise stages] [dict get $measured clock rise fall stages] \
        [dict get $measured clock fall fall stages] [dict get $measured skew] [dict get $measured hold]
} -result {{60.0 240.0 -50.0 70.0 120.0} {65.0 250.0 50.0 100.0 70.0} {185.0 165.0 -50.0 100.0 70.0} {rise 250.0 fall 170.0} {0 240.0 1 50.0}}

test sizing-measured-missing {a missing results file fails, naming it} -body {
    use_roots [file join $sizing_scratch none] [file join $sizing_cases extracted] $sized_root
    zedet::sizing::read_measured $cell tt_027C_1v80
} -returnCodes error -result "missing clock-to-Q results [file join $sizing_scratch none $cell tt_027C_1v80.tcl] (make clkq writes them)"

test sizing-measured-garbled {a results file cut off inside a brace fails, naming it} -body {
    set root [file join $sizing_scratch garbled]
    file mkdir [file join $root $cell]
    file copy -force [file join $sizing_cases garbled.tcl] [file join $root $cell tt_027C_1v80.tcl]
    set zedet::sizing::results_root $root
    zedet::sizing::read_measured $cell tt_027C_1v80
} -returnCodes error -match glob -result "clock-to-Q results [file join $sizing_scratch garbled $cell tt_027C_1v80.tcl] cannot be read: *"

test sizing-measured-no-stage {a results file without one stage of one case fails, naming the file and the key} -body {
    edited_results no_stage "m_mn 100.0 mn_q 70.0\}\ndict set clkq stages fall rise" "m_mn 100.0\}\ndict set clkq stages fall rise"
} -returnCodes error -result "clock-to-Q results [file join $sizing_scratch no_stage $cell tt_027C_1v80.tcl] have no stages rise fall mn_q"

test sizing-measured-no-skew {a results file without the falling-edge skew fails} -body {
    edited_results no_skew "dict set clkq skew fall 170.0\n" ""
} -returnCodes error -result "clock-to-Q results [file join $sizing_scratch no_skew $cell tt_027C_1v80.tcl] have no skew fall"

test sizing-measured-no-split {a results file without D to DB of one case fails} -body {
    edited_results no_split "d_store 190.0 d_db 140.0 db_store 50.0" "d_store 190.0 db_store 50.0"
} -returnCodes error -result "clock-to-Q results [file join $sizing_scratch no_split $cell tt_027C_1v80.tcl] have no data_to_store rise fall d_db"

test sizing-measured-no-select {a results file without the merge's select net fails} -body {
    edited_results no_select "select ckp select_m 50.0" "select_m 50.0"
} -returnCodes error -result "clock-to-Q results [file join $sizing_scratch no_select $cell tt_027C_1v80.tcl] have no stages rise fall select"

test sizing-measured-bad-select {a select net other than ckn or ckp fails} -body {
    edited_results bad_select "select ckp select_m 50.0" "select ckx select_m 50.0"
} -returnCodes error -result "clock-to-Q results [file join $sizing_scratch bad_select $cell tt_027C_1v80.tcl]: stages rise fall select is \"ckx\", neither ckn nor ckp"

test sizing-measured-word {a figure that is a word fails} -body {
    edited_results word "dict set clkq skew rise 250.0" "dict set clkq skew rise fast"
} -returnCodes error -result "clock-to-Q results [file join $sizing_scratch word $cell tt_027C_1v80.tcl]: skew rise is \"fast\", not a number"

test sizing-measured-zero {a clock-to-Q of zero fails rather than dividing by it} -body {
    edited_results zero "mn_q 70.0\}\ndict set clkq data_to_store" "mn_q 70.0\}\ndict set clkq clock_to_q fall {rise 660.0 fall 0}\ndict set clkq data_to_store"
} -returnCodes error -result "clock-to-Q results [file join $sizing_scratch zero $cell tt_027C_1v80.tcl]: clock_to_q fall fall is 0 ps, not above zero"

test sizing-measured-sum-inside {stages 0.04 ps off their clock-to-Q are within the bench's rounding} -body {
    dict get [edited_results sum_inside "clk_ckn 65.0 ckn_ckp 250.0" "clk_ckn 65.04 ckn_ckp 250.0"] clock rise fall total
} -result 535.0

test sizing-measured-sum-past {stages 0.06 ps off their clock-to-Q fail} -body {
    edited_results sum_past "clk_ckn 65.0 ckn_ckp 250.0" "clk_ckn 65.06 ckn_ckp 250.0"
} -returnCodes error -result "clock-to-Q results [file join $sizing_scratch sum_past $cell tt_027C_1v80.tcl]: the stages at CLK rise, Q fall add up to 535.06 ps, not the clock-to-Q 535.00 ps"

test sizing-measured-wrong-corner {a results file of another corner fails} -body {
    edited_results wrong_corner "dict set clkq corner tt_027C_1v80" "dict set clkq corner ss_125C_1v60"
} -returnCodes error -result "clock-to-Q results [file join $sizing_scratch wrong_corner $cell tt_027C_1v80.tcl] are for corner ss_125C_1v60, not tt_027C_1v80"

# Edges

test sizing-edges-clk-rise-q-rise {CLK rise, Q rise: CKN falls, CKP rises, M rises, MN falls, Q rises, so 2 + 4 + 16 + 128 + 256} -body {
    set rows [edge_rows 5]
    set edges [zedet::sizing::clock_edges {stages {1 2 3 4 5} merge 3} rise rise]
    list $edges [zedet::sizing::predict $rows $rows edge $edges]
} -result {{fall rise rise fall rise} 406.0}

test sizing-edges-clk-rise-q-fall {CLK rise, Q fall: CKN falls, CKP rises, M falls, MN rises, Q falls, so 2 + 4 + 32 + 64 + 512} -body {
    set rows [edge_rows 5]
    set edges [zedet::sizing::clock_edges {stages {1 2 3 4 5} merge 3} rise fall]
    list $edges [zedet::sizing::predict $rows $rows edge $edges]
} -result {{fall rise fall rise fall} 614.0}

test sizing-edges-clk-fall-q-rise {CLK fall, Q rise: CKN rises, CKP falls, M rises, MN falls, Q rises, so 1 + 8 + 16 + 128 + 256} -body {
    set rows [edge_rows 5]
    set edges [zedet::sizing::clock_edges {stages {1 2 3 4 5} merge 3} fall rise]
    list $edges [zedet::sizing::predict $rows $rows edge $edges]
} -result {{rise fall rise fall rise} 409.0}

test sizing-edges-clk-fall-q-fall {CLK fall, Q fall: CKN rises, CKP falls, M falls, MN rises, Q falls, so 1 + 8 + 32 + 64 + 512} -body {
    set rows [edge_rows 5]
    set edges [zedet::sizing::clock_edges {stages {1 2 3 4 5} merge 3} fall fall]
    list $edges [zedet::sizing::predict $rows $rows edge $edges]
} -result {{rise fall fall rise fall} 617.0}

test sizing-edges-data {D rise makes the storage net fall and D fall makes it rise} -body {
    set rows [edge_rows 1]
    set path {stages {1}}
    list [zedet::sizing::predict $rows $rows edge [zedet::sizing::data_edges $path rise]] \
        [zedet::sizing::predict $rows $rows edge [zedet::sizing::data_edges $path fall]]
} -result {2.0 1.0}

test sizing-models {mean takes g and p of the mean fit, and the wiring models take the wired rows} -body {
    set rows {{h 1.0 tau_ps 10.0 g 1.0 p 1.0 g_rise 2.0 p_rise 0.0 g_fall 0.5 p_fall 0.0}}
    set wired {{h 3.0 tau_ps 10.0 g 1.0 p 1.0 g_rise 2.0 p_rise 0.0 g_fall 0.5 p_fall 0.0}}
    lmap model {mean edge mean_wiring edge_wiring} {zedet::sizing::predict $rows $wired $model rise}
} -result {20.0 20.0 40.0 60.0}

test sizing-model-unknown {a model that is not known fails} -body {
    zedet::sizing::predict {} {} slow {}
} -returnCodes error -result {unknown model "slow" (known: mean, edge, mean_wiring, edge_wiring)}

# Sizes

test sizing-sized-stale {a sizes file that no longer holds the sizer's widths fails, naming it and the keys} -body {
    set stale [file join $sizing_scratch stale]
    set text [read_text [file join $sized_root $cell.tcl]]
    regsub {out2_n +[0-9.]+} $text {out2_n  2.00} text
    write_text [file join $stale $cell.tcl] $text
    use_roots [file join $sizing_cases clkq] [file join $sizing_cases extracted] $stale
    zedet::sizing::cell_data $cell $topology_file $corners ss_125C_1v60
} -returnCodes error -result "[file join $sizing_scratch stale $cell.tcl] does not hold the sizer's widths (out2_n differ), so it is older than its inputs (make sizes writes it)"

test sizing-sized-missing {a missing sizes file fails, naming it} -body {
    use_roots [file join $sizing_cases clkq] [file join $sizing_cases extracted] [file join $sizing_scratch nosizes]
    zedet::sizing::cell_data $cell $topology_file $corners ss_125C_1v60
} -returnCodes error -result "sizes file [file join $sizing_scratch nosizes $cell.tcl] does not exist"

test sizing-cell-missing-corner {a corner without results stops the whole cell, naming the file} -body {
    set root [file join $sizing_scratch two_corners]
    foreach corner {ss_125C_1v60 tt_027C_1v80} {
        file mkdir [file join $root $cell]
        file copy -force [file join $sizing_cases clkq $cell $corner.tcl] [file join $root $cell $corner.tcl]
    }
    use_roots $root [file join $sizing_cases extracted] $sized_root
    zedet::sizing::cell_data $cell $topology_file $corners ss_125C_1v60
} -returnCodes error -result "missing clock-to-Q results [file join $sizing_scratch two_corners $cell ff_n40C_1v95.tcl] (make clkq writes them)"

# One output inverter, single edge and the kit cell

# A results fixture of another cell with one exact text replaced, read from a tree of its own
proc other_measured {name cell old new} {
    set text [read_text [file join $::sizing_cases clkq $cell tt_027C_1v80.tcl]]
    if {$old ne "" && [llength [regexp -all -inline -indices [string map {\\ \\\\ . \\. ( \\( ) \\) \{ \\\{ \} \\\} [ \\[ ] \\]} $old] $text]] != 1} {
        error "test edit: \"$old\" is not in the $cell fixture exactly once"
    }
    set root [file join $::sizing_scratch $name]
    write_text [file join $root $cell tt_027C_1v80.tcl] [string map [list $old $new] $text]
    set zedet::sizing::results_root $root
    zedet::sizing::read_measured $cell tt_027C_1v80
}

test sizing-measured-one-inverter {Topology B's four stages end in M to Q and add up to its clock-to-Q} -body {
    set measured [other_measured one_inverter zedet_sc_hd__detff_c2mos_1 "" ""]
    set case [dict get $measured clock rise rise]
    list [dict get $case total] [dict get $case stages] [dict exists $measured hold 1]
} -result {573.2 {70.1 175.7 126.3 201.1} 1}

test sizing-measured-one-inverter-two-stages {Topology B's results with M to MN in place of M to Q fail} -body {
    other_measured one_inverter_mn zedet_sc_hd__detff_c2mos_1 \
        {stages rise rise {clk_ckn 70.1 ckn_ckp 175.7 select ckp select_m 126.3 m_q 201.1}} \
        {stages rise rise {clk_ckn 70.1 ckn_ckp 175.7 select ckp select_m 126.3 m_mn 100.0 mn_q 101.1}}
} -returnCodes error -match glob -result {*have no stages rise rise m_q}

test sizing-measured-single {the single-edge reference has the rising edge alone and no hold} -body {
    set measured [other_measured single zedet_sc_hd__dff_ms_1 "" ""]
    list [dict get $measured edges] [dict keys [dict get $measured clock]] [dict keys [dict get $measured data]] \
        [dict exists $measured hold] [lmap stage [dict get $measured clock rise rise stages] {format %.1f $stage}]
} -result {rise rise rise 0 {66.7 75.6 55.3 87.8 97.5}}

test sizing-measured-single-unmarked {single-edge results without their edges line fail} -body {
    other_measured single_unmarked zedet_sc_hd__dff_ms_1 "dict set clkq edges rise\n" ""
} -returnCodes error -match glob -result {*have no hold_falling}

test sizing-measured-single-for-dual {results marked single-edge fail for a dual-edge cell} -body {
    set text [read_text [file join $sizing_cases clkq $cell tt_027C_1v80.tcl]]
    set root [file join $sizing_scratch dual_marked]
    write_text [file join $root $cell tt_027C_1v80.tcl] "$text\ndict set clkq edges rise\n"
    set zedet::sizing::results_root $root
    zedet::sizing::read_measured $cell tt_027C_1v80
} -returnCodes error -match glob -result {*are for clock edges rise, not rise and fall}

test sizing-measured-kit {the kit's dfxtp_1 reads as a single-edge cell with five stages} -body {
    set measured [other_measured kit sky130_fd_sc_hd__dfxtp_1 "" ""]
    list [dict get $measured clock rise fall total] [llength [dict get $measured clock rise fall stages]]
} -result {344.3 5}

test sizing-kit-missing {the comparison with dfxtp_1 fails when its results are missing} -body {
    set zedet::sizing::results_root [file join $sizing_scratch no_kit]
    zedet::sizing::kit_section [list [dict create cell zedet_sc_hd__dff_ms_1 corners {tt_027C_1v80}]]
} -returnCodes error -match glob -result {missing clock-to-Q results */no_kit/sky130_fd_sc_hd__dfxtp_1/tt_027C_1v80.tcl*}

test sizing-kit-none {cells without a kit partner give no comparison} -body {
    zedet::sizing::kit_section [list [dict create cell $cell corners {tt_027C_1v80}]]
} -result {}

test sizing-kind-untimed {Topology B's D path ends at SR, which the bench does not time} -body {
    set file [file join $sizing_root cells topology detff_c2mos.tcl]
    set paths [zedet::le::check_paths [zedet::cells::load_topology $file]]
    list [zedet::sizing::bench_kind zedet_sc_hd__detff_c2mos_1 clk_to_q [dict get $paths clk_to_q]] \
        [zedet::sizing::bench_kind zedet_sc_hd__detff_c2mos_1 d_to_sr [dict get $paths d_to_sr]]
} -result {clock {untimed sr}}

test sizing-kind-clock-unmatched {a clock path whose nodes miss the probes fails} -body {
    set file [file join $sizing_root cells topology detff_c2mos.tcl]
    set path [dict get [zedet::le::check_paths [zedet::cells::load_topology $file]] clk_to_q]
    zedet::sizing::bench_kind zedet_sc_hd__detff_tg_1 clk_to_q $path
} -returnCodes error -match glob -result {path clk_to_q of zedet_sc_hd__detff_tg_1 (CLK to q) matches no measurement*}

# Worked example
# Recomputed from the tt fits file and the sizes file with plain arithmetic. The kit inv_1 is
# 0.65 + 1.00 um, and the mux's S pin gates pass_n and pass_p of its own sizes file.

proc plain_dict {path name} {
    set reader [interp create -safe]
    $reader eval [read_text $path]
    set value [$reader eval [list set $name]]
    interp delete $reader
    return $value
}

proc example_by_hand {} {
    set fits [plain_dict [file join $::sizing_root views fits tt_027C_1v80.tcl] fits]
    set w [dict get [plain_dict [file join $::sizing_cases $::cell.tcl] sizes] width]
    set mux [dict get [plain_dict [file join $::sizing_root views sizes zedet_sc_hd__tgmux2i_1.tcl] sizes] width]
    set tau [dict get $fits tau_ps]
    set inv [dict get $fits gate sky130_fd_sc_hd__inv_1 A]
    set sel [dict get $fits gate zedet_sc_hd__tgmux2i_1 S]
    set cinv [dict get $inv cin_fF]
    set gate [expr {$cinv / 1.65}]
    set pass [expr {[dict get $sel cin_fF] / ([dict get $mux pass_n] + [dict get $mux pass_p])}]
    set keep [expr {$gate * ([dict get $w keep_n] + [dict get $w keep_p])}]

    set cin1 [expr {$gate * ([dict get $w clk1_n] + [dict get $w clk1_p])}]
    set cin2 [expr {$gate * ([dict get $w clk2_n] + [dict get $w clk2_p])}]
    set cin3 [expr {$pass * ([dict get $w mux_n] + [dict get $w mux_p])}]
    set cin4 [expr {$gate * ([dict get $w out1_n] + [dict get $w out1_p])}]
    set cin5 [expr {$gate * ([dict get $w out2_n] + [dict get $w out2_p])}]
    set cout1 [expr {$cin2 + $pass * ([dict get $w mux_n] + [dict get $w mux_p] + [dict get $w tg_n] \
        + [dict get $w tg_p]) + $keep}]
    set cout2 [expr {$cin3 + $pass * ([dict get $w tg_n] + [dict get $w tg_p]) + $keep}]

    # CLK rise, Q fall: CKN falls, CKP rises, M falls, MN rises, Q falls
    set rows {}
    foreach cin [list $cin1 $cin2 $cin3 $cin4 $cin5] cout [list $cout1 $cout2 $cin4 $cin5 10.0] \
            fit [list $inv $inv $sel $inv $inv] edge {fall rise fall rise fall} {
        set h [expr {$cout / $cin}]
        set g [dict get $fit $edge g]
        set p [dict get $fit $edge p]
        lappend rows [list $edge $cin $cout $h $g $p [expr {$tau * ($g * $h + $p)}]]
    }
    return $rows
}

# Rows of the worked-example table as the writer prints them
proc example_printed {text} {
    set start [string first "\nWorked example\n" $text]
    set rows {}
    foreach line [lrange [split [string range $text $start end] \n] 0 40] {
        if {[regexp {^([1-5])\s{2,}\S+ \S+ \S+\s{2,}(rise|fall)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} \
                $line -> stage edge cin cout h g p d]} {
            lappend rows [list $edge $cin $cout $h $g $p $d]
        }
    }
    if {![regexp {The path sums to (\S+) ps, against (\S+) ps measured} [string range $text $start end] -> sum measured]} {
        error "the worked example prints no sum"
    }
    list $rows $sum $measured
}

set example_text [zedet::sizing::document [list [fixture_data]] {fixture sources} testcommit]

test sizing-example-table {every figure of the worked example agrees with plain arithmetic to its printed precision} -body {
    lassign [example_printed $example_text] printed
    set misses {}
    foreach row $printed hand [example_by_hand] {
        foreach name {edge cin cout h g p d} value $row expected $hand \
                tolerance {0 0.0006 0.0006 0.0006 0.0006 0.0006 0.06} {
            if {$name eq "edge"} {
                if {$value ne $expected} { lappend misses "$name $value, not $expected" }
            } elseif {abs($value - $expected) > $tolerance} {
                lappend misses "$name $value, not $expected"
            }
        }
    }
    list [llength $printed] $misses
} -result {5 {}}

test sizing-example-sum {the printed sum is the hand sum to 0.1 ps, and the measured figure is the fixture's 535.0 ps} -body {
    lassign [example_printed $example_text] printed sum measured
    set hand [tcl::mathop::+ {*}[lmap row [example_by_hand] {lindex $row end}]]
    list [expr {abs($sum - $hand) <= 0.06}] $measured
} -result {1 535.0}

test sizing-example-discriminates {swapping every edge or doubling every g moves the hand sum by far more than the tolerance} -body {
    set fits [plain_dict [file join $sizing_root views fits tt_027C_1v80.tcl] fits]
    set tau [dict get $fits tau_ps]
    set sum 0.0
    set swapped 0.0
    set doubled 0.0
    foreach row [example_by_hand] gate {inv inv mux inv inv} {
        lassign $row edge cin cout h g p d
        set other [expr {$edge eq "rise" ? "fall" : "rise"}]
        set pin [dict get {inv {sky130_fd_sc_hd__inv_1 A} mux {zedet_sc_hd__tgmux2i_1 S}} $gate]
        set fit [dict get $fits gate {*}$pin $other]
        set sum [expr {$sum + $d}]
        set swapped [expr {$swapped + $tau * ([dict get $fit g] * $h + [dict get $fit p])}]
        set doubled [expr {$doubled + $tau * (2 * $g * $h + $p)}]
    }
    list [expr {abs($swapped - $sum) > 5.0}] [expr {abs($doubled - $sum) > 5.0}]
} -result {1 1}

# Document

test sizing-document-first-line {the document's first line is an RST comment naming its generator and inputs} -body {
    lindex [split $example_text \n] 0
} -result {.. Generated by make sizing-doc (le/sizing_doc.tcl) from fixture, sources}

test sizing-document-reference {the hand-sized reference of 5b771d0 stands beside the fixture figures} -body {
    list [regexp -line {^tt_027C_1v80  rise  fall  534\.2 +535\.0 +\+0\.1$} $example_text] \
        [regexp -line {^ff_n40C_1v95  hold of a stored 0  240\.0 +178\.9$} $example_text]
} -result {1 1}

test sizing-document-no-nan {no figure in the document is NaN or infinite} -body {
    regexp -nocase {\m(nan|inf|-inf)\M} $example_text
} -result 0

test sizing-main-usage {the writer without its arguments prints its usage} -body {
    set code [catch {exec [info nameofexecutable] [file join $sizing_root le sizing_doc.tcl]} message]
    list $code $message
} -result {1 {usage: tclsh le/sizing_doc.tcl OUT SIZE_CORNER CORNERS CELL:TOPOLOGY ... [overlap:CELL ...]}}

# Select overlap

set overlap_cell zedet_sc_hd__detff_aoi_1
set overlap_cases [file join $sizing_cases overlap]

proc with_overlap_root {root script} {
    set saved $zedet::sizing::overlap_root
    set zedet::sizing::overlap_root $root
    set failed [catch {uplevel 1 $script} result]
    set zedet::sizing::overlap_root $saved
    if {$failed} { error $result }
    return $result
}

proc overlap_copy {name corner old new} {
    set folder [file join $::sizing_scratch $name $::overlap_cell]
    file mkdir $folder
    foreach each $::corners {
        file copy -force [file join $::overlap_cases $::overlap_cell $each.tcl] $folder
    }
    set path [file join $folder $corner.tcl]
    write_text $path [string map [list $old $new] [read_text $path]]
    return [file join $::sizing_scratch $name]
}

test sizing-overlap-read {the stored results give the least overlaps and the lowest higher select} -body {
    with_overlap_root $overlap_cases {
        set overlap [zedet::sizing::read_overlap $overlap_cell tt_027C_1v80]
        list [dict get $overlap least] [dict get $overlap floor_v]
    }
} -result {{rise 223.3 fall 119.5} 1.390}

test sizing-overlap-missing {a corner without results fails} -body {
    with_overlap_root [file join $sizing_scratch nowhere] {
        zedet::sizing::read_overlap $overlap_cell tt_027C_1v80
    }
} -returnCodes error -match glob -result {select-overlap results file */nowhere/zedet_sc_hd__detff_aoi_1/tt_027C_1v80.tcl does not exist}

test sizing-overlap-garbled {an overlap that is no number fails} -body {
    with_overlap_root [overlap_copy garbled_overlap tt_027C_1v80 {overlap_ps 119.51} {overlap_ps x119}] {
        zedet::sizing::read_overlap $overlap_cell tt_027C_1v80
    }
} -returnCodes error -match glob -result {*tt_027C_1v80.tcl at edge 2: overlap_ps is "x119", not a number}

test sizing-overlap-no-least {results without the least overlaps fail} -body {
    with_overlap_root [overlap_copy no_least ff_n40C_1v95 {dict set overlap least} {dict set overlap lowest}] {
        zedet::sizing::read_overlap $overlap_cell ff_n40C_1v95
    }
} -returnCodes error -match glob -result {select-overlap results * have no least}

test sizing-overlap-floor-lowest-last {the lowest higher select is found when a later edge has it} -body {
    with_overlap_root [overlap_copy floor_last tt_027C_1v80 {floor_v 1.390} {floor_v 1.391}] {
        dict get [zedet::sizing::read_overlap $overlap_cell tt_027C_1v80] floor_v
    }
} -result 1.391

test sizing-overlap-floor-lowest-first {the lowest higher select is found when the first edge has it} -body {
    with_overlap_root [overlap_copy floor_first tt_027C_1v80 {floor_v 1.645} {floor_v 1.300}] {
        dict get [zedet::sizing::read_overlap $overlap_cell tt_027C_1v80] floor_v
    }
} -result 1.300

test sizing-hand-crossing {a crossing between two samples is read by straight-line interpolation} -body {
    format %.5f [zedet::sizing::hand_crossing {4.257 0.89959 4.259 0.91553} 0.9]
} -result 4.25705

test sizing-hand-crossing-outside {samples that do not straddle VDD/2 fail} -body {
    zedet::sizing::hand_crossing {4.259 0.91553 4.261 0.93} 0.9
} -returnCodes error -result {the hand samples 4.259 0.91553 4.261 0.93 do not straddle 0.9 V}

test sizing-hand-agrees {the hand reading of the first rising edge at tt agrees with the bench} -body {
    with_overlap_root $overlap_cases {
        lassign [zedet::sizing::hand_overlap [dict create tt_027C_1v80 \
            [zedet::sizing::read_overlap $overlap_cell tt_027C_1v80]]] on off hand bench
        list [format %.2f $hand] $bench
    }
} -result {223.49 223.49}

test sizing-hand-disagrees {a bench figure 0.6 ps from the hand reading fails} -body {
    with_overlap_root [overlap_copy hand_off tt_027C_1v80 {overlap_ps 223.49} {overlap_ps 224.09}] {
        zedet::sizing::hand_overlap [dict create tt_027C_1v80 [zedet::sizing::read_overlap $overlap_cell tt_027C_1v80]]
    }
} -returnCodes error -result {the hand reading gives 223.49 ps of overlap at tt_027C_1v80 edge 1 and the bench 224.09 ps}

test sizing-hand-within {a bench figure 0.4 ps from the hand reading passes} -body {
    with_overlap_root [overlap_copy hand_near tt_027C_1v80 {overlap_ps 223.49} {overlap_ps 223.89}] {
        lindex [zedet::sizing::hand_overlap [dict create tt_027C_1v80 [zedet::sizing::read_overlap $overlap_cell tt_027C_1v80]]] 3
    }
} -result 223.89

test sizing-overlap-section {the section tabulates every corner} -body {
    with_overlap_root $overlap_cases {
        set lines [zedet::sizing::overlap_section $overlap_cell $corners]
        lsearch -all -inline -regexp $lines {^(ss|tt|ff)_}
    }
} -result {{ss_125C_1v60  484.9         268.3          1.364              308.8             794.1} {tt_027C_1v80  223.3         119.5          1.390              200.6             424.1} {ff_n40C_1v95  132.3         69.4           1.414              142.8             275.2}}

cleanupTests
