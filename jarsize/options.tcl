# option parsing shared by every command
namespace eval jarsize::options {}

# spec: list of {name kind default low high}, kind one of real, string, bool.
# A default of {} makes the option required. Returns a dict without the dashes.
proc jarsize::options::parse {command spec arguments} {
    set known {}
    foreach entry $spec {
        dict set known [lindex $entry 0] $entry
    }
    if {[llength $arguments] % 2} {
        Fail $command "option [lindex $arguments end] has no value"
    }

    set given {}
    foreach {flag value} $arguments {
        if {[string index $flag 0] ne "-"} {
            Fail $command "expected an option, got \"$flag\""
        }
        set name [string range $flag 1 end]
        if {![dict exists $known $name]} {
            Fail $command "unknown option -$name; known: [join [lmap n [dict keys $known] {string cat - $n}] {, }]"
        }
        if {[dict exists $given $name]} {
            Fail $command "option -$name given twice"
        }
        dict set given $name $value
    }

    set result {}
    foreach entry $spec {
        lassign $entry name kind default low high
        if {[dict exists $given $name]} {
            set value [dict get $given $name]
        } elseif {$default ne ""} {
            set value $default
        } else {
            Fail $command "missing option -$name"
        }
        dict set result $name [Check $command $name $kind $value $low $high]
    }
    return $result
}

proc jarsize::options::Check {command name kind value low high} {
    switch -- $kind {
        real {
            if {![string is double -strict $value]
                || [catch {expr {double($value)}} number]
                || $number != $number || abs($number) == Inf} {
                Fail $command "option -$name takes a number, got \"$value\""
            }
            if {($low ne "" && $number < $low) || ($high ne "" && $number > $high)} {
                Fail $command "option -$name = $value is outside what jarsize can serve ($low to $high)"
            }
            return $number
        }
        bool {
            if {![string is boolean -strict $value]} {
                Fail $command "option -$name takes a boolean, got \"$value\""
            }
            return [expr {!!$value}]
        }
        string {
            if {$low ne "" && $value ni $low} {
                Fail $command "option -$name = \"$value\" is not one of: [join $low {, }]"
            }
            return $value
        }
        default {
            error "option kind $kind unknown"
        }
    }
}

proc jarsize::options::Fail {command message} {
    error "$command: $message" {} [list JARSIZE OPTION]
}
