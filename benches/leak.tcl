#!/usr/bin/env tclsh
# leak: LO power at the RF port, RF idle, after trim (one mismatch sample a run)

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
namespace import ::gablo::meas::* ::gablo::bench::say ::gablo::bench::difference

set probes {v(rfp) v(rfn) v(sp) v(sn)}
set chan [::gablo::bench::open_session leak [::gablo::bench::stack -save $probes]]
set trimmed [::gablo::bench::trimmed $chan]

set stop 26e-9
set waves [::gablo::bench::run $chan leak $stop $probes]
::gablo::spice::close_deck $chan

set time [dict get $waves time]
set steady [::gablo::bench::lo_of $waves [expr {$stop - 10e-9}] $stop]
set lo [dict get $steady frequency]

# power that each 50 ohm half of the source absorbs at the LO frequency
set periods [expr {int(10e-9 * $lo)}]
set watts 0.0
foreach side {p n} {
    set drop [lmap pin [dict get $waves v(rf$side)] source [dict get $waves v(s$side)] {expr {$pin - $source}}]
    set amplitude [dict get [dft $time $drop $lo $stop $periods] amp]
    set watts [expr {$watts + $amplitude * $amplitude / (2.0 * 50.0)}]
}
if {$watts <= 0} {
    error "leak: no LO power found at the RF port"
}
say lo_leak_dbm [expr {10.0 * log10($watts / 1e-3)}] %.2f

# diagnostics
say lo_ghz [expr {$lo / 1e9}]
say lo_drift_mhz [expr {[dict get $steady drift] / 1e6}] %.3f
say trim_code [dict get $trimmed code] %d
say trim_vtune [dict get $trimmed x]
