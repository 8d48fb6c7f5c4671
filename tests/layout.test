# Tests for the Magic layout emitter (jarsize/layout.tcl), Tcl side only

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root jarsize layout.tcl]
source [file join $root tests cases layout_devices.tcl]
set scratch [file join [temporaryDirectory] layout_test_[pid]]
file mkdir $scratch

proc validation_error {devices} {
    if {[catch {jarsize::layout::validate $devices} message]} {
        return $message
    }
    return ""
}

# Slot names by row, and each device's centroid in slot pitches and rows
proc slot_names {rows} {
    lmap slots $rows { lmap slot $slots { dict get $slot name } }
}

proc centroids {rows} {
    set sums [dict create]
    set row 0
    foreach slots $rows {
        set column 0
        foreach slot $slots {
            set base [jarsize::layout::baseName [dict get $slot name]]
            if {$base ne "dummy"} {
                dict lappend sums $base [list $column $row]
            }
            incr column
        }
        incr row
    }
    set result {}
    dict for {base points} $sums {
        set x 0.0
        set y 0.0
        foreach point $points {
            set x [expr {$x + [lindex $point 0]}]
            set y [expr {$y + [lindex $point 1]}]
        }
        lappend result [format "%.3f %.3f" [expr {$x / [llength $points]}] [expr {$y / [llength $points]}]]
    }
    lsort -unique $result
}

proc fresh_block {} {
    jarsize::layout::reset
    jarsize::layout::newCell gilbert_mixer
}

proc um {value} { jarsize::layout::G $value }

# validation

test layout-validate-1 {an unknown model is an error that names it and its device} -body {
    validation_error [layout_case_with MQ1a model nfet_99v9]
} -result {layout: device 'MQ1a' has unknown model 'nfet_99v9'}

test layout-validate-2 {an unknown group is an error that names it} -body {
    validation_error [layout_case_with RD1 group rloads]
} -result {layout: device 'RD1' has unknown group 'rloads'}

test layout-validate-3 {a missing field is an error that names the field} -body {
    set devices [layout_case_devices]
    lset devices 0 [dict remove [lindex $devices 0] w]
    validation_error $devices
} -result {layout: device 'MR1a' has no 'w' field}

test layout-validate-4 {a garbled entry is an error} -body {
    validation_error [list {name MR1a model}]
} -result {layout: device entry is not a dict: name MR1a model}

test layout-validate-5 {an empty device list is an error} -body {
    validation_error {}
} -result {layout: the device list is empty}

test layout-validate-6 {a width off the 0.01 um grid is refused, one on it is taken} -body {
    list [validation_error [layout_case_with MB1 w 4.005]] [validation_error [layout_case_with MB1 w 4.01]]
} -result {{layout: device 'MB1' has w 4.005, which is not a multiple of 0.01 um} {}}

test layout-validate-7 {an odd unit count in a common-centroid group is refused} -body {
    set devices [lmap device [layout_case_devices] {
        if {[string match MQ*b [dict get $device name]]} continue
        set device
    }]
    validation_error $devices
} -result {layout: group 'quad' needs an even unit count per device for its common-centroid pattern, it has 1}

test layout-validate-8 {a group missing from the list is an error} -body {
    validation_error [lmap device [layout_case_devices] {
        if {[dict get $device group] eq "cdec"} continue
        set device
    }]
} -result {layout: group 'cdec' has no devices}

test layout-validate-9 {a resistor whose width is not its model's is refused} -body {
    validation_error [layout_case_with RD1 w 1.4]
} -result {layout: device 'RD1' has w 1.4, but res_high_po_1p41 is 1.41 um wide}

test layout-validate-10 {the case list itself is accepted} -body {
    validation_error [layout_case_devices]
} -result {}

# unit patterns

test layout-pattern-1 {the quad's source pairs run AB over BA with a dummy at each end} -body {
    slot_names [jarsize::layout::quadRows [layout_case_devices]]
} -result {{dummy MQ1a MQ2a MQ4a MQ3a dummy} {dummy MQ3b MQ4b MQ2b MQ1b dummy}}

test layout-pattern-2 {every quad device has its centroid at the array centre} -body {
    set devices [layout_case_devices]
    foreach index {1 2 3 4} {
        foreach unit {c d e f} {
            lappend devices [dict create name MQ$index$unit model nfet_01v8 \
                pins [dict get [lindex [jarsize::layout::units $devices quad] [expr {2 * $index - 1}] 0] pins] \
                w 5 l 0.15 group quad]
        }
    }
    jarsize::layout::validate $devices
    centroids [jarsize::layout::quadRows $devices]
} -result {{6.500 0.500}}

test layout-pattern-3 {one RF pair row is interdigitated and mirrored} -body {
    set rows [jarsize::layout::pairRows [layout_case_devices] rfpair jarsize::layout::mosSlot [um 100]]
    list [slot_names $rows] [centroids $rows]
} -result {{{dummy MR1a MR2a MR1b MR2b MR2d MR1d MR2c MR1c dummy}} {{4.500 0.000}}}

test layout-pattern-4 {two RF pair rows alternate ABAB and BABA when one row is too wide} -body {
    set rows [jarsize::layout::pairRows [layout_case_devices] rfpair jarsize::layout::mosSlot [um 8]]
    list [slot_names $rows] [centroids $rows]
} -result {{{dummy MR1a MR2a MR1b MR2b dummy} {dummy MR2c MR1c MR2d MR1d dummy}} {{2.500 0.500}}}

test layout-pattern-5 {series resistor units meet on one side} -body {
    set row [jarsize::layout::resistorRow [jarsize::layout::groupUnits [layout_case_devices] rdiv]]
    lmap slot $row { list [dict get $slot name] [dict get $slot flip] }
} -result {{dummy 0} {RV1 0} {RV2a 1} {RV2b 0} {dummy 0}}

test layout-pattern-6 {a resistor longer than the strip limit becomes equal strips} -body {
    set slot [jarsize::layout::resSlot [dict create name RX model res_high_po_0p35 pins {A B VSS} w 0.35 l 70] 0 30]
    list [dict get $slot segments] [dict get $slot l]
} -result {3 23.33}

test layout-pattern-7 {a turned-over unit of two strips takes both ends to the tracks below the row} -body {
    jarsize::layout::reset
    set slot [jarsize::layout::resSlot [dict create name RX model res_high_po_0p35 pins {A B VSS} w 0.35 l 10] 0 5]
    dict set slot flip 1
    set content [jarsize::layout::rowContent [jarsize::layout::withDummies [list $slot]] VSS]
    list [lmap term [dict get $content terms] {list [lindex $term 0] [lindex $term 3]}] [llength [dict get $content bridges]]
} -result {{{VSS B} {A B} {B B} {VSS B}} 3}

# checks on the routing

test layout-check-1 {metal3 of two nets 0.39 um apart is a conflict, 0.40 um apart is not} -body {
    set result {}
    foreach gap {0.39 0.40} {
        fresh_block
        jarsize::layout::paint gilbert_mixer m3 0 0 [um 1] [um 5] A
        jarsize::layout::paint gilbert_mixer m3 [um [expr {1 + $gap}]] 0 [um 3] [um 5] B
        lappend result [llength [jarsize::layout::routingConflicts]]
    }
    set result
} -result {1 0}

test layout-check-2 {metal of one net may touch itself} -body {
    fresh_block
    jarsize::layout::paint gilbert_mixer m4 0 0 [um 1] [um 5] A
    jarsize::layout::paint gilbert_mixer m4 [um 1.05] 0 [um 3] [um 5] A
    jarsize::layout::routingConflicts
} -result {}

test layout-check-3 {metal3 must keep 1.44 um from a MIM capacitor} -body {
    set result {}
    foreach gap {1.43 1.44} {
        fresh_block
        jarsize::layout::ghost capm [list 0 0 [um 10] [um 10]] VSS
        jarsize::layout::paint gilbert_mixer m3 [um [expr {10 + $gap}]] 0 [um 12] [um 5] VSS
        lappend result [llength [jarsize::layout::routingConflicts]]
    }
    set result
} -result {1 0}

test layout-check-4 {a pair whose wires are not mirror images is reported} -body {
    set result {}
    foreach shift {0 1} {
        fresh_block
        jarsize::layout::wire IFP m3 [list [um 10] 0 [um 11] [um 20]]
        jarsize::layout::wire IFN m3 [list [expr {[um 29] + $shift}] 0 [expr {[um 30] + $shift}] [um 20]]
        lappend result [jarsize::layout::asymmetricPairs {{IFP IFN}} [um 20]]
    }
    set result
} -result {{} IFP/IFN}

test layout-check-5 {a jog takes the nearer free track, whichever side is nearer} -body {
    set result {}
    foreach {below above} {2.0 3.0 3.0 2.0} {
        fresh_block
        # a wire across the preferred y leaves free tracks below and above at unequal distance
        jarsize::layout::paint gilbert_mixer m4 0 [um [expr {10 - $below + 0.65}]] [um 20] [um [expr {10 + $above - 0.65}]] OTHER
        lappend result [jarsize::layout::U [jarsize::layout::freeJogY [list [list NET 0 [um 20]]] [um 10] 0 [um 20]]]
    }
    set result
} -result {8.000 12.000}

test layout-check-6 {a jog with no free track in its range is an error} -body {
    fresh_block
    jarsize::layout::paint gilbert_mixer m4 0 0 [um 20] [um 20] OTHER
    jarsize::layout::freeJogY [list [list NET 0 [um 20]]] [um 10] [um 5] [um 15]
} -returnCodes error -result {layout: no free metal4 track for NET between 5.000 and 15.000}

# tap rings and supply landings

proc shapes_on {cell layer} {
    set found {}
    foreach shape [set jarsize::layout::cells($cell,shapes)] {
        if {[lindex $shape 0] eq $layer} { lappend found [lrange $shape 1 4] }
    }
    return $found
}

test layout-ring-1 {a ring without a pitch has cuts at its corners only, on closed diffusion and li} -body {
    fresh_block
    jarsize::layout::tapRing gilbert_mixer 0 0 [um 20] [um 10] p VSS 0
    lmap layer {psd li psc m1 mcon} { llength [shapes_on gilbert_mixer $layer] }
} -result {4 4 4 0 0}

test layout-ring-2 {cuts along a ring stand no further apart than the pitch} -body {
    fresh_block
    jarsize::layout::tapRing gilbert_mixer 0 0 [um 20] [um 10] n VDD 3
    set bottom [lsort -integer [lmap cut [shapes_on gilbert_mixer nsc] {
        if {[lindex $cut 1] > [um 1]} continue
        lindex $cut 0
    }]]
    set gaps [lmap a [lrange $bottom 0 end-1] b [lrange $bottom 1 end] { expr {$b - $a} }]
    list [llength $bottom] [expr {[tcl::mathfunc::max {*}$gaps] <= [um 3]}]
} -result {8 1}

test layout-ring-3 {an array's tie tracks reach its ring on the left side only} -body {
    jarsize::layout::reset
    set array [jarsize::layout::buildArray arr_test [jarsize::layout::rowsOf [layout_case_devices] quad 0] VSS p]
    set ring [expr {[dict get $array halfWidth] - [jarsize::layout::R ringBand] / 2}]
    set sides {}
    foreach cut [shapes_on arr_test via1] {
        lassign $cut x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        if {abs($x) == $ring} { lappend sides [expr {$x < 0 ? "left" : "right"}] }
    }
    list [lsort -unique $sides] [llength $sides] [llength [jarsize::layout::tracksOf [dict get $array tracks] VSS]]
} -result {left 2 2}

test layout-ring-4 {a vertical takes every serving track and one tie track of an array it reaches no other way} -body {
    fresh_block
    set id [jarsize::layout::addVertical VSS [um 5]]
    set tracks [list \
        [list VSS 0 [um 1] [um 10] [um 1.4] ties arr_a] \
        [list VSS 0 [um 3] [um 10] [um 3.4] ties arr_a] \
        [list VSS 0 [um 5] [um 10] [um 5.4] ties arr_b] \
        [list VSS 0 [um 7] [um 10] [um 7.4] serves arr_b]]
    jarsize::layout::landTracks $id $tracks VSS [um 5]
    lmap point [dict get [lindex $jarsize::layout::verticals $id] points] { jarsize::layout::U [lindex $point 0] }
} -result {1.200 7.200}

test layout-ring-5 {dummy transistors take a reduced source and drain cover, the units the full one} -body {
    jarsize::layout::reset
    jarsize::layout::rowContent [lindex [jarsize::layout::rowsOf [layout_case_devices] quad 0] 0] VSS
    lsort -unique [lmap spec [dict values $jarsize::layout::deviceSpecs] {
        expr {[dict exists [lrange $spec 1 end] diffcov] ? [dict get [lrange $spec 1 end] diffcov] : "full"}
    }]
} -result {20 full}

# emitted script

test layout-emit-1 {the script names its generator and command in its first lines} -body {
    set path [file join $scratch case_layout.tcl]
    jarsize::layout::emit [layout_case_devices] $path {jarsize::mixer gilbert -test 1}
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    lrange $lines 0 1
} -result {{# gilbert_mixer layout: generated by jarsize 0.1, do not edit} {# command: jarsize::mixer gilbert -test 1}}

test layout-emit-2 {the script draws the matched arrays and all eight ports} -body {
    set channel [open [file join $scratch case_layout.tcl]]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^cellname create (arr_quad|arr_rfpair|arr_rdeg|arr_rload)$} $text] \
        [lsort -unique [regexp -all -inline -line {^gilbert_layout::pin \S+ \d} $text]]
} -result {4 {{gilbert_layout::pin IFN 7} {gilbert_layout::pin IFO 8} {gilbert_layout::pin IFP 6} {gilbert_layout::pin LON 5} {gilbert_layout::pin LOP 4} {gilbert_layout::pin RF 3} {gilbert_layout::pin VDD 1} {gilbert_layout::pin VSS 2}}}

test layout-emit-3 {IF and LO routes have equal lengths on both sides} -body {
    jarsize::layout::emit [layout_case_devices] [file join $scratch case_layout.tcl] test
    set lengths {}
    foreach {a b} {IFP IFN LOP LON} {
        set left [jarsize::layout::wireLength $a]
        lappend lengths [expr {$left > 0 && $left == [jarsize::layout::wireLength $b]}]
    }
    set lengths
} -result {1 1}

test layout-emit-4 {every row of every array has a dummy at each end} -body {
    set devices [layout_case_devices]
    set bad {}
    foreach group {quad rfpair rdeg rload rbrf rblo rdiv rref replica refn refp} {
        foreach slots [jarsize::layout::rowsOf $devices $group [um 14]] {
            if {![dict get [lindex $slots 0] dummy] || ![dict get [lindex $slots end] dummy]} {
                lappend bad $group
            }
        }
    }
    set bad
} -result {}

test layout-emit-5 {the block stays inside 120 um for the case list} -body {
    set floorplan [jarsize::layout::emit [layout_case_devices] [file join $scratch case_layout.tcl] test]
    expr {[dict get $floorplan width] <= [um 120] && [dict get $floorplan height] <= [um 120]}
} -result 1

test layout-emit-6 {coupling capacitors with their bottom plate on a port reach the edge from their strip, the LO pair mirror-symmetric} -body {
    set devices [lmap device [layout_case_devices] {
        switch [dict get $device name] {
            CL1 { dict set device pins {GLP LOP} }
            CL2 { dict set device pins {GLN LON} }
            CI1 { dict set device pins {GI1 RF} }
        }
        set device
    }]
    set floorplan [jarsize::layout::emit $devices [file join $scratch case_layout.tcl] test]
    set width [dict get $floorplan width]
    set edges {}
    foreach wire $jarsize::layout::wires {
        lassign $wire net layer x1 y1 x2 y2
        if {$net in {RF RFP RFN LOP LON} && ($x1 == 0 || $x2 == $width)} {
            lappend edges $net
        }
    }
    list [lsort -unique $edges] [expr {{GLP GLN} in [dict get $floorplan pairs] || {GLN GLP} in [dict get $floorplan pairs]}]
} -result {{LON LOP RF} 1}

test layout-emit-7 {a capacitor with no port or VSS terminal turns both plates to the axis} -body {
    jarsize::layout::emit [layout_case_with CR1 pins {GRF1 VBRF}] [file join $scratch case_layout.tcl] test
    lsort [lmap term [dict get $jarsize::layout::gilbert::fp capTerms] {
        if {[dict get $term name] ne "CR1"} continue
        list [dict get $term part] [dict get $term entry]
    }]
} -result {{strip inner} {top above}}

# the IF common-mode loop

test layout-loop-1 {the IF current sources interdigitate about their centre with a dummy at each end} -body {
    set rows [jarsize::layout::rowsOf [layout_case_devices] csrc [um 100]]
    list [slot_names $rows] [centroids $rows]
} -result {{{dummy MP1a MP2a MP2b MP1b dummy}} {{2.500 0.000}}}

test layout-loop-2 {the sense strings share one row, the second mirrored, in an even number of strips each} -body {
    set row [lindex [jarsize::layout::rowsOf [layout_case_devices] rsense [um 7.5]] 0]
    lmap slot $row { list [dict get $slot name] [dict get $slot segments] [dict get $slot l] }
} -result {{dummy 1 5.0} {RC1 2 5.0} {RC2 2 5.0} {dummy 1 5.0}}

test layout-loop-3 {every PMOS sits in the one n-well array, the sense strings beside the loads and the S2D loads outside them} -body {
    jarsize::layout::emit [layout_case_devices] [file join $scratch case_layout.tcl] test
    set rows [dict get $jarsize::layout::gilbert::fp rows]
    set pmos {}
    foreach slots [dict get $rows pmos] {
        foreach slot $slots {
            if {![dict get $slot dummy]} { lappend pmos [dict get $slot name] }
        }
    }
    set load [lmap slot [concat {*}[dict get $rows rload]] {dict get $slot name}]
    set expected [lmap device [layout_case_devices] {
        if {[dict get $device model] ne "pfet_01v8"} continue
        dict get $device name
    }]
    list [expr {[lsort $pmos] eq [lsort $expected]}] [llength [dict get $rows rload]] $load
} -result {1 1 {dummy RDI1 dummy RC1 dummy RD1 RD2 dummy RC2 dummy RDI2 dummy}}

test layout-loop-6 {the IF current sources centre on the block's axis} -body {
    jarsize::layout::emit [layout_case_devices] [file join $scratch case_layout.tcl] test
    set fp $jarsize::layout::gilbert::fp
    set rows [dict get $fp rows pmos]
    foreach array [dict get $fp columns core] {
        if {[dict get $array cell] eq "arr_pmos"} { set x [lindex [dict get $array origin] 0] }
    }
    set xs {}
    foreach slots $rows content [dict get [jarsize::layout::arrangeRows $rows VDD] contents] {
        foreach slot $slots inst [dict get $content insts] {
            if {[string match MP* [dict get $slot name]]} { lappend xs [expr {$x + [lindex $inst 1]}] }
        }
    }
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    expr {abs($middle - [dict get $fp centre]) <= 1}
} -result 1

test layout-loop-4 {the Miller capacitors turn both plates to the axis, mirror-symmetric} -body {
    jarsize::layout::emit [layout_case_devices] [file join $scratch case_layout.tcl] test
    set fp $jarsize::layout::gilbert::fp
    set found {}
    foreach term [dict get $fp capTerms] {
        if {[dict get $term name] ni {CC1 CC2}} continue
        lassign [dict get $term box] x1 y1 x2 y2
        lappend found [list [dict get $term name] [dict get $term part] [dict get $term entry] [dict get $term side] \
            [expr {$x1 + $x2}] $y1]
    }
    set found [lsort $found]
    # the two sides' boxes mirror about the block's centre
    set width [dict get $fp width]
    set cc1 [lsearch -all -inline -index 0 $found CC1]
    set cc2 [lsearch -all -inline -index 0 $found CC2]
    set mirrored [expr {[lmap a $cc1 {list [lindex $a 4] [lindex $a 5]}]
        eq [lmap a $cc2 {list [expr {2 * $width - [lindex $a 4]}] [lindex $a 5]}]}]
    list [lmap a $found {lrange $a 0 3}] $mirrored
} -result {{{CC1 strip inner left} {CC1 top above left} {CC2 strip inner right} {CC2 top above right}} 1}

test layout-loop-5 {a third Miller capacitor is refused} -body {
    set devices [layout_case_devices]
    lappend devices [dict create name CC3 model cap_mim_m3_1 pins {CMG VDD} w 10 l 10 group ccomp]
    validation_error $devices
} -result {layout: group 'ccomp' must hold two devices, it holds 3 (CC1, CC2, CC3)}

test layout-loop-7 {Miller capacitors smaller than the IF capacitors are drawn too} -body {
    set devices {}
    foreach device [layout_case_devices] {
        if {[dict get $device group] eq "ccomp"} {
            dict set device w 10
            dict set device l 10
        }
        lappend devices $device
    }
    jarsize::layout::emit $devices [file join $scratch case_layout.tcl] test
    file exists [file join $scratch case_layout.tcl]
} -result 1

# the S2D and D2S stages

proc case_emit {devices} {
    global scratch
    jarsize::layout::emit $devices [file join $scratch case_layout.tcl] test
}

test layout-s2d-1 {the S2D and D2S pairs sit about the RF pair, each mirrored about the block's axis with its own dummies} -body {
    set floorplan [case_emit [layout_case_devices]]
    set fp $jarsize::layout::gilbert::fp
    set rows [dict get $fp rows rfpair]
    foreach array [dict get $fp columns core] {
        if {[dict get $array cell] eq "arr_rfpair"} { set origin [lindex [dict get $array origin] 0] }
    }
    set xs [dict create]
    foreach slots $rows content [dict get [jarsize::layout::arrangeRows $rows VSS] contents] {
        foreach slot $slots inst [dict get $content insts] {
            dict set xs [dict get $slot name] [expr {$origin + [lindex $inst 1]}]
        }
    }
    set centre [dict get $floorplan centre]
    set mirrored [expr {abs([dict get $xs MI1a] + [dict get $xs MI2a] - 2 * $centre) <= 2
        && abs([dict get $xs MO1a] + [dict get $xs MO2a] - 2 * $centre) <= 2}]
    list [slot_names $rows] $mirrored
} -result {{{dummy MO1a dummy MI1a dummy MR1a MR2a MR1b MR2b MR2d MR1d MR2c MR1c dummy MI2a dummy MO2a dummy}} 1}

test layout-s2d-2 {two S2D units a side keep the S2D and RF pairs' centroids on the row's centre} -body {
    set devices [layout_case_devices]
    foreach device [jarsize::layout::groupDevices $devices s2dpair] {
        dict set device name [string map {a b} [dict get $device name]]
        lappend devices $device
    }
    case_emit $devices
    set rows [dict get $jarsize::layout::gilbert::fp rows rfpair]
    # the D2S pair has one unit a side, so only the S2D and RF pairs share a centroid
    set matched [lmap slots $rows {
        lmap slot $slots {
            if {[string match MO* [dict get $slot name]]} { dict set slot name dummy }
            set slot
        }
    }]
    list [slot_names $rows] [centroids $matched]
} -result {{{dummy MO1a dummy MI1a MI2a dummy MR1a MR2a MR1b MR2b MR2d MR1d MR2c MR1c dummy MI2b MI1b dummy MO2a dummy}} {{9.500 0.000}}}

test layout-s2d-3 {RF enters at the block's left edge on the strip of CI1 and is labelled there} -body {
    case_emit [layout_case_devices]
    set fp $jarsize::layout::gilbert::fp
    set entry {}
    foreach term [dict get $fp capTerms] {
        if {[dict get $term name] eq "CI1" && [dict get $term part] eq "strip"} {
            set entry [list [dict get $term side] [dict get $term entry]]
        }
    }
    set edge 0
    foreach wire $jarsize::layout::wires {
        lassign $wire net layer x1
        if {$net eq "RF" && $x1 == 0} { incr edge }
    }
    set labels {}
    foreach entryLabel $jarsize::layout::cells(gilbert_mixer,labels) {
        lassign $entryLabel net layer x1
        if {$net eq "RF"} { lappend labels [list $layer $x1] }
    }
    list $entry $edge $labels
} -result {{left outer} 1 {{m4 0}}}

test layout-s2d-4 {the script pins the ports RF and IFO and no longer RFP or RFN} -body {
    case_emit [layout_case_devices]
    set channel [open [file join $scratch case_layout.tcl]]
    set text [read $channel]
    close $channel
    lsort -unique [lmap {line name} [regexp -all -inline -line {^gilbert_layout::pin (\S+) } $text] {set name}]
} -result {IFN IFO IFP LON LOP RF VDD VSS}

test layout-s2d-5 {the S2D's outputs, gates and sources are mirror-symmetric pairs of equal wire length} -body {
    set floorplan [case_emit [layout_case_devices]]
    lmap pair {{RFP RFN} {GI1 GI2} {SI1 SI2}} {
        lassign $pair a b
        set length [jarsize::layout::wireLength $a]
        expr {$pair in [dict get $floorplan pairs] && $length > 0 && $length == [jarsize::layout::wireLength $b]}
    }
} -result {1 1 1}

test layout-s2d-6 {the D2S mirror sits in the n-well PMOS array and the tails in a p+ array of their own} -body {
    case_emit [layout_case_devices]
    set rows [dict get $jarsize::layout::gilbert::fp rows]
    set names [lambda_names [dict get $rows pmos]]
    set tails [lambda_names [dict get $rows tails]]
    list [expr {"MO3" in $names && "MO4" in $names}] [lsort $tails] [jarsize::layout::gilbert::ringTypeOf tails]
} -setup {
    proc lambda_names {rows} {
        set names {}
        foreach slots $rows {
            foreach slot $slots {
                if {![dict get $slot dummy]} { lappend names [dict get $slot name] }
            }
        }
        return $names
    }
} -result {1 {MITa MITb MITc MITd MOTa MOTb} p}

test layout-s2d-7 {a third decoupling capacitor is refused} -body {
    set devices [layout_case_devices]
    lappend devices [dict create name CX model cap_mim_m3_1 pins {VBS VSS} w 8 l 8 group cdec]
    validation_error $devices
} -result {layout: group 'cdec' must hold one or two capacitors}

test layout-s2d-8 {a decoupling capacitor too wide to go beside any row takes a row of its own and leaves the width alone} -body {
    set small [case_emit [layout_case_devices]]
    set devices [lmap device [layout_case_devices] {
        if {[dict get $device name] eq "CB"} {
            dict set device w 16
            dict set device l 16
        }
        set device
    }]
    set large [case_emit $devices]
    set rows [dict get $jarsize::layout::gilbert::fp capRows]
    list [lmap side {left right} {lmap row [dict get $rows $side] {lmap device $row {dict get $device name}}}] \
        [expr {[dict get $large width] == [dict get $small width]}]
} -result {{{CR1 CL1 CIF1 CC1 CI1} {CR2 {CL2 CBS} CIF2 CC2 CI2 CB}} 1}

# latch-up reach of the n-tap ring

# Farthest any PMOS diffusion of an array reaches from the nearer of its
# ring's bottom and top rows of cuts, in um
proc pmos_reach {cell} {
    set cuts {}
    foreach shape $jarsize::layout::cells($cell,shapes) {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "nsc"} { lappend cuts [expr {($y1 + $y2) / 2}] }
    }
    set bottom [tcl::mathfunc::min {*}$cuts]
    set top [tcl::mathfunc::max {*}$cuts]
    set origin [jarsize::layout::R mosOrigin]
    set worst 0
    foreach inst $jarsize::layout::cells($cell,insts) {
        lassign $inst kind key x y orient
        set params [lassign [dict get $jarsize::layout::deviceSpecs $key] model]
        if {$model ne "pfet_01v8"} continue
        set centre [expr {$orient eq "v" ? $y + $origin : $y - $origin}]
        set half [expr {[um [dict get $params w]] / 2}]
        set worst [expr {max($worst, min($centre + $half - $bottom, $top - $centre + $half))}]
    }
    format %.3f [jarsize::layout::U $worst]
}

test layout-reach-1 {at the built mixer's sizes every PMOS lies within 15 um of the n-tap ring's cuts, the D2S mirror about the IF sources in the top row} -body {
    set devices {}
    foreach device [layout_case_devices] {
        switch [dict get $device group] {
            csrc {
                if {[dict get $device name] in {MP1a MP2a}} {
                    foreach letter [split abcdefghijklmnop ""] {
                        dict set device name [string range [dict get $device name] 0 2]$letter
                        dict set device w 10
                        lappend devices $device
                    }
                }
            }
            d2sload {
                foreach letter {a b} {
                    lappend devices [dict merge $device [dict create name [dict get $device name]$letter w 10 l 0.5]]
                }
            }
            default { lappend devices $device }
        }
    }
    case_emit $devices
    set rows [dict get $jarsize::layout::gilbert::fp rows pmos]
    set top [lmap slot [lindex $rows end] {dict get $slot name}]
    list [llength $rows] [lrange $top 0 3] [lrange $top end-3 end] [expr {[pmos_reach arr_pmos] <= 15.0}]
} -result {2 {dummy MO3a MO4a dummy} {dummy MO4b MO3b dummy} 1}

# Two rows in a wide n-tap ring, the lower one's diffusion ending w um above
# its drain and source tracks, the upper one kept within reach of the top
proc reach_array {w} {
    jarsize::layout::reset
    jarsize::layout::newCell top
    set unit [dict create name MX1 model pfet_01v8 pins {D1 G1 VDD VDD} w $w l 0.5 group x]
    set tall [dict create name MX2 model pfet_01v8 pins {D2 G2 VDD VDD} w 12 l 0.5 group x]
    set rows [lmap device [list $unit $tall] {
        jarsize::layout::withDummies [list [jarsize::layout::mosSlot $device]]
    }]
    jarsize::layout::buildArray arr_reach $rows VDD n [um 40]
}

test layout-reach-2 {a PMOS diffusion 15.00 um from the ring's cuts is drawn, one 0.01 um further is refused} -body {
    reach_array 12.46
    set limit [pmos_reach arr_reach]
    list $limit [catch {reach_array 12.47} message] $message
} -match glob -result {15.000 1 {layout: arr_reach: dummy has diffusion over 15.000 um from every tap cut of the ring, *}}

file delete -force $scratch
cleanupTests
