# jarsize::crossing: where a stepped gain first falls a drop under its first point
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root jarsize]
package require jarsize

proc refusal {script} {
    catch {uplevel 1 $script} message options
    list [dict get $options -errorcode] $message
}

# the crossing to 1e-9, or none
proc at {xs ys drop} {
    set result [jarsize::crossing -x $xs -y $ys -drop $drop]
    if {![dict get $result found]} {
        return none
    }
    list [format %.9f [dict get $result x]] [dict get $result index]
}

set levels {-22 -18 -14 -10 -8 -6 -4 -2}
set ifs {20 100 200 300 400}

# crossings
test crossing-middle {1 dB under between two middle levels} -body {
    at $levels {6.0 6.0 5.9 5.8 5.4 4.6 4.0 3.0} 1.0
} -result {-7.000000000 5}

test crossing-expansion {a gain that rises first is held to the lowest level's gain, not its peak} -body {
    at $levels {6.0 6.2 6.1 5.8 5.4 4.6 4.0 3.0} 1.0
} -result {-7.000000000 5}

test crossing-last-two {1 dB under between the last two levels} -body {
    at $levels {6.0 6.0 5.95 5.9 5.8 5.6 5.2 4.6} 1.0
} -result {-3.333333333 7}

test crossing-first-step {1 dB under already at the second level} -body {
    at $levels {6.0 4.0 3.0 2.0 1.0 0.0 -1.0 -2.0} 1.0
} -result {-20.000000000 1}

test crossing-first-taken {a gain that falls through and comes back is read at its first fall} -body {
    at $levels {6.0 5.9 4.9 5.5 4.0 3.0 2.0 1.0} 1.0
} -result {-14.400000000 2}

test crossing-unequal {unequal IF steps, 3 dB under the 20 MHz gain between 200 and 300 MHz} -body {
    at $ifs {6.0 5.5 4.0 2.5 1.0} 3.0
} -result {266.666666667 3}

test crossing-ifbw-last-two {3 dB under between 300 and 400 MHz} -body {
    at $ifs {6.0 5.6 4.8 3.8 2.0} 3.0
} -result {344.444444444 4}

test crossing-two-points {two points are enough} -body {
    at {0 1} {0.0 -2.0} 1.0
} -result {0.500000000 1}

# no crossing
test crossing-none {no level falls 1 dB: not found, with the reference and limit} -body {
    jarsize::crossing -x $levels -y {6.0453 6.0362 6.0181 5.9735 5.9307 5.8638 5.7602 5.6013} -drop 1
} -result {found 0 x {} index {} reference 6.0453 limit 5.0453}

test crossing-none-ifbw {no IF step falls 3 dB: not found} -body {
    at $ifs {6.0 5.9 5.6 5.2 4.7} 3.0
} -result none

test crossing-expansion-none {a gain that rises more than it later falls has no crossing} -body {
    at $levels {6.0 7.0 7.5 7.0 6.5 6.0 5.5 5.1} 1.0
} -result none

# at the limit and just past it
test crossing-at-limit {a level exactly 1 dB under is the crossing itself} -body {
    at $levels {6.0 6.0 5.9 5.8 5.4 5.0 4.0 3.0} 1.0
} -result {-6.000000000 5}

test crossing-just-short {a level 1e-6 dB short of the limit is passed over for the next} -body {
    at $levels {6.0 6.0 5.9 5.8 5.4 5.000001 4.0 3.0} 1.0
} -result {-5.999998000 6}

test crossing-just-past {a level 1e-6 dB past the limit gives a crossing just before it} -body {
    set found [at $levels {6.0 6.0 5.9 5.8 5.4 4.999999 4.0 3.0} 1.0]
    list [expr {[lindex $found 0] < -6.0 && [lindex $found 0] > -6.00001}] [lindex $found 1]
} -result {1 5}

test crossing-last-at-limit {only the last level, exactly 1 dB under} -body {
    at $levels {6.0 6.0 5.9 5.8 5.7 5.6 5.5 5.0} 1.0
} -result {-2.000000000 7}

test crossing-last-just-short {the last level 1e-6 dB short of the limit: no crossing} -body {
    at $levels {6.0 6.0 5.9 5.8 5.7 5.6 5.5 5.000001} 1.0
} -result none

test crossing-ifbw-at-limit {an IF step exactly 3 dB under is the crossing} -body {
    at $ifs {6.0 5.5 3.0 2.5 1.0} 3.0
} -result {200.000000000 2}

test crossing-ifbw-just-short {the last IF step 1e-6 dB short of 3 dB: no crossing} -body {
    at $ifs {6.0 5.5 4.5 3.5 3.000001} 3.0
} -result none

# options garbled or missing
test crossing-nan {NaN is refused, naming the option and step} -body {
    refusal {jarsize::crossing -x $levels -y {6 6 6 NaN 5 4 3 2} -drop 1}
} -result {{JARSIZE OPTION} {jarsize::crossing: option -y takes finite numbers, got "NaN" at step 3}}

test crossing-garbled {a garbled number is refused} -body {
    refusal {jarsize::crossing -x {-22 -18.0.1} -y {6 5} -drop 1}
} -result {{JARSIZE OPTION} {jarsize::crossing: option -x takes finite numbers, got "-18.0.1" at step 1}}

test crossing-inf {Inf is refused} -body {
    refusal {jarsize::crossing -x {-22 -18} -y {6 -Inf} -drop 1}
} -result {{JARSIZE OPTION} {jarsize::crossing: option -y takes finite numbers, got "-Inf" at step 1}}

test crossing-word {a word is refused} -body {
    refusal {jarsize::crossing -x {-22 -18} -y {6 missing} -drop 1}
} -result {{JARSIZE OPTION} {jarsize::crossing: option -y takes finite numbers, got "missing" at step 1}}

test crossing-not-list {an unbalanced list is refused} -body {
    lassign [refusal {jarsize::crossing -x "-22 \{-18" -y {6 5} -drop 1}] code message
    list $code [string match {jarsize::crossing: option -x is not a list:*} $message]
} -result {{JARSIZE OPTION} 1}

test crossing-short-y {a gain missing at one step is refused} -body {
    refusal {jarsize::crossing -x $levels -y {6 6 6 6 5 4 3} -drop 1}
} -result {{JARSIZE OPTION} {jarsize::crossing: option -y has 7 values where -x has 8 steps}}

test crossing-one-step {one step is refused} -body {
    refusal {jarsize::crossing -x -22 -y 6 -drop 1}
} -result {{JARSIZE OPTION} {jarsize::crossing: option -x has 1 steps, a crossing needs two or more}}

test crossing-empty {no steps are refused} -body {
    refusal {jarsize::crossing -x {} -y {} -drop 1}
} -result {{JARSIZE OPTION} {jarsize::crossing: option -x has 0 steps, a crossing needs two or more}}

test crossing-repeated-step {a repeated step is refused} -body {
    refusal {jarsize::crossing -x {-22 -18 -18 -14} -y {6 6 5 4} -drop 1}
} -result {{JARSIZE OPTION} {jarsize::crossing: option -x must rise, got -18.0 then -18.0 at step 2}}

test crossing-falling-steps {steps in falling order are refused} -body {
    refusal {jarsize::crossing -x {400 20} -y {6 2} -drop 3}
} -result {{JARSIZE OPTION} {jarsize::crossing: option -x must rise, got 400.0 then 20.0 at step 1}}

test crossing-no-drop {a missing -drop is refused} -body {
    refusal {jarsize::crossing -x {-22 -18} -y {6 5}}
} -result {{JARSIZE OPTION} {jarsize::crossing: missing option -drop}}

test crossing-drop-zero {a drop of 0 is refused} -body {
    refusal {jarsize::crossing -x {-22 -18} -y {6 5} -drop 0}
} -result {{JARSIZE OPTION} {jarsize::crossing: option -drop = 0 is outside what jarsize can serve (0.001 to 60)}}

test crossing-drop-least {the least drop is served, and one just under it is refused} -body {
    list [at {0 1} {0.0 -0.002} 0.001] [lindex [refusal {jarsize::crossing -x {0 1} -y {0 -1} -drop 0.000999}] 0]
} -result {{0.500000000 1} {JARSIZE OPTION}}

test crossing-unknown {an unknown option is refused} -body {
    lindex [refusal {jarsize::crossing -x {0 1} -y {0 -1} -drop 1 -from 0}] 0
} -result {JARSIZE OPTION}

cleanupTests
