package ifneeded jarsize 0.1 [list source [file join $dir jarsize.tcl]]
