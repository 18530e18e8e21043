#!/usr/bin/env tclsh
# tuning: the LO at every bank code over the vtune range, from trim runs

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
namespace import ::gablo::bench::say

# The fit's points by default. -vtunes names others, such as the points
# halfway between them, which check the curves between their knots.
set codes {0 1 2 3}
set tunings {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1}
if {[llength $argv] == 2 && [lindex $argv 0] eq "-vtunes"} {
    set tunings [split [lindex $argv 1] ,]
} elseif {[llength $argv]} {
    error "usage: tuning.tcl ?-vtunes V1,V2,...?"
}
foreach vtune $tunings {
    if {![string is double -strict $vtune] || $vtune < 0.1 || $vtune > 1.1} {
        error "tuning: vtune '$vtune' is not a number from 0.1 to 1.1 V"
    }
}

# Commit, netlist and points of this run, for the fit and the records made
# from it
set folder [::gablo::bench::workdir tuning]
set commit unknown
if {![catch {exec git -C $::gablo::bench::root rev-parse HEAD} head]} {
    set commit $head
    if {![catch {exec git -C $::gablo::bench::root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit -modified
    }
}
set handle [open [file join $folder run.params] w]
puts $handle "commit $commit"
puts $handle "netlist [::gablo::bench::netlist_kind]"
puts $handle "codes [join $codes ,]"
puts $handle "vtunes [join $tunings ,]"
close $handle

set chan [::gablo::bench::open_session tuning [::gablo::bench::stack]]
set file [file join $folder tuning.txt]

# An unsettled or dead LO leaves its point out and fails the bench at the end,
# so that one bad point still shows the rest of the curve. An ngspice error
# ends the session, and the bench, at once.
set failed {}
foreach code $codes {
    foreach vtune $tunings {
        ::gablo::bench::set_tuning $chan $code $vtune
        set name [format f_c%d_v%s_ghz $code [string map {. p} [format %.2f $vtune]]]
        if {[catch {::gablo::bench::lo_frequency $chan $file} frequency]} {
            if {[string match ngspice* $frequency]} {
                ::gablo::bench::unsettled "code $code, vtune $vtune: $frequency"
            }
            lappend failed "code $code, vtune $vtune: $frequency"
            continue
        }
        say $name [expr {$frequency / 1e9}] %.6f
    }
}
::gablo::spice::close_deck $chan

if {[llength $failed]} {
    ::gablo::bench::unsettled "[llength $failed] of [expr {[llength $codes] * [llength $tunings]}] points not measured:\n[join $failed \n]"
}
