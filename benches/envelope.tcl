#!/usr/bin/env tclsh
# envelope: start-up of the tank at the trimmed point, with its envelope kept

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
namespace import ::gablo::meas::* ::gablo::bench::say

set chan [::gablo::bench::open_session envelope [::gablo::bench::stack]]
set trimmed [::gablo::bench::trimmed $chan]
set stop 34e-9
set waves [::gablo::bench::run $chan envelope $stop {}]
::gablo::spice::close_deck $chan

set time [dict get $waves time]
set tank [::gablo::bench::tank $waves]
set edge [expr {$::gablo::bench::enable_ns * 1e-9}]
if {[catch {startup $time $tank $edge} startup]} {
    ::gablo::bench::unsettled $startup
}
set steady [::gablo::bench::lo_of $waves [expr {$stop - 20e-9}] $stop]

# half-cycle peaks of v(tp) - v(tn), timed from the enable edge
set envelope [envelope $time $tank]
set final {}
set folder [::gablo::bench::workdir envelope]
set handle [open [file join $folder tank_envelope.txt] w]
puts $handle "time_ns envelope_v"
foreach peak [dict get $envelope t] value [dict get $envelope env] {
    puts $handle [format "%.6f %.6g" [expr {($peak - $edge) * 1e9}] $value]
    if {$peak > $stop - 5e-9} {
        lappend final $value
    }
}
close $handle

say startup_ns [expr {$startup * 1e9}] %.3f
say amplitude_v [expr {[tcl::mathop::+ {*}$final] / [llength $final]}] %.4f
say lo_ghz [expr {[dict get $steady frequency] / 1e9}] %.5f
say lo_drift_mhz [expr {[dict get $steady drift] / 1e6}] %.3f
say trim_code [dict get $trimmed code] %d
say trim_vtune [dict get $trimmed x] %.4f
say trim_runs [dict get $trimmed runs] %d
