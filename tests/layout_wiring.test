# Tests for the wiring that carries the core's current: wide tracks, wide verticals and cut arrays

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root jarsize layout.tcl]
source [file join $root tests cases layout_devices.tcl]

proc um {value} { jarsize::layout::G $value }

proc fresh_block {} {
    jarsize::layout::reset
    jarsize::layout::newCell top
}

# shapes of one layer in a cell, as boxes in um
proc boxes_on {cell layer} {
    set found {}
    foreach shape [set jarsize::layout::cells($cell,shapes)] {
        lassign $shape kind x1 y1 x2 y2
        if {$kind eq $layer} {
            lappend found [lmap value [list $x1 $y1 $x2 $y2] { jarsize::layout::U $value }]
        }
    }
    return $found
}

test wiring-via-1 {a via2 area takes a cut at 0.38 um and is refused at 0.37 um} -body {
    fresh_block
    jarsize::layout::viaArea top via2 0 0 [um 0.38] [um 0.38] A
    set result [boxes_on top via2]
    lappend result [catch {jarsize::layout::viaArea top via2 0 0 [um 0.37] [um 1.0] A} message] $message
} -result {{-0.140 -0.140 0.140 0.140} 1 {layout: a via2 area of 0.370 by 1.000 at 0.000,0.000 leaves no room for a cut}}

test wiring-via-2 {a via1 area keeps 0.06 um inside what it joins when there is room} -body {
    fresh_block
    jarsize::layout::viaArea top via1 0 0 [um 0.38] [um 1.0] A
    boxes_on top via1
} -result {{-0.130 -0.440 0.130 0.440}}

test wiring-track-1 {a net given a width gets a track of that width, the others the standard 0.38 um} -body {
    jarsize::layout::reset
    set rows [jarsize::layout::rowsOf [layout_case_devices] rfpair [um 100]]
    set array [jarsize::layout::buildArray arr_test $rows VSS p 0 [dict create SR1 [um 1.0]]]
    lsort -unique [lmap track [dict get $array tracks] {
        lassign $track net x1 y1 x2 y2
        list $net [jarsize::layout::U [expr {$y2 - $y1}]]
    }]
} -result {{GRF1 0.380} {GRF2 0.380} {QS1 0.380} {QS2 0.380} {SR1 1.000} {SR2 0.380} {VSS 0.380}}

test wiring-track-2 {a drop onto a wide track lands through a column of cuts across it, onto a standard one through one cut} -body {
    jarsize::layout::reset
    set rows [jarsize::layout::rowsOf [layout_case_devices] rfpair [um 100]]
    jarsize::layout::buildArray arr_test $rows VSS p 0 [dict create SR1 [um 1.0]]
    lsort -unique [lmap box [boxes_on arr_test via1] {
        lassign $box x1 y1 x2 y2
        format %.3f [expr {$y2 - $y1}]
    }]
} -result {0.260 0.880}

test wiring-vertical-1 {a wide vertical lands on a wide track with a via2 area as wide as the vertical and as tall as the track} -body {
    fresh_block
    set id [jarsize::layout::addVertical SR1 [um 5] [um 1.2]]
    jarsize::layout::addPoint $id [um 10] track [um 1.0]
    jarsize::layout::addPoint $id [um 20] track [um 0.38]
    jarsize::layout::drawVerticals
    list [boxes_on top via2] [boxes_on top m3]
} -result {{{4.460 9.560 5.540 10.440} {4.460 19.860 5.540 20.140}} {{4.400 9.500 5.600 20.210}}}

test wiring-vertical-2 {a standard vertical keeps its single cuts and its 0.21 um pad beyond each end} -body {
    fresh_block
    set id [jarsize::layout::addVertical A [um 5]]
    jarsize::layout::addPoint $id [um 10] track [um 1.0]
    jarsize::layout::addPoint $id [um 20] jog [um 0.5]
    jarsize::layout::drawVerticals
    list [llength [boxes_on top via2]] [llength [boxes_on top via3]] [boxes_on top m3]
} -result {1 1 {{4.810 9.810 5.190 10.190} {4.790 19.790 5.210 20.210} {4.790 9.790 5.210 20.210}}}

test wiring-vertical-3 {a pair's verticals take the same extent, whichever reaches lower or higher} -body {
    set result {}
    foreach {lowA lowB} {10 12 12 10} {
        fresh_block
        set a [jarsize::layout::addVertical SR1 [um 5] [um 1.2]]
        set b [jarsize::layout::addVertical SR2 [um 15] [um 1.2]]
        jarsize::layout::addPoint $a [um $lowA] track [um 1.6]
        jarsize::layout::addPoint $a [um 30] track [um 1.0]
        jarsize::layout::addPoint $b [um $lowB] track [um 1.0]
        jarsize::layout::addPoint $b [um 31] track [um 1.0]
        jarsize::layout::matchExtents {{SR1 SR2}} [dict create SR1 $a SR2 $b]
        lappend result [lmap id [list $a $b] {
            lmap value [jarsize::layout::verticalExtent [lindex $jarsize::layout::verticals $id]] { jarsize::layout::U $value }
        }]
    }
    set result
} -result {{{9.200 31.500} {9.200 31.500}} {{9.500 31.500} {9.500 31.500}}}

test wiring-strip-1 {a wide degeneration strip drops each end at three places, a narrow load strip at one} -body {
    jarsize::layout::reset
    set devices [layout_case_devices]
    set wide [jarsize::layout::rowContent [jarsize::layout::withDummies [list [jarsize::layout::resSlot [lindex [jarsize::layout::groupDevices $devices rdeg] 0]]]] VSS]
    set narrow [jarsize::layout::rowContent [jarsize::layout::withDummies [list [jarsize::layout::resSlot [lindex [jarsize::layout::groupDevices $devices rload] 0]]]] VSS]
    lmap content [list $wide $narrow] {
        set counts [dict create]
        foreach term [dict get $content terms] {
            lassign $term net x y side role
            if {$role ne "dummy"} { dict incr counts $net }
        }
        set counts
    }
} -result {{SR1 3 VSS 3} {VDD 1 IFP 1}}

cleanupTests
