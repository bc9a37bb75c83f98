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

test hd-contacts-too-narrow {no room below 0.29 um} -body {
    hd::contact_squares n 0.28
} -returnCodes error -match glob -result {*no room for a contact*}

cleanupTests
