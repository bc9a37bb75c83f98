# zedet_sc_hd__detff_c2mos_1 layout, painted from views/sizes by cells/draw.tcl

source cells/chain.tcl

# met1 lines, and the nets whose walls drop an mcon on them. Clocked stacks
# with CKN on the n gate put CKN on line 0 and CKP on line 5. Those with CKP on
# the n gate are staggered onto the same two lines, except the R keeper, which
# is narrow enough for a split column on lines 1 and 4. That leaves lines 2 to
# 4 for DB, SR, SF and M.
set line {0.495 0.82 1.145 1.47 1.795 2.12}
set wall_taps [dict create \
    CKN [list [line 0] [line 4]] CKP [list [line 1] [line 5]] \
    DB [list [line 2]] SR [list [line 3]] SF [list [line 3]] M [list [line 4]] \
]
set pin_y 1.19
set type_a [list -n_taps [list [line 0]] -p_taps [list [line 5]]]
set type_b [list -n_taps [list [line 5]] -p_taps [list [line 0]] -stagger 1]

hd::row_clear

# Clock pair and input inverter
lassign [clock_and_input $pin_y] clock_gates input_gates

# Latch R: forward inverter, keeper, input clocked inverter
set ir_want [hd::snap [expr {[line 3] - 0.08}]]
set srb_y [bus_above fwd $ir_want [line 3]]
inverter ir fwd SR SRB rail left 1 [list -want $ir_want -taps [list [line 3]]]
set srb_wall [lindex [dict get $walls SRB] end]
lassign [clocked kr keep keep SRB CKP CKN SR rail first \
    [list -want $srb_y -stubs $srb_y -xoff -0.06] \
    [list -n_taps [list [line 1]] -p_taps [list [line 4]]]] kr_data
set sr_wall [lindex $last 0]
clocked lr lat latck DB CKN CKP SR SR first [list -taps [list [line 2]]] $type_a

# Merge
clocked mr mux muxck SR CKP CKN M rail first [list -taps [list [line 3]]] $type_b
clocked mf mux muxck SF CKN CKP M M first [list -taps [list [line 3]]] $type_a

# Latch F, mirrored
clocked lf lat latck DB CKP CKN SF SF last [list -taps [list [line 2]]] $type_b
set sf_wall [lindex $last 0]
set sfb_y [bus_above fwd $ir_want [line 3]]
lassign [clocked kf keep keep SFB CKN CKP SF SF first \
    [list -want $sfb_y -stubs $sfb_y -xoff 0.06] $type_a] kf_data
inverter if fwd SF rail SFB left 1 [list -want $ir_want -taps [list [line 3]]]
set sfb_wall [lindex $last 0]

# Output: M -> Q
inverter out out M rail Q left 0 [list -taps [list [line 4]]]

hd::col_pin CLK CLK [lindex $clock_gates 0] $pin_y in
hd::col_pin D D [lindex $input_gates 0] $pin_y in
hd::col_pin Q Q [lindex [dict get $walls Q] 0] $pin_y out

set sites [hd::row_place]
hd::frame $sites {CLK D VGND VNB VPB VPWR Q}
hd::row_paint
hd::row_lines

# Keeper data gates reach their inverters' outputs on li1
hd::li_bus SRB $srb_y $srb_wall [lindex $kr_data 0]
hd::li_bus SFB $sfb_y [lindex $kf_data 0] $sfb_wall

hd::row_pins

# Storage nets, reachable by benches
hd::net_label SR [hd::col_x $sr_wall] 1.305
hd::net_label SF [hd::col_x $sf_wall] 1.305
