# locked corners, passives and the square-law start
namespace eval jarsize::corners {
    # Corners of the mixer and VGA specifications. The supply is scaled from
    # the nominal one that the user gives (1.71 and 1.89 V at 1.8 V).
    variable locked {
        tt      {process tt temp 27  supply 1.00 res typ  cap typ}
        ss_hot  {process ss temp 125 supply 0.95 res high cap high}
        ff_cold {process ff temp -40 supply 1.05 res low  cap low}
    }

    # Square-law fit, ID = K/2 W/L (VGS - VT)^2, of nfet_01v8 W=5 L=0.15
    # over 100 to 250 uA at VDS 0.5 V and tt, in A/V^2 and V. The sizing
    # starts from it and then moves to the gm/ID tables.
    variable square {
        tt {nshort {0.1849e-3 0.651}}
    }

    # res_high_po at 27 C, nominal: R = slope * L + ends (ohm, L in um),
    # from two lengths of each width in ngspice
    variable resistor {
        res_high_po_0p35 {width 0.35 slope 995.0 ends 963.0}
        res_high_po_0p69 {width 0.69 slope 471.0 ends 526.0}
        res_high_po_1p41 {width 1.41 slope 230.0 ends 279.0}
        res_high_po_5p73 {width 5.73 slope 56.7  ends 72.7}
    }

    # resistor and MIM factors at the passive corners, temperature included
    # for the resistors (measured at the locked corners' temperatures)
    variable passive {
        tt      {res 1.000 cap 1.000}
        ss_hot  {res 1.172 cap 1.115}
        ff_cold {res 0.850 cap 0.890}
    }

    # cap_mim_m3_1: 2 fF/um2 on plates grown by 0.15 um
    variable mim_density 2.0e-15
    variable mim_grow 0.15
}

proc jarsize::corners::names {} {
    variable locked
    return [dict keys $locked]
}

proc jarsize::corners::get {corner key} {
    variable locked
    if {![dict exists $locked $corner]} {
        error "unknown corner \"$corner\"; known: [join [dict keys $locked] {, }]"
    }
    return [dict get $locked $corner $key]
}

proc jarsize::corners::supply {corner nominal} {
    return [expr {$nominal * [get $corner supply]}]
}

# K and VT of a device class at a corner
proc jarsize::corners::mos {corner kind} {
    variable square
    if {![dict exists $square $corner $kind]} {
        error "no square-law fit for $kind at corner \"$corner\""
    }
    return [dict get $square $corner $kind]
}

proc jarsize::corners::resistance {model length corner} {
    variable resistor
    variable passive
    if {![dict exists $resistor $model]} {
        error "unknown resistor model \"$model\""
    }
    set entry [dict get $resistor $model]
    set nominal [expr {[dict get $entry slope] * $length + [dict get $entry ends]}]
    return [expr {$nominal * [dict get $passive $corner res]}]
}

# body length that gives a nominal resistance
proc jarsize::corners::resistor_length {model ohms} {
    variable resistor
    set entry [dict get $resistor $model]
    set length [expr {($ohms - [dict get $entry ends]) / [dict get $entry slope]}]
    if {$length < 0.5} {
        error "$model cannot be drawn at $ohms ohm (shorter than 0.5 um)"
    }
    return $length
}

proc jarsize::corners::mim {width length corner} {
    variable mim_density
    variable mim_grow
    variable passive
    set area [expr {($width + $mim_grow) * ($length + $mim_grow)}]
    return [expr {$mim_density * $area * [dict get $passive $corner cap]}]
}

# square plate (um) for a capacitance at tt, on a 0.01 um grid
proc jarsize::corners::mim_side {farads} {
    variable mim_density
    variable mim_grow
    set side [expr {sqrt($farads / $mim_density) - $mim_grow}]
    return [expr {max(2.0, ceil($side * 100.0) / 100.0)}]
}
