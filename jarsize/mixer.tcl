# Gilbert mixer: first-cut sizing, corner checks and emitted views
namespace eval jarsize::mixer {
    namespace export gilbert
    namespace ensemble create

    variable cell gilbert_mixer
    variable ports {VDD VSS RFP RFN LOP LON IFP IFN}

    # design rules of the first cut
    variable rules {
        unit_width      5.0
        rf_length       0.15
        rf_overdrive    0.20
        quad_overdrive  0.20
        gm_rs           0.25
        gm_rs_min       0.20
        margin          0.10
        lo_margin       0.05
        ref_current     25e-6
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
        s2d_gain_db     5.0
        lo_loss_db      1.5
        if_pole         180e6
        bw_min          110e6
        lo_attenuation  6.0
        quad_ratio      1.3
        current_limit   3.9e-3
        core_plan       1.0e-3
        reserve         0.95e-3
        reserve_spread  1.10
        gain_margin     1.0
        cox             8.5e-15
        overlap         0.6e-15
        drain_cap       1.0e-15
        r_load          1000.0
        v_lo            0.3
        pin_p1          -10.0
        pin_twotone     -30.0
        rf_rcoupling    17.0
        lo_rcoupling    10.0
        search          {0.60e-3 1.60e-3 0.05e-3}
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

# Refusals. Each returns "" when the point passes, or the reason.

proc jarsize::mixer::check_gate {corner available needed} {
    if {$available < $needed} {
        return [format "%s: RF gate needs %.3f V but the replica mirror can give %.3f V" \
            $corner $needed $available]
    }
    return ""
}

proc jarsize::mixer::check_saturation {corner device vds vdsat margin} {
    if {$vds < $vdsat + $margin - 1e-9} {
        return [format "%s: %s has VDS %.3f V, under VDSAT %.3f V plus %.2f V" \
            $corner $device $vds $vdsat $margin]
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

proc jarsize::mixer::check_current {corner total limit} {
    if {$total > $limit * (1.0 + 1e-9)} {
        return [format "%s: supply current %.3f mA is over %.2f mA" \
            $corner [expr {$total * 1e3}] [expr {$limit * 1e3}]]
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

proc jarsize::mixer::check_degeneration {gm rs minimum} {
    if {$gm * $rs < $minimum - 1e-9} {
        return [format "degeneration gm Rs = %.3f is under %.2f" [expr {$gm * $rs}] $minimum]
    }
    return ""
}

# Size the mixer for one RF device current at tt.
proc jarsize::mixer::size {params current} {
    set unit [rule unit_width]
    set length [rule rf_length]
    set design [dict create params $params target_current $current]

    # RF pair from the overdrive rule
    lassign [jarsize::corners::mos tt nshort] k vt
    set width [expr {2.0 * $current * $length / ($k * pow([rule rf_overdrive], 2))}]
    set units [expr {max(2, int(ceil($width / $unit - 1e-9)))}]

    # degeneration: S strips a side and a replica of q strips in series,
    # with N = q S units, so the replica carries exactly 1/N of a device
    set wrf [expr {$units * $unit}]
    set gm [expr {sqrt(2.0 * $k * $wrf / $length * $current)}]
    set rs [expr {[rule gm_rs] / $gm}]
    set shortest [jarsize::corners::resistance res_high_po_5p73 0.5 tt]
    set strips [expr {int(ceil($shortest / $rs))}]
    set units [expr {$strips * int(ceil(double($units) / $strips))}]
    dict set design rf_units $units
    dict set design strips $strips
    dict set design replica_strips [expr {$units / $strips}]
    set strip_length [jarsize::corners::resistor_length res_high_po_5p73 [expr {$strips * $rs}]]
    dict set design strip_length [expr {round($strip_length * 100.0) / 100.0}]

    # replica mirror ratio sets the current
    set ref [rule ref_current]
    set mirror [expr {max(1, int(round($current / ($units * $ref))))}]
    dict set design mirror $mirror
    set current [expr {$units * $mirror * $ref}]
    dict set design rf_current $current

    # constant-gm reference
    lassign [rule nref] nw nl
    lassign [jarsize::corners::mos tt nlong] kn
    set k1 [expr {$kn * $nw / $nl}]
    set ratio [rule ref_ratio]
    set vov1 [expr {sqrt(2.0 * $ref / $k1)}]
    set rref [expr {$vov1 * (1.0 - 1.0 / sqrt($ratio)) / $ref}]
    for {set pass 0} {$pass < 20} {incr pass} {
        set shift [jarsize::corners::body_shift [expr {$ref * $rref}]]
        set rref [expr {($vov1 * (1.0 - 1.0 / sqrt($ratio)) - $shift) / $ref}]
    }
    dict set design ref_length [expr {round([jarsize::corners::resistor_length res_high_po_0p69 $rref] * 100.0) / 100.0}]

    # quad from its overdrive at half the RF current
    set qwidth [expr {$current * $length / ($k * pow([rule quad_overdrive], 2))}]
    set qunits [expr {max(2, 2 * int(ceil($qwidth / $unit / 2.0 - 1e-9)))}]
    dict set design quad_units $qunits

    # couplings and bias resistors
    set cgg [expr {$wrf * ($length * [rule cox] + [rule overlap])}]
    set cquad [expr {2.0 * $qunits * $unit * ($length * [rule cox] + [rule overlap])}]
    dict set design rf_coupling [jarsize::corners::mim_side [expr {max(1e-12, [rule rf_rcoupling] * $cgg)}]]
    dict set design lo_coupling [jarsize::corners::mim_side [expr {max(0.5e-12, [rule lo_rcoupling] * $cquad)}]]
    dict set design bias_length [expr {round([jarsize::corners::resistor_length res_high_po_0p35 [rule bias_resistor]] * 100.0) / 100.0}]
    dict set design decouple [jarsize::corners::mim_side [rule decouple]]

    # node voltages at ss_hot, the corner with least headroom
    dict set design load_length 1.0
    dict set design divider {30000.0 30000.0}
    dict set design if_units 1
    dict set design if_side 10.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set at [predict $design ss_hot]
        set vdd [dict get $at vdd]
        set vqs [expr {[dict get $at v_sr] + [dict get $at vov_rf] + [rule margin] + [rule lo_margin]}]
        set vblo [expr {$vqs + [dict get $at vt_quad] + [dict get $at vov_quad]}]
        set total [expr {[dict get $params vdd] / [rule divider_current]}]
        set lower [expr {$total * $vblo / $vdd}]
        dict set design divider [list [expr {$total - $lower}] $lower]

        set vif [expr {$vqs + [dict get $at vov_quad] + [rule margin] + [dict get $at swing]}]
        set rd [expr {($vdd - $vif) / [dict get $at rf_current] / [dict get $at res]}]
        dict set design load_length [expr {round([jarsize::corners::resistor_length res_high_po_1p41 $rd] * 100.0) / 100.0}]

        # IF capacitors for the pole at tt
        set tt [predict $design tt]
        set cif [expr {1.0 / (2.0 * acos(-1) * [dict get $tt r_out] * [rule if_pole]) - [dict get $tt c_par]}]
        set plate [rule mim_max]
        set most [jarsize::corners::mim $plate $plate tt]
        set count [expr {max(1, int(ceil($cif / $most)))}]
        dict set design if_units $count
        dict set design if_side [jarsize::corners::mim_side [expr {$cif / $count}]]
    }
    return $design
}

# Square-law prediction of one corner
proc jarsize::mixer::predict {design corner} {
    set params [dict get $design params]
    set vdd [jarsize::corners::supply $corner [dict get $params vdd]]
    set unit [rule unit_width]
    set length [rule rf_length]
    set units [dict get $design rf_units]
    set wrf [expr {$units * $unit}]
    set res_factor [dict get $jarsize::corners::passive $corner res]

    # reference and replica
    lassign [rule nref] nw nl
    lassign [jarsize::corners::mos $corner nlong] kn
    set k1 [expr {$kn * $nw / $nl}]
    set rref [jarsize::corners::resistance res_high_po_0p69 [dict get $design ref_length] $corner]
    set iref [Reference $k1 $rref [rule ref_ratio]]
    set irep [expr {[dict get $design mirror] * $iref}]

    # replica sets the gate, the RF unit sits at a lower VDS
    lassign [jarsize::corners::mos $corner nshort] k vt
    set rstrip [jarsize::corners::resistance res_high_po_5p73 [dict get $design strip_length] $corner]
    set rs [expr {$rstrip / [dict get $design strips]}]
    set vrep [expr {$vt + sqrt(2.0 * $irep * $length / ($k * $unit)) + $irep * $rstrip * [dict get $design replica_strips]}]
    set wq [expr {[dict get $design quad_units] * $unit}]
    lassign [dict get $design divider] upper lower
    set vblo [expr {$vdd * $lower / ($upper + $lower)}]
    set lambda $jarsize::corners::lambda_short
    set irf [expr {$units * $irep}]
    for {set pass 0} {$pass < 20} {incr pass} {
        set vovq [expr {sqrt($irf * $length / ($k * $wq))}]
        set vqs [expr {$vblo - $vt - $vovq}]
        set vds [expr {$vqs - $irf * $rs}]
        set irf [expr {$units * $irep * (1.0 + $lambda * $vds) / (1.0 + $lambda * $vrep)}]
    }

    # RF device
    set vov [expr {sqrt(2.0 * $irf * $length / ($k * $wrf))}]
    set gm [expr {2.0 * $irf / $vov}]
    set big_gm [expr {$gm / (1.0 + $gm * $rs)}]
    set vsr [expr {$irf * $rs}]

    # load, output and gain
    set rd [jarsize::corners::resistance res_high_po_1p41 [dict get $design load_length] $corner]
    set rout [parallel $rd [expr {[rule r_load] / 2.0}]]
    set cgg [expr {$wrf * ($length * [rule cox] + [rule overlap])}]
    set side [dict get $design rf_coupling]
    set coupling [jarsize::corners::mim $side $side $corner]
    set divider [expr {$coupling / ($coupling + $cgg)}]
    set gain [expr {2.0 / acos(-1) * $big_gm * $rout * $divider * pow(10.0, -[rule lo_loss_db] / 20.0)}]
    set vif [expr {$vdd - $irf * $rd}]
    set swing [expr {$gain * [peak [rule pin_p1]] / 2.0}]

    # IF pole
    set cpar [expr {2.0 * $wq * [rule drain_cap]}]
    set side [dict get $design if_side]
    set cif [expr {[dict get $design if_units] * [jarsize::corners::mim $side $side $corner] + $cpar}]
    set pole [expr {1.0 / (2.0 * acos(-1) * $rout * $cif)}]

    # replica mirror headroom
    lassign [rule pref] pw pl
    lassign [jarsize::corners::mos $corner plong] kp vtp
    set vovp [expr {sqrt(2.0 * $irep / ($kp * [dict get $design mirror] * $pw / $pl))}]
    set available [expr {$vdd - $vovp - [rule margin]}]
    set needed [expr {$vt + $vov + $vsr}]

    # signal current in one RF device
    set signal_p1 [expr {$big_gm * [peak [rule pin_p1]] / 2.0 * $divider}]
    set signal_two [expr {$big_gm * 2.0 * [peak [rule pin_twotone]] / 2.0 * $divider}]

    # supply current
    set idiv [expr {$vdd / (($upper + $lower) * $res_factor)}]
    set total [expr {2.0 * $irf + 2.0 * $iref + $irep + $idiv}]

    # S2D and D2S at their planned current until they are built
    set spread [expr {$corner eq "tt" ? 1.0 : [rule reserve_spread]}]
    set reserve [expr {[rule reserve] * $spread}]

    return [dict create corner $corner vdd $vdd res $res_factor \
        ref_current $iref replica_current $irep rf_current $irf \
        vov_rf $vov gm $gm rs $rs big_gm $big_gm v_sr $vsr \
        vt_quad $vt vov_quad $vovq v_blo $vblo v_qs $vqs \
        r_load $rd r_out $rout v_if $vif swing $swing gain $gain \
        c_par $cpar c_if $cif pole $pole \
        gate_available $available gate_needed $needed \
        signal_p1 $signal_p1 signal_twotone $signal_two \
        divider_current $idiv block_current $total reserve $reserve \
        total_current [expr {$total + $reserve}]]
}

# constant-gm current with the body effect of the wide device
proc jarsize::mixer::Reference {k1 resistance ratio} {
    set low 0.0
    set high 1e-3
    for {set pass 0} {$pass < 60} {incr pass} {
        set current [expr {($low + $high) / 2.0}]
        set drop [expr {sqrt(2.0 * $current / $k1) * (1.0 - 1.0 / sqrt($ratio))
            - [jarsize::corners::body_shift [expr {$current * $resistance}]]}]
        if {$current * $resistance < $drop} {
            set low $current
        } else {
            set high $current
        }
    }
    return $current
}

# every refusal at one corner
proc jarsize::mixer::refusals {at lo_frequency} {
    set corner [dict get $at corner]
    set found {}
    lappend found [check_gate $corner [dict get $at gate_available] [dict get $at gate_needed]]
    lappend found [check_saturation $corner "RF device" \
        [expr {[dict get $at v_qs] - [dict get $at v_sr]}] [dict get $at vov_rf] [rule margin]]
    lappend found [check_saturation $corner "quad device" \
        [expr {[dict get $at v_if] - [dict get $at swing] - [dict get $at v_qs]}] [dict get $at vov_quad] [rule margin]]
    set signal [expr {max([dict get $at signal_p1], [dict get $at signal_twotone])}]
    lappend found [check_quad $corner [dict get $at rf_current] $signal [rule quad_ratio]]
    lappend found [check_current $corner [dict get $at total_current] [rule current_limit]]
    lappend found [check_pole $corner [dict get $at pole] $lo_frequency [rule bw_min] [rule lo_attenuation]]
    return [lsearch -all -inline -not -exact $found ""]
}

# Search the RF current: the least current whose worst-corner core gain
# meets the target with margin, or else the most gain.
proc jarsize::mixer::search {params} {
    lassign [rule search] first last step
    set goal [expr {[dict get $params gain] - [rule s2d_gain_db] + [rule gain_margin]}]
    set best {}
    set best_failed {}
    for {set current $first} {$current <= $last + 1e-12} {set current [expr {$current + $step}]} {
        if {[catch {size $params $current} design]} {
            continue
        }
        if {[dict get [predict $design tt] rf_current] > [rule core_plan] * 1.001} {
            continue
        }
        set failed {}
        set worst Inf
        foreach corner [jarsize::corners::names] {
            set at [predict $design $corner]
            dict set design predicted $corner $at
            lappend failed {*}[refusals $at [dict get $params lo]]
            set worst [expr {min($worst, [dict get $at gain])}]
        }
        set tt [dict get $design predicted tt]
        lappend failed {*}[lsearch -all -inline -not -exact \
            [list [check_degeneration [dict get $tt gm] [dict get $tt rs] [rule gm_rs_min]]] ""]
        dict set design failed $failed
        dict set design worst_gain $worst
        if {$failed eq ""} {
            set enough [expr {[db $worst] >= $goal}]
            dict set design enough $enough
            if {$best eq "" || (!$enough && $worst > [dict get $best worst_gain] + 1e-9)
                    || ($enough && ![dict get $best enough])} {
                set best $design
            }
        } elseif {$best_failed eq "" || [llength $failed] < [llength [dict get $best_failed failed]]} {
            set best_failed $design
        }
    }
    if {$best eq ""} {
        if {$best_failed eq ""} {
            error "jarsize::mixer gilbert: no point of the search could be sized"
        }
        return $best_failed
    }
    return $best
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
    lappend list [Device CR1 cap_mim_m3_1 {RFP GRF1} $side $side crf]
    lappend list [Device CR2 cap_mim_m3_1 {RFN GRF2} $side $side crf]
    set bias [dict get $design bias_length]
    lappend list [Device RB1 res_high_po_0p35 {VBRF GRF1 VSS} 0.35 $bias rbrf]
    lappend list [Device RB2 res_high_po_0p35 {VBRF GRF2 VSS} 0.35 $bias rbrf]
    set side [dict get $design lo_coupling]
    lappend list [Device CL1 cap_mim_m3_1 {LOP GLP} $side $side clo]
    lappend list [Device CL2 cap_mim_m3_1 {LON GLN} $side $side clo]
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
    return $list
}

proc jarsize::mixer::Suffix {index} {
    set letters abcdefghijklmnopqrstuvwxyz
    if {$index >= 26} {
        error "more than 26 units"
    }
    return [string index $letters $index]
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
    lappend lines [format "first-cut sizing: RF device %d x %.1f um, quad device %d x %.1f um, L %.2f um" \
        [dict get $design rf_units] [rule unit_width] [dict get $design quad_units] [rule unit_width] [rule rf_length]]
    lappend lines [format "degeneration %d strips a side of res_high_po_5p73 L=%.2f, loads res_high_po_1p41 L=%.2f, IF MIM %d x %.2f um" \
        [dict get $design strips] [dict get $design strip_length] [dict get $design load_length] \
        [dict get $design if_units] [dict get $design if_side]]
    lappend lines [format "reference 25 uA nominal, replica mirror %d, divider %.1f k / %.1f k" \
        [dict get $design mirror] {*}[lmap r [dict get $design divider] {expr {$r / 1e3}}]]
    lappend lines [format "%-8s %7s %7s %7s %7s %7s %7s %7s %7s %8s %7s %7s" \
        corner VDD I_rf/mA I_tot/mA V_blo V_qs V_if VDS_rf VDS_q gain/dB pole/MHz quad_x]
    foreach corner [jarsize::corners::names] {
        set at [dict get $design predicted $corner]
        set signal [expr {max([dict get $at signal_p1], [dict get $at signal_twotone])}]
        lappend lines [format "%-8s %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %8.2f %7.0f %7.2f" \
            $corner [dict get $at vdd] [expr {[dict get $at rf_current] * 1e3}] \
            [expr {[dict get $at total_current] * 1e3}] [dict get $at v_blo] [dict get $at v_qs] \
            [dict get $at v_if] [expr {[dict get $at v_qs] - [dict get $at v_sr]}] \
            [expr {[dict get $at v_if] - [dict get $at swing] - [dict get $at v_qs]}] \
            [db [dict get $at gain]] [expr {[dict get $at pole] / 1e6}] \
            [expr {[dict get $at rf_current] / $signal}]]
    }
    set tt [dict get $design predicted tt]
    set core [db [dict get $tt gain]]
    set planned [expr {$core + [rule s2d_gain_db]}]
    lappend lines [format "predicted core gain %.2f dB at tt; with the planned %.1f dB S2D stage (not built) %.2f dB against the %.1f dB target" \
        $core [rule s2d_gain_db] $planned [dict get $params gain]]
    lappend lines [format "predicted gm Rs %.3f; IIP3 and P1dB are not predicted until the gm/ID tables exist" \
        [expr {[dict get $tt gm] * [dict get $tt rs]}]]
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
        {emit  bool 1}
        {quiet bool 0}
    }
    set params [jarsize::options::parse "jarsize::mixer gilbert" $spec $args]
    set if_frequency [expr {abs([dict get $params rf] - [dict get $params lo])}]
    if {$if_frequency < 1e6 || $if_frequency > 400e6} {
        error "jarsize::mixer gilbert: options -rf and -lo give an IF of [expr {$if_frequency / 1e6}] MHz, outside what jarsize can serve (1 to 400 MHz)" \
            {} {JARSIZE OPTION}
    }

    set design [search $params]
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
        if {$flag ni {-out -quiet -emit}} {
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
