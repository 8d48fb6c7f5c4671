# CM loop bench: finding the break point and reading the margins
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches cmloop.tcl]
set cases [file join $root tests cases cmloop]

# loop gain with real poles, sampled like the deck
proc loop_points {dc_db poles} {
    set points {}
    set gain [expr {10 ** ($dc_db / 20.0)}]
    for {set k 0} {$k <= 320} {incr k} {
        set f [expr {10.0 * 10 ** ($k / 40.0)}]
        # T = A / ((1 + j f/p1) (1 + j f/p2) ...)
        set re 1.0
        set im 0.0
        foreach pole $poles {
            set ratio [expr {$f / $pole}]
            lassign [list [expr {$re - $im * $ratio}] [expr {$im + $re * $ratio}]] re im
        }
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
    lassign [cmloop::margins [loop_points 40 {1e5 7.86e6}]] dc ugf margin
    list [format %.1f $dc] [expr {abs($ugf / 7.318e6 - 1) < 0.01}] [expr {abs($margin - 47.83) < 0.3}]
} -result {40.0 1 1}

test cmloop-unwrap {60 dB with poles at 1 kHz, 100 kHz and 100 kHz crosses at 200 kHz with -36.6 degrees} -body {
    # hand values: |T| = 1 by iteration gives 199.999 kHz, where the phase
    # is -atan(200) - 2 atan(2) = -89.71 - 126.87 = -216.58 degrees. The
    # phase passes -180 below the crossing, so a wrapped reading would be
    # +143.42 and a margin of +323.42.
    lassign [cmloop::margins [loop_points 60 {1e3 1e5 1e5}]] dc ugf margin
    list [format %.1f $dc] [expr {abs($ugf / 2.0e5 - 1) < 0.01}] [format %.1f $margin]
} -result {60.0 1 -36.6}

test cmloop-no-crossing {a loop gain below 0 dB at the lowest frequency is an error} -body {
    cmloop::margins [loop_points -6 {1e5 1e9}]
} -returnCodes error -match glob -result {*no crossing}

cleanupTests
