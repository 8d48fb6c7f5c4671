# Magic layout emitter: the shared parts, then each block's floorplan

apply {{dir} {
    foreach part {layout_cells layout_arrays layout_routing layout_script layout_gilbert} {
        uplevel #0 [list source [file join $dir $part.tcl]]
    }
}} [file dirname [file normalize [info script]]]
