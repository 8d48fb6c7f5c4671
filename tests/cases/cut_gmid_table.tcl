# Cuts a small gm/ID table for the unit tests out of a built one.
# tclsh tests/cases/cut_gmid_table.tcl SOURCE OUT {L..} {VSB..} {VDS start stop} {VGS start stop}

if {[llength $argv] != 6} {
    puts stderr "usage: tclsh cut_gmid_table.tcl SOURCE OUT {L..} {VSB..} {VDS start stop} {VGS start stop}"
    exit 2
}
lassign $argv source out lengths bodies drains gates

proc inside {value list} {
    foreach item $list {
        if {abs($value - $item) < 1e-6} {
            return 1
        }
    }
    return 0
}

proc between {value range} {
    lassign $range low high
    expr {$value > $low - 1e-6 && $value < $high + 1e-6}
}

set channel [open $source]
set lines [split [string trimright [read $channel] \n] \n]
close $channel

# header with the cut grid
set header {}
set rows {}
foreach line $lines {
    if {[string index $line 0] eq "#"} {
        set key ""
        regexp {^#\s*([A-Za-z_]+)\t(.*)$} $line -> key value
        switch -- $key {
            L { set line "# L\t$lengths" }
            VSB { set line "# VSB\t$bodies" }
            VDS { set line "# VDS\t$drains [lindex $value 2]" }
            VGS { set line "# VGS\t$gates [lindex $value 2]" }
            built { set built $value }
        }
        lappend header $line
        continue
    }
    if {[string match L\t* $line]} {
        lappend header "# cut\tfrom a table built by jarsize::gmid build on $built, keeping L $lengths, VSB $bodies, VDS $drains and VGS $gates, by tests/cases/cut_gmid_table.tcl" $line
        continue
    }
    lassign [split $line \t] L vsb vds vgs
    if {[inside $L $lengths] && [inside $vsb $bodies] && [between $vds $drains] && [between $vgs $gates]} {
        lappend rows $line
    }
}

set channel [open $out w]
puts $channel [join [concat $header $rows] \n]
close $channel
puts "$out: [llength $rows] rows"
