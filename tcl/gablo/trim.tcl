# LO trim by bank code and Vtune

package require Tcl 8.6
package provide gablo::trim 1.0

namespace eval ::gablo::trim {
    namespace export illinois search
}

proc ::gablo::trim::Call {fun args} {
    set command [list {*}$fun {*}$args]
    set value [uplevel #0 $command]
    if {![string is double -strict $value] || $value != $value || abs($value) > 1.7976931348623157e308} {
        error "trim: $command returned \"$value\", not a finite number"
    }
    return $value
}

proc ::gablo::trim::NoConvergence {runs where value target tol} {
    return -code error -errorcode {GABLO TRIM CONVERGENCE} \
        "no convergence after $runs runs: the best point ($where) gives $value against the target $target (tolerance $tol)"
}

# Illinois steps inside a bracket whose ends are already evaluated
proc ::gablo::trim::Close {fun target a fa b fb tol runs maxruns {label {}}} {
    set ra [expr {$fa - $target}]
    set rb [expr {$fb - $target}]
    set best [expr {abs($ra) < abs($rb) ? [list $a $fa] : [list $b $fb]}]
    set side 0
    while {$runs < $maxruns} {
        set x [expr {($a * $rb - $b * $ra) / ($rb - $ra)}]
        set fx [Call $fun $x]
        incr runs
        set rx [expr {$fx - $target}]
        if {abs($rx) <= $tol} {
            return [dict create x $x value $fx runs $runs]
        }
        if {abs($rx) < abs([lindex $best 1] - $target)} {
            set best [list $x $fx]
        }

        # halve the end kept twice in a row
        if {($rx < 0) == ($rb < 0)} {
            set b $x
            set rb $rx
            if {$side < 0} {
                set ra [expr {$ra / 2.0}]
            }
            set side -1
        } else {
            set a $x
            set ra $rx
            if {$side > 0} {
                set rb [expr {$rb / 2.0}]
            }
            set side 1
        }
    }
    lassign $best x value
    NoConvergence $runs "${label}x = $x" $value $target $tol
}

proc ::gablo::trim::CheckArguments {caller target tol maxruns} {
    foreach name {target tol} {
        set value [set $name]
        if {![string is double -strict $value] || $value != $value} {
            error "$caller: $name is not a number ($value)"
        }
    }
    if {$tol < 0} {
        error "$caller: tolerance must not be negative ($tol)"
    }
    if {![string is entier -strict $maxruns] || $maxruns < 1} {
        error "$caller: maxruns must be a positive integer ($maxruns)"
    }
}

# The default tolerance of 5 MHz keeps half of the specification's 10 MHz
# trim limit for the difference between the trim runs and the final run.
proc ::gablo::trim::illinois {fun target lo hi {tol 5e6} {maxruns 8}} {
    CheckArguments illinois $target $tol $maxruns

    set flo [Call $fun $lo]
    set runs 1
    if {abs($flo - $target) <= $tol} {
        return [dict create x $lo value $flo runs $runs]
    }
    if {$runs >= $maxruns} {
        NoConvergence $runs "x = $lo" $flo $target $tol
    }
    set fhi [Call $fun $hi]
    incr runs
    if {abs($fhi - $target) <= $tol} {
        return [dict create x $hi value $fhi runs $runs]
    }

    if {($flo < $target) == ($fhi < $target)} {
        error "illinois: target $target not bracketed, f($lo) = $flo and f($hi) = $fhi"
    }
    return [Close $fun $target $lo $flo $hi $fhi $tol $runs $maxruns]
}

# Bank code search. Frequency falls as the code number rises. Within a code
# we only assume that it rises with x until two evaluations say which way it goes.
proc ::gablo::trim::search {fun target codes start {tol 5e6} {maxruns 8}} {
    CheckArguments search $target $tol $maxruns
    foreach key {code x} {
        if {![dict exists $start $key]} {
            error "search: starting point has no $key ($start)"
        }
    }
    set code [dict get $start code]
    set x [dict get $start x]
    if {![dict exists $codes $code]} {
        error "search: starting code $code is not among the codes ([dict keys $codes])"
    }
    set order [lsort -dictionary [dict keys $codes]]
    lassign [lsort -real [dict get $codes $code]] xlo xhi
    if {$x < $xlo || $x > $xhi} {
        error "search: starting x $x is outside the range $xlo .. $xhi of code $code"
    }

    set slope 1
    set known 0
    set runs 0
    set best {}
    set moved 0
    set points {}
    while 1 {
        if {$runs >= $maxruns} {
            lassign $best bestcode bestx bestvalue
            NoConvergence $runs "code $bestcode, x = $bestx" $bestvalue $target $tol
        }
        set value [Call $fun $code $x]
        incr runs
        if {abs($value - $target) <= $tol} {
            return [dict create code $code x $x value $value runs $runs]
        }
        if {$best eq {} || abs($value - $target) < abs([lindex $best 2] - $target)} {
            set best [list $code $x $value]
        }
        lappend points [list $x $value]
        set points [lsort -real -index 0 $points]

        # slope from the outer points of this code
        if {[llength $points] >= 2} {
            set dx [expr {[lindex $points end 0] - [lindex $points 0 0]}]
            set df [expr {[lindex $points end 1] - [lindex $points 0 1]}]
            if {$dx != 0 && $df != 0} {
                set slope [expr {($df > 0) == ($dx > 0) ? 1 : -1}]
                set known 1
            }
        }

        # close once two neighbouring points straddle the target
        foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
            lassign $left a fa
            lassign $right b fb
            if {($fa < $target) != ($fb < $target)} {
                set result [Close [list {*}$fun $code] $target $a $fa $b $fb $tol $runs $maxruns "code $code, "]
                return [dict merge [dict create code $code] $result]
            }
        }

        # every point is on one side, so look towards the target
        set up [expr {$value < $target}]
        set end [expr {$up == ($slope > 0) ? $xhi : $xlo}]
        # In a new code the first point is an end, so split the range before
        # Illinois starts. It converges slowly from an end on a flat part of the curve.
        set middle [expr {0.5 * ($xlo + $xhi)}]
        if {$moved != 0 && [llength $points] == 1 && $end != [lindex $points 0 0]} {
            set x $middle
            continue
        }
        set evaluated [lsearch -real -index 0 $points $end]
        if {$evaluated < 0} {
            set x $end
            continue
        }
        if {!$known} {
            set x [expr {$end == $xhi ? $xlo : $xhi}]
            if {[lsearch -real -index 0 $points $x] >= 0} {
                error "search: code $code gives $value at both ends, so its direction is unknown"
            }
            continue
        }

        # the target lies beyond this code
        set position [lsearch -exact $order $code]
        set step [expr {$up ? -1 : 1}]
        if {$moved == -$step} {
            error "search: target $target not bracketed, it falls between codes $code and [lindex $order [expr {$position - $step}]]"
        }
        set next [lindex $order [expr {$position + $step}]]
        if {$next eq {} || $position + $step < 0} {
            lassign $best bestcode bestx bestvalue
            error "search: target $target not bracketed by any code, code $bestcode reaches $bestvalue at x = $bestx"
        }
        set moved $step
        set code $next
        lassign [lsort -real [dict get $codes $code]] xlo xhi
        set x [expr {$up == ($slope > 0) ? $xhi : $xlo}]
        set points {}
    }
}
