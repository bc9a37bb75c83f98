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

cleanupTests
