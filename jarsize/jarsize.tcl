# jarsize: sizing, drawing and sign-off helpers for SKY130 analog blocks
package require Tcl 8.6
package provide jarsize 0.1

namespace eval jarsize {
    variable root [file dirname [file normalize [info script]]]
    variable version 0.1
}

foreach part {options corners netlist gmid mos mixer layout ip3 crossing} {
    source [file join $jarsize::root $part.tcl]
}

# parts not built yet
namespace eval jarsize {
    proc NotBuilt {command key} {
        return -code error -errorcode [list JARSIZE NOTBUILT $key] \
            "$command is not built yet (signoff/pending row $key)"
    }
    proc cace {args} { NotBuilt jarsize::cace jarsize:cace }
    proc verify {args} { NotBuilt jarsize::verify jarsize:verify }
    proc vga {args} { NotBuilt jarsize::vga vga:design }
}
