# zedet_sc_hd__tgmux2i_1 layout, painted from views/sizes by cells/draw.tcl

proc width {key} {
    return [dict get $::sizes width $key]
}

set low 0.87
set high 1.745
set line {0.495 0.82 1.145 1.47 1.795 2.12}
proc line {k} {
    return [lindex $::line $k]
}

# S and S_N enter on li1 columns at the cell ends, clear of the diffusion
set s_pin 0.23
set s_n_pin 3.91

hd::frame 9 {A0 A1 S S_N VGND VNB VPB VPWR Y}

# A0 inverter, the two pass gates, A1 inverter
hd::rail_slot 0.69 [width inv_n] [width inv_p]
hd::gate_column 1.035 0.69 1.38 [width inv_n] [width inv_p] 1.19
hd::wall 1.38 [width pass_n] [width pass_p]
hd::split_column 1.725 1.38 2.07 [width pass_n] [width pass_p] $high $low
hd::wall 2.07 [width pass_n] [width pass_p]
hd::split_column 2.415 2.07 2.76 [width pass_n] [width pass_p] $high $low
hd::wall 2.76 [width pass_n] [width pass_p]
hd::gate_column 3.105 2.76 3.45 [width inv_n] [width inv_p] 1.19
hd::rail_slot 3.45 [width inv_n] [width inv_p]

# S reaches the first pass gate high (line 4) and the second low (line 0);
# S_N the first low (line 1) and the second high (line 5).
hd::mcon 1.725 [line 4]
hd::mcon 1.725 [line 1]
hd::li_wire 2.415 $high 2.415 [line 5]
hd::mcon 2.415 [line 5]
hd::li_wire 2.415 $low 2.415 [line 0]
hd::mcon 2.415 [line 0]
hd::li_wire $s_pin [line 0] $s_pin [line 4]
hd::mcon $s_pin [line 0]
hd::mcon $s_pin [line 4]
hd::li_wire $s_n_pin [line 1] $s_n_pin [line 5]
hd::mcon $s_n_pin [line 1]
hd::mcon $s_n_pin [line 5]
hd::m1_line [line 4] $s_pin 1.725
hd::m1_line [line 0] $s_pin 2.415
hd::m1_line [line 1] 1.725 $s_n_pin
hd::m1_line [line 5] 2.415 $s_n_pin

# Pins
hd::pin S $s_pin 1.19 in
hd::pin S_N $s_n_pin 1.19 in
hd::li_wire 1.035 1.19 0.69 1.19
hd::pin A0 0.69 1.19 in
hd::li_wire 3.105 1.19 3.45 1.19
hd::pin A1 3.45 1.19 in
hd::pin Y 2.07 1.19 out
