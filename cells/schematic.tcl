# Schematic writer: a cell's SPICE subcircuit from its topology and sizes files.
# Every device and finger carries the model name Magic extracts for it, so LVS
# compares like with like. The layout scripts and the sizer call fold and
# devices from here, and all three then agree on finger counts and widths.

if {[info commands ::hd::get] eq ""} {
    source [file join [file dirname [file normalize [info script]]] hd.tcl]
}

namespace eval zedet::cells {
    variable models [dict create \
        nfet         sky130_fd_pr__nfet_01v8 \
        nfet_narrow  sky130_fd_pr__special_nfet_01v8 \
        pfet         sky130_fd_pr__pfet_01v8_hvt \
    ]
    variable bulk [dict create nfet VNB pfet VPB]
}

# Grid arithmetic, in whole grid steps

proc zedet::cells::grid_steps {width} {
    # The small offset keeps a width already on the grid (0.42 is 83.99999... steps) from
    # rounding up by one step.
    return [expr {int(ceil($width / [hd::get grid] - 1e-6))}]
}

proc zedet::cells::microns {steps} {
    return [format %.3f [expr {$steps * [hd::get grid]}]]
}

# Width as written in the netlist, with at least two decimals (0.42, 0.655, 1.00)
proc zedet::cells::short {width} {
    return [regsub {(\.\d\d)0$} [format %.3f $width] {\1}]
}

proc zedet::cells::check_type {type {name ""}} {
    variable bulk
    if {![dict exists $bulk $type]} {
        set who [expr {$name eq "" ? "" : "device $name: "}]
        error "${who}unknown device type \"$type\" (expected nfet or pfet)"
    }
}

# Model name Magic gives a standard-cell device of this type and width
proc zedet::cells::model {type width} {
    variable models
    check_type $type
    if {$type eq "pfet"} {
        return [dict get $models pfet]
    }
    if {[grid_steps $width] < [grid_steps [hd::get nfet_narrow]]} {
        return [dict get $models nfet_narrow]
    }
    return [dict get $models nfet]
}

# Fingers of one device: {count finger_width model}
proc zedet::cells::fold {type width {name ""}} {
    check_type $type $name
    set who [expr {$name eq "" ? "$type" : "device $name ($type)"}]
    if {![string is double -strict $width] || $width <= 0} {
        error "$who: width \"$width\" is not a positive number of um"
    }

    set steps [grid_steps $width]
    set minimum [grid_steps [hd::get ${type}_min]]
    set maximum [grid_steps [hd::get ${type}_max]]
    if {$steps < $minimum} {
        error "$who: width [microns $steps] um is below the template minimum [hd::get ${type}_min] um"
    }

    set count [expr {($steps + $maximum - 1) / $maximum}]
    set finger [expr {($steps + $count - 1) / $count}]

    # Splitting just past the maximum can leave fingers under the minimum (0.70 um in two is
    # 0.35), so each finger is raised to the minimum and the total grows.
    if {$finger < $minimum} {
        set finger $minimum
    }
    set finger [clear_narrow $type $finger]
    set finger_width [microns $finger]
    return [list $count $finger_width [model $type $finger_width]]
}

# An nfet finger strictly between nfet_min and nfet_narrow is raised to nfet_narrow. A probe drew
# one at 0.415 um, Magic extracted it as nfet_01v8, whose model starts at 0.42 um, and ngspice
# found no model for it, while 0.36 um extracts as special_nfet_01v8 and simulates.
proc zedet::cells::clear_narrow {type steps} {
    set minimum [grid_steps [hd::get nfet_min]]
    set narrow [grid_steps [hd::get nfet_narrow]]
    if {$type eq "nfet" && $steps > $minimum && $steps < $narrow} {
        return $narrow
    }
    return $steps
}

# Reading topology and sizes files

# Run a Tcl data file in a safe interpreter and return the named variable. A file
# that fails to read or run, or never sets the variable, is an error naming the file.
proc zedet::cells::read_data {kind path variable} {
    if {![file isfile $path]} {
        error "$kind file $path does not exist"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        error "cannot read $kind file $path: $message"
    }

    set child [interp create -safe]
    interp limit $child command -value 100000
    set failed [catch {$child eval $text} message]
    if {!$failed} {
        set failed [catch {$child eval [list set $variable]} value]
        if {$failed} {
            set message "it does not set \"$variable\""
        }
    }
    interp delete $child
    if {$failed} {
        error "$kind file $path is not valid: $message"
    }
    if {[catch {dict size $value}]} {
        error "$kind file $path is not valid: \"$variable\" is not a dict"
    }
    return $value
}

proc zedet::cells::require_keys {kind path data keys} {
    foreach key $keys {
        if {![dict exists $data $key]} {
            error "$kind file $path has no \"$key\" key"
        }
    }
}

proc zedet::cells::load_topology {path} {
    set topology [read_data topology $path topology]
    require_keys topology $path $topology {ports devices}
    set count [llength [dict get $topology devices]]
    if {$count == 0 || $count % 6 != 0} {
        error "topology file $path: devices must be six-word records (name type drain gate source size), found $count words"
    }
    return $topology
}

proc zedet::cells::load_sizes {path} {
    set sizes [read_data sizes $path sizes]
    require_keys sizes $path $sizes {status width}
    if {[catch {dict size [dict get $sizes width]}]} {
        error "sizes file $path: \"width\" is not a dict of size key and width"
    }
    return $sizes
}

# Device list with fingers. Each entry is a dict with name, device, type, drain,
# gate, source, bulk, model and width. An unfolded device keeps its own name and a
# folded one becomes NAME_f1, NAME_f2 and so on.
# Internal nets of two-device series stacks whose devices both fold into the same number of
# fingers: {net count}. Each finger pair of such a stack gets its own internal net, because the
# layout draws every finger pair as a stack of its own.
proc zedet::cells::split_stacks {topology sizes} {
    set widths [dict get $sizes width]
    set ports [expr {[dict exists $topology ports] ? [dict get $topology ports] : {}}]
    set gates {}
    set ends {}
    foreach {name type drain gate source key} [dict get $topology devices] {
        dict set gates $gate 1
        foreach net [list $drain $source] {
            dict lappend ends $net $name
        }
    }
    set counts {}
    foreach {name type drain gate source key} [dict get $topology devices] {
        if {[dict exists $widths $key]} {
            dict set counts $name [lindex [fold $type [dict get $widths $key] $name] 0]
        }
    }
    set split {}
    dict for {net names} $ends {
        if {$net in $ports || [dict exists $gates $net] || [llength $names] != 2} continue
        lassign $names first second
        if {$first eq $second || ![dict exists $counts $first] || ![dict exists $counts $second]} continue
        set count [dict get $counts $first]
        if {$count > 1 && $count == [dict get $counts $second]} {
            dict set split $net $count
        }
    }
    return $split
}

proc zedet::cells::devices {topology sizes} {
    variable bulk
    set widths [dict get $sizes width]
    set result {}
    set names {}
    set split [split_stacks $topology $sizes]
    foreach {name type drain gate source key} [dict get $topology devices] {
        check_type $type $name
        if {![dict exists $widths $key]} {
            error "device $name: the sizes have no width for size key \"$key\""
        }
        lassign [fold $type [dict get $widths $key] $name] count finger_width model

        set fingers [list $name]
        if {$count > 1} {
            set fingers {}
            for {set i 1} {$i <= $count} {incr i} {
                lappend fingers ${name}_f$i
            }
        }
        foreach finger $fingers {
            if {$finger in $names} {
                error "device name $finger is used twice"
            }
            lappend names $finger
            set ends [list $drain $source]
            if {$count > 1} {
                set ends [lmap net $ends {
                    expr {[dict exists $split $net] ? "${net}_f[llength [lsearch -all $names ${name}_f*]]" : $net}
                }]
            }
            lassign $ends finger_drain finger_source
            lappend result [dict create name $finger device $name type $type \
                drain $finger_drain gate $gate source $finger_source bulk [dict get $bulk $type] \
                model $model width $finger_width]
        }
    }
    return $result
}

# Fold report lines, one per folded device, as "fold NAME W -> N x FINGER = TOTAL", where
# TOTAL is the width drawn after every finger is rounded
proc zedet::cells::fold_notes {topology sizes} {
    set widths [dict get $sizes width]
    set notes {}
    foreach {name type drain gate source key} [dict get $topology devices] {
        set width [dict get $widths $key]
        lassign [fold $type $width $name] count finger_width
        if {$count > 1} {
            set asked [microns [grid_steps $width]]
            set total [microns [expr {$count * [grid_steps $finger_width]}]]
            lappend notes "fold $name [short $asked] -> $count x $finger_width = [short $total]"
        }
    }
    return $notes
}

# Subcircuit text of one cell
proc zedet::cells::netlist {cell topology sizes {header ""}} {
    set devices [devices $topology $sizes]
    set ports [dict get $topology ports]

    # every port reaches a device
    set nets {}
    foreach device $devices {
        foreach terminal {drain gate source bulk} {
            dict set nets [dict get $device $terminal] 1
        }
    }
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "port $port connects to no device"
        }
    }

    set lines {}
    if {$header ne ""} {
        lappend lines "* $header"
    }
    lappend lines ".subckt $cell [join $ports]"
    set length [short [hd::get gate_length]]
    foreach device $devices {
        set terminals [lmap terminal {drain gate source bulk} {dict get $device $terminal}]
        lappend lines "X[dict get $device name] [join $terminals] [dict get $device model]\
            w=[short [dict get $device width]] l=$length"
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# Write OUT for CELL and return the fold lines. The text is built in full and
# renamed into place, so a failure never leaves a partial netlist behind.
proc zedet::cells::write {cell topology_path sizes_path out} {
    set topology [load_topology $topology_path]
    set sizes [load_sizes $sizes_path]
    if {[catch {
        set header "Generated by cells/schematic.tcl from $topology_path and $sizes_path"
        set text [netlist $cell $topology $sizes $header]
        set notes [fold_notes $topology $sizes]
    } message]} {
        error "$cell ($topology_path, $sizes_path): $message"
    }

    file mkdir [file dirname $out]
    set partial $out.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $out
    return $notes
}

proc zedet::cells::main {arguments} {
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh cells/schematic.tcl CELL TOPOLOGY SIZES OUT"
        return 2
    }
    if {[catch {write {*}$arguments} result]} {
        puts stderr "schematic: $result"
        return 1
    }
    foreach line $result {
        puts $line
    }
    return 0
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    exit [zedet::cells::main $::argv]
}
