# Op bench on the schematic at the two corner crossings, with ngspice directly.
# usage: tclsh benches/crossings.tcl ?locked|typ? ?netlist?
# "locked" (the default) keeps each process's passives as in its locked
# corner (ss with high, ff with low); "typ" runs the kit's own sections.

source [file join [file dirname [file normalize [info script]]] handrun.tcl]

set passives [expr {[llength $argv] > 0 ? [lindex $argv 0] : "locked"}]
set netlist [file join $handrun::root design gilbert_mixer gilbert_mixer.spice]
if {[llength $argv] > 1} {
    set netlist [file normalize [lindex $argv 1]]
}
if {$passives ni {locked typ}} {
    puts stderr "passives are locked or typ, not $passives"
    exit 2
}
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] crossings.[pid]]

set shown {idd_ma vg_rf1_v vg_rf2_v i_loads_ma vbrf_v vblo_v vqs1_v vifp_v
           i_ref_ua i_rep_ua i_load_p_ma i_load_n_ma i_core_ma i_sources_ma v_if_cm v_quad_ds vcmg_v}

set failed 0
foreach name {ss_cold ff_hot} {
    set conditions [handrun::crossing $name]
    if {$passives eq "typ"} {
        dict set conditions res typ
        dict set conditions cap typ
    }
    set text [handrun::assemble [file join $handrun::root benches op.sp] $netlist $conditions]
    set started [clock milliseconds]
    if {[catch {handrun::run $text $folder $name} figures]} {
        puts "$name: $figures"
        incr failed
        continue
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "$name ([dict get $conditions process], [dict get $conditions temp] C,\
          [dict get $conditions vdd] V, res [dict get $conditions res]), $seconds s"
    foreach key $shown {
        puts [format "  %-12s %.5g" $key [dict get $figures $key]]
    }
}
puts "runs in $folder"
exit [expr {$failed > 0}]
