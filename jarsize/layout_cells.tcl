# Layout cells: grid and rules, shapes, generator devices, vias and tap rings

namespace eval jarsize::layout {
    variable modelKinds {
        nfet_01v8 mos pfet_01v8 mos
        res_high_po_0p35 res res_high_po_0p69 res res_high_po_1p41 res res_high_po_5p73 res
        cap_mim_m3_1 mim
    }
    variable pinNames {mos {d g s b} res {a b body} mim {top bottom}}
    variable resWidths {
        res_high_po_0p35 0.35 res_high_po_0p69 0.69 res_high_po_1p41 1.41 res_high_po_5p73 5.73
    }

    # Dimensions in um. The device figures follow the sky130 Magic generators
    # (nf=1, no guard ring, gate contact on top only, no dummy poly).
    variable rule
    array set rule {
        grid         200
        mosDiffExt   0.29
        mosContact   0.145
        mosStripHalf 0.115
        mosPadRise   0.275
        mosPolyTop   0.44
        mosPolyBot   0.13
        mosOrigin    0.155
        resHead      2.16
        resDelta     0.16
        maxStrip     30.0
        mosGap       0.36
        resGap       0.6
        extWidth     0.26
        via1         0.26
        via1Pad      0.32
        via2         0.28
        via2Pad      0.38
        via3         0.32
        via3Pad      0.42
        track        0.38
        trackPitch   0.58
        trackEnd     0.5
        bandMargin   0.45
        ringBand     0.6
        ringMargin   1.0
        tapPitch     10.0
        tapReach     15.0
        wellGrow     0.3
        vertical     0.42
        verticalPitch 1.0
        jog          0.5
        arrayGap     1.0
        columnGap    1.5
        capMargin    2.0
        besideGap    1.3
        edgeMargin   1.0
        railWidth    1.0
        capmKeepout  1.34
        metalSpace   0.3
        checkMargin  0.1
    }
}

# Device kinds

proc jarsize::layout::kindOf {model} {
    variable modelKinds
    if {![dict exists $modelKinds $model]} {
        error "layout: unknown model '$model'"
    }
    return [dict get $modelKinds $model]
}

proc jarsize::layout::baseName {name} {
    regexp {^(.*?)([a-z]*)$} $name -> base unit
    return $base
}

proc jarsize::layout::onHundredth {value} {
    expr {abs($value * 100.0 - round($value * 100.0)) < 1e-6}
}


# Device entries: the fields, models, pins, sizes and bodies that every
# floorplan needs, and each device's group among the floorplan's groups,
# which map a group to the device kinds that it may hold.
proc jarsize::layout::checkDevices {devices groupKinds} {
    variable modelKinds
    variable pinNames
    variable resWidths
    if {[llength $devices] == 0} {
        error "layout: the device list is empty"
    }
    set seen {}
    foreach device $devices {
        if {[catch {dict size $device}]} {
            error "layout: device entry is not a dict: $device"
        }
        foreach key {name model pins w l group} {
            if {![dict exists $device $key]} {
                set label [expr {[dict exists $device name] ? [dict get $device name] : $device}]
                error "layout: device '$label' has no '$key' field"
            }
        }
        set name [dict get $device name]
        if {[dict exists $seen $name]} {
            error "layout: device '$name' appears twice"
        }
        dict set seen $name 1
        if {![dict exists $modelKinds [dict get $device model]]} {
            error "layout: device '$name' has unknown model '[dict get $device model]'"
        }
        set kind [kindOf [dict get $device model]]
        set group [dict get $device group]
        if {![dict exists $groupKinds $group]} {
            error "layout: device '$name' has unknown group '$group'"
        }
        if {$kind ni [dict get $groupKinds $group]} {
            error "layout: device '$name' is a $kind, which group '$group' cannot hold"
        }
        set expected [llength [dict get $pinNames $kind]]
        if {[llength [dict get $device pins]] != $expected} {
            error "layout: device '$name' has [llength [dict get $device pins]] pins, a $kind has $expected"
        }
        foreach key {w l} {
            set value [dict get $device $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "layout: device '$name' has $key '$value', which is not a positive number"
            }
            if {![onHundredth $value]} {
                error "layout: device '$name' has $key $value, which is not a multiple of 0.01 um"
            }
        }
        if {$kind eq "res"} {
            set model [dict get $device model]
            if {abs([dict get $device w] - [dict get $resWidths $model]) > 1e-6} {
                error "layout: device '$name' has w [dict get $device w], but $model is [dict get $resWidths $model] um wide"
            }
            if {[lindex [dict get $device pins] 2] ne "VSS"} {
                error "layout: resistor '$name' has its body on [lindex [dict get $device pins] 2], not VSS"
            }
        }
        if {$kind eq "mos"} {
            set body [lindex [dict get $device pins] 3]
            set wanted [expr {[dict get $device model] eq "pfet_01v8" ? "VDD" : "VSS"}]
            if {$body ne $wanted} {
                error "layout: transistor '$name' has its body on $body, not $wanted"
            }
        }
    }
    foreach group [dict keys $groupKinds] {
        if {[llength [groupDevices $devices $group]] == 0} {
            error "layout: group '$group' has no devices"
        }
    }
}

# Every device of each group has the same number of identical units, and an
# even number, for a common-centroid pattern.
proc jarsize::layout::checkMatched {devices groups} {
    foreach group $groups {
        set counts {}
        dict for {base list} [units $devices $group] {
            lappend counts [llength $list]
            foreach unit $list {
                foreach key {model w l} {
                    if {[dict get $unit $key] ne [dict get [lindex $list 0] $key]} {
                        error "layout: units of '$base' in group '$group' differ in $key"
                    }
                }
            }
        }
        if {[llength [lsort -unique $counts]] != 1} {
            error "layout: the devices of group '$group' have unequal unit counts ($counts)"
        }
        if {[lindex $counts 0] % 2} {
            error "layout: group '$group' needs an even unit count per device for its common-centroid pattern, it has [lindex $counts 0]"
        }
    }
}

proc jarsize::layout::groupDevices {devices group} {
    set result {}
    foreach device $devices {
        if {[dict get $device group] eq $group} {
            lappend result $device
        }
    }
    return $result
}

# Units of each device of a group, by base name in name order
proc jarsize::layout::units {devices group} {
    set result [dict create]
    foreach device [lsort -command [list jarsize::layout::compareNames] [groupDevices $devices $group]] {
        dict lappend result [baseName [dict get $device name]] $device
    }
    return $result
}

proc jarsize::layout::compareNames {a b} {
    string compare [dict get $a name] [dict get $b name]
}

proc jarsize::layout::groupUnits {devices group} {
    set result {}
    dict for {base list} [units $devices $group] {
        lappend result {*}$list
    }
    return $result
}

# Geometry state

proc jarsize::layout::G {um} {
    variable rule
    expr {int(round($um * $rule(grid)))}
}

proc jarsize::layout::U {grid} {
    variable rule
    format %.3f [expr {double($grid) / $rule(grid)}]
}

proc jarsize::layout::R {name} {
    variable rule
    G $rule($name)
}

proc jarsize::layout::reset {} {
    variable cells
    variable cellOrder
    variable deviceKeys
    variable deviceSpecs
    variable verticals
    variable ghosts
    variable wires
    array unset cells
    array set cells {}
    set cellOrder {}
    set deviceKeys [dict create]
    set deviceSpecs [dict create]
    set verticals {}
    set ghosts {}
    set wires {}
}

proc jarsize::layout::newCell {name} {
    variable cells
    variable cellOrder
    if {$name in $cellOrder} {
        error "layout: cell '$name' is drawn twice"
    }
    lappend cellOrder $name
    set cells($name,shapes) {}
    set cells($name,insts) {}
    set cells($name,labels) {}
}

# The first cell drawn after a reset is the block's top cell, which holds
# the routing and is written last.
proc jarsize::layout::topCell {} {
    variable cellOrder
    if {[llength $cellOrder] == 0} {
        error "layout: no top cell is drawn yet"
    }
    lindex $cellOrder 0
}

proc jarsize::layout::paint {cell layer x1 y1 x2 y2 {net ""}} {
    variable cells
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {$x1 == $x2 || $y1 == $y2} {
        error "layout: empty $layer rectangle in $cell at $x1 $y1"
    }
    lappend cells($cell,shapes) [list $layer $x1 $y1 $x2 $y2 $net]
}

proc jarsize::layout::square {cell layer x y size {net ""}} {
    set half [expr {$size / 2}]
    paint $cell $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x - $half + $size}] [expr {$y - $half + $size}] $net
}

proc jarsize::layout::place {cell kind ref x y {orient ""}} {
    variable cells
    lappend cells($cell,insts) [list $kind $ref $x $y $orient]
}

proc jarsize::layout::label {cell net layer x1 y1 x2 y2} {
    variable cells
    lappend cells($cell,labels) [list $net $layer $x1 $y1 $x2 $y2]
}

# One generator cell for each distinct device shape
proc jarsize::layout::deviceCell {model params} {
    variable deviceKeys
    variable deviceSpecs
    set spec [list $model {*}$params]
    if {![dict exists $deviceKeys $spec]} {
        set key [format d%02d [dict size $deviceKeys]]
        dict set deviceKeys $spec $key
        dict set deviceSpecs $key $spec
    }
    return [dict get $deviceKeys $spec]
}

# Vias with their metal pads, centred at x y
proc jarsize::layout::via1 {cell x y {net ""}} {
    square $cell via1 $x $y [R via1] $net
    square $cell m1 $x $y [R via1Pad] $net
    square $cell m2 $x $y [R via1Pad] $net
}

proc jarsize::layout::via2 {cell x y {net ""}} {
    square $cell via2 $x $y [R via2] $net
    square $cell m2 $x $y [R via2Pad] $net
    square $cell m3 $x $y [R via2Pad] $net
}

proc jarsize::layout::via3 {cell x y {net ""}} {
    square $cell via3 $x $y [R via3] $net
    square $cell m3 $x $y [R via3Pad] $net
    square $cell m4 $x $y [R via3Pad] $net
}

# Closed tap ring of diffusion and li on one band, with licon cuts at the
# corners and about every pitch um along the sides; with a pitch of 0 only
# the corners get cuts. Every cut becomes a node of the extracted resistor network,
# and continuous cuts made the supply networks too large to simulate.
proc jarsize::layout::tapRing {cell x1 y1 x2 y2 type net pitch} {
    set band [R ringBand]
    set cut [G 0.17]
    set diff [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    foreach side [ringSides $x1 $y1 $x2 $y2] {
        paint $cell $diff {*}$side $net
        paint $cell li {*}$side $net
    }
    set inset [expr {($band - $cut) / 2}]
    set xs [cutPlaces [expr {$x1 + $inset}] [expr {$x2 - $inset - $cut}] $pitch]
    set ys [cutPlaces [expr {$y1 + $inset}] [expr {$y2 - $inset - $cut}] $pitch]
    foreach x $xs {
        foreach y [list [lindex $ys 0] [lindex $ys end]] {
            paint $cell $contact $x $y [expr {$x + $cut}] [expr {$y + $cut}] $net
        }
    }
    foreach y [lrange $ys 1 end-1] {
        foreach x [list [lindex $xs 0] [lindex $xs end]] {
            paint $cell $contact $x $y [expr {$x + $cut}] [expr {$y + $cut}] $net
        }
    }
}

proc jarsize::layout::ringSides {x1 y1 x2 y2} {
    set band [R ringBand]
    list [list $x1 $y1 $x2 [expr {$y1 + $band}]] \
        [list $x1 [expr {$y2 - $band}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $band}] $y2] \
        [list [expr {$x2 - $band}] $y1 $x2 $y2]
}

# Evenly spaced cut positions from low to high, both ends included
proc jarsize::layout::cutPlaces {low high pitch} {
    set count 1
    if {$pitch > 0} {
        set count [expr {max(1, int(ceil(double($high - $low) / [G $pitch])))}]
    }
    set places {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend places [expr {$low + ($high - $low) * $index / $count}]
    }
    return $places
}


# Capacitor footprints relative to the generator cell's origin, unflipped.
# The top plate is reached on metal4 over its contact, the bottom plate on
# the generator's metal4 strip along the right side.
proc jarsize::layout::capShapes {w l} {
    set hw [G [expr {$w / 2.0}]]
    set hl [G [expr {$l / 2.0}]]
    dict create \
        plate [list [expr {-$hw - [G 0.93]}] [expr {-$hl - [G 0.2]}] [expr {$hw + [G 0.93]}] [expr {$hl + [G 0.2]}]] \
        capm [list [expr {-$hw - [G 0.73]}] -$hl [expr {$hw - [G 0.73]}] $hl] \
        top [list [expr {-$hw - [G 0.535]}] [expr {-$hl + [G 0.195]}] [expr {$hw - [G 0.925]}] [expr {$hl - [G 0.195]}]] \
        strip [list [expr {$hw + [G 0.43]}] [expr {-$hl - [G 0.14]}] [expr {$hw + [G 0.91]}] [expr {$hl + [G 0.14]}]]
}

proc jarsize::layout::mirrorBox {box} {
    lassign $box x1 y1 x2 y2
    list [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc jarsize::layout::moveBox {box dx dy} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# A MIM capacitor placed in the top cell at cx cy, turned over about its
# vertical axis when flip is 1. Its plates and metal4 go in as ghosts for the
# spacing checks. Returns its shapes (capShapes) where they land.
proc jarsize::layout::placeCapacitor {device cx cy flip} {
    lassign [dict get $device pins] topNet bottomNet
    set w [dict get $device w]
    set l [dict get $device l]
    set key [deviceCell [dict get $device model] [list w $w l $l]]
    place [topCell] dev $key $cx $cy [expr {$flip ? "h" : ""}]
    set shapes [capShapes $w $l]
    foreach part {plate capm top strip} {
        set box [dict get $shapes $part]
        if {$flip} { set box [mirrorBox $box] }
        dict set shapes $part [moveBox $box $cx $cy]
    }
    ghost m3 [dict get $shapes plate] $bottomNet
    ghost capm [dict get $shapes capm] $bottomNet
    ghost m4 [dict get $shapes top] $topNet
    ghost m4 [dict get $shapes strip] $bottomNet
    return $shapes
}
