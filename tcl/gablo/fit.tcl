# Least-squares polynomial fits and monotone cubic curves

package require Tcl 8.6
package provide gablo::fit 1.0

namespace eval ::gablo::fit {
    namespace export polynomial evaluate least_squares monotone hermite least_slope
}

proc ::gablo::fit::CheckNumbers {caller name values} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1.7976931348623157e308} {
            error "$caller: $name holds a value that is not a finite number ($value)"
        }
    }
}

# Value of a polynomial with its coefficients in rising order, by Horner
proc ::gablo::fit::evaluate {coefficients x} {
    CheckNumbers evaluate coefficients $coefficients
    CheckNumbers evaluate x [list $x]
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

# Fit of y = c0 + c1 x + ... + cN x^N by Householder QR, which keeps the
# accuracy that the normal equations lose to squaring the condition number.
# Returns coefficients (rising order), residuals (y less the fit, in the
# order of the points) and worst (the residual of the largest magnitude).
proc ::gablo::fit::polynomial {xs ys degree} {
    if {![string is entier -strict $degree] || $degree < 0} {
        error "polynomial: degree must be a non-negative integer ($degree)"
    }
    if {[llength $xs] != [llength $ys]} {
        error "polynomial: [llength $xs] x values against [llength $ys] y values"
    }
    CheckNumbers polynomial x $xs
    CheckNumbers polynomial y $ys
    set m [llength $xs]
    set n [expr {$degree + 1}]
    if {$m < $n} {
        error "polynomial: $m points are too few for degree $degree, at least $n are needed"
    }
    set distinct [llength [lsort -real -unique $xs]]
    if {$distinct < $n} {
        error "polynomial: $distinct distinct x values are too few for degree $degree, at least $n are needed"
    }

    set rows {}
    foreach x $xs {
        set row {}
        set power 1.0
        for {set j 0} {$j < $n} {incr j} {
            lappend row $power
            set power [expr {$power * $x}]
        }
        lappend rows $row
    }
    if {[catch {least_squares $rows $ys} coefficients]} {
        error "polynomial: the points do not determine a polynomial of degree $degree"
    }

    set residuals [lmap x $xs y $ys {expr {$y - [evaluate $coefficients $x]}}]
    set worst [lindex $residuals 0]
    foreach residual $residuals {
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
    }
    return [dict create coefficients $coefficients residuals $residuals worst $worst]
}

# Least-squares solution c of rows . c = ys by Householder QR, which keeps
# the accuracy that the normal equations lose to squaring the condition
# number. Each row is one equation, as a list of its n coefficients.
proc ::gablo::fit::least_squares {rows ys} {
    set m [llength $rows]
    set n [llength [lindex $rows 0]]
    if {$m != [llength $ys] || $m < $n || $n == 0} {
        error "least_squares: $m rows of [llength [lindex $rows 0]] against [llength $ys] values"
    }
    for {set i 0} {$i < $m} {incr i} {
        set row [lindex $rows $i]
        if {[llength $row] != $n} {
            error "least_squares: row $i has [llength $row] coefficients, not $n"
        }
        for {set j 0} {$j < $n} {incr j} {
            set a($i,$j) [lindex $row $j]
        }
        set b($i) [lindex $ys $i]
    }
    for {set j 0} {$j < $n} {incr j} {
        set size($j) 0.0
        for {set i 0} {$i < $m} {incr i} {
            set size($j) [expr {hypot($size($j), $a($i,$j))}]
        }
    }

    # Householder reflections, column by column
    for {set k 0} {$k < $n} {incr k} {
        set norm 0.0
        for {set i $k} {$i < $m} {incr i} {
            set norm [expr {hypot($norm, $a($i,$k))}]
        }
        set alpha [expr {$a($k,$k) > 0 ? -$norm : $norm}]
        for {set i $k} {$i < $m} {incr i} {
            set v($i) $a($i,$k)
        }
        set v($k) [expr {$v($k) - $alpha}]
        set length 0.0
        for {set i $k} {$i < $m} {incr i} {
            set length [expr {$length + $v($i) * $v($i)}]
        }
        if {$length > 0.0} {
            for {set j $k} {$j < $n} {incr j} {
                set dot 0.0
                for {set i $k} {$i < $m} {incr i} {
                    set dot [expr {$dot + $v($i) * $a($i,$j)}]
                }
                set factor [expr {2.0 * $dot / $length}]
                for {set i $k} {$i < $m} {incr i} {
                    set a($i,$j) [expr {$a($i,$j) - $factor * $v($i)}]
                }
            }
            set dot 0.0
            for {set i $k} {$i < $m} {incr i} {
                set dot [expr {$dot + $v($i) * $b($i)}]
            }
            set factor [expr {2.0 * $dot / $length}]
            for {set i $k} {$i < $m} {incr i} {
                set b($i) [expr {$b($i) - $factor * $v($i)}]
            }
        }
    }

    # A diagonal that is lost against its column's size means the columns
    # are dependent in floating point
    for {set k 0} {$k < $n} {incr k} {
        if {abs($a($k,$k)) <= 1e-12 * $size($k)} {
            error "least_squares: the columns are dependent"
        }
    }

    # back-substitution
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum $b($k)
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - $a($k,$j) * $c($j)}]
        }
        set c($k) [expr {$sum / $a($k,$k)}]
    }
    set coefficients {}
    for {set k 0} {$k < $n} {incr k} {
        lappend coefficients $c($k)
    }
    return $coefficients
}

# Monotone cubic Hermite curves

# Slopes at the points of a strictly rising sweep for a shape-preserving
# cubic (Fritsch and Carlson, "Monotone Piecewise Cubic Interpolation", SIAM
# Journal on Numerical Analysis, 1980, with the weighted harmonic mean of
# Fritsch and Butland at inner points). The end slope of the usual
# three-point rule can come out at zero or below on a sweep that flattens,
# so it is held between a quarter of and three times the end secant, which
# keeps the curve rising without a flat end.
proc ::gablo::fit::monotone {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "monotone: [llength $xs] x values against [llength $ys] y values"
    }
    CheckNumbers monotone x $xs
    CheckNumbers monotone y $ys
    set n [llength $xs]
    if {$n < 3} {
        error "monotone: $n points are too few, at least 3 are needed"
    }
    set widths {}
    set secants {}
    for {set k 0} {$k < $n - 1} {incr k} {
        set width [expr {[lindex $xs $k+1] - [lindex $xs $k]}]
        set rise [expr {[lindex $ys $k+1] - [lindex $ys $k]}]
        if {$width <= 0} {
            error "monotone: x does not rise from [lindex $xs $k] to [lindex $xs $k+1]"
        }
        if {$rise <= 0} {
            error "monotone: y does not rise from x = [lindex $xs $k] to [lindex $xs $k+1] ([lindex $ys $k] to [lindex $ys $k+1])"
        }
        lappend widths $width
        lappend secants [expr {$rise / $width}]
    }

    set slopes [list [End [lindex $widths 0] [lindex $widths 1] [lindex $secants 0] [lindex $secants 1]]]
    for {set k 1} {$k < $n - 1} {incr k} {
        set h0 [lindex $widths $k-1]
        set h1 [lindex $widths $k]
        set w0 [expr {2.0 * $h1 + $h0}]
        set w1 [expr {$h1 + 2.0 * $h0}]
        lappend slopes [expr {($w0 + $w1) / ($w0 / [lindex $secants $k-1] + $w1 / [lindex $secants $k])}]
    }
    lappend slopes [End [lindex $widths end] [lindex $widths end-1] [lindex $secants end] [lindex $secants end-1]]
    return $slopes
}

proc ::gablo::fit::End {h0 h1 secant next} {
    set slope [expr {((2.0 * $h0 + $h1) * $secant - $h0 * $next) / ($h0 + $h1)}]
    expr {min(max($slope, 0.25 * $secant), 3.0 * $secant)}
}

# Value of the cubic Hermite curve through {xs ys} with slopes ds at x,
# held to the end values outside the points
proc ::gablo::fit::hermite {xs ys ds x} {
    set n [llength $xs]
    if {$n < 2 || [llength $ys] != $n || [llength $ds] != $n} {
        error "hermite: $n x values, [llength $ys] y values and [llength $ds] slopes"
    }
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs end]} {
        return [lindex $ys end]
    }
    set k 0
    while {$x > [lindex $xs $k+1]} {
        incr k
    }
    set h [expr {[lindex $xs $k+1] - [lindex $xs $k]}]
    set t [expr {($x - [lindex $xs $k]) / $h}]
    expr {(2.0 * $t ** 3 - 3.0 * $t ** 2 + 1.0) * [lindex $ys $k]
        + ($t ** 3 - 2.0 * $t ** 2 + $t) * $h * [lindex $ds $k]
        + (3.0 * $t ** 2 - 2.0 * $t ** 3) * [lindex $ys $k+1]
        + ($t ** 3 - $t ** 2) * $h * [lindex $ds $k+1]}
}

# Least slope of the curve between its first and last point and where it
# lies. On each interval the slope is a quadratic in t, so its least value
# is at an end or at the quadratic's vertex.
proc ::gablo::fit::least_slope {xs ys ds} {
    set least {}
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set h [expr {[lindex $xs $k+1] - [lindex $xs $k]}]
        set secant [expr {([lindex $ys $k+1] - [lindex $ys $k]) / $h}]
        set d0 [lindex $ds $k]
        set d1 [lindex $ds $k+1]
        # slope(t) = d0 + b t + a t^2
        set a [expr {3.0 * ($d0 + $d1) - 6.0 * $secant}]
        set b [expr {6.0 * $secant - 4.0 * $d0 - 2.0 * $d1}]
        set candidates [list 0.0 1.0]
        if {$a > 0} {
            set vertex [expr {-$b / (2.0 * $a)}]
            if {$vertex > 0 && $vertex < 1} {
                lappend candidates $vertex
            }
        }
        foreach t $candidates {
            set slope [expr {$d0 + $b * $t + $a * $t * $t}]
            if {$least eq {} || $slope < [lindex $least 0]} {
                set least [list $slope [expr {[lindex $xs $k] + $t * $h}]]
            }
        }
    }
    return $least
}
