# Tests of gablo::fit on typed-in points

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::fit

namespace eval ::fittest {}

# Numbers within a tolerance. The expected result holds value and tolerance
# pairs, one pair for each number of the actual result.
proc ::fittest::near {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected got $actual {
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near ::fittest::near

# Exact cubics

# A tuning curve in Hz against vtune - 0.6 V at the bench's six points
test fit-1.1 {cubic through six points comes back exactly} -body {
    set xs {-0.5 -0.3 -0.1 0.1 0.3 0.5}
    set ys {7377500000.0 7620100000.0 7868300000.0 8107700000.0 8323900000.0 8502500000.0}
    set fit [gablo::fit::polynomial $xs $ys 3]
    concat [dict get $fit coefficients] [dict get $fit worst]
} -match near -result {7.99e9 1 1.2e9 1 -2.0e8 1 -3.0e8 1 0 1e-3}

# The same curve, points in a shuffled order: residuals keep the points' order
test fit-1.2 {point order does not matter} -body {
    set xs {0.3 -0.5 0.5 -0.1 0.1 -0.3}
    set ys {8323900000.0 7377500000.0 8502500000.0 7868300000.0 8107700000.0 7620100000.0}
    set fit [gablo::fit::polynomial $xs $ys 3]
    concat [dict get $fit coefficients] [llength [dict get $fit residuals]]
} -match near -result {7.99e9 1 1.2e9 1 -2.0e8 1 -3.0e8 1 6 0}

test fit-1.3 {four points fix a cubic, with zero residuals} -body {
    # y = 1 - 2x + 3x^2 - 4x^3
    set fit [gablo::fit::polynomial {-1 0 1 2} {10 1 -2 -23} 3]
    concat [dict get $fit coefficients] [dict get $fit residuals]
} -match near -result {1 1e-12 -2 1e-12 3 1e-12 -4 1e-12 0 1e-12 0 1e-12 0 1e-12 0 1e-12}

# Least squares

# Symmetric x, so the answer is the mean of y and sum(xy) / sum(x^2):
# 25 / 5 = 5.0 and 19.7 / 10 = 1.97
test fit-2.1 {noisy line} -body {
    set fit [gablo::fit::polynomial {-2 -1 0 1 2} {1.1 2.9 5.2 6.8 9.0} 1]
    concat [dict get $fit coefficients] [dict get $fit residuals]
} -match near -result {5.0 1e-12 1.97 1e-12 0.04 1e-12 -0.13 1e-12 0.2 1e-12 -0.17 1e-12 0.06 1e-12}

test fit-2.2 {degree 0 is the mean} -body {
    set fit [gablo::fit::polynomial {0 1 2 3} {4.0 6.0 5.0 9.0} 0]
    dict get $fit coefficients
} -match near -result {6.0 1e-12}

# y = x^2 on five points, fitted by a line: the best line is y = 2 (sum of
# x^2 over five) with slope 0, and the residuals are x^2 - 2
test fit-2.3 {parabola fitted by a line} -body {
    set fit [gablo::fit::polynomial {-2 -1 0 1 2} {4 1 0 1 4} 1]
    concat [dict get $fit coefficients] [dict get $fit residuals]
} -match near -result {2 1e-12 0 1e-12 2 1e-12 -1 1e-12 -2 1e-12 -1 1e-12 2 1e-12}

# The worst residual is the largest in size, with its sign, wherever it lies.
# The line y = x on eight points with the last moved up by 1 fits as
# -1/6 + 13/12 x, which leaves 7/12 at the moved point and -1/3 next to it.
test fit-3.1 {worst residual last} -body {
    set fit [gablo::fit::polynomial {0 1 2 3 4 5 6 7} {0 1 2 3 4 5 6 8} 1]
    list [format %.4f [dict get $fit worst]] [format %.4f [lindex [dict get $fit residuals] end]]
} -result {0.5833 0.5833}

test fit-3.2 {worst residual first} -body {
    set fit [gablo::fit::polynomial {7 6 5 4 3 2 1 0} {8 6 5 4 3 2 1 0} 1]
    list [format %.4f [dict get $fit worst]] [format %.4f [lindex [dict get $fit residuals] 0]]
} -result {0.5833 0.5833}

test fit-3.3 {worst residual keeps its sign} -body {
    set fit [gablo::fit::polynomial {0 1 2 3 4 5 6 7} {0 1 2 3 4 5 6 6} 1]
    format %.4f [dict get $fit worst]
} -result {-0.5833}

test fit-4.1 {evaluate takes rising coefficients} -body {
    list [gablo::fit::evaluate {1 -2 3 -4} 2] [gablo::fit::evaluate {1 -2 3 -4} -0.5]
} -match near -result {-23 1e-12 3.25 1e-12}

# Bad input

test fit-5.1 {three points are too few for a cubic} -body {
    gablo::fit::polynomial {0.1 0.5 1.1} {7.9 8.0 8.1} 3
} -returnCodes error -result {polynomial: 3 points are too few for degree 3, at least 4 are needed}

test fit-5.2 {repeated x values do not fix a cubic} -body {
    gablo::fit::polynomial {0.1 0.1 0.5 0.5 1.1 1.1} {7.9 7.9 8.0 8.0 8.1 8.1} 3
} -returnCodes error -result {polynomial: 3 distinct x values are too few for degree 3, at least 4 are needed}

test fit-5.3 {lengths must agree} -body {
    gablo::fit::polynomial {1 2 3 4 5} {1 2 3 4} 1
} -returnCodes error -result {polynomial: 5 x values against 4 y values}

test fit-5.4 {a value that is not a number} -body {
    gablo::fit::polynomial {1 2 3 4} {1 2 x 4} 1
} -returnCodes error -result {polynomial: y holds a value that is not a finite number (x)}

test fit-5.5 {NaN is refused} -body {
    gablo::fit::polynomial {1 2 3 4} [list 1 2 NaN 4] 1
} -returnCodes error -result {polynomial: y holds a value that is not a finite number (NaN)}

test fit-5.6 {negative degree} -body {
    gablo::fit::polynomial {1 2 3 4} {1 2 3 4} -1
} -returnCodes error -result {polynomial: degree must be a non-negative integer (-1)}

test fit-5.7 {no points} -body {
    gablo::fit::polynomial {} {} 0
} -returnCodes error -result {polynomial: 0 points are too few for degree 0, at least 1 are needed}

# One far point makes the columns of x^2 and x^3 follow that of 1 in floating point
test fit-5.8 {columns that are dependent in floating point} -body {
    gablo::fit::polynomial {1 1e-9 2e-9 3e-9 4e-9} {1 2 3 4 5} 3
} -returnCodes error -result {polynomial: the points do not determine a polynomial of degree 3}

test lsq-1.1 {a plane through three exact points comes back} -body {
    lmap c [::gablo::fit::least_squares {{1 0 0} {1 1 0} {1 0 1} {1 1 1}} {2 5 -1 2}] {format %.9f $c}
} -result {2.000000000 3.000000000 -3.000000000}

test lsq-1.2 {rows of unequal length fail} -body {
    ::gablo::fit::least_squares {{1 0} {1 1 0} {1 2}} {1 2 3}
} -returnCodes error -match glob -result {least_squares: row 1 has 3 coefficients, not 2}

test lsq-1.3 {dependent columns fail} -body {
    ::gablo::fit::least_squares {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {least_squares: the columns are dependent}



# Monotone cubic curves

# A varactor sweep that saturates: a tanh S-curve over 0.1 to 1.1 V
proc ::fittest::saturating {vtunes} {
    lmap vtune $vtunes {expr {8.0e9 + 4.0e8 * tanh(($vtune - 0.55) / 0.12) + 1.0e7 * $vtune}}
}

# Least slope from a scan at 1 mV, the curve read at each step
proc ::fittest::scanned_slope {xs ys ds} {
    set least {}
    for {set i 0} {$i < 1000} {incr i} {
        set x0 [expr {0.1 + $i * 1e-3}]
        set x1 [expr {$x0 + 1e-3}]
        set slope [expr {([gablo::fit::hermite $xs $ys $ds $x1] - [gablo::fit::hermite $xs $ys $ds $x0]) / 1e-3}]
        if {$least eq {} || $slope < $least} {
            set least $slope
        }
    }
    return $least
}

test monotone-1.1 {a saturating sweep gives a curve that rises everywhere} -body {
    set xs {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1}
    set ys [fittest::saturating $xs]
    set ds [gablo::fit::monotone $xs $ys]
    set scanned [fittest::scanned_slope $xs $ys $ds]
    lassign [gablo::fit::least_slope $xs $ys $ds] least at
    list [expr {$scanned > 0}] [expr {$least > 0}] [expr {abs($least - $scanned) < 0.02 * $scanned + 1e5}] \
        [expr {[tcl::mathfunc::min {*}$ds] > 0}]
} -result {1 1 1 1}

test monotone-1.2 {the curve goes through every point} -body {
    set xs {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1}
    set ys [fittest::saturating $xs]
    set ds [gablo::fit::monotone $xs $ys]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs([gablo::fit::hermite $xs $ys $ds $x] - $y))}]
    }
    expr {$worst < 1e-3}
} -result 1

test monotone-1.3 {halfway between the points the curve is within 6 MHz of the sweep} -body {
    set xs {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1}
    set ys [fittest::saturating $xs]
    set ds [gablo::fit::monotone $xs $ys]
    set worst 0.0
    foreach x {0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05} y [fittest::saturating {0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05}] {
        set worst [expr {max($worst, abs([gablo::fit::hermite $xs $ys $ds $x] - $y))}]
    }
    expr {$worst < 6e6}
} -result 1

test monotone-1.4 {a sweep flat at its top end keeps a rising end} -body {
    set xs {0.1 0.2 0.3 0.4}
    set ys {7.0e9 7.3e9 7.3001e9 7.30011e9}
    set ds [gablo::fit::monotone $xs $ys]
    expr {[lindex [gablo::fit::least_slope $xs $ys $ds] 0] > 0}
} -result 1

test monotone-1.5 {the curve is held beyond its end points} -body {
    list [gablo::fit::hermite {0 1 2} {1.0 2.0 4.0} {1 1.5 2} -1] [gablo::fit::hermite {0 1 2} {1.0 2.0 4.0} {1 1.5 2} 3]
} -result {1.0 4.0}

test monotone-2.1 {a sweep that falls anywhere is refused} -body {
    gablo::fit::monotone {0.1 0.2 0.3 0.4} {7.0e9 7.2e9 7.19e9 7.3e9}
} -returnCodes error -match glob -result {monotone: y does not rise from x = 0.2 to 0.3*}

test monotone-2.2 {a flat step is refused} -body {
    gablo::fit::monotone {0.1 0.2 0.3 0.4} {7.0e9 7.2e9 7.2e9 7.3e9}
} -returnCodes error -match glob -result {monotone: y does not rise from x = 0.2 to 0.3*}

test monotone-2.3 {a garbled point is refused} -body {
    gablo::fit::monotone {0.1 0.2 0.3 0.4} {7.0e9 7.2e9 7.2x9 7.3e9}
} -returnCodes error -match glob -result {monotone: y holds a value that is not a finite number (7.2x9)}

test monotone-2.4 {a missing point is refused} -body {
    gablo::fit::monotone {0.1 0.2 0.3 0.4} {7.0e9 7.2e9 7.3e9}
} -returnCodes error -result {monotone: 4 x values against 3 y values}

test monotone-2.5 {x must rise} -body {
    gablo::fit::monotone {0.1 0.3 0.2 0.4} {7.0e9 7.1e9 7.2e9 7.3e9}
} -returnCodes error -match glob -result {monotone: x does not rise from 0.3 to 0.2}

test monotone-3.1 {least slope of a known cubic piece} -body {
    # slopes 3 and 3 over a unit rise of 1 put the least slope, 0, at t = 0.5
    lmap value [gablo::fit::least_slope {0 1} {0 1} {3 3}] {format %.6f $value}
} -result {0.000000 0.500000}

cleanupTests
