#!/usr/bin/env tclsh
# s11: input match in transient, LO running, three tones at once

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
namespace import ::gablo::meas::* ::gablo::bench::say ::gablo::bench::difference

set tones {7.8e9 8.3e9 8.8e9}
set probes {v(rfp) v(rfn) v(sp) v(sn)}
set start [::gablo::bench::trim_start]
# At -40 dBm the 7.8 and 8.3 GHz tones pulled the LO by about 1 MHz at their
# 40 MHz third-order beat with it, which the drift check reads as an
# unsettled LO, so the tones are 10 dB lower.
set chan [::gablo::bench::open_session s11 [::gablo::bench::stack \
    -code [dict get $start code] -vtune [dict get $start x] \
    -tones [lmap tone $tones {list $tone -50}] -save $probes]]

# The conversion window, 14 to 34 ns, holds a whole number of periods of
# every tone (156, 166 and 176)
set stop 34e-9
set waves [::gablo::bench::run $chan s11 $stop $probes]
::gablo::spice::close_deck $chan

set time [dict get $waves time]
set steady [::gablo::bench::lo_of $waves [expr {$stop - 20e-9}] $stop]
set voltage [difference $waves v(rfp) v(rfn)]
# differential current into the port, from the drop across each 50 ohm half
set current [lmap p [dict get $waves v(rfp)] n [dict get $waves v(rfn)] \
    sp [dict get $waves v(sp)] sn [dict get $waves v(sn)] {expr {0.5 * (($sp - $p) - ($sn - $n)) / 50.0}}]

foreach tone $tones name {s11_7p8_db s11_8p3_db s11_8p8_db} {
    set periods [expr {int(round(20e-9 * $tone))}]
    set result [s11 $time $voltage $current $tone $stop $periods]
    say $name [dict get $result db] %.3f
    set label [string map {s11_ zin_ _db ""} $name]
    say ${label}_re_ohm [dict get $result zre] %.2f
    say ${label}_im_ohm [dict get $result zim] %.2f
}
say lo_ghz [expr {[dict get $steady frequency] / 1e9}]
say lo_drift_mhz [expr {[dict get $steady drift] / 1e6}] %.3f
