package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. cells hd.tcl]

test hd-track-x {li1 track columns} {
    list [hd::track_x 0] [hd::track_x 1] [hd::track_x 27]
} {0.230 0.690 12.650}

test hd-track-y {li1 track rows} {
    list [hd::track_y 0] [hd::track_y 4] [hd::track_y 7]
} {0.170 1.530 2.550}

test hd-on-track-yes {a crossing is on the grid} {
    hd::on_track 1.15 1.19
} 1

test hd-on-track-just-off {one grid step off a crossing is not on the grid} {
    list [hd::on_track 1.155 1.19] [hd::on_track 1.15 1.195]
} {0 0}

test hd-cell-width {whole sites} {
    list [hd::cell_width 3] [hd::cell_width 28]
} {1.380 12.880}

test hd-snap {0.005 um grid} {
    list [hd::snap 0.2324] [hd::snap 0.2326]
} {0.230 0.235}

test hd-contacts-n-min {one contact in a minimum nfet} {
    hd::contact_squares n 0.36
} {{0.345 0.515}}

test hd-contacts-p-wide {two contacts in a 1 um pfet} {
    hd::contact_squares p 1.00
} {{2.215 2.385} {1.875 2.045}}



test hd-pc-low-at-limit {a 0.36 um nfet clears a poly contact at 0.87 by exactly 0.19} -body {
    hd::check_pc n 0.36 0.87
} -result {}

test hd-pc-low-just-past {one grid step wider no longer clears it} -body {
    hd::check_pc n 0.365 0.87
} -returnCodes error -match glob -result {*0.185 um to the poly contact*0.190 um rule*}

test hd-pc-high-at-limit {a 0.42 um pfet clears a poly contact at 1.745 by exactly 0.235} -body {
    hd::check_pc p 0.42 1.745
} -result {}

test hd-pc-high-just-past {one grid step wider no longer clears it} -body {
    hd::check_pc p 0.425 1.745
} -returnCodes error -match glob -result {*0.230 um to the poly contact*0.235 um rule*}

test hd-under-minimum {a device under the template minimum is refused} -body {
    hd::contact_squares n 0.355
} -returnCodes error -match glob -result {*under the template minimum*}

test hd-pc-n-finger-at-limit {a 0.65 um nfet is one finger} -body {
    hd::check_pc n 0.65 1.16
} -result {}

test hd-pc-n-finger-just-past {a 0.655 um nfet must be folded} -body {
    hd::check_pc n 0.655 1.20
} -returnCodes error -match glob -result {*0.655 um is past the 0.65 um single-finger limit*}

test hd-pc-p-finger-at-limit {a 1.00 um pfet is one finger} -body {
    hd::check_pc p 1.00 1.165
} -result {}

test hd-pc-p-finger-just-past {a 1.005 um pfet must be folded} -body {
    hd::check_pc p 1.005 1.10
} -returnCodes error -match glob -result {*1.005 um is past the 1.00 um single-finger limit*}

# Fingers come from the schematic writer's fold
test hd-fingers-n {nfets fold just past 0.65 and 1.30 um} -body {
    lmap width {0.65 0.655 1.30 1.305} {hd::fingers nfet $width out2_n}
} -result {{1 0.650} {2 0.360} {2 0.650} {3 0.435}}

test hd-fingers-p {pfets fold just past 1.00 and 2.00 um} -body {
    lmap width {1.00 1.005 2.00 2.005} {hd::fingers pfet $width out2_p}
} -result {{1 1.000} {2 0.505} {2 1.000} {3 0.670}}

test hd-fingers-garbled {a width that is not a number is refused with the device named} -body {
    hd::fingers nfet 0.4x tgr_n
} -returnCodes error -match glob -result {device tgr_n (nfet): width "0.4x" is not a positive number*}

# Split columns: both contacts between the diffusions while wn + wp <= 1.115 um
test hd-split-at-limit {0.36 and 0.755 um still take two contacts in one column} -body {
    list [hd::split_fits 0.36 0.755] [hd::pc_low 0.36] [hd::pc_high 0.755]
} -result {1 0.870 1.410}

test hd-split-just-past {0.36 and 0.76 um no longer do} -body {
    hd::split_fits 0.36 0.76
} -result 0

# Row engine, run in plain Tcl with Magic's painting commands stubbed out
namespace eval row_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable painted {}
}
proc box {args} {}
proc paint {layer} {}
proc erase {layer} {}
proc label {args} {}
proc property {args} {}
proc tech {args} {}
namespace eval magic { proc port {args} {} }
source [file join $row_test::root cells schematic.tcl]

# Draws the flip-flop from a sizes file and returns its width in sites
proc row_test::draw {sizes_file {changes {}}} {
    variable root
    set sizes [zedet::cells::load_sizes [file join $root $sizes_file]]
    foreach {key width} $changes {
        dict set sizes width $key $width
    }
    set ::sizes $sizes
    set here [pwd]
    cd $root
    set failed [catch {uplevel #0 {source cells/layout/zedet_sc_hd__detff_tg_1.tcl}} message]
    cd $here
    if {$failed} { error $message }
    return $hd::sites
}

# Every finger in the drawn columns, as {name width}, sorted
proc row_test::drawn_fingers {} {
    set fingers {}
    foreach column $hd::columns {
        if {[dict get $column kind] ne "gate"} continue
        foreach row {n p} {
            set device [dict get $column $row]
            if {$device ne ""} { lappend fingers [list [lindex $device 0] [lindex $device 2]] }
        }
    }
    return [lsort $fingers]
}

proc row_test::schematic_fingers {sizes_file} {
    variable root
    set topology [zedet::cells::load_topology [file join $root cells topology detff_tg.tcl]]
    set sizes [zedet::cells::load_sizes [file join $root $sizes_file]]
    return [lsort [lmap device [zedet::cells::devices $topology $sizes] {
        list [dict get $device name] [dict get $device width]
    }]]
}

# Single-edge reference drawn by the same row engine

proc row_test::draw_ms {sizes_file {changes {}}} {
    variable root
    set sizes [zedet::cells::load_sizes [file join $root $sizes_file]]
    foreach {key width} $changes {
        dict set sizes width $key $width
    }
    set ::sizes $sizes
    set here [pwd]
    cd $root
    set failed [catch {uplevel #0 {source cells/layout/zedet_sc_hd__dff_ms_1.tcl}} message]
    cd $here
    if {$failed} { error $message }
    return $hd::sites
}

proc row_test::ms_fingers {sizes_file {changes {}}} {
    variable root
    set topology [zedet::cells::load_topology [file join $root cells topology dff_ms.tcl]]
    set sizes [zedet::cells::load_sizes [file join $root $sizes_file]]
    foreach {key width} $changes {
        dict set sizes width $key $width
    }
    return [lsort [lmap device [zedet::cells::devices $topology $sizes] {
        list [dict get $device name] [dict get $device width]
    }]]
}

test hd-ms-sized {the sized single-edge reference fits in 22 sites} -body {
    row_test::draw_ms views/sizes/zedet_sc_hd__dff_ms_1.tcl
} -result 22

test hd-ms-fingers {the sized single-edge reference draws every finger the schematic has} -body {
    row_test::draw_ms views/sizes/zedet_sc_hd__dff_ms_1.tcl
    expr {[row_test::drawn_fingers] eq [row_test::ms_fingers views/sizes/zedet_sc_hd__dff_ms_1.tcl]}
} -result 1

test hd-ms-first-drawing {the sizes of the first drawing, with the merge, slave and output folded, draw every finger} -body {
    set changes {clk2_n 0.36 clk2_p 0.555 fwdm_n 1.255 fwdm_p 1.64 tgs_n 1.075 tgs_p 1.255
        fwds_n 1.11 fwds_p 1.705 out_n 1.735 out_p 2.67}
    row_test::draw_ms views/sizes/zedet_sc_hd__dff_ms_1.tcl $changes
    expr {[row_test::drawn_fingers] eq [row_test::ms_fingers views/sizes/zedet_sc_hd__dff_ms_1.tcl $changes]}
} -result 1

test hd-ms-keep-p-just-past {a 1.005 um keeper pfet is refused} -body {
    row_test::draw_ms views/sizes/zedet_sc_hd__dff_ms_1.tcl {keep_p 1.005}
} -returnCodes error -match glob -result {hd: device fbm_pc (keep_p 1.005 um) is past the 1.00 um single-finger limit*}

test hd-ms-twice-the-limit {every key but the keepers draws at twice its single-finger limit} -body {
    set refused {}
    foreach key {clk1 clk2 in tgm fwdm tgs fwds out} {
        foreach {row width} {n 1.30 p 2.00} {
            if {[catch {row_test::draw_ms views/sizes/zedet_sc_hd__dff_ms_1.tcl [list ${key}_$row $width]}]} {
                lappend refused ${key}_$row
            }
        }
    }
    set refused
} -result {}

test hd-row-hand {the hand widths fit in 25 sites} -body {
    row_test::draw tests/cases/sizing/zedet_sc_hd__detff_tg_1.tcl
} -result 25

test hd-row-probe-fingers {the probe widths draw every finger the schematic has} -body {
    row_test::draw tests/cases/draw/probe_sizes.tcl
    expr {[row_test::drawn_fingers] eq [row_test::schematic_fingers tests/cases/draw/probe_sizes.tcl]}
} -result 1

test hd-row-wide-fingers {the wide widths fold as the schematic does} -body {
    row_test::draw tests/cases/draw/wide_sizes.tcl
    expr {[row_test::drawn_fingers] eq [row_test::schematic_fingers tests/cases/draw/wide_sizes.tcl]}
} -result 1

test hd-row-pins-on-tracks {pins land on track crossings with the probe widths} -body {
    row_test::draw tests/cases/draw/probe_sizes.tcl
    lmap name {CLK D Q} {hd::on_track [dict get $hd::pin_x $name] 1.19}
} -result {1 1 1}

test hd-row-keep-n-at-limit {a 0.65 um keeper nfet is drawn} -body {
    string is integer [row_test::draw views/sizes/zedet_sc_hd__detff_tg_1.tcl {keep_n 0.65}]
} -result 1

test hd-row-keep-n-just-past {a 0.655 um keeper nfet is refused with the device and limit named} -body {
    row_test::draw views/sizes/zedet_sc_hd__detff_tg_1.tcl {keep_n 0.655}
} -returnCodes error -result {hd: device fbr_nc (keep_n 0.655 um) is past the 0.65 um single-finger limit; the keeper is drawn in one finger}

test hd-row-keep-p-just-past {a 1.005 um keeper pfet is refused} -body {
    row_test::draw views/sizes/zedet_sc_hd__detff_tg_1.tcl {keep_p 1.005}
} -returnCodes error -match glob -result {hd: device fbr_pc (keep_p 1.005 um) is past the 1.00 um single-finger limit*}

test hd-row-mux-p-at-limit {a 1.00 um mux pfet is drawn} -body {
    string is integer [row_test::draw views/sizes/zedet_sc_hd__detff_tg_1.tcl {mux_p 1.00}]
} -result 1

test hd-row-mux-p-just-past {a 1.005 um mux pfet is refused} -body {
    row_test::draw views/sizes/zedet_sc_hd__detff_tg_1.tcl {mux_p 1.005}
} -returnCodes error -result {hd: device mr_p (mux_p 1.005 um) is past the 1.00 um single-finger limit; the mux is drawn in one finger}

test hd-row-twice-the-limit {every other key draws at twice its single-finger limit} -body {
    set refused {}
    foreach key {clk1 clk2 in tg fwd out1 out2} {
        foreach {row width} {n 1.30 p 2.00} {
            if {[catch {row_test::draw views/sizes/zedet_sc_hd__detff_tg_1.tcl [list ${key}_$row $width]} message]} {
                lappend refused ${key}_$row
            }
        }
    }
    set refused
} -result {}

test hd-row-twice-the-limit-together {all those keys at twice the limit draw in one cell} -body {
    set changes {}
    foreach key {clk1 clk2 in tg fwd out1 out2} {
        lappend changes ${key}_n 1.30 ${key}_p 2.00
    }
    string is integer [row_test::draw views/sizes/zedet_sc_hd__detff_tg_1.tcl $changes]
} -result 1

test hd-row-missing-key {a sizes dict without a key the layout needs is an error} -body {
    set sizes [dict create status initial width {clk1_n 0.36}]
    set ::sizes $sizes
    cd $row_test::root
    uplevel #0 {source cells/layout/zedet_sc_hd__detff_tg_1.tcl}
} -returnCodes error -result {hd: the sizes have no width for size key "clk2_n"}

# Engine checks on small rows
test hd-engine-split-too-wide {a split column that cannot take both contacts is refused with its devices named} -body {
    hd::row_clear
    hd::col_slot s1 A A
    hd::col_gate g1 {tg_n CKN 0.36} {tg_p CKP 0.76}
    hd::col_slot s2 B B
    hd::row_place
} -returnCodes error -match glob -result {hd: split gate g1 cannot take tg_n (0.36 um) and tg_p (0.76 um)*}

test hd-engine-split-at-limit {one step narrower, the split column is placed} -body {
    hd::row_clear
    hd::col_slot s1 A A
    hd::col_gate g1 {tg_n CKN 0.36} {tg_p CKP 0.755}
    hd::col_slot s2 B B
    list [hd::row_place] [hd::col_pc g1 n] [hd::col_pc g1 p]
} -result {3 0.870 1.410}

test hd-engine-stagger {col_tgate puts a too-wide pair into two columns} -body {
    hd::row_clear
    list [hd::col_tgate g1 {tg_n CKN 0.36} {tg_p CKP 0.755}] [hd::col_tgate g2 {tg_n CKN 0.36} {tg_p CKP 0.76}]
} -result {g1 {g2_n g2_p}}

test hd-engine-no-slot {a device with no slot on one side is refused} -body {
    hd::row_clear
    hd::col_slot s1 A A
    hd::col_gate g1 {in_n D 0.36} {in_p D 0.42}
    hd::row_place
} -returnCodes error -match glob -result {*in_n (0.36 um) in column g1 has no slot on one side}

test hd-engine-stack-widths {stacked devices of different widths are refused} -body {
    hd::row_clear
    hd::col_slot s1 A A
    hd::col_gate g1 {a_n X 0.36} {a_p X 0.42}
    hd::col_gate g2 {b_n Y 0.40} {b_p Y 0.42}
    hd::col_slot s2 VGND VPWR
    hd::row_place
} -returnCodes error -match glob -result {*differ in width*}

test hd-engine-line-overlap {two nets whose taps overlap on one met1 line are refused} -body {
    hd::row_clear
    hd::col_slot s1 A A -taps 1.145
    hd::col_gate g1 {a_n X 0.36} {a_p X 0.42} -taps 1.145
    hd::col_slot s2 A A -taps 1.145
    hd::row_place
} -returnCodes error -match glob -result {hd: nets * overlap on the met1 line at y = 1.145}

test hd-engine-bus-clash {a li1 bus that would touch another net is refused} -body {
    hd::row_clear
    hd::col_slot s1 A A
    hd::col_gate g1 {a_n X 0.36} {a_p X 0.42}
    hd::col_slot s2 B B
    hd::row_place
    hd::li_bus X 1.3 s1 s2
} -returnCodes error -match glob -result {hd: the X li1 bus at y = 1.3 from s1 to s2 comes within 0.17 um of * li1*}

test hd-engine-diffusion-gap {after a break the next strip keeps 0.27 um of field} -body {
    hd::row_clear
    hd::col_slot s1 VGND VPWR
    hd::col_gate g1 {a_n X 0.36} {a_p X 0.42}
    hd::col_slot s2 Y Y
    hd::col_break b1
    hd::col_slot s3 VGND VPWR
    hd::col_gate g2 {b_n Y 0.36} {b_p Y 0.42}
    hd::col_slot s4 Z Z
    hd::row_place
    expr {[hd::col_x s3] - [hd::col_x s2] >= 0.52 - 1e-9}
} -result 1

# Topology C, its NAND2 pair and AOI22

proc row_test::aoi_sizes {changes} {
    variable root
    set sizes [zedet::cells::load_sizes [file join $root views sizes zedet_sc_hd__detff_aoi_1.tcl]]
    foreach {key width} $changes {
        dict set sizes width $key $width
    }
    return $sizes
}

proc row_test::draw_aoi {{changes {}}} {
    variable root
    set ::sizes [aoi_sizes $changes]
    set here [pwd]
    cd $root
    set failed [catch {uplevel #0 {source cells/layout/zedet_sc_hd__detff_aoi_1.tcl}} message]
    cd $here
    if {$failed} { error $message }
    return $hd::sites
}

proc row_test::aoi_schematic_fingers {{changes {}}} {
    variable root
    set topology [zedet::cells::load_topology [file join $root cells topology detff_aoi.tcl]]
    return [lsort [lmap device [zedet::cells::devices $topology [aoi_sizes $changes]] {
        list [dict get $device name] [dict get $device width]
    }]]
}

# Columns of one part of the row, as {kind n p} with each device's gate net
proc row_test::part {first last} {
    set list {}
    set inside 0
    foreach column $hd::columns {
        if {[dict get $column name] eq $first} { set inside 1 }
        if {$inside} {
            if {[dict get $column kind] eq "slot"} {
                lappend list [list slot [dict get $column n] [dict get $column p]]
            } elseif {[dict get $column kind] eq "gate"} {
                lappend list [list gate [lindex [dict get $column n] 1] [lindex [dict get $column p] 1]]
            } else {
                lappend list break
            }
        }
        if {[dict get $column name] eq $last} break
    }
    return $list
}

test hd-row-aoi-sites {Topology C draws in 46 sites from its sizes} -body {
    row_test::draw_aoi
} -result 46

test hd-row-aoi-fingers {Topology C draws every finger its schematic has} -body {
    row_test::draw_aoi
    expr {[row_test::drawn_fingers] eq [row_test::aoi_schematic_fingers]}
} -result 1

test hd-nand2-columns {a NAND2 puts its b n device before the output wall and its b p device after it} -body {
    row_test::draw_aoi
    set names [hd::column_names]
    set first [lindex $names [expr {[lsearch -glob $names sr_nb.*] - 1}]]
    set last [lindex $names [expr {[lsearch -glob $names sr_pb.*] + 1}]]
    row_test::part $first $last
} -result {{slot VGND VPWR} {gate SELF {}} {slot sr_x VPWR} {gate CKN CKN} {slot SELR SELR} {gate {} SELF} {slot VGND VPWR}}

test hd-nand2-p-just-past {a 1.005 um select pfet is refused with the device named} -body {
    row_test::draw_aoi {sel_p 1.005}
} -returnCodes error -result {hd: device sr_pa (sel_p 1.005 um) is past the 1.00 um single-finger limit; the NAND2 is drawn in one finger}

test hd-nand2-p-at-limit {a 1.00 um select pfet is drawn} -body {
    string is integer [row_test::draw_aoi {sel_p 1.00}]
} -result 1

test hd-aoi-half-columns {the F half of the AOI22 pulls Y up through P with the select fingers bridged} -body {
    row_test::draw_aoi
    set names [hd::column_names]
    set first [lindex $names [expr {[lsearch -glob $names af_d.*] - 1}]]
    set gates [lsearch -all -inline -glob $names af_*]
    set last [lindex $names [expr {[lsearch $names [lindex $gates end]] + 1}]]
    list [row_test::part $first $last] \
        [lmap name [lsearch -all -inline -glob $names af_s.*] {dict get [lindex $hd::columns [hd::column_index $name]] bridge}]
} -result {{{slot VGND Y} {gate SFB SFB} {slot af_x_f1 P} {gate SELF SELF} {slot Y Y} {gate SELF SELF} {slot af_x_f2 P} {gate SFB SFB} {slot VGND Y}} {af_s af_s}}

test hd-aoi-half-one-finger {AOI22 devices narrow enough for one finger are refused, because the floorplan draws two} -body {
    row_test::draw_aoi {aoi_n 0.65}
} -returnCodes error -result {hd: AOI22 devices aoi_n fold into 1 fingers; this floorplan draws two}

test hd-aoi-half-three-fingers {AOI22 devices that fold into three fingers are refused} -body {
    row_test::draw_aoi {aoi_p 2.005}
} -returnCodes error -result {hd: AOI22 devices aoi_p fold into 3 fingers; this floorplan draws two}

test hd-aoi-half-two-finger-limit {AOI22 devices at twice their single-finger limit are drawn} -body {
    string is integer [row_test::draw_aoi {aoi_n 1.30 aoi_p 2.00}]
} -result 1

test hd-split-slot-taps {a split slot takes the low taps of its n net and the high taps of its p net} -body {
    row_test::draw_aoi
    set names [hd::column_names]
    set slot [lindex $names [expr {[lsearch -glob $names af_d.*] - 1}]]
    dict get [lindex $hd::columns [hd::column_index $slot]] taps
} -result 1.795

test hd-split-slot-rail {a split slot of VGND and VPWR is a rail slot that the next stage can share} -body {
    row_test::draw_aoi
    set names [hd::column_names]
    set slot [lindex $names [expr {[lsearch -glob $names sf_nb.*] - 1}]]
    list [dict get [lindex $hd::columns [hd::column_index $slot]] n] \
        [dict get [lindex $hd::columns [hd::column_index $slot]] p] \
        [dict get [lindex $hd::columns [expr {[hd::column_index $slot] - 1}]] kind]
} -result {VGND VPWR gate}

# Topology B and its clocked stacks

proc row_test::draw_c2mos {{changes {}}} {
    variable root
    set sizes [zedet::cells::load_sizes [file join $root views sizes zedet_sc_hd__detff_c2mos_1.tcl]]
    foreach {key width} $changes {
        dict set sizes width $key $width
    }
    set ::sizes $sizes
    set here [pwd]
    cd $root
    set failed [catch {uplevel #0 {source cells/layout/zedet_sc_hd__detff_c2mos_1.tcl}} message]
    cd $here
    if {$failed} { error $message }
    return $hd::sites
}

proc row_test::c2mos_schematic_fingers {{changes {}}} {
    variable root
    set topology [zedet::cells::load_topology [file join $root cells topology detff_c2mos.tcl]]
    set sizes [zedet::cells::load_sizes [file join $root views sizes zedet_sc_hd__detff_c2mos_1.tcl]]
    foreach {key width} $changes {
        dict set sizes width $key $width
    }
    return [lsort [lmap device [zedet::cells::devices $topology $sizes] {
        list [dict get $device name] [dict get $device width]
    }]]
}

test hd-row-c2mos-sites {Topology B draws in 36 sites from its sizes} -body {
    row_test::draw_c2mos
} -result 36

test hd-row-c2mos-fingers {Topology B draws every finger its schematic has} -body {
    row_test::draw_c2mos
    expr {[row_test::drawn_fingers] eq [row_test::c2mos_schematic_fingers]}
} -result 1

test hd-clocked-two-fingers {a latch stack of 1.30 um n devices folds into two drawn fingers} -body {
    set changes {lat_n 1.30 latck_n 1.30}
    row_test::draw_c2mos $changes
    expr {[row_test::drawn_fingers] eq [row_test::c2mos_schematic_fingers $changes]}
} -result 1

test hd-clocked-three-fingers {a latch stack of 1.305 um n devices would need three fingers and is refused} -body {
    row_test::draw_c2mos {lat_n 1.305 latck_n 1.305}
} -returnCodes error -result {hd: clocked stack lr folds its n devices into 3 fingers; two are drawn at most}

test hd-clocked-unequal-data-wider {a stack whose data device is wider than its clock device is refused} -body {
    row_test::draw_c2mos {lat_p 0.93 latck_p 0.905}
} -returnCodes error -match glob -result {hd: clocked stack lr has p devices of unequal width (0.93 and 0.905 um)}

test hd-clocked-unequal-clock-wider {a stack whose clock device is wider than its data device is refused} -body {
    row_test::draw_c2mos {lat_p 0.905 latck_p 0.93}
} -returnCodes error -match glob -result {hd: clocked stack lr has p devices of unequal width (0.905 and 0.93 um)}

test hd-clocked-missing-width {a stack with a size key missing from the sizes is refused} -body {
    set ::sizes [dict create width {keep_n 0.36 keep_p 0.42}]
    hd::row_clear
    set ::last ""
    clocked kr keep keepck SRB CKP CKN SR rail first {} {}
} -returnCodes error -result {hd: the sizes have no width for size key "keepck_n"}

# LEF clean-up

test hd-lef-obsolete-dropped {the obsolete NOWIREEXTENSIONATPIN line is dropped and every other line kept} -setup {
    set path [makeFile "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\nMACRO cell_a\nEND cell_a" lef_obsolete.lef]
} -body {
    hd::drop_obsolete_lef $path
    viewFile lef_obsolete.lef
} -result "VERSION 5.7 ;\nMACRO cell_a\nEND cell_a"

test hd-lef-clean-kept {a LEF without the line is written back unchanged} -setup {
    set path [makeFile "VERSION 5.7 ;\nMACRO cell_a\n  PROPERTY NOWIREEXTENSIONATPINX 1 ;\nEND cell_a" lef_clean.lef]
} -body {
    hd::drop_obsolete_lef $path
    viewFile lef_clean.lef
} -result "VERSION 5.7 ;\nMACRO cell_a\n  PROPERTY NOWIREEXTENSIONATPINX 1 ;\nEND cell_a"

test hd-lef-missing {a missing LEF is an error} -body {
    hd::drop_obsolete_lef [file join [temporaryDirectory] no_such.lef]
} -returnCodes error -match glob -result {couldn't open *no_such.lef*}

cleanupTests
