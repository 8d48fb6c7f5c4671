# SPICE netlists from device lists
namespace eval jarsize::netlist {
    variable pin_count {mos 4 res 3 mim 2}
}

proc jarsize::netlist::kind {model} {
    switch -glob -- $model {
        nfet_01v8 - pfet_01v8 { return mos }
        res_high_po_* { return res }
        cap_mim_m3_1 { return mim }
    }
    error "device model \"$model\" is not one that jarsize draws"
}

proc jarsize::netlist::fmt {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

proc jarsize::netlist::card {device} {
    variable pin_count
    foreach key {name model pins w l} {
        if {![dict exists $device $key]} {
            error "device [expr {[dict exists $device name] ? [dict get $device name] : {without a name}}] has no $key"
        }
    }
    set name [dict get $device name]
    set model [dict get $device model]
    set kind [kind $model]
    set pins [dict get $device pins]
    if {[llength $pins] != [dict get $pin_count $kind]} {
        error "device $name ($model) has [llength $pins] pins, not [dict get $pin_count $kind]"
    }
    foreach size {w l} {
        set value [dict get $device $size]
        if {![string is double -strict $value] || $value <= 0} {
            error "device $name has a bad $size \"$value\""
        }
    }

    set line "X$name [join $pins] sky130_fd_pr__$model"
    switch -- $kind {
        mos - mim { append line " W=[fmt [dict get $device w]] L=[fmt [dict get $device l]]" }
        res { append line " L=[fmt [dict get $device l]]" }
    }
    return $line
}

# Text of a subcircuit. header: comment lines without the star.
proc jarsize::netlist::subckt {cell ports devices header} {
    set text ""
    foreach line $header {
        append text "* $line\n"
    }
    append text ".subckt $cell [join $ports]\n"
    set seen {}
    foreach device $devices {
        set name [dict get $device name]
        if {[dict exists $seen $name]} {
            error "device name $name is used twice"
        }
        dict set seen $name 1
        append text [card $device] "\n"
    }
    append text ".ends $cell\n"
    return $text
}
