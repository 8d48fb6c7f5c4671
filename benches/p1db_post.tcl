# Input 1 dB compression from the p1db deck's log, through jarsize::crossing

source [file join [file dirname [file normalize [info script]]] stepped.tcl]

namespace eval p1db {
    variable steps {s1 s2 s3 s4 s5 s6 s7 s8}
    variable names {pin_%s_mv if_%s_mv}
    variable drop 1.0
}

# "name = value" lines for signoff
# The reference is the gain at the lowest level, so an early rise in gain
# (expansion) never counts as compression. With no level 1 dB under it,
# ip1db_dbm is the highest level stepped and a lower bound, which the
# output says.
proc p1db::report {values} {
    variable steps
    variable drop
    set pins [lmap step $steps {stepped::dbm [dict get $values $step pin_%s_mv]}]
    set gains [stepped::gains $values $steps]
    set crossing [jarsize::crossing -x $pins -y $gains -drop $drop]

    set lines {}
    foreach step $steps pin $pins gain $gains {
        lappend lines [format "pin_%s_dbm = %.4f" $step $pin] [format "gain_%s_db = %.4f" $step $gain]
    }
    if {[dict get $crossing found]} {
        lappend lines [format "ip1db_dbm = %.4f" [dict get $crossing x]]
        return [join $lines \n]
    }
    set most 0.0
    foreach pin $pins gain $gains {
        if {[dict get $crossing reference] - $gain > $most} {
            set most [expr {[dict get $crossing reference] - $gain}]
            set where $pin
        }
    }
    set message [format "ip1db_dbm is a lower bound: no level fell %.1f dB under the gain at the lowest level (%.4f dB at %.2f dBm)" \
        $drop [dict get $crossing reference] [lindex $pins 0]]
    if {$most > 0} {
        append message [format ", the most was %.4f dB at %.2f dBm" $most $where]
    }
    lappend lines [format "ip1db_dbm = %.4f" [lindex $pins end]] $message
    join $lines \n
}

stepped::main p1db [info script]
