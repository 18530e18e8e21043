# Least-squares polynomial fits

package require Tcl 8.6
package provide gablo::fit 1.0

namespace eval ::gablo::fit {
    namespace export polynomial evaluate least_squares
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
