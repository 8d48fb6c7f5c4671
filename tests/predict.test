# The sizing's predicted gain and IIP3 of the whole chain against ngspice on the schematic
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root jarsize]
package require jarsize
source [file join $root benches handrun.tcl]
source [file join $root benches twotone_post.tcl]
cd $root

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] predict.[pid]]
set good {-rf 900e6 -lo 880e6 -vdd 1.8 -gain 8 -iip3 2}

# bounds in dB, and for the supply current a fraction
set bounds {gain 1.5 iip3 3.0 sum 3.0}
set current_bound 0.10

# the sized mixer, and the core at two currents and two degenerations, each
# behind the S2D that the tool sizes for it
set sized [jarsize::mixer gilbert {*}$good -emit 0 -quiet 1]
set params [dict get $sized params]
set cases [dict create sized $sized]
foreach {label current} {700u 0.7e-3 1000u 1.0e-3} {
    foreach {tag gm_rs} {020 0.2 060 0.6} {
        dict set cases core-$label-$tag [jarsize::mixer::evaluate $params $current $gm_rs]
    }
}

# every case at tt, and the sized mixer at the other corners too
set runs {}
dict for {name design} $cases {
    lappend runs [list $name tt]
}
foreach corner {ss_hot ff_cold} {
    lappend runs [list sized $corner]
}

# conv and twotone of each run, side by side
set jobs {}
foreach run $runs {
    lassign $run name corner
    set folder [file join $scratch $name-$corner]
    file mkdir $folder
    set netlist [file join $folder gilbert_mixer.spice]
    set channel [open $netlist w]
    puts -nonewline $channel [jarsize::netlist::subckt gilbert_mixer $jarsize::mixer::ports \
        [jarsize::mixer::devices [dict get $cases $name]] {}]
    close $channel
    set conditions [handrun::corner $corner]
    foreach bench {conv twotone} {
        lappend jobs [list [handrun::assemble [file join $root benches $bench.sp] $netlist $conditions] \
            $folder $bench]
    }
}
set width [expr {[catch {exec nproc} cores] ? 1 : $cores}]
set results [handrun::runs $jobs $width]

# simulated gain, IIP3 and their sum of a case
proc simulated {index folder} {
    global results
    set conv [lindex $results [expr {2 * $index}]]
    set two [lindex $results [expr {2 * $index + 1}]]
    foreach run [list $conv $two] {
        if {[lindex $run 0] eq "error"} {
            error [lindex $run 1]
        }
    }
    if {![dict exists $conv gain_db]} {
        error "conv printed no gain_db"
    }
    set channel [open [file join $folder twotone.log]]
    set log [read $channel]
    close $channel
    set powers [twotone::levels [twotone::tones $log]]
    set intercept [jarsize::ip3 -pin [dict get $powers pin] -fund [dict get $powers fund] \
        -im3 [dict get $powers im3] -quiet 1]
    if {![dict exists $conv idd_ma]} {
        error "conv printed no idd_ma"
    }
    set gain [dict get $conv gain_db]
    set iip3 [dict get $intercept iip3]
    return [dict create gain $gain iip3 $iip3 sum [expr {$gain + $iip3}] current [dict get $conv idd_ma]]
}

# predicted figures of the whole chain, S2D and core, with the D2S's current
proc predicted {design corner} {
    set at [dict get $design predicted $corner]
    set gain [expr {[jarsize::mixer::db [dict get $at s2d gain]] + [jarsize::mixer::db [dict get $at gain]]}]
    set iip3 [jarsize::mixer::chain_iip3 $at]
    return [dict create gain $gain iip3 $iip3 sum [expr {$gain + $iip3}] \
        current [expr {1e3 * [dict get $at total_current]}]]
}

# "ok", or both figures and the gap
proc compare {figure predicted simulated bound} {
    set gap [expr {$predicted - $simulated}]
    if {abs($gap) <= $bound} {
        return ok
    }
    format "%s predicted %.2f, simulated %.2f, %+.2f dB against %.1f" $figure $predicted $simulated $gap $bound
}

# "ok", or both currents (mA) and the gap
proc compare_current {predicted simulated bound} {
    set gap [expr {($predicted - $simulated) / $simulated}]
    if {abs($gap) <= $bound} {
        return ok
    }
    format "current predicted %.3f mA, simulated %.3f mA, %+.1f percent against %.0f" \
        $predicted $simulated [expr {100.0 * $gap}] [expr {100.0 * $bound}]
}

# table for the log
puts [format "%-16s %8s %8s %8s %8s %8s %8s %8s %8s" case gain/pred gain/sim iip3/pred iip3/sim \
    sum/pred sum/sim mA/pred mA/sim]
set index 0
foreach run $runs {
    lassign $run name corner
    set expected [predicted [dict get $cases $name] $corner]
    set label [expr {$corner eq "tt" ? $name : "$name-$corner"}]
    if {[catch {simulated $index [file join $scratch $name-$corner]} measured]} {
        puts [format "%-16s simulation failed: %s" $label $measured]
        set measured {}
    } else {
        puts [format "%-16s %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f %8.3f %8.3f" $label \
            [dict get $expected gain] [dict get $measured gain] [dict get $expected iip3] \
            [dict get $measured iip3] [dict get $expected sum] [dict get $measured sum] \
            [dict get $expected current] [dict get $measured current]]
    }
    # away from tt the sum alone is held
    set figures [expr {$corner eq "tt" ? {gain iip3 sum} : {sum}}]
    foreach figure $figures {
        test predict-$label-$figure "predicted $figure of $name at $corner within [dict get $bounds $figure] dB of ngspice" -body {
            if {$measured eq ""} {
                error "no simulated figures"
            }
            compare $figure [dict get $expected $figure] [dict get $measured $figure] [dict get $bounds $figure]
        } -result ok
    }
    if {$corner eq "tt"} {
        test predict-$name-current "predicted supply current of $name within 10 percent of ngspice" -body {
            if {$measured eq ""} {
                error "no simulated figures"
            }
            compare_current [dict get $expected current] [dict get $measured current] $current_bound
        } -result ok
    }
    incr index
}

# the comparisons themselves
test predict-compare-current-edges {a current just inside 10 percent passes and just past it fails, on either side} -body {
    list [compare_current 1.099 1.0 0.10] [compare_current 0.901 1.0 0.10] \
        [compare_current 1.101 1.0 0.10] [compare_current 0.899 1.0 0.10]
} -result {ok ok {current predicted 1.101 mA, simulated 1.000 mA, +10.1 percent against 10} {current predicted 0.899 mA, simulated 1.000 mA, -10.1 percent against 10}}

test predict-compare-edges {a gap just past the bound fails in both directions} -body {
    list [compare gain 3.0 1.5 1.5] [compare gain 1.5 3.0 1.5] \
        [compare gain 3.01 1.5 1.5] [compare gain 1.5 3.01 1.5]
} -result {ok ok {gain predicted 3.01, simulated 1.50, +1.51 dB against 1.5} {gain predicted 1.50, simulated 3.01, -1.51 dB against 1.5}}

file delete -force $scratch
cleanupTests
