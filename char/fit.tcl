# Straight-line fits of delay against fanout, in units of tau

namespace eval ::zedet::char {
    # A fit fails when any point lies further than this from the line, in
    # units of tau. Taken as a share of the delay instead, the limit would be
    # set by the short inv_1 fall at h = 1 (5% at ff_n40C_1v95).
    variable residual_limit 0.2
}

# Least-squares line through the points; the worst residual keeps its sign
proc ::zedet::char::line_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "line fit: [llength $xs] fanouts but [llength $ys] delays"
    }
    if {[llength $xs] < 3} {
        error "line fit: [llength $xs] points, at least 3 are needed for a residual"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            error "line fit: \"$value\" is not a number"
        }
    }
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "line fit: every point has the same fanout"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    set intercept [expr {($sy - $slope * $sx) / $n}]

    set worst 0.0
    set worst_at [lindex $xs 0]
    set worst_y [lindex $ys 0]
    foreach x $xs y $ys {
        set residual [expr {$y - ($slope * $x + $intercept)}]
        if {abs($residual) > abs($worst)} {
            set worst $residual
            set worst_at $x
            set worst_y $y
        }
    }
    set worst_share [expr {$worst_y != 0 ? abs($worst / $worst_y) : Inf}]
    return [dict create slope $slope intercept $intercept \
        worst $worst worst_share $worst_share worst_at $worst_at]
}

# g and p of one delay series, held to the residual limit
proc ::zedet::char::fit_series {name fanouts delays tau} {
    variable residual_limit
    set line [line_fit $fanouts $delays]
    set residual [expr {[dict get $line worst] / $tau}]
    if {abs($residual) > $residual_limit} {
        error [format "%s: worst residual %+.3f tau at h = %s is past the %.3f tau limit" \
            $name $residual [dict get $line worst_at] $residual_limit]
    }
    return [dict create \
        g [expr {[dict get $line slope] / $tau}] \
        p [expr {[dict get $line intercept] / $tau}] \
        residual $residual \
        residual_pct [expr {100 * [dict get $line worst_share]}] \
        worst_at [dict get $line worst_at]]
}

# Delays of one gate pin: h -> {rise seconds fall seconds}; returns the mean,
# rise and fall series over the sorted fanouts
proc ::zedet::char::delay_series {delays} {
    set fanouts [lsort -real [dict keys $delays]]
    set series [dict create fanouts $fanouts mean {} rise {} fall {}]
    foreach h $fanouts {
        foreach edge {rise fall} {
            if {![dict exists $delays $h $edge]} {
                error "no $edge delay at h = $h"
            }
        }
        set rise [dict get $delays $h rise]
        set fall [dict get $delays $h fall]
        dict lappend series rise $rise
        dict lappend series fall $fall
        dict lappend series mean [expr {($rise + $fall) / 2.0}]
    }
    return $series
}

# Fit one gate pin with a known tau (seconds)
proc ::zedet::char::fit_gate {name delays tau} {
    set series [delay_series $delays]
    set fanouts [dict get $series fanouts]
    set fit [fit_series $name $fanouts [dict get $series mean] $tau]
    foreach edge {rise fall} {
        dict set fit $edge [fit_series "$name $edge" $fanouts [dict get $series $edge] $tau]
    }
    return $fit
}

# tau (seconds) and p_inv from the reference inverter's mean delays
proc ::zedet::char::fit_reference {name delays} {
    set series [delay_series $delays]
    set line [line_fit [dict get $series fanouts] [dict get $series mean]]
    set tau [dict get $line slope]
    if {$tau <= 0} {
        error "$name: delay does not grow with fanout, so tau cannot be taken"
    }
    return $tau
}

# Fits of one corner from its sweep results: {cell pin cin delays} records
proc ::zedet::char::fit_corner {corner_name measured} {
    variable reference_gate
    set reference {}
    foreach item $measured {
        if {[dict get $item cell] eq $reference_gate} { set reference $item }
    }
    if {$reference eq ""} {
        error "$corner_name: no sweep of $reference_gate, so there is no tau"
    }
    set tau [fit_reference "$corner_name $reference_gate" [dict get $reference delays]]

    set fits [dict create corner $corner_name tau_ps [expr {$tau * 1e12}]]
    foreach item $measured {
        dict with item {}
        set fit [fit_gate "$corner_name $cell $pin" $delays $tau]
        dict set fit cin_fF [expr {$cin * 1e15}]
        dict set fits gate $cell $pin $fit
    }
    set inverter [dict get $fits gate $reference_gate [lindex [gate_pins $reference_gate] 0]]
    dict set fits p_inv [dict get $inverter p]
    dict set fits cin_inv_fF [dict get $inverter cin_fF]
    return $fits
}
