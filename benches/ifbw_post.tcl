# IF bandwidth from the ifbw deck's log, through jarsize::crossing

source [file join [file dirname [file normalize [info script]]] stepped.tcl]

namespace eval ifbw {
    variable steps {s1 s2 s3 s4 s5}
    variable names {pin_%s_mv if_%s_mv if_%s_mhz}
    variable drop 3.0
}

# "name = value" lines for signoff
# With no IF step 3 dB under the first, bw_mhz is the highest IF stepped
# and a lower bound, which the output says.
proc ifbw::report {values} {
    variable steps
    variable drop
    set frequencies [lmap step $steps {dict get $values $step if_%s_mhz}]
    set gains [stepped::gains $values $steps]
    set crossing [jarsize::crossing -x $frequencies -y $gains -drop $drop]

    set lines {}
    foreach step $steps frequency $frequencies gain $gains {
        lappend lines [format "gain_%s_db = %.4f" $step $gain]
    }
    if {[dict get $crossing found]} {
        lappend lines [format "bw_mhz = %.4f" [dict get $crossing x]]
    } else {
        set last [lindex $frequencies end]
        lappend lines [format "bw_mhz = %.4f" $last] \
            [format "bw_mhz is a lower bound: no IF step fell %.1f dB under the %g MHz gain (%.4f dB), the gain at %g MHz is %.4f dB" \
                $drop [lindex $frequencies 0] [dict get $crossing reference] $last [lindex $gains end]]
    }
    join $lines \n
}

stepped::main ifbw [info script]
