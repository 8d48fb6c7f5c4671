package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root jarsize]
package require jarsize

set cases [file join $root tests cases gmid]
set case [file join $cases nfet_01v8_tt.tsv]
set scratch [makeDirectory gmid_scratch]
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

proc lines_of {path} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# line number of the first row below the column line
proc first_row {lines} {
    expr {[lsearch -exact $lines [join $jarsize::gmid::columns \t]] + 2}
}

# Copy of the case in a folder of its own, with lines changed by a
# script that gets the lines in "lines" and must set them there.
proc variant {name script {file nfet_01v8_tt.tsv}} {
    global case scratch
    set lines [lines_of $case]
    eval $script
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder $file] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

proc row {lines number} {
    split [lindex $lines $number-1] \t
}

proc close_to {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# file rows of the case for the hand interpolation
# L VSB VDS VGS ID_W GM_W GDS_W CGG_W VTH
set hand_rows {
    {0.15 0 0.5 0.8 1.377527e-05 1.748732e-04 1.079237e-05 1.229024e-15 7.079270e-01}
    {0.15 0 0.5 0.825 1.860992e-05 2.117717e-04 1.333581e-05 1.240119e-15 7.079902e-01}
    {0.15 0 0.525 0.8 1.404430e-05 1.773025e-04 1.073141e-05 1.228714e-15 7.079244e-01}
    {0.15 0 0.525 0.825 1.894214e-05 2.143886e-04 1.324355e-05 1.239784e-15 7.079883e-01}
}
set first [first_row [lines_of $case]]

# lookups on the case
test lookup-node {a lookup on a grid node gives that row's values} -body {
    set lines [lines_of $case]
    set found [lsearch -inline -regexp $lines {^0\.15\t0\.3\t0\.525\t0\.9\t}]
    lassign [split $found \t] L vsb vds vgs id gm gds cgg vth
    set at [jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.9 -vds 0.525 -vsb 0.3 -dir $cases]
    list [close_to [dict get $at id_w] $id] [close_to [dict get $at gm_id] [expr {$gm / $id}]] \
        [close_to [dict get $at gds_id] [expr {$gds / $id}]] [close_to [dict get $at cgg_w] $cgg] \
        [close_to [dict get $at vth] $vth] [close_to [dict get $at ft] [expr {$gm / (2 * acos(-1) * $cgg)}]]
} -result {1 1 1 1 1 1}

test lookup-hand {VGS and VDS halfway between rows agree with a hand interpolation} -body {
    set lines [lines_of $case]
    foreach hand $hand_rows {
        lassign $hand L vsb vds vgs
        set found [lsearch -inline -regexp $lines "^$L\t$vsb\t$vds\t$vgs\t"]
        if {[split $found \t] ne $hand} {
            error "case row $found differs from the hand row $hand"
        }
    }
    # the four rows weigh a quarter each
    set id 0.0
    set gm 0.0
    foreach hand $hand_rows {
        set id [expr {$id + 0.25 * [lindex $hand 4]}]
        set gm [expr {$gm + 0.25 * [lindex $hand 5]}]
    }
    set at [jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.8125 -vds 0.5125 -dir $cases]
    list [format %.6e [dict get $at id_w]] [format %.5f [dict get $at gm_id]] \
        [close_to [dict get $at id_w] $id] [close_to [dict get $at gm_id] [expr {$gm / $id}]]
} -result {1.634291e-05 11.90633 1 1}

test lookup-vsb {between swept VSB values ID/W goes on its logarithm and cgg/W linearly} -body {
    set handle [jarsize::gmid::table nfet_01v8 tt "" $cases]
    set low [jarsize::gmid::at $handle 0.5 0.9 0.5 0.0]
    set high [jarsize::gmid::at $handle 0.5 0.9 0.5 0.3]
    set middle [jarsize::gmid::at $handle 0.5 0.9 0.5 0.1]
    list [close_to [dict get $middle id_w] [expr {exp((2 * log([dict get $low id_w]) + log([dict get $high id_w])) / 3.0)}]] \
        [close_to [dict get $middle cgg_w] [expr {(2 * [dict get $low cgg_w] + [dict get $high cgg_w]) / 3.0}]]
} -result {1 1}

# edges of the grid: on the edge is served, just past it is an error
test edge-inside {every edge of the grid is served} -body {
    set handle [jarsize::gmid::table nfet_01v8 tt "" $cases]
    foreach point {{0.15 0.6 0.5 0} {0.5 1.0 0.55 0.3} {0.1500005 0.8 0.5 0}} {
        jarsize::gmid::at $handle {*}$point
    }
    llength [dict keys [jarsize::gmid::at $handle 0.5 1.0 0.55 0.3]]
} -result 6

test edge-vgs-low {VGS just under the grid} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.599 -vds 0.5 -dir $cases
} -returnCodes error -match glob -result {*VGS = 0.599 V is outside the swept range 0.6 to 1 V}

test edge-vgs-high {VGS just over the grid} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 1.001 -vds 0.5 -dir $cases
} -returnCodes error -match glob -result {*VGS = 1.001 V is outside the swept range 0.6 to 1 V}

test edge-vds-low {VDS just under the grid} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.8 -vds 0.499 -dir $cases
} -returnCodes error -match glob -result {*VDS = 0.499 V is outside the swept range 0.5 to 0.55 V}

test edge-vds-high {VDS just over the grid} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.8 -vds 0.551 -dir $cases
} -returnCodes error -match glob -result {*VDS = 0.551 V is outside the swept range 0.5 to 0.55 V}

test edge-vsb-low {VSB just under the swept values} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.8 -vds 0.5 -vsb -0.001 -dir $cases
} -returnCodes error -match glob -result {*VSB = -0.001 V is outside the swept range 0 to 0.3 V}

test edge-vsb-high {VSB just over the swept values} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.8 -vds 0.5 -vsb 0.301 -dir $cases
} -returnCodes error -match glob -result {*VSB = 0.301 V is outside the swept range 0 to 0.3 V}

test edge-length {an L 2e-6 off a swept length is refused and the list named} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.150002 -vgs 0.8 -vds 0.5 -dir $cases
} -returnCodes error -match glob -result {*L = 0.150002 is not a swept length (0.15, 0.5 um)}

test edge-length-between {an L between the swept ones is refused} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.3 -vgs 0.8 -vds 0.5 -dir $cases
} -returnCodes error -match glob -result {*L = 0.3 is not a swept length*}

test edge-vds-zero {a point without current has no ratios} -body {
    set folder [variant no_current {
        for {set number [first_row $lines]} {$number <= [llength $lines]} {incr number} {
            set fields [row $lines $number]
            if {[lindex $fields 0] == 0.15 && [lindex $fields 2] == 0.5 && [lindex $fields 3] == 0.6} {
                lset lines $number-1 [join [lreplace $fields 4 4 0.000000e+00] \t]
            }
        }
    }]
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.6 -vds 0.5 -dir $folder
} -returnCodes error -match glob -result {*ID_W or CGG_W is not positive at L=0.15 VSB=0 VDS=0.5 VGS=0.6, so the ratios are undefined}

# tables that are missing or not what was asked for
test missing-table {a missing table is an error that names the file} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner ss -L 0.15 -vgs 0.8 -vds 0.5 -dir $cases
} -returnCodes error -match glob -result "*no gm/ID table [file join $cases nfet_01v8_ss.tsv] for nfet_01v8 at ss, 125 C*"

test missing-temp {a table at another temperature has its own name} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner ff -temp 27 -L 0.15 -vgs 0.8 -vds 0.5 -dir $cases
} -returnCodes error -match glob -result "*no gm/ID table [file join $cases nfet_01v8_ff_27.tsv] for nfet_01v8 at ff, 27 C*"

test names {file names at the corner's own and at other temperatures} -body {
    lmap {corner temp} {tt 27 tt corner ss 27 ff -40 ff 27 sf 27 fs 85.5 tt -40} {
        file tail [jarsize::gmid::TablePath . nfet_01v8 $corner $temp]
    }
} -result {nfet_01v8_tt.tsv nfet_01v8_tt.tsv nfet_01v8_ss_27.tsv nfet_01v8_ff.tsv nfet_01v8_ff_27.tsv nfet_01v8_sf.tsv nfet_01v8_fs_85p5.tsv nfet_01v8_tt_m40.tsv}

test wrong-kit {a table read for the kit nokit is refused} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.8 -vds 0.5 -kit nokit -dir $cases
} -returnCodes error -match glob -result {*nfet_01v8_tt.tsv was built for kit sky130A, not nokit}

test wrong-device {a table whose header names another device is refused} -body {
    set folder [variant other_device {} pfet_01v8_tt.tsv]
    jarsize::gmid lookup -device pfet_01v8 -corner tt -L 0.15 -vgs 0.8 -vds 0.5 -dir $folder
} -returnCodes error -match glob -result {*pfet_01v8_tt.tsv was built for device nfet_01v8, not pfet_01v8}

test wrong-temp {a table whose header names another temperature is refused} -body {
    set folder [variant other_temp {} nfet_01v8_tt_85.tsv]
    jarsize::gmid lookup -device nfet_01v8 -corner tt -temp 85 -L 0.15 -vgs 0.8 -vds 0.5 -dir $folder
} -returnCodes error -match glob -result {*nfet_01v8_tt_85.tsv was built at 27 C, not 85 C}

test unknown-device {an unknown device is named} -body {
    jarsize::gmid lookup -device nfet_99 -corner tt -L 0.15 -vgs 0.8 -vds 0.5 -dir $cases
} -returnCodes error -match glob -result {*option -device = "nfet_99" is not one of: nfet_01v8, pfet_01v8}

test unknown-device-table {the table procedure names an unknown device} -body {
    jarsize::gmid::table nfet_99 tt "" $cases
} -returnCodes error -result {unknown device "nfet_99"; known: nfet_01v8, pfet_01v8}

test unknown-corner {an unknown corner is named} -body {
    jarsize::gmid::table nfet_01v8 tf "" $cases
} -returnCodes error -result {unknown corner "tf"; known: tt, ss, ff, sf, fs}

# garbled tables
test garbled-columns {a row with too few columns names the file and line} -body {
    set folder [variant short_row {
        set number [expr {[first_row $lines] + 5}]
        lset lines $number-1 [join [lrange [row $lines $number] 0 7] \t]
    }]
    jarsize::gmid::table nfet_01v8 tt "" $folder
} -returnCodes error -result "[file join $scratch short_row nfet_01v8_tt.tsv] line [expr {$first + 5}]: 8 columns, expected 9"

test garbled-text {a row with a word for a number names the file, line and column} -body {
    set folder [variant word {
        set number [expr {[first_row $lines] + 7}]
        lset lines $number-1 [join [lreplace [row $lines $number] 5 5 1.2e-4x] \t]
    }]
    jarsize::gmid::table nfet_01v8 tt "" $folder
} -returnCodes error -result "[file join $scratch word nfet_01v8_tt.tsv] line [expr {$first + 7}]: GM_W is not a number: \"1.2e-4x\""

test garbled-nan {a NaN is refused} -body {
    set folder [variant nan {
        set number [expr {[first_row $lines] + 9}]
        lset lines $number-1 [join [lreplace [row $lines $number] 7 7 NaN] \t]
    }]
    jarsize::gmid::table nfet_01v8 tt "" $folder
} -returnCodes error -result "[file join $scratch nan nfet_01v8_tt.tsv] line [expr {$first + 9}]: CGG_W is not a number: \"NaN\""

test garbled-hole {a missing row is a hole in the grid} -body {
    set folder [variant hole {
        set number [expr {[first_row $lines] + 20}]
        set lines [lreplace $lines $number-1 $number-1]
    }]
    jarsize::gmid::table nfet_01v8 tt "" $folder
} -returnCodes error -result "[file join $scratch hole nfet_01v8_tt.tsv] line [expr {$first + 20}]: expected L=0.15 VSB=0 VDS=0.525 VGS=0.675, found VGS=0.7, so the grid has a hole"

test garbled-short {a table cut short is refused} -body {
    set folder [variant cut_short {
        set lines [lrange $lines 0 end-1]
    }]
    jarsize::gmid::table nfet_01v8 tt "" $folder
} -returnCodes error -match glob -result {*cut_short/nfet_01v8_tt.tsv: ends after 203 of the grid's 204 rows}

test garbled-extra {a row past the grid is refused} -body {
    set folder [variant extra {
        lappend lines [lindex $lines end]
    }]
    jarsize::gmid::table nfet_01v8 tt "" $folder
} -returnCodes error -result "[file join $scratch extra nfet_01v8_tt.tsv] line [expr {$first + 204}]: more rows than the header's grid of 204 points"

test garbled-header {a header without its kit is refused} -body {
    set folder [variant no_kit {
        set lines [lsearch -all -inline -not -glob $lines "# kit\t*"]
    }]
    jarsize::gmid::table nfet_01v8 tt "" $folder
} -returnCodes error -match glob -result {*no_kit/nfet_01v8_tt.tsv: header has no kit field}

test garbled-columns-line {a table without its column line is refused} -body {
    set folder [variant no_columns {
        set lines [lsearch -all -inline -not -exact $lines [join $jarsize::gmid::columns \t]]
    }]
    jarsize::gmid::table nfet_01v8 tt "" $folder
} -returnCodes error -match glob -result "[file join $scratch no_columns nfet_01v8_tt.tsv] line [expr {$first - 1}]: expected the column line*"

test garbled-swapped {a table with its ID and gm columns swapped is refused} -body {
    set folder [variant swapped {
        for {set number [first_row $lines]} {$number <= [llength $lines]} {incr number} {
            set fields [row $lines $number]
            lset lines $number-1 [join [lreplace $fields 4 5 [lindex $fields 5] [lindex $fields 4]] \t]
        }
    }]
    jarsize::gmid::table nfet_01v8 tt "" $folder
} -returnCodes error -match glob -result {*swapped/nfet_01v8_tt.tsv: gm/ID rises with VGS in * steps above threshold, more than 10 percent, so the table is refused as garbled*}

# kinks: rows where gm is raised so gm/ID rises at that VGS; every other
# VGS at most, so each raised row makes exactly one rise
proc plant {lines count} {
    set plain [lrange $lines [first_row $lines]-1 end]
    set planted {}
    for {set index 1} {$index < [llength $plain] && [llength $planted] < $count} {incr index} {
        lassign [split [lindex $plain $index-1] \t] L vsb vds vgs id gm gds cgg vth
        set fields [split [lindex $plain $index] \t]
        if {[lrange $fields 0 2] ne [list $L $vsb $vds] || $vgs < $vth + 0.06
            || [lindex $planted end] == $index - 1} {
            continue
        }
        lset fields 5 [format %.6e [expr {$gm / $id * [lindex $fields 4] * 1.01}]]
        lset plain $index [join $fields \t]
        lappend planted $index
    }
    if {[llength $planted] < $count} {
        error "only [llength $planted] rows could take a kink"
    }
    return [concat [lrange $lines 0 [first_row $lines]-2] $plain]
}

test kinks-none {the case has no kink} -body {
    jarsize::gmid::kinks [jarsize::gmid::table nfet_01v8 tt "" $cases]
} -result {}

test kinks-one {a raised gm is a kink reported with its bias point} -body {
    set folder [variant one_kink { set lines [plant $lines 1] }]
    set kinks [jarsize::gmid::kinks [jarsize::gmid::table nfet_01v8 tt "" $folder]]
    list [llength $kinks] [dict filter [lindex $kinks 0] key L VSB VDS VGS]
} -errorOutput "jarsize::gmid: kink in [file join $scratch one_kink nfet_01v8_tt.tsv] at L=0.15 VSB=0 VDS=0.5 VGS=0.8\n" \
  -result {1 {L 0.15 VSB 0 VDS 0.5 VGS 0.8}}

test kinks-cached {a table is read and its kinks printed once} -body {
    set folder [file join $scratch one_kink]
    list [jarsize::gmid::table nfet_01v8 tt "" $folder] [jarsize::gmid::table nfet_01v8 tt "" $folder]
} -errorOutput {} -match regexp -result {^(\S+) \1$}

test kinks-limit {a tenth of the steps rising is accepted, one more is refused} -body {
    set steps [dict get [jarsize::gmid::Table [jarsize::gmid::table nfet_01v8 tt "" $cases]] steps]
    set most [expr {int(floor($steps / 10.0))}]
    set accepted [variant kinks_most "set lines \[plant \$lines $most\]"]
    set refused [variant kinks_over "set lines \[plant \$lines [expr {$most + 1}]\]"]
    set handle [jarsize::gmid::table nfet_01v8 tt "" $accepted]
    list [expr {[llength [jarsize::gmid::kinks $handle]] == $most}] \
        [catch {jarsize::gmid::table nfet_01v8 tt "" $refused} message] \
        [string match "*rises with VGS in [expr {$most + 1}] of $steps steps*" $message]
} -errorOutput {*} -match glob -result {1 1 1}

# VGS for a current density or a gm/ID
test vgs-for-id {VGS for an ID/W gives that ID/W back} -body {
    set handle [jarsize::gmid::table nfet_01v8 tt "" $cases]
    set vgs [jarsize::gmid::vgs_for $handle 0.15 id_w 2.0e-5 0.5125 0.1]
    list [format %.4f $vgs] [close_to [dict get [jarsize::gmid::at $handle 0.15 $vgs 0.5125 0.1] id_w] 2.0e-5]
} -result {0.8460 1}

test vgs-for-gmid {VGS for a gm/ID gives that gm/ID back} -body {
    set handle [jarsize::gmid::table nfet_01v8 tt "" $cases]
    set vgs [jarsize::gmid::vgs_for $handle 0.5 gm_id 8.0 0.55 0.3]
    list [format %.4f $vgs] [close_to [dict get [jarsize::gmid::at $handle 0.5 $vgs 0.55 0.3] gm_id] 8.0]
} -result {0.9084 1}

test vgs-for-branch {gm/ID is taken on the upper branch when a hump gives it twice} -body {
    # gm/ID 18 at VGS 0.65 and 25 at 0.625, a hump under VTH + 50 mV that
    # the check passes; the branch from the top ends at 0.675 (18.79)
    set folder [variant hump {
        for {set number [first_row $lines]} {$number <= [llength $lines]} {incr number} {
            set fields [row $lines $number]
            if {[lrange $fields 0 2] eq {0.15 0 0.5} && [lindex $fields 3] in {0.625 0.65}} {
                set ratio [expr {[lindex $fields 3] == 0.65 ? 18.0 : 25.0}]
                lset fields 5 [format %.6e [expr {[lindex $fields 4] * $ratio}]]
                lset lines $number-1 [join $fields \t]
            }
        }
    }]
    set handle [jarsize::gmid::table nfet_01v8 tt "" $folder]
    list [format %.4f [jarsize::gmid::vgs_for $handle 0.15 gm_id 18.5 0.5 0]] \
        [catch {jarsize::gmid::vgs_for $handle 0.15 gm_id 20 0.5 0} message] $message
} -match glob -result {0.6799 1 {*hump/nfet_01v8_tt.tsv: no VGS from 0.675 to 1 V gives gm_id = 20 at L=0.15 VDS=0.5 VSB=0 (gm_id runs from 18.79 to *)}}

test vgs-for-none {an ID/W that no VGS on the grid gives is an error} -body {
    jarsize::gmid::vgs_for [jarsize::gmid::table nfet_01v8 tt "" $cases] 0.15 id_w 1e-3 0.5 0
} -returnCodes error -match glob -result {*no VGS from 0.6 to 1 V gives id_w = 1e-3 at L=0.15 VDS=0.5 VSB=0 (id_w runs from*}

test vgs-for-key {only id_w and gm_id can be searched} -body {
    jarsize::gmid::vgs_for [jarsize::gmid::table nfet_01v8 tt "" $cases] 0.15 ft 1e10 0.5 0
} -returnCodes error -result {vgs_for takes id_w or gm_id, not "ft"}

# options
test options-build-missing {build names a missing option} -body {
    jarsize::gmid build -L 0.15 -corners tt
} -returnCodes error -result {jarsize::gmid build: missing option -device}

test options-build-unknown {build names an unknown option} -body {
    jarsize::gmid build -device nfet_01v8 -L 0.15 -corners tt -grid 1
} -returnCodes error -match glob -result {jarsize::gmid build: unknown option -grid*}

test options-build-length {build names a garbled length} -body {
    jarsize::gmid build -device nfet_01v8 -L {0.15 0.3x} -corners tt
} -returnCodes error -result {jarsize::gmid build: option -L takes a number, got "0.3x"}

test options-build-short {build refuses an L under the kit's 0.15 um} -body {
    jarsize::gmid build -device nfet_01v8 -L 0.149 -corners tt
} -returnCodes error -match glob -result {*option -L = 0.149 is outside what jarsize can serve (0.15 to 100)}

test options-build-corner {build names an unknown corner} -body {
    jarsize::gmid build -device nfet_01v8 -L 0.15 -corners {tt hot}
} -returnCodes error -result {jarsize::gmid build: option -corners: "hot" is not one of: tt, ss, ff, sf, fs}

test options-build-repeat {build refuses a corner given twice} -body {
    jarsize::gmid build -device nfet_01v8 -L 0.15 -corners {tt tt}
} -returnCodes error -result {jarsize::gmid build: option -corners repeats tt}

test options-build-temp {build names a garbled temperature} -body {
    jarsize::gmid build -device nfet_01v8 -L 0.15 -corners tt -temp hot
} -returnCodes error -result {jarsize::gmid build: option -temp takes a number, got "hot"}

test options-build-jobs {build refuses a fraction of a job} -body {
    jarsize::gmid build -device nfet_01v8 -L 0.15 -corners tt -jobs 1.5
} -returnCodes error -result {jarsize::gmid build: option -jobs takes a whole number, got "1.5"}

test options-build-device {build names an unknown device} -body {
    jarsize::gmid build -device nfet_99 -L 0.15 -corners tt
} -returnCodes error -match glob -result {*option -device = "nfet_99" is not one of*}

test options-build-kit {build names the unknown kit nokit and writes nothing} -body {
    set folder [file join $scratch nokit]
    list [catch {jarsize::gmid build -device nfet_01v8 -L 0.15 -corners tt -kit nokit -out $folder} message] \
        $message [file exists $folder]
} -result [list 1 "jarsize::gmid build: unknown kit nokit: no [file join $env(PDK_ROOT) nokit libs.tech combined sky130.lib.spice]" 0]

test options-build-nothing-written {a refused build writes nothing} -body {
    set folder [file join $scratch refused]
    catch {jarsize::gmid build -device nfet_01v8 -L 0.15 -corners tt -width 0 -out $folder}
    file exists $folder
} -result 0

test options-lookup-missing {lookup names a missing option} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vds 0.5 -dir $cases
} -returnCodes error -result {jarsize::gmid lookup: missing option -vgs}

test options-lookup-unknown {lookup names an unknown option} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.8 -vds 0.5 -vbs 0 -dir $cases
} -returnCodes error -match glob -result {jarsize::gmid lookup: unknown option -vbs*}

test options-lookup-garbled {lookup names a garbled number} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.8 -vds 0.5V -dir $cases
} -returnCodes error -result {jarsize::gmid lookup: option -vds takes a number, got "0.5V"}

test options-lookup-dangling {lookup names an option without its value} -body {
    jarsize::gmid lookup -device nfet_01v8 -corner tt -L 0.15 -vgs 0.8 -vds 0.5 -dir
} -returnCodes error -result {jarsize::gmid lookup: option -dir has no value}

# second opinion: the table against a separate ngspice run of one device at
# a grid node (VGS = VDS = 0.9 V, VSB = 0.3 V, L = 0.15, W = 5, tt). ID comes
# from the op, gm from two more devices at VGS -1 mV and +1 mV, and cgg from
# the gate current of a fourth on a 20 mV ramp over 2 ns through the point.

# quantities of a table point that differ from the second opinion by more
# than the limit, each with its ratio
proc disagreements {table second {limit 0.01}} {
    set found {}
    foreach key {id_w gm_id cgg_w} {
        if {![dict exists $second $key] || ![dict exists $table $key]} {
            lappend found "$key missing"
            continue
        }
        set ratio [expr {[dict get $table $key] / [dict get $second $key]}]
        if {abs($ratio - 1.0) > $limit} {
            lappend found [format "%s %.4f" $key $ratio]
        }
    }
    return $found
}

proc second_opinion {device folder} {
    global library
    set sign [expr {$device eq "pfet_01v8" ? -1 : 1}]
    set subckt sky130_fd_pr__$device
    set volts [lmap value {0.9 0.001 0.89 0.91 0.3} {expr {$sign * $value}}]
    lassign $volts vgs step low high vsb
    set lines [list "* second opinion on the $device table" ".lib $library tt" ".temp 27" ".option method=gear" \
        "vg g 0 $vgs" "vup gup g $step" "vdown gdown g [expr {-$step}]" "vramp gramp 0 pwl(0 $low 2n $high)" \
        "vb b 0 [expr {-$vsb}]"]
    foreach name {x0 x1 x2 x3} gate {g gup gdown gramp} {
        lappend lines "vd$name d$name 0 $vgs" "$name d$name $gate 0 b $subckt W=5 L=0.15"
    }
    lappend lines .control op \
        "let id_w = [expr {-$sign}] * i(vdx0) / 5" \
        "let gm_w = [expr {-$sign}] * (i(vdx1) - i(vdx2)) / 2m / 5" \
        "print id_w gm_w" "tran 5p 2n" "meas tran gate find i(vramp) at=1n" \
        "let cgg_w = [expr {-$sign}] * gate / 1e7 / 5" "print cgg_w" .endc .end
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset rndseed=1"
    close $channel
    set channel [open [file join $folder $device.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b $device.sp 2>@1} log]
    cd $here
    set figures {}
    foreach key {id_w gm_w cgg_w} {
        if {![regexp -line "^$key = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "ngspice second opinion on $device gave no $key: [lrange [split $log \n] end-5 end]"
        }
        dict set figures $key $value
    }
    dict set figures gm_id [expr {[dict get $figures gm_w] / [dict get $figures id_w]}]
    return $figures
}

test agree-inside {ratios 0.9901 and 1.0099 agree} -body {
    list [disagreements {id_w 0.9901 gm_id 1.0099 cgg_w 1.0} {id_w 1.0 gm_id 1.0 cgg_w 1.0}] \
        [disagreements {id_w 1.0 gm_id 1.0 cgg_w 1.0} {id_w 1.0 gm_id 0.9902 cgg_w 1.0099}]
} -result {{} {}}

test agree-outside {ratios just past 1 percent, either way, disagree} -body {
    list [disagreements {id_w 1.0101 gm_id 1.0 cgg_w 0.9899} {id_w 1.0 gm_id 1.0 cgg_w 1.0}] \
        [disagreements {id_w 1.0 gm_id 1.0 cgg_w 1.0} {id_w 1.0 gm_id 1.0102 cgg_w 1.0}]
} -result {{{id_w 1.0101} {cgg_w 0.9899}} {{gm_id 0.9899}}}

test agree-swapped {a factor of 2 and swapped ID and gm disagree} -body {
    disagreements {id_w 7.5 gm_id 1.5e-5 cgg_w 2.4e-15} {id_w 1.5e-5 gm_id 7.5 cgg_w 1.2e-15}
} -result {{id_w 500000.0000} {gm_id 0.0000} {cgg_w 2.0000}}

test agree-missing {a missing figure disagrees} -body {
    disagreements {id_w 1.0 gm_id 1.0 cgg_w 1.0} {id_w 1.0 gm_id 1.0}
} -result {{cgg_w missing}}

set built [file join $scratch built]
foreach device {nfet_01v8 pfet_01v8} {
    test second-opinion-$device "the built $device table agrees with ngspice within 1 percent" -body {
        jarsize::gmid build -device $device -L 0.15 -corners tt -vsb {0 0.3} -out $built -jobs 1
        set table [jarsize::gmid::at [jarsize::gmid::table $device tt "" $built] 0.15 0.9 0.9 0.3]
        disagreements $table [second_opinion $device [file join $scratch second_$device]]
    } -result {}
}

test built-header {a built table names its kit, model file, corner, temperature and command} -body {
    set lines [lines_of [file join $built pfet_01v8_tt.tsv]]
    list [lsearch -inline $lines "# kit\t*"] [lsearch -inline $lines "# model\t*"] \
        [lsearch -inline $lines "# corner\t*"] [lsearch -inline $lines "# temp\t*"] \
        [lsearch -inline $lines "# command\t*"] [lrange [row $lines [first_row $lines]] 0 3] \
        [lrange [row $lines [llength $lines]] 0 3]
} -result [list "# kit\tsky130A" "# model\t$library" "# corner\ttt" "# temp\t27" \
    "# command\tjarsize::gmid build -device pfet_01v8 -L 0.15 -corners tt -vsb {0 0.3} -out $built -jobs 1" \
    {0.15 0 0 0} {0.15 0.3 1.8 1.8}]

# the tables that make builds are read without refusal
test real-tables {the built kit tables pass their check} -body {
    set found {}
    foreach device {nfet_01v8 pfet_01v8} {
        foreach corner {tt ss ff} {
            set handle [jarsize::gmid::table $device $corner "" [file join $root build gmid]]
            set table [jarsize::gmid::Table $handle]
            puts "$device $corner: [llength [dict get $table kinks]] kinks in [dict get $table steps] steps"
            lappend found [dict get $table lengths]
        }
    }
    lsort -unique $found
} -result {{0.15 1} {0.5 1}}

cleanupTests
