# gm/ID tables: ngspice sweeps of the kit's devices, and lookups on them
namespace eval jarsize::gmid {
    namespace export build lookup
    namespace ensemble create

    # devices served, with the sign that turns their voltages and current
    # into positive numbers
    variable devices {
        nfet_01v8 {subckt sky130_fd_pr__nfet_01v8 sign 1}
        pfet_01v8 {subckt sky130_fd_pr__pfet_01v8 sign -1}
    }
    variable corners {tt ss ff sf fs}
    variable columns {L VSB VDS VGS ID_W GM_W GDS_W CGG_W VTH}

    # sweep grid
    variable vgs_grid {0 1.8 0.025}
    variable vds_grid {0 1.8 0.025}
    variable frequency 1e6

    # table check: a rise of gm/ID counts at VDS of 0.1 V and up, for VGS
    # at VTH + 50 mV and up; more than a tenth of such steps refuses the table
    variable check_vds 0.1
    variable check_overdrive 0.05
    variable garbled_share 0.1

    # tables read in this process
    variable tables
    array set tables {}
    variable loaded {}
    variable serial 0
}

# default kit and process count
proc jarsize::gmid::DefaultKit {} {
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        return $::env(PDK)
    }
    return sky130A
}

proc jarsize::gmid::Cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict [string trim $count]]} {
        return 1
    }
    return [string trim $count]
}

# corner temperature: the locked corner of that process, else 27 C
proc jarsize::gmid::CornerTemp {corner} {
    foreach name [jarsize::corners::names] {
        if {[jarsize::corners::get $name process] eq $corner} {
            return [jarsize::corners::get $name temp]
        }
    }
    return 27
}

# file name part of a temperature: 27, m40, 85p5
proc jarsize::gmid::TempTag {temp} {
    set text [Number $temp]
    return [string map {- m . p} $text]
}

proc jarsize::gmid::Number {value} {
    if {$value == round($value)} {
        return [format %d [expr {round($value)}]]
    }
    return [string trimright [string trimright [format %.6f $value] 0] .]
}

# table file of a device, corner and temperature ("" or corner: its own)
proc jarsize::gmid::TablePath {dir device corner temp} {
    if {$temp eq "" || $temp eq "corner" || abs($temp - [CornerTemp $corner]) < 1e-9} {
        return [file join $dir ${device}_$corner.tsv]
    }
    return [file join $dir ${device}_${corner}_[TempTag $temp].tsv]
}

proc jarsize::gmid::Library {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "unknown kit $kit: no $path"
    }
    return $path
}

# Option checks for lists and temperatures, with the parser's messages.

proc jarsize::gmid::NumberList {command name value low high} {
    if {[catch {llength $value} count] || $count == 0} {
        jarsize::options::Fail $command "option -$name takes a list of numbers, got \"$value\""
    }
    set numbers {}
    foreach item $value {
        lappend numbers [jarsize::options::Check $command $name real $item $low $high]
    }
    set numbers [lsort -real $numbers]
    for {set index 1} {$index < [llength $numbers]} {incr index} {
        if {[lindex $numbers $index] - [lindex $numbers $index-1] < 1e-6} {
            jarsize::options::Fail $command "option -$name repeats [Number [lindex $numbers $index]]"
        }
    }
    return $numbers
}

proc jarsize::gmid::NameList {command name value known} {
    if {[catch {llength $value} count] || $count == 0} {
        jarsize::options::Fail $command "option -$name takes a list of names, got \"$value\""
    }
    set names {}
    foreach item $value {
        if {$item ni $known} {
            jarsize::options::Fail $command "option -$name: \"$item\" is not one of: [join $known {, }]"
        }
        if {$item in $names} {
            jarsize::options::Fail $command "option -$name repeats $item"
        }
        lappend names $item
    }
    return $names
}

proc jarsize::gmid::TempOption {command value} {
    if {$value eq "corner"} {
        return corner
    }
    return [jarsize::options::Check $command temp real $value -55 150]
}

# Sweep the devices and write one table per corner. Returns the files.
proc jarsize::gmid::build {args} {
    variable devices
    variable corners
    set command "jarsize::gmid build"
    set spec [list \
        [list device string {} [dict keys $devices]] \
        {L string {}} \
        {corners string {}} \
        {temp string corner} \
        {width real 5 0.42 100} \
        {vsb string {0 0.3 0.6}} \
        [list kit string [DefaultKit]] \
        {out string build/gmid} \
        [list jobs real [Cores] 1 1024]]
    set options [jarsize::options::parse $command $spec $args]
    foreach name {device width kit out jobs} {
        set $name [dict get $options $name]
    }
    set lengths [NumberList $command L [dict get $options L] 0.15 100]
    set corner_list [NameList $command corners [dict get $options corners] $corners]
    set temp [TempOption $command [dict get $options temp]]
    set vsb_list [NumberList $command vsb [dict get $options vsb] 0 1.8]
    if {$jobs != round($jobs)} {
        jarsize::options::Fail $command "option -jobs takes a whole number, got \"$jobs\""
    }
    if {[catch {Library $kit} library]} {
        error "$command: $library"
    }
    set text [Slurp $library]
    foreach corner $corner_list {
        if {![regexp -line "^\\.lib\\s+$corner\\s*\$" $text]} {
            error "$command: $library has no section $corner"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "$command: ngspice is not on the PATH"
    }

    # one run per corner
    set runs {}
    foreach corner $corner_list {
        set run_temp [expr {$temp eq "corner" ? [CornerTemp $corner] : $temp}]
        set path [TablePath $out $device $corner $run_temp]
        set name [file rootname [file tail $path]]
        lappend runs [dict create device $device corner $corner temp $run_temp \
            width $width lengths $lengths vsb $vsb_list kit $kit library $library \
            path $path folder [file join $out work $name] name $name \
            command [list jarsize::gmid build {*}$args]]
    }
    set jobs [expr {min(int($jobs), [llength $runs])}]
    file mkdir $out
    foreach run $runs {
        WriteDeck $run
    }
    return [RunAll $runs $jobs]
}

# Deck of one corner. Every VGS of the grid and every L has its own
# instance with its own gate source and drain meter, so one op and two
# single-frequency ac analyses give the whole VGS row of a bias step.
proc jarsize::gmid::WriteDeck {run} {
    variable devices
    variable vgs_grid
    variable vds_grid
    variable frequency
    dict with run {}
    set subckt [dict get $devices $device subckt]
    set sign [dict get $devices $device sign]
    file delete -force $folder
    file mkdir $folder

    set lines [list "* jarsize gm/ID sweep of $device at $corner, $temp C" \
        ".lib $library $corner" ".temp $temp" ".option klu" \
        "vgate gate 0 dc 0 ac 0" "vdrain drain 0 dc 0 ac 0" "vbulk bulk 0 dc 0"]
    set saves {}
    set gates [Axis $vgs_grid]
    foreach length $lengths index [Indices $lengths] {
        set currents {}
        set thresholds {}
        foreach vgs $gates step [Indices $gates] {
            set tag ${index}_$step
            lappend lines "vg$tag g$tag gate dc [Number [expr {$sign * $vgs}]]" \
                "vm$tag d$tag drain dc 0" \
                "x$tag d$tag g$tag 0 bulk $subckt W=[Number $width] L=[Number $length]"
            lappend currents "i(vg$tag)" "i(vm$tag)"
            lappend thresholds "@m.x$tag.m$subckt\[vth\]"
        }
        lappend saves $currents $thresholds
    }

    lappend lines .control "save v(gate) v(drain) v(bulk)"
    foreach group $saves {
        lappend lines "save [join $group]"
    }
    set bulk_values [lmap vsb $vsb {Number [expr {-$sign * $vsb}]}]
    set drain_values [lmap vds [Axis $vds_grid] {Number [expr {$sign * $vds}]}]
    lappend lines "set filetype=binary" "set appendwrite" \
        "foreach bulkv $bulk_values" \
        "  alter vbulk dc = \$bulkv" \
        "  foreach drainv $drain_values" \
        "    alter vdrain dc = \$drainv" \
        "    op" "    write op.raw" \
        "    alter vgate acmag = 1" \
        "    ac lin 1 $frequency $frequency" "    write gate.raw" \
        "    alter vgate acmag = 0" "    alter vdrain acmag = 1" \
        "    ac lin 1 $frequency $frequency" "    write drain.raw" \
        "    alter vdrain acmag = 0" \
        "    destroy all" \
        "  end" "end" .endc .end
    Spill [file join $folder $name.sp] [join $lines \n]
    Spill [file join $folder .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset rndseed=1"
}

# grid values of {start stop step}
proc jarsize::gmid::Axis {grid} {
    lassign $grid start stop step
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {round(($start + $index * $step) * 1e6) / 1e6}]
    }
    return $values
}

proc jarsize::gmid::Indices {list} {
    set indices {}
    for {set index 0} {$index < [llength $list]} {incr index} {
        lappend indices $index
    }
    return $indices
}

# Run the decks, at most jobs at once, and turn each into its table.
proc jarsize::gmid::RunAll {runs jobs} {
    variable state
    set state [dict create waiting $runs running 0 failures {} written {}]
    set started [clock milliseconds]
    while {1} {
        while {[dict get $state running] < $jobs && [llength [dict get $state waiting]]} {
            set run [lindex [dict get $state waiting] 0]
            dict set state waiting [lrange [dict get $state waiting] 1 end]
            if {[catch {Start $run} message]} {
                dict lappend state failures "[dict get $run name]: $message"
            }
        }
        if {[dict get $state running] == 0} {
            break
        }
        vwait jarsize::gmid::state
    }
    set failures [dict get $state failures]
    if {[llength $failures]} {
        error "jarsize::gmid build: [join $failures {; }]"
    }
    return [dict get $state written]
}

proc jarsize::gmid::Start {run} {
    variable state
    set here [pwd]
    cd [dict get $run folder]
    set code [catch {open |[list ngspice -b [dict get $run name].sp 2>@1] r} channel]
    cd $here
    if {$code} {
        error "ngspice did not start: $channel"
    }
    fconfigure $channel -blocking 0
    dict set run started [clock milliseconds]
    dict set run log {}
    dict incr state running
    fileevent $channel readable [list jarsize::gmid::Collect $channel $run]
}

proc jarsize::gmid::Collect {channel run} {
    variable state
    append ::jarsize::gmid::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    set log $::jarsize::gmid::output($channel)
    unset ::jarsize::gmid::output($channel)
    set folder [dict get $run folder]
    Spill [file join $folder [dict get $run name].log] $log
    set seconds [expr {([clock milliseconds] - [dict get $run started]) / 1000.0}]

    set bad [regexp -all -inline -line {^.*(?:Error|error:|failed|aborted|singular|Timestep too small).*$} $log]
    if {$code || [llength $bad]} {
        set reason [expr {[llength $bad] ? [join [lrange $bad 0 2] {; }] : $message}]
        dict lappend state failures "ngspice on [file join $folder [dict get $run name].sp]: $reason"
    } elseif {[catch {Convert $run} result]} {
        dict lappend state failures "[dict get $run name]: $result"
    } else {
        dict lappend state written $result
        puts [format "jarsize::gmid: %s written in %.0f s" $result $seconds]
    }
    dict incr state running -1
}

# Read an ngspice binary rawfile of one-point plots: a dict of the
# variable names, shared by every plot, and a list of each plot's values
# ({re im} pairs when complex).
proc jarsize::gmid::ReadRaw {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set names {}
    set plots {}
    set simulator ngspice
    while {[gets $channel line] >= 0} {
        set header [list $line]
        while {$line ne "Binary:" && [gets $channel line] >= 0} {
            lappend header $line
        }
        set plot [expr {[llength $plots] + 1}]
        set text [join $header \n]
        if {$line ne "Binary:"
            || ![regexp -line {^Flags:\s*(.*)$} $text -> flags]
            || ![regexp -line {^No. Variables:\s*(\d+)} $text -> count]
            || ![regexp -line {^No. Points:\s*(\d+)} $text -> points]
            || ![regexp {\nVariables:\n(.*)\nBinary:$} $text -> listing]} {
            close $channel
            error "$path: plot $plot has a garbled header"
        }
        regexp -line {^Command:\s*([^,\s]+)} $text -> simulator
        set these [lmap entry [split $listing \n] {lindex $entry 1}]
        if {[llength $these] != $count || $points != 1} {
            close $channel
            error "$path: plot $plot lists [llength $these] of $count variables at $points points"
        }
        if {$plot == 1} {
            set names $these
        } elseif {$these ne $names} {
            close $channel
            error "$path: plot $plot holds other vectors than plot 1"
        }
        set complex [string match *complex* $flags]
        set width [expr {$count * ($complex ? 2 : 1)}]
        set data [read $channel [expr {8 * $width}]]
        if {[string length $data] != 8 * $width} {
            close $channel
            error "$path: plot $plot is cut short"
        }
        binary scan $data q$width values
        if {$complex} {
            set pairs {}
            foreach {re im} $values {
                lappend pairs [list $re $im]
            }
            set values $pairs
        }
        lappend plots $values
    }
    close $channel
    set index {}
    foreach name $names position [Indices $names] {
        regexp {^v\((@.*)\)$} $name -> name
        dict set index $name $position
    }
    return [dict create index $index plots $plots simulator $simulator]
}

# position of a vector in a rawfile
proc jarsize::gmid::Position {raw kind name} {
    if {![dict exists $raw index $name]} {
        error "$kind.raw has no vector $name"
    }
    return [dict get $raw index $name]
}

# Turn one corner's rawfiles into its table, checked by reading it back.
proc jarsize::gmid::Convert {run} {
    variable devices
    variable vgs_grid
    variable vds_grid
    variable frequency
    variable columns
    variable tables
    variable loaded
    dict with run {}
    set subckt [dict get $devices $device subckt]
    set sign [dict get $devices $device sign]
    set gates [Axis $vgs_grid]
    set drains [Axis $vds_grid]
    set steps [expr {[llength $vsb] * [llength $drains]}]
    foreach kind {op gate drain} {
        set raw($kind) [ReadRaw [file join $folder $kind.raw]]
        set plots($kind) [dict get $raw($kind) plots]
        if {[llength $plots($kind)] != $steps} {
            error "$kind.raw holds [llength $plots($kind)] plots, not $steps"
        }
    }
    set simulator [dict get $raw(op) simulator]
    set omega [expr {2.0 * acos(-1) * $frequency}]

    # vector positions
    foreach {key kind name} {drain_dc op v(drain) bulk_dc op v(bulk) gate_ac gate v(gate) drain_ac drain v(drain)} {
        set slot($key) [Position $raw($kind) $kind $name]
    }
    foreach index [Indices $lengths] {
        foreach position [Indices $gates] {
            set tag ${index}_$position
            set slot(id,$tag) [Position $raw(op) op i(vm$tag)]
            set slot(vth,$tag) [Position $raw(op) op @m.x$tag.m$subckt\[vth\]]
            set slot(gm,$tag) [Position $raw(gate) gate i(vm$tag)]
            set slot(cgg,$tag) [Position $raw(gate) gate i(vg$tag)]
            set slot(gds,$tag) [Position $raw(drain) drain i(vm$tag)]
        }
    }

    # one step per VSB and VDS
    set step 0
    foreach body $vsb {
        foreach vds $drains {
            set op [lindex $plots(op) $step]
            set gate [lindex $plots(gate) $step]
            set drain [lindex $plots(drain) $step]
            set bias [list [lindex $op $slot(drain_dc)] [lindex $op $slot(bulk_dc)]]
            set expected [list [expr {$sign * $vds}] [expr {-$sign * $body}]]
            foreach got $bias want $expected {
                if {abs($got - $want) > 1e-9} {
                    error "op plot [expr {$step + 1}] is at drain and bulk $bias V, not $expected V"
                }
            }
            if {abs([lindex $gate $slot(gate_ac) 0] - 1.0) > 1e-12
                || abs([lindex $drain $slot(drain_ac) 0] - 1.0) > 1e-12} {
                error "ac plots [expr {$step + 1}] do not hold the gate and drain excitation"
            }
            foreach index [Indices $lengths] {
                set rows {}
                set length [Number [lindex $lengths $index]]
                foreach vgs $gates position [Indices $gates] {
                    set tag ${index}_$position
                    set id [expr {-$sign * [lindex $op $slot(id,$tag)]}]
                    set vth [expr {abs([lindex $op $slot(vth,$tag)])}]
                    set gm [expr {-[lindex $gate $slot(gm,$tag) 0]}]
                    set cgg [expr {-[lindex $gate $slot(cgg,$tag) 1] / $omega}]
                    set gds [expr {-[lindex $drain $slot(gds,$tag) 0]}]
                    lappend rows [format "%s\t%s\t%s\t%s\t%.6e\t%.6e\t%.6e\t%.6e\t%.6e" \
                        $length [Number $body] [Number $vds] [Number $vgs] \
                        [expr {$id / $width}] [expr {$gm / $width}] [expr {$gds / $width}] \
                        [expr {$cgg / $width}] $vth]
                }
                set block($index,$step) [join $rows \n]
            }
            incr step
        }
    }

    # header and rows, L outermost and VGS fastest
    set header [list "# jarsize gm/ID table" \
        "# kit\t$kit" "# model\t$library" "# device\t$device" "# corner\t$corner" \
        "# temp\t[Number $temp]" "# width\t[Number $width]" \
        "# L\t[join [lmap value $lengths {Number $value}]]" \
        "# VSB\t[join [lmap value $vsb {Number $value}]]" \
        "# VDS\t[join [lmap value $vds_grid {Number $value}]]" \
        "# VGS\t[join [lmap value $vgs_grid {Number $value}]]" \
        "# polarity\tmagnitudes, so for pfet_01v8 VGS, VDS and VSB stand for VSG, VSD and VBS and ID flows from source to drain" \
        "# method\top and a [Number [expr {$frequency / 1e6}]] MHz ac at each point, one instance per VGS and L: ID is the drain terminal current, GM and GDS the terminal conductances, CGG the whole gate capacitance with overlap and fringe" \
        "# units\tL um, VSB VDS VGS VTH V, ID_W A/um, GM_W GDS_W S/um, CGG_W F/um" \
        "# command\t$command" "# simulator\t$simulator" \
        "# built\t[clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]" \
        [join $columns \t]]
    set body {}
    foreach index [Indices $lengths] {
        for {set step 0} {$step < $steps} {incr step} {
            lappend body $block($index,$step)
        }
    }
    set part $path.part
    Spill $part "[join $header \n]\n[join $body \n]"

    # the check as read, then into place
    set handle [Load $part $path]
    file rename -force $part $path
    dict set tables($handle) path [file normalize $path]
    set loaded [dict remove $loaded [file normalize $part]]
    dict set loaded [file normalize $path] [list [file mtime $path] [file size $path] $handle]
    foreach kind {op gate drain} {
        file delete [file join $folder $kind.raw]
    }
    return $path
}

proc jarsize::gmid::Slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc jarsize::gmid::Spill {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Read and check a table; returns a handle. Name is the file named in messages.
proc jarsize::gmid::Load {path {name ""}} {
    variable columns
    variable tables
    variable serial
    if {$name eq ""} {
        set name $path
    }
    set lines [split [Slurp $path] \n]

    # header
    set header {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] ne "#"} {
            break
        }
        if {[regexp {^#\s*([A-Za-z_]+)\t(.*)$} $line -> key value]} {
            dict set header $key [string trim $value]
        }
    }
    if {[lindex $lines 0] ne "# jarsize gm/ID table"} {
        error "$name: line 1 is not \"# jarsize gm/ID table\""
    }
    foreach key {kit model device corner temp width L VSB VDS VGS polarity command} {
        if {![dict exists $header $key] || [dict get $header $key] eq ""} {
            error "$name: header has no $key field"
        }
    }
    if {[lindex $lines $number-1] ne [join $columns \t]} {
        error "$name line $number: expected the column line \"[join $columns { }]\""
    }
    foreach key {temp width} {
        if {![string is double -strict [dict get $header $key]]} {
            error "$name: header field $key is not a number"
        }
    }
    set lengths [HeaderList $name $header L]
    set vsbs [HeaderList $name $header VSB]
    foreach key {VDS VGS} {
        set grid [HeaderList $name $header $key]
        if {[llength $grid] != 3 || [lindex $grid 2] <= 0 || [lindex $grid 1] < [lindex $grid 0]} {
            error "$name: header field $key is not \"start stop step\""
        }
        lassign $grid start stop step
        set count [expr {round(($stop - $start) / $step) + 1}]
        if {abs($start + ($count - 1) * $step - $stop) > 1e-9} {
            error "$name: header field $key does not step evenly from $start to $stop"
        }
        set axis($key) [Axis $grid]
    }

    # rows in grid order, L outermost and VGS fastest
    set number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set row_pattern "^[join [lrepeat 9 $number_pattern] \t]\$"
    set expected [expr {[llength $lengths] * [llength $vsbs] * [llength $axis(VDS)] * [llength $axis(VGS)]}]
    set data {}
    set count 0
    set points {}
    foreach L $lengths {
        foreach vsb $vsbs {
            foreach vds $axis(VDS) {
                foreach vgs $axis(VGS) {
                    lappend points [list $L $vsb $vds $vgs]
                }
            }
        }
    }
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line \t]
        if {![regexp $row_pattern $line]} {
            if {[llength $fields] != 9} {
                error "$name line $number: [llength $fields] columns, expected 9"
            }
            foreach field $fields column $columns {
                if {![regexp "^$number_pattern\$" $field]} {
                    error "$name line $number: $column is not a number: \"$field\""
                }
            }
        }
        if {$count >= $expected} {
            error "$name line $number: more rows than the header's grid of $expected points"
        }
        set point [lindex $points $count]
        foreach got [lrange $fields 0 3] want $point column {L VSB VDS VGS} {
            if {abs($got - $want) > 1e-6} {
                error "$name line $number: expected L=[lindex $point 0] VSB=[lindex $point 1] VDS=[lindex $point 2] VGS=[lindex $point 3], found $column=$got, so the grid has a hole"
            }
        }
        lappend data [lrange $fields 4 end]
        incr count
    }
    if {$count < $expected} {
        error "$name: ends after $count of the grid's $expected rows"
    }

    # columns by L and VSB
    set size [expr {[llength $axis(VDS)] * [llength $axis(VGS)]}]
    set table [dict create name $name path [file normalize $path] header $header \
        lengths $lengths vsb $vsbs vds $axis(VDS) vgs $axis(VGS) \
        vds_grid [dict get $header VDS] vgs_grid [dict get $header VGS]]
    set offset 0
    foreach L $lengths {
        foreach vsb $vsbs {
            set block [lrange $data $offset [expr {$offset + $size - 1}]]
            foreach column {id gm gds cgg vth} position {0 1 2 3 4} {
                dict set table data $L $vsb $column [lmap row $block {expr {double([lindex $row $position])}}]
            }
            incr offset $size
        }
    }
    lassign [Check $table] kinks steps
    dict set table kinks $kinks
    dict set table steps $steps

    incr serial
    set handle jarsize::gmid::table$serial
    set tables($handle) $table
    foreach kink [dict get $table kinks] {
        puts stderr "jarsize::gmid: kink in $name at L=[dict get $kink L] VSB=[dict get $kink VSB] VDS=[dict get $kink VDS] VGS=[dict get $kink VGS]"
    }
    return $handle
}

proc jarsize::gmid::HeaderList {name header key} {
    set value [dict get $header $key]
    if {[catch {llength $value}]} {
        error "$name: header field $key is not a list of numbers"
    }
    foreach item $value {
        if {![string is double -strict $item] || $item != $item} {
            error "$name: header field $key is not a list of numbers"
        }
    }
    if {$key in {L VSB}} {
        if {![llength $value] || [lsort -real -unique $value] ne $value} {
            error "$name: header field $key is not a rising list of numbers"
        }
    }
    return $value
}

# gm/ID must fall with VGS above threshold: returns the kinks and the
# number of steps checked, or refuses a table in which too many steps rise
proc jarsize::gmid::Check {table} {
    variable check_vds
    variable check_overdrive
    variable garbled_share
    set name [dict get $table name]
    set gates [dict get $table vgs]
    set count [llength $gates]
    set steps 0
    set kinks {}
    foreach L [dict get $table lengths] {
        foreach vsb [dict get $table vsb] {
            set column [dict get $table data $L $vsb]
            set ids [dict get $column id]
            set gms [dict get $column gm]
            set vths [dict get $column vth]
            foreach vds [dict get $table vds] row [Indices [dict get $table vds]] {
                if {$vds < $check_vds - 1e-9} {
                    continue
                }
                set base [expr {$row * $count}]
                for {set index 0} {$index < $count - 1} {incr index} {
                    set here [expr {$base + $index}]
                    if {[lindex $gates $index] < [lindex $vths $here] + $check_overdrive - 1e-9} {
                        continue
                    }
                    set low [lindex $ids $here]
                    set high [lindex $ids $here+1]
                    if {$low <= 0 || $high <= 0} {
                        error "$name: ID_W is not positive at L=$L VSB=$vsb VDS=$vds VGS=[lindex $gates $index] or the next VGS, above threshold"
                    }
                    incr steps
                    set before [expr {[lindex $gms $here] / $low}]
                    set after [expr {[lindex $gms $here+1] / $high}]
                    if {$after > $before} {
                        lappend kinks [dict create L $L VSB $vsb VDS $vds VGS [lindex $gates $index+1] \
                            gm_id_below $before gm_id_at $after]
                    }
                }
            }
        }
    }
    if {$steps == 0} {
        error "$name: no VGS step lies above VTH + [Number $check_overdrive] V at VDS of [Number $check_vds] V or more, so its gm/ID cannot be checked"
    }
    if {[llength $kinks] > $garbled_share * $steps} {
        set first [lindex $kinks 0]
        error "$name: gm/ID rises with VGS in [llength $kinks] of $steps steps above threshold, more than [expr {round(100 * $garbled_share)}] percent, so the table is refused as garbled (first at L=[dict get $first L] VSB=[dict get $first VSB] VDS=[dict get $first VDS] VGS=[dict get $first VGS])"
    }
    return [list $kinks $steps]
}

# Table of a device at a corner: read once per process, checked as read,
# and held to the kit, device, corner and temperature asked for.
proc jarsize::gmid::table {device corner {temp ""} {dir build/gmid} {kit ""}} {
    variable devices
    variable corners
    variable tables
    variable loaded
    if {![dict exists $devices $device]} {
        error "unknown device \"$device\"; known: [join [dict keys $devices] {, }]"
    }
    if {$corner ni $corners} {
        error "unknown corner \"$corner\"; known: [join $corners {, }]"
    }
    if {$temp eq "" || $temp eq "corner"} {
        set temp [CornerTemp $corner]
    } elseif {![string is double -strict $temp] || $temp != $temp} {
        error "temperature \"$temp\" is not a number"
    }
    if {$kit eq ""} {
        set kit [DefaultKit]
    }
    set path [TablePath $dir $device $corner $temp]
    if {![file exists $path]} {
        error "no gm/ID table $path for $device at $corner, [Number $temp] C (make gmid or jarsize::gmid build writes it)"
    }

    set key [file normalize $path]
    set stamp [list [file mtime $path] [file size $path]]
    if {[dict exists $loaded $key] && [lrange [dict get $loaded $key] 0 1] eq $stamp} {
        set handle [lindex [dict get $loaded $key] 2]
    } else {
        set handle [Load $path]
        dict set loaded $key [list {*}$stamp $handle]
    }

    set header [dict get $tables($handle) header]
    foreach {field want} [list kit $kit device $device corner $corner] {
        if {[dict get $header $field] ne $want} {
            error "$path was built for $field [dict get $header $field], not $want"
        }
    }
    if {abs([dict get $header temp] - $temp) > 1e-6} {
        error "$path was built at [dict get $header temp] C, not [Number $temp] C"
    }
    return $handle
}

proc jarsize::gmid::Table {handle} {
    variable tables
    if {![info exists tables($handle)]} {
        error "no gm/ID table behind handle \"$handle\""
    }
    return $tables($handle)
}

# Lower index and weight of a value on a rising axis; outside is an error.
proc jarsize::gmid::Bracket {table quantity axis value} {
    set first [lindex $axis 0]
    set last [lindex $axis end]
    if {$value < $first - 1e-9 || $value > $last + 1e-9} {
        error "[dict get $table name]: $quantity = [Number $value] V is outside the swept range [Number $first] to [Number $last] V"
    }
    set count [llength $axis]
    if {$count == 1} {
        return {0 0.0}
    }

    # even steps: start from the quotient, then mend rounding
    set low [expr {int(($value - $first) / ($last - $first) * ($count - 1))}]
    set low [expr {max(0, min($count - 2, $low))}]
    while {$low > 0 && $value < [lindex $axis $low]} {
        incr low -1
    }
    while {$low < $count - 2 && $value >= [lindex $axis $low+1]} {
        incr low
    }
    set weight [expr {($value - [lindex $axis $low]) / ([lindex $axis $low+1] - [lindex $axis $low])}]
    return [list $low [expr {min(1.0, max(0.0, $weight))}]]
}

proc jarsize::gmid::LengthKey {table L} {
    foreach swept [dict get $table lengths] {
        if {abs($L - $swept) <= 1e-6} {
            return $swept
        }
    }
    error "[dict get $table name]: L = [Number $L] is not a swept length ([join [dict get $table lengths] {, }] um)"
}

# Raw per-width columns at a point, linear in VDS and VGS. Across VSB the
# currents and conductances fall close to exponentially, so those three
# are interpolated on their logarithm where both neighbours are positive,
# and the capacitance and VTH linearly.
proc jarsize::gmid::Raw {table L vgs vds vsb} {
    set key [LengthKey $table $L]
    lassign [Bracket $table VSB [dict get $table vsb] $vsb] body body_weight
    lassign [Bracket $table VDS [dict get $table vds] $vds] row row_weight
    lassign [Bracket $table VGS [dict get $table vgs] $vgs] column column_weight
    set count [llength [dict get $table vgs]]
    set bodies [dict get $table vsb]
    set next_body [expr {min($body + 1, [llength $bodies] - 1)}]
    set next_row [expr {min($row + 1, [llength [dict get $table vds]] - 1)}]
    set next_column [expr {min($column + 1, $count - 1)}]
    set corners [list \
        [expr {$row * $count + $column}] [expr {(1.0 - $row_weight) * (1.0 - $column_weight)}] \
        [expr {$row * $count + $next_column}] [expr {(1.0 - $row_weight) * $column_weight}] \
        [expr {$next_row * $count + $column}] [expr {$row_weight * (1.0 - $column_weight)}] \
        [expr {$next_row * $count + $next_column}] [expr {$row_weight * $column_weight}]]

    set result {}
    foreach name {id gm gds cgg vth} {
        set planes {}
        foreach b [list $body $next_body] {
            set values [dict get $table data $key [lindex $bodies $b] $name]
            set sum 0.0
            foreach {index weight} $corners {
                if {$weight != 0.0} {
                    set sum [expr {$sum + $weight * [lindex $values $index]}]
                }
            }
            lappend planes $sum
        }
        lassign $planes low high
        if {$body_weight == 0.0} {
            dict set result $name $low
        } elseif {$name in {id gm gds} && $low > 0.0 && $high > 0.0} {
            dict set result $name [expr {exp((1.0 - $body_weight) * log($low) + $body_weight * log($high))}]
        } else {
            dict set result $name [expr {(1.0 - $body_weight) * $low + $body_weight * $high}]
        }
    }
    return $result
}

# swept values of a table: lengths, vsb, vds or vgs
proc jarsize::gmid::grid {handle axis} {
    if {$axis ni {lengths vsb vds vgs}} {
        error "grid takes lengths, vsb, vds or vgs, not \"$axis\""
    }
    return [dict get [Table $handle] $axis]
}

proc jarsize::gmid::Ratios {table raw L vgs vds vsb} {
    dict with raw {}
    if {$id <= 0 || $cgg <= 0} {
        error "[dict get $table name]: ID_W or CGG_W is not positive at L=[Number $L] VSB=[Number $vsb] VDS=[Number $vds] VGS=[Number $vgs], so the ratios are undefined"
    }
    return [dict create id_w $id gm_id [expr {$gm / $id}] gds_id [expr {$gds / $id}] \
        cgg_w $cgg vth $vth ft [expr {$gm / (2.0 * acos(-1) * $cgg)}]]
}

# Bias point of a table: id_w gm_id gds_id cgg_w vth ft
proc jarsize::gmid::at {handle L vgs vds vsb} {
    set table [Table $handle]
    return [Ratios $table [Raw $table $L $vgs $vds $vsb] $L $vgs $vds $vsb]
}

# VGS where id_w or gm_id equals a value, searched from the top of the
# grid down. gm_id is only taken on the upper branch, down to where gm/ID
# stops rising as VGS falls, because the kit's pfet has a second hump below
# threshold that would give a second, much weaker, answer.
proc jarsize::gmid::vgs_for {handle L key value vds vsb} {
    set table [Table $handle]
    if {$key ni {id_w gm_id}} {
        error "vgs_for takes id_w or gm_id, not \"$key\""
    }
    if {![string is double -strict $value] || $value != $value} {
        error "vgs_for: $key value \"$value\" is not a number"
    }
    set gates [dict get $table vgs]
    if {$key eq "id_w"} {
        return [RisingVgs $table $L $value $vds $vsb]
    }
    set points {}
    foreach vgs $gates {
        set raw [Raw $table $L $vgs $vds $vsb]
        lappend points [list $vgs [dict get $raw id] [dict get $raw gm]]
    }

    set bottom [lindex $gates end]
    for {set index [expr {[llength $points] - 2}]} {$index >= 0} {incr index -1} {
        lassign [lindex $points $index] low id_low gm_low
        lassign [lindex $points $index+1] high id_high gm_high
        if {$key eq "id_w"} {
            set below [expr {$id_low - $value}]
            set above [expr {$id_high - $value}]
            set bottom $low
            if {$below * $above > 0 || $id_high == $id_low} {
                continue
            }
            set fraction [expr {$below / ($id_low - $id_high)}]
        } else {
            if {$id_low <= 0 || $id_high <= 0 || $gm_low / $id_low < $gm_high / $id_high} {
                break
            }
            set bottom $low
            set below [expr {$gm_low / $id_low - $value}]
            set above [expr {$gm_high / $id_high - $value}]
            if {$below * $above > 0} {
                continue
            }
            # gm and ID are both linear across the step, so solve their ratio exactly
            set slope [expr {($gm_high - $gm_low) - $value * ($id_high - $id_low)}]
            if {$slope == 0} {
                continue
            }
            set fraction [expr {($value * $id_low - $gm_low) / $slope}]
        }
        return [expr {$low + $fraction * ($high - $low)}]
    }
    set ends {}
    foreach vgs [list $bottom [lindex $gates end]] {
        lassign [lindex $points [lsearch -exact -real -index 0 $points $vgs]] vgs id gm
        if {$key eq "id_w"} {
            lappend ends [format %.4g $id]
        } elseif {$id > 0} {
            lappend ends [format %.4g [expr {$gm / $id}]]
        } else {
            lappend ends undefined
        }
    }
    error "[dict get $table name]: no VGS from [Number $bottom] to [Number [lindex $gates end]] V gives $key = $value at L=[Number $L] VDS=[Number $vds] VSB=[Number $vsb] ($key runs from [lindex $ends 0] to [lindex $ends 1] there)"
}

# VGS where ID_W reaches a value, by bisection over the VGS grid; ID_W
# rises with VGS at any VDS above zero
proc jarsize::gmid::RisingVgs {table L value vds vsb} {
    set gates [dict get $table vgs]
    set low 0
    set high [expr {[llength $gates] - 1}]
    set id_low [dict get [Raw $table $L [lindex $gates $low] $vds $vsb] id]
    set id_high [dict get [Raw $table $L [lindex $gates $high] $vds $vsb] id]
    if {$value < $id_low || $value > $id_high} {
        error "[dict get $table name]: no VGS from [Number [lindex $gates 0]] to [Number [lindex $gates end]] V gives id_w = $value at L=[Number $L] VDS=[Number $vds] VSB=[Number $vsb] (id_w runs from [format %.4g $id_low] to [format %.4g $id_high] there)"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set id_middle [dict get [Raw $table $L [lindex $gates $middle] $vds $vsb] id]
        if {$id_middle < $value} {
            set low $middle
            set id_low $id_middle
        } else {
            set high $middle
            set id_high $id_middle
        }
    }
    # inside the step, regula falsi, since between VSB planes ID_W is not
    # quite linear in VGS
    set left [lindex $gates $low]
    set right [lindex $gates $high]
    set vgs $left
    for {set pass 0} {$pass < 8 && $id_high > $id_low} {incr pass} {
        set vgs [expr {$left + ($value - $id_low) / ($id_high - $id_low) * ($right - $left)}]
        set id [dict get [Raw $table $L $vgs $vds $vsb] id]
        if {abs($id - $value) <= 1e-9 * $value} {
            break
        }
        if {$id < $value} {
            set left $vgs
            set id_low $id
        } else {
            set right $vgs
            set id_high $id
        }
    }
    return $vgs
}

# kinks found when the table was read, each a dict with its bias point
proc jarsize::gmid::kinks {handle} {
    return [dict get [Table $handle] kinks]
}

# Interpolate a table at a bias point.
proc jarsize::gmid::lookup {args} {
    variable devices
    variable corners
    set command "jarsize::gmid lookup"
    set spec [list \
        [list device string {} [dict keys $devices]] \
        [list corner string {} $corners] \
        {L real {} 0 100} \
        {vgs real {}} \
        {vds real {}} \
        {vsb real 0} \
        {temp string corner} \
        [list kit string [DefaultKit]] \
        {dir string build/gmid}]
    set options [jarsize::options::parse $command $spec $args]
    foreach name {device corner L vgs vds vsb kit dir} {
        set $name [dict get $options $name]
    }
    set temp [TempOption $command [dict get $options temp]]
    if {[catch {at [table $device $corner $temp $dir $kit] $L $vgs $vds $vsb} result]} {
        error "$command: $result"
    }
    return $result
}
