# Floorplan of the Gilbert mixer: its groups, net pairs, columns and symmetry axis

namespace eval jarsize::layout::gilbert {
    namespace path ::jarsize::layout
    namespace export validate quadRows rowsOf emit

    # device kinds that each group may hold
    variable groupKinds {
        rfpair mos quad mos refn mos refp mos replica {mos res}
        rdeg res rload res rbrf res rblo res rdiv res rref res
        cif mim crf mim clo mim cdec mim
        csrc mos cmload mos cmpair mos cmtail mos rsense res rcm res ccomp mim
        s2dpair mos rs2d res s2dtail mos rs2dload res cs2d mim rbs2d res
        d2spair mos d2sload mos d2stail mos
    }
    variable ports {VDD VSS RF LOP LON IFP IFN IFO}
    variable sides {left right}
    # The core column's arrays from the bottom up, and the bias columns
    # beside it. An array holds the group of its name, except rdeg (with
    # the S2D degeneration), rfpair (with the S2D and D2S pairs about it),
    # rload (the loads, the sense strings and the S2D loads), rbias (rblo,
    # rbrf and rbs2d), pmos (every PMOS: refp, csrc, cmload and d2sload),
    # amp (cmpair and cmtail) and tails (s2dtail and d2stail).
    variable coreArrays {rdeg rfpair quad rload rbias pmos}
    variable biasArrays {left {rref refn amp rcm} right {replica rdiv tails}}
    # core pairs, centre outwards, each a group and pin of its left and right device
    variable corePins {rfpair s rfpair d rload b rblo b rfpair g s2dpair d s2dpair g s2dpair s}
    # pins whose core tracks end at their last drop or vertical: the RF
    # nodes between the S2D and the RF pair, and the S2D's gates
    variable shortPins {rfpair g s2dpair d s2dpair g}
    # capacitor groups, in the order of their rows from the bottom up
    variable capGroups {crf clo cif ccomp cs2d}
    # arrays in an n-well ring tied to VDD; the rest sit in p+ rings on VSS
    variable ringOf {pmos n}
    # the plan's working state, read and written by its steps
    variable fp {}
}

# The mixer's device list: the shared device checks, then the pairs, the
# four-device quad, the single capacitors and the matched groups.
proc jarsize::layout::gilbert::validate {devices} {
    variable groupKinds
    checkDevices $devices $groupKinds
    foreach group {rfpair rdeg rload rbrf rblo cif crf clo ccomp csrc cmpair cmload rsense rcm
            s2dpair rs2d rs2dload cs2d rbs2d d2spair d2sload} {
        set bases [dict keys [units $devices $group]]
        if {[llength $bases] != 2} {
            error "layout: group '$group' must hold two devices, it holds [llength $bases] ([join $bases {, }])"
        }
    }
    if {[llength [dict keys [units $devices quad]]] != 4} {
        error "layout: group 'quad' must hold four devices"
    }
    if {[llength [dict keys [units $devices cdec]]] ni {1 2}} {
        error "layout: group 'cdec' must hold one or two capacitors"
    }
    checkMatched $devices {rfpair rdeg quad csrc}
}

# The quad's two source pairs, each a block of the shared two-block pattern
proc jarsize::layout::gilbert::quadRows {devices} {
    set map [units $devices quad]
    set pairs [dict create]
    dict for {base list} $map {
        dict lappend pairs [lindex [dict get [lindex $list 0] pins] 2] $base
    }
    if {[dict size $pairs] != 2} {
        error "layout: the quad's devices must share two source nets, they use [dict size $pairs]"
    }
    blockRows $map [lsort [dict values $pairs]]
}

# Rows of each group's array, no wider than width where the pattern folds
proc jarsize::layout::gilbert::rowsOf {devices group width} {
    switch $group {
        quad { quadRows $devices }
        rfpair { pairRows $devices rfpair jarsize::layout::mosSlot $width }
        rdeg { pairRows $devices rdeg jarsize::layout::resSlot $width }
        rload - rbrf - rblo - rs2d - rs2dload - rbs2d {
            set map [units $devices $group]
            lassign [pairBases $devices $group] a b
            if {[llength [dict get $map $a]] == 1} {
                # bias resistors carry no current, so they fold freely
                set fold [expr {$group in {rload rs2d rs2dload} ? 0 : [U $width]}]
                list [resistorRow [concat [dict get $map $a] [dict get $map $b]] $fold]
            } else {
                pairRows $devices $group jarsize::layout::resSlot $width
            }
        }
        rdiv - rref - rcm { list [resistorRow [groupUnits $devices $group]] }
        replica { mixedRows [groupUnits $devices replica] }
        refn - refp { packedRows [units $devices $group] $width MS* }
        csrc { pairRows $devices csrc jarsize::layout::mosSlot $width }
        cmpair - cmload - s2dpair - d2spair - d2sload {
            set map [units $devices $group]
            lassign [pairBases $devices $group] a b
            if {[llength [dict get $map $a]] == 1} {
                list [withDummies [lmap unit [concat [dict get $map $a] [dict get $map $b]] {mosSlot $unit}]]
            } else {
                pairRows $devices $group jarsize::layout::mosSlot $width
            }
        }
        cmtail { list [withDummies [lmap unit [groupUnits $devices cmtail] {mosSlot $unit}]] }
        s2dtail - d2stail { packedRows [units $devices $group] $width }
        tails { packedRows [dict merge [units $devices s2dtail] [units $devices d2stail]] $width }
        rsense { senseRow $devices [U $width] }
        default { error "layout: group '$group' is not an array" }
    }
}

# The sense strings in one row, the second mirrored, each unit folded into
# an even number of strips no longer than most (um) and turned over. An even
# count brings both ends of a unit to the tracks below the row, where the
# loads' IF ends are, so the string's inner nodes stay on one track each and
# need no vertical.
proc jarsize::layout::gilbert::senseRow {devices most} {
    set map [units $devices rsense]
    lassign [pairBases $devices rsense] a b
    set slots {}
    foreach unit [concat [dict get $map $a] [lreverse [dict get $map $b]]] {
        set length [dict get $unit l]
        set count [expr {2 * int(ceil($length / (2.0 * $most) - 1e-9))}]
        set slot [resSlot $unit 0 [expr {$length / $count}]]
        dict set slot flip 1
        lappend slots $slot
    }
    list [withDummies $slots]
}

# Rows of several groups that share one array: each group's rows keep their
# own dummies, and rows are joined side by side while they fit the width.
proc jarsize::layout::gilbert::shareRows {groupRows width} {
    set rows {}
    set current {}
    foreach list $groupRows {
        foreach slots $list {
            if {[llength $current]} {
                set kind [dict get [lindex $current 0] kind]
                set gap [expr {$kind eq "mos" ? [R mosGap] : [R resGap]}]
                if {$kind eq [dict get [lindex $slots 0] kind]
                        && [rowWidth $current] + $gap + [rowWidth $slots] <= $width} {
                    set current [concat $current $slots]
                    continue
                }
                lappend rows $current
            }
            set current $slots
        }
    }
    if {[llength $current]} { lappend rows $current }
    return $rows
}

proc jarsize::layout::gilbert::tieOf {array} {
    variable ringOf
    expr {[dict exists $ringOf $array] ? "VDD" : "VSS"}
}

proc jarsize::layout::gilbert::ringTypeOf {array} {
    variable ringOf
    expr {[dict exists $ringOf $array] ? [dict get $ringOf $array] : "p"}
}

proc jarsize::layout::gilbert::emit {devices path command} {
    variable ports
    validate $devices
    set floorplan [plan $devices]
    set text [script $command $ports gilbert_layout]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $floorplan
}

# The plan: a sequence of steps that share the working state fp. Each step
# takes the entries it reads and keeps the ones it makes.
proc jarsize::layout::gilbert::plan {devices} {
    variable fp
    reset
    set fp [dict create devices $devices]
    netPairs
    currentPaths
    arrayRows
    coreOffsets
    columnNets
    columnWidths
    capacitorRows
    newCell gilbert_mixer
    placeArrays
    placeCapacitors
    drawFrame
    placeVerticals
    edgeTerminals
    foreach job [jogJobs] {
        drawJog $job
    }
    portLabels
    matchExtents [dict get $fp pairs] [dict get $fp coreVertical]
    finishVerticals
    checkRouting [dict get $fp pairs] [dict get $fp centre]
    dict create width [dict get $fp width] height [dict get $fp height] \
        centre [dict get $fp centre] pairs [dict get $fp pairs]
}

proc jarsize::layout::gilbert::take {keys} {
    variable fp
    foreach key $keys {
        upvar 1 $key value
        set value [dict get $fp $key]
    }
}

proc jarsize::layout::gilbert::keep {args} {
    variable fp
    foreach key $args {
        upvar 1 $key value
        dict set fp $key $value
    }
}

# Symmetric net pairs, core pairs centre outwards, then the capacitors' tops
proc jarsize::layout::gilbert::netPairs {} {
    variable corePins
    take devices
    set pairs {}
    foreach {group pin} $corePins {
        lappend pairs [list [pinOf $devices $group left $pin] [pinOf $devices $group right $pin]]
    }
    foreach group {crf clo} {
        foreach pin {top bottom} {
            set pair [list [pinOf $devices $group left $pin] [pinOf $devices $group right $pin]]
            if {$pair ni $pairs} { lappend pairs $pair }
        }
    }
    keep pairs
}

# Widths of the tracks and verticals that carry the core's current: the RF
# sources with the degeneration, the quad's sources, the IF nodes and the
# supplies, and the verticals of the S2D's outputs, sources and tail; the
# rest keep the standard track and vertical
proc jarsize::layout::gilbert::currentPaths {} {
    take {devices pairs}
    set trackWidths [dict create]
    set verticalWidths [dict create VDD [G 1.0] VSS [G 1.0]]
    foreach index {0 1 2} track {1.0 0.38 0.38} vertical {1.2 0.8 0.8} {
        foreach net [lindex $pairs $index] {
            dict set trackWidths $net [G $track]
            dict set verticalWidths $net [G $vertical]
        }
    }
    dict set trackWidths VDD [G 0.38]
    set tail [lindex [dict get [lindex [groupDevices $devices s2dtail] 0] pins] 0]
    foreach net [list [pinOf $devices s2dpair left d] [pinOf $devices s2dpair right d] \
            [pinOf $devices s2dpair left s] [pinOf $devices s2dpair right s] $tail] {
        dict set verticalWidths $net [G 0.8]
    }
    keep trackWidths verticalWidths
}

# Rows of every array: the core as wide as a quad row with the sense strings
# beside the loads, the degeneration to 56 um, the bias arrays as wide as
# their widest resistor row, and the PMOS in two rows
proc jarsize::layout::gilbert::arrayRows {} {
    take devices
    set rows [dict create]
    dict set rows quad [rowsOf $devices quad 0]
    set coreWidth [rowWidth [lindex [dict get $rows quad] 0]]
    dict set rows rdeg [concat [rowsOf $devices rdeg [G 56]] [rowsOf $devices rs2d [G 56]]]
    set rows [dict merge $rows [sharedCoreRows $devices $coreWidth]]
    set target [G 24]
    foreach group {rref replica rdiv rcm} {
        dict set rows $group [rowsOf $devices $group 0]
        foreach slots [dict get $rows $group] {
            set target [expr {max($target, [rowWidth $slots])}]
        }
    }
    dict set rows refn [rowsOf $devices refn $target]
    dict set rows amp [shareRows [list [rowsOf $devices cmpair $target] [rowsOf $devices cmtail 0]] $target]
    dict set rows tails [rowsOf $devices tails $target]
    dict set rows pmos [pmosRows $devices [G 56]]
    keep rows
}

# The PMOS array in two rows, each next to a side of the ring. The bottom
# row holds the reference mirror, the start-up pull-up and the loop's
# mirror, the top row the IF sources with the D2S mirror split about them.
# The bottom row's drains and sources fill the tracks below it, so a 10 um
# unit there would reach past 15 um from the ring's cuts (LU.3), while the
# top row has few tracks above it. The mirror may take the top row past
# the width, as the array spans the bias bands anyway.
proc jarsize::layout::gilbert::pmosRows {devices width} {
    set bottom [shareRows [lmap group {refp cmload} {rowsOf $devices $group $width}] $width]
    set sources [rowsOf $devices csrc $width]
    set mirror [rowsOf $devices d2sload $width]
    set wider [expr {$width + [rowWidth [lindex $mirror 0]] + 2 * [R mosGap]}]
    concat $bottom [nestRows $sources $mirror $wider]
}

# Rows of the core arrays that hold several groups: the RF pair inside the
# S2D and D2S pairs, the loads with the sense strings and the S2D loads, and
# the LO, RF and S2D bias resistors. The pairs' row may grow the core to the
# degeneration's 56 um, since two more rows would cost far more height.
proc jarsize::layout::gilbert::sharedCoreRows {devices width} {
    set wide [G 56]
    set pair [nestRows [rowsOf $devices rfpair $width] [rowsOf $devices s2dpair $width] $wide]
    set load [nestRows [rowsOf $devices rload 0] [rowsOf $devices rsense [G 7.5]] $width]
    set bias [nestRows [rowsOf $devices rblo [G 6.0]] [rowsOf $devices rbrf [G 6.0]] $width]
    dict create \
        rfpair [nestRows $pair [rowsOf $devices d2spair $width] $wide] \
        rload [nestRows $load [rowsOf $devices rs2dload 0] $width] \
        rbias [nestRows $bias [rowsOf $devices rbs2d [G 6.0]] $width]
}

# Two pair groups in one row, the inner one in the middle and the outer one
# split about it, so that each keeps its pair mirrored about the axis. Rows
# that do not fit the width are stacked instead.
proc jarsize::layout::gilbert::nestRows {inner outer width} {
    if {[llength $inner] == 1 && [llength $outer] == 1} {
        set slots [lindex $outer 0]
        set half [expr {[llength $slots] / 2}]
        set row [concat [lrange $slots 0 $half-1] [lindex $inner 0] [lrange $slots $half end]]
        if {[rowWidth $row] <= $width} {
            return [list $row]
        }
    }
    concat $inner $outer
}

# Core nets that need a vertical, and the PMOS array's nets that a bias
# column's band reaches instead
proc jarsize::layout::gilbert::coreNetsOf {} {
    variable coreArrays
    variable biasArrays
    variable ports
    take {devices rows}
    set biasNets {}
    foreach array [concat {*}[dict values $biasArrays]] {
        lappend biasNets {*}[arrayTracks [dict get $rows $array] [tieOf $array]]
    }
    set counts [dict create]
    foreach array $coreArrays {
        if {$array ne "pmos"} {
            foreach net [arrayTracks [dict get $rows $array] [tieOf $array]] {
                dict incr counts $net
            }
        }
    }
    # The PMOS array spans the bias bands, so a net that it shares only
    # with a bias column is reached from that column's band.
    set topNets {}
    foreach net [arrayTracks [dict get $rows pmos] VDD] {
        if {[dict exists $counts $net] || $net in $ports || $net ni $biasNets} {
            dict incr counts $net
        } elseif {$net ni $topNets} {
            lappend topNets $net
        }
    }
    # a net on one core track that goes nowhere else, such as a sense
    # string's inner node, needs no vertical
    set outside [concat $ports $biasNets]
    foreach group {crf clo cif cdec ccomp cs2d} {
        foreach device [groupDevices $devices $group] {
            lappend outside {*}[dict get $device pins]
        }
    }
    set coreNets {}
    dict for {net count} $counts {
        if {$count > 1 || $net in $outside} { lappend coreNets $net }
    }
    list $coreNets $topNets
}

# Core verticals: VDD on the axis, VSS either side, then the pairs, then the
# other core nets alternately left and right. Offsets are in grid units from
# the axis, each vertical as wide as its current asks.
proc jarsize::layout::gilbert::coreOffsets {} {
    variable corePins
    take {pairs verticalWidths}
    lassign [coreNetsOf] coreNets topNets
    set sides [list [list VSS]]
    foreach pair [lrange $pairs 0 [expr {[llength $corePins] / 2 - 1}]] {
        lappend sides $pair
    }
    set sign -1
    set single {}
    foreach net [lsort $coreNets] {
        if {$net ni [concat VDD {*}$sides]} {
            lappend single [list $net $sign]
            set sign [expr {-$sign}]
        }
    }
    set gap [expr {[R verticalPitch] - [R vertical]}]
    set edge [dict create -1 [expr {[verticalOf VDD $verticalWidths] / 2}] 1 [expr {[verticalOf VDD $verticalWidths] / 2}]]
    set offsets [list [list VDD 0]]
    foreach pair $sides {
        lassign $pair left right
        if {$right eq ""} { set right $left }
        foreach net [list $left $right] side {-1 1} {
            set width [verticalOf $net $verticalWidths]
            set x [expr {[dict get $edge $side] + $gap + $width / 2}]
            lappend offsets [list $net [expr {$side * $x}]]
            dict set edge $side [expr {$x + $width / 2}]
        }
    }
    foreach entry $single {
        lassign $entry net side
        set width [verticalOf $net $verticalWidths]
        set x [expr {[dict get $edge $side] + $gap + $width / 2}]
        lappend offsets [list $net [expr {$side * $x}]]
        dict set edge $side [expr {$x + $width / 2}]
    }
    set reach [expr {max([dict get $edge -1], [dict get $edge 1]) + [R trackEnd] + [G 0.3]}]
    keep coreNets topNets offsets reach
}

proc jarsize::layout::gilbert::verticalOf {net widths} {
    expr {[dict exists $widths $net] ? [dict get $widths $net] : [R vertical]}
}

# Nets that each column needs, and those of a bias column that leave it
# (supplies, capacitor terminals, nets of another column or of two arrays),
# which get a vertical in the column's band
proc jarsize::layout::gilbert::columnNets {} {
    variable biasArrays
    variable sides
    take {devices rows coreNets topNets}
    set columnNets [dict create core $coreNets]
    dict for {side arrays} $biasArrays {
        set nets {}
        foreach array $arrays {
            lappend nets {*}[arrayTracks [dict get $rows $array] [tieOf $array]]
        }
        foreach net $topNets {
            if {$net in $nets} { lappend nets $net }
        }
        dict set columnNets $side $nets
    }
    set capNets {}
    foreach group {crf clo cif cdec ccomp cs2d} {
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
    keep bandNets
}

# Widths measured from the block's axis
proc jarsize::layout::gilbert::columnWidths {} {
    variable coreArrays
    variable biasArrays
    variable sides
    take {devices rows reach bandNets}
    # the degeneration and the PMOS array take their own widths
    set coreHalf $reach
    foreach array $coreArrays {
        if {$array ni {rdeg pmos}} {
            set coreHalf [expr {max($coreHalf, [naturalHalf [dict get $rows $array]])}]
        }
    }
    # Groups that share a core array join their rows as the core's full
    # width allows, and the core takes the widest result.
    set rows [dict merge $rows [sharedCoreRows $devices [expr {2 * ($coreHalf - [R ringMargin])}]]]
    foreach array {rfpair rload rbias} {
        set coreHalf [expr {max($coreHalf, [naturalHalf [dict get $rows $array]])}]
    }
    set coreOuter [expr {$coreHalf + [R ringBand]}]
    set rdegHalf [expr {max($reach, [naturalHalf [dict get $rows rdeg]])}]
    # the PMOS array moves along so that the IF sources centre on the axis
    set pmosShift [unitsCentre [dict get $rows pmos] [groupUnits $devices csrc]]
    set pmosHalf [expr {max($reach + abs($pmosShift), [naturalHalf [dict get $rows pmos] VDD])}]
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
        foreach array [dict get $biasArrays $side] {
            set inner [expr {max($inner, [naturalHalf [dict get $rows $array] [tieOf $array]])}]
        }
        dict set biasInner $side $inner
        set outer [expr {$inner + $band + [R wellGrow]}]
        set need [expr {max($need, $columnEdge + 2 * $outer + [R edgeMargin] + $band)}]
    }
    # the PMOS array's tracks reach under every band vertical
    foreach side $sides sign {1 -1} {
        set pmosHalf [expr {max($pmosHalf, [dict get $bandOuter $side] + [R trackEnd] + $sign * $pmosShift)}]
    }
    set need [expr {max($need, $pmosHalf + abs($pmosShift) + $band + [R wellGrow] + [R edgeMargin] + $band)}]
    keep rows coreHalf rdegHalf pmosHalf pmosShift band inset columnEdge plateGap biasInner bandOuter need
}

# Offset that brings the centre of these units, as the rows are arranged,
# to the array's centre
proc jarsize::layout::gilbert::unitsCentre {rows units} {
    set names [lmap unit $units {dict get $unit name}]
    set xs {}
    foreach slots $rows content [dict get [arrangeRows $rows VDD] contents] {
        foreach slot $slots inst [dict get $content insts] {
            if {[dict get $slot name] in $names} { lappend xs [lindex $inst 1] }
        }
    }
    expr {-([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}
}

# Width of one capacitor row, plates and the gaps between them
proc jarsize::layout::gilbert::capRowWidth {row} {
    set total [expr {([llength $row] - 1) * [R besideGap]}]
    foreach device $row { incr total [G [expr {[dict get $device w] + 1.86}]] }
    return $total
}

# Capacitor rows: each unit on its own row, a decoupling cap beside the
# row and side that leave it most room, or where every place beside would
# widen the block, in a row of its own on top of the side with fewer rows.
# The widest row sets the block's width and its axis.
proc jarsize::layout::gilbert::capacitorRows {} {
    variable sides
    variable capGroups
    take {devices bandOuter plateGap band need}
    set capRows [dict create left {} right {}]
    foreach group $capGroups {
        lassign [pairBases $devices $group] a b
        foreach side $sides base [list $a $b] {
            foreach device [dict get [units $devices $group] $base] {
                dict lappend capRows $side [list $device]
            }
        }
    }
    set widest $need
    foreach side $sides {
        foreach row [dict get $capRows $side] {
            set widest [expr {max($widest, [capRowHalf $side $row])}]
        }
    }
    set paired [dict create left [llength [dict get $capRows left]] right [llength [dict get $capRows right]]]
    foreach device [groupDevices $devices cdec] {
        set best ""
        foreach side $sides {
            set list [dict get $capRows $side]
            for {set index 0} {$index < [dict get $paired $side]} {incr index} {
                set half [capRowHalf $side [concat [lindex $list $index] [list $device]]]
                if {$best eq "" || $half < [lindex $best 0]} {
                    set best [list $half $side $index]
                }
            }
        }
        lassign $best half side index
        if {$half > $widest} {
            # a plate beside the decoupling capacitor would block its
            # top plate's jog, so each takes a row alone
            set counts [lmap side $sides {llength [dict get $capRows $side]}]
            set side [expr {[lindex $counts 1] < [lindex $counts 0]
                || ([lindex $counts 1] == [lindex $counts 0]
                    && [dict get $bandOuter right] < [dict get $bandOuter left]) ? "right" : "left"}]
            set index [llength [dict get $capRows $side]]
        }
        set list [dict get $capRows $side]
        lset list $index [concat [lindex $list $index] [list $device]]
        dict set capRows $side $list
    }
    foreach side $sides {
        foreach row [dict get $capRows $side] {
            set need [expr {max($need, [capRowHalf $side $row])}]
        }
    }
    set centre $need
    set width [expr {2 * $need}]
    keep capRows centre width
}

# Half width that a capacitor row on one side takes from the axis
proc jarsize::layout::gilbert::capRowHalf {side row} {
    take {bandOuter plateGap band}
    expr {[dict get $bandOuter $side] + $plateGap + [capRowWidth $row] + [R capMargin] + $band}
}

# The core column on the axis, and a bias column either side above the
# degeneration array
proc jarsize::layout::gilbert::placeArrays {} {
    variable coreArrays
    variable biasArrays
    variable sides
    variable shortPins
    take {devices rows band coreHalf rdegHalf pmosHalf pmosShift biasInner centre columnEdge trackWidths pairs
        offsets verticalWidths}
    set base [expr {$band + [R edgeMargin]}]
    set reach [dict create]
    foreach {group pin} $shortPins {
        foreach side {left right} {
            set net [pinOf $devices $group $side $pin]
            set half [expr {[verticalOf $net $verticalWidths] / 2}]
            foreach entry $offsets {
                lassign $entry name offset
                if {$name eq $net} {
                    dict set reach $net [list [expr {$offset - $half}] [expr {$offset + $half}]]
                }
            }
        }
    }
    set specs {}
    foreach array $coreArrays {
        if {$array eq "pmos"} continue
        set half [expr {$array eq "rdeg" ? $rdegHalf : $coreHalf}]
        set widths $trackWidths
        if {$array eq "rdeg"} {
            # the strips spread over the widest array, and their VSS ends
            # carry the RF current too
            foreach net [lindex $pairs 0] {
                dict set widths $net [G 1.6]
            }
            dict set widths VSS [G 1.0]
        }
        lappend specs [list arr_$array [dict get $rows $array] [tieOf $array] [ringTypeOf $array] $half $widths $reach]
    }
    lassign [stackColumn $specs [list apply {{x half} {return $x}} $centre] $base] corePlaced coreTop
    set spec [list arr_pmos [dict get $rows pmos] VDD n $pmosHalf $trackWidths]
    lassign [stackColumn [list $spec] [list apply {{x half} {return $x}} [expr {$centre + $pmosShift}]] \
        [expr {$coreTop + [R arrayGap]}]] pmosPlaced coreTop
    lappend corePlaced {*}$pmosPlaced
    set rdegTop [expr {[lindex [dict get [lindex $corePlaced 0] origin] 1] + [dict get [lindex $corePlaced 0] top]}]
    set columns [dict create core $corePlaced]
    set tops [list $coreTop]
    foreach side $sides {
        set specs {}
        foreach array [dict get $biasArrays $side] {
            lappend specs [list arr_$array [dict get $rows $array] [tieOf $array] [ringTypeOf $array] [dict get $biasInner $side]]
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
    keep base columns tops
}

# Capacitors, over the bias arrays, from each side's edge inwards. Each
# keeps its terminals for the routing: which way each one is entered, and
# where.
proc jarsize::layout::gilbert::placeCapacitors {} {
    variable ports
    variable sides
    take {devices capRows band width base tops}
    set capTerms {}
    set netUse [dict create]
    foreach device $devices {
        foreach net [dict get $device pins] { dict incr netUse $net }
    }
    foreach side $sides {
        set sign [expr {$side eq "left" ? 1 : -1}]
        set edge [expr {$side eq "left" ? $band + [R capMargin] : $width - $band - [R capMargin]}]
        set y $base
        set list [dict get $capRows $side]
        foreach row $list {
            set topRow [expr {$row eq [lindex $list end]}]
            # a capacitor beside the row's first one leaves its top plate
            # by a metal4 jog above it, inside the row
            set rowHeight 0
            set first 1
            foreach device $row {
                set room [expr {$first && ![inward $device $netUse] ? 0.4 : 2.4}]
                set rowHeight [expr {max($rowHeight, [G [expr {[dict get $device l] + $room}]])}]
                set first 0
            }
            set x $edge
            set main 1
            foreach device $row {
                lassign [dict get $device pins] topNet bottomNet
                set w [dict get $device w]
                set l [dict get $device l]
                set plate [G [expr {$w + 1.86}]]
                set cx [expr {$x + $sign * $plate / 2}]
                set low [expr {!$main || [inward $device $netUse]}]
                set cy [expr {$low ? $y + [G [expr {$l + 0.4}]] / 2 : $y + $rowHeight / 2}]
                set topOuter [expr {$topNet in $ports && [dict get $netUse $topNet] == 1}]
                set bottomOuter [expr {$bottomNet eq "VSS" || ($bottomNet eq "VDD" && $topRow)
                    || ($bottomNet in $ports && [dict get $netUse $bottomNet] == 1)}]
                if {!$main} {
                    set stripOuter 0
                } elseif {$bottomOuter} {
                    set stripOuter 1
                } elseif {$topOuter} {
                    set stripOuter 0
                } else {
                    set stripOuter 0
                }
                set flip [expr {($side eq "left") == $stripOuter}]
                set shapes [placeCapacitor $device $cx $cy $flip]
                if {$main && ![inward $device $netUse]} {
                    set topEntry [expr {$stripOuter ? "inner" : "outer"}]
                } else {
                    set topEntry above
                }
                lappend capTerms [dict create net $topNet box [dict get $shapes top] entry $topEntry \
                    side $side y $cy rowTop [expr {$y + $rowHeight}] name [dict get $device name] part top]
                lappend capTerms [dict create net $bottomNet box [dict get $shapes strip] \
                    entry [expr {$stripOuter ? "outer" : "inner"}] side $side y $cy name [dict get $device name] part strip]
                set x [expr {$x + $sign * ($plate + [R besideGap])}]
                set main 0
            }
            set y [expr {$y + $rowHeight + [R capMargin]}]
        }
        lappend tops [expr {$y - [R capMargin]}]
    }
    keep capTerms tops
}

# A capacitor with neither plate on VSS or on a port of its own, such as a
# Miller capacitor between two inner nets, turns both plates to the axis:
# its strip faces inward and its top plate leaves by a jog above it.
proc jarsize::layout::gilbert::inward {device netUse} {
    variable ports
    lassign [dict get $device pins] topNet bottomNet
    set own [expr {$bottomNet eq "VSS" || $bottomNet eq "VDD"}]
    foreach net [list $topNet $bottomNet] {
        if {$net in $ports && [dict get $netUse $net] == 1} { set own 1 }
    }
    expr {!$own}
}

# VDD rail over everything, the block's VSS ring, whose metal1 carries the
# capacitor returns to the VSS pin with one cut under the pin joining it to
# the tap, and the supply pins
proc jarsize::layout::gilbert::drawFrame {} {
    take {tops band width centre}
    set railY [expr {[tcl::mathfunc::max {*}$tops] + [R arrayGap] + [R railWidth] / 2}]
    set height [expr {$railY + [R railWidth] / 2 + [R edgeMargin] + $band}]
    set ringY [expr {$band / 2}]
    tapRing gilbert_mixer 0 0 $width $height p VSS 0
    foreach side [ringSides 0 0 $width $height] {
        paint gilbert_mixer m1 {*}$side VSS
    }
    square gilbert_mixer mcon $centre $ringY [G 0.17] VSS
    wire VDD m4 [list [expr {$band + [G 0.5]}] [expr {$railY - [R railWidth] / 2}] \
        [expr {$width - $band - [G 0.5]}] [expr {$railY + [R railWidth] / 2}]]
    label gilbert_mixer VDD m4 [expr {$centre - [G 0.5]}] [expr {$railY - [G 0.5]}] [expr {$centre + [G 0.5]}] [expr {$railY + [G 0.5]}]
    label gilbert_mixer VSS m1 [expr {$centre - [G 0.3]}] 0 [expr {$centre + [G 0.3]}] $band
    keep railY height ringY
}

# A vertical for each core net at its offset from the axis, and for each
# band net in its bias column's band, landed on the net's tracks
proc jarsize::layout::gilbert::placeVerticals {} {
    variable sides
    take {columns offsets centre bandNets columnEdge inset verticalWidths topNets}
    set columnTracks [dict create]
    dict for {column placed} $columns {
        dict set columnTracks $column [placedTracks $placed]
    }
    set topTracks {}
    foreach track [dict get $columnTracks core] {
        if {[lindex $track 6] eq "arr_pmos" && [lindex $track 0] in $topNets} {
            lappend topTracks $track
        }
    }
    set members [dict create]
    set coreVertical [dict create]
    foreach entry $offsets {
        lassign $entry net offset
        set tracks [dict get $columnTracks core]
        if {[llength [tracksOf $tracks $net]] == 0} continue
        set x [expr {$centre + $offset}]
        set id [addVertical $net $x [verticalOf $net $verticalWidths]]
        landTracks $id $tracks $net $x
        dict lappend members $net [list $id $x core]
        dict set coreVertical $net $id
    }
    foreach side $sides {
        set tracks [concat [dict get $columnTracks $side] $topTracks]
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
    keep members coreVertical
}

# Supplies: VDD verticals up to the rail, VSS verticals down to the ring.
# Capacitor terminals that face the edge: VSS to the ring, a port to its pin
# at the edge.
proc jarsize::layout::gilbert::edgeTerminals {} {
    variable ports
    take {members railY ringY capTerms band width}
    foreach member [dict get $members VDD] {
        addPoint [lindex $member 0] $railY jog [R railWidth]
    }
    foreach member [dict get $members VSS] {
        addPoint [lindex $member 0] $ringY ring $band
    }
    set half [expr {[R jog] / 2}]
    foreach term $capTerms {
        if {[dict get $term entry] ne "outer"} continue
        set net [dict get $term net]
        set cy [dict get $term y]
        lassign [dict get $term box] x1 y1 x2 y2
        set left [expr {[dict get $term side] eq "left"}]
        if {$net eq "VDD"} {
            # a plate on VDD in the top row rises along its strip to the rail
            wire VDD m4 [list $x1 [expr {$y2 - [G 0.5]}] $x2 [expr {$railY + [R railWidth] / 2}]]
        } elseif {$net eq "VSS"} {
            set x [expr {$left ? $band / 2 : $width - $band / 2}]
            via1 gilbert_mixer $x $cy VSS
            via2 gilbert_mixer $x $cy VSS
            square gilbert_mixer m3 $x $cy [G 0.6] VSS
            via3 gilbert_mixer $x $cy VSS
            set inside [expr {($x1 + $x2) / 2}]
            wire VSS m4 [list [expr {min($x, $inside)}] [expr {$cy - $half}] [expr {max($x, $inside)}] [expr {$cy + $half}]]
        } elseif {$net in $ports && [dict get $term part] eq "strip"} {
            # a bottom plate on a port: its strip faces the edge
            set inside [expr {($x1 + $x2) / 2}]
            if {$left} {
                set stub [list 0 [expr {$cy - [G 0.5]}] $inside [expr {$cy + [G 0.5]}]]
                set mark [list 0 [expr {$cy - [G 0.5]}] [G 1.0] [expr {$cy + [G 0.5]}]]
            } else {
                set stub [list $inside [expr {$cy - [G 0.5]}] $width [expr {$cy + [G 0.5]}]]
                set mark [list [expr {$width - [G 1.0]}] [expr {$cy - [G 0.5]}] $width [expr {$cy + [G 0.5]}]]
            }
            wire $net m4 $stub
            label gilbert_mixer $net m4 {*}$mark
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
}

# Jogs to make: the terminals that face the axis first (secondary
# capacitors before their neighbours), then nets that join columns
proc jarsize::layout::gilbert::jogJobs {} {
    variable fp
    take {capTerms members topNets}
    dict set fp done [dict create]
    dict set fp jogY [dict create]
    set jobs {}
    foreach term [lsort -command [list apply {{a b} {
        expr {([dict get $a entry] eq "above") ? -1 : ([dict get $b entry] eq "above") ? 1 : 0}
    }}] $capTerms] {
        if {[dict get $term entry] eq "outer"} continue
        lappend jobs [list cap $term]
    }
    # A net of the PMOS array's top rows meets both bands on its own track.
    dict for {net list} $members {
        if {$net in {VDD VSS} || $net in $topNets} continue
        if {[llength [lsort -unique [lmap member $list {lindex $member 2}]]] > 1} {
            lappend jobs [list net $net]
        }
    }
    return $jobs
}

# The verticals that a jog joins: all of the net's, or for a supply that
# reaches a capacitor, the nearest one. Returns their ids and xs.
proc jarsize::layout::gilbert::jogVerticals {kind item net} {
    take members
    set ids {}
    set xs {}
    if {[dict exists $members $net]} {
        set list [dict get $members $net]
        if {$net in {VDD VSS} && $kind eq "cap"} {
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
    list $ids $xs
}

# One metal4 jog: its x extent over the verticals and capacitor terminals
# that it joins, a free y in the range they allow, found once for a net pair
# and taken mirrored by the partner.
proc jarsize::layout::gilbert::drawJog {job} {
    variable fp
    variable ports
    take {base railY capTerms pairs centre done jogY}
    lassign $job kind item
    set net [expr {$kind eq "cap" ? [dict get $item net] : $item}]
    if {$kind eq "net" && [dict exists $done $net]} return
    lassign [jogVerticals $kind $item $net] ids xs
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
            # A strip runs the plate's whole height, so the jog goes nearest
            # to the span its verticals already cover, to avoid drawing them
            # longer for the plate.
            set ys [concat {*}[lmap id $ids {verticalYs $id}]]
            if {[llength $ys]} {
                set preferred [expr {max([tcl::mathfunc::min {*}$ys], min([tcl::mathfunc::max {*}$ys], $preferred))}]
            }
        }
    }
    if {[llength $xs] < 2} {
        error "layout: net $net has nothing to join"
    }
    if {$preferred eq ""} {
        set sum 0
        foreach id $ids {
            set ys [verticalYs $id]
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
    dict set fp jogY $net@$where $y
    dict set fp done $net 1
    set half [expr {[R jog] / 2}]
    wire $net m4 [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
    if {$drop ne ""} {
        lassign $drop dx dy
        wire $net m4 [list [expr {$dx - $half}] [expr {$dy - [G 1.0]}] [expr {$dx + $half}] [expr {$y + $half}]]
    }
    foreach id $ids {
        addPoint $id $y jog [R jog]
    }
    # Supplies keep their one pin. The extraction takes one label of a
    # net as its port, and a VSS label on a capacitor jog made that jog,
    # up a side column, the ground of every RC-extracted run.
    if {$net in $ports && $net ni {VDD VSS}} {
        set mid [expr {($x1 + $x2) / 2}]
        label gilbert_mixer $net m4 [expr {$mid - [G 0.25]}] [expr {$y - [G 0.25]}] [expr {$mid + [G 0.25]}] [expr {$y + [G 0.25]}]
    }
}

# A port that no capacitor terminal or jog has labelled, such as the D2S
# output, is labelled on metal3 at the top of its core vertical.
proc jarsize::layout::gilbert::portLabels {} {
    variable ports
    upvar #0 ::jarsize::layout::cells cells
    take coreVertical
    set top [topCell]
    set labelled [lmap entry $cells($top,labels) {lindex $entry 0}]
    foreach net $ports {
        if {$net in $labelled || ![dict exists $coreVertical $net]} continue
        set id [dict get $coreVertical $net]
        set x [dict get [lindex $::jarsize::layout::verticals $id] x]
        set y [tcl::mathfunc::max {*}[verticalYs $id]]
        label $top $net m3 [expr {$x - [G 0.1]}] [expr {$y - [G 0.1]}] [expr {$x + [G 0.1]}] [expr {$y + [G 0.1]}]
    }
}

# The mixer was the package's first block: its validate, quadRows, rowsOf and
# emit keep their names in jarsize::layout, where the tool and the tests call
# them.
namespace eval jarsize::layout {
    namespace import gilbert::validate gilbert::quadRows gilbert::rowsOf gilbert::emit
}
