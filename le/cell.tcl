# Cell sizing from the paths of a topology file, the fits and the leaf gates' own widths

package require Tcl 8.6

namespace eval zedet::le {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit_netlist {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}
    variable kit_liberty {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib}
    variable cell_path_keys {pin pin_wire merge load stages rule}
    variable cell_stage_keys {from to gate pin branch sets fixed}
    variable load_kinds {gate pass fF wire}
    variable edges {mean rise fall}
}
if {[info commands ::zedet::le::size] eq ""} {
    source [file join $zedet::le::root le le.tcl]
}
if {[info commands ::zedet::cells::fold] eq ""} {
    source [file join $zedet::le::root cells schematic.tcl]
}

proc zedet::le::expand {path} {
    if {[string first {$PDK_ROOT} $path] >= 0} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, so $path cannot be found"
        }
        set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $path]
    }
    return $path
}

proc zedet::le::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Leaf gates
# A leaf is a list of devices, each a dict of key, type, gate and width. For a kit cell the key
# is the instance name in the kit's netlist, and for our own cells it is the size key.

proc zedet::le::kit_leaf {netlist gate} {
    set text [read_text $netlist "kit netlist"]
    set start [string first "\n.subckt $gate " "\n$text"]
    if {$start < 0} {
        error "kit netlist $netlist has no subcircuit $gate"
    }
    set devices {}
    foreach line [lrange [split [string range $text $start end] \n] 1 end] {
        set line [string trim $line]
        if {[string match -nocase .ends* $line]} {
            break
        }
        if {![string match X* $line]} {
            continue
        }
        lassign $line name drain net source bulk model
        if {![regexp {\mw=([0-9.eE+-]+)u\M} $line all number] || ![string is double -strict $number]} {
            error "kit netlist $netlist: $gate device $name has no width that can be read"
        }
        switch -glob -- $model {
            *nfet* { set type nfet }
            *pfet* { set type pfet }
            default { error "kit netlist $netlist: $gate device $name is neither nfet nor pfet ($model)" }
        }
        # The kit writes widths as w=650000u under a 1e-6 scale, so 650000u is 0.65 um.
        lappend devices [dict create key $name type $type gate $net width [expr {$number * 1e-6}]]
    }
    if {[llength $devices] == 0} {
        error "kit netlist $netlist: $gate has no devices"
    }
    return $devices
}

proc zedet::le::own_leaf {topology sizes} {
    set widths [dict get $sizes width]
    set devices {}
    foreach {name type drain gate source key} [dict get $topology devices] {
        if {![dict exists $widths $key]} {
            error "leaf device $name: the sizes have no width for size key \"$key\""
        }
        lappend devices [dict create key $key type $type gate $gate width [dict get $widths $key]]
    }
    return $devices
}

# Every leaf named by the topology's stages and gate loads, read from the kit's netlist or from
# our own topology and sizes files. Returns the leaves and the files read.
proc zedet::le::read_leaves {topology} {
    variable root
    variable kit_netlist
    set gates {}
    dict for {name path} [dict get $topology paths] {
        foreach stage [dict get $path stages] {
            lappend gates [dict get $stage gate]
        }
    }
    dict for {kind pin} [dict get $topology gate_loads] {
        lappend gates [lindex $pin 0]
    }
    set leaves {}
    set files {}
    foreach gate [lsort -unique $gates] {
        if {[string match sky130_fd_sc_hd__* $gate]} {
            dict set leaves $gate [kit_leaf [expand $kit_netlist] $gate]
            lappend files $kit_netlist
        } elseif {[regexp {^zedet_sc_hd__(.+)_[0-9]+$} $gate all name]} {
            set topology_file cells/topology/$name.tcl
            set sizes_file views/sizes/$gate.tcl
            set leaf_topology [zedet::cells::load_topology [file join $root $topology_file]]
            set leaf_sizes [zedet::cells::load_sizes [file join $root $sizes_file]]
            dict set leaves $gate [own_leaf $leaf_topology $leaf_sizes]
            lappend files $topology_file $sizes_file
        } else {
            error "leaf gate $gate is neither a kit cell nor one of ours"
        }
    }
    list $leaves [lsort -unique $files]
}

proc zedet::le::leaf_width {leaves gate key} {
    foreach device [dict get $leaves $gate] {
        if {[dict get $device key] eq $key} {
            return [dict get $device width]
        }
    }
    error "leaf $gate has no device or size key \"$key\""
}

proc zedet::le::leaf_pin_width {leaves gate pin} {
    set total 0.0
    foreach device [dict get $leaves $gate] {
        if {[dict get $device gate] eq $pin} {
            set total [expr {$total + [dict get $device width]}]
        }
    }
    if {$total <= 0} {
        error "leaf $gate has no device gated by pin $pin"
    }
    return $total
}

# Fits

proc zedet::le::fit {fits gate pin} {
    if {![dict exists $fits gate $gate $pin]} {
        set corner [expr {[dict exists $fits corner] ? [dict get $fits corner] : "?"}]
        error "the fits at $corner have no $gate pin $pin"
    }
    set fit [dict get $fits gate $gate $pin]
    foreach key {g p cin_fF} {
        if {![dict exists $fit $key] || ![string is double -strict [dict get $fit $key]]} {
            error "the fit of $gate pin $pin has no number for $key"
        }
    }
    return $fit
}

proc zedet::le::corner_figure {fits key} {
    if {![dict exists $fits $key] || ![string is double -strict [dict get $fits $key]]
            || [dict get $fits $key] <= 0} {
        error "the fits have no $key above zero"
    }
    dict get $fits $key
}

proc zedet::le::read_fits {path} {
    set fits [zedet::cells::read_data fits $path fits]
    foreach key {corner tau_ps cin_inv_fF gate} {
        if {![dict exists $fits $key]} {
            error "fits file $path has no \"$key\" key"
        }
    }
    return $fits
}

# Liberty
# The pin's own capacitance attribute, in fF. Only the cell's and pin's own levels are searched,
# so the rise and fall figures and any nested group are never taken for it.

proc zedet::le::group_end {text open} {
    set depth 0
    set length [string length $text]
    for {set i $open} {$i < $length} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $i
                }
            }
        }
    }
    return -1
}

proc zedet::le::top_level {body} {
    set flat ""
    set depth 0
    foreach char [split $body ""] {
        if {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
        } elseif {$depth == 0} {
            append flat $char
        }
    }
    return $flat
}

# Body of the group KIND (NAME) that opens at brace depth depth of text
proc zedet::le::find_group {text kind name depth where} {
    set pattern "(?:^|\[\\s;\}\])$kind\\s*\\(\\s*\"?[string map {. \.} $name]\"?\\s*\\)\\s*\\\{"
    set start 0
    while {[regexp -indices -start $start -- $pattern $text match]} {
        set open [lindex $match 1]
        set before [string range $text 0 [lindex $match 0]]
        if {[regexp -all "\\\{" $before] - [regexp -all "\\\}" $before] == $depth} {
            set close [group_end $text $open]
            if {$close < 0} {
                error "$where: the $kind group $name is not closed"
            }
            return [string range $text [expr {$open + 1}] [expr {$close - 1}]]
        }
        set start [expr {$open + 1}]
    }
    error "$where has no $kind $name"
}

proc zedet::le::liberty_pin_cap {path cell pin} {
    set where "Liberty $path"
    set text [read_text $path Liberty]
    set head $text
    if {[regexp -indices {\mcell\s*\(} $text first]} {
        set head [string range $text 0 [lindex $first 0]]
    }
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(ff|pf)"?\s*\)} $head all scale unit]
            || ![string is double -strict $scale]} {
        error "$where gives no capacitive_load_unit in ff or pf"
    }
    set body [find_group $text cell $cell 1 $where]
    set body [find_group $body pin $pin 0 "$where, cell $cell"]
    if {![regexp {(?:^|[\s;])capacitance\s*:\s*([0-9.eE+-]+)\s*;} [top_level $body] all value]
            || ![string is double -strict $value]} {
        error "$where, cell $cell, pin $pin has no capacitance"
    }
    expr {$value * $scale * ($unit eq "pf" ? 1000.0 : 1.0)}
}

# Topology paths

proc zedet::le::parse_load {entry where topology_keys} {
    variable load_kinds
    if {[catch {llength $entry} length] || $length != 2} {
        error "$where: load \"$entry\" is not a kind and a value"
    }
    lassign $entry kind value
    if {$kind ni $load_kinds} {
        error "$where: load kind \"$kind\" is not one of [join $load_kinds {, }]"
    }
    if {$kind in {fF wire}} {
        if {![string is double -strict $value] || $value < 0} {
            error "$where: load of \"$value\" fF is not a number of at least zero"
        }
    } elseif {$value ni $topology_keys} {
        error "$where: load $kind \"$value\" is no size key of the topology"
    }
    return [list $kind $value]
}

proc zedet::le::size_keys {topology} {
    set keys {}
    foreach {name type drain gate source key} [dict get $topology devices] {
        if {[dict exists $keys $key] && [dict get $keys $key] ne $type} {
            error "size key $key is used by both nfets and pfets"
        }
        dict set keys $key $type
    }
    return $keys
}

# Checks the paths against the devices and returns them with defaults filled in. Every gate on a
# stage's output node must be the next stage's input or a listed load, once each.
proc zedet::le::check_paths {topology} {
    variable cell_path_keys
    variable cell_stage_keys
    foreach key {paths gate_loads} {
        if {![dict exists $topology $key]} {
            error "the topology has no \"$key\" key"
        }
    }
    set types [size_keys $topology]
    set keys [dict keys $types]
    set inputs [expr {[dict exists $topology inputs] ? [dict get $topology inputs] : {}}]
    set minimum [expr {[dict exists $topology minimum] ? [dict get $topology minimum] : {}}]
    if {[catch {dict size [dict get $topology paths]}] || [dict size [dict get $topology paths]] == 0} {
        error "the topology lists no paths"
    }

    set checked {}
    set owner {}
    foreach key $minimum {
        if {$key ni $keys} {
            error "minimum names \"$key\", which is no size key of the topology"
        }
        dict set owner $key minimum
    }
    dict for {name path} [dict get $topology paths] {
        set where "path $name"
        if {[catch {dict size $path}]} {
            error "$where is not a dict of keys and values"
        }
        foreach key [dict keys $path] {
            if {$key ni $cell_path_keys} {
                error "$where has unknown key \"$key\" (known: [join $cell_path_keys {, }])"
            }
        }
        foreach key {pin load stages} {
            if {![dict exists $path $key]} {
                error "$where has no $key"
            }
        }
        set pin [dict get $path pin]
        if {$pin ni $inputs} {
            error "$where: pin $pin is not an input of the topology"
        }
        set stages [dict get $path stages]
        if {[catch {llength $stages} count] || $count == 0} {
            error "$where lists no stages"
        }
        set merge 0
        if {[dict exists $path merge]} {
            set merge [dict get $path merge]
            if {![string is integer -strict $merge] || $merge < 1 || $merge > $count} {
                error "$where: merge \"$merge\" is not a stage number from 1 to $count"
            }
        }
        set load {}
        foreach entry [dict get $path load] {
            lappend load [parse_load $entry "$where" $keys]
        }

        set parsed {}
        set from $pin
        set index 0
        foreach stage $stages {
            incr index
            set at "$where, stage $index"
            if {[catch {dict size $stage} size] || [llength $stage] != 2 * $size} {
                error "$at is not a list of keys and values"
            }
            foreach key [dict keys $stage] {
                if {$key ni $cell_stage_keys} {
                    error "$at has unknown key \"$key\" (known: [join $cell_stage_keys {, }])"
                }
            }
            foreach key {from to gate pin sets} {
                if {![dict exists $stage $key]} {
                    error "$at has no $key"
                }
            }
            if {[dict get $stage from] ne $from} {
                error "$at starts at [dict get $stage from], not at $from"
            }
            set from [dict get $stage to]
            set branch [expr {[dict exists $stage branch] ? [dict get $stage branch] : 1}]
            if {![string is double -strict $branch] || $branch < 1} {
                error "$at: branch \"$branch\" is not a number of at least 1"
            }
            set sets [dict get $stage sets]
            if {[catch {dict size $sets}] || [dict size $sets] == 0} {
                error "$at sets no size keys"
            }
            dict for {key leaf_key} $sets {
                if {$key ni $keys} {
                    error "$at sets \"$key\", which is no size key of the topology"
                }
                if {[dict exists $owner $key]} {
                    error "size key $key is set by both $at and [dict get $owner $key]"
                }
                dict set owner $key $at
            }
            set fixed {}
            if {[dict exists $stage fixed]} {
                foreach entry [dict get $stage fixed] {
                    lappend fixed [parse_load $entry $at $keys]
                }
            }
            set input {}
            foreach {device type drain gate source key} [dict get $topology devices] {
                if {$gate eq [dict get $stage from] && [dict exists $sets $key]} {
                    lappend input $device
                }
            }
            if {[llength $input] == 0} {
                error "$at: no device of its size keys is gated by [dict get $stage from]"
            }
            lappend parsed [dict create from [dict get $stage from] to [dict get $stage to] \
                gate [dict get $stage gate] pin [dict get $stage pin] branch [expr {double($branch)}] \
                sets $sets fixed $fixed input $input]
        }

        # node accounting
        for {set i 0} {$i < $count} {incr i} {
            set stage [lindex $parsed $i]
            set node [dict get $stage to]
            set listed [dict get $stage fixed]
            set next {}
            if {$i + 1 < $count} {
                set next [dict get [lindex $parsed [expr {$i + 1}]] sets]
            } else {
                lappend listed {*}$load
            }
            set wanted {}
            foreach entry $listed {
                lassign $entry kind key
                if {$kind ni {fF wire}} {
                    dict incr wanted $key
                }
            }
            foreach {device type drain gate source key} [dict get $topology devices] {
                if {$gate ne $node || [dict exists $next $key]} {
                    continue
                }
                if {![dict exists $wanted $key] || [dict get $wanted $key] == 0} {
                    error "$where, stage [expr {$i + 1}]: device $device ($key) on $node is neither\
                        the next stage's input nor a listed load"
                }
                dict incr wanted $key -1
            }
            dict for {key left} $wanted {
                if {$left > 0} {
                    error "$where, stage [expr {$i + 1}]: $node has a listed load of $key that no\
                        device gated by $node accounts for"
                }
            }
        }
        set rule equal_effort
        if {[dict exists $path rule]} {
            set rule [dict get $path rule]
            if {$rule ni $zedet::le::rules} {
                error "$where: rule \"$rule\" is not one of [join $zedet::le::rules {, }]"
            }
        }
        set pin_wire 0.0
        if {[dict exists $path pin_wire]} {
            set pin_wire [dict get $path pin_wire]
            if {![string is double -strict $pin_wire] || $pin_wire < 0} {
                error "$where: pin_wire \"$pin_wire\" is not a number of fF of at least zero"
            }
        }
        dict set checked $name [dict create pin $pin pin_wire $pin_wire merge $merge load $load \
            stages $parsed rule $rule]
    }

    foreach key $keys {
        if {![dict exists $owner $key]} {
            error "size key $key is set by no path stage and is not held at the minimum"
        }
    }
    return $checked
}

# Stage models

# Widths per unit of input capacitance, the input capacitance at the template minimum and the
# leaf's own input capacitance, all in units of the kit inverter's input at the corner. At its
# minimum a stage keeps the leaf's ratio, because g and p were fitted at that ratio.
proc zedet::le::stage_model {stage fits leaves types} {
    set cin_inv [corner_figure $fits cin_inv_fF]
    set fit [fit $fits [dict get $stage gate] [dict get $stage pin]]
    set leaf_cin [expr {[dict get $fit cin_fF] / $cin_inv}]
    set per_unit {}
    set cmin 0.0
    dict for {key leaf_key} [dict get $stage sets] {
        set width [expr {[leaf_width $leaves [dict get $stage gate] $leaf_key] / $leaf_cin}]
        dict set per_unit $key $width
        set minimum [hd::get [dict get $types $key]_min]
        set cmin [expr {max($cmin, $minimum / $width)}]
    }
    dict create fit $fit leaf_cin $leaf_cin per_unit $per_unit cmin $cmin
}

# Input capacitance of a stage in fF at the corner, from the widths of its input devices
proc zedet::le::stage_cin_fF {stage topology widths fits leaves} {
    set fit [fit $fits [dict get $stage gate] [dict get $stage pin]]
    set drawn 0.0
    set leaf 0.0
    foreach {device type drain gate source key} [dict get $topology devices] {
        if {$device in [dict get $stage input]} {
            set drawn [expr {$drawn + [dict get $widths $key]}]
            set leaf_key [dict get $stage sets $key]
            set leaf [expr {$leaf + [leaf_width $leaves [dict get $stage gate] $leaf_key]}]
        }
    }
    expr {[dict get $fit cin_fF] * $drawn / $leaf}
}

# Share of a stage's input capacitance that lies on its input net. A transmission gate entered
# at one clock phase has only its n gate there, and its p gate is a fixed load of the other phase,
# so the stage before it drives only this share of the stage's size. A share over 1 is branching
# inside the stage: devices of its size keys off the path that sit on the same input net, such
# as the p clock device of Topology B's other merge clocked inverter.
proc zedet::le::stage_share {stage topology leaves} {
    set gate [dict get $stage gate]
    set on_input 0.0
    foreach {device type drain net source key} [dict get $topology devices] {
        if {$device in [dict get $stage input]} {
            set on_input [expr {$on_input + [leaf_width $leaves $gate [dict get $stage sets $key]]}]
        }
    }
    set share [expr {$on_input / [leaf_pin_width $leaves $gate [dict get $stage pin]]}]
    expr {abs($share - 1) < 1e-9 ? 1.0 : $share}
}

# Share of the next stage for each stage of a path, and 1 for the path's load after the last
proc zedet::le::next_shares {stages topology leaves} {
    set shares {}
    foreach stage [lrange $stages 1 end] {
        lappend shares [stage_share $stage $topology $leaves]
    }
    lappend shares 1.0
}

proc zedet::le::gate_fF_per_um {topology fits leaves kind} {
    lassign [dict get $topology gate_loads $kind] gate pin
    set fit [fit $fits $gate $pin]
    expr {[dict get $fit cin_fF] / [leaf_pin_width $leaves $gate $pin]}
}

# The topology with every wire load taken out, for models of the gates alone
proc zedet::le::without_wire {topology} {
    set paths {}
    dict for {name path} [dict get $topology paths] {
        set stages {}
        foreach stage [dict get $path stages] {
            dict set stage fixed [lsearch -all -inline -not -index 0 [dict get $stage fixed] wire]
            lappend stages $stage
        }
        dict set path stages $stages
        dict set path load [lsearch -all -inline -not -index 0 [dict get $path load] wire]
        dict set paths $name $path
    }
    dict set topology paths $paths
    return $topology
}

proc zedet::le::loads_fF {entries topology widths fits leaves} {
    set total 0.0
    foreach entry $entries {
        lassign $entry kind value
        if {$kind in {fF wire}} {
            set total [expr {$total + $value}]
        } else {
            set per_um [gate_fF_per_um $topology $fits $leaves $kind]
            set total [expr {$total + $per_um * [dict get $widths $value]}]
        }
    }
    return $total
}

# Width rounding
# Widths go to the nearest grid step, or down for a pin's own stage so that rounding never
# takes the pin over its limit. A width under the template minimum is raised to it, and an nfet
# strictly between nfet_min and nfet_narrow is raised to nfet_narrow as fold does. Returns the
# width and a note for each change that is more than grid rounding.
proc zedet::le::round_width {type width {direction nearest}} {
    if {$type ni {nfet pfet}} {
        error "unknown device type \"$type\" (expected nfet or pfet)"
    }
    if {![string is double -strict $width] || $width <= 0} {
        error "width \"$width\" is not a positive number of um"
    }
    set grid [hd::get grid]
    if {$direction eq "down"} {
        set steps [expr {int(floor($width / $grid + 1e-6))}]
    } else {
        set steps [expr {int(round($width / $grid))}]
    }
    set notes {}
    set minimum [zedet::cells::grid_steps [hd::get ${type}_min]]
    if {$steps < $minimum} {
        lappend notes "under the template minimum [hd::get ${type}_min] um"
        set steps $minimum
    }
    set raised [zedet::cells::clear_narrow $type $steps]
    if {$raised != $steps} {
        lappend notes "in the nfet band [hd::get nfet_min] to [hd::get nfet_narrow] um, which Magic extracts as nfet_01v8 with no model"
        set steps $raised
    }
    list [zedet::cells::microns $steps] $notes
}

# Sizing

# The stage-1 size at which the pin's capacitance at the check corner meets its limit, in units
# of the sizing corner
proc zedet::le::pin_allowance {stage fits check_fits limit} {
    set here [fit $fits [dict get $stage gate] [dict get $stage pin]]
    set there [fit $check_fits [dict get $stage gate] [dict get $stage pin]]
    expr {$limit / [dict get $there cin_fF] * [dict get $here cin_fF] / [corner_figure $fits cin_inv_fF]}
}

# Sizes every path of the topology together. Fixed loads depend on widths that other stages
# set (the transmission gates load both clock phases), so the paths are sized again from the
# new widths until no width moves by more than 1e-10 of itself.
proc zedet::le::size_cell {topology fits leaves limits {check_fits {}}} {
    if {$check_fits eq ""} {
        set check_fits $fits
    }
    set paths [check_paths $topology]
    set types [size_keys $topology]
    set cin_inv [corner_figure $fits cin_inv_fF]
    set minimum [expr {[dict exists $topology minimum] ? [dict get $topology minimum] : {}}]

    # stage models and pin allowances
    set models {}
    set allowance {}
    dict for {name path} $paths {
        set stage_models {}
        foreach stage [dict get $path stages] {
            lappend stage_models [stage_model $stage $fits $leaves $types]
        }
        dict set models $name $stage_models
        set pin [dict get $path pin]
        if {![dict exists $limits $pin]} {
            error "path $name: pin $pin has no limit"
        }
        # The pin's own wiring takes its share of the limit before the first stage's gates.
        set first [lindex [dict get $path stages] 0]
        set gate_limit [expr {[dict get $limits $pin] - [dict get $path pin_wire]}]
        if {$gate_limit <= 0} {
            error "pin $pin is over its limit: its wiring of [dict get $path pin_wire] fF leaves\
                nothing of [format %.3f [dict get $limits $pin]] fF for gates"
        }
        set cin [expr {[pin_allowance $first $fits $check_fits $gate_limit]
            / [stage_share $first $topology $leaves]}]
        set cmin [dict get [lindex $stage_models 0] cmin]
        if {$cmin > $cin} {
            set at_minimum [expr {$gate_limit * $cmin / $cin + [dict get $path pin_wire]}]
            error "pin $pin is over its limit: stage 1 ([dict get $first gate] [dict get $first pin])\
                takes [format %.3f $at_minimum] fF at minimum widths with its wiring and the pin allows\
                [format %.3f [dict get $limits $pin]] fF"
        }
        dict set allowance $name $cin
    }

    # starting widths
    set widths {}
    foreach key $minimum {
        dict set widths $key [hd::get [dict get $types $key]_min]
    }
    dict for {name path} $paths {
        foreach model [dict get $models $name] {
            dict for {key per_unit} [dict get $model per_unit] {
                dict set widths $key [expr {$per_unit * [dict get $model cmin]}]
            }
        }
    }

    # sizing rounds
    set settled 0
    for {set round 1} {$round <= 100 && !$settled} {incr round} {
        set next $widths
        set results {}
        dict for {name path} $paths {
            set le_stages {}
            foreach stage [dict get $path stages] model [dict get $models $name] \
                    share [next_shares [dict get $path stages] $topology $leaves] {
                set fixed [expr {[loads_fF [dict get $stage fixed] $topology $widths $fits $leaves] / $cin_inv}]
                lappend le_stages [dict create gate "[dict get $stage gate] [dict get $stage pin]" \
                    g [dict get $model fit g] p [dict get $model fit p] \
                    branch [expr {[dict get $stage branch] * $share}] fixed $fixed cmin [dict get $model cmin]]
            }
            set cout [expr {[loads_fF [dict get $path load] $topology $widths $fits $leaves] / $cin_inv}]
            if {$cout <= 0} {
                error "path $name drives no load"
            }
            set rule [expr {[dict exists $path rule] ? [dict get $path rule] : "equal_effort"}]
            set result [size [dict create pin [dict get $path pin] cin [dict get $allowance $name] \
                cout $cout stages $le_stages rule $rule]]
            dict set results $name $result
            foreach size [dict get $result cins] model [dict get $models $name] {
                dict for {key per_unit} [dict get $model per_unit] {
                    dict set next $key [expr {$per_unit * $size}]
                }
            }
        }
        set settled 1
        dict for {key width} $next {
            if {abs($width - [dict get $widths $key]) > 1e-10 * $width} {
                set settled 0
            }
        }
        set widths $next
    }
    if {!$settled} {
        error "the sizes did not settle in 100 rounds"
    }

    # rounding to the grid
    set pin_keys {}
    dict for {name path} $paths {
        dict for {key leaf_key} [dict get [lindex [dict get $path stages] 0] sets] {
            lappend pin_keys $key
        }
    }
    set drawn {}
    set notes {}
    foreach key [dict keys $types] {
        set direction [expr {$key in $pin_keys ? "down" : "nearest"}]
        lassign [round_width [dict get $types $key] [dict get $widths $key] $direction] width changes
        dict set drawn $key $width
        foreach change $changes {
            lappend notes "raise $key [format %.4f [dict get $widths $key]] -> [zedet::cells::short $width] um\
                ($change)"
        }
    }

    # pin limits after rounding
    dict for {name path} $paths {
        set pin [dict get $path pin]
        set first [lindex [dict get $path stages] 0]
        set cin [expr {[stage_cin_fF $first $topology $drawn $check_fits $leaves]
            * [stage_share $first $topology $leaves]}]
        if {$cin > [dict get $limits $pin] * (1 + 1e-9)} {
            error "pin $pin is over its limit after rounding: [format %.3f $cin] fF at\
                [dict get $check_fits corner] against [format %.3f [dict get $limits $pin]] fF"
        }
    }

    dict create widths $drawn exact $widths results $results models $models paths $paths \
        allowance $allowance notes $notes rounds [expr {$round - 1}]
}

# Sizes file text in the format of views/sizes, one line per device pair
proc zedet::le::sizes_text {header topology widths} {
    set stems {}
    foreach key [dict keys $widths] {
        set stem [regsub {_[np]$} $key ""]
        dict lappend stems $stem $key
    }
    set lines [list "# $header" "dict set sizes status sized" "dict set sizes width \{"]
    dict for {stem keys} $stems {
        set pairs {}
        foreach key [lsort $keys] {
            lappend pairs [format "%-7s %s" $key [zedet::cells::short [dict get $widths $key]]]
        }
        lappend lines "    [join $pairs {  }]"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Stage table and predicted delays

# Width of each size key as drawn, every finger of a folded device included
proc zedet::le::drawn_widths {topology widths} {
    set drawn {}
    dict for {key type} [size_keys $topology] {
        if {![dict exists $widths $key]} {
            error "the sizes have no width for size key \"$key\""
        }
        lassign [zedet::cells::fold $type [dict get $widths $key] $key] count finger
        dict set drawn $key [expr {$count * $finger}]
    }
    return $drawn
}

# For each path of the topology, its stages as dicts of path, stage, from, to, gate, pin,
# cin_fF, cout_fF, h, g, p, g_rise, p_rise, g_fall, p_fall and tau_ps, at the corner of fits and
# the widths of sizes as drawn. rise and fall name the stage's output edge.
proc zedet::le::stage_table {topology sizes fits {leaves {}}} {
    if {[dict size $leaves] == 0} {
        set leaves [lindex [read_leaves $topology] 0]
    }
    set paths [check_paths $topology]
    set widths [drawn_widths $topology [dict get $sizes width]]
    set tau [corner_figure $fits tau_ps]
    set table {}
    dict for {name path} $paths {
        set stages [dict get $path stages]
        set cins [lmap stage $stages {stage_cin_fF $stage $topology $widths $fits $leaves}]
        set shares [next_shares $stages $topology $leaves]
        set rows {}
        for {set i 0} {$i < [llength $stages]} {incr i} {
            set stage [lindex $stages $i]
            set cout [loads_fF [dict get $stage fixed] $topology $widths $fits $leaves]
            if {$i + 1 < [llength $stages]} {
                set cout [expr {$cout + [dict get $stage branch] * [lindex $shares $i]
                    * [lindex $cins [expr {$i + 1}]]}]
            } else {
                set cout [expr {$cout + [dict get $stage branch] \
                    * [loads_fF [dict get $path load] $topology $widths $fits $leaves]}]
            }
            set fit [fit $fits [dict get $stage gate] [dict get $stage pin]]
            set row [dict create path $name stage [expr {$i + 1}] from [dict get $stage from] \
                to [dict get $stage to] gate [dict get $stage gate] pin [dict get $stage pin] \
                cin_fF [lindex $cins $i] cout_fF $cout h [expr {$cout / [lindex $cins $i]}] \
                g [dict get $fit g] p [dict get $fit p]]
            foreach edge {rise fall} {
                foreach key {g p} {
                    if {![dict exists $fit $edge $key]} {
                        error "the fit of [dict get $stage gate] pin [dict get $stage pin] has no $edge $key"
                    }
                    dict set row ${key}_$edge [dict get $fit $edge $key]
                }
            }
            dict set row tau_ps $tau
            lappend rows $row
        }
        dict set table $name $rows
    }
    return $table
}

# d = tau (g h + p) in ps, with the mean fit or the fit of the given output edge
proc zedet::le::stage_delay {stage {edge mean}} {
    variable edges
    if {$edge ni $edges} {
        error "edge \"$edge\" is not one of [join $edges {, }]"
    }
    set suffix [expr {$edge eq "mean" ? "" : "_$edge"}]
    set values {}
    foreach key [list tau_ps h g$suffix p$suffix] {
        if {![dict exists $stage $key] || ![string is double -strict [dict get $stage $key]]} {
            error "stage has no number for $key"
        }
        lappend values [dict get $stage $key]
    }
    lassign $values tau h g p
    expr {double($tau) * ($g * $h + $p)}
}

# Output edge of each of count stages. Every fitted gate inverts, so the edges alternate from the
# path's input edge, except that the merge stage (entered at a select) and those after it follow
# the path's output edge instead.
proc zedet::le::stage_edges {count merge input output} {
    foreach edge [list $input $output] {
        if {$edge ni {rise fall}} {
            error "edge \"$edge\" is not rise or fall"
        }
    }
    set flip {rise fall fall rise}
    set result {}
    set edge $input
    set last [expr {$merge > 0 ? $merge - 1 : $count}]
    for {set i 1} {$i <= $last} {incr i} {
        set edge [dict get $flip $edge]
        lappend result $edge
    }
    if {$merge > 0} {
        set tail {}
        set edge $output
        for {set i $count} {$i >= $merge} {incr i -1} {
            set tail [linsert $tail 0 $edge]
            set edge [dict get $flip $edge]
        }
        lappend result {*}$tail
    }
    return $result
}

proc zedet::le::predict_path {rows {edges mean}} {
    if {[llength $edges] == 1} {
        set edges [lrepeat [llength $rows] [lindex $edges 0]]
    }
    if {[llength $edges] != [llength $rows]} {
        error "[llength $edges] edges for [llength $rows] stages"
    }
    set total 0.0
    foreach row $rows edge $edges {
        set total [expr {$total + [stage_delay $row $edge]}]
    }
    return $total
}
