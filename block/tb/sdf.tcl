# SDF of the routed block for the testbench: sta -exit block/tb/sdf.tcl, with
# ZEDET_KIT_LIB, ZEDET_LIB, ZEDET_RESULTS and ZEDET_SDF in the environment

foreach name {ZEDET_KIT_LIB ZEDET_LIB ZEDET_RESULTS ZEDET_SDF} {
    if {![info exists ::env($name)]} {
        puts stderr "sdf.tcl: $name is not set"
        exit 1
    }
}
set results $::env(ZEDET_RESULTS)
foreach path [list $::env(ZEDET_KIT_LIB) $::env(ZEDET_LIB) $results/6_final.v $results/6_final.sdc \
        $results/6_final.spef] {
    if {![file readable $path]} {
        puts stderr "sdf.tcl: cannot read $path"
        exit 1
    }
}

# the corners the flow timed against
read_liberty $::env(ZEDET_KIT_LIB)
read_liberty $::env(ZEDET_LIB)
read_verilog $results/6_final.v
link_design zedet_block
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Icarus chooses the typical value, so every triple carries one. write_sdf leaves it out of the
# VOLTAGE and TEMPERATURE header lines even so, and Icarus reports those as errors, so the
# header takes min as its typical value (one corner is loaded, so min and max agree).
set sdf $::env(ZEDET_SDF)
write_sdf -divider . -digits 4 -include_typ $sdf.partial
set text [read [set in [open $sdf.partial]]][close $in]
set fixed 0
foreach field {VOLTAGE TEMPERATURE} {
    incr fixed [regsub -line "^ \\($field (\[0-9.]+)::(\[0-9.]+)\\)\$" $text " ($field \\1:\\1:\\2)" text]
}
if {$fixed != 2} {
    puts stderr "sdf.tcl: expected VOLTAGE and TEMPERATURE as min::max in the header, changed $fixed"
    exit 1
}
set out [open $sdf w]
puts -nonewline $out $text
close $out
file delete $sdf.partial
