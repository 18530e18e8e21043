#!/usr/bin/env tclsh
# settle: trim the LO to 8.0 GHz, then one 300 ns run at the trimmed point

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
namespace import ::gablo::bench::say

set chan [::gablo::bench::open_session settle [::gablo::bench::stack]]
set trimmed [::gablo::bench::trimmed $chan]
set stop 300e-9
set waves [::gablo::bench::run $chan settle $stop {}]
::gablo::spice::close_deck $chan

# the benches' own window against the end of the run
set window [dict get [::gablo::bench::lo_of $waves 14e-9 34e-9] frequency]
set last [dict get [::gablo::bench::lo_of $waves [expr {$stop - 20e-9}] $stop] frequency]

say lo_window_ghz [expr {$window / 1e9}] %.6f
say lo_last_ghz [expr {$last / 1e9}] %.6f
say lo_settle_mhz [expr {($last - $window) / 1e6}] %.3f
say lo_last_offset_mhz [expr {abs($last - $::gablo::bench::lo_target) / 1e6}] %.3f
say trim_code [dict get $trimmed code] %d
say trim_vtune [dict get $trimmed x] %.4f
