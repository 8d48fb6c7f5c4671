# The tool's S2D gain at the three corners with a chosen output node and
# extra source resistance, for comparison with the extracted chain
# usage: tclsh benches/s2d_parasitics.tcl ?NODE_F SOURCE_OHM ...?
# Each pair is a node capacitance in farads and a resistance in ohms between
# each side's sources and strips, in the gain only (not in the DC point),
# which take the place of rules s2d_node_cap and s2d_source_res. Run from
# the project's root after make gmid.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root jarsize]
package require jarsize
cd $root

set pairs [expr {[llength $argv] ? $argv : {150e-15 0 92e-15 0 92e-15 59 0 0}}]
if {[llength $pairs] % 2} {
    puts stderr "s2d_parasitics: give node capacitance and source resistance in pairs"
    exit 1
}
foreach value $pairs {
    if {![string is double -strict $value] || $value < 0} {
        puts stderr "s2d_parasitics: \"$value\" is not a capacitance or resistance"
        exit 1
    }
}

set design [jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 1.8 -gain 8 -iip3 2 -emit 0 -quiet 1]

# The rules are set after the sizing, so the sizing is the committed one.
puts [format "%-12s %-12s %-10s %-10s %-10s" node_fF source_ohm tt_db ss_hot_db ff_cold_db]
foreach {node source} $pairs {
    dict set jarsize::mixer::rules s2d_node_cap $node
    dict set jarsize::mixer::rules s2d_source_res $source
    set row [list [format %.0f [expr {$node * 1e15}]] [format %.0f $source]]
    foreach corner {tt ss_hot ff_cold} {
        set predicted [jarsize::mixer::predict $design $corner]
        lappend row [format %.2f [expr {20.0 * log10([dict get $predicted s2d gain])}]]
    }
    puts [format "%-12s %-12s %-10s %-10s %-10s" {*}$row]
}
