package ifneeded reliq 0.1 [list source [file join $dir reliq.tcl]]
