# Inverter whose pull-up names a device type the writer does not know
dict set topology ports {A VGND VNB VPB VPWR Y}
dict set topology devices {
    inv_n nfet Y A VGND n
    inv_p pmos Y A VPWR p
}
