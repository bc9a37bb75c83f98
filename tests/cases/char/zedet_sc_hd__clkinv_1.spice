* Stand-in for the drawn clocked inverter, for deck-writer tests only
.subckt zedet_sc_hd__clkinv_1 A CLK CLK_N VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y CLK n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y CLK_N p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends zedet_sc_hd__clkinv_1
