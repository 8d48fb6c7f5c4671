# Matched arrays: unit slots, rows with end dummies, common-centroid and
# interdigitated patterns, resistor strips, all inside a tap ring

# Unit slots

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
        # a long device keeps a short dummy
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
            lappend insts [list $key $cx [expr {$w / 2 + [R mosOrigin]}] [dict get $slot name]]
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
                # turned over: the first end at the bottom, bridges from the top
                lappend terms [list $a [lindex $centres 0] $low B]
                for {set index 0} {$index < $count - 1} {incr index} {
                    set y [expr {$index % 2 ? $low : $high}]
                    lappend bridges [list [expr {[lindex $centres $index] - $half}] [expr {$y - [G 0.4]}] \
                        [expr {[lindex $centres $index+1] + $half}] [expr {$y + [G 0.4]}]]
                }
                if {$count % 2} {
                    lappend terms [list $b [lindex $centres end] $high A]
                } else {
                    lappend terms [list $b [lindex $centres end] $low B]
                }
            } elseif {$count == 1 && $w >= [G 2.0]} {
                # a wide strip carries a branch current, so each end drops
                # to its track at three places across the head
                set spread [expr {$w / 2 - [G 0.6]}]
                foreach dx [list -$spread 0 $spread] {
                    lappend terms [list $a [expr {[lindex $centres 0] + $dx}] $high A]
                    lappend terms [list $b [expr {[lindex $centres 0] + $dx}] $low B]
                }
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
    # Two drops of one net onto its track must share a pad or keep the
    # metal1 space between their pads.
    set merge [R via1Pad]
    set apart [expr {[R via1Pad] + [G 0.14]}]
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
                    set gap [expr {abs($ux - $lx)}]
                    if {$unet ne $lnet && $lrank >= $urank && $gap < $limit
                            || $unet eq $lnet && $gap >= $merge && $gap < $apart} {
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
# closed tap ring. widths gives the track width of nets that carry a
# branch's current, in grid units. A net in reach gets a track only from
# its first drop or listed x to its last, in place of one across the array.
# Returns the cell's size and its tracks, x from the centre and y from the
# bottom.
proc jarsize::layout::buildArray {name rows tie ring {innerHalf 0} {widths {}} {reach {}}} {
    newCell $name
    set arranged [arrangeRows $rows $tie]
    set contents [dict get $arranged contents]
    set innerHalf [expr {max($innerHalf, [dict get $arranged half] + [R ringMargin])}]
    set stack [drawTracks $name $contents [dict get $arranged groups] $tie $innerHalf $widths $reach]
    set diffusions [drawRows $name $contents [dict get $stack trackY] [dict get $stack rowBase] [dict get $stack trackH]]
    set height [dict get $stack height]
    set grow [drawRing $name $rows $tie $ring $innerHalf $height]
    checkTapReach $name $diffusions
    dict create cell $name halfWidth [expr {$innerHalf + [R ringBand] + $grow}] bottom -$grow \
        top [expr {$height + $grow}] tracks [dict get $stack tracks]
}

# Track groups that serve a device terminal, not only dummies
proc jarsize::layout::servedGroups {contents} {
    set served [dict create]
    for {set index 0} {$index < [llength $contents]} {incr index} {
        foreach term [dict get [lindex $contents $index] terms] {
            lassign $term net x y side role
            if {$role ne "dummy"} {
                dict set served [groupOf $index $side] $net 1
            }
        }
    }
    return $served
}

# Metal2 tracks and the rows between them, stacked from the bottom of the
# ring up. Returns the tracks, each track's centre by group and net, each
# row's base and the height to the ring's top.
proc jarsize::layout::drawTracks {name contents groups tie innerHalf {widths {}} {reach {}}} {
    set count [llength $contents]
    set served [servedGroups $contents]
    set drops [dict create]
    for {set index 0} {$index < $count} {incr index} {
        foreach term [dict get [lindex $contents $index] terms] {
            lassign $term net x y side
            dict lappend drops [groupOf $index $side],$net $x
        }
    }
    set band [R ringBand]
    set outerHalf [expr {$innerHalf + $band}]
    set tracks {}
    set trackY [dict create]
    set trackH [dict create]
    set rowBase {}
    set y [expr {$band + [R trackEnd]}]
    set trackX1 [expr {-$innerHalf + [R trackEnd]}]
    set trackX2 [expr {$innerHalf - [R trackEnd]}]
    for {set index 0} {$index <= $count} {incr index} {
        set nets [lindex $groups $index]
        foreach net $nets {
            set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : [R track]}]
            set centre [expr {$y + $width / 2}]
            dict set trackY $index $net $centre
            dict set trackH $index $net $width
            set x1 $trackX1
            set x2 $trackX2
            if {[dict exists $reach $net] && [dict exists $drops $index,$net]} {
                set xs [concat [dict get $drops $index,$net] [dict get $reach $net]]
                # a net whose listed xs mirror another's about the centre
                # spans that net's mirrored drops too, so the two tracks
                # stay mirror images
                set mirror [lsort -integer [lmap x [dict get $reach $net] {expr {-$x}}]]
                dict for {other list} $reach {
                    if {$other ne $net && [lsort -integer $list] eq $mirror && [dict exists $drops $index,$other]} {
                        lappend xs {*}[lmap x [dict get $drops $index,$other] {expr {-$x}}]
                    }
                }
                set x1 [expr {max($x1, [tcl::mathfunc::min {*}$xs] - [R trackEnd])}]
                set x2 [expr {min($x2, [tcl::mathfunc::max {*}$xs] + [R trackEnd])}]
            }
            if {$net eq $tie} {
                # the ring takes the track at one end, as a second via
                # would close a loop in the extracted network
                set x1 [expr {-$outerHalf + $band / 2 - [R via1Pad] / 2}]
                set x2 [expr {-$x1}]
                via1 $name [expr {-$outerHalf + $band / 2}] $centre $net
                square $name mcon [expr {-$outerHalf + $band / 2}] $centre [G 0.17] $net
            }
            set y1 [expr {$centre - $width / 2}]
            set y2 [expr {$y1 + $width}]
            paint $name m2 $x1 $y1 $x2 $y2 $net
            set role [expr {[dict exists $served $index $net] ? "serves" : "ties"}]
            lappend tracks [list $net $x1 $y1 $x2 $y2 $role]
            set y [expr {$y + $width + [R trackPitch] - [R track]}]
        }
        if {$index == $count} break
        set content [lindex $contents $index]
        set y [expr {$y + [R bandMargin]}]
        lappend rowBase $y
        set y [expr {$y + [dict get $content hi] - [dict get $content lo] + [R bandMargin]}]
    }
    set height [expr {$y + [R trackEnd] - ([llength [lindex $groups end]] ? [R trackPitch] - [R track] : 0) + $band}]
    dict create tracks $tracks trackY $trackY trackH $trackH rowBase $rowBase height $height
}

# Devices, dummy bridges and metal1 drops to the tracks, row by row.
# Returns each transistor's name and diffusion box.
proc jarsize::layout::drawRows {name contents trackY rowBase {trackH {}}} {
    variable deviceSpecs
    variable rule
    set diffusions {}
    for {set index 0} {$index < [llength $contents]} {incr index} {
        set content [lindex $contents $index]
        set base [lindex $rowBase $index]
        set lo [dict get $content lo]
        set hi [dict get $content hi]
        set upright [expr {$index % 2 == 0}]
        set map [list apply {{upright base lo hi y} {
            expr {$upright ? $base + $y - $lo : $base + $hi - $y}
        }} $upright $base $lo $hi]
        foreach inst [dict get $content insts] {
            lassign $inst key x y unit
            place $name dev $key $x [{*}$map $y] [expr {$upright ? "" : "v"}]
            set params [lassign [dict get $deviceSpecs $key] model]
            if {[kindOf $model] eq "mos"} {
                set w [G [dict get $params w]]
                set half [G [expr {[dict get $params l] / 2.0 + $rule(mosDiffExt)}]]
                set y1 [{*}$map [expr {$y - $w / 2 - [R mosOrigin]}]]
                set y2 [{*}$map [expr {$y + $w / 2 - [R mosOrigin]}]]
                lappend diffusions [list $unit [expr {$x - $half}] [expr {min($y1, $y2)}] \
                    [expr {$x + $half}] [expr {max($y1, $y2)}]]
            }
        }
        foreach bridge [dict get $content bridges] {
            lassign $bridge x1 y1 x2 y2
            paint $name m1 $x1 [{*}$map $y1] $x2 [{*}$map $y2]
        }
        foreach term [dict get $content terms] {
            lassign $term net x y side
            set group [groupOf $index $side]
            set ty [dict get $trackY $group $net]
            set attach [{*}$map $y]
            set half [expr {[R extWidth] / 2}]
            set pad [expr {[R via1Pad] / 2}]
            set height [expr {[dict exists $trackH $group $net] ? [dict get $trackH $group $net] : [R track]}]
            if {$height > [R track]} {
                # a wide track takes a column of cuts across its width
                set pad [expr {$height / 2}]
            }
            if {$ty < $attach} {
                paint $name m1 [expr {$x - $half}] [expr {$ty - $pad}] [expr {$x + $half}] $attach $net
            } else {
                paint $name m1 [expr {$x - $half}] $attach [expr {$x + $half}] [expr {$ty + $pad}] $net
            }
            if {$height > [R track]} {
                viaArea $name via1 $x $ty [G 0.38] $height $net
            } else {
                via1 $name $x $ty $net
            }
        }
    }
    return $diffusions
}

# Every transistor diffusion within tapReach of a cut of the array's ring,
# in a square about the cut as Magic grows the cuts for the latch-up rules
# (LU.2, LU.3). We split each diffusion at the edges of the squares that
# meet it, and every piece must lie inside one of them.
proc jarsize::layout::checkTapReach {name diffusions} {
    variable cells
    set reach [R tapReach]
    set centres {}
    foreach shape $cells($name,shapes) {
        lassign $shape layer x1 y1 x2 y2
        if {$layer in {nsc psc}} {
            lappend centres [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
    }
    foreach diffusion $diffusions {
        lassign $diffusion unit x1 y1 x2 y2
        set squares {}
        set xs [list $x1 $x2]
        set ys [list $y1 $y2]
        foreach centre $centres {
            lassign $centre cx cy
            if {abs($cx - ($x1 + $x2) / 2.0) < $reach + ($x2 - $x1) / 2.0
                    && abs($cy - ($y1 + $y2) / 2.0) < $reach + ($y2 - $y1) / 2.0} {
                lappend squares $centre
                foreach edge [list [expr {$cx - $reach}] [expr {$cx + $reach}]] {
                    if {$edge > $x1 && $edge < $x2} { lappend xs $edge }
                }
                foreach edge [list [expr {$cy - $reach}] [expr {$cy + $reach}]] {
                    if {$edge > $y1 && $edge < $y2} { lappend ys $edge }
                }
            }
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]
        foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
            foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
                set mx [expr {($left + $right) / 2.0}]
                set my [expr {($bottom + $top) / 2.0}]
                set held 0
                foreach centre $squares {
                    lassign $centre cx cy
                    if {abs($mx - $cx) < $reach && abs($my - $cy) < $reach} {
                        set held 1
                        break
                    }
                }
                if {!$held} {
                    error "layout: $name: $unit has diffusion over [U $reach] um from every tap cut\
                        of the ring, from [U $left],[U $bottom] to [U $right],[U $top]"
                }
            }
        }
    }
}

# Tap ring round the array, and an n-well under an n-tap ring. Only
# transistors need cuts close by, against latch-up. Returns how far the
# well grows beyond the ring.
proc jarsize::layout::drawRing {name rows tie ring innerHalf height} {
    variable rule
    set outerHalf [expr {$innerHalf + [R ringBand]}]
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
    return $grow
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

# Two blocks A and B of two devices each, such as two pairs that share a
# source. The first row runs ABBA..., the second BAAB..., and each block's
# two devices swap order in the right half, so every device has its centroid
# at the array centre. map gives each device's units by base name, blocks
# the two blocks' base names.
proc jarsize::layout::blockRows {map blocks} {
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

# Unmatched transistors packed into rows: the device with most units is
# split around the others, devices whose base name matches the pattern
# "last" go last, and rows are filled up to a width. map gives each device's
# units by base name.
proc jarsize::layout::packedRows {map maxWidth {last ""}} {
    set largest ""
    set main {}
    set later {}
    dict for {base list} $map {
        if {$last ne "" && [string match $last $base]} {
            lappend later $base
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
    foreach base $later {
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

# Transistors in one row and resistors in another, each with end dummies
proc jarsize::layout::mixedRows {units} {
    set mos {}
    set res {}
    foreach device $units {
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

# Terminal "pin" of the left or right device of a pair group
proc jarsize::layout::pinOf {devices group side pin} {
    set bases [pairBases $devices $group]
    set base [lindex $bases [expr {$side eq "left" ? 0 : 1}]]
    set device [lindex [dict get [units $devices $group] $base] 0]
    variable pinNames
    set names [dict get $pinNames [kindOf [dict get $device model]]]
    lindex [dict get $device pins] [lsearch $names $pin]
}

# Inner half width that an array of these rows takes at least
proc jarsize::layout::naturalHalf {rows {tie VSS}} {
    expr {[dict get [arrangeRows $rows $tie] half] + [R ringMargin]}
}
