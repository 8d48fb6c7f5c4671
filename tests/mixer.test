package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root jarsize]
package require jarsize

set good {-rf 900e6 -lo 880e6 -vdd 1.8 -gain 8 -iip3 2}
set scratch [makeDirectory mixer_out]

proc refusal {script} {
    list [catch {uplevel 1 $script} message] $message
}

# package in Magic's Tcl
test package-magic {package require jarsize works in Magic's Tcl} -body {
    set script [file join [temporaryDirectory] magic_require.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path [file join $root jarsize]]
    puts $channel {puts "jarsize [package require jarsize] [llength [info commands ::jarsize::mixer]]"}
    puts $channel {quit -noprompt}
    close $channel
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set output [exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1]
    regexp -line -inline {^jarsize \S+ \d+$} $output
} -cleanup {
    file delete $script
} -result {{jarsize 0.1 1}}

# options
test options-missing {a missing option is named} -body {
    jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 1.8 -gain 8 -emit 0 -quiet 1
} -returnCodes error -match glob -result {*missing option -iip3*}

test options-unknown {an unknown option is named} -body {
    jarsize::mixer gilbert {*}$good -bandwidth 1e9 -emit 0 -quiet 1
} -returnCodes error -match glob -result {*unknown option -bandwidth*}

test options-garbled {a garbled number is named} -body {
    jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 1.8V -gain 8 -iip3 2 -emit 0 -quiet 1
} -returnCodes error -match glob -result {*option -vdd takes a number*}

test options-nan {a non-finite number is refused} -body {
    jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 1.8 -gain NaN -iip3 2 -emit 0 -quiet 1
} -returnCodes error -match glob -result {*option -gain takes a number*}

test options-range {a supply outside the devices' range is refused} -body {
    jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 3.3 -gain 8 -iip3 2 -emit 0 -quiet 1
} -returnCodes error -match glob -result {*-vdd = 3.3 is outside*}

test options-dangling {an option without its value is named} -body {
    jarsize::mixer gilbert {*}$good -emit
} -returnCodes error -match glob -result {*option -emit has no value*}

test options-if {an RF equal to the LO leaves no IF} -body {
    jarsize::mixer gilbert -rf 900e6 -lo 900e6 -vdd 1.8 -gain 8 -iip3 2 -emit 0 -quiet 1
} -returnCodes error -match glob -result {*-rf and -lo give an IF of 0*}

test options-nothing-written {a refused call writes nothing} -body {
    set folder [file join $scratch refused]
    catch {jarsize::mixer gilbert -rf 900e6 -lo 880e6 -vdd 1.8 -gain 8 -iip3 x -out $folder -quiet 1}
    file exists $folder
} -result 0

# refusals just past their limits
test refuse-gate {an RF gate 10 mV short of its need is refused (DR1)} -body {
    list [jarsize::mixer::check_gate tt 0.950 0.950] [jarsize::mixer::check_gate tt 0.940 0.950]
} -match glob -result {{} {tt: RF gate needs 0.950 V but the replica mirror can give 0.940 V}}

test refuse-quad {a quad pair under 1.3 times the signal peak is refused (DR3)} -body {
    list [jarsize::mixer::check_quad tt 1.30e-3 1.0e-3 1.3] [jarsize::mixer::check_quad tt 1.29e-3 1.0e-3 1.3]
} -match glob -result {{} {tt: quad pair carries 1.290 mA DC, under 1.30 times*}}

test refuse-current {a current just over 3.9 mA at ff_cold is refused (DR4)} -body {
    list [jarsize::mixer::check_current ff_cold 3.900e-3 3.9e-3] [jarsize::mixer::check_current ff_cold 3.901e-3 3.9e-3]
} -match glob -result {{} {ff_cold: supply current 3.901 mA is over 3.90 mA}}

test refuse-saturation {a device 1 mV short of VDSAT plus margin is refused} -body {
    list [jarsize::mixer::check_saturation ss_hot quad 0.300 0.200 0.1] [jarsize::mixer::check_saturation ss_hot quad 0.299 0.200 0.1]
} -match glob -result {{} {ss_hot: quad has VDS 0.299 V*}}

test refuse-degeneration {gm Rs under 0.2 is refused} -body {
    list [jarsize::mixer::check_degeneration 0.01 20.0 0.2] [jarsize::mixer::check_degeneration 0.01 19.9 0.2]
} -match glob -result {{} {degeneration gm Rs = 0.199*}}

test refuse-pole-low {an IF pole under the bandwidth floor is refused} -body {
    list [jarsize::mixer::check_pole tt 111e6 880e6 110e6 6.0] [jarsize::mixer::check_pole tt 109e6 880e6 110e6 6.0]
} -match glob -result {{} {tt: IF pole 109 MHz is under 110 MHz}}

test refuse-pole-high {an IF pole that leaves the LO line under 6 dB is refused} -body {
    jarsize::mixer::check_pole tt 600e6 880e6 110e6 6.0
} -match glob -result {tt: IF pole 600 MHz takes only*}

test refuse-quad-edges {the quad ratio just past 1.3 from either side, in the DC current and in the signal} -body {
    list [jarsize::mixer::check_quad tt 1.301e-3 1.0e-3 1.3] [jarsize::mixer::check_quad tt 1.299e-3 1.0e-3 1.3] \
        [jarsize::mixer::check_quad tt 1.3e-3 0.999e-3 1.3] [jarsize::mixer::check_quad tt 1.3e-3 1.001e-3 1.3]
} -match glob -result {{} {tt: quad pair carries 1.299 mA DC, under 1.30 times the 1.000 mA signal peak} {} {tt: quad pair carries 1.300 mA DC, under 1.30 times the 1.001 mA signal peak}}

# A corner's figures as predict gives them, with a stack that passes:
# RF device margin 0.18 V, quad margin 0.23 V, quad ratio 2, and a loop
# that holds.
proc corner_point {args} {
    return [dict merge [dict create corner ss_hot gate_available 1.0 gate_needed 0.9 \
        v_sr 0.02 v_qs 0.40 vstar_rf 0.20 v_if 0.90 swing 0.07 vstar_quad 0.20 \
        rf_current 1.0e-3 signal_p1 0.5e-3 signal_twotone 0.1e-3 total_current 3.0e-3 pole 180e6 \
        source_current 0.6e-3 load_current 0.4e-3 v_sd 0.70 vstar_source 0.25 \
        cmg 0.60 cmt 0.30 vstar_amp 0.15 cm_phase 85.0 \
        s2d [s2d_point] d2s [dict create current 0.35e-3]] $args]
}

# S2D figures that pass: tail and pair margins 0.15 V, own IIP3 2 dB over its need
proc s2d_point {args} {
    return [dict merge [dict create current 0.65e-3 divider_current 0.03e-3 gain 1.5 \
        tail_vds 0.45 tail_vdsat 0.30 pair_vds 0.55 pair_vdsat 0.40 iip3 10.0 iip3_need 8.0] $args]
}

# refusals of a corner with the two margins set, the rules restored after
proc refusals_with {rf quad at} {
    set saved $jarsize::mixer::rules
    dict set jarsize::mixer::rules rf_margin $rf
    dict set jarsize::mixer::rules quad_margin $quad
    set found [jarsize::mixer::refusals $at 880e6]
    set jarsize::mixer::rules $saved
    return $found
}

test stack-figures {the stack holds the IF common mode and VDS, VDSAT and margin of each device} -body {
    set stack [jarsize::mixer::stack [corner_point]]
    list [dict get $stack v_if] \
        {*}[lmap device {quad rf} {lmap key {vds vdsat margin} {format %.3f [dict get $stack $device $key]}}]
} -result {0.90 {0.430 0.200 0.230} {0.380 0.200 0.180}}

test refuse-rf-margin {an RF device 1 mV past its margin passes on one side and is refused on the other} -body {
    list [refusals_with 0.10 0.10 [corner_point v_qs 0.321]] [refusals_with 0.10 0.10 [corner_point v_qs 0.319]]
} -result {{} {{ss_hot: RF device has VDS 0.299 V and VDSAT 0.200 V, a margin of 0.099 V under 0.100 V}}}

test refuse-quad-margin {a quad device 1 mV past its margin passes on one side and is refused on the other} -body {
    list [refusals_with 0.10 0.10 [corner_point v_if 0.771]] [refusals_with 0.10 0.10 [corner_point v_if 0.769]]
} -result {{} {{ss_hot: quad device has VDS 0.299 V and VDSAT 0.200 V, a margin of 0.099 V under 0.100 V}}}

# both devices at a margin of 0.12 V, between the two rules
test refuse-margins-own-rule {each device is held to its own margin, with the rules unequal in both orders} -body {
    set at [corner_point v_qs 0.34 v_if 0.73]
    list [refusals_with 0.15 0.10 $at] [refusals_with 0.10 0.15 $at]
} -result {{{ss_hot: RF device has VDS 0.320 V and VDSAT 0.200 V, a margin of 0.120 V under 0.150 V}} {{ss_hot: quad device has VDS 0.320 V and VDSAT 0.200 V, a margin of 0.120 V under 0.150 V}}}

test refuse-margins-both {a stack short on both devices names both} -body {
    refusals_with 0.10 0.10 [corner_point v_qs 0.30 v_if 0.65]
} -result {{ss_hot: RF device has VDS 0.280 V and VDSAT 0.200 V, a margin of 0.080 V under 0.100 V} {ss_hot: quad device has VDS 0.280 V and VDSAT 0.200 V, a margin of 0.080 V under 0.100 V}}

# the larger of the two signal peaks counts, whichever it is
test refuse-quad-worst {the quad is held to the larger signal peak, in both orders} -body {
    list [refusals_with 0.10 0.10 [corner_point rf_current 1.3e-3 signal_p1 0.999e-3 signal_twotone 0.5e-3]] \
        [refusals_with 0.10 0.10 [corner_point rf_current 1.3e-3 signal_p1 0.5e-3 signal_twotone 0.999e-3]] \
        [refusals_with 0.10 0.10 [corner_point rf_current 1.3e-3 signal_p1 1.001e-3 signal_twotone 0.5e-3]] \
        [refusals_with 0.10 0.10 [corner_point rf_current 1.3e-3 signal_p1 0.5e-3 signal_twotone 1.001e-3]]
} -result {{} {} {{ss_hot: quad pair carries 1.300 mA DC, under 1.30 times the 1.001 mA signal peak}} {{ss_hot: quad pair carries 1.300 mA DC, under 1.30 times the 1.001 mA signal peak}}}

# The first cut: the point the search picked before the quad check took
# the S2D gain in, 1.15 mA of target current at gm Rs 0.2.
set first_cut {1.15e-3 0.2}
set params [dict create rf 900e6 lo 880e6 vdd 1.8 gain 8 iip3 2]

# a sizing and its refusals with the S2D gain set, the rule restored after
proc evaluate_with {rule value} {
    global root params first_cut
    set jarsize::mos::folder [file join $root build gmid]
    set saved [dict get $jarsize::mixer::rules $rule]
    dict set jarsize::mixer::rules $rule $value
    set code [catch {jarsize::mixer::evaluate $params {*}$first_cut} design]
    dict set jarsize::mixer::rules $rule $saved
    return -code $code $design
}

# The S2D's predicted gain at each corner scales them, so a longer S2D
# load changes them by its gain's ratio and leaves the core's P1dB alone.
test quad-chain-scaling {the signal peaks and the IF swing take the predicted S2D gain exactly} -body {
    set jarsize::mos::folder [file join $root build gmid]
    set design [jarsize::mixer::size $params {*}$first_cut]
    set longer [dict merge $design [dict create s2d_load_length [expr {1.5 * [dict get $design s2d_load_length]}]]]
    set found {}
    foreach corner {tt ss_hot ff_cold} {
        set short [jarsize::mixer::predict $design $corner]
        set long [jarsize::mixer::predict $longer $corner]
        set ratio [expr {[dict get $long s2d gain] / [dict get $short s2d gain]}]
        foreach key {signal_p1 signal_twotone swing} {
            lappend found [expr {abs([dict get $long $key] / [dict get $short $key] / $ratio - 1.0) < 1e-9}]
        }
        lappend found [expr {abs([dict get $long p1db] - [dict get $short p1db]) < 1e-9 && $ratio > 1.05}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test quad-s2d-8db {the first-cut core behind an 8 dB S2D is refused for its quad at every corner} -body {
    set design [evaluate_with s2d_gain_db 8.0]
    set quads [lsearch -all -inline -glob [dict get $design failed] "*: quad pair carries * mA DC, under 1.30 times the * mA signal peak"]
    lsort [lmap reason $quads {lindex [split $reason :] 0}]
} -result {ff_cold ss_hot tt}

test quad-s2d-none {the same core without S2D gain keeps its quad ratio at every corner} -body {
    set design [evaluate_with s2d_gain_db 0.0]
    lsearch -all -inline -glob [dict get $design failed] "*quad pair*"
} -result {}

# The sizing places the LO bias from the RF device's margin, so the margins
# are raised on a sizing's predictions rather than before it.
test refuse-sizing-margin {a sizing under either device's margin is refused and names the device} -body {
    set design [evaluate_with s2d_gain_db 4.0]
    set quad {}
    set rf {}
    foreach corner {tt ss_hot ff_cold} {
        set at [dict get $design predicted $corner]
        lappend quad {*}[refusals_with 0.10 0.5 $at]
        lappend rf {*}[refusals_with 0.5 0.10 $at]
    }
    list [llength [lsearch -all -glob $quad "*: quad device has VDS*under 0.500 V"]] \
        [llength [lsearch -all -glob $quad "*: RF device*"]] \
        [llength [lsearch -all -glob $rf "*: RF device has VDS*under 0.500 V"]] \
        [llength [lsearch -all -glob $rf "*: quad device*"]]
} -result {3 0 3 0}

test report-stack {the report prints the IF common mode and each device's VDS, VDSAT and margin at every corner} -body {
    set design [evaluate_with s2d_gain_db 5.0]
    set text [jarsize::mixer::report $design]
    set found {}
    foreach corner {tt ss_hot ff_cold} {
        set stack [jarsize::mixer::stack [dict get $design predicted $corner]]
        set expected [format "%.3f %.3f %.3f %.3f %.3f %.3f %.3f" [dict get $stack v_if] \
            {*}[concat {*}[lmap device {quad rf} {lmap key {vds vdsat margin} {dict get $stack $device $key}}]]]
        set rows [regexp -all -inline -line "^$corner\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)$" $text]
        lappend found [expr {[lrange $rows 1 end] eq $expected}]
    }
    lappend found [regexp -line {^corner\s+V_if\s+VDS_q\s+VDSAT_q\s+margin_q\s+VDS_rf\s+VDSAT_rf\s+margin_rf$} $text]
} -result {1 1 1 1}

# the IF common-mode loop
test refuse-sources {the loop's sources refused once the loads alone carry the RF current} -body {
    list [jarsize::mixer::check_sources ss_hot 1e-6 0.5e-3] [jarsize::mixer::check_sources ss_hot 0.0 0.5e-3] \
        [jarsize::mixer::check_sources ss_hot -1e-6 0.5e-3]
} -match glob -result {{} {ss_hot: the loads alone carry 0.500 mA*} {ss_hot: the loads alone carry 0.500 mA*}}

test refuse-phase {a loop phase margin 0.1 degree under its rule is refused} -body {
    list [jarsize::mixer::check_phase tt 65.0 65.0] [jarsize::mixer::check_phase tt 64.9 65.0]
} -result {{} {tt: common-mode loop phase margin 64.9 degrees is under 65}}

test refuse-loop-devices {the sources and the amplifier 1 mV past their margins} -body {
    list [refusals_with 0.10 0.10 [corner_point v_sd 0.421 swing 0.07]] \
        [refusals_with 0.10 0.10 [corner_point v_sd 0.419 swing 0.07]] \
        [refusals_with 0.10 0.10 [corner_point cmg 0.551]] [refusals_with 0.10 0.10 [corner_point cmg 0.549]]
} -result {{} {{ss_hot: IF source has VDS 0.349 V and VDSAT 0.250 V, a margin of 0.099 V under 0.100 V}} {} {{ss_hot: CM amplifier input MA2 has VDS 0.249 V and VDSAT 0.150 V, a margin of 0.099 V under 0.100 V}}}

test refuse-phase-rule {the phase rule refuses a sizing at every corner once it is over the predicted margins} -setup {
    set saved $jarsize::mixer::rules
    dict set jarsize::mixer::rules cm_phase 89.5
} -body {
    set design [jarsize::mixer::evaluate [dict create rf 900e6 lo 880e6 vdd 1.8 gain 8 iip3 2] 1.2e-3 0.2]
    lsort [lmap line [dict get $design failed] {
        if {![string match "*phase margin*" $line]} continue
        lindex [split $line :] 0
    }]
} -cleanup {
    set jarsize::mixer::rules $saved
} -result {ff_cold ss_hot tt}

test loop-hold {the predicted IF common mode is the divider's share of VDD at every corner} -body {
    set design [jarsize::mixer::evaluate [dict create rf 900e6 lo 880e6 vdd 1.8 gain 8 iip3 2] 1.2e-3 0.2]
    lmap corner {tt ss_hot ff_cold} {
        set at [dict get $design predicted $corner]
        format %.4f [expr {[dict get $at v_cm] / [dict get $at vdd]}]
    }
} -result {0.6000 0.6000 0.6000}

# a refused sizing names the corner and prints the best point
test refuse-whole {a current limit nobody can meet refuses the sizing} -setup {
    set saved [dict get $jarsize::mixer::rules current_limit]
    dict set jarsize::mixer::rules current_limit 1.0e-3
} -body {
    jarsize::mixer gilbert {*}$good -emit 0 -quiet 1
} -cleanup {
    dict set jarsize::mixer::rules current_limit $saved
} -returnCodes error -match glob -result {*refused, the best point found fails:*supply current*over 1.00 mA*}

test tables-missing {a folder without the gm/ID tables is an error that names the table} -body {
    jarsize::mixer gilbert {*}$good -emit 0 -quiet 1 -tables [file join $scratch nowhere]
} -returnCodes error -match glob -result {jarsize::mixer gilbert: no gm/ID table */nowhere/nfet_01v8_tt.tsv*}

test tables-reread {a table changed on disk is read again, so remembered results do not outlive it} -body {
    set folder [file join $scratch tables]
    file mkdir $folder
    foreach path [glob [file join $root build gmid *.tsv]] {
        file copy -force $path $folder
    }
    set saved $jarsize::mos::folder
    set jarsize::mos::folder $folder
    set before [jarsize::mixer::TableKey]
    set channel [open [file join $folder nfet_01v8_tt.tsv] a]
    puts $channel ""
    close $channel
    set after [jarsize::mixer::TableKey]
    set jarsize::mos::folder $saved
    list [expr {[lindex $before 0] ne [lindex $after 0]}] [expr {[lrange $before 1 end] eq [lrange $after 1 end]}]
} -result {1 1}

# the sizing itself
test sizing-checks {the first cut passes its own checks at every corner} -body {
    set design [jarsize::mixer gilbert {*}$good -emit 0 -quiet 1]
    list [dict get $design failed] [lsort [dict keys [dict get $design predicted]]]
} -result {{} {ff_cold ss_hot tt}}

test sizing-replica {the replica carries 1/N of an RF device} -body {
    set design [jarsize::mixer gilbert {*}$good -emit 0 -quiet 1]
    expr {[dict get $design rf_units] == [dict get $design strips] * [dict get $design replica_strips]}
} -result 1

test sizing-worst-corner {the worst-corner gain is the least of the three} -body {
    set design [jarsize::mixer gilbert {*}$good -emit 0 -quiet 1]
    set gains [lmap corner {tt ss_hot ff_cold} {dict get $design predicted $corner gain}]
    expr {abs([dict get $design worst_gain] - [tcl::mathfunc::min {*}$gains]) < 1e-12}
} -result 1

test sizing-hand {gain at tt agrees with a hand calculation from the printed values} -body {
    set design [jarsize::mixer gilbert {*}$good -emit 0 -quiet 1]
    set at [dict get $design predicted tt]
    set rout [expr {1.0 / (1.0 / [dict get $at r_load] + 1.0 / 500.0 + 1.0 / [dict get $at r_o])}]
    set hand [expr {2.0 / acos(-1) * [dict get $at big_gm] * $rout * pow(10, -1.5 / 20.0)}]
    # the coupling divider is the only factor not in the hand figure
    set ratio [expr {[dict get $at gain] / $hand}]
    expr {$ratio > 0.9 && $ratio <= 1.0}
} -result 1

test sizing-reference {the constant-gm reference settles where MB2 carries the current of its legs} -body {
    set jarsize::mos::folder [file join $root build gmid]
    set found {}
    foreach corner {tt ss_hot ff_cold} {
        set vdd [jarsize::corners::supply $corner 1.8]
        set current [dict get [jarsize::mixer::Reference $corner 3922.0 $vdd] current]
        # what MB2 would carry less the current, 1 percent either side
        set below [jarsize::mixer::ReferenceExcess $corner 3922.0 $vdd [expr {0.99 * $current}]]
        set above [jarsize::mixer::ReferenceExcess $corner 3922.0 $vdd [expr {1.01 * $current}]]
        lappend found [expr {$below > 0 && $above < 0 && $current > 15e-6 && $current < 35e-6}]
    }
    set found
} -result {1 1 1}

test peak-dbm {-10 dBm is 100 mV peak at 50 ohm, -30 dBm 10 mV} -body {
    list [format %.4f [jarsize::mixer::peak -10]] [format %.5f [jarsize::mixer::peak -30]]
} -result {0.1000 0.01000}

# emitted netlist
test netlist-ports {the netlist holds the ports in order and no m=} -body {
    set design [jarsize::mixer gilbert {*}$good -emit 0 -quiet 1]
    set text [jarsize::netlist::subckt gilbert_mixer $jarsize::mixer::ports [jarsize::mixer::devices $design] {}]
    list [regexp -line {^\.subckt gilbert_mixer VDD VSS RF LOP LON IFP IFN IFO$} $text] \
        [regexp -nocase {\sm=} $text]
} -result {1 0}

test netlist-bad-model {a model jarsize does not draw is an error} -body {
    jarsize::netlist::card {name X1 model nokit_nfet pins {a b c d} w 1 l 1}
} -returnCodes error -match glob -result {*nokit_nfet*not one that jarsize draws*}

test netlist-pins {a wrong pin count is an error that names the device} -body {
    jarsize::netlist::card {name MX model nfet_01v8 pins {a b c} w 1 l 0.15}
} -returnCodes error -match glob -result {device MX*3 pins, not 4*}

test netlist-size {a non-positive size is an error} -body {
    jarsize::netlist::card {name MX model nfet_01v8 pins {a b c d} w 0 l 0.15}
} -returnCodes error -match glob -result {device MX has a bad w*}

test netlist-duplicate {a repeated name is an error} -body {
    set device {name MX model nfet_01v8 pins {a b c d} w 1 l 0.15}
    jarsize::netlist::subckt top {a} [list $device $device] {}
} -returnCodes error -match glob -result {*MX is used twice*}

test netlist-committed {the committed netlist is what the tool emits now} -body {
    set folder [file join $scratch emitted]
    jarsize::mixer gilbert {*}$good -out $folder -quiet 1
    set channel [open [file join $folder gilbert_mixer.spice]]
    set fresh [read $channel]
    close $channel
    set channel [open [file join $root design gilbert_mixer gilbert_mixer.spice]]
    set committed [read $channel]
    close $channel
    expr {$fresh eq $committed}
} -result 1

# S2D and D2S
test refuse-s2d-tail {an S2D tail 1 mV past its margin passes on one side and is refused on the other} -body {
    list [refusals_with 0.10 0.10 [corner_point s2d [s2d_point tail_vds 0.401]]] \
        [refusals_with 0.10 0.10 [corner_point s2d [s2d_point tail_vds 0.399]]]
} -result {{} {{ss_hot: S2D tail MIT has VDS 0.399 V and VDSAT 0.300 V, a margin of 0.099 V under 0.100 V}}}

test refuse-s2d-pair {an S2D pair 1 mV past its margin passes on one side and is refused on the other} -body {
    list [refusals_with 0.10 0.10 [corner_point s2d [s2d_point pair_vds 0.501]]] \
        [refusals_with 0.10 0.10 [corner_point s2d [s2d_point pair_vds 0.499]]]
} -result {{} {{ss_hot: S2D pair MI1 has VDS 0.499 V and VDSAT 0.400 V, a margin of 0.099 V under 0.100 V}}}

test refuse-s2d-iip3 {an S2D own IIP3 0.01 dB under the target plus margin is refused} -body {
    list [refusals_with 0.10 0.10 [corner_point corner tt s2d [s2d_point iip3 8.01]]] \
        [refusals_with 0.10 0.10 [corner_point corner tt s2d [s2d_point iip3 7.99]]]
} -result {{} {{tt: S2D pair MI1/MI2 has its own IIP3 at 7.99 dBm, under 8.00 dBm}}}

test refuse-current-stages {the total with the stages just past 3.9 mA is refused and names their currents} -body {
    list [refusals_with 0.10 0.10 [corner_point corner ff_cold total_current 3.899e-3]] \
        [refusals_with 0.10 0.10 [corner_point corner ff_cold total_current 3.901e-3]]
} -result {{} {{ff_cold: supply current 3.901 mA is over 3.90 mA (S2D 0.680 mA, D2S 0.350 mA)}}}

# the same shortfall at one corner and not the other, in both orders
test refuse-s2d-corners {an S2D tail short at either corner is refused there only} -body {
    set found {}
    foreach short {tt ss_hot} {
        foreach corner {tt ss_hot} {
            set vds [expr {$corner eq $short ? 0.39 : 0.41}]
            lappend found {*}[refusals_with 0.10 0.10 [corner_point corner $corner s2d [s2d_point tail_vds $vds]]]
        }
    }
    set found
} -result {{tt: S2D tail MIT has VDS 0.390 V and VDSAT 0.300 V, a margin of 0.090 V under 0.100 V} {ss_hot: S2D tail MIT has VDS 0.390 V and VDSAT 0.300 V, a margin of 0.090 V under 0.100 V}}

# The sizing and its predictions. The S2D load is sized at the corner of
# most gain, so that corner's gain is the plan whichever order the corners
# are taken in.
proc s2d_sized {} {
    global root params first_cut
    set jarsize::mos::folder [file join $root build gmid]
    unset -nocomplain jarsize::mixer::staged
    set design [jarsize::mixer::size $params {*}$first_cut]
    return [list [dict get $design s2d_load_length] [dict create {*}[concat {*}[lmap corner {tt ss_hot ff_cold} {
        list $corner [jarsize::mixer::db [dict get [jarsize::mixer::predict $design $corner] s2d gain]]
    }]]]]
}

test s2d-gain-corner {the highest S2D corner gain is the planned 4 dB, with the corners in either order} -body {
    set forward [s2d_sized]
    set saved $jarsize::corners::locked
    set reversed {}
    foreach corner [lreverse [dict keys $saved]] {
        dict set reversed $corner [dict get $saved $corner]
    }
    set jarsize::corners::locked $reversed
    set code [catch {s2d_sized} backward]
    set jarsize::corners::locked $saved
    unset -nocomplain jarsize::mixer::staged
    set found [list $code [expr {[lindex $forward 0] == [lindex $backward 0]}]]
    foreach gains [list [lindex $forward 1] [lindex $backward 1]] {
        set most [tcl::mathfunc::max {*}[dict values $gains]]
        lappend found [expr {abs($most - 4.0) < 0.05}]
    }
    set found
} -result {0 1 1 1}

test s2d-sizing {the sized S2D keeps 0.2 V of overdrive at tt, its tail at least one unit, and passes at every corner} -body {
    set design [jarsize::mixer gilbert {*}$good -emit 0 -quiet 1]
    set tt [dict get $design predicted tt s2d]
    list [expr {[dict get $tt pair_vdsat] >= 0.2}] [expr {[dict get $design s2d_tail_units] >= 1}] \
        [lsearch -all -inline -glob [dict get $design failed] "*S2D*"]
} -result {1 1 {}}

test s2d-currents {the stages carry their rules' currents at tt within one reference unit} -body {
    set design [jarsize::mixer gilbert {*}$good -emit 0 -quiet 1]
    set at [dict get $design predicted tt]
    set unit [dict get $design ref_current]
    list [expr {abs([dict get $at s2d current] - [jarsize::mixer::rule s2d_current]) < $unit}] \
        [expr {abs([dict get $at d2s current] - [jarsize::mixer::rule d2s_current]) < $unit}]
} -result {1 1}

test s2d-if-pole {the IF MIM takes the D2S gates in and keeps the pole at 180 MHz at tt} -body {
    set design [jarsize::mixer gilbert {*}$good -emit 0 -quiet 1]
    set at [dict get $design predicted tt]
    list [expr {[dict get $at d2s c_gate] > 0.0}] [expr {abs([dict get $at pole] / 180e6 - 1.0) < 0.01}]
} -result {1 1}

test s2d-report {the report prints the S2D and D2S at every corner} -body {
    set design [jarsize::mixer gilbert {*}$good -emit 0 -quiet 1]
    set text [jarsize::mixer::report $design]
    set found [regexp -line {^corner\s+I_s2d/mA\s+gain/dB\s+pole/MHz\s+IIP3\s+mrg_tail\s+mrg_pair\s+VBS\s+I_d2s/mA\s+mrg_MOT\s+chain/dB\s+chain_IIP3$} $text]
    foreach corner {tt ss_hot ff_cold} {
        set s2d [dict get $design predicted $corner s2d]
        lappend found [regexp -line "^$corner\\s+[format %.3f [expr {[dict get $s2d current] * 1e3}]]\\s+[format %.2f [jarsize::mixer::db [dict get $s2d gain]]]\\s" $text]
    }
    set found
} -result {1 1 1 1}

test s2d-garbled-rf {a garbled RF frequency, which sets the S2D's pole, is named} -body {
    jarsize::mixer gilbert -rf 900MHz -lo 880e6 -vdd 1.8 -gain 8 -iip3 2 -emit 0 -quiet 1
} -returnCodes error -match glob -result {*option -rf takes a number*}

test s2d-garbled-divider {a garbled S2D divider in a design is an error, not a figure} -body {
    set jarsize::mos::folder [file join $root build gmid]
    set design [jarsize::mixer::size $params {*}$first_cut]
    jarsize::mixer::predict [dict merge $design [dict create s2d_divider {16k 40k}]] tt
} -returnCodes error -match glob -result {*16k*}

test notbuilt {a part not built yet says so and names its pending row} -body {
    jarsize::cace emit mixer
} -returnCodes error -result {jarsize::cace is not built yet (signoff/pending row jarsize:cace)}

# The op bench takes the D2S tail out of the RF pair's current as copies of
# the reference leg, so its count must follow the committed netlist.
test op-d2s-tail {the op bench's d2s_tail is the committed netlist's count of MOT units} -body {
    set channel [open [file join $root benches op.sp]]
    set deck [read $channel]
    close $channel
    set channel [open [file join $root design gilbert_mixer gilbert_mixer.spice]]
    set netlist [read $channel]
    close $channel
    if {![regexp -line {^\.param d2s_tail=(\d+)$} $deck -> count]} {
        error "op.sp has no .param d2s_tail"
    }
    set units [regexp -all -line {^XMOT[a-z]+ TO VN VSS VSS } $netlist]
    list [expr {$units > 0}] [expr {$count == $units}]
} -result {1 1}

cleanupTests
