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

# Test files run side by side, each in its own tclsh, at most JARSIZE_TEST_JOBS
# at once (default: the machine's processors). Each file keeps its own scratch
# folder, and the outputs are printed whole, one file after another, in name order.
set jobs 0
if {[info exists env(JARSIZE_TEST_JOBS)]} {
    set jobs $env(JARSIZE_TEST_JOBS)
} elseif {[catch {exec nproc} jobs]} {
    set jobs 1
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "tests/all.tcl: JARSIZE_TEST_JOBS is \"$jobs\", not a count of at least 1"
    exit 1
}

set files {}
foreach file [lsort [glob -directory $here *.test]] {
    if {$only ne "" && ![string match $only [file tail $file]]} {
        continue
    }
    lappend files $file
}

# file -> output; a file's run ends when its pipe closes
array set outputs {}
set queue $files
set running 0
proc startNext {} {
    global queue running
    while {$running < $::jobs && [llength $queue]} {
        set file [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set channel [open |[list [info nameofexecutable] $file 2>@1] r]
        fconfigure $channel -blocking 0 -translation auto
        set ::outputs($file) ""
        fileevent $channel readable [list readMore $channel $file]
        incr running
    }
    if {$running == 0} {
        set ::finished 1
    }
}
proc readMore {channel file} {
    global running
    append ::outputs($file) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            # a non-zero exit is judged below from the summary line
            if {![string match "child process exited abnormally" $message]} {
                append ::outputs($file) "\n$message"
            }
        }
        set ::outputs($file) [string trimright $::outputs($file) \n]
        incr running -1
        startNext
    }
}
set finished 0
startNext
if {!$finished} {
    vwait finished
}

set passed 0
set skipped 0
set crashed 0
set missed {}
set unexpected {}
foreach file $files {
    set output $outputs($file)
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
