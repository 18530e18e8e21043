# Tests of gablo::model: the corner library and the block factors

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::model

namespace eval ::modeltest {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable pi [expr {acos(-1.0)}]
}

proc ::modeltest::near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-300)}
}

test lib-1.1 {a corner's section gives its parameters, with + lines and the closing bracket} -body {
    ::gablo::model::read_lib [file join $::modeltest::cases model_corners.lib] typical
} -result {vco_c0_k0 8.5e9 vco_c0_k1 3.1e8 gm_eff 0.056}

test lib-1.2 {corner names match whatever their case} -body {
    ::gablo::model::read_lib [file join $::modeltest::cases model_corners.lib] SLOW
} -result {vco_c0_k0 8.3e9}

test lib-1.3 {a corner with no section fails} -body {
    ::gablo::model::read_lib [file join $::modeltest::cases model_corners.lib] nokit
} -returnCodes error -match glob -result {*has no section for corner nokit}

test lib-1.4 {a value that is not a number fails with its line} -body {
    ::gablo::model::read_lib [file join $::modeltest::cases model_corners.lib] fast
} -returnCodes error -match glob -result {*line 14: cannot read 'load_r=ohms'}

test lib-1.5 {a missing library fails} -body {
    ::gablo::model::read_lib [file join $::modeltest::cases no_such.lib] typical
} -returnCodes error -match glob -result {*is missing}

test card-1.1 {a card reads back as the same parameters} -setup {
    set path [makeFile {} card.lib]
} -body {
    set handle [open $path w]
    puts $handle ".lib typical\n[::gablo::model::card {gm_eff 0.0563 load_r 132.5}]\n.endl typical"
    close $handle
    ::gablo::model::read_lib $path typical
} -cleanup {
    removeFile card.lib
} -result {gm_eff 0.0563 load_r 132.5}

test steering-1.1 {full steering beyond sqrt 2 overdrives, none at balance, odd in the drive} -body {
    ::gablo::model::steering {-1.0 -0.3 0.0 0.1 0.3 1.0} 0.2
} -match glob -result {-1.0 -1.0 0.0 0.4841229182759271 1.0 1.0}

test steering-1.2 {the square-law pair meets full steering without a step} -body {
    set edge [expr {sqrt(2.0) * 0.2}]
    set inside [lindex [::gablo::model::steering [list [expr {$edge * (1 - 1e-9)}]] 0.2] 0]
    ::modeltest::near $inside 1.0 1e-6
} -result 1

test steering-1.3 {an overdrive at or below zero fails} -body {
    ::gablo::model::steering {0.1} 0
} -returnCodes error -match glob -result {*overdrive must be positive*}

test both-1.1 {a triangle drive spends the share of each crossing inside the window} -body {
    # +-1 V triangle at 1 GHz: each crossing spends 2 x 0.2828 / 4 V/ns inside +-0.2828 V
    set t {}
    set d {}
    for {set k 0} {$k <= 4000} {incr k} {
        set time [expr {$k * 1e-12}]
        set phase [expr {fmod($time * 1e9, 1.0)}]
        lappend t $time
        lappend d [expr {$phase < 0.5 ? 4.0 * $phase - 1.0 : 3.0 - 4.0 * $phase}]
    }
    set both [::gablo::model::both_on $t $d 0.2 0.1e-9 3.9e-9]
    ::modeltest::near $both [expr {2.0 * sqrt(2.0) * 0.2 / 4.0 * 1e-9}] 0.02
} -result 1

test both-1.2 {a drive that never crosses zero fails} -body {
    ::gablo::model::both_on {0 1 2} {1 1 1} 0.2 0 2
} -returnCodes error -match glob -result {*never crosses zero*}

test sinc-1.1 {the switching factor is 2/pi for a hard switch and falls with the overlap} -body {
    list [::modeltest::near [::gablo::model::sinc_switch 8e9 0] [expr {2.0 / $::modeltest::pi}]] \
        [format %.4f [::gablo::model::sinc_switch 8e9 15e-12]]
} -result {1 0.6216}

test trapezoid-1.1 {the published load: all R_max with no rise, the mean with half the period} -body {
    list [::gablo::model::trapezoid_load 110 75.7 0 120e-12] \
        [format %.2f [::gablo::model::trapezoid_load 110 75.7 15.8e-12 120e-12]] \
        [::gablo::model::trapezoid_load 110 70 30e-12 120e-12]
} -result {110.0 100.97 90.0}

test rise-1.1 {a triangle load rises over half of its half period} -body {
    set t {}
    set r {}
    for {set k 0} {$k <= 4000} {incr k} {
        set time [expr {$k * 1e-12}]
        set phase [expr {fmod($time * 2e9, 1.0)}]
        lappend t $time
        lappend r [expr {$phase < 0.5 ? 100 + 200 * $phase : 300 - 200 * $phase}]
    }
    ::modeltest::near [::gablo::model::rise_time $t $r 0 3.5e-9 1e9] 0.25e-9 0.01
} -result 1

test cubic-1.1 {the coefficient that gives the measured product} -body {
    # y = x - a3 x^3 with two tones of amplitude A: product 3/4 a3 A^3, tone A
    set a3 2.5
    set amplitude 0.02
    set ratio [expr {0.75 * $a3 * $amplitude * $amplitude}]
    ::modeltest::near [::gablo::model::cubic $ratio $amplitude] $a3
} -result 1

test cubic-1.2 {a zero amplitude fails} -body {
    ::gablo::model::cubic 0.01 0
} -returnCodes error -match glob -result {*must be positive}

test port-1.1 {a series R, L and C comes back from three points} -body {
    set points {}
    foreach f {7.8e9 8.3e9 8.8e9} {
        set w [expr {2.0 * $::modeltest::pi * $f}]
        lappend points [list $w 80.0 [expr {$w * 1e-9 - 1.0 / ($w * 0.4e-12)}]]
    }
    lassign [::gablo::model::series_port $points] r l c
    list $r [::modeltest::near $l 1e-9 1e-6] [::modeltest::near $c 0.4e-12 1e-6]
} -result {80.0 1 1}

test port-1.2 {a reactance with no capacitive part keeps the inductor and a 1 F capacitor} -body {
    set points {}
    foreach f {7.8e9 8.8e9} {
        set w [expr {2.0 * $::modeltest::pi * $f}]
        lappend points [list $w 50.0 [expr {$w * 2e-9 + 1.0 / ($w * 1e-12)}]]
    }
    lassign [::gablo::model::series_port $points] r l c
    list $r [expr {$l > 0}] $c
} -result {50.0 1 1.0}

test port-1.3 {one point is not enough} -body {
    ::gablo::model::series_port {{1e10 50 0}}
} -returnCodes error -match glob -result {*at least two points*}

# Input network of the transconductor

test network-1.1 {three points of a low-pass give it back} -body {
    set points [lmap hz {7.8e9 8.3e9 8.8e9} {list $hz [expr {0.05 * [::gablo::model::lowpass 9.5e9 2.0 $hz]}]}]
    lassign [::gablo::model::input_network $points] gm f0 q worst
    list [::modeltest::near $gm 0.05 1e-6] [::modeltest::near $f0 9.5e9 1e-6] [::modeltest::near $q 2.0 1e-6] [expr {$worst < 1e-9}]
} -result {1 1 1 1}

test network-1.2 {points that no low-pass meets get the nearest one from the grid} -body {
    # a dip in the middle of the band
    lassign [::gablo::model::input_network {{7.8e9 0.06} {8.3e9 0.05} {8.8e9 0.06}}] gm f0 q worst
    list [expr {$gm > 0 && $f0 > 0 && $q > 0}] [expr {$worst > 0.1 && $worst < 2.0}]
} -result {1 1}

test network-1.3 {a low-pass has unit gain at DC and 20 log Q at its corner} -body {
    list [::gablo::model::lowpass 9e9 2.5 1.0] [::modeltest::near [::gablo::model::lowpass 9e9 2.5 9e9] 2.5 1e-12]
} -result {1.0 1}

test network-1.4 {two points are not enough} -body {
    ::gablo::model::input_network {{7.8e9 0.06} {8.8e9 0.05}}
} -returnCodes error -match glob -result {*at least 3 are needed}

test network-1.5 {a garbled point fails} -body {
    ::gablo::model::input_network {{7.8e9 0.06} {8.3e9 x} {8.8e9 0.05}}
} -returnCodes error -match glob -result {*'8.3e9 x' is not a positive frequency and transconductance}

cleanupTests
