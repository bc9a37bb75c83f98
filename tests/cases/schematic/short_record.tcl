# Inverter whose pull-up record lost its size key
dict set topology ports {A VGND VNB VPB VPWR Y}
dict set topology devices {
    inv_n nfet Y A VGND n
    inv_p pfet Y A VPWR
}
