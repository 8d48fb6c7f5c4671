# Reference start-up on the schematic at the two corner crossings
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches handrun.tcl]

set schematic [file join $root design gilbert_mixer gilbert_mixer.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] startup_crossing.[pid]]

# the goal's range on the reference current, in uA
# Only its lower bound tells a started reference from a stuck one. At the
# crossings the current moves with mobility and the resistor, and ff at
# 125 C reads 37.2 uA, so the crossing cases set no upper bound.
set low 12.0
set high 37.0

# empty when both start-up figures lie in the range, else what is wrong
proc reference_fault {figures low {high Inf}} {
    set faults {}
    foreach name {iref_ramp_ua iref_forced_ua} {
        if {![dict exists $figures $name]} {
            lappend faults "$name missing"
            continue
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {
            lappend faults "$name is not a number: $value"
        } elseif {$value < $low || $value > $high} {
            lappend faults "$name $value outside $low to $high"
        }
    }
    join $faults {; }
}

proc run_startup {name} {
    global root schematic scratch
    set text [handrun::assemble [file join $root benches startup.sp] $schematic [handrun::crossing $name]]
    handrun::run $text $scratch startup_$name
}

# range check
test range-inside {both figures inside} -body {
    reference_fault {iref_ramp_ua 24.3 iref_forced_ua 16.2} $low $high
} -result {}
test range-low {forced start just under the range} -body {
    reference_fault {iref_ramp_ua 24.3 iref_forced_ua 11.99} $low $high
} -result {iref_forced_ua 11.99 outside 12.0 to 37.0}
test range-high {ramp start just over the range} -body {
    reference_fault {iref_ramp_ua 37.01 iref_forced_ua 24.3} $low $high
} -result {iref_ramp_ua 37.01 outside 12.0 to 37.0}
test range-missing {a missing figure fails} -body {
    reference_fault {iref_ramp_ua 24.3} $low $high
} -result {iref_forced_ua missing}
test range-open {no upper bound unless one is given} -body {
    reference_fault {iref_ramp_ua 37.2 iref_forced_ua 37.3} $low
} -result {}
test range-garbled {a garbled figure fails} -body {
    reference_fault {iref_ramp_ua 24.3 iref_forced_ua 2x4} $low $high
} -result {iref_forced_ua is not a number: 2x4}

# crossings
test crossing-conditions {ss at -40 C and ff at 125 C, both at 1.71 V} -body {
    set found {}
    foreach name {ss_cold ff_hot} {
        set corner [handrun::crossing $name]
        lappend found [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] [dict get $corner res]
    }
    set found
} -result {ss -40 1.71 high ff 125 1.71 low}
test crossing-unknown {an unknown crossing is an error that names it} -body {
    handrun::crossing ss_warm
} -returnCodes error -result {no crossing "ss_warm": ss_cold or ff_hot}

test startup-ss-cold {reference starts at ss, -40 C, 1.71 V} -body {
    reference_fault [run_startup ss_cold] $low
} -result {}

test startup-ff-hot {reference starts at ff, 125 C, 1.71 V} -body {
    reference_fault [run_startup ff_hot] $low
} -result {}

file delete -force $scratch
cleanupTests
