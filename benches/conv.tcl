#!/usr/bin/env tclsh
# conv: trim the LO to 8.0 GHz, then convert an 8.3 GHz tone at -40 dBm

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
namespace import ::gablo::meas::* ::gablo::bench::say ::gablo::bench::difference ::gablo::bench::node

set options [::gablo::bench::arguments $argv {-rf 1 -lo 1 -level 1 -blocker 2 -start 2} \
    [list -rf 8.3e9 -lo $::gablo::bench::lo_target -level -40 -blocker {} -start {}]]
set rf [dict get $options -rf]
set target [dict get $options -lo]
# trim start {code vtune} in place of the committed one
set from [dict get $options -start]
set blocker [dict get $options -blocker]
set level [dict get $options -level]
set tones [list [list $rf $level]]
if {[llength $blocker]} {
    lappend tones $blocker
}
set ip v([node xdut/xcore/ip])
set in v([node xdut/xcore/in])
set probes [list v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) i(vvlo) $ip $in]
set chan [::gablo::bench::open_session conv [::gablo::bench::stack -tones $tones -save $probes]]

# A blocker or a stated level pulls the LO, so with either the trim runs
# with the RF off, as in iip3, and the conversion run shows the pulled LO
if {[llength $blocker] || "-level" in $argv} {
    ::gablo::bench::tones $chan 0
    set trimmed [::gablo::bench::trimmed $chan $target $from]
    ::gablo::bench::tones $chan 1
} else {
    set trimmed [::gablo::bench::trimmed $chan $target $from]
}

# conversion run, measured over 14 to 34 ns
set stop 34e-9
set start [expr {$stop - 20e-9}]
set waves [::gablo::bench::run $chan conv $stop $probes]

# the buffer sink's saturation voltage, from the operating point with the bias on
set sink [::gablo::bench::device sg13_lv_nmos {d ifp g xdut/xcore/nref}]
::gablo::bench::bias_on $chan
set sink_vdsat [::gablo::bench::value $chan [::gablo::bench::probe $sink vdss]]
::gablo::spice::close_deck $chan

set time [dict get $waves time]
set steady [::gablo::bench::lo_of $waves $start $stop]
set lo [dict get $steady frequency]
set if_frequency [expr {abs($rf - $lo)}]

set if_periods [whole_periods $if_frequency [expr {$stop - $start}]]
set rf_periods [whole_periods $rf [expr {$stop - $start}]]
set if_amplitude [dict get [dft $time [difference $waves v(ifp) v(ifn)] $if_frequency $stop $if_periods] amp]
if {[llength $blocker]} {
    set gain [::gablo::bench::blocked_gain $waves $rf $blocker $lo $stop [expr {$stop - $start}]]
} else {
    set rf_amplitude [dict get [dft $time [difference $waves v(rfp) v(rfn)] $rf $stop $rf_periods] amp]
    set gain [db20 [expr {$if_amplitude / $rf_amplitude}]]
}
set supply [expr {-[mean $time [dict get $waves i(vdd)] $start $stop]}]
# the gate bias followers draw their current from vlo
set bias [expr {-[mean $time [dict get $waves i(vvlo)] $start $stop]}]

say gain_db $gain %.3f
say lo_offset_mhz [expr {abs($lo - $target) / 1e6}] %.3f
say power_mw [expr {([::gablo::bench::supply_volts] * $supply + $::gablo::bench::vlo * $bias) * 1e3}] %.3f

# diagnostics
say lo_ghz [expr {$lo / 1e9}] %.4f
say lo_drift_mhz [expr {[dict get $steady drift] / 1e6}] %.3f
say if_mhz [expr {$if_frequency / 1e6}] %.2f
say window_start_ns [expr {($stop - $if_periods / $if_frequency) * 1e9}] %.3f
say window_stop_ns [expr {$stop * 1e9}] %.3f
say trim_code [dict get $trimmed code] %d
say trim_vtune [dict get $trimmed x] %.4f
say trim_runs [dict get $trimmed runs] %d
say trim_lo_ghz [expr {[dict get $trimmed value] / 1e9}] %.6f
say lo_shift_mhz [expr {($lo - [dict get $trimmed value]) / 1e6}] %.3f
say level_dbm $level %.1f
set if_min [dict get [extremes $time [dict get $waves v(ifp)] $start $stop] min]
say if_min_v $if_min %.4f
say sink_margin_v [expr {$if_min - $sink_vdsat}] %.4f
set ip_if [dict get [dft $time [difference $waves $ip $in] $if_frequency $stop $if_periods] amp]
say buffer_gain_db [db20 [expr {$if_amplitude / $ip_if}]] %.3f
set edge [expr {$::gablo::bench::enable_ns * 1e-9}]
if {[catch {startup $time [::gablo::bench::tank $waves] $edge} startup]} {
    puts stderr "conv: start-up not measured: $startup"
} else {
    say startup_ns [expr {$startup * 1e9}] %.3f
}
