# views/fits files: one Tcl script per corner that fills the dict fits

proc ::zedet::char::write_fits {path fits header} {
    set lines [list "# $header"]
    foreach key {corner tau_ps p_inv cin_inv_fF} {
        set value [dict get $fits $key]
        if {$key ne "corner"} { set value [format %.4f $value] }
        lappend lines "dict set fits $key $value"
    }
    dict for {cell pins} [dict get $fits gate] {
        dict for {pin fit} $pins {
            lappend lines "dict set fits gate $cell $pin \{"
            lappend lines [format "    g %.4f p %.4f residual %+.4f residual_pct %.3f cin_fF %.4f" \
                [dict get $fit g] [dict get $fit p] [dict get $fit residual] \
                [dict get $fit residual_pct] [dict get $fit cin_fF]]
            foreach edge {rise fall} {
                set part [dict get $fit $edge]
                lappend lines [format "    %s {g %.4f p %.4f residual %+.4f residual_pct %.3f}" $edge \
                    [dict get $part g] [dict get $part p] [dict get $part residual] \
                    [dict get $part residual_pct]]
            }
            lappend lines "\}"
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The dict that a generated Tcl file fills, read in a safe interpreter
proc ::zedet::char::read_dict_file {path name what missing} {
    if {![file exists $path]} {
        error "missing $what $path$missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    set failed [catch {
        $reader eval $text
        $reader eval [list set $name]
    } value]
    interp delete $reader
    if {$failed} {
        error "$what $path cannot be read: $value"
    }
    return $value
}

# The dict of a fits file
proc ::zedet::char::read_fits {path} {
    set fits [read_dict_file $path fits "fits file" ""]

    foreach key {corner tau_ps p_inv cin_inv_fF gate} {
        if {![dict exists $fits $key]} {
            error "fits file $path has no $key"
        }
    }
    foreach key {tau_ps cin_inv_fF} {
        set value [dict get $fits $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "fits file $path: $key is \"$value\""
        }
    }
    dict for {cell pins} [dict get $fits gate] {
        dict for {pin fit} $pins {
            foreach key {g p residual cin_fF rise fall} {
                if {![dict exists $fit $key]} {
                    error "fits file $path: $cell $pin has no $key"
                }
            }
            foreach key {g p cin_fF} {
                set value [dict get $fit $key]
                if {![string is double -strict $value]} {
                    error "fits file $path: $cell $pin $key is \"$value\""
                }
            }
            foreach edge {rise fall} {
                foreach key {g p} {
                    if {![dict exists $fit $edge $key]
                            || ![string is double -strict [dict get $fit $edge $key]]} {
                        error "fits file $path: $cell $pin has no $edge $key"
                    }
                }
            }
        }
    }
    return $fits
}
