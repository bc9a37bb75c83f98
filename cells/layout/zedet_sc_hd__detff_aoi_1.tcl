# zedet_sc_hd__detff_aoi_1 layout, painted from views/sizes by cells/draw.tcl

source cells/chain.tcl

# met1 lines, and the nets whose walls drop an mcon on them. The clocks, DB and
# the storage nets take the lines of Topology A as far as latch F. SRB and SFB
# then run on lines 4 and 3 to the AOI22, the selects on lines 1 and 2, and Y
# on line 0 and, in the F half where its p slots are, on line 4.
set line {0.495 0.82 1.145 1.47 1.795 2.12}
set wall_taps [dict create \
    CKN [list [line 0] [line 4]] CKP [list [line 1] [line 5]] \
    DB [list [line 2]] SR [list [line 3]] SF [list [line 1]] \
    SRB [list [line 4]] SFB [list [line 3]] SELR [list [line 1]] SELF [list [line 2]] \
    P [list [line 5]] Y [list [line 0] [line 4]] \
]
set pin_y 1.19

hd::row_clear

# Clock pair and input inverter
lassign [clock_and_input $pin_y] clock_gates input_gates

# Latch R: transmission gate, keeper stack, forward inverter
lassign [latch_r] keep_n keep_p srb_y sr_wall
set srb_wall [lindex [dict get $walls SRB] end]

# Latch F, mirrored, with the clocks of its transmission gate on the outer lines
set sfb_y [bus_above fwd [line 1] [line 1]]
inverter if fwd SF SFB rail left 1 [list -taps [list [line 1]]]
set sfb_wall [lindex [dict get $walls SFB] 0]
start rail 1
hd::col_gate fbf_d [list fbf_nd SFB $keep_n] [list fbf_pd SFB $keep_p] \
    -want $sfb_y -stubs $sfb_y -xoff -0.06
hd::col_tgate fbf_c [list fbf_nc CKN $keep_n] [list fbf_pc CKP $keep_p] \
    -n_taps [list [line 0]] -p_taps [list [line 5]]
slot SF 0
set sf_wall [lindex $last 0]
passgate tgf tg tgf_n CKP tgf_p CKN SF DB [list -n_taps [list [line 5]] -p_taps [list [line 0]] -stagger 1]

# Select NAND2 pair: SELR = NAND(CKN, SELF), SELF = NAND(CKP, SELR)
nand2 sr sel CKN SELF SELR sr_x [list -taps [list [line 0]]] [list -taps [list [line 2]]]
nand2 sf sel CKP SELR SELF sf_x [list -taps [list [line 5]]] [list -taps [list [line 1]]]

# AOI22: the R half pulls P up from VPWR, the F half pulls Y up from P
aoi_half ar aoi SRB SELR {VGND ar_x_f1 Y ar_x_f2 VGND} {VPWR P VPWR P VPWR} \
    [list -taps [list [line 4]]] [list -taps [list [line 1]]]
hd::col_break b[incr serial]
aoi_half af aoi SFB SELF {VGND af_x_f1 Y af_x_f2 VGND} {Y P Y P Y} \
    [list -taps [list [line 3]]] [list -taps [list [line 2]]]

# Output: Y -> Q
hd::col_break b[incr serial]
set last ""
inverter out out Y rail Q left 0 [list -taps [list [line 0]]]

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
