# Inverting transmission-gate mux: Y = !A0 while S is low, !A1 while S is high

dict set topology ports {A0 A1 S S_N VGND VNB VPB VPWR Y}
dict set topology inputs {A0 A1 S S_N}
dict set topology outputs {Y}
dict set topology storage {}

# name type drain gate source size
dict set topology devices {
    inv0_n  nfet N0 A0  VGND inv_n
    inv0_p  pfet N0 A0  VPWR inv_p
    pass0_n nfet Y  S_N N0   pass_n
    pass0_p pfet Y  S   N0   pass_p
    pass1_n nfet Y  S   N1   pass_n
    pass1_p pfet Y  S_N N1   pass_p
    inv1_n  nfet N1 A1  VGND inv_n
    inv1_p  pfet N1 A1  VPWR inv_p
}
