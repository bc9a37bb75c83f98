package ifneeded zedet::le 0.1 [list source [file join $dir le.tcl]]
