package require tcltest 2.5

source [file join [file dirname [file dirname [file normalize [info script]]]] cells schematic.tcl]

# Tests run in their own namespace because all.tcl sources every file into
# one interpreter and keeps its own globals.
namespace eval schematic_test {
namespace import ::tcltest::*

variable root [file dirname [file dirname [file normalize [info script]]]]
variable cases tests/cases/schematic
variable scratch [file join $root build tests schematic]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the writer as its own process from the repository root and return
# {exit_code stdout stderr}
proc run_cli {args} {
    variable root
    variable scratch
    set errors [file join $scratch stderr.txt]
    set here [pwd]
    cd $root
    set code 0
    if {[catch {exec [info nameofexecutable] cells/schematic.tcl {*}$args 2> $errors} output options]} {
        set code 1
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        }
    }
    cd $here
    set message [string trim [read_text $errors]]
    return [list $code $output $message]
}

proc device_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^X}]
}

# Devices of a topology and sizes file pair under tests/cases, one
# "name model width" triple per finger
proc fingers {topology sizes} {
    variable root
    variable cases
    set topology [zedet::cells::load_topology [file join $root $cases $topology]]
    set sizes [zedet::cells::load_sizes [file join $root $cases $sizes]]
    return [lmap device [zedet::cells::devices $topology $sizes] {
        list [dict get $device name] [dict get $device model] [dict get $device width]
    }]
}

set special sky130_fd_pr__special_nfet_01v8
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_hvt

# nfet widths and model names

test schematic-nfet-0.36 {minimum nfet is one special_nfet finger} {
    zedet::cells::fold nfet 0.36
} [list 1 0.360 $special]

test schematic-nfet-0.365 {one grid step over nfet_min is raised to nfet_narrow} {
    zedet::cells::fold nfet 0.365
} [list 1 0.420 $nfet]

test schematic-nfet-0.415 {one grid step under nfet_narrow is raised to nfet_narrow, because Magic extracted 0.415 as nfet_01v8} {
    zedet::cells::fold nfet 0.415
} [list 1 0.420 $nfet]

test schematic-nfet-0.42 {nfet_narrow exactly is nfet_01v8} {
    zedet::cells::fold nfet 0.42
} [list 1 0.420 $nfet]

test schematic-nfet-0.70 {0.70 folds to two fingers raised from 0.35 to 0.36} {
    zedet::cells::fold nfet 0.70
} [list 2 0.360 $special]

test schematic-nfet-0.78 {0.78 folds to two 0.39 fingers, each raised to 0.42} {
    zedet::cells::fold nfet 0.78
} [list 2 0.420 $nfet]

test schematic-nfet-0.80 {0.80 folds to two 0.40 fingers, each raised to 0.42} {
    zedet::cells::fold nfet 0.80
} [list 2 0.420 $nfet]

test schematic-narrow-band-nfet-only {the raise to nfet_narrow leaves pfet steps alone} {
    list [zedet::cells::clear_narrow pfet 83] [zedet::cells::clear_narrow nfet 83] \
        [zedet::cells::clear_narrow nfet 72] [zedet::cells::clear_narrow nfet 84]
} {83 84 72 84}

test schematic-nfet-max {nfet_max exactly stays one finger} {
    zedet::cells::fold nfet 0.65
} [list 1 0.650 $nfet]

test schematic-nfet-past-max {one grid step past nfet_max folds, fingers raised to the minimum} {
    zedet::cells::fold nfet 0.655
} [list 2 0.360 $special]

test schematic-nfet-below-min {one grid step under nfet_min fails} -body {
    zedet::cells::fold nfet 0.355 tgr_n
} -returnCodes error -result {device tgr_n (nfet): width 0.355 um is below the template minimum 0.36 um}

# pfet widths

test schematic-pfet-0.42 {minimum pfet} {
    zedet::cells::fold pfet 0.42
} [list 1 0.420 $pfet]

test schematic-pfet-1.00 {pfet_max exactly stays one finger} {
    zedet::cells::fold pfet 1.00
} [list 1 1.000 $pfet]

test schematic-pfet-past-max {one grid step past pfet_max folds} {
    zedet::cells::fold pfet 1.005
} [list 2 0.505 $pfet]

test schematic-pfet-1.20 {1.20 folds to two 0.60 fingers} {
    zedet::cells::fold pfet 1.20
} [list 2 0.600 $pfet]

test schematic-pfet-below-min {one grid step under pfet_min fails} -body {
    zedet::cells::fold pfet 0.415 keep_p
} -returnCodes error -result {device keep_p (pfet): width 0.415 um is below the template minimum 0.42 um}

# grid and bad widths

test schematic-grid-round-up {off-grid widths round up, on-grid widths stay} {
    list [lindex [zedet::cells::fold nfet 0.3601] 1] [lindex [zedet::cells::fold nfet 0.42] 1] \
        [lindex [zedet::cells::fold pfet 0.5801] 1] [lindex [zedet::cells::fold pfet 0.58] 1]
} {0.420 0.420 0.585 0.580}

# 0.56 / 0.005 is a hair above 112 in binary floating point
test schematic-grid-float-edge {on-grid widths whose step count is inexact are not bumped a step} {
    list [zedet::cells::fold nfet 0.56] [zedet::cells::fold pfet 0.555] [zedet::cells::fold pfet 1.12]
} [list [list 1 0.560 $nfet] [list 1 0.555 $pfet] [list 2 0.560 $pfet]]

test schematic-grid-round-up-past-narrow {0.4151 rounds up to 0.42 and is nfet_01v8} {
    zedet::cells::fold nfet 0.4151
} [list 1 0.420 $nfet]

test schematic-width-not-number {a width that is not a number fails} -body {
    zedet::cells::fold nfet 0.4x in_n
} -returnCodes error -result {device in_n (nfet): width "0.4x" is not a positive number of um}

test schematic-fold-unknown-type {fold rejects a type other than nfet or pfet} -body {
    zedet::cells::fold nmos 0.42 in_n
} -returnCodes error -result {device in_n: unknown device type "nmos" (expected nfet or pfet)}

# device list with fingers

test schematic-fingers {each finger is named and modelled by its own width} {
    fingers widths.tcl widths_sizes.tcl
} [list \
    [list n36 $special 0.360] \
    [list n415 $nfet 0.420] \
    [list n42 $nfet 0.420] \
    [list n65 $nfet 0.650] \
    [list n655_f1 $special 0.360] [list n655_f2 $special 0.360] \
    [list n70_f1 $special 0.360] [list n70_f2 $special 0.360] \
    [list n78_f1 $nfet 0.420] [list n78_f2 $nfet 0.420] \
    [list n80_f1 $nfet 0.420] [list n80_f2 $nfet 0.420] \
    [list p42 $pfet 0.420] \
    [list p100 $pfet 1.000] \
    [list p1005_f1 $pfet 0.505] [list p1005_f2 $pfet 0.505] \
    [list p120_f1 $pfet 0.600] [list p120_f2 $pfet 0.600]]

test schematic-cli-folds {the writer prints one line per folded device and writes every finger} -body {
    set out [file join $scratch widths.spice]
    lassign [run_cli zedet_widths $cases/widths.tcl $cases/widths_sizes.tcl $out] code output message
    list $code $output $message [device_lines [read_text $out]]
} -result [list 0 [join {
    {fold n655 0.655 -> 2 x 0.360 = 0.72}
    {fold n70 0.70 -> 2 x 0.360 = 0.72}
    {fold n78 0.78 -> 2 x 0.420 = 0.84}
    {fold n80 0.80 -> 2 x 0.420 = 0.84}
    {fold p1005 1.005 -> 2 x 0.505 = 1.01}
    {fold p120 1.20 -> 2 x 0.600 = 1.20}
} \n] {} [list \
    "Xn36 Y A VGND VNB $special w=0.36 l=0.15" \
    "Xn415 Y A VGND VNB $nfet w=0.42 l=0.15" \
    "Xn42 Y A VGND VNB $nfet w=0.42 l=0.15" \
    "Xn65 Y A VGND VNB $nfet w=0.65 l=0.15" \
    "Xn655_f1 Y A VGND VNB $special w=0.36 l=0.15" \
    "Xn655_f2 Y A VGND VNB $special w=0.36 l=0.15" \
    "Xn70_f1 Y A VGND VNB $special w=0.36 l=0.15" \
    "Xn70_f2 Y A VGND VNB $special w=0.36 l=0.15" \
    "Xn78_f1 Y A VGND VNB $nfet w=0.42 l=0.15" \
    "Xn78_f2 Y A VGND VNB $nfet w=0.42 l=0.15" \
    "Xn80_f1 Y A VGND VNB $nfet w=0.42 l=0.15" \
    "Xn80_f2 Y A VGND VNB $nfet w=0.42 l=0.15" \
    "Xp42 Y A VPWR VPB $pfet w=0.42 l=0.15" \
    "Xp100 Y A VPWR VPB $pfet w=1.00 l=0.15" \
    "Xp1005_f1 Y A VPWR VPB $pfet w=0.505 l=0.15" \
    "Xp1005_f2 Y A VPWR VPB $pfet w=0.505 l=0.15" \
    "Xp120_f1 Y A VPWR VPB $pfet w=0.60 l=0.15" \
    "Xp120_f2 Y A VPWR VPB $pfet w=0.60 l=0.15"]]

# Topology A

test schematic-topology-a {the real Topology A topology at the hand widths gives 30 devices under the port line} -body {
    set out [file join $scratch zedet_sc_hd__detff_tg_1.spice]
    lassign [run_cli zedet_sc_hd__detff_tg_1 cells/topology/detff_tg.tcl \
        tests/cases/sizing/zedet_sc_hd__detff_tg_1.tcl $out] code output message
    set lines [split [string trimright [read_text $out] \n] \n]
    list $code $output $message [lindex $lines 0] [lindex $lines 1] \
        [llength [device_lines [read_text $out]]] [lindex $lines 2] [lindex $lines end-1] [lindex $lines end]
} -result [list 0 {} {} \
    {* Generated by cells/schematic.tcl from cells/topology/detff_tg.tcl and tests/cases/sizing/zedet_sc_hd__detff_tg_1.tcl} \
    {.subckt zedet_sc_hd__detff_tg_1 CLK D VGND VNB VPB VPWR Q} \
    30 \
    "Xclk1_n CKN CLK VGND VNB $special w=0.36 l=0.15" \
    "Xout2_p Q MN VPWR VPB $pfet w=1.00 l=0.15" \
    .ends]

test schematic-topology-a-sourced {sourcing the writer and calling it matches the CLI output} -body {
    set start [pwd]
    cd $root
    set text [zedet::cells::netlist zedet_sc_hd__detff_tg_1 \
        [zedet::cells::load_topology cells/topology/detff_tg.tcl] \
        [zedet::cells::load_sizes tests/cases/sizing/zedet_sc_hd__detff_tg_1.tcl] \
        "Generated by cells/schematic.tcl from cells/topology/detff_tg.tcl and tests/cases/sizing/zedet_sc_hd__detff_tg_1.tcl"]
    cd $start
    string equal $text [read_text [file join $scratch zedet_sc_hd__detff_tg_1.spice]]
} -result 1

# bad inputs, each failing with no netlist written

test schematic-missing-sizes {a missing sizes file fails and names the file} -body {
    set out [file join $scratch missing.spice]
    lassign [run_cli zedet_missing cells/topology/detff_tg.tcl $cases/nosuch_sizes.tcl $out] code output message
    list $code $message [file exists $out]
} -result [list 1 "schematic: sizes file $cases/nosuch_sizes.tcl does not exist" 0]

test schematic-missing-topology {a missing topology file fails and names the file} -body {
    set out [file join $scratch missing.spice]
    lassign [run_cli zedet_missing $cases/nosuch.tcl $cases/inverter_sizes.tcl $out] code output message
    list $code $message [file exists $out]
} -result [list 1 "schematic: topology file $cases/nosuch.tcl does not exist" 0]

test schematic-garbled-sizes {a sizes file cut off mid-dict fails and names the file} -body {
    set out [file join $scratch garbled.spice]
    lassign [run_cli zedet_garbled cells/topology/detff_tg.tcl $cases/garbled_sizes.tcl $out] code output message
    list $code $message [file exists $out]
} -match glob -result [list 1 "schematic: sizes file $cases/garbled_sizes.tcl is not valid: missing close-brace*" 0]

test schematic-sizes-no-width {a sizes file that sets no width dict fails} -body {
    set path [file join $scratch status_only.tcl]
    write_text $path "dict set sizes status initial\n"
    zedet::cells::load_sizes $path
} -returnCodes error -result "sizes file [file join $scratch status_only.tcl] has no \"width\" key"

test schematic-sizes-missing-key {a size key the topology uses but the sizes lack fails, naming key and device} -body {
    set out [file join $scratch missing_key.spice]
    lassign [run_cli zedet_missing_key cells/topology/detff_tg.tcl $cases/missing_key_sizes.tcl $out] code output message
    list $code $message [file exists $out]
} -result [list 1 "schematic: zedet_missing_key (cells/topology/detff_tg.tcl, $cases/missing_key_sizes.tcl): device fbr_nc: the sizes have no width for size key \"keep_n\"" 0]

test schematic-unknown-type {a device type other than nfet or pfet fails, naming the device} -body {
    set out [file join $scratch unknown_type.spice]
    lassign [run_cli zedet_unknown $cases/unknown_type.tcl $cases/inverter_sizes.tcl $out] code output message
    list $code $message [file exists $out]
} -result [list 1 "schematic: zedet_unknown ($cases/unknown_type.tcl, $cases/inverter_sizes.tcl): device inv_p: unknown device type \"pmos\" (expected nfet or pfet)" 0]

test schematic-short-record {a device record short of six words fails} -body {
    zedet::cells::load_topology [file join $root $cases short_record.tcl]
} -returnCodes error -match glob -result {topology file *short_record.tcl: devices must be six-word records*found 11 words}

test schematic-keeps-old-on-error {a failed run leaves an existing netlist untouched} -body {
    set out [file join $scratch kept.spice]
    write_text $out "earlier netlist\n"
    lassign [run_cli zedet_kept cells/topology/detff_tg.tcl $cases/missing_key_sizes.tcl $out] code
    list $code [read_text $out] [glob -nocomplain -directory $scratch *.partial]
} -result [list 1 "earlier netlist\n" {}]

test schematic-usage {wrong argument count prints usage and fails} -body {
    lassign [run_cli zedet_sc_hd__detff_tg_1 cells/topology/detff_tg.tcl] code output message
    list $code $message
} -result {2 {usage: tclsh cells/schematic.tcl CELL TOPOLOGY SIZES OUT}}

# Series stacks of folded devices

# Devices of an inline topology with a two-device n stack from Y to VGND
# through x, as "name drain source" per finger
proc stack_ends {widths {extra {}}} {
    set topology [dict create ports {A B Y VGND VNB} devices [concat {
        top_n nfet Y  A x    top_n
        bot_n nfet x  B VGND bot_n
    } $extra]]
    set sizes [dict create width $widths]
    return [lmap device [zedet::cells::devices $topology $sizes] {
        list [dict get $device name] [dict get $device drain] [dict get $device source]
    }]
}

test schematic-stack-at-limit {a 0.65 um stack is one finger and keeps its internal net} -body {
    stack_ends {top_n 0.65 bot_n 0.65}
} -result {{top_n Y x} {bot_n x VGND}}

test schematic-stack-just-past {a 0.655 um stack folds and each finger pair gets its own internal net} -body {
    stack_ends {top_n 0.655 bot_n 0.655}
} -result {{top_n_f1 Y x_f1} {top_n_f2 Y x_f2} {bot_n_f1 x_f1 VGND} {bot_n_f2 x_f2 VGND}}

test schematic-stack-top-folds-more {a stack whose top device alone folds keeps one internal net} -body {
    stack_ends {top_n 0.70 bot_n 0.50}
} -result {{top_n_f1 Y x} {top_n_f2 Y x} {bot_n x VGND}}

test schematic-stack-bottom-folds-more {a stack whose bottom device alone folds keeps one internal net} -body {
    stack_ends {top_n 0.50 bot_n 0.70}
} -result {{top_n Y x} {bot_n_f1 x VGND} {bot_n_f2 x VGND}}

test schematic-stack-three-devices {an internal net that a third device reaches is not split} -body {
    stack_ends {top_n 0.70 bot_n 0.70 side_n 0.36} {side_n nfet x A VGND side_n}
} -result {{top_n_f1 Y x} {top_n_f2 Y x} {bot_n_f1 x VGND} {bot_n_f2 x VGND} {side_n x VGND}}

test schematic-stack-port {a port between two folded devices is not split} -body {
    set topology [dict create ports {A B Y VGND VNB} devices {
        top_n nfet Y A B    top_n
        bot_n nfet B A VGND bot_n
    }]
    lmap device [zedet::cells::devices $topology [dict create width {top_n 0.70 bot_n 0.70}]] {
        list [dict get $device name] [dict get $device drain] [dict get $device source]
    }
} -result {{top_n_f1 Y B} {top_n_f2 Y B} {bot_n_f1 B VGND} {bot_n_f2 B VGND}}

test schematic-stack-garbled-width {a stack with a width that is not a number fails} -body {
    stack_ends {top_n 0.7x bot_n 0.70}
} -returnCodes error -match glob -result {*top_n*not a positive number*}

test schematic-stack-missing-width {a stack with a size key missing from the sizes fails} -body {
    stack_ends {top_n 0.70}
} -returnCodes error -match glob -result {*bot_n*no width for size key*}

test schematic-c2mos-latch-fingers {the folded latch input stacks of Topology B have one internal net per finger} -body {
    set topology [zedet::cells::load_topology [file join $root cells topology detff_c2mos.tcl]]
    set sizes [zedet::cells::load_sizes [file join $root views sizes zedet_sc_hd__detff_c2mos_1.tcl]]
    lmap device [zedet::cells::devices $topology $sizes] {
        if {![string match lr_n* [dict get $device name]]} continue
        list [dict get $device name] [dict get $device drain] [dict get $device source]
    }
} -result {{lr_nc_f1 SR br_f1} {lr_nc_f2 SR br_f2} {lr_nd_f1 br_f1 VGND} {lr_nd_f2 br_f2 VGND}}

cleanupTests
}
