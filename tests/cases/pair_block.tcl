# A small block drawn from the shared layout parts alone: a degenerated
# differential pair, its two NMOS in a common-centroid array with end
# dummies inside a p+ tap ring, their sources on one degeneration strip array

namespace eval pair_block {
    namespace path ::jarsize::layout
    variable ports {VSS D1 D2 G1 G2}
    variable pairs {{S1 S2} {D1 D2} {G1 G2}}
}

proc pair_block::devices {} {
    set list {}
    foreach side {1 2} {
        foreach unit {a b c d} {
            lappend list [dict create name M$side$unit model nfet_01v8 \
                pins [list D$side G$side S$side VSS] w 2 l 0.15 group pair]
        }
        foreach unit {a b} {
            lappend list [dict create name RS$side$unit model res_high_po_1p41 \
                pins [list S$side VSS VSS] w 1.41 l 2.0 group deg]
        }
    }
    return $list
}

# Both arrays in one column on the axis at x = 0, a vertical for each net
# either side of it, and a pin at the top of each port's vertical
proc pair_block::plan {devices} {
    variable pairs
    reset
    checkDevices $devices {pair mos deg res}
    checkMatched $devices {pair deg}
    newCell pair_block
    set rows [pairRows $devices pair jarsize::layout::mosSlot [G 40]]
    set strips [pairRows $devices deg jarsize::layout::resSlot [G 40]]
    set half [expr {4 * [R verticalPitch] + [R trackEnd] + [R vertical]}]
    set specs [list [list arr_deg $strips VSS p $half] [list arr_pair $rows VSS p $half]]
    lassign [stackColumn $specs [list apply {{half} {return 0}}] 0] placed top
    set tracks [placedTracks $placed]

    set offsets {VSS 0 S1 -1 S2 1 D1 -2 D2 2 G1 -3 G2 3}
    set ids [dict create]
    foreach {net offset} $offsets {
        set x [expr {$offset * [R verticalPitch]}]
        set id [addVertical $net $x]
        landTracks $id $tracks $net $x
        dict set ids $net $id
    }
    foreach net {VSS D1 D2 G1 G2} {
        set id [dict get $ids $net]
        set x [expr {[dict get $offsets $net] * [R verticalPitch]}]
        addPoint $id $top end
        label pair_block $net m3 [expr {$x - [G 0.1]}] [expr {$top - [G 0.1]}] \
            [expr {$x + [G 0.1]}] [expr {$top + [G 0.1]}]
    }
    matchExtents $pairs $ids
    finishVerticals
    checkRouting $pairs 0
    return $top
}

proc pair_block::emit {path} {
    variable ports
    plan [devices]
    set channel [open $path w]
    puts -nonewline $channel [script "pair_block::emit" $ports pair_layout]
    close $channel
}
