# Tests of gablo::fingers on small extracted netlists

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::fingers

namespace eval ::fingertest {
    variable script [file join [file dirname [file normalize [info script]]] .. layout merge_fingers.tcl]
}

proc ::fingertest::devices {text} {
    lmap line [split $text \n] {
        expr {[string match X* $line] ? $line : [continue]}
    }
}

proc ::fingertest::parameter {line key} {
    regexp "\\s$key=(\\S+)" $line -> number
    return $number
}

test value-1.1 {scale suffixes, upper and lower case} -body {
    lmap text {0.95p 5.38U 0.25848m 2meg 1e-3 .5n 3} {format %.6g [::gablo::fingers::value $text]}
} -result {9.5e-13 5.38e-06 0.00025848 2e+06 0.001 5e-10 3}

test value-1.2 {a word is not a number} -body {
    ::gablo::fingers::value 1.2x
} -returnCodes error -result {value: '1.2x' is not a number}

test merge-1.1 {two fingers on the same nets become one device with summed sizes} -body {
    set text [join {
        {* cell, extracted by Magic}
        {X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0}
        {Cw0 d vss 1e-15}
        {X1 d g s vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=5u l=0.13u pre_layout=0}
    } \n]
    set merged [::gablo::fingers::merge $text]
    set device [fingertest::devices $merged]
    list [llength $device] [lindex [split $merged \n] 2] \
        {*}[lmap key {ng w ad as pd ps} {fingertest::parameter [lindex $device 0] $key}]
} -result {1 {Cw0 d vss 1e-15} 2 1e-5 4e-12 6e-12 1.2e-5 1.6e-5}

test merge-1.2 {a finger written source first has its junctions swapped before the sum} -body {
    set text [join {
        {X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u}
        {X1 s g d vss sg13_lv_nmos ad=30p pd=80u as=40p ps=100u w=5u l=0.13u}
    } \n]
    set device [lindex [fingertest::devices [::gablo::fingers::merge $text]] 0]
    list [lrange $device 0 4] {*}[lmap key {ad as pd ps} {fingertest::parameter $device $key}]
} -result {{X0 d g s vss} 4.1e-11 3.2e-11 0.000104 8.6e-5}

test merge-1.3 {fingers that differ in gate, bulk, length or model stay apart} -body {
    set text [join {
        {X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u}
        {X1 d h s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u}
        {X2 d g s vdd sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u}
        {X3 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u}
        {X4 d g s vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u}
        {X5 d g t vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u}
    } \n]
    lmap line [fingertest::devices [::gablo::fingers::merge $text]] {lindex $line 0}
} -result {X0 X1 X2 X3 X4 X5}

test merge-1.4 {other devices and wiring pass through unchanged} -body {
    set text [join {
        {.subckt core a b vss}
        {Xgm_XQ1 a b vss vss npn13g2 nx=10}
        {X7 a b cap_cmim l=12u w=12u}
        {Rfloat0 net_1 0 1e15}
        {.ends core}
    } \n]
    expr {[::gablo::fingers::merge $text] eq $text}
} -result 1

test merge-2.1 {a finger without a width fails} -body {
    ::gablo::fingers::merge {X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u l=0.13u}
} -returnCodes error -result {merge: line 1: X0 has no w}

test merge-2.2 {a garbled parameter fails} -body {
    ::gablo::fingers::merge {X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u junk}
} -returnCodes error -result {merge: line 1: 'junk' is not key=value}

test merge-2.3 {fingers that disagree in another parameter fail} -body {
    ::gablo::fingers::merge [join {
        {X0 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0}
        {X1 d g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=1}
    } \n]
} -returnCodes error -result {merge: line 2: X1 differs from X0 in pre_layout}

test merge-2.4 {a continuation line fails rather than losing a parameter} -body {
    ::gablo::fingers::merge "X0 d g s vss sg13_lv_nmos w=5u\n+ l=0.13u"
} -returnCodes error -result {merge: line 2: continuation lines are not read here}

test script-1.1 {a missing netlist fails} -body {
    set code [catch {exec tclsh $fingertest::script /nonexistent/core.spice [makeFile {} merged.spice]} message]
    list $code [string match {*couldn't open*} $message]
} -result {1 1}

test script-1.2 {a netlist with no lv device fails} -body {
    set source [makeFile "* empty\n.subckt core a\n.ends core\n" source.spice]
    set code [catch {exec tclsh $fingertest::script $source [makeFile {} merged.spice]} message]
    list $code $message
} -result {1 {merge_fingers: no lv devices in */source.spice}} -match glob

cleanupTests
