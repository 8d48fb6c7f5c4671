# Post scripts of the p1db and ifbw benches on the logs of tests/cases/stepped
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches p1db_post.tcl]
source [file join $root benches ifbw_post.tcl]
stepped::load

set cases [file join $root tests cases stepped]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] stepped.[pid]]
file mkdir $scratch

proc case_log {name} {
    global cases
    set channel [open [file join $cases $name.txt]]
    set text [read $channel]
    close $channel
    return $text
}

# a case's log with a line's value changed ("-" drops the line) and lines added
proc edited {name {changes {}} {extra {}}} {
    set lines {}
    foreach line [split [case_log $name] \n] {
        if {[regexp {^(\w+)(\s*=\s*)(\S+)(.*)$} $line -> key equals value rest]
            && [dict exists $changes $key]} {
            set value [dict get $changes $key]
            if {$value eq "-"} {
                continue
            }
            set line $key$equals$value$rest
        }
        lappend lines $line
    }
    join [concat $lines $extra] \n
}

# a post script on a log, as signoff runs it: {exit code, stdout, stderr}
proc run_post {bench log} {
    global root scratch env
    set folder [file join $scratch $bench]
    file delete -force $folder
    file mkdir $folder
    if {$log ne ""} {
        set channel [open [file join $folder run.log] w]
        puts $channel $log
        close $channel
    }
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] [file join $root benches ${bench}_post.tcl] \
        2> [file join $folder stderr]} output]
    unset env(SIGNOFF_DIR)
    set channel [open [file join $folder stderr]]
    set message [string trim [read $channel]]
    close $channel
    list $code $output $message
}

proc figures {output} {
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

set p1db_steps $p1db::steps
set p1db_names $p1db::names

# reading the log
test values-complete {every value of every step is read} -body {
    set values [stepped::values [case_log p1db_middle] $p1db_steps $p1db_names]
    list [dict keys $values] [dict get $values s8 pin_%s_mv]
} -result {{s1 s2 s3 s4 s5 s6 s7 s8} 251.189}

test values-ifbw {the IF of each step is read with the amplitudes} -body {
    set values [stepped::values [case_log ifbw_middle] $ifbw::steps $ifbw::names]
    lmap step $ifbw::steps {dict get $values $step if_%s_mhz}
} -result {20.0 100.0 200.0 300.0 400.0}

test values-missing {a missing amplitude fails} -body {
    stepped::values [edited p1db_middle {if_s6_mv -}] $p1db_steps $p1db_names
} -returnCodes error -result {if_s6_mv is missing from the log}

test values-missing-mhz {a missing IF fails} -body {
    stepped::values [edited ifbw_middle {if_s3_mhz -}] $ifbw::steps $ifbw::names
} -returnCodes error -result {if_s3_mhz is missing from the log}

test values-garbled {a garbled number fails} -body {
    stepped::values [edited p1db_middle {pin_s2_mv 3.98.1e+01}] $p1db_steps $p1db_names
} -returnCodes error -result {pin_s2_mv is not a positive number: "3.98.1e+01"}

test values-nan {a nan amplitude fails} -body {
    stepped::values [edited p1db_middle {if_s8_mv nan}] $p1db_steps $p1db_names
} -returnCodes error -result {if_s8_mv is not a positive number: "nan"}

test values-zero {a zero amplitude fails} -body {
    stepped::values [edited p1db_middle {pin_s1_mv 0.00000e+00}] $p1db_steps $p1db_names
} -returnCodes error -result {pin_s1_mv is not a positive number: "0.00000e+00"}

test values-negative {a negative amplitude fails} -body {
    stepped::values [edited ifbw_middle {if_s5_mv -1.12202e+01}] $ifbw::steps $ifbw::names
} -returnCodes error -result {if_s5_mv is not a positive number: "-1.12202e+01"}

test values-twice {a value printed twice fails} -body {
    stepped::values [edited p1db_middle {} {{if_s4_mv            =  1.94984e+02}}] $p1db_steps $p1db_names
} -returnCodes error -result {if_s4_mv is printed twice}

test values-extra-step {a value for a step the deck does not step fails} -body {
    stepped::values [edited ifbw_middle {} {{pin_s6_mv           =  1.00000e+01}}] $ifbw::steps $ifbw::names
} -returnCodes error -result {the log has values for steps the deck does not step: pin_s6_mv}

test values-error {an ngspice error line fails} -body {
    stepped::values [edited p1db_middle {} {{Error: no such vector as dft_if_s3_cos.}}] $p1db_steps $p1db_names
} -returnCodes error -match glob -result {ngspice reported: Error: no such vector*}

test values-failed-measure {a failed measure fails} -body {
    stepped::values [edited p1db_middle {} {{ .meas tran if_s8_cos integ v(dft_if_cos) from=7.5e-07 to=8e-07 failed!}}] \
        $p1db_steps $p1db_names
} -returnCodes error -match glob -result {ngspice reported: *failed!}

test values-timestep {a time step failure fails} -body {
    stepped::values [edited ifbw_middle {} {{doAnalyses: TRAN:  Timestep too small; time = 3.1e-07, timestep = 1.25e-22: trouble with node "xdut.qs1"}}] \
        $ifbw::steps $ifbw::names
} -returnCodes error -match glob -result {ngspice reported: doAnalyses*}

test values-window-nan {an integral whose window lies past the run fails} -body {
    stepped::values [edited p1db_middle {} {{if_s8_sin           =   0.00000e+00 from=  nan to=  8.00000e-07}}] \
        $p1db_steps $p1db_names
} -returnCodes error -result {the DFT integrals of step s8 span 2 windows, not one}

test values-window-length {a window of another length fails} -body {
    set log [string map {"to=  6.00000e-07" "to=  6.00100e-07"} [case_log p1db_middle]]
    stepped::values $log $p1db_steps $p1db_names
} -returnCodes error -result {the DFT window of step s6 is 5.01e-08 s long, not 5e-08 s}

test values-window-inside {a window within the tolerance of the printed digits is read} -body {
    set log [string map {"to=  6.00000e-07" "to=  6.00001e-07"} [case_log p1db_middle]]
    dict size [stepped::values $log $p1db_steps $p1db_names]
} -result 8

test values-window-none {a log without the integrals fails} -body {
    set log [join [lmap line [split [case_log ifbw_middle] \n] {
        if {[string match *from=* $line]} continue
        set line
    }] \n]
    stepped::values $log $ifbw::steps $ifbw::names
} -returnCodes error -result {the DFT integrals of step s1 span 0 windows, not one}

# figures
test p1db-middle {expansion first, then 1 dB under the lowest level's gain at -7 dBm} -body {
    set found [figures [p1db::report [stepped::values [case_log p1db_middle] $p1db_steps $p1db_names]]]
    list [dict get $found ip1db_dbm] [dict get $found gain_s2_db] [dict size $found]
} -result {-7.0000 6.2000 17}

test p1db-last-two {1 dB under between the last two levels} -body {
    dict get [figures [p1db::report [stepped::values [case_log p1db_last_two] $p1db_steps $p1db_names]]] ip1db_dbm
} -result -3.3333

test p1db-none {no level 1 dB under: the highest level, said to be a lower bound} -body {
    set output [p1db::report [stepped::values [case_log p1db_none] $p1db_steps $p1db_names]]
    list [dict get [figures $output] ip1db_dbm] [lindex [split $output \n] end]
} -result {-2.0000 {ip1db_dbm is a lower bound: no level fell 1.0 dB under the gain at the lowest level (6.0453 dB at -22.00 dBm), the most was 0.4440 dB at -2.00 dBm}}

test p1db-just-short {the last level 0.001 dB short of 1 dB under is a lower bound} -body {
    set output [p1db::report [stepped::values [edited p1db_none {if_s8_mv 4.49071e+02}] $p1db_steps $p1db_names]]
    list [dict get [figures $output] ip1db_dbm] [string match {*lower bound*the most was 0.9990 dB at -2.00 dBm} $output]
} -result {-2.0000 1}

test p1db-just-past {the last level 0.001 dB past 1 dB under gives a figure just under -2 dBm} -body {
    set output [p1db::report [stepped::values [edited p1db_none {if_s8_mv 4.48968e+02}] $p1db_steps $p1db_names]]
    set figure [dict get [figures $output] ip1db_dbm]
    list [expr {$figure < -2.0 && $figure > -2.01}] [string match {*lower bound*} $output] $figure
} -match glob -result {1 0 *}

test ifbw-middle {3 dB under the 20 MHz gain at 266.67 MHz} -body {
    set output [ifbw::report [stepped::values [case_log ifbw_middle] $ifbw::steps $ifbw::names]]
    list [expr {abs([dict get [figures $output] bw_mhz] - 800.0 / 3) < 0.01}] [string match *lower* $output]
} -result {1 0}

test ifbw-last-two {3 dB under between 300 and 400 MHz} -body {
    set figure [dict get [figures [ifbw::report [stepped::values [case_log ifbw_last_two] $ifbw::steps $ifbw::names]]] bw_mhz]
    expr {abs($figure - 3100.0 / 9) < 0.01}
} -result 1

test ifbw-none {no step 3 dB under: the highest IF, said to be a lower bound} -body {
    set output [ifbw::report [stepped::values [case_log ifbw_none] $ifbw::steps $ifbw::names]]
    list [dict get [figures $output] bw_mhz] [lindex [split $output \n] end]
} -result {400.0000 {bw_mhz is a lower bound: no IF step fell 3.0 dB under the 20 MHz gain (6.0000 dB), the gain at 400 MHz is 4.7000 dB}}

test ifbw-just-short {the last step 0.001 dB short of 3 dB under is a lower bound} -body {
    set output [ifbw::report [stepped::values [edited ifbw_none {if_s5_mv 1.41270e+01}] $ifbw::steps $ifbw::names]]
    list [dict get [figures $output] bw_mhz] [string match {*lower bound*} $output]
} -result {400.0000 1}

test ifbw-just-past {the last step 0.001 dB past 3 dB under gives a crossing just under 400 MHz} -body {
    set output [ifbw::report [stepped::values [edited ifbw_none {if_s5_mv 1.41237e+01}] $ifbw::steps $ifbw::names]]
    set figure [dict get [figures $output] bw_mhz]
    list [expr {$figure < 400.0 && $figure > 399.9}] [string match {*lower bound*} $output] $figure
} -match glob -result {1 0 *}

# the post scripts as processes
test post-p1db {the p1db post script prints the figure} -body {
    lassign [run_post p1db [case_log p1db_middle]] code output message
    list $code [dict get [figures $output] ip1db_dbm] $message
} -result {0 -7.0000 {}}

test post-p1db-none {with no crossing the p1db post prints the highest level as a lower bound} -body {
    lassign [run_post p1db [case_log p1db_none]] code output message
    list $code [dict get [figures $output] ip1db_dbm] [string match {*ip1db_dbm is a lower bound*} $output] $message
} -result {0 -2.0000 1 {}}

test post-p1db-garbled {a garbled log exits non-zero with no figure} -body {
    lassign [run_post p1db [edited p1db_middle {if_s3_mv 1.2x}]] code output message
    list $code [dict size [figures $output]] $message
} -result {1 0 {p1db_post: if_s3_mv is not a positive number: "1.2x"}}

test post-ifbw {the ifbw post script prints the figure} -body {
    lassign [run_post ifbw [case_log ifbw_middle]] code output message
    list $code [expr {abs([dict get [figures $output] bw_mhz] - 800.0 / 3) < 0.01}] $message
} -result {0 1 {}}

test post-ifbw-none {with no crossing the ifbw post prints 400 MHz and says it is a lower bound} -body {
    lassign [run_post ifbw [case_log ifbw_none]] code output message
    list $code [dict get [figures $output] bw_mhz] [string match {*bw_mhz is a lower bound*} $output]
} -result {0 400.0000 1}

test post-ifbw-missing {a missing value exits non-zero with no figure} -body {
    lassign [run_post ifbw [edited ifbw_middle {pin_s4_mv -}]] code output message
    list $code [dict size [figures $output]] $message
} -result {1 0 {ifbw_post: pin_s4_mv is missing from the log}}

test post-no-log {a run folder without run.log exits non-zero} -body {
    lassign [run_post ifbw {}] code output message
    list $code [dict size [figures $output]] [string match {ifbw_post: couldn't open*run.log*} $message]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
