# Tests of gablo::trim on tanh tuning curves

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::trim

namespace eval ::trimtest {
    variable calls 0

    # Four codes with 380 MHz ranges, 30 % overlap between neighbours
    variable range 380e6
    variable codes {0 {0.1 1.1} 1 {0.1 1.1} 2 {0.1 1.1} 3 {0.1 1.1}}
}

# Frequency of one code against Vtune. The span is set so that every code
# covers the same range over 0.1 to 1.1 V whatever the width w.
proc ::trimtest::bank {w direction code x} {
    variable calls
    variable range
    incr calls
    set centre [expr {8.0e9 + (1.5 - $code) * 0.7 * $range}]
    set half [expr {0.5 * $range / tanh(0.5 / $w)}]
    return [expr {$centre + $direction * $half * tanh(($x - 0.6) / $w)}]
}

proc ::trimtest::line {x} {
    variable calls
    incr calls
    return [expr {7.25 + 0.5 * $x}]
}

proc ::trimtest::exponential {x} {
    variable calls
    incr calls
    return [expr {exp($x)}]
}

proc ::trimtest::saturating {x} {
    variable calls
    incr calls
    return [expr {1.0 - exp(-$x)}]
}

# Plain regula falsi and bisection, to compare run counts with
proc ::trimtest::plain {fun target a b tol} {
    set ra [expr {[{*}$fun $a] - $target}]
    set rb [expr {[{*}$fun $b] - $target}]
    set runs 2
    while {$runs < 1000} {
        set x [expr {($a * $rb - $b * $ra) / ($rb - $ra)}]
        set rx [expr {[{*}$fun $x] - $target}]
        incr runs
        if {abs($rx) <= $tol} {
            break
        }
        if {($rx < 0) == ($rb < 0)} {
            set b $x
            set rb $rx
        } else {
            set a $x
            set ra $rx
        }
    }
    return $runs
}

proc ::trimtest::bisection {fun target a b tol} {
    set ra [expr {[{*}$fun $a] - $target}]
    {*}$fun $b
    set runs 2
    while {$runs < 1000} {
        set x [expr {0.5 * ($a + $b)}]
        set rx [expr {[{*}$fun $x] - $target}]
        incr runs
        if {abs($rx) <= $tol} {
            break
        }
        if {($rx < 0) == ($ra < 0)} {
            set a $x
            set ra $rx
        } else {
            set b $x
        }
    }
    return $runs
}

# Targets spread evenly over the bank, 2 MHz inside its outer ends
proc ::trimtest::targets {count} {
    variable range
    set low [expr {8.0e9 - 1.55 * $range + 2e6}]
    set high [expr {8.0e9 + 1.55 * $range - 2e6}]
    lmap k [lsearch -all [lrepeat $count x] x] {
        expr {$low + ($high - $low) * $k / ($count - 1)}
    }
}

# Targets inside the three overlap zones
proc ::trimtest::overlaps {} {
    variable range
    set targets {}
    foreach boundary {-1 0 1} {
        set middle [expr {8.0e9 + $boundary * 0.7 * $range}]
        foreach offset {-0.12 -0.06 0.0 0.06 0.12} {
            lappend targets [expr {$middle + $offset * $range}]
        }
    }
    return $targets
}

# Runs the search for every target and counts those that end within tol in
# at most maxruns calls, with the calls counted here matching the runs
# reported and the value matching the curve at the returned setting
proc ::trimtest::sweep {w direction start targets {tol 10e6} {maxruns 8}} {
    variable calls
    variable codes
    set good 0
    foreach target $targets {
        set calls 0
        if {[catch {gablo::trim::search [list ::trimtest::bank $w $direction] $target $codes $start $tol $maxruns} result]} {
            continue
        }
        set runs $calls
        set check [bank $w $direction [dict get $result code] [dict get $result x]]
        if {abs([dict get $result value] - $target) <= $tol && [dict get $result runs] == $runs
                && $runs <= $maxruns && $check == [dict get $result value]} {
            incr good
        }
    }
    return $good
}

# Illinois

test illinois-1.1 {straight line closes on the first interpolation} -body {
    set trimtest::calls 0
    set result [gablo::trim::illinois trimtest::line 7.6 0.0 1.0 1e-9]
    list [format %.9f [dict get $result x]] [dict get $result runs] $trimtest::calls
} -result {0.700000000 3 3}

test illinois-1.2 {end already within tolerance takes one run} -body {
    gablo::trim::illinois trimtest::line 7.26 0.0 1.0 0.02
} -result {x 0.0 value 7.25 runs 1}

test illinois-1.3 {convex curve needs far fewer runs than plain regula falsi} -body {
    set result [gablo::trim::illinois trimtest::exponential 2.0 0.0 4.0 1e-6 20]
    set runs [dict get $result runs]
    set plain [trimtest::plain trimtest::exponential 2.0 0.0 4.0 1e-6]
    set halving [trimtest::bisection trimtest::exponential 2.0 0.0 4.0 1e-6]
    list [format %.6f [dict get $result x]] [expr {$runs <= 12}] [expr {$plain > 4 * $runs}] [expr {$halving > $runs}]
} -result {0.693147 1 1 1}

test illinois-1.4 {concave curve also needs fewer runs than plain regula falsi} -body {
    set result [gablo::trim::illinois trimtest::saturating 0.5 0.0 4.0 1e-7 20]
    set runs [dict get $result runs]
    set plain [trimtest::plain trimtest::saturating 0.5 0.0 4.0 1e-7]
    list [format %.6f [dict get $result x]] [expr {$runs <= 10}] [expr {$plain > $runs + 5}]
} -result {0.693147 1 1}

test illinois-1.5 {falling steep curve within 10 MHz in 8 runs} -body {
    set trimtest::calls 0
    set result [gablo::trim::illinois {trimtest::bank 0.15 -1 1} 8.1e9 0.1 1.1 10e6]
    list [expr {abs([dict get $result value] - 8.1e9) <= 10e6}] [expr {[dict get $result runs] == $trimtest::calls}]
} -result {1 1}

test illinois-2.1 {target outside the ends} -body {
    gablo::trim::illinois trimtest::line 8.0 0.0 1.0 0.01
} -returnCodes error -match glob -result {*not bracketed*7.25*7.75*}

test illinois-2.2 {too few runs allowed} -body {
    gablo::trim::illinois trimtest::exponential 2.0 0.0 4.0 1e-6 4
} -returnCodes error -match glob -result {no convergence after 4 runs*}

test illinois-2.3 {command that returns no number} -body {
    gablo::trim::illinois {return -level 0 fail} 2.0 0.0 4.0
} -returnCodes error -match glob -result {*not a finite number*}

# Bank search

test search-1.1 {steep curves, 200 targets from code 1} -body {
    trimtest::sweep 0.15 1 {code 1 x 0.6} [trimtest::targets 200]
} -result 200

test search-1.2 {shallow curves, 200 targets from code 1} -body {
    trimtest::sweep 1.0 1 {code 1 x 0.6} [trimtest::targets 200]
} -result 200

test search-1.3 {steep curves, 200 targets from code 2} -body {
    trimtest::sweep 0.15 1 {code 2 x 0.6} [trimtest::targets 200]
} -result 200

test search-1.4 {shallow curves, 200 targets from code 2} -body {
    trimtest::sweep 1.0 1 {code 2 x 0.6} [trimtest::targets 200]
} -result 200

test search-1.5 {targets in the overlap zones} -body {
    list [trimtest::sweep 0.15 1 {code 1 x 0.6} [trimtest::overlaps]] \
        [trimtest::sweep 1.0 1 {code 1 x 0.6} [trimtest::overlaps]]
} -result {15 15}

test search-1.6 {curves that fall with Vtune} -body {
    list [trimtest::sweep 0.15 -1 {code 1 x 0.6} [trimtest::targets 200]] \
        [trimtest::sweep 1.0 -1 {code 1 x 0.6} [trimtest::targets 200]]
} -result {200 200}

test search-1.7 {start within tolerance takes one run} -body {
    set start {code 1 x 0.6}
    set value [trimtest::bank 1.0 1 1 0.6]
    dict get [gablo::trim::search {trimtest::bank 1.0 1} [expr {$value + 4e6}] $trimtest::codes $start] runs
} -result 1

test search-1.8 {target one code up closes in that code} -body {
    set result [gablo::trim::search {trimtest::bank 1.0 1} 8.45e9 $trimtest::codes {code 1 x 0.6} 10e6]
    list [dict get $result code] [expr {abs([dict get $result value] - 8.45e9) <= 10e6}]
} -result {0 1}

test search-2.1 {target above the bank} -body {
    gablo::trim::search {trimtest::bank 1.0 1} 8.7e9 $trimtest::codes {code 1 x 0.6} 10e6 12
} -returnCodes error -match glob -result {*not bracketed*}

test search-2.2 {target below the bank} -body {
    gablo::trim::search {trimtest::bank 0.15 1} 7.3e9 $trimtest::codes {code 2 x 0.6} 10e6 12
} -returnCodes error -match glob -result {*not bracketed*}

test search-2.3 {run limit} -body {
    gablo::trim::search {trimtest::bank 0.15 1} 7.45e9 $trimtest::codes {code 0 x 0.6} 10e6 3
} -returnCodes error -match glob -result {no convergence after 3 runs*}

test search-2.4 {starting code that is not in the bank} -body {
    gablo::trim::search {trimtest::bank 1.0 1} 8.0e9 $trimtest::codes {code 7 x 0.6}
} -returnCodes error -match glob -result {*starting code 7*}

cleanupTests
