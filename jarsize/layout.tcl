# Magic layout emitter for the Gilbert mixer

namespace eval jarsize::layout {
    namespace export emit

    variable modelKinds {
        nfet_01v8 mos pfet_01v8 mos
        res_high_po_0p35 res res_high_po_0p69 res res_high_po_1p41 res res_high_po_5p73 res
        cap_mim_m3_1 mim
    }
    variable groupKinds {
        rfpair mos quad mos refn mos refp mos replica {mos res}
        rdeg res rload res rbrf res rblo res rdiv res rref res
        cif mim crf mim clo mim cdec mim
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

# Validation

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

proc jarsize::layout::validate {devices} {
    variable modelKinds
    variable groupKinds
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
    foreach group {rfpair rdeg rload rbrf rblo cif crf clo} {
        set bases [dict keys [units $devices $group]]
        if {[llength $bases] != 2} {
            error "layout: group '$group' must hold two devices, it holds [llength $bases] ([join $bases {, }])"
        }
    }
    if {[llength [dict keys [units $devices quad]]] != 4} {
        error "layout: group 'quad' must hold four devices"
    }
    if {[llength [dict keys [units $devices cdec]]] != 1} {
        error "layout: group 'cdec' must hold one capacitor"
    }
    foreach group {rfpair rdeg quad} {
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
# corners and about every pitch um along the sides; a pitch of 0 leaves the
# corners alone. Every cut becomes a node of the extracted resistor network,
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

# Array slots

proc jarsize::layout::mosSlot {device {dummy 0}} {
    lassign [dict get $device pins] d g s
    dict create kind mos model [dict get $device model] w [dict get $device w] \
        l [dict get $device l] dummy $dummy pins [list $d $g $s] name [dict get $device name]
}

# A resistor longer than maxStrip is drawn as equal strips in series.
proc jarsize::layout::resSlot {device {dummy 0} {maxStrip 0}} {
    variable rule
    if {$maxStrip == 0} { set maxStrip $rule(maxStrip) }
    set l [dict get $device l]
    set count [expr {int(ceil(double($l) / $maxStrip - 1e-9))}]
    set segment [expr {round(double($l) / $count * 100.0) / 100.0}]
    lassign [dict get $device pins] a b
    dict create kind res model [dict get $device model] w [dict get $device w] \
        l $segment segments $count dummy $dummy pins [list $a $b] name [dict get $device name] flip 0
}

proc jarsize::layout::dummyOf {slot} {
    dict set slot dummy 1
    dict set slot name dummy
    if {[dict get $slot kind] eq "res"} {
        dict set slot segments 1
    } elseif {[dict get $slot l] > 1.0} {
        # a long start-up device keeps a short dummy
        dict set slot l 1
    }
    return $slot
}

proc jarsize::layout::withDummies {slots} {
    list [dummyOf [lindex $slots 0]] {*}$slots [dummyOf [lindex $slots end]]
}

proc jarsize::layout::slotWidth {slot} {
    variable rule
    if {[dict get $slot kind] eq "mos"} {
        return [G [expr {[dict get $slot l] + 2 * $rule(mosDiffExt)}]]
    }
    set count [dict get $slot segments]
    expr {$count * [G [dict get $slot w]] + ($count - 1) * [R resGap]}
}

proc jarsize::layout::rowWidth {slots} {
    set gap [expr {[dict get [lindex $slots 0] kind] eq "mos" ? [R mosGap] : [R resGap]}]
    set total [expr {$gap * ([llength $slots] - 1)}]
    foreach slot $slots {
        incr total [slotWidth $slot]
    }
    return $total
}

# Row contents in row coordinates: x from the row centre, y up from the
# diffusion (or strip) bottom. Terminals on side B reach the tracks below the
# row, those on side A the tracks above it.
proc jarsize::layout::rowContent {slots tie} {
    variable rule
    set kind [dict get [lindex $slots 0] kind]
    set gap [expr {$kind eq "mos" ? [R mosGap] : [R resGap]}]
    set x [expr {-[rowWidth $slots] / 2}]
    set terms {}
    set bridges {}
    set insts {}
    set lo 0
    set hi 0
    foreach slot $slots {
        if {[dict get $slot kind] ne $kind} {
            error "layout: a row mixes transistors and resistors"
        }
        set width [slotWidth $slot]
        if {$kind eq "mos"} {
            set cx [expr {$x + $width / 2}]
            set w [G [dict get $slot w]]
            set l [dict get $slot l]
            set params [list w [dict get $slot w] l $l nf 1 guard 0 botc 0]
            if {[dict get $slot dummy]} {
                # a dummy carries no current, so cuts on a fifth of its
                # width tie its source and drain
                lappend params diffcov 20
            }
            set key [deviceCell [dict get $slot model] $params]
            lappend insts [list $key $cx [expr {$w / 2 + [R mosOrigin]}]]
            set sx [G [expr {$l / 2.0 + $rule(mosContact)}]]
            set attach [G 0.2]
            set pad [expr {$w + [R mosPadRise]}]
            lassign [dict get $slot pins] d g s
            if {[dict get $slot dummy]} {
                set half [expr {$sx + [R mosStripHalf]}]
                lappend bridges [list [expr {$cx - $half}] [expr {$w - [G 0.3]}] \
                    [expr {$cx + $half}] [expr {$pad + [G 0.115]}]]
                lappend terms [list $tie [expr {$cx - $sx}] $attach B dummy]
            } else {
                lappend terms [list $d [expr {$cx - $sx}] $attach B]
                lappend terms [list $s [expr {$cx + $sx}] $attach B]
                lappend terms [list $g $cx $pad A]
            }
            set lo [expr {min($lo, -[R mosPolyBot])}]
            set hi [expr {max($hi, $w + [R mosPolyTop])}]
        } else {
            set w [G [dict get $slot w]]
            set body [G [expr {[dict get $slot l] - $rule(resDelta)}]]
            set height [expr {$body + 2 * [R resHead]}]
            set low [expr {[R resHead] / 2}]
            set high [expr {$height - [R resHead] / 2}]
            set key [deviceCell [dict get $slot model] [list l [dict get $slot l] guard 0]]
            set count [dict get $slot segments]
            set centres {}
            for {set index 0} {$index < $count} {incr index} {
                set cx [expr {$x + $w / 2 + $index * ($w + $gap)}]
                lappend centres $cx
                lappend insts [list $key $cx [expr {$height / 2}]]
            }
            lassign [dict get $slot pins] a b
            set half [expr {min($w / 2 - [G 0.05], [G 0.5])}]
            if {[dict get $slot dummy]} {
                set cx [lindex $centres 0]
                lappend bridges [list [expr {$cx - $half}] [expr {$low - [G 0.4]}] \
                    [expr {$cx + $half}] [expr {$high + [G 0.4]}]]
                lappend terms [list $tie $cx $low B dummy]
            } elseif {[dict get $slot flip]} {
                lappend terms [list $a [lindex $centres 0] $low B]
                lappend terms [list $b [lindex $centres 0] $high A]
            } else {
                lappend terms [list $a [lindex $centres 0] $high A]
                for {set index 0} {$index < $count - 1} {incr index} {
                    set y [expr {$index % 2 ? $high : $low}]
                    lappend bridges [list [expr {[lindex $centres $index] - $half}] [expr {$y - [G 0.4]}] \
                        [expr {[lindex $centres $index+1] + $half}] [expr {$y + [G 0.4]}]]
                }
                if {$count % 2} {
                    lappend terms [list $b [lindex $centres end] $low B]
                } else {
                    lappend terms [list $b [lindex $centres end] $high A]
                }
            }
            set hi [expr {max($hi, $height)}]
        }
        set x [expr {$x + $width + $gap}]
    }
    dict create kind $kind lo $lo hi $hi terms $terms bridges $bridges insts $insts
}

proc jarsize::layout::sideNets {content side tie} {
    set nets {}
    foreach term [dict get $content terms] {
        lassign $term net x y termSide
        if {$termSide eq $side && $net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

proc jarsize::layout::mergeNets {first second tie} {
    set nets {}
    foreach net [concat $first $second] {
        if {$net ni $nets && $net ne $tie} {
            lappend nets $net
        }
    }
    if {$tie in $first || $tie in $second} {
        lappend nets $tie
    }
    return $nets
}

# Nets of the tracks between rows: below row 0, between each pair of rows,
# above the last row
proc jarsize::layout::trackGroups {contents tie} {
    set count [llength $contents]
    set groups {}
    for {set index 0} {$index <= $count} {incr index} {
        set below [expr {$index > 0 ? [lindex $contents $index-1] : ""}]
        set above [expr {$index < $count ? [lindex $contents $index] : ""}]
        set side [expr {$index % 2 ? "A" : "B"}]
        set first [expr {$below eq "" ? {} : [sideNets $below $side $tie]}]
        set second [expr {$above eq "" ? {} : [sideNets $above $side $tie]}]
        lappend groups [mergeNets $first $second $tie]
    }
    return $groups
}

proc jarsize::layout::arrayTracks {rows tie} {
    set contents [lmap slots $rows {rowContent $slots $tie}]
    concat {*}[trackGroups $contents $tie]
}

# Track group that a terminal on side A or B of row "index" reaches. Rows
# alternate upright and flipped, so side B of an upright row faces the group
# below it, which has the row's own index.
proc jarsize::layout::groupOf {index side} {
    set upright [expr {$index % 2 == 0}]
    expr {($side eq "B") == $upright ? $index : $index + 1}
}

# Terminals of a row that reach track group "group", with their rank in it
proc jarsize::layout::reaching {content index group nets} {
    set result {}
    foreach term [dict get $content terms] {
        lassign $term net x y side
        if {[groupOf $index $side] == $group} {
            lappend result [list $x [lsearch -exact $nets $net] $net]
        }
    }
    return $result
}

proc jarsize::layout::shiftContent {content dx} {
    dict set content terms [lmap term [dict get $content terms] {
        lreplace $term 1 1 [expr {[lindex $term 1] + $dx}]
    }]
    dict set content insts [lmap inst [dict get $content insts] {
        lreplace $inst 1 1 [expr {[lindex $inst 1] + $dx}]
    }]
    dict set content bridges [lmap box [dict get $content bridges] {
        lassign $box x1 y1 x2 y2
        list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
    }]
    dict set content left [expr {[dict get $content left] + $dx}]
    dict set content right [expr {[dict get $content right] + $dx}]
    return $content
}

# Rows that share a track group are shifted against each other until no two
# of their metal1 drops into that group meet: a drop from below runs up to its
# track, one from above runs down to its own, and where the first track lies
# beyond the second at nearly the same x the two would touch.
proc jarsize::layout::arrangeRows {rows tie} {
    set contents {}
    foreach slots $rows {
        set content [rowContent $slots $tie]
        set half [expr {[rowWidth $slots] / 2}]
        dict set content left -$half
        dict set content right $half
        lappend contents $content
    }
    set groups [trackGroups $contents $tie]
    set limit [expr {[R extWidth] / 2 + [R via1Pad] / 2 + [G 0.16]}]
    set step [G 0.05]
    for {set index 1} {$index < [llength $contents]} {incr index} {
        set nets [lindex $groups $index]
        set below [reaching [lindex $contents $index-1] [expr {$index - 1}] $index $nets]
        set content [lindex $contents $index]
        set found ""
        for {set k 0} {$k < 400 && $found eq ""} {incr k} {
            set shift [expr {($k + 1) / 2 * $step * ($k % 2 ? 1 : -1)}]
            set clash 0
            foreach upper [reaching [shiftContent $content $shift] $index $index $nets] {
                lassign $upper ux urank unet
                foreach lower $below {
                    lassign $lower lx lrank lnet
                    if {$unet ne $lnet && $lrank >= $urank && abs($ux - $lx) < $limit} {
                        set clash 1
                        break
                    }
                }
                if {$clash} break
            }
            if {!$clash} { set found $shift }
        }
        if {$found eq ""} {
            error "layout: rows $index and [expr {$index + 1}] cannot share their tracks"
        }
        lset contents $index [shiftContent $content $found]
    }
    set left [tcl::mathfunc::min {*}[lmap content $contents {dict get $content left}]]
    set right [tcl::mathfunc::max {*}[lmap content $contents {dict get $content right}]]
    set centre [expr {($left + $right) / 2}]
    if {$centre % 2} { incr centre }
    set contents [lmap content $contents {shiftContent $content [expr {-$centre}]}]
    dict create contents $contents groups $groups half [expr {($right - $left) / 2 + 1}]
}

# Array cell: rows of units with their dummies, alternately upright and
# mirrored so that neighbouring rows share one group of tracks, all inside a
# closed tap ring. Returns the cell's size and its tracks, x from the centre
# and y from the bottom.
proc jarsize::layout::buildArray {name rows tie ring {innerHalf 0}} {
    variable rule
    newCell $name
    set arranged [arrangeRows $rows $tie]
    set contents [dict get $arranged contents]
    set groups [dict get $arranged groups]
    set count [llength $contents]
    set innerHalf [expr {max($innerHalf, [dict get $arranged half] + [R ringMargin])}]
    set band [R ringBand]
    set outerHalf [expr {$innerHalf + $band}]

    # track groups that serve a device terminal, not only dummies
    set served [dict create]
    for {set index 0} {$index < $count} {incr index} {
        foreach term [dict get [lindex $contents $index] terms] {
            lassign $term net x y side role
            if {$role ne "dummy"} {
                dict set served [groupOf $index $side] $net 1
            }
        }
    }

    # vertical stacking
    set tracks {}
    set trackY [dict create]
    set rowBase {}
    set y [expr {$band + [R trackEnd]}]
    set trackX1 [expr {-$innerHalf + [R trackEnd]}]
    set trackX2 [expr {$innerHalf - [R trackEnd]}]
    for {set index 0} {$index <= $count} {incr index} {
        set nets [lindex $groups $index]
        foreach net $nets {
            set centre [expr {$y + [R track] / 2}]
            dict set trackY $index $net $centre
            set x1 $trackX1
            set x2 $trackX2
            if {$net eq $tie} {
                # the ring takes the track at one end, as a second via
                # would close a loop in the extracted network
                set x1 [expr {-$outerHalf + $band / 2 - [R via1Pad] / 2}]
                set x2 [expr {-$x1}]
                via1 $name [expr {-$outerHalf + $band / 2}] $centre $net
                square $name mcon [expr {-$outerHalf + $band / 2}] $centre [G 0.17] $net
            }
            paint $name m2 $x1 [expr {$centre - [R track] / 2}] $x2 [expr {$centre + [R track] / 2}] $net
            set role [expr {[dict exists $served $index $net] ? "serves" : "ties"}]
            lappend tracks [list $net $x1 [expr {$centre - [R track] / 2}] $x2 [expr {$centre + [R track] / 2}] $role]
            set y [expr {$y + [R trackPitch]}]
        }
        if {$index == $count} break
        set content [lindex $contents $index]
        set y [expr {$y + [R bandMargin]}]
        lappend rowBase $y
        set y [expr {$y + [dict get $content hi] - [dict get $content lo] + [R bandMargin]}]
    }
    set height [expr {$y + [R trackEnd] - ([llength [lindex $groups end]] ? [R trackPitch] - [R track] : 0) + $band}]

    # rows
    for {set index 0} {$index < $count} {incr index} {
        set content [lindex $contents $index]
        set base [lindex $rowBase $index]
        set lo [dict get $content lo]
        set hi [dict get $content hi]
        set upright [expr {$index % 2 == 0}]
        set map [list apply {{upright base lo hi y} {
            expr {$upright ? $base + $y - $lo : $base + $hi - $y}
        }} $upright $base $lo $hi]
        foreach inst [dict get $content insts] {
            lassign $inst key x y
            place $name dev $key $x [{*}$map $y] [expr {$upright ? "" : "v"}]
        }
        foreach bridge [dict get $content bridges] {
            lassign $bridge x1 y1 x2 y2
            paint $name m1 $x1 [{*}$map $y1] $x2 [{*}$map $y2]
        }
        foreach term [dict get $content terms] {
            lassign $term net x y side
            set ty [dict get $trackY [groupOf $index $side] $net]
            set attach [{*}$map $y]
            set half [expr {[R extWidth] / 2}]
            set pad [expr {[R via1Pad] / 2}]
            if {$ty < $attach} {
                paint $name m1 [expr {$x - $half}] [expr {$ty - $pad}] [expr {$x + $half}] $attach $net
            } else {
                paint $name m1 [expr {$x - $half}] $attach [expr {$x + $half}] [expr {$ty + $pad}] $net
            }
            via1 $name $x $ty $net
        }
    }

    # ring and well; only transistors need cuts close by, against latch-up
    set pitch 0
    foreach slots $rows {
        if {[dict get [lindex $slots 0] kind] eq "mos"} { set pitch $rule(tapPitch) }
    }
    tapRing $name -$outerHalf 0 $outerHalf $height $ring $tie $pitch
    set grow 0
    if {$ring eq "n"} {
        set grow [R wellGrow]
        paint $name nwell [expr {-$outerHalf - $grow}] -$grow [expr {$outerHalf + $grow}] [expr {$height + $grow}]
    }
    dict create cell $name halfWidth [expr {$outerHalf + $grow}] bottom -$grow \
        top [expr {$height + $grow}] tracks $tracks
}

# Unit patterns

proc jarsize::layout::pairBases {devices group} {
    set bases [dict keys [units $devices $group]]
    list [lindex $bases 0] [lindex $bases 1]
}

# ABAB on the left half of a row, mirrored on the right
proc jarsize::layout::mirroredPattern {first second} {
    set count [llength $first]
    set left {}
    set right {}
    for {set index 0} {$index < $count} {incr index} {
        set list [expr {$index % 2 ? "second" : "first"}]
        lappend left [lindex [set $list] [expr {$index / 2}]]
        lappend right [lindex [set $list] [expr {$count / 2 + $index / 2}]]
    }
    concat $left [lreverse $right]
}

# Interdigitated rows of a matched pair, common centroid: one mirrored row,
# an even number of rows alternating ABAB and BABA, or an odd number of
# mirrored rows. The fewest rows that fit the width are used.
proc jarsize::layout::centroidRows {first second maker maxWidth} {
    set count [llength $first]
    for {set rows 1} {$rows <= $count} {incr rows} {
        if {$count % $rows} continue
        set per [expr {$count / $rows}]
        if {$rows % 2 && $per % 2} continue
        set result {}
        for {set row 0} {$row < $rows} {incr row} {
            set a [lrange $first [expr {$row * $per}] [expr {($row + 1) * $per - 1}]]
            set b [lrange $second [expr {$row * $per}] [expr {($row + 1) * $per - 1}]]
            if {$rows % 2} {
                set order [mirroredPattern $a $b]
            } else {
                set order {}
                foreach x $a y $b {
                    if {$row % 2} { lappend order $y $x } else { lappend order $x $y }
                }
            }
            lappend result [withDummies [lmap unit $order {{*}$maker $unit}]]
        }
        if {[rowWidth [lindex $result 0]] <= $maxWidth || $rows == $count} {
            return $result
        }
    }
    error "layout: no common-centroid arrangement for [llength $first] units a side"
}

proc jarsize::layout::pairRows {devices group maker maxWidth} {
    set map [units $devices $group]
    lassign [pairBases $devices $group] a b
    centroidRows [dict get $map $a] [dict get $map $b] $maker $maxWidth
}

# The quad's two source pairs are blocks A and B. The first row runs ABBA...,
# the second BAAB..., and each block's two devices swap order in the right
# half, so every device has its centroid at the array centre.
proc jarsize::layout::quadRows {devices} {
    set map [units $devices quad]
    set pairs [dict create]
    dict for {base list} $map {
        dict lappend pairs [lindex [dict get [lindex $list 0] pins] 2] $base
    }
    if {[dict size $pairs] != 2} {
        error "layout: the quad's devices must share two source nets, they use [dict size $pairs]"
    }
    set blocks [lsort [dict values $pairs]]
    set count [llength [dict get $map [lindex $blocks 0 0]]]
    set half [expr {$count / 2}]
    set used [dict create]
    set rows {}
    foreach swap {0 1} {
        set slots {}
        for {set index 0} {$index < 2 * $half} {incr index} {
            set type [expr {($index % 4 == 0 || $index % 4 == 3) ? 0 : 1}]
            set block [lindex $blocks [expr {$type ^ $swap}]]
            set order [expr {$index < $half ? $block : [lreverse $block]}]
            foreach base $order {
                set next [expr {[dict exists $used $base] ? [dict get $used $base] : 0}]
                dict set used $base [expr {$next + 1}]
                lappend slots [mosSlot [lindex [dict get $map $base] $next]]
            }
        }
        lappend rows [withDummies $slots]
    }
    return $rows
}

# Resistor units in one row. A unit that continues the previous unit's
# node is turned over, so series strips meet on one track.
proc jarsize::layout::resistorRow {units {maxStrip 0}} {
    set slots {}
    set previous ""
    foreach unit $units {
        set slot [resSlot $unit 0 $maxStrip]
        if {$previous ne "" && [dict get $slot segments] == 1 && [dict get $previous segments] == 1
                && [lindex [dict get $slot pins] 0] eq [lindex [dict get $previous pins] 1]} {
            dict set slot flip [expr {![dict get $previous flip]}]
        }
        lappend slots $slot
        set previous $slot
    }
    withDummies $slots
}

proc jarsize::layout::groupUnits {devices group} {
    set result {}
    dict for {base list} [units $devices $group] {
        lappend result {*}$list
    }
    return $result
}

# Bias transistors: the device with most units is split around the others,
# start-up devices (MS*) go last, and rows are filled up to a width.
proc jarsize::layout::packedRows {devices group maxWidth} {
    set map [units $devices $group]
    set largest ""
    set main {}
    set startup {}
    dict for {base list} $map {
        if {[string match MS* $base]} {
            lappend startup $base
        } else {
            lappend main $base
            if {$largest eq "" || [llength $list] > [llength [dict get $map $largest]]} {
                set largest $base
            }
        }
    }
    set order {}
    set big [dict get $map $largest]
    set split [expr {[llength $big] / 2}]
    lappend order {*}[lrange $big 0 $split-1]
    foreach base $main {
        if {$base ne $largest} {
            lappend order {*}[dict get $map $base]
        }
    }
    lappend order {*}[lrange $big $split end]
    foreach base $startup {
        lappend order {*}[dict get $map $base]
    }
    set rows {}
    set current {}
    foreach unit $order {
        set trial [withDummies [concat $current [list [mosSlot $unit]]]]
        if {[llength $current] > 0 && [rowWidth $trial] > $maxWidth} {
            lappend rows [withDummies $current]
            set current {}
        }
        lappend current [mosSlot $unit]
    }
    lappend rows [withDummies $current]
    return $rows
}

proc jarsize::layout::replicaRows {devices} {
    set mos {}
    set res {}
    foreach device [groupUnits $devices replica] {
        if {[kindOf [dict get $device model]] eq "mos"} {
            lappend mos [mosSlot $device]
        } else {
            lappend res $device
        }
    }
    set rows {}
    if {[llength $mos]} { lappend rows [withDummies $mos] }
    if {[llength $res]} { lappend rows [resistorRow $res] }
    return $rows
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

# Routing bookkeeping: metal3 verticals with the points they serve, metal4
# jogs, and shapes that the spacing check must see but the script must not
# paint (the capacitor plates).
proc jarsize::layout::addVertical {net x} {
    variable verticals
    set id [llength $verticals]
    lappend verticals [dict create net $net x $x points {}]
    return $id
}

proc jarsize::layout::addPoint {id y kind} {
    variable verticals
    set vertical [lindex $verticals $id]
    dict lappend vertical points [list $y $kind]
    lset verticals $id $vertical
}

proc jarsize::layout::drawVerticals {} {
    variable verticals
    foreach vertical $verticals {
        set net [dict get $vertical net]
        set x [dict get $vertical x]
        set ys {}
        foreach point [dict get $vertical points] {
            lassign $point y kind
            lappend ys $y
            switch $kind {
                track { via2 gilbert_mixer $x $y $net }
                jog { via3 gilbert_mixer $x $y $net }
                ring {
                    via2 gilbert_mixer $x $y $net
                    via1 gilbert_mixer $x $y $net
                }
            }
        }
        if {[llength $ys] < 2} {
            error "layout: net $net has a vertical at [U $x] with fewer than two connections"
        }
        set half [expr {[R vertical] / 2}]
        set pad [expr {[R via3Pad] / 2}]
        paint gilbert_mixer m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $pad}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $pad}] $net
    }
}

proc jarsize::layout::ghost {layer box net} {
    variable ghosts
    lappend ghosts [list $layer {*}$box $net]
}

proc jarsize::layout::overlapsWithin {a b space} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 + $space && $bx1 < $ax2 + $space && $ay1 < $by2 + $space && $by1 < $ay2 + $space}
}

# Metal3 and metal4 of different nets keep their spacing, and no top-level
# metal3 comes near a MIM capacitor.
proc jarsize::layout::routingConflicts {} {
    variable cells
    variable ghosts
    set shapes {}
    foreach shape [concat $cells(gilbert_mixer,shapes) $ghosts] {
        if {[lindex $shape 0] in {m3 m4 capm}} {
            lappend shapes $shape
        }
    }
    set space [expr {[R metalSpace] + [R checkMargin]}]
    set keepout [expr {[R capmKeepout] + [R checkMargin]}]
    set problems {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layerA ax1 ay1 ax2 ay2 netA
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] layerB bx1 by1 bx2 by2 netB
            set pair [lsort [list $layerA $layerB]]
            if {$pair eq {capm m3}} {
                set plate [expr {$layerA eq "capm" ? $i : $j}]
                set other [expr {$layerA eq "capm" ? $j : $i}]
                if {[lsearch -exact $ghosts [lindex $shapes $other]] >= 0} {
                    lassign [lindex $shapes $plate] - px1 py1 px2 py2
                    lassign [lindex $shapes $other] - ox1 oy1 ox2 oy2
                    # a plate around its own capacitor
                    if {$ox1 <= $px1 && $oy1 <= $py1 && $ox2 >= $px2 && $oy2 >= $py2} continue
                }
                set limit $keepout
            } elseif {$layerA eq $layerB && $layerA ne "capm" && $netA ne $netB} {
                set limit $space
            } else {
                continue
            }
            if {[overlapsWithin [list $ax1 $ay1 $ax2 $ay2] [list $bx1 $by1 $bx2 $by2] $limit]} {
                lappend problems "$layerA $netA at [U $ax1],[U $ay1] and $layerB $netB at [U $bx1],[U $by1]"
            }
        }
    }
    return $problems
}

# Find a free y for a metal4 jog from x1 to x2, starting at the preferred y
# and stepping out in both directions within the allowed range.
proc jarsize::layout::freeJogY {boxes preferred low high} {
    variable cells
    variable ghosts
    set half [expr {[R jog] / 2}]
    set space [expr {[R metalSpace] + [R checkMargin]}]
    set step [G 0.2]
    for {set k 0} {$k < 4000} {incr k} {
        set offset [expr {($k + 1) / 2 * $step * ($k % 2 ? 1 : -1)}]
        set y [expr {$preferred + $offset}]
        if {$y < $low || $y > $high} {
            set reach [expr {($k / 2) * $step}]
            if {$preferred + $reach > $high && $preferred - $reach < $low} break
            continue
        }
        set free 1
        foreach entry $boxes {
            lassign $entry net x1 x2
            set box [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
            foreach shape [concat $cells(gilbert_mixer,shapes) $ghosts] {
                lassign $shape layer sx1 sy1 sx2 sy2 other
                if {$layer ne "m4" || $other eq $net} continue
                if {[overlapsWithin $box [list $sx1 $sy1 $sx2 $sy2] $space]} {
                    set free 0
                    break
                }
            }
            if {!$free} break
        }
        if {$free} { return $y }
    }
    error "layout: no free metal4 track for [join [lmap entry $boxes {lindex $entry 0}] /] between [U $low] and [U $high]"
}

# Tracks of placed arrays in block coordinates
proc jarsize::layout::placedTracks {placed} {
    set result {}
    foreach array $placed {
        lassign [dict get $array origin] x y
        foreach track [dict get $array tracks] {
            lassign $track net x1 y1 x2 y2 role
            lappend result [list $net [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}] \
                $role [dict get $array cell]]
        }
    }
    return $result
}

proc jarsize::layout::tracksOf {tracks net} {
    set result {}
    foreach track $tracks {
        if {[lindex $track 0] eq $net} {
            lappend result $track
        }
    }
    return $result
}

# A vertical lands on every track that serves a device terminal. Tracks
# that only tie dummies already meet through their array's ring, so the
# vertical takes one of them, and only in an array it reaches no other way.
proc jarsize::layout::landTracks {id tracks net x} {
    set half [expr {[R vertical] / 2}]
    set reached {}
    foreach track [tracksOf $tracks $net] {
        lassign $track net x1 y1 x2 y2 role cell
        if {$role eq "serves"} { lappend reached $cell }
    }
    set count 0
    foreach track [tracksOf $tracks $net] {
        lassign $track net x1 y1 x2 y2 role cell
        if {$role ne "serves"} {
            if {$cell in $reached} continue
            lappend reached $cell
        }
        if {$x - $half < $x1 || $x + $half > $x2} {
            error "layout: the $net vertical at [U $x] misses its track from [U $x1] to [U $x2]"
        }
        addPoint $id [expr {($y1 + $y2) / 2}] track
        incr count
    }
    return $count
}

proc jarsize::layout::naturalHalf {rows {tie VSS}} {
    expr {[dict get [arrangeRows $rows $tie] half] + [R ringMargin]}
}

proc jarsize::layout::rowsOf {devices group width} {
    switch $group {
        quad { quadRows $devices }
        rfpair { pairRows $devices rfpair jarsize::layout::mosSlot $width }
        rdeg { pairRows $devices rdeg jarsize::layout::resSlot $width }
        rload - rbrf - rblo {
            set map [units $devices $group]
            lassign [pairBases $devices $group] a b
            if {[llength [dict get $map $a]] == 1} {
                # bias resistors carry no current, so they fold freely
                set fold [expr {$group eq "rload" ? 0 : $width}]
                list [resistorRow [concat [dict get $map $a] [dict get $map $b]] $fold]
            } else {
                pairRows $devices $group jarsize::layout::resSlot $width
            }
        }
        rdiv - rref { list [resistorRow [groupUnits $devices $group]] }
        replica { replicaRows $devices }
        refn - refp { packedRows $devices $group $width }
        default { error "layout: group '$group' is not an array" }
    }
}

proc jarsize::layout::pinOf {devices group side pin} {
    set bases [pairBases $devices $group]
    set base [lindex $bases [expr {$side eq "left" ? 0 : 1}]]
    set device [lindex [dict get [units $devices $group] $base] 0]
    variable pinNames
    set names [dict get $pinNames [kindOf [dict get $device model]]]
    lindex [dict get $device pins] [lsearch $names $pin]
}

proc jarsize::layout::wire {net layer box} {
    variable wires
    paint gilbert_mixer $layer {*}$box $net
    lappend wires [list $net $layer {*}$box]
}

# Place one column of arrays from y upwards. Each array's centre is set by
# its outer half width through the align command.
proc jarsize::layout::stackColumn {specs align y} {
    set placed {}
    foreach spec $specs {
        lassign $spec name rows tie ring innerHalf
        set array [buildArray $name $rows $tie $ring $innerHalf]
        set x [{*}$align [dict get $array halfWidth]]
        set bottom [expr {$y - [dict get $array bottom]}]
        dict set array origin [list $x $bottom]
        place gilbert_mixer cell $name $x $bottom
        lappend placed $array
        set y [expr {$bottom + [dict get $array top] + [R arrayGap]}]
    }
    list $placed [expr {$y - [R arrayGap]}]
}

proc jarsize::layout::plan {devices} {
    variable verticals
    variable ghosts
    variable wires
    variable floorplan
    reset
    set ports {VDD VSS RFP RFN LOP LON IFP IFN}
    set sides {left right}

    # symmetric net pairs, core pairs centre outwards
    set pairs {}
    foreach {group pin} {rfpair s rfpair d rload b rblo b rfpair g} {
        lappend pairs [list [pinOf $devices $group left $pin] [pinOf $devices $group right $pin]]
    }
    foreach group {crf clo} {
        lappend pairs [list [pinOf $devices $group left top] [pinOf $devices $group right top]]
    }

    # array rows
    set coreGroups {rdeg rfpair quad rload rblo rbrf}
    set biasGroups {left {rref refn refp} right {replica rdiv}}
    set rows [dict create]
    dict set rows quad [rowsOf $devices quad 0]
    set coreWidth [rowWidth [lindex [dict get $rows quad] 0]]
    dict set rows rfpair [rowsOf $devices rfpair $coreWidth]
    dict set rows rdeg [rowsOf $devices rdeg [G 56]]
    dict set rows rload [rowsOf $devices rload 0]
    foreach group {rblo rbrf} {
        dict set rows $group [rowsOf $devices $group 6.0]
    }
    set target [G 24]
    foreach group {rref replica rdiv} {
        dict set rows $group [rowsOf $devices $group 0]
        foreach slots [dict get $rows $group] {
            set target [expr {max($target, [rowWidth $slots])}]
        }
    }
    foreach group {refn refp} {
        dict set rows $group [rowsOf $devices $group $target]
    }
    set ringOf [dict create refp n]

    # core verticals: VDD at the centre, VSS either side, then the pairs
    set coreNets {}
    foreach group $coreGroups {
        foreach net [arrayTracks [dict get $rows $group] VSS] {
            if {$net ni $coreNets} { lappend coreNets $net }
        }
    }
    set offsets [list [list VDD 0] [list VSS -1] [list VSS 1]]
    set step 2
    foreach pair [lrange $pairs 0 4] {
        lassign $pair left right
        lappend offsets [list $left -$step] [list $right $step]
        incr step
    }
    set sign -1
    foreach net [lsort $coreNets] {
        if {[lsearch -index 0 $offsets $net] < 0} {
            lappend offsets [list $net [expr {$sign * $step}]]
            if {$sign > 0} { incr step }
            set sign [expr {-$sign}]
        }
    }
    set reach [expr {($step - 1) * [R verticalPitch] + [R vertical] / 2 + [R trackEnd] + [G 0.3]}]

    # which nets each column and each capacitor needs
    set columnNets [dict create core $coreNets]
    dict for {side groups} $biasGroups {
        set nets {}
        foreach group $groups {
            set tie [expr {[dict exists $ringOf $group] ? "VDD" : "VSS"}]
            lappend nets {*}[arrayTracks [dict get $rows $group] $tie]
        }
        dict set columnNets $side $nets
    }
    set capNets {}
    foreach group {crf clo cif cdec} {
        foreach device [groupDevices $devices $group] {
            lappend capNets {*}[dict get $device pins]
        }
    }
    set bandNets [dict create]
    foreach side $sides {
        set nets [dict get $columnNets $side]
        set list {}
        foreach net [lsort -unique $nets] {
            set elsewhere [expr {$net in {VDD VSS} || $net in $capNets}]
            foreach other [dict keys $columnNets] {
                if {$other ne $side && $net in [dict get $columnNets $other]} { set elsewhere 1 }
            }
            if {$elsewhere || [llength [lsearch -all -exact $nets $net]] > 1} {
                lappend list $net
            }
        }
        dict set bandNets $side $list
    }

    # widths measured from the block's axis
    set coreHalf $reach
    foreach group [lrange $coreGroups 1 end] {
        set coreHalf [expr {max($coreHalf, [naturalHalf [dict get $rows $group]])}]
    }
    set coreOuter [expr {$coreHalf + [R ringBand]}]
    set rdegHalf [expr {max($reach, [naturalHalf [dict get $rows rdeg]])}]
    set rdegOuter [expr {$rdegHalf + [R ringBand]}]
    set band [R ringBand]
    set inset [expr {[R wellGrow] + $band + [R trackEnd] + [R vertical] / 2 + [G 0.2]}]
    set columnEdge [expr {$coreOuter + [R columnGap]}]
    set plateGap [expr {[R capmKeepout] + [G 0.2]}]
    set biasInner [dict create]
    set bandOuter [dict create]
    set need [expr {$rdegOuter + [R edgeMargin] + $band}]
    foreach side $sides {
        set count [llength [dict get $bandNets $side]]
        dict set bandOuter $side [expr {$columnEdge + $inset + ($count - 1) * [R verticalPitch] + [R vertical] / 2}]
        set inner [expr {($inset + $count * [R verticalPitch]) / 2 + [G 0.5]}]
        foreach group [dict get $biasGroups $side] {
            set ring [expr {[dict exists $ringOf $group] ? "n" : "p"}]
            set inner [expr {max($inner, [naturalHalf [dict get $rows $group] [expr {$ring eq "n" ? "VDD" : "VSS"}]])}]
        }
        dict set biasInner $side $inner
        set outer [expr {$inner + $band + [R wellGrow]}]
        set need [expr {max($need, $columnEdge + 2 * $outer + [R edgeMargin] + $band)}]
    }

    # capacitor rows: each unit on its own row, a decoupling cap beside the
    # row and side that leave it most room
    set capRows [dict create left {} right {}]
    foreach group {crf clo cif} {
        lassign [pairBases $devices $group] a b
        foreach side $sides base [list $a $b] {
            foreach device [dict get [units $devices $group] $base] {
                dict lappend capRows $side [list $device]
            }
        }
    }
    set widthOf {{row} {
        set total [expr {([llength $row] - 1) * [R besideGap]}]
        foreach device $row { incr total [G [expr {[dict get $device w] + 1.86}]] }
        return $total
    } jarsize::layout}
    foreach device [groupDevices $devices cdec] {
        set best ""
        foreach side $sides {
            set list [dict get $capRows $side]
            for {set index 0} {$index < [llength $list]} {incr index} {
                set row [concat [lindex $list $index] [list $device]]
                set half [expr {[dict get $bandOuter $side] + $plateGap + [apply $widthOf $row] + [R capMargin] + $band}]
                if {$best eq "" || $half < [lindex $best 0]} {
                    set best [list $half $side $index]
                }
            }
        }
        lassign $best half side index
        set list [dict get $capRows $side]
        lset list $index [concat [lindex $list $index] [list $device]]
        dict set capRows $side $list
    }
    foreach side $sides {
        foreach row [dict get $capRows $side] {
            set need [expr {max($need, [dict get $bandOuter $side] + $plateGap + [apply $widthOf $row] + [R capMargin] + $band)}]
        }
    }
    set centre $need
    set width [expr {2 * $need}]

    # arrays
    newCell gilbert_mixer
    set base [expr {$band + [R edgeMargin]}]
    set specs {}
    foreach group $coreGroups {
        set half [expr {$group eq "rdeg" ? $rdegHalf : $coreHalf}]
        lappend specs [list arr_$group [dict get $rows $group] VSS p $half]
    }
    lassign [stackColumn $specs [list apply {{x half} {return $x}} $centre] $base] corePlaced coreTop
    set rdegTop [expr {[lindex [dict get [lindex $corePlaced 0] origin] 1] + [dict get [lindex $corePlaced 0] top]}]
    set columns [dict create core $corePlaced]
    set tops [list $coreTop]
    foreach side $sides {
        set specs {}
        foreach group [dict get $biasGroups $side] {
            set ring [expr {[dict exists $ringOf $group] ? "n" : "p"}]
            set tie [expr {$ring eq "n" ? "VDD" : "VSS"}]
            lappend specs [list arr_$group [dict get $rows $group] $tie $ring [dict get $biasInner $side]]
        }
        if {$side eq "left"} {
            set align [list apply {{edge half} {expr {$edge - $half}}} [expr {$centre - $columnEdge}]]
        } else {
            set align [list apply {{edge half} {expr {$edge + $half}}} [expr {$centre + $columnEdge}]]
        }
        lassign [stackColumn $specs $align [expr {$rdegTop + [R arrayGap]}]] placed top
        dict set columns $side $placed
        lappend tops $top
    }

    # capacitors, over the bias arrays
    set capTerms {}
    set netUse [dict create]
    foreach device $devices {
        foreach net [dict get $device pins] { dict incr netUse $net }
    }
    foreach side $sides {
        set sign [expr {$side eq "left" ? 1 : -1}]
        set edge [expr {$side eq "left" ? $band + [R capMargin] : $width - $band - [R capMargin]}]
        set y $base
        foreach row [dict get $capRows $side] {
            set rowHeight 0
            foreach device $row {
                set rowHeight [expr {max($rowHeight, [G [expr {[dict get $device l] + 0.4}]])}]
            }
            set x $edge
            set main 1
            foreach device $row {
                lassign [dict get $device pins] topNet bottomNet
                set w [dict get $device w]
                set l [dict get $device l]
                set key [deviceCell cap_mim_m3_1 [list w $w l $l]]
                set plate [G [expr {$w + 1.86}]]
                set cx [expr {$x + $sign * $plate / 2}]
                set cy [expr {$y + [G [expr {$l + 0.4}]] / 2}]
                if {$main} {
                    set cy [expr {$y + $rowHeight / 2}]
                } 
                set topOuter [expr {$topNet in $ports && [dict get $netUse $topNet] == 1}]
                if {!$main} {
                    set stripOuter 0
                } elseif {$bottomNet eq "VSS"} {
                    set stripOuter 1
                } elseif {$topOuter} {
                    set stripOuter 0
                } else {
                    error "layout: capacitor [dict get $device name] has no terminal that can face the edge"
                }
                set flip [expr {($side eq "left") == $stripOuter}]
                place gilbert_mixer dev $key $cx $cy [expr {$flip ? "h" : ""}]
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
                if {$main} {
                    set topEntry [expr {$stripOuter ? "inner" : "outer"}]
                } else {
                    set topEntry above
                }
                lappend capTerms [dict create net $topNet box [dict get $shapes top] entry $topEntry \
                    side $side y $cy rowTop [expr {$y + $rowHeight}] name [dict get $device name]]
                lappend capTerms [dict create net $bottomNet box [dict get $shapes strip] \
                    entry [expr {$stripOuter ? "outer" : "inner"}] side $side y $cy name [dict get $device name]]
                set x [expr {$x + $sign * ($plate + [R besideGap])}]
                set main 0
            }
            set y [expr {$y + $rowHeight + [R capMargin]}]
        }
        lappend tops [expr {$y - [R capMargin]}]
    }

    # rail, ring and block size
    set railY [expr {[tcl::mathfunc::max {*}$tops] + [R arrayGap] + [R railWidth] / 2}]
    set height [expr {$railY + [R railWidth] / 2 + [R edgeMargin] + $band}]
    set ringY [expr {$band / 2}]
    tapRing gilbert_mixer 0 0 $width $height p VSS 0

    # The block ring's metal1 carries the capacitor returns to the VSS pin,
    # and one cut under the pin joins it to the tap.
    foreach side [ringSides 0 0 $width $height] {
        paint gilbert_mixer m1 {*}$side VSS
    }
    square gilbert_mixer mcon $centre $ringY [G 0.17] VSS
    wire VDD m4 [list [expr {$band + [G 0.5]}] [expr {$railY - [R railWidth] / 2}] \
        [expr {$width - $band - [G 0.5]}] [expr {$railY + [R railWidth] / 2}]]
    label gilbert_mixer VDD m4 [expr {$centre - [G 0.5]}] [expr {$railY - [G 0.5]}] [expr {$centre + [G 0.5]}] [expr {$railY + [G 0.5]}]
    label gilbert_mixer VSS m1 [expr {$centre - [G 0.3]}] 0 [expr {$centre + [G 0.3]}] $band

    # verticals
    set columnTracks [dict create]
    dict for {column placed} $columns {
        dict set columnTracks $column [placedTracks $placed]
    }
    set members [dict create]
    set pairOffset [dict create]
    foreach entry $offsets {
        lassign $entry net offset
        set tracks [dict get $columnTracks core]
        if {[llength [tracksOf $tracks $net]] == 0} continue
        set x [expr {$centre + $offset * [R verticalPitch]}]
        set id [addVertical $net $x]
        landTracks $id $tracks $net $x
        dict lappend members $net [list $id $x core]
        dict set pairOffset $net $id
    }
    foreach side $sides {
        set tracks [dict get $columnTracks $side]
        set sign [expr {$side eq "left" ? -1 : 1}]
        set slot 0
        foreach net [dict get $bandNets $side] {
            set x [expr {$centre + $sign * ($columnEdge + $inset + $slot * [R verticalPitch])}]
            incr slot
            set id [addVertical $net $x]
            landTracks $id $tracks $net $x
            dict lappend members $net [list $id $x $side]
        }
    }

    # supplies, capacitor terminals at the edge
    foreach member [dict get $members VDD] {
        addPoint [lindex $member 0] $railY jog
    }
    foreach member [dict get $members VSS] {
        addPoint [lindex $member 0] $ringY ring
    }
    set half [expr {[R jog] / 2}]
    foreach term $capTerms {
        if {[dict get $term entry] ne "outer"} continue
        set net [dict get $term net]
        set cy [dict get $term y]
        lassign [dict get $term box] x1 y1 x2 y2
        set left [expr {[dict get $term side] eq "left"}]
        if {$net eq "VSS"} {
            set x [expr {$left ? $band / 2 : $width - $band / 2}]
            via1 gilbert_mixer $x $cy VSS
            via2 gilbert_mixer $x $cy VSS
            square gilbert_mixer m3 $x $cy [G 0.6] VSS
            via3 gilbert_mixer $x $cy VSS
            set inside [expr {($x1 + $x2) / 2}]
            wire VSS m4 [list [expr {min($x, $inside)}] [expr {$cy - $half}] [expr {max($x, $inside)}] [expr {$cy + $half}]]
        } elseif {$net in $ports} {
            if {$left} {
                set stub [list 0 [expr {$cy - [G 0.5]}] [expr {$x1 + [G 1.0]}] [expr {$cy + [G 0.5]}]]
                set mark [list 0 [expr {$cy - [G 0.5]}] [G 1.0] [expr {$cy + [G 0.5]}]]
            } else {
                set stub [list [expr {$x2 - [G 1.0]}] [expr {$cy - [G 0.5]}] $width [expr {$cy + [G 0.5]}]]
                set mark [list [expr {$width - [G 1.0]}] [expr {$cy - [G 0.5]}] $width [expr {$cy + [G 0.5]}]]
            }
            wire $net m4 $stub
            label gilbert_mixer $net m4 {*}$mark
        } else {
            error "layout: capacitor terminal $net faces the edge but is neither VSS nor a port"
        }
    }

    # jogs: the terminals that face the axis first (secondary capacitors
    # before their neighbours), then nets that join columns
    set jobs {}
    foreach term [lsort -command [list apply {{a b} {
        expr {([dict get $a entry] eq "above") ? -1 : ([dict get $b entry] eq "above") ? 1 : 0}
    }}] $capTerms] {
        if {[dict get $term entry] eq "outer"} continue
        lappend jobs [list cap $term]
    }
    set joined {}
    dict for {net list} $members {
        if {$net in {VDD VSS}} continue
        if {[llength [lsort -unique [lmap member $list {lindex $member 2}]]] > 1} {
            lappend jobs [list net $net]
        }
    }
    set done [dict create]
    set jogY [dict create]
    foreach job $jobs {
        lassign $job kind item
        set net [expr {$kind eq "cap" ? [dict get $item net] : $item}]
        if {$kind eq "net" && [dict exists $done $net]} continue
        set ids {}
        set xs {}
        if {[dict exists $members $net]} {
            set list [dict get $members $net]
            if {$net in {VDD VSS} && $kind eq "cap"} {
                # a supply reaches a capacitor from its nearest vertical
                set target [lindex [dict get $item box] 0]
                set nearest [lindex $list 0]
                foreach member $list {
                    if {abs([lindex $member 1] - $target) < abs([lindex $nearest 1] - $target)} {
                        set nearest $member
                    }
                }
                set list [list $nearest]
            }
            foreach member $list {
                lappend ids [lindex $member 0]
                lappend xs [lindex $member 1]
            }
        }
        set low $base
        set high [expr {$railY - [R railWidth]}]
        set preferred ""
        set drop ""
        set terms {}
        if {$kind eq "cap"} {
            set terms [list $item]
        } else {
            foreach term $capTerms {
                if {[dict get $term net] eq $net && [dict get $term entry] ne "outer"} {
                    lappend terms $term
                }
            }
        }
        foreach term $terms {
            lassign [dict get $term box] x1 y1 x2 y2
            set left [expr {[dict get $term side] eq "left"}]
            if {[dict get $term entry] eq "above"} {
                set drop [list [expr {($x1 + $x2) / 2}] $y2]
                lappend xs [expr {($x1 + $x2) / 2}]
                set low [expr {max($low, $y2 + [G 1.0])}]
                set high [expr {min($high, [dict get $term rowTop] - [R jog])}]
                set preferred [expr {$y2 + [G 1.2]}]
            } else {
                lappend xs [expr {$left ? $x2 - [G 1.0] : $x1 + [G 1.0]}]
                set low [expr {max($low, $y1 + [R jog])}]
                set high [expr {min($high, $y2 - [R jog])}]
                set preferred [dict get $term y]
            }
        }
        if {[llength $xs] < 2} {
            error "layout: net $net has nothing to join"
        }
        if {$preferred eq ""} {
            set sum 0
            foreach id $ids {
                set ys [lmap point [dict get [lindex $verticals $id] points] {lindex $point 0}]
                incr sum [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
            }
            set preferred [expr {$sum / [llength $ids]}]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - [R via3Pad] / 2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + [R via3Pad] / 2}]
        set boxes [list [list $net $x1 $x2]]
        set partner ""
        foreach pair $pairs {
            lassign $pair a b
            if {$net eq $a} { set partner $b }
            if {$net eq $b} { set partner $a }
        }
        set where [expr {$kind eq "cap" ? [dict get $item y] : ""}]
        if {$partner ne ""} {
            if {[dict exists $jogY $partner@$where]} {
                set y [dict get $jogY $partner@$where]
                set boxes {}
            } else {
                lappend boxes [list $partner [expr {2 * $centre - $x2}] [expr {2 * $centre - $x1}]]
            }
        }
        if {[llength $boxes]} {
            set y [freeJogY $boxes $preferred $low $high]
        }
        dict set jogY $net@$where $y
        dict set done $net 1
        wire $net m4 [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
        if {$drop ne ""} {
            lassign $drop dx dy
            wire $net m4 [list [expr {$dx - $half}] [expr {$dy - [G 1.0]}] [expr {$dx + $half}] [expr {$y + $half}]]
        }
        foreach id $ids {
            addPoint $id $y jog
        }
        # Supplies keep their one pin. The extraction takes one label of a
        # net as its port, and a VSS label on a capacitor jog made that jog,
        # up a side column, the ground of every RC-extracted run.
        if {$net in $ports && $net ni {VDD VSS}} {
            set mid [expr {($x1 + $x2) / 2}]
            label gilbert_mixer $net m4 [expr {$mid - [G 0.25]}] [expr {$y - [G 0.25]}] [expr {$mid + [G 0.25]}] [expr {$y + [G 0.25]}]
        }
    }

    # pairs share one vertical extent, so their wires are mirror images
    foreach pair $pairs {
        lassign $pair left right
        if {![dict exists $pairOffset $left] || ![dict exists $pairOffset $right]} continue
        set a [dict get $pairOffset $left]
        set b [dict get $pairOffset $right]
        set ys {}
        foreach id [list $a $b] {
            foreach point [dict get [lindex $verticals $id] points] {
                lappend ys [lindex $point 0]
            }
        }
        foreach id [list $a $b] {
            addPoint $id [tcl::mathfunc::min {*}$ys] end
            addPoint $id [tcl::mathfunc::max {*}$ys] end
        }
    }
    drawVerticals
    foreach vertical $verticals {
        set ys [lmap point [dict get $vertical points] {lindex $point 0}]
        set x [dict get $vertical x]
        lappend wires [list [dict get $vertical net] m3 [expr {$x - [R vertical] / 2}] \
            [expr {[tcl::mathfunc::min {*}$ys] - [R via3Pad] / 2}] \
            [expr {$x + [R vertical] / 2}] [expr {[tcl::mathfunc::max {*}$ys] + [R via3Pad] / 2}]]
    }

    set problems [routingConflicts]
    if {[llength $problems]} {
        error "layout: routing conflicts:\n[join [lrange $problems 0 19] \n]"
    }
    set asymmetric [asymmetricPairs $pairs $centre]
    if {[llength $asymmetric]} {
        error "layout: routing is not mirror-symmetric for [join $asymmetric {, }]"
    }
    set floorplan [dict create width $width height $height centre $centre pairs $pairs]
    return $floorplan
}

# The wires of each pair, one mirrored about the block's axis, must coincide
proc jarsize::layout::asymmetricPairs {pairs centre} {
    variable wires
    set bad {}
    foreach pair $pairs {
        lassign $pair left right
        set mine {}
        set theirs {}
        foreach wire $wires {
            lassign $wire net layer x1 y1 x2 y2
            if {$net eq $left} {
                lappend mine [list $layer [expr {2 * $centre - $x2}] $y1 [expr {2 * $centre - $x1}] $y2]
            } elseif {$net eq $right} {
                lappend theirs [list $layer $x1 $y1 $x2 $y2]
            }
        }
        if {[lsort $mine] ne [lsort $theirs]} {
            lappend bad "$left/$right"
        }
    }
    return $bad
}

proc jarsize::layout::wireLength {net} {
    variable wires
    set total 0
    foreach wire $wires {
        lassign $wire wireNet layer x1 y1 x2 y2
        if {$wireNet eq $net} {
            incr total [expr {max($x2 - $x1, $y2 - $y1)}]
        }
    }
    return $total
}

# Script

proc jarsize::layout::cellScript {name} {
    variable cells
    set lines {}
    lappend lines "" "cellname create $name" "load $name"
    foreach inst $cells($name,insts) {
        lassign $inst kind ref x y orient
        set target [expr {$kind eq "dev" ? "\$dev($ref)" : $ref}]
        lappend lines "gilbert_layout::place $target [U $x] [U $y] [list $orient]"
    }
    set contacts {psc nsc mcon via1 via2 via3}
    set metals {}
    set cuts {}
    foreach shape $cells($name,shapes) {
        lassign $shape layer x1 y1 x2 y2
        set line "gilbert_layout::rect $layer [U $x1] [U $y1] [U $x2] [U $y2]"
        if {$layer in $contacts} { lappend cuts $line } else { lappend metals $line }
    }
    lappend lines {*}$metals {*}$cuts
    return $lines
}

proc jarsize::layout::script {command} {
    variable cells
    variable cellOrder
    variable deviceSpecs
    set version [expr {[info exists ::jarsize::version] ? $::jarsize::version : "0.1"}]
    set lines [list \
        "# gilbert_mixer layout: generated by jarsize $version, do not edit" \
        "# command: $command" \
        "" \
        "namespace eval gilbert_layout {}" \
        "proc gilbert_layout::rect {layer x1 y1 x2 y2} \{" \
        "    box values \$\{x1\}um \$\{y1\}um \$\{x2\}um \$\{y2\}um" \
        "    paint \$layer" \
        "\}" \
        "proc gilbert_layout::place {cell x y orient} \{" \
        "    box values 0 0 0 0" \
        "    getcell \$cell {*}\$orient child 0 0 parent \$\{x\}um \$\{y\}um" \
        "\}" \
        "proc gilbert_layout::pin {name index layer x1 y1 x2 y2} \{" \
        "    box values \$\{x1\}um \$\{y1\}um \$\{x2\}um \$\{y2\}um" \
        "    label \$name c \$layer" \
        "    port make \$index" \
        "\}" \
        "" \
        "# device generators"]
    dict for {key spec} $deviceSpecs {
        set model [lindex $spec 0]
        lappend lines "set dev($key) \[magic::gencell_makecell sky130::sky130_fd_pr__$model [lrange $spec 1 end]\]"
    }
    foreach name [concat [lrange $cellOrder 1 end] [lindex $cellOrder 0]] {
        lappend lines {*}[cellScript $name]
    }
    set index 0
    foreach net {VDD VSS RFP RFN LOP LON IFP IFN} {
        incr index
        set found 0
        foreach entry $cells(gilbert_mixer,labels) {
            lassign $entry label layer x1 y1 x2 y2
            if {$label ne $net} continue
            lappend lines "gilbert_layout::pin $net $index $layer [U $x1] [U $y1] [U $x2] [U $y2]"
            set found 1
        }
        if {!$found} {
            error "layout: port $net has no label"
        }
    }
    lappend lines "" \
        "foreach cell \[cellname list allcells\] \{" \
        "    if {!\[string match (*) \$cell\]} { load \$cell; save \$cell }" \
        "\}" \
        "load gilbert_mixer" ""
    join $lines \n
}

proc jarsize::layout::emit {devices path command} {
    validate $devices
    set floorplan [plan $devices]
    set text [script $command]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $floorplan
}
