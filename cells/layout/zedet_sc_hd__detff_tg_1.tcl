# zedet_sc_hd__detff_tg_1 layout, painted from views/sizes by cells/draw.tcl

source cells/chain.tcl

# met1 lines, and the nets whose walls drop an mcon on them. CKN and CKP take
# a low and a high line each, because a split column has one clock on each
# contact. SR, M and SF share lines with nets that end before them.
set line {0.495 0.82 1.145 1.47 1.795 2.12}
set wall_taps [dict create \
    CKN [list [line 0] [line 4]] CKP [list [line 1] [line 5]] \
    DB [list [line 2]] SR [list [line 3]] M [list [line 3]] SF [list [line 1]] MN [list [line 4]] \
]
set pin_y 1.19

hd::row_clear

# Clock pair and input inverter
lassign [clock_and_input $pin_y] clock_gates input_gates

# Latch R: transmission gate, keeper stack, forward inverter
lassign [latch_r] keep_n keep_p srb_y sr_wall

# Mux
single mr_n nfet mux_n mux
single mr_p pfet mux_p mux
passgate mr mux mr_n CKP mr_p CKN SRB M [list -n_taps [list [line 1]] -p_taps [list [line 4]]]
passgate mf mux mf_n CKN mf_p CKP M SFB [list -n_taps [list [line 0]] -p_taps [list [line 5]]]
set srb_wall [lindex [dict get $walls SRB] end]
set sfb_wall [lindex $last 0]

# Latch F, mirrored. Its transmission gate is always staggered so that its
# clocks use the outer lines and lines 1 and 4 are free for SF and MN.
set sfb_y [bus_above fwd [line 1] [line 1]]
inverter if fwd SF SFB rail left 1 [list -taps [list [line 1]]]
start rail 1
hd::col_gate fbf_d [list fbf_nd SFB $keep_n] [list fbf_pd SFB $keep_p] \
    -want $sfb_y -stubs $sfb_y -xoff -0.06
hd::col_tgate fbf_c [list fbf_nc CKN $keep_n] [list fbf_pc CKP $keep_p] \
    -n_taps [list [line 0]] -p_taps [list [line 5]]
slot SF 0
set sf_wall [lindex $last 0]
passgate tgf tg tgf_n CKP tgf_p CKN SF DB [list -n_taps [list [line 5]] -p_taps [list [line 0]] -stagger 1]

# Output: M -> MN -> Q
lassign [pair out1 out1] count_n - count_p -
set ends [expr {max($count_n, $count_p) % 2 ? {MN rail} : {rail MN}}]
inverter out1 out1 M {*}$ends right 0 [list -taps [list [line 3]]]
inverter out2 out2 MN rail Q left 0 [list -taps [list [line 4]]]
if {[llength [dict get $walls Q]] > 1} {
    foreach name [dict get $walls Q] {
        hd::add_tap $name [line 5]
    }
}

hd::col_pin CLK CLK [lindex $clock_gates 0] $pin_y in
hd::col_pin D D [lindex $input_gates 0] $pin_y in
hd::col_pin Q Q [lindex [dict get $walls Q] 0] $pin_y out

set sites [hd::row_place]
hd::frame $sites {CLK D VGND VNB VPB VPWR Q}
hd::row_paint
hd::row_lines

# Keeper data gates reach their inverters' outputs on li1
hd::li_bus SRB $srb_y fbr_d $srb_wall
hd::li_bus SFB $sfb_y $sfb_wall fbf_d

hd::row_pins

# Storage nets, reachable by benches
hd::net_label SR [hd::col_x $sr_wall] 1.305
hd::net_label SF [hd::col_x $sf_wall] 1.305
