# Study corners and device models

namespace eval ::zedet::char {
    # The extracted cells and our benches hold no kit resistors or capacitors,
    # so the corner's passive section (high or low R and C) changes nothing here
    # and only the transistor section is named.
    variable corner [dict create \
        ss_125C_1v60 {process ss vdd 1.60 temp 125} \
        tt_027C_1v80 {process tt vdd 1.80 temp 27} \
        ff_n40C_1v95 {process ff vdd 1.95 temp -40} \
    ]
}

proc ::zedet::char::corner_get {name key} {
    variable corner
    if {![dict exists $corner $name]} {
        error "unknown corner $name (known: [join [dict keys $corner] {, }])"
    }
    return [dict get $corner $name $key]
}

proc ::zedet::char::model_library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the sky130A models cannot be found"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "missing model library $path"
    }
    return $path
}
