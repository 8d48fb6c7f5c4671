# Isolation bench against the hand formula, with an offset planted between the RF gates
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches handrun.tcl]

set schematic [file join $root design gilbert_mixer gilbert_mixer.spice]
set bench [file join $root benches isolation.sp]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] isolation_hand.[pid]]
set planted_volts 5e-3

# netlist copy: offset on the RF gates, IF and Miller MIMs out, CMG held
# Devices are found by their nets, so the copy follows resizing. RB2 is the
# res_high_po between VBRF and GRF2, and hangs from VBRF through an ideal
# source; every MIM from IFP or IFN to VSS is dropped, and so are the Miller
# MIMs from CMG to IFP and IFN. With hold set, an ideal source keeps CMG at
# that voltage, so the common-mode loop cannot act on the line. With split
# set, GLP is held that far above VBLO and GLN as far below, the LO peak as
# a static op, because a DC level on LOP and LON would stop at the LO MIMs.
proc copy_netlist {source target volts {hold {}} {split {}}} {
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set planted 0
    set dropped 0
    set miller 0
    set ends 0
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
        if {[string match *CAP_MIM* $model] && [lsort [lrange $words 1 2]] in {{CMG IFP} {CMG IFN}}} {
            incr miller
            continue
        }
        if {[lindex $words 0] eq ".ENDS" && $hold ne ""} {
            lappend kept "Vhold CMG VSS $hold"
        }
        if {[lindex $words 0] eq ".ENDS" && $split ne ""} {
            lappend kept "Vsplit_p GLP VBLO $split" "Vsplit_n GLN VBLO [expr {-$split}]"
        }
        if {[lindex $words 0] eq ".ENDS"} {
            incr ends
        }
        lappend kept $line
    }
    if {$planted != 1 || $dropped < 2 || $miller != 2 || ("$hold$split" ne "" && $ends != 1)} {
        error "$source: found $planted resistors from VBRF to GRF2, $dropped IF MIMs and $miller Miller MIMs"
    }
    set channel [open $target w]
    puts $channel [join $kept \n]
    close $channel
}

# fet units of the copy, {instance {drain gate source} ...}
proc fet_units {netlist device} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set units {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string match -nocase *__$device [lindex $words 5]]} {
            lappend units [string tolower [lindex $words 0]] [string toupper [lrange $words 1 3]]
        }
    }
    return $units
}

# sense strings of the copy, IFP and IFN each to its list of instance lines
# Each string is followed from its IF node through res_high_po to CMS; the
# load from VDD is passed over.
proc sense_strings {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set resistors {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string toupper $line]]
        if {[string match X* [lindex $words 0]] && [string match *RES_HIGH_PO* [lindex $words 4]]} {
            lappend resistors [lrange $words 1 2] $line
        }
    }
    set strings {}
    foreach node {IFP IFN} {
        set at $node
        set chain {}
        while {$at ne "CMS"} {
            set next {}
            foreach {nets line} $resistors {
                if {$at in $nets && "VDD" ni $nets && $line ni $chain} {
                    lappend next [lindex $nets [expr {1 - [lsearch $nets $at]}]] $line
                }
            }
            if {[llength $next] != 2 || [llength $chain] > 16} {
                error "$netlist: no single res_high_po string from $node to CMS (at $at)"
            }
            lassign $next at line
            lappend chain $line
        }
        dict set strings $node $chain
    }
    return $strings
}

# operating point of the isolation bench's circuit, LO at its 0 V offset
# The bench's own elements are kept and its analysis is replaced by an op
# that echoes each fet unit's gm, gds, gmbs and id and the nodes we need. A
# copy of each sense string, outside the DUT with 1 mV across it, gives its
# resistance.
proc op_deck {bench target nfets pfets strings} {
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    foreach line $lines {
        if {![regexp -nocase {^\s*(\.tran|\.meas|\.control|\.endc|set\s)} $line]} {
            lappend kept $line
        }
    }

    # sense string probes
    lappend kept "Vsense_cms sense_CMS 0 0" "Vsense_vss sense_VSS 0 0"
    dict for {node chain} $strings {
        foreach line $chain {
            set words [regexp -all -inline {\S+} $line]
            foreach index {1 2 3} {
                lset words $index sense_[lindex $words $index]
            }
            lappend kept [join $words]
        }
        lappend kept "Vsense_$node sense_$node 0 1e-3"
    }
    set kept [join $kept \n]

    set control {.control "set num_threads=1" op}
    foreach {device units} [list nfet_01v8 $nfets pfet_01v8 $pfets] {
        foreach {unit nodes} $units {
            foreach quantity {gm gds gmbs id} {
                set name ${unit}_$quantity
                lappend control "let $name = @m.xdut.$unit.msky130_fd_pr__$device\[$quantity\]" "echo \"$name = \$&$name\""
            }
        }
    }
    foreach node {vdd ifp ifn xdut.sr1 xdut.sr2 xdut.cms xdut.cmg} {
        set name v_[string map {. _} $node]
        lappend control "let $name = v($node)" "echo \"$name = \$&$name\""
    }
    foreach node [dict keys $strings] {
        set name r_sense_[string tolower $node]
        lappend control "let $name = -1e-3/i(vsense_$node)" "echo \"$name = \$&$name\""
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

# source net shared by the fet units that match pattern
proc source_net {units pattern} {
    set nets {}
    foreach {unit nodes} $units {
        if {[string match $pattern $nodes] && [lindex $nodes 2] ni $nets} {
            lappend nets [lindex $nodes 2]
        }
    }
    if {[llength $nets] != 1} {
        error "fet units \"$pattern\" have sources {$nets}, not one"
    }
    return [lindex $nets 0]
}

# copy with CMG held at the op value of the free copy; returns the held op
proc held_copy {schematic bench copy volts conditions folder name} {
    copy_netlist $schematic $copy $volts
    set nfets [fet_units $copy nfet_01v8]
    set pfets [fet_units $copy pfet_01v8]
    foreach node {IFP IFN} {
        if {"$node CMG VDD" ni [dict values $pfets]} {
            error "$schematic: no pfet units from VDD into $node with gates on CMG"
        }
    }
    set strings [sense_strings $copy]
    set deck [file join $folder ${name}_op_deck.sp]
    op_deck $bench $deck $nfets $pfets $strings
    set free [handrun::run [handrun::assemble $deck $copy $conditions] $folder ${name}_free]
    copy_netlist $schematic $copy $volts [dict get $free v_xdut_cmg]
    return [handrun::run [handrun::assemble $deck $copy $conditions] $folder ${name}_held]
}

# op of the held copy with the LO gates split by the LO amplitude
proc switched_op {schematic bench copy volts hold split conditions folder name} {
    copy_netlist $schematic $copy $volts $hold $split
    set deck [file join $folder ${name}_op_deck.sp]
    op_deck $bench $deck [fet_units $copy nfet_01v8] [fet_units $copy pfet_01v8] [sense_strings $copy]
    return [handrun::run [handrun::assemble $deck $copy $conditions] $folder ${name}_switched]
}

# lo_if_db from the formula, with everything taken from the two ops
# Gm = gm/(1 + gm Rs) of each RF device, averaged over the two;
# R_out is the differential output resistance, IFP to IFN: the sum over the
# two nodes of R_D || (r_load/2) || r_cas || r_off || r_p || R_sense. R_D is
# the load over its own current, which is the quad's less the IF source's;
# r_p is 1/gds of the source units on that node, and R_sense is the string
# to CMS, a virtual ground for the difference. (The first version of this
# case averaged the two nodes, which is half the formula's R_out, and read
# 6.8 dB off the bench.)
# The quad terms and Gm come from the switched op. In the bench one quad
# device on each node is on, cascoded by the degenerated RF device, and the
# other is off for most of the LO cycle, so r_cas is the on device over what
# its source sees and r_off is 1/gds of the off device. The tail follows the
# LO's envelope, so the RF pair runs nearer its current at the LO peak than
# at the LO zero, and Gm is taken there as well.
proc formula_db {figures switched nfets pfets conditions volts} {
    set r_load [dict get $conditions params r_load]
    set v_lo [dict get $conditions params v_lo]

    # RF pair at the LO peak, and at the zero for the record
    foreach {key op} [list Gm $switched Gm_zero $figures] {
        set transconductance 0.0
        foreach side {1 2} {
            set gm [total $op $nfets "* GRF$side *" gm]
            set rs [expr {[dict get $op v_xdut_sr$side] / [total $op $nfets "* GRF$side *" id]}]
            set transconductance [expr {$transconductance + 0.5 * $gm / (1 + $gm * $rs)}]
        }
        dict set parts $key $transconductance
    }
    set transconductance [dict get $parts Gm]

    set vdd [dict get $figures v_vdd]
    set across [expr {([dict get $figures v_ifp] - [dict get $figures v_ifn]) / $r_load}]
    set output 0.0
    foreach {node sign} {IFP 1 IFN -1} {
        set v_node [dict get $figures v_[string tolower $node]]
        set r_sense [dict get $figures r_sense_[string tolower $node]]
        set sensed [expr {($v_node - [dict get $figures v_xdut_cms]) / $r_sense}]
        set source [total $figures $pfets "$node CMG *" id]
        set load_current [expr {[total $figures $nfets "$node *" id] - $source + $sign * $across + $sensed}]
        set rd [expr {($vdd - $v_node) / $load_current}]
        set rp [expr {1.0 / [total $figures $pfets "$node CMG *" gds]}]

        # degenerated RF device under the on device
        set tail [source_net $nfets "$node GLP *"]
        set rf "$tail GRF* *"
        set degeneration [source_net $nfets $rf]
        set rs [expr {[dict get $switched v_xdut_[string tolower $degeneration]] / [total $switched $nfets $rf id]}]
        set body [expr {[total $switched $nfets $rf gm] + [total $switched $nfets $rf gmbs]}]
        set r_rf [expr {(1 + $body * $rs) / [total $switched $nfets $rf gds] + $rs}]

        # The off device from the same tail takes a little of the source's
        # signal current, so its gm, gmbs and gds load the tail.
        set idle "* GLN $tail"
        set g_idle [expr {[total $switched $nfets $idle gm] + [total $switched $nfets $idle gmbs]
            + [total $switched $nfets $idle gds]}]
        set r_src [expr {1.0 / (1.0 / $r_rf + $g_idle)}]

        # on device cascoded, off device beside it
        set on "$node GLP $tail"
        set r_q [expr {1.0 / [total $switched $nfets $on gds]}]
        set gm_q [expr {[total $switched $nfets $on gm] + [total $switched $nfets $on gmbs]}]
        set r_cas [expr {$r_q + $r_src + $gm_q * $r_q * $r_src}]
        set r_off [expr {1.0 / [total $switched $nfets "$node GLN *" gds]}]

        set output [expr {$output + 1.0 / (1.0 / $rd + 2.0 / $r_load + 1.0 / $r_cas + 1.0 / $r_off
            + 1.0 / $rp + 1.0 / $r_sense)}]
        dict set parts rd_$node $rd
        dict set parts rcas_$node $r_cas
        dict set parts roff_$node $r_off
        dict set parts rsrc_$node $r_src
        dict set parts rp_$node $rp
        dict set parts rs_$node $r_sense
    }
    set line [expr {2 / acos(-1) * $transconductance * $volts * $output}]
    dict set parts R_out $output
    dict set parts line_mv [expr {1e3 * $line}]
    dict set parts db [expr {20 * log10(2 * $v_lo / $line)}]
    return $parts
}

file mkdir $scratch
set conditions [handrun::corner tt]

test isolation_hand-formula {5 mV between the RF gates, no IF pole, CMG held: the bench reads the formula within 1 dB} -body {
    set copy [file join $scratch planted.spice]
    set op [held_copy $schematic $bench $copy $planted_volts $conditions $scratch planted]
    set read [handrun::run [handrun::assemble $bench $copy $conditions] $scratch isolation]
    set peak [switched_op $schematic $bench [file join $scratch switched.spice] $planted_volts \
        [dict get $op v_xdut_cmg] [dict get $conditions params v_lo] $conditions $scratch planted]
    set hand [formula_db $op $peak [fet_units $copy nfet_01v8] [fet_units $copy pfet_01v8] $conditions $planted_volts]
    set bench_db [dict get $read lo_if_db]
    puts [format "bench %.2f dB (line %.3f mV), formula %.2f dB (line %.3f mV):\
        Gm %.3f mS (%.3f at LO zero), R_out %.1f ohm, R_D %.1f/%.1f ohm, r_cas %.0f/%.0f ohm,\
        r_off %.3g/%.3g ohm, r_p %.0f/%.0f ohm, R_sense %.0f/%.0f ohm, CMG held at %.4f V" \
        $bench_db [dict get $read if_lo_mv] [dict get $hand db] [dict get $hand line_mv] \
        [expr {1e3 * [dict get $hand Gm]}] [expr {1e3 * [dict get $hand Gm_zero]}] \
        [dict get $hand R_out] [dict get $hand rd_IFP] [dict get $hand rd_IFN] \
        [dict get $hand rcas_IFP] [dict get $hand rcas_IFN] [dict get $hand roff_IFP] \
        [dict get $hand roff_IFN] [dict get $hand rp_IFP] [dict get $hand rp_IFN] \
        [dict get $hand rs_IFP] [dict get $hand rs_IFN] [dict get $op v_xdut_cmg]]
    expr {abs($bench_db - [dict get $hand db]) <= 1.0}
} -result 1

test isolation_hand-clean {the same copy with no offset leaves no line at f_lo} -body {
    set copy [file join $scratch clean.spice]
    held_copy $schematic $bench $copy 0 $conditions $scratch clean
    set read [handrun::run [handrun::assemble $bench $copy $conditions] $scratch clean]
    puts [format "clean copy: lo_if_db %.2f" [dict get $read lo_if_db]]
    expr {[dict get $read lo_if_db] > 100}
} -result 1

file delete -force $scratch
cleanupTests
