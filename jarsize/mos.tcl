# MOS operating points, degeneration and distortion from the gm/ID tables
namespace eval jarsize::mos {
    # folder of the tables that the sizing reads
    variable folder build/gmid
    variable step 0.025
}

# table of a device at a locked corner, at that corner's temperature
proc jarsize::mos::table {device corner} {
    variable folder
    return [jarsize::gmid::table $device [jarsize::corners::get $corner process] \
        [jarsize::corners::get $corner temp] $folder]
}

# Lookup with the device voltages given as magnitudes (VSG, VSD, VBS for a
# pfet). Below 0 V of VGS the device is taken as at 0 V, which only the off
# quad device at an LO peak reaches. The tables stop at 1.8 V, and a VDS
# above it (at most 1.89 V, at the edges of a search) is taken at 1.8 V.
proc jarsize::mos::at {device corner length vgs vds vsb} {
    return [jarsize::gmid::at [table $device $corner] $length [expr {max(0.0, $vgs)}] \
        [expr {min($vds, 1.8)}] $vsb]
}

# Raw per-width columns, for a current alone. A root search may try a
# gate above the swept 1.8 V at its bracket's end, where the current at
# 1.8 V serves, since it is already far past the operating point.
proc jarsize::mos::Raw {device corner length vgs vds vsb} {
    set handle [table $device $corner]
    return [jarsize::gmid::Raw [jarsize::gmid::Table $handle] $length [expr {min(1.8, max(0.0, $vgs))}] \
        [expr {min($vds, 1.8)}] $vsb]
}

# highest swept VSB of a device's table
proc jarsize::mos::vsb_max {device corner} {
    return [tcl::mathfunc::max {*}[jarsize::gmid::grid [table $device $corner] vsb]]
}

# At VDS = 0 the tables hold noise of either sign, under 1e-50 A.
proc jarsize::mos::current {device corner length width vgs vds vsb} {
    return [expr {$width * max(0.0, [dict get [Raw $device $corner $length $vgs $vds $vsb] id])}]
}

proc jarsize::mos::vgs {device corner length width current vds vsb} {
    return [jarsize::gmid::vgs_for [table $device $corner] $length id_w \
        [expr {$current / $width}] $vds $vsb]
}

# gate voltage of a diode-connected device, VDS = VGS
proc jarsize::mos::diode {device corner length width current vsb} {
    set top [expr {1.8 - $vsb}]
    if {[current $device $corner $length $width $top $top $vsb] < $current} {
        error "jarsize::mos: a $device diode of W $width L $length cannot carry [format %.3g $current] A at $corner"
    }
    return [root [list jarsize::mos::DiodeExcess $device $corner $length $width $current $vsb] \
        0.0 $top 1e-7]
}

proc jarsize::mos::DiodeExcess {device corner length width current vsb vgs} {
    return [expr {[current $device $corner $length $width $vgs $vgs $vsb] - $current}]
}

# Device of width W with its source through rs to ground and its bulk at
# ground, gate at vg and drain at vd. Returns {current source}.
proc jarsize::mos::degenerated {device corner length width vg rs vd} {
    set high [current $device $corner $length $width $vg $vd 0.0]
    if {$rs == 0.0 || $high < 1e-15} {
        return [list $high 0.0]
    }
    set id [root [list jarsize::mos::DegeneratedExcess $device $corner $length $width $vg $rs $vd] \
        0.0 $high [expr {1e-9 * $high}]]
    return [list $id [expr {$id * $rs}]]
}

proc jarsize::mos::DegeneratedExcess {device corner length width vg rs vd id} {
    set vs [expr {$id * $rs}]
    return [expr {[current $device $corner $length $width [expr {$vg - $vs}] \
        [expr {max(0.0, $vd - $vs)}] $vs] - $id}]
}

# Root of a function that changes sign between low and high, by regula
# falsi with the Illinois step, to within tolerance of the point. The
# command gets the point appended.
proc jarsize::mos::root {command low high tolerance} {
    set flow [{*}$command $low]
    set fhigh [{*}$command $high]
    if {$flow == 0.0} {
        return $low
    }
    if {$fhigh == 0.0} {
        return $high
    }
    if {($flow > 0.0) == ($fhigh > 0.0)} {
        error "jarsize::mos: no root between $low and $high"
    }
    set side 0
    set previous Inf
    for {set pass 0} {$pass < 100} {incr pass} {
        set point [expr {($low * $fhigh - $high * $flow) / ($fhigh - $flow)}]
        if {abs($point - $previous) < $tolerance || abs($high - $low) < $tolerance} {
            return $point
        }
        set previous $point
        set value [{*}$command $point]
        if {$value == 0.0} {
            return $point
        }
        if {($value > 0.0) == ($fhigh > 0.0)} {
            set high $point
            set fhigh $value
            if {$side == 1} {
                set flow [expr {$flow / 2.0}]
            }
            set side 1
        } else {
            set low $point
            set flow $value
            if {$side == -1} {
                set fhigh [expr {$fhigh / 2.0}]
            }
            set side -1
        }
    }
    error "jarsize::mos: root between $low and $high did not converge"
}

# Polynomial of ID(VGS) about a bias point, {a1 a2 a3} in A/V^n, and the
# body transconductance. Linear interpolation has no curvature, so the
# coefficients come from a least-squares quintic through the table's own
# VGS points within 150 mV of the bias.
proc jarsize::mos::taylor {device corner length width vgs vds vsb} {
    variable step
    set span 0.15
    set xs {}
    set ys {}
    set first [expr {int(ceil(($vgs - $span) / $step - 1e-9))}]
    set last [expr {int(floor(($vgs + $span) / $step + 1e-9))}]
    for {set k $first} {$k <= $last} {incr k} {
        set point [expr {$k * $step}]
        if {$point < 0.0 || $point > 1.8 + 1e-9} {
            error "jarsize::mos: $device at VGS $vgs is too near the table's edge for a distortion fit"
        }
        lappend xs [expr {($point - $vgs) / $span}]
        lappend ys [current $device $corner $length $width $point $vds $vsb]
    }
    set coefficients [Fit $xs $ys 5]
    set a1 [expr {[lindex $coefficients 1] / $span}]
    set a2 [expr {[lindex $coefficients 2] / pow($span, 2)}]
    set a3 [expr {[lindex $coefficients 3] / pow($span, 3)}]

    # body: slope of ID over VSB, 50 mV a side, inside the swept VSB
    set low [expr {min(max(0.0, $vsb - 0.05), [vsb_max $device $corner] - 0.1)}]
    set high [expr {$low + 0.1}]
    set gmb [expr {([current $device $corner $length $width $vgs $vds $low]
        - [current $device $corner $length $width $vgs $vds $high]) / ($high - $low)}]
    return [list $a1 $a2 $a3 $gmb]
}

# Series coefficients of a device degenerated by rs, with its body at
# ground so that the body effect adds to the feedback.
proc jarsize::mos::degenerate {a1 a2 a3 gmb rs} {
    set scale [expr {1.0 + $gmb * $rs}]
    set c1 [expr {$a1 / $scale}]
    set c2 [expr {$a2 / $scale}]
    set c3 [expr {$a3 / $scale}]
    set loop [expr {1.0 + $c1 * $rs}]
    set b1 [expr {$c1 / $loop}]
    set b2 [expr {$c2 / pow($loop, 3)}]
    set b3 [expr {($c3 * $loop - 2.0 * $c2 * $c2 * $rs) / pow($loop, 5)}]
    return [list $b1 $b2 $b3]
}

# input amplitude (V peak) of the third-order intercept of i = b1 v + b3 v^3
proc jarsize::mos::intercept {b1 b3} {
    if {$b3 == 0.0} {
        return Inf
    }
    return [expr {sqrt(4.0 / 3.0 * abs($b1 / $b3))}]
}

# least-squares polynomial coefficients {c0 c1 ...} of the given degree
proc jarsize::mos::Fit {xs ys degree} {
    set size [expr {$degree + 1}]
    if {[llength $xs] < $size} {
        error "jarsize::mos: [llength $xs] points cannot fit a polynomial of degree $degree"
    }
    set matrix {}
    set vector {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $row + $column)}]
            }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $row)}]
        }
        lappend vector $sum
    }
    return [Solve $matrix $vector]
}

# Gaussian elimination with partial pivoting
proc jarsize::mos::Solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "jarsize::mos: singular fit"
        }
        set saved [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $saved
        set head [lindex $matrix $column]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $head $column]}]
            set line {}
            foreach value [lindex $matrix $row] top $head {
                lappend line [expr {$value - $factor * $top}]
            }
            lset matrix $row $line
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row end] / [lindex $matrix $row $row]}]
    }
    return $result
}
