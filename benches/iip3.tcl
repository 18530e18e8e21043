#!/usr/bin/env tclsh
# iip3: two tones at 8.30 and 8.32 GHz after trim

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require gablo::bench
namespace import ::gablo::meas::* ::gablo::bench::say ::gablo::bench::difference

set level [dict get [::gablo::bench::arguments $argv {-level 1} {-level -30.0}] -level]
set tone1 8.30e9
set tone2 8.32e9
set probes {v(ifp) v(ifn)}
set chan [::gablo::bench::open_session iip3 [::gablo::bench::stack \
    -tones [list [list $tone1 $level] [list $tone2 $level]] -save $probes]]
# Two -30 dBm tones pull the LO by about 1 MHz in the trim's short windows,
# so the LO is trimmed with the tones off
::gablo::bench::tones $chan 0
set trimmed [::gablo::bench::trimmed $chan]
::gablo::bench::tones $chan 1

# 50 ns is a whole number of periods of the 20 MHz spacing, so every tone and
# product is orthogonal to the others whatever the LO comes to
set window 50e-9
set stop 116e-9
set waves [::gablo::bench::run $chan iip3 $stop $probes]
::gablo::spice::close_deck $chan

# The tones' 20 MHz envelope moves the LO by a few MHz over each of its
# periods, so the drift check compares two whole periods
set time [dict get $waves time]
set steady [::gablo::bench::lo_of $waves [expr {$stop - 2 * $window}] $stop]
set lo [dict get $steady frequency]
set output [difference $waves v(ifp) v(ifn)]

# amplitude at one frequency over exactly the window
set count 20000
# resample includes both ends, so take one point more and drop the last
set samples [lrange [resample $time $output [expr {$stop - $window}] $stop [expr {$count + 1}]] 0 end-1]
proc amplitude {samples frequency window} {
    set count [llength $samples]
    set re 0.0
    set im 0.0
    set k 0
    foreach value $samples {
        set phase [expr {2.0 * acos(-1) * $frequency * $window * $k / $count}]
        set re [expr {$re + $value * cos($phase)}]
        set im [expr {$im - $value * sin($phase)}]
        incr k
    }
    return [expr {2.0 * hypot($re, $im) / $count}]
}
set if1 [expr {$tone1 - $lo}]
set if2 [expr {$tone2 - $lo}]
set fundamental [expr {0.5 * ([amplitude $samples $if1 $window] + [amplitude $samples $if2 $window])}]
set product [expr {0.5 * ([amplitude $samples [expr {2 * $if1 - $if2}] $window] + [amplitude $samples [expr {2 * $if2 - $if1}] $window])}]
set ratio_db [db20 [expr {$fundamental / $product}]]

say iip3_dbm [expr {$level + $ratio_db / 2.0}] %.2f
say im3_dbc [expr {-$ratio_db}] %.2f
say lo_ghz [expr {$lo / 1e9}]
say lo_drift_mhz [expr {[dict get $steady drift] / 1e6}] %.3f
