# zedet_sc_hd__detff_tg_1 layout, painted from views/sizes by cells/draw.tcl

proc width {key} {
    return [dict get $::sizes width $key]
}

# Column positions. Gates sit 0.345 um from their slots; 0.46 where a slot's
# mcon faces a clock mcon on the next met1 line; 0.575 across a diffusion break.
set x [dict create]
set position 0.345
foreach {name gap} {
    a0 0     a1 0.46  a2 0.345 a3 0.345 a4 0.345
    b0 0.575 b1 0.345 b2 0.345 b3 0.345 b4 0.345 b5 0.345 b6 0.345
    b7 0.345 b8 0.345 b9 0.345 b10 0.345 b11 0.345 b12 0.46 b13 0.46
    b14 0.345 b15 0.345 b16 0.345 b17 0.345 b18 0.345 b19 0.345 b20 0.345
    b21 0.345 b22 0.46
    c0 0.575 c1 0.345 c2 0.345 c3 0.345 c4 0.345
} {
    set position [expr {$position + $gap}]
    dict set x $name [hd::snap $position]
}
proc at {name} {
    return [dict get $::x $name]
}

# Levels: poly contacts low and high, li1 runs, and the six met1 lines
set low 0.87
set high 1.745
set middle 1.305
set line {0.495 0.82 1.145 1.47 1.795 2.12}
proc line {k} {
    return [lindex $::line $k]
}

hd::frame 28 {CLK D VGND VNB VPB VPWR Q}

# Clock inverters: CLK -> CKN -> CKP
hd::wall [at a0] [width clk2_n] [width clk2_p]
hd::gate_column [at a1] [at a0] [at a2] [width clk2_n] [width clk2_p] $high
hd::rail_slot [at a2] [width clk2_n] [width clk2_p]
hd::gate_column [at a3] [at a2] [at a4] [width clk1_n] [width clk1_p] 1.19
hd::wall [at a4] [width clk1_n] [width clk1_p]

# Input inverter: D -> DB
hd::rail_slot [at b0] [width in_n] [width in_p]
hd::gate_column [at b1] [at b0] [at b2] [width in_n] [width in_p] 1.19
hd::wall [at b2] [width in_n] [width tg_p]

# Latch R: transmission gate, clocked feedback, forward inverter
hd::split_column [at b3] [at b2] [at b4] [width tg_n] [width tg_p] $high $low
hd::wall [at b4] [width tg_n] [width tg_p]
hd::split_column [at b5] [at b4] [at b6] [width keep_n] [width keep_p] $high $low
hd::gate_column [at b7] [at b6] [at b8] [width keep_n] [width keep_p] $high
hd::rail_slot [at b8] [width keep_n] [width keep_p]
hd::gate_column [at b9] [at b8] [at b10] [width fwd_n] [width fwd_p] $middle
hd::wall [at b10] [width mux_n] [width mux_p]

# Mux
hd::split_column [at b11] [at b10] [at b12] [width mux_n] [width mux_p] $high $low
hd::wall [at b12] [width mux_n] [width mux_p]
hd::split_column [at b13] [at b12] [at b14] [width mux_n] [width mux_p] $high $low
hd::wall [at b14] [width mux_n] [width mux_p]

# Latch F, mirrored
hd::gate_column [at b15] [at b14] [at b16] [width fwd_n] [width fwd_p] $middle
hd::rail_slot [at b16] [width keep_n] [width keep_p]
hd::gate_column [at b17] [at b16] [at b18] [width keep_n] [width keep_p] $high
hd::split_column [at b19] [at b18] [at b20] [width keep_n] [width keep_p] $high $low
hd::wall [at b20] [width tg_n] [width tg_p]
hd::split_column [at b21] [at b20] [at b22] [width tg_n] [width tg_p] $high $low
hd::wall [at b22] [width tg_n] [width tg_p]

# Output: M -> MN -> Q
hd::wall [at c0] [width out1_n] [width out1_p]
hd::gate_column [at c1] [at c0] [at c2] [width out1_n] [width out1_p] [line 3]
hd::rail_slot [at c2] [width out1_n] [width out1_p]
hd::gate_column [at c3] [at c2] [at c4] [width out2_n] [width out2_p] 1.16
hd::wall [at c4] [width out2_n] [width out2_p]

# Clock lines. Type X columns take CKN high and CKP low, stacked on lines 4
# and 1; type Y columns reach up to line 5 (CKP) and down to line 0 (CKN).
foreach column {b5 b11 b21} {
    hd::mcon [at $column] [line 4]
    hd::mcon [at $column] [line 1]
}
foreach column {b3 b13 b19} {
    hd::li_wire [at $column] $high [at $column] [line 5]
    hd::mcon [at $column] [line 5]
    hd::li_wire [at $column] $low [at $column] [line 0]
    hd::mcon [at $column] [line 0]
}
hd::mcon [at a1] [line 4]
hd::mcon [at a4] [line 4]
hd::mcon [at a4] [line 0]
hd::mcon [at a0] [line 1]
hd::mcon [at a0] [line 5]
hd::m1_line [line 4] [at a1] [at b21]
hd::m1_line [line 0] [at a4] [at b19]
hd::m1_line [line 1] [at a0] [at b21]
hd::m1_line [line 5] [at a0] [at b19]

# DB and M
hd::mcon [at b2] [line 2]
hd::mcon [at b22] [line 2]
hd::m1_line [line 2] [at b2] [at b22]
hd::mcon [at b12] [line 3]
hd::mcon [at c1] [line 3]
hd::m1_line [line 3] [at b12] [at c1]

# Latch nets on li1
hd::li_wire [at b4] $middle [at b9] $middle
hd::li_wire [at b7] $high [at b10] $high
hd::li_wire [at b14] $high [at b17] $high
hd::li_wire [at b15] $middle [at b20] $middle

# MN runs low under the M contact to the output gate
hd::li_wire [at c0] 0.885 [at c3] 0.885
hd::li_wire [at c3] 0.885 [at c3] 1.16

# Pins
hd::li_wire [at a3] 1.19 1.15 1.19
hd::pin CLK 1.15 1.19 in
hd::li_wire [at b1] 1.19 2.53 1.19
hd::pin D 2.53 1.19 in
hd::li_wire [at c4] 1.87 12.19 1.87
hd::pin Q 12.19 1.87 out

# Storage nets, reachable by benches
hd::net_label SR [at b4] $middle
hd::net_label SF [at b20] $middle
