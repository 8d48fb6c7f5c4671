# Wiring-loss script: reading an extracted netlist, choosing and shorting its wiring
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches wiring_loss.tcl]

set cases [file join $root tests cases wiring]
set mixer [wiring::parse [file join $cases mixer.spice]]

# names of the wiring resistors in positions
proc names {netlist positions} {
    lmap position $positions {lindex [dict get $netlist resistors] $position 2}
}

# the lines that shorting changed, as {name value ...}, from the file itself
proc changed {path text} {
    set channel [open $path]
    set original [split [read $channel] \n]
    close $channel
    set shorted [split $text \n]
    if {[llength $original] != [llength $shorted]} {
        error "[llength $shorted] lines against [llength $original]"
    }
    set found {}
    foreach before $original after $shorted {
        if {$before ne $after} {
            lappend found [lindex $after 0] [lindex $after 3]
        }
    }
    return $found
}

# the script as a process: {exit status, output}
proc run_script {args} {
    global root
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root benches wiring_loss.tcl] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# reading
test parse-counts {every wiring resistor and device terminal is read} -body {
    list [llength [dict get $mixer resistors]] [dict size [dict get $mixer terminals]]
} -result {18 27}

test parse-continuation {a device's nodes on a continuation line are terminals} -body {
    dict exists [dict get $mixer terminals] vss__label9xt5
} -result 1

# nets
test net-suffix {the net of a node is the part before the first "__", in lower case} -body {
    list [wiring::net VSS__label9xt28] [wiring::net net_53_45_94_03__a_10690_18806t0] [wiring::net IFP] [wiring::net sr1__a__b]
} -result {vss net_53_45_94_03 ifp sr1}

test select-net {one net gives exactly its own resistors} -body {
    names $mixer [wiring::select $mixer VSS]
} -result {Rw9 Rw10 Rw11 Rw12}

test select-case {SR1, sr1 and Sr1 all match sr1__, SR1__ and bare sr1 nodes} -body {
    lmap case {SR1 sr1 Sr1} {names $mixer [wiring::select $mixer $case]}
} -result {{Rw1 Rw2 Rw3} {Rw1 Rw2 Rw3} {Rw1 Rw2 Rw3}}

test select-pair {a pair of nets gives both nets' resistors} -body {
    names $mixer [wiring::select $mixer SR1,SR2]
} -result {Rw1 Rw2 Rw3 Rw4 Rw5}

test select-bare {a net of bare and suffixed net_ nodes} -body {
    names $mixer [wiring::select $mixer net_53_45_94_03]
} -result Rw16

# keywords
test keyword-none {none shorts nothing} -body {
    wiring::select $mixer none
} -result {}

test keyword-all {all shorts every wiring resistor} -body {
    llength [wiring::select $mixer all]
} -result 18

test keyword-terminals {terminals is exactly the links with one end on a device node, under 1 kohm} -body {
    names $mixer [wiring::select $mixer terminals]
} -result {Rw1 Rw4 Rw7 Rw8 Rw13 Rw15 Rw16}

test keyword-terminals-limit {a link of 999 ohm is a terminal's own, one of 1000 ohm is not} -body {
    set result {}
    foreach value {999 1000} {
        set netlist $mixer
        set resistors [dict get $netlist resistors]
        lset resistors 1 5 $value
        dict set netlist resistors $resistors
        lappend result [expr {1 in [wiring::select $netlist terminals]}]
    }
    set result
} -result {1 0}

test keyword-drawn {NETS:drawn keeps out every resistor that touches a device node} -body {
    list [names $mixer [wiring::select $mixer SR1:drawn]] [names $mixer [wiring::select $mixer VSS:drawn]] \
        [llength [wiring::select $mixer all:drawn]]
} -result {{Rw2 Rw3} Rw12 5}

test keyword-drawn-empty {a net whose every resistor touches a device node has no drawn wiring} -body {
    wiring::select $mixer QS2:drawn
} -returnCodes error -match glob -result {case QS2:drawn shorts no wiring resistor in *}

test keyword-terminals-drawn {terminals:drawn is refused} -body {
    wiring::select $mixer terminals:drawn
} -returnCodes error -result {case terminals:drawn shorts nothing by its meaning}

test keyword-default {the default cases, with none first} -body {
    lrange $wiring::cases 0 end
} -result {none SR1,SR2 SR1,SR2:drawn QS1,QS2 QS1,QS2:drawn IFP,IFN IFP,IFN:drawn VSS VSS:drawn VDD VDD:drawn all all:drawn terminals}

# shorting
test short-net {shorting VSS changes exactly its four resistors, to 1e-3 ohm} -body {
    changed [file join $cases mixer.spice] [wiring::short $mixer [wiring::select $mixer VSS]]
} -result {Rw9 1e-3 Rw10 1e-3 Rw11 1e-3 Rw12 1e-3}

test short-terminals {shorting the terminals changes exactly 7 lines} -body {
    llength [changed [file join $cases mixer.spice] [wiring::short $mixer [wiring::select $mixer terminals]]]
} -result 14

test short-none {shorting nothing gives the file back} -body {
    changed [file join $cases mixer.spice] [wiring::short $mixer {}]
} -result {}

test short-input-kept {shorting leaves the input file as it was} -body {
    set path [file join $cases mixer.spice]
    set before [file mtime $path]
    wiring::short $mixer [wiring::select $mixer all]
    expr {[file mtime $path] == $before && [dict size [wiring::parse $path]] > 0}
} -result 1

# table
test table-rows {rows give the gain change against none, and a failed run its reason} -body {
    wiring::table {
        {none 0 {gain_db 2.5 idd_ma 1.9}}
        {VSS 4 {gain_db 3.13 idd_ma 2.0}}
        {all 18 {error {ngspice on 07_all.sp: exit 1}}}
    }
} -result {| case | resistors shorted | gain_db | idd_ma | gain change (dB) |
|---|---|---|---|---|
| none | 0 | 2.50 | 1.900 | +0.00 |
| VSS | 4 | 3.13 | 2.000 | +0.63 |
| all | 18 | failed: ngspice on 07_all.sp: exit 1 | | |}

test table-no-reference {without a none figure the change is left open} -body {
    lindex [split [wiring::table {{VSS 4 {gain_db 3.0 idd_ma 2.0}}}] \n] end
} -result {| VSS | 4 | 3.00 | 2.000 | - |}

# refusals
test refuse-no-wiring {a net with nodes but no wiring resistor fails} -body {
    wiring::select $mixer GLP
} -returnCodes error -match glob -result {net GLP has no wiring resistor in *mixer.spice}

test refuse-no-wiring-pair {one net of a pair without wiring fails the case} -body {
    wiring::select $mixer VSS,lop
} -returnCodes error -match glob -result {net lop has no wiring resistor in *mixer.spice}

test refuse-no-node {a net that matches no node fails} -body {
    wiring::select $mixer SR3
} -returnCodes error -match glob -result {net SR3 matches no node in *mixer.spice}

test refuse-empty-net {an empty net name in a case fails} -body {
    wiring::select $mixer SR1,
} -returnCodes error -result {case "SR1," has an empty net name}

test refuse-bad-value {a wiring resistor with a value that is no number fails} -body {
    wiring::parse [file join $cases bad_value.spice]
} -returnCodes error -match glob -result {resistor Rw1 on line 5 of *bad_value.spice has the value "0.3ohm", not a positive number}

test refuse-missing-value {a wiring resistor without its value fails} -body {
    wiring::parse [file join $cases missing_value.spice]
} -returnCodes error -match glob -result {resistor Rw1 on line 5 of *missing_value.spice has 3 fields, not name, two nodes and a value}

test refuse-no-subckt {a netlist without .subckt gilbert_mixer fails} -body {
    wiring::parse [file join $cases no_subckt.spice]
} -returnCodes error -match glob -result {no .subckt gilbert_mixer line in *no_subckt.spice}

test refuse-no-ends {a netlist cut off before .ends fails} -body {
    wiring::parse [file join $cases no_ends.spice]
} -returnCodes error -match glob -result {no .ends after .subckt gilbert_mixer in *no_ends.spice}

test refuse-missing-file {a missing netlist file fails} -body {
    wiring::parse [file join $cases absent.spice]
} -returnCodes error -match glob -result {no netlist file *absent.spice}

# the script refuses before any run
test script-no-node {a case naming no node exits non-zero with its reason} -body {
    run_script [file join $cases mixer.spice] none SR3
} -match glob -result {2 {wiring_loss: net SR3 matches no node in *mixer.spice}}

test script-missing-file {a missing netlist exits non-zero with its reason} -body {
    run_script [file join $cases absent.spice]
} -match glob -result {2 {wiring_loss: no netlist file *absent.spice}}

test script-usage {no arguments give the usage} -body {
    run_script
} -result {2 {wiring_loss: usage: tclsh benches/wiring_loss.tcl NETLIST ?CASE ...?}}

cleanupTests
