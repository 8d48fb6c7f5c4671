# IF common-mode loop gain of gilbert_mixer, broken at the gate of MA1
# usage (from signoff): tclsh benches/cmloop.tcl

namespace eval cmloop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell gilbert_mixer
    variable gate CMLOOP_GATE
}

proc cmloop::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc cmloop::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a net or one of its pieces in an "rc" netlist (CMS, CMS__3)
proc cmloop::piece {node net} {
    regexp -nocase "^${net}(__\\w+)?\$" $node
}

# The netlist with the gates of MA1 moved to their own node and an AC
# source from that node back to the sensed net. Returns {text return_node}.
# MA1 is found by its nets, not its name, because extraction renumbers the
# devices: an nfet_01v8 whose gate is on CMS and whose channel reaches CMT.
# Either channel terminal may be on CMT, since extraction can swap them.
proc cmloop::broken {text} {
    variable cell
    variable gate

    # continuation lines joined, so that every device is one line
    regsub -all {\n\+} $text " " text

    set out {}
    set inside 0
    set returns {}
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
        } elseif {$first eq ".ends" && $inside} {
            if {[llength $found] == 0} {
                error "no nfet_01v8 with its gate on CMS and a channel terminal on CMT in $cell"
            }
            lappend out "Vcmloop_inject $gate [lindex $returns 0] DC 0 AC 1"
            set inside 0
        } elseif {$inside && [string index $first 0] in {x m} && [llength $words] >= 6} {
            lassign $words name drain node source body model
            if {[string equal -nocase $model sky130_fd_pr__nfet_01v8]
                    && [piece $node CMS]
                    && ([piece $source CMT] || [piece $drain CMT])} {
                lappend found $name
                if {$node ni $returns} {
                    lappend returns $node
                }
                set line [join [lreplace $words 2 2 $gate]]
            }
        }
        lappend out $line
    }
    if {[llength $found] == 0} {
        error "no subcircuit $cell in the netlist"
    }
    puts "broken at the gate of [join $found {, }], returning on [join $returns {, }]"
    return [list [join $out \n] [lindex $returns 0]]
}

# {frequency real imaginary} triples from wrdata's columns
proc cmloop::points {text} {
    set points {}
    foreach line [split [string trim $text] \n] {
        set numbers [regexp -all -inline {\S+} $line]
        switch [llength $numbers] {
            3 {lassign $numbers frequency real imaginary}
            4 {lassign $numbers frequency real - imaginary}
            default {error "wrdata line of [llength $numbers] columns: $line"}
        }
        lappend points [list $frequency $real $imaginary]
    }
    if {[llength $points] < 2} {
        error "no loop gain points from ngspice"
    }
    return $points
}

# DC gain, unity-gain frequency and phase margin from the loop gain
# The phase is unwrapped from the lowest frequency, where a negative
# feedback loop reads near 0 degrees.
proc cmloop::margins {points} {
    set pi [expr {acos(-1)}]
    set previous {}
    set offset 0.0
    set crossing {}
    foreach point $points {
        lassign $point frequency real imaginary
        set magnitude [expr {20.0 * log10(hypot($real, $imaginary))}]
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {$previous ne ""} {
            lassign $previous - - last
            set step [expr {$phase + $offset - $last}]
            if {$step > 180} {
                set offset [expr {$offset - 360}]
            } elseif {$step < -180} {
                set offset [expr {$offset + 360}]
            }
        }
        set phase [expr {$phase + $offset}]
        if {$previous eq ""} {
            set dc $magnitude
            set dc_phase $phase
        } else {
            lassign $previous f0 m0 p0
            if {$m0 >= 0 && $magnitude < 0} {
                set share [expr {$m0 / ($m0 - $magnitude)}]
                set ugf [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
                set at [expr {$p0 + $share * ($phase - $p0)}]
                set crossing [list $ugf $at]
                break
            }
        }
        set previous [list $frequency $magnitude $phase]
    }
    if {$dc <= 0} {
        error "loop gain at the lowest frequency is [format %.2f $dc] dB, so there is no crossing"
    }
    if {abs($dc_phase) > 45} {
        error "loop gain phase at the lowest frequency is [format %.1f $dc_phase] degrees, not a negative feedback loop"
    }
    if {$crossing eq ""} {
        error "loop gain stays above 0 dB up to the last frequency"
    }
    lassign $crossing ugf at
    return [list $dc $ugf [expr {180.0 + $at}]]
}

# {dc_gain_db ugf_hz phase_margin_deg} of the netlist, with the deck and
# its log in folder; header is the file with the models and options
proc cmloop::run {folder header netlist vdd r_source r_load} {
    variable root
    variable gate

    lassign [broken [slurp $netlist]] text return
    set cells [file join $folder cmloop_cells.spice]
    set data [file join $folder cmloop.data]
    set deck [file join $folder cmloop.sp]
    spit $cells $text\n
    set template [slurp [file join $root benches cmloop.sp]]
    spit $deck [string map [list \
        @HEADER@ $header @NETLIST@ $cells @DATA@ $data \
        @VDD@ $vdd @RSRC@ $r_source @RLOAD@ $r_load \
        @RETURN@ [string tolower $return] @GATE@ [string tolower $gate]] $template]

    # The kit's models need ngspice's hsa mode; one thread a run.
    spit [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

    file delete $data
    set log [file join $folder cmloop.log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b cmloop.sp" > $log 2>@1} message]
    set output [slurp $log]
    set bad [regexp -all -inline -line {^.*(?:[Ee]rror|Timestep too small|aborted|not found).*$} $output]
    if {$status || [llength $bad] || ![file exists $data]} {
        error "ngspice failed ([join [lrange $bad 0 2] {; }]), see $log"
    }
    return [margins [points [slurp $data]]]
}

proc cmloop::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_R_SRC SIGNOFF_R_LOAD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    lassign [run $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        $env(SIGNOFF_VDD) $env(SIGNOFF_R_SRC) $env(SIGNOFF_R_LOAD)] dc ugf margin
    puts [format "cm_dc_gain_db = %.3f" $dc]
    puts [format "cm_ugf_mhz = %.4f" [expr {$ugf / 1e6}]]
    puts [format "cm_pm_deg = %.2f" $margin]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cmloop::main} message]} {
        puts stderr "cmloop: $message"
        exit 1
    }
}
