# sky130_fd_sc_hd template and painting procedures for Magic (sky130A tech)

namespace eval hd {
    variable here [file dirname [file normalize [info script]]]

    # Row template. Height, site, rails, wells and implant bands were measured
    # on the kit's sky130_fd_sc_hd__inv_1 layout; no kit shape is copied.
    variable rule [dict create \
        height        2.72 \
        site          0.46 \
        rail_width    0.48 \
        li_rail_width 0.17 \
        nwell_bottom  1.305 \
        nwell_top     2.91 \
        nwell_overhang 0.19 \
        nsdm_bottom   -0.19 \
        nsdm_top      1.015 \
        psdm_bottom   1.355 \
        psdm_top      2.91 \
        hvtp_bottom   1.25 \
        hvtp_top      2.72 \
        track_x0      0.23 \
        track_dx      0.46 \
        track_y0      0.17 \
        track_dy      0.34 \
        ndiff_bottom  0.235 \
        pdiff_top     2.485 \
        nfet_min      0.36 \
        pfet_min      0.42 \
        nfet_max      0.65 \
        pfet_max      1.00 \
        nfet_narrow   0.42 \
        pc_ndiff      0.19 \
        pc_pdiff      0.235 \
        gate_length   0.15 \
        poly_endcap   0.13 \
        diff_overhang 0.25 \
        licon         0.17 \
        licon_pitch   0.34 \
        diff_licon    0.04 \
        li_licon      0.08 \
        poly_licon    0.05 \
        mcon          0.17 \
        m1_mcon       0.03 \
        m1_mcon_end   0.06 \
        li_width      0.17 \
        m1_width      0.14 \
        grid          0.005 \
    ]

    # Rows: n below, p above, each named by its Magic device and diffusion types
    variable row [dict create \
        n {device scnmos    diff ndiff contact ndc} \
        p {device scpmoshvt diff pdiff contact pdc} \
    ]
}

proc hd::get {key} {
    variable rule
    return [dict get $rule $key]
}

# Grid arithmetic

proc hd::snap {value} {
    set grid [hd::get grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc hd::track_x {k} {
    return [hd::snap [expr {[hd::get track_x0] + $k * [hd::get track_dx]}]]
}

proc hd::track_y {k} {
    return [hd::snap [expr {[hd::get track_y0] + $k * [hd::get track_dy]}]]
}

proc hd::on_track {x y} {
    set kx [expr {([hd::snap $x] - [hd::get track_x0]) / [hd::get track_dx]}]
    set ky [expr {([hd::snap $y] - [hd::get track_y0]) / [hd::get track_dy]}]
    return [expr {abs($kx - round($kx)) < 1e-6 && abs($ky - round($ky)) < 1e-6}]
}

proc hd::cell_width {sites} {
    return [hd::snap [expr {$sites * [hd::get site]}]]
}

# Diffusion extent of a device of width w in a row
proc hd::diff_span {row w} {
    if {$row eq "n"} {
        set bottom [hd::get ndiff_bottom]
        return [list $bottom [hd::snap [expr {$bottom + $w}]]]
    }
    set top [hd::get pdiff_top]
    return [list [hd::snap [expr {$top - $w}]] $top]
}

# Contact squares of a diffusion contact column, as y pairs. The first square
# sits away from the rail so that the li1 strip clears the rail's li1 by 0.17.
proc hd::contact_squares {row w} {
    lassign [hd::diff_span $row $w] y0 y1
    set size [hd::get licon]
    set pitch [hd::get licon_pitch]
    set squares {}
    if {$row eq "n"} {
        set bottom [expr {$y0 + 0.11}]
        while {$bottom + $size <= $y1 - 0.06 + 1e-9} {
            lappend squares [list [hd::snap $bottom] [hd::snap [expr {$bottom + $size}]]]
            set bottom [expr {$bottom + $pitch}]
        }
    } else {
        set top [expr {$y1 - 0.10}]
        while {$top - $size >= $y0 + 0.06 - 1e-9} {
            lappend squares [list [hd::snap [expr {$top - $size}]] [hd::snap $top]]
            set top [expr {$top - $pitch}]
        }
    }
    if {$w < [hd::get [dict get {n nfet_min p pfet_min} $row]] - 1e-9} {
        error "hd: a $row device of width $w um is under the template minimum"
    }
    if {[llength $squares] == 0} {
        error "hd: a $row device of width $w um has no room for a contact"
    }
    return $squares
}

# Painting, in microns

proc hd::paint_rect {layer x1 y1 x2 y2} {
    box [hd::snap $x1]um [hd::snap $y1]um [hd::snap $x2]um [hd::snap $y2]um
    paint $layer
}

proc hd::erase_rect {layer x1 y1 x2 y2} {
    box [hd::snap $x1]um [hd::snap $y1]um [hd::snap $x2]um [hd::snap $y2]um
    erase $layer
}

proc hd::li {x1 y1 x2 y2} {
    hd::paint_rect locali $x1 $y1 $x2 $y2
}

proc hd::m1 {x1 y1 x2 y2} {
    hd::paint_rect metal1 $x1 $y1 $x2 $y2
}

proc hd::poly {x1 y1 x2 y2} {
    hd::paint_rect poly $x1 $y1 $x2 $y2
}

# li1 wire of minimum width along x or y, between two centre points
proc hd::li_wire {x1 y1 x2 y2} {
    set half [expr {[hd::get li_width] / 2.0}]
    hd::li [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# met1 wire along x or y; ends reach over an mcon pad at each end point
proc hd::m1_wire {x1 y1 x2 y2} {
    set half [expr {[hd::get m1_width] / 2.0}]
    hd::m1 [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# mcon with its met1 pad (0.06 past the cut along x, 0.03 along y) and li1 under it
proc hd::mcon {x y} {
    set half [expr {[hd::get mcon] / 2.0}]
    hd::li [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set ex [expr {$half + [hd::get m1_mcon_end]}]
    set ey [expr {$half + [hd::get m1_mcon]}]
    hd::m1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    hd::paint_rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Poly contact centred at (x, y): poly pad, licon and li1 pad. The li1 pad
# reaches 0.08 past the cut along y, so neighbours along x stay clear.
proc hd::pc {x y} {
    set half [expr {[hd::get licon] / 2.0}]
    set poly [expr {$half + [hd::get poly_licon]}]
    set poly_long [expr {$half + [hd::get li_licon]}]
    set li [expr {$half + [hd::get li_licon]}]
    hd::poly [expr {$x - $poly}] [expr {$y - $poly_long}] [expr {$x + $poly}] [expr {$y + $poly_long}]
    hd::li [expr {$x - $half}] [expr {$y - $li}] [expr {$x + $half}] [expr {$y + $li}]
    hd::paint_rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Diffusion strip of a row, from x1 to x2, for devices of width w
proc hd::strip {row x1 x2 w} {
    lassign [hd::diff_span $row $w] y0 y1
    hd::paint_rect [dict get $hd::row $row diff] $x1 $y0 $x2 $y1
}

# Transistor gate at x in a row. Poly runs from the rail-side endcap to y_inner,
# the end that faces the middle of the cell.
proc hd::gate {row x w y_inner} {
    lassign [hd::diff_span $row $w] y0 y1
    set half [expr {[hd::get gate_length] / 2.0}]
    set endcap [hd::get poly_endcap]
    if {$row eq "n"} {
        hd::poly [expr {$x - $half}] [expr {$y0 - $endcap}] [expr {$x + $half}] $y_inner
    } else {
        hd::poly [expr {$x - $half}] $y_inner [expr {$x + $half}] [expr {$y1 + $endcap}]
    }
    hd::paint_rect [dict get $hd::row $row device] [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Diffusion contact column at x with the li1 strip over it. Returns the li1
# strip's y extent.
proc hd::contact {row x w} {
    hd::slot_diff $row $x $w
    set half [expr {[hd::get licon] / 2.0}]
    set squares [hd::contact_squares $row $w]
    foreach pair $squares {
        lassign $pair y0 y1
        hd::paint_rect [dict get $hd::row $row contact] [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    }
    set ext [hd::get li_licon]
    set bottom [expr {[lindex $squares 0 0] - $ext}]
    set top [expr {[lindex $squares end 1] + $ext}]
    if {$row eq "p"} {
        set bottom [expr {[lindex $squares end 0] - $ext}]
        set top [expr {[lindex $squares 0 1] + $ext}]
    }
    hd::li [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    return [list [hd::snap $bottom] [hd::snap $top]]
}

# Contact tied to its row's rail by li1
proc hd::supply_contact {row x w} {
    lassign [hd::contact $row $x $w] bottom top
    set half [expr {[hd::get licon] / 2.0}]
    if {$row eq "n"} {
        hd::li [expr {$x - $half}] 0 [expr {$x + $half}] $top
    } else {
        hd::li [expr {$x - $half}] $bottom [expr {$x + $half}] [hd::get height]
    }
}

# Rails, wells and supply ports of a cell of the given width in sites. Ports
# are numbered in the order given, which is the schematic's port order.
proc hd::frame {sites ports} {
    variable port_order $ports
    # Standard-cell device types are locked in the tech file
    tech unlock scnfet
    tech unlock scpfethvt
    set width [hd::cell_width $sites]
    set height [hd::get height]
    set rail [expr {[hd::get rail_width] / 2.0}]
    set li_rail [expr {[hd::get li_rail_width] / 2.0}]
    set over [hd::get nwell_overhang]

    # wells
    hd::paint_rect nwell [expr {-$over}] [hd::get nwell_bottom] [expr {$width + $over}] [hd::get nwell_top]
    hd::paint_rect pwell 0.145 [expr {-$li_rail}] 0.315 $li_rail

    # rails, li1 under met1 with an mcon on every track
    foreach y [list 0 $height] name {VGND VPWR} {
        hd::m1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
        hd::li 0 [expr {$y - $li_rail}] $width [expr {$y + $li_rail}]
        for {set k 0} {$k < $sites} {incr k} {
            set x [hd::track_x $k]
            hd::paint_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }

    # supply ports
    set x [hd::track_x 0]
    hd::port_label VGND metal1 $x 0 inout ground
    hd::port_label VPWR metal1 $x $height inout power
    hd::port_label VNB pwell $x 0 inout ground
    hd::port_label VPB nwell $x $height inout power

    variable frame_width $width
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
}

# Abutment box and full-width implant bands, so that implants of abutting
# cells merge. Given in microns, because Magic scales a bare value by its
# magscale and the LEF and GDS then come out twice the size.
proc hd::set_bbox {} {
    variable frame_width
    set w $frame_width
    property FIXED_BBOX "0 0 ${w}um [hd::get height]um"
    foreach {hint layer} {MASKHINTS_NSDM nsdm MASKHINTS_PSDM psdm MASKHINTS_HVTP hvtp} {
        property $hint "0um [hd::get ${layer}_bottom]um ${w}um [hd::get ${layer}_top]um"
    }
}

# Port label, a 0.17 um square centred at (x, y) on the given layer
proc hd::port_label {name layer x y direction use} {
    variable port_order
    set index [lsearch -exact $port_order $name]
    if {$index < 0} {
        error "hd: $name is not a port of this cell"
    }
    box [hd::snap [expr {$x - 0.085}]]um [hd::snap [expr {$y - 0.085}]]um \
        [hd::snap [expr {$x + 0.085}]]um [hd::snap [expr {$y + 0.085}]]um
    label $name FreeSans 0.2 0 0 0 c $layer
    magic::port make [expr {$index + 1}]
    magic::port $name class $direction
    magic::port $name use $use
}

# Signal pin on li1, labelled on a track crossing
proc hd::pin {name x y direction} {
    if {![hd::on_track $x $y]} {
        error "hd: pin $name at ($x, $y) is not on a li1 track crossing"
    }
    set class [dict get {in input out output inout inout tristate tristate} $direction]
    hd::port_label $name locali $x $y $class signal
}

# Internal net label on li1, so benches can reach the net by name
proc hd::net_label {name x y} {
    box [hd::snap $x]um [hd::snap $y]um [hd::snap $x]um [hd::snap $y]um
    label $name FreeSans 0.1 0 0 0 c locali
}

# Column helpers. A cell is a row of slots (diffusion contacts) and gates at
# fixed x positions; each gate owns the diffusion from its left to its right slot.

# Device of width w at gate x between slots xl and xr. y_inner is where its
# poly ends towards the middle of the cell.
proc hd::device {row x w xl xr y_inner} {
    hd::strip $row $xl $xr $w
    hd::gate $row $x $w $y_inner
}

# Diffusion under a slot contact, at the narrower of the slot's devices
proc hd::slot_diff {row x w} {
    set reach [expr {[hd::get licon] / 2.0 + [hd::get diff_licon]}]
    hd::strip $row [expr {$x - $reach}] [expr {$x + $reach}] $w
}

# Slot contacted on both rows and joined by li1 from the n pad to the p pad
proc hd::wall {x wn wp} {
    lassign [hd::contact n $x $wn] nb nt
    lassign [hd::contact p $x $wp] pb pt
    set half [expr {[hd::get licon] / 2.0}]
    hd::li [expr {$x - $half}] $nb [expr {$x + $half}] $pt
}

# Slot tied to VGND below and VPWR above
proc hd::rail_slot {x wn wp} {
    hd::supply_contact n $x $wn
    hd::supply_contact p $x $wp
}

# A poly contact at y must clear the diffusion of its own gate, and one column
# takes one finger at most. Sizes that the column cannot take stop the script
# here rather than in DRC.
proc hd::check_pc {row w y} {
    set limit [hd::get [dict get {n nfet_max p pfet_max} $row]]
    if {$w > $limit + 1e-9} {
        error "hd: a $row device of width $w um is past the [format %.2f $limit] um single-finger limit and must be folded"
    }
    set half [expr {[hd::get licon] / 2.0}]
    lassign [hd::diff_span $row $w] y0 y1
    if {$row eq "n"} {
        set space [expr {$y - $half - $y1}]
        set need [hd::get pc_ndiff]
    } else {
        set space [expr {$y0 - $y - $half}]
        set need [hd::get pc_pdiff]
    }
    if {$space < $need - 1e-9} {
        error "hd: a $row device of width $w um leaves [format %.3f $space] um to the poly contact at y = $y, under the [format %.3f $need] um rule"
    }
}

# Unsplit gate: one poly from the n endcap to the p endcap, contacted at y
proc hd::gate_column {x xl xr wn wp y} {
    hd::check_pc n $wn $y
    hd::check_pc p $wp $y
    hd::device n $x $wn $xl $xr $y
    hd::device p $x $wp $xl $xr $y
    hd::pc $x $y
}

# Split gate: the p gate is contacted high and the n gate low
proc hd::split_column {x xl xr wn wp y_high y_low} {
    hd::check_pc n $wn $y_low
    hd::check_pc p $wp $y_high
    set reach [expr {[hd::get licon] / 2.0 + [hd::get li_licon]}]
    hd::device n $x $wn $xl $xr [expr {$y_low + $reach}]
    hd::device p $x $wp $xl $xr [expr {$y_high - $reach}]
    hd::pc $x $y_high
    hd::pc $x $y_low
}

# Horizontal met1 line at y from x1 to x2
proc hd::m1_line {y x1 x2} {
    hd::m1_wire $x1 $y $x2 $y
}

# Row engine. A layout script lists its columns from left to right (slots,
# gates and diffusion breaks); hd::row_place works out diffusion widths and
# poly contact heights from the device widths and packs every column as close
# to the previous ones as the spacing rules allow. hd::row_paint then paints
# the row, and lines, buses and pins are added on the placed columns.

namespace eval hd {
    # Spacing between shapes of different columns, by role. Diffusion pairs
    # apply only between separate strips.
    variable spacing [dict create \
        {li li} 0.17 {licon licon} 0.17 {poly poly} 0.21 {mcon mcon} 0.19 {m1 m1} 0.14 \
        {dlicon poly} 0.055 {poly dlicon} 0.055 \
        {plicon ndiff} 0.19 {ndiff plicon} 0.19 {plicon pdiff} 0.235 {pdiff plicon} 0.235 \
        {pad ndiff} 0.075 {ndiff pad} 0.075 {pad pdiff} 0.075 {pdiff pad} 0.075 \
        {ndiff ndiff} 0.27 {pdiff pdiff} 0.27 \
    ]
    # Clearance to the cell edge, half of each spacing
    variable margin [dict create li 0.085 licon 0.085 dlicon 0.085 plicon 0.085 \
        poly 0.105 pad 0.105 mcon 0.095 m1 0.07 ndiff 0.135 pdiff 0.135]
    # Two split poly contacts in one column need their centres this far apart,
    # because the n and p poly pads must keep the 0.21 um poly spacing.
    variable split_gap 0.54
    variable columns {}
}

# Poly contact heights that clear the diffusion under a column, for n and p
# diffusion of the given widths (0 where the row has none)
proc hd::pc_low {wn} {
    set half [expr {[hd::get licon] / 2.0}]
    return [hd::snap [expr {[hd::get ndiff_bottom] + $wn + [hd::get pc_ndiff] + $half}]]
}

proc hd::pc_high {wp} {
    set half [expr {[hd::get licon] / 2.0}]
    return [hd::snap [expr {[hd::get pdiff_top] - $wp - [hd::get pc_pdiff] - $half}]]
}

# True when one column can carry an n gate and a p gate with separate contacts
proc hd::split_fits {wn wp} {
    variable split_gap
    return [expr {[hd::pc_high $wp] - [hd::pc_low $wn] >= $split_gap - 1e-9}]
}

# Fingers of a device as the schematic writer folds it: {count width}
proc hd::fingers {type width name} {
    if {[info commands ::zedet::cells::fold] eq ""} {
        source [file join $hd::here schematic.tcl]
    }
    lassign [zedet::cells::fold $type $width $name] count finger
    set limit [hd::get ${type}_max]
    if {$finger > $limit + 1e-9} {
        error "hd: device $name finger of $finger um is past the $limit um single-finger limit"
    }
    return [list $count $finger]
}

# Column list

proc hd::row_clear {} {
    variable columns {}
    variable placed {}
    variable bridges {}
    variable pins {}
    variable pin_x [dict create]
}

proc hd::column_names {} {
    variable columns
    return [lmap column $columns {dict get $column name}]
}

proc hd::add_column {column} {
    variable columns
    if {[dict get $column name] in [hd::column_names]} {
        error "hd: column [dict get $column name] is listed twice"
    }
    lappend columns $column
}

# Slot: a diffusion contact column. n and p name the net contacted in each row;
# a row with no device beside the slot is left empty. Options: -taps {y ...}
# drops an mcon on the slot's li1 at each y; -short 1 keeps one contact per row
# so that li1 can cross the middle of the cell.
proc hd::col_slot {name n p args} {
    set column [dict create kind slot name $name n $n p $p taps {} short 0]
    foreach {option value} $args {
        dict set column [string trimleft $option -] $value
    }
    hd::add_column $column
}

# Gate: n and p are {device gate_net width} or empty. Options: -want y (the
# preferred contact height), -taps {y ...} (mcons on met1 lines), -stubs {y ...}
# (li1 reaching to y), the same with n_ or p_ in front for a split gate, -xoff
# (poly contact offset along x) and -bridge group (fingers joined by poly).
proc hd::col_gate {name n p args} {
    set column [dict create kind gate name $name n $n p $p want "" taps {} stubs {} \
        n_want "" p_want "" n_taps {} p_taps {} n_stubs {} p_stubs {} xoff 0 bridge ""]
    foreach {option value} $args {
        dict set column [string trimleft $option -] $value
    }
    if {$n eq "" && $p eq ""} {
        error "hd: gate column $name has no device"
    }
    hd::add_column $column
}

# One more met1 tap on a listed slot
proc hd::add_tap {name y} {
    variable columns
    set index [hd::column_index $name]
    set column [lindex $columns $index]
    dict lappend column taps $y
    lset columns $index $column
}

# Break in the diffusion of both rows
proc hd::col_break {name} {
    hd::add_column [dict create kind break name $name]
}

# Transmission-gate style column: separate n and p gates. When the two poly
# contacts do not fit between the diffusions, or -stagger 1 is given, the n and
# p gates go into two columns of their own with one contact each.
proc hd::col_tgate {name n p args} {
    set stagger 0
    set options {}
    foreach {option value} $args {
        if {$option eq "-stagger"} { set stagger $value } else { lappend options $option $value }
    }
    if {$n eq "" || $p eq ""} {
        hd::col_gate $name $n $p {*}$options
        return [list $name]
    }
    if {!$stagger && [hd::split_fits [lindex $n 2] [lindex $p 2]]} {
        hd::col_gate $name $n $p {*}$options
        return [list $name]
    }
    set for_n {}
    set for_p {}
    foreach {option value} $options {
        if {[string match -n_* $option]} {
            lappend for_n -[string range $option 3 end] $value
        } elseif {[string match -p_* $option]} {
            lappend for_p -[string range $option 3 end] $value
        } else {
            lappend for_n $option $value
            lappend for_p $option $value
        }
    }
    hd::col_gate ${name}_n $n "" {*}$for_n
    hd::col_gate ${name}_p "" $p {*}$for_p
    return [list ${name}_n ${name}_p]
}

# Placement

proc hd::column_index {name} {
    set index [lsearch -exact [hd::column_names] $name]
    if {$index < 0} {
        error "hd: no column named $name"
    }
    return $index
}

proc hd::col_x {name} {
    variable x
    return [dict get $x $name]
}

# Poly contact height of a gate column; row is n, p or both
proc hd::col_pc {name row} {
    variable pcs
    foreach pc [dict get $pcs $name] {
        if {[dict get $pc row] eq $row} {
            return [hd::snap [dict get $pc y]]
        }
    }
    error "hd: gate column $name has no $row poly contact"
}

proc hd::device_label {device} {
    lassign $device name net width
    return "$name ($width um)"
}

# Diffusion strips: every device runs from the nearest slot on its left to the
# nearest slot on its right, in its own row.
proc hd::row_strips {} {
    variable columns
    variable strips {}
    variable side [dict create]
    variable under [dict create]
    variable strip_id [dict create]
    set count [llength $columns]
    set parent [dict create]

    for {set index 0} {$index < $count} {incr index} {
        set column [lindex $columns $index]
        if {[dict get $column kind] ne "gate"} continue
        foreach row {n p} {
            set device [dict get $column $row]
            if {$device eq ""} continue
            set width [lindex $device 2]
            set ends {}
            foreach step {-1 1} {
                set other [expr {$index + $step}]
                while {$other >= 0 && $other < $count && [dict get [lindex $columns $other] kind] eq "gate"} {
                    incr other $step
                }
                if {$other < 0 || $other >= $count || [dict get [lindex $columns $other] kind] ne "slot"} {
                    error "hd: device [hd::device_label $device] in column [dict get $column name] has no slot on one side"
                }
                lappend ends $other
            }
            lassign $ends left right
            lappend strips [list $row $left $right $width [lindex $device 0] $index]
            foreach end [list $left $right] key {right left} {
                set known [expr {[dict exists $side $row,$end,$key] ? [dict get $side $row,$end,$key] : ""}]
                if {$known ne "" && abs($known - $width) > 1e-9} {
                    error "hd: devices meeting at column [dict get [lindex $columns $end] name] from one side differ in width ($known and $width um)"
                }
                dict set side $row,$end,$key $width
            }
            for {set between [expr {$left + 1}]} {$between < $right} {incr between} {
                set known [expr {[dict exists $under $row,$between] ? [dict get $under $row,$between] : ""}]
                if {$known ne "" && abs($known - $width) > 1e-9} {
                    error "hd: stacked devices at column [dict get [lindex $columns $between] name] differ in width ($known and $width um)"
                }
                dict set under $row,$between $width
            }
            # union of the two end slots
            set a [hd::find parent $row,$left]
            set b [hd::find parent $row,$right]
            if {$a ne $b} { dict set parent $a $b }
        }
    }
    foreach key [dict keys $side] {
        lassign [split $key ,] row index
        dict set strip_id $row,$index [hd::find parent $row,$index]
    }
    # a gate column takes the strip of the slot on its left
    foreach key [dict keys $under] {
        lassign [split $key ,] row index
        set other $index
        while {[dict get [lindex $columns $other] kind] eq "gate"} { incr other -1 }
        dict set strip_id $row,$index [hd::find parent $row,$other]
    }
}

proc hd::find {parent_var key} {
    upvar 1 $parent_var parent
    while {[dict exists $parent $key]} {
        set key [dict get $parent $key]
    }
    return $key
}

proc hd::side_width {row index key} {
    variable side
    if {[dict exists $side $row,$index,$key]} {
        return [dict get $side $row,$index,$key]
    }
    return ""
}

proc hd::under_width {row index} {
    variable under
    if {[dict exists $under $row,$index]} {
        return [dict get $under $row,$index]
    }
    return 0
}

# Contact width of a slot row: the narrower of the devices beside it
proc hd::slot_width {row index} {
    set widths {}
    foreach key {left right} {
        set width [hd::side_width $row $index $key]
        if {$width ne ""} { lappend widths $width }
    }
    if {[llength $widths] == 0} { return "" }
    return [tcl::mathfunc::min {*}$widths]
}

# Widest n and p devices in the gate columns next to a gate column, across
# one slot or stacked beside it
proc hd::neighbour_widths {index} {
    variable columns
    set wide_n 0
    set wide_p 0
    foreach step {-1 1} {
        set other [expr {$index + $step}]
        if {$other >= 0 && $other < [llength $columns] && [dict get [lindex $columns $other] kind] eq "slot"} {
            incr other $step
        }
        if {$other < 0 || $other >= [llength $columns]} continue
        if {[dict get [lindex $columns $other] kind] ne "gate"} continue
        set wide_n [expr {max($wide_n, [hd::under_width n $other])}]
        set wide_p [expr {max($wide_p, [hd::under_width p $other])}]
    }
    return [list $wide_n $wide_p]
}

# Poly contacts of every gate column: a list of dicts with row, y, xoff, net,
# taps and stubs. Bridged fingers share the first finger's contact.
proc hd::row_contacts {} {
    variable columns
    variable pcs [dict create]
    variable bridges [dict create]
    variable split_gap

    # bridge groups: the contact height must suit every finger
    set groups [dict create]
    set index 0
    foreach column $columns {
        if {[dict get $column kind] eq "gate" && [dict get $column bridge] ne ""} {
            dict lappend groups [dict get $column bridge] $index
        }
        incr index
    }

    set index 0
    foreach column $columns {
        set name [dict get $column name]
        if {[dict get $column kind] ne "gate"} { incr index; continue }
        set n [dict get $column n]
        set p [dict get $column p]
        set low [hd::pc_low [hd::under_width n $index]]
        set high [hd::pc_high [hd::under_width p $index]]
        # Contacts that also clear the diffusion of neighbouring gates let the
        # columns pack closer, so they are taken when they fit.
        lassign [hd::neighbour_widths $index] wide_n wide_p
        set soft_low [expr {max($low, [hd::pc_low $wide_n])}]
        set soft_high [expr {min($high, [hd::pc_high $wide_p])}]
        set xoff [dict get $column xoff]
        set list {}
        set joined [expr {$n ne "" && $p ne "" && [lindex $n 1] eq [lindex $p 1]}]
        set group [dict get $column bridge]

        if {$n ne "" && $p ne "" && !$joined} {
            if {$soft_high - $soft_low >= $split_gap - 1e-9} {
                set low $soft_low
                set high $soft_high
            } elseif {$high - $low < $split_gap - 1e-9} {
                error "hd: split gate $name cannot take [hd::device_label $n] and [hd::device_label $p]:\
                    its poly contacts at $low and $high um are under the $split_gap um apart they need"
            }
            foreach row {n p} y [list [hd::snap $low] [hd::snap $high]] {
                lappend list [dict create row $row y $y xoff $xoff net [lindex [dict get $column $row] 1] \
                    taps [dict get $column ${row}_taps] stubs [dict get $column ${row}_stubs]]
            }
        } else {
            set row [expr {$joined ? "both" : ($n ne "" ? "n" : "p")}]
            set net [lindex [expr {$n ne "" ? $n : $p}] 1]
            set want [dict get $column want]
            set taps [dict get $column taps]
            set stubs [dict get $column stubs]
            if {!$joined} {
                if {[dict get $column ${row}_want] ne ""} { set want [dict get $column ${row}_want] }
                lappend taps {*}[dict get $column ${row}_taps]
                lappend stubs {*}[dict get $column ${row}_stubs]
            }
            if {$want eq "" && [llength $taps]} { set want [lindex $taps 0] }
            if {$want eq "" && [llength $stubs]} { set want [lindex $stubs 0] }
            if {$want eq ""} { set want [hd::snap [expr {($low + $high) / 2.0}]] }
            if {$group ne ""} {
                foreach other [dict get $groups $group] {
                    set low [expr {max($low, [hd::pc_low [hd::under_width n $other]])}]
                    set high [expr {min($high, [hd::pc_high [hd::under_width p $other]])}]
                }
            }
            if {$high < $low - 1e-9} {
                set devices [lmap device [list $n $p] {expr {$device eq "" ? [continue] : [hd::device_label $device]}}]
                error "hd: gate $name has no room for a poly contact between [join $devices { and }]:\
                    n and p diffusion together are past [format %.3f [expr {[hd::pc_high 0] - [hd::pc_low 0]}]] um"
            }
            if {$group eq "" && $soft_low <= $soft_high} {
                set want [expr {min(max($want, $soft_low), $soft_high)}]
            }
            set y [hd::snap [expr {min(max($want, $low), $high)}]]
            if {$group ne "" && [lindex [dict get $groups $group] 0] != $index} {
                # a later finger: no contact of its own, joined by the bridge
                dict set bridges $group members [concat [dict get $bridges $group members] $index]
                dict set pcs $name {}
                incr index
                continue
            }
            if {$group ne ""} {
                dict set bridges $group [dict create y $y members [list $index]]
            }
            lappend list [dict create row $row y $y xoff $xoff net $net taps $taps stubs $stubs]
        }
        dict set pcs $name $list
        incr index
    }
}

# Shapes of one column in its own x, as {role x0 y0 x1 y1 tag} for spacing and
# {layer x0 y0 x1 y1} for painting. Tags name the net (li1, met1) or strip.
proc hd::column_shapes {index} {
    variable columns
    variable pcs
    variable strip_id
    variable bridges
    set column [lindex $columns $index]
    set shapes {}
    set paint {}
    set half [expr {[hd::get licon] / 2.0}]
    set reach [expr {$half + [hd::get diff_licon]}]
    set li_end [hd::get li_licon]

    if {[dict get $column kind] eq "slot"} {
        set ranges [dict create]
        foreach row {n p} {
            set net [dict get $column $row]
            set width [hd::slot_width $row $index]
            if {$width eq ""} continue
            if {$net eq ""} {
                error "hd: slot [dict get $column name] has $row diffusion but no net"
            }
            set id [dict get $strip_id $row,$index]
            set diff ${row}diff
            lassign [hd::diff_span $row $width] y0 y1
            lappend shapes [list $diff -$reach $y0 $reach $y1 $id]
            lappend paint [list [dict get $hd::row $row diff] -$reach $y0 $reach $y1]
            foreach key {left right} x0 [list -$reach 0] x1 [list 0 $reach] {
                set side [hd::side_width $row $index $key]
                if {$side eq ""} continue
                lassign [hd::diff_span $row $side] s0 s1
                lappend shapes [list $diff $x0 $s0 $x1 $s1 $id]
            }
            set squares [hd::contact_squares $row $width]
            if {[dict get $column short]} { set squares [lrange $squares 0 0] }
            foreach pair $squares {
                lassign $pair c0 c1
                lappend shapes [list dlicon -$half $c0 $half $c1 {}] [list licon -$half $c0 $half $c1 {}]
                lappend paint [list [dict get $hd::row $row contact] -$half $c0 $half $c1]
            }
            set bottom [expr {min([lindex $squares 0 0], [lindex $squares end 0]) - $li_end}]
            set top [expr {max([lindex $squares 0 1], [lindex $squares end 1]) + $li_end}]
            if {$net eq "VGND" && $row eq "n"} { set bottom 0 }
            if {$net eq "VPWR" && $row eq "p"} { set top [hd::get height] }
            dict set ranges $row [list $bottom $top $net]
        }
        # walls join the two rows; taps stretch the li1 of the row they serve
        set wall [expr {[dict exists $ranges n] && [dict exists $ranges p]
            && [dict get $column n] eq [dict get $column p]}]
        if {$wall} {
            dict set ranges n [list [lindex [dict get $ranges n] 0] [lindex [dict get $ranges p] 1] [dict get $column n]]
            dict unset ranges p
        }
        foreach y [dict get $column taps] {
            set row [expr {[dict exists $ranges p] && (![dict exists $ranges n] || $y > [hd::get height] / 2.0) ? "p" : "n"}]
            if {![dict exists $ranges $row]} {
                error "hd: slot [dict get $column name] has no contact for a tap at $y"
            }
            lassign [dict get $ranges $row] bottom top net
            dict set ranges $row [list [expr {min($bottom, $y - $half)}] [expr {max($top, $y + $half)}] $net]
            lassign [hd::tap_shapes 0 $y $net] more more_paint
            dict lappend hd::taps [dict get $column name] [list $y $net 0]
            lappend shapes {*}$more
            lappend paint {*}$more_paint
        }
        foreach row [dict keys $ranges] {
            lassign [dict get $ranges $row] bottom top net
            lappend shapes [list li -$half $bottom $half $top $net]
            lappend paint [list locali -$half $bottom $half $top]
        }
        return [list $shapes $paint]
    }

    if {[dict get $column kind] eq "break"} {
        return [list {} {}]
    }

    # gate column: poly, device areas and contacts
    set gate [expr {[hd::get gate_length] / 2.0}]
    set endcap [hd::get poly_endcap]
    set poly_bottom [expr {[hd::get ndiff_bottom] - $endcap}]
    set poly_top [expr {[hd::get pdiff_top] + $endcap}]
    set pad_x [expr {$half + [hd::get poly_licon]}]
    set pad_y [expr {$half + [hd::get li_licon]}]
    set n [dict get $column n]
    set p [dict get $column p]
    set list [dict get $pcs [dict get $column name]]
    set group [dict get $column bridge]
    set bridge_y [expr {$group ne "" ? [dict get $bridges $group y] : ""}]

    # Diffusion must run 0.25 um past a gate (poly.7), so each device claims
    # that much on both sides at its own width.
    set overhang [expr {$gate + [hd::get diff_overhang]}]
    foreach row {n p} {
        set width [hd::under_width $row $index]
        if {$width == 0} continue
        lassign [hd::diff_span $row $width] y0 y1
        set reach [expr {[dict get $column $row] ne "" ? $overhang : $gate}]
        lappend shapes [list ${row}diff -$reach $y0 $reach $y1 [dict get $strip_id $row,$index]]
    }
    set joined [expr {$n ne "" && $p ne "" && [lindex $n 1] eq [lindex $p 1]}]
    set spans {}
    if {$joined} {
        lappend spans [list $poly_bottom $poly_top]
    } else {
        foreach row {n p} {
            if {[dict get $column $row] eq ""} continue
            set y ""
            foreach pc $list { if {[dict get $pc row] eq $row} { set y [dict get $pc y] } }
            if {$y eq ""} { set y $bridge_y; set reach_y $gate } else { set reach_y $pad_y }
            if {$row eq "n"} {
                lappend spans [list $poly_bottom [expr {$y + $reach_y}]]
            } else {
                lappend spans [list [expr {$y - $reach_y}] $poly_top]
            }
        }
    }
    # poly over the field between the rows keeps clear of other diffusion
    set field_bottom [lindex [hd::diff_span n [hd::under_width n $index]] 1]
    set field_top [lindex [hd::diff_span p [hd::under_width p $index]] 0]
    foreach span $spans {
        lassign $span y0 y1
        lappend shapes [list poly -$gate $y0 $gate $y1 {}]
        lappend paint [list poly -$gate $y0 $gate $y1]
        set f0 [expr {max($y0, $field_bottom)}]
        set f1 [expr {min($y1, $field_top)}]
        if {$f1 > $f0} {
            set own [lmap row {n p} {
                expr {[dict exists $strip_id $row,$index] ? [dict get $strip_id $row,$index] : ""}
            }]
            lappend shapes [list pad -$gate $f0 $gate $f1 $own]
        }
    }
    foreach row {n p} {
        set device [dict get $column $row]
        if {$device eq ""} continue
        lassign [hd::diff_span $row [lindex $device 2]] y0 y1
        lappend paint [list [dict get $hd::row $row device] -$gate $y0 $gate $y1]
    }
    foreach pc $list {
        set y [dict get $pc y]
        set x [dict get $pc xoff]
        set net [dict get $pc net]
        lappend shapes [list plicon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] {}]
        lappend shapes [list licon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] {}]
        foreach role {poly pad} {
            lappend shapes [list $role [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}] {}]
        }
        lappend paint [list poly [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]]
        lappend paint [list pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        set bottom [expr {$y - $pad_y}]
        set top [expr {$y + $pad_y}]
        foreach target [concat [dict get $pc taps] [dict get $pc stubs]] {
            set bottom [expr {min($bottom, $target - $half)}]
            set top [expr {max($top, $target + $half)}]
        }
        lappend shapes [list li [expr {$x - $half}] $bottom [expr {$x + $half}] $top $net]
        lappend paint [list locali [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
        foreach target [dict get $pc taps] {
            lassign [hd::tap_shapes $x $target $net] more more_paint
            dict lappend hd::taps [dict get $column name] [list $target $net $x]
            lappend shapes {*}$more
            lappend paint {*}$more_paint
        }
    }
    return [list $shapes $paint]
}

# mcon on a met1 line at (x, y), with its li1 square and met1 pad
proc hd::tap_shapes {x y net} {
    set half [expr {[hd::get mcon] / 2.0}]
    set ex [expr {$half + [hd::get m1_mcon_end]}]
    set ey [expr {$half + [hd::get m1_mcon]}]
    set shapes [list \
        [list mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net] \
        [list m1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}] $net] \
    ]
    set paint [list \
        [list mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]] \
        [list metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]] \
    ]
    return [list $shapes $paint]
}

# Smallest x step from shape a (in a column at 0) to shape b that keeps the
# spacing of their roles; -inf when they need none.
proc hd::shape_step {a b} {
    variable spacing
    lassign $a role_a ax0 ay0 ax1 ay1 tag_a
    lassign $b role_b bx0 by0 bx1 by1 tag_b
    if {![dict exists $spacing [list $role_a $role_b]]} { return -inf }
    if {[string match *diff $role_a] && $tag_a eq $tag_b && [string match *diff $role_b]} { return -inf }
    # Gate poly over the field is clear of diffusion of its own strip that is
    # no wider than its own device.
    if {$role_a eq "pad" && [hd::own_diffusion $a $b]} { return -inf }
    if {$role_b eq "pad" && [hd::own_diffusion $b $a]} { return -inf }
    set space [dict get $spacing [list $role_a $role_b]]
    set gap [expr {max($by0 - $ay1, $ay0 - $by1)}]
    if {$gap >= $space - 1e-9} { return -inf }
    return [expr {$ax1 - $bx0 + $space}]
}

proc hd::own_diffusion {pad diff} {
    lassign $pad - - p0 - p1 own
    lassign $diff role - d0 - d1 id
    if {$role eq "ndiff"} {
        return [expr {[lindex $own 0] eq $id && $d1 <= $p0 + 1e-9}]
    }
    if {$role eq "pdiff"} {
        return [expr {[lindex $own 1] eq $id && $d0 >= $p1 - 1e-9}]
    }
    return 0
}

# Packs the columns left to right and returns the cell width in sites. A pin
# that finds no free track crossing pushes its column onto the next track and
# the row is packed again.
proc hd::row_place {} {
    variable pins
    variable push [dict create]
    variable taps
    hd::row_strips
    hd::row_contacts
    for {set pass 0} {$pass < 4} {incr pass} {
        set sites [hd::row_pack]
        hd::line_spans
        set missing ""
        foreach request $pins {
            lassign $request name net column y direction
            set at [hd::pin_spot $net [hd::col_x $column] $y]
            if {$at eq ""} {
                set missing $request
                set track [expr {ceil(([hd::col_x $column] + 0.001 - [hd::get track_x0]) / [hd::get track_dx])}]
                dict set push $column [hd::track_x [expr {int($track)}]]
                break
            }
            dict set hd::pin_x $name $at
        }
        if {$missing eq ""} {
            return $sites
        }
    }
    lassign $missing name net column y
    error "hd: pin $name finds no free track crossing near column $column at y = $y"
}

# Pin request: a pin on li1 for net, reached from a column's li1 at height y
proc hd::col_pin {name net column y direction} {
    variable pins
    lappend pins [list $name $net $column $y $direction]
}

proc hd::row_pack {} {
    variable columns
    variable margin
    variable push
    variable x [dict create]
    variable shapes [dict create]
    variable paints [dict create]
    variable sites
    variable taps [dict create]

    set count [llength $columns]
    set positions {}
    set right 0
    for {set index 0} {$index < $count} {incr index} {
        lassign [hd::column_shapes $index] own paint
        set name [dict get [lindex $columns $index] name]
        dict set shapes $name $own
        dict set paints $name $paint
        set at 0
        foreach shape $own {
            set at [expr {max($at, [dict get $margin [lindex $shape 0]] - [lindex $shape 1])}]
        }
        if {$index > 0} {
            set at [expr {max($at, [lindex $positions end] + [hd::get grid])}]
        }
        if {[dict exists $push $name]} {
            set at [expr {max($at, [dict get $push $name])}]
        }
        for {set other [expr {max(0, $index - 8)}]} {$other < $index} {incr other} {
            set base [lindex $positions $other]
            set other_name [dict get [lindex $columns $other] name]
            foreach a [dict get $shapes $other_name] {
                foreach b $own {
                    set step [hd::shape_step $a $b]
                    if {$step > -1e9} { set at [expr {max($at, $base + $step)}] }
                }
            }
        }
        set grid [hd::get grid]
        set at [format %.3f [expr {ceil($at / $grid - 1e-6) * $grid}]]
        lappend positions $at
        dict set x $name $at
        foreach shape $own {
            set right [expr {max($right, $at + [lindex $shape 3] + [dict get $margin [lindex $shape 0]])}]
        }
    }
    set sites [expr {int(ceil($right / [hd::get site] - 1e-6))}]

    # placed shapes, for the checks of lines, buses and pins
    variable placed {}
    foreach name [hd::column_names] {
        set at [dict get $x $name]
        foreach shape [dict get $shapes $name] {
            lassign $shape role x0 y0 x1 y1 tag
            if {$role in {li m1}} {
                lappend placed [list $role [expr {$at + $x0}] $y0 [expr {$at + $x1}] $y1 $tag]
            }
        }
    }
    return $sites
}

# Paints the placed row: diffusion strips, then every column, then bridges
proc hd::row_paint {} {
    variable columns
    variable strips
    variable paints
    variable bridges
    variable x
    set overhang [expr {[hd::get gate_length] / 2.0 + [hd::get diff_overhang]}]
    foreach strip $strips {
        lassign $strip row left right width device gate_index
        set at [dict get $x [dict get [lindex $columns $gate_index] name]]
        set x0 [expr {min([dict get $x [dict get [lindex $columns $left] name]], $at - $overhang)}]
        set x1 [expr {max([dict get $x [dict get [lindex $columns $right] name]], $at + $overhang)}]
        hd::strip $row $x0 $x1 $width
    }
    # contacts and gates over the diffusion, li1 and metal last
    foreach order {{ndiff pdiff ndc pdc} {poly scnmos scpmoshvt pc} {locali mcon metal1}} {
        foreach name [hd::column_names] {
            set at [dict get $x $name]
            foreach rect [dict get $paints $name] {
                lassign $rect layer x0 y0 x1 y1
                if {$layer ni $order} continue
                hd::paint_rect $layer [expr {$at + $x0}] $y0 [expr {$at + $x1}] $y1
            }
        }
    }
    set half [expr {[hd::get gate_length] / 2.0}]
    dict for {group bridge} $bridges {
        set members [dict get $bridge members]
        if {[llength $members] < 2} continue
        set names [lmap index $members {dict get [lindex $columns $index] name}]
        set x0 [expr {[dict get $x [lindex $names 0]] - $half}]
        set x1 [expr {[dict get $x [lindex $names end]] + $half}]
        set y [dict get $bridge y]
        hd::poly $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    }
}

# met1 lines: every net's taps at one height are joined from the first to the
# last. Nets sharing a height must leave the met1 spacing between them.
proc hd::line_spans {} {
    variable taps
    variable x
    variable lines [dict create]
    set found [dict create]
    dict for {name list} $taps {
        foreach tap $list {
            lassign $tap y net xoff
            dict lappend found $y [list $net [expr {[dict get $x $name] + $xoff}]]
        }
    }
    set pad [expr {[hd::get mcon] / 2.0 + [hd::get m1_mcon_end]}]
    set half [expr {[hd::get m1_width] / 2.0}]
    dict for {y list} $found {
        set spans [dict create]
        foreach tap $list {
            lassign $tap net at
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] x0 x1
                dict set spans $net [list [expr {min($x0, $at)}] [expr {max($x1, $at)}]]
            } else {
                dict set spans $net [list $at $at]
            }
        }
        set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0] [lindex $span 1]}]]
        for {set k 1} {$k < [llength $order]} {incr k} {
            lassign [lindex $order [expr {$k - 1}]] net_a a0 a1
            lassign [lindex $order $k] net_b b0 b1
            if {$b0 - $a1 < 2 * $pad + [hd::get m1_width] - 1e-9} {
                error "hd: nets $net_a and $net_b overlap on the met1 line at y = $y"
            }
        }
        dict set lines $y $order
        foreach item $order {
            lassign $item net x0 x1
            hd::note_shape m1 [expr {$x0 - $pad}] [expr {$y - $half}] [expr {$x1 + $pad}] [expr {$y + $half}] $net
        }
    }
}

proc hd::row_lines {} {
    variable lines
    dict for {y order} $lines {
        foreach item $order {
            lassign $item net x0 x1
            if {$x1 > $x0} { hd::m1_line $y $x0 $x1 }
        }
    }
}

proc hd::note_shape {role x0 y0 x1 y1 net} {
    variable placed
    lappend placed [list $role $x0 $y0 $x1 $y1 $net]
}

# First li1 shape of another net that a rectangle would come too close to, or ""
proc hd::li_clash {x0 y0 x1 y1 net} {
    variable placed
    set space [hd::get li_width]
    foreach shape $placed {
        lassign $shape role a0 b0 a1 b1 tag
        if {$role ne "li" || $tag eq $net} continue
        if {$a0 < $x1 + $space - 1e-9 && $x0 < $a1 + $space - 1e-9
                && $b0 < $y1 + $space - 1e-9 && $y0 < $b1 + $space - 1e-9} {
            return $shape
        }
    }
    return ""
}

# Horizontal li1 bus for net at y between two placed columns
proc hd::li_bus {net y from to} {
    set half [expr {[hd::get li_width] / 2.0}]
    set x0 [expr {min([hd::col_x $from], [hd::col_x $to]) - $half}]
    set x1 [expr {max([hd::col_x $from], [hd::col_x $to]) + $half}]
    set clash [hd::li_clash $x0 [expr {$y - $half}] $x1 [expr {$y + $half}] $net]
    if {$clash ne ""} {
        error "hd: the $net li1 bus at y = $y from $from to $to comes within 0.17 um of [lindex $clash 5] li1 at x = [format %.3f [lindex $clash 1]]"
    }
    hd::li $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    hd::note_shape li $x0 [expr {$y - $half}] $x1 [expr {$y + $half}] $net
}

# Track crossing nearest to a terminal at (x, y) that li1 can reach along y
# without coming near another net, and where the met1 band a router needs
# above the pin is free; "" when there is none.
proc hd::pin_spot {net x y} {
    set half [expr {[hd::get li_width] / 2.0}]
    set k0 [expr {int(round(($x - [hd::get track_x0]) / [hd::get track_dx]))}]
    foreach dk {0 -1 1 -2 2} {
        set pin_x [hd::track_x [expr {$k0 + $dk}]]
        if {$pin_x < [hd::get track_x0] - 1e-9} continue
        set x0 [expr {min($x, $pin_x) - $half}]
        set x1 [expr {max($x, $pin_x) + $half}]
        if {[hd::li_clash $x0 [expr {$y - $half}] $x1 [expr {$y + $half}] $net] ne ""} continue
        if {[hd::m1_near $pin_x $net]} continue
        return $pin_x
    }
    return ""
}

# Paints the pins found by hd::row_place
proc hd::row_pins {} {
    variable pins
    variable pin_x
    set half [expr {[hd::get li_width] / 2.0}]
    foreach request $pins {
        lassign $request name net column y direction
        set x [hd::col_x $column]
        set at [dict get $pin_x $name]
        hd::li_wire $x $y $at $y
        hd::note_shape li [expr {min($x, $at) - $half}] [expr {$y - $half}] [expr {max($x, $at) + $half}] [expr {$y + $half}] $net
        hd::pin $name $at $y $direction
    }
}

# met1 of another net over the band where a router drops its mcon on a pin
proc hd::m1_near {x net} {
    variable placed
    set reach [expr {[hd::get mcon] / 2.0 + [hd::get m1_mcon_end] + [hd::get m1_width]}]
    foreach shape $placed {
        lassign $shape role a0 b0 a1 b1 tag
        if {$role ne "m1" || $tag eq $net} continue
        if {$a0 < $x + $reach && $x - $reach < $a1 && $b0 < 1.58 && 1.03 < $b1} {
            return 1
        }
    }
    return 0
}

# Magic writes NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete and OpenROAD warns about
proc hd::drop_obsolete_lef {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines {^\s*NOWIREEXTENSIONATPIN\M}]
    set channel [open $path w]
    puts -nonewline $channel [join $kept \n]
    close $channel
}
