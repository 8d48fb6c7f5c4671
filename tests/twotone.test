# Two-tone bench: the post script's parsing, and the deck with its post script on an ideal mixer
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches handrun.tcl]
source [file join $root benches twotone_post.tcl]

set post [file join $root benches twotone_post.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twotone.[pid]]
file mkdir $scratch

# tones of a schematic run at tt, mV
set sample {
    pin1_a_mv 5.6106 pin2_a_mv 5.6106 fund1_a_mv 8.7239 fund2_a_mv 8.7191
    im3low_a_mv 3.1058e-04 im3high_a_mv 3.1064e-04
    pin1_b_mv 9.9773 pin2_b_mv 9.9773 fund1_b_mv 15.510 fund2_b_mv 15.502
    im3low_b_mv 1.7482e-03 im3high_b_mv 1.7445e-03
}

# a log in ngspice's layout, with changed tones ("-" drops a line) and extra lines
proc sample_log {{changes {}} {extra {}}} {
    global sample
    set lines {{  Measurements for Transient Analysis} {}}
    foreach {name from to} {
        pin1_a_cos 2.00000e-07 1.20000e-06 pin1_a_sin 2.00000e-07 1.20000e-06
        fund1_b_cos 1.40000e-06 2.40000e-06 fund1_b_sin 1.40000e-06 2.40000e-06
    } {
        lappend lines [format "%-20s=   %s from=  %s to=  %s" $name -3.02020e-11 $from $to]
    }
    dict for {name value} [dict merge $sample $changes] {
        if {$value ne "-"} {
            lappend lines [format "%-20s=  %s" $name $value]
        }
    }
    lappend lines {*}$extra {} {Total elapsed time (seconds) = 40.110}
    join $lines \n
}

# the post script on a log, as signoff runs it: {exit code, stdout, stderr}
proc run_post {log} {
    global post scratch env
    set folder [file join $scratch post]
    file delete -force $folder
    file mkdir $folder
    if {$log ne ""} {
        set channel [open [file join $folder run.log] w]
        puts $channel $log
        close $channel
    }
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] $post 2> [file join $folder stderr]} output]
    unset env(SIGNOFF_DIR)
    set channel [open [file join $folder stderr]]
    set message [string trim [read $channel]]
    close $channel
    list $code $output $message
}

# the figure lines of the post's output
proc figures {output} {
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

# reading the log
test tones-complete {every tone of both levels is read} -body {
    set tones [twotone::tones [sample_log]]
    list [dict keys $tones] [dict get $tones a im3high] [dict get $tones b fund2]
} -result {{a b} 0.00031064 15.502}

test tones-missing {a log missing one tone fails} -body {
    twotone::tones [sample_log {im3high_b_mv -}]
} -returnCodes error -result {tone im3high_b_mv is missing from the log}

test tones-garbled {a garbled number fails} -body {
    twotone::tones [sample_log {fund1_a_mv 8.72.39}]
} -returnCodes error -result {tone fund1_a_mv is not a positive number: "8.72.39"}

test tones-nan {a nan amplitude fails} -body {
    twotone::tones [sample_log {pin2_b_mv nan}]
} -returnCodes error -result {tone pin2_b_mv is not a positive number: "nan"}

test tones-zero {a zero amplitude fails} -body {
    twotone::tones [sample_log {im3low_a_mv 0.00000e+00}]
} -returnCodes error -result {tone im3low_a_mv is not a positive number: "0.00000e+00"}

test tones-tiny {the least positive amplitude is read} -body {
    dict get [twotone::tones [sample_log {im3low_a_mv 1.0e-300}]] a im3low
} -result 1e-300

test tones-twice {a tone printed twice fails} -body {
    twotone::tones [sample_log {} {{fund2_a_mv          =  8.71910e+00}}]
} -returnCodes error -result {tone fund2_a_mv is printed twice}

test tones-error {an ngspice error line fails} -body {
    twotone::tones [sample_log {} {{Error: no such vector as dft_fund1_a_cos.}}]
} -returnCodes error -match glob -result {ngspice reported: Error: no such vector*}

test tones-failed-measure {a failed measure fails} -body {
    twotone::tones [sample_log {} {{ .meas tran fund1_a_cos integ v(dft_fund1_a_cos) from=2e-07 to=1.2e-06 failed!}}]
} -returnCodes error -match glob -result {ngspice reported: *failed!}

test tones-timestep {a time step failure fails} -body {
    twotone::tones [sample_log {} {{doAnalyses: TRAN:  Timestep too small; time = 3.1e-07, timestep = 1.25e-22: trouble with node "xa.qs1"}}]
} -returnCodes error -match glob -result {ngspice reported: doAnalyses*}

test tones-window-nan {an integral whose window lies past the run fails} -body {
    twotone::tones [sample_log {} {{im3low_b_cos        =   0.00000e+00 from=  nan to=  2.40000e-06}}]
} -returnCodes error -result {the DFT integrals of level b span 2 windows, not one}

test tones-window-none {a log without the integrals fails} -body {
    twotone::tones [join [lmap line [split [sample_log] \n] {
        if {[string match *from=* $line]} continue
        set line
    }] \n]
} -returnCodes error -result {the DFT integrals of level a span 0 windows, not one}

test tones-window-length {windows of unequal length fail} -body {
    set log [string map {"to=  2.40000e-06" "to=  2.40100e-06"} [sample_log]]
    twotone::tones $log
} -returnCodes error -result {the DFT window of level b is 1.001e-6 s long, not 1e-6 s}

test tones-window-inside {windows within the tolerance of the printed digits are read} -body {
    set log [string map {"to=  2.40000e-06" "to=  2.40001e-06"} [sample_log]]
    dict size [twotone::tones $log]
} -result 2

# powers and the worst tones
test dbm-30 {10 mV peak is -30 dBm at 50 ohm} -body {
    format %.6f [twotone::dbm 10.0]
} -result -30.000000

test dbm-0 {316.23 mV peak is 0 dBm at 50 ohm} -body {
    format %.4f [twotone::dbm 316.22777]
} -result 0.0000

test levels-pin {the pin power is the mean of the two tones in dBm} -body {
    set powers [twotone::levels [twotone::tones [sample_log {pin1_a_mv 10.0 pin2_a_mv 20.0}]]]
    format %.4f [lindex [dict get $powers pin] 0]
} -result [format %.4f [expr {(-30.0 + 20*log10(20.0) - 50) / 2}]]

foreach {name changes} {
    fund1 {fund1_b_mv 15.0 fund2_b_mv 15.9}
    fund2 {fund1_b_mv 15.9 fund2_b_mv 15.0}
} {
    test levels-weaker-$name "the weaker fundamental is taken when $name holds it" -body {
        set powers [twotone::levels [twotone::tones [sample_log $changes]]]
        format %.4f [lindex [dict get $powers fund] 1]
    } -result [format %.4f [twotone::dbm 15.0]]
}

foreach {name changes} {
    im3low {im3low_a_mv 4.0e-04 im3high_a_mv 3.0e-04}
    im3high {im3low_a_mv 3.0e-04 im3high_a_mv 4.0e-04}
} {
    test levels-stronger-$name "the stronger IM3 sideband is taken when $name holds it" -body {
        set powers [twotone::levels [twotone::tones [sample_log $changes]]]
        format %.4f [lindex [dict get $powers im3] 0]
    } -result [format %.4f [twotone::dbm 4.0e-04]]
}

# jarsize::ip3's answer
set answer {
    iip3 9.4624 oip3 13.2916 level 0 slope_fund 0.9996 slope_im3 2.9904 crossing 9.67
    per_level {{pin -35.0198 iip3 9.4624 oip3 13.2916} {pin -30.0198 iip3 9.4854 oip3 13.3127}}
}
set powers {pin {-35.0198 -30.0198} fund {-31.1906 -26.1925} im3 {-120.1549 -105.2029}}

test report-figures {the figures signoff reads} -body {
    figures [twotone::report $powers $answer]
} -result {pin_a_dbm -35.0198 fund_a_dbm -31.1906 im3_a_dbm -120.1549 iip3_a_dbm 9.4624 oip3_a_dbm 13.2916 pin_b_dbm -30.0198 fund_b_dbm -26.1925 im3_b_dbm -105.2029 iip3_b_dbm 9.4854 oip3_b_dbm 13.3127 iip3_dbm 9.4624 oip3_dbm 13.2916 slope_fund 0.9996 slope_im3 2.9904}

test report-missing {an answer without a slope fails} -body {
    twotone::report $powers [dict remove $answer slope_im3]
} -returnCodes error -result {jarsize::ip3 gave no slope_im3}

test report-garbled {a garbled intercept fails} -body {
    twotone::report $powers [dict replace $answer iip3 9.46x]
} -returnCodes error -result {jarsize::ip3 gave iip3 "9.46x"}

test report-levels {an answer with one level for two fails} -body {
    twotone::report $powers [dict replace $answer per_level [lrange [dict get $answer per_level] 0 0]]
} -returnCodes error -result {jarsize::ip3 gave 1 levels for 2}

# the post script as a process
test post-missing-tone {a missing tone exits non-zero with no figure} -body {
    lassign [run_post [sample_log {pin1_b_mv -}]] code output message
    list $code [dict size [figures $output]] $message
} -result {1 0 {twotone_post: tone pin1_b_mv is missing from the log}}

test post-no-log {a run folder without run.log exits non-zero} -body {
    lassign [run_post {}] code output message
    list $code [dict size [figures $output]] [string match {twotone_post: couldn't open*run.log*} $message]
} -result {1 0 1}

test post-refused {IM3 above the fundamental is refused by jarsize::ip3, with no figure} -body {
    lassign [run_post [sample_log {im3low_a_mv 9.0}]] code output message
    list $code [dict size [figures $output]] [string match {twotone_post: jarsize::ip3*refused*} $message]
} -result {1 0 1}

# the deck and the post script on the ideal mixer
# IIP3 is 1 V peak (+10 dBm) and OIP3 - IIP3 is 20 log(k1/2) = 6.02 dB.
set k1 4.0
set k3 [expr {-16.0 / 3}]
set ideal [file join $scratch ideal]
set deck [handrun::assemble [file join $root benches twotone.sp] \
    [file join $root tests cases ideal_mixer.spice] [handrun::corner tt]]
set ideal_error [catch {handrun::run $deck $ideal twotone} ideal_tones]
if {!$ideal_error} {
    file copy -force [file join $ideal twotone.log] [file join $ideal run.log]
}

# hand value of a tone in dB against its deck value, for pin amplitude a (mV)
proc hand_error {tone a measured} {
    global k1 k3
    set volts [expr {$a / 1e3}]
    switch -- $tone {
        fund { set hand [expr {($k1 * $volts + 9.0 / 4 * $k3 * $volts ** 3) / 2 * 1e3}] }
        im3 { set hand [expr {3.0 / 4 * abs($k3) * $volts ** 3 / 2 * 1e3}] }
    }
    expr {20 * log10($measured / $hand)}
}

test ideal-tones {each IF tone of the ideal mixer within 0.1 dB of the hand value} -body {
    if {$ideal_error} {
        error $ideal_tones
    }
    set off {}
    foreach level {a b} {
        set a [expr {sqrt([dict get $ideal_tones pin1_${level}_mv] * [dict get $ideal_tones pin2_${level}_mv])}]
        foreach {name tone} {fund1 fund fund2 fund im3low im3 im3high im3} {
            set error [hand_error $tone $a [dict get $ideal_tones ${name}_${level}_mv]]
            if {abs($error) > 0.1} {
                lappend off [format "%s_%s %+.3f dB" $name $level $error]
            }
        }
    }
    set off
} -result {}

test ideal-intercepts {deck and post script give IIP3 +10 dBm and OIP3 - IIP3 = 20 log(k1/2), within 0.1 dB} -body {
    if {$ideal_error} {
        error $ideal_tones
    }
    set env(SIGNOFF_DIR) $ideal
    set code [catch {exec [info nameofexecutable] $post 2>@1} output]
    unset env(SIGNOFF_DIR)
    if {$code} {
        error $output
    }
    set found [figures $output]
    set iip3 [dict get $found iip3_dbm]
    set gain [expr {[dict get $found oip3_dbm] - $iip3}]
    list [expr {abs($iip3 - 10.0) <= 0.1}] [expr {abs($gain - 20 * log10($k1 / 2)) <= 0.1}] \
        [format "%.3f %.3f" $iip3 $gain]
} -match glob -result {1 1 *}

file delete -force $scratch
cleanupTests
