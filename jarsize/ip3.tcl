# two-tone IP3 from fundamental and IM3 at one or more input levels
namespace eval jarsize::ip3 {
    # slope windows (dB/dB), least level spacing (dB) and the edge tolerance
    variable rules {
        slope_fund  {0.8 1.2}
        slope_im3   {2.6 3.4}
        spacing     1.0
        tolerance   1e-9
    }
}

proc jarsize::ip3 {args} {
    set command jarsize::ip3
    set options [jarsize::options::parse $command {
        {pin  string {} {} {}}
        {fund string {} {} {}}
        {im3  string {} {} {}}
        {quiet bool 0 {} {}}
    } $args]

    # levels
    set pins [ip3::Numbers $command pin [dict get $options pin]]
    set count [llength $pins]
    foreach name {fund im3} {
        set values [ip3::Numbers $command $name [dict get $options $name]]
        if {[llength $values] != $count} {
            jarsize::options::Fail $command \
                "option -$name has [llength $values] values where -pin has $count levels"
        }
        set $name $values
    }
    ip3::CheckSpacing $pins

    foreach pin $pins f $fund i $im3 level [ip3::Indices $count] {
        if {$i >= $f} {
            ip3::Refuse [format "IM3 %s dBm is not under the fundamental %s dBm at level %d (-pin %s dBm)" \
                $i $f $level $pin]
        }
    }

    # per level, each entry a dict {pin iip3 oip3}
    set perLevel {}
    foreach pin $pins f $fund i $im3 {
        set half [expr {($f - $i) / 2.0}]
        lappend perLevel [dict create pin $pin iip3 [expr {$pin + $half}] oip3 [expr {$f + $half}]]
    }

    set lowest 0
    foreach entry $perLevel level [ip3::Indices $count] {
        if {[dict get $entry iip3] < [dict get [lindex $perLevel $lowest] iip3]} {
            set lowest $level
        }
    }
    set result [dict create \
        iip3 [dict get [lindex $perLevel $lowest] iip3] \
        oip3 [dict get [lindex $perLevel $lowest] oip3] \
        level $lowest \
        per_level $perLevel]

    # slopes, which only accept or refuse
    if {$count >= 2} {
        lassign [ip3::Fit $pins $fund] slopeFund offsetFund
        lassign [ip3::Fit $pins $im3] slopeIm3 offsetIm3
        set problems {}
        foreach {label key slope} [list fundamental slope_fund $slopeFund IM3 slope_im3 $slopeIm3] {
            set problem [ip3::CheckSlope $label $slope [ip3::rule $key]]
            if {$problem ne ""} {
                lappend problems $problem
            }
        }
        if {[llength $problems]} {
            ip3::Refuse [join $problems ", "]
        }
        dict set result slope_fund $slopeFund
        dict set result slope_im3 $slopeIm3
        dict set result crossing [expr {($offsetFund - $offsetIm3) / ($slopeIm3 - $slopeFund)}]
    }

    if {![dict get $options quiet]} {
        puts [ip3::Line $result $count]
    }
    return $result
}

proc jarsize::ip3::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc jarsize::ip3::Indices {count} {
    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend indices $index
    }
    return $indices
}

# a list of finite numbers, or an option error naming the element
proc jarsize::ip3::Numbers {command name value} {
    if {![string is list $value]} {
        jarsize::options::Fail $command "option -$name is not a list: \"$value\""
    }
    if {[llength $value] == 0} {
        jarsize::options::Fail $command "option -$name is empty, it needs one value a level"
    }
    set numbers {}
    foreach element $value level [Indices [llength $value]] {
        if {![string is double -strict $element]
            || [catch {expr {double($element)}} number]
            || $number != $number || abs($number) == Inf} {
            jarsize::options::Fail $command \
                "option -$name takes finite numbers, got \"$element\" at level $level"
        }
        lappend numbers $number
    }
    return $numbers
}

proc jarsize::ip3::CheckSpacing {pins} {
    set spacing [rule spacing]
    set count [llength $pins]
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set gap [expr {abs([lindex $pins $first] - [lindex $pins $second])}]
            if {$gap < $spacing - [rule tolerance]} {
                Refuse [format "-pin levels %d and %d (%s and %s dBm) are %.3g dB apart, under the %.1f dB a slope fit needs" \
                    $first $second [lindex $pins $first] [lindex $pins $second] $gap $spacing]
            }
        }
    }
}

# least-squares line, returns {slope offset}
proc jarsize::ip3::Fit {xs ys} {
    set count [llength $xs]
    set meanX [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set meanY [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$meanY - $slope * $meanX}]]
}

proc jarsize::ip3::CheckSlope {label slope window} {
    lassign $window low high
    set tolerance [rule tolerance]
    if {$slope < $low - $tolerance || $slope > $high + $tolerance} {
        return [format "%s slope %.3f dB/dB is outside %.1f to %.1f" $label $slope $low $high]
    }
    return ""
}

proc jarsize::ip3::Refuse {message} {
    error "jarsize::ip3: refused, $message" {} [list JARSIZE REFUSED]
}

proc jarsize::ip3::Line {result count} {
    set line [format "IIP3 %.2f dBm, OIP3 %.2f dBm" [dict get $result iip3] [dict get $result oip3]]
    if {$count >= 2} {
        set pin [dict get [lindex [dict get $result per_level] [dict get $result level]] pin]
        append line [format " (lowest of %d levels, at %.2f dBm in), slopes %.3f and %.3f, fitted-line crossing %.2f dBm (diagnostic only)" \
            $count $pin [dict get $result slope_fund] [dict get $result slope_im3] [dict get $result crossing]]
    }
    return $line
}
