# Isolation bench against the hand formula, with an offset planted between the RF gates
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches handrun.tcl]

set schematic [file join $root design gilbert_mixer gilbert_mixer.spice]
set bench [file join $root benches isolation.sp]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] isolation_hand.[pid]]
set planted_volts 5e-3

# netlist copy: offset on the RF gates, IF MIMs out
# Devices are found by their nets, so the copy follows resizing. RB2 is the
# res_high_po between VBRF and GRF2, and hangs from VBRF through an ideal
# source; every MIM from IFP or IFN to VSS is dropped.
proc copy_netlist {source target volts} {
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set planted 0
    set dropped 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string toupper $line]]
        set model [lsearch -inline -glob $words SKY130_FD_PR__*]
        if {[string match X* [lindex $words 0]] && [string match *RES_HIGH_PO* $model]
                && [lsort [lrange $words 1 2]] eq {GRF2 VBRF}} {
            if {$volts != 0} {
                lappend kept [regsub -nocase {(\s)VBRF(\s)} $line {\1VBRF_PLANT\2}] "Vplant VBRF_PLANT VBRF $volts"
            } else {
                lappend kept $line
            }
            incr planted
            continue
        }
        if {[string match *CAP_MIM* $model] && [lindex $words 1] in {IFP IFN} && [lindex $words 2] eq "VSS"} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    if {$planted != 1 || $dropped < 2} {
        error "$source: found $planted resistors from VBRF to GRF2 and $dropped IF MIMs"
    }
    set channel [open $target w]
    puts $channel [join $kept \n]
    close $channel
}

# nfet units of the copy, {instance {drain gate source} ...}
proc nfet_units {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set units {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string match -nocase *__nfet_01v8 [lindex $words 5]]} {
            lappend units [string tolower [lindex $words 0]] [string toupper [lrange $words 1 3]]
        }
    }
    return $units
}

# operating point of the isolation bench's circuit, LO at its 0 V offset
# The bench's own elements are kept and its analysis is replaced by an op
# that echoes each nfet unit's gm, gds and id and the nodes we need.
proc op_deck {bench target units} {
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    foreach line $lines {
        if {![regexp -nocase {^\s*(\.tran|\.meas|\.control|\.endc|set\s)} $line]} {
            lappend kept $line
        }
    }
    set kept [join $kept \n]
    set control {.control "set num_threads=1" op}
    foreach {unit nodes} $units {
        foreach quantity {gm gds id} {
            set name ${unit}_$quantity
            lappend control "let $name = @m.xdut.$unit.msky130_fd_pr__nfet_01v8\[$quantity\]" "echo \"$name = \$&$name\""
        }
    }
    foreach node {vdd ifp ifn xdut.sr1 xdut.sr2} {
        set name v_[string map {. _} $node]
        lappend control "let $name = v($node)" "echo \"$name = \$&$name\""
    }
    lappend control .endc
    set channel [open $target w]
    puts $channel "$kept\n[join $control \n]"
    close $channel
}

proc total {figures units pattern quantity} {
    set sum 0.0
    foreach {unit nodes} $units {
        if {[string match $pattern $nodes]} {
            set sum [expr {$sum + [dict get $figures ${unit}_$quantity]}]
        }
    }
    return $sum
}

# lo_if_db from the formula, with everything taken from the op
# Gm = gm/(1 + gm Rs) of each RF device, averaged over the two;
# R_out is the differential output resistance, IFP to IFN: the sum over the
# two nodes of R_D || (r_load/2) || r_o, with r_o = 1/gds of the quad units
# on that node. (The first version of this case averaged the two nodes,
# which is half the formula's R_out, and read 6.8 dB off the bench.)
proc formula_db {figures units conditions volts} {
    set r_load [dict get $conditions params r_load]
    set v_lo [dict get $conditions params v_lo]
    set transconductance 0.0
    foreach side {1 2} {
        set gm [total $figures $units "* GRF$side *" gm]
        set rs [expr {[dict get $figures v_xdut_sr$side] / [total $figures $units "* GRF$side *" id]}]
        set transconductance [expr {$transconductance + 0.5 * $gm / (1 + $gm * $rs)}]
    }
    set vdd [dict get $figures v_vdd]
    set across [expr {([dict get $figures v_ifp] - [dict get $figures v_ifn]) / $r_load}]
    set output 0.0
    foreach {node sign} {IFP 1 IFN -1} {
        set load_current [expr {[total $figures $units "$node *" id] + $sign * $across}]
        set rd [expr {($vdd - [dict get $figures v_[string tolower $node]]) / $load_current}]
        set ro [expr {1.0 / [total $figures $units "$node *" gds]}]
        set output [expr {$output + 1.0 / (1.0 / $rd + 2.0 / $r_load + 1.0 / $ro)}]
        dict set parts rd_$node $rd
        dict set parts ro_$node $ro
    }
    set line [expr {2 / acos(-1) * $transconductance * $volts * $output}]
    dict set parts Gm $transconductance
    dict set parts R_out $output
    dict set parts line_mv [expr {1e3 * $line}]
    dict set parts db [expr {20 * log10(2 * $v_lo / $line)}]
    return $parts
}

file mkdir $scratch
set conditions [handrun::corner tt]

test isolation_hand-formula {5 mV between the RF gates, no IF pole: the bench reads the formula within 1 dB} -body {
    set copy [file join $scratch planted.spice]
    copy_netlist $schematic $copy $planted_volts
    set units [nfet_units $copy]
    op_deck $bench [file join $scratch op.sp] $units
    set op [handrun::run [handrun::assemble [file join $scratch op.sp] $copy $conditions] $scratch op]
    set read [handrun::run [handrun::assemble $bench $copy $conditions] $scratch isolation]
    set hand [formula_db $op $units $conditions $planted_volts]
    set bench_db [dict get $read lo_if_db]
    puts [format "bench %.2f dB (line %.3f mV), formula %.2f dB (line %.3f mV):\
        Gm %.3f mS, R_out %.1f ohm, R_D %.1f/%.1f ohm, r_o %.0f/%.0f ohm" \
        $bench_db [dict get $read if_lo_mv] [dict get $hand db] [dict get $hand line_mv] \
        [expr {1e3 * [dict get $hand Gm]}] [dict get $hand R_out] [dict get $hand rd_IFP] \
        [dict get $hand rd_IFN] [dict get $hand ro_IFP] [dict get $hand ro_IFN]]
    expr {abs($bench_db - [dict get $hand db]) <= 1.0}
} -result 1

test isolation_hand-clean {the same copy with no offset leaves no line at f_lo} -body {
    set copy [file join $scratch clean.spice]
    copy_netlist $schematic $copy 0
    set read [handrun::run [handrun::assemble $bench $copy $conditions] $scratch clean]
    expr {[dict get $read lo_if_db] > 100}
} -result 1

file delete -force $scratch
cleanupTests
