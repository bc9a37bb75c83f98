# Topology A: two static transmission-gate latches of opposite phase merged by a transmission-gate mux
# Latch R is transparent while CLK is low and holds the bit taken at the rising edge; latch F is its mirror.

dict set topology ports {CLK D VGND VNB VPB VPWR Q}
dict set topology inputs {CLK D}
dict set topology outputs {Q}
dict set topology storage {SR SF}

# name type drain gate source size
dict set topology devices {
    clk1_n  nfet CKN  CLK VGND clk1_n
    clk1_p  pfet CKN  CLK VPWR clk1_p
    clk2_n  nfet CKP  CKN VGND clk2_n
    clk2_p  pfet CKP  CKN VPWR clk2_p
    in_n    nfet DB   D   VGND in_n
    in_p    pfet DB   D   VPWR in_p
    tgr_n   nfet SR   CKN DB   tg_n
    tgr_p   pfet SR   CKP DB   tg_p
    fbr_pc  pfet SR   CKN xr   keep_p
    fbr_pd  pfet xr   SRB VPWR keep_p
    fbr_nc  nfet SR   CKP yr   keep_n
    fbr_nd  nfet yr   SRB VGND keep_n
    ir_n    nfet SRB  SR  VGND fwd_n
    ir_p    pfet SRB  SR  VPWR fwd_p
    mr_n    nfet M    CKP SRB  mux_n
    mr_p    pfet M    CKN SRB  mux_p
    mf_n    nfet M    CKN SFB  mux_n
    mf_p    pfet M    CKP SFB  mux_p
    if_n    nfet SFB  SF  VGND fwd_n
    if_p    pfet SFB  SF  VPWR fwd_p
    fbf_pd  pfet xf   SFB VPWR keep_p
    fbf_pc  pfet SF   CKP xf   keep_p
    fbf_nd  nfet yf   SFB VGND keep_n
    fbf_nc  nfet SF   CKN yf   keep_n
    tgf_n   nfet SF   CKP DB   tg_n
    tgf_p   pfet SF   CKN DB   tg_p
    out1_n  nfet MN   M   VGND out1_n
    out1_p  pfet MN   M   VPWR out1_p
    out2_n  nfet Q    MN  VGND out2_n
    out2_p  pfet Q    MN  VPWR out2_p
}
