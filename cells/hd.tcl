# sky130_fd_sc_hd template and painting procedures for Magic (sky130A tech)

namespace eval hd {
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

# A poly contact at y must clear the diffusion of its own gate. Sizes that the
# column cannot take stop the script here rather than in DRC.
proc hd::check_pc {row w y} {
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
