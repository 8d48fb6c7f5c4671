# where a stepped gain first falls a given drop under its first point
namespace eval jarsize::crossing {
    # a point this close to the limit counts as on it
    variable tolerance 1e-9
}

# -x holds the steps in rising order (input power in dBm, IF in Hz), -y the
# gain in dB at each. The reference is the gain at the first step, so a gain
# that rises first (expansion) still has to fall the whole drop under it.
# Returns {found 0|1 x X index I reference Y0 limit L}: X lies between the
# steps I-1 and I by linear interpolation, and with no step at or under the
# limit found is 0 and x and index are empty.
proc jarsize::crossing {args} {
    set command jarsize::crossing
    set options [jarsize::options::parse $command {
        {x    string {} {} {}}
        {y    string {} {} {}}
        {drop real   {} 0.001 60}
    } $args]

    set xs [crossing::Numbers $command x [dict get $options x]]
    set ys [crossing::Numbers $command y [dict get $options y]]
    if {[llength $xs] < 2} {
        jarsize::options::Fail $command "option -x has [llength $xs] steps, a crossing needs two or more"
    }
    if {[llength $ys] != [llength $xs]} {
        jarsize::options::Fail $command \
            "option -y has [llength $ys] values where -x has [llength $xs] steps"
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        if {[lindex $xs $index] <= [lindex $xs $index-1]} {
            jarsize::options::Fail $command \
                "option -x must rise, got [lindex $xs $index-1] then [lindex $xs $index] at step $index"
        }
    }

    set reference [lindex $ys 0]
    set limit [expr {$reference - [dict get $options drop]}]
    set result [dict create found 0 x {} index {} reference $reference limit $limit]
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set y [lindex $ys $index]
        if {$y > $limit + $crossing::tolerance} {
            continue
        }
        set x [lindex $xs $index]
        set before [lindex $ys $index-1]
        if {abs($y - $limit) > $crossing::tolerance} {
            set xBefore [lindex $xs $index-1]
            set x [expr {$xBefore + ($limit - $before) * ($x - $xBefore) / ($y - $before)}]
        }
        dict set result found 1
        dict set result x $x
        dict set result index $index
        break
    }
    return $result
}

# a list of finite numbers, or an option error naming the step
proc jarsize::crossing::Numbers {command name value} {
    if {![string is list $value]} {
        jarsize::options::Fail $command "option -$name is not a list: \"$value\""
    }
    set numbers {}
    set index 0
    foreach element $value {
        if {![string is double -strict $element]
            || [catch {expr {double($element)}} number]
            || $number != $number || abs($number) == Inf} {
            jarsize::options::Fail $command \
                "option -$name takes finite numbers, got \"$element\" at step $index"
        }
        lappend numbers $number
        incr index
    }
    return $numbers
}
