# Topology B: two static C2MOS latches of opposite phase merged by a pair of clocked inverters
# Latch R is transparent while CLK is low and holds the bit taken at the rising edge; latch F is its mirror.

dict set topology ports {CLK D VGND VNB VPB VPWR Q}
dict set topology inputs {CLK D}
dict set topology outputs {Q}
dict set topology storage {SR SF}

# name type drain gate source size
# Every clocked inverter has its data device at the rail and its clock device at the output.
dict set topology devices {
    clk1_n  nfet CKN  CLK VGND clk1_n
    clk1_p  pfet CKN  CLK VPWR clk1_p
    clk2_n  nfet CKP  CKN VGND clk2_n
    clk2_p  pfet CKP  CKN VPWR clk2_p
    in_n    nfet DB   D   VGND in_n
    in_p    pfet DB   D   VPWR in_p
    lr_pd   pfet ar   DB  VPWR lat_p
    lr_pc   pfet SR   CKP ar   latck_p
    lr_nc   nfet SR   CKN br   latck_n
    lr_nd   nfet br   DB  VGND lat_n
    kr_pd   pfet xr   SRB VPWR keep_p
    kr_pc   pfet SR   CKN xr   keep_p
    kr_nc   nfet SR   CKP yr   keep_n
    kr_nd   nfet yr   SRB VGND keep_n
    ir_n    nfet SRB  SR  VGND fwd_n
    ir_p    pfet SRB  SR  VPWR fwd_p
    lf_pd   pfet af   DB  VPWR lat_p
    lf_pc   pfet SF   CKN af   latck_p
    lf_nc   nfet SF   CKP bf   latck_n
    lf_nd   nfet bf   DB  VGND lat_n
    kf_pd   pfet xf   SFB VPWR keep_p
    kf_pc   pfet SF   CKP xf   keep_p
    kf_nc   nfet SF   CKN yf   keep_n
    kf_nd   nfet yf   SFB VGND keep_n
    if_n    nfet SFB  SF  VGND fwd_n
    if_p    pfet SFB  SF  VPWR fwd_p
    mr_pd   pfet am   SR  VPWR mux_p
    mr_pc   pfet M    CKN am   muxck_p
    mr_nc   nfet M    CKP bm   muxck_n
    mr_nd   nfet bm   SR  VGND mux_n
    mf_pd   pfet cm   SF  VPWR mux_p
    mf_pc   pfet M    CKP cm   muxck_p
    mf_nc   nfet M    CKN dm   muxck_n
    mf_nd   nfet dm   SF  VGND mux_n
    out_n   nfet Q    M   VGND out_n
    out_p   pfet Q    M   VPWR out_p
}

# Sized paths
# Loads are {gate KEY} for one device gate of that size key, {fF VALUE} for a fixed capacitance
# and {wire VALUE} for the wiring of the node in fF. Clock gates of clocked inverters are counted
# as gate loads, as the keepers' clock gates are in Topology A.
# The merge reads SR and SF rather than SRB and SFB, so M = !D and one output inverter drives Q.
# The sizer predicts 776 ps of clock-to-Q at ss_125C_1v60 for this against 783 ps for reading
# SRB through two output inverters.
# The clock path is sized at equal effort. Least-delay sizing does not settle here, because the
# merge's clock gates load CKN and CKP, and the least-delay merge size jumps between its clamp and
# about six times that as those loads move, so the rounds never meet.
# The merge stage's clock pin (clkinv_1 CLK) is one n device, but CKP also gates the p clock
# device of the other merge clocked inverter, which is off the path. The sizer counts every device
# of a stage's size keys on its input net, so CKN to CKP drives 1 + 0.42 / 0.36 of the merge's
# pin. In the same way DB gates the data devices of both latch input clocked inverters, and the
# input inverter drives twice the latch's pin. Both branches are therefore 1.
# The wire loads are each node's wiring, read off the extraction of the first drawing (signoff
# extract of the layout of commit 468326d, parasitics c). The 1.2 fF of CKN to CKP coupling is
# counted twice on each, because the two swing in opposite directions.
# pin_wire is the share of a pin's limit that its wiring takes, the measured pin capacitance less
# the fitted gate capacitance, rounded up to 0.05 fF. The characteriser measured 1.928 fF on CLK
# and 1.873 fF on D at tt_027C_1v80 (the Liberty of commit 8bdd056), against 1.719 and 1.639 fF of
# fitted gate, so D was still over its 1.846 fF limit with the 0.20 fF share of the round before.
# The forward inverters drive only their keepers' data gates and lie on no timed path, so they
# stay at the minimum with the keepers.
dict set topology paths {
    clk_to_q {
        pin CLK
        pin_wire 0.25
        rule equal_effort
        merge 3
        load {{fF 10}}
        stages {
            {from CLK to CKN gate sky130_fd_sc_hd__inv_1 pin A branch 1
                sets {clk1_n X0 clk1_p X1}
                fixed {{gate latck_n} {gate latck_p} {gate keep_n} {gate keep_p}
                    {gate muxck_n} {gate muxck_p} {wire 7.2}}}
            {from CKN to CKP gate sky130_fd_sc_hd__inv_1 pin A branch 1
                sets {clk2_n X0 clk2_p X1}
                fixed {{gate latck_n} {gate latck_p} {gate keep_n} {gate keep_p} {wire 7.3}}}
            {from CKP to M gate zedet_sc_hd__clkinv_1 pin CLK branch 1
                sets {muxck_n clock_n muxck_p clock_p mux_n data_n mux_p data_p}
                fixed {{wire 2.5}}}
            {from M to Q gate sky130_fd_sc_hd__inv_1 pin A branch 1
                sets {out_n X0 out_p X1}
                fixed {{wire 0.4}}}
        }
    }
    d_to_sr {
        pin D
        pin_wire 0.25
        load {{gate fwd_n} {gate fwd_p} {gate mux_n} {gate mux_p} {wire 2.3}}
        stages {
            {from D to DB gate sky130_fd_sc_hd__inv_1 pin A branch 1
                sets {in_n X0 in_p X1}
                fixed {{wire 3.2}}}
            {from DB to SR gate zedet_sc_hd__clkinv_1 pin A branch 1
                sets {lat_n data_n lat_p data_p latck_n clock_n latck_p clock_p}
                fixed {}}
        }
    }
}

# Keepers sit on no delay path, so they stay at the template minimum until the retention bench
# sets them.
dict set topology minimum {keep_n keep_p fwd_n fwd_p}

# fF per um of gate width for the loads above, from the fitted pin of each leaf
dict set topology gate_loads {
    gate {sky130_fd_sc_hd__inv_1 A}
}

# Each sized pin may load its driver by at most this factor times the same pin of the kit's
# single-edge flip-flop, as its tt Liberty gives it.
dict set topology pin_limit {cell sky130_fd_sc_hd__dfxtp_1 factor 1.1}
