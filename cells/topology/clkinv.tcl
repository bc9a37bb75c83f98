# Clocked inverter: Y = !A while CLK is high and CLK_N low, high impedance otherwise

dict set topology ports {A CLK CLK_N VGND VNB VPB VPWR Y}
dict set topology inputs {A CLK CLK_N}
dict set topology outputs {Y}
dict set topology storage {}

# name type drain gate source size
dict set topology devices {
    data_p   pfet xp  A     VPWR data_p
    clock_p  pfet Y   CLK_N xp   clock_p
    clock_n  nfet Y   CLK   xn   clock_n
    data_n   nfet xn  A     VGND data_n
}
