# Single-edge reference: a master-slave flip-flop of the same static transmission-gate latches as Topology A
# The master is transparent while CLK is low and the slave while CLK is high, so Q takes D at the rising edge.

dict set topology ports {CLK D VGND VNB VPB VPWR Q}
dict set topology inputs {CLK D}
dict set topology outputs {Q}
dict set topology storage {SM SS}

# name type drain gate source size
dict set topology devices {
    clk1_n  nfet CKN  CLK VGND clk1_n
    clk1_p  pfet CKN  CLK VPWR clk1_p
    clk2_n  nfet CKP  CKN VGND clk2_n
    clk2_p  pfet CKP  CKN VPWR clk2_p
    in_n    nfet DB   D   VGND in_n
    in_p    pfet DB   D   VPWR in_p
    tgm_n   nfet SM   CKN DB   tgm_n
    tgm_p   pfet SM   CKP DB   tgm_p
    fbm_pc  pfet SM   CKN xm   keep_p
    fbm_pd  pfet xm   SMB VPWR keep_p
    fbm_nc  nfet SM   CKP ym   keep_n
    fbm_nd  nfet ym   SMB VGND keep_n
    im_n    nfet SMB  SM  VGND fwdm_n
    im_p    pfet SMB  SM  VPWR fwdm_p
    tgs_n   nfet SS   CKP SMB  tgs_n
    tgs_p   pfet SS   CKN SMB  tgs_p
    fbs_pc  pfet SS   CKP xs   keep_p
    fbs_pd  pfet xs   SSB VPWR keep_p
    fbs_nc  nfet SS   CKN ys   keep_n
    fbs_nd  nfet ys   SSB VGND keep_n
    is_n    nfet SSB  SS  VGND fwds_n
    is_p    pfet SSB  SS  VPWR fwds_p
    out_n   nfet Q    SSB VGND out_n
    out_p   pfet Q    SSB VPWR out_p
}

# Output stage
# SS carries D's sense and SSB its inverse, so Q is one inverter from SSB or two from SS. We
# drive Q from SSB, because both give five stages from CLK and the sizer, before the wire loads
# were added, predicted 452.9 ps mean clock-to-Q at ss_125C_1v60 this way against 459.8 ps with
# two inverters from SS, with two devices fewer.

# Sized paths
# Stages, loads and pin limits follow Topology A. The slave's transmission gate is fitted as the
# tgmux2i_1 select, like Topology A's merge. Only its n gate sits on CKP, and its p gate is a
# fixed load of CKN, so the sizer counts the n gate's share of the stage on CKP.
# pin_wire is the share of a pin's limit that its wiring takes, found as Topology A's was. The
# characteriser measured CLK at 1.980 fF at tt_027C_1v80 on the cell drawn at commit 00a7b46, whose
# gates were held to 1.771 fF, so the wiring takes 0.25 fF rounded up to 0.05 fF. With Topology
# A's 0.20 fF that cell was 0.007 fF over its limit. D measured 1.797 fF, inside its limit.
# The wire loads are each node's wiring in the extraction of the first drawing, sized without
# them (signoff extract, parasitics c), with the mutual coupling of CKN and CKP (1.8 fF) counted
# twice on each as in Topology A.
dict set topology paths {
    clk_to_q {
        pin CLK
        pin_wire 0.25
        rule minimum_delay
        merge 3
        load {{fF 10}}
        stages {
            {from CLK to CKN gate sky130_fd_sc_hd__inv_1 pin A branch 1
                sets {clk1_n X0 clk1_p X1}
                fixed {{pass tgm_n} {pass tgs_p} {gate keep_n} {gate keep_p} {wire 7.2}}}
            {from CKN to CKP gate sky130_fd_sc_hd__inv_1 pin A branch 1
                sets {clk2_n X0 clk2_p X1}
                fixed {{pass tgm_p} {gate keep_n} {gate keep_p} {wire 6.9}}}
            {from CKP to SS gate zedet_sc_hd__tgmux2i_1 pin S branch 1
                sets {tgs_n pass_n tgs_p pass_p fwdm_n inv_n fwdm_p inv_p}
                fixed {{wire 2.0}}}
            {from SS to SSB gate sky130_fd_sc_hd__inv_1 pin A branch 1
                sets {fwds_n X0 fwds_p X1}
                fixed {{gate keep_n} {gate keep_p} {wire 1.7}}}
            {from SSB to Q gate sky130_fd_sc_hd__inv_1 pin A branch 1
                sets {out_n X0 out_p X1}
                fixed {{wire 0.7}}}
        }
    }
    d_to_sr {
        pin D
        load {{gate fwdm_n} {gate fwdm_p} {wire 1.4}}
        stages {
            {from D to SM gate zedet_sc_hd__tgmux2i_1 pin A0 branch 1
                sets {in_n inv_n in_p inv_p tgm_n pass_n tgm_p pass_p}
                fixed {}}
        }
    }
}

# Keepers sit on no delay path, so they stay at the template minimum until the retention bench
# sets them.
dict set topology minimum {keep_n keep_p}

# fF per um of gate width for the loads above, from the fitted pin of each leaf
dict set topology gate_loads {
    gate {sky130_fd_sc_hd__inv_1 A}
    pass {zedet_sc_hd__tgmux2i_1 S}
}

# Each sized pin may load its driver by at most this factor times the same pin of the kit's
# single-edge flip-flop, as its tt Liberty gives it.
dict set topology pin_limit {cell sky130_fd_sc_hd__dfxtp_1 factor 1.1}
