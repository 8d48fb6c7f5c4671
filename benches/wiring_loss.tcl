# Conv bench at tt on an RC-extracted mixer with the wiring of chosen nets shorted
# usage: tclsh benches/wiring_loss.tcl NETLIST ?CASE ...?
# A case names nets (SR1,SR2) or is all, terminals or none. NETS:drawn and
# all:drawn leave out the resistors that touch a device terminal, so they
# give what our own drawn wiring costs. Without cases every default case is
# run, and none is always run as the reference. WIRING_JOBS (default 2)
# sets how many ngspice runs go at once.

source [file join [file dirname [file normalize [info script]]] handrun.tcl]

namespace eval wiring {
    variable cases {
        none SR1,SR2 SR1,SR2:drawn QS1,QS2 QS1,QS2:drawn IFP,IFN IFP,IFN:drawn
        VSS VSS:drawn VDD VDD:drawn all all:drawn terminals
    }
    # Magic's resistance network joins each device terminal to the wiring
    # through links of a few to a few hundred ohms, and also carries links of
    # kilohms to gigohms between nodes; only the first are a terminal's own.
    variable linkLimit 1000

    # A shorted resistor keeps a small value rather than going away, so that
    # no node of its net is left floating.
    variable shorted 1e-3
}

# net of an extracted node: the part before the first "__", in lower case
proc wiring::net {node} {
    set end [string first __ $node]
    if {$end >= 0} {
        set node [string range $node 0 $end-1]
    }
    string tolower $node
}

# the gilbert_mixer cell of an extracted netlist, as a dict
proc wiring::parse {path} {
    if {![file isfile $path]} {
        error "no netlist file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # continuation lines joined for reading, while the text keeps them
    set lines [split $text \n]
    set joined {}
    set starts {}
    set index -1
    foreach line $lines {
        incr index
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
            continue
        }
        lappend joined $line
        lappend starts $index
    }

    set state before
    set resistors {}
    set terminals {}
    set nets {}
    foreach line $joined index $starts next [lrange $starts 1 end] {
        if {$next eq ""} {
            set next [llength $lines]
        }
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$state ne "inside"} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $fields 1] gilbert_mixer]} {
                if {$state eq "after"} {
                    error "two .subckt gilbert_mixer lines in $path"
                }
                set state inside
                foreach port [lrange $fields 2 end] {
                    dict set nets [net $port] 1
                }
            }
            continue
        }
        set where "line [expr {$index + 1}] of $path"
        switch -glob -- $first {
            .ends* {
                set state after
            }
            r* {
                if {![regexp -nocase {^rw\d+$} $first]} {
                    error "resistor [lindex $fields 0] on $where is not a wiring resistor (RwN)"
                }
                if {[llength $fields] != 4} {
                    error "resistor [lindex $fields 0] on $where has [llength $fields] fields, not name, two nodes and a value"
                }
                lassign $fields name a b value
                if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
                    error "resistor $name on $where has the value \"$value\", not a positive number"
                }
                lappend resistors [list $index [expr {$next - $index}] $name $a $b $value]
                dict set nets [net $a] 1
                dict set nets [net $b] 1
            }
            x* {
                # nodes run up to the model, the last field before the parameters
                set plain {}
                foreach field [lrange $fields 1 end] {
                    if {[string first = $field] >= 0} {
                        break
                    }
                    lappend plain $field
                }
                if {[llength $plain] < 2} {
                    error "device [lindex $fields 0] on $where has no nodes before its model"
                }
                foreach node [lrange $plain 0 end-1] {
                    dict set terminals [string tolower $node] 1
                    dict set nets [net $node] 1
                }
            }
            c* {
                foreach node [lrange $fields 1 2] {
                    dict set nets [net $node] 1
                }
            }
        }
    }
    switch -- $state {
        before { error "no .subckt gilbert_mixer line in $path" }
        inside { error "no .ends after .subckt gilbert_mixer in $path" }
    }
    dict create path $path lines $lines resistors $resistors terminals $terminals nets $nets
}

# wiring resistors with an end on a device terminal
proc wiring::touches {netlist resistor} {
    lassign $resistor index length name a b
    set terminals [dict get $netlist terminals]
    expr {[dict exists $terminals [string tolower $a]] || [dict exists $terminals [string tolower $b]]}
}

# a terminal's own link: one end on a device terminal, the other not, under
# the link limit
proc wiring::link {netlist resistor} {
    variable linkLimit
    lassign $resistor index length name a b value
    set terminals [dict get $netlist terminals]
    set ends [expr {[dict exists $terminals [string tolower $a]] + [dict exists $terminals [string tolower $b]]}]
    expr {$ends == 1 && $value < $linkLimit}
}

# positions in the resistor list of the wiring that a case shorts
proc wiring::select {netlist case} {
    set resistors [dict get $netlist resistors]
    set path [dict get $netlist path]
    set chosen {}
    set drawn 0
    if {[regexp {^(.*):drawn$} $case -> case]} {
        set drawn 1
    }
    switch -- $case {
        none {
            return {}
        }
        all {
            for {set position 0} {$position < [llength $resistors]} {incr position} {
                lappend chosen $position
            }
        }
        terminals {
            if {$drawn} {
                error "case terminals:drawn shorts nothing by its meaning"
            }
            set position -1
            foreach resistor $resistors {
                incr position
                if {[link $netlist $resistor]} {
                    lappend chosen $position
                }
            }
        }
        default {
            foreach name [split $case ,] {
                set name [string trim $name]
                set wanted [string tolower $name]
                if {$wanted eq ""} {
                    error "case \"$case\" has an empty net name"
                }
                if {![dict exists [dict get $netlist nets] $wanted]} {
                    error "net $name matches no node in $path"
                }
                set count 0
                set position -1
                foreach resistor $resistors {
                    incr position
                    lassign $resistor index length resistance a b
                    if {[net $a] eq $wanted || [net $b] eq $wanted} {
                        lappend chosen $position
                        incr count
                    }
                }
                if {!$count} {
                    error "net $name has no wiring resistor in $path"
                }
            }
        }
    }
    if {$drawn} {
        set chosen [lmap position $chosen {
            if {[touches $netlist [lindex $resistors $position]]} continue
            set position
        }]
        set case $case:drawn
    }
    if {![llength $chosen]} {
        error "case $case shorts no wiring resistor in $path"
    }
    lsort -integer -unique $chosen
}

# the netlist's text with the chosen resistors at the shorted value
proc wiring::short {netlist chosen} {
    variable shorted
    set lines [dict get $netlist lines]
    set resistors [dict get $netlist resistors]
    foreach position $chosen {
        lassign [lindex $resistors $position] index length name a b
        lset lines $index "$name $a $b $shorted"
        for {set line 1} {$line < $length} {incr line} {
            lset lines [expr {$index + $line}] ""
        }
    }
    join $lines \n
}

# markdown rows of {case count figures-or-error}, against the none row
proc wiring::table {rows} {
    set reference {}
    foreach row $rows {
        lassign $row case count figures
        if {$case eq "none" && [dict exists $figures gain_db]} {
            set reference [dict get $figures gain_db]
        }
    }
    set lines {
        "| case | resistors shorted | gain_db | idd_ma | gain change (dB) |"
        "|---|---|---|---|---|"
    }
    foreach row $rows {
        lassign $row case count figures
        if {![dict exists $figures gain_db] || ![dict exists $figures idd_ma]} {
            lappend lines "| $case | $count | failed: [dict get $figures error] | | |"
            continue
        }
        set gain [dict get $figures gain_db]
        set change -
        if {$reference ne ""} {
            set change [format %+.2f [expr {$gain - $reference}]]
        }
        lappend lines [format "| %s | %d | %.2f | %.3f | %s |" $case $count $gain [dict get $figures idd_ma] $change]
    }
    join $lines \n
}

proc wiring::main {arguments} {
    global env
    variable cases
    if {![llength $arguments]} {
        error "usage: tclsh benches/wiring_loss.tcl NETLIST ?CASE ...?"
    }
    set netlist [parse [file normalize [lindex $arguments 0]]]
    set chosen [lrange $arguments 1 end]
    if {![llength $chosen]} {
        set chosen $cases
    }
    if {"none" ni $chosen} {
        set chosen [linsert $chosen 0 none]
    }

    # every case is checked before the first run
    set selections [lmap case $chosen {select $netlist $case}]

    set scratch /tmp
    if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
        set scratch $env(TMPDIR)
    }
    set folder [file join $scratch wiring_loss.[pid]]
    file mkdir $folder
    set conditions [handrun::corner tt]
    set deck [file join $handrun::root benches conv.sp]
    set jobs {}
    set count 0
    foreach case $chosen selection $selections {
        set name [format %02d_%s [incr count] [regsub -all {[^a-z0-9]+} [string tolower $case] _]]
        set path [file join $folder $name.spice]
        set channel [open $path w]
        puts -nonewline $channel [short $netlist $selection]
        close $channel
        lappend jobs [list [handrun::assemble $deck $path $conditions] $folder $name]
    }

    set started [clock milliseconds]
    set width 2
    if {[info exists env(WIRING_JOBS)] && [string is integer -strict $env(WIRING_JOBS)] && $env(WIRING_JOBS) > 0} {
        set width $env(WIRING_JOBS)
    }
    set results [handrun::runs $jobs $width]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set rows {}
    set failed 0
    foreach case $chosen selection $selections result $results {
        if {[llength $result] == 2 && [lindex $result 0] eq "error"} {
            set result [dict create error [lindex $result 1]]
            incr failed
        } elseif {![dict exists $result gain_db] || ![dict exists $result idd_ma]} {
            set result [dict create error "no gain_db or idd_ma in the log"]
            incr failed
        }
        lappend rows [list $case [llength $selection] $result]
    }
    puts "conv at tt on [dict get $netlist path], [llength [dict get $netlist resistors]] wiring resistors"
    puts [table $rows]
    puts "runs in $folder, $seconds s"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wiring::main $argv} failed]} {
        puts stderr "wiring_loss: $failed"
        exit 2
    }
    exit [expr {$failed > 0}]
}
