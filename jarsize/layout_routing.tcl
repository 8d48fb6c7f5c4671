# Routing: metal3 verticals, metal4 jogs, track landings, array columns,
# and the spacing and symmetry checks

# Routing bookkeeping: metal3 verticals with the points they serve, metal4
# jogs, and shapes that the spacing check must see but the script must not
# paint (the capacitor plates).
proc jarsize::layout::addVertical {net x {width 0}} {
    variable verticals
    set id [llength $verticals]
    if {$width == 0} { set width [R vertical] }
    lappend verticals [dict create net $net x $x width $width points {}]
    return $id
}

# A point at height y: a track, jog or ring connection, or an end. size is
# the height of the track, jog or ring band met there; a vertical wider than
# the standard one lands on it with an array of cuts.
proc jarsize::layout::addPoint {id y kind {size 0}} {
    variable verticals
    set vertical [lindex $verticals $id]
    dict lappend vertical points [list $y $kind $size]
    lset verticals $id $vertical
}

proc jarsize::layout::verticalWidth {id} {
    variable verticals
    dict get [lindex $verticals $id] width
}

# Cuts of one via layer over the overlap of a vertical and what it meets,
# drawn as one contact area that Magic fills with as many cuts as fit
proc jarsize::layout::viaArea {cell layer x y width height net} {
    set least [R $layer]
    if {$width < $least + [G 0.1] || $height < $least + [G 0.1]} {
        error "layout: a $layer area of [U $width] by [U $height] at [U $x],[U $y] leaves no room for a cut"
    }
    set halfX [expr {$width / 2 - min([G 0.06], ($width - $least) / 2)}]
    set halfY [expr {$height / 2 - min([G 0.06], ($height - $least) / 2)}]
    paint $cell $layer [expr {$x - $halfX}] [expr {$y - $halfY}] [expr {$x + $halfX}] [expr {$y + $halfY}] $net
}

proc jarsize::layout::drawVerticals {} {
    variable verticals
    set top [topCell]
    foreach vertical $verticals {
        set net [dict get $vertical net]
        set x [dict get $vertical x]
        set width [dict get $vertical width]
        set wide [expr {$width > [R vertical]}]
        set ys {}
        foreach point [dict get $vertical points] {
            lassign $point y kind size
            lappend ys $y
            if {$wide && $kind ne "end" && $size > 0} {
                drawWideLanding $top $x $y $kind $width $size $net
                continue
            }
            switch $kind {
                track { via2 $top $x $y $net }
                jog { via3 $top $x $y $net }
                ring {
                    via2 $top $x $y $net
                    via1 $top $x $y $net
                }
            }
        }
        if {[llength $ys] < 2} {
            error "layout: net $net has a vertical at [U $x] with fewer than two connections"
        }
        set half [expr {$width / 2}]
        lassign [verticalExtent $vertical] low high
        paint $top m3 [expr {$x - $half}] $low [expr {$x + $half}] $high $net
    }
}

# Bottom and top of a vertical's metal3: a via pad beyond its outer points,
# or half the landing where a wide vertical lands on something taller
proc jarsize::layout::verticalExtent {vertical} {
    set pad [expr {[R via3Pad] / 2}]
    set lows {}
    set highs {}
    foreach point [dict get $vertical points] {
        lassign $point y kind size
        set reach [expr {[dict get $vertical width] > [R vertical] ? max($pad, $size / 2) : $pad}]
        lappend lows [expr {$y - $reach}]
        lappend highs [expr {$y + $reach}]
    }
    list [tcl::mathfunc::min {*}$lows] [tcl::mathfunc::max {*}$highs]
}

# A wide vertical's landing: cut arrays the width of the vertical and the
# height of the track, jog or ring band, with metal2 between the two cut
# layers of a ring stack
proc jarsize::layout::drawWideLanding {cell x y kind width size net} {
    set half [expr {$width / 2}]
    set box [list [expr {$x - $half}] [expr {$y - $size / 2}] [expr {$x + $half}] [expr {$y + $size / 2}]]
    switch $kind {
        track { viaArea $cell via2 $x $y $width $size $net }
        jog { viaArea $cell via3 $x $y $width $size $net }
        ring {
            paint $cell m2 {*}$box $net
            viaArea $cell via2 $x $y $width $size $net
            viaArea $cell via1 $x $y $width $size $net
        }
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

# Metal3 and metal4 of different nets keep their spacing, and no metal3 of
# the top cell comes near a MIM capacitor.
proc jarsize::layout::routingConflicts {} {
    variable cells
    variable ghosts
    set shapes {}
    foreach shape [concat $cells([topCell],shapes) $ghosts] {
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

# Find a free y for metal4 jogs, one a box {net x1 x2}, starting at the
# preferred y and stepping out in both directions within the allowed range.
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
            foreach shape [concat $cells([topCell],shapes) $ghosts] {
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
    set half [expr {[verticalWidth $id] / 2}]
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
        addPoint $id [expr {($y1 + $y2) / 2}] track [expr {$y2 - $y1}]
        incr count
    }
    return $count
}

# A wire of the top cell, kept for the symmetry check and wire lengths
proc jarsize::layout::wire {net layer box} {
    variable wires
    paint [topCell] $layer {*}$box $net
    lappend wires [list $net $layer {*}$box]
}

# Place one column of arrays from y upwards. Each array's centre is set by
# its outer half width through the align command.
proc jarsize::layout::stackColumn {specs align y} {
    set placed {}
    foreach spec $specs {
        lassign $spec name rows tie ring innerHalf widths reach
        set array [buildArray $name $rows $tie $ring $innerHalf $widths $reach]
        set x [{*}$align [dict get $array halfWidth]]
        set bottom [expr {$y - [dict get $array bottom]}]
        dict set array origin [list $x $bottom]
        place [topCell] cell $name $x $bottom
        lappend placed $array
        set y [expr {$bottom + [dict get $array top] + [R arrayGap]}]
    }
    list $placed [expr {$y - [R arrayGap]}]
}

# Heights of the points that a vertical serves
proc jarsize::layout::verticalYs {id} {
    variable verticals
    lmap point [dict get [lindex $verticals $id] points] {lindex $point 0}
}

# The verticals of each pair share one extent, so that their wires are
# mirror images. ids maps a net to its vertical.
proc jarsize::layout::matchExtents {pairs ids} {
    variable verticals
    set pad [expr {[R via3Pad] / 2}]
    foreach pair $pairs {
        lassign $pair left right
        if {![dict exists $ids $left] || ![dict exists $ids $right]} continue
        set a [dict get $ids $left]
        set b [dict get $ids $right]
        lassign [verticalExtent [lindex $verticals $a]] lowA highA
        lassign [verticalExtent [lindex $verticals $b]] lowB highB
        foreach id [list $a $b] {
            addPoint $id [expr {min($lowA, $lowB) + $pad}] end
            addPoint $id [expr {max($highA, $highB) - $pad}] end
        }
    }
}

# Draws the verticals and keeps them as wires
proc jarsize::layout::finishVerticals {} {
    variable verticals
    variable wires
    drawVerticals
    foreach vertical $verticals {
        set x [dict get $vertical x]
        set half [expr {[dict get $vertical width] / 2}]
        lassign [verticalExtent $vertical] low high
        lappend wires [list [dict get $vertical net] m3 [expr {$x - $half}] $low [expr {$x + $half}] $high]
    }
}

# The routing checks that end a floorplan: spacing, and mirror symmetry of
# each net pair about the axis at x = centre
proc jarsize::layout::checkRouting {pairs centre} {
    set problems [routingConflicts]
    if {[llength $problems]} {
        error "layout: routing conflicts:\n[join [lrange $problems 0 19] \n]"
    }
    set asymmetric [asymmetricPairs $pairs $centre]
    if {[llength $asymmetric]} {
        error "layout: routing is not mirror-symmetric for [join $asymmetric {, }]"
    }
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
