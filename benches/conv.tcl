#!/usr/bin/env tclsh
# conv: trim the LO to 8.0 GHz, then convert an 8.3 GHz tone at -40 dBm

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
namespace import ::gablo::meas::* ::gablo::bench::say

set rf 8.3e9
set probes {v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) v(xdut.xcore.ip) v(xdut.xcore.in)}
set chan [::gablo::bench::open_session conv [::gablo::bench::stack -tones [list [list $rf -40]] -save $probes]]

# trim
set trimmed [::gablo::bench::trim $chan]
::gablo::bench::set_tuning $chan [dict get $trimmed code] [dict get $trimmed x]

# conversion run, measured over its last 20 ns
set stop 36e-9
set file [file join [::gablo::bench::workdir conv] conv.txt]
set waves [::gablo::spice::tran $chan $file $stop 2e-12 [concat {v(xdut.tp) v(xdut.tn)} $probes]]
::gablo::spice::close_deck $chan

set time [dict get $waves time]
set start [expr {$stop - 20e-9}]
proc difference {waves a b} {
    lmap x [dict get $waves $a] y [dict get $waves $b] {expr {$x - $y}}
}
set lo [frequency $time [difference $waves v(xdut.tp) v(xdut.tn)] $start $stop]
set if_frequency [expr {abs($rf - $lo)}]

set if_amplitude [dict get [dft $time [difference $waves v(ifp) v(ifn)] $if_frequency $stop] amp]
set rf_amplitude [dict get [dft $time [difference $waves v(rfp) v(rfn)] $rf $stop] amp]
set supply [expr {-[mean $time [dict get $waves i(vdd)] $start $stop]}]
set vdd [lindex [dict get $waves i(vdd)] 0]

say gain_db [db20 [expr {$if_amplitude / $rf_amplitude}]] %.3f
say lo_offset_mhz [expr {abs($lo - $::gablo::bench::lo_target) / 1e6}] %.3f
say power_mw [expr {[::gablo::bench::supply_volts] * $supply * 1e3}] %.3f

# diagnostics
say lo_ghz [expr {$lo / 1e9}] %.4f
say if_mhz [expr {$if_frequency / 1e6}] %.2f
say trim_code [dict get $trimmed code] %d
say trim_vtune [dict get $trimmed x] %.4f
say trim_runs [dict get $trimmed runs] %d
say if_min_v [dict get [extremes $time [dict get $waves v(ifp)] $start $stop] min] %.4f
set ip_if [dict get [dft $time [difference $waves v(xdut.xcore.ip) v(xdut.xcore.in)] $if_frequency $stop] amp]
say buffer_gain_db [db20 [expr {$if_amplitude / $ip_if}]] %.3f
