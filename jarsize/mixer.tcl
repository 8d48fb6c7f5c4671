# Gilbert mixer: sizing from the gm/ID tables, corner checks and emitted views
namespace eval jarsize::mixer {
    namespace export gilbert
    namespace ensemble create

    variable cell gilbert_mixer
    variable ports {VDD VSS RF LOP LON IFP IFN IFO}

    # design rules
    variable rules {
        unit_width      5.0
        rf_length       0.15
        rf_overdrive    0.25
        quad_overdrive  0.15
        gm_rs_min       0.20
        gm_rs_steps     {0.0 0.05 0.6}
        rf_vds          0.40
        quad_vds        0.30
        margin          0.10
        quad_margin     0.10
        rf_margin       0.10
        lo_margin       0.05
        ref_current     25e-6
        ref_range       {20e-6 30e-6}
        ref_ratio       4
        nref            {4.0 1.0}
        pref            {8.0 1.0}
        startup_n       {0.42 1.0}
        startup_sink    {1.0 1.0}
        startup_pull    {0.42 8.0}
        bias_resistor   11e3
        divider_current 30e-6
        strip_max       15.0
        mim_max         28.0
        decouple        0.2e-12
        s2d_gain_db     4.0
        lo_loss_db      1.5
        lo_phases       4
        s2d_iip3_margin 6.0
        p1db_backoff    9.64
        if_pole         180e6
        bw_min          110e6
        lo_attenuation  6.0
        quad_ratio      1.3
        current_limit   3.9e-3
        core_plan       1.3e-3
        gain_margin     1.0
        drain_cap       1.0e-15
        r_load          1000.0
        v_lo            0.3
        pin_p1          -10.0
        pin_twotone     -30.0
        rf_rcoupling    17.0
        lo_rcoupling    10.0
        search          {0.60e-3 1.60e-3 0.05e-3}
        cm_fraction     0.60
        load_share      0.35
        source_width    10.0
        source_length   0.5
        source_level    7.0
        amp_pair        {4.0 1.0}
        amp_load        {4.0 1.0}
        amp_units       1
        sense_ohms      30e3
        cm_divider_current 20e-6
        cm_ugf          10e6
        cm_phase        65.0
        s2d_current     0.90e-3
        s2d_overdrive   0.20
        s2d_gm_rs       {0.20 0.05 1.0}
        s2d_margin      0.10
        s2d_node_cap    150e-15
        d2s_current     0.17e-3
        d2s_level       12.0
        d2s_load_level  5.0
        d2s_load_length 0.5
    }
}

proc jarsize::mixer::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# dBm at 50 ohm to peak volts at the pin
proc jarsize::mixer::peak {dbm} {
    return [expr {sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

proc jarsize::mixer::parallel {args} {
    set sum 0.0
    foreach value $args {
        set sum [expr {$sum + 1.0 / $value}]
    }
    return [expr {1.0 / $sum}]
}

proc jarsize::mixer::db {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

# voltage gain of the planned S2D stage
proc jarsize::mixer::s2d_gain {} {
    return [expr {pow(10.0, [rule s2d_gain_db] / 20.0)}]
}

# Refusals. Each returns "" when the point passes, or the reason.

proc jarsize::mixer::check_gate {corner available needed} {
    if {$available < $needed} {
        return [format "%s: RF gate needs %.3f V but the replica mirror can give %.3f V" \
            $corner $needed $available]
    }
    return ""
}

proc jarsize::mixer::check_saturation {corner device vds vdsat margin} {
    if {$vds - $vdsat < $margin - 1e-9} {
        return [format "%s: %s has VDS %.3f V and VDSAT %.3f V, a margin of %.3f V under %.3f V" \
            $corner $device $vds $vdsat [expr {$vds - $vdsat}] $margin]
    }
    return ""
}

proc jarsize::mixer::check_quad {corner dc signal ratio} {
    if {$dc < $ratio * $signal * (1.0 - 1e-9)} {
        return [format "%s: quad pair carries %.3f mA DC, under %.2f times the %.3f mA signal peak" \
            $corner [expr {$dc * 1e3}] $ratio [expr {$signal * 1e3}]]
    }
    return ""
}

# parts: the stages' own currents, named in the reason
proc jarsize::mixer::check_current {corner total limit {parts {}}} {
    if {$total > $limit * (1.0 + 1e-9)} {
        set reason [format "%s: supply current %.3f mA is over %.2f mA" \
            $corner [expr {$total * 1e3}] [expr {$limit * 1e3}]]
        if {$parts ne ""} {
            append reason " (" [join [lmap {name current} $parts {format "%s %.3f mA" $name [expr {$current * 1e3}]}] ", "] ")"
        }
        return $reason
    }
    return ""
}

proc jarsize::mixer::check_s2d_iip3 {corner iip3 need} {
    if {$iip3 < $need - 1e-9} {
        return [format "%s: S2D pair MI1/MI2 has its own IIP3 at %.2f dBm, under %.2f dBm" $corner $iip3 $need]
    }
    return ""
}

proc jarsize::mixer::check_pole {corner pole lo_frequency bw_min attenuation} {
    set loss [expr {10.0 * log10(1.0 + pow($lo_frequency / $pole, 2))}]
    if {$pole < $bw_min} {
        return [format "%s: IF pole %.0f MHz is under %.0f MHz" $corner [expr {$pole / 1e6}] [expr {$bw_min / 1e6}]]
    }
    if {$loss < $attenuation} {
        return [format "%s: IF pole %.0f MHz takes only %.1f dB off the LO line" $corner [expr {$pole / 1e6}] $loss]
    }
    return ""
}

proc jarsize::mixer::check_sources {corner source load} {
    if {$source <= 0.0} {
        return [format "%s: the loads alone carry %.3f mA, so the common-mode loop's sources have nothing to set" \
            $corner [expr {$load * 1e3}]]
    }
    return ""
}

proc jarsize::mixer::check_phase {corner phase minimum} {
    if {$phase < $minimum - 1e-9} {
        return [format "%s: common-mode loop phase margin %.1f degrees is under %.0f" $corner $phase $minimum]
    }
    return ""
}

proc jarsize::mixer::check_degeneration {gm rs minimum} {
    if {$gm * $rs < $minimum - 1e-9} {
        return [format "degeneration gm Rs = %.3f is under %.2f" [expr {$gm * $rs}] $minimum]
    }
    return ""
}

# Size the mixer for one RF device current at tt and one degeneration,
# given as gm Rs.
proc jarsize::mixer::size {params current gm_rs} {
    set unit [rule unit_width]
    set length [rule rf_length]
    set design [dict create params $params target_current $current gm_rs $gm_rs]

    # square-law start
    lassign [jarsize::corners::mos tt nshort] k
    set vov [rule rf_overdrive]
    dict set design square_width [expr {2.0 * $current * $length / ($k * pow($vov, 2))}]

    # gm/ID correction: the kit's device at the same current and inversion level
    set level [expr {2.0 / $vov}]
    set width [LevelWidth $length $current $level [rule rf_vds]]
    set units [expr {max(2, 2 * int(ceil($width / $unit / 2.0 - 1e-9)))}]
    set wrf [expr {$units * $unit}]
    set vgs [jarsize::mos::vgs nfet_01v8 tt $length $wrf $current [rule rf_vds] 0.0]
    set gm [expr {$current * [dict get [jarsize::mos::at nfet_01v8 tt $length $vgs [rule rf_vds] 0.0] gm_id]}]

    # degeneration: S strips a side and a replica of q strips in series,
    # with N = q S units, so the replica carries exactly 1/N of a device;
    # S and N are even for the common-centroid patterns
    if {$gm_rs > 0.0} {
        set rs [expr {$gm_rs / $gm}]
        set shortest [jarsize::corners::resistance res_high_po_5p73 0.5 tt]
        set strips [expr {2 * int(ceil($shortest / $rs / 2.0))}]
        set units [expr {$strips * int(ceil(double($units) / $strips))}]
        set strip_length [jarsize::corners::resistor_length res_high_po_5p73 [expr {$strips * $rs}]]
        dict set design strips $strips
        dict set design replica_strips [expr {$units / $strips}]
        dict set design strip_length [expr {round($strip_length * 100.0) / 100.0}]
    } else {
        dict set design strips 0
        dict set design replica_strips 0
        dict set design strip_length 0.0
    }
    dict set design rf_units $units
    set wrf [expr {$units * $unit}]

    # The replica mirror ratio sets the current in steps of one reference
    # current a unit, and the reference moves inside its range to close
    # the gap.
    lassign [rule ref_range] ref_low ref_high
    set mirror [expr {max(1, int(round($current / ($units * [rule ref_current]))))}]
    set ref [expr {min($ref_high, max($ref_low, $current / ($units * $mirror)))}]
    dict set design mirror $mirror
    dict set design ref_current $ref
    set current [expr {$units * $mirror * $ref}]
    dict set design rf_current $current

    # constant-gm reference resistor for the nominal current at tt
    dict set design ref_length [expr {round([jarsize::corners::resistor_length res_high_po_0p69 \
        [ReferenceResistor tt $ref]] * 100.0) / 100.0}]

    # quad at its own inversion level, half the RF current a device
    set qwidth [LevelWidth $length [expr {$current / 2.0}] [expr {2.0 / [rule quad_overdrive]}] [rule quad_vds]]
    set qunits [expr {max(2, 2 * int(ceil($qwidth / $unit / 2.0 - 1e-9)))}]
    dict set design quad_units $qunits

    # couplings and bias resistors, from the tables' gate capacitance
    set cgg [expr {$wrf * [dict get [jarsize::mos::at nfet_01v8 tt $length $vgs [rule rf_vds] 0.0] cgg_w]}]
    set qvgs [jarsize::mos::vgs nfet_01v8 tt $length [expr {$qunits * $unit}] [expr {$current / 2.0}] [rule quad_vds] 0.0]
    set cquad [expr {2.0 * $qunits * $unit * [dict get [jarsize::mos::at nfet_01v8 tt $length $qvgs [rule quad_vds] 0.0] cgg_w]}]
    dict set design rf_coupling [jarsize::corners::mim_side [expr {max(1e-12, [rule rf_rcoupling] * $cgg)}]]
    dict set design lo_coupling [jarsize::corners::mim_side [expr {max(0.5e-12, [rule lo_rcoupling] * $cquad)}]]
    dict set design bias_length [expr {round([jarsize::corners::resistor_length res_high_po_0p35 [rule bias_resistor]] * 100.0) / 100.0}]
    dict set design decouple [jarsize::corners::mim_side [rule decouple]]
    set design [stages $design $cgg]

    # node voltages at ss_hot, the corner with least headroom, and the IF
    # common-mode loop: the loads carry their share of the RF current at
    # tt and the PMOS sources the rest
    dict set design load_length 1.0
    dict set design divider {18000.0 42000.0}
    dict set design if_units 1
    dict set design if_side 10.0
    set total [expr {[dict get $params vdd] / [rule cm_divider_current]}]
    dict set design cm_divider [list [expr {$total * (1.0 - [rule cm_fraction])}] [expr {$total * [rule cm_fraction]}]]
    dict set design sense_ohms [rule sense_ohms]
    dict set design source_length [rule source_length]
    dict set design source_units 40
    dict set design comp_side 10.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set at [predict $design ss_hot]
        set vdd [dict get $at vdd]
        set vqs [expr {[dict get $at v_sr] + [dict get $at vstar_rf] + [rule rf_margin] + [rule lo_margin]}]
        set half [expr {[dict get $at rf_current] / 2.0}]
        set vgsq [jarsize::mos::vgs nfet_01v8 ss_hot $length [expr {$qunits * $unit}] $half \
            [expr {max([rule quad_vds], [dict get $at v_if] - $vqs)}] $vqs]
        set vblo [expr {$vqs + $vgsq}]
        set total [expr {[dict get $params vdd] / [rule divider_current]}]
        set lower [expr {$total * $vblo / $vdd}]
        dict set design divider [list [expr {$total - $lower}] $lower]

        # the load rounds down, toward more load current
        set tt [predict $design tt]
        set rd [expr {([dict get $tt vdd] - [dict get $tt v_cm]) / ([rule load_share] * [dict get $tt rf_current]) / [dict get $tt res]}]
        dict set design load_length [expr {floor([jarsize::corners::resistor_length res_high_po_1p41 $rd] * 100.0) / 100.0}]
        set tt [predict $design tt]
        set width [LevelWidth [rule source_length] [dict get $tt source_current] [rule source_level] \
            [expr {[dict get $tt vdd] - [dict get $tt v_cm]}] pfet_01v8]
        dict set design source_units [expr {max(2, int(ceil($width / [rule source_width] - 1e-9)))}]

        # Miller capacitors from the source gates to the IF nodes set the
        # loop's unity-gain frequency, and count in the IF pole
        set miller [expr {[dict get $tt amp_gm] / (2.0 * acos(-1) * [rule cm_ugf]) / 2.0}]
        dict set design comp_side [jarsize::corners::mim_side $miller]
    }

    # IF capacitors for the pole at tt
    set tt [predict $design tt]
    set cif [expr {1.0 / (2.0 * acos(-1) * [dict get $tt r_out] * [rule if_pole]) - [dict get $tt c_par]}]
    set plate [rule mim_max]
    set most [jarsize::corners::mim $plate $plate tt]
    set count [expr {max(1, int(ceil($cif / $most)))}]
    dict set design if_units $count
    dict set design if_side [jarsize::corners::mim_side [expr {$cif / $count}]]
    return $design
}

# S2D and D2S stages, with cgg the RF device's gate capacitance at tt.
# The S2D takes the fewest pair units and the least degeneration that meet
# its own IIP3 and margins at every corner.
proc jarsize::mixer::stages {design cgg} {
    variable staged
    variable rules
    set params [dict get $design params]
    set key [list [dict get $params vdd] [dict get $params rf] [dict get $params iip3] \
        [dict get $design ref_length] [dict get $design rf_coupling] [dict get $design bias_length] \
        $cgg $rules $jarsize::corners::passive [TableKey]]
    if {[info exists staged] && [dict exists $staged $key]} {
        return [dict merge $design [dict get $staged $key]]
    }
    set unit [rule unit_width]
    set length [rule rf_length]
    lassign [rule nref] nw nl
    set vdd [dict get $params vdd]

    # tails: whole reference units for the planned currents at tt
    set reference [Reference tt [jarsize::corners::resistance res_high_po_0p69 [dict get $design ref_length] tt] $vdd]
    set per_unit [jarsize::mos::current nfet_01v8 tt $nl $nw [dict get $reference vn] 0.4 0.0]
    set tail [expr {int(ceil([rule s2d_current] / $per_unit - 1e-9))}]
    set stage [dict create s2d_tail_units $tail \
        d2s_tail_units [expr {int(ceil([rule d2s_current] / $per_unit - 1e-9))}]]

    # pair units, up to the most that keep the overdrive at tt
    set half [expr {$tail * $per_unit / 2.0}]
    set widest [LevelWidth $length $half [expr {2.0 / [rule s2d_overdrive]}] 0.6]
    set most [expr {max(1, int(floor($widest / $unit + 1e-9)))}]
    set need [expr {[dict get $params iip3] + [rule s2d_iip3_margin]}]
    lassign [rule s2d_gm_rs] first step last

    # a first guess that the placing replaces
    set total [expr {$vdd / [rule divider_current]}]
    dict set stage s2d_divider [list [expr {$total / 6.0}] [expr {$total * 5.0 / 6.0}]]
    dict set stage s2d_load_length 4.0
    dict set stage s2d_strips 1
    dict set stage s2d_strip_length 0.5
    set shortest [jarsize::corners::resistance res_high_po_5p73 0.5 tt]
    set best {}
    for {set units 1} {$units <= $most} {incr units} {
        dict set stage s2d_units $units
        for {set gm_rs $first} {$gm_rs <= $last + 1e-9} {set gm_rs [expr {$gm_rs + $step}]} {
            set trial [dict merge $design $stage]
            set bias [S2dBias $trial tt]
            set gm [expr {$half * [dict get $bias pair gm_id]}]
            set rs [expr {$gm_rs / $gm}]
            set strips [expr {max(1, int(ceil($shortest / $rs - 1e-6)))}]
            dict set stage s2d_strips $strips
            dict set stage s2d_strip_length [expr {round([jarsize::corners::resistor_length res_high_po_5p73 \
                [expr {$strips * $rs}]] * 100.0) / 100.0}]
            set stage [S2dPlace [dict merge $design $stage] $stage $cgg]

            # Shortfalls at the worst corner, in dB of IIP3 and in volts of
            # margin. More degeneration mends only IIP3, so a margin short
            # moves on to more units.
            set trial [dict merge $design $stage]
            set linear 0.0
            set room 0.0
            foreach corner [jarsize::corners::names] {
                set at [S2dPredict $trial $corner $cgg]
                set linear [expr {max($linear, $need - [dict get $at iip3])}]
                set room [expr {max($room, [rule s2d_margin] - [dict get $at tail_vds] + [dict get $at tail_vdsat],
                    [rule s2d_margin] - [dict get $at pair_vds] + [dict get $at pair_vdsat])}]
            }
            set short [expr {max($linear, $room)}]
            if {$best eq "" || $short < [lindex $best 0]} {
                set best [list $short $stage]
            }
            if {$short <= 1e-9 || $room > 1e-9} {
                break
            }
        }
        if {[lindex $best 0] <= 1e-9} {
            break
        }
    }
    set stage [lindex $best 1]

    # D2S: pair and mirror at their inversion levels for half the tail
    set half [expr {[dict get $stage d2s_tail_units] * $per_unit / 2.0}]
    # in units of the RF device and of the IF sources, so that they share
    # rows; the pair takes an even count for its centroid row
    set width [LevelWidth $length $half [rule d2s_level] 0.5]
    dict set stage d2s_units [expr {max(2, 2 * int(ceil($width / [rule unit_width] / 2.0 - 1e-9)))}]
    dict set stage d2s_width [rule unit_width]
    set width [LevelWidth [rule d2s_load_length] $half [rule d2s_load_level] 0.5 pfet_01v8]
    dict set stage d2s_load_units [expr {max(1, int(ceil($width / [rule source_width] - 1e-9)))}]
    dict set stage d2s_load [list [rule source_width] [rule d2s_load_length]]

    dict set staged $key $stage
    return [dict merge $design $stage]
}

# VBS divider for the tail's margin at ss_hot on the trough at -10 dBm,
# then the load for the planned gain, three times over since each moves
# the other's bias
proc jarsize::mixer::S2dPlace {design stage cgg} {
    set total [expr {[dict get $design params vdd] / [rule divider_current]}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set design [dict merge $design $stage]
        set at [S2dPredict $design ss_hot $cgg]
        set vbs [expr {[dict get $at vbs] + [rule s2d_margin] - [dict get $at tail_vds] + [dict get $at tail_vdsat]}]
        set vdd [jarsize::corners::supply ss_hot [dict get $design params vdd]]
        set upper [jarsize::corners::resistance res_high_po_0p35 0.5 tt]
        set lower [expr {min($total - $upper, ceil($total * $vbs / $vdd / 100.0) * 100.0)}]
        dict set stage s2d_divider [list [expr {$total - $lower}] $lower]

        # Load for the gain at f_rf at the corner of most gain, since the
        # quad's ratio is held to the whole chain's gain there. With the
        # pair's gm, its own output and the node capacitance held from the
        # last pass, |G| = g1 R_L in / sqrt(1 + (w R_L C)^2) is solved for
        # R_L. Past the reach of the pole the longest strip serves.
        set design [dict merge $design $stage]
        set goal [s2d_gain]
        set length [rule strip_max]
        foreach corner [jarsize::corners::names] {
            set at [S2dPredict $design $corner $cgg]
            set res [dict get $jarsize::corners::passive $corner res]

            # no longer than leaves the pair its margin at DC
            set bias [S2dBias $design $corner]
            set room [expr {([dict get $bias vdd] - [dict get $bias v_si] - [dict get $bias vdsat_pair] - [rule s2d_margin])
                / ([dict get $bias current] / 2.0) / $res}]
            set room [expr {max([jarsize::corners::resistance res_high_po_1p41 0.5 tt], $room)}]
            set length [expr {min($length, [jarsize::corners::resistor_length res_high_po_1p41 $room])}]

            set omega [expr {2.0 * acos(-1) * [dict get $design params rf] * [dict get $at c_load]}]
            set reach [expr {pow([dict get $at g1] * [dict get $at input], 2) - pow($goal * $omega, 2)}]
            if {$reach <= 0.0} {
                continue
            }
            set rl [expr {$goal / sqrt($reach)}]
            if {$rl >= [dict get $at r_other]} {
                continue
            }
            set nominal [expr {1.0 / (1.0 / $rl - 1.0 / [dict get $at r_other]) / $res}]
            set rd [expr {max([jarsize::corners::resistance res_high_po_1p41 0.5 tt], $nominal)}]
            set length [expr {min($length, [jarsize::corners::resistor_length res_high_po_1p41 $rd])}]
        }
        dict set stage s2d_load_length [expr {round($length * 100.0) / 100.0}]
    }
    return $stage
}

# DC point of the S2D at a corner: the tail mirrors MB1, and the tail node
# settles where the pair's gate-source drop and degeneration leave it
proc jarsize::mixer::S2dBias {design corner} {
    set params [dict get $design params]
    set vdd [jarsize::corners::supply $corner [dict get $params vdd]]
    lassign [rule nref] nw nl
    set reference [Reference $corner [jarsize::corners::resistance res_high_po_0p69 \
        [dict get $design ref_length] $corner] $vdd]
    set vn [dict get $reference vn]
    lassign [dict get $design s2d_divider] upper lower
    if {![string is double -strict $upper] || ![string is double -strict $lower] || $upper <= 0.0 || $lower <= 0.0} {
        error "jarsize::mixer: the S2D divider \"[dict get $design s2d_divider]\" is not two resistances in ohms"
    }
    set vbs [expr {$vdd * $lower / ($upper + $lower)}]
    set rs [expr {[jarsize::corners::resistance res_high_po_5p73 [dict get $design s2d_strip_length] $corner]
        / [dict get $design s2d_strips]}]
    set rd [jarsize::corners::resistance res_high_po_1p41 [dict get $design s2d_load_length] $corner]
    set width [expr {[dict get $design s2d_units] * [rule unit_width]}]
    set tail [expr {[dict get $design s2d_tail_units] * $nw}]
    set edge [jarsize::mos::vsb_max nfet_01v8 $corner]
    set command [list jarsize::mixer::S2dExcess $corner $vn $tail $width $vbs $rs $rd $vdd]
    set low [expr {max(0.2, $vbs - $edge)}]
    if {[{*}$command $low] > 0.0} {
        error [format "jarsize::mixer: the S2D pair's source at %s lies above the tables' VSB of %g V (VBS %.3f V)" $corner $edge $vbs]
    }
    set vgs [jarsize::mos::root $command $low [expr {$vbs - 0.005}] 1e-7]
    lassign [S2dLegs $corner $width $vbs $rs $rd $vdd $vgs] current vsi vd vti
    set pair [jarsize::mos::at nfet_01v8 $corner [rule rf_length] $vgs [expr {$vd - $vsi}] $vsi]
    set unit [jarsize::mos::at nfet_01v8 $corner $nl $vn $vn 0.0]
    return [dict create vdd $vdd vn $vn vbs $vbs rs $rs rd $rd current $current v_ti $vti v_si $vsi v_d $vd \
        vgs $vgs width $width pair $pair vdsat_pair [expr {2.0 / [dict get $pair gm_id]}] \
        vdsat_tail [expr {2.0 / [dict get $unit gm_id]}]]
}

# {pair current, source, drain, tail node} with the pair's gate-source at vgs
proc jarsize::mixer::S2dLegs {corner width vbs rs rd vdd vgs} {
    set vsi [expr {$vbs - $vgs}]
    set vd [jarsize::mos::root [list jarsize::mixer::S2dDrain $corner $width $vgs $vsi $rd $vdd] $vsi $vdd 1e-7]
    set half [expr {($vdd - $vd) / $rd}]
    return [list [expr {2.0 * $half}] $vsi $vd [expr {$vsi - $half * $rs}]]
}

# the load's drop less the pair's, falling with the drain voltage
proc jarsize::mixer::S2dDrain {corner width vgs vsi rd vdd vd} {
    set current [jarsize::mos::current nfet_01v8 $corner [rule rf_length] $width $vgs [expr {$vd - $vsi}] $vsi]
    return [expr {$vdd - $rd * $current - $vd}]
}

# what the pair carries less what the tail takes, rising with vgs
proc jarsize::mixer::S2dExcess {corner vn tail width vbs rs rd vdd vgs} {
    lassign [rule nref] nw nl
    lassign [S2dLegs $corner $width $vbs $rs $rd $vdd $vgs] current vsi vd vti
    set sink [expr {$vti > 0.0 ? [jarsize::mos::current nfet_01v8 $corner $nl $tail $vn $vti 0.0] : 0.0}]
    return [expr {$current - $sink}]
}

# The S2D at a corner: current, gain at f_rf with the output pole, own
# IIP3 at the pin, and the margins on the trough at -10 dBm. The pair's
# g1 and g3 come from one degenerated device's b1, b2 and b3: with the
# tail holding the sum, the tail node moves by -b2 v^2/(4 b1), which gives
# g3 = b3/4 - b2^2/(2 b1) for a differential input v.
proc jarsize::mixer::S2dPredict {design corner cgg} {
    set bias [S2dBias $design $corner]
    set rs [dict get $bias rs]
    set half [expr {[dict get $bias current] / 2.0}]
    set width [dict get $bias width]
    set vsi [dict get $bias v_si]
    lassign [jarsize::mos::taylor nfet_01v8 $corner [rule rf_length] $width [dict get $bias vgs] \
        [expr {[dict get $bias v_d] - $vsi}] $vsi] a1 a2 a3 gmb
    lassign [jarsize::mos::degenerate $a1 $a2 $a3 $gmb $rs] b1 b2 b3
    set g3 [expr {$b3 / 4.0 - $b2 * $b2 / (2.0 * $b1)}]

    # load: R_D, the pair's own output and the RF gate's bias resistor,
    # against the RF gate through its coupling, the drain and the node cap
    set gds [expr {[dict get $bias pair gds_id] * $half}]
    set r_pair [expr {(1.0 + ($a1 + $gmb) * $rs) / $gds + $rs}]
    set rb [jarsize::corners::resistance res_high_po_0p35 [dict get $design bias_length] $corner]
    set rl [parallel [dict get $bias rd] $r_pair $rb]
    set side [dict get $design rf_coupling]
    set coupling [jarsize::corners::mim $side $side $corner]
    set load [expr {$coupling * $cgg / ($coupling + $cgg) + $width * [rule drain_cap] + [rule s2d_node_cap]}]
    set pole [expr {1.0 / (2.0 * acos(-1) * $rl * $load)}]
    set frequency [dict get $design params rf]
    set input [expr {$coupling / ($coupling + $width * [dict get $bias pair cgg_w])}]
    set gain [expr {$b1 * $rl * $input / sqrt(1.0 + pow($frequency / $pole, 2))}]

    set intercept [expr {$g3 == 0.0 ? Inf : [jarsize::mos::intercept $b1 $g3] / $input}]
    set iip3 [expr {$intercept == Inf ? Inf : 10.0 * log10(pow($intercept, 2) / (2.0 * 50.0) / 1e-3)}]

    # The tail node follows half the gate's swing, and the driven side's
    # source its own current through Rs on top.
    set swing [expr {[peak [rule pin_p1]] * $input}]
    set tail_vds [expr {[dict get $bias v_ti] - $swing / 2.0}]
    set pair_vds [expr {[dict get $bias v_d] - $gain * [peak [rule pin_p1]] / 2.0
        - ($vsi + $swing / 2.0 * (1.0 + $b1 * $rs))}]
    lassign [dict get $design s2d_divider] upper lower
    set res [dict get $jarsize::corners::passive $corner res]
    return [dict create current [dict get $bias current] gain $gain pole $pole g1 $b1 g3 $g3 iip3 $iip3 \
        iip3_need [expr {[dict get $design params iip3] + [rule s2d_iip3_margin]}] \
        r_load $rl r_other [parallel $r_pair $rb] input $input c_load $load vbs [dict get $bias vbs] v_ti [dict get $bias v_ti] v_si $vsi v_d [dict get $bias v_d] \
        tail_vds $tail_vds tail_vdsat [dict get $bias vdsat_tail] \
        pair_vds $pair_vds pair_vdsat [dict get $bias vdsat_pair] \
        divider_current [expr {[dict get $bias vdd] / (($upper + $lower) * $res)}]]
}

# D2S at a corner: its tail mirrors MB1 and sits under the IF common mode
proc jarsize::mixer::D2sPredict {design corner vn vcm} {
    lassign [rule nref] nw nl
    set vdd [jarsize::corners::supply $corner [dict get $design params vdd]]
    set width [expr {[dict get $design d2s_units] * [dict get $design d2s_width]}]
    lassign [dict get $design d2s_load] pw pl
    set pw [expr {$pw * [dict get $design d2s_load_units]}]
    set tail [expr {[dict get $design d2s_tail_units] * $nw}]
    set vto [expr {$vcm / 2.0}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set current [jarsize::mos::current nfet_01v8 $corner $nl $tail $vn [expr {max(0.01, $vto)}] 0.0]
        set vdo [expr {$vdd - [jarsize::mos::diode pfet_01v8 $corner $pl $pw [expr {$current / 2.0}] 0.0]}]
        set vgs [jarsize::mos::vgs nfet_01v8 $corner [rule rf_length] $width [expr {$current / 2.0}] \
            [expr {max(0.05, $vdo - $vto)}] [expr {max(0.0, $vto)}]]
        set next [expr {$vcm - $vgs}]
        if {abs($next - $vto) < 1e-5} {
            break
        }
        set vto [expr {($vto + $next) / 2.0}]
    }
    set pair [jarsize::mos::at nfet_01v8 $corner [rule rf_length] $vgs [expr {max(0.05, $vdo - $vto)}] [expr {max(0.0, $vto)}]]
    set unit [jarsize::mos::at nfet_01v8 $corner $nl $vn $vn 0.0]
    return [dict create current $current v_to $vto tail_margin [expr {$vto - 2.0 / [dict get $unit gm_id]}] \
        c_gate [expr {$width * [dict get $pair cgg_w]}]]
}

# width of a device at L that carries a current at a gm/ID, VSB = 0
proc jarsize::mixer::LevelWidth {length current level vds {device nfet_01v8}} {
    set table [jarsize::mos::table $device tt]
    set vgs [jarsize::gmid::vgs_for $table $length gm_id $level $vds 0.0]
    return [expr {$current / [dict get [jarsize::gmid::at $table $length $vgs $vds 0.0] id_w]}]
}

# Prediction of one corner from the gm/ID tables
proc jarsize::mixer::predict {design corner} {
    set params [dict get $design params]
    set vdd [jarsize::corners::supply $corner [dict get $params vdd]]
    set unit [rule unit_width]
    set length [rule rf_length]
    set wrf [expr {[dict get $design rf_units] * $unit}]
    set wq [expr {[dict get $design quad_units] * $unit}]
    set res_factor [dict get $jarsize::corners::passive $corner res]

    # reference
    set rref [jarsize::corners::resistance res_high_po_0p69 [dict get $design ref_length] $corner]
    set reference [Reference $corner $rref $vdd]
    set iref [dict get $reference current]
    set vsgp [expr {$vdd - [dict get $reference vp]}]

    # replica: one RF unit over its strips, fed by the pfet mirror
    lassign [rule pref] pw pl
    set rstrip [expr {[dict get $design strips] > 0
        ? [jarsize::corners::resistance res_high_po_5p73 [dict get $design strip_length] $corner] : 0.0}]
    set rs [expr {[dict get $design strips] > 0 ? $rstrip / [dict get $design strips] : 0.0}]
    set rrep [expr {$rstrip * [dict get $design replica_strips]}]
    set irep [expr {[dict get $design mirror] * $iref}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set vsrep [expr {$irep * $rrep}]
        set vbrf [expr {$vsrep + [jarsize::mos::diode nfet_01v8 $corner $length $unit $irep $vsrep]}]
        set next [expr {[dict get $design mirror]
            * [jarsize::mos::current pfet_01v8 $corner $pl $pw $vsgp [expr {$vdd - $vbrf}] 0.0]}]
        if {abs($next - $irep) < 1e-6 * $irep} {
            break
        }
        set irep $next
    }
    set ppoint [jarsize::mos::at pfet_01v8 $corner $pl $vsgp [expr {$vdd - $vbrf}] 0.0]

    # RF device and quad, first at the LO zero crossing, where the RF
    # device has the least VDS, then with the quad source's mean over the
    # LO period, which sets the RF device's mean VDS
    lassign [dict get $design divider] upper lower
    set vblo [expr {$vdd * $lower / ($upper + $lower)}]
    set rd [jarsize::corners::resistance res_high_po_1p41 [dict get $design load_length] $corner]
    lassign [dict get $design cm_divider] cm_upper cm_lower
    set vcm [expr {$vdd * $cm_lower / ($cm_upper + $cm_lower)}]
    set vif $vcm
    set edge [expr {min($vblo, [jarsize::mos::vsb_max nfet_01v8 $corner])}]
    set vqs_balanced [jarsize::mos::root [list jarsize::mixer::StackFlow $corner $wrf $wq $vbrf $rs \
        $vblo $vif] 0.0 $edge 1e-6]
    set vqs_mean $vqs_balanced
    for {set pass 0} {$pass < 2} {incr pass} {
        lassign [jarsize::mos::degenerated nfet_01v8 $corner $length $wrf $vbrf $rs $vqs_mean] irf vsr
        set vqs_mean [lindex [QuadSource $corner $wq $irf $vblo [rule v_lo] $vif] 1]
    }

    # IF common-mode loop: the sources carry what the loads leave
    set iload [expr {($vdd - $vcm) / $rd}]
    set isource [expr {$irf - $iload}]
    set lp [dict get $design source_length]
    set wp [expr {[dict get $design source_units] * [rule source_width]}]
    set vsd [expr {$vdd - $vcm}]
    if {$isource > 0.0} {
        set vsgs [jarsize::mos::vgs pfet_01v8 $corner $lp $wp $isource $vsd 0.0]
        set spoint [jarsize::mos::at pfet_01v8 $corner $lp $vsgs $vsd 0.0]
        set vstar_source [expr {2.0 / [dict get $spoint gm_id]}]
        set gm_source [expr {$isource * [dict get $spoint gm_id]}]
        set r_source [expr {1.0 / ([dict get $spoint gds_id] * $isource)}]
        set c_source [expr {$wp * [dict get $spoint cgg_w]}]
    } else {
        set vsgs 0.0
        set vstar_source 0.0
        set gm_source 0.0
        set r_source Inf
        set c_source 0.0
    }
    set cmg [expr {$vdd - $vsgs}]

    # CM amplifier: MA5 copies MB1, so the tail carries the reference current
    lassign [rule amp_pair] aw al
    lassign [rule amp_load] lw ll
    set aw [expr {$aw * [rule amp_units]}]
    set lw [expr {$lw * [rule amp_units]}]
    # The input pair is taken on MA1's side, whose drain the diode holds.
    set cmr [expr {$vdd * $cm_lower / ($cm_upper + $cm_lower)}]
    set vsgl [jarsize::mos::diode pfet_01v8 $corner $ll $lw [expr {$iref / 2.0}] 0.0]
    set lpoint [jarsize::mos::at pfet_01v8 $corner $ll $vsgl $vsgl 0.0]
    set cmd [expr {$vdd - $vsgl}]
    set cmt 0.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set vgsa [jarsize::mos::vgs nfet_01v8 $corner $al $aw [expr {$iref / 2.0}] [expr {max(0.05, $cmd - $cmt)}] $cmt]
        set cmt [expr {max(0.0, $cmr - $vgsa)}]
    }
    set apoint [jarsize::mos::at nfet_01v8 $corner $al $vgsa [expr {max(0.05, $cmd - $cmt)}] $cmt]
    set amp_gm [expr {$iref / 2.0 * [dict get $apoint gm_id]}]
    set vstar_amp [expr {2.0 / [dict get $apoint gm_id]}]
    set vstar_load [expr {2.0 / [dict get $lpoint gm_id]}]
    set mirror_pole [expr {$iref / 2.0 * [dict get $lpoint gm_id] / (2.0 * acos(-1) * 2.0 * $lw * [dict get $lpoint cgg_w])}]
    lassign [rule nref] nw nl
    set tpoint [jarsize::mos::at nfet_01v8 $corner $nl [dict get $reference vn] [expr {max(0.05, $cmt)}] 0.0]
    set vstar_tail [expr {2.0 / [dict get $tpoint gm_id]}]

    # RF device at its bias
    set vgs_rf [expr {$vbrf - $vsr}]
    set vds_rf [expr {$vqs_mean - $vsr}]
    set point [jarsize::mos::at nfet_01v8 $corner $length $vgs_rf $vds_rf $vsr]
    set gm [expr {$irf * [dict get $point gm_id]}]
    set vstar_rf [expr {2.0 / [dict get $point gm_id]}]
    lassign [jarsize::mos::taylor nfet_01v8 $corner $length $wrf $vgs_rf $vds_rf $vsr] a1 a2 a3 gmb
    lassign [jarsize::mos::degenerate $a1 $a2 $a3 $gmb $rs] big_gm b2 b3
    set cgg [expr {$wrf * [dict get $point cgg_w]}]

    # quad at the LO zero crossing, half the current a device
    set qpoint [jarsize::mos::at nfet_01v8 $corner $length [expr {$vblo - $vqs_balanced}] \
        [expr {$vif - $vqs_balanced}] $vqs_balanced]
    set vstar_quad [expr {2.0 / [dict get $qpoint gm_id]}]

    # Output resistance at an IF node with the quad switched: the on device
    # at the LO peak, cascoded by the degenerated RF device.
    set vqs_peak [QuadPhase $corner $wq $irf $vblo [rule v_lo] $vif]
    set onpoint [jarsize::mos::at nfet_01v8 $corner $length [expr {$vblo + [rule v_lo] - $vqs_peak}] \
        [expr {$vif - $vqs_peak}] $vqs_peak]
    set r_rf [expr {(1.0 + ($gm + $gmb) * $rs) / ([dict get $point gds_id] * $irf) + $rs}]
    set r_o [expr {(1.0 + [dict get $onpoint gm_id] * $irf * $r_rf) / ([dict get $onpoint gds_id] * $irf) + $r_rf}]

    # load, output and gain
    set sense [expr {[dict get $design sense_ohms] * $res_factor}]
    set rout [parallel $rd [expr {[rule r_load] / 2.0}] $r_o $r_source $sense]
    set side [dict get $design rf_coupling]
    set coupling [jarsize::corners::mim $side $side $corner]
    set divider [expr {$coupling / ($coupling + $cgg)}]
    set lo_loss [expr {pow(10.0, -[rule lo_loss_db] / 20.0)}]
    set gain [expr {2.0 / acos(-1) * $big_gm * $rout * $divider * $lo_loss}]
    set s2d [S2dPredict $design $corner $cgg]
    set s2d_gain [dict get $s2d gain]
    set swing [expr {$s2d_gain * $gain * [peak [rule pin_p1]] / 2.0}]

    # IIP3 at the differential pins: each device sees half the input
    set intercept [expr {2.0 * [jarsize::mos::intercept $big_gm $b3] / $divider}]
    set iip3 [expr {$intercept == Inf ? Inf : 10.0 * log10(pow($intercept, 2) / (2.0 * 50.0) / 1e-3)}]

    # IF pole
    set side [dict get $design comp_side]
    set miller [jarsize::corners::mim $side $side $corner]
    set d2s [D2sPredict $design $corner [dict get $reference vn] $vcm]
    set cpar [expr {(2.0 * $wq + $wp) * [rule drain_cap] + $miller + [dict get $d2s c_gate]}]
    set side [dict get $design if_side]
    set cif [expr {[dict get $design if_units] * [jarsize::corners::mim $side $side $corner] + $cpar}]
    set pole [expr {1.0 / (2.0 * acos(-1) * $rout * $cif)}]

    # The loop's dominant pole is at the source gates, split from the IF
    # node by the Miller capacitors; the IF node and the amplifier's mirror
    # give the next poles.
    set ugf [expr {$amp_gm / (2.0 * acos(-1) * 2.0 * $miller)}]
    set if_node_pole [expr {$gm_source / (2.0 * acos(-1) * ($cif - $miller + $c_source / 2.0))}]
    set cm_phase [expr {90.0 - atan($ugf / $if_node_pole) * 180.0 / acos(-1)
        - (atan($ugf / $mirror_pole) - atan($ugf / (2.0 * $mirror_pole))) * 180.0 / acos(-1)}]

    # replica mirror headroom
    set available [expr {$vdd - 2.0 / [dict get $ppoint gm_id] - [rule margin]}]
    set needed $vbrf

    # signal current in one RF device through the S2D and the core, and the
    # core input where it equals the quad's
    set signal_p1 [expr {$s2d_gain * $big_gm * [peak [rule pin_p1]] / 2.0 * $divider}]
    set signal_two [expr {$s2d_gain * $big_gm * 2.0 * [peak [rule pin_twotone]] / 2.0 * $divider}]
    set clip [expr {[rule pin_p1] + [db [expr {$s2d_gain * $irf / $signal_p1}]]}]
    set p1db [expr {min($iip3 - [rule p1db_backoff], $clip)}]

    # supply current
    set idiv [expr {$vdd / (($upper + $lower) * $res_factor) + $vdd / (($cm_upper + $cm_lower) * $res_factor)}]
    set total [expr {2.0 * $irf + 3.0 * $iref + $irep + $idiv}]
    set stages [expr {[dict get $s2d current] + [dict get $s2d divider_current] + [dict get $d2s current]}]

    return [dict create corner $corner vdd $vdd res $res_factor \
        ref_current $iref replica_current $irep rf_current $irf \
        vstar_rf $vstar_rf gm $gm rs $rs big_gm $big_gm b3 $b3 v_sr $vsr v_brf $vbrf \
        vstar_quad $vstar_quad v_blo $vblo v_qs $vqs_balanced v_qs_mean $vqs_mean \
        r_load $rd r_o $r_o r_out $rout v_if $vif v_cm $vcm \
        load_current $iload source_current $isource v_sd $vsd vstar_source $vstar_source r_source $r_source \
        cmg $cmg cmd $cmd cmt $cmt vstar_amp $vstar_amp vstar_amp_load $vstar_load vstar_tail $vstar_tail amp_gm $amp_gm \
        miller $miller ugf $ugf if_node_pole $if_node_pole mirror_pole $mirror_pole cm_phase $cm_phase swing $swing gain $gain iip3 $iip3 p1db $p1db \
        c_par $cpar c_if $cif pole $pole \
        gate_available $available gate_needed $needed \
        signal_p1 $signal_p1 signal_twotone $signal_two \
        divider_current $idiv block_current $total s2d $s2d d2s $d2s \
        total_current [expr {$total + $stages}]]
}

# Quad source node for an RF current, {at the LO zero crossing, mean over
# the LO period}. At each phase the pair's two devices share the current
# with their gates at the bias plus and minus the LO.
proc jarsize::mixer::QuadSource {corner width current vblo vlo vif} {
    set phases [rule lo_phases]
    set balanced [QuadPhase $corner $width $current $vblo 0.0 $vif]
    set sum 0.0
    for {set k 0} {$k < $phases} {incr k} {
        set angle [expr {($k + 0.5) * acos(-1) / (2.0 * $phases)}]
        set sum [expr {$sum + [QuadPhase $corner $width $current $vblo [expr {$vlo * sin($angle)}] $vif]}]
    }
    return [list $balanced [expr {$sum / $phases}]]
}

proc jarsize::mixer::QuadPhase {corner width current vblo swing vif} {
    set edge [jarsize::mos::vsb_max nfet_01v8 $corner]
    set high [expr {min($vblo, $edge)}]
    if {[QuadFlow $corner $width $current $vblo $swing $vif $high] > 0.0} {
        error "jarsize::mixer: the quad source at $corner lies above the tables' VSB of $edge V"
    }
    return [jarsize::mos::root [list jarsize::mixer::QuadFlow $corner $width $current $vblo $swing $vif] \
        0.0 $high 1e-6]
}

# what a quad pair carries at the LO zero crossing less what the RF
# device carries, with the quad source at vqs
proc jarsize::mixer::StackFlow {corner wrf wq vbrf rs vblo vif vqs} {
    set irf [lindex [jarsize::mos::degenerated nfet_01v8 $corner [rule rf_length] $wrf $vbrf $rs $vqs] 0]
    return [QuadFlow $corner $wq $irf $vblo 0.0 $vif $vqs]
}

# current of a quad pair less the RF current, with the source at vqs
proc jarsize::mixer::QuadFlow {corner width current vblo swing vif vqs} {
    set flow [expr {-$current}]
    foreach gate [list [expr {$vblo + $swing}] [expr {$vblo - $swing}]] {
        set flow [expr {$flow + [jarsize::mos::current nfet_01v8 $corner [rule rf_length] $width \
            [expr {$gate - $vqs}] [expr {max(0.0, $vif - $vqs)}] $vqs]}]
    }
    return $flow
}

# The tables behind a remembered result. A table read again after it
# changed on disk gets a new handle, so the result is worked out anew.
proc jarsize::mixer::TableKey {} {
    set handles {}
    foreach device {nfet_01v8 pfet_01v8} {
        foreach corner [jarsize::corners::names] {
            lappend handles [jarsize::mos::table $device $corner]
        }
    }
    return $handles
}

# Constant-gm reference: MB1 a diode of one unit, MB2 of ratio units over
# RREF, a 1:1 pfet mirror above. Returns {current vn vp}.
proc jarsize::mixer::Reference {corner resistance vdd} {
    variable references
    set key [list $corner $resistance $vdd [TableKey]]
    if {[info exists references] && [dict exists $references $key]} {
        return [dict get $references $key]
    }
    set current [jarsize::mos::root [list jarsize::mixer::ReferenceExcess $corner $resistance $vdd] \
        1e-7 [expr {2.4 * [lindex [rule ref_range] 1]}] 1e-11]
    lassign [ReferenceLegs $corner $current $resistance $vdd] vn vp
    dict set references $key [dict create current $current vn $vn vp $vp]
    return [dict get $references $key]
}

# what MB2 would carry with both legs at a current, less that current,
# positive below the operating point
proc jarsize::mixer::ReferenceExcess {corner resistance vdd current} {
    lassign [rule nref] nw nl
    lassign [ReferenceLegs $corner $current $resistance $vdd] vn vp vs
    set flow [jarsize::mos::current nfet_01v8 $corner $nl [expr {[rule ref_ratio] * $nw}] \
        [expr {$vn - $vs}] [expr {max(0.0, $vp - $vs)}] $vs]
    return [expr {$flow - $current}]
}

# the diodes' gate voltages and RREF's drop at a current
proc jarsize::mixer::ReferenceLegs {corner current resistance vdd} {
    lassign [rule nref] nw nl
    lassign [rule pref] pw pl
    set vn [jarsize::mos::diode nfet_01v8 $corner $nl $nw $current 0.0]
    set vp [expr {$vdd - [jarsize::mos::diode pfet_01v8 $corner $pl $pw $current 0.0]}]
    return [list $vn $vp [expr {$current * $resistance}]]
}

# reference resistor that gives a current at a corner
proc jarsize::mixer::ReferenceResistor {corner current} {
    lassign [rule nref] nw nl
    set vdd [jarsize::corners::supply $corner 1.8]
    set resistance 4000.0
    for {set pass 0} {$pass < 30} {incr pass} {
        lassign [ReferenceLegs $corner $current $resistance $vdd] vn vp vs
        set vgs2 [jarsize::mos::vgs nfet_01v8 $corner $nl [expr {[rule ref_ratio] * $nw}] $current \
            [expr {$vp - $vs}] $vs]
        set next [expr {($vn - $vgs2) / $current}]
        if {abs($next - $resistance) < 1e-6} {
            break
        }
        set resistance $next
    }
    return $next
}

# The stack at one corner: the IF common mode, and VDS, VDSAT and their
# difference for the quad device at the trough of the IF swing and for the
# RF device, both at the LO zero crossing. The tables hold no VDSAT, so it
# is taken as 2/(gm/ID) at the device's bias.
proc jarsize::mixer::stack {at} {
    set vds_quad [expr {[dict get $at v_if] - [dict get $at swing] - [dict get $at v_qs]}]
    set vds_rf [expr {[dict get $at v_qs] - [dict get $at v_sr]}]
    set stack [dict create v_if [dict get $at v_if]]
    foreach device {quad rf} vds [list $vds_quad $vds_rf] \
        vdsat [list [dict get $at vstar_quad] [dict get $at vstar_rf]] {
        dict set stack $device [dict create vds $vds vdsat $vdsat margin [expr {$vds - $vdsat}]]
    }
    return $stack
}

# every refusal at one corner
proc jarsize::mixer::refusals {at lo_frequency} {
    set corner [dict get $at corner]
    set stack [stack $at]
    set found {}
    lappend found [check_gate $corner [dict get $at gate_available] [dict get $at gate_needed]]
    foreach device {rf quad} name {"RF device" "quad device"} {
        lappend found [check_saturation $corner $name [dict get $stack $device vds] \
            [dict get $stack $device vdsat] [rule ${device}_margin]]
    }
    set signal [expr {max([dict get $at signal_p1], [dict get $at signal_twotone])}]
    lappend found [check_quad $corner [dict get $at rf_current] $signal [rule quad_ratio]]
    set s2d [dict get $at s2d]
    lappend found [check_current $corner [dict get $at total_current] [rule current_limit] \
        [list S2D [expr {[dict get $s2d current] + [dict get $s2d divider_current]}] D2S [dict get $at d2s current]]]
    lappend found [check_saturation $corner "S2D tail MIT" [dict get $s2d tail_vds] [dict get $s2d tail_vdsat] [rule s2d_margin]]
    lappend found [check_saturation $corner "S2D pair MI1" [dict get $s2d pair_vds] [dict get $s2d pair_vdsat] [rule s2d_margin]]
    lappend found [check_s2d_iip3 $corner [dict get $s2d iip3] [dict get $s2d iip3_need]]
    lappend found [check_sources $corner [dict get $at source_current] [dict get $at load_current]]
    lappend found [check_saturation $corner "IF source" \
        [expr {[dict get $at v_sd] - [dict get $at swing]}] [dict get $at vstar_source] [rule margin]]
    lappend found [check_saturation $corner "CM amplifier input MA2" \
        [expr {[dict get $at cmg] - [dict get $at cmt]}] [dict get $at vstar_amp] [rule margin]]
    lappend found [check_phase $corner [dict get $at cm_phase] [rule cm_phase]]
    lappend found [check_pole $corner [dict get $at pole] $lo_frequency [rule bw_min] [rule lo_attenuation]]
    return [lsearch -all -inline -not -exact $found ""]
}

# IIP3 the core needs at its own input, in dBm, for the whole chain's
# target with the planned S2D stage in front of it
proc jarsize::mixer::core_iip3 {params} {
    set target [expr {pow(10.0, [dict get $params iip3] / 10.0)}]
    set s2d [expr {pow(10.0, ([dict get $params iip3] + [rule s2d_iip3_margin]) / 10.0)}]
    return [expr {10.0 * log10(1.0 / (1.0 / $target - 1.0 / $s2d)) + [rule s2d_gain_db]}]
}

# IIP3 of the S2D and the core in cascade at one corner, in dBm at the RF
# pin, with the third-order terms taken in phase
proc jarsize::mixer::chain_iip3 {at} {
    set s2d [dict get $at s2d]
    set own [expr {pow(10.0, [dict get $s2d iip3] / 10.0)}]
    set core [expr {pow(10.0, [dict get $at iip3] / 10.0)}]
    return [expr {10.0 * log10(1.0 / (1.0 / $own + pow([dict get $s2d gain], 2) / $core))}]
}

# One sizing with its predictions and refusals at every corner.
proc jarsize::mixer::evaluate {params current gm_rs} {
    set design [size $params $current $gm_rs]
    set failed {}
    set worst_gain Inf
    set worst_iip3 Inf
    foreach corner [jarsize::corners::names] {
        set at [predict $design $corner]
        dict set design predicted $corner $at
        lappend failed {*}[refusals $at [dict get $params lo]]
        set worst_gain [expr {min($worst_gain, [dict get $at gain])}]
        set worst_iip3 [expr {min($worst_iip3, [dict get $at iip3])}]
    }
    set tt [dict get $design predicted tt]
    lappend failed {*}[lsearch -all -inline -not -exact \
        [list [check_degeneration [dict get $tt gm] [dict get $tt rs] [rule gm_rs_min]]] ""]
    dict set design failed $failed
    dict set design worst_gain $worst_gain
    dict set design worst_iip3 $worst_iip3
    return $design
}

# Search the RF current, and at each current step the degeneration up
# until the predicted IIP3 meets the core's need at every corner. Steps
# under the gm Rs floor are passed over, zero among them; the report
# shows the chosen point without degeneration for comparison. Of the points that meet it, the least current whose worst-corner
# gain meets the goal is kept, or else the most gain; with none, the most
# IIP3.
proc jarsize::mixer::search {params} {
    variable rules
    variable searched
    set key [list $params $rules [TableKey]]
    if {[info exists searched] && [dict exists $searched $key]} {
        return [dict get $searched $key]
    }
    set best [Search $params]
    dict set searched $key $best
    return $best
}

proc jarsize::mixer::Search {params} {
    lassign [rule search] first last step
    lassign [rule gm_rs_steps] rs_first rs_step rs_last
    set goal [expr {[dict get $params gain] - [rule s2d_gain_db] + [rule gain_margin]}]
    set need [core_iip3 $params]
    set best {}
    set best_failed {}
    set errors {}
    for {set current $first} {$current <= $last + 1e-12} {set current [expr {$current + $step}]} {
        set chosen {}
        for {set gm_rs $rs_first} {$gm_rs <= $rs_last + 1e-9} {set gm_rs [expr {$gm_rs + $rs_step}]} {
            if {$gm_rs < [rule gm_rs_min] - 1e-9} {
                continue
            }
            # More degeneration mends only the gm Rs floor and IIP3, and
            # through the strip count it moves the unit count and so the
            # current, so any other refusal ends the steps at this current.
            if {[catch {evaluate $params $current $gm_rs} design]} {
                lappend errors $design
                break
            }
            if {[dict get [dict get $design predicted tt] rf_current] > [rule core_plan] * 1.001} {
                continue
            }
            set failed [dict get $design failed]
            if {$failed ne ""} {
                if {$best_failed eq "" || [llength $failed] < [llength [dict get $best_failed failed]]} {
                    set best_failed $design
                }
                if {[llength $failed] == 1 && [string match "degeneration gm Rs*" [lindex $failed 0]]} {
                    continue
                }
                break
            }
            set met [expr {[dict get $design worst_iip3] >= $need}]
            dict set design iip3_met $met
            if {$met} {
                set chosen $design
                break
            }
            if {$chosen eq "" || [dict get $design worst_iip3] > [dict get $chosen worst_iip3]} {
                set chosen $design
            }
        }
        if {$chosen eq ""} {
            continue
        }
        set enough [expr {[dict get $chosen iip3_met] && [db [dict get $chosen worst_gain]] >= $goal}]
        dict set chosen enough $enough
        if {$best eq "" || [Better $chosen $best]} {
            set best $chosen
        }
    }
    if {$best eq ""} {
        if {$best_failed eq ""} {
            error "jarsize::mixer gilbert: no point of the search could be sized; the first failure: [lindex $errors 0]"
        }
        return $best_failed
    }
    return $best
}

# is point a better than point b (b found at a lower current)
proc jarsize::mixer::Better {a b} {
    if {[dict get $a iip3_met] != [dict get $b iip3_met]} {
        return [dict get $a iip3_met]
    }
    if {![dict get $a iip3_met]} {
        return [expr {[dict get $a worst_iip3] > [dict get $b worst_iip3] + 1e-9}]
    }
    if {[dict get $b enough]} {
        return 0
    }
    return [expr {[dict get $a enough] || [dict get $a worst_gain] > [dict get $b worst_gain] + 1e-12}]
}

# The device list that the netlist and the layout share.
proc jarsize::mixer::devices {design} {
    set unit [rule unit_width]
    set length [rule rf_length]
    set list {}

    # RF pair, degeneration and quad
    foreach side {1 2} drain {QS1 QS2} gate {GRF1 GRF2} source {SR1 SR2} {
        for {set i 0} {$i < [dict get $design rf_units]} {incr i} {
            set suffix [Suffix $i]
            lappend list [Device MR$side$suffix nfet_01v8 [list $drain $gate $source VSS] $unit $length rfpair]
        }
    }
    foreach side {1 2} source {SR1 SR2} {
        for {set i 0} {$i < [dict get $design strips]} {incr i} {
            lappend list [Device RS$side[Suffix $i] res_high_po_5p73 [list $source VSS VSS] 5.73 [dict get $design strip_length] rdeg]
        }
    }
    foreach index {1 2 3 4} drain {IFP IFN IFP IFN} gate {GLP GLN GLN GLP} source {QS1 QS1 QS2 QS2} {
        for {set i 0} {$i < [dict get $design quad_units]} {incr i} {
            lappend list [Device MQ$index[Suffix $i] nfet_01v8 [list $drain $gate $source VSS] $unit $length quad]
        }
    }

    # loads and IF pole
    lappend list [Device RD1 res_high_po_1p41 {VDD IFP VSS} 1.41 [dict get $design load_length] rload]
    lappend list [Device RD2 res_high_po_1p41 {VDD IFN VSS} 1.41 [dict get $design load_length] rload]
    foreach side {1 2} node {IFP IFN} {
        for {set i 0} {$i < [dict get $design if_units]} {incr i} {
            set name CIF$side
            if {[dict get $design if_units] > 1} {
                append name [Suffix $i]
            }
            lappend list [Device $name cap_mim_m3_1 [list $node VSS] [dict get $design if_side] [dict get $design if_side] cif]
        }
    }

    # RF and LO couplings with their bias resistors
    set side [dict get $design rf_coupling]
    lappend list [Device CR1 cap_mim_m3_1 {GRF1 RFP} $side $side crf]
    lappend list [Device CR2 cap_mim_m3_1 {GRF2 RFN} $side $side crf]
    set bias [dict get $design bias_length]
    lappend list [Device RB1 res_high_po_0p35 {VBRF GRF1 VSS} 0.35 $bias rbrf]
    lappend list [Device RB2 res_high_po_0p35 {VBRF GRF2 VSS} 0.35 $bias rbrf]
    set side [dict get $design lo_coupling]
    lappend list [Device CL1 cap_mim_m3_1 {GLP LOP} $side $side clo]
    lappend list [Device CL2 cap_mim_m3_1 {GLN LON} $side $side clo]
    lappend list [Device RL1 res_high_po_0p35 {VBLO GLP VSS} 0.35 $bias rblo]
    lappend list [Device RL2 res_high_po_0p35 {VBLO GLN VSS} 0.35 $bias rblo]

    # LO bias divider
    lassign [dict get $design divider] upper lower
    lappend list {*}[Series RV1 res_high_po_0p35 VDD VBLO $upper rdiv]
    lappend list {*}[Series RV2 res_high_po_0p35 VBLO VSS $lower rdiv]

    # constant-gm reference with start-up
    lassign [rule nref] nw nl
    lassign [rule pref] pw pl
    lappend list [Device MB1 nfet_01v8 {VN VN VSS VSS} $nw $nl refn]
    for {set i 0} {$i < [rule ref_ratio]} {incr i} {
        lappend list [Device MB2[Suffix $i] nfet_01v8 {VP VN SB VSS} $nw $nl refn]
    }
    lappend list [Device RREF res_high_po_0p69 {SB VSS VSS} 0.69 [dict get $design ref_length] rref]
    lappend list [Device MB3 pfet_01v8 {VN VP VDD VDD} $pw $pl refp]
    lappend list [Device MB4 pfet_01v8 {VP VP VDD VDD} $pw $pl refp]
    # MS1 sinks VP to ground. Tied into VN it held VP and VN together at ss,
    # -40 C and 1.71 V, below MS2's threshold, and the reference stayed off.
    lappend list [Device MS1 nfet_01v8 {VP SU VSS VSS} {*}[rule startup_n] refn]
    lappend list [Device MS2 nfet_01v8 {SU VN VSS VSS} {*}[rule startup_sink] refn]
    lappend list [Device MS3 pfet_01v8 {SU VSS VDD VDD} {*}[rule startup_pull] refp]

    # replica of one RF unit and its strip
    for {set i 0} {$i < [dict get $design mirror]} {incr i} {
        lappend list [Device MB5[Suffix $i] pfet_01v8 {VBRF VP VDD VDD} $pw $pl refp]
    }
    lappend list [Device MREP nfet_01v8 {VBRF VBRF SREP VSS} $unit $length replica]
    set count [dict get $design replica_strips]
    set node SREP
    for {set i 0} {$i < $count} {incr i} {
        set next [expr {$i == $count - 1 ? "VSS" : "SREP_[expr {$i + 1}]"}]
        set name [expr {$count > 1 ? "RREP[Suffix $i]" : "RREP"}]
        lappend list [Device $name res_high_po_5p73 [list $node $next VSS] 5.73 [dict get $design strip_length] replica]
        set node $next
    }
    set side [dict get $design decouple]
    lappend list [Device CB cap_mim_m3_1 {VBRF VSS} $side $side cdec]

    # IF common-mode loop: sources, amplifier, sense strings, reference divider
    set source_length [dict get $design source_length]
    foreach side {1 2} drain {IFP IFN} {
        for {set i 0} {$i < [dict get $design source_units]} {incr i} {
            lappend list [Device MP$side[Suffix $i] pfet_01v8 [list $drain CMG VDD VDD] \
                [rule source_width] $source_length csrc]
        }
    }
    foreach name {MA1 MA2 MA3 MA4} model {nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8} \
            pins {{CMD CMS CMT VSS} {CMG CMR CMT VSS} {CMD CMD VDD VDD} {CMG CMD VDD VDD}} \
            size [list [rule amp_pair] [rule amp_pair] [rule amp_load] [rule amp_load]] \
            group {cmpair cmpair cmload cmload} {
        for {set i 0} {$i < [rule amp_units]} {incr i} {
            set unit [expr {[rule amp_units] > 1 ? "$name[Suffix $i]" : $name}]
            lappend list [Device $unit $model $pins {*}$size $group]
        }
    }
    lappend list [Device MA5 nfet_01v8 {CMT VN VSS VSS} $nw $nl cmtail]
    set sense [dict get $design sense_ohms]
    lappend list {*}[Series RC1 res_high_po_0p35 IFP CMS $sense rsense]
    lappend list {*}[Series RC2 res_high_po_0p35 IFN CMS $sense rsense]
    lassign [dict get $design cm_divider] upper lower
    lappend list {*}[Series RM1 res_high_po_0p35 VDD CMR $upper rcm]
    lappend list {*}[Series RM2 res_high_po_0p35 CMR VSS $lower rcm]

    # S2D: RF into one gate, the other decoupled, outputs onto the RF pair's couplings
    lassign [rule nref] nw nl
    foreach side {1 2} drain {RFP RFN} gate {GI1 GI2} source {SI1 SI2} {
        for {set i 0} {$i < [dict get $design s2d_units]} {incr i} {
            lappend list [Device MI$side[Suffix $i] nfet_01v8 [list $drain $gate $source VSS] [rule unit_width] [rule rf_length] s2dpair]
        }
    }
    foreach side {1 2} source {SI1 SI2} {
        for {set i 0} {$i < [dict get $design s2d_strips]} {incr i} {
            lappend list [Device RI$side[Suffix $i] res_high_po_5p73 [list $source TI VSS] 5.73 [dict get $design s2d_strip_length] rs2d]
        }
    }
    for {set i 0} {$i < [dict get $design s2d_tail_units]} {incr i} {
        lappend list [Device MIT[Suffix $i] nfet_01v8 {TI VN VSS VSS} $nw $nl s2dtail]
    }
    lappend list [Device RDI1 res_high_po_1p41 {VDD RFP VSS} 1.41 [dict get $design s2d_load_length] rs2dload]
    lappend list [Device RDI2 res_high_po_1p41 {VDD RFN VSS} 1.41 [dict get $design s2d_load_length] rs2dload]
    set side [dict get $design rf_coupling]
    lappend list [Device CI1 cap_mim_m3_1 {GI1 RF} $side $side cs2d]
    lappend list [Device CI2 cap_mim_m3_1 {GI2 VSS} $side $side cs2d]
    lappend list [Device RGI1 res_high_po_0p35 {VBS GI1 VSS} 0.35 $bias rbs2d]
    lappend list [Device RGI2 res_high_po_0p35 {VBS GI2 VSS} 0.35 $bias rbs2d]
    lassign [dict get $design s2d_divider] upper lower
    lappend list {*}[Series RV3 res_high_po_0p35 VDD VBS $upper rdiv]
    lappend list {*}[Series RV4 res_high_po_0p35 VBS VSS $lower rdiv]
    set side [dict get $design decouple]
    lappend list [Device CBS cap_mim_m3_1 {VBS VSS} $side $side cdec]

    # D2S: pair on the IF nodes, PMOS mirror load, IFO on the mirror's output
    set width [dict get $design d2s_width]
    foreach side {1 2} drain {DO IFO} gate {IFP IFN} {
        for {set i 0} {$i < [dict get $design d2s_units]} {incr i} {
            lappend list [Device MO$side[Suffix $i] nfet_01v8 [list $drain $gate TO VSS] $width [rule rf_length] d2spair]
        }
    }
    lassign [dict get $design d2s_load] pw pl
    foreach name {MO3 MO4} pins {{DO DO VDD VDD} {IFO DO VDD VDD}} {
        for {set i 0} {$i < [dict get $design d2s_load_units]} {incr i} {
            lappend list [Device $name[Suffix $i] pfet_01v8 $pins $pw $pl d2sload]
        }
    }
    for {set i 0} {$i < [dict get $design d2s_tail_units]} {incr i} {
        lappend list [Device MOT[Suffix $i] nfet_01v8 {TO VN VSS VSS} $nw $nl d2stail]
    }

    # Miller capacitors, top plate on the source gates
    set side [dict get $design comp_side]
    lappend list [Device CC1 cap_mim_m3_1 {CMG IFP} $side $side ccomp]
    lappend list [Device CC2 cap_mim_m3_1 {CMG IFN} $side $side ccomp]
    return $list
}

proc jarsize::mixer::Suffix {index} {
    set letters abcdefghijklmnopqrstuvwxyz
    if {$index >= 26 * 27} {
        error "more than [expr {26 * 27}] units"
    }
    if {$index < 26} {
        return [string index $letters $index]
    }
    return [string index $letters [expr {$index / 26 - 1}]][string index $letters [expr {$index % 26}]]
}


proc jarsize::mixer::Device {name model pins w l group} {
    return [dict create name $name model $model pins $pins w $w l $l group $group]
}

# A long resistor as equal series strips no longer than the rule allows.
proc jarsize::mixer::Series {name model from to ohms group} {
    set width [dict get $jarsize::corners::resistor $model width]
    set count 1
    while {[jarsize::corners::resistor_length $model [expr {$ohms / $count}]] > [rule strip_max]} {
        incr count
    }
    set strip [expr {round([jarsize::corners::resistor_length $model [expr {$ohms / $count}]] * 100.0) / 100.0}]
    set list {}
    set node $from
    for {set i 0} {$i < $count} {incr i} {
        set next [expr {$i == $count - 1 ? $to : "${name}_[expr {$i + 1}]"}]
        set unit_name [expr {$count > 1 ? "$name[Suffix $i]" : $name}]
        lappend list [Device $unit_name $model [list $node $next VSS] $width $strip $group]
        set node $next
    }
    return $list
}

proc jarsize::mixer::report {design} {
    set params [dict get $design params]
    set lines {}
    lappend lines [format "sizing from the gm/ID tables: RF device %d x %.1f um, quad device %d x %.1f um, L %.2f um" \
        [dict get $design rf_units] [rule unit_width] [dict get $design quad_units] [rule unit_width] [rule rf_length]]
    lappend lines [format "degeneration %d strips a side of res_high_po_5p73 L=%.2f (gm Rs %.2f), loads res_high_po_1p41 L=%.2f, IF MIM %d x %.2f um" \
        [dict get $design strips] [dict get $design strip_length] [dict get $design gm_rs] \
        [dict get $design load_length] [dict get $design if_units] [dict get $design if_side]]
    lappend lines [format "reference %.1f uA nominal, replica mirror %d, divider %.1f k / %.1f k" \
        [expr {[dict get $design ref_current] * 1e6}] [dict get $design mirror] \
        {*}[lmap r [dict get $design divider] {expr {$r / 1e3}}]]
    lappend lines [format "%-8s %6s %7s %8s %6s %6s %7s %7s %7s %8s %6s" \
        corner VDD I_rf/mA I_tot/mA V_blo V_qs gain/dB IIP3 P1dB pole/MHz quad_x]
    foreach corner [jarsize::corners::names] {
        set at [dict get $design predicted $corner]
        set signal [expr {max([dict get $at signal_p1], [dict get $at signal_twotone])}]
        lappend lines [format "%-8s %6.3f %7.3f %8.3f %6.3f %6.3f %7.2f %7.2f %7.2f %8.0f %6.2f" \
            $corner [dict get $at vdd] [expr {[dict get $at rf_current] * 1e3}] \
            [expr {[dict get $at total_current] * 1e3}] [dict get $at v_blo] [dict get $at v_qs] \
            [db [dict get $at gain]] [dict get $at iip3] [dict get $at p1db] \
            [expr {[dict get $at pole] / 1e6}] [expr {[dict get $at rf_current] / $signal}]]
    }
    lappend lines "IIP3 and P1dB in dBm at the core's differential RF pins. V_qs is the quad source at the LO zero crossing. I_tot holds the S2D and D2S."
    lappend lines "quad_x is the quad pair's DC current over the larger RF signal peak (-10 dBm or the two-tone peak) through the predicted S2D and the core."

    # S2D and D2S at each corner
    lassign [dict get $design s2d_divider] upper lower
    lassign [dict get $design d2s_load] load_width load_length
    lappend lines [format "S2D: pair %d x %.1f um L %.2f a side, degeneration %d strip(s) of res_high_po_5p73 L=%.2f, tail %d x MIT (W=4 L=1), loads res_high_po_1p41 L=%.2f, VBS divider %.1f k / %.1f k" \
        [dict get $design s2d_units] [rule unit_width] [rule rf_length] [dict get $design s2d_strips] \
        [dict get $design s2d_strip_length] [dict get $design s2d_tail_units] [dict get $design s2d_load_length] \
        [expr {$upper / 1e3}] [expr {$lower / 1e3}]]
    lappend lines [format "D2S: pair %d x %.1f um L %.2f a side, mirror pfet %d x %.1f um L %.2f a side, tail %d x MOT (W=4 L=1)" \
        [dict get $design d2s_units] [dict get $design d2s_width] [rule rf_length] \
        [dict get $design d2s_load_units] $load_width $load_length [dict get $design d2s_tail_units]]
    lappend lines [format "%-8s %9s %7s %8s %7s %8s %8s %6s %9s %8s %9s %9s" \
        corner I_s2d/mA gain/dB pole/MHz IIP3 mrg_tail mrg_pair VBS I_d2s/mA mrg_MOT chain/dB chain_IIP3]
    foreach corner [jarsize::corners::names] {
        set at [dict get $design predicted $corner]
        set s2d [dict get $at s2d]
        lappend lines [format "%-8s %9.3f %7.2f %8.0f %7.2f %8.3f %8.3f %6.3f %9.3f %8.3f %9.2f %9.2f" \
            $corner [expr {[dict get $s2d current] * 1e3}] [db [dict get $s2d gain]] [expr {[dict get $s2d pole] / 1e6}] \
            [dict get $s2d iip3] [expr {[dict get $s2d tail_vds] - [dict get $s2d tail_vdsat]}] \
            [expr {[dict get $s2d pair_vds] - [dict get $s2d pair_vdsat]}] [dict get $s2d vbs] \
            [expr {[dict get $at d2s current] * 1e3}] [dict get $at d2s tail_margin] \
            [expr {[db [dict get $s2d gain]] + [db [dict get $at gain]]}] [chain_iip3 $at]]
    }
    lappend lines [format "S2D gain at %.0f MHz with its output pole, own IIP3 in dBm at the RF pin; a tail or pair margin under %.3f V on the trough at %.0f dBm, or an own IIP3 under %.2f dBm, is refused. The D2S tail margin is printed only." \
        [expr {[dict get $params rf] / 1e6}] [rule s2d_margin] [rule pin_p1] [expr {[dict get $params iip3] + [rule s2d_iip3_margin]}]]

    # stack at each corner
    lappend lines [format "%-8s %6s %6s %8s %8s %6s %8s %9s" \
        corner V_if VDS_q VDSAT_q margin_q VDS_rf VDSAT_rf margin_rf]
    foreach corner [jarsize::corners::names] {
        set stack [stack [dict get $design predicted $corner]]
        lappend lines [format "%-8s %6.3f %6.3f %8.3f %8.3f %6.3f %8.3f %9.3f" \
            $corner [dict get $stack v_if] \
            {*}[concat {*}[lmap device {quad rf} {lmap key {vds vdsat margin} {dict get $stack $device $key}}]]]
    }
    lappend lines [format "V_if is the IF common mode and VDS_q the quad's VDS at the trough of the IF swing at %.0f dBm through the S2D and the core." \
        [rule pin_p1]]
    lappend lines [format "VDSAT is 2/(gm/ID) from the tables, and a margin (VDS - VDSAT) under %.3f V on the quad or %.3f V on the RF device is refused." \
        [rule quad_margin] [rule rf_margin]]
    lappend lines [format "IF common-mode loop: sources %d x %.1f um L %.2f a side, sense %.1f k a side, divider %.1f k / %.1f k, Miller MIM %.2f um a side" \
        [dict get $design source_units] [rule source_width] [dict get $design source_length] \
        [expr {[dict get $design sense_ohms] / 1e3}] {*}[lmap r [dict get $design cm_divider] {expr {$r / 1e3}}] \
        [dict get $design comp_side]]
    lappend lines "mrg is VDS - VDSAT of the amplifier's devices; only MA2 is refused under the margin, MA1 and the tail MA5 are printed (signoff/pending, jarsize:loop:amp_headroom)"
    lappend lines [format "%-8s %6s %9s %9s %6s %6s %7s %7s %9s %7s %8s %8s %8s" \
        corner V_cm I_load/mA I_src/mA V_sd V_g R_out UGF/MHz p_if/MHz PM/deg mrg_MA1 mrg_MA2 mrg_MA5]
    foreach corner [jarsize::corners::names] {
        set at [dict get $design predicted $corner]
        lappend lines [format "%-8s %6.3f %9.3f %9.3f %6.3f %6.3f %7.0f %7.1f %9.0f %7.1f %8.3f %8.3f %8.3f" \
            $corner [dict get $at v_cm] [expr {[dict get $at load_current] * 1e3}] \
            [expr {[dict get $at source_current] * 1e3}] [dict get $at v_sd] [dict get $at cmg] \
            [dict get $at r_out] [expr {[dict get $at ugf] / 1e6}] [expr {[dict get $at if_node_pole] / 1e6}] \
            [dict get $at cm_phase] \
            [expr {[dict get $at cmd] - [dict get $at cmt] - [dict get $at vstar_amp]}] \
            [expr {[dict get $at cmg] - [dict get $at cmt] - [dict get $at vstar_amp]}] \
            [expr {[dict get $at cmt] - [dict get $at vstar_tail]}]]
    }

    # the core against its share of the targets
    set goal [expr {[dict get $params gain] - [rule s2d_gain_db] + [rule gain_margin]}]
    set need [core_iip3 $params]
    lappend lines [format "worst-corner core gain %.2f dB against the goal of %.2f dB (%s)" \
        [db [dict get $design worst_gain]] $goal [expr {[db [dict get $design worst_gain]] >= $goal ? "met" : "not met"}]]
    lappend lines [format "worst-corner core IIP3 %.2f dBm against the %.2f dBm that the %+.1f dBm target needs behind the planned S2D (%s)" \
        [dict get $design worst_iip3] $need [dict get $params iip3] \
        [expr {[dict get $design worst_iip3] >= $need ? "met" : "not met"}]]

    # whole chain with the predicted S2D
    set tt [dict get $design predicted tt]
    lappend lines [format "whole chain at tt with the predicted S2D: gain %.2f dB and IIP3 %.2f dBm against %.1f dB and %+.1f dBm" \
        [expr {[db [dict get $tt s2d gain]] + [db [dict get $tt gain]]}] [chain_iip3 $tt] \
        [dict get $params gain] [dict get $params iip3]]

    if {[dict exists $design undegenerated]} {
        set bare [dict get $design undegenerated]
        lappend lines [format "without degeneration at the same target current: gain %s dB, IIP3 %s dBm (tt ss_hot ff_cold), under the gm Rs floor of %.2f" \
            [join [lmap corner [jarsize::corners::names] {format %.2f [db [dict get $bare predicted $corner gain]]}] " / "] \
            [join [lmap corner [jarsize::corners::names] {format %.2f [dict get $bare predicted $corner iip3]}] " / "] \
            [rule gm_rs_min]]
    }
    return [join $lines \n]
}

proc jarsize::mixer::gilbert {args} {
    variable cell
    variable ports
    set spec {
        {rf    real {}    1e8 3e9}
        {lo    real {}    1e8 3e9}
        {vdd   real {}    1.62 1.98}
        {gain  real {}    0 20}
        {iip3  real {}    -20 20}
        {out   string design/gilbert_mixer}
        {tables string build/gmid}
        {emit  bool 1}
        {quiet bool 0}
    }
    set params [jarsize::options::parse "jarsize::mixer gilbert" $spec $args]
    set if_frequency [expr {abs([dict get $params rf] - [dict get $params lo])}]
    if {$if_frequency < 1e6 || $if_frequency > 400e6} {
        error "jarsize::mixer gilbert: options -rf and -lo give an IF of [expr {$if_frequency / 1e6}] MHz, outside what jarsize can serve (1 to 400 MHz)" \
            {} {JARSIZE OPTION}
    }

    # every table is read and checked before the search
    set jarsize::mos::folder [dict get $params tables]
    foreach device {nfet_01v8 pfet_01v8} {
        foreach corner [jarsize::corners::names] {
            if {[catch {jarsize::mos::table $device $corner} message]} {
                error "jarsize::mixer gilbert: $message" {} {JARSIZE TABLE}
            }
        }
    }
    set design [search $params]
    if {![catch {evaluate $params [dict get $design target_current] 0.0} bare]} {
        dict set design undegenerated $bare
    }
    set text [report $design]
    if {![dict get $params quiet]} {
        puts $text
    }
    if {[dict get $design failed] ne ""} {
        error "jarsize::mixer gilbert: refused, the best point found fails:\n  [join [dict get $design failed] "\n  "]\n$text" \
            {} {JARSIZE REFUSED}
    }
    if {![dict get $params emit]} {
        return $design
    }

    # where the files go and how loud the tool is do not belong in the views
    set words {}
    foreach {flag value} $args {
        if {$flag ni {-out -quiet -emit -tables}} {
            lappend words $flag $value
        }
    }
    set command "jarsize::mixer gilbert [join $words]"
    set devices [devices $design]
    set folder [dict get $params out]
    file mkdir $folder
    set header [list "$cell: generated by jarsize $jarsize::version, do not edit" "command: $command"]
    Write [file join $folder $cell.spice] [jarsize::netlist::subckt $cell $ports $devices $header]
    jarsize::layout::emit $devices [file join $folder ${cell}_layout.tcl] $command
    return $design
}

proc jarsize::mixer::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
