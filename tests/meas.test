# Tests of gablo::meas on synthetic waveforms and committed case files

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::meas

namespace eval ::meastest {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable pi [expr {acos(-1.0)}]
}

# Signal builders

# Time points from t0 to t1 with random steps between hmin and hmax
proc ::meastest::grid {t0 t1 hmin hmax {seed 1}} {
    expr {srand($seed)}
    set times [list $t0]
    set time $t0
    while {$time < $t1} {
        set time [expr {min($time + $hmin + ($hmax - $hmin) * rand(), $t1)}]
        lappend times $time
    }
    return $times
}

proc ::meastest::tone {times amp f phase {dc 0.0}} {
    variable pi
    lmap time $times {expr {$dc + $amp * cos(2 * $pi * $f * $time + $phase)}}
}

proc ::meastest::sum {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

# Logistic envelope, so growth is exponential early and saturates at amp
proc ::meastest::growing {times amp f tmid tau} {
    variable pi
    lmap time $times {
        expr {$amp / (1.0 + exp(-($time - $tmid) / $tau)) * sin(2 * $pi * $f * $time)}
    }
}

# Tank kicked at t_edge that rings down with time constant tau
proc ::meastest::ring {times amp f t_edge tau} {
    variable pi
    lmap time $times {
        expr {$time < $t_edge ? 0.0
              : $amp * exp(-($time - $t_edge) / $tau) * sin(2 * $pi * $f * ($time - $t_edge))}
    }
}

# Piecewise-linear wave from corner points, with extra random points on every
# segment so the steps are uneven but interpolation stays exact
proc ::meastest::corners {points {seed 3}} {
    expr {srand($seed)}
    set times {}
    set values {}
    foreach {ta va} [lrange $points 0 end-2] {tb vb} [lrange $points 2 end] {
        if {$tb eq {}} {
            break
        }
        lappend times $ta
        lappend values $va
        set inner [lsort -real [lmap k {1 2 3} {expr {$ta + ($tb - $ta) * rand()}}]]
        foreach time $inner {
            if {$time > [lindex $times end] && $time < $tb} {
                lappend times $time
                lappend values [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
            }
        }
    }
    lappend times {*}[lrange $points end-1 end-1]
    lappend values {*}[lrange $points end end]
    return [list $times $values]
}

# Pulse train with rising edges centred on multiples of period and falling
# edges whose duty walks from 0.2 to 0.8, so falling crossings are not periodic
proc ::meastest::pulses {period count ramp} {
    set points [list [expr {-0.3 * $period}] -1.0]
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$k * $period}]
        set fall [expr {$rise + (0.2 + 0.6 * $k / ($count - 1)) * $period}]
        lappend points [expr {$rise - $ramp / 2}] -1.0 [expr {$rise + $ramp / 2}] 1.0
        lappend points [expr {$fall - $ramp / 2}] 1.0 [expr {$fall + $ramp / 2}] -1.0
    }
    lappend points [expr {($count - 0.1) * $period}] -1.0
    return [corners $points]
}

proc ::meastest::scratch {text} {
    set chan [file tempfile path gablo-meas.txt]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# Numbers within a tolerance. The expected result holds value and tolerance
# pairs, one pair for each number of the actual result.
proc ::meastest::near {expected actual} {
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
customMatch near ::meastest::near

# Reading

test read-1.1 {ngspice table gives one list per column} -body {
    set waves [gablo::meas::read_waves [file join $meastest::cases good.txt]]
    list [dict keys $waves] [dict get $waves time] [dict get $waves v(tn)]
} -result {{time v(tp) v(tn)} {0.0 2.5e-12 6e-12 1e-11} {0.8 0.788 0.775 -0.77}}

test read-1.2 {generated table reads back exactly} -setup {
    set times [meastest::grid 0 2e-9 1e-12 7e-12]
    set values [meastest::tone $times 0.3 8e9 0.2 0.9]
    set text " time v(tp)\n"
    foreach time $times value $values {
        append text [format " %.15e %.15e \n" $time $value]
    }
    set path [meastest::scratch $text]
} -body {
    set waves [gablo::meas::read_waves $path]
    set worst 0.0
    foreach value $values read [dict get $waves v(tp)] {
        set worst [expr {max($worst, abs($value - $read))}]
    }
    list [expr {[llength [dict get $waves time]] == [llength $times]}] [expr {$worst < 1e-14}]
} -cleanup {
    file delete $path
} -result {1 1}

test read-1.3 {integer fields read as decimal} -setup {
    set path [meastest::scratch "time v(a)\n0 010\n1 -08\n"]
} -body {
    dict get [gablo::meas::read_waves $path] v(a)
} -cleanup {
    file delete $path
} -result {10.0 -8.0}

test read-2.1 {missing file} -body {
    gablo::meas::read_waves [file join $meastest::cases absent.txt]
} -returnCodes error -match glob -result {*absent.txt*no such file*}

test read-2.2 {empty file} -body {
    gablo::meas::read_waves [file join $meastest::cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt*empty file*}

test read-2.3 {header without data} -body {
    gablo::meas::read_waves [file join $meastest::cases header_only.txt]
} -returnCodes error -match glob -result {*header_only.txt*0 data rows*line 1*}

test read-2.4 {a single data row} -body {
    gablo::meas::read_waves [file join $meastest::cases one_row.txt]
} -returnCodes error -match glob -result {*one_row.txt*1 data rows*}

test read-2.5 {last row cut short} -body {
    gablo::meas::read_waves [file join $meastest::cases cut_short.txt]
} -returnCodes error -match glob -result {*cut_short.txt line 5: 2 fields, the header has 3}

test read-2.6 {last row cut inside a number} -body {
    gablo::meas::read_waves [file join $meastest::cases no_line_end.txt]
} -returnCodes error -match glob -result {*no_line_end.txt line 4:*cut short}

test read-2.7 {garbled field} -body {
    gablo::meas::read_waves [file join $meastest::cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 3: v(tp) is not a number*}

test read-2.8 {nan field} -body {
    gablo::meas::read_waves [file join $meastest::cases nan.txt]
} -returnCodes error -match glob -result {*nan.txt line 3: v(tp) is not a number (nan)}

test read-2.9 {infinite field} -body {
    gablo::meas::read_waves [file join $meastest::cases inf.txt]
} -returnCodes error -match glob -result {*inf.txt line 3: v(tn) is not a number (-inf)}

test read-2.10 {time that does not increase} -body {
    gablo::meas::read_waves [file join $meastest::cases not_increasing.txt]
} -returnCodes error -match glob -result {*not_increasing.txt line 4: time*does not increase*}

test read-2.11 {numbers where the header belongs} -body {
    gablo::meas::read_waves [file join $meastest::cases no_header.txt]
} -returnCodes error -match glob -result {*no_header.txt line 1: expected column names*}

test read-2.12 {time that runs backwards} -setup {
    set path [meastest::scratch "time v(a)\n0 1\n2e-12 1\n1e-12 1\n"]
} -body {
    gablo::meas::read_waves $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 4: time 1e-12 does not increase*}

# Resampling

test resample-1.1 {linear wave on uneven steps is reproduced} -body {
    set times [meastest::grid 0 1e-9 5e-12 60e-12]
    set values [lmap time $times {expr {3e9 * $time + 1.0}}]
    gablo::meas::resample $times $values 0.2e-9 0.8e-9 4
} -match near -result {1.6 1e-12 2.2 1e-12 2.8 1e-12 3.4 1e-12}

test resample-1.2 {interpolation between two points} -body {
    gablo::meas::resample {0 1 3} {0 2 -2} 0.5 2.0 4
} -match near -result {1.0 1e-12 2.0 1e-12 1.0 1e-12 0.0 1e-12}

test resample-2.1 {window past the data} -body {
    gablo::meas::resample {0 1 3} {0 2 -2} 0.5 3.5 4
} -returnCodes error -match glob -result {*outside the data*}

test resample-2.2 {too few samples} -body {
    gablo::meas::resample {0 1 3} {0 2 -2} 0.5 2.5 1
} -returnCodes error -match glob -result {*at least 2*}

# Fourier coefficient

test dft-1.1 {amplitude and phase beside a DC offset and a second tone} -body {
    set times [meastest::grid 0 5.3e-9 1e-12 3e-12]
    set values [meastest::sum [meastest::tone $times 0.4 8e9 0.7 0.25] [meastest::tone $times 0.3 8.2e9 -1.1]]
    set result [gablo::meas::dft $times $values 8e9 5.3e-9 40]
    dict with result {
        list $amp $phase $re $im
    }
} -match near -result {0.4 0.002 0.7 0.005 0.30594 0.002 0.25769 0.002}

test dft-1.2 {second tone read at its own frequency} -body {
    set times [meastest::grid 0 5.3e-9 1e-12 3e-12]
    set values [meastest::sum [meastest::tone $times 0.4 8e9 0.7 0.25] [meastest::tone $times 0.3 8.2e9 -1.1]]
    set result [gablo::meas::dft $times $values 8.2e9 5.3e-9 41]
    list [dict get $result amp] [dict get $result phase]
} -match near -result {0.3 0.002 -1.1 0.005}

test dft-1.3 {tone that starts halfway through the record} -body {
    set times [meastest::grid 0 40e-9 5e-12 20e-12 11]
    set values [lmap time $times {
        expr {$time < 20e-9 ? 0.0 : 0.5 * sin(2 * $meastest::pi * 300e6 * $time)}
    }]
    set late [gablo::meas::dft $times $values 300e6 40e-9 6]
    set straddling [gablo::meas::dft $times $values 300e6 40e-9 9]
    list [dict get $late amp] [dict get $late phase] [dict get $straddling amp]
} -match near -result [list 0.5 0.002 [expr {-$meastest::pi / 2}] 0.005 [expr {0.5 * 6 / 9.0}] 0.002]

test dft-1.4 {window ending before the last point} -body {
    set times [meastest::grid 0 3e-9 1e-12 3e-12 5]
    set values [meastest::tone $times 1.2 8e9 1.3]
    set result [gablo::meas::dft $times $values 8e9 2.1e-9 10]
    list [dict get $result amp] [dict get $result phase]
} -match near -result {1.2 0.005 1.3 0.005}

test dft-1.5 {triangle wave, so harmonics would alias on a coarse grid} -body {
    set period 125e-12
    set points {}
    for {set k 0} {$k <= 40} {incr k} {
        lappend points [expr {$k * $period / 2}] [expr {$k % 2 ? -1.0 : 1.0}]
    }
    lassign [meastest::corners $points] times values
    set result [gablo::meas::dft $times $values 8e9 [expr {20 * $period}] 18]
    list [dict get $result amp] [dict get $result phase]
} -match near -result [list [expr {8 / $meastest::pi ** 2}] 0.001 0.0 0.002]

test dft-2.1 {less than one period} -body {
    set times [meastest::grid 0 0.1e-9 1e-12 3e-12]
    gablo::meas::dft $times [meastest::tone $times 1.0 8e9 0.0] 8e9 0.1e-9 1
} -returnCodes error -match glob -result {*1 periods*only*in the data*}

test dft-2.2 {more periods than the data hold} -body {
    set times [meastest::grid 0 1e-9 1e-12 3e-12]
    gablo::meas::dft $times [meastest::tone $times 1.0 8e9 0.0] 8e9 1e-9 9
} -returnCodes error -match glob -result {*9 periods*}

test dft-2.3 {period count is required} -body {
    set times [meastest::grid 0 1e-9 1e-12 3e-12]
    gablo::meas::dft $times [meastest::tone $times 1.0 8e9 0.0] 8e9 1e-9
} -returnCodes error -match glob -result {wrong # args*periods*}

test dft-2.4 {period count that is not a whole number} -body {
    set times [meastest::grid 0 1e-9 1e-12 3e-12]
    set values [meastest::tone $times 1.0 8e9 0.0]
    lmap periods {4.5 0 -3 four {}} {
        catch {gablo::meas::dft $times $values 8e9 1e-9 $periods} message
        string match {*period count must be a positive integer*} $message
    }
} -result {1 1 1 1 1}

test periods-1.1 {whole periods in a span} -body {
    list [gablo::meas::whole_periods 300.28e6 20e-9] [gablo::meas::whole_periods 8.3e9 20e-9] \
        [gablo::meas::whole_periods 300e6 20e-9] [gablo::meas::whole_periods 299.9e6 20e-9]
} -result {6 166 6 5}

test periods-2.1 {span shorter than one period} -body {
    gablo::meas::whole_periods 300e6 2e-9
} -returnCodes error -match glob -result {*no whole period*}

test periods-2.2 {garbled frequency} -body {
    gablo::meas::whole_periods 3oo 20e-9
} -returnCodes error -match glob -result {*f is not a finite number*}

# Frequency

test frequency-1.1 {sine with offset on uneven steps} -body {
    set times [meastest::grid 0 3e-9 2e-12 6e-12]
    set values [meastest::tone $times 0.5 8.013e9 0.4 0.4]
    expr {[gablo::meas::frequency $times $values] / 1e9}
} -match near -result {8.013 0.0005}

test frequency-1.2 {rising crossings of a pulse train with moving falling edges} -body {
    lassign [meastest::pulses 125e-12 10 10e-12] times values
    expr {[gablo::meas::frequency $times $values] / 1e9}
} -match near -result {8.0 1e-9}

test frequency-1.3 {window picks the second tone} -body {
    set times [meastest::grid 0 4e-9 2e-12 6e-12]
    set values [lmap time $times {
        expr {$time < 2e-9 ? sin(2 * $meastest::pi * 7.6e9 * $time) : sin(2 * $meastest::pi * 8.4e9 * $time)}
    }]
    list [expr {[gablo::meas::frequency $times $values 0.1e-9 1.9e-9] / 1e9}] \
        [expr {[gablo::meas::frequency $times $values 2.1e-9 3.9e-9] / 1e9}]
} -match near -result {7.6 0.001 8.4 0.001}

test frequency-2.1 {two crossings are not enough} -body {
    set times [meastest::grid 0 0.3e-9 2e-12 6e-12]
    gablo::meas::frequency $times [meastest::tone $times 1.0 8e9 0.0]
} -returnCodes error -match glob -result {*2 rising crossings*}

test crossings-1.1 {rising crossings of a pulse train, falling edges left out} -body {
    lassign [meastest::pulses 125e-12 6 10e-12] times values
    lmap time [gablo::meas::crossings $times $values 0.0] {format %.3f [expr {$time / 125e-12}]}
} -result {0.000 1.000 2.000 3.000 4.000 5.000}

test crossings-1.2 {a level above the pulse finds nothing} -body {
    lassign [meastest::pulses 125e-12 6 10e-12] times values
    gablo::meas::crossings $times $values 1.5
} -result {}

test crossings-2.1 {garbled level} -body {
    lassign [meastest::pulses 125e-12 6 10e-12] times values
    gablo::meas::crossings $times $values zero
} -returnCodes error -match glob -result {*level is not a finite number*}

# Drift between two windows

# Tone whose frequency moves linearly by slope Hz/s from f0 at t = 0
proc ::meastest::chirp {times amp f0 slope} {
    variable pi
    lmap time $times {expr {$amp * sin(2 * $pi * ($f0 * $time + 0.5 * $slope * $time * $time))}}
}

test steady-1.1 {steady tone passes and reads its frequency} -body {
    set times [meastest::grid 13e-9 22e-9 1e-12 3e-12]
    set result [gablo::meas::steady_frequency $times [meastest::tone $times 0.6 8.0123e9 0.3] 14e-9 18e-9 22e-9]
    list [expr {[dict get $result frequency] / 1e9}] [expr {[dict get $result drift] / 1e6}]
} -match near -result {8.0123 1e-5 0.0 0.01}

test steady-1.2 {slow drift inside the limit is measured, not hidden} -body {
    set times [meastest::grid 13e-9 22e-9 1e-12 3e-12]
    set result [gablo::meas::steady_frequency $times [meastest::chirp $times 0.6 8e9 1e14] 14e-9 18e-9 22e-9]
    list [expr {[dict get $result drift] / 1e6}] [expr {[dict get $result first] / 1e9}] [expr {[dict get $result last] / 1e9}]
} -match near -result {0.4 0.01 8.0016 1e-5 8.0020 1e-5}

test steady-2.1 {LO falling 0.35 MHz/ns fails} -body {
    set times [meastest::grid 13e-9 22e-9 1e-12 3e-12]
    gablo::meas::steady_frequency $times [meastest::chirp $times 0.6 8.01e9 -3.5e14] 14e-9 18e-9 22e-9
} -returnCodes error -match regexp -result {^steady_frequency: the LO moves by -1\.(39|40)\d MHz.*more than 1 MHz$}

test steady-2.2 {LO rising 0.35 MHz/ns fails} -body {
    set times [meastest::grid 13e-9 22e-9 1e-12 3e-12]
    gablo::meas::steady_frequency $times [meastest::chirp $times 0.6 7.99e9 3.5e14] 14e-9 18e-9 22e-9
} -returnCodes error -match regexp -result {^steady_frequency: the LO moves by \+1\.(39|40)\d MHz.*more than 1 MHz$}

test steady-2.3 {a tighter limit fails the slow drift} -body {
    set times [meastest::grid 13e-9 22e-9 1e-12 3e-12]
    gablo::meas::steady_frequency $times [meastest::chirp $times 0.6 8e9 1e14] 14e-9 18e-9 22e-9 0.2e6
} -returnCodes error -match regexp -result {moves by \+0\.(39|40)\d MHz.*more than 0.2 MHz$}

test steady-2.4 {windows out of order} -body {
    set times [meastest::grid 13e-9 22e-9 1e-12 3e-12]
    gablo::meas::steady_frequency $times [meastest::tone $times 0.6 8e9 0.0] 18e-9 14e-9 22e-9
} -returnCodes error -match glob -result {*not in order*}

test steady-2.5 {a flat line has no frequency} -body {
    set times [meastest::grid 13e-9 22e-9 1e-12 3e-12]
    gablo::meas::steady_frequency $times [lrepeat [llength $times] 0.0] 14e-9 18e-9 22e-9
} -returnCodes error -match glob -result {*0 rising crossings*}

# Frequency after a step

# Tone at f_old until t_step, then at f_new + delta * exp(-(t - t_step) / tau)
proc ::meastest::hop {times f_old t_step f_new delta tau} {
    variable pi
    lmap time $times {
        if {$time < $t_step} {
            set cycles [expr {$f_old * $time}]
        } else {
            set after [expr {$time - $t_step}]
            set cycles [expr {$f_old * $t_step + $f_new * $after + $delta * $tau * (1 - exp(-$after / $tau))}]
        }
        expr {0.5 * sin(2 * $pi * $cycles)}
    }
}

# Settling time of a one-ns trailing average of that frequency to 1 MHz
proc ::meastest::settled {delta tau span} {
    expr {$tau * log(abs($delta) * $tau * (exp($span / $tau) - 1) / ($span * 1e6))}
}

test track-1.1 {steady tone tracks flat} -body {
    set times [meastest::grid 0 6e-9 1e-12 3e-12]
    set track [gablo::meas::track $times [meastest::tone $times 0.5 7.5e9 0.2] 1e-9]
    set values [dict get $track f]
    list [expr {[tcl::mathfunc::min {*}$values] / 1e9}] [expr {[tcl::mathfunc::max {*}$values] / 1e9}] \
        [expr {[lindex [dict get $track t] 0] >= 1e-9}]
} -match near -result {7.5 1e-5 7.5 1e-5 1 0}

test track-2.1 {span shorter than two periods} -body {
    set times [meastest::grid 0 2e-9 1e-12 3e-12]
    gablo::meas::track $times [meastest::tone $times 0.5 8e9 0.0] 0.2e-9
} -returnCodes error -match glob -result {*no window*three rising crossings*}

test settle-1.1 {code step that lands 40 MHz high and relaxes down} -body {
    set times [meastest::grid 0 45e-9 1e-12 3e-12]
    set values [meastest::hop $times 7.2e9 10e-9 8.2e9 40e6 5e-9]
    set track [gablo::meas::track $times $values 1e-9]
    expr {[gablo::meas::settle_time [dict get $track t] [dict get $track f] 10e-9 8.2e9 1e6] * 1e9}
} -match near -result [list [expr {[meastest::settled 40e6 5e-9 1e-9] * 1e9}] 0.2]

test settle-1.2 {code step that lands 25 MHz low and relaxes up} -body {
    set times [meastest::grid 0 45e-9 1e-12 3e-12]
    set values [meastest::hop $times 8.2e9 10e-9 7.2e9 -25e6 3e-9]
    set track [gablo::meas::track $times $values 1e-9]
    expr {[gablo::meas::settle_time [dict get $track t] [dict get $track f] 10e-9 7.2e9 1e6] * 1e9}
} -match near -result [list [expr {[meastest::settled -25e6 3e-9 1e-9] * 1e9}] 0.2]

test settle-1.3 {a step that lands on its frequency takes one window} -body {
    set times [meastest::grid 0 20e-9 1e-12 3e-12]
    set values [meastest::hop $times 7.2e9 10e-9 8.2e9 0.0 1e-9]
    set track [gablo::meas::track $times $values 1e-9]
    expr {[gablo::meas::settle_time [dict get $track t] [dict get $track f] 10e-9 8.2e9 1e6] * 1e9}
} -match near -result {1.0 0.13}

test settle-2.1 {still 2 MHz away at the end} -body {
    set times [meastest::grid 0 30e-9 1e-12 3e-12]
    set values [meastest::hop $times 7.2e9 10e-9 8.2e9 40e6 50e-9]
    set track [gablo::meas::track $times $values 1e-9]
    gablo::meas::settle_time [dict get $track t] [dict get $track f] 10e-9 8.2e9 1e6
} -returnCodes error -match glob -result {*never settles*}

test settle-2.2 {no tracked point after the step} -body {
    gablo::meas::settle_time {1e-9 2e-9} {8e9 8e9} 5e-9 8e9 1e6
} -returnCodes error -match glob -result {*no tracked point after the step*}

test settle-2.3 {garbled frequency} -body {
    gablo::meas::settle_time {1e-9 2e-9 3e-9} {8e9 nan 8e9} 0.5e-9 8e9 1e6
} -returnCodes error -match glob -result {*not a finite number*}

test settle-2.4 {times and values of unequal length} -body {
    gablo::meas::settle_time {1e-9 2e-9 3e-9} {8e9 8e9} 0.5e-9 8e9 1e6
} -returnCodes error -match glob -result {*2 values against 3 times*}

# Envelope

test envelope-1.1 {peaks of unequal half-cycles, partial ends dropped} -body {
    set period 125e-12
    set times [lsort -real -unique [concat [meastest::grid [expr {0.1 * $period}] [expr {3.3 * $period}] 2e-12 5e-12] \
        [lmap k {0 1 2 3 4 5 6} {expr {(0.25 + 0.5 * $k) * $period}}]]]
    set values [lmap time $times {
        set s [expr {sin(2 * $meastest::pi * $time / $period)}]
        expr {$s > 0 ? $s : 0.5 * $s}
    }]
    set result [gablo::meas::envelope $times $values]
    list [lmap value [dict get $result env] {format %.6f $value}] \
        [lmap time [dict get $result t] {format %.3f [expr {$time / $period}]}]
} -result {{0.500000 1.000000 0.500000 1.000000 0.500000} {0.750 1.250 1.750 2.250 2.750}}

test envelope-1.2 {envelope follows a growing amplitude} -body {
    set times [meastest::grid 0 2.03e-9 1e-12 2e-12]
    set values [lmap time $times {expr {(0.1 + 0.2e9 * $time) * sin(2 * $meastest::pi * 8e9 * $time)}}]
    set result [gablo::meas::envelope $times $values]
    set worst 0.0
    foreach time [dict get $result t] value [dict get $result env] {
        set worst [expr {max($worst, abs($value - (0.1 + 0.2e9 * $time)))}]
    }
    list [llength [dict get $result env]] [expr {$worst < 0.003}]
} -result {31 1}

# Start-up

test startup-1.1 {growing then saturating oscillation} -body {
    set times [meastest::grid 0 30e-9 2e-12 5e-12]
    set values [meastest::growing $times 0.6 8e9 7e-9 0.5e-9]
    expr {[gablo::meas::startup $times $values 2e-9] * 1e9}
} -match near -result [list [expr {5.0 + 0.5 * log(9.0)}] 0.1]

test startup-1.2 {later edge gives a shorter time} -body {
    set times [meastest::grid 0 30e-9 2e-12 5e-12]
    set values [meastest::growing $times 0.6 8e9 7e-9 0.5e-9]
    expr {[gablo::meas::startup $times $values 3e-9] * 1e9}
} -match near -result [list [expr {4.0 + 0.5 * log(9.0)}] 0.1]

test startup-2.1 {ring that decays} -body {
    set times [meastest::grid 0 30e-9 2e-12 5e-12]
    gablo::meas::startup $times [meastest::ring $times 1.0 8e9 1e-9 20e-9] 1e-9
} -returnCodes error -match glob -result {*still decaying*}

test startup-2.2 {kicked tank that dies out} -body {
    set times [meastest::grid 0 30e-9 2e-12 5e-12]
    gablo::meas::startup $times [meastest::ring $times 1.0 8e9 1e-9 2e-9] 1e-9
} -returnCodes error -match glob -result {*dead oscillator*}

test startup-2.3 {envelope still growing in the last 10 ns} -body {
    set times [meastest::grid 0 30e-9 2e-12 5e-12]
    gablo::meas::startup $times [meastest::growing $times 0.6 8e9 24e-9 2e-9] 2e-9
} -returnCodes error -match glob -result {*still growing*}

test startup-2.4 {dead tank after a 1 mV kick} -body {
    set times [meastest::grid 0 30e-9 2e-12 5e-12]
    gablo::meas::startup $times [meastest::ring $times 1e-3 8e9 1e-9 50e-9] 1e-9
} -returnCodes error -match glob -result {*dead oscillator*not above the floor*}

test startup-2.5 {floor above the final amplitude} -body {
    set times [meastest::grid 0 30e-9 2e-12 5e-12]
    gablo::meas::startup $times [meastest::growing $times 0.6 8e9 7e-9 0.5e-9] 2e-9 5e-9 0.7
} -returnCodes error -match glob -result {*dead oscillator*}

test startup-2.6 {record too short for two windows} -body {
    set times [meastest::grid 0 10e-9 2e-12 5e-12]
    gablo::meas::startup $times [meastest::growing $times 0.6 8e9 3e-9 0.3e-9] 1e-9
} -returnCodes error -match glob -result {*two windows*}

# Start-up margin

# A sweep of a parallel tank, 0.4 nH with 1 pF (7.958 GHz), across which
# pairs of conductance g_pairs sit beside the losses g_loss. Both scale with
# frequency and take their given values at the resonance.
proc ::meastest::tank {low high count g_loss g_pairs {l 0.4e-9} {c 1e-12}} {
    variable pi
    set f0 [expr {1.0 / (2 * $pi * sqrt($l * $c))}]
    set f {}
    set g {}
    set b {}
    set gp {}
    for {set k 0} {$k < $count} {incr k} {
        set frequency [expr {$low + $k * ($high - $low) / ($count - 1)}]
        set w [expr {2 * $pi * $frequency}]
        set scale [expr {$frequency / $f0}]
        lappend f $frequency
        lappend g [expr {($g_loss + $g_pairs) * $scale}]
        lappend b [expr {$w * $c - 1.0 / ($w * $l)}]
        lappend gp [expr {$g_pairs * $scale}]
    }
    return [list $f $g $b $gp]
}

proc ::meastest::margin {result} {
    lmap name {frequency g_n g_l margin c} {dict get $result $name}
}

test margin-1.1 {pairs three times the losses} -body {
    meastest::margin [gablo::meas::startup_margin {*}[meastest::tank 7e9 9e9 41 2e-3 -6e-3]]
} -match near -result [list [expr {1.0 / (2 * $meastest::pi * 2e-11)}] 1e5 6e-3 1e-7 2e-3 1e-7 3.0 1e-3 1e-12 1e-14]

test margin-1.2 {pairs under the losses, the tank does not start} -body {
    dict get [gablo::meas::startup_margin {*}[meastest::tank 7e9 9e9 41 4e-3 -2e-3]] margin
} -match near -result {0.5 1e-3}

test margin-1.3 {a larger tank capacitance lowers the resonance} -body {
    meastest::margin [gablo::meas::startup_margin {*}[meastest::tank 4e9 7e9 61 2e-3 -5e-3 0.4e-9 2e-12]]
} -match near -result [list [expr {1.0 / (2 * $meastest::pi * sqrt(0.8e-21))}] 1e5 5e-3 1e-7 2e-3 1e-7 2.5 1e-3 2e-12 2e-14]

test margin-1.4 {pair current taken the wrong way round gives a negative margin} -body {
    lassign [meastest::tank 7e9 9e9 41 2e-3 -6e-3] f g b gp
    dict get [gablo::meas::startup_margin $f $g $b [lmap value $gp {expr {-$value}}]] margin
} -match near -result {-0.6 1e-3}

test margin-1.5 {lossy pairs beside small losses} -body {
    dict get [gablo::meas::startup_margin {*}[meastest::tank 7e9 9e9 41 1e-3 2e-3]] margin
} -match near -result {-2.0 1e-3}

# Complex values {re im}
proc ::meastest::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc ::meastest::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# The AC vectors of a tank of admittance y driven by 1 A out of p into n,
# with pairs of admittance y_pairs across it
proc ::meastest::driven {admittances} {
    set columns {{} {} {} {}}
    foreach {y y_pairs} $admittances {
        set vd [divide {-1.0 0.0} $y]
        set current [times [times {2.0 0.0} $y_pairs] $vd]
        foreach index {0 1 2 3} value [concat $vd $current] {
            lset columns $index [concat [lindex $columns $index] $value]
        }
    }
    return $columns
}

test admittance-1.1 {admittance and the pairs' part back from the AC vectors} -body {
    lassign [gablo::meas::tank_admittance {*}[meastest::driven {{-3e-3 0.01} {-5e-3 3e-3} {1e-3 -0.02} {-2e-3 -1e-3}}]] g b g_pairs
    concat $g $b $g_pairs
} -match near -result {-3e-3 1e-15 1e-3 1e-15 0.01 1e-15 -0.02 1e-15 -5e-3 1e-15 -2e-3 1e-15}

test admittance-2.1 {no voltage across the tank} -body {
    gablo::meas::tank_admittance {1.0 0.0} {0.5 0.0} {0.1 0.1} {0.1 0.1}
} -returnCodes error -match glob -result {*no voltage across the tank*}

test admittance-2.2 {a column cut short} -body {
    gablo::meas::tank_admittance {1.0 2.0} {0.5 0.1} {0.1 0.1} {0.1}
} -returnCodes error -match glob -result {*1 values of i_im against 2*}

test admittance-2.3 {a garbled value} -body {
    gablo::meas::tank_admittance {1.0 2.0} {0.5 0.1} {0.1 x} {0.1 0.2}
} -returnCodes error -match glob -result {*not a finite number*}

test margin-2.1 {sweep below the resonance} -body {
    gablo::meas::startup_margin {*}[meastest::tank 5e9 7e9 41 2e-3 -6e-3]
} -returnCodes error -match glob -result {*no resonance*}

test margin-2.2 {B falls through zero, a series resonance} -body {
    lassign [meastest::tank 7e9 9e9 41 2e-3 -6e-3] f g b gp
    gablo::meas::startup_margin $f $g [lmap value $b {expr {-$value}}] $gp
} -returnCodes error -match glob -result {*no resonance*}

test margin-2.3 {two resonances in the sweep} -body {
    lassign [meastest::tank 7e9 9e9 41 2e-3 -6e-3] f g b gp
    gablo::meas::startup_margin $f $g [concat [lrange $b 10 30] [lrange $b 10 29]] $gp
} -returnCodes error -match glob -result {*rises through zero 2 times*}

test margin-2.4 {gain from the rest of the tank as well} -body {
    lassign [meastest::tank 7e9 9e9 41 2e-3 -6e-3] f g b gp
    gablo::meas::startup_margin $f [lmap value $g {expr {$value - 3e-3}}] $b $gp
} -returnCodes error -match glob -result {*not a positive conductance*}

test margin-2.5 {a garbled value} -body {
    lassign [meastest::tank 7e9 9e9 41 2e-3 -6e-3] f g b gp
    gablo::meas::startup_margin $f [lreplace $g 20 20 nan] $b $gp
} -returnCodes error -match glob -result {*not a finite number*}

test margin-2.6 {a value missing} -body {
    lassign [meastest::tank 7e9 9e9 41 2e-3 -6e-3] f g b gp
    gablo::meas::startup_margin $f $g $b [lrange $gp 0 end-1]
} -returnCodes error -match glob -result {*40 values of g_pairs against 41 frequencies*}

test margin-2.7 {no sweep} -body {
    gablo::meas::startup_margin {} {} {} {}
} -returnCodes error -match glob -result {*empty list*}

test margin-2.8 {frequencies out of order} -body {
    lassign [meastest::tank 7e9 9e9 41 2e-3 -6e-3] f g b gp
    gablo::meas::startup_margin [lreplace $f 5 6 [lindex $f 6] [lindex $f 5]] $g $b $gp
} -returnCodes error -match glob -result {*must be positive and rise*}

# Extremes and worst values

test extremes-1.1 {maximum before minimum} -body {
    lassign [meastest::corners {0 0.0 1e-9 2.0 2e-9 -1.0 3e-9 1.5 4e-9 -3.0 5e-9 0.0}] times values
    set result [gablo::meas::extremes $times $values]
    list [dict get $result min] [dict get $result tmin] [dict get $result max] [dict get $result tmax]
} -match near -result {-3.0 1e-15 4e-9 1e-21 2.0 1e-15 1e-9 1e-21}

test extremes-1.2 {minimum before maximum} -body {
    lassign [meastest::corners {0 0.0 1e-9 -2.0 2e-9 1.0 3e-9 -1.5 4e-9 3.0 5e-9 0.0}] times values
    set result [gablo::meas::extremes $times $values]
    list [dict get $result min] [dict get $result tmin] [dict get $result max] [dict get $result tmax]
} -match near -result {-2.0 1e-15 1e-9 1e-21 3.0 1e-15 4e-9 1e-21}

test extremes-1.3 {window leaves out the larger peaks} -body {
    lassign [meastest::corners {0 0.0 1e-9 2.0 2e-9 -1.0 3e-9 1.5 4e-9 -3.0 5e-9 0.0}] times values
    set result [gablo::meas::extremes $times $values 1.5e-9 3.5e-9]
    list [dict get $result min] [dict get $result tmin] [dict get $result max] [dict get $result tmax]
} -match near -result {-1.0 1e-15 2e-9 1e-21 1.5 1e-15 3e-9 1e-21}

test extremes-1.4 {extreme at an interpolated window end} -body {
    lassign [meastest::corners {0 0.0 1e-9 2.0 2e-9 -1.0 3e-9 1.5 4e-9 -3.0 5e-9 0.0}] times values
    set result [gablo::meas::extremes $times $values 0.5e-9 1.8e-9]
    list [dict get $result min] [dict get $result tmin] [dict get $result max] [dict get $result tmax]
} -match near -result {-0.4 1e-12 1.8e-9 1e-21 2.0 1e-15 1e-9 1e-21}

test worst-1.1 {least value, either order} -body {
    list [gablo::meas::worst_min {0.31 0.29 0.35}] [gablo::meas::worst_min {0.35 0.29 0.31}] \
        [gablo::meas::worst_min {-2 5}] [gablo::meas::worst_min {5 -2}]
} -result {0.29 0.29 -2 -2}

test worst-1.2 {greatest value, either order} -body {
    list [gablo::meas::worst_max {1.38 1.41 1.2}] [gablo::meas::worst_max {1.2 1.41 1.38}] \
        [gablo::meas::worst_max {-7.9 -8.4}] [gablo::meas::worst_max {-8.4 -7.9}]
} -result {1.41 1.41 -7.9 -7.9}

test worst-2.1 {empty list} -body {
    gablo::meas::worst_max {}
} -returnCodes error -match glob -result {*empty list*}

test worst-2.2 {a value that is not a number} -body {
    gablo::meas::worst_min {0.4 fail 0.5}
} -returnCodes error -match glob -result {*not a finite number*}

# MOS terminal voltages

# Three devices over one period of a 1 GHz sine on a uniform grid:
#   a, an NMOS whose drain swings 0.2 .. 1.8 V under a 1.2 V gate (on)
#   b, an NMOS varactor whose gate swings 0 .. 2 V over 0.5 V ends
#   c, a PMOS from 1.6 V with its gate at 0.2 V (on)
#   d, an NMOS held off with 1.7 V on its drain
proc ::meastest::mos {} {
    variable pi
    set time {}
    for {set k 0} {$k <= 400} {incr k} {
        lappend time [expr {$k * 2.5e-12}]
    }
    set waves [dict create time $time]
    foreach {name values} [list \
            da [lmap t $time {expr {1.0 + 0.8 * sin(2 * $pi * 1e9 * $t)}}] \
            ga [lrepeat 401 1.2] sa [lrepeat 401 0.2] \
            gb [lmap t $time {expr {1.0 + sin(2 * $pi * 1e9 * $t)}}] tune [lrepeat 401 0.5] \
            dc [lmap t $time {expr {1.0 + 0.5 * sin(2 * $pi * 1e9 * $t)}}] gc [lrepeat 401 0.2] vdd [lrepeat 401 1.6] \
            dd [lrepeat 401 1.7] \
            vthn [lrepeat 401 0.4] vthb [lrepeat 401 0.5] vthp [lrepeat 401 -0.4]] {
        dict set waves $name $values
    }
    set devices [list \
        [dict create name a polarity n d da g ga s sa b 0 vth vthn] \
        [dict create name b polarity n d tune g gb s tune b 0 vth vthb] \
        [dict create name c polarity p d dc g gc s vdd b vdd vth vthp] \
        [dict create name d polarity n d dd g 0 s 0 b 0 vth vthn]]
    return [list $waves $devices]
}

proc ::meastest::stress {result} {
    lmap quantity {vgs vgd vgb vds vdb vsb oxide_on} {
        list $quantity [format %.4f [dict get $result $quantity value]] [dict get $result $quantity device]
    }
}

test stress-1.1 {worst voltages and their devices} -body {
    lassign [meastest::mos] waves devices
    meastest::stress [gablo::meas::lv_stress $waves $devices]
} -result {{vgs 1.5000 b} {vgd 1.7000 d} {vgb 2.0000 b} {vds 1.7000 d} {vdb 1.8000 a} {vsb 0.5000 b} {oxide_on 1.5000 b}}

test stress-1.2 {the same in the other order} -body {
    lassign [meastest::mos] waves devices
    meastest::stress [gablo::meas::lv_stress $waves [lreverse $devices]]
} -result {{vgs 1.5000 b} {vgd 1.7000 d} {vgb 2.0000 b} {vds 1.7000 d} {vdb 1.8000 a} {vsb 0.5000 b} {oxide_on 1.5000 b}}

test stress-1.3 {oxide voltage counts only while the channel is formed} -body {
    lassign [meastest::mos] waves devices
    set result [gablo::meas::lv_stress $waves [lrange $devices 2 3]]
    list [format %.4f [dict get $result oxide_on value]] [dict get $result oxide_on device] \
        [format %.4f [dict get $result vgd value]] [dict get $result vgd device]
} -result {1.4000 c 1.7000 d}

test stress-1.4 {a device that never conducts gives no oxide figure} -body {
    lassign [meastest::mos] waves devices
    dict get [gablo::meas::lv_stress $waves [lrange $devices 3 3]] oxide_on
} -result {value -1.0 device {} time {}}

test stress-1.5 {the time of the worst drain-bulk voltage} -body {
    lassign [meastest::mos] waves devices
    expr {[dict get [gablo::meas::lv_stress $waves [lrange $devices 0 0]] vdb time] * 1e9}
} -match near -result {0.25 1e-9}

test stress-1.6 {drain and source written the other way round} -body {
    lassign [meastest::mos] waves devices
    set swapped [lmap device $devices {dict replace $device d [dict get $device s] s [dict get $device d]}]
    meastest::stress [gablo::meas::lv_stress $waves $swapped]
} -result {{vgs 1.5000 b} {vgd 1.7000 d} {vgb 2.0000 b} {vds 1.7000 d} {vdb 1.8000 a} {vsb 0.5000 b} {oxide_on 1.5000 b}}

test stress-2.1 {a node with no vector} -body {
    lassign [meastest::mos] waves devices
    gablo::meas::lv_stress [dict remove $waves gb] $devices
} -returnCodes error -match glob -result {*no vector gb for the g of b}

test stress-2.2 {a device without its bulk} -body {
    lassign [meastest::mos] waves devices
    gablo::meas::lv_stress $waves [list [dict remove [lindex $devices 0] b]]
} -returnCodes error -match glob -result {*device a has no b}

test stress-2.3 {a polarity that is neither n nor p} -body {
    lassign [meastest::mos] waves devices
    gablo::meas::lv_stress $waves [list [dict replace [lindex $devices 0] polarity x]]
} -returnCodes error -match glob -result {*a has polarity x*}

test stress-2.4 {a vector cut short} -body {
    lassign [meastest::mos] waves devices
    dict set waves da [lrange [dict get $waves da] 0 end-1]
    gablo::meas::lv_stress $waves $devices
} -returnCodes error -match glob -result {*da has 400 values against 401 time points}

test stress-2.5 {a garbled value} -body {
    lassign [meastest::mos] waves devices
    dict set waves ga [lreplace [dict get $waves ga] 7 7 1.2.3]
    gablo::meas::lv_stress $waves $devices
} -returnCodes error -match glob -result *

test stress-2.6 {no devices} -body {
    lassign [meastest::mos] waves devices
    gablo::meas::lv_stress $waves {}
} -returnCodes error -match glob -result {*no devices}

test record-1.1 {largest value, either order} -body {
    set a {value 2.07 device m9 run {code 3}}
    set b {value 2.21 device m11 run {code 0}}
    set c {value -0.5 device m1 run {code 1}}
    list [dict get [gablo::meas::worst_record [list $a $b $c]] device] \
        [dict get [gablo::meas::worst_record [list $c $b $a]] device] \
        [dict get [gablo::meas::worst_record [list $c]] device]
} -result {m11 m11 m1}

test record-2.1 {empty list} -body {
    gablo::meas::worst_record {}
} -returnCodes error -match glob -result {*empty list}

test record-2.2 {a record without a value} -body {
    gablo::meas::worst_record {{value 1.0} {device m3}}
} -returnCodes error -match glob -result {*has no value*}

test record-2.3 {a value that is not a number} -body {
    gablo::meas::worst_record {{value 1.0} {value high}}
} -returnCodes error -match glob -result {*not a finite number*}

# Mean

test mean-1.1 {ramp on steps crowded at the start} -body {
    set times [lmap k [lsearch -all [lrepeat 201 x] x] {expr {1e-9 * ($k / 200.0) ** 3}}]
    set values [lmap time $times {expr {1e9 * $time}}]
    list [gablo::meas::mean $times $values 0 1e-9] [gablo::meas::mean $times $values 0.2e-9 0.7e-9]
} -match near -result {0.5 1e-12 0.45 1e-12}

test mean-1.2 {sine over whole periods leaves its offset} -body {
    set times [meastest::grid 0 2e-9 1e-12 3e-12]
    gablo::meas::mean $times [meastest::tone $times 0.8 8e9 0.3 0.65] 0.5e-9 1.5e-9
} -match near -result {0.65 0.0005}

test mean-2.1 {empty window} -body {
    gablo::meas::mean {0 1 2} {1 1 1} 1.5 1.5
} -returnCodes error -match glob -result {*empty window*}

# Input match

proc ::meastest::port {times f zre zim {lo 0.0}} {
    variable pi
    set modulus [expr {2e-3 * hypot($zre, $zim)}]
    set angle [expr {atan2($zim, $zre)}]
    set current [lmap time $times {
        expr {2e-3 * cos(2 * $pi * $f * $time + 0.3) + 1e-3 * $lo * cos(2 * $pi * 8e9 * $time)}
    }]
    set voltage [lmap time $times {
        expr {$modulus * cos(2 * $pi * $f * $time + 0.3 + $angle) + 0.05 * $lo * cos(2 * $pi * 8e9 * $time + 1.0)}
    }]
    return [list $voltage $current]
}

test s11-1.1 {50 + j30 ohm into 100 ohm with the LO beside it} -body {
    set times [meastest::grid 0 10.4e-9 1e-12 3e-12]
    lassign [meastest::port $times 8.3e9 50.0 30.0 1.0] voltage current
    set result [gablo::meas::s11 $times $voltage $current 8.3e9 10.4e-9 83 100]
    list [dict get $result db] [dict get $result zre] [dict get $result zim]
} -match near -result [list [expr {20 * log10(hypot(50, 30) / hypot(150, 30))}] 0.02 50.0 0.3 30.0 0.3]

test s11-1.2 {50 - j30 ohm gives the opposite reactance} -body {
    set times [meastest::grid 0 10.4e-9 1e-12 3e-12]
    lassign [meastest::port $times 8.3e9 50.0 -30.0 1.0] voltage current
    set result [gablo::meas::s11 $times $voltage $current 8.3e9 10.4e-9 83 100]
    list [dict get $result db] [dict get $result zre] [dict get $result zim]
} -match near -result [list [expr {20 * log10(hypot(50, 30) / hypot(150, 30))}] 0.02 50.0 0.3 -30.0 0.3]

test s11-1.3 {s11_db with a 50 ohm reference} -body {
    set times [meastest::grid 0 3e-9 1e-12 3e-12]
    lassign [meastest::port $times 7.8e9 50.0 30.0] voltage current
    gablo::meas::s11_db $times $voltage $current 7.8e9 3e-9 23 50
} -match near -result [list [expr {20 * log10(30 / hypot(100, 30))}] 0.02]

test s11-1.4 {current drawn out of the port shows as gain} -body {
    set times [meastest::grid 0 3e-9 1e-12 3e-12]
    lassign [meastest::port $times 7.8e9 50.0 30.0] voltage current
    set current [lmap value $current {expr {-$value}}]
    gablo::meas::s11_db $times $voltage $current 7.8e9 3e-9 23
} -match near -result [list [expr {20 * log10(hypot(150, 30) / hypot(50, 30))}] 0.02]

test s11-2.1 {no current} -body {
    set times [meastest::grid 0 3e-9 1e-12 3e-12]
    gablo::meas::s11_db $times [meastest::tone $times 0.1 7.8e9 0.0] [lrepeat [llength $times] 0.0] 7.8e9 3e-9 23
} -returnCodes error -match glob -result {*no current*}

# Levels

test dbm-1.1 {peak amplitude into a load} -body {
    list [gablo::meas::dbm 1.0 50] [gablo::meas::dbm 0.1 50] [gablo::meas::dbm 1.0 100]
} -match near -result [list 10.0 1e-9 -10.0 1e-9 [expr {10 * log10(5.0)}] 1e-9]

test dbm-2.1 {zero resistance} -body {
    gablo::meas::dbm 1.0 0
} -returnCodes error -match glob -result {*resistance must be positive*}

test dbm-2.2 {negative resistance} -body {
    gablo::meas::dbm 1.0 -50
} -returnCodes error -match glob -result {*resistance must be positive*}

test db20-1.1 {voltage ratio} -body {
    list [gablo::meas::db20 10] [gablo::meas::db20 0.5]
} -match near -result [list 20.0 1e-12 [expr {-20 * log10(2.0)}] 1e-12]

test db20-2.1 {zero ratio} -body {
    gablo::meas::db20 0
} -returnCodes error -match glob -result {*ratio must be positive*}

test db20-2.2 {negative ratio} -body {
    gablo::meas::db20 -3
} -returnCodes error -match glob -result {*ratio must be positive*}

cleanupTests
