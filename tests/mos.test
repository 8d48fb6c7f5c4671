# Operating points, degeneration and distortion from the gm/ID tables
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root jarsize]
package require jarsize
set jarsize::mos::folder [file join $root build gmid]

proc near {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# root finder
test root-sqrt {regula falsi finds sqrt 2 on either orientation of the bracket} -body {
    proc square_less_two {x} { expr {$x * $x - 2.0} }
    proc two_less_square {x} { expr {2.0 - $x * $x} }
    list [format %.9f [jarsize::mos::root square_less_two 0.0 2.0 1e-12]] \
        [format %.9f [jarsize::mos::root two_less_square 0.0 2.0 1e-12]]
} -result {1.414213562 1.414213562}

test root-no-bracket {a bracket without a sign change is an error} -body {
    jarsize::mos::root square_less_two 2.0 3.0 1e-9
} -returnCodes error -match glob -result {*no root between 2.0 and 3.0*}

# polynomial fit
test fit-cubic {the least-squares fit gives back an exact polynomial} -body {
    set xs {-1.0 -0.5 0.0 0.5 1.0 1.5}
    set ys [lmap x $xs {expr {0.5 - 2.0 * $x + 0.25 * $x * $x + 3.0 * $x * $x * $x}}]
    lmap c [jarsize::mos::Fit $xs $ys 3] {format %.6f $c}
} -result {0.500000 -2.000000 0.250000 3.000000}

test fit-too-few {fewer points than coefficients is an error} -body {
    jarsize::mos::Fit {0 1} {0 1} 3
} -returnCodes error -match glob -result {*2 points cannot fit a polynomial of degree 3*}

# degeneration against the implicit equation solved numerically
test degenerate-numeric {b1 and b3 match i = f(v - i R) solved point by point} -body {
    set a1 10e-3
    set a2 20e-3
    set a3 -15e-3
    set rs 40.0
    lassign [jarsize::mos::degenerate $a1 $a2 $a3 0.0 $rs] b1 b2 b3
    proc implicit {a1 a2 a3 rs v} {
        # i = a1 u + a2 u^2 + a3 u^3 with u = v - i rs, by bisection on a
        # bracket where the cubic is still monotonic
        set low -2e-3
        set high 2e-3
        for {set pass 0} {$pass < 200} {incr pass} {
            set i [expr {($low + $high) / 2.0}]
            set u [expr {$v - $i * $rs}]
            if {$a1 * $u + $a2 * $u * $u + $a3 * $u * $u * $u - $i > 0} {
                set low $i
            } else {
                set high $i
            }
        }
        return $i
    }
    set xs {}
    set ys {}
    foreach k {-6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6} {
        set v [expr {$k * 0.005}]
        lappend xs [expr {$v / 0.03}]
        lappend ys [implicit $a1 $a2 $a3 $rs $v]
    }
    lassign [jarsize::mos::Fit $xs $ys 5] c0 c1 c2 c3
    list [near $b1 [expr {$c1 / 0.03}] 1e-4] [near $b2 [expr {$c2 / pow(0.03, 2)}] 1e-3] \
        [near $b3 [expr {$c3 / pow(0.03, 3)}] 1e-2]
} -result {1 1 1}

test degenerate-body {the body effect adds to the feedback} -body {
    lassign [jarsize::mos::degenerate 10e-3 0.0 0.0 2e-3 50.0] b1
    # i (1 + gmb R) = a1 (v - i R), so b1 = a1 / (1 + (a1 + gmb) R)
    format %.6f [expr {$b1 / (10e-3 / (1.0 + 12e-3 * 50.0))}]
} -result 1.000000

test intercept-values {the intercept amplitude is sqrt(4/3 |b1/b3|), and infinite without b3} -body {
    list [format %.6f [jarsize::mos::intercept 3e-3 -1e-3]] [jarsize::mos::intercept 3e-3 0.0]
} -result {2.000000 Inf}

# on the kit's tables
test taylor-gm {the fitted slope of ID(VGS) is the table's gm within 2 percent} -body {
    set found {}
    foreach corner {tt ss_hot ff_cold} {
        lassign [jarsize::mos::taylor nfet_01v8 $corner 0.15 5.0 0.8 0.5 0.05] a1
        set point [jarsize::mos::at nfet_01v8 $corner 0.15 0.8 0.5 0.05]
        lappend found [near $a1 [expr {5.0 * [dict get $point id_w] * [dict get $point gm_id]}] 0.02]
    }
    set found
} -result {1 1 1}

test diode-consistent {a diode's VGS carries its current at VDS = VGS} -body {
    set vgs [jarsize::mos::diode nfet_01v8 tt 1 4.0 25e-6 0.1]
    near [jarsize::mos::current nfet_01v8 tt 1 4.0 $vgs $vgs 0.1] 25e-6 1e-6
} -result 1

test diode-too-much {a current the diode cannot carry on the grid is an error} -body {
    jarsize::mos::diode pfet_01v8 ss_hot 1 8.0 0.1 0.0
} -returnCodes error -match glob -result {*pfet_01v8 diode of W 8.0 L 1 cannot carry 0.1 A at ss_hot*}

test degenerated-consistent {the degenerated current flows with its own source drop} -body {
    lassign [jarsize::mos::degenerated nfet_01v8 tt 0.15 60.0 0.85 20.0 0.45] id vs
    list [near $vs [expr {$id * 20.0}] 1e-12] \
        [near [jarsize::mos::current nfet_01v8 tt 0.15 60.0 [expr {0.85 - $vs}] [expr {0.45 - $vs}] $vs] $id 1e-6]
} -result {1 1}

test at-clamps {VGS under zero reads as zero and VDS over the grid as its top} -body {
    list [expr {[jarsize::mos::current nfet_01v8 tt 0.15 5.0 -0.1 0.5 0.0] == [jarsize::mos::current nfet_01v8 tt 0.15 5.0 0.0 0.5 0.0]}] \
        [expr {[jarsize::mos::current nfet_01v8 ff_cold 0.15 5.0 0.9 1.89 0.0] == [jarsize::mos::current nfet_01v8 ff_cold 0.15 5.0 0.9 1.8 0.0]}]
} -result {1 1}

test table-missing {a folder without tables is an error that names the table} -body {
    set saved $jarsize::mos::folder
    set jarsize::mos::folder [file join [temporaryDirectory] nowhere]
    catch {jarsize::mos::at nfet_01v8 tt 0.15 0.8 0.5 0.0} message
    set jarsize::mos::folder $saved
    set message
} -match glob -result {no gm/ID table *nfet_01v8_tt.tsv*}

cleanupTests
