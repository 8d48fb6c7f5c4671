# Predicted CM loop unity-gain frequency against the cmloop bench at tt
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root jarsize]
package require jarsize
source [file join $root benches handrun.tcl]
source [file join $root benches cmloop.tcl]
cd $root

set schematic [file join $root design gilbert_mixer gilbert_mixer.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cmloop_hand.[pid]]
set factor 1.5

# "ok", or both frequencies and their ratio
proc compare_ugf {predicted simulated factor} {
    set ratio [expr {$predicted / $simulated}]
    if {$ratio <= $factor && $ratio >= 1.0 / $factor} {
        return ok
    }
    format "UGF predicted %.2f MHz, simulated %.2f MHz, ratio %.3f against %.1f" \
        [expr {$predicted / 1e6}] [expr {$simulated / 1e6}] $ratio $factor
}

# sizing command from the committed schematic's header
proc committed_command {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\* command: (jarsize::mixer gilbert(?: -\w+ \S+)+)$} $text -> command]} {
        error "$path has no jarsize::mixer command line"
    }
    return $command
}

# prediction at tt: UGF = amp_gm / (2 pi 2 C_M)
set command [committed_command $schematic]
set design [{*}$command -emit 0 -quiet 1]
set at [dict get $design predicted tt]
set predicted [dict get $at ugf]
puts [format "predicted at tt: amp_gm %.1f uS, C_M %.1f fF, UGF %.3f MHz, phase margin %.1f degrees" \
    [expr {1e6 * [dict get $at amp_gm]}] [expr {1e15 * [dict get $at miller]}] \
    [expr {$predicted / 1e6}] [dict get $at cm_phase]]

# bench at tt on the committed schematic, with handrun's models and solver options
set conditions [handrun::corner tt]
file mkdir $scratch
set header [file join $scratch header.spice]
set channel [open $header w]
puts $channel [handrun::models [dict get $conditions process] [dict get $conditions res] [dict get $conditions cap]]
puts $channel ".option klu rshunt=1e12\n.temp [dict get $conditions temp]"
close $channel
if {[catch {cmloop::run $scratch $header $schematic [dict get $conditions vdd] \
        [dict get $conditions params r_src] [dict get $conditions params r_load]} bench]} {
    puts "bench failed: $bench"
    set bench {}
} else {
    lassign $bench dc simulated margin
    puts [format "bench at tt: DC gain %.2f dB, UGF %.3f MHz, phase margin %.2f degrees; ratio %.3f" \
        $dc [expr {$simulated / 1e6}] $margin [expr {$predicted / $simulated}]]
}

test cmloop_hand-ugf-tt "predicted UGF at tt within a factor of $factor of the bench" -body {
    if {$bench eq ""} {
        error "no bench figures"
    }
    compare_ugf $predicted $simulated $factor
} -result ok

test cmloop_hand-compare-edges {ratios of 1.49 pass and 1.51 fail, in both orders} -body {
    # 14.9/10 = 1.49 and 10/14.9 = 0.671 lie inside 1/1.5 = 0.667 to 1.5;
    # 15.1/10 = 1.51 and 10/15.1 = 0.662 lie just outside
    list [compare_ugf 14.9e6 10e6 1.5] [compare_ugf 10e6 14.9e6 1.5] \
        [compare_ugf 15.1e6 10e6 1.5] [compare_ugf 10e6 15.1e6 1.5]
} -result {ok ok {UGF predicted 15.10 MHz, simulated 10.00 MHz, ratio 1.510 against 1.5} {UGF predicted 10.00 MHz, simulated 15.10 MHz, ratio 0.662 against 1.5}}

file delete -force $scratch
cleanupTests
