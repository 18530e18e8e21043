# Measurements on ngspice wrdata tables for the Gablo testbenches

package require Tcl 8.6
package provide gablo::meas 1.0

namespace eval ::gablo::meas {
    namespace export read_waves resample whole_periods dft crossings frequency \
        steady_frequency track settle_time envelope startup startup_margin \
        tank_admittance extremes worst_min worst_max worst_record lv_stress s11 \
        s11_db dbm db20 mean

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Reading

proc ::gablo::meas::read_waves {path} {
    variable number

    if {![file isfile $path]} {
        error "read_waves: $path: no such file"
    }
    if {[catch {open $path r} chan]} {
        error "read_waves: $path: $chan"
    }
    try {
        set text [read $chan]
    } finally {
        close $chan
    }

    set names {}
    set table {}
    set rows 0
    set line 0
    set previous {}
    foreach row [split $text \n] {
        incr line
        if {[string is space $row]} {
            continue
        }

        # header
        if {[llength $names] == 0} {
            foreach name [regexp -all -inline {\S+} $row] {
                if {[regexp "^$number\$" $name]} {
                    error "read_waves: $path line $line: expected column names, found a number ($name)"
                }
                if {$name in $names} {
                    error "read_waves: $path line $line: column $name appears twice"
                }
                lappend names $name
            }
            set width [llength $names]
            set header $line
            set format "[join [lrepeat $width %g] { }] %s"
            continue
        }

        # data row, taken apart by fields only to name a fault
        if {[catch {llength $row} count]} {
            set count -1
        }
        set values [scan $row $format]
        set rest [lindex $values end]
        set values [lrange $values 0 end-1]
        # the sum of the row is finite only if every value is
        if {$count != $width || $rest ne {} || {} in $values
                || [catch {::tcl::mathop::+ {*}$values} total] || abs($total) > 1.7976931348623157e308} {
            Unreadable $path $line $row $names
        }
        lappend table $values
        set first [lindex $values 0]
        if {$previous ne {} && $first <= $previous} {
            error "read_waves: $path line $line: [lindex $names 0] $first does not increase (previous $previous)"
        }
        set previous $first
        incr rows
    }

    if {[llength $names] == 0} {
        error "read_waves: $path: empty file, no header line"
    }
    if {$rows < 2} {
        error "read_waves: $path: $rows data rows after the header on line $header, at least 2 are needed"
    }

    # ngspice ends every row with a newline, so a missing one means the write was cut off
    if {[string index $text end] ne "\n"} {
        error "read_waves: $path line $line: no line end after the last row, the file is cut short"
    }

    set waves [dict create]
    set index 0
    foreach name $names {
        dict set waves $name [lmap row $table {lindex $row $index}]
        incr index
    }
    return $waves
}

proc ::gablo::meas::Unreadable {path line row names} {
    variable number
    set fields [regexp -all -inline {\S+} $row]
    if {[llength $fields] != [llength $names]} {
        error "read_waves: $path line $line: [llength $fields] fields, the header has [llength $names]"
    }
    foreach field $fields name $names {
        if {![regexp "^$number\$" $field]} {
            error "read_waves: $path line $line: $name is not a number ($field)"
        }
        if {[string match -nocase *inf* [scan $field %g]]} {
            error "read_waves: $path line $line: $name is out of range ($field)"
        }
    }
    error "read_waves: $path line $line: unreadable row ($row)"
}

# Argument checks

proc ::gablo::meas::CheckWave {caller t v} {
    set count [llength $t]
    if {$count < 2} {
        error "$caller: $count time points, at least 2 are needed"
    }
    if {[llength $v] != $count} {
        error "$caller: [llength $v] values against $count time points"
    }
}

proc ::gablo::meas::CheckNumber {caller name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1.7976931348623157e308} {
        error "$caller: $name is not a finite number ($value)"
    }
}

# Index of the last time point at or before x, kept inside 0 .. count-2
proc ::gablo::meas::Locate {t x} {
    set low 0
    set high [expr {[llength $t] - 2}]
    if {$x >= [lindex $t $high]} {
        return $high
    }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $t $middle] <= $x} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc ::gablo::meas::At {t v x} {
    set i [Locate $t $x]
    set ta [lindex $t $i]
    set tb [lindex $t $i+1]
    set va [lindex $v $i]
    set vb [lindex $v $i+1]
    return [expr {$va + ($vb - $va) * ($x - $ta) / ($tb - $ta)}]
}

# Window bounds, defaulting to the whole record. A bound that misses the
# record by a rounding error (under a millionth of the end step) is pulled in.
proc ::gablo::meas::Bounds {caller t t0 t1} {
    set first [lindex $t 0]
    set last [lindex $t end]
    if {$t0 eq {}} {
        set t0 $first
    }
    if {$t1 eq {}} {
        set t1 $last
    }
    CheckNumber $caller t0 $t0
    CheckNumber $caller t1 $t1
    set slack0 [expr {1e-6 * ([lindex $t 1] - $first)}]
    set slack1 [expr {1e-6 * ($last - [lindex $t end-1])}]
    if {$t0 < $first - $slack0 || $t1 > $last + $slack1} {
        error "$caller: window $t0 .. $t1 s is outside the data ($first .. $last s)"
    }
    if {$t1 <= $t0} {
        error "$caller: empty window $t0 .. $t1 s"
    }
    return [list [expr {max($t0, $first)}] [expr {min($t1, $last)}]]
}

# Data points strictly inside the window, plus interpolated end points
proc ::gablo::meas::Window {t v t0 t1} {
    set i0 [Locate $t $t0]
    set i1 [Locate $t $t1]
    set tw [list $t0]
    set vw [list [At $t $v $t0]]
    for {set i [expr {$i0 + 1}]} {$i <= $i1 + 1} {incr i} {
        set ti [lindex $t $i]
        if {$ti > $t0 && $ti < $t1} {
            lappend tw $ti
            lappend vw [lindex $v $i]
        }
    }
    lappend tw $t1
    lappend vw [At $t $v $t1]
    return [list $tw $vw]
}

# Resampling

proc ::gablo::meas::resample {t v t0 t1 n} {
    CheckWave resample $t $v
    if {![string is entier -strict $n] || $n < 2} {
        error "resample: sample count must be an integer of at least 2 ($n)"
    }
    lassign [Bounds resample $t $t0 $t1] t0 t1

    set step [expr {($t1 - $t0) / ($n - 1)}]
    set last [expr {[llength $t] - 2}]
    set i [Locate $t $t0]
    set ta [lindex $t $i]
    set tb [lindex $t $i+1]
    set va [lindex $v $i]
    set vb [lindex $v $i+1]
    set samples {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$k == $n - 1 ? $t1 : $t0 + $k * $step}]
        while {$x > $tb && $i < $last} {
            incr i
            set ta $tb
            set va $vb
            set tb [lindex $t $i+1]
            set vb [lindex $v $i+1]
        }
        lappend samples [expr {$va + ($vb - $va) * ($x - $ta) / ($tb - $ta)}]
    }
    return $samples
}

# Fourier coefficient over whole periods

# Whole periods of f in a span, for a window that must stay inside it
proc ::gablo::meas::whole_periods {f span} {
    CheckNumber whole_periods f $f
    CheckNumber whole_periods span $span
    if {$f <= 0 || $span <= 0} {
        error "whole_periods: frequency and span must be positive ($f Hz, $span s)"
    }
    set count [expr {int(floor($f * $span + 1e-9))}]
    if {$count < 1} {
        error "whole_periods: no whole period of $f Hz in $span s"
    }
    return $count
}

# The window is the given number of periods back from t_end, never the whole
# record, so that a start-up transient can not leak into a steady figure.
proc ::gablo::meas::dft {t v f t_end periods} {
    CheckWave dft $t $v
    CheckNumber dft f $f
    CheckNumber dft t_end $t_end
    if {$f <= 0} {
        error "dft: frequency must be positive ($f)"
    }
    set first [lindex $t 0]
    set last [lindex $t end]
    if {$t_end > $last + 1e-6 * ($last - [lindex $t end-1]) || $t_end <= $first} {
        error "dft: t_end $t_end s is outside the data ($first .. $last s)"
    }
    if {![string is entier -strict $periods] || $periods < 1} {
        error "dft: period count must be a positive integer ($periods)"
    }
    set available [expr {($t_end - $first) * $f}]
    if {$periods > $available + 1e-9} {
        error "dft: $periods periods of $f Hz before $t_end s requested, only [format %.3g $available] in the data"
    }
    set t0 [expr {$t_end - $periods / double($f)}]

    # grid at least 64 points a period and no coarser than the data
    set inside [expr {[Locate $t $t_end] - [Locate $t $t0] + 1}]
    set count [expr {max(64 * $periods, $inside)}]
    set samples [resample $t $v $t0 $t_end [expr {$count + 1}]]

    # trapezoid sum, so both end samples carry half weight
    set pi2 [expr {2.0 * acos(-1.0)}]
    set start [expr {$pi2 * fmod($f * $t0, 1.0)}]
    set step [expr {$pi2 * $periods / double($count)}]
    set re 0.0
    set im 0.0
    set k 0
    foreach sample $samples {
        set angle [expr {$start + $k * $step}]
        set weight [expr {($k == 0 || $k == $count) ? 0.5 : 1.0}]
        set re [expr {$re + $weight * $sample * cos($angle)}]
        set im [expr {$im - $weight * $sample * sin($angle)}]
        incr k
    }
    set re [expr {2.0 * $re / $count}]
    set im [expr {2.0 * $im / $count}]
    return [dict create amp [expr {hypot($re, $im)}] phase [expr {atan2($im, $re)}] re $re im $im]
}

# Mean and extremes

proc ::gablo::meas::mean {t v t0 t1} {
    CheckWave mean $t $v
    lassign [Bounds mean $t $t0 $t1] t0 t1
    lassign [Window $t $v $t0 $t1] tw vw

    set area 0.0
    set ta [lindex $tw 0]
    set va [lindex $vw 0]
    foreach tb [lrange $tw 1 end] vb [lrange $vw 1 end] {
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
        set ta $tb
        set va $vb
    }
    return [expr {$area / ($t1 - $t0)}]
}

proc ::gablo::meas::extremes {t v {t0 {}} {t1 {}}} {
    CheckWave extremes $t $v
    lassign [Bounds extremes $t $t0 $t1] t0 t1
    lassign [Window $t $v $t0 $t1] tw vw

    set low [lindex $vw 0]
    set high $low
    set tlow [lindex $tw 0]
    set thigh $tlow
    foreach ti $tw vi $vw {
        if {$vi < $low} {
            set low $vi
            set tlow $ti
        }
        if {$vi > $high} {
            set high $vi
            set thigh $ti
        }
    }
    return [dict create min $low tmin $tlow max $high tmax $thigh]
}

proc ::gablo::meas::CheckList {caller values} {
    if {[llength $values] == 0} {
        error "$caller: empty list"
    }
    foreach value $values {
        CheckNumber $caller value $value
    }
}

proc ::gablo::meas::worst_min {values} {
    CheckList worst_min $values
    return [tcl::mathfunc::min {*}$values]
}

proc ::gablo::meas::worst_max {values} {
    CheckList worst_max $values
    return [tcl::mathfunc::max {*}$values]
}

# Oscillation frequency

# Rising crossings of a level, interpolated between time points
proc ::gablo::meas::crossings {t v level {t0 {}} {t1 {}}} {
    CheckWave crossings $t $v
    CheckNumber crossings level $level
    lassign [Bounds crossings $t $t0 $t1] t0 t1
    lassign [Window $t $v $t0 $t1] tw vw

    set found {}
    set ta [lindex $tw 0]
    set ua [expr {[lindex $vw 0] - $level}]
    foreach tb [lrange $tw 1 end] vb [lrange $vw 1 end] {
        set ub [expr {$vb - $level}]
        if {$ua < 0 && $ub >= 0} {
            lappend found [expr {$ta + ($tb - $ta) * $ua / ($ua - $ub)}]
        }
        set ta $tb
        set ua $ub
    }
    return $found
}

proc ::gablo::meas::frequency {t v {t0 {}} {t1 {}}} {
    CheckWave frequency $t $v
    lassign [Bounds frequency $t $t0 $t1] t0 t1
    set found [crossings $t $v [mean $t $v $t0 $t1] $t0 $t1]
    set count [llength $found]
    if {$count < 3} {
        error "frequency: $count rising crossings in $t0 .. $t1 s, at least 3 are needed"
    }
    return [expr {($count - 1) / ([lindex $found end] - [lindex $found 0])}]
}

# Frequency in two windows that follow each other, t0 .. t1 and t1 .. t2. A
# run whose frequency moves by more than the limit between them has not
# settled, and its figures are not used.
proc ::gablo::meas::steady_frequency {t v t0 t1 t2 {limit 1e6}} {
    foreach name {t0 t1 t2 limit} {
        CheckNumber steady_frequency $name [set $name]
    }
    if {$t1 <= $t0 || $t2 <= $t1} {
        error "steady_frequency: windows $t0 .. $t1 .. $t2 s are not in order"
    }
    set first [frequency $t $v $t0 $t1]
    set last [frequency $t $v $t1 $t2]
    set whole [frequency $t $v $t0 $t2]
    set drift [expr {$last - $first}]
    if {abs($drift) > $limit} {
        error [format "steady_frequency: the LO moves by %+.3f MHz from %.5f GHz over %.1f .. %.1f ns to %.5f GHz over %.1f .. %.1f ns, more than %.3g MHz" \
            [expr {$drift / 1e6}] [expr {$first / 1e9}] [expr {$t0 * 1e9}] [expr {$t1 * 1e9}] \
            [expr {$last / 1e9}] [expr {$t1 * 1e9}] [expr {$t2 * 1e9}] [expr {$limit / 1e6}]]
    }
    return [dict create frequency $whole first $first last $last drift $drift]
}

# Frequency over a sliding window that ends at each rising crossing of the
# level: count over span, taken from the crossings at most span apart
proc ::gablo::meas::track {t v span {level 0.0}} {
    CheckNumber track span $span
    if {$span <= 0} {
        error "track: span must be positive ($span)"
    }
    set found [crossings $t $v $level]
    set times {}
    set values {}
    set first 0
    set index 0
    foreach now $found {
        while {$now - [lindex $found $first] > $span * (1 + 1e-9)} {
            incr first
        }
        if {$index - $first >= 2 && $now - [lindex $t 0] >= $span} {
            lappend times $now
            lappend values [expr {($index - $first) / ($now - [lindex $found $first])}]
        }
        incr index
    }
    if {[llength $times] == 0} {
        error "track: no window of [format %.3g $span] s holds three rising crossings"
    }
    return [dict create t $times f $values]
}

# Time from t_step until a tracked frequency comes within the tolerance of
# the target and stays there to the end of the track
proc ::gablo::meas::settle_time {times values t_step target tolerance} {
    foreach name {t_step target tolerance} {
        CheckNumber settle_time $name [set $name]
    }
    if {$tolerance <= 0} {
        error "settle_time: tolerance must be positive ($tolerance)"
    }
    if {[llength $times] != [llength $values]} {
        error "settle_time: [llength $values] values against [llength $times] times"
    }
    set after 0
    set entered {}
    foreach time $times value $values {
        CheckNumber settle_time value $value
        if {$time <= $t_step} {
            continue
        }
        incr after
        if {abs($value - $target) > $tolerance} {
            set entered {}
        } elseif {$entered eq {}} {
            set entered $time
        }
    }
    if {$after == 0} {
        error "settle_time: no tracked point after the step at $t_step s"
    }
    if {$entered eq {}} {
        set last [lindex $values end]
        error [format "settle_time: never settles, %.5f GHz at the end against %.5f GHz (tolerance %.3g MHz)" \
            [expr {$last / 1e9}] [expr {$target / 1e9}] [expr {$tolerance / 1e6}]]
    }
    return [expr {$entered - $t_step}]
}

# Envelope, one point per complete half-cycle

proc ::gablo::meas::envelope {t v} {
    CheckWave envelope $t $v

    set times {}
    set values {}
    set started 0
    set positive [expr {[lindex $v 0] >= 0}]
    set peak 0.0
    set tpeak [lindex $t 0]
    foreach ti $t vi $v {
        set sign [expr {$vi >= 0}]
        if {$sign != $positive} {
            # the half-cycle before the first crossing is partial
            if {$started} {
                lappend times $tpeak
                lappend values $peak
            }
            set started 1
            set positive $sign
            set peak -1.0
        }
        if {abs($vi) > $peak} {
            set peak [expr {abs($vi)}]
            set tpeak $ti
        }
    }
    return [dict create t $times env $values]
}

# Start-up time

proc ::gablo::meas::startup {t v t_edge {window 5e-9} {floor 0.2} {flat 0.02}} {
    CheckWave startup $t $v
    foreach name {t_edge window floor flat} {
        CheckNumber startup $name [set $name]
    }
    if {$window <= 0} {
        error "startup: window must be positive ($window)"
    }
    set last [lindex $t end]
    if {$last - $t_edge < 2 * $window} {
        error "startup: [format %.3g [expr {($last - $t_edge) * 1e9}]] ns of data after the edge, two windows ([format %.3g [expr {2e9 * $window}]] ns) are needed"
    }

    set envelope [envelope $t $v]
    set times [dict get $envelope t]
    set values [dict get $envelope env]

    # final and previous window means
    set final {}
    set before {}
    foreach te $times ve $values {
        if {$te > $last - $window} {
            lappend final $ve
        } elseif {$te > $last - 2 * $window} {
            lappend before $ve
        }
    }
    if {[llength $final] == 0 || [llength $before] == 0} {
        error "startup: dead oscillator, no oscillation in the last two windows"
    }
    set final [expr {[tcl::mathop::+ {*}$final] / double([llength $final])}]
    set before [expr {[tcl::mathop::+ {*}$before] / double([llength $before])}]

    if {$final <= $floor} {
        error "startup: dead oscillator, final envelope [format %.3g $final] V is not above the floor of $floor V"
    }
    set change [expr {($final - $before) / $final}]
    if {abs($change) > $flat} {
        set trend [expr {$change > 0 ? "growing" : "decaying"}]
        error "startup: envelope still $trend, [format %.4g $final] V in the last window against [format %.4g $before] V in the one before ([format %+.1f [expr {100 * $change}]] %, limit [format %.1f [expr {100 * $flat}]] %)"
    }

    # first crossing of 90 %, interpolated between half-cycle peaks
    set level [expr {0.9 * $final}]
    set tp {}
    set vp {}
    foreach te $times ve $values {
        if {$te < $t_edge} {
            continue
        }
        if {$ve >= $level} {
            if {$tp eq {}} {
                return [expr {$te - $t_edge}]
            }
            return [expr {$tp + ($te - $tp) * ($level - $vp) / ($ve - $vp) - $t_edge}]
        }
        set tp $te
        set vp $ve
    }
    error "startup: envelope never reaches 90 % of [format %.3g $final] V"
}

# Start-up margin

# Admittance across a tank from an AC sweep that draws 1 A out of its p end
# into its n end, so Y = G + jB = -1 / vd with vd = v(p) - v(n). The pairs'
# part of G is Re(i / 2 vd), where i is the current into the pairs at p less
# that at n. Returns the lists of G, B and the pairs' conductance.
proc ::gablo::meas::tank_admittance {vd_re vd_im i_re i_im} {
    foreach name {vd_re vd_im i_re i_im} {
        CheckList tank_admittance [set $name]
    }
    foreach name {vd_im i_re i_im} {
        if {[llength [set $name]] != [llength $vd_re]} {
            error "tank_admittance: [llength [set $name]] values of $name against [llength $vd_re] of vd_re"
        }
    }
    set g {}
    set b {}
    set g_pairs {}
    foreach vr $vd_re vi $vd_im ir $i_re ii $i_im {
        set norm [expr {$vr * $vr + $vi * $vi}]
        if {$norm == 0} {
            error "tank_admittance: no voltage across the tank"
        }
        lappend g [expr {-$vr / $norm}]
        lappend b [expr {$vi / $norm}]
        lappend g_pairs [expr {0.5 * ($ir * $vr + $ii * $vi) / $norm}]
    }
    return [list $g $b $g_pairs]
}

# Margin of an LC oscillator from a small-signal sweep across its tank: the
# admittance Y = G + jB and the active pairs' own part of its conductance,
# each against frequency. At the resonance, where B rises through zero, the
# pairs' negative conductance G_N = -g_pairs is set against every other loss,
# G_L = G + G_N. B's slope there gives the tank capacitance (dB/dw = 2C).
proc ::gablo::meas::startup_margin {f g b g_pairs} {
    foreach name {f g b g_pairs} {
        CheckList startup_margin [set $name]
    }
    set count [llength $f]
    foreach name {g b g_pairs} {
        if {[llength [set $name]] != $count} {
            error "startup_margin: [llength [set $name]] values of $name against $count frequencies"
        }
    }
    if {$count < 2} {
        error "startup_margin: $count frequency, at least 2 are needed"
    }
    foreach fa [lrange $f 0 end-1] fb [lrange $f 1 end] {
        if {$fa <= 0 || $fb <= $fa} {
            error "startup_margin: frequencies must be positive and rise ($fa, $fb)"
        }
    }

    # rising crossings of B
    set found {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set ba [lindex $b $k]
        set bb [lindex $b $k+1]
        if {$ba < 0 && $bb >= 0} {
            lappend found [list $k [expr {$ba / ($ba - $bb)}]]
        }
    }
    if {[llength $found] == 0} {
        error [format "startup_margin: no resonance, B does not rise through zero from %.6g to %.6g Hz" \
            [lindex $f 0] [lindex $f end]]
    }
    if {[llength $found] > 1} {
        set where [lmap crossing $found {
            lassign $crossing k x
            format %.6g [expr {[lindex $f $k] + $x * ([lindex $f $k+1] - [lindex $f $k])}]
        }]
        error "startup_margin: B rises through zero [llength $found] times, at [join $where {, }] Hz"
    }

    lassign [lindex $found 0] k x
    set at {}
    foreach name {f g g_pairs} {
        set values [set $name]
        dict set at $name [expr {[lindex $values $k] + $x * ([lindex $values $k+1] - [lindex $values $k])}]
    }
    set slope [expr {([lindex $b $k+1] - [lindex $b $k]) / (2.0 * acos(-1.0) * ([lindex $f $k+1] - [lindex $f $k]))}]
    set g_n [expr {-[dict get $at g_pairs]}]
    set g_l [expr {[dict get $at g] + $g_n}]

    # Where the pairs give no gain the margin is negative whatever the rest
    # does, so a pair current taken the wrong way round can not pass.
    if {$g_l == 0 || ($g_l < 0 && $g_n > 0)} {
        error [format "startup_margin: the losses besides the pairs come to %.4g S at %.6g Hz, not a positive conductance" \
            $g_l [dict get $at f]]
    }
    return [dict create frequency [dict get $at f] g [dict get $at g] g_n $g_n g_l $g_l \
        margin [expr {$g_n / abs($g_l)}] c [expr {$slope / 2.0}]]
}

# MOS terminal voltages

# Worst terminal voltages of MOS devices over a run. Each device is a dict of
# name, polarity (n or p), its d, g, s and b nodes and the vector of its
# threshold voltage; waves holds a vector for every node but ground (0).
# Returns, for vgs, vgd, vgb, vds, vdb and vsb, the largest magnitude with
# its device and time, and for oxide_on the largest gate voltage to either
# end of the channel while the channel is formed. The device is symmetric and
# extraction writes its fingers either way round, so the ends of the channel
# are named by their potential at each instant: the drain is the higher end
# of an NMOS and the lower end of a PMOS. We take the channel as
# formed while the gate is past the threshold from the end that acts as the
# source (the lower end for an NMOS, the higher for a PMOS), with the model's
# own threshold at that instant, so body effect is included.
proc ::gablo::meas::lv_stress {waves devices} {
    if {![dict exists $waves time]} {
        error "lv_stress: no time vector"
    }
    set time [dict get $waves time]
    set count [llength $time]
    if {$count < 2} {
        error "lv_stress: $count time points, at least 2 are needed"
    }
    if {[llength $devices] == 0} {
        error "lv_stress: no devices"
    }
    set result {}
    foreach quantity {vgs vgd vgb vds vdb vsb oxide_on} {
        dict set result $quantity [dict create value -1.0 device {} time {}]
    }

    foreach device $devices {
        foreach key {name polarity d g s b vth} {
            if {![dict exists $device $key]} {
                error "lv_stress: device [expr {[dict exists $device name] ? [dict get $device name] : $device}] has no $key"
            }
        }
        set name [dict get $device name]
        set polarity [dict get $device polarity]
        if {$polarity ni {n p}} {
            error "lv_stress: $name has polarity $polarity, not n or p"
        }
        set vectors {}
        foreach terminal {d g s b vth} {
            set node [dict get $device $terminal]
            if {$node eq "0" && $terminal ne "vth"} {
                dict set vectors $terminal [lrepeat $count 0.0]
            } elseif {![dict exists $waves $node]} {
                error "lv_stress: no vector $node for the $terminal of $name"
            } else {
                set vector [dict get $waves $node]
                if {[llength $vector] != $count} {
                    error "lv_stress: $node has [llength $vector] values against $count time points"
                }
                dict set vectors $terminal $vector
            }
        }

        # scalars, not dicts, in the inner loop: it runs over every time point
        foreach quantity {vgs vgd vgb vds vdb vsb oxide_on} {
            set worst($quantity) -1.0
            set when($quantity) {}
        }
        dict with vectors {
            foreach now $time vd $d vg $g vs $s vb $b threshold $vth {
                if {($vd < $vs) == ($polarity eq "n")} {
                    lassign [list $vs $vd] vd vs
                }
                if {abs($vg - $vs) > $worst(vgs)} {
                    set worst(vgs) [expr {abs($vg - $vs)}]
                    set when(vgs) $now
                }
                if {abs($vg - $vd) > $worst(vgd)} {
                    set worst(vgd) [expr {abs($vg - $vd)}]
                    set when(vgd) $now
                }
                if {abs($vg - $vb) > $worst(vgb)} {
                    set worst(vgb) [expr {abs($vg - $vb)}]
                    set when(vgb) $now
                }
                if {abs($vd - $vs) > $worst(vds)} {
                    set worst(vds) [expr {abs($vd - $vs)}]
                    set when(vds) $now
                }
                if {abs($vd - $vb) > $worst(vdb)} {
                    set worst(vdb) [expr {abs($vd - $vb)}]
                    set when(vdb) $now
                }
                if {abs($vs - $vb) > $worst(vsb)} {
                    set worst(vsb) [expr {abs($vs - $vb)}]
                    set when(vsb) $now
                }
                if {$polarity eq "n"} {
                    set drive [expr {$vg - min($vd, $vs)}]
                } else {
                    set drive [expr {max($vd, $vs) - $vg}]
                }
                if {$drive > abs($threshold) && max(abs($vg - $vd), abs($vg - $vs)) > $worst(oxide_on)} {
                    set worst(oxide_on) [expr {max(abs($vg - $vd), abs($vg - $vs))}]
                    set when(oxide_on) $now
                }
            }
        }
        foreach quantity {vgs vgd vgb vds vdb vsb oxide_on} {
            set value $worst($quantity)
            if {$when($quantity) eq {}} {
                continue
            }
            CheckNumber lv_stress "$quantity of $name" $value
            if {$value > [dict get $result $quantity value]} {
                dict set result $quantity [dict create value $value device $name time $when($quantity)]
            }
        }
        unset worst when
    }
    return $result
}

# The record with the largest value from a list of dicts that hold one
proc ::gablo::meas::worst_record {records} {
    if {[llength $records] == 0} {
        error "worst_record: empty list"
    }
    set best {}
    foreach record $records {
        if {![dict exists $record value]} {
            error "worst_record: a record has no value ($record)"
        }
        CheckNumber worst_record value [dict get $record value]
        if {$best eq {} || [dict get $record value] > [dict get $best value]} {
            set best $record
        }
    }
    return $best
}

# Input match

proc ::gablo::meas::s11 {t vdiff idiff f t_end periods {z0 100}} {
    CheckNumber s11 z0 $z0
    if {$z0 <= 0} {
        error "s11: reference impedance must be positive ($z0)"
    }
    set voltage [dft $t $vdiff $f $t_end $periods]
    set current [dft $t $idiff $f $t_end $periods]

    set vr [dict get $voltage re]
    set vi [dict get $voltage im]
    set ir [dict get $current re]
    set ii [dict get $current im]
    set norm [expr {$ir * $ir + $ii * $ii}]
    if {$norm == 0} {
        error "s11: no current at $f Hz"
    }
    set zre [expr {($vr * $ir + $vi * $ii) / $norm}]
    set zim [expr {($vi * $ir - $vr * $ii) / $norm}]

    # A perfect match is floored at -300 dB to keep the result a number.
    set gamma [expr {hypot($zre - $z0, $zim) / hypot($zre + $z0, $zim)}]
    set db [expr {20.0 * log10(max($gamma, 1e-15))}]
    return [dict create db $db zre $zre zim $zim]
}

proc ::gablo::meas::s11_db {t vdiff idiff f t_end periods {z0 100}} {
    return [dict get [s11 $t $vdiff $idiff $f $t_end $periods $z0] db]
}

# Levels

proc ::gablo::meas::dbm {amp r} {
    CheckNumber dbm amp $amp
    CheckNumber dbm r $r
    if {$r <= 0} {
        error "dbm: resistance must be positive ($r)"
    }
    if {$amp <= 0} {
        error "dbm: amplitude must be positive ($amp)"
    }
    return [expr {10.0 * log10($amp * $amp / (2.0 * $r) / 1e-3)}]
}

proc ::gablo::meas::db20 {ratio} {
    CheckNumber db20 ratio $ratio
    if {$ratio <= 0} {
        error "db20: ratio must be positive ($ratio)"
    }
    return [expr {20.0 * log10($ratio)}]
}
