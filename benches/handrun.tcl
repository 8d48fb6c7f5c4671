# Runs a bench deck with ngspice directly, outside signoff, for hand checks.

namespace eval handrun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# corner of the locked limits file, as a dict
proc handrun::corner {name} {
    variable root
    set channel [open [file join $root signoff mixer.limits.toml]]
    set text [read $channel]
    close $channel
    foreach block [regexp -all -inline -indices {\[\[corner\]\]} $text] {
        set start [lindex $block 1]
        set rest [string range $text $start+1 end]
        regexp {^(.*?)(?=\n\[\[|\Z)} $rest -> body
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $body -> found] || $found ne $name} {
            continue
        }
        set corner [dict create name $name res typ cap typ]
        foreach key {process vdd temp res cap} {
            if {[regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $body -> value]} {
                dict set corner $key $value
            }
        }
        set params {}
        if {[regexp -line {^params\s*=\s*\{(.*)\}} $body -> list]} {
            foreach pair [split $list ,] {
                lassign [split $pair =] key value
                dict set params [string trim $key] [string trim $value]
            }
        }
        dict set corner params $params
        return $corner
    }
    error "no corner \"$name\" in signoff/mixer.limits.toml"
}

# corner crossings: one locked corner's process and passives at the
# other's temperature, at the lowest supply
proc handrun::crossing {name} {
    set crossings {
        ss_cold {from ss_hot temp -40 vdd 1.71}
        ff_hot  {from ff_cold temp 125 vdd 1.71}
    }
    if {![dict exists $crossings $name]} {
        error "no crossing \"$name\": ss_cold or ff_hot"
    }
    set change [dict get $crossings $name]
    set corner [corner [dict get $change from]]
    dict set corner name $name
    dict set corner temp [dict get $change temp]
    dict set corner vdd [dict get $change vdd]
    return $corner
}

# model cards of one kit section, with the passives moved to res/cap
# The kit pairs its high and low passives with typical devices only, so for
# ss or ff with other passives we copy the section and swap its files.
proc handrun::models {process res cap} {
    variable library
    if {$res eq "typ" && $cap eq "typ"} {
        return ".lib $library $process"
    }
    set channel [open $library]
    set text [read $channel]
    close $channel
    set folder [file dirname $library]
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ".lib $process"} {
            set inside 1
        } elseif {[string match ".endl*" $line]} {
            set inside 0
        } elseif {!$inside} {
            continue
        } elseif {[regexp {^\.include\s+(\S+)} $line -> file]} {
            set file [string map [list res_nom res_$res cap_nom cap_$cap \
                res_typical__cap_typical res_${res}__cap_$cap] $file]
            lappend lines ".include [file join $folder $file]"
        } elseif {[string match .param* $line]} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        error "no section $process in $library"
    }
    return [join $lines \n]
}

# the deck at these conditions, on this netlist, with later .params winning;
# the solver options are those of signoff/mixer.toml
proc handrun::assemble {deck netlist conditions {extra {}}} {
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    set text [list [lindex $lines 0]]
    lappend text [models [dict get $conditions process] [dict get $conditions res] [dict get $conditions cap]]
    lappend text ".option klu rshunt=1e12" ".temp [dict get $conditions temp]" ".include $netlist"
    lappend text {*}[lrange $lines 1 end]
    set params [dict merge [dict get $conditions params] [list vdd [dict get $conditions vdd]] $extra]
    dict for {name value} $params {
        lappend text ".param $name=$value"
    }
    lappend text .end
    return [join $text \n]
}

# Decks side by side, at most width at once: jobs is a list of {text
# folder name}, and the result holds the figures of each in order, or
# {error MESSAGE} for a run that failed. Each run is one ngspice process
# with one thread, writing its log beside its deck.
proc handrun::runs {jobs width} {
    set results [lrepeat [llength $jobs] {}]
    set running {}
    set next 0
    while {$next < [llength $jobs] || [llength $running]} {
        if {$next < [llength $jobs] && [llength $running] < $width} {
            lassign [lindex $jobs $next] text folder name
            Write $text $folder $name
            set command "cd [list $folder] && ngspice -b [list $name.sp] > [list $name.log] 2>&1; echo \$?"
            lappend running [list $next [open |[list sh -c $command] r]]
            incr next
            continue
        }
        set running [lassign $running oldest]
        lassign $oldest index channel
        set code [string trim [read $channel]]
        close $channel
        lassign [lindex $jobs $index] text folder name
        if {[catch {Figures $folder $name $code} figures]} {
            lset results $index [list error $figures]
        } else {
            lset results $index $figures
        }
    }
    return $results
}

# run in folder, return {name value ...} of the "name = number" lines
# ngspice's own errors and failed measures are raised, never passed over.
proc handrun::run {text folder name} {
    Write $text $folder $name
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $name.sp > $name.log 2>@1}]
    cd $here
    return [Figures $folder $name $code]
}

proc handrun::Write {text folder name} {
    file mkdir $folder
    set spiceinit [open [file join $folder .spiceinit] w]
    puts $spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $spiceinit
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
}

proc handrun::Figures {folder name code} {
    set path [file join $folder $name.sp]
    set channel [open [file join $folder $name.log]]
    set log [read $channel]
    close $channel
    set bad [regexp -all -inline -line {^.*(?:Error|error:|failed|Timestep too small|aborted).*$} $log]
    if {$code ne "0" || [llength $bad]} {
        error "ngspice on $path: exit $code; [join [lrange $bad 0 2] {; }]"
    }
    set figures {}
    foreach {line key value} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)} $log] {
        dict set figures [string tolower $key] $value
    }
    return $figures
}
