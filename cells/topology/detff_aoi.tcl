# Topology C: the static transmission-gate latches of Topology A merged by an AOI22 whose selects
# come from a cross-coupled NAND2 pair, so that both selects are high across each clock edge.
# The latches are Topology A's because they are the smaller of the two static latches we have
# drawn (Topology A's cell is 28 sites against Topology B's 36).

dict set topology ports {CLK D VGND VNB VPB VPWR Q}
dict set topology inputs {CLK D}
dict set topology outputs {Q}
dict set topology storage {SR SF}

# name type drain gate source size
# SELR = NAND(CKN, SELF) and SELF = NAND(CKP, SELR). With CLK low (CKN = 1, CKP = 0) SELF is high
# and SELR low, so latch F is selected. At either edge the select that turns on rises first, and
# only then lets the other fall, so the selects are never both low.
dict set topology devices {
    clk1_n  nfet CKN  CLK  VGND clk1_n
    clk1_p  pfet CKN  CLK  VPWR clk1_p
    clk2_n  nfet CKP  CKN  VGND clk2_n
    clk2_p  pfet CKP  CKN  VPWR clk2_p
    in_n    nfet DB   D    VGND in_n
    in_p    pfet DB   D    VPWR in_p
    tgr_n   nfet SR   CKN  DB   tg_n
    tgr_p   pfet SR   CKP  DB   tg_p
    fbr_pc  pfet SR   CKN  xr   keep_p
    fbr_pd  pfet xr   SRB  VPWR keep_p
    fbr_nc  nfet SR   CKP  yr   keep_n
    fbr_nd  nfet yr   SRB  VGND keep_n
    ir_n    nfet SRB  SR   VGND fwd_n
    ir_p    pfet SRB  SR   VPWR fwd_p
    if_n    nfet SFB  SF   VGND fwd_n
    if_p    pfet SFB  SF   VPWR fwd_p
    fbf_pd  pfet xf   SFB  VPWR keep_p
    fbf_pc  pfet SF   CKP  xf   keep_p
    fbf_nd  nfet yf   SFB  VGND keep_n
    fbf_nc  nfet SF   CKN  yf   keep_n
    tgf_n   nfet SF   CKP  DB   tg_n
    tgf_p   pfet SF   CKN  DB   tg_p
    sr_pa   pfet SELR CKN  VPWR sel_p
    sr_pb   pfet SELR SELF VPWR sel_p
    sr_na   nfet SELR CKN  sr_x sel_n
    sr_nb   nfet sr_x SELF VGND sel_n
    sf_pa   pfet SELF CKP  VPWR sel_p
    sf_pb   pfet SELF SELR VPWR sel_p
    sf_na   nfet SELF CKP  sf_x sel_n
    sf_nb   nfet sf_x SELR VGND sel_n
    ar_pd   pfet VPWR SRB  P    aoi_p
    ar_ps   pfet VPWR SELR P    aoi_p
    af_pd   pfet P    SFB  Y    aoi_p
    af_ps   pfet P    SELF Y    aoi_p
    ar_nd   nfet VGND SRB  ar_x aoi_n
    ar_ns   nfet ar_x SELR Y    aoi_n
    af_ns   nfet Y    SELF af_x aoi_n
    af_nd   nfet af_x SFB  VGND aoi_n
    out_n   nfet Q    Y    VGND out_n
    out_p   pfet Q    Y    VPWR out_p
}

# Sized paths
# Loads are {gate KEY} or {pass KEY} for one device gate of that size key, {fF VALUE} for a fixed
# capacitance and {wire VALUE} for the wiring of the node in fF. merge names the AOI22 stage,
# entered at the select that turns on.
# The select NAND2 is entered at its clock pin (nand2_1 A), because the clock arrives after the
# other select has settled. The second clock inverter sits on no timed path at the rising edge
# and stays at the minimum, because the sizer takes one path from each pin. At that size CKP
# trailed CKN by 216 ps at tt_027C_1v80 (make clkq), which lengthens the overlap and every delay
# that waits for SELF. SELR also gates the other NAND2's feedback devices.
# The Q fall at the rising edge waits for SELF to fall as well, one clock inverter and one NAND2
# later than the path below, because the selects overlap.
# The wire loads are each node's wiring, read off the extraction of the first drawing (signoff
# extract of the layout of commit 0f0eb43, parasitics c). CKN and CKP swing in opposite
# directions, and so do SELR and SELF, so their mutual coupling (1.07 and 0.63 fF) is counted
# twice on CKN and SELR.
# pin_wire is the share of a pin's limit that its wiring takes, the measured pin capacitance less
# the fitted gate capacitance, rounded up to 0.05 fF. The characteriser measured 1.965 fF on CLK
# and 1.833 fF on D at tt_027C_1v80 (layout of commit 02d5354), against 1.771 and 1.839 fF of
# fitted gate, so CLK keeps Topology A's 0.20 fF and D needs none.
dict set topology paths {
    clk_to_q {
        pin CLK
        pin_wire 0.20
        rule minimum_delay
        merge 3
        load {{fF 10}}
        stages {
            {from CLK to CKN gate sky130_fd_sc_hd__inv_1 pin A branch 1
                sets {clk1_n X0 clk1_p X1}
                fixed {{gate clk2_n} {gate clk2_p} {pass tg_n} {pass tg_p} {gate keep_n} {gate keep_p}
                    {wire 5.9}}}
            {from CKN to SELR gate sky130_fd_sc_hd__nand2_1 pin A branch 1
                sets {sel_n X3 sel_p X0}
                fixed {{gate sel_n} {gate sel_p} {wire 2.9}}}
            {from SELR to Y gate sky130_fd_sc_hd__a22oi_1 pin A1 branch 1
                sets {aoi_n X6 aoi_p X2}
                fixed {{wire 2.7}}}
            {from Y to Q gate sky130_fd_sc_hd__inv_1 pin A branch 1
                sets {out_n X0 out_p X1}
                fixed {{wire 0.4}}}
        }
    }
    d_to_sr {
        pin D
        load {{gate fwd_n} {gate fwd_p} {wire 1.2}}
        stages {
            {from D to SR gate zedet_sc_hd__tgmux2i_1 pin A0 branch 1
                sets {in_n inv_n in_p inv_p tg_n pass_n tg_p pass_p}
                fixed {}}
        }
    }
}

# As in Topology A, the input inverter and the open transmission gate into SR are one stage.

# Keepers sit on no delay path, so they stay at the template minimum until the retention bench
# sets them. The forward inverters drive only keepers and the AOI22's data inputs, whose edges
# settle before the clock edge.
dict set topology minimum {keep_n keep_p fwd_n fwd_p clk2_n clk2_p}

# fF per um of gate width for the loads above, from the fitted pin of each leaf
dict set topology gate_loads {
    gate {sky130_fd_sc_hd__inv_1 A}
    pass {zedet_sc_hd__tgmux2i_1 S}
}

# Each sized pin may load its driver by at most this factor times the same pin of the kit's
# single-edge flip-flop, as its tt Liberty gives it.
dict set topology pin_limit {cell sky130_fd_sc_hd__dfxtp_1 factor 1.1}
