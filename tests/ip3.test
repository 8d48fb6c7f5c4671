package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root jarsize]
package require jarsize

proc refusal {script} {
    catch {uplevel 1 $script} message options
    list [dict get $options -errorcode] $message
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) < $tolerance}
}

# output powers on exact lines, P = offset + slope * P_in
proc line {offset slope pins} {
    lmap pin $pins {expr {$offset + $slope * $pin}}
}

proc synthetic {slopeFund slopeIm3 {pins {-35 -30}}} {
    list -pin $pins -fund [line 10.0 $slopeFund $pins] -im3 [line 20.0 $slopeIm3 $pins] -quiet 1
}

# thesis example
test ip3-thesis {the thesis example gives IIP3 -2.68 dBm and OIP3 -8.64 dBm} -body {
    set result [jarsize::ip3 -pin -30 -fund -35.96 -im3 -90.6 -quiet 1]
    list [format %.2f [dict get $result iip3]] [format %.2f [dict get $result oip3]] \
        [dict get $result level] [dict exists $result slope_fund] [dict exists $result crossing]
} -result {-2.68 -8.64 0 0 0}

test ip3-thesis-printed {the printed line holds both intercepts} -body {
    jarsize::ip3 -pin -30 -fund -35.96 -im3 -90.6
} -match glob -output "IIP3 -2.68 dBm, OIP3 -8.64 dBm\n" -result *

test ip3-quiet {-quiet 1 prints nothing} -body {
    jarsize::ip3 -pin -30 -fund -35.96 -im3 -90.6 -quiet 1
} -match glob -output {} -result *

test ip3-swapped {the thesis example with fundamental and IM3 swapped is refused} -body {
    refusal {jarsize::ip3 -pin -30 -fund -90.6 -im3 -35.96 -quiet 1}
} -match glob -result {{JARSIZE REFUSED} {*IM3 -35.96 dBm is not under the fundamental -90.6 dBm at level 0*}}

test ip3-im3-equal {an IM3 equal to the fundamental is refused} -body {
    refusal {jarsize::ip3 -pin -30 -fund -35.96 -im3 -35.96 -quiet 1}
} -match glob -result {{JARSIZE REFUSED} {*IM3 -35.96 dBm is not under the fundamental*}}

test ip3-im3-under {an IM3 0.01 dB under the fundamental is accepted} -body {
    set result [jarsize::ip3 -pin -30 -fund -35.96 -im3 -35.97 -quiet 1]
    near [dict get $result iip3] -29.995 1e-9
} -result 1

test ip3-im3-second-level {an IM3 over the fundamental at a later level names that level} -body {
    refusal {jarsize::ip3 -pin {-35 -30} -fund {-40 -35} -im3 {-60 -30} -quiet 1}
} -match glob -result {{JARSIZE REFUSED} {*at level 1 (-pin -30.0 dBm)}}

# garbled and missing options
test ip3-nan {NaN is refused, naming the option} -body {
    refusal {jarsize::ip3 -pin {-35 NaN} -fund {-40 -35} -im3 {-100 -85} -quiet 1}
} -result {{JARSIZE OPTION} {jarsize::ip3: option -pin takes finite numbers, got "NaN" at level 1}}

test ip3-inf {Inf and -Inf are refused, naming the option} -body {
    list [refusal {jarsize::ip3 -pin -30 -fund Inf -im3 -90 -quiet 1}] \
        [refusal {jarsize::ip3 -pin -30 -fund -35 -im3 -Inf -quiet 1}]
} -result {{{JARSIZE OPTION} {jarsize::ip3: option -fund takes finite numbers, got "Inf" at level 0}} {{JARSIZE OPTION} {jarsize::ip3: option -im3 takes finite numbers, got "-Inf" at level 0}}}

test ip3-overflow {1e999 is refused, naming the option} -body {
    refusal {jarsize::ip3 -pin -30 -fund -35 -im3 1e999 -quiet 1}
} -result {{JARSIZE OPTION} {jarsize::ip3: option -im3 takes finite numbers, got "1e999" at level 0}}

test ip3-text {a word is refused, naming the option} -body {
    refusal {jarsize::ip3 -pin -30 -fund abc -im3 -90 -quiet 1}
} -result {{JARSIZE OPTION} {jarsize::ip3: option -fund takes finite numbers, got "abc" at level 0}}

test ip3-unit {a number with a unit is refused} -body {
    refusal {jarsize::ip3 -pin -30dBm -fund -35 -im3 -90 -quiet 1}
} -match glob -result {{JARSIZE OPTION} {*option -pin takes finite numbers, got "-30dBm"*}}

test ip3-empty {an empty list is refused, naming the option} -body {
    list [refusal {jarsize::ip3 -pin {} -fund -35 -im3 -90 -quiet 1}] \
        [refusal {jarsize::ip3 -pin -30 -fund -35 -im3 {} -quiet 1}]
} -match glob -result {{{JARSIZE OPTION} {*option -pin is empty*}} {{JARSIZE OPTION} {*option -im3 is empty*}}}

test ip3-not-list {a value that is not a list is refused} -body {
    lassign [refusal {jarsize::ip3 -pin "-30 \{" -fund -35 -im3 -90 -quiet 1}] code message
    list $code [string match {*option -pin is not a list*} $message]
} -result {{JARSIZE OPTION} 1}

test ip3-count-fund {-fund short of the levels is refused} -body {
    refusal {jarsize::ip3 -pin {-35 -30} -fund -35 -im3 {-100 -85} -quiet 1}
} -result {{JARSIZE OPTION} {jarsize::ip3: option -fund has 1 values where -pin has 2 levels}}

test ip3-count-im3 {-im3 short of the levels is refused} -body {
    refusal {jarsize::ip3 -pin {-35 -30} -fund {-40 -35} -im3 -85 -quiet 1}
} -result {{JARSIZE OPTION} {jarsize::ip3: option -im3 has 1 values where -pin has 2 levels}}

test ip3-count-pin {-pin short of the values is refused} -body {
    refusal {jarsize::ip3 -pin -30 -fund {-40 -35} -im3 {-100 -85} -quiet 1}
} -result {{JARSIZE OPTION} {jarsize::ip3: option -fund has 2 values where -pin has 1 levels}}

test ip3-missing {each missing option is named} -body {
    list [refusal {jarsize::ip3 -fund -35 -im3 -90}] \
        [refusal {jarsize::ip3 -pin -30 -im3 -90}] \
        [refusal {jarsize::ip3 -pin -30 -fund -35}]
} -match glob -result {{{JARSIZE OPTION} {*missing option -pin}} {{JARSIZE OPTION} {*missing option -fund}} {{JARSIZE OPTION} {*missing option -im3}}}

test ip3-unknown {an unknown option is named} -body {
    refusal {jarsize::ip3 -pin -30 -fund -35 -im3 -90 -oip3 -8}
} -match glob -result {{JARSIZE OPTION} {*unknown option -oip3*}}

test ip3-quiet-garbled {a garbled -quiet is named} -body {
    refusal {jarsize::ip3 -pin -30 -fund -35 -im3 -90 -quiet maybe}
} -match glob -result {{JARSIZE OPTION} {*option -quiet takes a boolean*}}

test ip3-dangling {an option without its value is named} -body {
    refusal {jarsize::ip3 -pin -30 -fund -35 -im3}
} -match glob -result {{JARSIZE OPTION} {*option -im3 has no value}}

# level spacing, 1 dB at least between any two levels
test ip3-spacing-edge {levels exactly 1 dB apart are accepted} -body {
    dict get [jarsize::ip3 {*}[synthetic 1.0 3.0 {-31 -30}]] slope_im3
} -match glob -result 3.0*

test ip3-spacing-close {levels 0.99 dB apart are refused, naming both} -body {
    refusal {jarsize::ip3 {*}[synthetic 1.0 3.0 {-35 -30.99 -30}]}
} -match glob -result {{JARSIZE REFUSED} {*-pin levels 1 and 2 (-30.99 and -30.0 dBm) are 0.99 dB apart*}}

test ip3-spacing-repeat {a repeated level is refused} -body {
    refusal {jarsize::ip3 {*}[synthetic 1.0 3.0 {-30 -30}]}
} -match glob -result {{JARSIZE REFUSED} {*-pin levels 0 and 1*are 0 dB apart*}}

# fitted slopes on exact lines; the windows are inclusive within 1e-9 dB/dB
test ip3-slopes-ideal {slopes 1 and 3 are accepted and fitted} -body {
    set result [jarsize::ip3 {*}[synthetic 1.0 3.0]]
    list [near [dict get $result slope_fund] 1.0 1e-12] [near [dict get $result slope_im3] 3.0 1e-12] \
        [near [dict get $result iip3] -5.0 1e-12] [near [dict get $result crossing] -5.0 1e-12]
} -result {1 1 1 1}

test ip3-slope-im3-2.6 {an IM3 slope of 2.6 is accepted} -body {
    near [dict get [jarsize::ip3 {*}[synthetic 1.0 2.6]] slope_im3] 2.6 1e-12
} -result 1

test ip3-slope-im3-2.8 {an IM3 slope of 2.8 is accepted} -body {
    near [dict get [jarsize::ip3 {*}[synthetic 1.0 2.8]] slope_im3] 2.8 1e-12
} -result 1

test ip3-slope-inside {slopes exactly on each window edge are accepted} -body {
    lmap slopes {{0.8 3.0} {1.2 3.0} {1.0 2.6} {1.0 3.4}} {
        dict exists [jarsize::ip3 {*}[synthetic {*}$slopes]] crossing
    }
} -result {1 1 1 1}

test ip3-slope-fund-low {a fundamental slope of 0.79 is refused} -body {
    refusal {jarsize::ip3 {*}[synthetic 0.79 3.0]}
} -result {{JARSIZE REFUSED} {jarsize::ip3: refused, fundamental slope 0.790 dB/dB is outside 0.8 to 1.2}}

test ip3-slope-fund-high {a fundamental slope of 1.21 is refused} -body {
    refusal {jarsize::ip3 {*}[synthetic 1.21 3.0]}
} -result {{JARSIZE REFUSED} {jarsize::ip3: refused, fundamental slope 1.210 dB/dB is outside 0.8 to 1.2}}

test ip3-slope-im3-low {an IM3 slope of 2.59 is refused} -body {
    refusal {jarsize::ip3 {*}[synthetic 1.0 2.59]}
} -result {{JARSIZE REFUSED} {jarsize::ip3: refused, IM3 slope 2.590 dB/dB is outside 2.6 to 3.4}}

test ip3-slope-im3-high {an IM3 slope of 3.41 is refused} -body {
    refusal {jarsize::ip3 {*}[synthetic 1.0 3.41]}
} -result {{JARSIZE REFUSED} {jarsize::ip3: refused, IM3 slope 3.410 dB/dB is outside 2.6 to 3.4}}

test ip3-slope-both {both slopes outside are both named} -body {
    refusal {jarsize::ip3 {*}[synthetic 0.5 2.0]}
} -match glob -result {{JARSIZE REFUSED} {*fundamental slope 0.500*, IM3 slope 2.000*}}

# the lowest per-level value is reported, whichever level holds it
test ip3-lowest-first {the lowest at the first level is reported} -body {
    # IM3 slope 2.8 gives IIP3 = -5 + 0.1 P_in: -8.5 at -35 dBm, -8.0 at -30 dBm
    set result [jarsize::ip3 {*}[synthetic 1.0 2.8]]
    list [dict get $result level] [near [dict get $result iip3] -8.5 1e-9] [near [dict get $result oip3] 1.5 1e-9]
} -result {0 1 1}

test ip3-lowest-second {the lowest at the second level is reported} -body {
    # IM3 slope 3.2 gives IIP3 = -5 - 0.1 P_in: -1.5 at -35 dBm, -2.0 at -30 dBm
    set result [jarsize::ip3 {*}[synthetic 1.0 3.2]]
    list [dict get $result level] [near [dict get $result iip3] -2.0 1e-9] [near [dict get $result oip3] 8.0 1e-9]
} -result {1 1 1}

test ip3-lowest-reversed {the lowest is found with the levels given high to low} -body {
    set result [jarsize::ip3 {*}[synthetic 1.0 2.8 {-30 -35}]]
    list [dict get $result level] [near [dict get $result iip3] -8.5 1e-9]
} -result {1 1}

test ip3-per-level {per_level holds pin, iip3 and oip3 of each level in order} -body {
    set result [jarsize::ip3 {*}[synthetic 1.0 2.8]]
    lmap entry [dict get $result per_level] {
        format "%.1f %.2f %.2f" [dict get $entry pin] [dict get $entry iip3] [dict get $entry oip3]
    }
} -result {{-35.0 -8.50 1.50} {-30.0 -8.00 2.00}}

test ip3-crossing-apart {with three levels the crossing is a diagnostic apart from the reported IIP3} -body {
    # the fitted lines cross at -10/1.8 dBm, 3.4 dB above the lowest per-level value
    set result [jarsize::ip3 {*}[synthetic 1.0 2.8 {-40 -35 -30}]]
    list [dict get $result level] [near [dict get $result iip3] -9.0 1e-9] \
        [near [dict get $result crossing] [expr {-10.0 / 1.8}] 1e-9] \
        [expr {[dict get $result crossing] - [dict get $result iip3] > 3.0}]
} -result {0 1 1 1}

test ip3-crossing-printed {the several-level line marks the crossing as a diagnostic} -body {
    set options [synthetic 1.0 2.8 {-40 -35 -30}]
    jarsize::ip3 {*}[lrange $options 0 end-2]
} -match glob -result * \
    -output "IIP3 -9.00 dBm, OIP3 1.00 dBm (lowest of 3 levels, at -40.00 dBm in), slopes 1.000 and 2.800, fitted-line crossing -5.56 dBm (diagnostic only)\n"

cleanupTests
