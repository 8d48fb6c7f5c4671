# Log reader shared by the post scripts of the stepped benches (p1db, ifbw)

namespace eval stepped {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# {step {name value ...} ...} from ngspice's output, for the steps given
# (s1 s2 ..) and names with %s for the step (pin_%s_mv). ngspice's own
# errors and failed measures void the run, and so does a value that is
# missing, repeated, printed for a step the deck should not have, or not a
# positive finite number.
proc stepped::values {log steps names} {
    set bad [regexp -all -inline -line {^.*(?:[Ee]rror|failed|Timestep too small|aborted|not found).*$} $log]
    if {[llength $bad]} {
        error "ngspice reported: [join [lrange $bad 0 2] {; }]"
    }

    # The DFT integrals of a step must span one window, and every step's
    # window must have the same length. A window that starts after the run's
    # end reads from= nan and an integral of 0.
    set length {}
    foreach step $steps {
        set pattern [format {^\s*\w+_%s_(?:cos|sin)\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)} $step]
        set windows [lsort -unique [lmap {line from to} [regexp -all -inline -line $pattern $log] {list $from $to}]]
        if {[llength $windows] != 1} {
            error "the DFT integrals of step $step span [llength $windows] windows, not one"
        }
        lassign [lindex $windows 0] from to
        if {![IsNumber $from] || ![IsNumber $to] || $to <= $from} {
            error "the DFT window of step $step from $from to $to is not a time span"
        }
        if {$length eq ""} {
            set length [expr {$to - $from}]
        } elseif {abs($to - $from - $length) > 1e-4 * $length} {
            error [format "the DFT window of step %s is %.6g s long, not %.6g s" $step [expr {$to - $from}] $length]
        }
    }

    # every line that one of the names matches, for any step
    set patterns [lmap name $names {string map {%s s[0-9]+} "^$name\$"}]
    set found {}
    foreach {line name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S*).*$} $log] {
        set name [string tolower $name]
        set known 0
        foreach pattern $patterns {
            if {[regexp $pattern $name]} {
                set known 1
            }
        }
        if {!$known} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$name is printed twice"
        }
        dict set found $name $value
    }

    set result {}
    foreach step $steps {
        foreach name $names {
            set key [format $name $step]
            if {![dict exists $found $key]} {
                error "$key is missing from the log"
            }
            set value [dict get $found $key]
            if {![IsNumber $value] || $value <= 0} {
                error "$key is not a positive number: \"$value\""
            }
            dict set result $step $name [expr {double($value)}]
            dict unset found $key
        }
    }
    if {[dict size $found]} {
        error "the log has values for steps the deck does not step: [join [dict keys $found] {, }]"
    }
    return $result
}

# a finite decimal number as ngspice prints it
proc stepped::IsNumber {value} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && abs(double($value)) < Inf}
}

# power at 50 ohm of a peak amplitude in mV
proc stepped::dbm {millivolts} {
    expr {20.0 * log10($millivolts / 1e3) + 10.0}
}

# voltage gain in dB from the pin to the differential IF, at each step
proc stepped::gains {values steps} {
    lmap step $steps {
        expr {20.0 * log10([dict get $values $step if_%s_mv] / [dict get $values $step pin_%s_mv])}
    }
}

# the run folder's log
proc stepped::log {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set channel [open [file join $env(SIGNOFF_DIR) run.log]]
    set text [read $channel]
    close $channel
    return $text
}

proc stepped::load {} {
    variable root
    lappend ::auto_path [file join $root jarsize]
    package require jarsize
}

# a bench's post script run as a process: its figures, or the error and exit 1
proc stepped::main {bench script} {
    global argv0
    if {![info exists argv0] || [file normalize $argv0] ne [file normalize $script]} {
        return
    }
    if {[catch {
        set values [values [log] [set ${bench}::steps] [set ${bench}::names]]
        load
        puts [${bench}::report $values]
    } message]} {
        puts stderr "${bench}_post: $message"
        exit 1
    }
}
