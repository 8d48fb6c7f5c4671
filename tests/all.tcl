# run every tests/*.test in its own tclsh and sum the results
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# listed misses: failing cases we keep, one test name a line
set misses {}
set listing [file join $here misses.txt]
if {[file exists $listing]} {
    set channel [open $listing]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex [split $line] 0]
        }
    }
    close $channel
}

set only [lindex $argv 0]
set passed 0
set skipped 0
set crashed 0
set missed {}
set unexpected {}
foreach file [lsort [glob -directory $here *.test]] {
    if {$only ne "" && ![string match $only [file tail $file]]} {
        continue
    }
    set code [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr crashed
        continue
    }
    incr passed $pass
    incr skipped $skip
    set names {}
    foreach {line name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        lappend names $name
    }
    foreach name [lsort -unique $names] {
        if {$name in $misses} {
            lappend missed $name
        } else {
            lappend unexpected $name
        }
    }
}

# misses on the list fail no run, but are printed
set failed [expr {[llength $unexpected] + $crashed}]
foreach name $missed {
    puts "listed miss: $name"
}
foreach name $misses {
    if {$name ni $missed} {
        puts "listed miss that passed or did not run: $name"
    }
}
foreach name $unexpected {
    puts "failed: $name"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
