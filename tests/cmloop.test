# CM loop bench: finding the break point and reading the margins
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches cmloop.tcl]
set cases [file join $root tests cases cmloop]

# loop gain with two poles, sampled like the deck
proc loop_points {dc_db pole second} {
    set points {}
    set gain [expr {10 ** ($dc_db / 20.0)}]
    for {set k 0} {$k <= 320} {incr k} {
        set f [expr {10.0 * 10 ** ($k / 40.0)}]
        # T = A / ((1 + j f/p1) (1 + j f/p2))
        set re1 1.0
        set im1 [expr {$f / $pole}]
        set re2 1.0
        set im2 [expr {$f / $second}]
        set re [expr {$re1 * $re2 - $im1 * $im2}]
        set im [expr {$re1 * $im2 + $im1 * $re2}]
        set norm [expr {$re * $re + $im * $im}]
        lappend points [list $f [expr {$gain * $re / $norm}] [expr {-$gain * $im / $norm}]]
    }
    return $points
}

test cmloop-rc-pieces {the gate on a CMS piece moves to the break node, the source on a CMT piece} -body {
    lassign [cmloop::broken [cmloop::slurp [file join $cases rc_pieces.spice]]] text back
    list $back [regexp -line {^X0 CMT__2 CMLOOP_GATE CMD VSS sky130_fd_pr__nfet_01v8 } $text] \
        [regexp -line {^Vcmloop_inject CMLOOP_GATE CMS__3 DC 0 AC 1$} $text] \
        [regexp -line {^X4 VSS VSS CMS__2 } $text] [regexp -line {^X1 CMG__1 CMR CMT__1 } $text]
} -output "broken at the gate of X0, returning on CMS__3\n" -result {CMS__3 1 1 1 1}

test cmloop-no-pair {no nfet with its gate on CMS is an error} -body {
    cmloop::broken [cmloop::slurp [file join $cases no_pair.spice]]
} -returnCodes error -match glob -result {no nfet_01v8 with its gate on CMS*}

test cmloop-margins {40 dB with poles at 100 kHz and 7.86 MHz crosses at 7.318 MHz with 47.83 degrees} -body {
    # hand values from |T| = 1 solved by iteration
    lassign [cmloop::margins [loop_points 40 1e5 7.86e6]] dc ugf margin
    list [format %.1f $dc] [expr {abs($ugf / 7.318e6 - 1) < 0.01}] [expr {abs($margin - 47.83) < 0.3}]
} -result {40.0 1 1}

test cmloop-no-crossing {a loop gain below 0 dB at the lowest frequency is an error} -body {
    cmloop::margins [loop_points -6 1e5 1e9]
} -returnCodes error -match glob -result {*no crossing}

cleanupTests
