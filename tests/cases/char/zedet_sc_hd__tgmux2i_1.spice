* Stand-in for the drawn transmission-gate mux, for deck-writer tests only
.subckt zedet_sc_hd__tgmux2i_1 A0 A1 S S_N VGND VNB VPB VPWR Y
X0 a0n A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a0n A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 a1n A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 a1n A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y S_N a0n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 Y S a0n VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 Y S a1n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 Y S_N a1n VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends zedet_sc_hd__tgmux2i_1
