# A block drawn from the shared layout parts alone, written to GDS by Magic and judged by our layout check

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdkRoot sky130A libs.tech magic sky130A.magicrc]
set folder [file join $root build tests layout_parts]
file delete -force $folder
file mkdir $folder

# Draws the pair block with the package in "package" into folder/name and
# gives the check's exit code and last line. Each step runs in a child
# process, so that a copy of the package loads alone.
proc draw_and_check {package name} {
    global root python magicrc folder
    set run [file join $folder $name]
    file mkdir $run
    set draw [file join $run draw.tcl]
    set channel [open $draw w]
    puts $channel [list source [file join $package layout.tcl]]
    puts $channel [list source [file join $root tests cases pair_block.tcl]]
    puts $channel [list pair_block::emit [file join $run pair_block_layout.tcl]]
    close $channel
    exec tclsh $draw 2>@1
    set magic [open [file join $run magic.tcl] w]
    puts $magic "source pair_block_layout.tcl"
    puts $magic "gds write pair_block.gds"
    puts $magic "quit -noprompt"
    close $magic
    exec sh -c "cd [list $run] && magic -dnull -noconsole -rcfile [list $magicrc] magic.tcl < /dev/null > magic.out 2>&1"
    if {![file exists [file join $run pair_block.gds]]} {
        error "magic wrote no GDS in $run"
    }
    set code 0
    if {[catch {exec $python [file join $root jarsize layout_check.py] [file join $run pair_block.gds] --top pair_block 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $code [lindex [split [string trimright $output] \n] end]
}

test parts-1 {the pair block drawn from the shared parts passes the layout check} -body {
    draw_and_check [file join $root jarsize] drawn
} -result {0 {layout check PASS}}

test parts-2 {the pair block holds both arrays, its port pins and no mixer cell} -body {
    set channel [open [file join $folder drawn pair_block_layout.tcl]]
    set text [read $channel]
    close $channel
    list [regexp -all -inline -line {^cellname create \S+$} $text] \
        [regexp -all -line {^pair_layout::pin } $text] [string match *gilbert* $text]
} -result {{{cellname create arr_deg} {cellname create arr_pair} {cellname create pair_block}} 5 0}

test parts-3 {the same block drawn by a copy of the parts without the array ring fails} -body {
    set copy [file join $folder unringed jarsize]
    file mkdir [file dirname $copy]
    file copy [file join $root jarsize] $copy
    exec patch -s -d $copy -p2 -i [file join $root tests faults array_without_ring.patch]
    draw_and_check $copy unringed
} -result {1 {layout check FAIL: no closed p+ tap ring}}

test parts-4 {the pair runs ABAB mirrored about its centre, a dummy at each end} -body {
    source [file join $root jarsize layout.tcl]
    source [file join $root tests cases pair_block.tcl]
    set rows [jarsize::layout::pairRows [pair_block::devices] pair jarsize::layout::mosSlot [jarsize::layout::G 40]]
    lmap slots $rows { lmap slot $slots { dict get $slot name } }
} -result {{dummy M1a M2a M1b M2b M2d M1d M2c M1c dummy}}

cleanupTests
