# Tests for jarsize/layout_check.py on synthetic cases and on the built mixer GDS

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set checker [file join $root jarsize layout_check.py]
set cases [file join $root build tests layout_cases]
set planted [file join $root build tests layout_planted]
set real [file join $root build gds gilbert_mixer.gds]

# A missing mixer GDS fails the real-layout tests, since CI always builds it
# first. Run with -constraints layoutUnbuilt to skip them before any build.
if {![info exists ::tcltest::testConstraints(layoutUnbuilt)]} {
    testConstraint layoutUnbuilt 0
}
testConstraint layoutBuilt [expr {[file exists $real] || ![testConstraint layoutUnbuilt]}]

# Runs the check and gives its exit code and last line.
proc layout_check {args} {
    global python checker
    set code 0
    if {[catch {exec $python $checker {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [lindex [split [string trimright $output] \n] end]]
}

proc case {name} {
    global cases
    return [file join $cases $name.gds]
}

set generated [catch {exec $python [file join $root tests cases make_layout_cases.py] $cases 2>@1} generator_output]

test layout-1.1 {synthetic cases are generated} -body {
    list $generated $generator_output
} -match glob -result {0 {wrote 27 cases to *}}

test layout-1.2 {rail, well and row cases are generated} -body {
    lindex [split $generator_output \n] end
} -match glob -result {wrote 8 rail, well and row cases to *}

# good layouts and cases at a limit
test layout-2.1 {good layout passes} -body {
    layout_check [case good]
} -result {0 {layout check PASS}}

test layout-2.2 {ring drawn as pieces that only touch is closed} -body {
    layout_check [case ring_touching]
} -result {0 {layout check PASS}}

test layout-2.3 {no PMOS needs no n-tap ring} -body {
    layout_check [case no_pmos]
} -result {0 {layout check PASS}}

test layout-2.4 {dummy gate tie that only touches is connected} -body {
    layout_check [case dummy_gate_touching]
} -result {0 {layout check PASS}}

test layout-2.5 {dummy tied through mcon, met1, via and met2} -body {
    layout_check [case dummy_met2_tie]
} -result {0 {layout check PASS}}

test layout-2.6 {array rows along y} -body {
    layout_check [case rotated]
} -result {0 {layout check PASS}}

# rings
test layout-3.1 {1 nm gap in the p+ ring fails} -body {
    layout_check [case ring_gap]
} -result {1 {layout check FAIL: p+ tap ring does not enclose every NMOS gate}}

test layout-3.2 {no core ring fails though the resistor guard ring is closed} -body {
    layout_check [case no_ring]
} -result {1 {layout check FAIL: p+ tap ring does not enclose every NMOS gate}}

test layout-3.3 {1 nm gap in the n-tap ring fails} -body {
    layout_check [case ntap_gap]
} -result {1 {layout check FAIL: no closed n-tap ring}}

test layout-3.4 {NMOS device 1 nm outside the ring fails} -body {
    exec $python $checker [case stray_nmos]
} -returnCodes error -match glob -result {*1 of 13 NMOS gates outside*first at (27.251, 12.500) um*FAIL: p+ tap ring*}

test layout-3.5 {split rings, lone device below: the quad ring is the best} -body {
    exec $python $checker [case ring_pair_lone_below]
} -returnCodes error -match glob -result {*1 of 13 NMOS gates outside*(4.000, 4.000) um to (18.000, 11.000) um, first at (8.750, 0.500) um*FAIL: p+ tap ring*}

test layout-3.6 {split rings, lone device above: the quad ring is the best} -body {
    exec $python $checker [case ring_pair_lone_above]
} -returnCodes error -match glob -result {*1 of 13 NMOS gates outside*(4.000, 4.000) um to (18.000, 11.000) um, first at (8.750, 14.500) um*FAIL: p+ tap ring*}

test layout-3.7 {PMOS with its n-tap ring inside the p+ ring passes} -body {
    layout_check [case pmos_in_core]
} -result {0 {layout check PASS}}

test layout-3.8 {PMOS without n-well inside a closed n-tap ring fails} -body {
    layout_check [case pmos_no_well]
} -result {1 {layout check FAIL: n-tap ring does not enclose every PMOS gate}}

test layout-3.9 {PMOS in a well island that the n-tap ring does not reach fails} -body {
    layout_check [case pmos_own_well]
} -result {1 {layout check FAIL: n-tap ring does not enclose every PMOS gate}}

test layout-3.10 {open n-tap ring fails though a closed one holds no PMOS elsewhere} -body {
    layout_check [case ntap_ring_elsewhere]
} -result {1 {layout check FAIL: n-tap ring does not enclose every PMOS gate}}

# array dummies
test layout-4.1 {quad row 1 without its left dummy fails} -body {
    layout_check [case quad_no_left_dummy]
} -result {1 {layout check FAIL: arr_quad gates row 1 (y 5.000 um) left end has no dummy}}

test layout-4.2 {quad row 2 without its right dummy fails} -body {
    layout_check [case quad_no_right_dummy]
} -result {1 {layout check FAIL: arr_quad gates row 2 (y 8.000 um) right end has no dummy}}

test layout-4.3 {dummy gate 1 nm short of its tie fails} -body {
    layout_check [case dummy_gate_open]
} -result {1 {layout check FAIL: arr_quad gates row 1 (y 5.000 um) right end has no dummy}}

test layout-4.4 {dummy drain 1 nm short of its tie fails} -body {
    layout_check [case dummy_drain_open]
} -result {1 {layout check FAIL: arr_quad gates row 2 (y 8.000 um) left end has no dummy}}

test layout-4.5 {dummy drain off its met2 tie fails} -body {
    layout_check [case dummy_met2_open]
} -result {1 {layout check FAIL: arr_quad gates row 2 (y 8.000 um) right end has no dummy}}

test layout-4.6 {rows along y without the top dummy fail} -body {
    layout_check [case rotated_no_top_dummy]
} -result {1 {layout check FAIL: arr_quad gates row 2 (x 9.000 um) top end has no dummy}}

test layout-4.7 {resistor row without its right dummy strip fails} -body {
    layout_check [case rdeg_no_right_dummy]
} -result {1 {layout check FAIL: arr_rdeg strips row 1 (y 7.080 um) right end has no dummy}}

test layout-4.9 {wide short strips run across their length, and pass with their dummies} -body {
    layout_check [case rdeg_wide]
} -result {0 {layout check PASS}}

test layout-4.10 {wide short strips without the right dummy fail} -body {
    layout_check [case rdeg_wide_no_right_dummy]
} -result {1 {layout check FAIL: arr_rdeg strips row 1 (y 7.080 um) right end has no dummy}}

test layout-4.8 {dummy strip with one end 1 nm open fails} -body {
    layout_check [case rdeg_dummy_open]
} -result {1 {layout check FAIL: arr_rdeg strips row 1 (y 7.080 um) left end has no dummy}}

test layout-4.9 {array cell with no devices fails} -body {
    layout_check [case empty_array]
} -result {1 {layout check FAIL: arr_rload holds no devices}}

test layout-4.11 {dummies tied to the core ring net pass} -body {
    layout_check [case rail_ties]
} -result {0 {layout check PASS}}

test layout-4.12 {dummy tied only to itself, off the ring net, fails} -body {
    layout_check [case rail_dummy_floating]
} -result {1 {layout check FAIL: arr_quad gates row 1 (y 5.000 um) left end has no dummy}}

test layout-4.13 {dummy tied to a signal net fails} -body {
    layout_check [case rail_dummy_on_signal]
} -result {1 {layout check FAIL: arr_quad gates row 2 (y 8.000 um) right end has no dummy}}

test layout-4.14 {staggered dummy that joins two rows does not hide a row end without a dummy} -body {
    exec $python $checker [case stagger_no_right_dummy]
} -returnCodes error -match glob -result {*right end: device at (15.750, 11.500) um is not a dummy*FAIL: *arr_stagger gates row * right end has no dummy*}

# inputs the check cannot judge
test layout-5.1 {no arr_* cells fails} -body {
    layout_check [case no_arrays]
} -result {1 {layout check FAIL: no arr_* cells under gilbert_mixer}}

test layout-5.2 {no transistors fails} -body {
    layout_check [case no_transistors]
} -result {1 {layout check FAIL: no transistors in gilbert_mixer}}

test layout-5.3 {garbled file fails} -body {
    layout_check [case garbled]
} -match glob -result {1 {layout check FAIL: cannot read *garbled.gds: *}}

test layout-5.4 {truncated GDS fails} -body {
    layout_check [case truncated]
} -match glob -result {1 {layout check FAIL: cannot read *truncated.gds: *}}

test layout-5.5 {missing file fails} -body {
    layout_check [file join $cases absent.gds]
} -match glob -result {1 {layout check FAIL: no GDS at *absent.gds}}

test layout-5.6 {missing top cell fails} -body {
    layout_check [case good] --top no_such_cell
} -match glob -result {1 {layout check FAIL: no cell no_such_cell in *good.gds}}

test layout-5.7 {no arguments fails} -body {
    layout_check
} -result {2 {layout check FAIL: the following arguments are required: gds}}

# built mixer layout and its planted copies
test layout-6.1 {built mixer GDS passes} -constraints layoutBuilt -body {
    layout_check $real
} -result {0 {layout check PASS}}

test layout-6.2 {planted copies are written} -constraints layoutBuilt -body {
    file delete -force $planted
    exec $python [file join $root tests cases plant_layout_copies.py] $real $planted 2>@1
} -match glob -result {wrote gilbert_mixer_no_rings.gds and gilbert_mixer_no_dummies.gds to *}

test layout-6.3 {mixer copy without tap rings fails} -constraints layoutBuilt -body {
    layout_check [file join $planted gilbert_mixer_no_rings.gds]
} -match glob -result {1 {layout check FAIL: no closed p+ tap ring*}}

test layout-6.4 {mixer copy without dummies fails} -constraints layoutBuilt -body {
    layout_check [file join $planted gilbert_mixer_no_dummies.gds]
} -match glob -result {1 {layout check FAIL: *has no dummy*}}

test layout-6.5 {mixer copy without n-wells fails} -constraints layoutBuilt -body {
    layout_check [file join $planted gilbert_mixer_no_wells.gds]
} -match glob -result {1 {layout check FAIL: no closed n-tap ring*}}

test layout-6.6 {mixer copy with the arrays one cell deeper passes} -constraints layoutBuilt -body {
    layout_check [file join $planted gilbert_mixer_nested.gds]
} -result {0 {layout check PASS}}

test layout-6.7 {mixer copy one cell deeper without quad dummies fails} -constraints layoutBuilt -body {
    layout_check [file join $planted gilbert_mixer_nested_no_quad_dummies.gds]
} -match glob -result {1 {layout check FAIL: arr_quad gates row * has no dummy*}}

cleanupTests
