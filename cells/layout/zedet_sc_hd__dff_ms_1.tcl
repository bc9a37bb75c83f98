# zedet_sc_hd__dff_ms_1 layout, painted from views/sizes by cells/draw.tcl

source cells/chain.tcl

# met1 lines, and the nets whose walls drop an mcon on them. The clocks take a
# low and a high line each, as in Topology A. SM and SS share a line, as do
# SMB and SSB, and Q takes CKN's high line after the slave's gate when out has
# more than one Q wall.
set line {0.495 0.82 1.145 1.47 1.795 2.12}
set wall_taps [dict create \
    CKN [list [line 0] [line 4]] CKP [list [line 1] [line 5]] \
    SM [list [line 2]] SS [list [line 2]] SMB [list [line 3]] SSB [list [line 3]] \
]
set pin_y 1.19

# Net an inverter of count fingers starts on, so that it ends on net
proc first_net {prefix key net} {
    lassign [pair $prefix $key] count_n - count_p -
    return [expr {max($count_n, $count_p) % 2 ? {rail} : $net}]
}

hd::row_clear

# Clock pair and input inverter
lassign [clock_and_input $pin_y] clock_gates input_gates

# Master: transmission gate, keeper stack, forward inverter
passgate tgm tgm tgm_n CKN tgm_p CKP DB SM [list -n_taps [list [line 0]] -p_taps [list [line 5]]]
set keep_n [single fbm_nc nfet keep_n keeper]
set keep_p [single fbm_pc pfet keep_p keeper]
start SM 0
set sm_wall [lindex $last 0]
hd::col_tgate fbm_c [list fbm_nc CKP $keep_n] [list fbm_pc CKN $keep_p] \
    -n_taps [list [line 1]] -p_taps [list [line 4]]
hd::col_gate fbm_d [list fbm_nd SMB $keep_n] [list fbm_pd SMB $keep_p] \
    -want [line 3] -taps [list [line 3]] -xoff 0.06
slot rail 0
set start [first_net im fwdm SMB]
inverter im fwdm SM $start [expr {$start eq "rail" ? "SMB" : "rail"}] right 0 [list -taps [list [line 2]]]

# Slave: transmission gate, keeper stack, forward inverter
passgate tgs tgs tgs_n CKP tgs_p CKN SMB SS [list -n_taps [list [line 1]] -p_taps [list [line 4]]]
start SS 0
set ss_wall [lindex $last 0]
hd::col_tgate fbs_c [list fbs_nc CKN $keep_n] [list fbs_pc CKP $keep_p] \
    -n_taps [list [line 0]] -p_taps [list [line 5]]
hd::col_gate fbs_d [list fbs_nd SSB $keep_n] [list fbs_pd SSB $keep_p] \
    -want [line 3] -taps [list [line 3]] -xoff 0.06
slot rail 0
inverter is fwds SS rail SSB right 0 [list -taps [list [line 2]]]
set ssb_wall [lindex [dict get $walls SSB] 0]

# Output: SSB -> Q
inverter out out SSB rail Q left 0 [list -taps [list [line 3]]]
if {[llength [dict get $walls Q]] > 1} {
    foreach name [dict get $walls Q] {
        hd::add_tap $name [line 4]
    }
}

hd::col_pin CLK CLK [lindex $clock_gates 0] $pin_y in
hd::col_pin D D [lindex $input_gates 0] $pin_y in
hd::col_pin Q Q [lindex [dict get $walls Q] 0] $pin_y out

set sites [hd::row_place]
hd::frame $sites {CLK D VGND VNB VPB VPWR Q}
hd::row_paint
hd::row_lines
hd::row_pins

# Storage nets, reachable by benches
hd::net_label SM [hd::col_x $sm_wall] 1.305
hd::net_label SS [hd::col_x $ss_wall] 1.305
hd::net_label SSB [hd::col_x $ssb_wall] 1.305
