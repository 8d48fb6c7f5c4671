# Two-tone intercepts from the twotone deck's log, through jarsize::ip3

namespace eval twotone {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # levels of the deck, lowest first, and the tones measured at each
    variable levels {a b}
    variable tones {pin1 pin2 fund1 fund2 im3low im3high}
}

# {level {tone mV ...} ...} from ngspice's output
# ngspice's own errors and failed measures void the run, and so does a tone
# line that is missing, repeated or not a positive finite number.
proc twotone::tones {log} {
    variable levels
    variable tones
    set bad [regexp -all -inline -line {^.*(?:[Ee]rror|failed|Timestep too small|aborted|not found).*$} $log]
    if {[llength $bad]} {
        error "ngspice reported: [join [lrange $bad 0 2] {; }]"
    }

    # The DFT integrals of a level must span one window, and every level's
    # window must have the same length. A window that starts after the run's
    # end reads from= nan and an integral of 0.
    set length {}
    foreach level $levels {
        set pattern [format {^\s*\w+_%s_(?:cos|sin)\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)} $level]
        set windows [lsort -unique [lmap {line from to} [regexp -all -inline -line $pattern $log] {list $from $to}]]
        if {[llength $windows] != 1} {
            error "the DFT integrals of level $level span [llength $windows] windows, not one"
        }
        lassign [lindex $windows 0] from to
        if {![IsNumber $from] || ![IsNumber $to] || $to <= $from} {
            error "the DFT window of level $level from $from to $to is not a time span"
        }
        if {$length eq ""} {
            set length [expr {$to - $from}]
        } elseif {abs($to - $from - $length) > 1e-4 * $length} {
            error "the DFT window of level $level is [expr {$to - $from}] s long, not $length s"
        }
    }

    set found {}
    foreach {line name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S*).*$} $log] {
        set name [string tolower $name]
        if {![string match *_mv $name]} {
            continue
        }
        if {[dict exists $found $name]} {
            error "tone $name is printed twice"
        }
        dict set found $name $value
    }

    set result {}
    foreach level $levels {
        foreach tone $tones {
            set name ${tone}_${level}_mv
            if {![dict exists $found $name]} {
                error "tone $name is missing from the log"
            }
            set value [dict get $found $name]
            if {![IsNumber $value] || $value <= 0} {
                error "tone $name is not a positive number: \"$value\""
            }
            dict set result $level $tone [expr {double($value)}]
        }
    }
    return $result
}

# a finite decimal number as ngspice prints it
proc twotone::IsNumber {value} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && abs(double($value)) < Inf}
}

# power at 50 ohm of a peak amplitude in mV
proc twotone::dbm {millivolts} {
    expr {20.0 * log10($millivolts / 1e3) + 10.0}
}

# {pin {..} fund {..} im3 {..}} in dBm, one value a level
# The pin power is the mean of the two tones. The weaker fundamental and
# the stronger IM3 sideband are taken, which gives the lower intercept.
proc twotone::levels {tones} {
    variable levels
    set result [dict create pin {} fund {} im3 {}]
    foreach level $levels {
        set powers [dict map {tone millivolts} [dict get $tones $level] {dbm $millivolts}]
        dict with powers {
            dict lappend result pin [expr {($pin1 + $pin2) / 2.0}]
            dict lappend result fund [expr {min($fund1, $fund2)}]
            dict lappend result im3 [expr {max($im3low, $im3high)}]
        }
    }
    return $result
}

# "name = value" lines for signoff, from the levels and jarsize::ip3's result
proc twotone::report {powers intercept} {
    variable levels
    set perLevel [dict get $intercept per_level]
    if {[llength $perLevel] != [llength $levels]} {
        error "jarsize::ip3 gave [llength $perLevel] levels for [llength $levels]"
    }
    set lines {}
    foreach level $levels pin [dict get $powers pin] fund [dict get $powers fund] \
            im3 [dict get $powers im3] entry $perLevel {
        lappend lines [format "pin_%s_dbm = %.4f" $level $pin] \
            [format "fund_%s_dbm = %.4f" $level $fund] \
            [format "im3_%s_dbm = %.4f" $level $im3] \
            [format "iip3_%s_dbm = %.4f" $level [Number $entry iip3]] \
            [format "oip3_%s_dbm = %.4f" $level [Number $entry oip3]]
    }
    foreach {name key} {iip3_dbm iip3 oip3_dbm oip3 slope_fund slope_fund slope_im3 slope_im3} {
        lappend lines [format "%s = %.4f" $name [Number $intercept $key]]
    }
    lappend lines [format "fitted-line crossing at %.2f dBm in, a diagnostic only" \
        [Number $intercept crossing]]
    join $lines \n
}

proc twotone::Number {values key} {
    if {![dict exists $values $key]} {
        error "jarsize::ip3 gave no $key"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "jarsize::ip3 gave $key \"$value\""
    }
    return $value
}

# the run folder's log to the figures
proc twotone::main {} {
    global env
    variable root
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set path [file join $env(SIGNOFF_DIR) run.log]
    set channel [open $path]
    set log [read $channel]
    close $channel

    set powers [levels [tones $log]]

    lappend ::auto_path [file join $root jarsize]
    package require jarsize
    set intercept [jarsize::ip3 -pin [dict get $powers pin] -fund [dict get $powers fund] \
        -im3 [dict get $powers im3] -quiet 1]
    puts [report $powers $intercept]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {twotone::main} message]} {
        puts stderr "twotone_post: $message"
        exit 1
    }
}
