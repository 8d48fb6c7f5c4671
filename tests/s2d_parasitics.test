# S2D parasitics study: its figures against the tool's own prediction, and its refusals
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root jarsize]
package require jarsize
cd $root

proc study {args} {
    set status 0
    if {[catch {exec tclsh [file join $::root benches s2d_parasitics.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# rows as {node source tt ss_hot ff_cold}
proc rows {output} {
    lmap line [lrange [split [string trim $output] \n] 1 end] {regexp -all -inline {\S+} $line}
}

# one run for every figure below
lassign [study [jarsize::mixer::rule s2d_node_cap] [jarsize::mixer::rule s2d_source_res] 0 0 92e-15 59 92e-15 0 150e-15 0] status output
set table [rows $output]

test parasitics-committed {the rules' node and source resistance give the tool's own S2D gain} -body {
    set design [jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 1.8 -gain 8 -iip3 2 -emit 0 -quiet 1]
    set off {}
    foreach corner {tt ss_hot ff_cold} value [lrange [lindex $table 0] 2 end] {
        set own [expr {20.0 * log10([dict get [dict get $design predicted $corner] s2d gain])}]
        if {abs($own - $value) > 0.006} { lappend off "$corner $value against [format %.3f $own]" }
    }
    list $status $off
} -result {0 {}}

test parasitics-hand {with no node and no added resistance, tt is the schematic's 6.21 dB within 0.5 dB} -body {
    list $status [expr {abs([lindex $table 1 2] - 6.21) < 0.5}]
} -result {0 1}

test parasitics-sense {more source resistance or node capacitance gives less gain} -body {
    lassign [lrange $table 2 4] high_rs low_rs big_node
    list [expr {[lindex $high_rs 2] < [lindex $low_rs 2]}] [expr {[lindex $big_node 2] < [lindex $low_rs 2]}]
} -result {1 1}

test parasitics-odd {an unpaired value is refused} -body {
    study 92e-15
} -result {1 {s2d_parasitics: give node capacitance and source resistance in pairs}}

test parasitics-garbled {a garbled value is refused} -body {
    study 92fF 59
} -result {1 {s2d_parasitics: "92fF" is not a capacitance or resistance}}

test parasitics-negative {a negative resistance is refused} -body {
    study 92e-15 -59
} -result {1 {s2d_parasitics: "-59" is not a capacitance or resistance}}

cleanupTests
