# Tests of gablo::wiring on hand-computable networks and a small tank

package require tcltest 2.5
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::wiring

namespace eval ::wiretest {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable networks [::gablo::wiring::read_extracted [file join $cases wiring_networks.spice]]
    variable tank [::gablo::wiring::read_extracted [file join $cases wiring_tank.spice]]

    variable loops {
        varactor 40 {
            gvp {cap_cmim {top tp bottom gvp}} {sg13_lv_nmos {g gvp d vtune s vtune}}
            vtune {sg13_lv_nmos {g gvp d vtune s vtune}} {sg13_lv_nmos {g gvn d vtune s vtune}}
            gvn {sg13_lv_nmos {g gvn d vtune s vtune}} {cap_cmim {top tn bottom gvn}}
        }
        bank 20 {
            d0p {cap_cmim {top tp bottom d0p}} {sg13_lv_nmos {g b0 d d0p s vss}}
            vss {sg13_lv_nmos {g b0 d d0p s vss}} {sg13_lv_nmos {g b0 d d0n s vss}}
            d0n {sg13_lv_nmos {g b0 d d0n s vss}} {cap_cmim {top tn bottom d0n}}
        }
    }
}

proc ::wiretest::ohms {net from to} {
    variable networks
    format %.4f [::gablo::wiring::resistance $networks $net $from $to]
}

test resistance-1.1 {series and parallel, either way round} -body {
    list [wiretest::ohms s s s__2] [wiretest::ohms s s__2 s] [wiretest::ohms s s__1 s__2] \
        [wiretest::ohms p p p__1] [wiretest::ohms p p__1 p]
} -result {40.0000 40.0000 30.0000 8.0000 8.0000}

# Delta to star at b: 2.5 ohm, then 36.25 beside 52.5
test resistance-1.2 {a bridge, unbalanced and balanced} -body {
    list [wiretest::ohms b b b__e] [wiretest::ohms b b__e b] [wiretest::ohms q q q__e]
} -result {23.9437 23.9437 22.5000}

test resistance-1.3 {the nodes of a set are shorted} -body {
    list [wiretest::ohms t {t__1 t__2} t] [wiretest::ohms t t__1 t] [wiretest::ohms t t__2 {t t__1}] \
        [wiretest::ohms s {s s__2} s__2]
} -result {10.0000 15.0000 13.3333 0.0000}

test resistance-1.4 {sets that do not connect, an empty set, a net with no wiring} -body {
    set messages {}
    foreach {net from to} {i i i__3  i i {}  n n n  s s__9 s  s s p__1} {
        catch {::gablo::wiring::resistance $wiretest::networks $net $from $to} message
        lappend messages $message
    }
    set messages
} -result {{resistance: on i, i is not connected to i__3} {resistance: an empty terminal set on i} {resistance: n has no resistor network} {resistance: s__9 is not on the resistor network of s} {resistance: p__1 is not on the resistor network of s}}

test terminals-1.1 {terminal sets from the devices' nets} -body {
    set tank $wiretest::tank
    list [gablo::wiring::terminals $tank gvp {cap_cmim {top tp bottom gvp}}] \
        [gablo::wiring::terminals $tank gvp {sg13_lv_nmos {g gvp d vtune s vtune}}] \
        [gablo::wiring::terminals $tank vtune {sg13_lv_nmos {g gvp d vtune s vtune}}] \
        [gablo::wiring::terminals $tank vss {sg13_lv_nmos {g b0 d d0p s vss}}] \
        [gablo::wiring::terminals $tank vss {sg13_lv_nmos {g b0 d d0n s vss}}] \
        [gablo::wiring::terminals $tank d0n {sg13_lv_nmos {g b0 d d0n s vss}}] \
        [gablo::wiring::terminals $tank tp {port tp}]
} -result {gvp__c {gvp gvp__g} {vtune__p1 vtune__p2 vtune__p3} vss__sp vss__sn d0n__d tp}

test terminals-1.2 {a set that no device gives, and a pin that is not a port} -body {
    list [catch {gablo::wiring::terminals $wiretest::tank gvp {cap_cmim {top tn bottom gvp}}} message] $message \
        [catch {gablo::wiring::terminals $wiretest::tank ip {port ip}} message] $message
} -result {1 {terminals: no cap_cmim terminal on gvp with top tn bottom gvp} 1 {terminals: ip is not a port}}

# The p switch's bulk is 100 ohm off its source, and it would take the vss
# segment from 18 to 17.5 ohm if it were counted as a terminal.
test measure-1.1 {loops as sums of their segments, in the table's order} -body {
    set results [gablo::wiring::measure $wiretest::tank $wiretest::loops]
    lmap result $results {
        lassign $result name bound ohms parts
        list $name $bound [format %.3f $ohms] [lmap {net part} $parts {format %s=%.3f $net $part}]
    }
} -result {{varactor 40 35.000 {gvp=2.000 vtune=30.000 gvn=3.000}} {bank 20 21.000 {d0p=1.000 vss=18.000 d0n=2.000}}}

test over-1.1 {the loops above their bounds, in either order} -body {
    set first {{a 5 4.0 {}} {b 5 6.0 {}}}
    list [gablo::wiring::over $first] [gablo::wiring::over [lreverse $first]] \
        [gablo::wiring::over {{a 5 5.0 {}}}]
} -result {{{b: 6.00 ohm, bound 5 ohm}} {{b: 6.00 ohm, bound 5 ohm}} {}}

test over-1.2 {the tank's loops against tighter bounds} -body {
    set loops $wiretest::loops
    lset loops 1 30
    lset loops 4 25
    gablo::wiring::over [gablo::wiring::measure $wiretest::tank $loops]
} -result {{varactor: 35.00 ohm, bound 30 ohm}}

test read-1.1 {a missing file, a garbled value, a resistor between nets} -body {
    set messages {}
    foreach name {missing.spice wiring_garbled.spice wiring_crossed.spice} {
        catch {gablo::wiring::read_extracted [file join $wiretest::cases $name]} message
        lappend messages [string map [list $wiretest::cases/ {}] $message]
    }
    set messages
} -result {{parse: missing.spice: no such file} {read_extracted: wiring_garbled.spice: rw1 has no resistance (ten)} {read_extracted: wiring_crossed.spice: rw1 joins nets s and p}}

test read-1.2 {a line cut short} -body {
    catch {gablo::wiring::read_extracted [file join $wiretest::cases wiring_cut.spice]} message
    string map [list $wiretest::cases/ {}] $message
} -result {parse: wiring_cut.spice line 4: rw1 needs 2 nodes}

cleanupTests
