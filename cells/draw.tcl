# Magic batch driver: paints CELL from its layout script and sizes, writes GDS and LEF.
# Run from the repository root: CELL=name magic -dnull -noconsole -rcfile RC cells/draw.tcl
# SIZES=file paints from another sizes file and BUILD=folder writes elsewhere, for tests.

# Rules that only the row's tap cells satisfy
set tap_rules {nwell.4 LU.2 LU.3}

proc draw_main {} {
    set cell $::env(CELL)
    set sizes_file views/sizes/$cell.tcl
    if {[info exists ::env(SIZES)]} {
        set sizes_file $::env(SIZES)
    }
    set build [file normalize build]
    if {[info exists ::env(BUILD)]} {
        set build [file normalize $::env(BUILD)]
    }
    set script cells/layout/$cell.tcl
    foreach file [list $sizes_file $script] {
        if {![file exists $file]} {
            error "$file is missing"
        }
    }

    source cells/hd.tcl
    source cells/schematic.tcl
    set sizes [dict create]
    if {[catch {source $sizes_file} message]} {
        error "$sizes_file does not read: $message"
    }
    set ::sizes $sizes

    set root [pwd]
    file mkdir $build/mag $build/gds $build/lef
    file delete -force $build/mag/$cell.mag
    cd $build/mag
    drc off
    load $cell -silent
    cd $root
    uplevel #0 [list source $script]
    hd::set_bbox
    select top cell

    cd $build/mag
    save $cell
    cd $root
    gds write $build/gds/$cell.gds
    lef write $build/lef/$cell.lef
    hd::drop_obsolete_lef $build/lef/$cell.lef

    # Magic's own full-rule DRC, reported here as a first look; signoff judges
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    set others 0
    set report [open $build/mag/$cell.drc w]
    foreach {why boxes} [drc listall why] {
        puts $report "$why: [llength $boxes]"
        foreach box [lrange $boxes 0 4] { puts $report "    $box" }
        if {![regexp {\(([^)]+)\)$} $why - rule] || $rule ni $::tap_rules} {
            incr others [llength $boxes]
        }
    }
    close $report
    puts "draw: $cell Magic DRC errors: $count"
    puts "draw: $cell Magic DRC errors outside the tap rules: $others"
}

if {[catch draw_main message]} {
    puts stderr "draw: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
