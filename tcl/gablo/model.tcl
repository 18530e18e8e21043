# Model parameters: the corner library, model cards and the block factors

package require Tcl 8.6
package require gablo::logs
package require gablo::fit
package provide gablo::model 1.0

namespace eval ::gablo::model {
    variable pi [expr {acos(-1.0)}]
}

# Parameters of one corner's section of a library written by make model
proc ::gablo::model::read_lib {path corner} {
    if {![file isfile $path]} {
        error "read_lib: $path is missing"
    }
    set lines [split [::gablo::logs::slurp $path] \n]

    set inside 0
    set found 0
    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)$} $text -> name]} {
            set inside [expr {[string tolower $name] eq [string tolower $corner]}]
            set found [expr {$found || $inside}]
            continue
        }
        if {[regexp -nocase {^\.endl} $text]} {
            set inside 0
            continue
        }
        if {!$inside || $text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        # .model gablo_model gablo_va ( and the + lines after it
        set text [string map {( " " ) " "} $text]
        regsub {^\.model\s+\S+\s+\S+} $text {} text
        regsub {^\+} $text {} text
        foreach pair $text {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $pair -> key value]
                    || ![string is double -strict $value]} {
                error "read_lib: $path line $number: cannot read '$pair'"
            }
            dict set params $key $value
        }
    }
    if {!$found} {
        error "read_lib: $path has no section for corner $corner"
    }
    return $params
}

# A .model card for the model, one parameter a line
proc ::gablo::model::card {params {name gablo_model}} {
    set lines [list ".model $name gablo_va ("]
    dict for {key value} $params {
        lappend lines "+ $key=[format %.8g $value]"
    }
    lappend lines "+ )"
    join $lines \n
}

# Share of the tail current that a square-law pair steers to one side for a
# gate drive (differential volts) and its overdrive at balance
proc ::gablo::model::steering {drive overdrive} {
    if {$overdrive <= 0} {
        error "steering: overdrive must be positive ($overdrive)"
    }
    set full [expr {sqrt(2.0) * $overdrive}]
    lmap d $drive {
        if {$d >= $full} {
            expr {1.0}
        } elseif {$d <= -$full} {
            expr {-1.0}
        } else {
            expr {$d / $overdrive * sqrt(1.0 - $d * $d / (4.0 * $overdrive * $overdrive))}
        }
    }
}

# Time per crossing that both sides of a pair conduct, over a window
proc ::gablo::model::both_on {t drive overdrive t0 t1} {
    set full [expr {sqrt(2.0) * $overdrive}]
    set inside 0.0
    set crossings 0
    set previous {}
    foreach time $t d $drive {
        if {$time < $t0 || $time > $t1} {
            continue
        }
        if {$previous ne {}} {
            lassign $previous t_last d_last
            if {abs($d) < $full && abs($d_last) < $full} {
                set inside [expr {$inside + $time - $t_last}]
            }
            if {($d_last < 0) != ($d < 0)} {
                incr crossings
            }
        }
        set previous [list $time $d]
    }
    if {$crossings == 0} {
        error "both_on: the drive never crosses zero between $t0 and $t1 s"
    }
    expr {$inside / $crossings}
}

# The published switching factor, 2/pi sin(pi f t)/(pi f t)
proc ::gablo::model::sinc_switch {frequency t_both} {
    variable pi
    set x [expr {$pi * $frequency * $t_both}]
    if {$x == 0} {
        return [expr {2.0 / $pi}]
    }
    expr {2.0 / $pi * sin($x) / $x}
}

# Trapezoid load of the published gain equation: R_max less its share
# 2 tau_r / T_LO of the step down to 1 / (2 gm_dc)
proc ::gablo::model::trapezoid_load {r_max r_balance t_rise period} {
    expr {$r_max - 2.0 * $t_rise / $period * ($r_max - $r_balance)}
}

# Rise time of a load wave from its least to its greatest value within each
# half period, averaged over the window
proc ::gablo::model::rise_time {t r t0 t1 frequency} {
    set half [expr {0.5 / $frequency}]
    set count [expr {int(floor(($t1 - $t0) / $half))}]
    if {$count < 1} {
        error "rise_time: no half period between $t0 and $t1 s"
    }
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$t0 + $k * $half}]
        set stop [expr {$start + $half}]
        set low {}
        set high {}
        foreach time $t value $r {
            if {$time < $start || $time > $stop} {
                continue
            }
            if {$low eq {} || $value < [lindex $low 1]} {
                set low [list $time $value]
            }
            if {$high eq {} || $value > [lindex $high 1]} {
                set high [list $time $value]
            }
        }
        if {$low eq {}} {
            error "rise_time: no samples in half period $k"
        }
        set rise [expr {abs([lindex $high 0] - [lindex $low 0])}]
        set sum [expr {$sum + min($rise, $half - $rise)}]
    }
    expr {$sum / $count}
}

# Cubic coefficient a3 of y = x - a3 x^3 from a two-tone test: the ratio of
# each third-order product to its tone, at a tone amplitude
proc ::gablo::model::cubic {ratio amplitude} {
    if {$ratio < 0 || $amplitude <= 0} {
        error "cubic: ratio $ratio and amplitude $amplitude must be positive"
    }
    expr {4.0 / 3.0 * $ratio / ($amplitude * $amplitude)}
}

# Series R, L and C through points {w re im} of an impedance. A reactance
# that the fit gives no inductance or no capacitance for is fitted with the
# other alone, and a missing C is returned as 1 F.
proc ::gablo::model::series_port {points} {
    if {[llength $points] < 2} {
        error "series_port: at least two points are needed"
    }
    set r 0.0
    set aa 0.0
    set ab 0.0
    set bb 0.0
    set ax 0.0
    set bx 0.0
    foreach point $points {
        lassign $point w re im
        set r [expr {$r + $re / [llength $points]}]
        set a $w
        set b [expr {-1.0 / $w}]
        set aa [expr {$aa + $a * $a}]
        set ab [expr {$ab + $a * $b}]
        set bb [expr {$bb + $b * $b}]
        set ax [expr {$ax + $a * $im}]
        set bx [expr {$bx + $b * $im}]
    }
    set det [expr {$aa * $bb - $ab * $ab}]
    set l [expr {($ax * $bb - $bx * $ab) / $det}]
    set d [expr {($aa * $bx - $ab * $ax) / $det}]
    if {$d <= 0} {
        return [list $r [expr {max($ax / $aa, 0.0)}] 1.0]
    }
    if {$l < 0} {
        set d [expr {$bx / $bb}]
        return [list $r 0.0 [expr {$d > 0 ? 1.0 / $d : 1.0}]]
    }
    list $r $l [expr {1.0 / $d}]
}

# Input network of the transconductor from its magnitude at three or more
# frequencies, points {hz siemens}: a DC transconductance behind a unity
# second-order low-pass, |gm|^-2 = a + b w^2 + c w^4, with a, b and c from
# the points by least squares. Where they give no low-pass (c or 1/Q^2 not
# positive), the low-pass of least worst error in dB is taken from a grid
# instead.
# Returns {gm f0 q worst_db}.
proc ::gablo::model::input_network {points} {
    variable pi
    if {[llength $points] < 3} {
        error "input_network: [llength $points] points, at least 3 are needed"
    }
    foreach point $points {
        lassign $point hz gm
        if {![string is double -strict $hz] || ![string is double -strict $gm] || $hz <= 0 || $gm <= 0} {
            error "input_network: '$point' is not a positive frequency and transconductance"
        }
    }
    set rows [lmap point $points {
        set x [expr {(2.0 * $pi * [lindex $point 0] / 1e10) ** 2}]
        list 1.0 $x [expr {$x * $x}]
    }]
    set ys [lmap point $points {expr {1.0 / [lindex $point 1] ** 2}}]
    set fit {}
    if {![catch {::gablo::fit::least_squares $rows $ys} solution]} {
        lassign $solution a b c
        if {$a > 0 && $c > 0 && 2.0 + $b / sqrt($a * $c) > 0} {
            set w0 [expr {1e10 * ($a / $c) ** 0.25}]
            set fit [list [expr {1.0 / sqrt($a)}] [expr {$w0 / (2.0 * $pi)}] [expr {1.0 / sqrt(2.0 + $b / sqrt($a * $c))}]]
        }
    }
    if {$fit eq {}} {
        set best {}
        for {set i 0} {$i <= 120} {incr i} {
            set f0 [expr {4e9 * 10.0 ** ($i / 60.0)}]
            for {set j 0} {$j <= 80} {incr j} {
                set q [expr {0.3 * 10.0 ** ($j / 40.0)}]
                set logs [lmap point $points {
                    expr {log([lindex $point 1] / [lowpass $f0 $q [lindex $point 0]])}
                }]
                set gm [expr {exp(0.5 * ([tcl::mathfunc::max {*}$logs] + [tcl::mathfunc::min {*}$logs]))}]
                set worst [NetworkError $points $gm $f0 $q]
                if {$best eq {} || $worst < [lindex $best 3]} {
                    set best [list $gm $f0 $q $worst]
                }
            }
        }
        return $best
    }
    lappend fit [NetworkError $points {*}$fit]
    return $fit
}

# Magnitude of the unity second-order low-pass at hz
proc ::gablo::model::lowpass {f0 q hz} {
    set x [expr {$hz / $f0}]
    expr {1.0 / hypot(1.0 - $x * $x, $x / $q)}
}

proc ::gablo::model::NetworkError {points gm f0 q} {
    set worst 0.0
    foreach point $points {
        lassign $point hz measured
        set error [expr {abs(20.0 * log10($gm * [lowpass $f0 $q $hz] / $measured))}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}
