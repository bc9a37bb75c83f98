# zedet_sc_hd__clkinv_1 layout, painted from views/sizes by cells/draw.tcl

proc width {key} {
    return [dict get $::sizes width $key]
}

set low 0.87
set high 1.745

hd::frame 5 {A CLK CLK_N VGND VNB VPB VPWR Y}

# Data pair at the rails, clock pair at the output
hd::rail_slot 0.345 [width data_n] [width data_p]
hd::gate_column 0.69 0.345 1.035 [width data_n] [width data_p] 1.19
hd::split_column 1.38 1.035 1.725 [width clock_n] [width clock_p] $high $low
hd::wall 1.725 [width clock_n] [width clock_p]

# Pins
hd::pin A 0.69 1.19 in
hd::li_wire 1.38 0.85 1.15 0.85
hd::pin CLK 1.15 0.85 in
hd::li_wire 1.38 1.87 1.15 1.87
hd::li_wire 1.38 $high 1.38 1.87
hd::pin CLK_N 1.15 1.87 in
hd::li_wire 1.725 1.19 2.07 1.19
hd::pin Y 2.07 1.19 tristate
