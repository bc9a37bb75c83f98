# Row chains for the flip-flop layouts: stages placed left to right from the sizes, on the met1
# lines and wall taps that the cell script sets in ::line and ::wall_taps

proc width {key} {
    if {![dict exists $::sizes width $key]} {
        error "hd: the sizes have no width for size key \"$key\""
    }
    return [dict get $::sizes width $key]
}

proc line {k} {
    return [lindex $::line $k]
}

# Chain state, cleared each time a cell script sources this file
set serial 0
set last ""
set walls [dict create]

# Chain building. Every stage starts on the last slot when the nets agree and
# after a diffusion break when they do not.

proc slot {net short} {
    set name s[incr ::serial]
    if {$net eq "rail"} {
        hd::col_slot $name VGND VPWR -short $short
    } else {
        set taps [expr {[dict exists $::wall_taps $net] ? [dict get $::wall_taps $net] : {}}]
        hd::col_slot $name $net $net -taps $taps
        dict lappend ::walls $net $name
    }
    set ::last [list $name $net]
    return $name
}

proc start {net short} {
    if {[lindex $::last 1] eq $net} {
        return [lindex $::last 0]
    }
    if {$::last ne ""} {
        hd::col_break b[incr ::serial]
    }
    return [slot $net $short]
}

# Fingers of a device pair: {count_n width_n count_p width_p}
proc pair {prefix key} {
    lassign [hd::fingers nfet [width ${key}_n] ${prefix}_n] count_n width_n
    lassign [hd::fingers pfet [width ${key}_p] ${prefix}_p] count_p width_p
    return [list $count_n $width_n $count_p $width_p]
}

# Device of finger i in a row with count fingers over k columns, aligned to the
# side where the diffusion must run on into the next stage
proc finger {name net width i count k align} {
    set first [expr {$align eq "left" ? 1 : $k - $count + 1}]
    if {$i < $first || $i >= $first + $count} { return "" }
    set suffix [expr {$count > 1 ? "_f[expr {$i - $first + 1}]" : ""}]
    return [list $name$suffix $net $width]
}

# Inverter from net a to net b with its gate on net gate; returns the gate columns
proc inverter {prefix key gate a b align short options} {
    lassign [pair $prefix $key] count_n width_n count_p width_p
    set k [expr {max($count_n, $count_p)}]
    start $a $short
    set columns {}
    set nets [list $b $a]
    for {set i 1} {$i <= $k} {incr i} {
        set name ${prefix}.[incr ::serial]
        hd::col_gate $name \
            [finger ${prefix}_n $gate $width_n $i $count_n $k $align] \
            [finger ${prefix}_p $gate $width_p $i $count_p $k $align] \
            -bridge $prefix {*}$options
        lappend columns $name
        slot [lindex $nets [expr {($i - 1) % 2}]] $short
    }
    return $columns
}

# Pass-gate stage from net a to net b: n and p gates on different nets
proc passgate {prefix key n_prefix n_gate p_prefix p_gate a b options} {
    lassign [pair $prefix $key] count_n width_n count_p width_p
    set k [expr {max($count_n, $count_p)}]
    start $a 0
    set columns {}
    set nets [list $b $a]
    for {set i 1} {$i <= $k} {incr i} {
        lappend columns {*}[hd::col_tgate ${prefix}.[incr ::serial] \
            [finger $n_prefix $n_gate $width_n $i $count_n $k left] \
            [finger $p_prefix $p_gate $width_p $i $count_p $k left] {*}$options]
        slot [lindex $nets [expr {($i - 1) % 2}]] 0
    }
    return $columns
}

# Finger width of a device that this floorplan draws in one finger only. A
# second keeper or mux finger would need a seventh met1 line.
proc single {name type key stage} {
    lassign [hd::fingers $type [width $key] $name] count finger
    if {$count > 1} {
        error "hd: device $name ($key [width $key] um) is past the [hd::get ${type}_max] um single-finger\
            limit; the $stage is drawn in one finger"
    }
    return $finger
}

# Heights of the SRB and SFB buses: clear of the forward inverter's contact
# and its stub to the storage line
proc bus_above {key want line_y} {
    lassign [pair $key $key] count_n width_n count_p width_p
    set low [hd::pc_low $width_n]
    set high [hd::pc_high $width_p]
    set pc [expr {min(max($want, $low), $high)}]
    set top [expr {max($pc + 0.165, $line_y + 0.085)}]
    return [hd::snap [expr {$top + 0.255}]]
}

# Clocked-inverter stack between the rail and net out, data devices at the rail
# and clock devices at out. Its devices are PREFIX_nd, _pd, _nc and _pc, sized by
# data_key and clock_key, which must give the stack equal widths. from is rail or
# out, the net the stack starts on. A row folded into two fingers draws its
# second stack mirrored after the first, [rail] d c [out] c d [rail], and the
# row with one finger takes the first stack, or the last when single is last.
# Returns the columns of the data and the clock gates.
proc clocked {prefix data_key clock_key data n_clock p_clock out from single data_options clock_options} {
    set counts {}
    foreach row {n p} type {nfet pfet} {
        lassign [hd::fingers $type [width ${data_key}_$row] ${prefix}_${row}d] count finger
        lassign [hd::fingers $type [width ${clock_key}_$row] ${prefix}_${row}c] clock_count clock_finger
        if {$count != $clock_count || abs($finger - $clock_finger) > 1e-9} {
            error "hd: clocked stack $prefix has $row devices of unequal width\
                ([width ${data_key}_$row] and [width ${clock_key}_$row] um)"
        }
        if {$count > 2} {
            error "hd: clocked stack $prefix folds its $row devices into $count fingers; two are drawn at most"
        }
        dict set counts $row $count
        dict set fingers $row $finger
    }
    set k [expr {max([dict get $counts n], [dict get $counts p])}]

    # Two data gates on either side of a rail slot share one poly contact, because
    # two contacts there leave a sliver of npc under its 0.27 um width.
    if {$k == 2 && $from ne "rail"} {
        lappend data_options -bridge ${prefix}_d
    }
    start $from [expr {$from eq "rail"}]
    set data_columns {}
    set clock_columns {}
    for {set i 1} {$i <= $k} {incr i} {
        set devices {}
        foreach row {n p} {
            set count [dict get $counts $row]
            set index [expr {$single eq "last" ? $i - $k + $count : $i}]
            set suffix [expr {$count > 1 ? "_f$index" : ""}]
            foreach part {d c} net [list $data [set ${row}_clock]] {
                dict set devices $row$part [expr {$index < 1 || $index > $count ? "" :
                    [list ${prefix}_$row$part$suffix $net [dict get $fingers $row]]}]
            }
        }
        set data_column ${prefix}_d.[incr ::serial]
        set clock_name ${prefix}_c.[incr ::serial]
        set data_step [list hd::col_gate $data_column [dict get $devices nd] [dict get $devices pd] {*}$data_options]
        set clock_step [list hd::col_tgate $clock_name [dict get $devices nc] [dict get $devices pc] {*}$clock_options]
        if {($from eq "rail") == ($i % 2 == 1)} {
            {*}$data_step
            lappend clock_columns {*}[{*}$clock_step]
            slot $out 0
        } else {
            lappend clock_columns {*}[{*}$clock_step]
            {*}$data_step
            slot rail 1
        }
        lappend data_columns $data_column
    }
    return [list $data_columns $clock_columns]
}

# Slot with one net in the n row and another in the p row. Each row takes the
# wall taps of its own net on its own side of the cell.
proc split_slot {n p} {
    if {$n eq $p} {
        return [slot $n 0]
    }
    set name s[incr ::serial]
    set middle [expr {[hd::get height] / 2.0}]
    set taps {}
    foreach net [list $n $p] side {low high} {
        if {![dict exists $::wall_taps $net]} continue
        foreach y [dict get $::wall_taps $net] {
            if {($side eq "low") == ($y < $middle)} {
                lappend taps $y
            }
        }
    }
    if {$n eq "VGND" && $p eq "VPWR"} {
        hd::col_slot $name VGND VPWR
        set ::last [list $name rail]
    } else {
        hd::col_slot $name $n $p -taps $taps
        set ::last [list $name $n/$p]
    }
    return $name
}

# One finger of a device pair: {name net width} or empty
proc device {name net key type} {
    lassign [hd::fingers $type [width $key] $name] count finger
    if {$count != 1} {
        error "hd: device $name ($key [width $key] um) is past the [hd::get ${type}_max] um single-finger\
            limit; the NAND2 is drawn in one finger"
    }
    return [list $name $net $finger]
}

# NAND2 from the rail to its output wall out. The n stack runs rail, b, x, a,
# out. The p device of b sits after the wall, alone in its column, so that the
# output is one wall and the stack's inner node needs no line.
# Returns the columns of gate a and of the two b gates.
proc nand2 {prefix key a b out x options_a options_b} {
    start rail 1
    set b_n ${prefix}_nb.[incr ::serial]
    hd::col_gate $b_n [device ${prefix}_nb $b ${key}_n nfet] "" {*}$options_b
    split_slot $x VPWR
    set a_gate ${prefix}_a.[incr ::serial]
    hd::col_gate $a_gate [device ${prefix}_na $a ${key}_n nfet] [device ${prefix}_pa $a ${key}_p pfet] {*}$options_a
    slot $out 0
    set b_p ${prefix}_pb.[incr ::serial]
    hd::col_gate $b_p "" [device ${prefix}_pb $b ${key}_p pfet] {*}$options_b
    slot rail 1
    return [list $a_gate $b_n $b_p]
}

# Half of an AOI22: two fingers of the n stack data-select-select-data, with
# the parallel p pair in the same columns. n_nets and p_nets name the five
# slots of each row. The select fingers share one poly contact across the
# middle slot. Returns the columns of the two data gates and the select.
proc aoi_half {prefix key data select n_nets p_nets data_options select_options} {
    foreach row {n p} type {nfet pfet} {
        lassign [hd::fingers $type [width ${key}_$row] ${prefix}_$row] count finger
        if {$count != 2} {
            error "hd: AOI22 devices ${key}_$row fold into $count fingers; this floorplan draws two"
        }
        set fingers($row) $finger
    }
    set columns {}
    set order [list d 1 s 1 s 2 d 2]
    for {set i 0} {$i < 5} {incr i} {
        split_slot [lindex $n_nets $i] [lindex $p_nets $i]
        if {$i == 4} break
        lassign [lrange $order [expr {2 * $i}] [expr {2 * $i + 1}]] part finger
        set net [expr {$part eq "d" ? $data : $select}]
        set name ${prefix}_$part.[incr ::serial]
        set options [expr {$part eq "d" ? $data_options : [concat $select_options [list -bridge ${prefix}_s]]}]
        hd::col_gate $name [list ${prefix}_n${part}_f$finger $net $fingers(n)] \
            [list ${prefix}_p${part}_f$finger $net $fingers(p)] {*}$options
        lappend columns $name
    }
    return [list [lindex $columns 0] [lindex $columns 3] [lindex $columns 1]]
}

# Every flip-flop's front: CLK -> CKN -> CKP with the second inverter ending on CKP, then the
# input inverter D -> DB; returns the gate columns of CLK and of D
proc clock_and_input {pin_y} {
    lassign [pair clk2 clk2] count_n - count_p -
    set ends [expr {max($count_n, $count_p) % 2 ? {CKP rail} : {rail CKP}}]
    inverter clk2 clk2 CKN {*}$ends right 0 [list -taps [list [line 4]]]
    set clock_gates [inverter clk1 clk1 CLK rail CKN left 0 [list -want $pin_y -stubs $pin_y]]
    set input_gates [inverter in in D rail DB right 0 [list -want $pin_y -stubs $pin_y]]
    return [list $clock_gates $input_gates]
}

# Topology A's latch R from DB: transmission gate onto SR, keeper stack, forward inverter to SRB,
# with the clocks of the gate on the outer met1 lines and the keeper's on lines 1 and 4. Returns
# the keeper finger widths, the SRB bus height and SR's wall.
proc latch_r {} {
    passgate tgr tg tgr_n CKN tgr_p CKP DB SR [list -n_taps [list [line 0]] -p_taps [list [line 5]]]
    set keep_n [single fbr_nc nfet keep_n keeper]
    set keep_p [single fbr_pc pfet keep_p keeper]
    set ir_want [hd::snap [expr {[line 3] - 0.08}]]
    set srb_y [bus_above fwd $ir_want [line 3]]
    start SR 0
    set sr_wall [lindex $::last 0]
    hd::col_tgate fbr_c [list fbr_nc CKP $keep_n] [list fbr_pc CKN $keep_p] \
        -n_taps [list [line 1]] -p_taps [list [line 4]]
    hd::col_gate fbr_d [list fbr_nd SRB $keep_n] [list fbr_pd SRB $keep_p] \
        -want $srb_y -stubs $srb_y -xoff 0.06
    slot rail 1
    inverter ir fwd SR rail SRB left 1 [list -want $ir_want -taps [list [line 3]]]
    return [list $keep_n $keep_p $srb_y $sr_wall]
}
